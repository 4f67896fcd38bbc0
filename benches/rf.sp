osalna S-parameters after trim

.include fixture.inc
vsupply supply 0 {vsup}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
.include draw_check.inc

* BIAS
op
.include probes.inc
let q1_ma = iq1*1e3
let q1_over_replica = iq1/(4*iref)
let supply_ma = -i(vsupply)*1e3
echo "q1_ma = $&q1_ma"
echo "q1_over_replica = $&q1_over_replica"
echo "supply_ma = $&supply_ma"

* WIDE AND IN BAND
sp lin 391 0.5g 20g
wrdata sp_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 31 5.725g 5.875g
wrdata sp_band.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
