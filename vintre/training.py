"""Cold training, sleep and wake of the RTL around the lane model, for the cocotb cases and the model bench."""

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

from . import lane_driver as lane
from . import lane_model, model

ROOT = Path(__file__).resolve().parent.parent
TRAINING_LIMIT = 120_000  # watchdog of a cold training, cycles; the sequencer needs about 80,000
WAKE_LIMIT = 4_000
SLOW_WAKE_LIMIT = 8_000  # a slow wake sweeps every phase code once more, about 4,700 cycles
SLEEP_CYCLES = 3_000  # more than ten of the coupling's time constants, so its stored level is full
CHECK_CYCLES = 2_000
SETTLE_WAIT = 16
# numpy's BLAS threads spin on the lane model's small products and only add CPU time
SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
SEQUENCE = ("cold training from the train write to trained on each channel",
            "then sleep with the far end idle high and wake on the short channel")


@dataclasses.dataclass
class Outcome:
    status: int
    cycles: int  # from the write that started it to the status that ended it, as the harness counted
    register_cycles: int  # the CYCLES register, in cycles
    codes: dict
    window: tuple  # left, right, EQ code of the WINDOW register

    @property
    def trained(self):
        return bool(self.status & lane.TRAINED) and not self.status & (lane.FAIL | lane.BUSY)

    @property
    def cause(self):
        return lane.cause(self.status)

    def microseconds(self):
        return self.cycles * lane_model.CYCLE * 1e6


async def outcome(driver, start):
    window = await driver.read(lane.WINDOW)
    register = await driver.read(lane.CYCLES)
    end = int(driver.dut.status_cycle.value)
    return Outcome(driver.status, end - start, register * 16, await driver.codes(),
                   (window & 0x3F, (window >> 6) & 0x3F, window >> 12))


async def start(dut, link, offsets=lane_model.BENCH_OFFSETS, seed=1, pattern=7):
    """A lane model on link, its driver, and the logic out of reset and enabled."""
    driver = lane.LaneDriver(dut, lane_model.LaneModel(link, offsets, seed=seed, pattern=pattern))
    await driver.reset()
    await driver.write(lane.CTRL, lane.ENABLE | (lane.PRBS31 if pattern == 31 else 0))
    return driver


def control(driver, *bits):
    value = lane.ENABLE | (lane.PRBS31 if driver.lane.pattern == 31 else 0)
    for bit in bits:
        value |= bit
    return value


async def cold_training(driver, limit=TRAINING_LIMIT):
    begin = await driver.write(lane.CTRL, control(driver, lane.TRAIN))
    await driver.run(SETTLE_WAIT)
    await driver.wait_for(lane.settled, limit, "cold training")
    return await outcome(driver, begin)


async def sleep(driver, cycles=SLEEP_CYCLES, far_end="high"):
    """Sleep with the far end at an idle level, or sending data for far_end "data"."""
    await driver.write(lane.CTRL, control(driver, lane.SLEEP))
    driver.lane.set_far_end(far_end)
    await driver.run(cycles)


async def wake(driver, limit=WAKE_LIMIT):
    """The far end resumes data as the wake is written."""
    driver.lane.set_far_end("data")
    begin = await driver.write(lane.CTRL, control(driver))
    await driver.wait_for(lane.settled, limit, "wake")
    return await outcome(driver, begin)


async def error_count(driver, cycles=CHECK_CYCLES):
    """The checker's error count over cycles of data at the current codes."""
    await driver.write(lane.ERRORS, 0)
    await driver.run(cycles)
    return await driver.read(lane.ERRORS)


# Judging the trained codes

def run_around(clean, index):
    """Width, first and last index of the circular run of True that holds index, or (0, -1, -1)."""
    count = len(clean)
    if not clean[index]:
        return 0, -1, -1
    if clean.all():
        return count, 0, count - 1
    left = index
    while clean[(left - 1) % count]:
        left = (left - 1) % count
    right = index
    while clean[(right + 1) % count]:
        right = (right + 1) % count
    return (right - left) % count + 1, left, right


def judge(link, found, offsets=lane_model.BENCH_OFFSETS, slack=3):
    """Misses of trained codes against the model's best window at the trimmed thresholds, or [].

    The model's clean run (at least 99% chance of a clean 1024-bit check) that holds the trained phase at
    the trained EQ code must be within slack codes of the widest at any EQ code, and the phase must lie
    at least a quarter of its width inside it. Each DAC code must be within one code of the offset over
    the LSB.
    """
    misses = []
    lsb = link.front_end.dac_lsb
    for name, offset in zip(("dac_even", "dac_odd"), offsets):
        ideal = offset / lsb
        if abs(found.codes[name] - ideal) > 1:
            misses.append(f"{name} {found.codes[name]} against {ideal:.1f} for its offset")
    thresholds = (offsets[0] - found.codes["dac_even"] * lsb, offsets[1] - found.codes["dac_odd"] * lsb)
    best = link.best_window(thresholds)
    phase = found.codes["pi"]
    width, left, right = run_around(link.clean(found.codes["eq"], thresholds), phase)
    if width < best[0] - slack:
        misses.append(f"EQ code {found.codes['eq']} and phase {phase} sit in a window of {width} codes, "
                      f"against {best[0]} at EQ code {best[1]}")
    elif width:
        position = (phase - left) % model.PHASE_CODES
        margin = min(position, width - 1 - position)
        if margin < width // 4:
            misses.append(f"phase {phase} is {margin} codes inside the window {left} to {right}")
    return misses


