import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import codes, lane, spice, startup
from .bench import CLOCK_PERIOD, UI, Deck, checked_waveform, child_cpu_seconds, figure
from .deck import SOLVER_OPTIONS, Netlist, core_levels

DIVIDED_PERIOD = 2 * CLOCK_PERIOD
JOBS = 4

# one code in the middle of each quadrant, from which the margin of every code is predicted
SURVEY_CODES = (32, 96, 160, 224)
RESET_RELEASE = 0.3e-9
START_EXIT = 0.6e-9
# at ff run is released later than 3.2 ns after the start, where a shorter survey saw no release
SURVEY_STOP = 4.2e-9
SETTLE = 15e-9
PHASE_CYCLES = 3
RECORD_STEP = 1e-9

# reference run: released from reset like every deck, then left to settle
REFERENCE_STOP = 7.5e-9
SETTLED_SPAN = 1e-9
SETTLED_PHASE = 0.1e-12

# the long idle starts at its idle levels, but the couplers and the DAC settle from their start levels
# over the first 2 ns and move the stopped ramps through the series capacitors by up to 8 mV at ss
# (failure note Ramps stopped away from their mean in a short idle), so its ramps are judged still
# from LONG_STILL_FROM, and it exits late enough that they are seen still for more than a divided cycle
LONG_STILL_FROM = 2.0e-9
LONG_EXIT = 3.4e-9
# the short idle starts once the ring released from reset has run a few cycles
SHORT_IDLE_AT = 2.8e-9
SHORT_IDLE = 8 * CLOCK_PERIOD

# still while idle: the ring stops at the first ph0-path pulse after run falls and a ramp pair at
# its own clock's edge after ramp_stop, so each window opens two clock periods after its command
STILL_ALLOWANCE = 2 * CLOCK_PERIOD
RAMP_STILL = 5e-3
RAMP_NETS = ("ramp0", "ramp1", "ramp2", "ramp3")

# idle replica of the ramp pairs and couplers
IDLE_FRONT_CYCLES = 30
IDLE_FRONT_WINDOW_CYCLES = 6
IDLE_SETTLED_VOLTS = 0.5e-3
RAMP_INSTANCES = ("xramp_i", "xramp_q")

# power-up states of clock_divider: node levels as fractions of vdd for clk_div2 low and high
DIVIDER_STATES = {
    "low": {"q": 0, "s": 0, "d": 1, "m": 1, "mb": 0, "clk_div2": 0},
    "high": {"q": 1, "s": 1, "d": 0, "m": 0, "mb": 1, "clk_div2": 1},
}


class IdleError(ValueError):
    pass


@dataclass
class Case:
    """One deck at a code: the settled reference, the exit from a long idle or a short idle."""

    kind: str
    code: int

    @property
    def name(self):
        return f"{self.kind}_code{self.code}"

    @property
    def idle_changes(self):
        if self.kind == "reference":
            return [(0.0, 0)]
        if self.kind == "long":
            return [(0.0, 1), (LONG_EXIT, 0)]
        return [(0.0, 0), (SHORT_IDLE_AT, 1), (SHORT_IDLE_AT + SHORT_IDLE, 0)]

    @property
    def exit_at(self):
        return {"long": LONG_EXIT, "short": SHORT_IDLE_AT + SHORT_IDLE}.get(self.kind)

    @property
    def idle_from(self):
        """Time from which idle is asserted, and the stop and still windows looked for."""
        return {"long": 0.0, "short": SHORT_IDLE_AT}.get(self.kind)

    @property
    def still_from(self):
        """Time from which the stopped ramps are judged still."""
        return LONG_STILL_FROM if self.kind == "long" else self.idle_from

    @property
    def measure_at(self):
        return REFERENCE_STOP if self.kind == "reference" else self.exit_at + SETTLE

    @property
    def stop(self):
        return self.measure_at + CLOCK_PERIOD / 2


