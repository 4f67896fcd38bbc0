Design failures
===============

Each entry is a failure met while the first circuit was designed, with its cause
and the fix that is now in the netlist or the bench. The figures are from the
schematic, in the block testbench that each circuit entry names, run with
``benches/blocksim`` before the fix and again after it.

Start-up stalled until 1.24 V
-----------------------------

- Cause: the kicker's source sat on the pair's base node, which rose with leakage,
  so the kicker's gate-source voltage never passed the hv threshold and the core
  started only at vdd = 1.24 V on the 100 us ramp (benches/blocks/ptat_ref_tb.sp at
  tt).
- Fix: the kicker's source is on gnd and it is 10 um wide. The core now reaches half
  of its current at vdd = 0.72 to 0.86 V over the five corners in the same bench.

DAC cascodes lost their headroom to body effect
-----------------------------------------------

- Cause: hv PMOS cascodes with their bulk on vdd had a VSG of 0.91 V at tt, which
  left the DAC legs 0.39 V at 1.5 V and too little at 1.35 V
  (benches/blocks/trim_dac_tb.sp).
- Fix: every hv PMOS cascode, switch and bias diode has its bulk on its own source,
  in its own n-well.

Noise figure of 4 dB from a large Cbe
-------------------------------------

- Cause: Cbe of 25 by 25 um bypassed Q1's own Cpi, so the noise of its base and
  emitter resistances reached the output about (Ct/Cpi)^2 times more strongly than
  the source did (benches/blocks/rf_nf_tb.sp at tt, with the ideal reference of
  benches/blocks/rf_ideal_ref.spice).
- Fix: Cbe is sized for Re(Zin) near 50 ohm with the whole 0.4 nH of Le (18 by 18 um,
  0.49 pF) and Lb is tuned again. NF at tt fell from 4.0 to 2.3 dB in that bench.

Replica in soft saturation
--------------------------

- Cause: with a 40/0.2 um helper the VSG of 0.55 V left the replica at a VCE of
  0.28 V, its base-collector junction forward by 0.55 V. That junction fed the
  collector back to the base, and the loop gain changed sign between corners
  (a copy of the loop in benches/blocks/bias_tb.sp, over the five corners; that copy
  is gone, and the helper bench now measures the loop on the real netlist).
- Fix: the helper is 80/0.13 um, which puts the replica's VCE at 0.34 to 0.41 V.

IM3 read high after linear resampling
-------------------------------------

- Cause: ngspice's time points are not uniform, and linear interpolation onto the
  FFT grid left the IM3 tones 0.5% high, so IIP3 read 0.02 dB low at 200 points a
  cycle, on a synthetic two-tone record in tests/test_rf.py.
- Fix: the transient is resampled with piecewise cubic Hermite interpolation before
  the FFT.

K below 1 with a shared ground path
-----------------------------------

- Cause: with vdd fed through 1 nH and 0.2 ohm and the macro's ground through 0.1 nH,
  the buffer's output current returned through the same 0.1 nH as the bias blocks and
  the input pad's ESD pair. Le already had a ground pin of its own (vsse), yet the
  least K read 0.39 at 15.3 GHz and S12 at 5.8 GHz -37.8 dB (the rf bench at tt on the
  schematic, with the supply decoupling returned on vss).
- Fix: a third ground pin, vsso, takes the buffer's sink and the damped supply
  decoupling, so the output current closes its loop there and the core's vss stays
  quiet. The same run then read K of 1.56 and S12 of -56 dB. Returning the decoupling on
  vss with the buffer on vsso still gave K of 0.51, and Le on vss gave 0.53, so all three
  returns are needed.

MIM capacitors over the kit's largest area
------------------------------------------

- Cause: the helper's 17.5 pF gate capacitor was one MIM of 108 by 108 um, and the
  kit's DRC (MIM.g) allows at most 5625 um2 in one device. The first DRC of the bias
  layout failed on it.
