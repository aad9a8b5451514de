* noise_ia.sp   input-referred noise of one ia_amp and of the whole amplifier
.param vdd=3.3

.include ../spice/ia_amp.sp
.include ../spice/ia.sp

vdd    vdd 0 {vdd}

* reference, element levels and bias sinks
vref   vrefx_source 0 1.25
rref   vrefx_source vrefx 10
vrtdn  rtdn 0 1.25
vrtdp  rtdp_source 0 1.3605
ib1    ib1 0 dc 10u
ib2    ib2 0 dc 10u
ib3    ib3 0 dc 10u

* one amplifier as a follower at the RTDP level
vfollow follow_in 0 dc 1.3605 ac 1
xfollow vdd 0 follow_in follow follow ib3 ia_amp
rfollow follow vs 20k
vs     vs 0 0.89

* the whole amplifier, with the input source in series with RTDP
vin    rtdp_source rtdp dc 0 ac 1
xia    vdd 0 vrefx rtdp rtdn via ib1 ib2 v1 v1 via ia
rsum   via vs 20k

.control
* 10 points a decade from 100 Hz, so index 10 is 1 kHz
noise v(follow) vfollow dec 10 100 10k
setplot noise1
let amp_nv = 1e9 * inoise_spectrum[10]
echo "ia_amp_nv = $&amp_nv"
noise v(via) vin dec 10 100 10k
setplot noise3
let whole_nv = 1e9 * inoise_spectrum[10]
echo "ia_nv = $&whole_nv"
.endc
.end
