"""Statistical and time-domain model of the lane: pulse responses, the statistical eye, the bathtub and bit runs.

The channel's S21 and the front end's response at one equaliser code give the pulse response
p(t) = IFFT(S21 H_fe) convolved with one UI. Sampled at t0 + kT it gives the cursor and the ISI terms. The
statistical eye convolves the two-point distribution of every ISI term, then adds a Gaussian for the noise and
jitter, the slicer's offset and its dead zone. The time-domain mode superposes p on a bit sequence and passes
it through the CTLE stages' and the LA's limiting, with seeded noise and jitter. The bathtub takes one period
of a PRBS through each CTLE stage's transfer and limit in turn and puts Gaussian tails on every sample.
"""

import dataclasses
import math

import numpy as np
from scipy.signal import fftconvolve, lfilter
from scipy.special import ndtr

UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
PHASE_CODES = 64
EQ_CODES = 16
SWING = 0.4  # far end's open-circuit differential amplitude: 400 mVppd into a matched load
EDGE = 20e-12 / 0.6  # the lane bench's data edge, 20 to 80% in 20 ps, as a linear ramp
TIME_STEP = 0.5e-12
NOISE_RMS = 2e-3
NOISE_BAND = 8e9
JITTER_RMS = 1e-12
TARGET_BER = 1e-12


class ModelError(ValueError):
    """The model's inputs can't give a figure: a missing or garbled block run or channel."""


@dataclasses.dataclass
class FrontEnd:
    """Everything the model takes from the block runs at one corner.

    response holds the front end's transfer from a 50 ohm a side Thevenin source to the slicer input, one row
    for each equaliser code, on frequency. Voltages are differential and at the slicer input, and offset is
    the input at which the slicer's decision turns, less what the LA itself adds to the signal. Times are
    from the bench's clk_ip rising at 0, taken modulo the clock period.
    """
    frequency: np.ndarray
    response: np.ndarray
    highpass: float
    limit: float
    offset: float
    sensitivity: float
    aperture: float
    dac_lsb: float
    dac_range: float
    clock_even: np.ndarray
    clock_odd: np.ndarray
    la_offset: float = 0.0  # the part of offset that the LA puts on the slicer input itself
    chain: np.ndarray | None = None  # transfer to the LA input, one row for each code, as response
    stages: np.ndarray | None = None  # transfer to each CTLE stage's output: code, stage, frequency
    stage_limits: np.ndarray | None = None  # each CTLE stage's output-referred tanh limit: code, stage
    la_noise: float | None = None  # rms of the LA's own noise at the slicer input, from its .noise run

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, float)
        self.response = np.atleast_2d(np.asarray(self.response, complex))
        self.clock_even = np.asarray(self.clock_even, float)
        self.clock_odd = np.asarray(self.clock_odd, float)
        if self.frequency.ndim != 1 or len(self.frequency) < 8 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("the front end's frequencies must rise, with at least 8 points")
        if self.response.shape[1] != len(self.frequency) or not np.all(np.isfinite(self.response)):
            raise ModelError("the front end's response does not match its frequencies or is not finite")
        if self.chain is not None:
            self.chain = np.atleast_2d(np.asarray(self.chain, complex))
            if self.chain.shape != self.response.shape or not np.all(np.isfinite(self.chain)):
                raise ModelError("the transfer to the LA input does not match the front end's response")
        if self.la_noise is not None and not (math.isfinite(self.la_noise) and self.la_noise > 0):
            raise ModelError(f"the LA's noise must be a positive rms, not {self.la_noise}")
        if (self.stages is None) != (self.stage_limits is None):
            raise ModelError("the CTLE stages need both their transfers and their limits")
        if self.stages is not None:
            self.stages = np.asarray(self.stages, complex)
            self.stage_limits = np.asarray(self.stage_limits, float)
            codes, points = self.response.shape
            if (self.chain is None or self.stages.ndim != 3 or self.stages.shape[::2] != (codes, points)
                    or not np.all(np.isfinite(self.stages)) or np.any(self.stages[:, :, 0] == 0)):
                raise ModelError("the CTLE stages' transfers need the LA input's and must match the front end's response")
            if self.stage_limits.shape != self.stages.shape[:2] or not np.all(self.stage_limits > 0):
                raise ModelError("every CTLE stage needs a positive limit at each code")
        if len(self.clock_even) != PHASE_CODES or len(self.clock_odd) != PHASE_CODES:
            raise ModelError(f"the timing needs a sampling instant for each of the {PHASE_CODES} phase codes")
        scalars = (self.highpass, self.limit, self.offset, self.sensitivity, self.aperture, self.dac_lsb, self.dac_range)
        if not all(math.isfinite(value) for value in scalars):
            raise ModelError("a figure of the block runs is not finite")
        if self.limit <= 0 or self.highpass < 0 or self.sensitivity < 0 or self.dac_lsb == 0:
            raise ModelError("the LA's limit must be positive, the DAC's LSB not zero, the dead zone and corner not negative")

    def instants(self, phase_code):
        """The even and odd slicers' effective sampling instants at a phase code, modulo the clock period."""
        return ((self.clock_even[phase_code] + self.aperture) % CLOCK_PERIOD,
                (self.clock_odd[phase_code] + self.aperture) % CLOCK_PERIOD)

    def band_gain(self, numerator, denominator):
        """The median magnitude of a ratio of two transfers from 100 MHz to 2 GHz, over every code given."""
        band = (self.frequency >= 1e8) & (self.frequency <= 2e9)
        if not band.any():
            raise ModelError("the front end's frequencies miss the band from 100 MHz to 2 GHz")
        return float(np.median(np.abs(numerator[..., band] / denominator[..., band])))

    @property
    def la_gain(self):
        """The LA's small-signal gain, its transfer's median magnitude from 100 MHz to 2 GHz."""
        if self.chain is None:
            raise ModelError("the front end has no transfer to the LA input")
        return self.band_gain(self.response, self.chain)

    def front_limits(self, code):
        """The CTLE stages' limits at a code as linear levels at the slicer input, in the signal's order.

        This is the memoryless stand-in for the stages' cascade. Each stage's output-referred limit is
        carried to the slicer input by the front end's gain from that stage's output in the band from
        100 MHz to 2 GHz, so a linear level x there passes through L_k tanh(x / L_k) stage by stage.
        """
        if self.stage_limits is None:
            return ()
        return tuple(float(limit) * self.band_gain(self.response[code], stage)
                     for limit, stage in zip(self.stage_limits[code], self.stages[code]))

    def trim(self):
        """The DAC code that nulls the offset at the slicer input, and the offset left after it.

        The DAC adds code times its LSB to the signal, which moves the decision by as much the other way.
        """
        code = int(np.clip(round(self.offset / self.dac_lsb), -63, 63))
        return code, self.offset - code * self.dac_lsb


