.subckt ef_buffer c2 vbn rfout vdd vsso vss

* FOLLOWER
xq4_01 vdd c2 emitter vss npn13G2 Nx=1
xq4_02 vdd c2 emitter vss npn13G2 Nx=1
xq4_03 vdd c2 emitter vss npn13G2 Nx=1
xq4_04 vdd c2 emitter vss npn13G2 Nx=1
xq4_05 vdd c2 emitter vss npn13G2 Nx=1
xq4_06 vdd c2 emitter vss npn13G2 Nx=1
xq4_07 vdd c2 emitter vss npn13G2 Nx=1
xq4_08 vdd c2 emitter vss npn13G2 Nx=1

* SINK
* Same density as the replica, so 16 instances carry 3.5 mA. The emitters
* return on vsso with the supply decoupling, away from the core's vss.
xq5_01 emitter vbn vsso vss npn13G2 Nx=1
xq5_02 emitter vbn vsso vss npn13G2 Nx=1
xq5_03 emitter vbn vsso vss npn13G2 Nx=1
xq5_04 emitter vbn vsso vss npn13G2 Nx=1
xq5_05 emitter vbn vsso vss npn13G2 Nx=1
xq5_06 emitter vbn vsso vss npn13G2 Nx=1
xq5_07 emitter vbn vsso vss npn13G2 Nx=1
xq5_08 emitter vbn vsso vss npn13G2 Nx=1
xq5_09 emitter vbn vsso vss npn13G2 Nx=1
xq5_10 emitter vbn vsso vss npn13G2 Nx=1
xq5_11 emitter vbn vsso vss npn13G2 Nx=1
xq5_12 emitter vbn vsso vss npn13G2 Nx=1
xq5_13 emitter vbn vsso vss npn13G2 Nx=1
xq5_14 emitter vbn vsso vss npn13G2 Nx=1
xq5_15 emitter vbn vsso vss npn13G2 Nx=1
xq5_16 emitter vbn vsso vss npn13G2 Nx=1

* OUTPUT
* The series resistor keeps the output lossy where the follower's impedance turns
* inductive above 10 GHz, which holds K above 1 with the layout's emitter-collector
* capacitance across Q1. It costs about 1.2 dB of S21 and lifts S22.
xrout emitter output vss rsil w=3u l=3u    ; 10 ohm
xcout output rfout cap_cmim w=45u l=45u    ; 3 pF, 9 ohm at 5.8 GHz
.ends ef_buffer
