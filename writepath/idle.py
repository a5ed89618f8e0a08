import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import codes, lane, spice, startup
from .bench import CLOCK_PERIOD, UI, Deck, child_cpu_seconds, figure
from .deck import SOLVER_OPTIONS, Netlist

DIVIDED_PERIOD = 2 * CLOCK_PERIOD
JOBS = 2

# one code in the middle of each quadrant, from which the margin of every code is predicted
SURVEY_CODES = (32, 96, 160, 224)
RESET_RELEASE = 0.3e-9
START_EXIT = 0.6e-9
SURVEY_STOP = 4.2e-9
SHORT_IDLE = 8 * CLOCK_PERIOD
SETTLE = 15e-9
PHASE_CYCLES = 3
RECORD_STEP = 1e-9

# a start from the operating point with idle asserted is the exit from a long idle; the short idle
# follows once that exit has had its 15 ns, so the pre-idle phase is a settled one
SHORT_IDLE_AT = START_EXIT + SETTLE + (PHASE_CYCLES + 1) * CLOCK_PERIOD

# power-up states of clock_divider: node levels as fractions of vdd for clk_div2 low and high
DIVIDER_STATES = {
    "low": {"q": 0, "s": 0, "d": 1, "m": 1, "mb": 0, "clk_div2": 0},
    "high": {"q": 1, "s": 1, "d": 0, "m": 0, "mb": 1, "clk_div2": 1},
}


class IdleError(ValueError):
    pass


@dataclass
class Plan:
    code: int
    idle_at: float = SHORT_IDLE_AT

    @property
    def exit_at(self):
        return self.idle_at + SHORT_IDLE

    @property
    def stop(self):
        return self.exit_at + SETTLE + CLOCK_PERIOD / 2

    @property
    def idle_changes(self):
        return [(0.0, 1), (START_EXIT, 0), (self.idle_at, 1), (self.exit_at, 0)]

    @property
    def name(self):
        return f"code{self.code}"


def check_waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise IdleError(f"waveform of {volts.shape} samples against {time.shape} times")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise IdleError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise IdleError("time does not increase")
    return time, volts


def rising_edges(time, volts, level):
    time, volts = check_waveform(time, volts)
    return lane.crossings(time, volts, level, rising=True)


def falling_edges(time, volts, level):
    time, volts = check_waveform(time, volts)
    return lane.crossings(time, volts, level, rising=False)


def wrap(value, period):
    return (np.asarray(value) + period / 2) % period - period / 2


def circular_mean(values, period):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise IdleError("no edge to average")
    return float(np.angle(np.mean(np.exp(2j * np.pi * values / period))) / (2 * np.pi) * period) % period


def phase_at(edges, at, period, cycles=PHASE_CYCLES):
    """Phase of a clock against the bench clock's zero, averaged over its last rising edges up to a time.

    The edges must be one period apart there, so a stopped or free-running clock is an error.
    """
    edges = np.asarray(edges, dtype=float)
    recent = edges[edges <= at][-cycles:]
    if recent.size != cycles or at - recent[-1] > 1.1 * period:
        raise IdleError(f"no {cycles} edges in the last {cycles} periods before {at * 1e9:.3f} ns")
    if np.any(np.abs(np.diff(recent) - period) > 0.1 * period):
        raise IdleError(f"edges before {at * 1e9:.3f} ns are not one period apart")
    return circular_mean(recent % period, period)


def phase_error(after, before, period):
    """after - before, wrapped into half a period either way."""
    return float(wrap(after - before, period))


def pulse_intervals(time, volts, level):
    """(start, end) of each pulse that both starts and ends in the waveform."""
    starts = rising_edges(time, volts, level)
    ends = falling_edges(time, volts, level)
    intervals = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            intervals.append((float(start), float(later[0])))
    return np.array(intervals).reshape(-1, 2)


def margin(command, intervals):
    """Time from a command to the nearest pulse, negative when it falls inside one."""
    intervals = np.asarray(intervals, dtype=float).reshape(-1, 2)
    if intervals.shape[0] == 0:
        raise IdleError("no ph0-path pulse to measure a margin against")
    before = command - intervals[:, 1]
    after = intervals[:, 0] - command
    inside = (before < 0) & (after < 0)
    if np.any(inside):
        return float(-np.min(np.minimum(-before[inside], -after[inside])))
    return float(np.min(np.where(before >= 0, before, after)))


def predicted_margins(survey, step=codes.STEP, period=CLOCK_PERIOD):
    """Margin of every code from one (code, command minus pulse centre, pulse width, pulse phase) a quadrant.

    The retiming edge is taken as fixed within a quadrant, and the pulse as moving one step a code,
    in the direction that the quadrants' pulse phases show.
    """
    if len(survey) != 4:
        raise IdleError(f"{len(survey)} quadrants surveyed, four needed")
    ordered = sorted(survey, key=lambda entry: entry[0])
    phases = [entry[3] for entry in ordered]
    turns = wrap(np.diff(phases + phases[:1]), period)
    direction = 1.0 if np.mean(turns) > 0 else -1.0
    result = {}
    for code, offset, width, _ in ordered:
        quadrant = code // 64
        for other in range(64 * quadrant, 64 * quadrant + 64):
            distance = wrap(offset - direction * (other - code) * step, period)
            result[other] = float(abs(distance) - width / 2)
    return result


