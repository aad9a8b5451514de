* ==============================================================================
* codes.sp   held curvature codes, from the tt code search
* ==============================================================================

* doc/trim.rst holds the search that chose them
.param code_r1=5 code_r2=6
