* ==============================================================================
* ia.sp   two-op-amp instrumentation amplifier, gain 5
* ==============================================================================

* VIA = VREFX - 5*(V(RTDP) - V(RTDN))
* ia_network ports: VSS VREFX V1 N1 N2 VIA
*   V1   first amplifier output, 1.25*V(RTDP) - 0.25*VREFX
*   N1   first amplifier feedback node
*   N2   second amplifier feedback node

.include ia_amp.sp
.include ia_network.sp

* OUT1 and OUT2 are the amplifier outputs, joined one level up to V1 and VIA
* of the network. Apart, they break both loops of the drawn cell.
.subckt ia VDD VSS VREFX RTDP RTDN VIA IB1 IB2 OUT1 V1 OUT2

* The first amplifier sources 175 to 260 uA into the network and needs its 350 uA
* pull-up. The second only sinks from its load, so 100 uA keeps its output
* device at about 310 uA and in saturation down to VIA = 0.5 V.
xa1   VDD VSS RTDP n1 OUT1 IB1 ia_amp nout=35
xa2   VDD VSS RTDN n2 OUT2 IB2 ia_amp nout=10
xnet  VSS VREFX V1 n1 n2 VIA ia_network

.ends ia
