osalna core alone, reference at code 16
* Q1's emitter and collector reach their coils' DC paths, the load's node its feed,
* and the tester holds itest at 0.4 V as in production.

xcore b1 e1 c2 vbn trim0 trim1 trim2 trim3 trim4 en itest vdd vss vddl osalna_core
vsupply vdd 0 {vsup}
vground vss 0 0
vcode0 trim0 0 0
vcode1 trim1 0 0
vcode2 trim2 0 0
vcode3 trim3 0 0
vcode4 trim4 0 {vsup}
ven en 0 {vsup}
vtest itest 0 0.4
rle e1 0 0.19    ; series resistance of Le's coil
rfeed vdd vddl 20    ; the buffer's feed to the load's supply node
rlc vddl c2 1.36    ; series resistance of Lc's coil

.control
op
let itest_code16 = i(vtest)
echo "itest_code16 = $&itest_code16"
.endc
.end
