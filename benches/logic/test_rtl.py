"""cocotb cases of the lane logic alone, with rx_data driven from Python."""

import itertools
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from vintre.prbs import prbs  # noqa: E402

ADDR_CTRL, ADDR_STATUS, ADDR_EQ, ADDR_PHASE = 0, 1, 2, 3
ADDR_DAC_EVEN, ADDR_DAC_ODD, ADDR_WINDOW, ADDR_ERRORS, ADDR_CYCLES, ADDR_FAIL_STATE = 4, 5, 6, 7, 8, 9

CTRL_ENABLE, CTRL_TRAIN, CTRL_SLEEP, CTRL_PRBS31, CTRL_MANUAL, CTRL_PATTERN = 1, 2, 4, 8, 16, 32

STATUS_FAIL = 1 << 2
STATUS_LOS = 1 << 6

CAUSE_TRIM, CAUSE_TIMEOUT, CAUSE_LOS = 1, 3, 4

# sequencer states and the time-outs of those the cases stall, in cycles
IDLE, TRIM_WAIT, TRIM_STEP, SIGNAL, CHECK, FAIL = 0, 1, 2, 4, 7, 13
TIMEOUTS = {TRIM_WAIT: 2048, TRIM_STEP: 88, CHECK: 96}

OUTPUTS = ("rdata", "word", "eq_code", "pi_code", "dac_even", "dac_odd", "pd", "pd_ctle3", "settle")

# recurrence taps and the longest legal run of zeros
PATTERNS = {7: (7, 6, 6), 31: (31, 28, 30)}


def to_bytes(bits):
    """Pack bits into bytes, the earliest bit in bit 0."""
    return [sum(int(bit) << k for k, bit in enumerate(bits[index:index + 8])) for index in range(0, len(bits) - 7, 8)]


def prbs7_bytes():
    """Endless PRBS7; 127 bytes hold exactly eight periods."""
    return itertools.cycle(to_bytes(prbs(7, 127 * 8)))


def reference_errors(bits, order):
    """Errors that the checker's rules give for a bit stream, from bit 31 on."""
    first, second, longest = PATTERNS[order]
    count = 0
    zeros = 0
    for index, bit in enumerate(bits):
        zeros = zeros + 1 if bit == 0 else 0
        if index < 31:
            continue
        wrong = bit ^ bits[index - first] ^ bits[index - second]
        if wrong or zeros > longest:
            count += 1
    return count


def prbs31_seed_before_longest_run(steps):
    """A PRBS31 seed whose sequence ends its run of 30 zeros after `steps` bits."""
    state = 1 << 30
    for _ in range(steps):
        state = (state >> 1) | (((state ^ (state >> 28)) & 1) << 30)
    return state


class Feeder:
    """Drives rx_data 250 ps after each clock edge from a byte source that can be swapped."""

    def __init__(self, dut, source):
        self.dut = dut
        self.source = source

    async def run(self):
        clock = self.dut.rx_clk1g
        while True:
            await RisingEdge(clock)
            await Timer(250, unit="ps")
            self.dut.rx_data.value = next(self.source)
            await FallingEdge(clock)
            await Timer(250, unit="ps")
            self.dut.rx_data.value = next(self.source)


def dac_value(code):
    return -(code & 0x3F) if code & 0x40 else code & 0x3F


class SlicerModel:
    """Slicers with a fixed offset in DAC LSBs and a silent far end: a bit is one where offset plus DAC is above 0."""

    def __init__(self, dut, even_offset, odd_offset):
        self.dut = dut
        self.even_offset = even_offset
        self.odd_offset = odd_offset

    def byte(self):
        even = self.even_offset + dac_value(int(self.dut.dac_even.value)) > 0
        odd = self.odd_offset + dac_value(int(self.dut.dac_odd.value)) > 0
        return (0x55 if even else 0) | (0xAA if odd else 0)

    async def run(self):
        clock = self.dut.rx_clk1g
        while True:
            await clock.value_change
            await Timer(250, unit="ps")
            self.dut.rx_data.value = self.byte()


