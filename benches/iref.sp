osalna reference current over supply and temperature after trim

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

.control
.include draw_check.inc

* CODE 16, PIN HELD
* itest over iref, and the reading across the tester's clamp range, as one sweep
alter et0 gain=0
alter et1 gain=0
alter et2 gain=0
alter et3 gain=0
alter et4 gain=1
alter rtest resistance=1e-3
alter vsupply dc=1.5
option temp=27
.include saves.inc
save i(vtest)
dc vtest 0.3 0.6 0.1
.include probes.inc
let reading = i(vtest)
wrdata code16.txt reading iref

* TRIMMED, PIN OPEN
* A supply sweep at each temperature, so each point starts from its neighbour's solution
alter et0 gain=$&b0
alter et1 gain=$&b1
alter et2 gain=$&b2
alter et3 gain=$&b3
alter et4 gain=$&b4
alter rtest resistance=1e9
alter vtest dc=0.4
set appendwrite
foreach celsius -40 27 85
  option temp=$celsius
  dc vsupply 1.35 1.65 0.15
  .include probes.inc
  wrdata grid.txt iref
end
.endc
.end
