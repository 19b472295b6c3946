Lane logic
==========

The logic takes the demux's bytes, checks them against PRBS7 or PRBS31, and
drives every code of the lane. It is synthesisable SystemVerilog in ``rtl/``,
one module a file, and every flop runs on rx_clk1g (1 GHz). The gearbox's low
byte is the only flop on the falling edge and the only one without a reset.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``vintre_logic``
     - top, reset synchroniser, wiring
   * - ``gearbox``
     - two bytes a cycle into one 16-bit word
   * - ``prbs_check``
     - self-synchronous checker and the ERRORS count
   * - ``regs``
     - register port and control bits
   * - ``sequencer``
     - training, sleep, wake, manual mode, phase walk, time-outs
   * - ``prbs_gen``
     - word-parallel generator of the same sequences, which replaces the
       received words on ``word`` while CTRL.pattern is set

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - rx_clk1g
     - in
     - 1
     - 1 GHz clock from the lane
   * - rst_n
     - in
     - 1
     - reset, asserted asynchronously, released after two rising edges
   * - rx_data
     - in
     - 8
     - demux bytes, changing 250 ps after each edge of rx_clk1g, earliest bit
       in bit 0, even bits from the even slicer
   * - addr, wdata, write
     - in
     - 4, 16, 1
     - register port, sampled on the rising edge
   * - rdata
     - out
     - 16
     - register at the address sampled on the previous rising edge
   * - word
     - out
     - 16
     - received word, earliest bit in bit 0, or the generator's pattern while
       CTRL.pattern is set
   * - eq_code, pi_code
     - out
     - 4, 6
     - equaliser and interpolator codes
   * - dac_even, dac_odd
     - out
     - 7
     - offset DAC codes, sign in bit 6 and magnitude in bits 5 to 0 (a
       positive code raises the slicer's input)
   * - pd, pd_ctle3, settle
     - out
     - 1 each
     - sleep, last CTLE stage off, coupling settle switch

Data path
---------

The byte present at the falling edge of rx_clk1g is the earlier one. The
gearbox holds it on that edge and registers ``{rx_data, early byte}`` on the
next rising edge, so bit 0 of ``word`` is the earliest bit. For example, bytes
0x12 then 0x34 give the word 0x3412.

The early byte has no reset, because the ASAP7 library has no falling-edge
flop with one. It only holds data, and ``word`` stays in reset across at least
one falling edge after rst_n rises, so an unknown early byte never reaches the
word.

Checker
-------

The checker predicts every received bit from the received bits 6 and 7 places
earlier (PRBS7, x^7 + x^6 + 1) or 28 and 31 places earlier (PRBS31,
x^31 + x^28 + 1), and a bit that differs from its prediction is an error. It
keeps the last 31 received bits across words, so it needs no seed and follows
the bits that move between slicers and words while the sweep moves the phase.
The price is that one wrong bit enters three predictions, so it is counted as
three errors (for PRBS7, at its own place and 6 and 7 bits later).

A silent or stuck-low far end satisfies both recurrences, so runs of zeros are
checked too. A zero that makes a run longer than the pattern allows (more than
6 zeros for PRBS7, more than 30 for PRBS31) is an error, and its word is
flagged as loss of signal. One wrong bit can join two runs, and then it counts
more than three errors (flipping the one after PRBS7's run of six zeros gives
a run of 12 and 8 errors). Runs are counted across word boundaries, and a
PRBS31 word of 16 zeros inside its legal run of 30 is not an error. A bit that
breaks both rules is counted once.

Each word's error count and loss-of-signal flag reach the sequencer two cycles
after the word. ERRORS adds every word's count and stops at 0xFFFF. It counts
during training and sleep as well, so a measurement starts with a write to
ERRORS, which clears it. After reset nothing is counted until three words of
data have arrived, because the history still holds the reset zeros.

Training
--------

Writing CTRL with enable and train set starts a cold training from any state
outside manual mode. The EQ code is 0 and both DACs start at +0.

1. Trim wait. pd_ctle3 is set, which turns the last CTLE stage off and
   attenuates the far end's data at the slicers without removing it, and
   settle is high for the first 200 cycles. The wait is 2000 cycles.
2. Trim search. Both DACs are searched at once in 7 steps. Step 0 keeps the
   magnitude at 0 and takes the sign, and steps 1 to 6 try magnitude bits 5
   to 0. Each step waits 32 cycles and then counts the ones among 64
   decisions of its phase (8 words, even bits for dac_even and odd bits for
   dac_odd). More than 32 ones means the input is above the threshold, so
   step 0 picks a negative sign. A 32 to 32 tie counts as zeros. In steps 1
   to 6 the trial bit stays while the slicer still decides as it did in
   step 0. A magnitude that ends at 63 fails with cause trim.
3. Release. pd_ctle3 is cleared and settle is high for the first 200 cycles
   of another 2000.
4. Signal check. Each DAC moves 40 codes below its trimmed code, so a one
   needs about +40 LSB of data. A DAC trimmed below -23 has no room below, so
   it moves 40 codes up instead and its zeros are counted. Fewer than 32
   counted decisions among 256 (32 words) on both phases fail with cause loss
   of signal. A silent far end gives noise-driven decisions rather than zeros,
   about 30 to 50 mV rms at the slicer, so only the amplitude tells it from a
   closed eye. Data clears 40 LSB in well over 12% of its bits. Otherwise the
   DACs return to their trimmed codes.
5. Sweep. For each EQ code from 0 to 15 the phase walks 0, 1, ... 63, and the
   step from 63 back to 0 goes with the next EQ code. Each phase takes 2
   cycles for the step, 8 of settling and 64 of checking, and it is clean
   when no word in the 64 had an error or loss of signal.
6. Lock. The best EQ code is set, the phase walks to the centre of the best
   window, left + (width - 1) / 2, and the centre is checked for 64 cycles. A
   best width below 4 codes, or errors at the centre, fail with cause no
   window. Otherwise STATUS.trained is set.

The widest circular run of clean phases is tracked as the sweep walks, with no
search at the end. We keep the current run's start and width, the width of the
run that started at phase 0, and the best run so far. A run that ends is
compared with the best, and after phase 63 the open run is joined to the run
from phase 0 and compared too. Only a strictly wider run replaces the best, so
a tie keeps the earlier run and the lower EQ code. If all 64 phases of a code
are clean, the window is 0 to 63 with its centre at 31.

Training adds up to 4352 cycles of trim and signal check, 75,776 of sweep
(16 x 64 x 74) and at most about 210 to walk to the centre and check it, so
it takes about 80.3 us.

Phase moves
-----------

pi_code is a register that moves one code towards its target, the shorter
way round, at most once every 4 cycles, so all six bits change on one edge. A
target exactly 32 codes away is reached downwards. Every state, manual mode
included, sets only the target.

Sleep and wake
--------------

CTRL.sleep is a level. While it is set in the trained state, pd is high and
every code stays. STATUS.trained stays set in sleep. Clearing it wakes the
lane. STATUS.trained is cleared, pd falls and settle is high for 200 cycles,
and then the stored window edges are probed with 8 + 64 cycles a probe.

A probe of the left edge that is clean steps outward (down) and one with
errors steps inward, until the edge shows. Going inward, the first clean code
is the edge. Going outward, the edge is the last clean code before a probe
with errors, so that side can take one probe beyond 4 steps. An edge that has
moved more than 4 codes starts a slow wake. The right edge is probed the same
way, outward being up, starting from its stored code moved as far as the left
edge moved. The two windows of a bit pair are only 32 - W codes apart, 3 codes
for a window of 29, so after a drift of 4 a stored edge can lie in the other
bit's window, where its probes stay clean. A left edge lost that way is
probed again after the right edge, from its stored code moved as far as the
right edge moved, and only a second loss starts a slow wake. The phase then walks to the centre of the two edges
found, and a clean check of 64 cycles sets trained. WINDOW takes the new
edges.

A slow wake sets STATUS.slow_wake, sweeps the 64 phases at the stored EQ code
as in training and locks as in step 6. It also follows errors at the centre
after the edges were found. A window of all 64 codes has no edges, so wake
checks its centre directly.

For a window of 28 codes whose edges have not moved, wake takes about 770
cycles: 200 of settling, four probes, the centre check and the walks between
them. Each code that an edge has moved adds one probe of about 74 cycles.

CYCLES counts in units of 16 cycles from the train write or the wake until
the sequencer rests again (trained or FAIL), and stops at 0xFFFF.

States and time-outs
--------------------

Every state that ends by itself has a time-out counter, cleared on entry and
on each new trim step or probe, and its expiry fails with cause time-out. The
waits, trim steps and checks end on the same counter before their time-out,
so only a corrupted state reaches those. The states that wait for a register
write have none. A state fails on the rising edge where its counter reads the
time-out, so a counter loaded with 2000 between two edges of TRIM_WAIT fails
on the 49th rising edge after the load.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Lasts (cycles)
     - Time-out (cycles)
   * - 0
     - IDLE
     - until a write
     - none
   * - 1
     - TRIM_WAIT
     - 2000
     - 2048
   * - 2
     - TRIM_STEP
     - 41 a step, 7 steps
     - 88 a step
   * - 3
     - RELEASE
     - 2000
     - 2048
   * - 4
     - SIGNAL
     - 65
     - 88
   * - 5
     - MOVE
     - 2 for one code, 4 a code for longer walks
     - 160 (32 codes at 4 cycles, with margin)
   * - 6
     - SETTLE
     - 8
     - 16
   * - 7
     - CHECK
     - 64
     - 96
   * - 8
     - SWEEP_END
     - 1
     - 8
   * - 9
     - LOCK
     - 1
     - 8
   * - 10
     - LOCKED
     - until a write
     - none
   * - 11
     - SLEEP
     - until a write
     - none
   * - 12
     - WAKE
     - 200
     - 256
   * - 13
     - FAIL
     - until a write
     - none
   * - 14
     - MANUAL
     - while CTRL.manual is set
     - none

MOVE, SETTLE and CHECK serve the sweep, the lock, the wake probes and the
centre check, so STATUS shows the same code for each of them.

FAIL leaves every code as it was, clears busy and drops pd_ctle3 and settle.
FAIL_STATE keeps the state in which the sequencer failed, whatever the cause,
because STATUS then shows FAIL itself. For example, a failed signal check
reads 4 (SIGNAL) and a sweep that found no window of 4 codes reads 9 (LOCK).
A lock whose centre check has errors reads 7 (CHECK), as does a time-out in
any phase check. A new train write clears it with the cause and starts
again. Clearing CTRL.enable sends the sequencer to IDLE from any state and
leaves the codes as they are.

Manual mode
-----------

While CTRL.manual is set the sequencer rests in MANUAL and drives eq_code and
both DACs from EQ, DAC_EVEN and DAC_ODD, and the phase walks towards PHASE.
Outside manual mode these write targets follow the driven codes, so setting
manual leaves every code where it was one cycle before, and writes to them are
ignored. Note that a code the sequencer changes on the very edge where manual
is sampled goes back on the next edge (a sweep's last step from EQ code 0 to
1 returns to 0, and the phase moves back by its one code), so manual mode is
best entered from IDLE, LOCKED or FAIL. Reads
of the code registers return the driven codes, so PHASE reads the walking
code, not the target. STATUS.trained reads 0 in manual mode, and clearing
manual returns to IDLE.

Registers
---------

Every register resets to 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
   * - 0
     - CTRL
     - read and write
     - [0] enable, [1] train (a write of 1 with enable starts training, and
       it reads 0), [2] sleep, [3] prbs31 (0 selects PRBS7), [4] manual,
       [5] pattern (word carries the generator's pattern)
   * - 1
     - STATUS
     - read only
     - [0] trained, [1] busy, [2] fail, [5:3] fail cause (0 none, 1 trim, 2
       no window, 3 time-out, 4 loss of signal), [6] loss of signal, [7] slow
       wake, [12:8] sequencer state
   * - 2
     - EQ
     - write in manual mode
     - [3:0] eq_code
   * - 3
     - PHASE
     - write in manual mode
     - [5:0] pi_code
   * - 4
     - DAC_EVEN
     - write in manual mode
     - [6:0] dac_even, sign in bit 6
   * - 5
     - DAC_ODD
     - write in manual mode
     - [6:0] dac_odd, sign in bit 6
   * - 6
     - WINDOW
     - read only
     - [5:0] left edge, [11:6] right edge, [15:12] EQ code
   * - 7
     - ERRORS
     - read only, a write clears
     - saturating error count
   * - 8
     - CYCLES
     - read only
     - last training or wake, in units of 16 cycles
   * - 9
     - FAIL_STATE
     - read only
     - [4:0] state in which the last training or wake failed, coded as in
       STATUS[12:8] (0 until a failure)

STATUS[6] is set by a failed signal check, or by four words in a row with
loss of signal while the sequencer rests outside sleep. One wrong bit joins
two runs of zeros into at most 13 (PRBS7) or 61 (PRBS31), which flags three
words at most, while a stuck or silent far end flags every word. The sweep and sleep are left out,
because bad phases and stopped slicers give long runs of zeros. A write to
ERRORS clears it with the count, and so does a train write.

Reset
-----

rst_n clears the two flops of the reset synchroniser at once, and their
output resets every other flop but the gearbox's early byte asynchronously,
so every output is 0 while rst_n is low. The synchroniser releases the rest
of the logic on the second rising edge after rst_n rises. After reset pd, pd_ctle3 and settle are low,
every code is 0 and the sequencer is in IDLE.

Testbench
---------

``benches/logic/test_rtl.py`` runs the RTL alone in Icarus through cocotb,
with rx_data driven from Python 250 ps after each clock edge.

Every normal exit comes before its time-out on the same counter, so the
time-out cases write the sequencer's timer from the bench through the
hierarchy, past the state's own exit, as a corrupted counter would. The RTL has
no test input for this. The write lands between two rising edges, and the case
counts the edges until the state is FAIL.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected
   * - reset_outputs_known
     - no X or Z on any output during or after reset
   * - gearbox_bit_order
     - the byte sent after a rising edge lands in word[7:0]
   * - pattern_generator_words
     - with CTRL.pattern set, word follows the PRBS7 and then the PRBS31
       recurrence, and the received words return when it is cleared
   * - prbs7_clean, prbs31_clean
     - ERRORS 0 and no loss of signal
   * - prbs31_longest_run
     - ERRORS 0 and no loss of signal around the run of 30 zeros
   * - prbs7_run_of_seven
     - ERRORS equal to the checker's rules applied in Python, STATUS[6] clear
   * - stuck_low_far_end_raises_loss_of_signal
     - 96 zeros inside PRBS7 set STATUS[6]
   * - single_flipped_bit
     - ERRORS 3, no loss of signal
   * - errors_saturate_and_clear
     - ERRORS 0xFFFF on all-ones data, 0 after a write
   * - manual_registers_and_phase_walk
     - codes read back, phase steps of one code at least 4 cycles apart
   * - silent_far_end_fails_with_loss_of_signal
     - trimmed DACs of -13 and +20 for offsets of +13.4 and -20.6 LSB, then
       FAIL with cause loss of signal, FAIL_STATE 4 and 400 cycles of settle
   * - noisy_silent_far_end_fails_with_loss_of_signal
     - with 12.5 LSB rms of noise and offsets of +50 and -10 LSB, three seeds
       each trim within 3 codes and FAIL with cause loss of signal
   * - trim_out_of_range_fails
     - FAIL with cause trim for an offset of 70 LSB, FAIL_STATE 2
   * - trim_wait_times_out
     - the timer loaded with 2000 in TRIM_WAIT, FAIL with cause time-out on
       the 49th rising edge, FAIL_STATE 1, and a train write clears both
   * - trim_step_times_out
     - the timer loaded with 41 in the fourth trim step, FAIL with cause
       time-out on the 48th edge, FAIL_STATE 2 and the DACs unchanged
   * - check_times_out
     - with data from the far end, the timer loaded with 64 in the first phase
       check, FAIL with cause time-out on the 33rd edge and FAIL_STATE 7
