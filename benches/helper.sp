osalna replica loop gain at the helper's gate after trim
* vtian and itian are the bench's loop-break probe, placed in the bench's own copy
* of bias_dist between the replica's collector and the helper's gate.

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

.control
.include draw_check.inc
op

* VOLTAGE INJECTION
ac dec 20 1k 10g
let tv = -v(xdut.xcore.iref)/v(xdut.xcore.xbias.tian_gate)
wrdata tian_voltage.txt tv

* CURRENT INJECTION
alter @v.xdut.xcore.xbias.vtian[acmag]=0
alter @i.xdut.xcore.xbias.itian[acmag]=1
ac dec 20 1k 10g
let ti = -i(v.xdut.xcore.xbias.vtian)/(1+i(v.xdut.xcore.xbias.vtian))
wrdata tian_current.txt ti
.endc
.end
