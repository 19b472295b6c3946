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

Bias over its budget
  With a V/R reference beside the constant-gm core and every output at
  25 uA, the CTLE, LA and DAC outputs alone came to 175 uA, above the
  170 uA that the termination divider's 30 uA leaves of the 0.2 mA budget.
  The CTLE stages' reference diodes went from 4 to 2 fins, so their outputs
  are 12.5 uA at the same current density and the tails are unchanged, and
  the interpolator takes 10 uA. The bias draws 167 uA at tt
  (``bias_op.sp``), 197 uA with the divider.

Slow V/R start-up
  With 50 fF on the V/R mirror gate the loop's amplifier, at 1.2 uA, slewed
  the gate so slowly that the DAC output was at 19 uA of 24.6 uA after
  20 ns at tt, longer than the lane's 20 ns operating-point transient. The
  capacitor is 10 fF, and the V/R outputs now reach 90% in 2.8 to 8.5 ns
  with at most 5.5% overshoot (``bias_startup.sp``, five corners).

No operating point for the start-up deck
  With the V/R loop in, the operating point of the three bias instances
  in ``bias_startup.sp`` failed at ss_cold on the core's gate node. The deck
  now sets ``.options rshunt=1e10`` as the other block decks do.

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

Interpolator too costly to simulate
  The interpolator netlisted to 419 transistors, a third of the lane. Each
  of its 16 units had its own I and Q pairs, and the decoder built every
  unit's select from static gates. A unit is now a tail with two switch
  networks that steer it to one of two shared mixing pairs, drawn once as
  the instance array ``xu[15:0]``. The code's weight bits are XORed with c4,
  six row and column thermometer lines are decoded from them, and each
  unit's networks read three of those lines. The cell is 199 transistors,
  and every code step still moves exactly one unit.

Mixing-pair headroom at ss_cold
  With 6-fin switches the unit tails sat at 0.144 to 0.180 V at ss_cold, and
  the unit current followed the path it took, so the interpolator's current
  moved by 2.5% over the codes. The switches are 12 fins, and the spread is
  2% with the tails at 0.18 to 0.27 V.

Weak reference for the tail gates
  At 2.5 uA into a 1-fin reference the shared tail gate line recovered
  slowly from the units' switching, and the step from code 3 to 4 read
  -1.25 ps at ss_cold. At 10 uA into 4 fins it read -0.39 ps.

Backward step read too early
  The phase deck read clk0 in the third period after each code step. At
  ss_cold the step from code 3 to 4 still read backwards, although the
  interpolator's own output moved forward by 3.4 ps and a static run at each
  code gave +1.3 ps: cml2cmos's self-biased inputs had not settled. A 20 or
  10 kohm feedback resistor lost clk0 at ss_cold. The deck now holds each
  code for six periods, and at ss_cold the 64 codes are then monotonic with
  a DNL of -0.44 to +0.49 LSB. The sequencer holds a code for 8 ns.

Interpolator edges past the quadrature spacing
  The sign buffers' 800 ohm and 15 fF gave an R x C of 8.7 ps at ff_cold,
  about 19 ps from 10 to 90%, well inside the 31.25 ps spacing of the I and
  Q clocks. The capacitors are 25 fF, for 14.5 ps at ff_cold, where the
  64 codes are monotonic with a DNL of -0.27 to +0.43 LSB.

Lane still over its CPU budget
  With the 199-transistor interpolator the lane at tt took 1368 CPU
  seconds for its 235 bit times (5.8 s a bit) on a shared machine, against
  the 2 s a bit that the CI budget needs. This stays open.

No operating point for the clock decks
  The series nodes of the unit networks float while both of their devices
  are off, and the clock decks' operating point failed at tt. The decks set
  ``.options rshunt=1e10``.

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
