osalna datasheet
================

osalna is a 5.8 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of
a wireless microcontroller. A cascode common-emitter stage with a base coil, an emitter
coil and a base-emitter MIM is matched for noise and for 50 ohm at once. Its load is a
coil resonated at 5.8 GHz by a MIM and c2's own capacitance and damped by a resistor, so
the gain peaks in the band and the 2.4 GHz band is rejected. An emitter follower drives
the 50 ohm output. Q1's collector current is a trimmed PTAT current times four, so gm
stays fixed over temperature, and a PMOS source-follower helper feeds the base currents
of the bias mirrors, so gm also holds while the base current rises. The bias is trimmed
once in production by a 5-bit code from one reading of the itest pin.

Unless a figure says otherwise, it comes from ``signoff run signoff/osalna.toml`` on
commit 3cff3f2 (SIGNOFF OPEN, 1143 s for the rows and 158 s for the faults, with the row
tid_s21 on the pending list). In that run the core and the buffer are their layouts
extracted with capacitance only, and Cin, the coils and the wires between the cells are
schematics and estimates. Model figures are marked as such.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - type
     - use
   * - rfin
     - RF in
     - 50 ohm input, DC-blocked inside
   * - rfout
     - RF out
     - 50 ohm output, DC-blocked inside
   * - trim0 to trim4
     - digital in
     - trim code, trim0 the LSB, driven between vss and vdd at all times
   * - en
     - digital in
     - high for on, low for power-down, driven between vss and vdd at all times by a
       logic gate with fast edges (the benches use 10 ns), never by an RC filter or a
       slow ramp (Power-down)
   * - itest
     - analog out
     - 1/8 of the trimmed replica current, held at 0.4 V by the tester, open in use
   * - vdd
     - supply
     - 1.35 to 1.65 V, feeds the bias, Q4's collector and, through 20 ohm, the load
   * - vss
     - ground
     - core ground and substrate
   * - vsse
     - ground
     - return of the emitter coil and of the load's decoupling
   * - vsso
     - ground
     - return of the buffer's sink, its base decoupling and the decoupling of vdd

Supply nodes and decoupling
---------------------------