- Fix: four MIMs of 54 by 54 um in parallel in the schematic and the layout, on one
  Metal5 plane with their top plates bridged. The macro's 30 pF supply decoupling, not
  drawn, is written the same way as four MIMs of 71 by 71 um.

Bias resistor head on the cascode's source bus
----------------------------------------------

- Cause: the top head of the replica's 38.3 um base resistor ended at the height of
  the pull-up cascode's Metal2 source bus, and the head's via landed on it. LVS found
  the helper node and the cascode's source as one net.
- Fix: the three MOS rows of the bias block moved 4 um up, clear of the resistor
  heads, and LVS matched.

Emitter-collector capacitance across Q1 on the extracted core
------------------------------------------------------------

- Cause: in the first drawn cascode array, Q1's emitter and collector buses ran side
  by side on Metal3 in every row, with the collector straps crossing the emitter buses.
  The extraction put 55 fF from e1 to c1, which with the emitter coil below forms a
  Colpitts-like feedback path. The rf bench at tt on the extracted core read a least K
  of 0.61 (below 1 from 16.7 to 20 GHz). Scaling that one capacitor in a copy of the
  extracted netlist gave K of 1.41 without it and 1.26 at a quarter of it.
- Fix: the emitters run on Metal2 straight to the emitter plane, and the collectors
  rise on Metal5 straps that cross the emitter rows three levels up. The extraction now
  shows 4.2 fF from e1 to c1. A 10 ohm rsil in series with the output also keeps the
  output lossy where the follower's impedance turns inductive above 10 GHz. With both,
  the least K on the extracted core is 1.56 to 1.62 over the five corners.

Start-up and stress transients stalled on an npn13G2
----------------------------------------------------

- Cause: with the extracted core the stress bench's transients took 90 s each at a
  5 ns step, and at a 20 ns step the trapezoidal rule stopped with "timestep too
  small" on a sink npn13G2 during the 1 us ramp (stress bench at tt, code 31, pin open).
- Fix: the start-up and stress decks integrate with Gear's method. The 20 ns step then
  runs every corner, in about 25 s a transient, and the stress figure agrees with the
  schematic's within 1 mV at tt.

Fault rebuilds broke each other
-------------------------------

- Cause: the kit's PCell library writes each preprocessed module to a fixed name in
  the temp folder and deletes it after the import. signoff rebuilt the GDS for both
  circuit faults at once, and one run deleted a file that the other still needed
  (FileNotFoundError on /tmp/via_stack_code_pre.py), so the ptat_resistor_width fault
  read as a failed build in CI's first run of the drawn core.
- Fix: layout/draw.py imports the library through a temp folder of its own for each
  run. Four layout runs started together then wrote four identical GDS files.

Model S21 0.8 dB low with the buffer's sink left open
-----------------------------------------------------

- Cause: the first model network held Q1, Q2 and Q4 as hbt_ss instances and left the
  buffer's 16-instance sink open, as an ideal current source. It read S21 0.82 dB below
  the transistors at tt (model bench, ``signoff sim signoff/osalna.toml model --corner tt``
  on the circuits of 1b149f5). Split at the nodes, 0.5 dB of it was in the follower.
  A probe in series with the sink's collectors read an admittance of -5.8 mS + j5.6 mS at
  5.8 GHz. The sink's base (vbn) is decoupled by xcn to vss while its emitters return on
  vsso, so the 0.1 nH between the two grounds and the sink's base-collector capacitance
  give it a negative conductance at the buffer's output. With vbn held to vsso by 1 F the
  real part fell to -0.02 mS, and with the sink replaced by a current source the
  transistors' buffer gain fell to the model's.
