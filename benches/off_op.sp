osalna supply current in a lasting power-down
* The operating point with en low, which the transient of the wakeup bench
* approaches as leakage charges the last nodes.

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

.control
alter ven_ctl dc=0
op
let off_op_ua = -i(vsupply)*1e6
echo "off_op_ua = $&off_op_ua"
.endc
.end