def check_waveform(time, volts):
    return checked_waveform(time, volts, IdleError)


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
    if len(idle_changes) == 1:
        deck.static("idle", idle_changes[0][1])
    else:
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
    core = "xpi_pi.xcore"

    # two dividers on ph0, one from each power-up state, so ph0 carries one divider load more than in the lane
    for state in DIVIDER_STATES:
        deck.add(f"xdivider_{state} pi_ph0 rst divider_{state}_out vdd_pi 0 clock_divider")
        divider_start(deck, state, env.vdd)
    if serialisers:
        deck.add(f"xmain tie_lo tie_lo tie_lo tie_lo {phases} tie_lo main vdd_pi 0 ser4to1",
                 f"xpost tie_lo tie_lo tie_lo tie_lo {phases} tie_hi post vdd_pi 0 ser4to1")
    probes = {"ph0": "v(pi_ph0)", "run": f"v({core}.run)", "inj0": f"v({core}.inj0)",
              "div2_low": "v(divider_low_out)", "div2_high": "v(divider_high_out)",
              "ramp_stop": f"v({core}.ramp_stop)"}
    probes.update({net: f"v({core}.{net})" for net in RAMP_NETS})
    deck.transient(stop, probes, data_file)
    return deck.text(), probes


def idle_front_deck(env, start, stop, window):
    """The two ramp pairs and the couplers held idle from time zero, from the running levels.

    ramp_bias is held at its running level, because the bias loop does not see idle. Each cascode
    gate is tied to its cm through 1 kohm: idle holds both ramps at cm, so cm_c settles at cm with no
    current in the tie, and the tie only shortens its 25 ns filter to well under a nanosecond.
    """
    deck = Netlist(env, f"* ramp pairs and couplers in idle, settled levels, {env.corner}")
    deck.add(f"vfront vdd_front 0 {env.vdd}", f".ic v(vdd_front)={env.vdd}")
    deck.supply("bench")
    deck.clocks()
    deck.static("idle", 1)
    running = core_levels(start.nodes)
    half = env.vdd / 2
    deck.add(f"vbias ramp_bias 0 {running['ramp_bias']:.5f}",
             f"vdac dac_src 0 {half:.4f}", "rdac dac_src dac 1k", f".ic v(dac)={half:.4f}",
             f"xramp_i clk_i clk_ib clk_q clk_qb ramp_bias idle ramp0 ramp2 vdd_front 0 "
             f"{startup.cell(env, 'xramp_i', 'pi_ramp')}",
             f"xramp_q clk_q clk_qb clk_ib clk_i ramp_bias idle ramp1 ramp3 vdd_front 0 "
             f"{startup.cell(env, 'xramp_q', 'pi_ramp')}")
    for instance in RAMP_INSTANCES:
        deck.add(f"rtie_{instance} {instance}.cm_c {instance}.cm 1k")
    for k in range(4):
        deck.add(f"xcouple{k} ramp{k} dac x{k} vdd_front 0 {startup.cell(env, f'xcouple{k}', 'pi_coupler')}")
    for net in RAMP_NETS + startup.COUPLER_NETS:
        deck.add(f"cw_{net} {net} 0 {{0.15f*cap_scale*pi_wire_scale}}")
    kept = {node: value for node, value in running.items()
            if node in RAMP_NETS or node.split(".")[0] in RAMP_INSTANCES}
    kept.update({net: half + start.couplers.get(net, 0.0) for net in startup.COUPLER_NETS})
    deck.add(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in kept.items()))
    deck.raw_transient(stop, window, "idle_front.raw")
    return deck.text()