- Fix: the sink is a fourth hbt_ss instance, extracted like the others from a lone
  device at its own bias, with its base network (xrn, xcn) taken from bias_dist. The
  model then agrees within 0.32 to 0.47 dB at the five corners. The circuit keeps its
  sink as drawn, because 2.4 and 5.6 pF from vbn to vsso only brought the conductance to
  -4.6 and -3.6 mS; its share of the gain is inside every K and S22 figure of the
  transistor benches.

Base-current test at 3.8 and 7.5 times
--------------------------------------

- Cause: the tid bench set the kit's vbic_ibei to 5 outright. The kit's hbt corners set
  it themselves (1.33 slow, 0.67 fast), so the slow corners ran at 3.76 times their own
  base current and the fast corners at 7.46 times. The base-current sweep of
  doc/sweeps.rst showed this, since its shifts at those factors matched the sign-off
  figures.
- Fix: the bench reads vbic_ibei from the cornerHBT.lib section that the run's header
  calls and sets five times that. ss_hot is now the worst corner, at 0.48 dB against
  the 0.5 dB of the project row and 0.89% of Q1's current (``signoff sim
  signoff/osalna.toml tid --corner ss_hot,ff_cold`` on eba8cf8).

Two-tone runs stopped near compression
--------------------------------------

- Cause: in the linearity sweep the trapezoidal rule stopped with "timestep too small"
  at -12.5, -5, -2.5 and 0 dBm per tone, in Q1, Q2 or Q4 (doc/sweeps.rst).
- Fix: none in the bench yet. Gear's method runs these levels, but it moves IIP3 at
  -30 dBm by 0.37 dB against the trapezoidal rule, so the recorded table keeps the
  trapezoidal figures and lists the four levels as failed.

IIP3 moved with the position of the FFT grid
--------------------------------------------

- Cause: the FFT grid of the two-tone record held one or two points more than
  ngspice's uniform 5 ps steps, so every sample was interpolated between simulated
  points. At 34 points a cycle the cubic's error reached the level of the IM3 tones,
  and IIP3 changed with the start of the record (iip3 bench at tt on the extracted core
  of 0c81c4e, during the work that became 31d2df8).
- Fix: the grid takes the record's length over its median step and ends on the last
  whole step, so where ngspice steps uniformly the FFT reads the simulated points.

P1dB read the switch-on of each tone
------------------------------------

- Cause: each level of the single-tone sweep ran 10 ns from the operating point, and
  the spectrum took both periods of its 200 MHz grid from t = 0. P1dB therefore
  averaged the switch-on of the tone and the start of a slow shift in bias that the
  drive sets up, which lasts far longer than the record and stays with self-heating
  turned off. The -5 dBm run also stopped at ss_hot with "timestep too small" in Q4
  (iip3 bench on the extracted core of 0c81c4e).
- Fix: one run steps the tone up by 5 dB from -35 to -10 dBm, holds the three
  small-signal levels for 10 periods and the others for 20, and reads each level over
  its last 6 periods. P1dB is still a figure of a short drive, not of a settled one.
  The single tones of the linearity sweep are still read from t = 0.

Reverse isolation of -40 dB with a 7 ohm load feed
--------------------------------------------------

- Cause: with the load's supply node (vddl) fed from vdd through 7.3 ohm and decoupled
  to vsse, S12 at 5.8 GHz read -39.7 dB at tt, against -56 dB before the split (rf
  bench, ``signoff sim signoff/osalna.toml rf --corner tt`` on the tree that became
  93f8f4f, before the feed was raised, with the buffer still a schematic). The output
  current returns through the bond of vsso, vdd follows vsso's bounce through the
  follower's decoupling, and the feed and the load's decoupling pass part of it into
  vsse, which is Q1's emitter reference. In the exploration runs (extracted core of
  0c81c4e, new load and buffer as schematics) more follower decoupling made S12 worse
  and a larger feed made it better, which fits that path.
- Fix: the feed is 20 ohm of rsil. S12 is -44.9 dB at tt in the sign-off run on
  3cff3f2. The feed drops 72 mV at 3.6 mA and left Q1 a VCE of 0.40 V at ss_cold in an
  operating point of the exploration runs (extracted core of 0c81c4e, new load and
  buffer as schematics).

