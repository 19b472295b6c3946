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

DAC current on the first stage's loads
  The segmented DAC still fed a split pair onto stage 1's loads. At full code
  the heavy side dropped 202 mV at ss_hot, and the split pair's own mismatch
  added about 16 mV sigma of offset at code 0. The DAC now sinks from two
  680 ohm nodes near vdd, and a degenerated side pair with its own share of
  stage 1's tail turns that voltage into current on the loads. The load
  current moves by 1% of 0.5 mA over all 127 codes at tt.

DAC units too close to the tail
  Units steered straight into the loads and back into the main pair's tail
  would sit below the tail node, about 0.2 V at ss_cold. That leaves about
  0.1 V of degeneration, so each unit's current moves by 7% for a 10 mV draw
  and the binary MSB's step by about 0.55 LSB sigma. Sinking from nodes near
  vdd lets every unit carry 0.2 V of degeneration (about 4%), limited by the
  gate line.

Reference units in triode
  The unit gate line sat one pmos VSG (0.32 V) above the ib node, which left
  the reference units 44 mV of VDS while the DAC's units had 0.15 V, so the
  units ran above the reference. The follower went from 1 to 8 fins, and the
  reference units keep 0.09 V of VDS at tt and 0.1 V at ss_cold.

Side pair conversion across corners
  With 8 fins a side at 12 uA a fin, the side pair ran in strong inversion,
  its 1/gm did not track the constant-gm bias, and the DAC's step at the
  slicer was 20% lower at ss_cold than at tt. At 32 fins a side it holds
  within 13%, most of it from the bias's I x R on the DAC units, which the
  V/R reference removes.

Sign tilt from the nmos sign switch
  A 64-fin nmos sign switch left the units 0.09 V of VDS at ss_cold against
  0.14 V on the pmos side, so negative codes were 3.5% smaller. At 192 fins
  the two signs differ by 1%.

One diode for every LA tail
  The LA's bias diode and each tail were single devices at 3.1 uA a fin.
  Over 16 seeds of 10 mV draws at tt, stage 1's current ran from 340 to
  718 uA and the DAC's step at the slicer from 1.5 to 2.8 mV. The diode is now
  four 1-fin units and every tail eight units, all at 6.25 uA a fin, and the
  step at the slicer stays between 2.06 and 2.43 mV over the same 16 seeds.

Pass switch dropping the bias output
  The nmos pass that opens ib in power-down has only about 0.3 V of gate drive
  at ss_cold. With 8 fins its drop lifted ib to 0.55 V, the bias output ran
  out of headroom and the LA's gain at ss_cold fell from 4.4 to 3.2. A 32-fin
  nmos was enough at 3.1 uA a fin, but with the denser diode ib rose to
  0.52 V and the output fell from 30 to 25 uA again. A 32-fin pmos gated by pd
  replaces it.

DAC steps compressed by stage 2
  A code sweep with no input offset drives stage 2 with the full DAC range,
  so its steps at the slicer looked 53% smaller at the ends than near zero
  (a DNL of 0.42). A trimmed code cancels a real offset and leaves stage 2 near
  zero, so the sweep now refers stage 1's steps to the slicer through stage 2's
  small-signal gain.

Bias lost between DC sweep points
  The code sweep as DC operating points lost the bias core's operating point at
  code -49 at tt. The deck sets ``.options rshunt``.

Array names that ngspice cannot alter
  xschem names an arrayed device ``NU[5]``, and ``alter @n.x.nu[5][delvtrand]``
  cannot be parsed, so a mismatch draw could not reach it. xschem now writes
  ``NU_5_``.

Gain below 3 at the hot crossed corner
  At x_ss_hot_rc_low (ss, 100 °C, R and C x0.85) the LA's gain is 2.91,
  against 3.68 at ss_hot. The constant-gm bias raises the tails' current by
  30% there, the pairs move out of weak inversion and their gm/ID falls. The
  five sign-off corners hold 3.7 to 5.1. Larger pairs would restore it at
  some bandwidth, and this is open.

Reference units short of VDS at ff_cold
  The follower holds the reference units' drains one nmos VGS minus one pmos
  VSG above their sources. With 8 fins at up to 9 uA that was 0.058 V at
  ff_cold and 0.043 V at x_ff_cold_rc_high, and the units ran about 5% above
  ib / 8. The follower is now 32 fins fed through 80 kohm (1.7 to 3.5 uA),
  which keeps at least 0.09 V. Its slower pole at the gate line needed the
  loop's capacitor raised from 20 to 100 fF, and the loop settles within 1%
  5 ns after pd falls.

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