The load (Lc, RL, the tank MIM and the cascode's base resistor) and the decoupling of Q2's
bases hang from vddl, a node inside the macro fed from vdd through 20 ohm of rsil and
decoupled by 30 pF of MIM to vsse. Q1's collector current therefore closes its loop on
chip beside Le's return. Q4's collector stays on vdd, decoupled by 15 pF of MIM to vsso,
where the output current returns. The feed damps the package coil against the decoupling,
so S21 has no peak below the band. vddl is a pin of the drawn core and of the drawn
buffer and no pin of the macro.

Package assumed
---------------

Every figure assumes 1 nH in series with 0.2 ohm from the board's supply to vdd, and
0.1 nH from each of vss, vsse and vsso to the board's ground, which is the reference of
the RF ports and of the tester. The three grounds must be bonded apart. K stays above 1
from 0.5 to 20 GHz anywhere in the box where each of the four paths sits at half or at
twice its estimate (row k_package), and the kit's 2 kV ESD pair sits on both RF pads,
returning on vdd and vss. The coils are lumped models with a Q of 15 at 5.8 GHz and lie
outside the drawn cells.

Electrical characteristics
--------------------------

Worst of the five corners (tt; ss and ff, each at 1.35 V and -40 C and at 1.65 V and
85 C, with the passive and hbt corners that go with them), after trim, from the
extracted core and buffer.

.. list-table::
   :header-rows: 1
   :widths: 44 20 14 22

   * - parameter
     - limit
     - worst
     - where
   * - S21 at 5.8 GHz
     - at least 11 dB
     - 14.25 dB
     - ss_hot
   * - S21 at 5.8 GHz, tt
     - 
     - 16.07 dB
     - tt
   * - NF at 5.8 GHz, 290 K source
     - at most 4.5 dB
     - 3.40 dB
     - ss_hot
   * - NF at 5.8 GHz, tt
     - at most 3.5 dB (stretch)
     - 2.43 dB
     - tt
   * - S11, 5.725 to 5.875 GHz
     - at most -8 dB
     - -17.9 dB
     - ff_cold
   * - S22 at 5.8 GHz
     - 
     - -5.5 dB
     - ff_cold
   * - S12 at 5.8 GHz
     - 
     - -43.5 dB
     - ff_cold
   * - Rollett K, 0.5 to 20 GHz
     - above 1
     - 4.52
     - ff_cold
   * - mu, 0.5 to 20 GHz
     - 
     - 1.13
     - ff_cold
   * - Rollett K over the package box
     - above 1 (project row)
     - 1.649
     - ff_cold, every path doubled
   * - S21 at 5.8 GHz less the greatest S21 from 0.5 to 2.5 GHz
     - at least 15 dB (project row)
     - 17.91 dB
     - ff_cold
   * - IIP3, two tones 100 MHz apart, tt
     - at least -10 dBm (stretch)
     - -9.77 dBm
     - tt
   * - input P1dB, tt
     - 
     - -19.6 dBm
     - tt
   * - supply power, tt, 1.5 V, 27 C
     - at most 15 mW
     - 12.15 mW
     - tt
   * - reference current against I0 x T/300.15 K, 1.35 to 1.65 V, -40 to 85 C
     - within 5%
     - 2.90%
     - ss_cold, sample 2 of 40
   * - S21 over 40 mismatch samples, ss_cold
     - at least 10 dB
     - 14.64 dB
     - sample 2
   * - helper loop phase margin
     - at least 45 deg
     - 68.6 deg
     - ff_cold
   * - settling after 1 us and 100 us supply ramps
     - at most 20 us
     - 3.40 us
     - ss_hot
   * - largest sg13_lv terminal voltage
     - at most 1.32 V
     - 1.029 V
     - ff_hot
   * - Q1's current against 3.5 mA x T/300.15 K
     - within 10% (project row)
     - 5.51%
     - ss_cold
   * - Q1's current shift at five times the base current
     - at most 3% (project row)
     - 0.74%
     - ss_cold
   * - S21 shift at five times the base current
     - at most 0.5 dB (project row)
     - 0.670 dB, not met
     - ss_hot
   * - model S21 against the transistors
     - within 0.7 dB
     - 0.30 dB
     - ss_hot, model and extracted cells

I0 is 875 uA, the replica current at 300.15 K. itest carries one eighth of it.

The table is from the circuits before the power-down mode. The sign-off run on 4868312,
with the power-down devices drawn and extracted, repeats its other figures within
0.05 dB except these: S21 over the mismatch samples 14.52 dB, least K 4.84 and K over the
package box 1.84, and the reference current after trim, which it missed in 3 of 120
mismatch samples (21.84% at tt sample 26, 1.65 V and -40 C). In exactly those samples a
point of the supply sweep had fallen back to a transient. With each point solved on its
own and a 1 Tohm shunt at every node, the iref bench at 40 samples on the tree that
became 590271f meets the row in all 120 samples, worst 2.78% at ss_cold sample 8
(design failures, "Reference sweep off target in three mismatch samples").

The S21 shift at five times the base current is not met at ss_hot, where beta is lowest.
With the load at resonance the follower's input loading, which grows as 1/beta, lands on
the tank at full weight. Three attempts and the analysis are in doc/failures.rst.

Power-down
----------

en low stops every current of the macro. It enters the core through an inverter pair of
sg13_hv devices. In power-down the mirror gate vpg is pulled to vdd, which stops the
reference, the DAC, the replica and with them Q1, Q2, Q4 and the sink. The kicker is
held off and its weak pull-up is gated, the helper's pull-up reference is cut, and iref
is clamped to vss. The hv cascodes' gates go to vdd with the DAC's bias resistor
opened, so no node is left to leakage. With en's edges of 10 ns no sg13_lv device sees
more than 1.32 V, however long the power-down lasts. The trim code stays applied
throughout.

When en rises, the kicker acts on the zero-current state as it does at power-up, and
the cascodes' gates are released about 60 ns later through a weak pull-down into a
0.1 pF MIM. Q1's current returns to its value before the power-down.

en must be driven by a logic gate with fast edges (the benches use 10 ns). A slowly
rising en, as from an RC filter or a slow ramp, fails the 1.32 V rating of the
thin-oxide devices in the DAC, so it is not allowed. On such an edge the DAC's bias leg
is released while vpg is still near vdd, and xmb, from vdd to nbias, takes the
difference.

From ``signoff run signoff/osalna.toml`` on 4868312 (wakeup bench, core and buffer
extracted, after trim). en falls at 2 us and rises at 12 us with 10 ns edges. The off
current at the end of 10 us is the mean of the supply current over the last 1 us
before en rises, and it is still falling there, so the operating point with en low,
which that transient approaches, is given beside it. Turn-off is the time from en's
falling edge to Q1's current below 1% of its value, and wake-up the time from en's rising
edge until Q1's current stays within 2% of its value before en fell.

.. list-table::
   :header-rows: 1
   :widths: 12 17 17 14 14 26

   * - corner
     - off current, end of 10 us (nA)
     - off current, operating point (nA)
     - turn-off (ns)
     - wake-up (us)
     - Q1's current after wake-up against before
   * - tt
     - 15.0
     - 0.94
     - 35
     - 2.88
     - 0.0002%
   * - ss_cold
     - 13.2
     - 0.52
     - 44
     - 4.02
     - 0.0005%
   * - ss_hot
     - 21.2
     - 2.41
     - 62
     - not resolved by the run's 20 ns step, which shortens the reference's slow tail
       at this corner
     - 0.0003%
   * - ff_cold
     - 11.0
     - 0.78
     - 18
     - 3.37
     - 0.0003%
   * - ff_hot
     - 28.2
     - 12.75
     - 29
     - 2.30
     - 0.0005%

The rows off_current (at most 10 uA at every corner), off_current_typical (at most 1 uA
at tt) and wakeup (at most 5 us at every corner) are met, and the bound of 4.02 us
holds at every corner. With en low at 1.65 V the largest sg13_lv terminal voltage in the
operating point is below 0.15 V at every corner, and across en's edges of 10 ns the
stress bench reads at most 1.022 V (ff_hot).

.. image:: wakeup.png

Q1's current over its value before en fell, from en rising, and the supply current over
the whole run, at the five corners (wakeup runs of the same sign-off run, ``make
plots``). Q1's current overshoots on waking, most at the cold
corners (1.9 times at ss_cold and 2.35 times at ff_cold, for under a microsecond),
because the kick pulls vpg below its settled value before the sense copy holds the
kicker off.

S-parameters and noise
----------------------

.. image:: s_parameters.png

S21, S11 and S22 from 0.5 to 20 GHz at the five corners, from the rf runs of the
sign-off run (``make plots``). S21 peaks at 5.85 GHz at tt, 5.6 GHz at the slow and
6.15 GHz at the fast corners, which cap_cmim's tolerance sets. S21 at 2.44 GHz is
-3.6 dB at tt, 19.7 dB below the band.

.. image:: nf.png

NF from 3 to 9 GHz at the five corners, from ``make curves`` on 2d0b85b (core and buffer
extracted, ``make curves-plot``, doc/curves.rst). Its NF at 5.8 GHz equals the sign-off
run's at every corner. The least NF lies at 5.55 GHz at tt (2.38 dB, 0.05 dB below the
in-band figure), at 5.3 GHz at the slow corners and at 5.8 GHz at the fast ones.