TopMetal1 spacing at the tank MIM
---------------------------------

- Cause: with xct's side set to 28 um, the MIM PCell's top plate reached 39.86 um and
  the TopMetal1 strap that carries vddl to xcl started 1.44 um from it, under the
  1.64 um of TM1.b (``signoff run signoff/buffer.toml --only drc,lvs`` on the tree that
  became 3cff3f2).
- Fix: the strap starts 1.7 um past xct's side, so every side up to the retuning range
  of the script keeps its spacing. DRC is clean.

Model S21 0.44 dB low without the buffer's extraction
-----------------------------------------------------

- Cause: once the buffer was drawn, the model network still built the buffer from its
  schematic, which holds none of the 35 fF on c2 or the 140 fF on the follower's
  emitter net. The model read S21 0.44 dB below the transistors at tt (model bench on
  a45c90c with the buffer's layout key).
- Fix: the model network takes the capacitors of the extracted buffer that touch c2,
  the emitter net or the output, as it already did for the core. The difference fell
  to 0.07 dB at tt (sign-off run on 3cff3f2).

Buffer deck's sink 24% low with a plain diode replica
------------------------------------------------------

- Cause: a first version of the buffer's own deck biased vbn from a diode-connected
  replica through RB alone, so the sink's base current dropped on RB with nothing to
  match it, and the sink ran at 0.76 of four times the replica (buffer bench on 526e27f
  before the fix). An earlier version had matched the drops with an ideal follower,
  which stands in for the helper and is not allowed in a bench of the IP.
- Fix: the replica's collector feeds its own base through 4 RB and the sink's through
  RB, as the helper node does in the macro. The sink runs at 0.97 to 1.00 of the
  replica ratio over the three corners (buffer bench of ``signoff sim
  signoff/buffer.toml`` on the extracted buffer, on the tree that became 526e27f).

IIP3 2 dB lower with the drawn buffer's emitter wiring
------------------------------------------------------

- Cause: the first drawn buffer put 140 fF on the follower's emitter net, 62 fF of it
  from the emitter straps under the sink's vsso plane. IIP3 at tt read -10.03 dBm on
  the extraction against -8.06 dBm with the emitter net's wiring capacitance left out
  of the same netlist (iip3 bench at tt, on 2438e7e). Each part of it costs about
  0.3 to 0.6 dB, so the loss follows the total and not one neighbour.
- Fix: the vsso plane over the array is now a set of fingers over the sink's emitter
  stacks with a band above the array, clear of the straps. The emitter net to vsso
  fell to 44 fF and IIP3 rose to -9.77 dBm (the same bench on the tree that became
  the next commit). The rest stays, because the straps, the
  sink's collector buses and the line to xrout are needed where they are.

S21 shift at five times the base current
----------------------------------------

- Cause: with the load at resonance on 5.8 GHz, S21 at ss_hot falls 0.67 dB when every
  npn13G2's ideal base current is multiplied by five, against the 0.5 dB of the
  project row (0.670 dB in the sign-off run on 3cff3f2; 0.48 dB on the old load, which
  was inductive at 5.8 GHz). Splitting the
  change device group by group at ss_hot gave about 0.26 dB from the follower's input,
  whose real part rises as 1/beta over the emitter load and lands on the tank at full
  weight, 0.15 dB from Q2 (mostly its alpha), 0.25 dB from Q1's r_pi across the input
  capacitance, and 0.1 dB from the reference, whose pair's base currents are not
  helped. The bias holds Q1's current within 0.7%.
- Attempts, each with ``signoff sim signoff/osalna.toml tid --corner ss_hot,ss_cold,tt``
  on the extracted core and buffer:

  1. The circuit as it stands (526e27f): 0.676 dB at ss_hot, Q1's current 0.72% at
     most.
  2. RB shortened from 9.45 to 9.0 um, so that Q1's base drops less than the replica's
     as the base current rises and Q1's current rises with it: 0.631 dB, with Q1's
     current up 2.48% at ss_cold against the 3% of tid_current.
  3. Attempt 2 with the load scaled for 14.4 dB of S21 at tt (Lc 0.5 nH, RL and xct
     retuned): 0.602 dB.

- An ideal follower for the reference pair's bases, tried on a copy of the extracted
  netlist, moved the figure by only 0.05 dB. A lower gain helps little because only
  the follower's part scales with the load. Holding S21 through Q1's current would
  need about +2% at ss_hot while ss_cold already reads +2.5%, so the row is not met.
  The circuit keeps RB at 9.45 um and the 16 dB load, and tid_s21 stands in
  signoff/pending with its best figure, 0.60 dB.

lv drains emptied when the cascodes were released with en
---------------------------------------------------------

- Cause: in the first power-down circuit the gates of xm1c, xmsc and the DAC's cascode
  bias vc returned from vdd the moment en rose, while the kicker was only starting to
  pull vpg down from vdd. The cascodes emptied the lv drains below them into the dead
  core, and xm1, xms and the DAC's units saw 1.5 to 1.6 V from drain to source at
  ff_hot across en's rising edge (stress bench at the five corners, ``signoff sim`` with
  the core as its schematic, on the tree that became a543c7c). Making the first
  inverter of en weak did not help, because the kicker and the cascodes still moved
  together.
