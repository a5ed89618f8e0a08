import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import lane, spice, startup
from .bench import UI, Deck, child_cpu_seconds, figure
from .deck import SOLVER_OPTIONS, Netlist

# held codes: mid-quadrant (tap 31) and the last code before the quadrant 0 to 1 boundary (tap 0)
DQ_CODES = (32, 63)
POINTS = ((0, 0.665), (0, 0.735), (105, 0.665), (105, 0.735))
JOBS = 2

# edges are taken from 2.4 ns after the ramps start; the settling figures show how much the skew still
# moves between the first and second half of that window
RESET_RELEASE = 0.3e-9
IDLE_RELEASE = 0.6e-9
MEASURE_START = 3.0e-9
STOP = 4.3e-9

# 1010 on every path, so like edges repeat every two UI
EDGE_PERIOD = 2 * UI
MIN_EDGES = 4
MIN_SWING = 0.05
PERIOD_TOLERANCE = 0.05

# the channel, far pads and DRAM side are the same for DQ and DQS and are left out, so each
# near pad sees the line's impedance instead
LINE_OHMS = 40

PROBES = {"dqs": "v(dqs_pad)", **{f"dq{code}": f"v(dq{code}_pad)" for code in DQ_CODES}}


class DriftError(ValueError):
    pass


@dataclass
class Skew:
    """Mean DQ-minus-DQS edge time of one path pair, and its first- and second-half means."""

    mean: float
    first_half: float
    second_half: float
    edges: int


def check_waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise DriftError(f"time and voltage differ in shape: {time.shape} and {volts.shape}")
    if time.size < 2:
        raise DriftError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise DriftError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise DriftError("time does not increase")
    return time, volts


def edge_times(time, volts, after):
    """Rising and falling crossings after a time, at the middle of the waveform's own swing."""
    time, volts = check_waveform(time, volts)
    window = time >= after
    if np.count_nonzero(window) < 2:
        raise DriftError(f"waveform ends before {after * 1e9:.3f} ns")
    low, high = np.percentile(volts[window], (2, 98))
    if high - low < MIN_SWING:
        raise DriftError(f"waveform swings {1e3 * (high - low):.1f} mV, no edges")
    level = (low + high) / 2
    return (lane.crossings(time[window], volts[window], level, rising=True),
            lane.crossings(time[window], volts[window], level, rising=False))


def check_edges(edges, name, kind):
    if edges.size < MIN_EDGES:
        raise DriftError(f"{name}: {edges.size} {kind} edges, at least {MIN_EDGES} needed")
    spacing = float(np.median(np.diff(edges)))
    if abs(spacing - EDGE_PERIOD) > PERIOD_TOLERANCE * EDGE_PERIOD:
        raise DriftError(f"{name}: {kind} edges {spacing * 1e12:.1f} ps apart, "
                         f"expected {EDGE_PERIOD * 1e12:.1f} ps")


def wrap(value, period=EDGE_PERIOD):
    return (value + period / 2) % period - period / 2


def circular_mean(values, period=EDGE_PERIOD):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values) / period)))
    return float(angle / (2 * np.pi) * period)


def skew(time, dq, dqs, after):
    """DQ edge time minus the like DQS edge time, averaged over the edges after a time.

    Rising DQ edges are paired with rising DQS edges and falling with falling, each with
    the nearest one, so the result is known modulo two UI.
    """
    dq_edges = edge_times(time, dq, after)
    dqs_edges = edge_times(time, dqs, after)
    offsets = []
    for kind, mine, reference in zip(("rising", "falling"), dq_edges, dqs_edges):
        check_edges(mine, "dq", kind)
        check_edges(reference, "dqs", kind)
        nearest = np.abs(mine[:, None] - reference[None, :]).argmin(axis=1)
        offsets.append(np.column_stack((mine, wrap(mine - reference[nearest]))))
    offsets = np.concatenate(offsets)
    offsets = offsets[np.argsort(offsets[:, 0])]
    half = offsets.shape[0] // 2
    return Skew(mean=circular_mean(offsets[:, 1]), first_half=circular_mean(offsets[:half, 1]),
                second_half=circular_mean(offsets[half:, 1]), edges=offsets.shape[0])


def settling(result):
    """Second-half minus first-half mean skew."""
    return wrap(result.second_half - result.first_half)


def drift(skews):
    """Largest minus smallest skew over the points, with every skew taken nearest the first."""
    values = [float(value) for value in skews]
    if len(values) < 2:
        raise DriftError(f"{len(values)} points, at least two needed for a drift")
    if not all(np.isfinite(values)):
        raise DriftError("a skew is not finite")
    unwrapped = [values[0] + wrap(value - values[0]) for value in values]
    return max(unwrapped) - min(unwrapped)


