osalna reference current against temperature at three supplies after trim

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

.control
.include draw_check.inc

* TRIMMED, PIN OPEN
* A supply sweep at each temperature, so each point starts from its neighbour's solution
alter rtest resistance=1e9
alter vtest dc=0.4
.include saves.inc
set appendwrite
foreach celsius -40 -20 0 27 50 70 85
  option temp=$celsius
  dc vsupply 1.35 1.65 0.15
  .include probes.inc
  wrdata temperature.txt iref
end
.endc
.end
