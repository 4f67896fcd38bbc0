# osalna

osalna is a 5.8 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a wireless microcontroller. It gives at least 11 dB of gain and at most 4.5 dB of noise figure from a 1.35 to 1.65 V supply. The signal path is a cascode common-emitter stage (Q1, Q2) with inductive emitter degeneration, a base coil and a cap_cmim base-emitter capacitor (Cbe), so that one device size and current give the noise match and the 50 ohm power match together. A load resistor across the load coil sets the gain, and an emitter follower drives the 50 ohm output through a cap_cmim.

Q1's collector current is a fixed multiple of a trimmed PTAT current, so gm = Ic/VT stays constant over temperature. A PMOS source-follower helper supplies every base current of the bias mirrors, so gm also stays put when the base current rises, as it does after total ionizing dose. The bias current is trimmed once in production from one reading of the itest pin.

## Block diagram

```
 ptat_ref --vpg--> trim_dac ==iref (hv cascode)==> replica (bias_dist) --helper--> RB --+
 4:32 npn pair,    48 + code units,                  |                                  |
 rppd, lv PMOS     itest: 1/8 leg set                +--vbn--> Q4's sink (ef_buffer)    |
 mirror, start-up                                    +--vcas--> Q2's base               |
                                                                                        |
 rfin --Cin-- Lb ------------------------------------------------------------- b1 ------+
                                              vdd --Lc || RL-- c2 -- Q2
                                                                     |
                                      Cbe (b1 to e1)                Q1 (b1)
                                                                     |
                                                             e1 -- Le -- gnd
                         c2 --> Q4 (emitter follower) --Cout--> rfout
```

| block | file | contents |
|---|---|---|
| ptat_ref | cells/ptat_ref.spice | npn13G2 pair of 4 and 32 instances, rppd, sg13_lv PMOS mirror (l = 4 um), start-up kicker |
| trim_dac | cells/trim_dac.spice | 48 fixed and 1 to 16 switched PMOS units, sg13_hv switches and cascodes, itest leg set at 1/8 |
| bias_dist | cells/bias_dist.spice | replica of 4 instances, PMOS source-follower helper, RB of 2.5 kohm, vcas and vbn |
| lna_stage | cells/lna_stage.spice | Q1 (16 instances), Q2 (8 instances), Cbe |
| ef_buffer | cells/ef_buffer.spice | Q4 (8 instances), sink of 16 instances on vbn, Cout |
| levels | cells/osalna_core.spice, cells/osalna.spice | the core (the four bias and gain blocks) and the macro (core, coils, Cin, RL, ef_buffer) |
| coils | cells/coils.spice | lumped coils with Q = 15 at 5.8 GHz; Le carries 0.1 nH of estimated ground return |

## Pins

| pin | direction | use |
|---|---|---|
| rfin | in | 50 ohm RF input, DC-blocked inside |
| rfout | out | 50 ohm RF output, DC-blocked inside |
| trim0..trim4 | in | trim code, CMOS levels, trim0 the LSB, always driven |
| itest | out | 1/8 copy of the trimmed replica current for production test, held at 0.4 V by the tester and open in use |
| vdd | supply | 1.35 to 1.65 V |
| gnd | ground | also the substrate |

## Results

Every figure below is from the schematic netlists (transistors with junction areas and estimated wire loads, no layout extracted yet), after the production trim, from the run `signoff run signoff/osalna.toml` on the circuits of commit c2edf4a. The worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) is given, and mismatch rows take the worst of 40 fixed-seed samples at each corner named.

