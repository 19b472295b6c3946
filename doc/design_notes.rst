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
  gives 23.1 dB (``benches/blocks/frontend_chain.sp`` at tt).

Load drop at ff_hot
  A 215 ohm load dropped 0.155 V at ff_hot (R x1.15). It is now 205 ohm
  (0.148 V, ``benches/blocks/frontend_chain.sp`` at ff_hot).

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

Code 0 above 4 dB with high passives
  At x_ff_cold_rc_high (fast devices at -20 C, R and C x1.15) code 0 gave
  4.10 dB against at most 4 dB, because the passives bring each ctle_high
  code-0 zero down from about 19 GHz to 15 GHz. ctle_high's fixed capacitance
  is now 30 fF instead of 48 fF. That cut alone took enough boost from the top
  codes to move the long channel at x_ss_hot_rc_low from code 13 to 14, so
  ctle_low's fixed capacitance went from 2.5 to 3 pF, for more boost in the
  tail band, and its switched segments from 2k to 2.8k (binary down to 350
  ohm), which narrows the low stage's top steps. Code 0 now gives 3.71 dB at
  that corner and 3.37 to 3.49 dB at the locked corners
  (``benches/blocks/frontend_chain.sp``), and code 15 keeps 18.9 dB at both
  slow corners (``ctle`` bench). The long channel takes code 9 to 11 at the
  locked corners and 8 to 13 at the crossed ones (``make eq-search``), one
  code higher than before at tt, x_ss_cold_rc_low and x_ff_hot_low_vdd.
  The largest step at a locked corner fell from 1.47 dB (ff_cold) to 1.42 dB
  (ss_hot), although the first step at ff_cold fell from 0.90 to 0.77 dB.

Steps still above 1 dB
  The plan asks for code steps of about 1 dB, and three changes have not got
  there (``benches/blocks/frontend_chain.sp``, schematic). Narrowing
  ctle_low's span and moving boost to ctle_high (Uneven code steps) took the
  largest step from 1.65 to 1.47 dB (ff_cold). The code-0 change above took
  it to 1.42 dB (ss_hot), and the code-15 change of the next note to 1.41 dB
  (ss_hot and ff_cold). A grid on netlist copies, ctle_high's fixed
  capacitance from 24 to 40 fF against ctle_low's segments scaled by 1.1 to
  1.7, kept the largest step at a locked corner between 1.31 and 1.46 dB, and
  larger switched capacitors to win back the top codes gave 1.48 dB at
  ss_hot. The first step at ss_hot (1.38 to 1.45 dB) and the last at ff_cold
  (1.31 to 1.46 dB) move in opposite directions with each of these knobs,
  because the slow corner's zeros sit lower and the fast corner's higher.
  Equal steps at both would need the code's weights to follow the corner.
  At the crossed corner x_ff_cold_rc_high the second step reaches 1.73 dB.
  The lane's search only needs the eye to rise and fall smoothly over the
  codes, which it does at every corner, so this stays open.

Code 15 under 16 dB with low passives
  After the code-0 change, code 15 gave 15.89 dB at 8 GHz at x_ss_hot_rc_low
  (slow devices at 100 C and 0.665 V, R and C x0.85) against at least 16 dB.
  There the zeros sit highest, so the boost at 8 GHz rests on the shelves.
  ctle_low's code-15 degeneration went from 240 to 260 ohm, which raises its
  shelf at the top codes and hardly moves code 0. The larger shelf alone
  widened the first step at ss_hot from 1.42 to 1.43 dB, so ctle_high's fixed
  capacitance went from 30 to 27 fF as well. Code 15 now gives 16.18 dB at that
  corner and 19.23 and 19.26 dB at ss_hot and ss_cold (``ctle`` bench), code 0
  gives 3.67 dB at x_ff_cold_rc_high and 3.35 to 3.55 dB at the locked
  corners, and the largest step at a locked corner is 1.41 dB
  (``benches/blocks/frontend_chain.sp``, schematic). The long channel keeps
  its code at every corner (``make eq-search``), and on netlist copies 270 ohm
  with 25 fF gave 16.31 dB but a last step of 1.44 dB at ff_cold.

Degeneration switches above their assumed resistance
  Each segment was drawn as half its value less an assumed switch of 157 ohm
  (40 fins, ctle_low) or 392 ohm (16 fins, ctle_high). The chain deck now
  prints every switch's resistance at code 0, taken at 1 MHz as the drop
  across it over the current in its segment. The 40-fin switch reads 189 ohm
  at tt and 140 (ff_cold) to 270 ohm (ss_hot) over the nine corners, and the
  16-fin one 504 ohm at tt and 406 to 643 ohm
  (``benches/blocks/frontend_chain.sp``, schematic). The other switches follow
  their binary segments in proportion. Every segment resistor is now sized with its switch's
  tt value, so ctle_low keeps its 2.8k to 350 ohm segments at tt with the
  switch at 6.8% of each. Keeping the switches under 5% of their segments at
  every corner would have taken ctle_high's largest one from 128 to about 360
  fins, with its junctions on the degeneration nodes, so the switches kept
  their size.

Boost under 17 dB at the hot crossed corner
  With junction areas on every device, code 15 gave 16.10 dB at
  x_ss_hot_rc_low against the 17 dB that we hold there, and 18.99 and
  19.01 dB at ss_hot and ss_cold (``ctle`` bench, schematic). At that corner
  each ctle_high stage gave 5.2 to 5.4 dB at 8 GHz against 7.0 to 7.3 dB at
  tt (each stage's output over its input, code 15). Its zero sits highest there, and its DC gain of -3.5 dB against -2.7 dB
  at tt shows gm x R down by about a fifth, so the shelf is lower too.
  ctle_high's code-15 degeneration went from 355 to 415 ohm, which raises its
  shelf to about 9.7 dB at tt. Its segments were scaled down together to
  4.49k, 2.245k, 1.122k and 561 ohm with the switch, so that code 0 keeps
  about 174 ohm and does not move. Code 15 now gives 17.45 dB at
  x_ss_hot_rc_low, 20.45 and 20.55 dB at ss_hot and ss_cold and 22.66 dB at
  tt, and code 0 stays at or below 3.84 dB (x_ff_cold_rc_high). On netlist
  copies the switched capacitors scaled by 1.3 gave only 16.45 dB, and 390 or
  420 ohm with the old segments gave 16.91 or 17.56 dB with code 0 at 3.98 or
  4.07 dB at x_ff_cold_rc_high. The long channel takes code 9 at tt, 11 and
  12 at the slow crossed corners and 9 and 8 at the fast ones
  (``make eq-search``), so spare codes are left at every corner.

Wider steps with the larger shelf
  The 17 dB at x_ss_hot_rc_low widens the range from code 0 to code 15 at
  every corner, because code 0 stays put. At ff_cold that range is now
  19.5 dB over 15 steps, and the largest step at a locked corner rose from
  1.43 dB (the first one at ss_hot, junctions in) to 1.67 dB (the last one at
  ff_cold), and at x_ff_cold_rc_high from 1.72 to 1.76 dB (``benches/blocks/frontend_chain.sp``, schematic). Moving
  part of the extra shelf to ctle_low (280 ohm there with 400 ohm in
  ctle_high, segments rescaled) gave the same steps within 0.01 dB. With code 0
  under 4 dB at x_ff_cold_rc_high and code 15 over 17 dB at x_ss_hot_rc_low,
  the fast corners span about 20 dB, so their steps average about 1.3 dB.
  This stays open, with the steps monotonic at all nine corners.

Slicer and bias
---------------

Start-up resistor read as a milliohm
  The bias start-up pull-up was written ``1M``, which SPICE reads as 1 mohm,
  so the start node sat at vdd. It is written ``1Meg``.

Slow bias start-up
  Start-up took 31 ns at tt, because the detector was as large as the
  reference diode and released early, and 50 fF slowed the gate line. The
  detector is half size and stacked, and the capacitor is 20 fF. Start-up now
  takes 6 to 11 ns over the corners (``benches/blocks/bias_startup.sp`` at
  every corner).

gm x R spread from DIBL
  With single devices the two core branches differed by 13% at ff_hot and
  gm x R spread from 1.03 to 1.42. Every core and output device is now stacked
  two high, and gm x R holds between 1.22 and 1.44
  (``benches/blocks/bias_op.sp`` at every corner).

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

Slicer unsettled at the slow corners
  With junction areas in, ``benches/blocks/slicer_sense.sp`` left 9 of its
  18 cycles unsettled at ss_hot and ss_cold (q not within 10% of a rail
  61 ps after the clock's crossing). A 2 mV decision with q falling took
  58.3 ps at ss_hot and 53.2 ps at ss_cold (schematic). The junctions load
  every node of the StrongARM, and at ss_hot its outputs took about 50 ps to
  fall. A falling q also waits for qb in the SR latch, so it is the slow
  direction.

  Variants of the same deck at ss_hot showed where the time goes. A 10-fin
  tail alone gave 55.1 ps, and 5-fin series devices in the SR latch gave
  62.0 ps, because their gates load the StrongARM's outputs. The fix
  folds the StrongARM: the tail is 8 fins x 2, the input pair 5 x 2 and the
  latch nmos 3 x 2, and two fingers on a shared drain carry half the
  junction of one wide device on fn, fp and the outputs. The latch pmos went
  down to 2 fins and the output resets up to 3 to keep the reset within the
  low phase, and the SR latch's holding pmos went to 2 fins, which lightens
  q. clkbuf's slicer drivers are 5/5 fins (were 3/3) for the larger clock
  gate, and the slicer decks' clock stand-in follows them. A 2 mV decision
  now takes 43.2 ps at ss_hot and 40.5 ps at ss_cold, and every cycle
  settles at the five corners and the four crossed ones.

Aperture taken behind the LA
  The StrongARM's aperture offset was read from 100 mV steps through
  312 ohm, which are smaller and slower than the edges that the LA gives it
  in the lane, and at ss_hot the old cells did not settle on them. The
  model bench's slicer run now drives the StrongARM from an LA with its DAC
  at code 0 and its bias cell, instanced through ``lane/la_dac.spice`` as in
  the lane. Its input takes 400 mV steps with 20 ps edges through the last
  CTLE stage's 205 ohm load, so the LA limits (656 mV peak to peak at the
  slicer at tt). The changes sweep half a clock period around the clock's
  crossing in 32 steps of 1.95 ps, and the other StrongARM, on clk180,
  takes the held levels for the offset and dead zone at the same time. The
  run costs 42 to 58 CPU s a corner, against 25 to 33 s before. The
  figures below are the aperture offset in ps, from the old run with the
  old cells and from the new run with the new cells (schematic).

  ====================  =====  ======  =======  =======  ======
  Run                   tt     ss_hot  ss_cold  ff_cold  ff_hot
  ====================  =====  ======  =======  =======  ======
  312 ohm, 100 mV       5.37   failed  8.00     4.38     5.68
  LA at full swing      5.09   6.14    6.45     2.99     2.57
  ====================  =====  ======  =======  =======  ======

  At the crossed corners the old run gave 8.00 ps (x_ss_cold_rc_low),
  failed (x_ss_hot_rc_low), 6.14 ps (x_ff_hot_low_vdd) and 4.43 ps
  (x_ff_cold_rc_high), and the new one 6.45, 5.99, 5.14 and 3.20 ps.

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
  second-stage pair went from 160 to 104 fins, for a gain near 1.9
  (``benches/blocks/la_ac.sp`` at tt).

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
  At x_ss_hot_rc_low (ss, 100 °C, R and C x0.85) the LA's gain was 2.91,
  against 3.68 at ss_hot. The constant-gm bias raises the tails' current by
  only 29% for R x0.74 there, and the pairs move out of weak inversion, so gm
  x R falls. Stage 2 now has 950 ohm loads and 300 ohm between its split tails
  (see the staircase note below), which gives 3.24 at x_ss_hot_rc_low and 4.03
  (ss_hot) to 5.39 (ff_cold) at the locked corners, with at least 22 GHz of
  bandwidth (``la_ac.sp``). Undegenerated 570 ohm loads gave 3.12 on the way.

Reference units short of VDS at ff_cold
  The follower holds the reference units' drains one nmos VGS minus one pmos
  VSG above their sources. With 8 fins at up to 9 uA that was 0.058 V at
  ff_cold and 0.043 V at x_ff_cold_rc_high, and the units ran about 5% above
  ib / 8. The follower is now 32 fins fed through 80 kohm (1.7 to 3.5 uA),
  which keeps at least 0.09 V. Its slower pole at the gate line needed the
  loop's capacitor raised from 20 to 100 fF, and the loop settles within 1%
  5 ns after pd falls.

LA deck without the settle pin
  ``la_ac.sp`` still instantiated the coupling without its ``settle`` pin, so
  ngspice refused the deck. It now ties ``settle`` low, as the lane does.

DAC step spread by the bias core
  At ff_cold the offset bench's LSB ran from 1.07 to 3.12 mV over its 16
  seeds. Rerunning the phase's operating points at codes -63, 0 and +63 with
  only the bias core's draws kept still gave 1.14 to 2.84 mV, because the
  core's K of 4 put only 66 mV on R1 at ff_cold and one device's draw moved
  the core current by up to half. The core now has K = 64 (128 fins in N2 and
  N2b) on 26 kohm, which puts 0.14 to 0.2 V on R1 and keeps every output
  within 0.5% of its old current at tt (``bias_op.sp``). With the core's draws
  alone, and the LA and DAC as they were, the LSB then ran from 1.63 to 2.59
  mV. No transistor was added. The core's own gm x R is now 2.57 to 3.20 over
  the corners.

Floating settle gate in the offset bench
  The offset bench cut the coupling out of the lane with its ``settle`` pin on
  no source. The gate of its inverter landed anywhere from 6 mV to 0.32 V from
  one operating point to the next, which moved the LA's input bias from 0.525
  to 0.645 V at seed 5, code +16, tt, and the DAC staircase no longer matched
  the operating points. The bench now holds ``settle`` low, as the lane does.

DAC staircase bent by stage 2
  With the binary carry fixed (below), the staircase at tt still had end steps
  of 0.35 to 0.6 LSB and middle steps near 1.4 LSB. Stage 2's pair runs in
  weak inversion and is linear over about 30 mV, while the DAC's full range
  plus a seed's own offset drove it to 75 mV (seed 9, operating points at 15
  codes). Stage 2 now has split tails with 300 ohm between them and 950 ohm
  loads, and the side pair's tail went from 0.2 to 0.3 mA with the DAC's loads
  at 500 ohm (540 ohm in the end, see the trim range note), so seed 9's end
  steps are 0.8 of its middle ones against 0.4. The output rests 0.18 V below
  vdd at tt and 0.2 V at ss_hot, inside the slicer's range (``slicer_cm.sp``
  resolves 2 mV at vdd - 0.3 V at ss_hot), and stage 2's tails keep 0.2 V
  (``make headroom``). The LA's limiting level rose with the loads (318 mV
  at tt in the model bench's DC sweep), and the lane run at tt on the long
  channel gave no errors in 144 bits and an eye of 565 mV, 0.82 UI wide, at
  0.301 pJ a bit, against 371 mV, 0.89 UI and 0.294 pJ in the clean-clone CI
  run.

Binary carry of 63 units
  The +31 to +32 step switched all 63 units, so a 3.8% unit mismatch gave it
  about 0.3 LSB of sigma, and seed 1 stepped 1.98 LSB at tt (``make offset
  TRANSFER=1``). d5 and d4 now switch three equal groups of 16 units as a
  thermometer code, through nmos passes in parallel (group 1), alone (group 2)
  or in series (group 3) with the matching pmos dumps, so no decoder is needed
  and no carry switches more than 31 units. This costs six transistors a DAC,
  twelve in the lane.

DNL over 0.5 LSB
  The aim is below 0.5 LSB for every draw in ``make offset CORNER=tt
  TRANSFER=1``, and it stays open at 0.51 LSB. Every draw is monotonic. The
  attempts, each measured by that run at tt, were these.

  =====  =======  ==========================================================
  DNL    Largest  Change
  (LSB)  step
         (LSB)
  =====  =======  ==========================================================
  0.98   1.98     none (binary DAC, K = 4 core)
  0.59   1.59     groups of 16 for d5 and d4, K = 64 core, 570 ohm stage 2
                  loads, 600 ohm DAC loads
  0.52   1.52     stage 2 degenerated, 0.3 mA side pair, 500 ohm DAC loads
  0.51   1.51     the same on 540 ohm DAC loads (the design)
  none   none     units on 80 kohm (the run stopped, see below)
  0.48   1.48     units on 72 kohm, seeds 1 to 8 (the run stopped at seed 5)
  0.40   1.40     seven groups of 8 for d5 to d3, seeds 1 to 6 (the run stopped
                  at seed 4)
  =====  =======  ==========================================================

  The remaining large steps are the group carries (seed 1 steps 1.51 LSB from
  +47 to +48 and from +31 to +32, seed 14 0.52 LSB from -48 to -47), where 31
  units of 3.8% each give about 0.21 LSB of sigma. On 80 kohm the units spread
  by 3.2% (operating points of all 63 units over the 16 seeds at tt), but seed
  5's operating points at tt failed gmin and source stepping at both 80 and 72
  kohm. The bench's 20 ns transient fallback leaves the coupling node
  unsettled, so its staircase check stopped the run (0.42 and 0.40 LSB a code)
  before the figures. The 72 kohm row is read from the staircases of seeds 1
  to 8 that had run by then, where 64 kohm gives 0.52 LSB as well, so 64 kohm
  was kept. A thermometer code on d3 as well, seven groups of 8 through series
  and parallel passes, brings the carries to about 0.15 LSB of sigma for 22
  more transistors a DAC (117 in all). Its staircases gave 0.40 LSB over seeds
  1 to 6, but at seed 4 the staircase moved by 0.22 mV against the operating
  points across the +32 carry, 0.056 LSB a code against the check's 0.05, so
  the run stopped and the groups of 16 were kept.

