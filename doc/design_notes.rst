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

Long channel at the top of the code range
  The long channel took code 14 at tt and 15 at both slow corners. ctle_low's
  zero sat near 500 MHz, so the loss below it stayed in the pulse's tail, and
  the search bought high-band boost instead (21.8 dB at 8 GHz against 18 dB of
  channel loss). ctle_high's shelf was about 17 dB with its zero near 2 GHz, so
  its boost came from the zero sliding down and kept rising past 8 GHz. With R
  and C both at x0.85 that boost fell and no code was left. We now fit the
  channel with smaller shelves whose zeros and poles stay in their bands:
  ctle_low has a shelf of up to 6.8 dB with its zero near 200 MHz at code 15,
  and each ctle_high a shelf of up to 8.8 dB with its pole below 8 GHz. The
  long channel takes code 9 at tt, and the chain's DC gain at the long
  channel's setting rose from -25 dB (code 14) to -3 dB (code 9).

Crossed corner out of codes
  A first cut of the new range moved the ctle_high zero from 16 GHz to 2 GHz
  over the codes with an almost fixed shelf. From ss_hot (R and C x1.15) to
  x_ss_hot_rc_low (x0.85) every time constant falls by 45%, and the long
  channel needed code 15 there. The ctle_high degeneration now spans 172 to
  355 ohm, so more of the boost comes from the shelf, which the constant-gm
  bias holds, and that corner takes code 13.

Code 0 above 4 dB
  The same cut gave 4.5 dB at code 0, because ctle_low's shelf at code 0
  (gm R/2 about 0.6) lies wholly below 8 GHz. Its code-0 degeneration is now
  86 ohm and ctle_high's code-0 capacitance 48 fF, which gives 3.6 dB.

Uneven code steps
  The steps grew to 1.65 dB at the top of the range. The degeneration's
  conductance falls in equal steps with the code, so R and the shelf rise
  fastest at the top, while the switched capacitance moves the zeros fastest
  at the bottom. ctle_low's span was narrowed (240 ohm at code 15) and more of
  the boost moved to ctle_high, which gives 1.03 to 1.32 dB at tt. The steps
  are still largest at both ends.

First CTLE tail short of headroom
  The first stage's tail had 0.130 V of VDS at ss_cold. Its pair sits at the
  pads' common mode, 0.72 vdd, and needed 0.34 V of VGS at 0.6 mA on 160 fins.
  The pair is now 320 fins at 0.41 mA (VGS 0.30 V), which leaves about 0.18 V,
  and its load went to 300 ohm to keep the gain.

CTLE current over budget with the wider pair
  With the wider pair alone the three stages drew 3.65 mA at tt, because the
  tail's higher VDS raised the mirror's current. ctle_low's tail is now 68 fins
  (0.41 mA a side), and the three stages draw 3.23 mA.

Chain deck on ideal bias
  The front-end chain deck fed each tail from an ideal 25 uA source and loaded
  the coupling with 10 fF. It now takes the bias cell and both limiting
  amplifiers with their slicers, as the boost bench does, and checks each
  boost measure before using it.

Chain deck reading the last code's plot
  At tt the operating point for code 7 failed in the chain deck, and its
  measures read code 6's plot, so code 7 printed code 6's figures (the runner
  flagged the run). The deck now sets ``rshunt`` as the LA decks do, for the
  DAC decoders' nodes, and destroys every plot before each AC run, so a failed
  analysis leaves nothing to measure.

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
