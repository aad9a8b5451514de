* ==============================================================================
* brokaw.sp   Brokaw bandgap cell
* ==============================================================================

.include bg_core.sp
.include bg_amp.sp
.include bg_cascode.sp
.include bg_startup.sp

* VB is the base pin, joined to VBG one level up. Apart, it breaks the loop
* between the amplifier output and the bases of the drawn cell.
.subckt brokaw VDD VSS VBG VB IB

xcore  c1  c2  VB  ve  e2  VSS bg_core
xcasc  VDD VSS VBG p1  p2  c1  c2  IB bg_cascode
xamp   VDD VSS p1  p2  x   VBG IB bg_amp
xstart VDD VSS VBG x   bg_startup

.ends brokaw
