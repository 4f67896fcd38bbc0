osalna trim code changed in power-down
* en falls and rises as en_edges.inc gives; the transient stops while en is low,
* takes the new code from retrim.inc and resumes (retrim_stop.inc sets the stop).

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

* Gear integration, as in the decks with a supply ramp
* Current tolerance of 100 pA and voltage tolerance of 10 uV, since with the defaults
* the solver stalled in power-down on the extracted core at ss_cold
.option method=gear abstol=1e-10 vntol=1e-5

.control
.include draw_check.inc
.include saves.inc
.include en_edges.inc
.include retrim_stop.inc
tran 20n $&tstop
.include retrim.inc
delete all
resume
.include probes.inc
wrdata modes.txt iq1 i(vsupply)
.endc
.end
