Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked through with the
plan's own numbers and came with a failing case. The fix is now part of the
architecture, and the last column names the test or run that covers it.
"Not run yet" marks a test that comes with a later part of the lane.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Sleep stopped the interpolator, clock buffers and dividers, so rx_clk1g
       stopped and the register write that ends sleep was never clocked in.
     - serious
     - ``pd`` gates only the LA and DAC tails and the slicer clocks. The clock
       path and dividers stay on, and ``pd`` resets to 0.
     - Transistor run with ``pd`` set (``make sleep``): rx_clk1g keeps
       toggling while the LA and DAC current falls. The logic bench's cases
       ``wake_from_idle_high`` and ``wake_from_idle_low`` take rx_clk1g from
       the lane model, which keeps it running in sleep as the transistor run
       shows: every code is kept through sleep and the wake ends error-free.
   * - 2
     - ``pd`` also gated the CTLE and bias. On wake the last CTLE stage's
       outputs moved 0.21 V and recovered with a 212 ns time constant, so wake
       took 2.3 us.
     - serious
     - Termination, CTLE, coupling bias and bias block stay on in sleep.
     - Wake run on transistors (``benches/blocks/frontend_wake.sp``) from
       both idle levels: each LA input within 0.15 mV of rest 200 ns after
       ``pd`` falls, at the five corners and the four crossed corners, with
       the coupling's ``settle`` switch of case R4.
   * - 3
     - Wake walked the whole phase window, 2.2 us on the short channel's
       window of about 26 codes.
     - serious
     - Wake probes each stored edge by at most 4 codes (10 probes, about
       0.9 us). A larger drift gives a flagged slow wake.
     - Wake row from the model on the short channel at every corner (the
       model bench runs the RTL, row wake), and the logic bench's case
       ``wake_after_drift``: a drift of 5 codes sets the slow-wake flag and
       the lane still ends error-free.
   * - 4
     - At ss_hot the CTLE load drop left 0.078 V across the tail, and the
       DAC's current pulled LA stage 2's input below what its pair needs.
     - serious
     - Every load drop, DAC current included, is at most 0.15 V at R x1.15.
       Constant-gm bias on the same kind of resistor. The DAC is a side pair
       inside the first LA stage's tail.
     - Operating-point run of every CML stage (``make headroom``), printing
       each tail's VDS with the DAC at full code in both signs.
   * - 5
     - Boost at code 15 fell to about 15 dB at ss_cold against the 16 dB row.
     - serious
     - 20 dB at typical, and gm x R held by the constant-gm bias.
     - The ``ctle`` bench at ss_hot and ss_cold (row ``boost``).
   * - 6
     - An offset DAC of ±150 mV range gave a 6.4 mV LSB at ff_hot, single
       weights gave about 1 LSB of DNL, and the slicer could not decide the
       last search steps. The residual reached 7 to 12 mV.
     - serious
     - Range ±100 mV, LSB at most 4 mV at the slicer, weights from unit
       instances, and a slicer that resolves 2 mV in 62.5 ps at ss_cold.
     - Offset bench over 16 seeds at every corner (``make offset``, row
       ``offset``). Slicer sensitivity deck at ss_cold
       (``benches/blocks/slicer_sense.sp``).
   * - 7
     - The model's timing left out the clock path, 10 to 15 codes at
       ss_cold, so the trained phase sampled at the eye's edge.
     - serious
     - The model's sampling instant is measured from the bench clock pins to
       the StrongARM's decision, and its data delay from the pads.
     - Lane bench at every corner at the codes and phase that the RTL
       sequencer trained on the model at that corner (rows ``prbs`` and
       ``model_agreement``), printing the model's best phase beside the
       transistors'.
   * - 8
     - Dividers clocked from clk0 loaded the 2 GHz banks before the odd bank
       had its bit, so every bit pair reached the checker swapped.
     - serious
     - Dividers run from clk180, and the load window must hold at ss_cold and
       ff_cold.
     - The lane bench's bit-by-bit comparison, which never searches polarity
       and counts errors on even and odd positions apart (its tests include
       a swapped pair). Demux deck at ss_cold and ff_cold checking bit order.
   * - 9
     - An all-zero stream satisfies both PRBS recurrences, so a silent far
       end could report a full window.
     - minor
     - The checker counts over-long runs as errors and as loss of signal
       (see the second review, case 3).
     - The logic bench's cases ``silent_far_end`` (around the model) and
       ``silent_far_end_fails_with_loss_of_signal`` (RTL alone): FAIL with
       cause loss of signal. A silent far end gives noise-driven decisions
       rather than zeros, so the sequencer also checks the signal's
       amplitude with the DACs moved 40 codes before its sweep.
   * - 10
     - The coupling corner rose to 1.38 MHz at ff_cold, giving about 1.6% rms
       baseline wander with PRBS31.
     - minor
     - 200 kohm and 1.3 pF, at most 0.85 MHz at ff_cold.
     - Model's PRBS31 run on the short channel at every corner (row
       ``short_channel``), with the coupling's high-pass fitted from its own
       AC transfer.

