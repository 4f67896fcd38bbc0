Linearity and base-current sweeps
=================================

We swept two quantities beyond the single points that CI judges: the response to input
power at tt, and Q1's bias and gain against the npn13G2 base current at the five locked
corners. Both sweeps run outside CI from benches/sweeps.toml, which includes
signoff/osalna.toml and adds the benches ``linearity`` and ``base_current``
(benches/sweeps.py). Each bench trims its sample from its own itest reading first, as the
CI benches do, and every deck that finished read itest at code 16 again with no drift
(0 ppm).

Every figure below is from the extracted core (capacitance only, no wire resistance),
with ef_buffer, the coils and the passives outside the core as schematics with their wire
loads, and with the package paths of the pin table in place. Only nominal samples were
run. No figure here is from the schematic core or from the model.

Runs
----

Both runs were made on commit 1b149f5. The working tree had uncommitted changes in
benches/run.py, osalna/spice.py and signoff/osalna.toml, which add the model bench and a
netlist walker for it. The trim, the deck runner, the probes and the figure reader that
the sweeps call were the same as in the commit, and cells/ and layout/ had no changes.
The core's GDS was drawn from the layout scripts of that commit. build/venv/bin was first
on PATH, as in CI, because benches/run.py imports scikit-rf.

.. list-table::
   :header-rows: 1
   :widths: 14 62 10 14

   * - sweep
     - command
     - wall time
     - result
   * - linearity
     - ``signoff sim benches/sweeps.toml linearity --corner tt --samples 0 -j 3 --out build/sweeps_linearity``
     - 890 s
     - bench failed, four two-tone runs did not finish
   * - base current
     - ``signoff sim benches/sweeps.toml base_current --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out build/sweeps_base_current``
     - 130 s
     - complete

The base-current sweep was run again on 2d0b85b, after the load was re-centred and the
helper's pull-up given more current, and that run is in its own section below. The
linearity sweep was not repeated, so its figures are those of the old load on 1b149f5;
the CI bench's IIP3 and P1dB on the present circuits are in the datasheet. The plots are
made by ``make sweeps-plot`` (doc/sweeps_plot.py) from the logs of these runs.

Linearity at tt
---------------

The input power runs from -40 to 0 dBm in steps of 2.5 dB. It is the available power of
the 50 ohm source, so the gain is the transducer gain. Gain and output power come from a
single tone at 5.8 GHz, settled for 5 ns and recorded for 5 ns. IIP3 comes from two
tones at 5.75 and 5.85 GHz, each at the listed power, settled for 10 ns and recorded for
20 ns on a 50 MHz grid. IIP3 is the worse of the lower and upper sides, and the IM3
column lists the stronger of the two products. Every transient uses the two-tone deck of CI at a 5 ps step, and three
runs went at a time.

=============  ==================  =========  =======================  ===========
input (dBm)    output power (dBm)  gain (dB)  IM3 at the output (dBm)  IIP3 (dBm)
=============  ==================  =========  =======================  ===========
-40            -25.28              14.72      -97.06                   -4.07
-37.5          -22.78              14.72      -90.28                   -3.73
-35            -20.28              14.72      -82.55                   -3.86
-32.5          -17.79              14.71      -75.10                   -3.84
-30            -15.30              14.70      -67.45                   -3.93
-27.5          -12.81              14.69      -59.46                   -4.21
-25            -10.35              14.65      -50.75                   -4.85
-22.5          -7.91               14.59      -41.16                   -6.04
-20            -5.54               14.46      -33.06                   -6.61
-17.5          -3.33               14.17      -28.39                   -5.53
-15            -1.42               13.58      -27.66                   -2.48
-12.5          0.34                12.84      run failed               run failed
-10            2.45                12.45      -9.12                    -7.62
-7.5           1.72                9.22       -9.56                    -5.41
-5             0.55                5.55       run failed               run failed
-2.5           -0.18               2.32       run failed               run failed
0              -0.96               -0.96      run failed               run failed
=============  ==================  =========  =======================  ===========

The small-signal gain (the mean of the three lowest levels) is 14.72 dB, and the gain
falls 1 dB at an input of -15.59 dBm, where the output power is -1.87 dBm. Both agree
with the CI bench (P1dB -15.63 dBm).

From -40 to -30 dBm the IM3 product rises by 29.6 dB for 10 dB of input, close to the
3 dB/dB of a third-order product, and IIP3 stays between -3.7 and -4.2 dBm. Above
-27.5 dBm higher-order terms take part, and the extrapolation no longer gives an
intercept. From -15 dBm up, where the amplifier compresses, the IIP3 figures have no
meaning and are listed only as the bench printed them.

The output power peaks at 2.45 dBm for -10 dBm in and then falls, to -0.96 dBm at 0 dBm
in, where the second harmonic is only 1.7 dB below the fundamental. These top points are
not settled. In the same runs' waveforms, the fundamental of the 5 to 10 ns record and
that of 2.5 to 7.5 ns differ by 0.37 dB at -5 dBm and 0.53 dB at 0 dBm, against at most
0.05 dB from -20 to -7.5 dBm. P1dB is not affected.