class NoisySlicerModel(SlicerModel):
    """As SlicerModel, with Gaussian noise of sigma LSB on every decision, from a seeded generator."""

    def __init__(self, dut, even_offset, odd_offset, sigma, seed):
        super().__init__(dut, even_offset, odd_offset)
        self.sigma = sigma
        self.random = random.Random(seed)

    def byte(self):
        levels = (self.even_offset + dac_value(int(self.dut.dac_even.value)),
                  self.odd_offset + dac_value(int(self.dut.dac_odd.value)))
        return sum(1 << bit for bit in range(8) if levels[bit % 2] + self.random.gauss(0, self.sigma) > 0)


class DataSlicerModel(SlicerModel):
    """As SlicerModel until pd_ctle3 falls, then PRBS7 of +-amplitude LSB at both slicers."""

    def __init__(self, dut, even_offset, odd_offset, amplitude):
        super().__init__(dut, even_offset, odd_offset)
        self.amplitude = amplitude
        self.bits = itertools.cycle(prbs(7, 127).tolist())

    def byte(self):
        if int(self.dut.pd_ctle3.value):
            return super().byte()
        levels = (self.even_offset + dac_value(int(self.dut.dac_even.value)),
                  self.odd_offset + dac_value(int(self.dut.dac_odd.value)))
        value = 0
        for bit in range(8):
            swing = self.amplitude if next(self.bits) else -self.amplitude
            if levels[bit % 2] + swing > 0:
                value |= 1 << bit
        return value


async def start(dut, source=None):
    """Start the clock and the data, and take the logic through reset."""
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.write.value = 0
    dut.rx_data.value = 0
    Clock(dut.rx_clk1g, 1, unit="ns").start()
    feeder = None
    if source is not None:
        feeder = Feeder(dut, source)
        cocotb.start_soon(feeder.run())
    await ClockCycles(dut.rx_clk1g, 4)
    await FallingEdge(dut.rx_clk1g)
    dut.rst_n.value = 1
    await ClockCycles(dut.rx_clk1g, 4)
    return feeder


async def write(dut, addr, value):
    await FallingEdge(dut.rx_clk1g)
    dut.addr.value = addr
    dut.wdata.value = value
    dut.write.value = 1
    await FallingEdge(dut.rx_clk1g)
    dut.write.value = 0


async def read(dut, addr):
    await FallingEdge(dut.rx_clk1g)
    dut.addr.value = addr
    await RisingEdge(dut.rx_clk1g)
    await ReadOnly()
    return int(dut.rdata.value)


def unknown_outputs(dut):
    text = {name: str(getattr(dut, name).value) for name in OUTPUTS}
    return {name: value for name, value in text.items() if set(value.lower()) - {"0", "1"}}


async def clear_errors(dut):
    await write(dut, ADDR_ERRORS, 0)
    assert await read(dut, ADDR_ERRORS) == 0