The reviewers found the energy budget (0.60 pJ/b), the return loss (about
12 dB worst, at ss_hot), the training time (about 80 us) and the CI budget
consistent with the plan. The constant-gm bias came after the review, so its
start-up from zero current at every corner is a test of its own
(``benches/blocks/bias_startup.sp``).

Second review
-------------

A second reading of the plan, with no simulation, gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - rx_clk1g is divided from the interpolated clock, so a phase jump
       shortens an 8 GHz cycle (16 codes make it 94 ps) and a binary step
       from code 15 to 16 can briefly select a phase 90 degrees away. A
       divider can then miscount and corrupt the logic's state.
     - serious
     - The interpolator's weights are a thermometer that reverses in
       alternate quadrants, so that each code step switches one unit (built).
       The sequencer must move the phase one code at a time with cycles
       between steps, and change all six code bits on one clock edge.
     - Transistor lane with pi_code walked one code a ns from 60 across 63
       to 0, up to 4 and back, while PRBS7 runs (``make phase-steps
       CORNER=tt``): no rx_clk1g half period under 492.2 ps (shortest
       496.9 ps, periods 997.1 to 1002.9 ps) and 0 errors in 256 bits. The
       logic bench's case ``phase_steps`` checks every pi_code change of its
       training and wake runs: one code, at least 4 cycles apart.
   * - R2
     - Binary DAC weights give a DNL sigma of 1.2 LSB at the step from 31 to
       32 with 10 mV of threshold mismatch, so an offset in such a gap leaves
       up to 10 mV after trim.
     - serious
     - Every weight is built from unit instances: 63 one-fin units, each
       degenerated by 64 kohm so that its error is about 4%, grouped 32, 16,
       8, 4, 2 and 1, so the step from 31 to 32 errs by about 0.3 LSB sigma.
       The mirror reference is 8 more units. The DAC is 89 transistors a
       phase.
     - ``make offset CORNER=tt TRANSFER=1`` prints each draw's largest step
       and DNL over 16 seeds: every draw monotonic, worst DNL 0.98 LSB and
       largest step 1.98 LSB, against the 0.5 LSB aim (listed in
       signoff/pending).
   * - R3
     - PRBS31 holds runs of up to 30 zeros, so an all-zero 16-bit word is
       valid. A checker that counts it as an error reports false errors and
       loss of signal, and can split the best phase window.
     - serious
     - Count runs of zeros across word boundaries and flag only those longer
       than the pattern allows (6 for PRBS7, 30 for PRBS31).
     - The logic bench's cases ``prbs31_clean`` and ``prbs31_longest_run``
       (PRBS31 across its run of 30 zeros): no error and no loss of signal.
       The planted fault ``prbs31_run_of_thirty`` must fail the second.
   * - R4
     - A far end that rests at a constant level in idle charges the coupling
       capacitors to a full data level. At ss_hot 56% of it remains when
       wake starts probing, so the first edge shows false errors.
     - serious
     - Switch about 10 kohm across each 200 kohm bias resistor for the first
       200 ns of wake, and model the coupling's stored voltage.
     - Wake run on transistors from both constant levels
       (``benches/blocks/frontend_wake.sp``, nine corners), and with data
       resuming at wake (``benches/blocks/frontend_wake_data.sp``, tt and
       ss_hot, 0.2 to 0.4 mV of offset in data). The sequencer drives
       ``settle`` for 200 cycles at every wait for the coupling, and the
       lane model stores the idle level on the coupling: the logic bench's
       wake cases from both idle levels end error-free.

Review of the first lane
------------------------

