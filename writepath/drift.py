import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import codes, lane, pi_model, spice, startup
from .bench import UI, Deck, checked_waveform, figure, own_cpu_seconds
from .deck import SOLVER_OPTIONS, SOURCE_EDGE, Netlist

# the last tap of quadrant 0 and tap 63 of quadrant 1, the half the lane trains into
DQ_CODES = (63, 127)
POINTS = ((0, 0.665), (0, 0.735), (105, 0.665), (105, 0.735))
JOBS = 4

# the rings start about 2 ns after reset and their first edges reach the far pads near 2.8 ns; at ss the
# code-127 skew still moves -0.63 ps across 5 to 6 ns, against -1.09 ps across 4.5 to 5.5 ns, and the
# code-63 skew, which sets the drift there, is settled from 4 ns (run drift_ss, both windows of one run)
RESET_RELEASE = 0.3e-9
IDLE_RELEASE = 0.6e-9
MEASURE_START = 5.0e-9
STOP = 6.0e-9

# 1010 on every path, so like edges repeat every two UI
EDGE_PERIOD = 2 * UI
MIN_EDGES = 4
MIN_SWING = 0.05
PERIOD_TOLERANCE = 0.05

# a locked ring holds the bench clocks' period, and a ring still pulling in moves the skew across the window
LOCK_PERIOD_TOLERANCE = 2e-3
LOCK_SETTLING = 1e-12

# the four phases' edges of the 4:1 stage sit up to a few ps off their ideal places, so fits carry an
# offset for each edge's place in the clock period
PHASES = 4

# dram side as in the lane
TERMINATION_OHMS = 48
AGGRESSOR_OHMS = 40
VREF_FRACTION = 0.273
VREF_FILTER = ("1k", "2p")

# two of the byte's eight sampler pairs are in the deck, and every other clock input on the spine is a
# capacitor equal to one sampler's clock input, from the charge a step puts into it
SAMPLER_CLOCK_STEP = (100e-12, 400e-12)
SAMPLER_CLOCK_STOP = 700e-12
SAMPLER_CLOCK_SPREAD = 0.5

PROBES = {
    "dqs_t": "v(dqs_t_far)", "dqs_c": "v(dqs_c_far)", "vref": "v(vref)",
    "clk_rise": "v(clk_rise)", "clk_fall": "v(clk_fall)",
    **{f"dq{code}": f"v(dq{code}_far)" for code in DQ_CODES},
}
SAMPLER_PROBES = {"i_clk": "i(vclk)"}


class DriftError(ValueError):
    pass


@dataclass
class Skew:
    """Mean DQ-minus-reference edge time of one path pair, and how far it moves across the window."""

    mean: float
    movement: float
    edges: int


def check_waveform(time, volts):
    return checked_waveform(time, volts, DriftError)


def edge_times(time, volts, after, level=None):
    """Rising and falling crossings after a time, at level or else the middle of the waveform's own swing."""
    time, volts = check_waveform(time, volts)
    window = time >= after
    if np.count_nonzero(window) < 2:
        raise DriftError(f"waveform ends before {after * 1e9:.3f} ns")
    low, high = np.percentile(volts[window], (2, 98))
    if high - low < MIN_SWING:
        raise DriftError(f"waveform swings {1e3 * (high - low):.1f} mV, no edges")
    if level is None:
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


