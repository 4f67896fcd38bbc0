osalna input compression after trim, one tone stepped in level

.include fixture.inc
vsupply supply 0 {vsup}
.include staircase.inc
rsource source rfin 50
rload rfout 0 50

* KLU runs a sixth faster here and gives the same waveform. It stays out of the
* project's options because it breaks .noise.
.option klu

.control
.include draw_check.inc
tran 5p $&tstop 0 5p
wrdata staircase.txt v(rfout)
.endc
.end
