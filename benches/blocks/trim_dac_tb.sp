trim_dac with ptat_ref, dc levels over trim codes
.param code=16 viref=0.35 vitest=0.4
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)' b4='floor(code/16)-2*floor(code/32)'

xref vpg vdd pd pdb pdcb vdd 0 ptat_ref
xdac vpg trim0 trim1 trim2 trim3 trim4 iref itest pdcb vdd 0 trim_dac

vdd vdd 0 {vdd}
vref iref 0 {viref}
vtest itest 0 {vitest}
et0 trim0 0 vdd 0 {b0}
et1 trim1 0 vdd 0 {b1}
et2 trim2 0 vdd 0 {b2}
et3 trim3 0 vdd 0 {b3}
et4 trim4 0 vdd 0 {b4}

.control
op
let i16 = i(vref)
let t16 = i(vtest)
let ratio16 = i16/t16
let icore = -i(vdd) - i16 - t16
print i16 t16 ratio16 icore
print v(vpg) v(xdac.sumi) v(xdac.sumt) v(xdac.vc) v(xref.nb) v(xref.m1d) v(xdac.legi4) v(xdac.nbias) v(xref.kg) v(xref.ne)
set s_i16 = "$&i16"

* IREF LOAD AND ITEST HOLD
alterparam viref=0.3
reset
op
let x = i(vref)
set s_iref30 = "$&x"
alterparam viref=0.45
reset
op
let x = i(vref)
set s_iref45 = "$&x"
alterparam viref=0.35
alterparam vitest=0.3
reset
op
let x = i(vtest)
set s_test30 = "$&x"
alterparam vitest=0.6
reset
op
let x = i(vtest)
set s_test60 = "$&x"

* CODE RANGE
alterparam vitest=0.4
alterparam code=0
reset
op
let x = i(vref)
set s_i0 = "$&x"
let x = i(vtest)
set s_t0 = "$&x"
alterparam code=31
reset
op
let i31 = i(vref)
let t31 = i(vtest)
let i0 = $s_i0
let t0 = $s_t0
let ratio0 = i0/t0
let ratio31 = i31/t31
let range_ratio = i31/i0
let i16_iref30 = $s_iref30
let i16_iref45 = $s_iref45
let t16_test30 = $s_test30
let t16_test60 = $s_test60
let iref_load_dev = abs(i16_iref45/i16_iref30-1)
let itest_hold_dev = abs(t16_test60/t16_test30-1)
print i0 i31 ratio0 ratio31 range_ratio iref_load_dev itest_hold_dev
.endc
.end
