.subckt bias_dist iref rfbias vcas vbn pd pdb vdd vddl vss

* REPLICA
* Four instances at the density of Q1, collector on iref.
xqr1 iref base vss vss npn13G2 Nx=1
xqr2 iref base vss vss npn13G2 Nx=1
xqr3 iref base vss vss npn13G2 Nx=1
xqr4 iref base vss vss npn13G2 Nx=1

* HELPER
* The replica's collector drives the follower's gate, so the loop sets the
* follower's source to the base voltage that sinks iref.
xmh vss iref helper helper sg13_lv_pmos w=80u l=0.13u ng=16 as=23.2p ad=23.2p ps=169u pd=169u    ; wide and short for a low VSG, replica VCE 0.34 to 0.41 V
* 17.5 pF in four, since one MIM may hold at most 5625 um2
xcg1 iref vss cap_cmim w=54u l=54u    ; dominant pole of the loop
xcg2 iref vss cap_cmim w=54u l=54u
xcg3 iref vss cap_cmim w=54u l=54u
xcg4 iref vss cap_cmim w=54u l=54u

* PULL-UP REFERENCE
* The reference is vdd less one VSG across rppd, so it starts with the supply
* and needs no start-up. It moves with vdd and the rppd corner, which only
* shifts the helper's own share of the pull-up.
xmp0 gate gate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.9p ad=2.9p ps=21.2u pd=21.2u
xrp1 gate cascode vss rppd w=1u l=64u    ; 17 kohm, 27 uA at 1.35 V and 85 C (slow)
xrp2 cascode rps vss rppd w=1u l=38u     ; 10 kohm, cascode gate near 0.35 V
xrps rps pdb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; cuts the reference in power-down

* IREF CLAMP
* With the DAC off, only leakage would set the helper's gate, so it is held at vss.
xicl iref pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* PULL-UP
xmp1 drain gate vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 as=29p ad=29p ps=212u pd=212u    ; 10 times the reference
xmc1 helper cascode drain drain sg13_hv_pmos w=100u l=0.45u ng=10 as=29p ad=29p ps=206u pd=206u    ; wide for a low saturation voltage

* DISTRIBUTION
xrb helper rfbias vss rppd w=1u l=9.45u      ; RB, 2.5 kohm
xrr helper base vss rppd w=1u l=38.3u        ; 4 RB for the replica
xrn helper vbn vss rppd w=1u l=9.45u         ; 2.5 kohm for the 16 sink instances

* CASCODE BASE
* Q2's base sits within 0.1 V of the supply at 1.35 V and -40 C, so it is fed
* through a resistor and never from a current source. It hangs from the load's
* supply node, as Q2's collector does, and its decoupling sits at Q2's bases in
* lna_stage. It is drawn beside that decoupling.
xrc vddl vcas vss rppd w=1u l=1.9u           ; 500 ohm, drops 35 mV at five times Q2's base current
.ends bias_dist