The first transistor lane carried PRBS7 through the long channel at all five
corners. Its review read every cell, bench and measurement, and one more
reader worked the changed plan through. Rows 11 to 15 come from reading the
lane, rows 16 to 20 from the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The constant-gm core runs in weak or moderate inversion, so its
       currents go as T/R and every I x R rose about 47% from -20 to 100 °C.
       The DAC's range was 95 mV at the cold corners and about 140 mV at
       ss_hot.
     - serious
     - The DAC's units and the interpolator take a V/R reference. The CTLE
       and LA keep the constant-gm core.
     - Offset bench at every corner (``make offset``, clean-clone CI run):
       worst LSB 1.87 to 2.82 mV at the slicer input. The DAC's I x R stays within -6.4% and
       +6.6% of tt over the five corners (``bias_op.sp``), and both
       references start from zero current within 8.6 ns at the five corners
       and the four crossed corners (``bias_startup.sp``).
   * - 12
     - The DAC fed a split pair onto the first LA stage's loads. The
       heavy-side drop was 202 mV at ss_hot, and the split pair's own
       mismatch added about 16 mV sigma of offset at code 0.
     - serious
     - The DAC is a side pair that steals from its host stage's tail, so the
       load current never depends on the code.
     - ``make headroom`` at ss_hot and ss_cold in CI with the DACs at +63
       and -63, printing each side's drop, the next tail and the DAC
       sources (lowest DAC source VDS 0.144 V at ss_cold). The offset
       bench's untrimmed figure is 59 to 70 mV over 16 seeds.
   * - 13
     - The eye at ss_cold was 51 mV against 60 mV with the CTLE at code 15.
       The LA's gain was about 2.9 and the first CTLE tail had 0.130 V of
       VDS.
     - serious
     - The LA's total gain is at least 3 at every corner.
     - The lane bench at ss_cold and ss_hot (row ``eye_height``): 487.7 and
       534.8 mV at the model's codes. The LA's gain is 4.0 to 5.4 over the
       corners and 3.24 at x_ss_hot_rc_low (``la_ac.sp``), and the first
       CTLE tail keeps 0.180 V at ss_cold.
   * - 14
     - The eye was taken at the clock buffer's crossing, and the phase code
       was centred on the transistors' own eye, so the eye figure was the
       best-phase eye.
     - serious
     - The eye is taken at the slicer's effective sampling instant, and the
       eye rows hold at the phase chosen on the model.
     - The lane bench prints ``eye_mv`` at the phase chosen on the model,
       beside ``eye_best_mv`` and ``eye_best_phase_ps`` (best phase within
       4.8 ps of it at every corner).
   * - 15
     - The demux and divider nets of the hand SPICE carried no wire load.
     - minor
     - Every local net carries cwire, in the hand SPICE as in the cells.
     - ``lane/demux.spice`` loads every local net.
       ``benches/blocks/demux_window.sp`` kept the load window then
       (margins 13.3 ps and 25.9 ps at least), and row J3 below replaced
       that window with a retimed load. ``make wires``
       reruns every transistor row with cwire doubled (README).
   * - 16
     - A V/R bias on the LA would hold its swing but spread its gain by 1.5
       from ss_hot to ff_cold, and the untrimmed offset with it. At ff_cold
       63 steps of 4 mV covered only 2.4 sigma.
     - serious
     - The LA keeps the constant-gm core and only the DAC's units take V/R.
       A gain much above 3 needs a seventh DAC bit.
     - Offset bench at every corner: the range covers 2.76 to 3.16 sigma of
       the untrimmed offset, short of 3.5 (listed in signoff/pending with
       its attempts), while every seed trims to 2.38 mV or less.
   * - 17
     - With the DAC's host stage held to a 0.15 V drop, a range of about
       100 mV at that node left its pair 47 mV of I x R, a gain below 1.
     - serious
     - The host stage counts half the DAC's range in its drop, and the rule
       is the next tail's VDS of at least 0.1 V at full code in both signs.
     - ``make headroom`` at ss_hot and ss_cold in CI fails below 0.1 V of
       any tail. Lowest tail 0.116 V (ss_cold, interpolator sign buffer).
       The LA's second-stage tails keep at least 0.199 V at full code.
   * - 18
     - One LSB of 4 mV, half an LSB of DNL and the slicer's 2 mV already make
       8 mV. A shared mirror reference shifts every unit of a DAC together by
       about 12% a draw.
     - serious
     - LSB at most 3 mV for the worst draw, and the DAC's mirror reference
       built from unit instances.
     - Offset bench over 16 seeds at every corner (row ``offset``): at most
       2.38 mV after trim, and the worst LSB is 2.82 mV (ff_cold). The bias
       core's K of 64 and the DAC's groups of 16 units hold the LSB within
       1.78 to 2.82 mV over the draws at ff_cold.
   * - 19
     - The CI budget assumed 8 CPU minutes a lane corner against 20 to 25,
       and an offset search run as a transient would cost about 50 CPU
       minutes a corner.
     - serious
     - The offset bench takes the LA and DAC offsets from operating points
       and the slicer's from a short slicer run. No fault reruns the lane,
       and the lane's cost per bit comes down.
     - The lane simulates 205 bit times at 3.6 to 5.4 CPU s a bit time in
       the clean-clone CI run of 433361d (listed in signoff/pending), and the
       offset bench takes 73 to 103 CPU s a corner. No fault reruns the lane, and the
       clean-clone CI run's CPU time is in the README.
   * - 20
     - The long channel took code 14 at tt and 15 at both slow corners. With
       R and C both at x0.85 every CTLE zero moves up by about 38%, so no
       code is left to win the boost back.
     - serious
     - The long channel needs no more than about code 12 at tt, and the
       code range reaches past it.
     - ``make eq-search``: the long channel takes code 7 to 11 at the five
       corners and at most 13 at the four crossed corners
       (x_ss_hot_rc_low). The RTL trains EQ code 8 or 9 on the model at the
       five corners, and the lane runs at those codes with 0 errors.

