* ==============================================================================
* curvature.sp   inverting summer with trimmed bandgap weight
* ==============================================================================

.include sum_amp.sp
.include sum_network.sp

.subckt curvature VDD VSS VREFX VIA VBG RANGE TRIM3 TRIM2 TRIM1 TRIM0 VO IB1 IB2

* amplifier
xamp  VDD VSS vs sum VO IB1 sum_amp

* network
* sum_network brings out the summing node (SUM, to INN) and the divider tap
* (VS, about 0.74 VREFX, to INP). IB is its own 10 uA sink for the switch rail.
xnet  VDD VSS VREFX VIA VBG RANGE TRIM3 TRIM2 TRIM1 TRIM0 VO sum vs IB2 sum_network

.ends curvature
