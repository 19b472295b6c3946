Logic bench
===========

The logic bench runs the RTL in Icarus (``-g2012``) through cocotb 2.1. It has
two modules. ``benches/logic/test_rtl.py`` holds the RTL's own cases, which
drive rx_data directly and are described in the lane logic document.
``benches/logic/test_lane.py`` closes the sequencer's loops around the lane
model, a Python stand-in for everything between the far end and rx_data that
takes its figures from the statistical model at tt. ``make logic`` runs both
modules, and so does the sign-off bench ``logic``. The bench prints every case
with pass or FAIL, then ``failures`` and ``cases``. A failed case is listed as
a miss and the bench still exits 0. It exits non-zero only when it could not
build the RTL or read a results file.

The same lane model serves the model bench, which trains the lane's codes with
the RTL at its own corner, and ``make train``.

Lane model
----------

The lane model (``vintre/lane_model.py``) turns the logic's pins into the
slicers' decisions, one 16-bit word a cycle. It is built on the statistical
model's front end at one corner and one channel. The logic bench takes the
front end from ``tests/cases/front_end_tt.json``, a snapshot of the model's
block runs at tt that ``make snapshot`` writes, so the bench never runs
ngspice. The channels come from ``make channels``.

With data
~~~~~~~~~

For EQ code e and slicer s (even or odd) the sampling instant at phase code
phi is the block runs' clock instant plus the StrongARM's aperture, taken at
phi + d when a drift of d codes is applied. At that instant the pulse response
gives the cursor c and the ISI terms. The ten largest terms are summed exactly
over all 1024 sign patterns, which gives levels L_j. The rest of the terms go
into one Gaussian with the noise (2 mV rms at the pads through the front end),
the jitter (1 ps rms through the pulse's slope) and the coupling's baseline
wander, as the statistical eye does with its small terms. Its rms is sigma.

The slicer's threshold at the slicer input is its offset less its DAC code
times the LSB, and its dead zone is the slicer run's sensitivity. Both edges of
the dead zone are taken back through the LA's limiting (L atanh(v / L)) to
t_lo and t_hi. A stored voltage V on the coupling shifts the linear signal by
-V. Then::

    P(wrong | sent 1) = mean_j Phi((t_hi + V - c - L_j) / sigma)
    P(wrong | sent 0) = mean_j Phi((L_j - c - t_lo - V) / sigma)

A decision inside the dead zone counts as wrong, as in the model's error rate.
Each bit of a word is drawn on its own with the probability for its sent bit,
from a numpy generator with a fixed seed. The probabilities are computed for
all 64 phase codes at once, per EQ code, slicer and threshold, and cached.
The error rate agrees with the model's own statistical eye within 2% at a BER
of 1e-12 on the long channel at tt, and within 2% at rates from 1e-8 to 0.25
on a flat channel (``tests/test_lane_model.py``).

The signal check of the sequencer uses the same probabilities with the DACs
40 codes lower, so a decision is one only where the data exceeds the raised
threshold. The far end sends PRBS7 unless a case asks for PRBS31, from
``vintre/prbs.py``. Bit 2k of a word is the even slicer's and bit 2k + 1 the
odd slicer's.

Without data
~~~~~~~~~~~~

With pd_ctle3 set the model gives the LAs no data. In the lane the last CTLE
stage's off state only attenuates the far end's data, and the model leaves out
what still reaches the slicers. The slicer's input is then the DAC's code
times the LSB less the slicer's offset, v, against the LA's own noise, which
we assume to be 1 mV rms at the slicer input (sigma_n). A silent far end adds
the front end's noise at the current EQ code in power. A decision is one with
probability Phi((v - D/2) / sigma_n), zero with probability Phi((-v - D/2) /
sigma_n), where D is the dead zone, and otherwise the SR latch holds the last
decision. With pd set the slicer clocks stop and every decision holds.

Coupling
~~~~~~~~

A far end that rests at one level in sleep charges the coupling capacitors to
that level through the front end. In the model the stored voltage V at the
slicer input (linear, before the LA's limiting) follows, once a cycle of
T = 1 ns::

    V <- V + (V_far - V) (1 - exp(-T / tau))

V_far is +p_dc or -p_dc while the far end idles high or low, where p_dc is
the level that a long run of ones settles to at the slicer input at the
current EQ code, and 0 while it sends data. tau is 1 / (2 pi f_c) from the
coupling's fitted corner (263 ns at tt). While settle is high, about 10 kohm
shunts each 200 kohm bias resistor, so tau is taken as tau x 10 / 210
(12.5 ns at tt). On the short channel at EQ code 1, p_dc is about 2 V in the
linear domain, far beyond the LA's limit of 318 mV. Without settle, 200 ns of
wake would leave about half of it and close the eye.

Clock and phase steps
~~~~~~~~~~~~~~~~~~~~~

rx_clk1g keeps toggling in sleep, because pd gates only the LA and DAC tails
and the slicer clocks (``make sleep`` shows it on transistors). The lane model
watches pi_code on every cycle. A change of more than one code (modulo 64), or
a change fewer than 4 cycles after the previous one, is recorded as a short
cycle of the dividers, and the harness cuts the next low half of rx_clk1g to
125 ps. Changes while rst_n is low are not counted, because reset clears the
phase code at once and holds the logic.

Offsets
~~~~~~~

In the logic bench the even and odd slicers have thresholds of +23 mV and
-31 mV at the slicer input, so the trim has work to do (codes of about +11 and
-15 with the LSB of 2.04 mV at tt). The model bench and ``make train`` use the
front end's own offset for both slicers.

Driver
------

``benches/logic/lane_harness.sv`` holds the logic with everything the lane
would do digitally. It generates rx_clk1g, puts each byte on rx_data 250 ps
after its clock edge (the earlier byte after the rising edge, so the falling
edge takes it into word[7:0]), and runs the register port from a mailbox at the
falling edge, with addr resting on STATUS. cocotb wakes once every four cycles
on the harness's frame strobe. It reads every code, the phase code of each of
the last four cycles and STATUS in one vector, and writes the next four words
in one 64-bit write. A code change therefore reaches the data within four
cycles, about as late as the demux and gearbox would deliver it, and well
inside the sequencer's 8 cycles of settling after a phase step. The driver is
``vintre/lane_driver.py``, and the training, sleep and wake steps are in
``vintre/training.py``.

Cases
-----

Each case has its own fixed seed. The wake cases continue from the lane that
``cold_training_short`` trained, and train it again if it is not trained.
``wake_times_out`` leaves that lane in FAIL, so it runs after the other wake
cases.
Every wait has a watchdog by cycle count (120,000 cycles for a cold training,
4,000 for a wake, 8,000 for a slow wake), and its expiry fails the case.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Expected outcome
   * - cold_training_long
     - trained on the long channel, with the trim and the codes judged as
       below, and CYCLES within 32 cycles of the bench's own count
   * - cold_training_short
     - the same on the short channel
   * - wake_from_idle_high
     - in sleep pd is high, trained stays set, rx_clk1g keeps running and
       every code reads back unchanged. The far end idles high for 3,000
       cycles, so the stored voltage is at least half of p_dc. After the wake
       write the lane is trained again without the slow-wake flag, and the
       checker counts no error in the next 2,000 cycles (32,000 bits)
   * - wake_from_idle_low
     - the same with the far end idle low
   * - wake_after_drift
     - the sampling instants move by 5 codes in sleep. The wake sets STATUS[7]
       (slow wake), ends trained and counts no error in 2,000 cycles
   * - wake_times_out
     - after 200 cycles of sleep and the wake write, the sequencer's timer is
       written with 200 from the bench, past the end of the wake's settling.
       FAIL with cause time-out follows 56 cycles later (up to 4 more for
       STATUS to reach the harness), and FAIL_STATE reads 12 (WAKE)
   * - silent_far_end
     - FAIL with cause loss of signal, STATUS[6] set and FAIL_STATE 4
       (SIGNAL)
   * - no_window
     - on the long channel's S21 squared (about 36 dB at 8 GHz, with its full
       low-frequency swing), which the model opens at no EQ code, FAIL with
       cause no window after the whole sweep and FAIL_STATE 9 (LOCK)
   * - phase_steps
     - over every training and wake run above, no phase step larger than one
       code or closer than 4 cycles to the previous one, more than 1,000 steps
       seen, and no code or STATUS read as X or Z

Trained codes are judged against the lane model at the trimmed thresholds. A
phase code is clean at an EQ code when the model gives at least a 99% chance
of a 1024-bit check without error. The clean run that holds the trained phase
at the trained EQ code must be within 3 codes of the widest run at any EQ
code, and the phase must lie at least a quarter of that run's width inside it.
Each DAC code must be within one code of the slicer's offset over the LSB.
With 64 codes for one clock period, each EQ code has two runs, one for each
bit of the pair, and either may be trained.

Results and CPU
---------------

``signoff sim signoff/vintre.toml logic --corner tt`` ran all 27 cases (17
of test_rtl and 10 of test_lane) with no failure in 60.5 CPU s, and ``make
logic`` ran them in 51.8 CPU s. Before the four time-out cases, the same
sign-off run took 66.6 CPU s for 23 cases and the clean-clone CI run of
0e896cb took 72.6 CPU s. Earlier runs with 20 cases took 54.4, 82.3, 75.5 and
89.4 CPU s with the same outcomes, so the figure moves by more than half from
run to run on this machine. The time-out cases cost about 1.6 s of simulation
between them, because each one skips its state's wait. The lane cases' times
below are the simulator's wall-clock seconds from the 27-case sign-off run's
cocotb summary. A cold training is about 80,000 cycles, and Icarus spends
most of its time in the RTL and the harness, about 125 us a cycle with data
toggling.

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome at tt
     - Seconds
   * - cold_training_long
     - trained in 80.34 us, EQ 8, phase 29 (window 16 to 42), DACs +11 and -15
     - 10.7
   * - cold_training_short
     - trained in 80.32 us, EQ 1, phase 38 (window 24 to 52), DACs +11 and -15
     - 9.8
   * - wake_from_idle_high, wake_from_idle_low
     - stored voltage +-1.97 V (linear), woken in 0.794 us, no error in
       32,000 bits
     - 2.2, 2.4
   * - wake_after_drift_of_four
     - drifts of +4 and then -4 codes on the window of 29, woken in 1.090 and
       1.646 us with no slow wake and no error
     - 1.0
   * - wake_after_drift
     - slow wake in 6.22 us, locked at phase 33, no error in 32,000 bits
     - 1.0
   * - wake_times_out
     - FAIL, time-out, 59 cycles after the timer write, FAIL_STATE 12
     - 0.03
   * - silent_far_end
     - FAIL, loss of signal, after 4,356 cycles, FAIL_STATE 4
     - 0.4
   * - no_window
     - FAIL, no window, after 80,148 cycles, FAIL_STATE 9
     - 8.4
   * - phase_steps
     - 3,561 phase steps, none too large or too close
     - 0

Model bench and make train
--------------------------

The model bench (``vintre/bench.py``) builds the front end from its block runs
at its corner, writes it to its run folder and runs
``vintre/training_bench.py`` in Icarus. The RTL trains the long channel, then
trains the short one, sleeps with the far end idle high and wakes. train_us is
the long channel's time from the train write to trained, and wake_us the short
channel's time from the write that clears sleep to trained, both as the
harness counts them in cycles of 1 ns. The short channel's PRBS31 run of 10^6
bits and the long channel's bathtub use the codes that the RTL found.
``vintre.bench.rtl_codes`` gives the long channel's codes for the lane bench.

.. list-table::
   :header-rows: 1

   * - Model bench (``signoff sim signoff/vintre.toml model``)
     - tt
     - ss_hot
   * - train_us, long channel
     - 80.21
     - 80.27
   * - wake_us, short channel, far end idle high in sleep
     - 0.794
     - 0.79
   * - Long channel EQ and phase code
     - 8, 60
     - 8, 18
   * - Short channel EQ and phase code
     - 1, 38
     - 1, 26
   * - short_errors in 10^6 bits of PRBS31
     - 0
     - 0
   * - cpu_s of the whole bench
     - 224.8, 229.9
     - 182.2

At tt the same bench took 235.8 CPU s with the model's own search in place of
the RTL. The second tt figure is from the run with single-threaded BLAS in the
simulator. The RTL runs add about 56 CPU s a corner, as the design notes record,
and the bench stays within the plan's 5 CPU minutes a corner.

``make train CORNER=tt CHANNEL=long`` prints train_us and wake_us for one
channel and draws the trace below: the EQ code, the phase code and the lane
model's bit errors per 16 ns against time, with the sleep and wake writes as
dashed lines. With block runs that carry junction areas on every device, it
printed train_us = 80.318 and wake_us = 0.774. The RTL from before FAIL_STATE
and the gearbox's reset change wrote the same training record and trace from
the same block runs, so neither change moves the training or the wake.

.. image:: img/training_trace.png
