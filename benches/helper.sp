osalna replica loop gain at the helper's gate after trim
* vtian and itian are the bench's loop-break probe, placed in the bench's own copy
* of the netlist between the replica's collector and the helper's gate; BREAK. stands
* for the path of the subcircuit that holds them.

.include fixture.inc
vsupply supply 0 {vsup}
rsource rfin 0 50
rload rfout 0 50

.control
.include draw_check.inc
op

* VOLTAGE INJECTION
ac dec 20 1k 10g
let tv = -v(xdut.xcore.iref)/v(BREAK.tian_gate)
wrdata tian_voltage.txt tv

* CURRENT INJECTION
alter @v.BREAK.vtian[acmag]=0
alter @i.BREAK.itian[acmag]=1
ac dec 20 1k 10g
let ti = -i(v.BREAK.vtian)/(1+i(v.BREAK.vtian))
wrdata tian_current.txt ti
.endc
.end
