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
     - startup, iref, helper_stability, s21, nf, s11, stability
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

From ``make crossings`` on commit cb67862, with the core drawn and extracted (the buffer
outside the core is schematic). No block stopped working and no row was missed, so no
case was added as a row of signoff/osalna.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - crossing
     - S21 (dB)
     - NF (dB)
     - worst S11 (dB)
     - least K
     - reference error after trim
     - settling, phase margin
   * - ff_hot_low
     - 14.63
     - 2.50
     - -13.5
     - 1.54
     - 1.41% (untrimmed +16.0%)
     - 3.42 us, 71.8 deg
   * - tt_passives_fast
     - 14.47
     - 2.64
     - -15.8
     - 1.62
     - 2.19% (untrimmed +15.4%)
     - 2.77 us, 75.9 deg
   * - tt_passives_slow
     - 15.00
     - 2.46
     - -16.8
     - 1.60
     - 1.71% (untrimmed -5.0%)
     - 2.57 us, 71.3 deg

The same command at ss_cold repeated the sign-off run's nominal figures (S21 14.80 dB,
NF 2.54 dB, K 1.62, reference error 1.65%, settling 1.56 us, phase margin 73.8 deg).
An earlier run of the same benches on the schematic of commit f23a45d, before the core
was drawn and before the buffer's series output resistor, also held every row.