| row | limit | worst | where | status |
|---|---|---|---|---|
| S21 at 5.8 GHz, tt | at least 11 dB | 15.70 dB | tt | met on the schematic |
| S21 at 5.8 GHz | at least 11 dB | 15.35 dB | ss_hot | met on the schematic |
| NF at 5.8 GHz (290 K source) | at most 4.5 dB | 3.15 dB | ss_hot | met on the schematic |
| worst S11, 5.725 to 5.875 GHz | at most -8 dB | -14.7 dB | ff_cold | met on the schematic |
| least Rollett K, 0.5 to 20 GHz | above 1 | 444 | ss_hot | met on the schematic |
| reference current after trim, over 1.35 to 1.65 V and -40 to 85 C | within 5% | 2.73% | ss_cold, sample 36 | met on the schematic |
| reference current before trim, at code 16 | printed | -10.0% to +23.0% | 120 samples | stretch row, no limit |
| S21, 40 samples at ss_cold | at least 10 dB | 14.91 dB | sample 24 | met on the schematic |
| supply power at tt | at most 15 mW | 12.03 mW | tt | met on the schematic |
| helper loop phase margin | at least 45 deg | 76.7 deg | ff_cold | met on the schematic |
| start-up settling after 1 us and 100 us ramps | at most 20 us | 3.39 us | ss_hot | met on the schematic |
| largest sg13_lv terminal voltage | at most 1.32 V | 1.035 V | ff_hot | met on the schematic |
| model S21 against transistors | within 0.7 dB | not built | | pending |
| IIP3, two tones, tt | at least -10 dBm | -7.96 dBm | tt | stretch row, met on the schematic |
| NF at tt | at most 3.5 dB | 2.27 dB | tt | stretch row, met on the schematic |
| Q1's current against 3.5 mA x T/300.15 K | within 10% | 5.37% | ss_cold | project row, met on the schematic |
| Q1's current shift at 5 times the base current | at most 3% | 0.63% | ss_cold | project row, met on the schematic |
| S21 shift at 5 times the base current | at most 0.5 dB | 0.40 dB | ss_hot | project row, met on the schematic |

![S21 and S11 over 0.5 to 20 GHz at the five corners](doc/s_parameters.png)

The plot is made by `make plots` (doc/plots.py) from the rf runs of the same sign-off run. The same run printed an input P1dB of -19.4 dBm at tt, a least mu of 1.07, S22 of -3.3 to -4.1 dB, and Q1's current at 0.95 to 0.97 of four times the replica's at the five corners. The model, the drawn core and its extraction are not built yet, so no figure here comes from the model or from an extracted layout. What is still open stands in signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in signoff/pending, which CI prints.

The configuration signoff/osalna.toml includes the locked corners and rows in signoff/osalna.limits.toml, lists the five leaf blocks as cells, and adds the project rows for Q1's current and the base-current test. Each bench is a command (`python3 benches/run.py BENCH`) that reads itest at code 16 in one ngspice run, computes the code with the production trim routine, then runs the bench's plain decks on that code and shows, by reading itest at code 16 again, that both runs saw the same mismatch draw. A reading outside the trim range applies the nearest end code and prints `trim_reject = 1`. A bench exits non-zero only when a simulation fails.

## Production trim

The tester applies code 16 and reads itest at 27 C and 1.5 V with the pin held at 0.4 V. `osalna.trim.trim_code` returns round(64 I0 / (8 Imeas) - 48), rounding half away from zero, with I0 = 875 uA, the replica current at 300.15 K. It raises `TrimError` on a missing, empty, non-numeric or non-finite reading, and flags a code outside 0 to 31 as a reject. From the command line: `python3 -m osalna.trim READING`.

## Commands

Run the typical-corner benches and write their table (build/signoff/osalna.sim.BENCH/spec/table.md):

    make typical

Run the tests (pytest, then `signoff run` on each configuration in signoff/, then the pending list):

    make test

`.ci/run` installs the Python packages of requirements.txt into build/venv and runs `make test`. It needs ngspice 45, `signoff` and the IHP SG13G2 kit under $PDK_ROOT on the machine. The post-processing needs numpy alone so far, and matplotlib draws the plot. scipy and scikit-rf come in with the model's Touchstone extraction.

## Documents

- doc/design_review.rst: the findings of the plan's review, each with its fix and the run that covers it.
- doc/failures.rst: design failures met, with cause and fix.
