* area_undefined.sp   an instance of a cell that is not defined
.subckt area_undefined A B VSS
x1 A B VSS nowhere
.ends area_undefined