Review of the logic
-------------------

The logic as built changed the plan in three places: a self-synchronous
checker with only a run-of-zeros rule, a signal check after the trim, and the
wake's probe rules. One reviewer, who had the specification, the plan's logic
section, the logic's document and the RTL, worked its sequences through in
Icarus with simple slicer models of its own. Each row below came with a
failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The two windows of a bit pair are 32 - W codes apart, 3 codes for the
       short channel's window of 29. After a drift of 4 codes one stored edge
       lies in the other bit's window, its probes stay clean, and the wake
       became a slow wake of 5.6 to 6.3 us against the 2 us row.
     - serious
     - The right edge is probed from its stored code moved as far as the
       left edge moved. A left edge lost this way is probed again after the
       right edge, moved as far as the right edge moved.
     - Logic bench case ``wake_after_drift_of_four`` on the short channel's
       window of 29 codes: drifts of +4 and then -4 wake in 1.09 and 1.01 us
       with no slow wake and no error. The reviewer's model gave 1.09 and
       1.65 us on a 29-code window.
   * - L2
     - The signal check clamped the lowered DAC at -63. A slicer trimmed to
       -50 moved only 13 codes, so noise alone gave about 9.5 ones in 64 and
       a silent far end passed the check in 28 of 40 draws, to fail with no
       window after 80 us.
     - minor
     - A DAC with no room below moves 40 codes up and counts zeros, over 256
       decisions with a limit of 32.
     - RTL case ``noisy_silent_far_end_fails_with_loss_of_signal`` (three
       seeds), which the clamped check fails. The reviewer's model gave loss
       of signal in 40 of 40 draws, also at 26.7 LSB rms.
   * - L3
     - Flipping the one after PRBS7's run of six zeros makes a run of 12: the
       checker counts 8 errors and one wrong bit set STATUS[6] in a locked
       lane.
     - minor
     - The run rule still counts errors and flags its word, and STATUS[6]
       needs four flagged words in a row, more than one wrong bit can give.
     - RTL cases ``prbs7_run_of_seven`` (STATUS[6] clear) and
       ``stuck_low_far_end_raises_loss_of_signal`` (96 zeros set it).
   * - L4
     - A manual write sampled on the edge of a sweep's last step returns
       eq_code from 1 to 0 and pi_code by one code on the next edge.
     - minor
     - None in the RTL, because every move stays one code. The logic's
       document says that manual mode holds the codes of the cycle before and
       is best entered at rest.
     - Read of the logic's document.

Review of the lane with junction areas
--------------------------------------