def least_margin_codes(margins, count=2):
    """The least-margin code of each of the count quadrants whose least margin is smallest."""
    if len(margins) != 256:
        raise IdleError(f"margins for {len(margins)} codes, 256 needed")
    best = []
    for quadrant in range(4):
        code = min(range(64 * quadrant, 64 * quadrant + 64), key=lambda c: (margins[c], c))
        best.append(code)
    best.sort(key=lambda c: (margins[c], c))
    return best[:count]


def controls(deck, idle_changes):
    deck.supply("bench")
    deck.clocks()
    deck.released("rst", RESET_RELEASE)
    deck.stepped("idle", idle_changes)
    deck.static("tie_hi", 1)
    deck.static("tie_lo", 0)


def divider_start(deck, state, vdd):
    instance = f"xdivider_{state}"
    levels = {f"{instance}.{node}": level for node, level in DIVIDER_STATES[state].items() if node != "clk_div2"}
    levels[f"divider_{state}_out"] = DIVIDER_STATES[state]["clk_div2"]
    deck.add(".ic " + " ".join(f"v({node})={level * vdd:.4f}" for node, level in levels.items()))


def interpolator_deck(env, code, start, idle_changes, stop, data_file, serialisers=True):
    deck = Netlist(env, f"* idle stop and release, code {code}, {env.corner}")
    controls(deck, idle_changes)
    deck.supply("pi")
    phases = deck.interpolator("pi", code, "vdd_pi", start)

    # two dividers on ph0, one from each power-up state, so ph0 carries one divider load more than in the lane
    for state in DIVIDER_STATES:
        deck.add(f"xdivider_{state} pi_ph0 rst divider_{state}_out vdd_pi 0 clock_divider")
        divider_start(deck, state, env.vdd)
    if serialisers:
        deck.add(f"xmain tie_lo tie_lo tie_lo tie_lo {phases} tie_lo main vdd_pi 0 ser4to1",
                 f"xpost tie_lo tie_lo tie_lo tie_lo {phases} tie_hi post vdd_pi 0 ser4to1")
    probes = {"ph0": "v(pi_ph0)", "run": "v(xpi_pi.xcore.run)", "inj0": "v(xpi_pi.xcore.inj0)",
              "div2_low": "v(divider_low_out)", "div2_high": "v(divider_high_out)"}
    deck.transient(stop, probes, data_file)
    return deck.text(), probes


def commands(waves, vdd, after=0.0):
    """Times at which the retimed run command falls (stop) and rises (release)."""
    rises = rising_edges(waves["time"], waves["run"], vdd / 2)
    falls = falling_edges(waves["time"], waves["run"], vdd / 2)
    return rises[rises > after], falls[falls > after]


def survey_entry(code, waves, vdd):
    """(code, release minus the nearest pulse centre, that pulse's width, its phase) of a survey run."""
    releases, _ = commands(waves, vdd, START_EXIT)
    if releases.size == 0:
        raise IdleError(f"survey at code {code}: run never rises after the start exit")
    release = releases[0]
    intervals = pulse_intervals(waves["time"], waves["inj0"], vdd / 2)
    centres = intervals.mean(axis=1)
    near = np.abs(centres - release) < CLOCK_PERIOD
    if not np.any(near):
        raise IdleError(f"survey at code {code}: no ph0-path pulse within a period of the release")
    index = np.nonzero(near)[0][np.argmin(np.abs(release - centres[near]))]
    width = float(intervals[index, 1] - intervals[index, 0])
    return code, float(wrap(release - centres[index], CLOCK_PERIOD)), width, float(centres[index] % CLOCK_PERIOD)


def command_margins(waves, plan, vdd):
    """Margins of the release after the start exit and of the stop and release of the short idle."""
    intervals = pulse_intervals(waves["time"], waves["inj0"], vdd / 2)
    releases, stops = commands(waves, vdd, START_EXIT)
    found = {"start_release": releases[releases < plan.idle_at],
             "stop": stops[(stops > plan.idle_at) & (stops < plan.exit_at)],
             "release": releases[releases > plan.exit_at]}
    result = {}
    for name, times in found.items():
        if times.size != 1:
            raise IdleError(f"{plan.name}: {times.size} '{name}' commands, expected one")
        result[name] = margin(times[0], intervals)
    return result


def clock_edges(waves, vdd):
    return {name: rising_edges(waves["time"], waves[name], vdd / 2) for name in ("ph0", "div2_low", "div2_high")}


def reference(edges, at):
    """ph0 and clk_div2 phases before a time."""
    return (phase_at(edges["ph0"], at, CLOCK_PERIOD), phase_at(edges["div2_low"], at, DIVIDED_PERIOD))


