"""The logic's loops closed around the lane model at tt: training, loss of signal, no window, sleep and wake."""

import cocotb

from vintre import bench, lane_model, training
from vintre import lane_driver as lane

LINKS = {}
DRIVERS = []
SHORT = {}
DRIFT_CODES = 5

FAIL_STATE = 9  # register address
SIGNAL, LOCK, WAKE, FAIL = 4, 9, 12, 13
WAKE_SETTLE, WAKE_TIMEOUT = 200, 256


def link(name):
    """The snapshot's front end on a channel; "squared" is the long channel twice, which nothing opens."""
    if name not in LINKS:
        front_end = lane_model.load_front_end()
        frequency, s21 = bench.load_channel("long" if name == "squared" else name)
        LINKS[name] = lane_model.Link(front_end, frequency, s21 ** 2 if name == "squared" else s21, name)
    return LINKS[name]


async def started(dut, name, seed, far_end="data"):
    driver = await training.start(dut, link(name), seed=seed)
    driver.lane.set_far_end(far_end)
    DRIVERS.append(driver)
    return driver


def expect_trained(dut, found, name):
    dut._log.info(f"{name}: status 0x{found.status:04x}, {found.microseconds():.2f} us, codes {found.codes}, "
                  f"window {found.window}")
    assert found.trained, f"{name} ended with status 0x{found.status:04x} ({found.cause})"
    misses = training.judge(link(name), found)
    assert not misses, f"{name}: " + "; ".join(misses)
    assert abs(found.register_cycles - found.cycles) <= 32, \
        f"CYCLES reads {found.register_cycles} cycles where the bench counted {found.cycles}"


async def trained_short(dut):
    """The short channel's lane as the cold training case left it, trained again if it is not."""
    if "driver" not in SHORT:
        SHORT["driver"] = await started(dut, "short", seed=12)
    driver = SHORT["driver"]
    if not driver.status & lane.TRAINED:
        expect_trained(dut, await training.cold_training(driver), "short")
    return driver


async def sleep_and_wake(dut, driver, far_end, drift=0, limit=training.WAKE_LIMIT):
    before = await driver.codes()
    start_cycle = int(dut.cycle.value)
    await training.sleep(driver, far_end=far_end)
    assert driver.lane.codes.pd == 1, "pd is low in sleep"
    assert driver.status & lane.TRAINED, f"trained dropped in sleep (status 0x{driver.status:04x})"
    assert int(dut.cycle.value) - start_cycle >= training.SLEEP_CYCLES, "rx_clk1g stopped in sleep"
    assert await driver.codes() == before, "a code changed in sleep"

    stored = driver.lane.stored
    driver.lane.drift = drift
    found = await training.wake(driver, limit)
    dut._log.info(f"wake from {far_end}: {found.microseconds():.3f} us, stored {stored * 1e3:.1f} mV at the "
                  f"slicer, status 0x{found.status:04x}, codes {found.codes}")
    assert found.trained, f"wake ended with status 0x{found.status:04x} ({found.cause})"
    errors = await training.error_count(driver)
    assert errors == 0, f"{errors} errors in {training.CHECK_CYCLES} cycles after wake"
    return found, stored


@cocotb.test()
async def cold_training_long(dut):
    driver = await started(dut, "long", seed=11)
    expect_trained(dut, await training.cold_training(driver), "long")


@cocotb.test()
async def cold_training_short(dut):
    SHORT["driver"] = await started(dut, "short", seed=12)
    expect_trained(dut, await training.cold_training(SHORT["driver"]), "short")


@cocotb.test()
async def wake_from_idle_high(dut):
    driver = await trained_short(dut)
    found, stored = await sleep_and_wake(dut, driver, "high")
    assert stored > 0.5 * link("short").pulse(found.codes["eq"]).dc, "the coupling held no idle level"
    assert not found.status & lane.SLOW_WAKE, "slow wake without drift"


@cocotb.test()
async def wake_from_idle_low(dut):
    driver = await trained_short(dut)
    found, stored = await sleep_and_wake(dut, driver, "low")
    assert stored < -0.5 * link("short").pulse(found.codes["eq"]).dc, "the coupling held no idle level"
    assert not found.status & lane.SLOW_WAKE, "slow wake without drift"