A review of the landed lane read the cells, the hand SPICE, the benches and
the measurement code, and the waveforms of a tt lane run. It found that the
lane's margins rested on two things a design review would not accept, and a
few smaller faults. Rows J1 to J6 are its findings. The lane figures quoted
are from the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - No device carried junction capacitance. The kit's cards leave asej,
       adej, psej and pdej at 0, so a 4-fin nmos_lvt at 0.35 V read 0.045 fF
       of drain capacitance, against 0.18 fF with the junctions of an example
       geometry. With junctions in, the
       StrongARM left 9 of 18 cycles of ``slicer_sense.sp`` unsettled at
       ss_hot, the clock path stopped at x_ss_hot_rc_low, the boost at code
       15 fell to 16.10 dB at x_ss_hot_rc_low and the demux load window
       closed at ss_hot.
     - serious
     - The device symbols set the four values from nfin and nf (a 27 nm fin
       pitch by a 34 nm source or drain, shared between fingers), and
       ``vintre.spice.junctions`` gives the same estimate to hand SPICE and
       Python. The StrongARM is folded (two fingers on a shared drain),
       cml2cmos lost its keepers and was widened, ctle_high's code-15
       degeneration went to 415 ohm with its segments sized for the
       switches, and the demux load was retimed (J3).
     - ``tests/test_junctions.py`` fails on any netlisted, hand-written or
       generated device without the four values, and checks the symbols
       against the Python estimate. Every block deck was rerun at the five
       corners and the four crossed corners (design notes). Boost at code 15
       is 20.45 / 20.55 dB at ss_hot / ss_cold and 17.45 dB at
       x_ss_hot_rc_low. A 2 mV decision takes 43.2 ps at ss_hot with every
       cycle settled. Every lane row in CI holds with the junctions in.
   * - J2
     - The eye row and the model's agreement were read on the LA's clipped
       output. At tt the slicer input swung 558 mV of a 637 mV limit while
       the linear eye at the LA input was 242.5 mV, and the model's eye at
       the LA input, 307 mV, was 27% above the transistors'.
     - serious
     - The lane saves the LA input and prints ``la_eye_mv``. The model's
       front end is split at the LA input. The chain alone at a quarter of
       the far end's swing matched the model within 1.3%, but at full swing
       it gave 260.9 mV against 332.7 mV, so the gap was the CTLE stages'
       compression, not the LA. One tanh for the whole chain left 20.06% at
       ss_hot. Each stage now has its own tanh, fitted to its output
       against its own input in a DC sweep of the stages alone (each limits
       near 261 mV at tt), and the model's waveform passes through every
       stage's transfer and tanh in turn.
     - Rows of the project's own: ``model_la_agreement`` (at most 20% at
       every corner) and ``la_eye`` (printed), beside the locked
       ``model_agreement``. The lane bench also prints the LA-input eye at
       the slicer's instant less the LA's delay measured in the lane. In the
       clean-clone CI run of 433361d the model was within 1.0 to 9.0% of
       the transistors at the LA input and 3.1 to 11.7% at the slicer input.
   * - J3
     - The demux load window was never measured in the lane. At ss_hot the
       2 GHz load edge came 6.3 to 7.4 ps before the even bank's next edge,
       and the words came out right only because the shift flops'
       clock-to-Q won a hold race. The block bench drove the divider from
       ideal pulses and read twice the lane's late margin.
     - serious at ss_hot
     - Each bank loads on the falling edge of its own clock, once in four
       cycles, so half a period separates the load from the shifts on either
       side. A flop on dclk180 retimes the divider's output, which gives the
       dividers a whole 125 ps. ``demux_window.sp`` drives the divider and
       the banks through clkbuf, loaded as in the lane.
     - The lane bench prints ``load_early_ps`` and ``load_late_ps``, the
       worst setup and hold spacing at the load flops over every word, held
       at 10 ps or more by rows of the project's own at every corner.
       ``demux_window.sp`` gives at least 64.1 / 50.9 ps at the nine
       corners. Both banks now take clk2g on dclk180 a whole period after
       it leaves, and every enable transfer keeps at least 10 ps of setup
       and hold slack at the nine corners (10.1 ps of hold at ff_cold).
   * - J4
     - 127 is odd and 144 bits were compared, so each slicer checked 72 of
       the 127 positions and only 17 were checked by both.
     - moderate
     - The lane bench prints the positions each slicer compared, and
       ``make lane BITS=N`` runs a longer pattern. CI keeps 127 bits for its
       time.
     - 254-bit lane runs at ss_cold and ss_hot (README) compare every
       position on both slicers.
   * - J5
     - No logic case reached a time-out, because every normal exit comes
       first on the same timer, and after a time-out STATUS showed the FAIL
       state, so the state that timed out was lost.
     - moderate
     - A FAIL_STATE register (address 9) keeps the state in which the last
       training or wake failed.
     - Logic bench cases ``trim_wait_times_out``, ``trim_step_times_out``,
       ``check_times_out`` and ``wake_times_out`` write the sequencer's timer
       past the state's exit from the testbench and expect FAIL with cause
       time-out and the stalled state in FAIL_STATE.
   * - J6
     - Smaller items. The gearbox's falling-edge flops had an asynchronous
       reset, which ASAP7's cells lack. The CTLE's degeneration switches
       measured 189 and 504 ohm at tt against the 157 and 392 ohm the
       segments assumed. The aperture offset was read with a 312 ohm source
       and 100 mV steps. The lane model's LA noise was a fixed 1 mV. The
       timing margin was quantised to the bathtub's 2 ps grid.
     - minor
     - early_byte has no reset (word still has). Every segment is sized with
       its switch's resistance measured at tt. The aperture is measured
       with the LA at full swing driving the StrongARM (5.09 ps at tt, 2.57 to
       6.45 ps over the locked corners). The LA's noise comes from a
       ``.noise`` run at each corner (3.30 mV rms at tt). The 1e-12 crossing
       is interpolated in log BER between grid points.
     - ``reset_outputs_known`` and Yosys (8 plain falling-edge flops, no
       latch), and the flow bench, whose synthesis maps all 3061 cells to
       the kit's Liberty (the early byte as 8 DFFLQx4) and which fails on
       any cell left unmapped; ``frontend_chain.sp`` prints each switch's
       resistance; the model bench's slicer run; ``la_noise_mv`` in the
       model bench; a test of the bathtub's interpolation.
   * - J7
     - The cards also set no outer gate fringe, so a 3+3-fin inverter loads
       its input with 0.35 fF where the kit's INVx1 Liberty view has 0.62 fF.
       With the overlap raised to match, the boost at code 15 fell from 19.24
       to 17.73 dB at ss_hot and the LA's bandwidth from 36 to 16 GHz.
     - serious
     - ``make fringe`` reruns every transistor row with 15.06 aF a fin on each
       side of every gate, outside CI. The passive and DC rows hold, but the
       clock path (ss_hot), the slicer's latch (both slow corners) and the
       demux's gated load (ss_cold) fail, and the model's agreement misses at
       tt and ff_hot. Since the demux's enables were retimed (J3) the lane
       at ss_cold carries PRBS7 with the fringe. cml2cmos's second stages now
       take their own feedback, so a common-mode step on a code change no
       longer stops the clock, but with the fringe the phase sweep at ss_hot
       and ss_cold still loses 3 to 6 edges on code steps and is not
       monotonic. The slicer's latch is now driven from both StrongARM
       outputs and settles within 61 ps at ss_hot with the fringe, and the
       lane bench with the fringed header at ss_hot carries PRBS7, but the
       offset bench's confirming run still ends unsettled at both slow
       corners on seeds trimmed to within 0.25 mV. The model's agreement is
       not mended.
     - The fringe table in the README, from the clean clone of a460f10 after
       its CI run, the lane rerun at both slow corners in the clean clone of
       e00acf2, ``clock_phase.sp`` with the fringe header, and the slicer's
       runs with the fringe header (design notes, Slicer regeneration with
       the gate fringe). The item is
       open in ``signoff/pending`` (``fringe_slow_corners``).

