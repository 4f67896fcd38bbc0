osalna lv device voltage over a 1 us power-up ramp and across en's edges

.include fixture.inc
vsupply supply 0 dc {vsup} pwl(0 0 1u {vsup})
rsource rfin 0 50
rload rfout 0 50

* Gear integration, since the trapezoidal rule stalled on an npn13G2 during the ramp
* Current tolerance of 100 pA and voltage tolerance of 10 uV, since with the defaults
* the solver stalled in power-down on the extracted core at ss_cold
.option method=gear abstol=1e-10 vntol=1e-5

.control
.include stress_saves.inc
.include en_edges.inc
tran 20n 21u uic
.include stress_write.inc
.endc
.end