def errors_at(edges, at, before):
    """ph0 phase error and clk_div2 slip in UI at a time, against phases before."""
    after = reference(edges, at)
    return (phase_error(after[0], before[0], CLOCK_PERIOD),
            phase_error(after[1], before[1], DIVIDED_PERIOD) / UI)


def reset_spread(edges, times):
    """Largest clk_div2 phase difference, in UI, between the dividers from the two power-up states."""
    return max(abs(phase_error(phase_at(edges["div2_high"], at, DIVIDED_PERIOD),
                               phase_at(edges["div2_low"], at, DIVIDED_PERIOD), DIVIDED_PERIOD)) / UI
               for at in times)


def record(path, edges, before):
    """ph0 and clk_div2 phase against the pre-idle phases at every ph0 edge after the start exit."""
    divided = edges["div2_low"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "ph0_error_ps", "clk_div2_error_ui"])
        for edge in edges["ph0"][edges["ph0"] > START_EXIT]:
            last = divided[divided <= edge]
            slip = (f"{phase_error(last[-1] % DIVIDED_PERIOD, before[1], DIVIDED_PERIOD) / UI:.3f}"
                    if last.size else "")
            writer.writerow([f"{edge * 1e9:.4f}",
                             f"{phase_error(edge % CLOCK_PERIOD, before[0], CLOCK_PERIOD) * 1e12:.3f}", slip])


def trace(plan, edges, before):
    """One line a ns after the exit, on stderr."""
    for offset in np.arange(RECORD_STEP, SETTLE + RECORD_STEP / 2, RECORD_STEP):
        try:
            ph0, slip = errors_at(edges, plan.exit_at + offset, before)
            text = f"ph0 {ph0 * 1e12:+8.2f} ps, clk_div2 {slip:+6.2f} UI"
        except IdleError as error:
            text = f"no phase ({error})"
        print(f"{plan.name}, {offset * 1e9:4.1f} ns after exit: {text}", file=sys.stderr, flush=True)


def run_parallel(decks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda deck: deck.run(fallback=SOLVER_OPTIONS), decks))


def job(env, name):
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return replace(env, folder=folder)


def survey(env, start):
    jobs = {}
    for code in SURVEY_CODES:
        point = job(env, f"survey{code}")
        # the ring only starts at the end of a survey run, so the serialisers are left off its phases
        text, probes = interpolator_deck(point, code, start, [(0.0, 1), (START_EXIT, 0)], SURVEY_STOP,
                                         "survey.dat", serialisers=False)
        jobs[code] = (Deck(point, "survey", text), probes)
    run_parallel(deck for deck, _ in jobs.values())
    entries = []
    for code, (deck, probes) in jobs.items():
        waves = spice.read_wrdata(deck.path.parent / "survey.dat", list(probes))
        entries.append(survey_entry(code, waves, env.vdd))
        figure(f"survey_code{code}_release_to_pulse_ps", entries[-1][1] * 1e12)
    return predicted_margins(entries)


def run(env):
    cpu_start = child_cpu_seconds()
    start = startup.operating_point(env)

    margins = survey(env, start)
    chosen = least_margin_codes(margins)
    for code in chosen:
        figure(f"predicted_margin_code{code}_ps", margins[code] * 1e12)

    jobs = []
    for plan in (Plan(code) for code in chosen):
        point = job(env, plan.name)
        text, probes = interpolator_deck(point, plan.code, start, plan.idle_changes, plan.stop, "idle.dat")
        jobs.append((plan, point, Deck(point, "idle", text), probes))
    run_parallel(deck for _, _, deck, _ in jobs)

    errors, slips, spreads, commands_seen, failures = {}, {}, [], {}, []
    for plan, point, deck, probes in jobs:
        waves = spice.read_wrdata(point.folder / "idle.dat", list(probes))
        try:
            edges = clock_edges(waves, env.vdd)
            before = reference(edges, plan.idle_at)
            record(point.folder / "phases.csv", edges, before)
            trace(plan, edges, before)
            for kind, exit_at in (("long", START_EXIT), ("short", plan.exit_at)):
                name = f"{kind}_{plan.name}"
                errors[name], slips[name] = errors_at(edges, exit_at + SETTLE, before)
            spreads.append(reset_spread(edges, (plan.idle_at, plan.exit_at + SETTLE)))
            for name, value in command_margins(waves, plan, env.vdd).items():
                commands_seen[f"{name}_{plan.name}"] = value
        except IdleError as error:
            failures.append(f"{plan.name}: {error}")

    for name in errors:
        figure(f"phase_error_{name}_ps", errors[name] * 1e12)
        figure(f"clk_div2_slip_{name}_ui", slips[name])
    for name, value in commands_seen.items():
        figure(f"margin_{name}_ps", value * 1e12)
    figure("cpu_seconds", child_cpu_seconds() - cpu_start)
    if failures:
        raise SystemExit("idle runs not measured: " + "; ".join(failures))
    figure("clk_div2_reset_spread_ui", max(spreads))
    figure("margin_ps", min(commands_seen.values()) * 1e12)
    figure("clk_div2_slip_ui", max(abs(value) for value in slips.values()))
    figure("phase_error_ps", max(abs(value) for value in errors.values()) * 1e12)
