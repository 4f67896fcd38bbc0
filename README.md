# osalna

osalna is a 5.8 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a wireless microcontroller. It gives at least 11 dB of gain and at most 4.5 dB of noise figure from a 1.35 to 1.65 V supply. The signal path is a cascode common-emitter stage (Q1, Q2) with inductive emitter degeneration, a base coil and a cap_cmim base-emitter capacitor (Cbe), so that one device size and current give the noise match and the 50 ohm power match together. The load is a coil resonated at 5.8 GHz by a MIM and c2's own capacitance and damped by a resistor, so it sets the gain and rejects the 2.4 GHz band. An emitter follower drives the 50 ohm output through a cap_cmim.

Q1's collector current is a fixed multiple of a trimmed PTAT current, so gm = Ic/VT stays constant over temperature. A PMOS source-follower helper supplies every base current of the bias mirrors, so gm also stays put when the base current rises, as it does after total ionizing dose. The bias current is trimmed once in production from one reading of the itest pin.

## Block diagram

```
 ptat_ref --vpg--> trim_dac ==iref (hv cascode)==> replica (bias_dist) --helper--> RB --+
 4:32 npn pair,    48 + code units,                  |                                  |
 rppd, lv PMOS     itest: 1/8 leg set                +--vbn--> Q4's sink (ef_buffer)    |
 mirror, start-up                                    +--vcas--> Q2's base               |
                                                                                        |
 rfin --Cin-- Lb ------------------------------------------------------------- b1 ------+
                                     vddl --Lc || RL || Ct-- c2 -- Q2
                                                                    |
                                     Cbe (b1 to e1)                Q1 (b1)
                                                                    |
                                                            e1 -- Le -- vsse
 vdd --20 ohm-- vddl --30 pF-- vsse          vdd --15 pF-- vsso
 c2 --> Q4 (emitter follower) --Rout--Cout--> rfout      Q4's sink -- vsso
```

