ramp for wrdata case
vdd vdd 0 pwl(0 0 1u 1.65)
vb nbias 0 pwl(0 0 1u 1.0)
vo rfout 0 pwl(0 0 0.5u 0.2 1u 0.9)
vt tap 0 pwl(0 0 1u 0.3)
vm mid 0 pwl(0 0 0.5u 1.4 1u 0.5)
.control
tran 0.1u 1u
linearize
wrdata ramp_wrdata.txt v(vdd) v(nbias) v(rfout) v(tap) v(mid)
.endc
.end