def idle_levels(raw, stop, window_cycles=IDLE_FRONT_WINDOW_CYCLES, tolerance=IDLE_SETTLED_VOLTS):
    """Levels of the ramp pairs' nodes and the couplers' offsets from dac in idle, at the end of the replica.

    A common-mode node, ramp or coupler still moving by more than the tolerance over the window is an error.
    """
    time = np.asarray(raw.get("time", []), dtype=float)
    instants = stop - CLOCK_PERIOD * np.arange(window_cycles + 1)
    if time.size < 2 or instants[-1] < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise IdleError("idle replica: the window is not inside the saved points")
    levels, drift = {}, {}
    for name, values in raw.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if node is None or ":" in node:
            continue
        if node in RAMP_NETS + startup.COUPLER_NETS + ("dac",) or node.split(".")[0] in RAMP_INSTANCES:
            samples = np.interp(instants, time, values)
            if not np.all(np.isfinite(samples)):
                raise IdleError(f"idle replica: {node} is not finite")
            levels[node] = float(samples[0])
            drift[node] = float(samples[0] - samples[-1])
    watched = RAMP_NETS + tuple(f"{instance}.{net}" for instance in RAMP_INSTANCES for net in ("cm", "cm_c"))
    missing = [node for node in watched + startup.COUPLER_NETS + ("dac",) if node not in levels]
    if missing:
        raise IdleError(f"idle replica: no level for {', '.join(missing)}")
    couplers = {net: levels[net] - levels["dac"] for net in startup.COUPLER_NETS}
    moving = [f"{node} {drift[node] * 1e3:+.2f} mV" for node in watched if abs(drift[node]) > tolerance]
    moving += [f"{net} {(drift[net] - drift['dac']) * 1e3:+.2f} mV" for net in startup.COUPLER_NETS
               if abs(drift[net] - drift["dac"]) > tolerance]
    if moving:
        raise IdleError(f"idle replica not settled over the last {window_cycles} cycles: {', '.join(moving)}")
    nodes = {node: value for node, value in levels.items() if node not in startup.COUPLER_NETS + ("dac",)}
    return nodes, couplers


def idle_start(start, nodes, couplers):
    """The running start point with the ramp pairs' nodes and the couplers at their idle levels."""
    prefix = f"{startup.CORE}."
    missing = [node for node in nodes if prefix + node not in start.nodes]
    if any(node in RAMP_NETS or node.endswith((".cm", ".cm_c")) for node in missing):
        raise IdleError(f"running start point has no level for {', '.join(missing)}")
    held = dict(start.nodes)
    held.update({prefix + node: value for node, value in nodes.items() if prefix + node in start.nodes})
    return replace(start, nodes=held, couplers=dict(couplers))


def idle_operating_point(env, start):
    """Ramp pairs and couplers at the levels they hold while idle, measured at this corner."""
    stop = IDLE_FRONT_CYCLES * CLOCK_PERIOD
    window = stop - (IDLE_FRONT_WINDOW_CYCLES + 1) * CLOCK_PERIOD
    point = job(env, "idle_front")
    deck = Deck(point, "idle_front", idle_front_deck(point, start, stop, window))
    deck.run(fallback=SOLVER_OPTIONS)
    nodes, couplers = idle_levels(startup.read_raw(point.folder / "idle_front.raw"), stop)
    running = core_levels(start.nodes)
    for instance in RAMP_INSTANCES:
        for net in ("cm", "cm_c"):
            node = f"{instance}.{net}"
            figure(f"idle_{instance[1:]}_{net}_v", nodes[node])
            figure(f"idle_{instance[1:]}_{net}_shift_mv", (nodes[node] - running[node]) * 1e3)
    figure("idle_coupler_offset_mv", max(abs(value) for value in couplers.values()) * 1e3)
    return idle_start(start, nodes, couplers)


def commands(waves, vdd, after=0.0):
    """Times at which the retimed run command rises (release) and falls (stop)."""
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


def command_margins(waves, case, vdd):
    """Margin of every retimed stop and release after reset; a case with an idle must show its own."""
    intervals = pulse_intervals(waves["time"], waves["inj0"], vdd / 2)
    releases, stops = commands(waves, vdd, RESET_RELEASE)
    if releases.size == 0:
        raise IdleError(f"{case.name}: the ring is never released")
    if case.kind == "short":
        inside = stops[(stops > SHORT_IDLE_AT) & (stops < case.exit_at + DIVIDED_PERIOD)]
        if inside.size != 1:
            raise IdleError(f"{case.name}: {inside.size} stop commands in the short idle, expected one")
    if case.exit_at is not None and not np.any(releases > case.exit_at):
        raise IdleError(f"{case.name}: no release after the exit")
    found = {}
    for kind, times in (("release", releases), ("stop", stops)):
        for index, time in enumerate(times):
            found[f"{kind}{index}"] = margin(time, intervals)
    return found


