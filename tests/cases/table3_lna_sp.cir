cascode LNA of hbt_ss instances for the shares tests, S-parameters
* Ideal passives around Q1, Q2 and Q4; r_pi, C_mu and ro are not in the table and
* take beta = 100, 20 fF and 20 kohm.

.param q1_gm=45m
.param q1_rb=97
.param q1_cpi=250f
.param q2_gm=45m
.param q2_rb=97
.param q2_cpi=250f
.param q4_gm=17m
.param q4_rb=80
.param q4_cpi=240f
.param beta=100 cmu=20f ro=20k vt=25.85m

.model q1 hbt_ss gm={q1_gm} rpi={beta/q1_gm} rb={q1_rb} cpi={q1_cpi} cmu={cmu} ro={ro} ib={q1_gm*vt/beta} ic={q1_gm*vt}
.model q2 hbt_ss gm={q2_gm} rpi={beta/q2_gm} rb={q2_rb} cpi={q2_cpi} cmu={cmu} ro={ro} ib={q2_gm*vt/beta} ic={q2_gm*vt}
.model q4 hbt_ss gm={q4_gm} rpi={beta/q4_gm} rb={q4_rb} cpi={q4_cpi} cmu={cmu} ro={ro} ib={q4_gm*vt/beta} ic={q4_gm*vt}

* INPUT MATCH
cin rfin input 10p
lb input b1 4n
cbe b1 e1 300f
le e1 0 0.5n

* CASCODE
nq1 c1 b1 e1 q1
nq2 c2 0 c1 q2
lc c2 0 3n
rl c2 0 300

* FOLLOWER
nq4 0 c2 emitter q4
rsink emitter 0 2k
cout emitter rfout 5p

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 3 5.79g 5.81g
wrdata model_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
