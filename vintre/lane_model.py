"""What the lane's pins do to the slicers' decisions, from the statistical model at one corner and channel."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from . import model
from .prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
SNAPSHOT = ROOT / "tests" / "cases" / "front_end_tt.json"
CYCLE = 8 * model.CLOCK_PERIOD
WORD_BITS = 16
LA_NOISE = 1e-3  # rms of the LA's own noise at the slicer input, for a snapshot without its .noise run
BIAS_RESISTOR = 200e3
SETTLE_RESISTOR = 10e3
PHASE_STEP = 4
BLOCK_WORDS = 80  # one phase step of the sweep, 8 + 64 cycles, in one draw
STORED_STEP = 0.1e-3  # the stored voltage is quantised to this for the probability cache
BENCH_OFFSETS = (23e-3, -31e-3)  # even and odd thresholds at the slicer input, for the logic bench
EXACT_TERMS = 10
SIGNS = 1.0 - 2.0 * ((np.arange(1 << EXACT_TERMS)[:, None] >> np.arange(EXACT_TERMS)) & 1)


# Front end snapshot

SCALARS = ("highpass", "limit", "offset", "sensitivity", "aperture", "dac_lsb", "dac_range", "la_offset")


def load_front_end(path=SNAPSHOT):
    """The model's front end from a snapshot written by tools/front_end_snapshot.py.

    A snapshot written before the front end was split at the LA input has no chain and no CTLE stages, and
    its model limits only at the LA. One written before the LA's noise run takes LA_NOISE. One that holds
    the chain with a single CTLE limit, from before the stages were modelled one by one, is refused.
    """
    try:
        data = json.loads(Path(path).read_text())
        response = np.array(data["response_re"], float) + 1j * np.array(data["response_im"], float)
        fields = {name: float(data[name]) for name in SCALARS}
        if "ctle_limit" in data:
            raise model.ModelError(f"the front end snapshot {path} has one CTLE limit where each stage needs "
                                   "its own; regenerate it with make snapshot")
        if "chain_re" in data or "stages_re" in data:
            fields["chain"] = np.array(data["chain_re"], float) + 1j * np.array(data["chain_im"], float)
            fields["stages"] = np.array(data["stages_re"], float) + 1j * np.array(data["stages_im"], float)
            fields["stage_limits"] = np.array(data["stage_limits"], float)
        if "la_noise" in data:
            fields["la_noise"] = float(data["la_noise"])
        return model.FrontEnd(frequency=np.array(data["frequency"], float), response=response,
                              clock_even=np.array(data["clock_even"], float),
                              clock_odd=np.array(data["clock_odd"], float), **fields)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise model.ModelError(f"the front end snapshot {path} can't be read: {error}") from None


def save_front_end(front_end, path, source):
    """Write front_end as a snapshot, with a line that names what made it."""
    def rounded(values):
        return [float(f"{value:.7g}") for value in np.ravel(values)]

    snapshot = {"generated": f"Generated from {source}. Do not edit.",
                "frequency": rounded(front_end.frequency),
                "response_re": [rounded(row.real) for row in front_end.response],
                "response_im": [rounded(row.imag) for row in front_end.response],
                "clock_even": rounded(front_end.clock_even), "clock_odd": rounded(front_end.clock_odd)}
    snapshot.update({name: float(getattr(front_end, name)) for name in SCALARS})
    if front_end.chain is not None:
        snapshot |= {"chain_re": [rounded(row.real) for row in front_end.chain],
                     "chain_im": [rounded(row.imag) for row in front_end.chain]}
    if front_end.stages is not None:
        snapshot |= {"stages_re": [[rounded(row.real) for row in code] for code in front_end.stages],
                     "stages_im": [[rounded(row.imag) for row in code] for code in front_end.stages],
                     "stage_limits": [rounded(code) for code in front_end.stage_limits]}
    if front_end.la_noise is not None:
        snapshot["la_noise"] = float(front_end.la_noise)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(snapshot, indent=1) + "\n")


# Pins

@dataclasses.dataclass(frozen=True)
class Codes:
    eq: int = 0
    pi: int = 0
    dac_even: int = 0
    dac_odd: int = 0
    pd: int = 0
    pd_ctle3: int = 0
    settle: int = 0

    @classmethod
    def unpack(cls, packed):
        """The lane's pins from the harness's packed word: eq, pi, dac_even, dac_odd, pd, pd_ctle3, settle."""
        return cls(packed & 0xF, (packed >> 4) & 0x3F, signed_code((packed >> 10) & 0x7F),
                   signed_code((packed >> 17) & 0x7F), (packed >> 24) & 1, (packed >> 25) & 1, (packed >> 26) & 1)


def signed_code(field):
    """A DAC code from its sign (bit 6, set for negative) and magnitude."""
    magnitude = field & 0x3F
    return -magnitude if field & 0x40 else magnitude


def phase_distance(old, new):
    step = (new - old) % model.PHASE_CODES
    return min(step, model.PHASE_CODES - step)


@dataclasses.dataclass
class ShortCycle:
    """A phase code change that the dividers can miscount: a jump of more than one code, or two too close."""
    cycle: int
    old: int
    new: int
    gap: int


# One channel at one corner

class Link:
    """The channel through the front end: pulses, noise and eye distributions, cached per code and instant.

    Several lane models on one channel share it, so each distribution is built once in a bench run.
    """

    def __init__(self, front_end, frequency, s21, name=""):
        self.front_end, self.name = front_end, name
        self.la_noise = LA_NOISE if front_end.la_noise is None else front_end.la_noise
        self.frequency, self.s21 = np.asarray(frequency, float), np.asarray(s21)
        self._pulses = {}
        self._eyes = {}
        self._ones = {}
        self._noise = {}

    def pulse(self, eq):
        if eq not in self._pulses:
            self._pulses[eq] = model.front_end_pulse(self.front_end, eq, self.frequency, self.s21)
        return self._pulses[eq]

    def noise(self, eq):
        if eq not in self._noise:
            self._noise[eq] = model.noise_rms(self.front_end, eq)
        return self._noise[eq]

    def instant(self, phase, slicer):
        return self.front_end.instants(phase % model.PHASE_CODES)[slicer]

    def eye(self, eq, slicer):
        """The statistical eye at every phase code: cursor, the exact ISI levels and the Gaussian's rms.

        The EXACT_TERMS largest ISI terms are summed over every sign pattern. The rest join the noise,
        jitter and baseline wander in one Gaussian, as the model does with its terms below the grid. The
        noise is the pads' through the front end and the LA's own, in power.
        """
        key = (eq, slicer)
        if key not in self._eyes:
            pulse = self.pulse(eq)
            count = int(round(pulse.span / model.UI))
            instants = np.array([self.instant(phase, slicer) for phase in range(model.PHASE_CODES)])
            grid = instants[:, None] + np.arange(count)[None, :] * model.UI
            taps = pulse.at(grid)
            slopes = pulse.at(grid, derivative=True)
            top = np.argmax(taps, axis=1)
            rows = np.arange(model.PHASE_CODES)
            cursor = taps[rows, top]
            isi = taps.copy()
            isi[rows, top] = 0.0
            order = np.argsort(-np.abs(isi), axis=1)
            exact = np.take_along_axis(isi, order[:, :EXACT_TERMS], axis=1)
            rest = np.sum(isi ** 2, axis=1) - np.sum(exact ** 2, axis=1)
            variance = (self.noise(eq) ** 2 + self.la_noise ** 2
                        + model.JITTER_RMS ** 2 * np.sum(slopes ** 2, axis=1) + pulse.baseline_rms() ** 2 + rest)
            levels = exact @ SIGNS.T
            self._eyes[key] = (cursor, levels, np.sqrt(variance))
        return self._eyes[key]

    def linear(self, level, eq):
        """A level at the slicer input taken back through the LA's and the CTLE stages' limiting, clamped inside each."""
        limits = model.Conditions(limit=self.front_end.limit, front_limits=self.front_end.front_limits(eq))
        return limits.linear(level, clip=0.999)

    def ones(self, eq, phase, slicer, threshold, shift=0.0):
        """P(decision one | sent one) and P(decision one | sent zero) for a threshold at the slicer input.

        shift is a level added to the linear signal (the coupling's stored voltage). A decision inside the
        dead zone counts as wrong for either bit, as in the model's error rate.
        """
        one, zero = self.ones_at_every_phase(eq, slicer, threshold, shift)
        phase %= model.PHASE_CODES
        return float(one[phase]), float(zero[phase])

    def ones_at_every_phase(self, eq, slicer, threshold, shift=0.0):
        key = (eq, slicer, round(threshold / 1e-6), round(shift / 1e-6))
        if key not in self._ones:
            half = self.front_end.sensitivity / 2
            low, high = self.linear([threshold - half, threshold + half], eq) - shift
            cursor, levels, sigma = self.eye(eq, slicer)
            wrong_one = np.mean(ndtr((high - cursor[:, None] - levels) / sigma[:, None]), axis=1)
            wrong_zero = np.mean(ndtr((levels - cursor[:, None] - low) / sigma[:, None]), axis=1)
            self._ones[key] = (1.0 - wrong_one, wrong_zero)
        return self._ones[key]

    def error_rate(self, eq, phase, slicer, threshold):
        one, zero = self.ones(eq, phase, slicer, threshold)
        return 0.5 * ((1 - one) + zero)

    def clean(self, eq, threshold, bits=1024, chance=0.99):
        """Phases at an EQ code whose check of bits (half on each slicer) is error-free with at least chance."""
        found = np.zeros(model.PHASE_CODES, bool)
        for phase in range(model.PHASE_CODES):
            rates = [self.error_rate(eq, phase, slicer, threshold[slicer]) for slicer in (0, 1)]
            found[phase] = (1 - rates[0]) ** (bits // 2) * (1 - rates[1]) ** (bits // 2) >= chance
        return found

    def best_window(self, threshold, codes=range(model.EQ_CODES)):
        """The widest run of clean phases over the EQ codes: (width, eq, left, right), ties to the lower code."""
        best = (0, 0, -1, -1)
        for eq in codes:
            width, left, right = model.widest_run(self.clean(eq, threshold))
            if width > best[0]:
                best = (width, eq, left, right)
        return best


# The lane around the logic

class LaneModel:
    """The lane's decisions and clock at the logic's codes, one rx_clk1g cycle at a time.

    The far end sends its pattern ("data"), nothing ("silent"), or rests at a constant level ("high",
    "low"). offsets are the even and odd slicers' thresholds at the slicer input before the DAC.
    """

    def __init__(self, link, offsets=None, seed=1, pattern=7, la_noise=None):
        self.link = link
        front_end = link.front_end
        self.offsets = tuple(offsets) if offsets is not None else (front_end.offset, front_end.offset)
        self.rng = np.random.default_rng(seed)
        self.la_noise = link.la_noise if la_noise is None else la_noise
        self.pattern = pattern
        period = (1 << pattern) - 1
        length = period * WORD_BITS if pattern == 7 else (1 << 20) * WORD_BITS
        self.bits = (prbs(7, length) if pattern == 7 else model.prbs31(length)).reshape(-1, WORD_BITS)

        self.far_end = "data"
        self.drift = 0
        self.stored = 0.0
        self.tau = 1 / (2 * math.pi * front_end.highpass) if front_end.highpass else math.inf
        self.tau_settle = self.tau * SETTLE_RESISTOR / (SETTLE_RESISTOR + BIAS_RESISTOR)

        self.cycle = 0
        self.codes = Codes()
        self._packed = None
        self._key = None
        self._words = []
        self._next = 0
        self.last_word = 0
        self.errors = 0
        self._errors = []
        self.short_cycles = []
        self.phase_changes = []
        self._phase = None
        self._last_phase_change = None

    # far end and drift

    def set_far_end(self, state):
        if state not in ("data", "silent", "high", "low"):
            raise ValueError(f"no far-end state {state!r}")
        self.far_end = state
        self._key = None

    def charge(self):
        """The coupling fully charged to the far end's idle level, as after a long sleep."""
        self.stored = self.target()
        self._key = None

    def target(self):
        level = {"high": 1.0, "low": -1.0}.get(self.far_end, 0.0)
        return level * self.link.pulse(self.codes.eq).dc

    def clock_runs(self):
        """Whether rx_clk1g toggles. Sleep gates only the LA and DAC tails and the slicer clocks."""
        return True

    # one cycle

    def step(self, packed):
        """The received word for the next cycle at the pins' packed codes."""
        if packed != self._packed:
            self.codes, self._packed = Codes.unpack(packed), packed
            self._key = None
        if self.stored or self.far_end in ("high", "low"):
            self._couple()
        if self._key is None or self._next >= len(self._words):
            self._draw()
        word = self._words[self._next]
        self.errors += self._errors[self._next]
        self._next += 1
        self.cycle += 1
        self.last_word = word
        return word

    def forget_phase(self):
        self._phase = None
        self._last_phase_change = None

    def watch_phase(self, cycle, phase):
        """The phase code at a cycle. Returns True when the dividers would see a short cycle."""
        if self._phase is None:
            self._phase = phase
            return False
        if phase == self._phase:
            return False
        old, self._phase = self._phase, phase
        gap = cycle - self._last_phase_change if self._last_phase_change is not None else None
        self.phase_changes.append((cycle, old, phase))
        self._last_phase_change = cycle
        if phase_distance(old, phase) > 1 or (gap is not None and gap < PHASE_STEP):
            self.short_cycles.append(ShortCycle(cycle, old, phase, gap if gap is not None else -1))
            return True
        return False

    def _couple(self):
        tau = self.tau_settle if self.codes.settle else self.tau
        before = round(self.stored / STORED_STEP)
        self.stored += (self.target() - self.stored) * (1 - math.exp(-CYCLE / tau))
        if abs(self.stored) < STORED_STEP / 2 and self.far_end not in ("high", "low"):
            self.stored = 0.0
        if round(self.stored / STORED_STEP) != before:
            self._key = None

    # decisions

    def _draw(self):
        codes = self.codes
        stored = round(self.stored / STORED_STEP)
        self._key = (codes, self.far_end, self.drift, stored)
        count = 4 if stored else BLOCK_WORDS
        rows = (self.cycle + np.arange(count)) % len(self.bits)
        sent = self.bits[rows]
        if codes.pd:
            decided = self._held(count)
        elif codes.pd_ctle3 or self.far_end != "data":
            decided = self._from_noise(count)
        else:
            decided = self._from_data(sent)
        if codes.pd or codes.pd_ctle3 or self.far_end != "data":
            self._errors = [0] * count
        else:
            self._errors = (decided != sent).sum(axis=1).tolist()
        self._words = np.packbits(decided, axis=1, bitorder="little").view("<u2").ravel().tolist()
        self._next = 0

    def thresholds(self, codes=None):
        """Each slicer's threshold at the slicer input after its DAC code."""
        codes = codes or self.codes
        lsb = self.link.front_end.dac_lsb
        return self.offsets[0] - codes.dac_even * lsb, self.offsets[1] - codes.dac_odd * lsb

    def _held(self, count):
        last = [(self.last_word >> (WORD_BITS - 2 + slicer)) & 1 for slicer in (0, 1)]
        decided = np.empty((count, WORD_BITS), np.uint8)
        decided[:, 0::2], decided[:, 1::2] = last
        return decided

    def probabilities(self):
        """P(one | sent one) and P(one | sent zero) of each bit of a word at the current codes."""
        phase = self.codes.pi + self.drift
        shift = -round(self.stored / STORED_STEP) * STORED_STEP
        found = [self.link.ones(self.codes.eq, phase, slicer, threshold, shift)
                 for slicer, threshold in enumerate(self.thresholds())]
        return (np.tile([found[0][0], found[1][0]], WORD_BITS // 2),
                np.tile([found[0][1], found[1][1]], WORD_BITS // 2))

    def _from_data(self, sent):
        one, zero = self.probabilities()
        return self.rng.random(sent.shape) < np.where(sent == 1, one, zero)

    def noise_ones(self, slicer, codes=None):
        """P(one) and P(zero) of a slicer with no data: its DAC's level against its offset and noise.

        With pd_ctle3 set only the LA's own noise is left. A silent far end adds the front end's noise.
        Between the two lies the dead zone, where the SR latch holds the last decision.
        """
        codes = codes or self.codes
        front_end = self.link.front_end
        level = -self.thresholds(codes)[slicer]
        noise = self.la_noise
        if not codes.pd_ctle3:
            noise = math.hypot(noise, self.link.noise(codes.eq))
        half = front_end.sensitivity / 2
        return float(ndtr((level - half) / noise)), float(ndtr((-level - half) / noise))

    def _from_noise(self, count):
        decided = np.empty((count, WORD_BITS), np.uint8)
        for slicer in (0, 1):
            one, zero = self.noise_ones(slicer)
            draws = self.rng.random(count * WORD_BITS // 2)
            value = np.where(draws < one, 1, np.where(draws < one + zero, 0, -1))
            last = (self.last_word >> (WORD_BITS - 2 + slicer)) & 1
            value = np.concatenate(([last], value))
            held = np.maximum.accumulate(np.where(value >= 0, np.arange(len(value)), 0))
            decided[:, slicer::2] = value[held][1:].reshape(count, WORD_BITS // 2)
        return decided