.. image:: linearity.png

Failed runs
~~~~~~~~~~~

Four two-tone runs stopped with "timestep too small". At 0, -2.5 and -5 dBm they stopped
within the first 0.43 ns, in one of Q2's instances (0 and -5 dBm) or of Q1's (-2.5 dBm),
and at -12.5 dBm at 19.6 ns in one of Q4's. The
bench therefore exited 1, with every other figure printed. The 0 and -12.5 dBm decks
were repeated outside the bench with Gear integration, and both ran through. Gear moved IIP3 at
-30 dBm from -3.93 to -3.56 dBm and at -15 dBm from -2.48 to -2.00 dBm, so those repeats
are not in the table.

Base current after the load was re-centred
------------------------------------------

The base-current sweep was run again on commit 2d0b85b, with the load at resonance on
5.8 GHz, the helper's pull-up reference at 27 kohm instead of 38 kohm and the core and
the buffer both drawn and extracted:
``signoff sim benches/sweeps.toml base_current --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 5 --out build/sweeps_base_current`` (99 s). At factor 1 Q1 ran 3.326,
2.569, 3.966, 2.598 and 4.006 mA and S21 was 16.07, 14.88, 14.25, 15.10 and 14.60 dB at
tt, ss_cold, ss_hot, ff_cold and ff_hot, with the trim codes and betas of the older run.

Q1's current shift (%):

======  ======  =======  ======  =======  ======
factor  tt      ss_cold  ss_hot  ff_cold  ff_hot
======  ======  =======  ======  =======  ======
1       0.00    0.00     0.00    0.00     0.00
2       0.30    0.43     0.18    0.12     0.15
3       0.42    0.65     0.01    0.22     0.20
4       0.43    0.74     -0.31   0.29     0.20
5       0.38    0.74     -0.72   0.35     0.16
6       0.28    0.68     -1.17   0.39     0.09
7       0.15    0.58     -1.66   0.42     0.00
8       0.00    0.46     -3.51   0.43     -0.10
9       -0.17   0.31     -13.45  0.44     -0.22
10      -0.36   0.14     -21.53  0.44     -0.35
======  ======  =======  ======  =======  ======

S21 shift at 5.8 GHz (dB):

======  ======  =======  ======  =======  ======
factor  tt      ss_cold  ss_hot  ff_cold  ff_hot
======  ======  =======  ======  =======  ======
1       0.00    0.00     0.00    0.00     0.00
2       -0.06   -0.04    -0.16   -0.01    -0.04
3       -0.12   -0.10    -0.33   -0.03    -0.09
4       -0.19   -0.15    -0.50   -0.04    -0.13
5       -0.25   -0.21    -0.67   -0.06    -0.18
6       -0.32   -0.26    -0.84   -0.07    -0.22
7       -0.39   -0.32    -1.01   -0.09    -0.27
8       -0.46   -0.38    -1.24   -0.10    -0.32
9       -0.53   -0.44    -1.84   -0.12    -0.36
10      -0.59   -0.50    -2.39   -0.13    -0.41
======  ======  =======  ======  =======  ======

.. image:: base_current.png

The plot is of this run (``make sweeps-plot`` draws both plots; base_current.png was
drawn alone from this run's logs with doc/sweeps_plot.py's plot_base_current, because
the linearity run was not repeated).

With the larger pull-up current the bias at ss_hot now holds to factor 8, where Q1 is
3.5% low, against factor 6 before, and fails from factor 9 (13% low). At the other
corners Q1 stays within 0.74% to factor 10. S21 falls faster than on the old load,
0.67 dB at factor 5 at ss_hot against the 0.5 dB of the project row, because the load
now resonates at 5.8 GHz and takes the follower's input loading at full weight. That
shift is not met and its attempts are in doc/failures.rst.

Short two-tone run
------------------

The iip3 bench of CI was shortened so that ``make typical`` finishes sooner: the two-tone
record now runs from 2 to 22 ns instead of 10 to 30 ns, its FFT grid lies on ngspice's own
5 ps steps, and P1dB comes from one run that steps a single tone from -35 to -10 dBm
instead of seven runs of 10 ns (doc/failures.rst). Both versions were run on the
circuits of 0c81c4e, the long one on 0c81c4e itself and the short one on 31d2df8, whose
circuits are the same (``signoff sim signoff/osalna.toml iip3 --corner tt,ss_hot,ff_cold
--samples 0``):

=======  ================  =================  ================  =================
corner   IIP3 long (dBm)   IIP3 short (dBm)   P1dB long (dBm)   P1dB short (dBm)
=======  ================  =================  ================  =================
tt       -3.93             -3.884             -15.63            -15.63
ss_hot   -1.895            -1.902             -13.665           -13.63
ff_cold  -6.94             -6.846             -18.27            -18.30
=======  ================  =================  ================  =================

