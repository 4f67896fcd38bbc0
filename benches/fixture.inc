* MACRO FIRST
* Its instance comes before every other device with mismatch, so the trim
* reading and the measurement see the same draw.
xdut rfin rfout trim0 trim1 trim2 trim3 trim4 itest vdd 0 osalna

* CODE
et0 trim0 0 vdd 0 {b0}
et1 trim1 0 vdd 0 {b1}
et2 trim2 0 vdd 0 {b2}
et3 trim3 0 vdd 0 {b3}
et4 trim4 0 vdd 0 {b4}

* TESTER PIN
* rtest is 1 mohm while the tester holds itest and 1 Gohm when the pin is open.
vtest itest_t 0 {vtest}
rtest itest itest_t {rtest}

* PAD RING ESD
xesd_in_vdd vdd rfin 0 diodevdd_2kv
xesd_in_vss vdd rfin 0 diodevss_2kv
xesd_out_vdd vdd rfout 0 diodevdd_2kv
xesd_out_vss vdd rfout 0 diodevss_2kv
