import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import codes, drift, mismatch, spice
from .bench import UI, Deck, crossings, figure, own_cpu_seconds
from .deck import INVERTER, SOLVER_OPTIONS

# threshold mismatch: delvtrand of sigma 15 mV for a one-fin, one-finger, 20 nm device, divided by
# sqrt(nfin*nf) for larger ones, drawn for each device from its seed and instance path
SIGMA_VT = mismatch.SIGMA_VT
SEEDS = tuple(range(1, 21))

# each sampler takes every second bit
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 15e-12
# the offset moves by up to 1 mV with the clock's edge; two kit inverters give 6 to 7 ps from 20 to
# 80 %, near the 4 ps of the DQS receiver's outputs in the lane, and one gives 9 ps
CLOCK_INVERTERS = 2
FIRST_EDGE = 100e-12
MAX_STEP = 2e-12

# offset search, a staircase of levels in each run with the flip narrowed each time
SEARCH_SPAN = 50e-3
SEARCH_LEVELS = (11, 5, 4)
# dq and vref each through this resistance, so the pair's kickback meets equal impedances and the
# offset is the sampler's own
INPUT_OHMS = 48
VREF_FRACTION = 0.273
# the last decision moves the next one's trip by about 0.7 mV towards a change of q, so each trial
# follows a preset decision of this size, once of each sign, and the offset is the mean of the two trips
PRESET_OVERDRIVE = 60e-3
UNDECIDED = (0.25, 0.75)

# decision time
OVERDRIVES = (5e-3, 50e-3)
TEMPERATURES = (0, 105)
DECISIONS_EACH = 4
DQS_AMPLITUDE = 0.16
DQS_OHMS = 48


class SamplerError(ValueError):
    pass


