* noise_spectrum.sp   noise spectra of both ranges, 0.1 Hz to 100 kHz
.param vdd=3.3
.param range_high=0

.include ../spice/paula.sp
.include fixture.sp
.include pins.sp

vdd vdd 0 {vdd}

.control
* The files have the names and columns of the noise bench, so its post script
* gives the same figures from the wider sweep.

* range 1: slope from the end points, then the spectrum
dc temp 0 85 85
wrdata noise_slope_r1.txt v(vo)
noise v(vo) vsense dec 20 0.1 100k
setplot noise1
wrdata noise_r1.txt onoise_spectrum inoise_spectrum

* range 2; range 1's spectrum and totals took noise1 and noise2
alterparam range_high = 1
reset
dc temp 0 125 125
wrdata noise_slope_r2.txt v(vo)
noise v(vo) vsense dec 20 0.1 100k
setplot noise3
wrdata noise_r2.txt onoise_spectrum inoise_spectrum
.endc
.end