# Front end on the channel's grid

def first_order_highpass(frequency, corner):
    if corner == 0:
        return np.ones_like(frequency, complex)
    ratio = 1j * np.asarray(frequency) / corner
    return ratio / (1 + ratio)


def resample(frequency, response, grid):
    """The response on another grid, interpolated in magnitude and unwrapped phase, and zero above its top."""
    magnitude = np.interp(grid, frequency, np.abs(response), right=0.0)
    phase = np.interp(grid, frequency, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def noise_rms(front_end, code, rms=NOISE_RMS, band=NOISE_BAND):
    """Noise at the slicer input from rms volts at the pads, white from 0 to band.

    The pads see half the Thevenin voltage of a matched source, so their gain to the slicer is twice the
    response. The noise power is the mean of its square over the band.
    """
    grid = np.linspace(0, band, 801)
    gain = 2 * resample(front_end.frequency, front_end.response[code], grid)
    return rms * float(np.sqrt(np.mean(np.abs(gain) ** 2)))


# Pulse response

@dataclasses.dataclass
class Pulse:
    """p(t) on a circular time grid from 0, for one far-end bit from 0 to UI, without the coupling's high-pass.

    dc is the level that a long run of ones settles to without the high-pass. The high-pass is applied as
    the baseline of the bit sequence (time domain) or as its variance (statistical eye).
    """
    time: np.ndarray
    values: np.ndarray
    highpass: float

    @property
    def step(self):
        return self.time[1] - self.time[0]

    @property
    def span(self):
        return len(self.time) * self.step

    @property
    def dc(self):
        return float(self.values.sum() * self.step / UI)

    def at(self, instants, derivative=False):
        if derivative and not hasattr(self, "_slope"):
            self._slope = np.gradient(self.values, self.step)
        values = self._slope if derivative else self.values
        position = (np.asarray(instants, float) % self.span) / self.step
        index = np.floor(position).astype(int)
        share = position - index
        index %= len(values)
        return (1 - share) * values[index] + share * values[(index + 1) % len(values)]

    def taps(self, instant, lead=64):
        """p at instant + kT for one span of lags k, from lead bits before the cursor, and the cursor's index.

        The grid is circular, so a precursor shows at the far end of it. The lags are rotated to start
        lead bits before the largest tap, so that precursors keep their negative lags.
        """
        count = int(round(self.span / UI))
        lead = min(lead, count // 4)
        circular = self.at(instant + np.arange(count) * UI)
        top = int(np.argmax(circular))
        cursor_lag = (top + lead) % count - lead
        lags = cursor_lag - lead + np.arange(count)
        return lags, self.at(instant + lags * UI), lead

    def baseline_rms(self):
        """rms baseline wander of random data: the high-pass tail's terms summed in power."""
        decay = 2 * math.pi * self.highpass * UI
        if decay == 0:
            return 0.0
        return abs(self.dc) * decay / math.sqrt(1 - math.exp(-2 * decay))


def bit_spectrum(frequency, amplitude=SWING, width=UI, edge=EDGE):
    """A trapezoidal bit with half-amplitude points at 0 and width and linear edges of edge from 0 to 100%."""
    return amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * width)


def pulse(frequency, s21, front_end_response, highpass=0.0, time_step=TIME_STEP, amplitude=SWING, edge=EDGE):
    """The pulse response at the slicer input on a uniform grid from 0 Hz.

    s21 is the channel's matched S21 and front_end_response the front end's transfer from the channel's
    Thevenin voltage, both on frequency. The front end's high-pass is divided out here.
    """
    frequency = np.asarray(frequency, float)
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), step):
        raise ModelError("the pulse response needs a uniform frequency grid from 0 Hz")
    points = int(round(1 / (time_step * step)))
    bins = points // 2 + 1
    grid = np.arange(bins) * step
    kept = min(bins, len(frequency))

    rest = np.zeros(bins, complex)
    shaped = np.asarray(front_end_response)[:kept].copy()
    if highpass:
        shaped[1:] /= first_order_highpass(frequency[1:kept], highpass)
        shaped[0] = shaped[1]
    rest[:kept] = np.asarray(s21)[:kept] * shaped
    values = np.fft.irfft(bit_spectrum(grid, amplitude, UI, edge) * rest * step * points, points)
    return Pulse(np.arange(points) * time_step, values, highpass)


