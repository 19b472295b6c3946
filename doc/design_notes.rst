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

Limiting amplifier and offset DAC
---------------------------------

Decoder nodes left the operating point hanging
  The thermometer decoder's high-impedance nodes made the operating point
  fail at ss_cold. The block decks set ``.options rshunt``, and the lean DAC
  drives every decoder node.

Slow DAC sweep
  One operating point per code was slow and fell back to the transient
  operating point, and 100 ps a code left a false DNL of 0.58 LSB. The sweep
  is a transient staircase at 300 ps a code.

DAC step at the slicer over 4 mV
  With a second-stage gain of 2.3 the DAC step at the slicer was 4.28 mV. The
  second-stage pair went from 160 to 104 fins, for a gain near 1.9.

Thermometer DAC too costly to simulate
  The full thermometer DAC held 989 transistors, so the two DACs were 2000 of
  the lane's 2909 and the lane ran about five times slower than without them
  (0.5 ns of the lane took 150 s against 27 s). The DAC was redrawn as a
  segmented code with far fewer transistors.

Demux
-----

Floating TSPC node
  The TSPC flip-flop's third node floats while the clock is low, and the
  operating point failed at ss_cold. A keeper gated through the existing
  pull-down and a clock-gated PMOS holds it without fighting a transition.

Glitch on a low output
  A 137 mV glitch appeared on q while it should stay low, from a race at the
  clock edge. The second-node pull-down went to 3 fins and, with the keeper,
  the glitch is 27 mV.

Load edge near the early end of its window
  The 2 GHz load edge reached the banks 35 ps after dclk180 at tt, close to
  the early end of the window. A buffer after the divider places it near the
  middle (24 ps early margin and 22 ps late margin at tt).

Clock path
----------

CML pre-amplifier too slow
  The CML pre-amplifier in cml2cmos gave a gain of about 0.5 at 8 GHz within
  the 0.15 V load-drop rule. It was removed, and the interpolator's output is
  AC-coupled straight into self-biased inverters.

Runt first clock after sleep
  The first clk0 pulse after pd fell was 56.8 ps wide, because the enable
  passed through four gates. The gating latch now takes pd directly, and the
  first pulse is 61.8 ps.

Duty cycle
  clk0's duty cycle was 51.7% with a 2/3-fin final inverter. With 3/3 fins
  it is 49.8%.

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

No operating point for the whole lane
  At ss_cold the lane's operating point failed on the TSPC flip-flops, whose
  dynamic nodes float while their clock is high. A 10 Gohm shunt on every
  node, far below the transistors' own leakage, fixed that. At ff_hot it still
  failed: the dividers' loop has no operating point with the clock held, and
  Newton's method wandered between the bias and the slicers. The bench now
  sets the dividers' start state with ``.ic``, and where Newton's method fails
  it finds the operating point by a transient of 20 ns in 2 ps steps
  (``optran``). A first try ran that transient for 4 ns, which ended before the
  bias had started, so every tail sat at zero current. 20 ns covers the bias's
  start-up of at most 11 ns.

Coupling charged at the operating point
  The far-end source started at its first bit's level, so the operating point
  charged the coupling capacitors to a full data level, which then decayed
  with a 260 ns time constant and left a 70 mV offset at the slicer input.
  The source now rests at its common mode at time 0.

Far-end swing doubled
  The per-side open-circuit swing was set to the differential swing, so the
  far end delivered 800 mVppd into a matched load. Each side now swings half
  the differential figure, and a test checks 400 mVppd into 100 ohm.

Data source at 102 V
  The PRBS bits are unsigned bytes, and ``2 * bit - 1`` wrapped to 255, so
  the far-end source swung to 102 V. The bits are now converted to integers
  before the levels are computed.

Statistical model
-----------------

The model (``vintre/model.py``) takes every figure from block runs at the
corner (``vintre/blocks.py``), and ``vintre/bench.py`` serves the ``model`` and
``lane`` benches. The notes below are the choices a reader would not expect,
and the failures met while it was built.

Coupling kept out of the pulse response
  The coupling's corner is near 0.6 MHz, so its tail lasts microseconds and
  would alias on the channel's 10 MHz grid (100 ns of pulse response). The
  front end's AC run reaches down to 10 kHz, and its first-order high-pass is
  divided out before the inverse FFT. It comes back as a baseline: in the time
  domain the symbols pass through the coupling's pole and the result, times
  the pulse response's DC level, is taken off every sample. In the
  statistical eye it is a Gaussian of rms DC level x sqrt(2 pi f_c T / 2),
  about 1.1% of the DC level at 0.6 MHz.