- Fix: the cascodes' gates follow pdc, which falls through a weak pull-down into a MIM
  after en rises, and the DAC's cascode bias takes its release from pdc through an
  inverter (pdcb). The kick lifts the lv drains before the cascodes conduct. With the
  MIM at 14 by 14 um the largest lv voltage fell to 1.03 V at ff_hot.

Q1 at 2.4 times its current on waking
-------------------------------------

- Cause: with pdc's MIM at 14 by 14 um (0.3 pF) the sense copy's cascode stayed off for
  about 0.2 us, so nothing held the kicker back and vpg fell to 0.35 V. Q1's current
  rose to 2.4 times its value and took 4.2 to 4.7 us to return within 2% (wakeup bench at
  the five corners, core as its schematic, on a543c7c). Putting the sense copy's
  cascode on pd alone, so that it is released at once, gave xms 1.6 V from drain to
  source at ff_cold, and a 5 by 5 um MIM gave xm1 1.37 V there.
- Fix: the MIM is 8 by 8 um (0.1 pF) and pdc falls to half in about 60 ns. vpg falls no
  lower than 0.83 V at tt, Q1 peaks at 1.25 times its current, wake-up is 2.0 to 3.5 us
  and the largest lv voltage stays at 1.03 V (the same benches on the tree that became
  the next commit).

Power-down transient stalled at ss_cold on the extracted core
-------------------------------------------------------------

- Cause: the new decks ran with reltol = 1e-4. With en low on the extracted core at
  ss_cold the solver cut its time step to 2.5e-20 s, each time with trouble on the
  branch of a source that drives only gates (en's, then trim4's), so the stress bench's
  transient aborted during the power-down and the wakeup bench had reached 6.6 us after
  22 minutes (``signoff sim signoff/osalna.toml wakeup stress`` on the circuits of
  dfd787e). A shunt of 1 Tohm on every node (rshunt) did not help. At the default
  tolerance the stress deck still aborted the same way at 13.1 us with code 31 held,
  and a largest time step of 5 ns did not help (``signoff sim
  benches/crossings.toml wakeup stress modes`` on 2582be8, extracted).
- Fix: the decks that hold en low in a transient run with a current tolerance of 100 pA
  and a voltage tolerance of 10 uV (abstol and vntol) at the default reltol. The
  aborted deck then ran to its end in 34 s, and the wakeup deck at ss_cold in 64 s.
  The supply current in power-down is 10 to 30 nA, so 100 pA of tolerance is about 1%
  of it.
