"""Statistical eye of the write path at the DRAM sampler input.

Data are two-level, 0 and 1 with equal probability and independent from bit to
bit. A pulse is the sampler input's response to a one-UI 1 minus its all-zero
response, so a cursor c adds 0 or c to the level, never plus or minus c. Times
are seconds on the pulse grid, from the victim pulse's first sample, and a
sampling time t reads the bit under decision at p(t) and the bit sent n UI
earlier at p(t + nT).
"""
import math
from dataclasses import dataclass

import numpy as np
from scipy.fft import irfft, next_fast_len, rfft
from scipy.signal import fftconvolve
from scipy.special import ndtr, ndtri

from . import eye, prbs
from .bench import UI

SERIALISER_PHASES = 4
AGGRESSOR_PHASE_STEPS = 16
BER = 1e-12

# voltage grid of the ISI and crosstalk distributions
VOLTAGE_BINS = 512
BINS_PER_NOISE_SIGMA = 16
TAIL_SIGMAS = 8.5
TINY = 1e-300

# time grid of the jitter convolution
STEPS_PER_JITTER_SIGMA = 1.5
MIN_STEPS_PER_SAMPLE = 2
SEARCH_UI = 1.5


class ModelError(ValueError):
    pass


class ClosedEyeError(ModelError):
    pass


def q_inverse(ber):
    """Gaussian tail in sigmas for a probability (7.03 at 1e-12)."""
    if not 0 < ber < 0.5:
        raise ModelError(f"error rate {ber} must lie between 0 and 0.5")
    return float(-ndtri(ber))


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name}: {number} is not finite")
    return number


def _trace(values, name):
    try:
        return eye.checked_trace(values, name)
    except eye.EyeError as error:
        raise ModelError(str(error)) from None


@dataclass(frozen=True)
class Pulses:
    """Sampler input pulses on one grid of `step` seconds.

    Each aggressor's pulse was launched `aggressor_lag` seconds after the victim's in the run
    that made it, and `baseline` is the sampler input's level for all-zero data.
    """

    step: float
    victim: np.ndarray
    aggressors: tuple = ()
    aggressor_lag: object = 0.0
    baseline: float = 0.0
    ui: float = UI

    def __post_init__(self):
        step = _scalar(self.step, "step")
        ui = _scalar(self.ui, "ui")
        if step <= 0 or ui <= 0:
            raise ModelError(f"step {step} and unit interval {ui} must be positive")
        ratio = ui / step
        if round(ratio) < 1 or abs(ratio - round(ratio)) > 1e-6 * ratio:
            raise ModelError(f"step {step:g} s is not a whole fraction of the {ui:g} s unit interval")

        victim = _trace(self.victim, "victim")
        if self.aggressors is None or isinstance(self.aggressors, np.ndarray) and self.aggressors.ndim < 2:
            raise ModelError("aggressors: expected a tuple of pulses, one for each aggressor")
        aggressors = tuple(_trace(pulse, f"aggressor {number}") for number, pulse in enumerate(self.aggressors))
        for number, pulse in enumerate(aggressors):
            if pulse.size != victim.size:
                raise ModelError(f"aggressor {number} has {pulse.size} samples, the victim {victim.size}")
        if np.ndim(self.aggressor_lag) == 0:
            lags = (_scalar(self.aggressor_lag, "aggressor_lag"),) * len(aggressors)
        else:
            lags = tuple(_scalar(lag, "aggressor_lag") for lag in self.aggressor_lag)
            if len(lags) != len(aggressors):
                raise ModelError(f"{len(lags)} aggressor lags for {len(aggressors)} aggressors")

        peak = int(np.argmax(victim))
        if victim[peak] <= 0:
            raise ModelError("victim: a 1 must raise the sampler input, but the pulse never rises")
        if peak < round(ratio):
            raise ModelError("victim: the pulse must start at least one UI before its main cursor")

        object.__setattr__(self, "step", step)
        object.__setattr__(self, "ui", ui)
        object.__setattr__(self, "victim", victim)
        object.__setattr__(self, "aggressors", aggressors)
        object.__setattr__(self, "aggressor_lag", lags)
        object.__setattr__(self, "baseline", _scalar(self.baseline, "baseline"))

    @property
    def samples_per_ui(self):
        return int(round(self.ui / self.step))

    @property
    def duration(self):
        return self.victim.size * self.step

    @property
    def main_time(self):
        """Time of the victim's peak, the middle of its top where it is flat."""
        peak = int(np.argmax(self.victim))
        top = self.victim >= self.victim[peak] * (1 - 1e-3)
        first = peak - np.argmin(top[peak::-1]) + 1 if not top[:peak + 1].all() else 0
        last = peak + np.argmin(top[peak:]) - 1 if not top[peak:].all() else self.victim.size - 1
        return 0.5 * (first + last) * self.step


@dataclass(frozen=True)
class Terms:
    """Random jitter (s rms), noise (V rms), sampler offset (V), launch offsets (s) and aggressor phase.

    The aggressor phase is in UI after the victim, and None takes the worst of a grid at
    every point.
    """

    random_jitter: float = math.sqrt(2) * 0.3e-12
    noise: float = 1e-3
    sampler_offset: float = 0.0
    phase_offsets: tuple = (0.0, 0.0, 0.0, 0.0)
    aggressor_phase: object = None

    def __post_init__(self):
        jitter = _scalar(self.random_jitter, "random_jitter")
        noise = _scalar(self.noise, "noise")
        if jitter < 0 or noise < 0:
            raise ModelError(f"random jitter {jitter} and noise {noise} must not be negative")
        if self.phase_offsets is None or np.ndim(self.phase_offsets) != 1 \
                or len(self.phase_offsets) != SERIALISER_PHASES:
            raise ModelError(f"phase_offsets: expected {SERIALISER_PHASES} launch offsets")
        offsets = tuple(_scalar(offset, "phase_offsets") for offset in self.phase_offsets)
        phase = None if self.aggressor_phase is None else _scalar(self.aggressor_phase, "aggressor_phase")
        object.__setattr__(self, "random_jitter", jitter)
        object.__setattr__(self, "noise", noise)
        object.__setattr__(self, "sampler_offset", abs(_scalar(self.sampler_offset, "sampler_offset")))
        object.__setattr__(self, "phase_offsets", offsets)
        object.__setattr__(self, "aggressor_phase", phase)

    def aggressor_phases(self):
        if self.aggressor_phase is None:
            return np.arange(AGGRESSOR_PHASE_STEPS) / AGGRESSOR_PHASE_STEPS
        return np.array([self.aggressor_phase])


# cursors

def _read(pulse, step, times):
    """Pulse at arbitrary times by linear interpolation, zero outside its record."""
    return np.interp(times / step, np.arange(pulse.size), pulse, left=0.0, right=0.0)


def _aggressor_shifts(pulses, phase):
    """Delay of each aggressor pulse on the victim's grid for aggressors `phase` UI after the victim."""
    return [phase * pulses.ui - lag for lag in pulses.aggressor_lag]


def _cursor_range(pulses, first, last, margin):
    """Cursor indices n that can reach the record from sampling times first to last."""
    lowest = math.floor((-last - margin) / pulses.ui) - 1
    highest = math.ceil((pulses.duration - first + margin) / pulses.ui) + 1
    return np.arange(lowest, highest + 1)


@dataclass
class Cursors:
    index: np.ndarray
    victim: np.ndarray
    aggressors: tuple

    @property
    def main(self):
        return float(self.victim[self.index == 0][0])

    @property
    def isi(self):
        return self.victim[self.index != 0]


def cursors(pulses, t0, aggressor_phase=None):
    """Victim cursors p(t0 + nT) and each aggressor's at sampling time t0.

    The aggressors are read as launched in the runs that made them, or `aggressor_phase`
    UI after the victim.
    """
    t0 = _scalar(t0, "t0")
    shifts = [0.0] * len(pulses.aggressors) if aggressor_phase is None \
        else _aggressor_shifts(pulses, _scalar(aggressor_phase, "aggressor_phase"))
    index = _cursor_range(pulses, t0, t0, max([abs(shift) for shift in shifts], default=0.0))
    times = t0 + index * pulses.ui
    return Cursors(
        index=index,
        victim=_read(pulses.victim, pulses.step, times),
        aggressors=tuple(_read(pulse, pulses.step, times - shift)
                         for pulse, shift in zip(pulses.aggressors, shifts)),
    )


# isi and crosstalk distributions

def _distribution(values, bin_width):
    """Distribution of the sum of independent 0-or-c terms, one row of cursors c per sampling time.

    Returns the probability in bins of bin_width from each row's least possible sum.
    A cursor that falls between bins is split between its two neighbours, which
    keeps the mean.
    """
    rows = values.shape[0]
    origin = np.minimum(values, 0.0).sum(axis=1)
    magnitude = np.abs(values) / bin_width
    probability = np.ones((rows, 1))

    # smallest cursors first, so the grid only grows as wide as the sum so far
    for column in np.argsort(magnitude.max(axis=0)):
        whole = np.floor(magnitude[:, column]).astype(int)
        part = magnitude[:, column] - whole
        width = probability.shape[1]
        grown = width + int(whole.max()) + 1
        moved = np.zeros((rows, grown))
        target = (np.arange(rows) * grown + whole)[:, None] + np.arange(width)[None, :]
        moved.ravel()[target] = (1 - part)[:, None] * probability
        moved.ravel()[target + 1] += part[:, None] * probability
        moved[:, :width] += probability
        probability = 0.5 * moved
    return probability, origin


def _distribution_width(values, bin_width):
    """Bins that _distribution will return for these cursors."""
    magnitude = np.abs(values) / bin_width
    return 1 + int(np.sum(np.floor(magnitude.max(axis=0)) + 1))


def _noise_kernel(sigma, bin_width):
    """Probability of Gaussian noise falling in each bin around zero."""
    if sigma == 0:
        return np.ones(1)
    reach = math.ceil(TAIL_SIGMAS * sigma / bin_width)
    centre = np.arange(-reach, reach + 1)
    upper = (centre + 0.5) * bin_width / sigma
    lower = (centre - 0.5) * bin_width / sigma
    # from the far tail inwards, to keep the small cells exact
    return np.where(centre > 0, ndtr(-lower) - ndtr(-upper), ndtr(upper) - ndtr(lower))


def _interpolate_rows(table, first, bin_width, points, below, above):
    """table[r] at points[r, :], linear between bins that start at first[r].

    A tail is convex, so a straight line between two bin edges overstates it, and a
    contour drawn from it lies less than one bin inside the true one.
    """
    position = (points - first[:, None]) / bin_width
    last = table.shape[1] - 1
    index = np.clip(np.floor(position), 0, last - 1).astype(int)
    fraction = position - index
    flat = index + (np.arange(table.shape[0]) * table.shape[1])[:, None]
    values = table.ravel()
    low = values[flat]
    value = low + fraction * (values[flat + 1] - low)
    value[position < 0] = below
    value[position >= last] = above
    return value


def _victim_cursors(pulses, terms, times):
    """Main cursor (phase, time) and the other cursors (phase and time, n) of the victim.

    The slot n UI before the decision carries that slot's own launch offset.
    """
    reach = max(abs(offset) for offset in terms.phase_offsets)
    index = _cursor_range(pulses, times[0], times[-1], reach)
    others = index[index != 0]
    main, isi = [], []
    for slot in range(SERIALISER_PHASES):
        offsets = np.array([terms.phase_offsets[(slot - n) % SERIALISER_PHASES] for n in others])
        main.append(_read(pulses.victim, pulses.step, times - terms.phase_offsets[slot]))
        isi.append(_read(pulses.victim, pulses.step, times[:, None] + others * pulses.ui - offsets))
    return np.stack(main), np.concatenate(isi)


def _crosstalk_cursors(pulses, times, phase):
    """Every aggressor cursor (time, n), aggressors `phase` UI after the victim."""
    shifts = _aggressor_shifts(pulses, phase)
    index = _cursor_range(pulses, times[0], times[-1], max(abs(shift) for shift in shifts))
    return np.concatenate([_read(pulse, pulses.step, times[:, None] + index[None, :] * pulses.ui - shift)
                           for pulse, shift in zip(pulses.aggressors, shifts)], axis=1)


def _significant(values):
    return values[:, np.any(np.abs(values) > 1e-9, axis=0)]


def _decision_errors(pulses, terms, times, thresholds):
    """Probability that a 1 is read as 0 and that a 0 is read as 1, without jitter.

    Yields both as (serialiser phase, time, threshold) arrays for each aggressor phase.
    The victim's distribution serves every aggressor phase, and the crosstalk's every
    serialiser phase.
    """
    main, isi = _victim_cursors(pulses, terms, times)
    isi = _significant(isi)
    phases = terms.aggressor_phases() if pulses.aggressors else []
    crosstalk = [_significant(_crosstalk_cursors(pulses, times, phase)) for phase in phases]

    span = np.abs(isi).sum(axis=1).max(initial=0.0) \
        + max([np.abs(values).sum(axis=1).max(initial=0.0) for values in crosstalk], default=0.0)
    bin_width = max(span / (VOLTAGE_BINS - 1), terms.noise / BINS_PER_NOISE_SIGMA, 1e-9)
    victim, victim_origin = _distribution(isi, bin_width)
    victim = victim.reshape(SERIALISER_PHASES, times.size, -1)
    victim_origin = victim_origin.reshape(SERIALISER_PHASES, times.size)
    kernel = _noise_kernel(terms.noise, bin_width)
    level = thresholds[None, :] - pulses.baseline
    crosstalk = crosstalk or [np.zeros((times.size, 0))]

    # the victim's transform serves every aggressor phase
    widest = max(_distribution_width(values, bin_width) for values in crosstalk) + kernel.size - 1
    length = victim.shape[2] + widest - 1
    size = next_fast_len(length, real=True)
    victim_spectrum = rfft(victim, size, axis=2)

    for values in crosstalk:
        # crosstalk and sampler noise, then the victim's isi
        others, origin = _distribution(values, bin_width)
        others = fftconvolve(others, kernel[None, :], axes=1)
        density = irfft(victim_spectrum * rfft(others, size, axis=1)[None], size, axis=2)
        density = np.maximum(density[:, :, :victim.shape[2] + others.shape[1] - 1], 0.0)
        first = (victim_origin + origin[None, :] - (kernel.size // 2) * bin_width).ravel()
        density = density.reshape(first.size, -1)

        # chance of lying below and above each bin edge
        below = np.cumsum(density, axis=1)
        above = np.cumsum(density[:, ::-1], axis=1)[:, ::-1]
        ones = _interpolate_rows(below, first + 0.5 * bin_width, bin_width, level - main.reshape(-1, 1), 0.0, 1.0)
        zeros = _interpolate_rows(above, first - 0.5 * bin_width, bin_width, level, 1.0, 0.0)
        shape = (SERIALISER_PHASES, times.size, thresholds.size)
        yield ones.reshape(shape), zeros.reshape(shape)


# jitter

def _time_step(pulses, terms):
    step = pulses.step / MIN_STEPS_PER_SAMPLE
    if terms.random_jitter > 0:
        step = min(step, terms.random_jitter / STEPS_PER_JITTER_SIGMA)
    return step


def error_map(pulses, terms, first, last, thresholds, time_step=None):
    """Error probability on a uniform time grid from first to last, jitter included.

    Returns the times and a (serialiser phase, time, threshold, offset side) array,
    the worse of a 1 and a 0, with the sampler offset subtracted from the threshold
    on side 0 and added on side 1, and for each point the worst aggressor phase.
    """
    thresholds = _trace(thresholds, "thresholds")
    time_step = _time_step(pulses, terms) if time_step is None else time_step
    kernel = _noise_kernel(terms.random_jitter, time_step)
    reach = kernel.size // 2
    count = max(int(math.ceil((last - first) / time_step)), 1) + 1
    times = first + np.arange(count) * time_step
    padded = first + np.arange(-reach, count + reach) * time_step
    sides = np.concatenate([thresholds - terms.sampler_offset, thresholds + terms.sampler_offset])

    worst = np.zeros((SERIALISER_PHASES, count, sides.size))
    for ones, zeros in _decision_errors(pulses, terms, padded, sides):
        # sampling time moves by the jitter, so the errors are averaged along time
        ones = fftconvolve(ones, kernel[None, :, None], mode="valid", axes=1)
        zeros = fftconvolve(zeros, kernel[None, :, None], mode="valid", axes=1)
        worst = np.maximum(worst, np.maximum(ones, zeros))
    worst = np.clip(worst, 0.0, 1.0)
    return times, np.stack([worst[:, :, :thresholds.size], worst[:, :, thresholds.size:]], axis=-1)


def _log_interpolate(times, values, points):
    return np.exp(np.interp(points, times, np.log(np.maximum(values, TINY))))


# contour

@dataclass
class StatisticalEye:
    times: np.ndarray
    levels: np.ndarray
    probability: np.ndarray
    by_phase: np.ndarray

    def contour(self, ber=BER):
        """Lowest and highest open threshold at each time, NaN where closed."""
        bottom = np.full(self.times.size, np.nan)
        top = np.full(self.times.size, np.nan)
        for row, errors in enumerate(self.probability):
            spans = _openings(self.levels, errors, ber)
            if spans:
                span = _whole(max(spans, key=lambda span: span[1] - span[0]), "vertical opening")
                bottom[row], top[row] = span[:2]
        return bottom, top

    def height(self, ber=BER):
        """Tallest vertical opening at ber, in volts, and its time."""
        bottom, top = self.contour(ber)
        heights = top - bottom
        if np.all(np.isnan(heights)):
            raise ClosedEyeError(f"the statistical eye is closed at {ber:g}")
        row = int(np.nanargmax(heights))
        return float(heights[row]), float(self.times[row])

    def least_height(self, centre, ui=UI, span=eye.CENTRAL_SPAN_UI, ber=BER):
        """Lowest vertical opening at ber over span UI around centre, in volts."""
        inside = np.abs(self.times - centre) <= 0.5 * span * ui * (1 + 1e-9)
        if self.times.min() > centre - 0.5 * span * ui * (1 - 1e-9) \
                or self.times.max() < centre + 0.5 * span * ui * (1 - 1e-9):
            raise ModelError(f"the eye's times do not cover {span} UI around {centre:g} s")
        bottom, top = self.contour(ber)
        heights = (top - bottom)[inside]
        if np.any(np.isnan(heights)):
            raise ClosedEyeError(f"the statistical eye is closed at {ber:g} within {span} UI of its centre")
        return float(heights.min())


def statistical_eye(pulses, terms, times, levels):
    """Probability of a wrong decision at each sampling time and threshold.

    The worst serialiser phase and the worse sign of the sampler offset are taken at every point.
    """
    times = _trace(times, "times")
    levels = _trace(levels, "levels")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("levels must increase")
    grid, errors = error_map(pulses, terms, times.min(), times.max(), levels)
    errors = errors.max(axis=-1)
    by_phase = np.stack([
        np.stack([_log_interpolate(grid, errors[slot, :, column], times) for column in range(levels.size)],
                 axis=1)
        for slot in range(SERIALISER_PHASES)])
    return StatisticalEye(times=times, levels=levels, probability=by_phase.max(axis=0), by_phase=by_phase)


def _openings(axis, errors, ber):
    """Spans of axis where errors stay at or below ber, ends interpolated on log error.

    Each span carries whether it reaches an end of the axis, where its edge is unknown.
    """
    q_inverse(ber)
    excess = np.log(np.maximum(errors, TINY)) - math.log(ber)
    edges = np.diff(np.concatenate([[0], (excess <= 0).astype(int), [0]]))
    spans = []
    for first, last in zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1):
        cut = first == 0 or last == axis.size - 1
        left = axis[0] if first == 0 else \
            np.interp(0.0, [excess[first], excess[first - 1]], [axis[first], axis[first - 1]])
        right = axis[-1] if last == axis.size - 1 else \
            np.interp(0.0, [excess[last], excess[last + 1]], [axis[last], axis[last + 1]])
        spans.append((float(left), float(right), cut))
    return spans


def _whole(span, what):
    if span is not None and span[2]:
        raise ModelError(f"the {what} reaches the end of the searched range, so its edge is unknown")
    return span


# bathtub and margin

def _around(spans, time):
    """The span holding time, else the nearest one."""
    if not spans:
        return None
    return min(spans, key=lambda span: max(span[0] - time, time - span[1], 0.0))


@dataclass
class Margin:
    setup: float
    hold: float
    side: int
    phase_setup: np.ndarray
    phase_hold: np.ndarray
    ui: float

    @property
    def worst_phase(self):
        return int(np.argmin(np.minimum(self.phase_setup, self.phase_hold)))

    @property
    def margin_ui(self):
        return margin_ui(self.setup, self.hold, self.ui)


def margin_ui(setup, hold, ui=UI):
    return 2 * min(setup, hold) / ui


@dataclass
class Openings:
    """Open span of sampling times at one threshold and error rate, for each offset side and serialiser phase.

    The common opening is the span open on every serialiser phase, on the offset side where it
    is narrower.
    """

    phase_left: np.ndarray
    phase_right: np.ndarray
    ui: float

    @property
    def side(self):
        widths = self.phase_right.min(axis=1) - self.phase_left.max(axis=1)
        return int(np.argmin(widths))

    @property
    def left(self):
        return float(self.phase_left[self.side].max())

    @property
    def right(self):
        return float(self.phase_right[self.side].min())

    @property
    def width(self):
        return self.right - self.left

    @property
    def centre(self):
        return 0.5 * (self.left + self.right)

    def margin(self, sample_time):
        """Setup and hold at a sampling time, negative outside the opening, on the side with less margin."""
        sample_time = _scalar(sample_time, "sample_time")
        sides = [Margin(float(np.min(sample_time - left)), float(np.min(right - sample_time)), side,
                        sample_time - left, right - sample_time, self.ui)
                 for side, (left, right) in enumerate(zip(self.phase_left, self.phase_right))]
        return min(sides, key=lambda margin: min(margin.setup, margin.hold))


def _spans_around(times, errors, ber, centre):
    """(side, phase) arrays of the left and right ends of the span nearest centre, None if any is closed."""
    left = np.empty((2, SERIALISER_PHASES))
    right = np.empty((2, SERIALISER_PHASES))
    for side in (0, 1):
        for slot in range(SERIALISER_PHASES):
            span = _whole(_around(_openings(times, errors[slot, :, 0, side], ber), centre), "opening")
            if span is None:
                return None
            left[side, slot], right[side, slot] = span[:2]
    return left, right


def openings(pulses, terms, threshold, ber=BER, centre=None):
    """The ber opening at a threshold around centre (the main cursor by default).

    A search on the pulse's own time step finds the span, and the fine time step of the
    jitter convolution is then spent only across it.
    """
    threshold = np.array([_scalar(threshold, "threshold")])
    centre = pulses.main_time if centre is None else _scalar(centre, "centre")
    half = SEARCH_UI * pulses.ui
    times, errors = error_map(pulses, terms, centre - half, centre + half, threshold, pulses.step)
    found = _spans_around(times, errors, ber, centre)
    if found is None:
        raise ClosedEyeError(f"the eye is closed at {ber:g} and {threshold[0]:.4f} V")

    edge = 2 * pulses.step
    times, errors = error_map(pulses, terms, found[0].min() - edge, found[1].max() + edge, threshold)
    found = _spans_around(times, errors, ber, centre)
    if found is None:
        raise ClosedEyeError(f"the eye is closed at {ber:g} and {threshold[0]:.4f} V")
    return Openings(phase_left=found[0], phase_right=found[1], ui=pulses.ui)


def eye_opening(pulses, terms, threshold, ber=BER):
    """Width and centre of the span open at ber on every serialiser phase, worse offset side."""
    return openings(pulses, terms, threshold, ber)


def timing_margin(pulses, terms, sample_time, threshold, ber=BER):
    """Setup and hold margins on the ber contour at the threshold, worst over the serialiser phases."""
    sample_time = _scalar(sample_time, "sample_time")
    return openings(pulses, terms, threshold, ber, centre=sample_time).margin(sample_time)


def bathtub(pulses, terms, threshold, times, ber=BER):
    """Error probability against sampling time at the threshold, worst serialiser phase.

    The offset side is the one whose opening at ber is narrower.
    """
    times = _trace(times, "times")
    grid, errors = error_map(pulses, terms, times.min(), times.max(), np.array([_scalar(threshold, "threshold")]))
    curves = errors[:, :, 0, :].max(axis=0)
    widths = []
    for side in (0, 1):
        spans = _openings(grid, curves[:, side], ber)
        widths.append(max([right - left for left, right, _ in spans], default=0.0))
    return _log_interpolate(grid, curves[:, int(np.argmin(widths))], times)


def plot_bathtub(pulses, terms, threshold, path, run, ber=BER):
    """Small PNG of the bathtub around the victim's main cursor, marked at ber."""
    from matplotlib.figure import Figure

    centre = pulses.main_time
    times = centre + np.linspace(-SEARCH_UI, SEARCH_UI, 601) * pulses.ui
    errors = bathtub(pulses, terms, threshold, times, ber)
    figure = Figure(figsize=(5.0, 3.4), dpi=120)
    axes = figure.subplots()
    # the transforms leave a floor near 1e-16, so nothing below 1e-15 is drawn
    axes.semilogy((times - centre) / pulses.ui, np.maximum(errors, 1e-15), color="tab:blue")
    axes.axhline(ber, color="red", lw=0.8)
    axes.text(-SEARCH_UI + 0.05, ber * 3, f"{ber:g}", color="red", fontsize=8)
    axes.set_ylim(1e-15, 1.0)
    axes.set_xlabel("sampling time from the main cursor (UI)")
    axes.set_ylabel("error probability")
    axes.set_title(f"model bathtub at {1e3 * threshold:.1f} mV, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# noise-free eye over a bit pattern

def _slot_train(bits, slot, samples_per_ui, length):
    train = np.zeros(length)
    index = np.arange(slot, bits.size, SERIALISER_PHASES)
    train[index * samples_per_ui] = bits[index]
    return train


def _waveform(pulses, bits, aggressor_bits, offsets, phase):
    length = bits.size * pulses.samples_per_ui + pulses.victim.size
    grid = np.arange(pulses.victim.size) * pulses.step
    volts = np.full(length, pulses.baseline)
    for slot in range(SERIALISER_PHASES):
        shifted = _read(pulses.victim, pulses.step, grid - offsets[slot])
        volts += fftconvolve(_slot_train(bits, slot, pulses.samples_per_ui, length), shifted)[:length]
    for pulse, stream, shift in zip(pulses.aggressors, aggressor_bits, _aggressor_shifts(pulses, phase)):
        train = np.zeros(length)
        train[np.arange(stream.size) * pulses.samples_per_ui] = stream
        volts += fftconvolve(train, _read(pulse, pulses.step, grid - shift))[:length]
    return np.arange(length) * pulses.step, volts


def _streams(pulses, bits, aggressor_bits):
    try:
        bits = prbs.as_bits(bits, "bits")
        if aggressor_bits is None:
            raise prbs.BitStreamError("aggressor_bits: missing")
        streams = tuple(prbs.as_bits(stream, f"aggressor {number} bits")
                        for number, stream in enumerate(aggressor_bits))
    except prbs.BitStreamError as error:
        raise ModelError(str(error)) from None
    if len(streams) != len(pulses.aggressors):
        raise ModelError(f"{len(streams)} aggressor bit streams for {len(pulses.aggressors)} aggressors")
    for number, stream in enumerate(streams):
        if stream.size != bits.size:
            raise ModelError(f"aggressor {number} sends {stream.size} bits, the victim {bits.size}")
    return bits, streams


def noise_free_waveform(pulses, bits, aggressor_bits, terms):
    """Sampler input for the bit streams by superposition, each victim slot launched at its own offset.

    Bit 0 is launched at time 0. The aggressors need one phase, so a Terms without one is refused
    when there are aggressors.
    """
    bits, streams = _streams(pulses, bits, aggressor_bits)
    if terms.aggressor_phase is None and streams:
        raise ModelError("a waveform needs an aggressor phase; noise_free_eye searches for the worst")
    return _waveform(pulses, bits, streams, terms.phase_offsets, terms.aggressor_phase or 0.0)


@dataclass
class ModelEye:
    height_mv: float
    width_ui: float
    least_height_mv: float
    aggressor_phase: float
    eye: eye.Eye


def noise_free_eye(pulses, bits, aggressor_bits, terms, vref):
    """The lane's eye figures of the noise-free waveform, at the aggressor phase of least height.

    Bits before one pulse length are left out, because the streams start from all zeros.
    """
    bits, streams = _streams(pulses, bits, aggressor_bits)
    phases = terms.aggressor_phases() if streams else np.zeros(1)
    worst = None
    for phase in phases:
        time, volts = _waveform(pulses, bits, streams, terms.phase_offsets, phase)
        measured = eye.measure(time, volts, bits, pulses.ui, vref, start=pulses.duration)
        if worst is None or measured.height_mv < worst.height_mv:
            worst = ModelEye(measured.height_mv, measured.width_ui, measured.least_height_mv,
                             float(phase), measured)
    return worst
