* area_override.sp   an instance sets the leaf's own parameter
.param rsh=250
.include area_hierarchy_leaf.sp

.subckt area_override A B VSS
x1 A n1 VSS unit r=20k
x2 n1 B VSS unit
.ends area_override
