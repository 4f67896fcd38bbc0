* osalna S-parameters, operating point and TID shift

* MACRO, PACKAGE, PINS AND PAD RING
* The sign-off fixture, at code 16 with itest held at 0.4 V
.param b0=0 b1=0 b2=0 b3=0 b4=1 vtest=0.4 rtest=1m
.include fixture.inc
vsupply supply 0 dc {vdd}

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
save all
op
let isupply = -i(vsupply)
let iq1 = 0
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16
  let iq1 = iq1 + @q.xdut.xcore.xlna.xq1_{$k}.qnpn13g2[ic]
end
let tk = $temp + 273.15
let iq1_target = 3.5e-3*tk/300.15
let iq1_error = iq1/iq1_target - 1
let vce1 = v(xdut.xcore.xlna.c1) - v(xdut.e1)
let vhelper = v(xdut.xcore.xbias.helper)
let vrep = v(xdut.xcore.iref)
print isupply iq1 iq1_target iq1_error vce1 vhelper vrep v(xdut.b1) v(xdut.xbuf.emitter)

sp lin 196 0.5g 20g
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
let delta = s11*s22 - s12*s21
let kf = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2)/(2*mag(s12*s21))
let conjs11 = real(s11) - j(imag(s11))
let muf = (1 - mag(s11)^2)/(mag(s22 - delta*conjs11) + mag(s12*s21))
let k_min = vecmin(kf)
let mu_min = vecmin(muf)
print k_min mu_min

sp lin 7 5.725g 5.875g
let s21_db = db(s_2_1)[3]
let s11_band_max = vecmax(db(s_1_1))
let s22_db = db(s_2_2)[3]
print s21_db s11_band_max s22_db
.endc
.end
