.subckt lna_stage b1 e1 c2 vcas gnd

* INPUT DEVICE
* Sixteen separate instances so each carries its own area draw and the
* ratio to the replica's four shrinks with the count.
xq1_01 c1 b1 e1 gnd npn13G2 Nx=1
xq1_02 c1 b1 e1 gnd npn13G2 Nx=1
xq1_03 c1 b1 e1 gnd npn13G2 Nx=1
xq1_04 c1 b1 e1 gnd npn13G2 Nx=1
xq1_05 c1 b1 e1 gnd npn13G2 Nx=1
xq1_06 c1 b1 e1 gnd npn13G2 Nx=1
xq1_07 c1 b1 e1 gnd npn13G2 Nx=1
xq1_08 c1 b1 e1 gnd npn13G2 Nx=1
xq1_09 c1 b1 e1 gnd npn13G2 Nx=1
xq1_10 c1 b1 e1 gnd npn13G2 Nx=1
xq1_11 c1 b1 e1 gnd npn13G2 Nx=1
xq1_12 c1 b1 e1 gnd npn13G2 Nx=1
xq1_13 c1 b1 e1 gnd npn13G2 Nx=1
xq1_14 c1 b1 e1 gnd npn13G2 Nx=1
xq1_15 c1 b1 e1 gnd npn13G2 Nx=1
xq1_16 c1 b1 e1 gnd npn13G2 Nx=1

* CASCODE
xq2_01 c2 vcas c1 gnd npn13G2 Nx=1
xq2_02 c2 vcas c1 gnd npn13G2 Nx=1
xq2_03 c2 vcas c1 gnd npn13G2 Nx=1
xq2_04 c2 vcas c1 gnd npn13G2 Nx=1
xq2_05 c2 vcas c1 gnd npn13G2 Nx=1
xq2_06 c2 vcas c1 gnd npn13G2 Nx=1
xq2_07 c2 vcas c1 gnd npn13G2 Nx=1
xq2_08 c2 vcas c1 gnd npn13G2 Nx=1

* MATCH
xcbe b1 e1 cap_cmim w=18u l=18u    ; 0.49 pF, Re(Zin) near 50 ohm with Le of 0.4 nH

* WIRE LOADS
xwb1 b1 gnd cparasitic c=30f    ; estimate, Lb and RB feed
xwe1 e1 gnd cparasitic c=30f    ; estimate, emitter bus to Le
xwc2 c2 gnd cparasitic c=20f    ; estimate, collector to Lc and Q4
.ends lna_stage