| block | file | contents |
|---|---|---|
| ptat_ref | cells/ptat_ref.spice | npn13G2 pair of 4 and 32 instances, rppd, sg13_lv PMOS mirror (l = 4 um), start-up kicker, en's sg13_hv inverter pair and the power-down switches, the slow release of the cascode gates (pdc, pdcb) |
| trim_dac | cells/trim_dac.spice | 48 fixed and 1 to 16 switched PMOS units, sg13_hv switches and cascodes, itest leg set at 1/8, the cascode bias pulled to vdd with its resistor's path opened in power-down |
| bias_dist | cells/bias_dist.spice | replica of 4 instances, PMOS source-follower helper with 17.5 pF on its gate and its pull-up, RB of 2.5 kohm, vbn's feed, the 500 ohm vcas resistor from vddl, the switch that cuts the pull-up's reference and the clamp of iref in power-down |
| lna_stage | cells/lna_stage.spice | Q1 (16 instances), Q2 (8 instances), Cbe, the 3.75 pF decoupling of Q2's bases to vddl |
| ef_buffer | cells/ef_buffer.spice | Q4 (8 instances), sink of 16 instances on vbn with its base decoupling to vsso, 10 ohm series resistor, Cout, and the load's RL and tank MIM, the 20 ohm feed of vddl, the 30 pF decoupling of vddl to vsse and the 15 pF decoupling of vdd to vsso |
| levels | cells/osalna_core.spice, cells/osalna.spice | the core (the four bias and gain blocks) and the macro (core, buffer, coils, Cin and the estimated loads of the wires from the core's pins) |
| coils | cells/coils.spice | lumped coils with Q = 15 at 5.8 GHz; Le carries 0.1 nH of estimated ground return |

## Pins and supply nodes

| pin | direction | use |
|---|---|---|
| rfin | in | 50 ohm RF input, DC-blocked inside |
| rfout | out | 50 ohm RF output, DC-blocked inside |
| trim0..trim4 | in | trim code, CMOS levels, trim0 the LSB, always driven |
| en | in | high for on, low for power-down, CMOS levels, always driven by a logic gate with fast edges (the benches use 10 ns). A slowly rising en, as from an RC filter or a slow ramp, fails the 1.32 V rating of thin-oxide devices in the DAC, so it is not allowed (datasheet, Power-down) |
| itest | out | 1/8 copy of the trimmed replica current for production test, held at 0.4 V by the tester and open in use |
| vdd | supply | 1.35 to 1.65 V |
| vss | ground | the core's ground, also the substrate |
| vsse | ground | Le's return and the decoupling of the load's supply node |
| vsso | ground | the follower's sink, its base decoupling and the decoupling of vdd |

Each decoupling returns on the ground of the loop that it closes (doc/design_review.rst). Inside the macro the load (Lc, RL, the tank MIM and the vcas resistor) and the decoupling of Q2's bases hang from vddl, a node fed from vdd through 20 ohm and decoupled by 30 pF to vsse, so Q1's collector current closes its loop beside Le's return. Q4's collector stays on vdd, decoupled by 15 pF to vsso, where the output current returns. The feed also damps the package coil against the decoupling. vddl is a pin of both drawn cells and no pin of the macro.

The three grounds must be bonded apart. The benches assume, as estimates, 1 nH in series with 0.2 ohm from the board's supply to vdd and 0.1 nH from each of vss, vsse and vsso to the board's ground, which is also the reference of the RF ports and the tester. These estimates are parameters of benches/fixture.inc (pkg_l_vdd, pkg_r_vdd, pkg_l_vss, pkg_l_vsse and pkg_l_vsso), which every bench and block testbench includes. The macro is held to K above 1 anywhere in the box where each of the four paths sits at half or at twice its estimate (the package bench). The RF pads carry the kit's 2 kV ESD pair between vdd and vss.

## Drawn core

The core (ptat_ref, trim_dac, bias_dist and lna_stage) is one layout cell, osalna_core, of 240 by 292.5 um (70,200 um2). It is drawn by layout/osalna_core.py with klayout.db and the kit's PCells and fixed npn13G2 cells, from one script for each device group: layout/trim_dac.py, layout/ptat_ref.py, layout/bias_helper.py (the bias distribution except the replica and the vcas resistor) and layout/lna_array.py (Q1, the replica, Q2, Cbe, Q2's base decoupling and the vcas resistor). `make gds` writes build/gds/osalna_core.gds; no GDS is committed. The groups follow matching, not schematic blocks, because LVS compares the flat core:

- the replica's four instances take the middle row of Q1's 4 by 5 block, at Q1's pitch and orientation, with Q2's two rows straight above;
- the 4:32 pair is a 6 by 6 array with the four diodes at its centre;
- the PTAT mirror's fingers alternate in pairs with a dummy at each end, and each of the DAC's 79 iref units sits beside the itest finger of the same leg, in a 27 by 3 array that is point symmetric about leg 0 at its centre, with dummies at every row end;
- Q1's emitters run on Metal2 to a Metal4 plane under Cbe and on to the e1 pin, while Q1's collectors rise to Q2 on Metal5, so the extraction holds 4.2 fF from e1 to c1 (`signoff extract signoff/core.toml osalna_core` on 2d0b85b);
- the bottom plate of Q2's base decoupling is vddl and leaves on Metal5 at the right edge, and the vcas resistor stands beside it;
- the power-down devices of the reference (en's inverter pair, the pull-up of vpg, the release of the cascode gates with its 8 by 8 um MIM, and pdcb's inverter) stand in one row under the reference, on a vdd rail of their own, with pd, pdb, pdcb and en on Metal3 tracks along its bottom edge. en enters on the core's left edge between the bias block and the DAC.

![The drawn core](doc/layout.png)

## Drawn buffer

The buffer, ef_buffer, is a second layout cell of 213.2 by 232.0 um (49,462 um2), drawn by layout/ef_buffer.py; `make gds` writes build/gds/ef_buffer.gds. Its floorplan follows the current loops that the split grounds keep apart:

