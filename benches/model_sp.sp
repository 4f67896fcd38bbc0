osalna small-signal model S-parameters

.include fixture.inc
vsupply supply 0 {vsup}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
op
sp lin 3 5.79g 5.81g
wrdata model_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
