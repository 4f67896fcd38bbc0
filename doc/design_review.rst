Design review
=============

The plan was reviewed before design work, by readers who had only the specification and
the plan and worked concrete cases through it by hand. Every finding below held for the
plan, and the plan was fixed before the first circuit. The outcome column gives what the
covering run showed on the first circuit: the schematic netlists after trim, from
``signoff run signoff/osalna.toml`` on the circuits of commit c2edf4a, unless it says
otherwise. Nothing here comes from an extracted layout or from the model, which are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 22 18 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - outcome
   * - R1
     - high
     - With no x25 step between the DAC and the replica, Q1 ran at 160 uA, so gm was
       6 mS, S11 about -6 dB and S21 24 dB short at tt.
     - The DAC feeds the replica's collector directly through an sg13_hv cascode, and
       I0 is the replica current (875 uA).
     - rf prints Q1's current; project row q1_current at every corner.
     - Met. Worst 5.37% from 3.5 mA x T/300.15 K (ss_cold), limit 10%.
   * - R2
     - high
     - An npn copy of the replica for itest carried a 14% sigma into iref, so a sample
       with itest/iref of 1.12 ended 11% low.
     - itest is a second sg13_lv PMOS leg set at 1/8 width on the same bits, with its
       own sg13_hv cascode.
     - iref row, 40 samples at tt, ss_cold and ff_hot, with itest/iref at code 16
       printed for each sample.
     - Met. Worst error after trim 2.73% (ss_cold, sample 36). itest/iref lay between
       0.1247 and 0.1252 over the 120 samples.
   * - R3
     - high
     - A 1 against 8 instance pair had 5.1% sigma, and at ss_cold a quarter to nearly
       half of 40-sample runs held a reject, which stopped the bench.
     - Pair of 4 and 32 instances; rppd sized 4% above I0 at the centre of the trim
       range; benches apply the nearest end code on a reject and print trim_reject.
     - iref_untrimmed at three corners; trim tests at 0.80, 0.81 and 1.34 I0.
     - Untrimmed -10.0% to +23.0% over 120 samples, inside the range of -19.5% to
       +34.7%, and no sample printed trim_reject = 1. The trim tests pass.
   * - R4
     - medium
     - An npn copy read -2.4 uA with itest at 0 V, and an lv PMOS copy saw 1.5 V there.
     - The tester holds itest at 0.4 V (0.3 to 0.6 V) and the copy has an sg13_hv
       cascode.
     - iref bench reads itest at 0.3, 0.4 and 0.6 V and compares the codes; lv_stress
       with itest held at 0.3 V.
     - All 120 samples gave the same code at the three pin voltages. lv_stress worst
       1.035 V (ff_hot), limit 1.32 V. On the extracted core (commit 99ab74e) one
       sample of 120 (tt, sample 28) read code 12 at 0.3 and 0.4 V and 13 at 0.6 V: its
       raw code sat at 12.4999, and the reading moved by 76 ppm over the clamp range,
       one step of the code at most. lv_stress worst 1.029 V there.
   * - R5
     - high
     - Nothing set the gain: the matched stage into a Q = 15 tank gave 40 to 57 dB, an
       IIP3 near -40 dBm, a marginal K and a large model error.
     - RL across Lc sets S21 at 15 to 16 dB at tt and damps the tank.
     - rf at tt; stability and model_s21 at every corner; iip3.
     - S21 15.70 dB at tt and 15.35 to 16.02 dB over the corners; least K 444; IIP3
       -7.96 dBm. model_s21 is not built yet and is on the pending list.
   * - R6
     - medium
     - Q1 against a single replica instance had 10 to 15% sigma that the trim never
       sees, about 3 dB of S21 in the worst of 40 samples.
     - Replica of 4 instances at Q1's density against Q1's 16.
     - rf prints Q1's current for every sample of the ss_cold run; s21_mismatch.
     - Q1 over four times the replica spread from 0.86 to 1.07 over the 40 samples;
       S21 at least 14.91 dB, limit 10 dB.
   * - R7
     - medium
     - At ss_hot with five times the base current, an RB sized at -40 C dropped 0.59 V
       and the helper's pull-up lost its headroom.
     - RB of 2.5 kohm (at most 4.5 kohm); pull-up sized for 85 C.
     - tid at every corner; make target for ten times, recorded.
     - tid met at every corner (Q1 at most 0.63%, S21 at most 0.40 dB). The make
       target for ten times is not built yet and is on the pending list.
   * - R8
     - high
     - On a 1 us ramp, with the helper's gate decoupled to vdd and its source near 0 V,
       the helper saw nearly 1.65 V from gate to drain.
     - Helper gate decoupled to gnd; lv PMOS drains that can fall near 0 V sit behind
       sg13_hv cascodes; start-up acts below vdd = 1.0 V.
     - lv_stress with the 1 us ramp at every corner, codes 0, 16 and 31, itest held at
       0.3 V and open.
     - Met. Worst 1.035 V (ff_hot), limit 1.32 V.
   * - R9
     - medium
     - A 2.5 mA follower clipped at -8 dBm, so IIP3 stayed under -10 dBm once S21 passed
       17 dB.
     - Q4 at 3.5 mA and S21 held at 15 to 16 dB.
     - iip3 at tt with P1dB printed.
     - IIP3 -7.96 dBm, input P1dB -19.4 dBm at tt.
   * - R10
     - medium
     - The replica's VCE (0.35 V) is not Q1's (0.4 to 0.9 V), and with self-heating Q1
       was expected 1.7 to 5.2% above the ratio.
     - The matching claim is dropped and the offset budgeted in gm and power.
     - rf prints Q1's current over the replica's ratio at each corner's supply (1.35,
       1.5 and 1.65 V).
     - Q1 ran 3 to 5% below the ratio instead (0.953 to 0.967), because the coil
       model's 5.8 GHz series resistance on Le also drops DC. The q1_current row holds.
   * - R11
     - medium
     - The PTAT pair's own base currents are not helped, so at ss_hot five times the
       base current moves the reference by about 2.5%.
     - The tid project row bounds Q1's current shift at 3%; a follower for the pair's
       bases is the mend if it misses.
     - tid at ss_hot.
     - Met without the mend. Q1's shift was at most 0.63% over the corners.
   * - R12
     - medium
     - A planted slip that stopped the reference made the trim reject and the bench
       exit non-zero, which is a crash and not a catch.
     - Benches exit non-zero only when a simulation fails; a reject applies the end
       code and the rows judge the result.
     - The ptat_ref fault must fail spec:startup with a value.
     - Caught. With the slip the trim rejects, code 31 is applied and startup reads
       40 us, the whole window, against 20 us.
   * - R13
     - low
     - The second circuit fault was a slip in the model, which is not a circuit.
     - Both circuit faults are SPICE slips; the Cbe slip moves the model's S21 as well.
     - Both fault entries caught.
     - Both caught (spec:startup and spec:s11). With cbe_size applied, the model's S21
       rose by 1.71 dB at tt, 1.49 dB at ff_cold and 1.90 dB at ss_hot, against 1.75,
       1.53 and 1.97 dB for the transistors (model bench at those three corners on
       eba8cf8 with the patch applied to a copy), so the model follows the slip to
       within 0.07 dB.
   * - R14
     - low
     - With Le of 90 to 180 pH the unextracted ground return of about 0.1 nH was as
       large as Le.
     - Le is a 0.3 nH coil plus 0.1 nH of estimated ground return in its model.
     - s11 at every corner.
     - Met. Worst -14.7 dB (ff_cold), limit -8 dB.
   * - R15
     - low
     - The CPU table left out tid and put the two-tone run 3 to 7 times low.
     - Table redone: about 3,000 CPU seconds plus iip3.
     - CI's wall time, read from its log.
     - The whole sign-off run took 6.4 minutes of wall time and 20 minutes of CPU on
       8 cores, faults included.
   * - R16
     - low
     - A series base resistor on Q4 does not cure a negative output resistance, and K
       fails only with an undamped tank.
     - The stopper is left to the design; RL damps the tank and the stability row
       decides.
     - stability at every corner.
     - Met with no stopper. Least K 444, least mu 1.07.