def channel_with_lane_delay(frequency, s21, delay, delay_mod):
    """S21 with its delay cut to the lane bench's, which keeps it modulo one clock period."""
    return np.asarray(s21) * np.exp(2j * np.pi * np.asarray(frequency) * (delay - delay_mod))


def front_end_pulse(front_end, code, frequency, s21):
    response = resample(front_end.frequency, front_end.response[code], frequency)
    return pulse(frequency, s21, response, front_end.highpass)


def la_input_pulse(front_end, code, frequency, s21):
    """The pulse response at the LA input, ahead of the LA's own response and limiting."""
    if front_end.chain is None:
        raise ModelError("the front end has no transfer to the LA input")
    response = resample(front_end.frequency, front_end.chain[code], frequency)
    return pulse(frequency, s21, response, front_end.highpass)


# CTLE stages in the time domain

def apply_transfer(waveform, frequency, transfer, time_step=TIME_STEP):
    """A waveform sampled from 0 through a transfer given on frequency, by FFT.

    The record is padded with zeros to twice its length or more, so that the response to its end does not
    wrap onto its start.
    """
    waveform = np.asarray(waveform, float)
    points = 1 << int(math.ceil(math.log2(2 * len(waveform))))
    grid = np.fft.rfftfreq(points, time_step)
    shaped = np.fft.rfft(waveform, points) * resample(frequency, transfer, grid)
    return np.fft.irfft(shaped, points)[:len(waveform)]


def first_order_lowpass(waveform, corner, time_step=TIME_STEP):
    if corner == 0:
        return np.zeros(len(waveform))
    keep = math.exp(-2 * math.pi * corner * time_step)
    return lfilter([1 - keep], [1, -keep], np.asarray(waveform, float))


