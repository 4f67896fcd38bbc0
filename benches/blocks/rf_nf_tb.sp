* osalna noise figure at 5.8 GHz against a 290 K source

* MACRO, PACKAGE, PINS AND PAD RING
* The sign-off fixture, at code 16 with itest held at 0.4 V
.param b0=0 b1=0 b2=0 b3=0 b4=1 vtest=0.4 rtest=1m
.include fixture.inc
vsupply supply 0 dc {vdd}

* SOURCE AND LOAD
* Both are noiseless, so the source's 4kT0R term is added at 290 K below.
vsource emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
op
noise v(rfout) vsource lin 1 5.8g 5.8g
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
ac lin 1 5.8g 5.8g
let gain_emf_db = db(v(rfout))
let s21_db = db(2*v(rfout))
print gain_emf_db s21_db
.endc
.end