A second reading of the plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 22 18 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - outcome
   * - S1
     - high
     - No planned run holds S21, NF, S11 and K to their limits on the extracted core.
       The one rf configuration judges the schematic, and the drawn core's
       configuration has no RF row, so layout capacitance at b1, e1 and c2 could take a
       corner below two binding limits with every row passing.
     - The drawn core's configuration (kind analog) runs the rf bench on the whole
       macro with the extracted core at all five corners and repeats the s21, nf, s11
       and stability rows there. s21_mismatch stays on the schematic.
     - signoff/osalna.toml, whose only layout is the drawn core, so every row there runs
       on its extraction; s21_mismatch runs there too, on the extracted core.
     - Met on the extracted core at every corner (figures in the table below).

Review of the first circuit and of the plan for the drawn core
--------------------------------------------------------------

The first circuit was read device by device and run again with one change at a time (F1
to F5), and the plan for the drawn core was read against the specification (G1 to G5).
Unless a row says otherwise, the outcome is from ``signoff run signoff/osalna.toml`` on the
circuits of commit 99ab74e, with the core drawn and extracted (capacitance only) and the
buffer, coils and passives outside the core as schematics, and from ``signoff run
signoff/core.toml`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 22 18 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - outcome
   * - F1
     - high
     - Every bench held vdd ideal and the macro had no decoupling, so S12 read -95 to
       -103 dB and K of several hundred proved nothing. With vdd through 1 nH and
       0.2 ohm, K fell to 1.18 at 16.3 GHz.
     - Every bench feeds vdd through 1 nH and 0.2 ohm (estimates in
       benches/fixture.inc), and the macro carries 30 pF of decoupling (four MIMs) in
       series with a 0.6 ohm rsil that damps its resonance with the package.
     - rf at every corner with s12_db and mu_min printed; stability row.
     - S12 at 5.8 GHz -54.4 to -57.3 dB, least mu 1.13, least K 1.56 (ff_cold). The
       decoupling had to return on its own ground pin, see F2.
   * - F2
     - high
     - A net named gnd is node 0 in ngspice even as a subcircuit port, so the ground
       could carry no impedance. Renamed and fed through 0.1 nH, one shared ground cost
       1.2 dB of S21 and took K to 1.28.
     - Ground is vss everywhere. Le returns on a pin of its own (vsse), and the buffer
       and the supply decoupling on a third (vsso), each through its own 0.1 nH. With
       Le alone apart, K was 0.39 (doc/failures.rst).
     - rf at every corner with the three ground paths; s21, s11 and stability rows.
     - Met. S21 at least 14.28 dB (ss_hot), worst S11 -12.7 dB (ff_cold), least K
       1.56 (ff_cold).
   * - F3
     - medium
     - Q2's base decoupling sat in bias_dist, so drawn apart it could end far from
       Q2, and the unextracted inductance of its wire gives the common-base stage a
       negative output resistance.
     - The 3.75 pF decoupling is in lna_stage and drawn right above Q2's bases, its top
       plate joined to every Q2 base strap.
     - stability on the extracted core.
     - Met, least K 1.56. The extraction shows 9.6 fF from vcas to c1.
   * - F4
     - low
     - make typical ran seven benches one after another, 4 min 18 s at tt.
     - One signoff sim call runs the seven benches side by side, one ngspice thread
       each.
     - The wall time that make typical prints.
     - 428 s on the extracted core of commit cb67862, which is the two-tone bench's own
       time; the other six finished inside it.
   * - F5
     - low
     - S22 of -3.3 to -4.1 dB and an input P1dB of -19.4 dBm at tt were never shown, and
       a user choosing the macro needs both.
     - The rf bench prints S22, the iip3 bench P1dB, and doc/s_parameters.png plots S22
       beside S21 and S11. The buffer's 10 ohm series output resistor, added for K
       (doc/failures.rst), also lifts S22.
     - The sign-off run's rf and iip3 benches; the datasheet's table when it is written.
     - S22 -6.9 to -10.6 dB over the corners, input P1dB -15.6 dBm at tt. The datasheet
       is not written yet and stands in signoff/pending.
   * - G1
     - high
     - Drawn as separate cells, the replica could not sit among Q1's instances and
       would miss the heat of Q1 and Q2 that the kit's self-heating never shares.
     - The core is one layout cell. The replica's four instances take the middle row of
       Q1's 4 by 5 block, at Q1's pitch and orientation, with Q2's rows straight above.
     - doc/layout.png; q1_current on the extracted core.
     - Drawn so. Q1 within 5.40% of 3.5 mA x T/300.15 K (ss_cold), Q1 over four times
       the replica 0.952 to 0.967. The extraction has no thermal coupling, so the
       layout's thermal benefit is not simulated.
   * - G2
     - high
     - Drawn as four leaves, the wires between them were either never checked or failed
       LVS on the estimated loads left in the schematics.
     - osalna_core carries the only layout key, its four blocks are listed with their
       schematics only, and no estimated load remains inside the core; the nets from
       the core's pins outward keep theirs in cells/osalna.spice.
     - core.toml's DRC and LVS; every row of osalna.toml on the extracted core.
     - DRC clean, LVS 129 devices and 12 ports matched, 70,200 um2. Every row of
       osalna.toml but model_s21 met on the extracted core.
   * - G3
     - medium
     - With the core simulated from its layout, a fault that patched only a cell would
       leave the GDS as it was, so LVS would fail or the rows would run the old size.
     - Both circuit faults patch the cell and the layout script alike, rebuilt by
       make gds.
     - Both circuit faults on the extracted core.
     - Caught with values: cbe_size by s11 (-6.12 dB at ff_cold), ptat_resistor_width
       by startup (40 us, the whole window, at four corners).
   * - G4
     - medium
     - The helper loop closes inside the core, so the extracted netlist had no place to
       break it.
     - The helper bench copies the extracted netlist and puts its probe in front of the
       gate of every one of the helper's 16 fingers.
     - helper_stability on the extracted core.
     - Met, least phase margin 68.3 deg (ff_cold), DC loop gain 52 to 61 dB.
   * - G5
     - low
     - The wall time is set by the serial chain of build, GDS, extraction and the single
       two-tone run, which the plan never measured.
     - .ci/run and make signoff print each step's wall time; the two-tone run uses
       tones 100 MHz apart on a 50 MHz grid, a 20 ns record and a 5 ps step.
     - The step times in CI's log.
     - The whole osalna.toml run took 1207 s here, faults included, and core.toml 18 s.
       The two-tone record at 5 ps read IIP3 0.06 dB above the same run at 2 ps, on
       the schematic at tt.

Review of the model
-------------------

The model was checked against the transistors on the extracted core before its row was
written down. The outcome is from the model bench (``signoff sim signoff/osalna.toml
model``) at the five corners on eba8cf8, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - outcome
   * - M1
     - high
     - With three hbt_ss instances and the buffer's sink open, the model read S21
       0.82 dB below the transistors at tt (on 1b149f5). The sink has a negative
       output conductance at 5.8 GHz, -5.8 mS, because its base is decoupled to vss
       and its emitters return on vsso.
     - The sink is a fourth hbt_ss instance with its base network, extracted like the
       others (doc/failures.rst).
     - model_s21 met, 0.32 to 0.47 dB (worst ss_hot); model NF within 0.01 to 0.14 dB
       of the transistors'.
   * - M2
     - medium
     - The base-current test set vbic_ibei to 5 outright, which the kit's corners had
       already scaled, so it tested 3.76 and 7.46 times.
     - Five times the corner's own value, read from the kit's library.
     - tid_s21 0.48 dB at ss_hot against 0.5 dB; the sweep of doc/sweeps.rst.
   * - M3
     - medium
     - At ss_hot (1.35 V, 85 C) the bias holds to six times the base current and then
       fails: the helper's pull-up runs out of headroom and the follower cuts off,
       with Q1 37% low at ten times.
     - None in this circuit. The specification asks for five times, and the margin to
       the collapse is recorded.
     - Base-current sweep, doc/sweeps.rst.

Review of the drawn core and of the plan beyond the specification
-----------------------------------------------------------------

The signed-off macro of commit 0c81c4e was read again with the package estimates changed
one at a time (H1 to H6), and the plan for the work beyond the specification was read
against it (J1 to J3). Each decoupling was then returned by analysis of the loop it
closes, before any run:

- Q2's base (xcc) closes the cascode's base loop, whose current comes back through Q1's
  emitter and Le to vsse. On vss the bounce between vss and vsse sat in Q2's base path.
  xcc now returns on the load's supply node vddl, which is decoupled to vsse on chip.
- The sink's base (xcn) and its emitters close one loop. xcn moved from the core to the
  buffer and returns on vsso with the emitters.
- The load (Lc, RL, xct and the vcas resistor) hangs from vddl, which is fed from vdd
  through 20 ohm and decoupled by 30 pF to vsse, so Q1's collector current closes its
  loop on chip. Q4's collector stays on vdd, decoupled by 15 pF to vsso, where the
  output current returns. The feed resistor also damps the package coil against the
  decoupling.
- The pad ring's ESD pairs stay on vdd and vss. The diodes' anode is the substrate, so
  vss is their only return. In the exploration runs that chose these returns (the
  package box at tt on the extracted core of 0c81c4e, with a draft of the new buffer
  and load as schematics), moving the output pair to vsso took the least K from 2.80
  to 2.71, and the input pair on vsse took it to 3.06, so neither was worth a change.

Unless a row says otherwise, the outcome is from ``signoff run signoff/osalna.toml`` on
commit 3cff3f2, with the core and the buffer drawn and extracted (capacitance only) and
Cin and the coils as schematics, and from ``signoff run`` of signoff/core.toml and
signoff/buffer.toml on 2d0b85b.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 22 18 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - outcome
   * - H1
     - high
     - Stability rested on the ground estimates. With vss at 0.15 nH the least K fell
       to 1.16 at tt, at 0.2 nH to 0.82, and with every path doubled to 0.67 to 0.80.
     - Each decoupling returns on the ground of its loop (above); the load's supply is
       split from Q4's.
     - Project row k_package: least K from 0.5 to 20 GHz over the 16 corners of the
       half-to-twice box, at every corner; make crossings sweeps each path alone.
     - Met. k_package 1.649 (ff_cold, every path doubled, 8.65 GHz), 2.04 to 2.34 at
       the other corners. Each path alone is in doc/crossings.rst.
   * - H2
     - high
     - S21 peaked near 8.5 GHz and the least NF lay near 4 GHz; 2.44 GHz got 10.7 dB,
       4.1 dB below the band.
     - Lc 0.56 nH with a 1.2 pF MIM (xct) from c2 to vddl resonates at 5.8 GHz with
       c2's extracted capacitance, and RL of 230 ohm gives a load Q near 6. Lb 1.2 nH
       with a 4.5 pF Cin centres the noise match.
     - Project row rejection at every corner; the NF curve's least value printed with
       its frequency (make curves).
     - Met. Rejection 17.91 dB (ff_cold) to 19.30 dB (tt); S21 at 2.44 GHz is -3.6 dB
       at tt, 19.7 dB below the band. The S21 peak sits at 5.85 GHz at tt, 5.6 GHz at
       the slow and 6.15 GHz at the fast corners (50 MHz grid). NF at tt 2.43 dB; the
       least NF and its frequency are in doc/curves.rst.
   * - H3
     - medium
     - The 1 nH supply and the 30 pF decoupling resonated near 0.9 GHz, damped by
       0.6 ohm against 5.8 ohm, a 7 dB peak in S21 at 0.8 GHz.
     - 20 ohm of feed in series with the 30 pF of vddl's decoupling, beside an undamped
       15 pF for Q4's collector. The feed is within a factor of two of the best
       damping for this split, and a lower one took S12 to -40 dB (doc/failures.rst).
     - The rejection row, which spans 0.5 to 2.5 GHz.
     - Met. S21 from 0.5 to 2.5 GHz peaks at its top end; the supply resonance is
       below it at every corner (doc/s_parameters.png).
   * - H4
     - medium
     - The sink's conductance was -5.8 mS at 5.8 GHz because its base decoupling
       returned on vss while its emitters returned on vsso.
     - xcn returns on vsso with the emitters, in the drawn buffer. No emitter
       degeneration was needed.
     - k_package; the model row.
     - Met. The model's error fell from 0.39 to 0.07 dB at tt, 0.30 dB at worst
       (ss_hot). The sink stays a model instance.
   * - H5
     - low
     - make typical took 437 s, almost all of it the two-tone bench.
     - The two-tone record starts 2 ns after the operating point instead of 10 ns, its
       FFT grid lies on the simulator's points, and P1dB comes from one stepped run
       instead of seven (doc/failures.rst).
     - The wall time that make typical prints; the long and the short IIP3 side by
       side.
     - The bench took 146 to 190 s instead of 434 s on the circuits of 0c81c4e, with
       IIP3 within 0.1 dB and P1dB within 0.04 dB of the long run at tt, ss_hot and
       ff_cold (doc/sweeps.rst). make typical is set by it and now runs nine benches.
   * - H6
     - low
     - tid_s21 was 0.48 dB at ss_hot, and at ss_hot the helper's pull-up ran out above
       six times the base current.
     - The pull-up's reference resistor is 27 kohm instead of 38 kohm, which gives the
       pull-up 236 uA at ss_hot (bias_dist's block bench, benches/blocks/bias_tb.sp, on
       the schematic at e3ac743) and 0.12 mW more at tt, and the vcas resistor is
       500 ohm instead of 2 kohm.
     - make sweeps, base current to ten times at ss_hot; tid at every corner.
     - The bias at ss_hot now holds to eight times (3.5% low) and fails from nine,
       against six before (base-current sweep on 2d0b85b, doc/sweeps.rst).
       tid_current 0.74% at worst.
       tid_s21 is not met: 0.670 dB at ss_hot, because the load at resonance adds the
       follower's input loading; three attempts are recorded in doc/failures.rst and
       the row stands in signoff/pending.
   * - J1
     - medium
     - A load Q near 3 left 11 to 13 dB of rejection, since the input gives about 4 dB
       more gain below the band.
     - Load Q near 6, set from the rejection row; no input high-pass.
     - rejection at every corner; S21 at cap_cmim's corners in make crossings.
     - Met, 17.91 dB at worst. S21 at the crossings with cap_cmim at bcs and wcs is in
       doc/crossings.rst.
   * - J2
     - medium
     - One vdd served both Q1's load loop (on vsse) and Q4's collector loop (on vsso).
     - vddl for the load, fed through 20 ohm and decoupled to vsse in the buffer; vdd for
       Q4, decoupled to vsso. No new pin.
     - k_package.
     - Met. S12 at 5.8 GHz -43.5 to -46.4 dB over the corners.
   * - J3
     - high
     - Scaling every path together hides the bounce between two grounds.
     - k_package takes the 16 corners of the box, each path at half or twice on its own.
     - k_package at every corner.
     - Met. The least case is every path doubled at the fast corners and vdd and vss
       halved with vsse and vsso doubled at the others.

Review of the power-down plan
-----------------------------

The plan for the power-down mode was read against the circuit of 9520c37 before the
mode was designed (J4 and J5). The outcome is from ``signoff run signoff/osalna.toml``
on 207611b, with the core drawn again with the power-down devices and extracted, unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 22 18 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - outcome
   * - J4
     - high
     - With en low, vpg at vdd and the DAC's cascode bias vc at 0 V, only leakage would
       set the DAC's sums, iref, the mirror's drain m1d and the kicker's sense node. The
       switched legs could see about 1.45 V from drain to source, or iref's 17.5 pF
       could charge toward vdd and leave the helper's gate near 1.65 V over a drain at
       0 V. A transient from the powered state ends long before either.
     - In power-down the hv cascodes' gates go to vdd (pdc for the mirror's and the
       sense copy's cascodes, vc pulled up by xvcu), xrc's path to vss is opened by
       xrcs, the pull-up's reference is cut by xrps, and iref is clamped to vss by
       xicl. The cascode gates are released slowly after en rises, so the kick lifts
       the lv drains first (doc/failures.rst).
     - The stress bench: an operating point with en low at 1.65 V at every corner,
       failed if it fell back to a transient, and a transient with en low from 8 to
       14 us after the power-up ramp at codes 0, 16 and 31.
     - Met. The largest sg13_lv voltage is 1.022 V at ff_hot across en's edges and
       at most 0.142 V (ss_cold) in the operating point with en low. The convergence
       check then read only ngspice's log, while ngspice notes a fallback on stderr. The
       stderr files of the fresh-clone CI run of 1caf13a show no fallback in the
       power-down operating points at any corner, and from 590271f every bench deck
       fails on a note in either file.
   * - J5
     - medium
     - The start-up figure is iref to 5% of its PTAT target from the end of the ramp,
       while wake-up asks Q1's current to 2% of its value before en fell, so the two
       could not be compared and wake-up at ss_hot was estimated near its 5 us budget.
     - The startup bench also prints Q1's current to 2% of its final value from the end
       of the ramp (q1_settle_us), beside its locked figure. The release of the cascode
       gates was sized on wake-up as well as on lv stress (doc/failures.rst).
     - wakeup at every corner; startup prints q1_settle_us.
     - Met. Wake-up is at most 4.02 us (ss_cold), against Q1's settling after the
       1 us ramp of 2.09 to 3.90 us (ss_hot) beside the locked 1.39 to 3.40 us. The
       mode changes settle within 4.06 us (doc/crossings.rst).
   * - J6
     - medium
     - In scratch runs on f8dffdd a slowly rising en releases the DAC's bias leg while
       vpg is high, so xmb exceeds 1.32 V at ff_cold.
     - en needs fast edges (pin tables).
     - None, benches use 10 ns.
     - Circuit unchanged.

Review of the landed macro and of the second-band plan
------------------------------------------------------

The macro with its package paths was read against 9520c37 (K1 and K2), and the plan for
the second band against the same circuit (L1 to L4). The band mode itself is not on main
yet, so L2 to L4 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 7 28 22 18 20

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - outcome
   * - K1
     - medium
     - tid_s21 rose from 0.48 to 0.67 dB at ss_hot when the load was centred, because
       the follower's input loading, which rises as 1/beta, now lands on a resonant
       tank.
     - A new output stage after the second band (L1). Until then the row stays on the
       pending list with its best figure.
     - tid at every corner.
     - Open. The row is pending, best 0.60 dB after three recorded attempts.
   * - K2
     - medium
     - xrfeed, 2 um of rsil, carries 4.01 mA at ff_hot and 3.98 mA at ss_hot, exactly
       the kit's rating of 2 mA per um of width.
     - xrfeed is 3 um wide and 7.4 um long, still 20 ohm, in the cell and in
       layout/ef_buffer.py.
     - buffer.toml's LVS, and two tests of the cell file: the width against 1.4 times
       the measured current at the kit's rating, and the drawn size against the cell's.
     - Met. The resistor is rated 6 mA. On the tree that became 7044489, buffer.toml is
       DRC and LVS clean, and the rf bench at tt (core and buffer extracted) reads S21
       16.07 dB, NF 2.43 dB and S11 -21.13 dB, as before the change.
   * - L1
     - high
     - No DC-coupled first follower can be biased on c2 at ss_cold, and even a perfect
       removal of the follower's loading leaves tid_s21 within 0.09 dB of its limit.
     - No stacked follower. The row is restored only by a new output stage after the
       second band.
     - tid at every corner after that step.
     - Open, with K1. No attempt was spent on the row in the band work.
   * - L2
     - high
     - A band switch returned to vddl cannot turn on, and a switch biased from the
       complement through a resistor to a ground pin draws vdd/R in band A and in
       power-down.
     - The switch's source on vsse beside the load's decoupling return, only its drain
       biased, its gate fed through a large resistor.
     - off_current with band at each level, s21_band52, k_package_band52.
     - Open.
   * - L3
     - medium
     - The planned 0.33 pF branch adds only 0.20 pF with a 470 um switch, and the
       rejection in band B is left near 15.4 dB at ss_cold.
     - The MIM near 0.66 pF with the switch's off capacitance about equal, sized from the
       switch alone first.
     - s21_band52 and rejection_band52 at every corner.
     - Open.
   * - L4
     - medium
     - Band B would double the package bench's analyses in one run and run in the 40
       mismatch samples that judge no band-B row.
     - Band B only in the corner runs, the package box split into parallel runs, and a
       CPU table from measured times.
     - CI's step times, under 30 minutes.
     - Open.
