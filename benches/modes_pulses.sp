osalna en toggled with 1 us pulses
* en falls and rises with 10 ns edges (en_edges.inc); the run starts from the
* operating point with en high.

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

* Gear integration, as in the decks with a supply ramp
.option method=gear

.control
.include draw_check.inc
.include saves.inc
.include en_edges.inc
tran 20n $&tstop
.include probes.inc
wrdata modes.txt iq1 i(vsupply)
.endc
.end