``make touchstone`` writes the macro's S-parameters at each corner to
build/touchstone/osalna_CORNER.s2p (0.5 to 20 GHz, 391 points, extracted cells) for
integrators. It was not run on the circuits of the power-down mode.

Reference current and trim
--------------------------

.. image:: iref_temperature.png

The trimmed reference current against its PTAT target from -40 to 85 C at 1.35, 1.5 and
1.65 V (``make curves`` on 2d0b85b). It stays within 2% at the nominal corners and falls
below target towards 85 C, most at the slow corner and 1.35 V. The 5% limit is judged on
40 mismatch samples at each process corner in the sign-off run (2.90%).

.. image:: trim_transfer.png

The replica current against the code at 27 C and 1.5 V (``make curves``). One step is
12.9 to 15.9 uA (1.5 to 1.8% of I0), and codes 0 to 31 can trim a reading at code 16
from -19.5% to +34.7% of I0. The production routine takes round(64 I0 / (8 Imeas) - 48)
from the reading at code 16.

.. image:: untrimmed.png

The untrimmed spread at code 16 over the 120 mismatch samples of the sign-off run:
-11.4% to +21.4% of I0. No sample fell outside the trim range.

Linearity
---------

The sign-off run's two-tone bench gives IIP3 -9.77 dBm and input P1dB -19.6 dBm at tt.
The drawn buffer's emitter wiring costs about 2 dB of IIP3 (doc/failures.rst), and the
gain is 1.3 dB above the old load's.

.. image:: linearity.png

Gain, output power and IIP3 against input power at tt, from ``make sweeps`` on 1b149f5,
with the old load and only the core drawn (doc/sweeps.rst). That run gave 14.72 dB of
small-signal gain, an input P1dB of -15.6 dBm and IIP3 of -3.7 to -4.2 dBm from -40 to
-30 dBm per tone. The sweep was not repeated on the present circuits.

Base-current tolerance
----------------------

.. image:: base_current.png

Q1's current and S21 with every npn13G2's ideal base current multiplied by 1 to 10 at
the five corners (base-current sweep on 2d0b85b, extracted cells, doc/sweeps.rst). Q1's
current stays within 0.74% up to five times at every corner. At ss_hot the bias holds to
eight times (3.5% low) and fails from nine times, and S21 falls 0.67 dB at five times.

