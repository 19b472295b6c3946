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

Idle level held on the coupling after wake
  A far end that holds one level through a long sleep leaves the CTLE's DC
  output (20.8 mV differential at tt, code 14) across the coupling
  capacitors. Once data resumes at wake, each LA input starts half of it off
  its rest level and recovers with the coupling's own time constant. 200 ns
  after pd fell, la_in_p was still 5.4 mV off at tt and 7.9 mV off at ss_hot
  (14.7 mV differential), against 5 mV. The coupling now has a ``settle``
  input, which the sequencer holds high from the pd edge for 190 ns. A path
  of about 10 kohm then shunts each 200 kohm resistor, and both inputs stay
  within 0.15 mV of rest from 200 ns on at every corner. The switches are
  off in data, and the high-pass corner is unchanged (0.839 MHz at
  ff_cold).

Wake bench blind to the stored level
  The first wake bench kept the far end at its idle level after pd fell and
  saw 0.6 mV at tt, because the stored charge only shows once the far end's
  mean changes. The bench now steps the far end to its common mode, the mean
  of the data it sends, at the pd edge.

Settle switch offset in data
  The first settle path was a one-fin PMOS alone. With a 1100 pattern from
  the far end (about 200 mVpp on each LA input) both inputs sat 2.3 mV below
  rest at 200 ns at tt. The PMOS conducts better while its input is above the
  bias, so in data it pulls the mean down, and the common-mode step of the
  wake bench cannot show it. The path is now 9 kohm in series with an
  8-fin PMOS, so the nonlinear part is under a fifth of it, and the data
  deck gives 0.3 mV at tt and 0.4 mV at ss_hot.

Kick as the settle switches open
  The 8-fin switches kick the bias node by about 100 mV and the inputs by up
  to 2.6 mV (ff_hot) for about 100 ps as they open. Released together with
  the end of the LA wait, that kick landed on the 200 ns mark. settle is
  now released 10 ns earlier.

Data wake runs stop on the time step
  With a 1100 pattern from the far end, the wake transient stopped at
  "timestep too small" within a few hundred picoseconds of the start at tt
  and ss_hot, with the lane's options. Tighter reltol, smaller steps and
  other shunts did not cure it in every case. The data deck
  (``frontend_wake_data.sp``) uses ``rshunt=1e9`` with ``chgtol=1e-17``,
  which ran to the end at tt and ss_hot in 27 to 31 CPU minutes. The wake
  bench itself steps the far end to its common mode and runs with the
  lane's options at every corner in under half a CPU minute.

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