def high_stretches(time, volts, level):
    """(start, end) of each stretch above level; one under way at the first or last sample starts or ends there."""
    time, volts = check_waveform(time, volts)
    rises = list(rising_edges(time, volts, level))
    falls = list(falling_edges(time, volts, level))
    if volts[0] >= level:
        rises.insert(0, float(time[0]))
    stretches = []
    for start in rises:
        later = [fall for fall in falls if fall > start]
        stretches.append((float(start), float(later[0]) if later else float(time[-1])))
    return stretches


def idle_window(stretches, after, allowance=STILL_ALLOWANCE):
    """The still window of the first stretch that begins at or after a time and outlasts the allowance:
    allowance after its start to its end.

    Shorter stretches are passed over, because the controls settle from zero in the first tens of ps.
    """
    for start, end in stretches:
        if start >= after - 1e-15 and end - start > allowance:
            return start + allowance, end
    raise IdleError(f"no idle stretch longer than {allowance * 1e12:.0f} ps after {after * 1e9:.3f} ns")


def edges_within(time, volts, level, window):
    """Crossings of a level either way inside a window."""
    both = np.concatenate([rising_edges(time, volts, level), falling_edges(time, volts, level)])
    return int(np.count_nonzero((both > window[0]) & (both < window[1])))


def movement(time, volts, window):
    """Peak-to-peak of a waveform inside a window, its end points interpolated."""
    time, volts = check_waveform(time, volts)
    inside = (time > window[0]) & (time < window[1])
    values = np.concatenate([volts[inside], np.interp(window, time, volts)])
    return float(values.max() - values.min())


def stillness(waves, case, vdd):
    """ph0 edges between the ring's stop and its release, and the largest ramp movement while the ramps are stopped."""
    time = waves["time"]
    ring = idle_window(high_stretches(time, vdd - np.asarray(waves["run"], dtype=float), vdd / 2), case.idle_from)
    ramps = idle_window(high_stretches(time, waves["ramp_stop"], vdd / 2), case.idle_from)
    if case.still_from > ramps[0]:
        ramps = (case.still_from, ramps[1])
        if ramps[1] - ramps[0] < 4 * CLOCK_PERIOD:
            raise IdleError(f"{case.name}: the ramps are seen stopped for {(ramps[1] - ramps[0]) * 1e12:.0f} ps "
                            f"after {case.still_from * 1e9:.1f} ns, less than a divided cycle")
    edges = edges_within(time, waves["ph0"], vdd / 2, ring)
    moved = max(movement(time, waves[net], ramps) for net in RAMP_NETS)
    return edges, moved, ring, ramps


def clock_edges(waves, vdd):
    return {name: rising_edges(waves["time"], waves[name], vdd / 2) for name in ("ph0", "div2_low", "div2_high")}


def phases(edges, at):
    """ph0 and both clk_div2 phases before a time."""
    return {"ph0": phase_at(edges["ph0"], at, CLOCK_PERIOD),
            "div2_low": phase_at(edges["div2_low"], at, DIVIDED_PERIOD),
            "div2_high": phase_at(edges["div2_high"], at, DIVIDED_PERIOD)}


def settled_reference(edges, at=REFERENCE_STOP, span=SETTLED_SPAN, tolerance=SETTLED_PHASE):
    """The reference run's phases at its end, and how far ph0 moved over the span before it.

    A reference still moving by more than the tolerance is an error.
    """
    final = phases(edges, at)
    moved = phase_error(final["ph0"], phase_at(edges["ph0"], at - span, CLOCK_PERIOD), CLOCK_PERIOD)
    if abs(moved) > tolerance:
        raise IdleError(f"reference ph0 still moves {moved * 1e12:+.3f} ps over the last {span * 1e9:.1f} ns")
    return final, moved


