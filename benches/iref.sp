osalna reference current over supply and temperature after trim

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

.control
.include draw_check.inc

* CODE 16, PIN HELD
* itest over iref, and the reading at both ends of the tester's clamp range
alter et0 gain=0
alter et1 gain=0
alter et2 gain=0
alter et3 gain=0
alter et4 gain=1
alter rtest resistance=1e-3
alter vsupply dc=1.5
option temp=27
foreach pin 0.3 0.4 0.6
  alter vtest dc=$pin
  op
  .include probes.inc
  let reading = i(vtest)
  echo "$pin $&reading $&iref" >> code16.txt
end

* TRIMMED, PIN OPEN
alter et0 gain=$&b0
alter et1 gain=$&b1
alter et2 gain=$&b2
alter et3 gain=$&b3
alter et4 gain=$&b4
alter rtest resistance=1e9
alter vtest dc=0.4
foreach supply 1.35 1.5 1.65
  alter vsupply dc=$supply
  foreach celsius -40 27 85
    option temp=$celsius
    op
    .include probes.inc
    echo "$supply $celsius $&iref" >> grid.txt
  end
end
.endc
.end