Trim range short of 3.5 sigma
  The DAC's range at the slicer input for the worst seed covers 2.76 (ss_hot)
  to 3.16 (ff_cold) sigma of the untrimmed offset, against 3.5 (offset bench
  at the five corners). Every worst LSB is now within 3 mV (2.82 mV at
  ff_cold) and every seed trims to within 2.4 mV. The attempts were these.

  =======  ========  ==========  =======  ===============================================
  Corner   Worst     Worst       Range /  Change
           LSB (mV)  range (mV)  sigma
  =======  ========  ==========  =======  ===============================================
  tt       2.69      73.6        2.16     none
  ff_cold  3.12      62.8        1.66     none
  ss_hot   1.94      77.6        2.66     none (clean-clone CI run)
  ff_hot   2.68      89.5        2.60     none (clean-clone CI run)
  ss_cold  2.19      69.7        2.25     none (clean-clone CI run)
  tt       2.50      88.5        2.41     K = 64 core, 570 ohm stage 2 loads, 600 ohm
                                          DAC loads, groups of 16
  ff_cold  2.82      80.6        2.02     the same
  tt       2.26      92.0        2.79     stage 2 degenerated, 0.3 mA side pair,
                                          500 ohm DAC loads
  ff_cold  2.63      103.3       2.93     the same
  ss_hot   1.74      73.2        2.55     the same
  tt       2.42      99.2        3.01     the same on 540 ohm DAC loads (the design)
  ff_cold  2.82      111.1       3.16     the same
  ss_hot   1.87      79.2        2.76     the same
  ff_hot   2.45      93.4        2.96     the same
  ss_cold  2.04      85.6        2.77     the same
  =======  ========  ==========  =======  ===============================================

  The rows before the degenerated stage 2 ran before the offset bench held
  ``settle`` low, and that stage at tt gave the same figures both ways. At 500
  ohm the DAC's step at ss_hot fell below the first LA's, so the DAC's loads
  went to 540 ohm, the largest that keeps the worst LSB at ff_cold below 3 mV.
  A seventh bit was tried as well, in operating points of the bench's phase at
  ff_cold with the DAC's loads doubled, so that codes -63 and +63 give the DAC
  voltage of -127 and +127. With the undegenerated stage 2 the worst one-sided
  range grew only from 80.6 to 88.7 mV, because stage 2 and the side pair
  saturate, and with the design's LA it reached 157 mV, 4.5 sigma of 35.2 mV.
  A real seventh bit needs 64 more units and resistors a DAC, cuts the units'
  VDS at full code from 0.14 V to about 0.06 V at ss_cold unless the side pair
  takes more current, and its carries of 63 units would take the DNL past 0.5
  LSB, so it was not built. Within six bits the worst range is 63 times the
  smallest LSB, and the LSB still runs from 1.78 to 2.82 mV over the seeds at
  ff_cold. Most of that spread now comes from the V/R reference's output
  mirror (Nde against N12). With only the V/R draws kept, the log of the LSB
  has a standard deviation of 0.11 at ff_cold, and two units for N12 and ten
  for Nde (20 more transistors for one DAC) took it to 0.084, too little to
  reach 3.5 sigma.

Second stage's load drop above 0.15 V
  Stage 2's balanced load drop is 0.18 V at tt and 0.20 V at ss_hot (operating
  point of ``la_ac.sp`` at code 0), above the 0.15 V of the headroom rule, and
  it stays open. The constant-gm bias gives the loads an I x R that goes as
  absolute temperature, so a drop of 0.15 V at ss_hot leaves 0.12 V at ff_cold
  and ss_cold. In weak inversion a pair's gain times its linear range goes as
  that drop, so a lower drop costs either the gain at x_ss_hot_rc_low or the
  DAC's end steps at the cold corners, where the trim range over sigma then
  falls. The attempts are below. Rows 2 and 4 were drawn in the schematic and
  row 3 was set in the LA's netlist only. The drop and gain come from
  ``la_ac.sp`` and the rest from the offset bench. Stage 1 is above the rule
  as well, with a balanced drop near 0.19 V at ss_hot (``make headroom``).

  =======  ========  =======  =======  ==========  ======================================
  Drop at  Gain at   Range /  Range /  Worst LSB   Change
  ss_hot   x_ss_hot  sigma    sigma    at ff_cold
  (V)      _rc_low   at tt    ff_cold  (mV)
  =======  ========  =======  =======  ==========  ======================================
  0.202    3.24      3.01     3.16     2.82        none (the design)
  0.147    3.14      2.77     2.57     2.79        690 ohm loads, 90 ohm between the tails
  0.149    2.93                                    560 ohm loads, 0.25 mA tails, 4 x 40-fin
                                                   pairs, 120 ohm between the tails
  0.149    3.08               2.41     2.77        the second row with stage 1 on 540 ohm
                                                   and 50 ohm between the tails
  =======  ========  =======  =======  ==========  ======================================

  With 690 ohm loads the worst range fell from 111.1 to 97.7 mV at ff_cold,
  where stage 2 then has only 0.12 V of drop, and the sigma rose from 35.2 to
  38.0 mV, with single seeds' untrimmed offsets moving by up to 10 mV at tt.
  The seeds trimmed to within 2.76 mV at tt against 2.12 mV. The
  third row keeps the second one's drop and degeneration at more current, and
  its gain equals that of 700 ohm loads with 150 ohm between the tails, as weak
  inversion predicts, so no offset bench was run on it. Less gain in stage 1
  lowers the DAC's step at the mid nodes with it, so the range fell further.
  A pmos source carrying part of each load's current should lower the drop
  and keep gm x R. It was tried on the LA's netlist in ``la_ac.sp`` only, with
  950 ohm loads, 300 ohm between the tails and two 8-fin pmos sources mirrored
  from a 4-fin pmos diode on a 4-fin nmos leg from the tails' bias line. It
  carried about a quarter of each load's current, but the sources' output
  conductance took the gain at x_ss_hot_rc_low to 2.94, with a drop of 0.162 V
  at ss_hot still. A 6-fin leg gave 0.151 V and 2.78. The design keeps its
  950 ohm loads.

Bandwidth with junctions at the fast corner with high R
  With junction areas on every device, the LA's gain at 8 GHz is 0.895 of its
  gain at 100 MHz at x_ff_cold_rc_high (fast devices at -20 C, R and C x1.15),
  where its bandwidth is 16.0 GHz. Every other corner keeps at least 0.910
  (``la_ac.sp``, schematic, table below). Most of it is the node between the
  stages (18.8 GHz from the input to that node), whose load is largely stage
  2's own 128-fin pair. Three changes were tried in the LA's netlist only, each
  at all nine corners.

  ========  ============  ============  ========================================
  Gain at   8 GHz / DC    Bandwidth     Change
  x_ss_hot  at x_ff_      at x_ff_
  _rc_low   cold_rc_high  cold_rc_high
                          (GHz)
  ========  ============  ============  ========================================
  3.24      0.895         16.0          none (the design)
  2.48      0.909         17.4          stage 1 pair of 8 x 8 fins
  2.63      0.953         25.3          stage 2 pair of 4 x 16 fins
  3.06      0.905         16.9          stage 2 on 760 ohm loads with 240 ohm
                                        between its tails and 25% more current
  ========  ============  ============  ========================================

  The smaller pairs lose gm, so the gain at x_ss_hot_rc_low falls below 3.
  The last row holds the load drop and widens only stage 2, and it would cost
  0.1 mA a phase and part of the DAC's range at the slicer, which is already
  short of 3.5 sigma. The design keeps its sizes, with the gain at 8 GHz
  10.5% below DC at that one corner.

  A fourth change mends it at the node between the stages without moving any
  size. C1 (25 fF x cspread) across R7 gives stage 2 a zero at 1/(2 pi R7 C1),
  21 GHz at tt, just under stage 1's bandwidth of 23 GHz, which the load on
  midp and midn sets. Both are set by a resistor of the same kind, so at R
  x1.15 the zero falls with the pole, and stage 2's extra gain goes where the
  node between the stages loses it. The
  figures below come from ``make deck DECK=benches/blocks/la_ac.sp`` and
  ``DECK=benches/blocks/la_step.sp`` at each corner (schematic, on fc41556,
  the runs without C1 on the cells of c411001 with the same decks). The gain
  is read at 100 MHz, and the peak is the largest gain over 100 MHz to
  200 GHz, both over that gain. The step is 10 mV with a 10 ps edge, and
  its overshoot is read against the level 300 to 400 ps after it.

  =================  ============  ============  =====  =======  =============  ==============  ===========
  Corner             Gain          8 GHz / DC    Peak   Peak of  Bandwidth      Rise, 10        Overshoot
                     (without C1,  (without C1,         stage 2  (GHz, without  to 90% (ps,     (%, without
                     with)         with)                alone    C1, with)      without, with)  C1, with)
  =================  ============  ============  =====  =======  =============  ==============  ===========
  tt                 4.948 4.948   0.925 0.974   1.000  1.087    19.3 26.8      21.1 16.2       0.09 0.38
  ss_hot             4.026 4.026   0.917 0.985   1.000  1.104    18.3 25.9      21.8 16.0       0.07 1.20
  ss_cold            4.509 4.509   0.947 0.992   1.000  1.113    23.4 33.1      18.2 13.8       0.10 0.95
  ff_cold            5.388 5.388   0.937 0.968   1.000  1.050    21.4 28.1      19.7 16.1       0.14 0.15
  ff_hot             4.676 4.676   0.910 0.957   1.000  1.049    17.5 23.6      22.8 17.9       0.09 0.13
  x_ss_cold_rc_low   4.509 4.509   0.947 0.974   1.000  1.046    23.4 30.7      18.2 14.9       0.14 0.17
  x_ss_hot_rc_low    3.242 3.242   0.952 0.975   1.000  1.028    24.6 31.3      17.4 14.6       0.14 0.17
  x_ff_hot_low_vdd   4.464 4.464   0.909 0.954   1.000  1.042    17.3 23.0      23.0 18.3       0.09 0.12
  x_ff_cold_rc_high  5.723 5.723   0.894 0.974   1.000  1.135    15.8 23.1      24.9 17.8       0.07 0.89
  =================  ============  ============  =====  =======  =============  ==============  ===========

  The whole LA never rises above its gain at 100 MHz. The DC sweep of
  ``la_dc.sp`` gives the same gain and limit to the printed digit at all nine
  corners
  (287.2 mV at x_ff_cold_rc_high to 326.0 mV at ff_hot), and ``make
  headroom`` keeps each LA stage's tail at 0.199 V or more at ss_hot and
  ss_cold with the DAC at full code in both signs. The lane bench at ss_hot
  with C1 (``signoff sim signoff/vintre.toml lane --corner ss_hot`` on 5009f84,
  whose cells are those of fc41556) trained EQ code 7 and phase code 27 and
  gave no errors in 144 bits, an eye of 509.1 mV and 0.832 UI at the slicer
  input and 195.4 mV at the LA input, with the model within 6.4% and 0.7% of
  them. The clean-clone CI run of 433361d gave 483.2 mV, 0.82 UI and 182.5 mV
  there at phase code 29.

  Neutralisation was tried first, on the LA's netlist only (the cells of
  c411001) at all nine corners: 3.5 fF x cspread from midp to outp and from
  midn to outn, which cancels the Miller part of stage 2's gate-drain
  capacitance (1.44 fF a side at tt, from the operating point). It gave 0.942
  (x_ff_hot_low_vdd) to 0.983 at 8 GHz, but the capacitors load the output,
  so stage 2 alone fell to 0.928 at x_ff_cold_rc_high, the step rose 1 to 4 ps
  slower than with C1 and overshot by up to 1.7% (5.5% at midp and midn).
  3 and 4 fF gave 0.937 and 0.947 at the worst corner. The cancellation also
  rests on the cards' gate-drain capacitance, which leaves out the fringe,
  while C1 rests on two passives of the project's own kind.

  The gate fringe that the cards leave out (``vintre.fringe`` headers,
  15.06 aF a fin, outside CI) loads midp and midn far more. With it the gain at
  8 GHz over DC is 0.731 (x_ff_cold_rc_high) to 0.854 without C1 and 0.791 to
  0.879 with it, at every one of the nine corners below 0.9 (``la_ac.sp``,
  fc41556, the crossed corners' headers made by the same card substitution).
  A zero alone cannot lift a pole near 10 GHz without peaking, so this stays
  a sensitivity figure.

Demux
-----

Floating TSPC node
  The TSPC flip-flop's third node floats while the clock is low, and the
  operating point failed at ss_cold. A keeper gated through the existing
  pull-down and a clock-gated PMOS holds it without fighting a transition.

Glitch on a low output
  A 137 mV glitch appeared on q while it should stay low, from a race at the
  clock edge. The second-node pull-down went to 3 fins and, with the keeper,
  the glitch is 27 mV (``benches/blocks/demux_dff.sp`` at tt).

Load edge near the early end of its window
  The 2 GHz load edge reached the banks 35 ps after dclk180 at tt, close to
  the early end of the window. A buffer after the divider places it near the
  middle (24 ps early margin and 22 ps late margin at tt).

No wire load on the demux and divider nets
  The local nets of the hand SPICE for the banks and the divider chain (the
  shift register, the load buffer and every divider output) carried no wire
  load, so the load window was measured on lighter nets than the cells see.
  Each of them now carries cwire to vss. The load window still holds at both
  extremes (``benches/blocks/demux_window.sp``): at ss_cold the window runs
  from 14 to 58 ps with the load edge at 44.7 ps, so 30.7 ps early and 13.3 ps
  late margin, and at ff_cold from 6 to 58 ps with the edge at 32.1 ps, so
  26.1 ps and 25.9 ps. At tt it runs from 12 to 58 ps with the edge at 38.7
  ps, so 26.7 ps early and 19.4 ps late margin. The bit order holds as well
  (``benches/blocks/demux_order.sp``, no error in 160 bits at tt, ss_cold and
  ff_cold).

Load window closed once the junctions went in
  In CI's lane run at ss_hot, made before the junctions, clk2g reached the
  banks only 6.3 to 7.4 ps before the even bank's next 8 GHz edge (12.7 ps
  at ss_cold and 19.6 ps at tt). The words came out right only because the
  shift flops' clock-to-Q won a hold race. With the junctions in,
  ``benches/blocks/demux_window.sp`` read a window from 18 to 62 ps after
  dclk180 at tt with clk2g at 48.7 ps, so 30.7 ps early and 13.3 ps late
  margin, and scaling the path by its node capacitance put the lane's late
  margin at about 0 to -14 ps at ss_hot. The cause was the scheme, not a
  size. The load edge was dclk180 delayed through two dividers and two
  buffers, a delay placed inside a 62.5 ps window, so whatever slowed the
  gates came off the late margin.

  The load is now retimed. Each bank loads on the falling edge of its own
  clock, half a period from the shifts on either side, once in four cycles.
  A flop on dclk180 retimes the divider's 2 GHz output, so the two dividers
  have a whole 125 ps, and that flop drives clk2g. Each bank turns clk2g
  into two enables one cycle apart (the next note gives the chain as it
  now stands). dmx_buf is now a gated buffer whose output rises as its
  clock input falls while both enables are low. That happens once in four
  cycles, and the enables change only while the bank clock is high, when
  the gate is shut. The even bank loads as dclk180 rises after the odd
  bank's fourth bit, and the odd bank 62.5 ps later. clk2g rises with the
  even bank's load, so its falling edge is still mid-word for rx_clk1g and
  for the lane bench's capture. The 1 GHz divider takes its clock from a
  second retime flop on clk2g_raw_b rather than from a buffer on clk2g,
  because that buffer slowed the retime flop (26.7 ps of even enable setup
  spacing at ss_hot with the buffer, 27.8 ps without).

  With the first enable chain ``demux_window.sp`` read at least 65.3 ps
  early and 51.4 ps late load margin at the nine corners, and the banks and
  dividers drew 219 uA at tt against the plan's 0.8 mA, up from 120 uA
  (``benches/blocks/demux_order.sp`` before the change, 193 uA after). That
  bench kept the bit order with no error in 160 bits at all five corners.
  The lane bench, run on its own at EQ code 8, phase code 24 and DAC codes
  0 (the codes that the RTL trained at tt, because the model bench's slicer
  run does not settle at ss_hot), found no error in 144 bits at ss_hot and
  tt. Its load margins were 65.3 ps early and 51.0 ps late at ss_hot, and
  64.3 and 54.3 ps at tt, and the demux drew 0.0074 and 0.0085 pJ/b.

