* area_hierarchy_leaf.sp   one rppd whose length comes from its resistance
.subckt unit A B VSS
.param r = 10k
xr A B VSS rppd w=2u l = {r/rsh*2u} b=0
.ends unit
