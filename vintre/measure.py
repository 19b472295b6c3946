"""Measurements of the transistor lane: word capture, alignment to the sent bits, errors, eye and energy."""

import dataclasses

import numpy as np


class MeasureError(ValueError):
    """The waveforms can't give the figure: a missing signal, too few edges or a garbled record."""


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, interpolated linearly between samples."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value vectors of two or more samples")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise MeasureError("a waveform holds a value that is not finite, or its time does not increase")
    below = signal < level
    edges = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    share = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def sample(time, signal, instants):
    """The signal at each instant, interpolated. Instants outside the record are an error."""
    instants = np.asarray(instants, float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def capture_words(time, data, clock, threshold, settle=0.0):
    """Bits from an 8-bit bus, read at each falling edge of the 2 GHz clock (mid-word), bit 0 first.

    data is an array of shape (8, samples). Only words whose reading edge comes after settle count.
    """
    data = np.asarray(data, float)
    if data.ndim != 2 or data.shape[0] != 8 or data.shape[1] != len(time):
        raise MeasureError(f"rx_data needs 8 rows of {len(time)} samples, not the shape {data.shape}")
    reads = crossings(time, clock, threshold, rising=False)
    reads = reads[reads > settle]
    if len(reads) < 2:
        raise MeasureError("the 2 GHz clock has fewer than two falling edges after start-up")
    words = np.array([sample(time, row, reads) > threshold for row in data]).T
    return words.reshape(-1).astype(np.uint8), reads


@dataclasses.dataclass
class Comparison:
    offset: int  # received bit i is sent bit (i + offset) of the periodic pattern
    bits: int
    errors: int
    errors_even: int
    errors_odd: int


def compare(received, pattern, least):
    """Align received bits to a periodic pattern by the offset with the fewest errors, then count errors.

    Polarity is never searched, so an inverted lane shows as errors. At least `least` bits must be compared.
    """
    received, pattern = np.asarray(received, np.uint8), np.asarray(pattern, np.uint8)
    if len(pattern) == 0 or len(received) < least:
        raise MeasureError(f"{len(received)} bits were received, and the comparison needs {least}")
    period = len(pattern)
    index = np.arange(len(received))
    best = None
    for offset in range(period):
        wrong = received != pattern[(index + offset) % period]
        if best is None or wrong.sum() < best[1].sum():
            best = (offset, wrong)
    offset, wrong = best
    # rx_data puts the even slicer's bits on even positions
    return Comparison(offset, len(received), int(wrong.sum()), int(wrong[0::2].sum()), int(wrong[1::2].sum()))


def pattern_coverage(comparison, period):
    """How many positions of the periodic pattern the even bits, the odd bits and both compared."""
    if comparison.bits < 2 or period < 2:
        raise MeasureError(f"{comparison.bits} compared bits of a {period}-bit pattern cover nothing")
    positions = (np.arange(comparison.bits) + comparison.offset) % period
    even, odd = set(positions[0::2].tolist()), set(positions[1::2].tolist())
    return len(even), len(odd), len(even & odd)


def delay(time, reference, delayed, reach):
    """How far delayed lags reference, from their zero crossings.

    Each crossing of reference is paired with the next crossing of delayed in the same direction, if it
    comes within reach. The median lag of the rising and of the falling pairs are averaged, so an offset
    on either signal, which moves its rising and falling crossings opposite ways, cancels.
    """
    lags = []
    for rising in (True, False):
        first = crossings(time, reference, 0.0, rising)
        second = crossings(time, delayed, 0.0, rising)
        following = np.searchsorted(second, first)
        paired = following < len(second)
        gaps = second[following[paired]] - first[paired]
        gaps = gaps[gaps <= reach]
        if len(gaps) < 8:
            raise MeasureError(f"only {len(gaps)} {'rising' if rising else 'falling'} crossings of the delayed "
                               f"signal follow the reference's within {reach:.3g} s")
        lags.append(np.median(gaps))
    return float(np.mean(lags))


@dataclasses.dataclass
class Eye:
    height: float  # inner opening at the sampling instants
    width: float  # seconds of phase around the sampling instant with an open eye
    best_height: float
    best_phase: float  # seconds from the sampling instants to the middle of the widest part of the eye
    shift: int  # sampling edge k saw sent bit shift + stride k
    phases: np.ndarray = dataclasses.field(repr=False, default=None)  # offsets from the instants
    openings: np.ndarray = dataclasses.field(repr=False, default=None)  # opening at each offset


def label_edges(values, bits, stride=1):
    """The shift s that best explains the sampled values as bits[s + stride k], with no change of sign."""
    values, bits = np.asarray(values, float), np.asarray(bits, np.uint8)
    span = stride * (len(values) - 1) + 1
    if len(values) == 0 or len(bits) < span:
        raise MeasureError("there are more sampling instants than sent bits")
    scores = [np.mean(np.sign(values) * (2.0 * bits[shift:shift + span:stride] - 1.0))
              for shift in range(len(bits) - span + 1)]
    return int(np.argmax(scores))


def eye(time, differential, instants, bits, unit_interval, stride=1, step=0.5e-12):
    """Inner eye of the differential slicer input around each sampling instant.

    bits are the sent bits in order, and a slicer clocked at half rate sees every second one (stride 2).
    The edges are labelled by the best integer shift. The height is the opening at the instants
    themselves, and the width is the span of phase around them where it stays open.
    """
    instants = np.asarray(instants, float)
    instants = instants[(instants - unit_interval >= time[0]) & (instants + unit_interval <= time[-1])]
    if len(instants) < 16:
        raise MeasureError("fewer than 16 sampling instants lie inside the record")
    shift = label_edges(sample(time, differential, instants), bits, stride)
    labels = np.asarray(bits, np.uint8)[shift:shift + stride * (len(instants) - 1) + 1:stride]
    if labels.min() == labels.max():
        raise MeasureError("the sampled bits are all alike, so there is no eye")
    phases = np.arange(-unit_interval, unit_interval + step / 2, step)
    opening = np.array([_opening(sample(time, differential, instants + phase), labels) for phase in phases])
    centre = np.argmin(np.abs(phases))
    width = 0.0
    if opening[centre] > 0:
        left, right = centre, centre
        while left > 0 and opening[left - 1] > 0:
            left -= 1
        while right < len(phases) - 1 and opening[right + 1] > 0:
            right += 1
        width = phases[right] - phases[left]
    return Eye(float(opening[centre]), float(width), float(opening.max()), _middle(phases, opening), shift, phases, opening)


def common_best(eyes):
    """The largest opening of the worst eye at each common offset from its instants, and where it lies.

    A phase code moves every slicer's clock together, so the best offset is the one that suits the worst.
    """
    if not eyes or any(found.phases.shape != eyes[0].phases.shape
                       or not np.allclose(found.phases, eyes[0].phases, rtol=0, atol=1e-15) for found in eyes):
        raise MeasureError("the eyes were not taken over the same offsets")
    worst = np.min([found.openings for found in eyes], axis=0)
    return float(worst.max()), _middle(eyes[0].phases, worst)


def _middle(phases, opening):
    """The middle of the run of phases around the best one whose opening is within 10% of the best."""
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        return float(phases[best])
    near = opening >= 0.9 * opening[best]
    left, right = best, best
    while left > 0 and near[left - 1]:
        left -= 1
    while right < len(phases) - 1 and near[right + 1]:
        right += 1
    return float((phases[left] + phases[right]) / 2)


def _opening(values, labels):
    return values[labels == 1].min() - values[labels == 0].max()


def energy_per_bit(time, currents, volts, start, stop, bit_rate):
    """Joules a bit for each supply: the mean current drawn over [start, stop] times its voltage, over the bit rate.

    currents maps a supply's name to the current into the circuit (positive when drawn).
    """
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the energy window lies outside the record or is empty")
    window = (time >= start) & (time <= stop)
    found = {}
    for name, current in currents.items():
        current = np.asarray(current, float)
        if current.shape != time.shape or not np.all(np.isfinite(current)):
            raise MeasureError(f"the current of supply {name} is missing or garbled")
        mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        found[name] = mean * volts / bit_rate
    return found


def load_window(time, load, clock, inputs, threshold, start=0.0):
    """The worst setup and hold margin (early, late) in seconds of one bank's load flops over every load edge.

    A load edge is a rising crossing of threshold by load, the clock at the load flops' pins, after start.
    Each crossing of threshold by an input, either way, belongs to the shift that caused it, the latest
    rising edge of the bank clock at or before it. The shift before a load edge is the last one whose first
    crossing comes before the edge. early runs from that shift's last crossing, where the inputs have
    settled, to the load edge, and it is negative when part of the shift moves after the edge. late runs
    from the load edge to the first crossing of the next shift. A shift that moves no input only widens
    the margins of that word, which the other words cover. Both are spacings of crossings, so the load
    flops' own setup and hold time must fit inside them.
    """
    loads = crossings(time, load, threshold)
    loads = loads[loads > start]
    edges = crossings(time, clock, threshold)
    if len(loads) == 0:
        raise MeasureError("the load clock has no rising edge after start-up")
    if len(edges) < 2:
        raise MeasureError("the bank clock has fewer than two rising edges")
    if not inputs:
        raise MeasureError("the load window needs the load flops' inputs")
    changes = np.sort(np.concatenate([crossings(time, signal, threshold, rising)
                                      for signal in inputs for rising in (True, False)]))
    shift = np.searchsorted(edges, changes, side="right") - 1
    changes, shift = changes[shift >= 0], shift[shift >= 0]
    groups = np.unique(shift)
    first = np.array([changes[shift == group].min() for group in groups])
    last = np.array([changes[shift == group].max() for group in groups])

    early, late = [], []
    for edge in loads:
        before = np.searchsorted(first, edge, side="right") - 1
        if before < 0 or before + 1 >= len(groups):
            continue
        early.append(edge - last[before])
        late.append(first[before + 1] - edge)
    if not early:
        raise MeasureError("no load edge has input changes on both sides of it")
    return float(min(early)), float(min(late))
