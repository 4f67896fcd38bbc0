osalna datasheet
================

osalna is a 5.8 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of
a wireless microcontroller. A cascode common-emitter stage with a base coil, an emitter
coil and a base-emitter MIM is matched for noise and for 50 ohm at once, a resistor
across the load coil sets the gain, and an emitter follower drives the 50 ohm output.
Q1's collector current is a trimmed PTAT current times four, so gm stays fixed over
temperature, and a PMOS source-follower helper feeds the base currents of the bias
mirrors, so gm also holds while the base current rises. The bias is trimmed once in
production by a 5-bit code from one reading of the itest pin.

Unless a figure says otherwise, it comes from ``signoff run signoff/osalna.toml`` on the
circuits of commit eba8cf8 (SIGNOFF PASS, 1122 s wall). In that run the core is its
layout extracted with capacitance only, and the buffer, coils and passives outside the
core are schematics with estimated wire loads. signoff labels these rows "met on the
schematic" because the buffer is a schematic cell. Model figures are marked as such.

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
   * - itest
     - analog out
     - 1/8 of the trimmed replica current, held at 0.4 V by the tester, open in use
   * - vdd
     - supply
     - 1.35 to 1.65 V
   * - vss
     - ground
     - core ground and substrate
   * - vsse
     - ground
     - return of the emitter coil only
   * - vsso
     - ground
     - return of the buffer's sink and of the supply decoupling

Package and decoupling assumed
------------------------------

Every figure assumes 1 nH in series with 0.2 ohm from the board's supply to vdd, and
0.1 nH from each of vss, vsse and vsso to the board's ground, which is the reference of
the RF ports and of the tester. The three grounds must be bonded apart, because with one
shared ground path K fell below 1. The macro holds 30 pF of MIM decoupling from vdd to
vsso with 0.6 ohm of rsil in series, and the kit's 2 kV ESD pair sits on both RF pads.
The coils are lumped models with a Q of 15 at 5.8 GHz and lie outside the drawn core.

Electrical characteristics
--------------------------

Worst of the five corners (tt; ss and ff, each at 1.35 V and -40 C and at 1.65 V and
85 C, with the passive and hbt corners that go with them), after trim.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - parameter
     - limit
     - worst
     - where
     - source
   * - S21 at 5.8 GHz
     - at least 11 dB
     - 14.28 dB
     - ss_hot
     - core extracted
   * - S21 at 5.8 GHz, tt
     - 
     - 14.78 dB
     - tt
     - core extracted
   * - NF at 5.8 GHz, 290 K source
     - at most 4.5 dB
     - 3.50 dB
     - ss_hot
     - core extracted
   * - NF at 5.8 GHz, tt
     - at most 3.5 dB (stretch)
     - 2.54 dB
     - tt
     - core extracted
   * - S11, 5.725 to 5.875 GHz
     - at most -8 dB
     - -12.7 dB
     - ff_cold
     - core extracted
   * - S22 at 5.8 GHz
     - 
     - -6.9 dB
     - worst corner
     - core extracted
   * - S12 at 5.8 GHz
     - 
     - -54.4 dB
     - worst corner
     - core extracted
   * - Rollett K, 0.5 to 20 GHz
     - above 1
     - 1.556
     - ff_cold
     - core extracted
   * - mu, 0.5 to 20 GHz
     - 
     - 1.13
     - worst corner
     - core extracted
   * - IIP3, two tones 100 MHz apart, tt
     - at least -10 dBm (stretch)
     - -3.93 dBm
     - tt
     - core extracted
   * - input P1dB, tt
     - 
     - -15.6 dBm
     - tt
     - core extracted
   * - supply power, tt, 1.5 V, 27 C
     - at most 15 mW
     - 12.03 mW
     - tt
     - core extracted
   * - reference current against I0 x T/300.15 K, 1.35 to 1.65 V, -40 to 85 C
     - within 5%
     - 3.09%
     - ss_cold, sample 6 of 40
     - core extracted
   * - S21 over 40 mismatch samples, ss_cold
     - at least 10 dB
     - 14.60 dB
     - sample 14
     - core extracted
   * - helper loop phase margin
     - at least 45 deg
     - 68.3 deg
     - ff_cold
     - core extracted
   * - settling after 1 us and 100 us supply ramps
     - at most 20 us
     - 3.43 us
     - ss_hot
     - core extracted
   * - largest sg13_lv terminal voltage
     - at most 1.32 V
     - 1.029 V
     - ff_hot
     - core extracted
   * - Q1's current against 3.5 mA x T/300.15 K
     - within 10%
     - 5.40%
     - ss_cold
     - core extracted
   * - Q1's current shift at five times the base current
     - at most 3%
     - 0.89%
     - ss_hot
     - core extracted
   * - S21 shift at five times the base current
     - at most 0.5 dB
     - 0.48 dB
     - ss_hot
     - core extracted
   * - model S21 against the transistors
     - within 0.7 dB
     - 0.47 dB
     - ss_hot
     - model and core extracted

I0 is 875 uA, the replica current at 300.15 K. itest carries one eighth of it.

S-parameters and noise
----------------------

.. image:: s_parameters.png

S21, S11 and S22 from 0.5 to 20 GHz at the five corners, from the rf runs of the
sign-off run (``make plots``).

.. image:: nf.png