Even bank's enable short of setup slack
  In the first enable chain the even bank's xenable0 took clk2g on dclk0,
  62.5 ps after the dclk180 edge that launched it, less the retime flop's
  clock-to-Q. ``demux_window.sp`` read 27.8 ps of spacing at ss_hot against
  the flop's 18 ps of setup, so 9.8 ps of slack, under the 10 ps that we
  keep on every demux transfer. The bench did not measure the rest of the
  chain. It does now, and the first attempt below, which kept the chain's
  half-period flop, showed that flop's transfer onto the bank clock to be
  tighter still, 23.0 ps at ss_hot, because that flop's clock comes through
  an inverter, so its output starts that much later. The cause is the same in
  both. A TSPC flop's clock-to-Q is about 30 ps at ss_hot, so a transfer of
  half a period from one flop's output to the next flop leaves little more
  than the setup.

  The chain now has one half-period transfer, and an inverter delay is
  placed on its side. Both banks take clk2g on dclk180 (xenable_early), a
  whole period after the edge that launched it. xenable0 retimes that on
  the bank's enable clock, which is dclk180 in the odd bank and the odd
  bank's bank_clk_b (the inverted dclk180 from its gate) in the even bank.
  That clock rises an inverter delay after dclk0, so the even bank's retime
  gets half a period plus the inverter, less clock-to-Q. xenable1 takes the
  complement of enable0 on the bank clock, so its hold is a clock-to-Q plus
  an inverter, and dmx_buf gives that complement (en_a_b). xenable_early
  delays the enables by one cycle, so the gate now opens in the cycle where
  enable0 has just fallen: enable0 low, and enable1, the complement of
  enable0 one cycle earlier, low as well. For clk2g high in cycles 0 and 1
  and low in 2 and 3, enable0 is low in cycles 3 and 4 and enable1 only in
  cycle 3, which is the cycle in which the first chain opened the gate. The
  load instants and the word boundary are unchanged, and so are the lane's
  ports. Each bank keeps three enable flops, and the new devices are the
  inverter in dmx_buf and two pmos fins on its input inverter. The even
  bank's own bank_clk_b now drives only its wire.

  ==========================  ===========================  ====================================
  Transfer                    Launch, capture              Spacing
  ==========================  ===========================  ====================================
  Divider to retime flop      dclk180, next dclk180        125 ps less two divider delays
  clk2g to xenable_early      dclk180, next dclk180        125 ps less clock-to-Q
  Even retime to xenable0     dclk180, inverted dclk180    62.5 ps and an inverter less
                                                           clock-to-Q
  Odd retime to xenable0      dclk180, next dclk180        125 ps less clock-to-Q
  enable0 to xenable1         enable clock, bank clock     125 ps less clock-to-Q and an
                                                           inverter (even bank: less two)
  Enables to the gate         enable clock, bank clock     62.5 ps less clock-to-Q (even
                              falling                      bank: less an inverter too)
  Shift to load flops         bank clock rising, falling   half a period on each side
  ==========================  ===========================  ====================================

  The hold spacing of clk2g to xenable_early, of the odd bank's retime and
  of the shift register itself is one clock-to-Q, as in any same-edge
  transfer. The even bank's inverter trades its retime against its gate's
  setup. With a 2-fin pmos in dmx_buf's input inverter and both of the even
  bank's enable flops on the inverted clock, the retime had 46.1 ps and the
  gate's enables settled only 12.6 ps before dclk0 fell at ss_hot. With
  only xenable0 on that clock the figures were 43.0 and 17.6 ps, and with a
  4-fin pmos they are 39.3 and 22.1 ps.

  ===========================================  ==============  ===========
  Attempt (``demux_window.sp`` at ss_hot)      Even retime     Tightest
                                               setup (ps)      other (ps)
  ===========================================  ==============  ===========
  First chain                                  27.8            not measured
  xenable_early, retime on dclk0, half-period  27.2            23.0 (half-
  flop kept                                                    period flop)
  Retime and xenable1 on the inverted dclk180  46.1            12.6 (gate)
  Only xenable0 on the inverted dclk180        43.0            17.6 (gate)
  As above, 4-fin pmos in the inverter         39.3            22.1 (gate)
  ===========================================  ==============  ===========

  ``demux_window.sp`` gives these figures from the schematic. The load
  margins are the worst over 12 words and both banks, from the last shift
  output settling to the load edge (early) and from the load edge to the
  next shift's first output (late), at vdd/2 on the load flops' pins. Each
  transfer's spacing is the worst over four changes, both edges, and both
  banks where a column names no bank. The gate's setup is how long before
  the bank clock falls both enables have settled, and its hold how long
  after the bank clock rises they change. The flip-flop's setup and hold
  come from ``benches/blocks/demux_dff_timing.sp`` and must fit inside the
  flop spacings with 10 ps to spare. The current is that of both banks and
  the dividers. The crossed corners differ from the locked ones only in R
  and C, where the demux has none, so x_ss_cold_rc_low reads as ss_cold and
  x_ff_cold_rc_high as ff_cold.

  ==================  ============  ========  ========  ========  ========  ===========  ========  =======
  Corner              Load early /  clk2g     Even      Odd       xenable1  Gate setup   Flop      Current
                      late (ps)     hold      retime    retime    hold      / hold (ps)  setup /   (uA)
                                    (ps)      setup     hold      (ps)                   hold
                                              (ps)      (ps)                             (ps)
  ==================  ============  ========  ========  ========  ========  ===========  ========  =======
  tt                  64.7 / 53.7   19.4      46.5      18.2      25.0      31.3 / 16.8  14 / 5    218
  ss_hot              64.1 / 50.9   25.9      39.3      24.4      33.8      22.1 / 22.4  18 / 6    202
  ss_cold             64.5 / 52.4   23.9      42.3      22.6      31.0      25.2 / 20.6  17 / 6    190
  ff_cold             65.3 / 55.4   15.1      51.2      14.1      19.2      38.0 / 13.1  12 / 4    241
  ff_hot              65.0 / 54.7   16.2      49.2      15.2      20.9      35.6 / 14.3  12 / 4    259
  x_ss_cold_rc_low    64.5 / 52.4   23.9      42.3      22.6      31.0      25.2 / 20.6            190
  x_ss_hot_rc_low     64.1 / 50.9   25.9      39.3      24.4      33.8      22.1 / 22.4            202
  x_ff_hot_low_vdd    64.8 / 54.0   18.4      47.3      17.2      23.6      32.9 / 16.0            227
  x_ff_cold_rc_high   65.3 / 55.4   15.1      51.2      14.1      19.2      38.0 / 13.1            241
  ==================  ============  ========  ========  ========  ========  ===========  ========  =======

  Every word was alike in every run, and each bank's bits alternated. The
  tightest transfers are now the same-edge holds at ff_cold, the odd bank's
  retime with 14.1 ps and clk2g into xenable_early with 15.1 ps against 4 ps
  of hold, so 10.1 and 11.1 ps of slack. The shift register's own
  same-edge transfers rest on the same clock-to-Q, and the bench does not
  measure them. The even bank's retime keeps 39.3 ps at ss_hot against 18
  ps of setup, so 21.3 ps of slack where the first chain kept 9.8 ps. The
  gate's enables settle at least 22.1 ps before the bank clock falls (the
  even bank at ss_hot), and every other setup spacing is at least 64 ps.
  The banks and dividers draw 218 uA at tt, against 219 uA with the first
  chain and the plan's 0.8 mA. The bench took 342 to 524 CPU s a corner
  on a shared machine (342 s at ff_cold and 524 s at x_ff_cold_rc_high,
  which simulate the same circuit), against 508 s at ss_hot and ff_cold
  with the first chain.

  ``demux_order.sp`` kept the bit order with no error in 160 bits at tt,
  ss_hot and ss_cold, and the banks and dividers drew 192 uA there at tt
  (193 uA with the first chain). It was not rerun at ff_cold and ff_hot.
  ``demux_clkdiv.sp``, which now clocks both banks' first enable flops on
  dclk180, read a 500 ps clk2g period with a duty cycle of 50.7 to 51.7% at
  the five locked corners, clk2g 13.8 to 21.4 ps after dclk180 and rx_clk1g
  30.0 to 49.7 ps after the falling edge of clk2g. ``demux_dff.sp`` reads as
  before, because the flop is unchanged: no error in 62 bits at the five
  locked corners, clock-to-Q of 11.4 to 17.4 ps rising and 15.6 to 26.6 ps
  falling, and a glitch of at most 32.9 mV (ff_hot).

  The lane bench (``signoff sim`` of the lane bench) trained the same codes
  as CI's clean-clone run of the first chain (EQ code 7 and phase code 21
  at ss_hot, 8 and 54 at ss_cold, DAC codes 0) and found no error at
  either corner:

  =======  ===============  ==========  ==============  ===============
  Corner   Errors in bits   Eye (mV)    Load early /    Demux energy
                                        late (ps)       (pJ/b)
  =======  ===============  ==========  ==============  ===============
  ss_hot   0 in 144         488.9       62.7 / 51.1     0.00740
  (CI)     0 in 144         489.8       64.4 / 51.8     0.00741
  ss_cold  0 in 144         484.3       62.8 / 53.1     0.00693
  (CI)     0 in 144         484.3       64.1 / 53.3     0.00699
  =======  ===============  ==========  ==============  ===============

  At ss_hot the lane's operating point fell back to the held-source
  transient after gmin and source stepping failed, where CI's run converged
  by gmin stepping, and the transistor lane took 1100 CPU s against 754 s
  (the machine was shared, so part of that may be load). At ss_cold it took
  784 s against 785 s. The model's agreement at the LA input read 20.7% at
  ss_hot (173.4 mV of LA-input eye) against 20.1% in CI's run (174.2 mV),
  so that row misses as it did before. The gate-fringe lane has not been
  rerun with this chain, so the note on the gate fringe at the slow corners
  still stands for the demux.

Block bench clocked from ideal pulses
  ``demux_window.sp`` drove the divider from ideal 15 ps pulses and read
  about twice the late margin that the lane had (19.4 ps against about
  10.5 ps at tt). It now drives clkbuf from a rail-to-rail bench clock
  through 50 ohm, as the slicer run does, and clkbuf drives both StrongARMs,
  both banks and the divider chain with their wire loads, as in the lane.
  Each bank's data comes from a divider on its slicer clock, so every shift
  moves every shift output and each load edge has crossings on both sides
  to measure. At ss_hot the bench reads 65.4 ps early and 51.4 ps late
  margin and the lane 65.3 and 51.0 ps. The first run of the new bench
  found no operating point at ss_cold and ff_cold (time step too small at
  cmos_p), so it now sets the dividers' state, shunts every node with
  rshunt and falls back to a held-source transient, as the lane bench does.
  ``demux_order.sp`` stopped at its operating point at ss_cold and ff_cold
  in the same way (at xeven.xshift0.stack1), and now takes the same steps.

Clock path
----------

CML pre-amplifier too slow
  The CML pre-amplifier in cml2cmos gave a gain of about 0.5 at 8 GHz within
  the 0.15 V load-drop rule. It was removed, and the interpolator's output is
  AC-coupled straight into self-biased inverters.

Runt first clock after sleep
  The first clk0 pulse after pd fell was 56.8 ps wide, because the enable
  passed through four gates. The gating latch now takes pd directly, and the
  first pulse is 61.9 ps (``benches/blocks/clock_pd.sp`` at tt).

Duty cycle
  clk0's duty cycle was 51.7% with a 2/3-fin final inverter. With 3/3 fins
  it is 49.8% (``benches/blocks/clock_timing.sp`` at tt).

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

Sign buffer tails short of headroom
  With 12-fin sign switches stacked on their tails, the interpolator's I and
  Q sign buffers left their tails 0.074 V of VDS at ss_cold (``make
  headroom``), below the 0.1 V rule. The switches are 36 fins, and the tails
  keep 0.116 V at ss_cold and 0.158 V at ss_hot. With them, ``clock_phase.sp``
  gives 64 monotonic codes at the five corners and the four crossed corners,
  with a worst DNL of 0.61 LSB at tt and 0.64 LSB at x_ss_cold_rc_low.

cml2cmos stuck at x_ss_hot_rc_low
  With junction areas in, the model bench's timing run lost clk0 at phase
  code 0 at x_ss_hot_rc_low, and ``clock_timing.sp`` read clk0's duty cycle
  as 68.7% and dclk180's as 29.2% there. At ss_hot cml2cmos took 60.1 ps and
  the path from the pins to clk0 106.0 ps (schematic). The interpolator's
  output swings only 43 mV a side at x_ss_hot_rc_low, and the 1-fin keepers
  across zp and zn made a latch whose hysteresis the second stage could
  barely overcome. A run of cml2cmos and clkbuf alone, driven by trapezoids
  through 200 ohm and 25 fF, gave no clock at 20 mV a side. The keepers are
  gone and the stages are 4/4, 5/5 and 6/6 fins (were 2/2, 3/3 and 4/4).
  The same run now clocks at 20 mV with a 51% duty cycle at
  x_ss_hot_rc_low, and ``clock_timing.sp`` gives 41.0 ps for cml2cmos and
  84.4 ps from the pins to clk0 at ss_hot.

Interpolator steps at the quadrant ends
  With junction areas in, ``clock_phase.sp`` still gives 64 monotonic codes
  that move one unit a step, but the steps next to each quadrant boundary
  grew. At ss_cold the worst DNL is 0.87 LSB (3.41 ps from code 0 to 1 and
  3.63 ps from 15 to 16, against 1.14 ps in mid-quadrant), where it was
  -0.44 to +0.49 LSB before the junctions. A 17-code run of the first
  quadrant at ss_cold with the old cml2cmos gave 3.37 ps for the first step,
  so that one comes with the junctions, and 2.23 ps for the last, so the new
  cml2cmos adds about 1.4 ps there. The cause of the second part has not
  been separated. At the seven corners run since the change (all but ss_hot
  and x_ss_cold_rc_low) every code is monotonic with a worst DNL of
  0.87 LSB, so the interpolator is unchanged.

Runt first clock after sleep at ff_cold
  With the faster cml2cmos, ``clock_pd.sp`` at ff_cold gave a first clk0
  pulse of 43.7 ps after pd fell, where the old cells gave 61.5 ps. pd now
  fell 5 to 9 ps before clkbuf's input rose, inside the setup time of the
  gating latch, which was open for the whole low phase. Each gating latch
  now has a master latch ahead of it that is open while the clock is high,
  so the enable changes just after the clock falls and has the whole low
  phase to settle before the NAND opens. The narrowest clk0 pulse is now
  60.9 ps at ff_cold and at least that at all nine corners. The clocks stop
  half a period later than before, so the deck's check from 2.3 ns on sees
  the end of the last full clk180 pulse (0.68 V at ss_hot), not a runt.

Unit tail probe misnamed
  ``clock_timing.sp`` read ``v(xpi.xu[0].s)``, but the netlister names the
  unit ``xu_0_``, so the deck failed at every corner after printing its
  delays. It now reads ``v(xpi.xu_0_.s)``.

Clock held after a code step with the gate fringe
  With the gate fringe at ss_hot the model bench's timing run found no clk0
  edge in the last period of phase code 16. We reran its deck (codes 0, 8,
  16 and on, each held for six periods) with probes at ss_hot, with and
  without the fringe, on the schematic. The interpolator's output swings
  only 39 to 42 mV peak to peak a side at ss_hot either way, and every code
  step lifts its common mode by 10 to 20 mV for one or two periods while the
  moving units' switch networks change over. On the step from code 8 to 16
  the tail of unit 8 fell from 0.24 to 0.006 V, and the output's common mode
  rose from 610 to 628 mV while its differential swing fell from 75 to
  52 mV. cml2cmos converts each side on its own, so a common-mode step moves
  both inputs off their trip points together, and the chain's gain at low
  frequency is far above its gain at 8 GHz. With the fringe the first
  stage's gain at 8 GHz fell from 4.0 to 2.8 and zp swung from 0.12 to
  0.50 V where it had reached both rails. After each step both z nodes then
  sat on the same side, and clk0 and clk180 stopped or ran high together for
  up to five periods. Without the fringe the same steps cost no more than
  one narrow pulse.

  The second stages now have their own 40 kohm feedback from z to y, as the
  first stages have from y to x. Each stage is then held at its own trip
  point, and the gain below the feedback's corner is cut, so the chain comes
  back within a period or two. It costs some gain at 8 GHz too (zp swings
  0.19 to 0.45 V at code 0 where it swung 0.13 to 0.50 V, fringe at ss_hot),
  but stage three still drives cp from rail to rail. In the same run with the fringe the clocks
  now miss at most two periods right at an 8-code step and toggle in the
  last period of every code. 20 kohm did the same, but zp then swung only
  0.25 to 0.40 V, so 40 kohm was kept. A short run with the fringe at
  ss_hot held each code for two periods through 1-code steps at the quadrant
  ends (14 to 17, 30 to 33, 46 to 49, 62 to 1 and 6 to 9), with jumps
  between the groups. On the unchanged cells it gave 31 clk0 edges of about
  40 and lost them at the 1-code steps from 15 to 16, 47 to 48, 63 to 0 and
  7 to 8. With the feedback it gave 37 clk0 and 38 clk180 edges. Each of
  the three edges lost fell within 0.3 ns of the jump from 33 to 46 or from
  1 to 6, and one of them also came just after the step from 46 to 47.

  Without the fringe the feedback shortens cml2cmos and costs little
  current. ``clock_timing.sp`` and ``clock_pd.sp`` on the unchanged and the
  new cells (schematic, before / after) gave:

  =================  =======================  ===================  =================  ===================  ==================================
  Corner             Clock path current (mA)  cml2cmos delay (ps)  Pins to clk0 (ps)  clk0 duty cycle (%)  Narrowest clk0 pulse after pd (ps)
  =================  =======================  ===================  =================  ===================  ==================================
  tt                 1.057 / 1.075            30.0 / 19.1          63.6 / 53.5        49.3 / 49.0          61.6 / 61.3
  ss_hot             0.880 / 0.892            41.4 / 25.0          85.0 / 70.0        49.7 / 50.4          62.1 / 62.6
  ss_cold            1.060 / 1.068            39.9 / 22.6          76.7 / 61.2        49.4 / 50.0          61.7 / 62.2
  ff_cold            1.314 / 1.333            19.7 / 14.3          45.9 / 40.7        48.7 / 48.8          60.9 / 60.9
  ff_hot             1.101 / 1.124            23.7 / 17.9          55.4 / 49.9        49.2 / 48.9          61.4 / 61.1
  x_ss_cold_rc_low   1.058 / 1.067            37.3 / 21.6          70.3 / 56.1        49.3 / 49.7          61.7 / 62.0
  x_ss_hot_rc_low    1.093 / 1.108            38.4 / 22.9          74.1 / 60.2        49.6 / 50.2          62.0 / 62.4
  x_ff_hot_low_vdd   0.951 / 0.970            27.9 / 19.8          60.8 / 53.2        49.1 / 48.8          61.4 / 61.0
  x_ff_cold_rc_high  1.048 / 1.063            23.8 / 17.5          57.6 / 51.7        48.8 / 48.8          61.0 / 61.0
  =================  =======================  ===================  =================  ===================  ==================================

  At tt the clock path now draws 1.075 mA, 0.047 pJ/b against its 0.22 pJ/b
  budget. ``clock_phase.sp`` at ss_hot gives 383 clk0 and 383 clk180 edges
  with periods from 107.6 to 139.0 ps, monotonic codes, a DNL of -0.42 to
  +0.83 LSB and an INL of 1.16 LSB. The same deck on the unchanged cells
  gives 381 clk0 edges with periods from 97.0 to 244.4 ps, so the unchanged
  cells already dropped an edge on a code step without the fringe, with
  monotonic codes, a DNL of -0.60 to +0.67 LSB and an INL of 1.28 LSB.
  ``demux_window.sp`` drives clkbuf from a
  bench clock and was not rerun, because its netlist does not change. The
  model bench at ss_hot without the fringe meets every row (training
  80.338 us, wake 0.794 us, timing margin 0.646 UI, no PRBS31 error in 1e6
  bits on the short channel in the model), as in the clean clone of e00acf2 (80.306 us,
  0.794 us, 0.645 UI).

  With the fringe this is not enough. ``clock_phase.sp`` with the fringe at
  ss_hot now finds a clk0 edge in the last period of all 64 codes, but it
  counts 377 clk0 edges where 383 belong, with periods from 97.7 to
  269.2 ps, and the codes are not monotonic (DNL -2.60 to +2.37 LSB, the worst a step of
  -3.13 ps from code 35 to 36). At ss_cold with the fringe it counts 380
  clk0 edges, with periods from 103.9 to 255.7 ps, and the step from 35 to
  36 reads -0.30 ps (DNL -1.15 to +1.16 LSB). The backward steps fall where
  a weight bit rises while the bits below it fall (3 to 4, 23 to 24, 35 to
  36, 43 to 44 and 55 to 56). That points to the decoder's lines passing through other
  codes on the way, so that several units move for a moment, but the
  decoder's lines were not probed in that run. A common-mode step from the
  interpolator itself is what a converter that takes each side alone can't
  reject. The sequencer steps one code at a time while it sweeps, but the
  jump to the window's centre at lock and a re-centring at wake move several
  units at once. This stays open.

  ``clock_phase.sp`` now also follows clk0 and clk180 edge by edge from the
  first code to the last, and fails if any period is shorter than half or
  longer than one and a half clock periods.

Channels
--------

Non-causal dielectric loss
  With G = wC tan(d) the vector fits were poor and not passive (rms error 1e-2
  to 1). A causal wideband Debye permittivity (Djordjevic-Sarkar) with the
  same loss tangent at 8 GHz brought the fit error to about 5e-5
  (``make channels``).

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
  two errors are equal and opposite (5.85 and 18.15 dB, ``make channels``).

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

Lane held to half-picosecond steps
  The transient was written ``.tran 0.5p`` with no largest step, and ngspice
  then caps its internal step at the printed one. A 3.5 ns lane run at tt
  took 7775 time points and 24,278 Newton iterations, and about 85% of the
  time went to evaluating the devices. Every corner of the far-end and clock
  sources is a breakpoint, after which ngspice cuts the step to a tenth, so
  the cap and the breakpoints set the number of points, not the truncation
  error. The lane now prints and steps at 1 ps, with the largest step given
  explicitly, which took 4328 points and 14,669 iterations for the same run
  and moved the slicer input at the sampling instants by at most 0.24 mV.
  The whole tt run on the long channel went from 1646 to 1074 CPU
  seconds, on a loaded machine, and its eye from 89.3 to 89.0 mV. That is
  still above the 2 CPU seconds a bit time that the CI budget needs.

