"""cocotb run of the model bench: cold training on each channel, and sleep and wake on the short one."""

import json
import os

import cocotb

from . import bench, lane_model, training

TRAINING_SEED = 1
WAKE_SEED = 2


def link_for(front_end, name):
    return lane_model.Link(front_end, *bench.load_channel(name), name)


@cocotb.test()
async def train_and_wake(dut):
    front_end = lane_model.load_front_end(os.environ["VINTRE_FRONT_END"])
    offsets = (front_end.offset, front_end.offset)
    found = {}
    traces = {}
    waking = os.environ.get("VINTRE_WAKE", "short").split(",")
    for name in os.environ.get("VINTRE_CHANNELS", "long,short").split(","):
        link = link_for(front_end, name)
        driver = await training.start(dut, link, offsets, seed=TRAINING_SEED)
        driver.record()
        marks = {"train": driver.cycle}
        cold = await training.cold_training(driver)
        entry = {"status": cold.status, "trained": cold.trained, "cause": cold.cause, "codes": cold.codes,
                 "window": cold.window, "train_us": cold.microseconds(),
                 "cycles_register": cold.register_cycles, "misses": training.judge(link, cold, offsets),
                 "short_cycles": len(driver.lane.short_cycles)}
        if name in waking and cold.trained:
            marks["sleep"] = driver.cycle
            await training.sleep(driver, far_end="high")
            marks["wake"] = driver.cycle
            woken = await training.wake(driver)
            entry.update({"wake_us": woken.microseconds(), "wake_trained": woken.trained,
                          "wake_status": woken.status, "wake_codes": woken.codes,
                          "wake_errors": await training.error_count(driver),
                          "short_cycles": len(driver.lane.short_cycles)})
        found[name] = entry
        traces[name] = {"marks": marks, "trace": driver.trace}
        dut._log.info(f"{name}: {entry}")

    if os.environ.get("VINTRE_TRACE"):
        with open(os.environ["VINTRE_TRACE"], "w") as handle:
            json.dump(traces, handle)
    with open(os.environ["VINTRE_RESULT"], "w") as handle:
        json.dump(found, handle, indent=1)