@cocotb.test()
async def wake_after_drift_of_four(dut):
    """A drift of 4 codes each way on the short channel's window of 29 codes wakes without a full sweep.

    The two windows of a bit pair are 32 - 29 = 3 codes apart, so after such a drift one stored edge lies
    in the other bit's window.
    """
    driver = await trained_short(dut)
    left, right, _ = (await training.outcome(driver, int(dut.cycle.value))).window
    assert (right - left) % 64 + 1 >= 29, f"the short channel's window {left} to {right} is under 29 codes"
    for drift in (DRIFT_CODES - 1, 0):
        found, _ = await sleep_and_wake(dut, driver, "data", drift)
        assert not found.status & lane.SLOW_WAKE, f"slow wake after a drift of {drift} codes"
        assert found.microseconds() < 2.0, f"wake took {found.microseconds():.2f} us after a drift of {drift} codes"


@cocotb.test()
async def wake_after_drift(dut):
    driver = await trained_short(dut)
    found, _ = await sleep_and_wake(dut, driver, "data", DRIFT_CODES, training.SLOW_WAKE_LIMIT)
    assert found.status & lane.SLOW_WAKE, "no slow-wake flag after a drift of 5 codes"


@cocotb.test()
async def wake_times_out(dut):
    """A timer pushed past the wake's 200 cycles of settling runs on to its time-out of 256 cycles.

    The lane then rests in FAIL with cause time-out, and FAIL_STATE keeps WAKE.
    """
    driver = await trained_short(dut)
    await training.sleep(driver, cycles=200, far_end="data")
    begin = await driver.write(lane.CTRL, training.control(driver))
    sequencer = dut.logic_top.sequencer
    assert int(sequencer.state.value) == WAKE and int(sequencer.timer.value) < WAKE_SETTLE
    stalled = int(dut.cycle.value)
    sequencer.timer.value = WAKE_SETTLE
    await driver.wait_for(lane.settled, training.WAKE_LIMIT, "wake time-out")
    found = await training.outcome(driver, begin)
    cycles = int(dut.status_cycle.value) - stalled
    dut._log.info(f"wake time-out: status 0x{found.status:04x} ({found.cause}) {cycles} cycles after the stall")
    assert found.status & lane.FAIL and found.cause == "time-out", \
        f"status 0x{found.status:04x} ({found.cause}), not FAIL for time-out"
    assert (found.status >> 8) & 0x1F == FAIL
    assert await driver.read(FAIL_STATE) == WAKE
    # STATUS reaches the harness a few cycles after the state
    assert 0 <= cycles - (WAKE_TIMEOUT - WAKE_SETTLE) <= 4, f"FAIL came {cycles} cycles after the stall"


@cocotb.test()
async def silent_far_end(dut):
    driver = await started(dut, "short", seed=13, far_end="silent")
    found = await training.cold_training(driver)
    dut._log.info(f"silent: status 0x{found.status:04x} ({found.cause}) after {found.cycles} cycles")
    assert found.status & lane.FAIL and found.cause == "loss of signal", \
        f"status 0x{found.status:04x} ({found.cause}), not FAIL for loss of signal"
    assert found.status & lane.LOSS_OF_SIGNAL, "STATUS[6] is clear"
    assert await driver.read(FAIL_STATE) == SIGNAL


@cocotb.test()
async def no_window(dut):
    driver = await started(dut, "squared", seed=14)
    assert link("squared").best_window((0.0, 0.0))[0] == 0, "the model opens the squared channel"
    found = await training.cold_training(driver)
    dut._log.info(f"squared channel: status 0x{found.status:04x} ({found.cause}) after {found.cycles} cycles")
    assert found.status & lane.FAIL and found.cause == "no window", \
        f"status 0x{found.status:04x} ({found.cause}), not FAIL for no window"
    assert await driver.read(FAIL_STATE) == LOCK


@cocotb.test()
async def phase_steps(dut):
    changes = sum(len(driver.lane.phase_changes) for driver in DRIVERS)
    jumps = [jump for driver in DRIVERS for jump in driver.lane.short_cycles]
    dut._log.info(f"{changes} phase code changes over {len(DRIVERS)} runs, {len(jumps)} too large or too close")
    assert changes > 1000, "too few phase steps were seen to judge"
    assert not jumps, "phase steps the dividers can miscount: " + ", ".join(
        f"{jump.old} to {jump.new} after {jump.gap} cycles at cycle {jump.cycle}" for jump in jumps[:5])
    assert sum(driver.short_halves for driver in DRIVERS) == 0
    assert sum(driver.unknown for driver in DRIVERS) == 0, "a code or STATUS read X or Z"