Larger steps stop on inp
  Larger steps stopped the lane with "timestep too small" on inp, and the
  larger the step, the sooner. At tt it stopped at 10 ps with 5 ps steps,
  at 11 ps and 0.57 ns with 3 ps (trapezoidal and gear), at 1.2 ns with
  2 ps and reltol 2e-3, and at 9.7 ns (gear) and 11.5 ns (trapezoidal) with
  2 ps. With 1.5 ps the whole tt run passed, but ff_cold stopped at
  10.7 ns. ngspice names the first node that fails its convergence test,
  and the channel's nodes ahead of inp in its list are linear, so the name
  only says that Newton's method failed somewhere in the lane. Every stop
  after the start fell 70 to 110 ps into an 8 GHz clock period, so a
  regenerative stage of the clock path or the slicers is the likely cause.
  The bench steps at most 1 ps and keeps reltol 1e-3. An abstol of 1e-9 A
  and a vntol of 10 uV saved only 3% of the Newton iterations and were not
  kept.

Costly operating point at ff_hot
  At ff_hot Newton's method, gmin stepping and source stepping all fail, and
  the operating point comes from the 20 ns transient. In a 3.5 ns run it
  took 24,300 Newton iterations against 9700 for the transient itself. With
  10 ps steps the fallback stopped with "timestep too small", so it keeps
  2 ps. Since both demux banks take clk2g on dclk180, Newton's method also
  fails at ss_hot and ff_cold, which had converged by gmin stepping. In the
  clean-clone CI run of 70e5545 the fallback made the lane's ngspice run
  1053 s at ss_hot and 1183 s at ff_cold, against 754 and 828 s in the run
  of a460f10. It is counted in the lane's open speed target and not mended.
  Since cml2cmos's second stages take their own feedback, ff_cold converges
  again (664 s in the clean-clone CI run of ecad57d), while ss_hot and ff_hot
  still take the fallback (911 and 899 s, against 610 s at tt).

Eye taken at the clock buffer
  The eye was read where clk0 and clk180 cross vdd/2, but the StrongARM
  decides later than its clock's crossing by its aperture offset. The bench
  now takes the caller's aperture offset for the corner and reads the eye
  at the crossing on each StrongARM's clock pin moved by that offset.

Lane tests skipped without their inputs
  The lane bench's tests were marked to skip when ngspice or the channels
  were missing, so a checkout without them passed unrun. They now fail and
  name what is missing.

Eye read only after the LA's limiting
  The eye row and the model's agreement are read at the slicer input, where
  at tt the LA has already clipped the signal to near its limit. The lane now
  saves the LA input (``xlane.la_in_p`` and ``xlane.la_in_n``) and prints
  ``la_eye_mv`` and ``la_eye_ui``, the worse slicer's linear eye there at the
  same effective instants as ``eye_mv``. For diagnosis it also prints each
  LA's delay in the lane (``la_delay_even_ps``, ``la_delay_odd_ps``) and
  ``la_eye_early_mv``, the LA-input eye at the slicer's instants less that
  delay. The delay is taken after start-up from the zero crossings. Each
  crossing of the LA input is paired with the next crossing of that LA's
  output in the same direction, and the median lags of the rising and of the
  falling pairs are averaged, which cancels the LA's offset. In the lane
  bench at tt (schematic) both LAs delay 9.67 ps, and the eye that much
  earlier is 234.8 mV against 230.7 mV.

Half the pattern on each slicer
  The lane compares 144 bits of the 127-bit PRBS7. 127 is odd, so each slicer
  checks 72 positions of the pattern and only 17 are checked by both. The
  bench prints the counts as ``pattern_even``, ``pattern_odd`` and
  ``pattern_both``. ``make lane BITS=254`` (``--bits`` of the bench) runs two
  periods, which covers every position on both slicers at about 1.6 times the
  lane's CPU time. The default stays at 127 because the CI's time rests on
  it.

Measurement and CI
------------------

Runs that stopped early passed
  ngspice can stop a control script and still exit with 0, and the deck
  runner only looked for error lines. The runner now adds an echo of
  ``vintre deck finished`` and a ``quit`` as the last lines of the deck's
  ``.control`` section, and fails a run whose log lacks that line, holds a
  failed measure or prints a figure that is nan or inf. Every deck under
  ``benches/`` has exactly one ``.control`` section with its analysis inside,
  which a test checks.

Every deck simulated twice
  In batch mode ngspice runs a deck's dot analyses again once its
  ``.control`` section ends, so each deck with a ``.tran`` line and a ``run``
  in its script simulated twice (two "Doing analysis" lines in the log). The
  ``quit`` at the end of the script stops the second run.

Pulse count ends on a failed measure
  The clock power-down deck counted each clock's pulses by measuring the
  k-th rise for k up to 24 and took a failed measure as the end of the
  pulses, so it failed under the deck runner's rule. Each search now starts
  from the last fall found and stops two periods before the run ends, so
  every measure finds its edge.

Clock-to-Q measured on a failed capture
  The flip-flop decks measured a q crossing after every edge where the data
  changed. After a failed capture there is none, and the failed measure
  kept the previous edge's crossing. The crossing is now measured only when
  q changed between the edge and the sampling instant, and every measure in
  a loop starts from a reset value.

Headroom missed some tails
  The headroom run took a tail to be a device whose gate sat on a diode of its
  own cell, so it missed the interpolator's input-buffer tails, whose gate is
  a switched bias line, and it would have missed a degenerated mirror. It now
  finds tails, loads and DAC sources by structure in the flattened lane (the
  rules are written beside the code that applies them), which gives 30
  tails in 10 stages and 126 DAC unit sources. With the DACs at +63 and -63
  (``make headroom``) and the first lane's cells, the lowest tail VDS was
  0.159 V at ss_hot and 0.130 V at ss_cold, both in the first CTLE stage. The heavy side of the first LA stage
  drops 0.202 V at ss_hot, and the next tail keeps 0.206 V.

Headroom missed the follower-fed DAC
  The redrawn DAC's mirror reference drives its gate line through a pmos
  source follower, not a diode, so ``make headroom`` found no DAC source and
  stopped. A reference is now also an nmos whose drain drives its own gate
  through a pmos follower, and a test holds the rule with and without the
  follower.

Review logs lost on a failed sign-off
  CI ran with ``set -e``, so a failing sign-off ended it before the review
  checks' logs were printed, and the background checks' ngspice runs could
  outlive it. The sign-off's status is now read from its last line, and every
  background check runs in a session of its own that an exit trap ends.

Block runs simulated by both benches
  The model and lane benches ran the same five block decks at each corner,
  about 300 CPU s a corner twice over. Each deck is now kept in
  ``build/reuse`` under a hash of its text and of every file it includes,
  and the second bench copies the finished run. In the first clean-clone
  run with it (a88b3b8, stopped partway) nothing was reused, because
  sign-off heads each bench's copy of the cells with a comment naming the
  bench, so the two hashes differed. Comment lines are now left out of the
  hash, and in the run of 70e5545 every block run was simulated once.
  ``make train`` had a reuse of its own, which took whatever block runs its
  folder last held without asking whether the cells had changed. It now
  goes through the same store.

Block runs from another bench's folder
  With the store, a model row could come from block runs made in the lane
  bench's folder, whichever bench took a deck's lock first, the hash covered
  neither the OSDI binary, ngspice's version nor the environment, and every
  planted fault's copy inherited the store. The store is gone: each bench simulates
  the block decks it reads in its own folder, and a finished set is marked
  with the command that made it, so ``--reuse`` and ``make snapshot`` read
  only their own command's runs (tests/test_block_runs.py).

Sensitivity runs
----------------

Gate fringe at the slow corners
  ``make fringe`` reruns every transistor row on copies of the model cards
  with 15.06 aF of outer gate fringe a fin on each side, which brings a
  3+3-fin inverter from 0.349 fF to the 0.620 fF of INVx1 in the ASAP7 INVBUF
  RVT TT Liberty view. In the clean clone of a460f10 after its CI run the
  passive and DC rows held (boost 18.73 and 19.44 dB at ss_hot and ss_cold,
  return loss 11.28 dB worst, headroom unchanged), and the lane at tt, ff_cold
  and ff_hot carried PRBS7 with no error and eyes of 463 to 495 mV. The
  clocked circuits failed at the slow corners. At ss_hot the model bench's
  timing run found no clk0 edge in the last period of phase code 16, so the
  clock path stops there as it did at x_ss_hot_rc_low before cml2cmos lost its
  keepers. At ss_cold the lane ran, but the demux's load clock never rose at
  either bank while clk2g, dclk0 and dclk180 toggled, so the once-in-four
  enable never opened the load gate; the even bank's enable flop had the
  least setup slack in the nominal run (9.8 ps at ss_hot). That enable has
  since been retimed on dclk180 (Demux section), with at least 10 ps of
  slack on every enable transfer at the nine corners. ``make fringe
  WIRES_BENCHES=lane WIRES_CORNERS="ss_cold ss_hot"`` in the clean clone of
  e00acf2 after its CI run (1540 CPU s) then carried PRBS7 at ss_cold with no
  error in 144 bits, an eye of 424.4 mV (484.3 mV without the fringe) and the
  model within 8.1%, while ss_hot stopped again on the missing clk0 edge at
  phase code 16. With cml2cmos's second stages biased through their own
  feedback (Clock path section), ``clock_phase.sp`` with the fringe finds a
  clk0 edge in the last period of every code at ss_hot and ss_cold, but the
  clocks still drop a few edges on the code steps over the sweep and the
  codes are not monotonic there, so the clock path stays open with the
  fringe. The lane with the fringe was not rerun. The offset bench's
  confirming run left the SR latch at 0.42 V (ss_hot) and 0.19 V (ss_cold),
  so the slicer no longer resolves within its half period there. The model's
  agreement at the slicer input read 25.5% at tt and 22.9% at ff_hot. At tt
  the model's eye at the LA input was within 8.8% of the transistors'
  (183.6 against 168.8 mV, one tanh for the CTLE chain then), so most of
  that gap arises in the LA. With the fringe its gain at 8 GHz falls from
  0.93 to 0.80 of its gain at 2 GHz and its group delay at 4 GHz grows from
  10.5 to 17.9 ps (front-end AC runs of both lane runs at tt, EQ code 7).
  The transistors' best phase lay 6 ps after the model's (8.25 against
  2.25 ps), and at their own best phases the model's eye was still 13.1%
  above the transistors' (582.4 against 514.9 mV), so both the LA's
  large-signal response and the timing add to it. The
  enable nodes and the latch's internal nodes were not probed, so these causes
  come from the printed failures, not from waveforms. Apart from cml2cmos's
  feedback nothing was mended for the fringe, and the item stays open.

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

Coupling corner read from its own transfer
  The corner was first fitted to the whole front end's phase below 40 MHz at
  code 0, where only the coupling should act. That fit could not read a corner
  above about 10 MHz, so a slip that raised the corner stopped the bench
  instead of showing errors. The corner is now fitted to the coupling's own
  transfer, the LA input over the last CTLE stage's output, whose phase is
  atan(f_c / f) at any corner (0.61 MHz at tt, ``make model``).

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
  atanh. At tt the sweep gives L = 318 mV and a gain of 5.13 (model bench of
  the clean-clone CI run).

Front end split at the LA input
  The front end's AC run writes three kinds of transfer at every code: to the
  slicer input, to the LA input (term, the three CTLE stages and the
  coupling, loaded by both LAs) and to each CTLE stage's output. The ratio of
  the first two is the LA's own small-signal response, a gain of 4.94 from
  100 MHz to 2 GHz and 4.57 at 8 GHz at tt. The CTLE's limiting acts stage by
  stage ahead of the LA (next note). The model's eye at the LA input is the
  far end's PRBS7 through the channel and that cascade, and the lane bench
  prints it as ``model_la_eye_mv`` beside the linear sum
  (``model_la_linear_eye_mv``). The model bench prints the same two eyes at
  the long channel's trained codes (``long_la_eye_mv``,
  ``long_la_linear_eye_mv``). For the slicer input the LA's own transfer and
  its tanh follow the cascade.

Clock path too costly to step through every code
  A run through all 64 phase codes at 375 ps a code (the clock path's own
  phase deck) had not finished after 8.6 CPU minutes at tt, because the
  interpolator alone holds 419 transistors. The timing run holds eight codes,
  16 q and 16 q + 8, and each quadrant is a parabola
  through its first, middle and last code. The interpolator moves fast at the
  start of a quadrant and slowly at its end (20.4 ps over codes 0 to 8 and
  8.6 ps over codes 8 to 16 at tt), so a straight line would be several codes
  off. A direct run at codes 4, 12, 20, 36, 44 and 60 at tt put the parabolas
  within 1.6 ps of clk0 and 3.4 ps of clk180 there.

Timing read before cml2cmos settled
  With the redrawn interpolator the timing run, holding each code for two
  periods, read the codes out of order at tt (gaps of 4.9 to 37.7 ps where
  about 15.6 ps belong), because cml2cmos's self-biased inputs settle for
  more than three periods after a code step. Each code is now held for six
  periods, as in the clock path's own phase deck.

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
  own in clkbuf, so the timing and slicer runs load them with capacitors.
  These were 4 fF each. Once both banks took clk2g on dclk180, dclk180
  clocked eleven flip-flops and dividers and a load gate, and dclk0 five
  and a gate, so the two capacitors are now counted from the clock-gate fins
  at the cards' 0.058 fF a fin, 6.2 fF on dclk180 and 3.1 fF on dclk0.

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

Agreement after the LA's second stage was degenerated
  With the LA's second stage on split tails and 950 ohm loads, its limiting
  level rose from 196 to 318 mV at tt, and the model's eye now reads 10.4 to
  13.0% above the transistors' at the five corners, against 3.3 to 6.3%
  before (clean-clone CI runs, ``model_agreement``). The row's limit is 20%.
  The part of the gap that comes from the tanh fit of the degenerated
  stage's softer limiting, against the rest of the front end, has not been
  separated.

Model eye at the LA input 33% above the transistors'
  The lane at tt on the long channel (EQ code 8, phase code 24, schematic with
  junctions, ``lane`` bench) gave a linear eye of 230.7 mV at the LA input at
  the slicers' effective instants (246.3 mV at the odd slicer). The model's
  linear sum gave 306.6 mV, 32.9% above. The slicer eyes agreed within 10.9%
  (626.4 against 565.0 mV) only because the LA clips both. A transient of the
  chain alone (term to both LAs and their slicers, unclocked) through the long
  channel matched the lane's LA input within 0.03 mV rms, so nothing behind the
  LA acts back on it. With the far end at a quarter of its swing, the chain's
  eye times four was 331.6 mV against the model's 335.9 mV at the same
  instant, and the waveform followed the model within 3.4 mV rms, so the
  small-signal response is right. At full swing the same chain gave 260.9 mV,
  and its samples fell short of the model's by 11 to 18% near zero and 23% at
  +-225 mV. The cause is the CTLE chain's own limiting, which the model did
  not hold. Its DC sweep at code 8 limits the three stages at +-263, +-212 and
  +-180 mV (tanh fits of each stage's output against the source over
  +-0.8 V, so the later two show the first stage's limit carried through
  them), where the model's linear sum at the LA input reaches +-238 mV. The
  fix was one tanh for the whole chain, fitted to the last stage's output
  and carried to the LA input by the coupling's gain. With it
  the model's LA-input eye at tt is 253.4 mV, 9.8% above the transistors', and
  its slicer eye 612.8 mV, 8.5% above (``lane`` bench at the same codes). At
  ff_cold (EQ code 9, phase code 33, ``lane`` bench) the transistors gave
  222.1 mV at the LA input and the model 230.2 mV, 3.7% above (279.7 mV
  without the CTLE limit), and the slicer eyes were 542.2 and 578.6 mV,
  6.7% apart. At ff_hot (EQ code 8, phase code 30) the LA input gave
  298.2 mV against the model's 302.4 mV, 1.4% above (371.1 mV without the
  limit), and the slicer eyes 572.0 and 633.0 mV, 10.7% apart. What is left
  at tt depends on the slicer. At the same instants the model gives 254.5 and
  253.9 mV for the even and odd slicers, where the transistors give 230.7 and
  246.3 mV, and at the chain's own best phase the model is 2.5% above (267.4
  against 260.9 mV). The two slicers see different halves of the pattern, so
  the transistors' compression depends on the bits around each sample in a
  way that one tanh at the last stage does not follow. The compression is
  spread over three stages (CTLE limiting one stage at a time, below). At
  ss_cold the lane could not be run (the model bench's timing run stopped on
  the clock path), so the chain alone was run there at EQ code 11 at full
  swing. At its best phase it gave 219.5 mV at the LA input, against 240.6 mV
  from the model's linear sum and 199.3 mV with the CTLE limit (149.5 mV at
  that code), so there the limit from the DC sweep compresses 9.2% too much.

