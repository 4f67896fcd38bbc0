Datasheet curves
================

The datasheet's curves are taken after the production trim at the five locked corners
(tt, ss_cold, ss_hot, ff_cold, ff_hot), nominal samples only. Every bench trims its
sample from its own itest reading at code 16 and then checks, by reading itest again,
that its decks saw the same draw. The core and the buffer in every run are their layouts
extracted with capacitance only. Cin and the coils are schematics, the wires between the
cells keep their estimated loads, and the package paths are the estimates in
benches/fixture.inc. No figure here comes from the model.

The benches are outside CI and no row judges them. They are listed in
benches/curves.toml, which includes signoff/osalna.toml, and each writes its curve as a
text table in its run folder (build/curves/spec/BENCH/CORNER).

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - bench
     - table
     - content
   * - curves_noise
     - nf.txt
     - NF from 3 to 9 GHz in 50 MHz steps (121 points, 5.8 GHz on the grid), noiseless
       source and load, against 4kT0R with T0 = 290 K
   * - curves_iref
     - iref_temperature.txt
     - replica current (iref) with itest open, at -40, -20, 0, 27, 50, 70 and 85 C and
       at 1.35, 1.5 and 1.65 V, as its error against I0 x T/300.15 K
   * - curves_transfer
     - trim_transfer.txt
     - iref and itest against code 0 to 31 at 27 C and 1.5 V, itest held at 0.4 V as
       on the tester

The trim transfer is plotted as iref. itest is in the same table and is iref/8 to
within 0.01% at every corner.

Runs
----

The runs were made on commit 2d0b85b, with build/venv/bin first on PATH as .ci/run sets
it, and the cells extracted from the GDS that ``make gds`` drew at that commit.

.. list-table::
   :header-rows: 1
   :widths: 70 10 20

   * - command
     - wall time
     - result
   * - ``make curves``, which runs ``signoff sim benches/curves.toml curves_noise curves_iref curves_transfer --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/curves``
     - 325 s
     - the curves below
   * - ``make curves-plot``, which runs ``python3 doc/curves_plot.py build/curves build/signoff/osalna doc``
     - 2 s
     - the four plots

Earlier curves, on the old load of 1b149f5 with only the core drawn, put the least NF
at 3.9 to 4.3 GHz, 0.24 to 0.76 dB below the NF in band. ``make touchstone`` was not run
again on these circuits.

Results
-------

Every figure is from the run build/curves, core and buffer extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 16 14 14

   * - corner
     - trim code
     - NF at 5.8 GHz (dB)
     - worst NF in band (dB)
     - least NF (dB at GHz)
     - NF at 3 and 9 GHz (dB)
     - iref at code 0 and 31 (uA)
   * - tt
     - 13
     - 2.433
     - 2.455
     - 2.379 at 5.55
     - 5.87, 8.37
     - 684.3, 1125
   * - ss_cold
     - 20
     - 2.461
     - 2.506
     - 2.254 at 5.3
     - 5.63, 9.43
     - 620.0, 1019
   * - ss_hot
     - 20
     - 3.402
     - 3.460
     - 3.129 at 5.3
     - 7.15, 11.21
     - 620.0, 1019
   * - ff_cold
     - 7
     - 1.704
     - 1.706
     - 1.704 at 5.8
     - 4.48, 5.48
     - 761.0, 1252
   * - ff_hot
     - 7
     - 2.439
     - 2.442
     - 2.439 at 5.8
     - 6.03, 7.18
     - 761.0, 1252

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 14 14 14

   * - corner
     - worst iref error, -40 to 85 C, 1.35 to 1.65 V
     - error range
     - LSB (uA)
     - trimmed iref at 27 C, 1.5 V, itest held
     - itest repeat at code 16
   * - tt
     - 1.90% at 1.35 V, 85 C
     - -1.90% to -0.02%
     - 14.21
     - 869.1 uA (-0.67%)
     - 4.3 ppm
   * - ss_cold, ss_hot
     - 1.65% at 1.35 V, 85 C
     - -1.65% to +1.03%
     - 12.85
     - 877.2 uA (+0.26%)
     - 1.2 ppm
   * - ff_cold, ff_hot
     - 1.41% at 1.35 V, 85 C
     - -1.41% to +0.32%
     - 15.85
     - 871.9 uA (-0.35%)
     - 3.7 ppm

Every code sweep is monotonic. Its steps differ from the mean LSB by at most 0.0012 LSB,
and iref stays within 0.11% of the line through the origin and code 16 ((48 + code)/64).
These are nominal samples, so the DAC's mismatch is not in them. The reference and the
DAC did not change with the load, and their figures equal those of the earlier run.

.. image:: nf.png

.. image:: iref_temperature.png

.. image:: trim_transfer.png

The iref and trim benches set their own temperature and supply, and the trim is taken
at 27 C and 1.5 V at every corner. The hot and cold corners of one process therefore
give the same curve, which the plots draw once (ss_cold = ss_hot, ff_cold = ff_hot).

Untrimmed spread
----------------

The spread before trim is read from the sign-off run ``signoff run signoff/osalna.toml``
given in osalna, section Results (build/signoff/osalna, commit 3cff3f2), which holds 40
fixed-seed mismatch samples at each of tt, ss_cold and ff_hot, on the extracted cells.
It is the reference current at code 16, 27 C and 1.5 V against I0. No sample was
rejected, and the samples took codes 5 to 24.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - samples
     - least
     - greatest
     - mean, sigma
   * - tt
     - 40
     - -2.12%
     - +9.08%
     - +3.66%, 2.57%
   * - ss_cold
     - 40
     - -11.37%
     - -1.20%
     - -6.11%, 2.33%
   * - ff_hot
     - 40
     - +8.93%
     - +21.36%
     - +15.34%, 2.85%

Readings from -19.5% to +34.7% round to codes 0 to 31. The dotted lines of the plot mark
these ends.

.. image:: untrimmed.png

Observations
------------

- The least NF now lies in or just below the band: at 5.55 GHz at tt, 0.05 dB below the
  NF at 5.8 GHz, at 5.3 GHz at the slow corners (0.21 and 0.27 dB below) and at 5.8 GHz
  at the fast ones. The load's resonance sets the gain in front of the buffer's noise,
  so the curve is steep away from the band, 5.6 to 7.2 dB at 3 GHz.
- iref is flat against its PTAT target from -40 to 0 C and falls below it from there
  to 85 C at every supply, fastest at 1.35 V in the slow process. The worst error,
  1.90% at tt, is well inside the 5% row.
- ngspice reported singular matrices during gmin stepping in the iref and transfer decks
  of some corners, as it does in the sign-off iref runs. Every point converged and every
  draw check held.

What was not run
----------------

- No mismatch samples were run for the curves, so the DAC's differential nonlinearity
  and the spread of the NF over mismatch are not covered.
- The Touchstone files were not written again for these circuits.