def stage_cascade(first, frequency, steps, limits, time_step=TIME_STEP):
    """Each limiting stage's output, from the first stage's linear output sampled from 0.

    Stage k gives L_k tanh(v_k / L_k). v_1 is first, and v_k is stage k - 1's limited output through
    stage k's own transfer (steps[k - 2], its output over its input, on frequency).
    """
    if len(steps) != len(limits) - 1:
        raise ModelError(f"{len(limits)} stages need {len(limits) - 1} transfers between them, not {len(steps)}")
    outputs = []
    linear = np.asarray(first, float)
    for index, limit in enumerate(limits):
        if index:
            linear = apply_transfer(outputs[-1], frequency, steps[index - 1], time_step)
        outputs.append(limit * np.tanh(linear / limit))
    return outputs


def stage_steps(front_end, code):
    """Each CTLE stage's own transfer after the first, and the coupling's without its high-pass."""
    if front_end.stages is None:
        raise ModelError("the front end has no CTLE stages")
    stages = front_end.stages[code]
    steps = [stages[index] / stages[index - 1] for index in range(1, len(stages))]
    coupling = front_end.chain[code] / stages[-1] / first_order_highpass(front_end.frequency, front_end.highpass)
    return steps, coupling


def la_input_waveform(front_end, code, first, time_step=TIME_STEP):
    """The LA input from the first CTLE stage's linear output: every stage's limiting, then the coupling.

    Returns the LA input and the stages' limited outputs. The coupling's high-pass acts as a first-order
    low-pass taken off its flat output.
    """
    steps, coupling = stage_steps(front_end, code)
    outputs = stage_cascade(first, front_end.frequency, steps, front_end.stage_limits[code], time_step)
    flat = apply_transfer(outputs[-1], front_end.frequency, coupling, time_step)
    return flat - first_order_lowpass(flat, front_end.highpass, time_step), outputs


def first_stage_pulse(front_end, code, frequency, s21):
    """The pulse response at the first CTLE stage's output, which is DC-coupled to the pads."""
    if front_end.stages is None:
        raise ModelError("the front end has no CTLE stages")
    return pulse(frequency, s21, resample(front_end.frequency, front_end.stages[code, 0], frequency))


# Statistical eye

@dataclasses.dataclass
class Distribution:
    """The ISI sum's distribution on a voltage grid, and the variance lumped into a Gaussian beside it."""
    voltage: np.ndarray
    probability: np.ndarray
    cursor: float
    variance: float


def isi_distribution(cursor, isi, gaussian_variance=0.0, resolution=0.1e-3):
    """Convolve the two-point distribution of every ISI term, each +-h with probability one half.

    Terms below a quarter of the grid's resolution are summed in power into the Gaussian instead, because
    thousands of them (the channel's slow tail) would cost a convolution each and move no bin.
    """
    isi = np.asarray(isi, float)
    small = np.abs(isi) < resolution / 4
    large = isi[~small]
    reach = np.abs(large).sum() + 2 * resolution
    bins = int(math.ceil(reach / resolution))
    voltage = np.arange(-bins, bins + 1) * resolution
    probability = np.zeros(len(voltage))
    probability[bins] = 1.0
    for term in large:
        shift = abs(term) / resolution
        whole, part = int(shift), shift - int(shift)
        moved = np.zeros_like(probability)
        for direction in (1, -1):
            near = np.roll(probability, direction * whole)
            far = np.roll(probability, direction * (whole + 1))
            moved += 0.5 * ((1 - part) * near + part * far)
        probability = moved
    return Distribution(voltage, probability, float(cursor), float(gaussian_variance + np.sum(isi[small] ** 2)))


def _below(distribution, level, sign, above=False):
    """P(sign * cursor + isi + gaussian < level) for each level, or P(... > level) if above.

    The upper tail is summed on its own, because 1 - P(below) can't resolve a BER under 1e-16.
    """
    level = np.asarray(level, float)[..., None]
    centre = sign * distribution.cursor + distribution.voltage
    sigma = math.sqrt(distribution.variance)
    if above:
        level, centre = -level, -centre
    if sigma == 0:
        share = (centre < level) + 0.5 * (centre == level)
    else:
        share = ndtr((level - centre) / sigma)
    return (share * distribution.probability).sum(axis=-1)


def error_rate(distribution, low, high):
    """BER of equally likely bits for a slicer that decides 1 above high and 0 below low.

    Between the two lies the slicer's dead zone, where a decision is counted as an error.
    """
    ones = _below(distribution, high, +1)
    zeros = _below(distribution, low, -1, above=True)
    return 0.5 * (ones + zeros)


