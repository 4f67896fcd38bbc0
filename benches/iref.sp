osalna reference current over supply and temperature after trim

* SOLVER
* 1 Tohm from every node to ground keeps gmin stepping clear of singular matrices on the
* rppd chains that end in the power-down switches. It moves iref by about 0.01%.
.option rshunt=1e12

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
* Every point is an operating point of its own. Continued from its neighbour, a point
* whose gmin stepping failed fell back to an unsettled transient, and the next point
* converged 20% high while KCL at vpg failed to close by 1.3 uA.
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
  foreach supply 1.35 1.5 1.65
    dc vsupply $supply $supply 0.15
    .include probes.inc
    wrdata grid.txt iref
  end
end
.endc
.end
