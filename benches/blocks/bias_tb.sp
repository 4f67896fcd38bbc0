* bias_dist operating point
* The helper loop's gain is measured on the real netlist by the helper bench.

* SUPPLY AND REFERENCE
vsupply vdd 0 dc {vdd}
biref vdd iref i = 875u*(temper+273.15)/300.15

* BLOCK UNDER TEST
xbias iref rfbias vcas vbn 0 vdd vdd vddl 0 bias_dist    ; powered up
rfeed vdd vddl 20    ; the buffer's feed of the load's supply node

* LOADS
* Q1 at its cascode's emitter voltage and the buffer's sink at its emitter
vc1 c1 0 0.65
vsink sink 0 0.6
xq1_01 c1 rfbias 0 0 npn13G2 Nx=1
xq1_02 c1 rfbias 0 0 npn13G2 Nx=1
xq1_03 c1 rfbias 0 0 npn13G2 Nx=1
xq1_04 c1 rfbias 0 0 npn13G2 Nx=1
xq1_05 c1 rfbias 0 0 npn13G2 Nx=1
xq1_06 c1 rfbias 0 0 npn13G2 Nx=1
xq1_07 c1 rfbias 0 0 npn13G2 Nx=1
xq1_08 c1 rfbias 0 0 npn13G2 Nx=1
xq1_09 c1 rfbias 0 0 npn13G2 Nx=1
xq1_10 c1 rfbias 0 0 npn13G2 Nx=1
xq1_11 c1 rfbias 0 0 npn13G2 Nx=1
xq1_12 c1 rfbias 0 0 npn13G2 Nx=1
xq1_13 c1 rfbias 0 0 npn13G2 Nx=1
xq1_14 c1 rfbias 0 0 npn13G2 Nx=1
xq1_15 c1 rfbias 0 0 npn13G2 Nx=1
xq1_16 c1 rfbias 0 0 npn13G2 Nx=1
xq5_01 sink vbn 0 0 npn13G2 Nx=1
xq5_02 sink vbn 0 0 npn13G2 Nx=1
xq5_03 sink vbn 0 0 npn13G2 Nx=1
xq5_04 sink vbn 0 0 npn13G2 Nx=1
xq5_05 sink vbn 0 0 npn13G2 Nx=1
xq5_06 sink vbn 0 0 npn13G2 Nx=1
xq5_07 sink vbn 0 0 npn13G2 Nx=1
xq5_08 sink vbn 0 0 npn13G2 Nx=1
xq5_09 sink vbn 0 0 npn13G2 Nx=1
xq5_10 sink vbn 0 0 npn13G2 Nx=1
xq5_11 sink vbn 0 0 npn13G2 Nx=1
xq5_12 sink vbn 0 0 npn13G2 Nx=1
xq5_13 sink vbn 0 0 npn13G2 Nx=1
xq5_14 sink vbn 0 0 npn13G2 Nx=1
xq5_15 sink vbn 0 0 npn13G2 Nx=1
xq5_16 sink vbn 0 0 npn13G2 Nx=1
rcas vcas 0 100k

.control
op
let iq1 = -i(vc1)
let isink = -i(vsink)
let tk = $temp + 273.15
let iq1_error = iq1/(3.5e-3*tk/300.15) - 1
let isink_error = isink/(3.5e-3*tk/300.15) - 1
let vce_replica = v(iref)
let vhelper = v(xbias.helper)
let vsd_pullup = v(vdd) - v(xbias.drain)
let vsd_cascode = v(xbias.drain) - v(xbias.helper)
let ihelper = @n.xbias.xmh.nsg13_lv_pmos[ids]
let ipullup = @n.xbias.xmp1.nsg13_lv_pmos[ids]
let iref0 = @n.xbias.xmp0.nsg13_lv_pmos[ids]
let vsupply_total = -i(vsupply)
print iq1 iref0 iq1_error isink_error vce_replica vhelper vsd_pullup vsd_cascode ihelper ipullup

.endc
.end
