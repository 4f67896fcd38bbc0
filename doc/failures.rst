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