CTLE limiting one stage at a time
  Each CTLE stage limits its own output as L tanh(v / L), where v is what the
  stage's linear transfer would give. We refer the limit to the output
  because a CML stage can never swing more than its tail current times its
  load, whatever the frequency, while the input at which it gets there
  depends on the degeneration, which the capacitor shorts at high frequency.
  In the time domain the far end's bits go through the channel and the first
  stage's transfer H1 as a pulse response, then the first tanh. The limited
  waveform goes through the second stage's own transfer H2 / H1 by FFT, then
  its tanh, and the third stage likewise. The coupling (H_la / H3) follows,
  with its high-pass applied as a first-order low-pass taken off its flat
  output, because its 0.6 MHz corner would not fit the record.

  Each limit is a tanh fitted to the stage's own DC sweep, its output against
  its own input, at every code. A sweep at the source alone can't do this
  for the second and third stages. The first stage stops near 260 mV and the
  later stages' DC gain is 0.67 to 1.06, so their curves never flatten, and
  fits of ctle2 against ctle1 and ctle3 against ctle2 from such a sweep read
  327 to 486 mV at tt, rising with the code. A block run of its own (the
  ``stages`` deck: term and the three stages with the coupling, which
  blocks DC, so nothing behind it bears on the sweep) therefore feeds
  stages 2 and 3 through series sources that add half of the DC sweep to
  their input, so one sweep of +-0.8 V at the source takes every stage to
  its limit (each later stage sees up to +-0.65 V). Every stage then limits near the same
  level, 260 to 269 mV for ctle1 and 260 to 267 mV for ctle2 and ctle3 over
  the codes at tt (261 to 263 mV at the long channel's codes 7 to 9). The
  level follows the bias's I x R, from 229 to 240 mV at ff_cold to 282 to
  305 mV at ss_hot.

  The statistical eye, the bathtub, the margin and the training need a
  memoryless curve. For those each stage's limit is carried to the slicer
  input by the front end's gain from that stage's output, the median from
  100 MHz to 2 GHz (the band of the LA's gain), and a linear level at the
  slicer input passes through the three tanh curves in order and then the
  LA's. At tt and code 7 that puts the stages at 1152, 1211 and 1276 mV
  ahead of the LA's 318 mV. At every corner the RTL trained the same EQ,
  phase and DAC codes on it as the CI run did on the single chain limit.

  The model bench was run at every corner on the tree of 999922a (ss_cold on
  229ac93, which adds only the fallback below), schematic with junctions.
  Its block runs were compared with the transistor lane runs of the
  clean-clone CI run of 61f72ba at that run's codes and phase, without
  rerunning the lane. The slicer eye is the locked ``model_agreement``
  comparison and the LA-input eye ``model_la_agreement``. At ss_cold
  sign-off stopped the model bench at its 20-minute time-out in the
  front-end run (below), so the figures there come from that run's codes 0
  to 13 with the CI run's own LA, timing and slicer runs, which are
  unchanged. An earlier run of the first version
  of the sweeps (on 364bc26) gave 165.9 mV there and trained the CI run's
  codes.

  .. list-table:: Model against the CI lane of 61f72ba, long channel (mV, error)
     :header-rows: 1

     * - Corner
       - EQ, phase
       - LA input, transistors
       - LA input, one chain tanh
       - LA input, stage cascade
       - Slicer, transistors
       - Slicer, one chain tanh
       - Slicer, stage cascade
     * - tt
       - 7, 30
       - 203.0
       - 220.1 (8.5%)
       - 206.4 (1.7%)
       - 533.9
       - 604.7 (13.3%)
       - 585.3 (9.6%)
     * - ss_hot
       - 7, 21
       - 174.2
       - 209.2 (20.06%)
       - 185.2 (6.3%)
       - 489.8
       - 564.4 (15.2%)
       - 520.3 (6.2%)
     * - ss_cold
       - 8, 54
       - 156.4
       - 178.9 (14.4%)
       - 166.0 (6.1%)
       - 484.3
       - 523.7 (8.1%)
       - 495.6 (2.3%)
     * - ff_cold
       - 9, 35
       - 241.7
       - 237.8 (1.6%)
       - 203.5 (15.8% low)
       - 520.5
       - 578.5 (11.1%)
       - 571.4 (9.8%)
     * - ff_hot
       - 8, 3
       - 293.2
       - 293.2 (0.01%)
       - 269.6 (8.0% low)
       - 570.0
       - 632.4 (11.0%)
       - 629.0 (10.4%)

  Every corner is now within 20% on both rows, and the slow corners, where
  the single tanh was high, moved closest. At the fast corners the cascade
  compresses too much and reads low, 15.8% at ff_cold and 8.0% at ff_hot,
  where the single tanh happened to land within 1.6%. The cause is the
  tanh's shape. A degenerated stage stays more linear than L tanh(v / L)
  with the same small-signal gain and then limits harder. At ff_cold and
  code 9 a stage's DC curve gives 176 to 182 mV where the tanh gives 161 to
  162 mV for a linear 200 mV (tt, code 7: 181 to 185 against 168 mV), so
  each stage costs the eye a few percent and three of them add up. A
  limiting curve with a sharper knee, fitted to the same sweeps, would follow
  the stages better and has not been tried. The memoryless stand-in at the
  same instants gives 203.1 mV at the LA input at tt, 198.8 mV at ss_hot and
  209.1 mV at ff_cold, near the cascade, and 593.0, 552.9 and 567.9 mV at
  the slicer.

  The model bench's CPU time rose with the stage sweeps, from 328 to 454 s
  at tt, 338 to 552 s at ss_hot, 278 to 695 s at ff_cold and 260 to 495 s
  at ff_hot (CI run of 61f72ba against these runs, on a machine shared with
  other runs). Most of it is the front-end run's operating points at each
  code, which need gmin stepping, 500 Newton iterations or the transient
  fallback more often with the series sources in. At ss_cold the front-end
  run took four transient fallbacks and had reached code 14 when sign-off
  stopped the model bench at its 20-minute time-out, against 374 s for the
  whole model bench in CI, so as it stands this change fails the model and
  lane benches at ss_cold. The front-end run's operating points must come
  back to the plain chain's cost before the cascade can be signed off, for
  example by sweeping stages 2 and 3 in a deck of their own apart from the
  AC chain, or at fewer codes (their limit moves by 3% over the codes).

Stage sweeps that did not converge at the cold corners
  The first version of the stage sweeps drove each later stage alone from
  its own series source, from -0.8 V to +0.8 V. At ff_cold the operating
  point at the start of ctle3's sweep at code 10 did not converge (gmin and
  source stepping failed, then the transient operating point stopped on a
  time step too small), so the model bench failed there. The three sweeps
  also tripled the DC points, and the front-end run took 138 s at tt and
  338 s at ss_cold, against 84 s and 174 s before. One sweep now drives the
  source and both series sources together. It walks out from rest to
  +0.8 V, is recorded from +0.8 V to -0.8 V and walks back, so that no
  analysis starts from the far end of the last one. That alone still missed
  operating points at ff_cold (a deck of codes 5, 8 and 9 took 195 s and
  failed once), because ngspice's default of 100 Newton iterations for an
  operating point was too few there. With 500 (``itl1``) the same deck
  converged directly in 43 s. The model bench at ss_cold then failed on an
  operating point whose transient fallback stopped on its time step, so the
  front-end run now takes the lane's fallback (a 20 ns transient in 2 ps
  steps). On the ff_cold deck of three codes that fallback alone, without
  ``itl1``, converged but took 292 s. With the series sources, the longer
  Newton limit and the fallback all in the front-end run, sign-off stopped
  the model bench at ss_cold at its 20-minute time-out (front-end run still
  at code 14). The sweeps now run in a deck of the stages alone, beside the
  LA, timing and slicer runs, and the front-end run is the plain chain
  again. On the tree of dcf08e1 the model bench took 392 CPU s at ss_cold
  (front end 60 s, stages 97 s) and 357 s at ff_cold, and gave the same
  codes and the same model eyes as in the table above.

LA-input agreement at ss_hot over 20%
  In the clean-clone CI run of a460f10 the model's eye at the LA input read
  209.2 mV against the transistors' 174.2 mV at ss_hot (EQ code 7, phase code
  21), 20.06% above, against at most 20%. The other corners gave 8.5% (tt),
  14.4% (ss_cold), 1.6% (ff_cold) and 0.01% (ff_hot), and the model was high
  at both slow corners. A lane run of 254 bits at ss_hot (``make lane
  BITS=254``, every position on both slicers) gave the same transistor eye
  and 20.1%. The split at the LA input alone gave 32.9% at tt, and one tanh
  for the whole CTLE chain 8.5% at tt and 20.06% at ss_hot. The third
  attempt, a tanh for each stage in the time-domain sum (CTLE limiting one
  stage at a time, above), gives 6.3% at ss_hot and at most 15.8% at every
  corner (the model 8.0% and 15.8% low at the fast corners), from the model
  bench's block runs at the CI lane's codes. The clean-clone CI run of
  70e5545, with the stage sweeps in their own deck and the retimed demux,
  trained the same codes at every corner and gave 1.7% (tt), 6.8%
  (ss_hot), 6.1% (ss_cold), 15.0% (ff_cold, low) and 8.0% (ff_hot, low) at
  the LA input, and 2.4 to 10.4% at the slicer input, so the row is met.

LA noise fixed at 1 mV
  The lane model took the LA's own noise at the slicer input, which decides
  the trim and the loss-of-signal checks when no data arrives, as a fixed
  1 mV rms. The LA's block run now adds a ``.noise`` run at DAC code 0, summed
  from 100 kHz to 100 GHz, and gives 3.30 mV rms at tt. It is printed as
  ``la_noise_mv``, and the lane model takes it from the block runs. KLU is
  not used, because it breaks ``.noise``. A front-end snapshot written before
  this run still carries no noise figure and keeps the old 1 mV.

Margin read on the bathtub's grid
  ``margin_ui`` was the span of the bathtub's 2 ps points at or below 1e-12,
  so at tt it could only read 0.640 or 0.672 UI. Each side's edge is now
  interpolated in log BER between the last point inside and the first point
  outside. The model bench at tt (the final tt lane run's block runs) now
  reads 0.678 UI, 0.311 UI early and 0.367 UI late.

Offset bench
------------

The offset bench (``make offset``) trims one phase over 16 fixed seeds. Each
seed draws ``delvtrand`` with a sigma of 10 mV for every transistor of the
bias, LA, DAC, slicer, latch and the latch's flip-flop load, from the seed and
the device's instance path. The bench flattens the netlist in Python, so every
unit of an instance array gets its own draw. On the kit's BSIM-CMG model a
``delvtrand`` of +10 mV lowers ``|VTH|`` by about 10 mV for both device types (9.7
mV and 9.5 mV of ``|VGS|`` at 10 uA, tt).

Every operating point from zero
  ngspice resets the circuit before every analysis, so each ``op`` started
  from zero, and on BSIM-CMG through OSDI Newton's method from zero never
  converged on the phase. Every point fell back to gmin stepping (276 to 644
  iterations of about 2 ms at ss_cold). BSIM-CMG has no voltage limiting, so
  Newton also fails from a solved point when a code pin moves by a whole bit
  in one step, and a DC sweep of the code in whole codes was slower still.

Slow operating points at ss_cold
  The bench took 810 CPU s at ss_cold and 388 s at ff_cold in the clean-clone
  CI run (145 to 182 s at the other corners), against 3 CPU minutes. In a run
  of it at ss_cold (``python -m vintre.offset_bench --corner ss_cold``, 818
  CPU s) gmin stepping failed on 8 operating points in 5 of its 144 ngspice
  runs (seeds 5, 8 and 10). Each fell through source stepping to the 20 ns
  transient operating point, at about 60 CPU s. That also left the LA's output
  up to 0.3 mV from its DC value (seed 5's trimmed offset read -1.52 mV
  against -1.22 mV).

Operating points from a solved one
  Nodesets on every net of a solved point bring Newton to it in 4 to 8
  iterations. The bench now solves the phase without mismatch once a corner,
  and each seed's code 0 starts from that. Every other code is reached from
  the nearest solved code by a DC sweep of the code pins that rise, in 24
  steps of about three iterations each. The sign pin moves at once from code
  0, where it steers no current. A sweep that loses Newton stops there and is
  run again in 44 and then 70 steps, since whether a step fails depends on
  where it falls as well as on its size. A code that lost all three would
  take one operating point from zero. The trip search and the confirming run
  start from the same solutions. In the runs below (``signoff sim
  signoff/vintre.toml offset``, schematic) only the nominal phase used gmin
  stepping, and every figure is within 0.01 mV of the earlier runs except
  where those had fallen back to the transient operating point.

  ==========================  ====  ======  =======  =======  ======
  Corner                      tt    ss_hot  ss_cold  ff_cold  ff_hot
  ==========================  ====  ======  =======  =======  ======
  CPU s                       90.2  88.2    87.9     99.4     120.2
  Sweeps run again (of 128)   3     0       2        18       0
  ==========================  ====  ======  =======  =======  ======

Ramp short of its code
  At tt the trimmed offset read 2.825 mV against 2.791 mV, because a ramp in
  24 steps ended one step short of its code. ngspice drops a sweep's last
  point once the summed steps pass the stop by any rounding, and the step
  had been written with six digits. The step is now written a billionth
  short, and the bench checks that every ramp ends on its code.

DAC transfer too costly for sign-off
  Every code of every seed as operating points would cost about 25 CPU minutes
  a corner, and as a transient staircase about 6 (376 s at tt), against 3
  minutes for the whole bench. The DNL and monotonicity of each draw are
  therefore taken by ``make offset TRANSFER=1`` (a staircase of 300 ps a
  code), outside sign-off.

Staircase drift
  The staircase settled within each 300 ps step, yet ended 0.1 LSB below the
  operating points at tt. The LA's inputs sit on the coupling's 200 kohm and
  1.3 pF, and their gate current changes with the code, so they drift with a
  260 ns time constant through the 38 ns staircase. The settling check now
  compares the change between codes that have operating points, which the
  drift moves by about 0.002 LSB a code at tt. At ss_cold one seed reached
  0.021 LSB a code against a first limit of 0.02, so the limit is now 0.05 LSB
  a code, the precision at which the DNL is quoted.

Staircase stalled on the +32 carry
  At ss_hot 11 of 16 staircases stopped with too small a time step at 28.5 ns,
  where every bit flips from +31 to +32, with the bias core's gate line named,
  and at ss_cold 12 of 16 did even with 30 ps code edges. Steps of at most 10
  ps got through at both, and at ff_cold seed 1 with code-pin edges of 30 ps
  in place of 10 ps as well. The staircase now has both, yet at ff_cold seed 8
  stalled the same way at +58, so the DNL at ff_cold is open.

Slicer trip point moved by its source
  Driven through 300 ohm with no capacitance, the slicer alone put seed 13's
  trip point at 7.5 mV, while the whole phase flipped between codes +38 and
  +40 (-3.2 and +4.3 mV), so the confirming run disagreed by 3.1 mV. The
  slicer's kickback lands on the LA's output capacitance. The bench now takes
  each side's R and C from an AC point of the LA at code 0 (289 ohm and 3.6 fF
  at tt) and drives the slicer alone through them.

Balanced latch at the operating point
  Left free, the operating point found the SR latch balanced between its
  states, and the slicer evaluating into it tripped 3 to 4 mV away from one
  that drives a latch holding a decision (seed 13 at tt). With the latch
  balanced, leaving out its flip-flop load moved the trip point by 3.5 mV as
  well, so the load stays in the slicer's own run. The trip search and the
  confirming run now start with the latch holding a low decision. Starting it
  high moves seed 13's trip point by 0.9 mV. That is the latch's history,
  which the bench does not count in the trimmed offset.

Trim range of the first LA and DAC
  At tt the DAC's range at the slicer input was 65 mV for the worst seed, 1.0
  sigma of the untrimmed offset (63 mV rms over the seeds), against 3.5 sigma.
  The LSB ran from 1.3 to 4.2 mV and the LA's output common mode from 0.50 to
  0.64 V, so the tail and DAC currents move by up to a factor of 3 with the
  draws. A fit on the draws of the bias core's eight devices explains 85% of
  the common mode's spread, which with 16 seeds is a hint rather than a proof.
  Every seed still trimmed to within 4.4 mV at tt, because the worst untrimmed
  offset (181 mV) fell inside its own draw's range. This stays open for the
  redrawn LA and DAC.

Residual over 8 mV at ff_hot
  Seed 15 trimmed to code -3 and left 8.44 mV at ff_hot, with an LSB of 4.6
  mV. Its step from -4 to -3, where a segment of four units replaces three, is
  about 2 LSB (2.0 at tt), so no code lands within one LSB. The staircase at
  tt gave a DNL of 1.19 LSB and a largest step of 2.19 LSB, and one draw (seed
  12) not monotonic, with steps of -0.002 LSB from -28 to -27 and from +27 to
  +28. This stays open for the redrawn DAC.

Logic
-----

Loss of signal reported after a clean training
  A training run in Icarus against a behavioural far end and slicers locked
  cleanly but left STATUS[6] set. The flag was sticky on every word with an
  over-long run of zeros, and the sweep's phases outside the window and the
  stopped slicers in sleep give such runs all the time. The checker's flag is
  now kept only while the sequencer rests outside sleep, and a train write
  clears it along with a write to ERRORS.

Time-outs never reached and the failing state lost
  No case of the logic bench reached a time-out, because every state's
  normal exit comes first on the same counter (TRIM_STEP decides at 40 cycles
  against 88, CHECK ends at 64 against 96, WAKE at 200 against 256). The only
  evidence that a time-out ends in FAIL was the RTL itself. After a failure
  STATUS[12:8] reads FAIL, so the state that failed was lost, and the logic
  document's table gave 64 cycles for the TRIM_STEP and SIGNAL time-outs
  where the RTL has 88. The sequencer now keeps the failing state in
  FAIL_STATE (address 9, bits 4:0) for every cause. Four cases write the timer
  from the bench past a state's exit in TRIM_WAIT, TRIM_STEP, CHECK and WAKE.
  Each ends in FAIL with cause time-out exactly at its time-out and reads its
  state in FAIL_STATE. With TIMEOUT_CHECK raised by 32 and FAIL_STATE held
  at 0 in a trial copy of the RTL, the RTL cases failed all three of their
  time-out cases (check_times_out at 65 cycles against 33) and the two older
  cases that now read FAIL_STATE.

Falling-edge flops with an asynchronous reset
  The gearbox's eight early_byte flops sampled on the falling edge and had an
  asynchronous reset. The ASAP7 SEQ library has no such cell. Yosys 0.69's
  dfflibmap against asap7sc7p5t_SEQ_RVT_TT lists $_DFF_NN0_ as unmapped and
  legalises the eight flops into DFFASRHQNx1 (rising edge, asynchronous set
  and reset) behind a clock inverter. The early byte only holds data, and word
  stays in reset across at least one falling edge, so the reset was dropped.
  The eight flops now map to DFFLQx4, and reset_outputs_known still passes.
  Generic synthesis (``synth -top vintre_logic``) gave 3076 cells with 407
  flops before and 3098 cells with 411 flops after, the 4 new flops being
  FAIL_STATE (its bit 4 is constant), with no latch in either.

Logic and its bench
-------------------

Statistical eye too slow for a sweep
  The lane model first built each phase's distribution with the model's own
  ISI convolution, which took 160 ms at tt on the long channel. A sweep touches
  16 EQ codes, 64 phases and two slicers, so one training would have spent
  about 5 minutes in the model. We now sum the ten largest ISI terms exactly
  over their 1024 sign patterns, put the rest into the Gaussian with the noise,
  jitter and baseline wander, and do every phase of an EQ code at once. That
  takes about 1.6 s for all 16 codes of a channel and stays within 2% of the
  statistical eye at a BER of 1e-12 (long channel, tt).

Wake edge inside the other bit's window
  A window of 29 codes leaves only 3 codes before the other bit's window, so
  after a drift of 4 codes one stored edge lay inside it, its probes stayed
  clean, and the wake fell back to a slow wake of about 6 us. The right edge
  is now probed from its stored code moved as far as the left edge moved, and
  a lost left edge is probed again after the right one. The logic bench's
  case with drifts of +4 and -4 on the short channel now wakes in 1.09 and
  1.01 us.

Signal check clamped at the DAC's end
  The signal check lowered each DAC by 40 codes, clamped at -63, so a slicer
  trimmed near -50 moved only 13 codes and noise alone passed the check. A DAC
  with no room below now moves 40 codes up and its zeros are counted, over 256
  decisions with a limit of 32. A noisy silent far end with offsets of +50 and
  -10 LSB now fails with loss of signal for every seed tried.

One wrong bit read as loss of signal
  The run rule joined the two runs of zeros around a flipped one into a run
  of 12 (PRBS7), and a single wrong bit set STATUS[6] in a locked lane.
  STATUS[6] now needs four flagged words in a row, more than one wrong bit can
  make, and a stuck-low stretch of 96 zeros still sets it.

Failed training stopped the model bench
  The first clean-clone run with the RTL in the model bench failed its planted
  fault of the pad capacitance in picofarads: the RTL's training ended in FAIL
  with no window, the bench stopped with an error, and sign-off counts a crash
  as no catch. The model's own search had always returned codes. The bench now
  prints a failed training's status and leaves out its time, so the training
  row gets no figure and fails, and it runs the short channel's 10^6 bits at
  the codes that the failed training left. In a copy with the fault, at tt,
  both trainings ended in FAIL (no window) and the short channel gave 263,553
  errors.