NF from 3 to 9 GHz at the five corners, from ``make curves`` on 1b149f5 (core
extracted, ``make curves-plot``). Its NF at 5.8 GHz equals the sign-off run's at every
corner. The least NF sits near 4 GHz, and in band NF is 0.24 to 0.76 dB above it.

``make touchstone`` writes the macro's S-parameters at each corner to
build/touchstone/osalna_CORNER.s2p (0.5 to 20 GHz, 391 points, core extracted) for
integrators.

Reference current and trim
--------------------------

.. image:: iref_temperature.png

The trimmed reference current against its PTAT target from -40 to 85 C at 1.35, 1.5 and
1.65 V (``make curves``, core extracted). It stays within 2% at the nominal corners and
falls below target towards 85 C, most at the slow corner and 1.35 V. The 5% limit is
judged on 40 mismatch samples at each process corner in the sign-off run (3.09%).

.. image:: trim_transfer.png

The replica current against the code at 27 C and 1.5 V (``make curves``). One step is
12.9 to 15.9 uA (1.5 to 1.8% of I0), and codes 0 to 31 can trim a reading at code 16
from -19.5% to +34.7% of I0. The production routine takes round(64 I0 / (8 Imeas) - 48) from the reading at
code 16.

.. image:: untrimmed.png

The untrimmed spread at code 16 over the 120 mismatch samples of the sign-off run:
-11.2% to +20.0% of I0. No sample fell outside the trim range.

Linearity
---------

.. image:: linearity.png

Gain, output power and IIP3 against input power at tt, from ``make sweeps`` on 1b149f5
(core extracted, doc/sweeps.rst). The small-signal gain is 14.72 dB and the input P1dB
-15.6 dBm. IIP3 is -3.7 to -4.2 dBm from -40 to -30 dBm per tone. Four two-tone runs near
compression did not finish and are listed there.

Base-current tolerance
----------------------

.. image:: base_current.png

Q1's current and S21 with every npn13G2's ideal base current multiplied by 1 to 10 at
the five corners (``make sweeps``, core extracted). Up to five times the shifts stay
within 0.89% and 0.48 dB. At ss_hot the helper's pull-up runs out of headroom above six
times, and Q1's current falls 37% at ten times.

Small-signal model
------------------

model/hbt_ss.va is a hybrid-pi with gm, r_pi, RB, C_pi, C_mu and ro, with 2qIB and 2qIC
shot noise and the thermal noise of RB. The model bench trims, reads the operating
points of Q1, Q2, Q4 and the buffer's sink Q5, simulates one npn13G2 at each bias as a
common-emitter two-port, writes it as Touchstone and extracts: RB = Re(Z11 - Z12) and
C_pi and C_mu from the Y-parameters at 5.8 GHz once RB is removed, gm, r_pi and ro at
500 MHz, above the self-heating pole. Four hbt_ss instances then run in the macro's own
passive network, read from the block files, with the extracted capacitance at b1, e1,
c1 and c2. The sink is modelled because its base is decoupled to vss while its emitters
return on vsso, which gives it a negative output conductance at 5.8 GHz
(doc/failures.rst).

.. list-table:: Model against transistors at 5.8 GHz (sign-off run, model bench)
   :header-rows: 1

   * - corner
     - S21, transistors (dB)
     - S21, model (dB)
     - difference (dB)
     - NF, transistors (dB)
     - NF, model (dB)
   * - tt
     - 14.78
     - 14.39
     - 0.39
     - 2.54
     - 2.59
   * - ss_cold
     - 14.80
     - 14.36
     - 0.44
     - 2.54
     - 2.44
   * - ss_hot
     - 14.28
     - 13.81
     - 0.47
     - 3.50
     - 3.51
   * - ff_cold
     - 15.28
     - 14.96
     - 0.32
     - 1.70
     - 1.78
   * - ff_hot
     - 14.73
     - 14.39
     - 0.34
     - 2.48
     - 2.62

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
     - 96.6
     - 7.97
     - 8.74
     - 69.5
     - 30.8
     - 86.8
   * - Q2
     - 8
     - 78.7
     - 8.72
     - 11.4
     - 41.4
     - 15.0
     - 122
   * - Q4
     - 8
     - 81.4
     - 8.32
     - 11.1
     - 41.9
     - 14.9
     - 120
   * - Q5
     - 16
     - 100.7
     - 7.60
     - 8.47
     - 70.5
     - 30.9
     - 83.4

gm is below Ic/VT because the emitter resistance is folded into it.

Shares of the corner-to-corner changes
--------------------------------------

Each change of S21 and NF between two corners is split into the shares of Q1's gm, RB
and C_pi and the rest (every other parameter, the passives and the temperature), each
share averaged over every order of substitution, so the shares add up to the change. The
tables come from the model at the five corners (``make shares``, model runs on
711f0cd, whose circuits are those of eba8cf8). Q1's gm carries most of the process part of the S21 change, RB1 barely moves
S21, and the rest, mostly temperature through the passives and the other devices,
carries most of the NF change.

.. include:: shares.rst

Area and layout
---------------

The drawn core (reference, trim DAC, bias distribution, Q1, Q2 and Cbe) is 240 by
292.5 um, 70,200 um2. It is DRC clean and matches its schematic in LVS
(``signoff run signoff/core.toml``). The coils, Cin, RL, the buffer and the supply
decoupling are placed outside it.

.. image:: layout.png

The specification has no logic, so no OpenROAD flow is run.