Review of the clock path's steps
--------------------------------

A review of the landed lane read the clock path, the front end, the model and
the logic, and ran short block decks of the interpolator, cml2cmos and the
LA. The plan's clock path, its bathtub and the step bench changed, and a
reviewer who had only the specification and the changed plan worked them
through. Rows K1 to K8 come from the review and K9 to K11 from that
reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - A one-code step (35 to 36) at ss_hot with the gate fringe. The
       decoder's line h1 crossed 50% 220 to 224 ps after the code bits
       changed and its complement at 95 to 103 ps, because each line drove
       about 96 fins of switch gate from a 1-fin gate. Unit 0's tail fell
       from 0.28 to 0.015 V with both switch networks off, the output common
       mode rose 11 mV, and clk0 and clk180 each lost an edge. On the plain
       cards the tail still fell to 0.024 V.
     - critical
     - The decoded lines are registered in pi on the falling edge of
       ``code_clk`` (rx_clk1g in the lane), nine ``dff`` flops. Each line
       and its complement come from a pair of NAND-fed drivers that wait
       for each other and end at a fanout of about 4, so the rising line
       always moves first and the pair crosses above 0.6 V.
     - The step bench at every corner in CI (``step_lost_edges``,
       ``step_period_error``, ``step_tail_min``); ``clock_phase.sp`` at the
       five corners (design notes, Interpolator code register).
   * - K2
     - The code bits reached a combinational decoder with no register, so
       any skew among them passed the interpolator through other codes, up
       to 15 away where c4 flips every weight line.
     - serious
     - As K1. The code bits may arrive with any skew in the half cycle
       before the register samples, and the logic's constraints hold
       pi_code to the register's setup and hold on that falling edge.
     - The step bench's code bits, each up to 5 ps from the others, and its
       check that none changes within 200 ps of the sampling edge; the
       phase-step run on the transistor lane (``make phase-steps``) with
       the bits skewed.
   * - K3
     - cml2cmos converted each side on its own through AC coupling, so the
       interpolator's common-mode step (about half its 20 mV a side at
       ss_hot) moved both trip points, and clk0 and clk180 were not
       complementary by construction.
     - critical
     - A mirror-loaded pair on the interpolator's V/R reference rejects the
       common mode. Its output is AC-coupled into one inverter biased at its
       own trip point, and an inverter splitter with a cross-coupled pair
       makes both clocks from that node.
     - ``cml2cmos_cm_step.sp`` (a 12 mV common-mode step, no edge lost) and
       the step bench's lost edges and period error.
   * - K4
     - No bench stepped the code at a slow corner, with skew, or in CI.
     - serious
     - The step bench (``vintre/step_bench.py``), a sign-off bench at
       every corner with rows of the project's own.
     - The step bench in CI.
   * - K5
     - The LA's gain at 8 GHz was 0.894 of DC at x_ff_cold_rc_high, set by
       the pole between its stages.
     - moderate
     - 25 fF x cspread across the second stage's degeneration puts a zero
       on that pole. The gain at 8 GHz is 0.954 to 0.992 of DC at the nine
       corners with no peaking over the whole LA.
     - ``la_ac.sp`` and ``la_step.sp`` at five and four crossed corners
       (design notes, Bandwidth with junctions at the fast corner with
       high R).
   * - K6
     - The timing margin came from the linear pulse, where an odd limit
       placed after the chain cannot move a zero crossing. Eye width at
       ss_hot on the lane's own record: transistors 0.824 UI, the
       stage-by-stage waveform 0.816, the linear basis 0.936.
     - serious
     - The bathtub and the margin come from one period of PRBS15 through
       each CTLE stage's transfer and limit, the coupling and the LA, with
       the noise of the pads and the LA's own ``.noise`` figure added in
       power and the jitter through each sample's slope.
     - The model bench's ``margin_ui`` at every corner and
       ``tests/test_model.py`` (design notes, Bathtub from the
       stage-by-stage waveform).
   * - K7
     - The StrongARM and SR latch regenerated too slowly at ss_hot with the
       gate fringe: one aperture decision was 101 mV from its rail 61 ps
       after the clock against 66.5 mV, so the lane never ran.
     - serious
     - The SR latch is driven from both StrongARM outputs, the input pair
       is 3 fins x 4 and the outputs are shorted in reset.
     - ``slicer_sense.sp`` and the model bench's slicer run at the five
       corners and with the fringe at both slow corners (design notes,
       Slicer regeneration with the gate fringe).
   * - K8
     - Smaller items. The README said the margin included the LA's noise
       when it did not, the slicer's offset, dead-zone and timing decks
       drove it through the LA's old 312 ohm, and the constraint comments
       and README gave rx_clk1g's halves as 5 ps apart where the lane
       shows 13 to 26 ps.
     - minor
     - The margin adds the LA's noise, the slicer decks drive through
       950 ohm x rspread, the LA's loads, and the comments give the
       lane's figures. Each rx_clk1g half of the phase-step run is judged
       against its own value at rest.
     - The model bench's noise lines; ``tests/test_slicer_run.py``;
       ``tests/test_phase_steps.py``.
   * - K9
     - A differential first stage in cml2cmos has about 14 mV sigma of
       offset (20 mV with a mirror load) against 40 mV at ss_hot, so driving
       one rail-to-rail node directly would set its duty to 75% at 2 sigma.
     - serious
     - The stage's output is AC-coupled into the self-biased inverter, and
       the mirror's output device takes its gate through 20 fF, so the
       pair's offset moves no bias.
     - The step bench's ``clock_spacing`` over 8 seeds at every corner.
   * - K10
     - Once the lines are registered, a bench that clocks the register at
       an arbitrary phase never switches them at the interpolator's output
       crossing, where a lost edge is decided.
     - serious
     - The step bench clocks the register from its own dividers' rx_clk1g
       through a bench delay at four points over a half period, and skews
       each line against its complement both ways with capacitors of 0.6
       of its gate load.
     - The step bench (``step_skew_added_ps`` and ``step_overlap_min_ps``).
   * - K11
     - Matched edges on a line and its complement cross at VDD/2 (0.333 V
       at ss_hot), where neither switch carries the unit's current, so the
       tail still collapses for a shorter time.
     - minor
     - As K1: the drivers make before they break.
     - ``step_tail_min`` at every corner.

