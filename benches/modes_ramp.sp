osalna en rising during the supply ramp, every node from 0 V
* en is driven from the ramping supply, low until en_edges.inc raises it.

.include fixture.inc
vsupply supply 0 dc {vsup} pwl(0 0 {tramp} {vsup})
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
tran 20n $&tstop uic
.include probes.inc
wrdata modes.txt iq1 i(vsupply)
.endc
.end
