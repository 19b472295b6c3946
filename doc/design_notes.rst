Design notes
============

Each note is a failure met while the lane was built, with its cause and the
fix that went in. Figures are from the schematic unless a note says otherwise.

Front end
---------

CTLE tail current set by its VDS
  With tails mirrored at a ratio of 28, a stage drew 0.665 mA at tt and its
  load dropped 0.156 V at ss_hot. The mirror's current follows the tail's VDS
  at 20 nm, so the ratio alone did not set it. The tails were cut to 104 fins
  (ctle_low) and 100 fins (ctle_high).

Boost short by 2 dB
  The first cut gave 18.2 dB at code 15 at tt, because the ctle_high zero sat
  near 4 GHz. The code-15 degeneration capacitance went from 43 to 62 fF, which
  gives 23.1 dB.

Load drop at ff_hot
  A 215 ohm load dropped 0.155 V at ff_hot (R x1.15). It is now 205 ohm
  (0.148 V).

Boost measure with two AC points
  ``ac lin 2 1e6 8e9`` returned one row, and the ``ctle`` bench failed. The
  bench now sweeps 100 linear points and takes the first and last.

Termination refused by the netlister
  The netlister rejected a cell with no transistor, so ``term`` could not be
  netlisted. It now accepts any cell that holds a device or a passive.

Slicer and bias
---------------

Start-up resistor read as a milliohm
  The bias start-up pull-up was written ``1M``, which SPICE reads as 1 mohm,
  so the start node sat at vdd. It is written ``1Meg``.

Slow bias start-up
  Start-up took 31 ns at tt, because the detector was as large as the
  reference diode and released early, and 50 fF slowed the gate line. The
  detector is half size and stacked, and the capacitor is 20 fF. Start-up now
  takes 6 to 11 ns over the corners.

gm x R spread from DIBL
  With single devices the two core branches differed by 13% at ff_hot and
  gm x R spread from 1.03 to 1.42. Every core and output device is now stacked
  two high, and gm x R holds between 1.22 and 1.44.

Decision time read before the clock
  The slicer's decision-time measure counted q crossings from the start of the
  run and gave a negative figure at ff_cold. It now looks for the crossing
  after each clock edge.

Channels
--------

Non-causal dielectric loss
  With G = wC tan(d) the vector fits were poor and not passive (rms error 1e-2
  to 1). A causal wideband Debye permittivity (Djordjevic-Sarkar) with the
  same loss tangent at 8 GHz brought the fit error to about 5e-5.

Fit grid and DC
  A linear grid from 0 to 40 GHz missed the shape below 50 MHz, so the grid
  now has log-spaced points from 10 kHz. Enforcing the DC point made the fit
  non-passive, so it is left free.

States below vntol
  scikit-rf's SPICE writer left state voltages near 1e-11 V, below ngspice's
  vntol. The project writes its own subcircuit with states scaled to unity gain
  at DC.

Flex loss
  The 6 dB and 18 dB figures leave almost no room for flex loss: three short
  channels' worth of twinax plus flex already make 18 dB. Any flex loss F (dB
  per metre at 8 GHz) moves the two channels 0.05 F dB off their figures in
  opposite directions. The flex is held at 3 dB/m and the twinax scaled so the
  two errors are equal and opposite (5.85 and 18.15 dB).

Lane bench
----------

Data source at 102 V
  The PRBS bits are unsigned bytes, and ``2 * bit - 1`` wrapped to 255, so
  the far-end source swung to 102 V. The bits are now converted to integers
  before the levels are computed.
