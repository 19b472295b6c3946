"""The lane around the logic in cocotb: rx_data from the lane model, four cycles at a time, and the registers."""

from pathlib import Path

from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "logic" / "lane_harness.sv"
RTL = ("gearbox", "prbs_gen", "prbs_check", "regs", "sequencer", "vintre_logic")

CTRL, STATUS, EQ, PHASE, DAC_EVEN, DAC_ODD, WINDOW, ERRORS, CYCLES = range(9)
ENABLE, TRAIN, SLEEP, PRBS31, MANUAL = 1, 2, 4, 8, 16
TRAINED, BUSY, FAIL = 1, 2, 4
LOSS_OF_SIGNAL, SLOW_WAKE = 1 << 6, 1 << 7
CAUSES = {0: "none", 1: "trim", 2: "no window", 3: "time-out", 4: "loss of signal"}
FRAME = 4
TRACE_CYCLES = 16


def sources():
    return [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [HARNESS]


def cause(status):
    return CAUSES.get((status >> 3) & 7, f"cause {(status >> 3) & 7}")


def settled(status):
    """Training or wake has ended, trained or failed."""
    return bool(status & (TRAINED | FAIL)) and not status & BUSY


def signed(code):
    return -(code & 0x3F) if code & 0x40 else code & 0x3F


class Watchdog(AssertionError):
    """The logic did not reach the awaited state within the bench's cycle limit."""


class LaneDriver:
    """Feeds the harness from the lane model, one frame of four cycles a wake-up.

    The words of a frame are drawn at the codes read at its first edge, so a code change reaches the data
    within four cycles, about as late as the demux and gearbox would deliver it. The phase code of every
    cycle still reaches the lane model's check of the phase steps, from the harness's history.
    """

    def __init__(self, dut, lane):
        self.dut, self.lane = dut, lane
        self.frame = RisingEdge(dut.frame)
        self.idle = Timer(FRAME * 1000, "ps")
        self.cycle = 0
        self.status = 0
        self.unknown = 0
        self.short_halves = 0
        self.trace = None
        self._clock_on = True
        self._go = int(dut.bus_go.value)
        self._watch = True

    def record(self):
        self.trace = []

    async def run(self, cycles, until=None):
        """Run up to cycles, stopping after a frame whose status makes until true. Returns the cycles run."""
        dut, lane = self.dut, self.lane
        seen, words = dut.seen, dut.lane_words
        count = 0
        while count < cycles:
            running = lane.clock_runs()
            if running != self._clock_on:
                dut.clock_on.value = int(running)
                self._clock_on = running
            await (self.frame if running else self.idle)
            try:
                value = int(seen.value)
            except ValueError:
                self.unknown += 1
                value = 0
            packed, history, self.status = value & 0x7FFFFFF, (value >> 27) & 0xFFFFFF, value >> 51
            self.cycle += FRAME

            short = False
            for back in reversed(range(FRAME)):
                if self._watch:
                    short |= lane.watch_phase(self.cycle - back, (history >> (6 * back)) & 0x3F)
            if short:
                dut.short_next.value = 1
                self.short_halves += 1

            frame = 0
            for slot in range(FRAME):
                frame |= lane.step(packed) << (16 * slot)
            words.value = frame

            if self.trace is not None and self.cycle % TRACE_CYCLES == 0:
                self.trace.append((self.cycle, lane.codes.eq, lane.codes.pi, lane.errors))
            count += FRAME
            if until is not None and until(self.status):
                break
        return count

    async def wait_for(self, until, limit, what):
        """Run until the status makes until true; the watchdog fails the case after limit cycles."""
        used = await self.run(limit, until)
        if not until(self.status):
            raise Watchdog(f"{what}: not reached within {limit} cycles (status 0x{self.status:04x}, "
                           f"state {(self.status >> 8) & 0x1F})")
        return used

    # reset and register port

    async def reset(self, cycles=16):
        """Reset clears the phase code at once, which the dividers may miscount but the logic is held."""
        self.dut.rst_n.value = 0
        self._watch = False
        await self.run(cycles)
        self.dut.rst_n.value = 1
        await self.run(cycles)
        self.lane.forget_phase()
        self._watch = True

    async def _access(self, address, value, write):
        dut = self.dut
        dut.bus_addr.value, dut.bus_wdata.value, dut.bus_write.value = address, value, int(write)
        self._go = 1 - self._go
        dut.bus_go.value = self._go
        for _ in range(4):
            await self.run(FRAME)
            if int(dut.bus_done.value) == self._go:
                return int(dut.bus_rdata.value)
        raise Watchdog(f"the register access to {address} did not complete")

    async def write(self, address, value):
        await self._access(address, value, True)
        return int(self.dut.write_cycle.value)

    async def read(self, address):
        return await self._access(address, 0, False)

    async def codes(self):
        """EQ, PHASE, DAC_EVEN and DAC_ODD as the registers read them back, DACs as signed codes."""
        found = {}
        for name, address in (("eq", EQ), ("pi", PHASE), ("dac_even", DAC_EVEN), ("dac_odd", DAC_ODD)):
            value = await self.read(address)
            found[name] = signed(value) if name.startswith("dac") else value
        return found
