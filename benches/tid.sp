osalna base current times 5 after trim
* vbic_ibei scales the ideal base current of every npn13G2 in the kit; ibei_after is
* five times the corner's own value.

.include fixture.inc
vsupply supply 0 {vsup}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
.include draw_check.inc

* BEFORE
op
.include probes.inc
let iq1_before = iq1
echo "iq1_before = $&iq1_before"
sp lin 3 5.79g 5.81g
let s21_before_db = db(S_2_1[1])
echo "s21_before_db = $&s21_before_db"

* AFTER
alterparam vbic_ibei=$&ibei_after
reset
op
.include probes.inc
let iq1_after = iq1
echo "iq1_after = $&iq1_after"
sp lin 3 5.79g 5.81g
let s21_after_db = db(S_2_1[1])
echo "s21_after_db = $&s21_after_db"
.endc
.end
