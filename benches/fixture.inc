* MACRO FIRST
* Its instance comes before every other device with mismatch, so the trim
* reading and the measurement see the same draw.
xdut rfin rfout trim0 trim1 trim2 trim3 trim4 en itest vdd vss vsse vsso osalna

* PACKAGE
* Estimates of the bond wires and package paths, none of them measured. Every
* bench takes them from here. The supply comes in on node supply, and the
* ports and the tester reference node 0, the board.
.param pkg_l_vdd=1n       ; estimate, supply bond and lead
.param pkg_r_vdd=0.2      ; estimate, supply bond and lead
.param pkg_l_vss=0.1n     ; estimate, core ground bond
.param pkg_l_vsse=0.1n    ; estimate, Le's return bond
.param pkg_l_vsso=0.1n    ; estimate, buffer ground bond
lpkg_vdd supply vdd_pkg {pkg_l_vdd}
rpkg_vdd vdd_pkg vdd {pkg_r_vdd}
lpkg_vss vss 0 {pkg_l_vss}
lpkg_vsse vsse 0 {pkg_l_vsse}
lpkg_vsso vsso 0 {pkg_l_vsso}

* CODE
* Driven by the chip's own logic between vdd and vss
et0 trim0 vss vdd vss {b0}
et1 trim1 vss vdd vss {b1}
et2 trim2 vss vdd vss {b2}
et3 trim3 vss vdd vss {b3}
et4 trim4 vss vdd vss {b4}

* ENABLE
* Driven by the same logic. en_ctl is 1 for on and 0 for power-down; a bench that
* steps en alters this source to a pwl with 10 ns edges.
ven_ctl en_ctl 0 dc 1
ben en vss v=v(vdd,vss)*v(en_ctl)

* TESTER PIN
* rtest is 1 mohm while the tester holds itest and 1 Gohm when the pin is open.
vtest itest_t 0 {vtest}
rtest itest itest_t {rtest}

* PAD RING ESD
xesd_in_vdd vdd rfin vss diodevdd_2kv
xesd_in_vss vdd rfin vss diodevss_2kv
xesd_out_vdd vdd rfout vss diodevdd_2kv
xesd_out_vss vdd rfout vss diodevss_2kv
