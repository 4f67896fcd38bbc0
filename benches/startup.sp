osalna start-up from every node at 0 V after trim

.include fixture.inc
vsupply supply 0 dc {vsup} pwl(0 0 {tramp} {vsup})
rsource rfin 0 50
rload rfout 0 50

* Gear integration, since the trapezoidal rule stalled on an npn13G2 during the ramp
.option method=gear

.control
.include draw_check.inc
.include saves.inc
tran 50n $&tstop uic
.include probes.inc
wrdata startup.txt iref i(vsupply) iq1
.endc
.end