Coupling corner read at code 0
  The corner is fitted to the phase below 40 MHz, where only the coupling
  should act. At code 15 the ``ctle_low`` stage already adds phase there and
  the same fit gives 0.52 MHz instead of 0.61 MHz at tt, so the fit uses
  code 0.

Noise and jitter
  The 2 mV rms of input noise is taken at the pads, differential and white up
  to 8 GHz. The pads see half the Thevenin voltage of a matched source, so the
  noise at the slicer is 2 mV times the rms of twice the front end's response
  over that band (2.8 mV at code 9 and 1.6 mV at code 2, at tt). The 1 ps rms of
  random jitter acts through the signal's slope, whose variance over random
  data is the sum of p'(t0 + kT) squared. Noise, jitter, baseline wander and
  every ISI term below a quarter of the 0.1 mV grid are summed in power into
  one Gaussian.

Limiting after the linear response
  The front end's AC response already holds the LA's small-signal gain, so
  the LA's limiting from its DC sweep is applied as L tanh(x / L) to the
  linear sum, and the slicer's offset and dead zone are mapped back through
  atanh. At tt the sweep gives L = 221 mV and a gain of 2.97.

Clock path too costly to step through every code
  A run through all 64 phase codes at 375 ps a code (the clock path's own
  phase deck) had not finished after 8.6 CPU minutes at tt, because the
  interpolator alone holds 419 transistors. The timing run holds eight codes,
  16 q and 16 q + 8, for two periods each, and each quadrant is a parabola
  through its first, middle and last code. The interpolator moves fast at the
  start of a quadrant and slowly at its end (20.4 ps over codes 0 to 8 and
  8.6 ps over codes 8 to 16 at tt), so a straight line would be several codes
  off. A direct run at codes 4, 12, 20, 36, 44 and 60 at tt put the parabolas
  within 1.6 ps of clk0 and 3.4 ps of clk180 there.

Interpolator not linear in its weights
  A first version predicted code 16 q + w from the interpolator's output at
  codes 16 q and 16 (q + 1), mixed in the shares 16 - w and w, with the delay
  of cml2cmos and clkbuf fitted against the mix's edge rate. At tt it missed
  the direct run by up to 4.3 ps, worse than a straight line (2.4 ps), so the
  units do not add as independent currents. It was replaced by the parabolas.

Clock edge on the window's boundary
  At ss_hot clk0's edge at code 16 fell on the start of the last period of
  its hold, and the timing run counted two edges there and stopped. It now
  takes the last edge before the hold ends.

Demux clocks as capacitors
  The demux banks and dividers toggle at up to 8 GHz and cost more to
  simulate than the clock buffers. dclk0 and dclk180 have inverters of their
  own in clkbuf, so the timing and slicer runs load them with 4 fF each.

Slicer clocked by clkbuf alone
  The slicer run drives clkbuf from a rail-to-rail bench clock through
  50 ohm. The aperture is taken against the clock's crossing of vdd/2 at the
  StrongARM, as the lane's eye is, so only the edge at that pin matters. The
  data changes sweep one whole clock period in 64 steps, so the aperture is
  known to 2 ps. The offset and dead zone come from levels of 2, 0.5, 0.1 and
  0.02 mV in both signs, held two periods each, so they are upper bounds
  (0.24 mV and 0.52 mV at tt, 0.99 mV and 2.02 mV at both hot corners).

Data delay from the AC phase
  The data delay from the pads to the slicer input is the phase of the
  front end's AC response, which is the small-signal delay. The LA in
  limiting may be a little faster or slower, and the lane comparison shows
  it as a difference between the model's and the transistors' best phase.
  At tt on the long channel at EQ code 9 and phase code 21, a transistor
  lane run gave 82.1 mV at the slicer's effective instant (worst phase, best
  phase 2.8 ps early) and the model 87.3 mV (best phase 6.0 ps early), 6.3%
  apart. The model put clk180 2.7 ps late there, which is the parabola's
  error at that code. At ss_cold at EQ code 11 and phase code 12 the lane
  gave 48.6 mV (best phase 2.3 ps early) and the model 50.8 mV (2.5 ps
  early), 4.5% apart, with both clocks within 0.8 ps.

Training stand-in
  The search checks each phase code on its own 1024 bits of the running
  PRBS31 pattern, with the noise and jitter above drawn from a fixed seed.
  The phase codes span two UI, so every eye shows twice. The first widest
  run is kept, and a lower EQ code wins a tie. A tie is common, because an
  error-free run of 1024 bits does not tell a 40 mV eye from an 80 mV one.
