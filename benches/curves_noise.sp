osalna noise figure against frequency after trim
* Source and load resistors are noiseless. The figure is taken against 4kT0R
* with T0 = 290 K, because .noise refers the source to the circuit temperature.

.include fixture.inc
vsupply supply 0 {vsup}
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
* 3 TO 9 GHZ IN 50 MHZ STEPS
op
ac lin 121 3g 9g
let gain = mag(v(rfout))
wrdata gain_wide.txt gain
noise v(rfout) vsource lin 121 3g 9g
setplot noise1
wrdata noise_wide.txt onoise_spectrum
.include draw_check.inc
.endc
.end
