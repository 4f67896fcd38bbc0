osalna S-parameters over the package estimates after trim

.include fixture.inc
.csparam pkg_l_vdd={pkg_l_vdd}
.csparam pkg_r_vdd={pkg_r_vdd}
.csparam pkg_l_vss={pkg_l_vss}
.csparam pkg_l_vsse={pkg_l_vsse}
.csparam pkg_l_vsso={pkg_l_vsso}
vsupply supply 0 {vsup}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
.include draw_check.inc

* CASES
* Each case alters the package elements from their estimates and runs one sp.
.include package_cases.inc
.endc
.end