def errors_at(edges, at, reference):
    """ph0 phase error in s and the larger clk_div2 slip in UI at a time, against the reference phases."""
    now = phases(edges, at)
    error = phase_error(now["ph0"], reference["ph0"], CLOCK_PERIOD)
    slip = max((phase_error(now[name], reference[name], DIVIDED_PERIOD) / UI for name in ("div2_low", "div2_high")),
               key=abs)
    return error, slip


def reset_spread(edges, at):
    """clk_div2 phase difference, in UI, between the dividers from the two power-up states."""
    return abs(phase_error(phase_at(edges["div2_high"], at, DIVIDED_PERIOD),
                           phase_at(edges["div2_low"], at, DIVIDED_PERIOD), DIVIDED_PERIOD)) / UI


def record(path, edges, reference):
    """ph0 and clk_div2 phase against the reference phases at every ph0 edge."""
    divided = edges["div2_low"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "ph0_error_ps", "clk_div2_error_ui"])
        for edge in edges["ph0"]:
            last = divided[divided <= edge]
            slip = (f"{phase_error(last[-1] % DIVIDED_PERIOD, reference['div2_low'], DIVIDED_PERIOD) / UI:.3f}"
                    if last.size else "")
            writer.writerow([f"{edge * 1e9:.4f}",
                             f"{phase_error(edge % CLOCK_PERIOD, reference['ph0'], CLOCK_PERIOD) * 1e12:.3f}", slip])


def trace(case, edges, reference):
    """One line a ns after the exit, on stderr."""
    for offset in np.arange(RECORD_STEP, SETTLE + RECORD_STEP / 2, RECORD_STEP):
        try:
            error, slip = errors_at(edges, case.exit_at + offset, reference)
            text = f"ph0 {error * 1e12:+8.3f} ps, clk_div2 {slip:+6.2f} UI"
        except IdleError as problem:
            text = f"no phase ({problem})"
        print(f"{case.name}, {offset * 1e9:4.1f} ns after exit: {text}", file=sys.stderr, flush=True)


def run_parallel(decks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(lambda deck: deck.run(fallback=SOLVER_OPTIONS), decks))


def job(env, name):
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return replace(env, folder=folder)


def survey_decks(env, start):
    jobs = {}
    for code in SURVEY_CODES:
        point = job(env, f"survey{code}")
        # the ring only starts at the end of a survey run, so the serialisers are left off its phases
        text, probes = interpolator_deck(point, code, start, [(0.0, 1), (START_EXIT, 0)], SURVEY_STOP,
                                         "survey.dat", serialisers=False)
        jobs[code] = (Deck(point, "survey", text), probes)
    return jobs


def survey_margins(env, jobs):
    entries = []
    for code, (deck, probes) in jobs.items():
        waves = spice.read_wrdata(deck.path.parent / "survey.dat", list(probes))
        entries.append(survey_entry(code, waves, env.vdd))
        figure(f"survey_code{code}_release_to_pulse_ps", entries[-1][1] * 1e12)
    return predicted_margins(entries)


def survey(env, start):
    jobs = survey_decks(env, start)
    run_parallel(deck for deck, _ in jobs.values())
    return survey_margins(env, jobs)


def measure(env, case, waves, reference):
    """Figures of one long or short idle against its code's reference."""
    edges = clock_edges(waves, env.vdd)
    record(env.folder / "phases.csv", edges, reference)
    trace(case, edges, reference)
    error, slip = errors_at(edges, case.measure_at, reference)
    edges_idle, moved, ring, ramps = stillness(waves, case, env.vdd)
    print(f"{case.name}: ring still {ring[0] * 1e9:.3f} to {ring[1] * 1e9:.3f} ns, ramps still "
          f"{ramps[0] * 1e9:.3f} to {ramps[1] * 1e9:.3f} ns", file=sys.stderr, flush=True)
    return {"error": error, "slip": slip, "edges": edges_idle, "moved": moved,
            "spread": reset_spread(edges, case.measure_at)}


