osalna two-tone linearity after trim

.include fixture.inc
vsupply supply 0 {vsup}
vtone1 tone 0 dc 0 sin(0 {amp1} {f1})
vtone2 source tone dc 0 sin(0 {amp2} {f2})
rsource source rfin 50
rload rfout 0 50

* KLU runs a sixth faster here and gives the same waveform. It stays out of the
* project's options because it breaks .noise.
.option klu

.control
.include draw_check.inc
tran 5p $&tstop 0 5p
wrdata output.txt v(rfout)
.endc
.end
