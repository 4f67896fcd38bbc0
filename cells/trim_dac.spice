.subckt trim_dac vpg trim0 trim1 trim2 trim3 trim4 iref itest pdb vdd vss
* Junction areas: as = ad = 0.29u x w, ps = pd = 2 x (w + ng x 0.29u)

* BIT INVERTERS
xinp0 on0 trim0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinn0 on0 trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinp1 on1 trim1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinn1 on1 trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinp2 on2 trim2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinn2 on2 trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinp3 on3 trim3 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinn3 on3 trim3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xinp4 on4 trim4 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xinn4 on4 trim4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* IREF LEGS
xfix sumi vpg vdd vdd sg13_lv_pmos w=768u l=4u ng=384 as=222.7p ad=222.7p ps=1759u pd=1759u    ; 48 units of the mirror device, 2u fingers
xleg0 legi0 vpg vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u
xleg1 legi1 vpg vdd vdd sg13_lv_pmos w=32u l=4u ng=16 as=9.28p ad=9.28p ps=73.28u pd=73.28u
xleg2 legi2 vpg vdd vdd sg13_lv_pmos w=64u l=4u ng=32 as=18.56p ad=18.56p ps=146.6u pd=146.6u
xleg3 legi3 vpg vdd vdd sg13_lv_pmos w=128u l=4u ng=64 as=37.12p ad=37.12p ps=293.1u pd=293.1u
xleg4 legi4 vpg vdd vdd sg13_lv_pmos w=256u l=4u ng=128 as=74.24p ad=74.24p ps=586.2u pd=586.2u
xswi0 sumi on0 legi0 legi0 sg13_hv_pmos w=12u l=0.45u ng=2 as=3.48p ad=3.48p ps=25.16u pd=25.16u
xswi1 sumi on1 legi1 legi1 sg13_hv_pmos w=24u l=0.45u ng=4 as=6.96p ad=6.96p ps=50.32u pd=50.32u
xswi2 sumi on2 legi2 legi2 sg13_hv_pmos w=48u l=0.45u ng=8 as=13.92p ad=13.92p ps=100.6u pd=100.6u
xswi3 sumi on3 legi3 legi3 sg13_hv_pmos w=96u l=0.45u ng=16 as=27.84p ad=27.84p ps=201.3u pd=201.3u
xswi4 sumi on4 legi4 legi4 sg13_hv_pmos w=192u l=0.45u ng=32 as=55.68p ad=55.68p ps=402.6u pd=402.6u    ; 6u fingers, about 50 mV drop at 16 units
xcasi iref vc sumi sumi sg13_hv_pmos w=960u l=0.45u ng=96 as=278.4p ad=278.4p ps=1976u pd=1976u    ; wide, so vgs stays near threshold

* ITEST LEGS
* One 2u finger for every eight of the iref set, so the 1/8 ratio keeps finger
* width and current density.
xfixt sumt vpg vdd vdd sg13_lv_pmos w=96u l=4u ng=48 as=27.84p ad=27.84p ps=219.8u pd=219.8u
xlegt0 legt0 vpg vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlegt1 legt1 vpg vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
xlegt2 legt2 vpg vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u
xlegt3 legt3 vpg vdd vdd sg13_lv_pmos w=16u l=4u ng=8 as=4.64p ad=4.64p ps=36.64u pd=36.64u
xlegt4 legt4 vpg vdd vdd sg13_lv_pmos w=32u l=4u ng=16 as=9.28p ad=9.28p ps=73.28u pd=73.28u
xswt0 sumt on0 legt0 legt0 sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xswt1 sumt on1 legt1 legt1 sg13_hv_pmos w=3u l=0.45u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xswt2 sumt on2 legt2 legt2 sg13_hv_pmos w=6u l=0.45u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xswt3 sumt on3 legt3 legt3 sg13_hv_pmos w=12u l=0.45u ng=2 as=3.48p ad=3.48p ps=25.16u pd=25.16u
xswt4 sumt on4 legt4 legt4 sg13_hv_pmos w=24u l=0.45u ng=4 as=6.96p ad=6.96p ps=50.32u pd=50.32u
xcast itest vc sumt sumt sg13_hv_pmos w=120u l=0.45u ng=12 as=34.8p ad=34.8p ps=247u pd=247u

* CASCODE BIAS
* A quarter unit through a diode at the cascodes' density puts the legs' drains
* at the bias leg's drain, and vc follows the PTAT current.
xmb nbias vpg vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.16p ad=1.16p ps=9.16u pd=9.16u
xmbc vc vc nbias nbias sg13_hv_pmos w=3.75u l=0.45u ng=1 as=1.087p ad=1.087p ps=8.08u pd=8.08u
xrc vc rcs vss rppd w=0.5u l=108u b=0    ; vc near 0.2 V at 27 C

* POWER-DOWN
* The cascodes' gates go to vdd and the bias leg opens, so every lv drain rests
* near vdd on its own leakage instead of wherever leakage alone would put it.
xvcu vc pdb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrcs rcs pdb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u    ; about 1% of xrc when on
.ends