@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is 0 or 1 while rst_n is low and after its release."""
    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.write.value = 0
    dut.rx_data.value = 0
    Clock(dut.rx_clk1g, 1, unit="ns").start()

    for _ in range(40):
        await Timer(250, unit="ps")
        assert not unknown_outputs(dut), f"unknown during reset: {unknown_outputs(dut)}"

    await FallingEdge(dut.rx_clk1g)
    dut.rst_n.value = 1
    for _ in range(80):
        await Timer(250, unit="ps")
        assert not unknown_outputs(dut), f"unknown after reset: {unknown_outputs(dut)}"

    for name in ("pd", "pd_ctle3", "settle", "eq_code", "pi_code", "dac_even", "dac_odd"):
        assert int(getattr(dut, name).value) == 0, name


@cocotb.test()
async def gearbox_bit_order(dut):
    """The byte sent after a rising edge is the earlier one and lands in word[7:0]."""
    await start(dut, itertools.cycle(range(256)))

    words = []
    for _ in range(40):
        await RisingEdge(dut.rx_clk1g)
        await ReadOnly()
        words.append(int(dut.word.value))

    for word in words:
        low, high = word & 0xFF, word >> 8
        assert low % 2 == 0 and high == (low + 1) % 256, f"word {word:04x}"
    for earlier, later in zip(words, words[1:]):
        assert (later & 0xFF) == ((earlier & 0xFF) + 2) % 256


@cocotb.test()
async def pattern_generator_words(dut):
    """With CTRL.pattern set, word carries the generator's PRBS7 and then PRBS31, earliest bit in bit 0."""
    await start(dut, prbs7_bytes())

    for order, ctrl in ((7, CTRL_PATTERN), (31, CTRL_PATTERN | CTRL_PRBS31)):
        await write(dut, ADDR_CTRL, ctrl)
        await ClockCycles(dut.rx_clk1g, 4)
        bits = []
        for _ in range(40):
            await RisingEdge(dut.rx_clk1g)
            await ReadOnly()
            word = int(dut.word.value)
            bits += [(word >> k) & 1 for k in range(16)]
        first, second, _ = PATTERNS[order]
        wrong = [index for index in range(first, len(bits)) if bits[index] != bits[index - first] ^ bits[index - second]]
        assert any(bits) and not wrong, f"PRBS{order} words break the recurrence at bits {wrong[:8]}"

    await write(dut, ADDR_CTRL, 0)
    await ClockCycles(dut.rx_clk1g, 4)
    await RisingEdge(dut.rx_clk1g)
    await ReadOnly()
    low, high = int(dut.word.value) & 0xFF, int(dut.word.value) >> 8
    assert low != high or low in (0, 255), "the received words did not return"


@cocotb.test()
async def prbs7_clean(dut):
    """Clean PRBS7 gives no error and no loss of signal."""
    await start(dut, prbs7_bytes())
    await ClockCycles(dut.rx_clk1g, 1000)

    assert await read(dut, ADDR_ERRORS) == 0
    assert not await read(dut, ADDR_STATUS) & STATUS_LOS


@cocotb.test()
async def prbs31_clean(dut):
    """Clean PRBS31 gives no error and no loss of signal."""
    await start(dut, iter(to_bytes(prbs(31, 16 * 1200))))
    await write(dut, ADDR_CTRL, CTRL_PRBS31)
    await ClockCycles(dut.rx_clk1g, 8)
    await clear_errors(dut)
    await ClockCycles(dut.rx_clk1g, 1000)

    assert await read(dut, ADDR_ERRORS) == 0
    assert not await read(dut, ADDR_STATUS) & STATUS_LOS


@cocotb.test()
async def prbs31_longest_run(dut):
    """PRBS31 around its run of 30 zeros gives no error and no loss of signal."""
    run_end = 800
    bits = prbs(31, 16 * 300, seed=prbs31_seed_before_longest_run(run_end))
    assert not bits[run_end - 30:run_end].any() and bits[run_end - 31] and bits[run_end]

    await start(dut, iter(to_bytes(bits)))
    await write(dut, ADDR_CTRL, CTRL_PRBS31)
    await ClockCycles(dut.rx_clk1g, 8)
    await clear_errors(dut)
    await ClockCycles(dut.rx_clk1g, 120)

    assert await read(dut, ADDR_ERRORS) == 0
    assert not await read(dut, ADDR_STATUS) & STATUS_LOS


@cocotb.test()
async def prbs7_run_of_seven(dut):
    """Seven zeros in a row in PRBS7 count errors, but one wrong bit never raises loss of signal."""
    bits = prbs(7, 127 * 8 * 8)
    start_index = next(index for index in range(3200, len(bits))
                       if not bits[index:index + 6].any() and bits[index + 6])
    bits[start_index + 6] = 0
    expected = reference_errors(bits, 7)
    assert expected > 0

    await start(dut, iter(to_bytes(bits)))
    await ClockCycles(dut.rx_clk1g, 150)
    assert await read(dut, ADDR_ERRORS) == 0
    assert not await read(dut, ADDR_STATUS) & STATUS_LOS
    await ClockCycles(dut.rx_clk1g, 100)

    assert await read(dut, ADDR_ERRORS) == expected
    assert not await read(dut, ADDR_STATUS) & STATUS_LOS