- Taking en from a polynomial source instead of the B source, which had sped up the
  wakeup deck at reltol = 1e-4, made the iref bench's supply sweep fail to converge at
  -40 C in mismatch sample 5 at tt (``signoff run signoff/osalna.toml`` on 207611b),
  so en stays a B source. The same deck with the B source ran to its end in 36 s.

Reference sweep off target in three mismatch samples
----------------------------------------------------

- Symptom: in the sign-off run on 4868312 (extracted core with the power-down devices)
  the reference current after trim is 21.84% above target at tt sample 26 (1.65 V,
  -40 C), 19.0% at ss_cold sample 34 and 12.6% at ff_hot sample 8, against 5%. Every
  other sample is within 2.9%. In exactly those three samples a point of the iref
  bench's supply sweep had fallen back to a transient.
- Cause: the solver, not the circuit. In sample 26 at -40 C the 1.35 V point converges,
  but gmin stepping from it fails at 1.5 V (singular matrices on the inner nets of xrp1)
  and ngspice falls back to a transient that ends unsettled, with 0.1 uA still missing
  from KCL at vpg. Continued from there, the 1.65 V point converges at 828 uA with the
  mirror's diode sourcing 13.56 uA into vpg and Q2's collectors taking 12.21 uA, so KCL
  at vpg fails to close by 1.3 uA. The gates on vpg take 14 nA. A fresh operating point
  at 1.65 V reads 687 uA, 1% from target, with KCL closing within 20 nA, and Newton
  started from the high point's node voltages (nodesets on 82 nets) ends at the same
  687 uA, where a 30 us transient stays (decks on the extraction of sample 26 at tt,
  on 1caf13a).
- First attempt: every point of the grid solved as an operating point of its own instead
  of continuing the sweep. Sample 26 then reads 677 to 687 uA at -40 C and is within 1%
  of target everywhere, but over the 120 samples six operating points still fell back
  to a transient (ff_hot samples 5, 8 and 36, ss_cold 11 and 34, tt 21), one of them
  ending in an ngspice failure (iref bench at 40 samples on 4b32096 with that deck change
  and the fallback check below). gmin stepping again met singular matrices on the inner
  nets of the rppd chains that end in the power-down switches (xrc above xrcs, xrp1 and
  xrp2 above xrps). In ff_hot sample 8, shorting either switch in a copy of the
  extraction removed the fallback, while more gmin and source steps or the direct
  Newton attempt did not.
- Fix: the iref deck also sets rshunt to 1 Tohm, which keeps every node tied to ground
  through gmin stepping. The six samples then converge without a fallback and read
  within 2.71% of target, and in tt sample 25 iref moves by at most 0.012% (the same
  decks on copies of those runs). Over the 120 samples every point converges and the
  worst is 2.78% (ss_cold sample 8), with the draw check at 60 to 82 ppm (iref bench at
  40 samples on the tree that became 590271f). The shunt is not used in the power-down
  benches, where 4000 nodes at 1 pA per volt would be a sizeable part of the off current.
- Detection: the fallbacks had passed unnoticed because ngspice notes them on stderr and
  the power-down check read only the log. Every bench deck now fails when either file
  notes one.

Thick-oxide spacing at the kicker's hold-off
--------------------------------------------

- Cause: in the first placement of xmkh beside xmn2 in layout/ptat_ref.py, the two
  devices' thick-oxide (TGO) shapes would have been 0.58 um apart against the 0.86 um of
  TGO.e. It was found while the row was planned, before any DRC run.
- Fix: xmkh sits at x = 22.4 um in the block, 0.98 um from xmn2, and pd's Metal3 line
  runs over its gate. DRC is clean (``signoff run signoff/core.toml`` in the fresh-clone
  CI run of 18ab27f).