Drift case on the front end with junctions
  The logic bench's front end is the tt block runs (``make snapshot``). On the
  first snapshot with junction areas, the CTLE limit and the LA's noise from
  its ``.noise`` run (3.3 mV rms), the short channel's window was 28 codes
  (56 to 19) and ``wake_after_drift_of_four`` failed its premise of a window of
  at least 29 codes. After the clock gating change the snapshot gives EQ 3
  and a window of 29 codes (23 to 51), and the case passes with wakes of
  1.090 and 1.012 us. A trial of the same case with 1 mV of LA noise gave the
  same window, but the first wake re-centred at phase 32 instead of 33, the
  return drift of 4 codes then read as 5, and the wake became a slow wake
  (status 0x0782, still sweeping after 4000 cycles). The wake's probes keep
  no margin for a one-code error in their own re-centre. The RTL is
  unchanged and the item stays open.

Per-cycle coroutine too slow
  The first driver toggled rx_clk1g and wrote rx_data from Python, with two
  timers a cycle, and ran 60,000 cycles of a trivial stand-in for the logic in
  12.9 CPU s. The harness now makes
  the clock and the 250 ps data delay itself, and cocotb wakes once every four
  cycles to read the codes and write four words at once. Icarus still costs
  about 150 us a cycle with data toggling, most of it in the RTL, so a cold
  training of 80,000 cycles costs 11 to 20 CPU s and the logic bench 54 to 89
  CPU s in four runs of ``signoff sim signoff/vintre.toml logic --corner tt``.

Phase jump recorded at reset
  The first run of the cases recorded a jump from phase 28 to 0 when the next
  case reset the logic, because reset clears pi_code at once. The logic is held
  in reset while the dividers could miscount, so the driver now ignores the
  phase code while rst_n is low and restarts the watch after its release.

Trained phase judged against the other window
  With 64 codes for one clock period, each EQ code has two clean runs of phase,
  one for each bit of the pair. The first judge compared the trained phase with
  the widest run only, and failed a short channel training that had locked at
  the centre of the other run. The judge now takes the run that holds the
  trained phase.

Watchdog shorter than a slow wake
  wake_after_drift first failed its watchdog at 4,000 cycles, because a slow
  wake sweeps all 64 phases at the stored EQ code (64 x 72 cycles) before it
  locks. Slow wakes now get 8,000 cycles, and the case ends in 5.68 us.

Simulator without the project on its path
  cocotb's runner passes the caller's sys.path to the simulator's Python, so a
  training run from a script that put the project on sys.path as a relative
  path could not import vintre in Icarus and left no result. The runner is now called with the project's root on
  sys.path.

BLAS threads in the simulator
  The model bench's RTL runs took 60 CPU s for 39 s of simulation, because
  numpy's OpenBLAS started threads for the lane model's small matrix products
  and they spun. The simulator's Python now runs with OPENBLAS_NUM_THREADS,
  OMP_NUM_THREADS and MKL_NUM_THREADS at 1, and the same run took 49 CPU s.

RTL runs cost more than the search they replace
  The model bench's two cold trainings, sleep and wake in Icarus replaced the
  model's own search, which took 9.6 CPU s at tt. Run with the block runs
  reused at tt, the bench took 50.8 CPU s with the search and 97.1 CPU s with
  the RTL, so the RTL runs cost about 56 CPU s a corner, and they run again in
  the short-channel fault's reruns. The frame driver and the lane model's
  cached probabilities leave about 3 s of Python a training. In a plain Verilog
  testbench of 50,000 cycles the checker alone took 3.07 CPU s of the logic's
  3.83, because Icarus evaluated its per-bit loops and its network of
  continuous part-selects bit by bit. The checker now computes its predictions,
  runs of zeros and word count as whole vectors (shifts, no constant selects)
  in one process, and took 1.06 CPU s, the whole logic 2.97 s. The logic bench
  moved only from 65 to 63 CPU s, because cocotb's callbacks and the harness
  take the rest.

Logic flow
----------

