* ==============================================================================
* bg_startup.sp   Start-up branch of the Brokaw cell
* ==============================================================================

.subckt bg_startup VDD VSS VBG X

xmpu   SU  VSS VDD VDD sg13_hv_pmos w=1u l=80u ng=1   $ about 1.5 uA, the only current left in operation
xmdet  SU  VBG VSS VSS sg13_hv_nmos w=4u l=1u  ng=1   $ releases near VBG = Vth + 0.1 V
xmkick X   SU  VSS VSS sg13_hv_nmos w=2u l=1u  ng=1   $ holds the first stage low, so the output rises

.ends bg_startup