@cocotb.test()
async def stuck_low_far_end_raises_loss_of_signal(dut):
    """96 zeros inside PRBS7, a far end stuck low for 6 words, raise loss of signal."""
    bits = prbs(7, 127 * 8 * 8)
    bits[3200:3296] = 0

    await start(dut, iter(to_bytes(bits)))
    await ClockCycles(dut.rx_clk1g, 150)
    assert not await read(dut, ADDR_STATUS) & STATUS_LOS
    await ClockCycles(dut.rx_clk1g, 100)

    assert await read(dut, ADDR_ERRORS) == reference_errors(bits[:250 * 16], 7)
    assert await read(dut, ADDR_STATUS) & STATUS_LOS


@cocotb.test()
async def single_flipped_bit(dut):
    """One wrong bit of PRBS7 is counted three times, with no loss of signal."""
    bits = prbs(7, 127 * 8 * 8)
    flip = next(index for index in range(3200, len(bits)) if bits[index] == 0)
    bits[flip] = 1
    assert reference_errors(bits, 7) == 3

    await start(dut, iter(to_bytes(bits)))
    await ClockCycles(dut.rx_clk1g, 150)
    assert await read(dut, ADDR_ERRORS) == 0
    await ClockCycles(dut.rx_clk1g, 100)

    assert await read(dut, ADDR_ERRORS) == 3
    assert not await read(dut, ADDR_STATUS) & STATUS_LOS


@cocotb.test()
async def errors_saturate_and_clear(dut):
    """All ones in PRBS7 mode saturate ERRORS at 0xFFFF, and a write clears it."""
    feeder = await start(dut, itertools.repeat(0xFF))
    await ClockCycles(dut.rx_clk1g, 4200)
    assert await read(dut, ADDR_ERRORS) == 0xFFFF
    await ClockCycles(dut.rx_clk1g, 20)
    assert await read(dut, ADDR_ERRORS) == 0xFFFF

    feeder.source = prbs7_bytes()
    await ClockCycles(dut.rx_clk1g, 8)
    await clear_errors(dut)
    await ClockCycles(dut.rx_clk1g, 100)
    assert await read(dut, ADDR_ERRORS) == 0


@cocotb.test()
async def manual_registers_and_phase_walk(dut):
    """Codes written in manual mode read back, and the phase walks one code at a time."""
    await start(dut)
    steps = []

    async def watch_phase():
        last = int(dut.pi_code.value)
        cycle = 0
        while True:
            await RisingEdge(dut.rx_clk1g)
            await ReadOnly()
            cycle += 1
            code = int(dut.pi_code.value)
            if code != last:
                steps.append((cycle, last, code))
                last = code

    cocotb.start_soon(watch_phase())

    # ignored outside manual mode
    await write(dut, ADDR_EQ, 9)
    await ClockCycles(dut.rx_clk1g, 2)
    assert await read(dut, ADDR_EQ) == 0

    await write(dut, ADDR_CTRL, CTRL_ENABLE | CTRL_MANUAL)
    for addr, value in ((ADDR_EQ, 5), (ADDR_DAC_EVEN, 0x45), (ADDR_DAC_ODD, 0x0A), (ADDR_PHASE, 10)):
        await write(dut, addr, value)
    await ClockCycles(dut.rx_clk1g, 2)
    assert await read(dut, ADDR_EQ) == 5
    assert await read(dut, ADDR_DAC_EVEN) == 0x45
    assert await read(dut, ADDR_DAC_ODD) == 0x0A
    assert int(dut.eq_code.value) == 5 and int(dut.dac_even.value) == 0x45 and int(dut.dac_odd.value) == 0x0A
    assert await read(dut, ADDR_CTRL) == CTRL_ENABLE | CTRL_MANUAL

    await ClockCycles(dut.rx_clk1g, 60)
    assert await read(dut, ADDR_PHASE) == 10

    # 10 to 60 is shorter downwards, through 0
    await write(dut, ADDR_PHASE, 60)
    await ClockCycles(dut.rx_clk1g, 80)
    assert await read(dut, ADDR_PHASE) == 60

    codes = [code for _, _, code in steps]
    assert codes == list(range(1, 11)) + [9 - k for k in range(10)] + [63, 62, 61, 60]
    for _, last, code in steps:
        assert (code - last) % 64 in (1, 63)
    for (earlier, _, _), (later, _, _) in zip(steps, steps[1:]):
        assert later - earlier >= 4


