* bias_dist operating point and helper loop gain

* SUPPLY AND REFERENCE
vsupply vdd 0 dc {vdd}
biref vdd iref i = 875u*(temper+273.15)/300.15

* BLOCK UNDER TEST
xbias iref rfbias vcas vbn vdd 0 bias_dist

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

* LOOP COPY
* The same loop as bias_dist with its own loads, broken between the replica's
* collector (a) and the helper's gate with its decoupling (b). vbreak and
* ibreak inject in turn for Middlebrook's voltage and current ratios.
vc1copy c1copy 0 0.65
vsinkcopy sinkcopy 0 0.6
bcopy vdd a i = 875u*(temper+273.15)/300.15
xcr1 a cbase 0 0 npn13G2 Nx=1
xcr2 a cbase 0 0 npn13G2 Nx=1
xcr3 a cbase 0 0 npn13G2 Nx=1
xcr4 a cbase 0 0 npn13G2 Nx=1
vbreak b a dc 0 ac 0
ibreak 0 a dc 0 ac 0
xcmh 0 b chelper chelper sg13_lv_pmos w=80u l=0.13u ng=16 as=23.2p ad=23.2p ps=169u pd=169u
xccg b 0 cap_cmim w=108u l=108u
xcmp0 cgate cgate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
xcrp1 cgate ccascode 0 rppd w=1u l=92u
xcrp2 ccascode 0 0 rppd w=1u l=54u
xcmp1 cdrain cgate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 as=29p ad=29p ps=212u pd=212u
xcmc1 chelper ccascode cdrain cdrain sg13_hv_pmos w=100u l=0.45u ng=10 as=29p ad=29p ps=206u pd=206u
xcrb chelper crfbias 0 rppd w=1u l=9.45u
xcrr chelper cbase 0 rppd w=1u l=38.3u
xcrn chelper cvbn 0 rppd w=1u l=9.45u
xccn cvbn 0 cap_cmim w=40u l=40u
xcwrf crfbias 0 cparasitic c=20f
xcq1_01 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_02 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_03 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_04 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_05 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_06 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_07 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_08 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_09 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_10 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_11 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_12 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_13 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_14 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_15 c1copy crfbias 0 0 npn13G2 Nx=1
xcq1_16 c1copy crfbias 0 0 npn13G2 Nx=1
xcq5_01 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_02 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_03 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_04 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_05 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_06 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_07 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_08 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_09 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_10 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_11 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_12 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_13 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_14 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_15 sinkcopy cvbn 0 0 npn13G2 Nx=1
xcq5_16 sinkcopy cvbn 0 0 npn13G2 Nx=1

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
let ipullup = -@n.xbias.xmp1.nsg13_lv_pmos[ids]
let iref0 = -@n.xbias.xmp0.nsg13_lv_pmos[ids]
let vsupply_total = -i(vsupply)
let loop_dc_error = v(a) - v(iref)
print iq1 iref0 iq1_error isink_error vce_replica vhelper vsd_pullup vsd_cascode ihelper ipullup loop_dc_error

* voltage injection
alter @vbreak[acmag] = 1
ac dec 40 1k 10g
let tv = -v(a)/v(b)
* current injection
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 40 1k 10g
let ti = (1 + i(vbreak))/(-i(vbreak))
let tv = ac1.tv
let t = (tv*ti - 1)/(2 + tv + ti)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let loop_gain_dc_db = db(t)[0]
let loop_phase_dc = tph[0]
meas ac f_unity when tmag=1 fall=1
meas ac phase_unity find tph at=f_unity
let phase_margin = 180 + phase_unity
print loop_gain_dc_db loop_phase_dc f_unity phase_margin
.endc
.end
