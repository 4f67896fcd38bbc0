* two-level netlist for the device walk
.subckt leaf_bias vdd ibias vout gnd
* MIRROR
xm1 ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=2 as=1.16u ad=1.16u
+ ps=8.58u pd=8.58u                      ; long L
xm2 mid ibias vdd vdd
* comment between a line and its continuation
+ sg13_lv_pmos w=4u l=2u ng=2 as=1.16u ad=1.16u ps=8.58u pd=8.58u

* LOAD
xm3 vout mid gnd gnd sg13_lv_nmos w=1u l=1u ng=1 as=0.29u ad=0.29u ps=2.58u pd=2.58u
xr1 mid gnd gnd rppd w=0.5u l=10u b=0
xq1 vout mid gnd gnd npn13G2 Nx=1
.ends leaf_bias

.subckt CORE VDD bias out GND params: scale=1
XBIAS vdd bias tap gnd leaf_bias         ; vdd and bias pass through two levels
xm4 out tap vdd vdd sg13_lv_pmos w = 2u l = 0.5u ng=1
+ as=0.58u ad=0.58u ps=4.58u pd=4.58u
xm5 out bias hv gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.29u ad=0.29u ps=2.58u pd=2.58u
xc1 out gnd cap_cmim w=7u l=7u
xw1 hv gnd cparasitic c=5f               ; estimate
.ends