def period(edges):
    """Least-squares period of a run of like edges, alternate edges allowed a constant offset.

    Like edges of 1010 come from two of the four phases in turn, so a plain fit over an odd count of
    them is biased by the phases' offset.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < MIN_EDGES:
        raise DriftError(f"{edges.size} edges, at least {MIN_EDGES} needed for a period")
    index = np.arange(edges.size)
    design = np.column_stack((np.ones(edges.size), index, (-1.0) ** index))
    return float(np.linalg.lstsq(design, edges - edges[0], rcond=None)[0][1])


def movement(times, offsets):
    """Change of an offset across the span of its times, from a fit with one level for each phase slot."""
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    slots = np.round((times - times[0]) / UI).astype(int) % PHASES
    present = np.unique(slots)
    if times.size < present.size + 3:
        raise DriftError(f"{times.size} edges, too few to fit the skew's movement")
    design = np.column_stack([times - times.mean()] + [(slots == slot).astype(float) for slot in present])
    slope = np.linalg.lstsq(design, offsets, rcond=None)[0][0]
    return float(slope * (times[-1] - times[0]))


def wrap(value, span=EDGE_PERIOD):
    return (value + span / 2) % span - span / 2


def circular_mean(values, span=EDGE_PERIOD):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(values) / span)))
    return float(angle / (2 * np.pi) * span)


def edge_skew(dq_edges, reference_edges, names=("dq", "reference")):
    """DQ edge times minus reference edge times, each rising and falling pair of runs matched nearest."""
    offsets = []
    for kind, mine, reference in zip(("rising", "falling"), dq_edges, reference_edges):
        check_edges(mine, names[0], kind)
        check_edges(reference, names[1], kind)
        nearest = np.abs(mine[:, None] - reference[None, :]).argmin(axis=1)
        offsets.append(np.column_stack((mine, wrap(mine - reference[nearest]))))
    offsets = np.concatenate(offsets)
    offsets = offsets[np.argsort(offsets[:, 0])]
    mean = circular_mean(offsets[:, 1])
    return Skew(mean=mean, movement=movement(offsets[:, 0], mean + wrap(offsets[:, 1] - mean)),
                edges=offsets.shape[0])


def skew(time, dq, dqs, after, dqs_level=None):
    """DQ edge time minus the like DQS edge time, averaged over the edges after a time.

    Rising DQ edges are paired with rising DQS edges and falling with falling, each with
    the nearest one, so the result is known modulo two UI.
    """
    return edge_skew(edge_times(time, dq, after), edge_times(time, dqs, after, dqs_level), ("dq", "dqs"))


def sampler_skew(time, dq, vref, clk_rise, clk_fall, after, vdd):
    """DQ crossing VREF minus the sampler clock edge: rising DQ against clk_rise, falling against clk_fall."""
    time, dq = check_waveform(time, dq)
    _, vref = check_waveform(time, vref)
    dq_edges = edge_times(time, dq - vref, after, level=0.0)
    clocks = (edge_times(time, clk_rise, after, level=vdd / 2)[0],
              edge_times(time, clk_fall, after, level=vdd / 2)[0])
    return edge_skew(dq_edges, clocks, ("dq at vref", "sampler clock"))


def settling(result):
    """Fitted change of the skew across the window."""
    return result.movement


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


def lock_faults(time, waves, skews, after):
    """Reasons to doubt that the rings had locked by the window: a period off the bench clocks' or a skew
    still moving."""
    faults = []
    for name in ("dqs_t", "clk_rise", *(f"dq{code}" for code in DQ_CODES)):
        rising = edge_times(time, waves[name], after)[0]
        error = period(rising) / EDGE_PERIOD - 1
        if abs(error) > LOCK_PERIOD_TOLERANCE:
            faults.append(f"{name} period {100 * error:+.2f} % off the bench clocks'")
    for label, result in skews.items():
        if abs(settling(result)) > LOCK_SETTLING:
            faults.append(f"{label} skew moves {settling(result) * 1e12:+.2f} ps across the window")
    return faults


def clock_charge_farads(time, current, vdd, step=SAMPLER_CLOCK_STEP, stop=SAMPLER_CLOCK_STOP):
    """Capacitance of a clock input from the charge its source delivers on a rising and a falling step.

    The rising step is at step[0] and the falling at step[1]; each charge is taken up to the next step, so
    the gates' whole transient is in it.
    """
    time, current = check_waveform(time, current)
    if time[0] > step[0] - 10e-12 or time[-1] < stop:
        raise DriftError("sampler clock run does not span both steps")
    charges = []
    for start, end, sign in ((step[0] - 10e-12, step[1] - 10e-12, -1), (step[1] - 10e-12, stop, 1)):
        inside = (time >= start) & (time <= end)
        charges.append(sign * float(np.trapezoid(current[inside], time[inside])))
    rise, fall = charges
    if rise <= 0 or fall <= 0:
        raise DriftError(f"sampler clock charge {rise:.3e} C rising and {fall:.3e} C falling, not a load")
    if abs(rise - fall) > SAMPLER_CLOCK_SPREAD * max(rise, fall):
        raise DriftError(f"sampler clock charge {rise:.3e} C rising and {fall:.3e} C falling differ too much")
    return (rise + fall) / 2 / vdd


def sampler_clock_deck(env):
    low, high = SAMPLER_CLOCK_STEP
    vdd = env.vdd
    lines = [f"* sampler clock input charge, {env.corner}", env.includes().rstrip(),
             "vdd vdd 0 {vdd}", f"vref vref 0 {VREF_FRACTION * vdd:.4f}", "vdq dq 0 0",
             f"vclk clk 0 pwl(0 0 {low:.4e} 0 {low + SOURCE_EDGE:.4e} {vdd} {high:.4e} {vdd} "
             f"{high + SOURCE_EDGE:.4e} 0)",
             "xsampler dq vref clk q qb vdd 0 sampler",
             f".options {SOLVER_OPTIONS[0]}", ".control", "set wr_singlescale",
             f"tran 0.5p {SAMPLER_CLOCK_STOP:.4e} 0 0.5p", f"wrdata sampler_clock.dat {SAMPLER_PROBES['i_clk']}",
             "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sampler_clock_farads(env):
    """One sampler's clock input capacitance at this point, from a transient of the sampler subcircuit."""
    Deck(env, "sampler_clock", sampler_clock_deck(env)).run()
    waves = spice.read_wrdata(env.folder / "sampler_clock.dat", list(SAMPLER_PROBES))
    return clock_charge_farads(waves["time"], waves["i_clk"], env.vdd)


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


