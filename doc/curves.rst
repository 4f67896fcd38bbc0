Datasheet curves
================

The datasheet's curves are taken after the production trim at the five locked corners
(tt, ss_cold, ss_hot, ff_cold, ff_hot), nominal samples only. Every bench trims its
sample from its own itest reading at code 16 and then checks, by reading itest again,
that its decks saw the same draw. The core in every run is its layout extracted with
capacitance only. The buffer, coils and passives outside the core are schematics with
their estimated wire loads, and the package paths are the estimates in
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

The runs were made on commit 1b149f5. During them benches/run.py, osalna/spice.py and
signoff/osalna.toml carried uncommitted changes for the model bench. The functions that
the curves use were unchanged in behaviour, and a repeat of the three benches at tt
with the later state gave the same figures to the printed digit. The core was extracted
from build/gds/osalna_core.gds as drawn by ``make gds`` at that commit.

benches/run.py began to import scikit-rf through osalna.extract between the curves run
and the Touchstone run. The first three commands below ran with the system python3,
and the later ones with build/venv/bin first on PATH, as .ci/run sets it. Every command
needs that PATH now.

.. list-table::
   :header-rows: 1
   :widths: 70 10 20

   * - command
     - wall time
     - result
   * - ``signoff sim benches/curves.toml curves_transfer --corner tt --samples 0 -j 1 --out build/curves_try``
     - 104 s
     - trial, core extracted first
   * - ``signoff sim benches/curves.toml curves_noise curves_iref --corner tt --samples 0 -j 2 --out build/curves_try2``
     - 39 s
     - trial
   * - ``signoff sim benches/curves.toml curves_noise curves_iref curves_transfer --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/curves``
     - 327 s
     - the curves below
   * - ``python3 benches/touchstone.py``
     - 5 s
     - failed, python3 without scikit-rf
   * - ``python3 benches/touchstone.py`` (build/venv/bin on PATH)
     - 61 s
     - build/touchstone/osalna_CORNER.s2p
   * - ``signoff sim benches/curves.toml curves_noise curves_iref curves_transfer --corner tt --samples 0 -j 3 --out build/curves_check``
     - 101 s
     - repeat at tt, same figures
   * - ``signoff sim benches/curves.toml curves_noise --corner tt --samples 0 -j 1 --out build/curves_check``
     - 18 s
     - repeat after a check of the sweep's ends was added, same figures
   * - ``python3 doc/curves_plot.py build/curves build/signoff/osalna doc``
     - 1 s
     - the four plots

The trial and repeat folders were removed afterwards. benches/touchstone.py runs
``signoff sim signoff/osalna.toml rf --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/touchstone/run``
and then converts. Its rf figures equal those of the sign-off run given in osalna,
section Results, to the printed digit (S21 14.78 dB at tt and 14.28 dB at ss_hot, NF
3.50 dB at ss_hot, worst S11 -12.7 dB and least K 1.556 at ff_cold), although the GDS was drawn again after that run. Because ``--corner`` replaces
every row's corners, that run judged the tt-only row nf_typical at ss_hot too and printed
it as missed (3.502 dB against 3.5 dB). This is not a miss of the specification, which
sets that row at typical only.

Results
-------

Every figure is from the run build/curves, extracted core.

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
     - 2.536
     - 2.565
     - 2.076 at 4.1
     - 2.23, 5.69
     - 684.3, 1125
   * - ss_cold
     - 20
     - 2.535
     - 2.569
     - 1.937 at 3.95
     - 2.06, 5.92
     - 620.0, 1019
   * - ss_hot
     - 20
     - 3.502
     - 3.543
     - 2.747 at 3.9
     - 2.89, 7.32
     - 620.0, 1019
   * - ff_cold
     - 7
     - 1.703
     - 1.720
     - 1.463 at 4.3
     - 1.60, 4.00
     - 761.0, 1252
   * - ff_hot
     - 7
     - 2.483
     - 2.506
     - 2.158 at 4.3
     - 2.35, 5.31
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
     - 3.6 ppm
   * - ss_cold, ss_hot
     - 1.65% at 1.35 V, 85 C
     - -1.65% to +1.03%
     - 12.85
     - 877.2 uA (+0.25%)
     - 0.4 ppm
   * - ff_cold, ff_hot
     - 1.41% at 1.35 V, 85 C
     - -1.41% to +0.32%
     - 15.85
     - 871.9 uA (-0.35%)
     - 3.4 ppm

Every code sweep is monotonic. Its steps differ from the mean LSB by at most 0.0012 LSB,
and iref stays within 0.11% of the line through the origin and code 16 ((48 + code)/64).
These are nominal samples, so the DAC's mismatch is not in them.

.. image:: nf.png

.. image:: iref_temperature.png

.. image:: trim_transfer.png

The iref and trim benches set their own temperature and supply, and the trim is taken
at 27 C and 1.5 V at every corner. The hot and cold corners of one process therefore
give the same curve, which the plots draw once (ss_cold = ss_hot, ff_cold = ff_hot).

Untrimmed spread
----------------

The spread before trim is read from the sign-off run ``signoff run signoff/osalna.toml``
given in osalna, section Results (build/signoff/osalna), which holds 40 fixed-seed
mismatch samples at each of tt, ss_cold and ff_hot, on the extracted core. It is the
reference current at code 16, 27 C and 1.5 V against I0. No sample was rejected, and the
samples took codes 5 to 24.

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
     - -1.97%
     - +7.90%
     - +3.59%, 2.45%
   * - ss_cold
     - 40
     - -11.21%
     - -2.24%
     - -6.18%, 2.23%
   * - ff_hot
     - 40
     - +9.08%
     - +20.02%
     - +15.27%, 2.72%

Readings from -19.5% to +34.7% round to codes 0 to 31. The dotted lines of the plot mark
these ends.

.. image:: untrimmed.png

Observations
------------

- The least NF of every corner falls at 3.9 to 4.3 GHz, below the band. In the band the
  NF is 0.24 dB (ff_cold) to 0.76 dB (ss_hot) above it. From 7 to 9 GHz it rises by 0.8
  to 1.3 dB/GHz, and it passes 4.5 dB at 6.8 GHz at ss_hot, at 7.85 to 8.3 GHz at tt,
  ss_cold and ff_hot, and nowhere below 9 GHz at ff_cold.
- iref is flat against its PTAT target from -40 to 0 C and falls below it from there
  to 85 C at every supply, fastest at 1.35 V in the slow process (-0.85% at 27 C to
  -1.65% at 85 C). From 1.35 to 1.65 V it rises by 1.1% to 2.2%, most at 85 C in the
  slow process. The worst error, 1.90% at tt, is well inside the 5% row.
- With itest held at 0.4 V, iref at 27 C and 1.5 V reads 0.007% to 0.028% above its
  value with the pin open, so the transfer and the temperature table differ by that
  much at the trimmed code.
- ngspice reported singular matrices during gmin stepping in the iref and transfer decks
  of some corners, as it does in the sign-off iref runs, and one operating point of the
  tt code sweep needed true gmin stepping. Every point converged and every draw check
  held.

What was not run
----------------

- No mismatch samples were run for the curves, so the DAC's differential nonlinearity
  and the spread of the NF and S-parameters over mismatch are not covered.
- The Touchstone files hold the wide grid of the rf bench only (0.5 to 20 GHz, 50 MHz
  steps, 391 points). The in-band grid of that bench was not merged in.
- The untrimmed spread is not recomputed on the GDS of these runs. It is read from the
  sign-off run as it stands.
