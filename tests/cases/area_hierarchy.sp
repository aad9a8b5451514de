* area_hierarchy.sp   leaves counted through two levels, values from parameters
.param rsh=250
.include area_hierarchy_leaf.sp

.subckt mid A B VSS
x1 A n1 VSS unit
x2 n1 n2 VSS unit
x3 n2 B VSS unit
.ends mid

.subckt area_hierarchy A B VSS
xm1 A n1 VSS mid
xm2 n1 n2 VSS mid
xu1 n2 B VSS unit
.ends area_hierarchy
