* area_override_unknown.sp   an instance sets a parameter the leaf does not have
.param rsh=250
.include area_hierarchy_leaf.sp

.subckt area_override_unknown A B VSS
x1 A B VSS unit length=20u
.ends area_override_unknown