- Q4's row and the sink's two rows form one 8 by 3 array of npn13G2 in the left column, with ptap1 strips on vss between the rows. The sink's emitters rise at every instance on Metal5 fingers to a band that joins xcv's bottom plate, and Q4's collectors rise to a TopMetal1 strip that runs into xcv's top plate, so the follower's collector loop closes over the array. The fingers leave the emitter net's straps uncovered (doc/failures.rst).
- xcn sits above the array. Its top plate drops onto the same vsso band and its bottom plate meets the vbn bar.
- xct and RL sit below the array, between the c2 bar and xcl. The four MIMs of xcl share one vsse plane and bridged top plates, so the load's current returns to vsse through wide plates.
- xrout and xcout sit at the lower left, and rfout runs along the bottom edge to the right edge. xrfeed crosses the gap between the two banks.
- c2, vbn, vddl and vss leave on the left edge, which faces the core, vdd and vsso on the top edge, and vsse and rfout on the right edge.

Only ptap1 strips on vss tap the substrate, since a second ground tapping it would be shorted to vss in the extraction. xct's side, RL's length and xrfeed's length are constants at the top of the script, so the tank is retuned in the cell and the layout alike.

![The drawn buffer](doc/buffer_layout.png)

Every transistor of the macro is drawn and simulated from its extraction. Cin and the coils stay schematic, and the wires between the core's pins and the coils and the buffer keep named estimates in cells/osalna.spice. The pictures are made by `make layout-plot` (doc/layout_plot.py) from the GDS.

## LEF abstracts

`make lef`, part of `make all`, writes a LEF abstract of each drawn cell with layout/lef.py (build/lef/osalna_core.lef and build/lef/ef_buffer.lef). Each is a CLASS BLOCK macro of the cell's bounding box, on the layer names of the kit's technology LEF. The ports are read from the cell's .subckt line and found in the GDS by their labels, and each becomes a PIN on its labelled pin shapes. All other metal is OBS, merged on each layer. The script stops on a port without a label, a label that is no port and a pin shape without a label.

| ports | direction | use |
|---|---|---|
| trim0..trim4, en | INPUT | SIGNAL |
| itest, rfout | OUTPUT | SIGNAL |
| vdd | INOUT | POWER |
| vss, vsse, vsso | INOUT | GROUND |
| every other port (analog nodes and vddl) | INOUT | SIGNAL |

A new port needs only its label in the layout script. A new digital input or output also needs its name in the patterns at the top of layout/lef.py, or it is written INOUT.

## Results

Every figure below is after the production trim, from the run `signoff run signoff/osalna.toml` on commit 3cff3f2 (SIGNOFF OPEN, with tid_s21 on the pending list). In that run the core and the buffer are their layouts extracted with capacitance only (no wire resistance), Cin and the coils are schematics, and the package paths of the pin table are in place. The worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) is given, and mismatch rows take the worst of 40 fixed-seed samples at each corner named. The specification asks for the mismatch S21 on the schematic; here it runs on the extracted cells, which is stricter.