def inner_levels(distribution, ber):
    """The level that the ones stay above, and the zeros below, with probability 1 - ber each."""
    reach = distribution.cursor + np.abs(distribution.voltage).max() + 20 * math.sqrt(distribution.variance) + 1e-3
    found = []
    for sign in (+1, -1):
        low, high = -reach, reach
        for _ in range(60):
            middle = (low + high) / 2
            if sign > 0:
                inside = _below(distribution, middle, sign) < ber
            else:
                inside = _below(distribution, middle, sign, above=True) > ber
            if inside:
                low = middle
            else:
                high = middle
        found.append((low + high) / 2)
    return found[0], found[1]


@dataclasses.dataclass
class Conditions:
    """Noise and jitter that the model assumes, and the slicer it decides with."""
    noise: float = 0.0  # rms at the slicer input, volts
    jitter: float = 0.0  # rms of the sampling instant, seconds
    offset: float = 0.0  # at the slicer input after trim
    sensitivity: float = 0.0  # width of the dead zone at the slicer input
    limit: float = math.inf  # the LA's tanh limit at the slicer input
    front_limits: tuple = ()  # the CTLE stages', ahead of the LA's, as linear levels at the slicer input

    def _limits(self):
        return [limit for limit in (*self.front_limits, self.limit) if not math.isinf(limit)]

    def thresholds(self):
        """The dead zone's edges in the linear domain before the CTLE stages' and the LA's limiting."""
        edges = np.array([self.offset - self.sensitivity / 2, self.offset + self.sensitivity / 2])
        for limit in reversed(self._limits()):
            if np.any(np.abs(edges) >= limit):
                raise ModelError("the slicer's offset and dead zone reach a CTLE stage's or the LA's limit")
            edges = limit * np.arctanh(edges / limit)
        return edges

    def limited(self, linear):
        for limit in self._limits():
            linear = limit * np.tanh(np.asarray(linear) / limit)
        return linear

    def linear(self, level, clip=0.999999):
        """A level at the slicer input taken back through every limit, clamped just inside each."""
        level = np.asarray(level, float)
        for limit in reversed(self._limits()):
            level = limit * np.arctanh(np.clip(level / limit, -clip, clip))
        return level


def statistical(pulse_response, instant, conditions, resolution=0.1e-3):
    """The distribution at one sampling instant with the Gaussian of noise, jitter and baseline wander.

    Jitter acts through the signal's slope, whose variance over random data is the sum of p'(t0 + kT)^2.
    """
    lags, taps, cursor = pulse_response.taps(instant)
    slopes = pulse_response.at(instant + lags * UI, derivative=True)
    variance = (conditions.noise ** 2 + conditions.jitter ** 2 * np.sum(slopes ** 2)
                + pulse_response.baseline_rms() ** 2)
    return isi_distribution(taps[cursor], np.delete(taps, cursor), variance, resolution)


def eye_height(distribution, conditions, ber=TARGET_BER):
    """Inner eye at the slicer input at a BER, after the CTLE stages' and the LA's limiting."""
    ones, zeros = inner_levels(distribution, ber)
    return float(conditions.limited(ones) - conditions.limited(zeros))


def instant_ber(pulse_response, instant, conditions, resolution=0.1e-3):
    low, high = conditions.thresholds()
    return float(error_rate(statistical(pulse_response, instant, conditions, resolution), low, high))


def bathtub(pulse_response, instant, conditions, reach=UI / 2, step=1e-12):
    """BER against the offset from the sampling instant, from -reach to +reach."""
    offsets = np.arange(-reach, reach + step / 2, step)
    return offsets, np.array([instant_ber(pulse_response, instant + offset, conditions) for offset in offsets])


def opening(offsets, rates, ber=TARGET_BER):
    """Width of the run of offsets around 0 whose BER is at most ber, and the margins to each side.

    Each side's edge is where the BER crosses ber between the last good offset and the next, interpolated
    in log BER. A run that reaches the end of the offsets ends there.
    """
    centre = int(np.argmin(np.abs(offsets)))
    good = rates <= ber
    if not good[centre]:
        return 0.0, 0.0, 0.0
    left = right = centre
    while left > 0 and good[left - 1]:
        left -= 1
    while right < len(offsets) - 1 and good[right + 1]:
        right += 1
    early = _crossing(offsets, rates, left, left - 1, ber) if left > 0 else float(offsets[left])
    late = _crossing(offsets, rates, right, right + 1, ber) if right < len(offsets) - 1 else float(offsets[right])
    return late - early, -early, late


