osalna small-signal model noise figure
* Source and load resistors are noiseless; the figure is taken against 4kT0R with T0 = 290 K.

.include fixture.inc
vsupply supply 0 {vsup}
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
op
ac lin 3 5.79g 5.81g
let gain = mag(v(rfout))
wrdata gain.txt gain
noise v(rfout) vsource lin 3 5.79g 5.81g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