async def train_on_slicers(dut, even_offset, odd_offset):
    """Reset, then train with slicer models that see no data."""
    await start(dut)
    cocotb.start_soon(SlicerModel(dut, even_offset, odd_offset).run())
    await write(dut, ADDR_CTRL, CTRL_ENABLE | CTRL_TRAIN)


@cocotb.test()
async def silent_far_end_fails_with_loss_of_signal(dut):
    """A silent far end trims both DACs, then fails the signal check with loss of signal."""
    settle_cycles = 0
    trim_cycles = 0

    async def watch():
        nonlocal settle_cycles, trim_cycles
        while True:
            await RisingEdge(dut.rx_clk1g)
            await ReadOnly()
            settle_cycles += int(dut.settle.value)
            trim_cycles += int(dut.pd_ctle3.value)

    await train_on_slicers(dut, 13.4, -20.6)
    cocotb.start_soon(watch())
    await ClockCycles(dut.rx_clk1g, 4500)

    status = await read(dut, ADDR_STATUS)
    assert status & 0x3F == STATUS_FAIL | (CAUSE_LOS << 3)
    assert status & STATUS_LOS
    assert await read(dut, ADDR_FAIL_STATE) == SIGNAL
    assert await read(dut, ADDR_DAC_EVEN) == 0x40 | 13
    assert await read(dut, ADDR_DAC_ODD) == 20
    assert settle_cycles == 400
    assert 2000 + 7 * 32 < trim_cycles < 2000 + 7 * 48
    assert int(dut.pd.value) == 0


@cocotb.test()
async def noisy_silent_far_end_fails_with_loss_of_signal(dut):
    """Noise of 12.5 LSB rms and a slicer trimmed near -50, where the DAC has no room to move 40 codes down.

    The check moves that slicer's DAC up instead and counts zeros, so every seed fails with loss of signal.
    """
    await start(dut)
    for seed in (1, 2, 3):
        model = NoisySlicerModel(dut, 50.0, -10.0, 12.5, seed)
        task = cocotb.start_soon(model.run())
        await write(dut, ADDR_CTRL, CTRL_ENABLE | CTRL_TRAIN)
        await ClockCycles(dut.rx_clk1g, 4600)
        status = await read(dut, ADDR_STATUS)
        trimmed = dac_value(await read(dut, ADDR_DAC_EVEN)), dac_value(await read(dut, ADDR_DAC_ODD))
        task.cancel()
        assert status & 0x3F == STATUS_FAIL | (CAUSE_LOS << 3), f"seed {seed}: status 0x{status:04x}"
        assert abs(trimmed[0] + 50) <= 3 and abs(trimmed[1] - 10) <= 3, f"seed {seed}: trimmed to {trimmed}"


@cocotb.test()
async def trim_out_of_range_fails(dut):
    """An offset beyond 63 LSB ends the trim at magnitude 63 and fails with cause trim."""
    await train_on_slicers(dut, 70.0, 2.3)
    await ClockCycles(dut.rx_clk1g, 2400)

    status = await read(dut, ADDR_STATUS)
    assert status & 0x3F == STATUS_FAIL | (CAUSE_TRIM << 3)
    assert await read(dut, ADDR_FAIL_STATE) == TRIM_STEP
    assert await read(dut, ADDR_DAC_EVEN) == 0x40 | 63
    assert int(dut.pd_ctle3.value) == 0


