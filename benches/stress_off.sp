osalna lv device voltage in a lasting power-down at 1.65 V
* Leakage alone sets some nodes after microseconds to milliseconds, which no
* transient from the powered state reaches, so the state is an operating point.

.include fixture.inc
vsupply supply 0 1.65
rsource rfin 0 50
rload rfout 0 50

.control
.include stress_saves.inc
alter ven_ctl dc=0
op
.include stress_write.inc
.endc
.end