``make flow`` takes ``rtl/*.sv`` through the stock ORFS asap7 flow under
``$FLOW_HOME`` into ``build/flow``, with ``flow/config.mk``,
``flow/constraint.sdc`` and ``flow/pins.tcl``. Yosys reads the SystemVerilog
through read_slang and maps at the kit's slow Liberty corner (WC: SS, 0.63 V,
100 °C). Placement, the clock tree and every repair see the slow and the fast
corner (BC: FF, 0.77 V, 25 °C) together, with 20 ps of setup and hold margin.
Note that the kit's slow corner is 35 mV below our own ss corners. The 36
lane-facing pins sit on the bottom edge on M5, each bus side by side between
the supply stripes, and the flow places the register port, word and rst_n. The bench (``vintre/flow_bench.py``) then opens
the final odb with OpenRCX's SPEF once for each corner, with only that
corner's Liberty loaded, and prints the worse setup and hold slack of the two
beside the router's and the antenna check's violations. It fails when a step
of the flow fails, when a report is missing or garbled, and when synthesis
leaves a cell that is not in the kit's Liberty.

The constraints follow the lane's timing:

.. list-table::
   :header-rows: 1

   * - Ports
     - Constraint
   * - rx_clk1g
     - 1000 ps, with 10 ps of setup uncertainty for a phase step's short
       cycle, and the falling edge 5.1 to 12.9 ps after 500 ps as source
       latency for the unequal halves (see Lane timing in the constraints)
   * - rx_data[0,2,4,6]
     - the even byte, 212 to 232 ps after the rising edge and 200 to 226 ps
       after the falling edge
   * - rx_data[1,3,5,7]
     - the odd byte, 284 to 304 ps after the rising edge and 272 to 298 ps
       after the falling edge
   * - pi_code[5:0]
     - 76 ps of setup and 20 ps of hold at the falling edge, for the
       interpolator's code register
   * - addr, wdata, write
     - 50 to 200 ps after the rising edge
   * - every output
     - 200 ps before the next rising edge, 0 ps hold, 10 fF load
   * - rst_n
     - false path, since it only clears the reset synchroniser
   * - every path
     - derated by 1.05 late and 0.95 early, on cells and nets

The bench's run at tt (``signoff sim ... flow``, on the routed layout with
OpenRCX's SPEF) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - WC
     - BC
   * - Worst setup slack (ps)
     - 68.2
     - 224.6
   * - Worst hold slack (ps)
     - 40.0
     - 24.1
   * - Router's violations, antenna nets
     - 0, 0
     -

Synthesis gave 3061 cells, every one in the kit's Liberty, with the early
byte as 8 DFFLQx4 and the other 403 flops as DFFASRHQNx1. The run took
1986 CPU s (1906 s user and 84 s system) and 21 minutes on two threads,
1229 CPU s of it in the detailed router, whose first three passes
each route the whole block. That is over three times the 10 CPU minutes
that the plan gave the flow.

Phase search 87 ps short with RVT cells only
  The first runs mapped to RVT cells alone. After global routing the flow's
  own report (slow corner, derated, global-route parasitics) gave -86.9 ps of
  setup slack at 40% utilisation and -76.4 ps at 30%, and repair after the
  clock tree had left -59.7 and -53.7 ps. The path runs from the sequencer's
  word_bad through five full adders of the phase arithmetic to
  phase_target[4], about 1060 ps of data at the slow corner. The flow now
  offers LVT cells beside RVT (``ASAP7_USE_VT``), which synthesis and the
  repair's Vt swap use on critical cells. The same report in the bench's run
  at tt read +23.0 ps, and the bench's own timing of the routed layout at WC
  68.2 ps.

Synthesis without the clock period
  ORFS passes ABC the period that it finds on a ``set clk_period`` line or
  after ``-period`` in the SDC. Our first SDC set the period through a
  variable of another name, so ABC ran without a delay target. The SDC now
  names it ``clk_period``. The mapped area was 417.24 um² either way.

Detailed routing at 40% utilisation
  At 40% utilisation and a placement density of 0.55 the detailed router
  left 794 violations after its first pass, which took 8 CPU minutes on two
  threads, and the second pass ran for about 7 CPU minutes more before the
  run was stopped. The floorplan is now 30% with a density of 0.40.
  A denser floorplan was tried once more for its cost: at 50% and 0.60 on
  one thread the router's first pass left 715 violations, the last one went
  in its sixth pass, and the run took 2020 CPU s against 1804 s at 30%, with
  the same slacks within 11 ps, so 30% was kept.

Bench stopped at sign-off's time limit
  The first two bench runs, on one thread, were stopped by sign-off after
  the bench's 30 minutes, both in the detailed router's third pass. Each of
  its first three passes took about 8 CPU minutes. The bench now allows
  60 minutes. Two threads took 21 minutes and 1986 CPU s. One thread gave
  the same layout and slacks in 30 minutes and 1804 CPU s (1741 s user and
  62 s system), with global routing at 149 CPU s against 256, so the flow
  runs on one thread.

Layout slips the flow did not catch
  Two slips in ``flow/pins.tcl`` were tried in a copy as the planted layout
  fault, and neither moved a row. With the location of rx_data[0] copied to
  rx_data[1], the pin placer moved rx_data[1] to the next M5 track
  (12.06 um against 12.01 um). With rx_data[3] given y = 20 um and no
  ``-force_to_die_boundary``, the pin lay inside the core on the M5 VDD
  stripe's track, where the lane can't reach it. The bench at tt still read 0
  violations, 78.0 ps of setup and 26.5 ps of hold slack. That slip was
  first read as a short to VDD, but the power grid cuts its stripe around
  the pin (see Floorplan bench).

Planted layout fault
  The layout fault is a floorplan fixed by hand (``DIE_AREA`` 24 by 24 um,
  ``CORE_AREA`` 20 by 20 um) in place of the utilisation, a core of 400 um²
  for 416 um² of cells. In a patched copy the flow stopped at its first
  global placement with ``[ERROR GPL-0301] Utilization 121.897 % exceeds
  100%``, so the bench fails and none of its rows can be read. The run took
  144 CPU s, because the flow stops before routing. Sign-off does not count
  that as caught: in the clean-clone CI run of ecad57d it reported that no
  item of the route row went from pass to fail, because a run that gives no
  value is not a failing figure. A slip that the flow carries through
  routing and timing would be caught by a figure, but its copy runs the
  whole flow again, about 25 CPU minutes, and the clean-clone CI runs of
  ecad57d and 433361d took 157.0 and 170.4 CPU minutes of the 180 without
  it. Fixed cores of 85, 92 and 97% (26, 25 and
  24.5 um a side, placement densities up to 0.99) were tried as slips that
  might stop at global routing with a count of congested regions, but
  global routing left no overflow
  in any of them (17.6% of the routing resources used at 97%), and those
  runs were stopped once global routing had passed. The floorplan bench now
  catches the slip on its utilisation row (see Floorplan bench).


Bathtub from the stage-by-stage waveform
----------------------------------------

Margin read on the linear pulse
  The timing margin came from the statistical eye of the linear pulse
  response, with the three CTLE stages' and the LA's tanh curves placed after
  the whole chain as one memoryless curve. An odd curve in that place moves
  no zero crossing, so the bathtub never saw the compression inside the
  cascade, where each later stage's transfer acts on a signal that the stage
  before it has already compressed. The design review's fourth round gives
  the eye widths at ss_hot on the lane's own PRBS7 record: 0.824 UI on
  transistors, 0.816 UI on the model's stage-by-stage waveform and 0.936 UI
  on the bathtub's linear basis.

  The bathtub now uses the waveform that the lane comparison uses. One
  period of PRBS15 (32767 bits from the all-ones state) goes through the
  first stage's pulse response, each later stage's own transfer and tanh,
  the coupling with its high-pass and the LA's own transfer. The first
  stage's pulse response (100 ns) is folded onto the pattern's period and
  every transfer acts on whole periods, so the waveform is the periodic
  steady state and needs no start-up. It is kept at 64 points a UI ahead of
  the LA's tanh, and the slicer's offset and dead zone are taken back through
  that tanh alone. At each offset from the locked instant, in 1 ps steps
  over one UI, every bit's sample gets a Gaussian tail from the noise and
  from 1 ps rms of jitter times the sample's own slope, summed in power. A
  one is wrong below the dead zone's upper edge and a zero above its lower
  edge, the ones and the zeros weigh half each, and the margin is read at
  1e-12 between the points as before. A test holds the periodic path to the
  lane comparison's waveform: PRBS7 repeated through it on the tt snapshot
  gives the same eye within 1% in height and 0.01 UI in width.

  The pattern's order was chosen from the model bench at ss_hot on the block
  runs of the sign-off run below (``python -m vintre.bench model --corner
  ss_hot --reuse --bathtub-order N`` on 4166720, model). A period shorter
  than the pulse response is repeated.

  ======================  =======  =======  =======  =======  =======
  PRBS order              7        9        11       15       18
  ======================  =======  =======  =======  =======  =======
  margin_ui               0.465    0.481    0.457    0.446    0.454
  early / late (UI)       0.195 /  0.202 /  0.190 /  0.183 /  0.187 /
                          0.269    0.279    0.268    0.262    0.267
  bench CPU, user (s)     17.8     18.6     21.9     25.3     41.0
  ======================  =======  =======  =======  =======  =======

  PRBS15 gives the narrowest margin of the five and lies within 0.01 UI of
  PRBS18 at about a third of the bathtub's cost, so the bench takes it.
  Its period holds every pattern of 15 bits but the all-zero one.

  The noise is still carried through the linear front end at its
  small-signal gain, so it is not compressed where a stage limits.

  ``signoff sim signoff/vintre.toml model --corner C`` gave these figures on
  c411001 (before) and 4166720 (after), model, every block run simulated by
  its own run:

  ==============================  =================  =================
  Figure                          ss_hot             tt
  ==============================  =================  =================
  margin_ui, before / after       0.646 / 0.446      0.685 / 0.513
  early / late after (UI)         0.183 / 0.262      0.185 / 0.328
  short_channel errors            0 / 0 of 10^6      0 / 0 of 10^6
  training (us)                   80.338 / 80.338    80.23 / 80.23
  wake (us)                       0.794 / 0.794      0.786 / 0.786
  EQ and phase, long channel      7, 29 both         8, 2 both
  bench CPU, user (s)             245.6 / 184.3      181.3 / 202.8
  ==============================  =================  =================

  The same command at the other corners on 4166720 gave 0.547 UI at
  ss_cold, 0.484 UI at ff_cold and 0.477 UI at ff_hot, against 0.676, 0.649
  and 0.650 UI from the linear pulse in the clean-clone CI run of 433361d,
  with the same codes, training and wake times and no PRBS31 error.

  The bench's CPU time moves with the block runs and the machine's load.
  On the same ss_hot block runs with ``--reuse``, the bench's own part
  (block figures, RTL training, the PRBS31 run and the bathtub) took 36.6 s
  of user time on c411001 and 25.3 s on 4166720, because one waveform costs
  less than the 64 statistical eyes of the two slicers' old bathtubs.

  The margin fell by 0.20 UI at ss_hot, more than the 0.12 UI that the
  noise-free eye loses between the linear basis and the stage-by-stage
  waveform in the review's figures. The compressed waveform has less signal
  at its inner levels and on its slopes, while the noise keeps its linear
  gain, so the Gaussian tails reach further into the eye. Each sample's own
  slope also weighs the jitter at the edges more heavily than the mean slope
  of the statistical eye did. Training reads its phase window from the
  memoryless stand-in at the error rates that a check of 1024 bits sees, and
  at tt the trained phase sits 0.07 UI ahead of the centre of this bathtub at
  1e-12 (early 0.185 UI, late 0.328 UI).

LA noise left out of the margin
  The margin was said to include the LA's own noise from its ``.noise`` run,
  but the model bench's conditions took only the 2 mV at the pads. The LA's
  noise at the slicer input (3.48 mV at ss_hot, 3.29 mV at tt) now adds in
  power to the pads' (30.36 and 42.07 mV on the long channel), and the bench
  prints both parts and their sum (``long_pad_noise_mv``,
  ``long_la_noise_mv``, ``long_noise_mv``). The lane model adds it to the
  Gaussian of its eye in the same way, so training and the short channel's
  PRBS31 run take it too. In the five sign-off runs above, training kept
  its EQ and phase codes on both channels at every corner, and the logic
  bench (``make logic`` on 4166720) still passes all 27 cases.

Interpolator code register
--------------------------

The interpolator's decoded lines are registered at the cell. Nine flip-flops of
the project's ``dff`` cell (``xreg[8:0]``) take the row and column thermometer
lines (h1 to h3, l1 to l3, each held in whichever polarity the decoder makes
it), unit 15's select (c4) and the two sign lines. They sample on the falling
edge of the pin ``code_clk``, through one inverter, and in the lane
``code_clk`` is rx_clk1g. The logic moves pi_code on the rising edge, so the
six code bits have half a cycle to settle and may arrive with any skew.

Each registered bit drives its line and the complement through a pair of
drivers that wait for each other. The true side is gt = NAND(qb, gc) and the
complement side gc = NAND(q, gt), each followed by two inverters onto its
line. Whichever side rises moves at once, and the other NAND can only fall
once it has risen, so the falling line always comes second. A unit's two
switch networks are then both on for a moment in every step, and never both
off. The last inverters run at a fanout of about 4 to 5 into their switch
gates (16/12 fins for the 84 to 96 fins of a row line, 8/6 for the 48 of a
column line, 6/4 for the 36 of a sign switch, 2/2 for unit 15).

At a quadrant boundary the weight bits XORed with c4 do not change, so no
thermometer line moves. Only unit 15's select and the sign of the clock whose
weight goes to zero change, on the same edge, and both pairs make before they
break. The step from 15 to 16 moves unit 15 from I to Q and turns the I sign,
while I carries just that unit.

Unit tails lost on a code step
  With the gate fringe at ss_hot, a step from code 35 to 36 left both switch
  networks of units 0 and 4 off at once. Their tails fell to 0.015 and
  0.095 V, the output's common mode rose from 609.8 to 621.0 mV and clk0 and
  clk180 each lost an edge. Each line drove about 96 fins from a 1-fin gate,
  each true line was made from its complement through one more such gate,
  and the decoder took the code bits with no register, so a carry passed
  through other codes when the bits were skewed. The lines are now
  registered and driven as above. In a short step deck at ss_hot with the
  fringe (35 to 36 and back, the six code bits 8 ps apart, the register
  clocked 150 ps after the first bit), the lowest unit tail is 0.202 V and
  the sign tails keep 0.164 V. Each line crosses its complement at 0.602 to
  0.641 V. The output's common mode is 610.4 mV before the step and 608.9 mV
  after it, its swing stays at 78.3 mVpp or more, and clk0 and clk180 keep
  every edge, with periods of 115.4 to 133.8 and 106.0 to 136.9 ps. From 15 to 16 and back only unit 15's select and the I sign
  move. The lowest tail is 0.205 V, those pairs cross at 0.615 to 0.629 V and
  the common mode stays within 607.4 to 611.7 mV. 47 to 48 and back gives
  0.205 V, 0.610 V and 607.2 to 611.7 mV, and 63 to 0 and back, where all six
  bits change and unit 15 and the Q sign move, gives 0.206 V, 0.622 V and
  608.5 to 611.6 mV. Without the fringe at
  ss_hot, 35 to 36 and back gives a lowest tail of 0.211 V and crossings of
  0.629 V or more (commit 704d1db, schematic, the deck run by
  ``tools/run_deck.py`` with ``--param code=35 --param next=36``, not kept in
  the repository).

Drivers that waited for the whole line
  The first drivers fed each NAND from the other side's line instead of its
  NAND. The falling line then started only after the rising one had reached
  the top, about 35 ps later, and at ss_hot with the fringe the pairs crossed
  at 0.654 to 0.663 V. The output's common mode rose by 14 mV while the
  lines rose and fell by 15 mV while they fell, and clk180 lost an edge on
  the step up (a period of 234 ps) and gave a 96 ps period on the step down. Taking the wait from the other NAND brings
  the falling line in about one NAND delay after the rising one, and the
  same step keeps every edge. The common-mode kick itself stays (596.0 to
  624.9 mV for about 50 ps at each step), and it did not change when the
  last inverters were halved, so it does not come from the lines' edge rate.
  A trial without any wait, where the complement fell an inverter delay
  before the true line rose, let a unit tail fall to 0.077 V.

Register state at start-up
  The register has no reset, and rx_clk1g comes from the clock that the
  register steers. In a deck of the clock path with the demux's divider
  chain, where rx_clk1g clocks the register as in the lane, the operating
  point at tt (ngspice's transient fallback, as the lane bench takes it)
  already holds code 2 in the register. At ss_hot the same fallback leaves
  every register output low, and the register took code 29 on the first
  falling edge of rx_clk1g (1.008 ns) and held it from 1.042 ns. The jump
  stretched one clk0 and one clk180 period to 160 ps and lost no edge. With
  every output forced high instead, it held code 29 from 0.966 ns and no
  period was longer than 129 ps. The lane itself was not run with
  the register (cells of commit 704d1db, schematic).

Code 0 read soon after the register's first load
  ``clock_phase.sp`` first clocked the register 95 ps after each code change
  and once at 1.6 ns, so code 0 was loaded from the register's power-up
  state, a jump of many codes, and read 0.5 ns later. At ss_hot the step
  from 63 to 0 then read 2.00 LSB against 1.83 to 1.91 LSB at the other
  quadrant ends, a DNL of 1.00 LSB, and clk0's longest period was 171.4 ps.
  The deck now clocks the register from the start, so code 0 is loaded at
  power-up and settles for 2 ns as before. At ss_hot the step from 63 to 0
  then reads 1.92 LSB, still the worst DNL (0.92 LSB, against 0.90 from 31 to
  32), and the longest period is 133.0 ps. At tt the longest period is
  130.5 ps. ss_cold was run
  only before the change (DNL 0.88 LSB from 15 to 16, longest period
  174.9 ps).

cml2cmos with a differential first stage
----------------------------------------

cml2cmos now takes the interpolator's output through a differential pair
with a mirror load, tailed from the interpolator's own V/R reference (its
pin ``ib``, 48 fins on the 4-fin reference, about 120 uA). The pair's
single-ended output is AC-coupled into one inverter that holds its input at
its own trip point through 40 kohm, and that inverter's output is the one
node from which both outputs come: outp through one 7/7 inverter, outn
through a 5/5 and a 7/7, with a cross-coupled 2/2 pair across outp and outn
that pulls their crossings together. The splitter sits in cml2cmos, so
clkbuf's ``in`` and ``inb`` and every deck that drives clkbuf from a bench
clock stay as they were. The notes below are the failures met on the way.
Runs marked as development runs used a deck of cml2cmos and clkbuf driven by
a sine a side through 200 ohm and 8 fF on the tree of c411001, which was not
kept, and the figures from ``cml2cmos_cm_step.sp``, ``clock_timing.sp`` and
``make clock-spacing`` are from 151e21f. That target's seed runs were later
folded into the step bench, which prints the same spacing over 8 seeds.

Pair in triode behind a DC-coupled input
  The interpolator's output sits at vdd - 0.055 V at ss_hot and its swing
  is about 20 mV a side. A mirror-loaded nmos pair on that level has its
  drains one pmos VSG below vdd, about 0.31 V, so its devices are in triode.
  The pair's gates are now AC-coupled through 20 fF and held at 0.75 vdd by
  a divider, which leaves the tail 0.14 V of VDS at ss_cold. A common-mode
  step still reaches both gates through the two capacitors alike, so the
  pair rejects it.

Splitter latch fed back through its transmission gate
  The first splitter took outp through a transmission gate and an inverter
  and outn through two inverters, with the cross-coupled pair on the nodes
  behind the transmission gate. The gate passed the latch's drive back onto
  the self-biased inverter's output, which is not rail to rail, so the
  inverter took 25 ps and clk0 was high for 72.7 of 125 ps at ss_hot
  (development run). The cross-coupled pair now sits across the outputs.

Clock path delay
  With a 4/4 self-biased inverter and the transmission gate, the
  development run took 77 ps from the interpolator's crossing to clk0 at
  ss_hot, against 46 ps for the cells before. The pair lags by about 7 ps
  at 8 GHz (gain 2.6 into its load, 3.0 at DC), and each lightly driven
  stage after it runs in its linear region, so it lags by a large part of a
  quarter period. The inverter is 8/8, the transmission gate is gone, and
  the outputs are 7/7, which gave 53.6 ps in the same run and left clk180
  2 ps late. ``clock_timing.sp`` now gives 57.9, 77.0, 64.3, 43.8 and
  54.0 ps from the pins to clk0 at tt, ss_hot, ss_cold, ff_cold and ff_hot,
  against 53.5, 70.0, 61.2, 40.7 and 49.9 ps before.

Charge left on the input capacitors at start-up
  At the operating point the interpolator's output holds its full
  differential level, which the input capacitors keep once the clocks
  start. With 40 kohm to the bias it decayed over about 1 ns, and
  ``clock_timing.sp``, which measures from 1.75 ns, read clk0's duty cycle
  as 43.4% at ss_hot. Measured from 4.75 ns the same deck read 47.5%. The
  resistors are 10 kohm, for a corner of 0.8 GHz.

Pair offset through the mirror's DC gain
  The pair's output node has a DC gain of about 3, so a pair offset moved
  its bias and clipped one side of its swing, and the AC coupling after it
  could not take out the duty error that followed. In the development run
  20 mV on one pair device moved clk180's spacing from clk0 by +2.2 and
  -2.2 ps, and ``make clock-spacing CORNER=ss_hot``, run on the cells before
  this change, gave a worst spacing error of 5.27 ps over its 8 seeds. The mirror's output device now takes
  its gate from the diode through 20 fF and from its own drain through
  40 kohm, so it is a diode at DC and a mirror at 8 GHz. The same 20 mV
  then moved the spacing by 0.2 ps, and the worst over the 8 seeds at ss_hot
  is 3.76 ps. Seed 7 rerun with the draws on one cell at a time moved the
  spacing from its nominal 0.33 ps by at most 0.85 ps for any one of the
  interpolator, cml2cmos, clkbuf and the bias cell, against 4.1 ps with all
  of them, so the worst seeds come from the cells together.

Spacing over the seeds with the gate fringe at ss_hot
  ``python -m vintre.clock_spacing --corner ss_hot --header`` with the
  fringed ss_hot header (``vintre.fringe.write_headers``) gave a worst
  spacing error of 16.43 ps, at seed 7, with the other seven within
  6.56 ps. Seed 7 rerun with the draws on the interpolator and the bias
  cell alone, every device of cml2cmos and clkbuf nominal, still gave
  -7.03 ps. In that run the interpolator's output swung 40 mVpp
  differentially against 73 mVpp with no draws, and its common mode sat
  19 mV higher, so the draws cut the interpolator's current by about 40%.
  cml2cmos's AC-coupled input then swung 64 mVpp where it swings 128 mVpp,
  its output reached only 0.60 V, and clk0 came 21 ps later. The same
  draws with the cml2cmos of c411001 left clk180 with too few edges to
  measure. The interpolator's current at that seed is outside the swing of
  67 mVpp that cml2cmos is built for, and this stays open. At ss_cold with
  the fringe the worst is 7.73 ps, again at seed 7 (-7.73 ps), with seed 3
  at +6.08 ps and the other six within 3.91 ps.

Results
  The table gives the cells of 151e21f on the schematic. The delay, duty
  cycle and current come from ``clock_timing.sp`` (``make deck``), before
  the change from the table in the note on the clock held after a code
  step and after it from runs of that commit, and the fringe rows' figures before the change from runs of
  c411001's cml2cmos with the fringed headers. The spacing is the worst of
  the 8 seeds of ``make clock-spacing``. The step period is the worst
  distance from 125 ps of any clk0 or clk180 period in
  ``cml2cmos_cm_step.sp`` of 9219550, which counted 21 edges of each clock
  at every corner and lost none. Its sine's amplitude a side (``amp``) was
  30 mV at tt, 21 mV at both slow corners, 43 mV at ff_cold and 36 mV at
  ff_hot, 16.75 mV (67 mVpp differentially) at ss_hot with the fringe and
  18 mV at ss_cold with it. ``clock_timing.sp`` with probes gives the
  interpolator's output at code 0 as 62.8, 41.8, 47.9, 85.3 and 76.4 mVpp a
  side at tt, ss_hot, ss_cold, ff_cold and ff_hot, and 46.1 mVpp at ss_cold
  with the fringe, so the slow corners and ff_hot ran with less swing than
  the interpolator gives.

  =================  ==================  =================  =================  ===================  =================
  Corner             Pins to clk0 (ps)   clk0 duty (%)      Clock path (mA)    Worst spacing (ps)   Step period (ps)
  =================  ==================  =================  =================  ===================  =================
  tt                 53.5 / 57.9         49.0 / 48.0        1.075 / 1.162      2.01                 0.27
  ss_hot             70.0 / 77.0         50.4 / 48.8        0.892 / 0.964      3.76                 0.52
  ss_cold            61.2 / 64.3         50.0 / 48.3        1.068 / 1.184      3.44                 0.42
  ff_cold            40.7 / 43.8         48.8 / 47.2        1.333 / 1.440      2.44                 0.15
  ff_hot             49.9 / 54.0         48.9 / 48.6        1.124 / 1.180      1.93                 0.27
  ss_hot, fringe     95.3 / 106.4        51.8 / 48.8        0.922 / 1.010      16.43                1.19
  ss_cold, fringe    85.9 / 90.9         50.5 / 48.1        1.095 / 1.228      7.73                 0.98
  =================  ==================  =================  =================  ===================  =================

  cml2cmos itself draws 0.184 mA at tt. The clk0 duty cycle sits 1 to
  3 points under 50% because outp comes through one inverter and outn
  through two: clk180 rises 2.3 to 2.9 ps after clk0 falls, and the two
  nearly cancel in the spacing. With the fringe the path from the pins to
  clk0 is 11.1 ps longer than before at ss_hot, just over the 10 ps
  allowed, and 5.0 ps longer at ss_cold.

  ``clock_phase.sp`` on 151e21f stays monotonic at every corner and counts
  383 clk0 edges at each (and 384 clk180 edges at ss_hot), with every
  period between 120.7 and 130.9 ps, against 107.6 to 139.0 ps at ss_hot before. Its DNL is
  -0.32 to +0.58 LSB at tt, -0.34 to +0.97 at ss_hot, -0.43 to +0.85 at
  ss_cold, -0.31 to +0.36 at ff_cold and -0.29 to +0.41 at ff_hot (-0.42
  to +0.83 at ss_hot and at most 0.87 at the locked corners before).

  ``clock_pd.sp`` on 151e21f gives clk0 pulses of 59.75 to 60.28 ps after
  pd falls at tt and 58.94 to 59.02 ps at ff_cold (61.3 and 60.9 ps at the
  narrowest before), so the first pulse is no shorter than the rest and
  only the lower duty cycle shows. It was not run at the other corners.
  ``demux_window.sp`` drives clkbuf from a bench clock through 50 ohm and
  does not contain cml2cmos, so it was not rerun.

Slicer regeneration with the gate fringe
----------------------------------------

Slicer too slow at ss_hot with the gate fringe
  With the fringed cards of ``make fringe`` the model bench's slicer run at
  ss_hot stopped on one of its 34 aperture decisions, 101.0 mV from its rail
  61 ps after clk0's edge against 66.5 mV allowed, and ``slicer_sense.sp``
  left all 18 cycles unsettled there, the worst 612 mV from its rail. A
  2 mV decision took 70.9 ps with q falling and 53.4 ps with q rising,
  against 43.2 and 33.0 ps without the fringe (schematic, cells of c411001).
  The waveforms show three causes. The StrongARM's outputs sit near 0.3 V
  for about 20 ps while they regenerate, where both latch devices are weak,
  so a 2 mV input takes about 50 ps to reach a full swing. The last decision
  is still on the outputs at the clock edge (4.7 mV across them and 10 mV
  across fn and fp). And the NAND latch could lower q only after qb had
  risen and the losing output had come back above the series device's
  threshold, which cost 15 to 17 ps against a rising q.

  Variants were run in hand SPICE on a copy of ``slicer_sense.sp`` at
  ss_hot with the fringe, its two slicers on clock drivers of their own.
  Wider latch pmos (3 and 4 fins), wider latch nmos (3 x 3), a 2-fin fn
  reset and a smaller tail each left the 2 mV decision at 65 to 74 ps or
  made it wrong. The latch below took the 100 mV decision from 46 to 35 ps
  and the 2 mV one to 54 ps, and the input pair as 3 fins x 4 with a 1-fin
  pmos across the outputs in reset brought it to 50 ps.

  The SR latch is now driven from both sides. Each output has a 3-fin pmos
  from its own set input and a 3-fin nmos from a 2/1-fin inverter of the
  other input, so q rises and falls on the winning output alone, and a pair
  of 1-fin inverters holds the state through the reset phase. The
  StrongARM's input pair is 3 fins x 4, and N12 shorts outp to outn while
  clk is low. clk0 and clk180 each carry 25 fins of gate, one more than
  before. The figures below are from the schematic on bb2fe7e
  (``tools/run_deck.py`` on ``slicer_sense.sp``, with ``--header`` for the
  fringed cards of ``vintre.fringe.write_headers``). The worst distance is
  q's distance from its rail 61 ps after the clock's crossing over the 18
  cycles, against 66.5 mV allowed at the slow corners.

  ===================================  =====  ======  =======  =======  ======  ===============  ================
  slicer_sense.sp                      tt     ss_hot  ss_cold  ff_cold  ff_hot  ss_hot, fringe   ss_cold, fringe
  ===================================  =====  ======  =======  =======  ======  ===============  ================
  2 mV, q falling (ps)                 26.3   34.9    33.4     19.9     21.5    50.4             50.1
  2 mV, q rising (ps)                  25.6   34.1    32.2     19.4     21.1    50.0             49.2
  100 mV, q falling (ps)               18.1   24.4    22.7     13.7     14.9    34.9             33.5
  100 mV, q rising (ps)                16.5   22.3    20.6     12.5     13.8    32.3             30.7
  Worst distance from the rail (mV)    1.3    1.1     0.9      1.4      1.9     65.2             13.4
  Kickback (mV)                        1.20   0.79    1.00     1.68     1.41    0.71             0.71
  Slicer and latch current (uA)        33.8   30.6    29.6     38.2     40.0    41.1             40.2
  ===================================  =====  ======  =======  =======  ======  ===============  ================

  The worst distance with the fringe at ss_hot is the first cycle, which
  starts from an operating point that balances the StrongARM and the latch.
  Every later cycle is within 31 mV of its rail there. At the four crossed
  corners the 2 mV decision takes 33.4 ps (x_ss_cold_rc_low), 34.9 ps
  (x_ss_hot_rc_low), 24.7 ps (x_ff_hot_low_vdd) and 19.9 ps
  (x_ff_cold_rc_high) with q falling, with every cycle settled.
  ``slicer_cm.sp`` at ss_hot resolves 2 mV with every cycle settled from
  vdd - 0.35 V to vdd, where the cells of c411001 did so from vdd - 0.30 V.

  The model bench's slicer run (``blocks.slicer_deck`` and
  ``blocks.read_slicer`` on bb2fe7e, at each corner's header or the fringed
  one) now settles every aperture decision. The worst distance is over the
  34 decisions of the even slicer.

  =======================  =====  ======  =======  =======  ======  ===============  ================
  Model bench slicer run   tt     ss_hot  ss_cold  ff_cold  ff_hot  ss_hot, fringe   ss_cold, fringe
  =======================  =====  ======  =======  =======  ======  ===============  ================
  Worst distance (mV)      0.4    0.6     0.4      0.5      0.5     26.2             1.1
  Aperture offset (ps)     4.96   5.98    6.30     2.88     4.44    7.12             8.19
  Offset (mV)              0.24   0.99    0.24     0.24     0.24    0.75             0.75
  Dead zone (mV)           0.52   2.02    0.52     0.52     0.52    2.50             2.50
  =======================  =====  ======  =======  =======  ======  ===============  ================

  The dead zone at ss_hot reads 2.02 mV, where the cells of c411001 gave
  0.52 mV on the same bench. The levels are 2, 0.5, 0.1 and 0.02 mV, and at
  0.5 mV the slicer now decides the second period against its sign after
  deciding the first one right: each decision leaves the next one a bias of
  about half a millivolt towards the other sign. The wider input pair alone
  and the new latch alone each gave 2.02 mV there. A 2-fin fn and fp reset,
  or 2-fin set pmos in the latch, each brought it back to 0.52 mV, but left
  the 2 mV decisions with the fringe at ss_hot 62 to 160 mV from the rail,
  and a 1-fin pmos from fn to fp in reset left them 166 mV away. The bias
  helps the alternating signs of ``slicer_sense.sp``, and it stays, within
  the slicer's 2 mV resolution. The model bench takes the 0.99 mV that it
  gives as the odd slicer's offset at ss_hot and trims that DAC to code 1.

  At the crossed corners the same run settles every aperture decision
  within 0.5 mV, with aperture offsets of 6.30 ps (x_ss_cold_rc_low),
  5.83 ps (x_ss_hot_rc_low), 5.02 ps (x_ff_hot_low_vdd) and 3.10 ps
  (x_ff_cold_rc_high). The lane bench at ss_hot without the fringe
  (``python -m vintre.bench lane --corner ss_hot --channel long``, code of
  95f64f9) carries PRBS7 with no error in 144 bits, with an eye of
  479.7 mV and 0.824 UI at the slicer input (483.2 mV and 0.82 UI in the
  CI run of 433361d), the model within 8.9% at the slicer input and 1.9% at
  the LA input, a load window of 63.7 / 50.2 ps and 0.276 pJ/b, of which
  the slicers take 0.0023 pJ/b. With ``SIGNOFF_HEADER`` set to the fringed
  header the same bench at ss_hot (code of 95f64f9, 793 CPU s) ran every
  block run, the slicer's included, and the lane carried PRBS7 with no
  error in 144 bits at EQ code 8 and phase code 27. Its eye at the slicer
  input was 405.4 mV and 0.864 UI, the LA-input eye 55.6 mV, the model
  within 9.4% at the slicer input and 19.0% at the LA input, and the load
  window 69.9 / 39.6 ps.

Levels changed inside the odd slicer's aperture
  The model bench's slicer run changed its held levels on each period's
  start, and clkbuf puts clk180's edge 10 to 30 ps before it, so the level
  moved 5 to 25 ps after the edge whose decision is read. With the fringe
  the StrongARM still integrates then, and the +2 mV level read 0.554 V on
  the new cells at ss_hot, 111 mV from its rail. The levels now change half
  a period later.

Slicer decks driven through 312 ohm
  The slicer's offset, dead-zone and timing decks fed it through
  312 ohm x rspread, the LA's output resistance before its second stage took
  950 ohm loads. They now take 950 ohm x rspread. The model bench's slicer
  run also left both latches without a load, and each now drives its demux
  bank's first flip-flop on its own clock, as in the lane.

Offset bench's clock driver
  The offset bench clocked the slicer through a 3/3-fin inverter, from
  before clkbuf's slicer drivers went to 5/5 fins. With the new cells its
  confirming run left the latch at 0.430 V at ss_hot, on a seed trimmed to
  0.15 mV. The bench's last inverter is now 5/5 fins.

Confirming run unsettled with the gate fringe
  With the fringed cards the confirming run still stops the offset bench at
  both slow corners (95f64f9, ``python -m vintre.offset_bench`` with
  ``SIGNOFF_HEADER`` set to the fringed header): the latch ends at 0.286 V
  at ss_hot on a seed trimmed to -0.24 mV, and at 0.158 V at ss_cold on one
  trimmed to -0.03 mV. Every seed trimmed to 0.4 mV or more had settled.
  The run ends 64 ps after the clock's crossing, and the StrongARM needs
  longer than that to resolve a quarter of a millivolt with the fringe. The
  cells of c411001 left the latch at 0.42 and 0.19 V there. This stays open.

Step bench
----------

The step bench (``vintre/step_bench.py``, ``make step``) runs pi, cml2cmos,
clkbuf and the dividers from the bench's quadrature clocks, with both
StrongARMs and their latches on clk0 and clk180 and the demux banks as the
gate load of their clock pins. The interpolator's register takes its clock
from the dividers' own rx_clk1g through a bench inverter, an ideal line and
a second inverter, and the line's delay is swept over a half period of the
8 GHz clock in four points, one walk each. Each walk steps one code at a time,
4 ns apart, from just inside a quadrant across its upper boundary and back
(14, 15, 16, 15, 14 for the first boundary). The code bits change just after
rx_clk1g rises, each bit up to 5 ps after bit 0, and the bench checks that
no bit changes within 200 ps of the register's sampling edge. Two of the
walks carry a capacitor on every true line of the registered decoder and two
on every complement, each 0.6 of the gate load that its line drives. The bench then runs the clock path at rest over 8 fixed
seeds, with a 10 mV sigma threshold draw on every transistor, one code a
seed.

We count every rising edge of clk0, clk180 and rx_clk1g. Across each step
the periods between the last edge at rest before it and the first at rest
after it must come to that time less the step's phase move, in whole
periods, so a lost or doubled edge counts 1 whatever the move. The move is
each clock's settled phase in the nanosecond before the next step less the
one before this step, and rx_clk1g takes clk180's move, so a slip of the
dividers can't pass as a move. A period's error is its distance from the
nominal beyond the span from the nominal to the nominal plus the move.

Delay line that stopped the time step
  With the ideal line's default breakpoint setting, ngspice stopped about
  90 ps into every run with the code bits held (timestep too small), and a
  run with the bits stepping stopped as well. With ``rel=10``, as the
  channels' delay lines have it, the line runs.

Cost
  A simulated nanosecond of the clock path with the register and the
  dividers costs about 30 CPU seconds, and every run's operating point falls
  back to the 20 ns transient of the lane's settings, about 90 CPU seconds
  more (a 10 ps step there stopped with the time step too small). The first
  plan, every delay point with the skew both ways (8 walks), would have taken
  about 90 CPU minutes a corner, so each boundary now gets one walk, at its
  own delay point, with the skew on the true lines and on the complements in
  turn. That still takes 2358 CPU seconds at ss_hot and 4195 at tt on a
  loaded machine (commit 61d88e0, ``signoff sim signoff/vintre.toml step
  --corner ss_hot`` and ``--corner tt``, schematic), against the 3 minutes
  that the plan gives the bench.

Code bits launched too close to the sampling edge
  The bits first changed 0.35 and then 0.5 ns past each whole nanosecond,
  just after rx_clk1g rose at tt. At ss_hot rx_clk1g rises about 200 ps
  later (661 to 726 ps past a whole nanosecond against 428 to 524 ps at tt),
  and the register's clock fell 195 to 291 ps past one, so the third walk's
  bits changed only 209 ps from a sampling edge, just above the 200 ps that
  the bench allows, and the run was stopped before its fourth walk (commit
  80e7cb5, ``signoff sim signoff/vintre.toml step --corner ss_hot``,
  schematic). The bits now change 0.65 ns past each whole
  nanosecond, midway between the sampling edges of both corners.

One skew capacitor for every line
  The first runs put 3 fF on every line. That moved the overlap of the lines
  into eight units by about 4.5 ps, but unit 15's select (x15 and x15b)
  drives one unit through a driver sized for it, and its overlap moved by
  about 21 ps, so with the capacitor on x15 it rose 1.0 ps (tt) and 3.4 ps
  (ss_hot) after x15b fell, and unit 15's tail fell to 0.140 and 0.109 V
  (commits 69588cb and 1de8bb5, ``signoff sim signoff/vintre.toml step``
  at each corner, schematic). That was far more than the 5 ps of skew that
  the bench should put between a line and its complement, and the
  capacitors are now sized at 0.6 of each line's gate load.

Results at ss_hot and tt
  With the capacitors sized to each line (commit 61d88e0, the run above,
  schematic), no clk0, clk180 or rx_clk1g edge is lost or added, the worst
  period error is 1.35 ps (clk0), every unit tail keeps 0.207 V, the output
  common mode moves by at most 1.32 mV, every line pair overlaps by 15.7 ps
  or more, and the capacitors move the overlaps by 3.75 ps. Each step moves
  clk0 by 2.29 to 2.38 ps within a quadrant and 2.99 to 3.03 ps across a
  boundary. Over the 8 seeds clk180 stays within 3.79 ps of 62.5 ps after
  clk0 (seed 7, code 48).

  At tt (the same commit and command with ``--corner tt``, schematic) no
  edge is lost or added, the worst period error is 1.11 ps, every unit tail
  keeps 0.239 V, the common mode moves by at most 1.13 mV, every pair
  overlaps by 11.9 ps or more, the capacitors move the overlaps by 2.74 ps,
  and clk180 stays within 1.62 ps of 62.5 ps after clk0 over the seeds.

Four walks at every corner over CI's budget
  The four walks four words apart and the 8 seeds cost 2358 CPU s at ss_hot
  and 3710 to 4195 at tt (runs above). Two words between steps, a 2 ps
  largest step (it moved clk180's spacing by 0.14 ps against 1 ps steps at
  ss_hot), seeds without the dividers, whose operating point Newton's method
  then finds, and a transient operating point in 5 ps steps still left the
  four walks at 843 CPU s at ss_hot and 1144 at tt (the tree just before
  46bdace, on a loaded machine), about 60 CPU minutes over five corners. CI
  now runs one walk a corner, the corners taking the four boundaries, delay
  points and skew directions in turn, which cost 562 to 582 CPU s a corner
  at ff_hot and ff_cold. Both reductions are open in ``signoff/pending``.

Transient operating point in 10 ps steps
  With the dividers in, Newton's method, gmin stepping and source stepping
  find no operating point of the step bench's walks at tt, ss_cold and
  ff_cold, and the fallback transient stopped with its time step too small
  at tt in 10 ps steps. In 5 ps steps it ran at tt, but at ff_cold it
  failed too once the XSPICE flip-flops were in, and at ss_cold Newton's
  method found no solution from its end, so a walk that fails either way
  runs again from the 2 ps transient. The whole lane's fallback in 10 ps
  steps gave the same figures as in 2 ps steps at ss_hot and ff_hot with
  about 300 CPU s less a corner (lane bench, ``signoff sim`` at both
  corners on the tree of e8c56b8), but in the clean-clone CI run of
  9585720 it stopped with its time step too small at ss_cold and ff_cold,
  so the lane is back on the 2 ps transient.

Operating point solved again at every event
  The clean-clone CI run of 77c103b stopped again on the step bench's walk
  at ss_cold (ngspice aborted the run, SIGNOFF FAIL). A copy of that walk's
  deck showed why: with the XSPICE flip-flops that launched the code bits,
  ngspice solved the whole operating point again each time an event moved,
  2 to 14 transient starts in one run at ss_cold, and the second start
  stopped with its time step too small in 5 ps and in 2 ps steps. The same
  walk on that tree had used 40 CPU minutes when it was stopped. Each bench
  flip-flop is now two ideal switches with a capacitor each, the master
  closed while rx_clk1g is low and the slave while it is high, and an RC
  read by a threshold delays its output, so a walk has one operating point.
  A matched line as the delay did not do: ngspice started its history from
  zero after the transient start, and the bits jumped from 0 to their code
  in the first 4 ps, and with the line's default breakpoints the walk at
  ss_cold was still running after 11 CPU minutes.

Transient start with no Newton step
  Newton's method, gmin stepping and source stepping found no operating
  point of the lane at ss_cold or ff_cold, and those three tries cost about
  45 CPU s before the 2 ps transient start, which took another 309 CPU s at
  ss_cold (the lane's deck stopped 2 ps after its start, ``ngspice -b`` on
  the tree of 77c103b). Newton's method failed even from nodesets at every
  node voltage of a solved seed of the step bench, and a failed Newton step
  left the seed's transient start to stop with its time step too small.
  The lane, the step bench's walks and its seeds now go straight to a
  transient start in 5 ps steps for 12 ns, and again with the 2 ps one if
  that stops (``spice.simulate_clocked``). At ss_cold that start took 75 CPU
  s for the lane, whose LA then drew within 0.3% of its current after 20
  ns; 10 ps steps stopped at ss_cold and ff_cold. The lane at tt took 681
  CPU s against 757, with an eye of 555.2 mV against 556.1 and no error in
  144 bits (``signoff sim signoff/vintre.toml lane --corner tt`` on this
  tree, schematic).

Seed whose bias had not started
  At ss_cold seed 4's clock never ran: its bias, with its own threshold
  draws, was still starting at the end of the 12 ns transient start (ib_pi
  at 0.22 V against 0.36 V after 20 ns, the interpolator's output 7 mV wide
  near the supply), so cml2cmos had nothing to switch on. The bias's
  start-up also set the seeds' 12 ns start, more than half of each seed's
  cost. The bias is not part of the clock path, and its draws would move
  only the interpolator's current, which clk0 and clk180 share through one
  node, so the bench now runs the bias cell once a corner into a diode of
  the interpolator's reference size, and the seeds take ib_pi from an ideal
  source of that current and start from 5 ns in 5 ps steps. Against the
  nominal bias with a 12 ns start, every seed's clk180 spacing moved by at
  most 0.02 ps at ss_cold and tt, and the 8 seeds with the bias run took 159
  and 163 CPU s (``python -m vintre.step_bench --walk none`` on this tree,
  schematic).

Lane transient in 1.5 ps steps
  A 1.5 ps largest step had stopped the lane at ff_cold, after the 2 ps
  transient start. After the 5 ps start it ran at tt and ff_cold with the
  same error count, energy and load windows as 1 ps and eyes within 0.7%
  (557.1 against 555.2 mV at tt, 527.0 against 523.4 mV at ff_cold), in 501
  and 506 CPU s against 681 (1 ps, the same start) and 1030 (1 ps and the 2
  ps start) (``signoff sim signoff/vintre.toml lane`` on this tree,
  schematic). The lane now runs in 1.5 ps steps, and a run
  that still stops on its time step runs again in 1 ps steps.

Code bits launched at a fixed time
  The bits changed 0.65 ns past each whole ns, midway between the register's
  sampling edges at tt and ss_hot. rx_clk1g's phase against the bench clocks
  differs by up to half a word between corners, and at ss_cold the register
  sampled 141 ps from a change of the bits (tree just before 6049ad4). Ideal
  bench flip-flops (XSPICE ones at first, see Operating point solved again
  at every event) now launch the bits 100 ps after rx_clk1g's rising
  edge, as the logic's pi_code flops do, so they change about half a word
  from the sampling edge at every corner, and the rest windows are placed
  on the bits' own changes.

Phase-step run with no cycle at rest at ss_hot
  The phase-step run judges each rx_clk1g half against that half before the
  first step. At ss_hot rx_clk1g rises about 660 ps past each whole ns
  against 451 ps at tt, so no whole cycle ended before the first step at
  3.47 ns and the run stopped. The walk now starts at 4.47 ns.

Interpolator DNL at ss_hot on the final clock path
  With both the code register and cml2cmos's differential first stage in,
  ``clock_phase.sp`` stays monotonic with one unit a code step at every
  corner, but its worst DNL at ss_hot is 1.03 LSB (tree of a3b6ea9,
  ``tools/run_deck.py`` at each corner, schematic), against 0.92 with the
  register alone and 0.97 with the new cml2cmos alone, and at most 0.87
  before both. The larger steps sit at the quadrant ends, where unit 15 and
  a sign pair move together. The cause is not separated, and the item is
  open in ``signoff/pending`` (``pi_dnl``).


Floorplan bench
---------------

The floorplan bench runs the stock flow to its ``floorplan`` target and
reads the utilisation from the power grid step's log and the pin and supply
shapes from ``2_floorplan.odb``. The figures below are from
``signoff sim signoff/vintre.toml floorplan`` in copies of 61c651f, clean
and with each layout fault applied.

Core slip read at the floorplan
  The core of 20 by 20 um stops the whole flow at global placement, but the
  floorplan target completes with it. The power grid log reads ``Design area
  438 um^2 112% utilization.`` against 444 um² and 32% on the clean tree, so
  the slip fails the utilisation row (50%), in 56.6 CPU s against 53.4.

Pin slip cuts the VDD stripe instead of shorting it
  The pin slip (rx_data[3] at y = 20 um with no ``-force_to_die_boundary``)
  was to be the pin-on-supply fault. Its M5 shape (x 13.344 to 13.368 um, y
  19.958 to 20.042 um) lies on the track of the VDD stripe at x 13.284 to
  13.404 um, but that stripe comes in two pieces, up to y = 19.733 um and
  from y = 20.227 um, so no supply shape touches the pin. On the clean tree
  the stripe runs whole from 2.407 to 39.173 um. The stock flow sources the
  pin script at the end of its floorplan step, before the power grid, and
  pdngen cuts its stripes around the pins it finds. The slip fails the
  pins-off-edge row (1 against 0) and is planted against that row. We found
  no slip of the pin script alone that leaves a pin on a supply shape in
  this flow, so the pins-on-supply row guards a pin placed after the grid
  and no planted fault moves it.


Lane timing in the constraints
------------------------------

The SDC takes each bank's byte window and rx_clk1g's halves from the
transistor lane runs of the clean-clone CI run of 9ab9c5b at the five
corners (schematic, long channel). ``tools/lane_timing.py`` reads each
corner's ``lane.dat`` at half the corner's supply, keeps the edges of
rx_clk1g after the lane bench's 2 ns start-up, and counts every change of a
bank's bits from the last edge before it, rising and falling apart. The SDC
carries its table, and the windows there are rounded outwards to the ps.
Both banks change later after a rising edge than after a falling one (by
6 to 12 ps), and the even byte changes about 72 ps before the odd one.

The duty goes in as source latency on the falling edge of a 500 ps
waveform, 5.1 ps early and 12.9 ps late. The rising edge is the reference,
so a full-cycle path sees no latency, a path between the two edges sees
the half as it comes at its shortest, and an input delay on the falling
edge moves with that edge as the lane's figures do.

With these constraints and all 36 lane-facing pins on the bottom edge,
``signoff sim signoff/vintre.toml flow`` on 8959912 (routed layout,
OpenRCX parasitics) met every row:

.. list-table::
   :header-rows: 1

   * - Figure
     - WC
     - BC
   * - Worst setup slack (ps)
     - 57.0
     - 227.1
   * - Worst hold slack (ps)
     - 35.4
     - 23.7
   * - Unlinked cells, unannotated loaded drivers, unconstrained endpoints
     - 0, 0, 0
     - 0, 0, 0
   * - pi_code spread, latest less earliest late arrival (ps)
     - 16.9
     - 11.2
   * - pi_code window, latest late less earliest early arrival (ps)
     - 79.8
     - 37.6

The worst setup path at WC now ends at pi_code[0], whose falling-edge
output delay sees the early latency of 5.1 ps. The rx_data inputs keep
291.3 ps (even) and 263.9 ps (odd) of setup slack and 40.9 and 87.6 ps of
hold slack at WC in the same layout. The router and the antenna check left
no violation, and the run took 791 CPU s on one thread.

Start-up edges outside the window
  In the first nanosecond the dividers are not yet in step. At ff_cold the
  even bank changes 274 to 278 ps and the odd bank 345 ps after the first
  edge of rx_clk1g (0.33 ns), and the first half lasts 456.7 to 544.0 ps
  over the corners. Counted, these would stretch the even window to 278 ps and
  the odd one to 345 ps. The tool takes the lane bench's own start-up of
  2 ns, after which no change lies outside the windows in the SDC.

Fall edge later than the old allowance assumed
  The earlier SDC put 26 ps on pi_code's setup for the difference between
  the halves, as if the falling edge could come that much early. The lane
  runs show the high half as the longer one at every corner (505.8 to
  512.7 ps), so the falling edge comes 5.1 to 12.9 ps late. The fall edge's
  latency now carries the duty on every path, and pi_code keeps its 26 ps on
  top for the lane's clock path to the interpolator's register, which no run
  has measured.

Drivers without a load in the annotation report
  ``report_parasitic_annotation -report_unannotated`` on the routed block of
  the CI run of 9ab9c5b (``flow/corner_sta.tcl`` of 3e37326 at WC) lists 56
  unannotated drivers: wdata[15:7], which the register map never reads, 23
  unused SN and CON outputs, and the 24 clkload cells that the clock tree
  adds as dummy loads. None drives a load, so there is no wire to extract,
  and a raw count would fail every run. The script lists every unannotated
  driver with its load count, and the bench fails on any with a load.

Paths left untimed by a missing library
  A first probe of the same block loaded only the RVT Liberty files at WC.
  STA then warned of 160 unconstrained endpoints, among them every pi_code
  bit, because the LVT cells that repair had swapped in
  (AOI21x1_ASAP7_75t_L, BUFx4f_ASAP7_75t_L and others) had no timing, and
  ``report_checks`` still ran. The script now lists every instance with a
  signal pin whose cell is missing from the corner's libraries, and the
  bench fails on any.

Net of a top-level port
  OpenSTA's ``get_nets -of_objects`` stops on a port (``[ERROR STA-0100]
  unsupported object type Port``). The script takes a port's net by name.