def run(env):
    cpu_start = child_cpu_seconds()
    start = startup.operating_point(env)

    # survey and idle replica side by side
    jobs = survey_decks(env, start)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        surveyed = [pool.submit(deck.run, fallback=SOLVER_OPTIONS) for deck, _ in jobs.values()]
        held = pool.submit(idle_operating_point, env, start)
        for future in surveyed:
            future.result()
        idle_point = held.result()
    margins = survey_margins(env, jobs)
    chosen = least_margin_codes(margins)
    for code in chosen:
        figure(f"predicted_margin_code{code}_ps", margins[code] * 1e12)

    # the long idle at the code with the least margin and the short idle at the next, each against a
    # settled reference at its own code; longest decks first, two at a time
    cases = [Case("short", chosen[1]), Case("long", chosen[0])] + [Case("reference", code) for code in chosen]
    decks = {}
    for case in cases:
        point = job(env, case.name)
        from_idle = case.kind == "long"
        text, probes = interpolator_deck(point, case.code, idle_point if from_idle else start, case.idle_changes,
                                         case.stop, "idle.dat")
        decks[case.name] = (case, point, Deck(point, "idle", text), probes)
    run_parallel(deck for _, _, deck, _ in decks.values())

    failures, references, results, margins_seen = [], {}, {}, {}
    for case, point, deck, probes in decks.values():
        waves = spice.read_wrdata(point.folder / "idle.dat", list(probes))
        try:
            for name, value in command_margins(waves, case, env.vdd).items():
                margins_seen[f"{name}_{case.name}"] = value
            if case.kind == "reference":
                references[case.code], moved = settled_reference(clock_edges(waves, env.vdd))
                figure(f"reference_settling_code{case.code}_ps", moved * 1e12)
        except IdleError as error:
            failures.append(f"{case.name}: {error}")
    for case, point, deck, probes in decks.values():
        if case.kind == "reference" or case.code not in references:
            continue
        waves = spice.read_wrdata(point.folder / "idle.dat", list(probes))
        try:
            results[case.name] = measure(point, case, waves, references[case.code])
        except IdleError as error:
            failures.append(f"{case.name}: {error}")

    for name, value in margins_seen.items():
        figure(f"margin_{name}_ps", value * 1e12)
    for name, result in results.items():
        figure(f"phase_error_{name}_ps", result["error"] * 1e12)
        figure(f"clk_div2_slip_{name}_ui", result["slip"])
        figure(f"ph0_edges_idle_{name}", result["edges"])
        figure(f"ramp_movement_idle_{name}_mv", result["moved"] * 1e3)
    if margins_seen:
        figure("margin_ps", min(margins_seen.values()) * 1e12)
    if results:
        figure("ph0_edges_idle", sum(result["edges"] for result in results.values()))
        figure("ramp_movement_idle_mv", max(result["moved"] for result in results.values()) * 1e3)
    for name, result in results.items():
        if result["edges"]:
            failures.append(f"{name}: ph0 has {result['edges']} edges while the ring is stopped")
        if result["moved"] > RAMP_STILL:
            failures.append(f"{name}: a ramp moves {result['moved'] * 1e3:.2f} mV while the ramps are stopped")
    if len(results) != 2:
        failures.append(f"{len(results)} of 2 idle cases measured")
    if failures:
        raise SystemExit("idle: " + "; ".join(failures))

    figure("cpu_seconds", child_cpu_seconds() - cpu_start)
    figure("clk_div2_reset_spread_ui", max(result["spread"] for result in results.values()))
    figure("clk_div2_slip_ui", max(abs(result["slip"]) for result in results.values()))
    figure("phase_error_ps", max(abs(result["error"]) for result in results.values()) * 1e12)