def worst(drifts):
    """(key, value) of the largest drift."""
    if not drifts:
        raise DriftError("no drift to compare")
    key = max(drifts, key=lambda name: drifts[name])
    return key, drifts[key]


def point_header(text, temp, vdd):
    """A corner header with its temperature and supply replaced."""
    for pattern, line in ((r"^\.temp\s+\S+\s*$", f".temp {temp}"),
                          (r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise DriftError(f"header has {count} lines matching '{pattern}', expected one")
    return text


def point_name(temp, vdd):
    return f"t{temp}_v{round(vdd * 1000)}"


def point_deck(env, temp, zq, start):
    deck = Netlist(env, f"* held-code skew, {env.corner} process and passives, {temp} C, {env.vdd} V")
    deck.supply("bench")
    deck.clocks()
    deck.released("rst", RESET_RELEASE)
    deck.released("idle", IDLE_RELEASE)
    deck.static("tie_hi", 1)
    deck.static("tie_lo", 0)
    for bit in range(7):
        deck.static(f"zq_pu{bit}", (zq[0] >> bit) & 1)
        deck.static(f"zq_pd{bit}", (zq[1] >> bit) & 1)

    # dq paths at the held codes, ffe off, divider on ph0 as in the lane
    for code in DQ_CODES:
        name = f"dq{code}"
        deck.supply(name)
        phases = deck.interpolator(name, code, f"vdd_{name}", start)
        deck.add(f"x{name}_divider {name}_ph0 rst {name}_div2 vdd_{name} 0 clock_divider",
                 f"x{name}_ser tie_hi tie_lo tie_hi tie_lo {phases} tie_lo {name}_data vdd_{name} 0 ser4to1")
        lane.slices(deck, name, f"{name}_data", "tie_lo", 0, f"{name}_pad", f"vdd_{name}")
        deck.add(f"rline_{name} {name}_pad 0 {LINE_OHMS}")

    # dqs path, the true line only
    deck.supply("dqs")
    phases = deck.interpolator("dqs", lane.DQS_CODE, "vdd_dqs", start)
    deck.add(f"xdqs_ser tie_hi tie_lo tie_hi tie_lo {phases} tie_lo dqs_data vdd_dqs 0 ser4to1")
    lane.slices(deck, "dqs", "dqs_data", "tie_lo", 0, "dqs_pad", "vdd_dqs")
    deck.add(f"rline_dqs dqs_pad 0 {LINE_OHMS}")

    deck.transient(STOP, PROBES, "drift.dat")
    return deck.text()


def point_start(point):
    return startup.operating_point(point)


def point_run(point, temp, zq, start):
    deck = Deck(point, "drift", point_deck(point, temp, zq, start))
    deck.run(fallback=SOLVER_OPTIONS)
    return spice.read_wrdata(point.folder / "drift.dat", list(PROBES))


def run(env):
    before = child_cpu_seconds()
    zq = lane.ZqSearch(env).run()
    corner_header = env.header.read_text()
    points = {}
    for temp, vdd in POINTS:
        name = point_name(temp, vdd)
        folder = env.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(point_header(corner_header, temp, vdd))
        points[name] = (replace(env, vdd=vdd, header=header, folder=folder), temp)

    # every point needs its own loop levels, but the band is held: where the points' own
    # band searches disagree, the one at the corner is used
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        starts = dict(zip(points, pool.map(point_start, (point for point, _ in points.values()))))
    bands = {start.band for start in starts.values()}
    band = bands.pop() if len(bands) == 1 else startup.operating_point(env).band
    figure("band", band)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(point_run, point, temp, zq, replace(starts[name], band=band))
                   for name, (point, temp) in points.items()}
        waves = {name: future.result() for name, future in futures.items()}

    skews = {code: {} for code in DQ_CODES}
    for name in points:
        for code in DQ_CODES:
            result = skew(waves[name]["time"], waves[name][f"dq{code}"], waves[name]["dqs"], MEASURE_START)
            skews[code][name] = result
            figure(f"skew_code{code}_{name}_ps", result.mean * 1e12)
            figure(f"skew_settling_code{code}_{name}_ps", settling(result) * 1e12)

    drifts = {code: drift(result.mean for result in skews[code].values()) for code in DQ_CODES}
    for code, value in drifts.items():
        figure(f"drift_code{code}_ps", value * 1e12)
    code, value = worst(drifts)
    figure("worst_code", code)
    figure("skew_drift_ps", value * 1e12)
    figure("cpu_seconds", child_cpu_seconds() - before)