| row | limit | worst | where | status |
|---|---|---|---|---|
| S21 at 5.8 GHz, tt | at least 11 dB | 16.07 dB | tt | met, extracted |
| S21 at 5.8 GHz | at least 11 dB | 14.25 dB | ss_hot | met, extracted |
| NF at 5.8 GHz (290 K source) | at most 4.5 dB | 3.40 dB | ss_hot | met, extracted |
| worst S11, 5.725 to 5.875 GHz | at most -8 dB | -17.9 dB | ff_cold | met, extracted |
| least Rollett K, 0.5 to 20 GHz | above 1 | 4.52 | ff_cold | met, extracted |
| reference current after trim, over 1.35 to 1.65 V and -40 to 85 C | within 5% | 2.90% | ss_cold, sample 2 | met, extracted |
| reference current before trim, at code 16 | printed | -11.4% to +21.4% | 120 samples | stretch row, no limit |
| S21, 40 samples at ss_cold | at least 10 dB | 14.64 dB | sample 2 | met, extracted |
| supply power at tt | at most 15 mW | 12.15 mW | tt | met, extracted |
| helper loop phase margin | at least 45 deg | 68.6 deg | ff_cold | met, extracted |
| start-up settling after 1 us and 100 us ramps | at most 20 us | 3.40 us | ss_hot | met, extracted |
| largest sg13_lv terminal voltage | at most 1.32 V | 1.029 V | ff_hot | met, extracted |
| model S21 against transistors | within 0.7 dB | 0.30 dB | ss_hot | met, model against extracted cells |
| IIP3, two tones, tt | at least -10 dBm | -9.77 dBm | tt | stretch row, met, extracted |
| NF at tt | at most 3.5 dB | 2.43 dB | tt | stretch row, met, extracted |
| Q1's current against 3.5 mA x T/300.15 K | within 10% | 5.51% | ss_cold | project row, met, extracted |
| Q1's current shift at 5 times the corner's base current | at most 3% | 0.74% | ss_cold | project row, met, extracted |
| S21 shift at 5 times the corner's base current | at most 0.5 dB | 0.670 dB | ss_hot | project row, not met, on the pending list |
| least K over the package box, 0.5 to 20 GHz | above 1 | 1.649 | ff_cold | project row, met, extracted |
| S21 at 5.8 GHz less the greatest S21 from 0.5 to 2.5 GHz | at least 15 dB | 17.91 dB | ff_cold | project row, met, extracted |

The sign-off run on 4868312, with the power-down devices drawn and extracted, repeats the table within 0.05 dB except for S21 over the mismatch samples (14.52 dB), least K (4.84), K over the package box (1.84) and the reference current after trim, which it missed in 3 of 120 samples (21.84% at tt sample 26, 1.65 V and -40 C) where a point of the supply sweep had fallen back to a transient. The iref deck now solves each point on its own with a 1 Tohm shunt at every node, and the iref bench at 40 samples on the tree that became 590271f meets the row in all 120 samples, worst 2.78% at ss_cold sample 8 (doc/failures.rst, "Reference sweep off target in three mismatch samples"). The run on 4868312 also meets the power-down rows: off current at most 0.028 uA at every corner and 0.015 uA at tt, wake-up at most 4.02 us (ss_cold), and Q1's current after wake-up within 0.0006% of its value before (doc/datasheet.rst).

tid_s21 is not met. With the load at resonance the follower's input loading, which rises as the base current does, lands on the tank at full weight; three attempts and the analysis are in doc/failures.rst, and the row stands in signoff/pending with its best figure, 0.60 dB. The drawn core alone (`signoff run signoff/core.toml` on 2d0b85b) is DRC clean, matches its schematic in LVS and reads its reference at code 16 at 0.935 to 1.161 of I0 x T/300.15 K over tt, ss_cold and ff_hot, inside the trim range of 0.805 to 1.347. The drawn buffer alone (`signoff run signoff/buffer.toml` on 2d0b85b) is DRC clean, matches in LVS and gives -3.51 to -3.53 dB from c2 to rfout at 5.8 GHz into 50 ohm over the same corners, against at least -3.8 dB.

![S21, S11 and S22 over 0.5 to 20 GHz at the five corners](doc/s_parameters.png)

