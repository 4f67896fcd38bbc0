* osalna noise figure at 5.8 GHz against a 290 K source

* SUPPLY AND PINS
vsupply supply 0 dc {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 dc {vdd}
vitest itest 0 0.4

xdut rfin rfout trim0 trim1 trim2 trim3 trim4 itest vdd vss vsse vsso osalna

* PACKAGE
* Estimates, as in the sign-off fixture
lpkg_vdd supply vdd_pkg 1n
rpkg_vdd vdd_pkg vdd 0.2
lpkg_vss vss 0 0.1n
lpkg_vsse vsse 0 0.1n
lpkg_vsso vsso 0 0.1n

* PAD RING
xesdin1 vdd rfin vss diodevdd_2kv
xesdin2 vdd rfin vss diodevss_2kv
xesdout1 vdd rfout vss diodevdd_2kv
xesdout2 vdd rfout vss diodevss_2kv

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
