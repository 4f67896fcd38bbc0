osalna operating points of Q1, Q2 and Q4 and S21 after trim

.include fixture.inc
vsupply supply 0 {vsup}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
.include draw_check.inc
op
.include model_probes.inc
sp lin 3 5.79g 5.81g
wrdata transistor_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