def _crossing(offsets, rates, inside, outside, ber):
    """The offset between a good and a bad point where log BER reaches log ber, on a straight line."""
    low, high = (math.log10(max(float(rates[index]), 1e-300)) for index in (inside, outside))
    share = (math.log10(ber) - low) / (high - low)
    return float(offsets[inside] + share * (offsets[outside] - offsets[inside]))


# Time domain

def prbs31(count):
    """PRBS31 (x^31 + x^28 + 1) from the all-ones state, as vintre.prbs gives it, built 28 bits at a time."""
    bits = np.ones(count + 31, np.uint8)
    for start in range(31, count + 31, 28):
        stop = min(start + 28, count + 31)
        bits[start:stop] = bits[start - 31:stop - 31] ^ bits[start - 28:stop - 28]
    return bits[31:]


PRBS_TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14), 18: (18, 11), 20: (20, 3), 31: (31, 28)}


def prbs_bits(order, count):
    """count bits of PRBS of an order in PRBS_TAPS from the all-ones state, as vintre.prbs builds PRBS7 and PRBS31.

    Bit n is bit n - order XOR bit n - tap, so each slice of tap bits comes from bits already built.
    """
    if order not in PRBS_TAPS:
        raise ModelError(f"no PRBS of order {order}; there are {sorted(PRBS_TAPS)}")
    order, tap = PRBS_TAPS[order]
    bits = np.ones(count + order, np.uint8)
    for start in range(order, count + order, tap):
        stop = min(start + tap, count + order)
        bits[start:stop] = bits[start - order:stop - order] ^ bits[start - tap:stop - tap]
    return bits[order:]


def symbol_lowpass(symbols, highpass):
    """The symbols through the coupling's pole, one value a bit. It is the same for every code and phase."""
    if not highpass:
        return np.zeros(len(symbols))
    keep = math.exp(-2 * math.pi * highpass * UI)
    return lfilter([1 - keep], [1, -keep], np.asarray(symbols, float))


def superpose(symbols, pulse_response, instant, first, count, stride=2, lowpass=None):
    """Linear slicer input and its slope at instant + (first + stride m) T, for m below count.

    symbols[k] is the far-end bit k as +-1 (or 0 before the source starts). The coupling's high-pass
    shifts every sample by the DC level times the low-pass of the symbols.
    """
    lags, taps, _ = pulse_response.taps(instant)
    slopes = pulse_response.at(instant + lags * UI, derivative=True)
    symbols = np.asarray(symbols, float)
    last = first + stride * (count - 1)
    begin, end = first - lags[-1], last - lags[0] + 1
    if first < 0 or end > len(symbols):
        raise ModelError("the bit sequence is shorter than the samples and their precursors need")
    window = symbols[max(begin, 0):end]
    if begin < 0:
        window = np.concatenate((np.zeros(-begin), window))
    values = fftconvolve(window, taps, mode="valid")[::stride]
    slope = fftconvolve(window, slopes, mode="valid")[::stride]
    if pulse_response.highpass:
        if lowpass is None:
            lowpass = symbol_lowpass(symbols[:last + 1], pulse_response.highpass)
        values = values - pulse_response.dc * lowpass[first:last + 1:stride]
    return values, slope


def decide(linear, slope, conditions, rng):
    """Slicer decisions from the linear input with noise, jitter and the CTLE stages' and the LA's limiting.

    Inside the dead zone the SR latch keeps the slicer's last decision.
    """
    noisy = np.asarray(linear, float)
    if conditions.noise:
        noisy = noisy + rng.normal(0, conditions.noise, len(noisy))
    if conditions.jitter:
        noisy = noisy + slope * rng.normal(0, conditions.jitter, len(noisy))
    level = conditions.limited(noisy) - conditions.offset
    decisions = np.where(level > conditions.sensitivity / 2, 1, np.where(level < -conditions.sensitivity / 2, 0, -1))
    if np.any(decisions < 0):
        held = np.maximum.accumulate(np.where(decisions >= 0, np.arange(len(decisions)), 0))
        decisions = np.where(decisions >= 0, decisions, decisions[held])
        decisions[decisions < 0] = 0
    return decisions.astype(np.uint8)