def state_of(status):
    return (status >> 8) & 0x1F


async def wait_for_state(dut, state, limit):
    for _ in range(limit):
        await RisingEdge(dut.rx_clk1g)
        await ReadOnly()
        if int(dut.sequencer.state.value) == state:
            return
    assert False, f"state {state} not reached within {limit} cycles"


async def stall(dut, state, timer):
    """Load the sequencer's timer past the state's own exit, as a corrupted timer would, and count the
    cycles until the sequencer is in FAIL."""
    await FallingEdge(dut.rx_clk1g)
    assert int(dut.sequencer.state.value) == state
    assert int(dut.sequencer.timer.value) < timer
    dut.sequencer.timer.value = timer
    cycles = 0
    while int(dut.sequencer.state.value) != FAIL:
        await RisingEdge(dut.rx_clk1g)
        await ReadOnly()
        cycles += 1
        assert cycles <= TIMEOUTS[state], f"no time-out {cycles} cycles after stalling state {state}"
    return cycles


async def expect_time_out(dut, state, timer, cycles):
    """FAIL with cause time-out, the stalled state kept, exactly at the state's time-out."""
    assert cycles == TIMEOUTS[state] - timer + 1, \
        f"state {state} timed out {cycles} cycles after its timer was set to {timer}"
    await ClockCycles(dut.rx_clk1g, 2)
    status = await read(dut, ADDR_STATUS)
    assert status & 0x3F == STATUS_FAIL | (CAUSE_TIMEOUT << 3), f"status 0x{status:04x}"
    assert state_of(status) == FAIL
    assert await read(dut, ADDR_FAIL_STATE) == state
    assert int(dut.pd_ctle3.value) == 0 and int(dut.settle.value) == 0 and int(dut.pd.value) == 0


@cocotb.test()
async def trim_wait_times_out(dut):
    """A timer pushed past the end of the trim wait runs on to 2048 cycles and fails with cause time-out.

    A train write then clears the cause and FAIL_STATE and starts again.
    """
    await train_on_slicers(dut, 13.4, -20.6)
    await wait_for_state(dut, TRIM_WAIT, 8)
    await ClockCycles(dut.rx_clk1g, 100)
    cycles = await stall(dut, TRIM_WAIT, 2000)
    await expect_time_out(dut, TRIM_WAIT, 2000, cycles)

    await write(dut, ADDR_CTRL, CTRL_ENABLE | CTRL_TRAIN)
    await ClockCycles(dut.rx_clk1g, 2)
    status = await read(dut, ADDR_STATUS)
    assert status & 0x3F == 0x02 and state_of(status) == TRIM_WAIT, f"status 0x{status:04x}"
    assert await read(dut, ADDR_FAIL_STATE) == IDLE


@cocotb.test()
async def trim_step_times_out(dut):
    """A timer pushed past the decision of the fourth trim step fails at 88 cycles and keeps the DACs."""
    await train_on_slicers(dut, 13.4, -20.6)
    await wait_for_state(dut, TRIM_STEP, 2100)
    await ClockCycles(dut.rx_clk1g, 3 * 41 + 10)
    codes = int(dut.dac_even.value), int(dut.dac_odd.value)
    cycles = await stall(dut, TRIM_STEP, 41)
    await expect_time_out(dut, TRIM_STEP, 41, cycles)
    assert (int(dut.dac_even.value), int(dut.dac_odd.value)) == codes


@cocotb.test()
async def check_times_out(dut):
    """With data from the far end the signal check passes, and a timer pushed past the first phase check
    fails at 96 cycles."""
    await start(dut)
    cocotb.start_soon(DataSlicerModel(dut, 13.4, -20.6, 60.0).run())
    await write(dut, ADDR_CTRL, CTRL_ENABLE | CTRL_TRAIN)
    await wait_for_state(dut, CHECK, 4500)
    assert await read(dut, ADDR_FAIL_STATE) == IDLE
    cycles = await stall(dut, CHECK, 64)
    await expect_time_out(dut, CHECK, 64, cycles)