# The model bench's RTL runs in Icarus

def build(folder):
    from cocotb_tools.runner import get_runner

    # the simulator's Python takes its path from ours
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=lane.sources(), hdl_toplevel="lane_harness", build_dir=folder, build_args=["-g2012"],
                 timescale=("1ps", "1ps"), log_file=Path(folder) / "build.log")
    return runner


def run_rtl(front_end, folder, trace=None, channels=("long", "short"), wake=("short",)):
    """Cold training of each channel, then sleep and wake on those in wake, with the RTL at front_end.

    Returns what vintre.training_bench wrote: per channel its codes, train_us and, after a wake, wake_us.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    snapshot = folder / "front_end.json"
    lane_model.save_front_end(front_end, snapshot, "the model bench's block runs in this folder's parent")
    result = folder / "training.json"
    result.unlink(missing_ok=True)
    runner = build(folder / "sim")
    environment = {**SINGLE_THREAD, "VINTRE_FRONT_END": str(snapshot), "VINTRE_RESULT": str(result),
                   "VINTRE_CHANNELS": ",".join(channels), "VINTRE_WAKE": ",".join(wake)}
    if trace:
        environment["VINTRE_TRACE"] = str(trace)
    runner.test(test_module="vintre.training_bench", hdl_toplevel="lane_harness", build_dir=folder / "sim",
                test_dir=folder / "sim", extra_env=environment, timescale=("1ps", "1ps"),
                log_file=folder / "sim" / "test.log")
    try:
        return json.loads(result.read_text())
    except (OSError, ValueError) as error:
        raise lane_model.model.ModelError(f"the RTL training run left no result: {error}; see "
                                          f"{folder / 'sim' / 'test.log'}") from None


# make train: the times and the trace at one corner and channel

def plot_trace(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = np.array(trace["trace"], float)
    start = trace["marks"]["train"]
    time = (rows[:, 0] - start) * lane_model.CYCLE * 1e6
    errors = np.diff(rows[:, 3], prepend=rows[0, 3])
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 4.2), dpi=72, sharex=True)
    axes[0].step(time, rows[:, 1], where="post", linewidth=1)
    axes[0].set_ylabel("EQ code")
    axes[1].plot(time, rows[:, 2], ".", markersize=1)
    axes[1].set_ylabel("phase code")
    axes[2].step(time, errors, where="post", linewidth=0.6)
    axes[2].set_ylabel(f"errors / {lane.TRACE_CYCLES} ns")
    axes[2].set_xlabel("time from the train write (us)")
    for name, cycle in trace["marks"].items():
        if name != "train":
            for axis in axes:
                axis.axvline((cycle - start) * lane_model.CYCLE * 1e6, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_title(title, fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(7)
    axes[2].xaxis.label.set_size(7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    import argparse

    from . import bench, blocks, spice

    parser = argparse.ArgumentParser(description="Cold training and wake of the RTL around the lane model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--plot", type=Path, help="the training trace's PNG")
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build" / "runs" / "train" / args.corner)
    try:
        front_end, *_ = bench.block_runs(folder, args.corner, "vintre.training")
        found = run_rtl(front_end, folder / f"rtl_{args.channel}", trace=folder / f"trace_{args.channel}.json",
                        channels=(args.channel,), wake=(args.channel,))[args.channel]
    except (spice.SimulationError, blocks.BlockError, ValueError) as error:
        raise SystemExit(f"train failed: {error}") from None
    print(f"codes = {found['codes']}, window = {found['window']}, status = 0x{found['status']:04x} ({found['cause']})")
    bench.show("train_us", found["train_us"])
    if "wake_us" in found:
        bench.show("wake_us", found["wake_us"])
    if args.plot:
        trace = json.loads((folder / f"trace_{args.channel}.json").read_text())[args.channel]
        title = (f"make train CORNER={args.corner} CHANNEL={args.channel}: trained in {found['train_us']:.1f} us, "
                 f"woken in {found.get('wake_us', float('nan')):.2f} us (RTL around the lane model)")
        plot_trace(trace, args.plot, title)
        print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
