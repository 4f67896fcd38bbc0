osalna lv device voltage over a 1 us power-up ramp

.include fixture.inc
vsupply supply 0 dc {vsup} pwl(0 0 1u {vsup})
rsource rfin 0 50
rload rfout 0 50

.control
.include stress_saves.inc
tran 5n 21u uic
.include stress_write.inc
.endc
.end