def dram_end(deck, far):
    """Far pad and termination of one line."""
    deck.add(f"x{far}_pad {far} 0 pad", f"rterm_{far} {far} 0 {TERMINATION_OHMS}")


def dq_channel(deck, name):
    """The DQ line in its coupled channel, both aggressors held low through their drivers' impedance."""
    for index in (1, 2):
        deck.add(f"r{name}_a{index} {name}_a{index}_near 0 {AGGRESSOR_OHMS}",
                 f"x{name}_a{index}_pad_near {name}_a{index}_near 0 pad")
        dram_end(deck, f"{name}_a{index}_far")
    deck.add(f"x{name}_channel {name}_a1_near {name}_near {name}_a2_near "
             f"{name}_a1_far {name}_far {name}_a2_far 0 channel")
    dram_end(deck, f"{name}_far")


def point_deck(env, temp, zq, start, sampler_farads):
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
    deck.supply("rx")
    deck.add(f"vvref vref_src 0 {{{VREF_FRACTION}*vdd}}", f"rvref vref_src vref {VREF_FILTER[0]}",
             f"cvref vref 0 {VREF_FILTER[1]}", f".ic v(vref)={VREF_FRACTION * env.vdd:.4f}")

    # dq paths: both 4:1 stages, the lane's ffe setting, channel, dram pads and samplers
    for code in DQ_CODES:
        name = f"dq{code}"
        deck.supply(name)
        phases = deck.interpolator(name, code, f"vdd_{name}", start)
        deck.add(f"x{name}_divider {name}_ph0 rst {name}_div2 vdd_{name} 0 clock_divider",
                 f"x{name}_main tie_hi tie_lo tie_hi tie_lo {phases} tie_lo {name}_main vdd_{name} 0 ser4to1",
                 f"x{name}_post tie_hi tie_lo tie_hi tie_lo {phases} tie_hi {name}_post vdd_{name} 0 ser4to1")
        lane.slices(deck, name, f"{name}_main", f"{name}_post", lane.FFE_POST_SLICES, f"{name}_near",
                    f"vdd_{name}")
        dq_channel(deck, name)
        for edge in ("rise", "fall"):
            deck.add(f"x{name}_sampler_{edge} {name}_far vref clk_{edge} {name}_q_{edge} {name}_qb_{edge} "
                     f"vdd_rx 0 sampler")

    # dqs path, true and complement lines into the receiver
    deck.supply("dqs")
    phases = deck.interpolator("dqs", lane.DQS_CODE, "vdd_dqs", start)
    deck.add(f"xdqs_ser_t tie_hi tie_lo tie_hi tie_lo {phases} tie_lo dqs_t_data vdd_dqs 0 ser4to1",
             f"xdqs_ser_c tie_lo tie_hi tie_lo tie_hi {phases} tie_lo dqs_c_data vdd_dqs 0 ser4to1")
    for line in ("dqs_t", "dqs_c"):
        lane.slices(deck, line, f"{line}_data", "tie_lo", 0, f"{line}_near", "vdd_dqs")
        deck.add(f"x{line}_line {line}_near {line}_far 0 channel_line")
        dram_end(deck, f"{line}_far")

    # receiver with a byte's spine and sampler clock inputs
    deck.add("xdqs_rx dqs_t_far dqs_c_far rx_clk_rise rx_clk_fall vdd_rx 0 dqs_receiver")
    for clock in ("clk_rise", "clk_fall"):
        lane.byte_clock_load(deck, clock, len(DQ_CODES), sampler_farads)

    deck.transient(STOP, PROBES, "drift.dat")
    return deck.text()


def held_band(frequencies, target=startup.TARGET_FREQUENCY):
    """The band whose free-running speed lies nearest the target at the point farthest from it."""
    table = np.asarray(frequencies, dtype=float)
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] != startup.BANDS or not np.all(np.isfinite(table)):
        raise DriftError(f"band speeds {frequencies} are not {startup.BANDS} numbers for each point")
    return int(np.argmin(np.abs(table - target).max(axis=0)))


def model_drift(points, starts):
    """The model's interpolator skew drift of each DQ code against DQS over the points, from block decks
    alone, and their CPU seconds. Each code is taken at the pins that the lane's decks drive for it, and
    the injection offsets are taken as the same at every point."""
    held = {code: codes.selected(code) for code in DQ_CODES + (lane.DQS_CODE,)}
    taps = sorted({codes.split(code)[1] for code in held.values()})
    built = [pi_model.point_pieces(point, starts[name], taps, jobs=1) for name, (point, _) in points.items()]
    drifts = pi_model.skew_drifts(built, tuple(held[code] for code in DQ_CODES), held[lane.DQS_CODE])
    return {code: drifts[held[code]] for code in DQ_CODES}, sum(pieces.cpu_seconds for pieces, _ in built)