The plot is made by `make plots` (doc/plots.py) from the rf runs of the same sign-off run. The same run printed an input P1dB of -19.6 dBm at tt, a least mu of 1.13, S12 at 5.8 GHz of -43.5 to -46.4 dB, S22 of -5.5 to -10.3 dB, and Q1's current at 0.951 to 0.966 of four times the replica's at the five corners. S21 peaks at 5.85 GHz at tt, 5.6 GHz at the slow corners and 6.15 GHz at the fast ones (on the run's 50 MHz grid), as cap_cmim's tolerance moves the load's resonance, and S21 at 2.44 GHz is -3.6 dB at tt. The crossings of the specification's ranges that the corners leave out, and each package path alone, are recorded in doc/crossings.rst. The model row is the only one that comes from the model (see below). The datasheet, doc/datasheet.rst, gathers these figures with the curves at the five corners. What is still open stands in signoff/pending.

## Small-signal model

model/hbt_ss.va is a hybrid-pi (gm, r_pi, RB, C_pi, C_mu, ro) with the shot noise of the base and collector currents and the thermal noise of RB. `make all` compiles it with OpenVAF into build/model/hbt_ss.osdi. The model bench (`python3 benches/model.py`) trims, reads the operating points of Q1, Q2, Q4 and the buffer's sink Q5, simulates one npn13G2 at each bias as a common-emitter two-port, writes it as Touchstone and extracts the parameters with `osalna.extract` (RB = Re(Z11 - Z12), C_pi and C_mu from the Y-parameters at 5.8 GHz once RB is removed, gm, r_pi and ro at 500 MHz). Four hbt_ss instances then run in the macro's passive network, built by `osalna.model` from the same block files, with the extracted capacitance of the core at b1, e1, c1 and c2 and of the buffer at c2, the follower's emitter and the output. The sink became the fourth instance when its base decoupling returned on vss and gave it a negative output conductance; with that decoupling on vsso it is kept as an instance. In the sign-off run the model's S21 is within 0.07 to 0.30 dB of the transistors' and its NF within 0.14 dB. With the cbe_size fault applied to a copy of eba8cf8, the model bench read the model's S21 1.71 dB higher at tt, against 1.75 dB for the transistors.

`make shares` runs the model bench at the five corners and writes doc/shares.rst, the Shapley shares of Q1's gm, RB and C_pi and the rest in every corner-to-corner change of S21 and NF (`osalna.shares`). The shares' tests use device figures from "Simple Modeling and Analysis of Total-Ionizing-Dose Effects on Radio-Frequency Low-Noise Amplifier" (Kim et al., 2024), Section 4, Table 3, typed into tests/fixtures/tid_table3.toml.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending, which CI prints. signoff/osalna.toml ends in SIGNOFF OPEN while tid_s21 stands there.

There are three configurations. signoff/osalna.toml includes the locked corners and rows in signoff/osalna.limits.toml and gives the drawn core and the drawn buffer their layouts. It lists the core's four blocks with their schematics only, so every bench simulates the flat extractions of both cells, wires inside them included. It adds the project rows for Q1's current, the base-current test, the package box, the rejection below the band and the power-down mode (off current at every corner and at tt, wake-up time, Q1's current after wake-up), and the three circuit faults, which patch a cell and its layout script alike so that LVS still matches and the rows judge the slip: a PTAT resistor of half its width (row startup), Cbe's size (row s11) and the kicker held off after en rises (row wakeup). signoff/core.toml (kind analog) runs DRC, LVS, extraction and the LEF check of the core at tt, ss_cold and ff_hot, one row on the core alone from benches/core.sp, and the layout fault (a missing via), which LVS must catch. signoff/buffer.toml (kind analog) runs DRC, LVS, extraction and the LEF check of the drawn buffer at the same corners, with one row on the buffer alone from benches/buffer.sp, which is the gain from c2 to rfout at 5.8 GHz into 50 ohm with the sink biased from a replica as in the macro.

Each bench of osalna.toml is a command of its own beside its deck (`python3 benches/rf.py` for benches/rf.sp) that reads itest at code 16 in one ngspice run, computes the code with the production trim routine, then runs the bench's plain decks on that code and shows, by reading itest at code 16 again, that both runs saw the same mismatch draw. A reading outside the trim range applies the nearest end code and prints `trim_reject = 1`. A bench exits non-zero only when a simulation fails, and an operating point that ngspice could only reach by falling back to a transient counts as failed. The benches find Q1 and the replica in the extracted netlist by their nets (base on b1, collector on iref), and the helper bench breaks the loop in its own copy of that netlist at every finger's gate of the helper. The steps that every bench shares (the run's decks, the trim, the draw check and the printed figures) are in `osalna.bench`.

The wakeup bench steps en down at 2 us and up at 12 us with 10 ns edges. It prints the supply current in power-down as the mean of the last 1 us before en rises (off_current_ua) and at the operating point with en low (off_current_lasting_ua), the turn-off time to 1% of Q1's current, the wake-up time from en's rising edge until Q1's current stays within 2% of its value before en fell (wakeup_us), and Q1's current at the end against that value. The stress bench adds an operating point with en low at 1.65 V, which fails if ngspice fell back to a transient, and holds en low from 8 to 14 us in each of its transients. The startup bench prints Q1's current to 2% of its final value from the end of the ramp (q1_settle_us) beside its locked figure.

The package bench runs sixteen sp analyses in one ngspice run, altering the package elements between them, so that each of the vdd path (its inductance and resistance together), vss, vsse and vsso sits at half or twice its estimate in every combination. It prints k_package, the least Rollett K from 0.5 to 20 GHz over the sixteen cases, with the case and frequency where it falls, and writes every case's least K and S21 to package_box.txt in its run folder. The rf bench also prints rejection_db, S21 at 5.8 GHz less the greatest S21 from 0.5 to 2.5 GHz.

## Production trim

The tester applies code 16 and reads itest at 27 C and 1.5 V with the pin held at 0.4 V. `osalna.trim.trim_code` returns round(64 I0 / (8 Imeas) - 48), rounding half away from zero, with I0 = 875 uA, the replica current at 300.15 K. It raises `TrimError` on a missing, empty, non-numeric or non-finite reading, and flags a code outside 0 to 31 as a reject. From the command line, `python3 -m osalna.trim READING` takes the reading in amperes (114e-6 for 114 uA) or an ngspice log with an itest_code16 line, prints the code and trim_reject, and exits 0 for a trimmed part, 1 for a reject (with the nearest end code printed) and 2 for a refused reading, so a test program can bin by the exit status. `--help` prints the usage with the reading's unit.

## Commands

Draw the core and the buffer (build/gds/osalna_core.gds, build/gds/ef_buffer.gds) and write their LEF abstracts (build/lef/osalna_core.lef, build/lef/ef_buffer.lef); `make all` does this:

    make lef

Run the typical-corner benches side by side and write their table (build/signoff/osalna.sim/spec/table.md):

    make typical

Run each block's shortest bench at the crossings of the ranges, then each package path alone from half to twice its estimate at tt (outside CI, recorded in doc/crossings.rst):

    make crossings

Run the mode changes of en and the code (en toggled with 1 us pulses, en rising during a 1 us supply ramp, a code changed while powered down) with the wakeup and stress benches at the five corners (outside CI, recorded in doc/crossings.rst):

    make modes

Record the longer runs outside CI: the datasheet's curves, the Touchstone files, the model's shares, and the linearity and base-current sweeps (doc/curves.rst, doc/shares.rst, doc/sweeps.rst):

    make curves curves-plot
    make touchstone
    make shares
    make sweeps sweeps-plot

Run the tests (pytest, then `signoff run` on each configuration in signoff/, then the pending list):

    make test

`.ci/run` installs the Python packages of requirements.txt into build/venv, runs `make all` and `make test`, and prints the wall time of each step. It needs ngspice 45, OpenVAF, `signoff` (with the Magic, Netgen and KLayout that it calls) and the IHP SG13G2 kit under $PDK_ROOT on the machine. The post-processing needs numpy, matplotlib draws the plots, and the klayout package draws both cells. scipy and scikit-rf serve the model's Touchstone extraction. The specification has no logic, so there is no OpenROAD flow.

## Documents

- doc/design_review.rst: the findings of the reviews of the plan, of the first circuit, of the drawn core and of the plan beyond the specification, each with its fix and the run that covers it.
- doc/failures.rst: design failures met, with cause and fix.
- doc/crossings.rst: the crossings of the ranges and what each run showed.
- doc/datasheet.rst: the macro's datasheet, with its curves, the model and the shares tables.
- doc/curves.rst and doc/sweeps.rst: the records of the curve runs and of the linearity and base-current sweeps.