Review of the release
---------------------

A review of the release candidate read the benches' run folders, the logic
flow, its constraints and the records, and a reviewer who had only the
specification and the plan worked through the logic and the flow. Rows R1
to R7 come from the review, R8 and R9 from that reviewer, and R10 from a
later reading of the documents against the front end's schematic. Rows marked
open are not built in this tree and stand in ``signoff/pending`` where they
are figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The model and lane benches shared block runs through a store keyed
       by a hash of the deck, so a model row could come from runs made in
       the lane bench's folder. The hash covered no simulator or model
       binary, and every fault's copy inherited the store.
     - serious
     - The store is gone. Each bench simulates the block decks it reads in
       its own folder, and a finished set is marked with the command that
       made it, so ``--reuse`` and ``make snapshot`` read only their own.
     - ``tests/test_block_runs.py``; the CPU time of the clean-clone CI
       run.
   * - R2
     - The planted core of 20 by 20 um stopped the flow at global
       placement, which sign-off counts as no catch, and a pin slip inside
       the core read 0 violations in the flow bench.
     - serious
     - The floorplan bench reads the floorplan's utilisation and the pins
       off the die edge, on a supply shape or not where the pin script puts
       them. The core slip fails the utilisation row (at most 50%), and the
       pin slip is a second layout fault, ``pin_on_supply``. The power grid
       is built after the pins and cuts its VDD stripe around the slipped
       pin, so that fault fails the pins-off-edge row.
     - The floorplan bench and both layout faults in CI.
   * - R3
     - The flow took 1387 to 1986 CPU s, with every flop on ASAP7's
       set-and-reset cell and 20 Liberty files read at every step.
     - moderate
     - Open. The flow took 747 CPU s in the clean-clone CI run of 9ab9c5b
       against an aim of 12 minutes (``flow_cost`` in ``signoff/pending``).
       The reset policy and a phase arithmetic registered for RVT alone are
       not built.
     - The flow bench's ``cpu_s``.
   * - R4
     - The SDC gave one window of 200 to 300 ps for both bytes of rx_data
       and 10 ps of uncertainty for a duty error of 13 to 26 ps, and only
       rx_data and rx_clk1g were placed by the pin script.
     - moderate
     - Each bank of rx_data has its own input window after each edge, and
       the falling edge's source latency carries the duty, both measured by
       ``tools/lane_timing.py`` in the lane runs of 9ab9c5b. Every
       lane-facing pin lies on the lane's edge, each bus side by side, and
       the bench prints pi_code's arrival spread (16.9 ps at WC).
     - The flow and floorplan benches in the clean-clone CI run of 7a05c9b
       (setup 57.0 ps, hold 23.7 ps, 0 pins off the edge or moved).
   * - R5
     - The routed timing could be partial without failing: an unannotated
       net, an instance with no Liberty cell or an unconstrained endpoint
       each leave an optimistic slack.
     - moderate
     - ``corner_sta.tcl`` reports all three at each corner, and the flow
       bench fails on any.
     - ``tests/test_flow_bench.py``, a written case for each.
   * - R6
     - The datasheet credited the statistical eye and the training trace to
       a run that did not draw them, and the README said that later commits
       changed only documents.
     - moderate
     - ``make record`` now runs ``make stateye`` and ``make train`` in the
       clean clone after its CI run and stops on a missing plot, and the
       README gives each figure with the run that made it.
     - ``make record`` and ``make datasheet`` from the final clean clone.
   * - R7
     - The lane's start at ss_hot and ff_hot cost about 300 CPU s, a 20 ns
       transient after Newton's method, gmin stepping and source stepping
       had failed.
     - moderate
     - Every deck with the clock path's flip-flops goes straight to a
       transient start in 5 ps steps for 12 ns, and the lane runs in 1.5
       ps steps. The lane's deck took 344 to 374 CPU s a corner in the
       clean-clone CI run of 9ab9c5b, 1.7 to 1.8 s a bit time.
     - The lane bench at every corner in CI (design notes, Transient start
       with no Newton step).
   * - R8
     - CI's budget rested on a flow saving no run had shown, within the
       lanes' run-to-run spread of about a fifth.
     - moderate
     - The clean-clone CI run of 7a05c9b, with every bench on its own block
       runs and all five faults, took 134.3 CPU minutes against an aim of
       150 and a budget of 180 (117.5 for 9ab9c5b, before both).
     - The clean-clone CI run's CPU time, in the README.
   * - R9
     - With no reset at all, a counter or the generator's history stays
       unknown in Icarus, and a synchronous reset that ends before
       rx_clk1g starts leaves those flops unknown.
     - moderate
     - Open. Every flop still has an asynchronous reset.
     - The reset test in Icarus, once the reset policy is built.
   * - R10
     - The documents left the pads' common mode unstated and said that
       pd_ctle3 keeps all data from the slicers during the trim.
     - minor
     - The README, the datasheet and the logic documents now state both.
     - None, documents only.
