.subckt ptat_ref vpg en pd pdb pdcb vdd vss
* Junction areas: as = ad = 0.29u x w, ps = pd = 2 x (w + ng x 0.29u)

* PMOS MIRROR
xm1 m1d vpg vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u    ; one DAC unit, long L for supply rejection
xm2 vpg vpg vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u
xm1c nb pdc m1d m1d sg13_hv_pmos w=16u l=0.45u ng=2 as=4.64p ad=4.64p ps=33.16u pd=33.16u   ; keeps xm1 off 0 V while the core is still dead, opens in power-down
xcdec vpg vdd cap_cmim w=30u l=30u

* DELTA-VBE PAIR
xq1a nb nb vss vss npn13G2 Nx=1
xq1b nb nb vss vss npn13G2 Nx=1
xq1c nb nb vss vss npn13G2 Nx=1
xq1d nb nb vss vss npn13G2 Nx=1
xq2a vpg nb ne vss npn13G2 Nx=1
xq2b vpg nb ne vss npn13G2 Nx=1
xq2c vpg nb ne vss npn13G2 Nx=1
xq2d vpg nb ne vss npn13G2 Nx=1
xq2e vpg nb ne vss npn13G2 Nx=1
xq2f vpg nb ne vss npn13G2 Nx=1
xq2g vpg nb ne vss npn13G2 Nx=1
xq2h vpg nb ne vss npn13G2 Nx=1
xq2i vpg nb ne vss npn13G2 Nx=1
xq2j vpg nb ne vss npn13G2 Nx=1
xq2k vpg nb ne vss npn13G2 Nx=1
xq2l vpg nb ne vss npn13G2 Nx=1
xq2m vpg nb ne vss npn13G2 Nx=1
xq2n vpg nb ne vss npn13G2 Nx=1
xq2o vpg nb ne vss npn13G2 Nx=1
xq2p vpg nb ne vss npn13G2 Nx=1
xq2q vpg nb ne vss npn13G2 Nx=1
xq2r vpg nb ne vss npn13G2 Nx=1
xq2s vpg nb ne vss npn13G2 Nx=1
xq2t vpg nb ne vss npn13G2 Nx=1
xq2u vpg nb ne vss npn13G2 Nx=1
xq2v vpg nb ne vss npn13G2 Nx=1
xq2w vpg nb ne vss npn13G2 Nx=1
xq2x vpg nb ne vss npn13G2 Nx=1
xq2y vpg nb ne vss npn13G2 Nx=1
xq2z vpg nb ne vss npn13G2 Nx=1
xq2aa vpg nb ne vss npn13G2 Nx=1
xq2ab vpg nb ne vss npn13G2 Nx=1
xq2ac vpg nb ne vss npn13G2 Nx=1
xq2ad vpg nb ne vss npn13G2 Nx=1
xq2ae vpg nb ne vss npn13G2 Nx=1
xq2af vpg nb ne vss npn13G2 Nx=1
xrptat ne vss vss rppd w=2u l=29.5u b=0    ; sets iref to 1.04 I0 at code 16

* START-UP
* The kicker pulls vpg to vss while the mirror is dead and is
* held off by a sense copy of the mirror once the core conducts.
xms sn vpg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; one finger, 1/8 unit
xmsc sd pdc sn vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmnd sd sd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmn2 kg sd vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpu kg pd vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u    ; weak pull-up, well below the sense current, gated off in power-down
xmkh kg pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    ; holds the kicker off in power-down
xmk vpg kg vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u    ; outruns the ramp current into 40 pF of mirror gates

* POWER-DOWN
* en swings to vdd, so the inverter pair and every gate that sees pd or pdb are
* thick-oxide. In power-down vpg goes to vdd and every mirror leg stops.
xenp pd en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xenn pd en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdp pdb pd vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpdn pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmoff vpg pdb vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; lifts 40 pF of mirror gates in about 0.1 us

* CASCODE RELEASE
* Every cascode whose lv device hangs from vpg is released slowly after en rises,
* so the kick pulls their lv drains up before the cascodes conduct. Released at
* once, they emptied those drains into the dead core and the lv devices saw 1.6 V.
* pdc gates the mirror's and the sense copy's cascodes, pdcb the DAC's cascode bias.
xpcp pdc pdb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpcn pdc pdb vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u    ; weak, pdc falls to half in about 60 ns
xcpdc pdc vss cap_cmim w=8u l=8u    ; 0.1 pF, slow enough that no lv drain is emptied, fast enough not to let the kick run long
xcbp pdcb pdc vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcbn pdcb pdc vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends
