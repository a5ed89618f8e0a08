"""Eye of an NRZ waveform against the bits that were sent.

The bit stream is placed on the waveform by correlating the waveform with the
ideal NRZ pattern of the sent bits, to a fraction of a UI. The delay is the time
at which bit 0 starts. Each bit is then sampled from half a UI before its start
to one and a half UI after it (the phase, in UI from the start of the bit), and
these two-UI traces, taken against the reference level VREF, make the folded
eye. The figures are:

- eye height: the largest over phases of the lowest one-bit level minus the
  highest zero-bit level, in mV;
- eye width: the widest contiguous span of phases over which every one bit lies
  above VREF and every zero bit lies below it, in UI, with its ends placed by
  linear interpolation between phase samples;
- centre: the middle of that span, in UI from the start of the bit;
- least height: the lowest one-bit level minus the highest zero-bit level over
  the central 0.40 UI around the centre, in mV, so that an eye shaped like a
  diamond cannot pass on its height and width taken separately.

Only bits whose whole two-UI trace lies after the start-up time and whose
neighbours were also sent are used. An eye with no open span is an error,
never a zero.
"""
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import correlate

from writepath.prbs import BitStreamError, PERIOD, as_bits

CORRELATION_STEPS = 32
PHASE_STEPS = 128
FOLD_UI = (-0.5, 1.5)
MIN_CORRELATION = 0.3
CENTRAL_SPAN_UI = 0.40


class EyeError(ValueError):
    pass


class ClosedEyeError(EyeError):
    def __init__(self, message, height_mv=None, delay_s=None):
        super().__init__(message)
        self.height_mv = height_mv
        self.delay_s = delay_s


@dataclass
class Eye:
    height_mv: float
    width_ui: float
    centre_ui: float
    delay_s: float
    height_phase_ui: float
    bits_used: int
    ui: float
    phase_ui: np.ndarray
    traces: np.ndarray
    ones: np.ndarray
    least_height_mv: float


def checked_trace(values, name):
    if values is None:
        raise EyeError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise EyeError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise EyeError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise EyeError(f"{name}: {np.count_nonzero(~np.isfinite(array))} values are not finite")
    return array


def read_waveform(path):
    """Time and volts from a CSV file with a header line and columns time (s) and volts."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: no such waveform file")
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        try:
            data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        except (ValueError, UserWarning) as error:
            raise EyeError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2:
        raise EyeError(f"{path}: {data.shape[1]} columns, expected time and volts")
    return data[:, 0], data[:, 1]


def _find_delay(time, signal, bits, ui, start, min_bits):
    # uniform grid from the start-up time on, with the mean removed
    step = ui / CORRELATION_STEPS
    grid = np.arange(start, time[-1], step)
    wave = np.interp(grid, time, signal)
    wave -= wave.mean()
    pattern = np.repeat(2.0 * bits - 1.0, CORRELATION_STEPS)

    # lag j puts bit 0 between start + (j - 1)*step and start + j*step
    products = correlate(wave, pattern, mode="full")
    lags = np.arange(-(pattern.size - 1), wave.size)
    overlap = np.minimum(wave.size, lags + pattern.size) - np.maximum(0, lags)
    energy = np.concatenate([[0.0], np.cumsum(wave ** 2)])
    wave_energy = energy[np.minimum(wave.size, lags + pattern.size)] - energy[np.maximum(0, lags)]

    # raw products, not normalised ones, so that of two delays a pattern period apart
    # the one overlapping more bits wins, and the earlier one on a tie
    usable = overlap >= min_bits * CORRELATION_STEPS
    score = np.where(usable, products, -np.inf)
    best = int(np.argmax(score))
    if not usable[best] or products[best] <= 0:
        raise ClosedEyeError("eye closed: the waveform does not match the sent pattern at any delay")
    match = products[best] / np.sqrt(overlap[best] * wave_energy[best])
    if match < MIN_CORRELATION:
        raise ClosedEyeError(
            f"eye closed: best correlation with the sent pattern is {match:.2f}, "
            f"below {MIN_CORRELATION}, so the bits cannot be aligned"
        )

    # parabolic refinement of the peak
    offset = 0.0
    if 0 < best < products.size - 1 and usable[best - 1] and usable[best + 1]:
        left, centre, right = products[best - 1:best + 2]
        curvature = left - 2 * centre + right
        if curvature < 0:
            offset = 0.5 * (left - right) / curvature
    return start + (lags[best] + offset - 0.5) * step


def _span(margin, phase):
    """Widest run of positive margin, with its ends interpolated to the zero crossings."""
    edges = np.diff(np.concatenate([[0], (margin > 0).astype(int), [0]]))
    best = (0.0, None)
    for first, last in zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1):
        if first == 0 or last == margin.size - 1:
            raise EyeError("the eye is open at the edge of the fold window, so the alignment is wrong")
        left = np.interp(0.0, margin[first - 1:first + 1], phase[first - 1:first + 1])
        right = np.interp(0.0, margin[last + 1:last - 1:-1], phase[last + 1:last - 1:-1])
        if right - left > best[0]:
            best = (right - left, (left, right))
    return best


def least_height(phase, inner, centre, span=CENTRAL_SPAN_UI):
    """Lowest inner height over `span` UI around `centre`, with the window's ends interpolated."""
    left, right = centre - span / 2, centre + span / 2
    if left < phase[0] or right > phase[-1]:
        raise EyeError(f"the central {span} UI around {centre:.3f} UI leaves the fold window")
    inside = (phase > left) & (phase < right)
    ends = np.interp([left, right], phase, inner)
    return float(min(ends.min(), inner[inside].min(initial=np.inf)))


def measure(time, volts, bits, ui, vref, start=0.0, min_bits=PERIOD):
    """Eye of `volts` against `vref` (scalar or array on `time`) for the sent `bits`.

    Raises EyeError on a missing, short or malformed input and ClosedEyeError on
    an eye that cannot be aligned or has no open span.
    """
    time = checked_trace(time, "time")
    volts = checked_trace(volts, "volts")
    if volts.size != time.size:
        raise EyeError(f"{time.size} time points but {volts.size} voltages")
    if np.ndim(vref) == 0:
        reference = np.full(time.size, float(checked_trace([vref], "vref")[0]))
    else:
        reference = checked_trace(vref, "vref")
        if reference.size != time.size:
            raise EyeError(f"{time.size} time points but {reference.size} reference values")
    if np.any(np.diff(time) < 0):
        raise EyeError(f"time decreases at index {int(np.argmax(np.diff(time) < 0)) + 1}")
    try:
        bits = as_bits(bits, "bits")
    except BitStreamError as error:
        raise EyeError(str(error)) from None
    if not (np.isfinite(ui) and ui > 0):
        raise EyeError(f"unit interval must be positive, got {ui}")
    if not np.isfinite(start):
        raise EyeError(f"start time {start} is not finite")

    available = (time[-1] - max(start, time[0])) / ui
    if available < min_bits + 2:
        raise EyeError(
            f"{max(available, 0):.1f} UI of waveform after {start:g} s, "
            f"fewer than the {min_bits} bits (plus two) needed"
        )

    signal = volts - reference
    delay = _find_delay(time, signal, bits, ui, max(start, time[0]), min_bits)

    # bits whose whole trace lies in the waveform and whose neighbours were sent
    index = np.arange(1, bits.size - 1)
    first = delay + (index + FOLD_UI[0]) * ui
    last = delay + (index + FOLD_UI[1]) * ui
    index = index[(first >= start) & (first >= time[0]) & (last <= time[-1])]
    if index.size < min_bits:
        raise EyeError(f"{index.size} bits lie wholly after {start:g} s, fewer than {min_bits}")

    # fold
    count = int(round((FOLD_UI[1] - FOLD_UI[0]) * PHASE_STEPS)) + 1
    phase = np.linspace(FOLD_UI[0], FOLD_UI[1], count)
    sample_times = delay + (index[:, None] + phase[None, :]) * ui
    traces = np.interp(sample_times, time, signal)
    ones = bits[index] == 1
    if ones.all() or not ones.any():
        raise EyeError("the bits used hold only one value, so no eye can be formed")

    lowest_one = traces[ones].min(axis=0)
    highest_zero = traces[~ones].max(axis=0)
    inner = lowest_one - highest_zero
    height_mv = 1e3 * inner.max()

    width, ends = _span(np.minimum(lowest_one, -highest_zero), phase)
    if ends is None:
        raise ClosedEyeError(
            f"eye closed: best inner height {height_mv:.1f} mV and no phase at which "
            f"every bit lies on its side of VREF",
            height_mv=height_mv, delay_s=delay,
        )
    centre = 0.5 * (ends[0] + ends[1])

    # on a flat top, report the height at the phase nearest the centre
    tallest = np.flatnonzero(inner >= inner.max() - 1e-9)
    height_at = tallest[np.argmin(np.abs(phase[tallest] - centre))]
    return Eye(
        height_mv=float(height_mv),
        width_ui=float(width),
        centre_ui=float(centre),
        delay_s=float(delay),
        height_phase_ui=float(phase[height_at]),
        bits_used=int(index.size),
        ui=float(ui),
        phase_ui=phase,
        traces=traces,
        ones=ones,
        least_height_mv=1e3 * least_height(phase, inner, centre),
    )


def plot(eye, path, title=None):
    """Write a small PNG of the folded eye with VREF, height and width marked."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(5.0, 3.4), dpi=120)
    draw(eye, figure.subplots(), title)
    figure.tight_layout()
    figure.savefig(path)


def plot_pair(eyes, titles, path, title):
    """Write two eyes side by side on one voltage scale, as a small PNG."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9.0, 3.4), dpi=90)
    axes = figure.subplots(1, 2, sharey=True)
    for each, heading, panel in zip(eyes, titles, axes):
        draw(each, panel, heading)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def draw(eye, axes, title=None):
    """The folded eye with VREF, height and width marked, on one set of axes."""
    millivolts = 1e3 * eye.traces
    axes.plot(eye.phase_ui, millivolts[eye.ones].T, color="tab:blue", lw=0.4, alpha=0.25)
    axes.plot(eye.phase_ui, millivolts[~eye.ones].T, color="tab:orange", lw=0.4, alpha=0.25)
    axes.axhline(0.0, color="black", lw=0.8)
    axes.text(eye.phase_ui[0] + 0.02, 0.0, "VREF", va="bottom", fontsize=8)

    # height at its phase, width on VREF
    column = int(np.argmin(np.abs(eye.phase_ui - eye.height_phase_ui)))
    top = millivolts[eye.ones, column].min()
    bottom = top - eye.height_mv
    axes.annotate("", (eye.height_phase_ui, top), (eye.height_phase_ui, bottom),
                  arrowprops=dict(arrowstyle="<->", color="red", lw=1.2))
    label = dict(fontsize=8, bbox=dict(facecolor="white", edgecolor="none", pad=1))
    axes.text(eye.height_phase_ui + 0.03, bottom + 0.15 * eye.height_mv,
              f"{eye.height_mv:.1f} mV", color="red", **label)
    left = eye.centre_ui - 0.5 * eye.width_ui
    right = eye.centre_ui + 0.5 * eye.width_ui
    axes.annotate("", (left, 0.0), (right, 0.0),
                  arrowprops=dict(arrowstyle="<->", color="green", lw=1.2))
    axes.text(left + 0.02, 0.04 * eye.height_mv, f"{eye.width_ui:.3f} UI",
              color="green", va="bottom", **label)

    axes.set_xlim(eye.phase_ui[0], eye.phase_ui[-1])
    axes.set_xlabel("phase from bit start (UI)")
    axes.set_ylabel("DQ - VREF (mV)")
    axes.set_title(title or f"{eye.bits_used} bits", fontsize=9)