Small-signal model
------------------

model/hbt_ss.va is a hybrid-pi with gm, r_pi, RB, C_pi, C_mu and ro, with 2qIB and 2qIC
shot noise and the thermal noise of RB. The model bench trims, reads the operating
points of Q1, Q2, Q4 and the buffer's sink Q5, simulates one npn13G2 at each bias as a
common-emitter two-port, writes it as Touchstone and extracts: RB = Re(Z11 - Z12) and
C_pi and C_mu from the Y-parameters at 5.8 GHz once RB is removed, gm, r_pi and ro at
500 MHz, above the self-heating pole. Four hbt_ss instances then run in the macro's own
passive network, read from the block files, with the extracted capacitance of the core at
b1, e1, c1 and c2 and of the buffer at c2, the follower's emitter and the output.

.. list-table:: Model against transistors at 5.8 GHz (sign-off run, model bench)
   :header-rows: 1

   * - corner
     - S21, transistors (dB)
     - S21, model (dB)
     - difference (dB)
     - NF, transistors (dB)
     - NF, model (dB)
   * - tt
     - 16.07
     - 16.00
     - 0.07
     - 2.43
     - 2.48
   * - ss_cold
     - 14.88
     - 15.17
     - 0.28
     - 2.46
     - 2.36
   * - ss_hot
     - 14.25
     - 14.55
     - 0.30
     - 3.40
     - 3.37
   * - ff_cold
     - 15.10
     - 14.90
     - 0.20
     - 1.70
     - 1.77
   * - ff_hot
     - 14.60
     - 14.39
     - 0.21
     - 2.44
     - 2.58

.. list-table:: Extracted parameters at tt, per group (sign-off run, model bench)
   :header-rows: 1

   * - group
     - instances
     - gm (mS)
     - r_pi (kohm)
     - RB (ohm)
     - C_pi (fF)
     - C_mu (fF)
     - ro (kohm)
   * - Q1
     - 16
     - 96.5
     - 7.98
     - 8.75
     - 69.6
     - 31.2
     - 85.2
   * - Q2
     - 8
     - 78.6
     - 8.73
     - 11.4
     - 41.3
     - 15.0
     - 122
   * - Q4
     - 8
     - 81.3
     - 8.32
     - 11.2
     - 41.8
     - 14.8
     - 121
   * - Q5
     - 16
     - 100.6
     - 7.61
     - 8.47
     - 70.6
     - 31.3
     - 82.1

gm is below Ic/VT because the emitter resistance is folded into it. The difference
grows at the slow and fast corners, where the load's resonance sits off 5.8 GHz and a
small error in c2's capacitance moves S21 on the tank's slope.

Shares of the corner-to-corner changes
--------------------------------------

Each change of S21 and NF between two corners is split into the shares of Q1's gm, RB
and C_pi and the rest (every other parameter, the passives and the temperature), each
share averaged over every order of substitution, so the shares add up to the change. The
tables come from the model at the five corners (``make shares`` on 2d0b85b). With the
load at resonance most of the S21 change falls in the rest, where cap_cmim's tolerance
moves the tank; Q1's gm carries 0.2 dB of it and RB1 none.

.. include:: shares.rst

Views
-----

The macro is delivered with these views:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - view
     - files
   * - SPICE
     - cells/*.spice, the blocks, the core and the macro, with the coil models
   * - GDS
     - build/gds/osalna_core.gds and build/gds/ef_buffer.gds, from layout/osalna_core.py
       and layout/ef_buffer.py (``make gds``); no GDS is committed
   * - LEF
     - build/lef/osalna_core.lef and build/lef/ef_buffer.lef, from layout/lef.py
       (``make lef``); en and the trim pins are INPUT, itest and rfout OUTPUT
   * - small-signal model
     - model/hbt_ss.va, compiled by OpenVAF to build/model/hbt_ss.osdi (``make model``)
   * - Touchstone
     - build/touchstone/osalna_CORNER.s2p for the five corners (``make touchstone``)

Area and layout
---------------

The drawn core (reference, trim DAC, bias distribution, Q1, Q2, Cbe and Q2's base
decoupling) is 240 by 292.5 um, 70,200 um2. The drawn buffer (follower, sink, output
network, the load's RL and tank MIM, the feed of vddl and both supply decouplings) is
213.2 by 232.0 um, 49,462 um2. Both are DRC clean and match their schematics in LVS
(``signoff run`` of signoff/core.toml and signoff/buffer.toml on 2d0b85b). Cin and the
coils are placed outside them.

.. image:: layout.png

.. image:: buffer_layout.png

The specification has no logic, so no OpenROAD flow is run.
