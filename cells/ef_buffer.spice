.subckt ef_buffer c2 vbn rfout vdd vddl vsse vsso vss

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
* Same density as the replica, so 16 instances carry 3.5 mA. The emitters return
* on vsso with the follower's supply decoupling.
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
* The sink's base is decoupled to its own emitters' ground. Returned on vss it saw
* the bounce between vss and vsso and gave the output a negative conductance.
xcn vsso vbn cap_cmim w=40u l=40u    ; 2.4 pF, bottom plate on vbn

* OUTPUT
* The series resistor keeps the output lossy where the follower's impedance turns
* inductive above 10 GHz.
xrout emitter output vss rsil w=3u l=3u    ; 10 ohm
xcout output rfout cap_cmim w=45u l=45u    ; 3 pF, 9 ohm at 5.8 GHz

* LOAD
* Lc (0.56 nH, outside) with xct and c2's own capacitance resonates at 5.8 GHz. The
* load Q near 6 is set by the rejection of 2.5 GHz, and RL sets the gain with it.
xrl vddl c2 vss rppd w=2u l=1.5u    ; 230 ohm
xct c2 vddl cap_cmim w=28u l=28u    ; 1.2 pF, bottom plate on vddl

* LOAD SUPPLY
* The load's node is fed from vdd through a few ohms and decoupled to vsse beside
* Le's return, so Q1's collector current closes its loop on chip. The feed resistor
* also damps the package coil against the decoupling near 0.9 GHz.
xrfeed vdd vddl vss rsil w=3u l=7.4u    ; 20 ohm, 72 mV at 3.6 mA; rated 6 mA against 4 mA at ff_hot
xcl1 vddl vsse cap_cmim w=71u l=71u     ; 30 pF in four MIMs of the largest legal area
xcl2 vddl vsse cap_cmim w=71u l=71u
xcl3 vddl vsse cap_cmim w=71u l=71u
xcl4 vddl vsse cap_cmim w=71u l=71u

* FOLLOWER SUPPLY
* Undamped, so Q4's collector sees a few ohms at 5.8 GHz; xrfeed damps it too.
xcv1 vdd vsso cap_cmim w=71u l=71u    ; 15 pF in two
xcv2 vdd vsso cap_cmim w=71u l=71u
.ends ef_buffer
