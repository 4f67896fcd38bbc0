.subckt lna_stage b1 e1 c2 vcas vddl vss

* INPUT DEVICE
* Sixteen separate instances so each carries its own area draw and the
* ratio to the replica's four shrinks with the count.
xq1_01 c1 b1 e1 vss npn13G2 Nx=1
xq1_02 c1 b1 e1 vss npn13G2 Nx=1
xq1_03 c1 b1 e1 vss npn13G2 Nx=1
xq1_04 c1 b1 e1 vss npn13G2 Nx=1
xq1_05 c1 b1 e1 vss npn13G2 Nx=1
xq1_06 c1 b1 e1 vss npn13G2 Nx=1
xq1_07 c1 b1 e1 vss npn13G2 Nx=1
xq1_08 c1 b1 e1 vss npn13G2 Nx=1
xq1_09 c1 b1 e1 vss npn13G2 Nx=1
xq1_10 c1 b1 e1 vss npn13G2 Nx=1
xq1_11 c1 b1 e1 vss npn13G2 Nx=1
xq1_12 c1 b1 e1 vss npn13G2 Nx=1
xq1_13 c1 b1 e1 vss npn13G2 Nx=1
xq1_14 c1 b1 e1 vss npn13G2 Nx=1
xq1_15 c1 b1 e1 vss npn13G2 Nx=1
xq1_16 c1 b1 e1 vss npn13G2 Nx=1

* CASCODE
xq2_01 c2 vcas c1 vss npn13G2 Nx=1
xq2_02 c2 vcas c1 vss npn13G2 Nx=1
xq2_03 c2 vcas c1 vss npn13G2 Nx=1
xq2_04 c2 vcas c1 vss npn13G2 Nx=1
xq2_05 c2 vcas c1 vss npn13G2 Nx=1
xq2_06 c2 vcas c1 vss npn13G2 Nx=1
xq2_07 c2 vcas c1 vss npn13G2 Nx=1
xq2_08 c2 vcas c1 vss npn13G2 Nx=1

* MATCH
xcbe b1 e1 cap_cmim w=18u l=18u    ; 0.49 pF with the layout's 17 fF from b1 to e1, Re(Zin) near 50 ohm with 0.5 nH in the emitter path

* CASCODE BASE DECOUPLING
* Kept at Q2's bases, because an inductive base path gives the common-base
* stage a negative output resistance. It returns on the load's supply node,
* which is decoupled to vsse beside Le's return, so the cascode's base loop
* closes on chip and never through the bond of vss.
xcc vcas vddl cap_cmim w=50u l=50u    ; 3.75 pF, bottom plate on vddl
.ends lna_stage