def point_start(point):
    return startup.operating_point(point)


def point_run(point, temp, zq, start):
    """Waves of one point, with dqs the far pads' difference; also prints the sampler clock load."""
    farads = sampler_clock_farads(point)
    deck = Deck(point, "drift", point_deck(point, temp, zq, start, farads))
    deck.run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(point.folder / "drift.dat", list(PROBES))
    waves["dqs"] = waves["dqs_t"] - waves["dqs_c"]
    waves["sampler_clock_farads"] = farads
    return waves


def measure_point(waves, vdd):
    """Pad and sampler skews of each code at one point."""
    time = waves["time"]
    pads, samplers = {}, {}
    for code in DQ_CODES:
        pads[code] = skew(time, waves[f"dq{code}"], waves["dqs"], MEASURE_START, dqs_level=0.0)
        samplers[code] = sampler_skew(time, waves[f"dq{code}"], waves["vref"], waves["clk_rise"],
                                      waves["clk_fall"], MEASURE_START, vdd)
    return pads, samplers


def run(env):
    corner_header = env.header.read_text()
    points = {}
    for temp, vdd in POINTS:
        name = point_name(temp, vdd)
        folder = env.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(point_header(corner_header, temp, vdd))
        points[name] = (replace(env, vdd=vdd, header=header, folder=folder), temp)

    # every point needs its own loop levels, but the band is held as the lane holds it; the ZQ search
    # runs beside them
    with ThreadPoolExecutor(max_workers=JOBS + 1) as pool:
        search = pool.submit(lane.zq_codes, env)
        starts = dict(zip(points, pool.map(point_start, (point for point, _ in points.values()))))
        zq = search.result()
    band = held_band([start.band_frequencies for start in starts.values()])
    figure("band", band)
    # the model's block decks at each point run beside the points' own decks
    with ThreadPoolExecutor(max_workers=JOBS) as pool, ThreadPoolExecutor(max_workers=1) as side:
        model = side.submit(model_drift, points, starts)
        futures = {name: pool.submit(point_run, point, temp, zq, replace(starts[name], band=band))
                   for name, (point, temp) in points.items()}
        waves = {name: future.result() for name, future in futures.items()}
        model_drifts, model_cpu = model.result()

    pads = {code: {} for code in DQ_CODES}
    samplers = {code: {} for code in DQ_CODES}
    faults = []
    for name, (point, _) in points.items():
        figure(f"sampler_clock_ff_{name}", waves[name]["sampler_clock_farads"] * 1e15)
        point_pads, point_samplers = measure_point(waves[name], point.vdd)
        for code in DQ_CODES:
            pads[code][name] = point_pads[code]
            samplers[code][name] = point_samplers[code]
            figure(f"skew_code{code}_{name}_ps", point_pads[code].mean * 1e12)
            figure(f"sampler_skew_code{code}_{name}_ps", point_samplers[code].mean * 1e12)
            figure(f"skew_settling_code{code}_{name}_ps", settling(point_pads[code]) * 1e12)
        labelled = {f"{name} code {code} pad": point_pads[code] for code in DQ_CODES}
        labelled.update({f"{name} code {code} sampler": point_samplers[code] for code in DQ_CODES})
        faults += lock_faults(waves[name]["time"], waves[name], labelled, MEASURE_START)

    drifts = {code: drift(result.mean for result in pads[code].values()) for code in DQ_CODES}
    sampler_drifts = {code: drift(result.mean for result in samplers[code].values()) for code in DQ_CODES}
    for code in DQ_CODES:
        figure(f"drift_code{code}_ps", drifts[code] * 1e12)
        figure(f"sampler_drift_code{code}_ps", sampler_drifts[code] * 1e12)
    code, value = worst(drifts)
    figure("worst_code", code)
    figure("skew_drift_ps", value * 1e12)
    code, value = worst(sampler_drifts)
    figure("sampler_worst_code", code)
    figure("sampler_skew_drift_ps", value * 1e12)
    for code in DQ_CODES:
        figure(f"model_skew_drift_code{code}_ps", model_drifts[code] * 1e12)
    figure("model_skew_drift_ps", worst(model_drifts)[1] * 1e12)
    figure("model_cpu_seconds", model_cpu)

    # the entry point prints cpu_seconds for a bench that stops
    if faults:
        raise DriftError("not locked in the window: " + "; ".join(faults))
    figure("cpu_seconds", own_cpu_seconds())