def flip_bracket(levels, bits):
    """(last level decided 0, first level decided 1) of a staircase in rising order.

    The decisions must rise exactly once, from 0 at the lowest level to 1 at the highest.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != bits.shape:
        raise SamplerError(f"{levels.size} levels and {bits.size} decisions")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise SamplerError("staircase levels are not finite and rising")
    if not np.all((bits == 0) | (bits == 1)):
        raise SamplerError("a decision is neither 0 nor 1")
    if bits[0] != 0 or bits[-1] != 1:
        raise SamplerError(f"decisions {''.join(map(str, bits.astype(int)))} do not flip within "
                           f"{levels[0] * 1e3:+.2f} to {levels[-1] * 1e3:+.2f} mV")
    changes = np.flatnonzero(np.diff(bits.astype(int)))
    if changes.size != 1:
        raise SamplerError(f"decisions {''.join(map(str, bits.astype(int)))} flip more than once")
    index = int(changes[0])
    return float(levels[index]), float(levels[index + 1])


def inner_levels(bracket, count):
    """count levels evenly inside a bracket, its ends left out."""
    low, high = bracket
    return low + (high - low) * np.arange(1, count + 1) / (count + 1)


def statistics(offsets):
    """(worst magnitude, mean, sample sigma) of the seeds' offsets."""
    values = np.asarray(list(offsets), dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SamplerError(f"{values.size} offsets, at least two needed")
    if not np.all(np.isfinite(values)):
        raise SamplerError("an offset is not finite")
    return float(np.max(np.abs(values))), float(np.mean(values)), float(np.std(values, ddof=1))


def read_decisions(time, clock, output, vdd, count):
    """The bit taken at each rising clock edge, read SAMPLER_READ_DELAY after it; exactly count edges."""
    time, clock = drift.check_waveform(time, clock)
    _, output = drift.check_waveform(time, output)
    edges = crossings(time, clock, vdd / 2)
    edges = edges[edges + codes.SAMPLER_READ_DELAY <= time[-1]]
    if edges.size != count:
        raise SamplerError(f"{edges.size} clock edges read, {count} expected")
    levels = np.interp(edges + codes.SAMPLER_READ_DELAY, time, output) / vdd
    undecided = (levels > UNDECIDED[0]) & (levels < UNDECIDED[1])
    if undecided.any():
        raise SamplerError(f"q at {levels[undecided][0]:.2f} VDD {codes.SAMPLER_READ_DELAY * 1e12:.0f} ps "
                           f"after a clock edge, no decision")
    return (levels > 0.5).astype(int)


def decision_delays(time, clock, output, vdd):
    """Delay from each rising clock edge to q's next crossing of VDD/2, split by q's direction.

    Returns (delays with q rising, delays with q falling); an edge after which q does not move
    before the next clock edge adds nothing.
    """
    time, clock = drift.check_waveform(time, clock)
    _, output = drift.check_waveform(time, output)
    edges = crossings(time, clock, vdd / 2)
    if edges.size < 2:
        raise SamplerError(f"{edges.size} clock edges, at least two needed")
    rises = crossings(time, output, vdd / 2, rising=True)
    falls = crossings(time, output, vdd / 2, rising=False)
    found = ([], [])
    for start, end in zip(edges, np.append(edges[1:], time[-1])):
        for kind, moves in enumerate((rises, falls)):
            inside = moves[(moves > start) & (moves < end)]
            if inside.size:
                found[kind].append(float(inside[0] - start))
    return np.array(found[0]), np.array(found[1])


def staircase(levels, start, period, edge):
    """PWL points of a level that takes each of levels a period apart, changing at start + k period."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = start + index * period
        points += [(change, levels[index - 1]), (change + edge, levels[index])]
    return " ".join(f"{at:.5e} {level:.6f}" for at, level in points)


def trial_sequence(levels, preset):
    """Levels in the order they are applied: each trial after a preset decision of the given sign, or
    with preset 0 one warm-up decision and then the trials alone."""
    if not preset:
        return [-PRESET_OVERDRIVE, *levels]
    sequence = []
    for level in levels:
        sequence += [preset * PRESET_OVERDRIVE, level]
    return sequence


def clock_lines(tag, vdd, supply):
    """A bench clock through two kit inverters in parallel, its rising edges FIRST_EDGE and every period
    after."""
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    delay = FIRST_EDGE - CLOCK_EDGE / 2
    lines = [f"vclk_{tag} clk_src_{tag} 0 pulse({vdd} 0 {delay:.5e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{high:.5e} {CLOCK_PERIOD:.6e})",
             f"cw_clk_{tag} clk_{tag} 0 {{0.15f*cap_scale}}"]
    return lines + [f"xclk_{tag}_{k} 0 {supply} clk_src_{tag} clk_{tag} {INVERTER}" for k in range(CLOCK_INVERTERS)]


def sampler_lines(tag, subcircuit, dq_source, vref_source, clock, supply):
    """A sampler with its inputs through INPUT_OHMS and a kit inverter on each output."""
    return [f"vdq_{tag} dq_src_{tag} 0 {dq_source}",
            f"rdq_{tag} dq_src_{tag} dq_{tag} {INPUT_OHMS}",
            f"vvref_{tag} vref_src_{tag} 0 {vref_source}",
            f"rvref_{tag} vref_src_{tag} vref_{tag} {INPUT_OHMS}",
            f"x{tag} dq_{tag} vref_{tag} {clock} q_{tag} qb_{tag} {supply} 0 {subcircuit}",
            f"xload_q_{tag} 0 {supply} q_{tag} lq_{tag} {INVERTER}",
            f"xload_qb_{tag} 0 {supply} qb_{tag} lqb_{tag} {INVERTER}",
            *(f"cw_{net}_{tag} {net}_{tag} 0 {{0.15f*cap_scale}}" for net in ("dq", "vref", "lq", "lqb"))]


def transient_lines(stop, vectors, data_file, max_step=MAX_STEP, from_zero=False):
    start = " uic" if from_zero else ""
    return [f".options {SOLVER_OPTIONS[0]}", ".control", "set wr_singlescale", f"save {' '.join(vectors)}",
            f"tran 0.5p {stop:.5e} 0 {max_step:.4e}{start}", f"wrdata {data_file} {' '.join(vectors)}",
            "echo DONE", ".endc", ".end"]


def seeded_samplers(env, seeds):
    """Copies of the sampler subcircuit, one for each seed, with a threshold shift on every device."""
    subcircuits = mismatch.parse_subcircuits(Path(env.netlist).read_text())
    if "sampler" not in subcircuits:
        raise SamplerError(f"no sampler subcircuit in {env.netlist}")
    texts, shifts = [], {}
    for seed in seeds:
        unique = mismatch.Uniquifier(subcircuits, seed)
        unique.copy("sampler", "xsampler", {}, f"sampler_seed{seed}")
        texts += unique.written
        shifts[seed] = unique.shifts
    return "\n\n".join(texts) + "\n", shifts


def offset_deck(env, seeds, sequences, name):
    """Every seed's sampler in one deck, each with its own clock drivers and its own staircase on dq."""
    vref = VREF_FRACTION * env.vdd
    lines = [f"* sampler offset staircase, {env.corner}", env.includes().rstrip(), f".include {name}_seeds.spice",
             f"vrx vdd_rx 0 {env.vdd}"]
    vectors = []
    for seed in seeds:
        tag = f"s{seed}"
        levels = [vref + level for level in sequences[seed]]
        dq = f"pwl({staircase(levels, FIRST_EDGE - CLOCK_PERIOD / 4, CLOCK_PERIOD, 10e-12)})"
        lines += clock_lines(tag, env.vdd, "vdd_rx")
        lines += sampler_lines(tag, f"sampler_seed{seed}", dq, f"{vref:.6f}", f"clk_{tag}", "vdd_rx")
        vectors += [f"v(clk_{tag})", f"v(q_{tag})"]
    count = len(next(iter(sequences.values())))
    stop = FIRST_EDGE + (count - 1) * CLOCK_PERIOD + codes.SAMPLER_READ_DELAY + 50e-12
    lines += transient_lines(stop, vectors, f"{name}.dat")
    return "\n".join(lines) + "\n", vectors


def staircase_run(env, seeds, levels, preset, name):
    """Each seed's decisions at its own levels (volts from VREF), one short clocked transient for all."""
    sequences = {seed: trial_sequence(levels[seed], preset) for seed in seeds}
    text, vectors = offset_deck(env, seeds, sequences, name)
    (env.folder / f"{name}_seeds.spice").write_text(seeded_samplers(env, seeds)[0])
    deck = Deck(env, name, text)
    deck.run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(env.folder / f"{name}.dat", vectors)
    taken = {}
    for seed in seeds:
        bits = read_decisions(waves["time"], waves[f"v(clk_s{seed})"], waves[f"v(q_s{seed})"], env.vdd,
                              len(sequences[seed]))
        taken[seed] = bits[1::2] if preset else bits[1:]
    return taken, deck.cpu_seconds


def trips(env, seeds=SEEDS, preset=-1, name="trip"):
    """Each seed's trip point (V, dq minus VREF at the flip), by staircases that narrow the flip.

    preset is the sign of the decision made before each trial (0: trials follow one another).
    """
    brackets = {}
    cpu = 0.0
    for step, count in enumerate(SEARCH_LEVELS):
        if step == 0:
            levels = {seed: np.linspace(-SEARCH_SPAN, SEARCH_SPAN, count) for seed in seeds}
        else:
            levels = {seed: inner_levels(brackets[seed], count) for seed in seeds}
        taken, seconds = staircase_run(env, seeds, levels, preset, f"{name}{step}")
        cpu += seconds
        for seed in seeds:
            if step == 0:
                brackets[seed] = flip_bracket(levels[seed], taken[seed])
            else:
                low, high = brackets[seed]
                brackets[seed] = flip_bracket(np.concatenate([[low], levels[seed], [high]]),
                                              np.concatenate([[0], taken[seed], [1]]))
    return {seed: sum(brackets[seed]) / 2 for seed in seeds}, cpu


def input_offsets(env, seeds=SEEDS):
    """Each seed's offset (V), the mean of its trips after a 0 and after a 1, and the memory (V), the
    trip after a 1 minus the trip after a 0; the two searches run side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        after = {preset: pool.submit(trips, env, seeds, preset, f"trip_after{max(preset, 0)}")
                 for preset in (-1, 1)}
        after = {preset: job.result()[0] for preset, job in after.items()}
    # to a microvolt, far below the search's resolution, so a trip on a level does not print as 1e-16
    found = {seed: round((after[-1][seed] + after[1][seed]) / 2, 6) for seed in seeds}
    memory = {seed: round(after[1][seed] - after[-1][seed], 6) for seed in seeds}
    return found, memory


def decision_deck(env, header, overdrives, name):
    """Both samplers of the lane, nominal, clocked by the DQS receiver from DQS through DQS_OHMS, dq
    swapping between VREF plus and minus each overdrive in turn so that every decision moves q."""
    vdd = env.vdd
    vref = VREF_FRACTION * vdd
    common = 2 * VREF_FRACTION * vdd
    lines = [f"* sampler decision time, {env.corner}", f".include {header}", f".include {env.netlist}",
             f"vrx vdd_rx 0 {vdd}"]
    # the difference starts at its low peak and rises through zero a quarter period in
    for side, phase in (("t", -90), ("c", 90)):
        lines += [f"vdqs_{side} dqs_src_{side} 0 sin({common:.5f} {DQS_AMPLITUDE * vdd:.5f} "
                  f"{1 / CLOCK_PERIOD:.6e} 0 0 {phase})",
                  f"rdqs_{side} dqs_src_{side} dqs_{side} {DQS_OHMS}", f"rterm_{side} dqs_{side} 0 {DQS_OHMS}",
                  f"cw_dqs_{side} dqs_{side} 0 {{0.15f*cap_scale}}"]
    lines.append("xreceiver dqs_t dqs_c clk_rise clk_fall vdd_rx 0 dqs_receiver")
    # clk_rise follows the rising crossings and clk_fall the falling ones, half a period later; each
    # sampler's dq changes a quarter period before its crossing
    vectors = []
    count = 1 + DECISIONS_EACH * len(overdrives)
    for tag, shift in (("rise", CLOCK_PERIOD / 4), ("fall", CLOCK_PERIOD * 3 / 4)):
        levels = [vref - overdrives[-1]]
        for overdrive in overdrives:
            levels += [vref + overdrive * (1 if k % 2 == 0 else -1) for k in range(DECISIONS_EACH)]
        dq = f"pwl({staircase(levels, shift - CLOCK_PERIOD / 4, CLOCK_PERIOD, 10e-12)})"
        lines += sampler_lines(tag, "sampler", dq, f"{vref:.6f}", f"clk_{tag}", "vdd_rx")
        vectors += [f"v(clk_{tag})", f"v(q_{tag})"]
    lines += ["cw_clk_rise clk_rise 0 {0.15f*cap_scale}", "cw_clk_fall clk_fall 0 {0.15f*cap_scale}"]
    stop = (count + 0.5) * CLOCK_PERIOD + codes.SAMPLER_READ_DELAY
    # Newton finds no operating point for the receiver at ss and 105 C, so the run starts from zero with
    # the supply already up; the first decision, which is not timed, lets every node settle
    lines += transient_lines(stop, vectors, f"{name}.dat", max_step=1e-12, from_zero=True)
    return "\n".join(lines) + "\n", vectors, count


def decision_times(env, temp=None, overdrives=OVERDRIVES):
    """Longest clock-to-q delay of the two samplers at each overdrive, q rising or falling, at the
    corner or at temp (C) with the corner's process, supply and passives."""
    name = "decision" if temp is None else f"decision_{temp}c"
    header = env.header
    if temp is not None:
        header = env.folder / f"{name}_header.spice"
        header.write_text(drift.point_header(Path(env.header).read_text(), temp, env.vdd))
    text, vectors, count = decision_deck(env, header, overdrives, name)
    deck = Deck(env, name, text)
    deck.run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(env.folder / f"{name}.dat", vectors)
    worst = {}
    for tag in ("rise", "fall"):
        time, clock, output = waves["time"], waves[f"v(clk_{tag})"], waves[f"v(q_{tag})"]
        # the run starts from zero, and the receiver's outputs pass vdd/2 once before the first dqs crossing
        # a quarter period in
        edges = crossings(time, clock, env.vdd / 2)
        edges = edges[edges > CLOCK_PERIOD / 4]
        if edges.size < count:
            raise SamplerError(f"{name}: {edges.size} clk_{tag} edges, {count} expected")
        for index, overdrive in enumerate(overdrives):
            first = edges[1 + index * DECISIONS_EACH] - CLOCK_PERIOD / 4
            last = edges[index * DECISIONS_EACH + DECISIONS_EACH] + CLOCK_PERIOD * 3 / 4
            window = (time >= first) & (time <= last)
            rising, falling = decision_delays(time[window], clock[window], output[window], env.vdd)
            expected = DECISIONS_EACH // 2
            if rising.size != expected or falling.size != expected:
                raise SamplerError(f"{name}: clk_{tag} at {overdrive * 1e3:g} mV moved q up {rising.size} and "
                                   f"down {falling.size} times, {expected} each expected")
            worst[overdrive] = max(worst.get(overdrive, 0.0), float(rising.max()), float(falling.max()))
    return worst, deck.cpu_seconds


def run(env):
    print(f"sampler: delvtrand of sigma {SIGMA_VT * 1e3:.0f} mV/sqrt(nfin*nf) on every sampler device, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}", file=sys.stderr, flush=True)
    found, memory = input_offsets(env)
    timing = {temp: decision_times(env, temp)[0] for temp in (None, *TEMPERATURES)}

    worst, mean, sigma = statistics(found.values())
    for seed in SEEDS:
        figure(f"seed{seed}_offset_mv", found[seed] * 1e3)
    figure("offset_mv", worst * 1e3)
    figure("offset_mean_mv", mean * 1e3)
    figure("offset_sigma_mv", sigma * 1e3)
    figure("offset_seeds", len(found))
    figure("memory_mean_mv", float(np.mean(list(memory.values()))) * 1e3)
    figure("memory_max_mv", float(np.max(np.abs(list(memory.values())))) * 1e3)
    for temp, delays in timing.items():
        suffix = "" if temp is None else f"_{temp}c"
        figure(f"decision_time{suffix}_ps", delays[OVERDRIVES[0]] * 1e12)
        for overdrive in OVERDRIVES[1:]:
            figure(f"decision_time_{overdrive * 1e3:g}mv{suffix}_ps", delays[overdrive] * 1e12)
    figure("decision_overdrive_mv", OVERDRIVES[0] * 1e3)
    figure("cpu_seconds", own_cpu_seconds())
