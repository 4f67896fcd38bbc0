Crossings of the ranges
=======================

The locked corners pair slow MOS with slow passives and low supply, and fast with fast
and high supply. Each block's shortest bench was run once more at the crossings that
the specification's ranges allow and the corners leave out. The runs are outside CI,
from ``make crossings`` (the corners are in benches/crossings.toml), nominal samples only.

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 8 8 8 32

   * - crossing
     - MOS, passives and hbt
     - supply
     - temperature
     - block
     - bench
     - rows it judges
   * - slow and cold at low supply
     - ss, wcs, wcs
     - 1.35 V
     - -40 C
     - all
     - the locked ss_cold
     - every row, in the sign-off run itself
   * - fast and hot at low supply (ff_hot_low)
     - ff, bcs, bcs
     - 1.35 V
     - 85 C
     - ptat_ref, trim_dac, bias_dist, lna_stage and ef_buffer
     - startup, iref, helper, rf
     - startup, iref, helper_stability, s21, nf, s11, stability, rejection
   * - fast passives against slow hbt (tt_passives_fast)
     - tt, bcs, wcs
     - 1.5 V
     - 27 C
     - as above
     - as above
     - as above
   * - slow passives against fast hbt (tt_passives_slow)
     - tt, wcs, bcs
     - 1.5 V
     - 27 C
     - as above
     - as above
     - as above

Each block's shortest bench is startup for the reference, iref for the trim DAC, helper
for the bias distribution, and rf for the cascode pair and the buffer.

Results
-------

From ``make crossings`` on commit 2d0b85b, with the core and the buffer drawn and
extracted (Cin and the coils are schematics). No block stopped working and no row was
missed, so no case was added as a row of signoff/osalna.toml. The two passive crossings
put cap_cmim at bcs and wcs against the other corners, which moves the load's resonance:
S21 there is the figure that the review asked for at cap_cmim's corners.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 11 10 11 14 14

   * - crossing
     - S21 (dB)
     - NF (dB)
     - worst S11 (dB)
     - least K
     - rejection (dB)
     - reference error after trim
     - settling, phase margin
   * - ff_hot_low
     - 14.47
     - 2.47
     - -19.6
     - 4.90
     - 17.99
     - 1.41% (untrimmed +15.95%)
     - 3.42 us, 72.2 deg
   * - tt_passives_fast
     - 14.13
     - 2.61
     - -24.9
     - 5.00
     - 18.18
     - 2.19% (untrimmed +15.36%)
     - 2.77 us, 76.4 deg
   * - tt_passives_slow
     - 15.72
     - 2.36
     - -20.3
     - 4.79
     - 18.22
     - 1.71% (untrimmed -5.03%)
     - 2.53 us, 71.6 deg

The same command at ss_cold repeated the sign-off run's nominal figures (S21 14.88 dB,
NF 2.46 dB, K 4.76, rejection 18.06 dB, reference error 1.65%, settling 1.56 us, phase
margin 74.1 deg). Earlier runs of the same benches, on the schematic of f23a45d and on
the extracted core of cb67862 with the old load, also held every row.

Package paths alone
-------------------

The same command then runs the bench package_sweep at tt, which moves one package path at
a time to 0.5, 0.71, 1.41 and 2 times its estimate with the others at theirs (the vdd
path's inductance and resistance together). The 16 corners where all four paths move at
once are the project row k_package of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - path
     - 0.5 x: K, S21 (dB)
     - 0.71 x: K, S21 (dB)
     - 1.41 x: K, S21 (dB)
     - 2 x: K, S21 (dB)
   * - vdd
     - 4.99, 16.07
     - 4.94, 16.07
     - 4.90, 16.07
     - 4.89, 16.07
   * - vss
     - 3.59, 15.96
     - 4.00, 16.00
     - 6.37, 16.19
     - 4.48, 16.39
   * - vsse
     - 7.97, 16.09
     - 6.52, 16.10
     - 3.70, 15.95
     - 3.27, 15.65
   * - vsso
     - 7.04, 15.99
     - 5.59, 16.03
     - 5.05, 16.10
     - 4.87, 16.10

At the estimates K is 4.92 and S21 16.07 dB. Before the grounds were reworked, vss
doubled alone took K from 1.59 to 0.82 at tt (the same sweep on the circuits of
0c81c4e); it now stays above 3.2 for every path alone.

Mode changes
------------

The bench modes of benches/crossings.toml (``python3 benches/modes.py``) drives en and
the code through the changes that a duty-cycled receiver makes, at the five locked
corners. Each case must end in a clean start, with Q1's current back at the operating
point of its code.

- pulses: from the operating point, en falls at 2 us and toggles every 1 us for four
  low and four high pulses, with 10 ns edges. Settling is timed from the last rising
  edge to Q1's current within 2% of the operating point.
- ramp: every node starts at 0 V and the supply ramps in 1 us, with en low until
  0.5 us, halfway up the ramp. Settling is timed from the end of the ramp.
- code changed in power-down: en falls at 2 us, the transient stops at 5 us, the code
  moves 8 steps toward the middle of the range, and en rises at 8 us. Settling is timed
  from en's rising edge to Q1's current at the operating point of the new code.

From ``make modes`` (``signoff sim benches/crossings.toml wakeup stress modes`` at the five corners) on
207611b, with the core and the buffer drawn and extracted:

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 32

   * - corner
     - code, new code
     - pulses: settling (us)
     - ramp: settling (us)
     - new code: settling (us)
     - Q1's current at the end against its operating point
   * - tt
     - 13, 21
     - 2.85
     - 2.88
     - 2.91
     - within 0.0013%
   * - ss_cold
     - 20, 12
     - 4.05
     - 2.06
     - 4.06
     - within 0.0014%
   * - ss_hot
     - 20, 12
     - 0.33
     - 3.73
     - 0.24
     - within 0.0008%
   * - ff_cold
     - 7, 15
     - 3.35
     - 0.99
     - 3.30
     - within 0.0019%
   * - ff_hot
     - 7, 15
     - 2.21
     - 3.30
     - 2.38
     - within 0.0006%

Every case started cleanly and settled within the 5 us of the wake-up row. The same run's
stress bench, which holds en low from 8 to 14 us after the power-up ramp at codes 0, 16
and 31, put no sg13_lv device above 1.018 V (ff_hot). The deck of the code change stops
ngspice once on purpose and resumes it, and the bench accepts exactly that one stop.
