osalna power-down and wake-up after trim
* en falls and rises with 10 ns edges (en_edges.inc); the run starts from the
* operating point with en high.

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
tran 20n $&tstop
.include probes.inc
wrdata wakeup.txt iq1 i(vsupply)
.endc
.end
