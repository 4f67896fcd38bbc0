osalna Q1 current at the operating point

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

.control
.include saves.inc
op
.include probes.inc
let q1_ma = iq1*1e3
echo "q1_ma = $&q1_ma"
.endc
.end