def count_errors(bits, pulse_response, instants, conditions, rng, start, count, lowpass=None):
    """Errors of both slicers over count bits from position start, aligned as a self-seeding checker would.

    The even slicer decides bits start + 2m, the odd one the bits between. The checker takes the one delay
    that fits both slicers best, so two slicers whose cursors lie a bit apart show as errors.
    """
    symbols = 2.0 * np.asarray(bits, float) - 1
    # the odd slicer's bit is the one after the even slicer's, whatever the two instants are modulo the clock
    instants = (instants[0], instants[0] + (instants[1] - instants[0]) % CLOCK_PERIOD)
    decided, cursors = [], []
    for slicer, instant in enumerate(instants):
        lags, _, cursor = pulse_response.taps(instant - slicer * UI)
        linear, slope = superpose(symbols, pulse_response, instant - slicer * UI, start + slicer, count // 2,
                                  lowpass=lowpass)
        decided.append(decide(linear, slope, conditions, rng))
        cursors.append(int(lags[cursor]))
    best = None
    for delay in sorted(set(cursors)):
        wrong = [int(np.sum(decided[slicer] != bits[start + slicer - delay:start + slicer - delay + 2 * len(decided[slicer]):2]))
                 for slicer in (0, 1)]
        if best is None or sum(wrong) < sum(best):
            best = wrong
    return best


# Bathtub on the stage-by-stage waveform

BATHTUB_ORDER = 15
BATHTUB_POINTS = 64  # waveform points a UI, 0.98 ps


@dataclasses.dataclass
class Waveform:
    """One period of a periodic bit pattern at the LA's linear output, ahead of its tanh.

    values[n] is the level at n * step, where far-end bit k starts at k * UI. It repeats with the pattern.
    """
    values: np.ndarray
    bits: np.ndarray
    points: int  # a UI

    def __post_init__(self):
        self.values = np.asarray(self.values, float)
        self.bits = np.asarray(self.bits)
        if self.bits.ndim != 1 or len(self.bits) < 2 or not np.isin(self.bits, (0, 1)).all():
            raise ModelError("the pattern must be a row of 0 and 1")
        if self.points < 2 or self.values.shape != (len(self.bits) * self.points,):
            raise ModelError(f"{len(self.bits)} bits at {self.points} points a UI need {len(self.bits) * self.points} "
                             f"levels, not {self.values.shape}")
        if not np.all(np.isfinite(self.values)):
            raise ModelError("the waveform is not finite")

    @property
    def step(self):
        return UI / self.points

    def at(self, instants, values=None):
        """Linear interpolation on the periodic grid."""
        values = self.values if values is None else values
        position = (np.asarray(instants, float) / self.step) % len(values)
        index = np.floor(position).astype(int)
        share = position - index
        return (1 - share) * values[index % len(values)] + share * values[(index + 1) % len(values)]

    @property
    def slope(self):
        if not hasattr(self, "_slope"):
            self._slope = (np.roll(self.values, -1) - np.roll(self.values, 1)) / (2 * self.step)
        return self._slope

    def cursor_lag(self, instant):
        """The lag in bits from a bit's start to the sample at instant that carries it most.

        The samples at instant + kT are correlated with the symbols over every circular lag, and the largest
        correlation is the cursor, as the largest tap is in the pulse response.
        """
        symbols = 2.0 * self.bits - 1
        samples = self.at(instant + np.arange(len(self.bits)) * UI)
        correlation = np.fft.irfft(np.fft.rfft(samples) * np.conj(np.fft.rfft(symbols)), len(symbols))
        lag = int(np.argmax(correlation))
        return lag - len(symbols) if lag > len(symbols) // 2 else lag


def periodic_transfer(values, frequency, transfer, step):
    """One period of a periodic waveform through a transfer given on frequency."""
    grid = np.fft.rfftfreq(len(values), step)
    return np.fft.irfft(np.fft.rfft(values) * resample(frequency, transfer, grid), len(values))


