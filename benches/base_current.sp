osalna base current times 1 to 10 after trim
* vbic_ibei scales the ideal base current of every npn13G2 in the kit. The hbt corners
* set it to 0.67 (bcs) or 1.33 (wcs), so each factor multiplies the corner's own value,
* ibei_corner, and not the typical 1.

.include fixture.inc
vsupply supply 0 {vsup}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
.include draw_check.inc

* FACTORS
* Factor 1 goes through alterparam and reset as well, so every point is reached the same way.
foreach factor 1 2 3 4 5 6 7 8 9 10
  let ibei = $factor*ibei_corner
  alterparam vbic_ibei=$&ibei
  reset
  op
  .include probes.inc
  .include base_probes.inc
  let beta = iq1/ibq1
  echo "iq1_x$factor = $&iq1"
  echo "beta_x$factor = $&beta"
  sp lin 3 5.79g 5.81g
  let s21_db = db(S_2_1[1])
  echo "s21_db_x$factor = $&s21_db"
end
.endc
.end