The long run's P1dB at ss_hot comes from its own -35 to -10 dBm decks run again, since
its -5 dBm run stopped with "timestep too small". The bench's own time fell from 434 s
to 146 to 190 s at tt. ``make typical`` is set by it and was not timed here as a whole.

Base current on 1b149f5
-----------------------

The kit's vbic_ibei scales the ideal base current of every npn13G2. The hbt corners set
it to 1 (tt), 1.33 (wcs, the slow corners) and 0.67 (bcs, the fast corners), and each
factor multiplies the corner's own value. The sample is trimmed at factor 1, then for
each factor the deck sets vbic_ibei with alterparam and reset, and reads Q1's collector
current from an operating point and S21 at 5.8 GHz from an S-parameter run. Q1's beta fell
by 9.95 to 9.98 times from factor 1 to 10 at every corner except ss_hot (9.77), which
shows that the parameter reached the devices.

=======  ==========  =====================  ===============  =========  ===============
corner   trim code   vbic_ibei at factor 1  Q1 current (mA)  S21 (dB)   Q1 beta
=======  ==========  =====================  ===============  =========  ===============
tt       13          1                      3.332            14.78      790
ss_cold  20          1.33                   2.572            14.80      850
ss_hot   20          1.33                   3.973            14.28      310
ff_cold  7           0.67                   2.600            15.28      2777
ff_hot   7           0.67                   4.017            14.73      1022
=======  ==========  =====================  ===============  =========  ===============

The shifts are signed against factor 1, so a negative shift is a fall.

Q1's current shift (%):

======  ======  =======  ======  =======  ======
factor  tt      ss_cold  ss_hot  ff_cold  ff_hot
======  ======  =======  ======  =======  ======
1       0.00    0.00     0.00    0.00     0.00
2       0.24    0.39     0.08    0.11     0.07
3       0.31    0.58     -0.13   0.19     0.07
4       0.30    0.64     -0.48   0.25     0.03
5       0.22    0.63     -0.89   0.30     -0.04
6       0.11    0.57     -1.36   0.33     -0.14
7       -0.03   0.46     -12.21  0.35     -0.24
8       -0.19   0.33     -22.60  0.36     -0.36
9       -0.36   0.18     -30.80  0.36     -0.49
10      -0.55   0.01     -37.45  0.36     -0.63
======  ======  =======  ======  =======  ======

S21 shift at 5.8 GHz (dB):

======  ======  =======  ======  =======  ======
factor  tt      ss_cold  ss_hot  ff_cold  ff_hot
======  ======  =======  ======  =======  ======
1       0.00    0.00     0.00    0.00     0.00
2       -0.04   -0.03    -0.11   -0.01    -0.04
3       -0.08   -0.06    -0.23   -0.02    -0.08
4       -0.13   -0.10    -0.36   -0.04    -0.12
5       -0.17   -0.14    -0.48   -0.05    -0.15
6       -0.22   -0.18    -0.61   -0.06    -0.19
7       -0.27   -0.22    -1.24   -0.07    -0.23
8       -0.32   -0.26    -1.95   -0.09    -0.27
9       -0.36   -0.31    -2.60   -0.10    -0.31
10      -0.41   -0.35    -3.23   -0.11    -0.35
======  ======  =======  ======  =======  ======

At tt, ss_cold, ff_cold and ff_hot the bias holds up to factor 10, with Q1's current
within 0.64% and S21 within 0.41 dB.

At ss_hot the shifts grow fastest, and at factor 5 S21 has fallen 0.48 dB, just inside
the 0.5 dB of the project row. From factor 7 the bias fails: Q1's current drops by 12% at
factor 7 and 37% at factor 10, and S21 by 1.2 to 3.2 dB. The bias nodes at ss_hot were
printed from copies of the deck for factors 1, 5, 6, 7 and 10 to find the cause. The helper's source must
sit above b1 (0.78 V) by the drop of Q1's base current across RB, about 0.19 V at factors
6 and 7, and it stands at 0.99 V. At 1.35 V the pull-up (xmp1 with its cascode xmc1)
cannot lift it further, because each has only 0.17 to 0.19 V across it. At factor 7 the replica's collector
(the helper's gate, iref) rises from 0.68 to 1.10 V and the follower is cut off, so the
loop no longer sets the bias.

These runs showed that the tid bench of CI set vbic_ibei to 5 outright, which is 3.76
times the slow corners' own value and 7.46 times the fast corners'. Its sign-off figures
matched this sweep at those factors (0.33 dB at ss_hot, 0.64% at ss_cold). From commit
eba8cf8 the tid bench reads the corner's own value from the kit's library and sets five
times it, and its worst S21 shift is the 0.48 dB above, at ss_hot (doc/failures.rst).