def stage_waveform(front_end, code, frequency, s21, bits, points=BATHTUB_POINTS):
    """The LA's linear output for a pattern that repeats for ever: each CTLE stage, the coupling, the LA.

    The first stage's pulse response is folded onto the pattern's period, precursors behind its end, so the
    waveform is the periodic steady state and needs no start-up. Each later stage takes the limited output
    before it through its own transfer and limits as L tanh(v / L), and the coupling with its high-pass and
    the LA's own transfer follow. The LA's tanh is left to the thresholds.
    """
    if front_end.stages is None:
        raise ModelError("the bathtub needs the CTLE stages' transfers and limits")
    bits = np.asarray(bits)
    step = UI / points
    count = len(bits) * points
    first = first_stage_pulse(front_end, code, frequency, s21)
    span = int(round(first.span / step))
    if span > count:
        raise ModelError(f"{len(bits)} bits are shorter than the pulse response's {first.span * 1e9:.3g} ns")
    lags = np.arange(span) - span // 4
    kernel = np.zeros(count)
    kernel[lags % count] = first.at(lags * step)
    train = np.zeros(count)
    train[::points] = 2.0 * bits - 1
    linear = np.fft.irfft(np.fft.rfft(train) * np.fft.rfft(kernel), count)

    steps, coupling = stage_steps(front_end, code)
    limits = front_end.stage_limits[code]
    level = limits[0] * np.tanh(linear / limits[0])
    for transfer, limit in zip(steps, limits[1:]):
        level = limit * np.tanh(periodic_transfer(level, front_end.frequency, transfer, step) / limit)
    la_transfer = front_end.response[code] / front_end.chain[code]
    grid = np.fft.rfftfreq(count, step)
    shaped = (np.fft.rfft(level) * resample(front_end.frequency, coupling * la_transfer, grid)
              * first_order_highpass(grid, front_end.highpass))
    return Waveform(np.fft.irfft(shaped, count), bits, points)


def sample_error_rate(samples, slopes, symbols, low, high, noise, jitter):
    """BER of samples of known symbols (+-1) with Gaussian noise and jitter on each, for every row of samples.

    A one is wrong below high and a zero above low, so the dead zone between them counts against both. Each
    sample's own rms is the noise and its slope times the jitter, summed in power, and the ones and the zeros
    weigh half each.
    """
    samples, slopes = np.atleast_2d(samples), np.atleast_2d(slopes)
    symbols = np.asarray(symbols)
    if samples.shape != slopes.shape or samples.shape[-1] != len(symbols) or not np.isin(symbols, (-1, 1)).all():
        raise ModelError("every sample needs its slope and a symbol of +-1")
    if not (np.any(symbols > 0) and np.any(symbols < 0)):
        raise ModelError("the samples need both data levels")
    if not all(math.isfinite(value) and value >= 0 for value in (noise, jitter)):
        raise ModelError(f"noise and jitter must be finite and not negative, not {noise} and {jitter}")
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(slopes)) and low <= high):
        raise ModelError("a sample or slope is not finite, or the dead zone's edges are swapped")
    sigma = np.sqrt(noise ** 2 + (jitter * slopes) ** 2)
    ones, zeros = symbols > 0, symbols < 0
    distance = np.where(ones, samples - high, low - samples)
    wrong = np.where(sigma > 0, ndtr(-distance / np.where(sigma > 0, sigma, 1.0)),
                     (distance < 0) + 0.5 * (distance == 0))
    return 0.5 * (wrong[:, ones].mean(axis=1) + wrong[:, zeros].mean(axis=1))


def waveform_bathtub(waveform, instant, conditions, reach=UI / 2, step=1e-12):
    """BER against the offset from instant, from every bit of the waveform's pattern.

    The slicer's offset and dead zone are taken back through the LA's tanh alone, because the waveform
    has already passed each CTLE stage's limit.
    """
    edges = dataclasses.replace(conditions, front_limits=()).thresholds()
    lag = waveform.cursor_lag(instant)
    offsets = np.arange(-reach, reach + step / 2, step)
    times = instant + offsets[:, None] + (np.arange(len(waveform.bits)) + lag)[None, :] * UI
    symbols = 2 * waveform.bits.astype(int) - 1
    rates = sample_error_rate(waveform.at(times), waveform.at(times, waveform.slope), symbols, edges[0], edges[1],
                              conditions.noise, conditions.jitter)
    return offsets, rates


# Trained codes and phase windows

@dataclasses.dataclass
class Training:
    eq_code: int
    phase_code: int
    window: int  # error-free phase codes in the chosen run
    left: int
    right: int


def widest_run(clean):
    """Length, first and last index of the longest circular run of True, or (0, -1, -1)."""
    count = len(clean)
    if clean.all():
        return count, 0, count - 1
    best = (0, -1, -1)
    doubled = np.concatenate((clean, clean))
    index = 0
    while index < count:
        if doubled[index] and not doubled[index - 1 if index else count - 1]:
            length = 0
            while length < count and doubled[index + length]:
                length += 1
            if length > best[0]:
                best = (length, index, (index + length - 1) % count)
        index += 1
    return best
