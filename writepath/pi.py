import dataclasses
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import interpolate, optimize

from . import codes, inl, pi_model, spice, startup
from .bench import CLOCK_PERIOD, Deck, crossings, figure, own_cpu_seconds
from .deck import SOLVER_OPTIONS, Netlist, core_levels

JOBS = 4
PERIOD = CLOCK_PERIOD
LSB = PERIOD / 256
TAPS = 64
SETTLED_FRACTION = 0.005
# a hold has settled when the ring phase has less than this left to move, the accuracy that the DNL
# and INL rows need of a boundary step; a decay slower than DECAY_RATIO_MAX a cycle is judged as a drift,
# because what a step's two holds see of it is its movement over one hold
SETTLED_PHASE_LSB = 0.1
DECAY_RATIO_MAX = 0.6
PATTERN_CYCLES = 3
DECAY_KEPT_FRACTION = 0.25
# the one-code step's settling in cycles is read from its couplers' level, a decay of up to 0.8 a cycle at ss
STEP_RATIO_MAX = 0.95
DAC_TEST_CURRENT = 10e-6
DAC_TEST_FREQUENCY = 3e9
OUTPUT_TAPS = (0, 21, 42, 63)

# composite sweep: the couplers' level runs up and down over the span and this many codes beyond,
# at this many codes a cycle. The source runs past each end by the sweep rate times COUPLER_LAG, a bound
# on the couplers' lag behind a source that has no buffer lead (R_dc times C_series, 0.45 ns at tt and
# 0.6 ns with the slow passives); the time constant fitted to the boundary steps includes the DAC
# buffer's lead, and left the top taps uncovered at tt and ff and sent the source to 2.2 V at ss
# (doc/failures/pi-sweep-coverage.rst)
SWEEP_MARGIN_CODES = 8
COUPLER_LAG = 0.6e-9
SWEEP_CODES_PER_CYCLE = 8
# the ring starts about 3 ns after reset, so the sweep starts at 4 ns
SWEEP_START = 4.0e-9

# direct boundary runs: the last code of a quadrant, the first of the next, then a one-code step; the
# ramps restart about 2 ns after reset and their common mode settles with a time constant of 0.5 ns at tt
# and 1 ns at ss, so the first code is held for 26 cycles, until 8.7 ns. Settling is judged on the ring
# phase over the last WINDOW_CYCLES of each hold, and from the second cycle after the boundary, since the
# ring moves within the first
FIRST_HOLD_END = 26 * PERIOD
WINDOW_CYCLES = 9
BOUNDARY_HOLD_CYCLES = 9
# pi_quadrant retimes a new quadrant on a ring tap, so the last edge of the old code can reach the ring
# up to about a period and a quarter after the code changes
RELOCK_DELAY = 1.5 * PERIOD
# the step at ss settles in about 8 to 11 cycles, so its hold runs long enough to show its own settled end
STEP_HOLD_CYCLES = 12
STEP_OFFSET = 0.5 * PERIOD

# the ring's injection paths, counted while a boundary is crossed
INJECTION_NETS = ("inj0", "inj1", "inj2", "inj3")
PULSE_CYCLES = 3

CORE_PROBES = {"clk_i": "v(clk_i)", "ph0": "v(pi_ph0)", "dac": "v(pi_dac)"}


class BenchFailure(RuntimeError):
    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


@dataclass
class DacTable:
    levels: np.ndarray
    resistance: np.ndarray
    capacitance: np.ndarray

    @property
    def step(self):
        return float((self.levels[-1] - self.levels[0]) / (TAPS - 1))


def dac_deck(env, taps):
    """pi_dac at each of taps by DC; at a few taps also loaded by a test current and by an ac current."""
    deck = Netlist(env, f"* pi_dac taps {taps[0]} to {taps[-1]}, {env.corner}")
    deck.supply("bench")
    deck.add(f"vdac_supply vdd_dac 0 {env.vdd}")
    for bit in range(6):
        deck.static(f"code{bit}", 0)
    deck.add("xdac code0 code1 code2 code3 code4 code5 dac vdd_dac 0 pi_dac",
             "iload 0 dac dc 0 ac 1", ".options klu", ".control")
    for tap in taps:
        for bit in range(6):
            deck.add(f"alter vstatic_code{bit} dc = {0.0 if (tap >> bit) & 1 else env.vdd}")
        deck.add("op", f"let level{tap} = v(dac)", f"print level{tap}")
        if tap in OUTPUT_TAPS:
            deck.add(f"alter iload dc = {DAC_TEST_CURRENT}", "op", f"let loaded{tap} = v(dac)", f"print loaded{tap}",
                     "alter iload dc = 0", f"ac lin 1 {DAC_TEST_FREQUENCY} {DAC_TEST_FREQUENCY}",
                     f"let capacitance{tap} = imag(1 / v(dac)) / (2 * pi * {DAC_TEST_FREQUENCY})",
                     f"print capacitance{tap}")
    deck.add("echo DONE", ".endc", ".end")
    return deck.text()


def measure_dac(env):
    """The 64 taps in four decks run side by side, because each operating point takes about a second."""
    chunks = [list(range(start, TAPS, JOBS)) for start in range(JOBS)]
    texts = run_jobs([lambda k=k, taps=taps: Deck(job_environment(env, f"dac{k}"), f"dac{k}", dac_deck(env, taps)).run()
                      for k, taps in enumerate(chunks)])
    values = {}
    for text in texts:
        values.update(spice.measures(text))

    def table(name, taps):
        found = [values.get(f"{name}{tap}") for tap in taps]
        missing = [tap for tap, value in zip(taps, found) if value is None]
        if missing:
            raise spice.SimulationError(f"dac decks: no {name} printed for taps {missing[:8]}")
        return np.array(found)

    levels = table("level", range(TAPS))
    resistance = (table("loaded", OUTPUT_TAPS) - levels[list(OUTPUT_TAPS)]) / DAC_TEST_CURRENT
    return DacTable(levels, resistance, table("capacitance", OUTPUT_TAPS))


def cycle_phases(waves, vdd, start):
    """Rising ph0 edges after start, each with its phase against the last rising edge of clk_i."""
    clock = crossings(waves["time"], waves["clk_i"], vdd / 2)
    edges = crossings(waves["time"], waves["ph0"], vdd / 2)
    edges = edges[(edges > start) & (edges > clock[0])]
    if len(edges) < 3:
        raise spice.SimulationError("ph0 does not toggle: the ring did not start")
    reference = clock[np.searchsorted(clock, edges) - 1]
    phases = np.unwrap((edges - reference) * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    jumps = np.abs(np.diff(phases))
    if jumps.size and jumps.max() > PERIOD / 8:
        raise BenchFailure(f"ring phase jumps {jumps.max() * 1e12:.1f} ps in one cycle at "
                           f"{edges[np.argmax(jumps) + 1] * 1e9:.2f} ns, lock lost")
    return edges, phases


def cycle_means(waves, names, edges):
    """Mean over the cycle before each edge of the mean of the named waves."""
    time = waves["time"]
    wave = np.mean([waves[name] for name in names], axis=0)
    total = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))])
    at = np.interp(edges, time, total)
    before = np.interp(edges - PERIOD, time, total)
    return (at - before) / PERIOD


@dataclass
class Settle:
    """A hold's samples as base + drift * n + amplitude * ratio**n."""

    base: float
    drift: float
    amplitude: float
    ratio: float
    count: int

    @property
    def decay_left(self):
        """Movement of the decay still to come after the last sample."""
        return abs(self.amplitude) * self.ratio ** (self.count - 1) if self.ratio > 0 else 0.0

    @property
    def remaining(self):
        """Decay still to come plus the steady drift over another hold as long as this one."""
        return self.decay_left + abs(self.drift) * self.count


def drift_decay_fit(samples, ratio_max=DECAY_RATIO_MAX):
    """samples[n] = base + drift * n + amplitude * ratio**n, by least squares for each decay ratio up to
    ratio_max, the best ratio kept.

    The fit is made on the mean of each PATTERN_CYCLES samples in a row, which keeps the model's form and
    takes out a pattern of that period: with a 2 ps time grid, which repeats every three input cycles,
    the ring's edges carried one of up to 0.1 LSB peak to peak. A decay slower than ratio_max a sample is
    read as a steady drift, because a hold this short cannot tell the two apart; the drift is then judged
    over the hold's own length.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < PATTERN_CYCLES + 3:
        raise ValueError(f"a hold of {samples.size} samples is too short to fit a drift and a decay")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a hold holds a value that is not finite")
    scale = float(np.max(np.abs(samples - samples[-1]))) or 1.0
    means = np.convolve((samples - samples[-1]) / scale, np.ones(PATTERN_CYCLES) / PATTERN_CYCLES, mode="valid")
    n = np.arange(means.size)

    def solve(ratio):
        design = np.column_stack([np.ones(means.size), n, ratio ** n])
        solution, *_ = np.linalg.lstsq(design, means, rcond=None)
        return float(np.sum((design @ solution - means) ** 2)), solution

    grid = np.linspace(0.0, ratio_max, 81)
    errors = [solve(ratio)[0] for ratio in grid]
    best = int(np.argmin(errors))
    bracket = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    ratio = optimize.minimize_scalar(lambda r: solve(r)[0], bounds=bracket, method="bounded",
                                     options={"xatol": 1e-9}).x
    if solve(ratio)[0] > errors[best]:
        ratio = grid[best]
    base, drift, amplitude = solve(ratio)[1] * scale

    # a decay is kept only where it explains most of what a line leaves; otherwise a small wiggle reads
    # as a drift and a decay that cancel each other within the hold
    line, *_ = np.linalg.lstsq(np.column_stack([np.ones(means.size), n]), means, rcond=None)
    line_error = float(np.sum((line[0] + line[1] * n - means) ** 2))
    if solve(ratio)[0] > DECAY_KEPT_FRACTION * line_error:
        base, drift = line * scale
        amplitude, ratio = 0.0, 0.0
    # back from the means to the samples: a mean of PATTERN_CYCLES samples sits (PATTERN_CYCLES - 1) / 2
    # samples late and holds the decay's amplitude times the mean of its first PATTERN_CYCLES powers
    base -= drift * (PATTERN_CYCLES - 1) / 2
    amplitude /= np.mean(ratio ** np.arange(PATTERN_CYCLES))
    return Settle(base=float(base + samples[-1]), drift=float(drift), amplitude=float(amplitude),
                  ratio=float(ratio), count=int(samples.size))


def settled_after(levels, before):
    """Cycles after a step from before until the level stays within SETTLED_FRACTION of the step of its
    end, the mean of its last PATTERN_CYCLES cycles. A count that reaches into those last cycles says
    only that the step took about the whole hold."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 * PATTERN_CYCLES or not np.all(np.isfinite(levels)):
        raise ValueError(f"a step hold of {levels.size} cycles cannot show its settling")
    final = float(np.mean(levels[-PATTERN_CYCLES:]))
    outside = np.nonzero(np.abs(levels - final) > SETTLED_FRACTION * abs(final - before))[0]
    return float(outside[-1] + 1) if outside.size else 0.0


def core_start(start, level, vdd):
    """.ic values for an interpolator_core instance at a DAC level."""
    values = dict(start.nodes)
    values.update(startup.ring_stop(vdd))
    values.update(startup.coupler_nodes(level, start))
    return core_levels(values)


def phase_loads(deck, prefix, supply):
    phases = f"{prefix}_ph0 {prefix}_ph90 {prefix}_ph180 {prefix}_ph270"
    deck.add(f"x{prefix}_divider {prefix}_ph0 rst {prefix}_div2 {supply} 0 clock_divider",
             f"x{prefix}_main tie_lo tie_lo tie_lo tie_lo {phases} tie_lo {prefix}_main {supply} 0 ser4to1",
             f"x{prefix}_post tie_lo tie_lo tie_lo tie_lo {phases} tie_hi {prefix}_post {supply} 0 ser4to1")


def sweep_deck(env, quadrant, start, dac, low, high, stop_up, stop):
    deck = Netlist(env, f"* interpolator core, quadrant {quadrant} swept over the dac span, {env.corner}")
    deck.controls(running=True)
    deck.supply("pi")
    for bit, level in enumerate(quadrant_pins(quadrant)[0]):
        deck.static(f"pi_quad{bit}", level)
        deck.static(f"pi_band{bit}", (start.band >> bit) & 1)

    # the source runs past each end by the couplers' lag, so the couplers reach both ends; a step in the
    # source to lead them instead overshot by twice the sweep rate where the lag was misjudged
    rate = (high - low) / (stop_up - SWEEP_START)
    lag = COUPLER_LAG
    # the source then holds its end while the couplers catch up, so the falling sweep reaches the low taps
    end = stop + lag + 2 * PERIOD
    points = [(0.0, low), (SWEEP_START, low), (stop_up, high + rate * lag), (stop, low - rate * lag),
              (end, low - rate * lag)]
    deck.add("vsweep sweep_src 0 pwl(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in points) + ")",
             f"rsweep sweep_src pi_dac {float(np.mean(dac.resistance)):.2f}")

    # a buffered output looks inductive at 3 GHz, and a negative capacitor would not be a fair model of it
    if np.mean(dac.capacitance) > 0:
        deck.add(f"csweep pi_dac 0 {float(np.mean(dac.capacitance)):.4e}")
    deck.static("pi_inj_block", 0)
    deck.add("xpi clk_i clk_q clk_ib clk_qb pi_dac pi_quad0 pi_quad1 pi_band0 pi_band1 idle pi_inj_block rst "
             "pi_ph0 pi_ph90 pi_ph180 pi_ph270 pi_fault vdd_pi 0 interpolator_core")
    phase_loads(deck, "pi", "vdd_pi")
    values = core_start(start, low, env.vdd)
    deck.add(".ic " + " ".join(f"v(xpi.{node})={value:.5f}" for node, value in values.items()),
             f".ic v(pi_dac)={low:.5f} v(sweep_src)={low:.5f}")
    probes = dict(CORE_PROBES)
    probes.update(startup.core_coupler_probes("xpi"))
    deck.transient(end, probes, f"sweep{quadrant}.dat")
    return deck.text(), probes


def boundary_codes(boundary):
    last = 64 * boundary + 63
    return last, (last + 1) % 256, (last + 2) % 256


def boundary_times():
    boundary_at = FIRST_HOLD_END + STEP_OFFSET
    step_at = boundary_at + BOUNDARY_HOLD_CYCLES * PERIOD
    stop = step_at + STEP_HOLD_CYCLES * PERIOD
    return boundary_at, step_at, stop


def boundary_deck(env, boundary, start, dac, step=True):
    """The whole interpolator across one boundary, then a one-code step; without step the run ends
    where the step would come."""
    then = ", then a one-code step" if step else ""
    deck = Netlist(env, f"* interpolator across boundary {boundary}{then}, {env.corner}")
    deck.controls(running=True)
    deck.supply("pi")
    sequence = boundary_codes(boundary)
    boundary_at, step_at, stop = boundary_times()
    times = (0.0, boundary_at, step_at)
    if not step:
        sequence, times, stop = sequence[:2], times[:2], step_at
    pins = [codes.driven(code) for code in sequence]
    for bit in range(6):
        deck.stepped(f"pi_tap{bit}", [(time, (code.tap >> bit) & 1) for time, code in zip(times, pins)])
    for bit in range(2):
        deck.stepped(f"pi_quad{bit}", [(time, code.quad[bit]) for time, code in zip(times, pins)])
        deck.static(f"pi_band{bit}", (start.band >> bit) & 1)
    taps = " ".join(f"pi_tap{bit}" for bit in range(6))
    deck.static("pi_inj_block", 0)
    deck.add(f"xpi clk_i clk_q clk_ib clk_qb {taps} pi_quad0 pi_quad1 pi_band0 pi_band1 idle pi_inj_block rst "
             "pi_ph0 pi_ph90 pi_ph180 pi_ph270 pi_fault vdd_pi 0 interpolator")
    phase_loads(deck, "pi", "vdd_pi")
    deck.interpolator_start("xpi", pins[0].tap, start, level=float(dac.levels[pins[0].tap]))
    probes = {"clk_i": "v(clk_i)", "ph0": "v(pi_ph0)", "dac": "v(xpi.dac)"}
    probes.update(startup.coupler_probes("xpi"))
    probes.update({name: f"v(xpi.{startup.CORE}.{name})" for name in INJECTION_NETS})
    deck.transient(stop, probes, f"boundary{boundary}.dat")
    return deck.text(), probes


@dataclass
class BoundaryResult:
    codes: tuple
    phases: tuple
    step_lsb: float
    crossing_error: float
    settling_cycles: float
    time_constant: float
    # ring phase still to move at the end of each hold, in LSB
    residuals: dict
    pulses: tuple = (0, 0, 1.0, 1.0)


def pulse_count(waves, vdd, edges, start, stop):
    """Pulses on the ring's four injection paths in each ring cycle that begins between start and stop.

    Each path carries one pulse a ring cycle. Returns (cycles with a path's pulse missing, pulses beyond
    one a cycle, narrowest and widest pulse over the path's median width before start). A path that never
    pulses before start is an error, since its pulses could not be counted.
    """
    time = waves["time"]
    lost = extra = 0
    narrowest, widest = np.inf, 0.0
    cycles = [(a, b) for a, b in zip(edges[:-1], edges[1:]) if start <= a < stop]
    if not cycles:
        raise spice.SimulationError("no ring cycle in the window of the pulse count")
    for name in INJECTION_NETS:
        rises = crossings(time, waves[name], vdd / 2)
        falls = crossings(time, waves[name], vdd / 2, rising=False)
        widths = np.array([falls[falls > t][0] - t if np.any(falls > t) else np.nan for t in rises])
        before = widths[(rises < start) & np.isfinite(widths)]
        if before.size < 2:
            raise spice.SimulationError(f"{name}: too few pulses before the boundary to count them")
        typical = float(np.median(before))
        for a, b in cycles:
            inside = (rises >= a) & (rises < b)
            count = int(inside.sum())
            lost += count == 0
            extra += max(count - 1, 0)
            if count:
                narrowest = min(narrowest, float(np.nanmin(widths[inside])) / typical)
                widest = max(widest, float(np.nanmax(widths[inside])) / typical)
    return int(lost), int(extra), float(narrowest if np.isfinite(narrowest) else 0.0), widest


@dataclass
class Crossing:
    """Settled ring phases either side of one boundary, each the fit's level at the last cycle of its hold."""

    codes: tuple
    phases: tuple
    step_lsb: float
    # ring phase still to move at the end of each hold, in LSB
    residuals: dict
    pulses: tuple


def analyse_crossing(waves, vdd, boundary, cycles=None):
    """The first hold over its last WINDOW_CYCLES cycles and the boundary's hold from its second cycle,
    since the ring moves within the first; cycles gives the run's (edges, phases) where already read."""
    boundary_at, step_at, _ = boundary_times()
    edges, phases = cycles if cycles is not None else cycle_phases(waves, vdd, 1.5e-9)
    first = (edges > FIRST_HOLD_END - WINDOW_CYCLES * PERIOD) & (edges < boundary_at)
    relocked = (edges > boundary_at + RELOCK_DELAY) & (edges < step_at)
    if first.sum() < WINDOW_CYCLES - 1 or relocked.sum() < BOUNDARY_HOLD_CYCLES - 2:
        raise spice.SimulationError(f"boundary {boundary}: too few ring cycles in a hold")
    held, crossed = drift_decay_fit(phases[first]), drift_decay_fit(phases[relocked])
    old = held.base + held.drift * (held.count - 1)
    new = crossed.base + crossed.drift * (crossed.count - 1)

    # pulses from the cycle before the quadrant changes to PULSE_CYCLES after it
    pulses = pulse_count(waves, vdd, edges, boundary_at - PERIOD, boundary_at + PULSE_CYCLES * PERIOD)
    last, following, _ = boundary_codes(boundary)
    return Crossing(codes=(last, following), phases=(old, new), step_lsb=(new - old) / LSB,
                    residuals={"first": held.remaining / LSB, "boundary": crossed.remaining / LSB},
                    pulses=pulses)


def analyse_boundary(env, boundary, waves, dac):
    boundary_at, step_at, _ = boundary_times()
    edges, phases = cycle_phases(waves, env.vdd, 1.5e-9)
    held = analyse_crossing(waves, env.vdd, boundary, (edges, phases))
    old, new = held.phases
    levels = cycle_means(waves, list(startup.COUPLER_NETS), edges)
    crossing = (edges > boundary_at) & (edges < step_at)
    stepped = edges > step_at + PERIOD
    if stepped.sum() < 6:
        raise spice.SimulationError(f"boundary {boundary}: too few ring cycles in a hold")

    # the ring's excursion beyond both settled phases while it crosses
    new_phases = phases[crossing]
    low, high = min(old, new), max(old, new)
    excursion = np.maximum(new_phases - high, low - new_phases).max()

    # one-code step within the next quadrant; its settling in cycles is taken on the couplers' level
    before = float(levels[crossing][-1])
    cycles = settled_after(levels[edges > step_at], before)
    ratio = drift_decay_fit(levels[stepped], ratio_max=STEP_RATIO_MAX).ratio
    time_constant = -PERIOD / np.log(ratio) if 0 < ratio < 1 else 0.0
    stepped_phase = drift_decay_fit(phases[stepped][-WINDOW_CYCLES:])
    after = stepped_phase.base + stepped_phase.drift * (stepped_phase.count - 1)
    residuals = dict(held.residuals, step=stepped_phase.remaining / LSB)
    return BoundaryResult(codes=boundary_codes(boundary), phases=(old, new, after),
                          step_lsb=held.step_lsb, crossing_error=max(float(excursion), 0.0),
                          settling_cycles=cycles, time_constant=time_constant, residuals=residuals,
                          pulses=held.pulses)


def analyse_sweep(env, quadrant, waves, dac):
    edges, phases = cycle_phases(waves, env.vdd, SWEEP_START - 2 * PERIOD)
    levels = cycle_means(waves, list(startup.COUPLER_NETS), edges)
    # the couplers turn a lag after the source, so the two sweeps are split at the highest level
    # reached, not at the source's turn
    index = np.arange(edges.size)
    after = edges > SWEEP_START + PERIOD
    if not after.any():
        raise BenchFailure(f"quadrant {quadrant}: no ring edge after the sweep starts")
    turn = int(index[after][np.argmax(levels[after])])
    up = after & (index <= turn)
    down = index > turn
    if up.sum() < 4 or down.sum() < 4:
        raise BenchFailure(f"quadrant {quadrant}: {up.sum()} edges rising and {down.sum()} falling, too few")
    taps = np.arange(TAPS)
    curves = []
    spread = 0.0
    for select in (up, down):
        order = np.argsort(levels[select])
        x, y = levels[select][order], phases[select][order]
        if x[0] > dac.levels.min() or x[-1] < dac.levels.max():
            raise BenchFailure(f"quadrant {quadrant}: the sweep covers {x[0]:.4f} to {x[-1]:.4f} V, not the "
                               f"taps' {dac.levels.min():.4f} to {dac.levels.max():.4f} V")
        if np.any(np.diff(x) <= 0):
            raise BenchFailure(f"quadrant {quadrant}: the coupler level does not move steadily")
        curves.append(np.interp(dac.levels[taps], x, y))
        smooth = interpolate.PchipInterpolator(x, y)(dac.levels[taps])
        spread = max(spread, float(np.max(np.abs(smooth - curves[-1]))))
    lag = 0.5 * float(np.max(np.abs(curves[0] - curves[1])))
    by_tap = 0.5 * (curves[0] + curves[1])
    return by_tap[quadrant_pins(quadrant)[1]], lag, spread


def quadrant_pins(quadrant):
    """The quadrant bits and the 64 taps that the logic drives for a quadrant's codes."""
    pins = [codes.driven(64 * quadrant + step) for step in range(64)]
    if any(code.quad != pins[0].quad for code in pins):
        raise BenchFailure(f"quadrant {quadrant}: the logic drives more than one setting of the quadrant bits "
                           "in its codes, which one sweep cannot measure")
    return pins[0].quad, [code.tap for code in pins]


def run_jobs(work):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda job: job(), work))


def job_environment(env, name):
    """A folder of its own for each job run side by side, because ngspice reads .spiceinit from its folder
    while the next job is writing it."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(env, folder=folder)


def simulate(env, name, text, probes):
    job = job_environment(env, name)
    Deck(job, name, text).run(fallback=SOLVER_OPTIONS)
    return spice.read_wrdata(job.folder / f"{name}.dat", list(probes))


def direct_boundaries(env, start, dac):
    """The four boundary decks on the whole interpolator, run side by side and analysed."""
    work = []
    for boundary in range(4):
        text, probes = boundary_deck(env, boundary, start, dac)
        work.append(lambda b=boundary, t=text, p=probes: simulate(env, f"boundary{b}", t, p))
    return [analyse_boundary(env, b, waves, dac) for b, waves in enumerate(run_jobs(work))]


def run(env, start=None, prefix=""):
    before = own_cpu_seconds()
    if start is None:
        start = startup.operating_point(env)
    dac = measure_dac(env)
    figure(f"{prefix}dac_step_mv", dac.step * 1e3)
    figure(f"{prefix}dac_resistance_ohm", float(np.mean(dac.resistance)))
    figure(f"{prefix}dac_capacitance_ff", float(np.mean(dac.capacitance)) * 1e15)
    figure(f"{prefix}band", start.band)

    # the model's decks run one at a time beside the bench's own
    with ThreadPoolExecutor(max_workers=1) as side:
        model = side.submit(pi_model.build, env, start, dac, 1)

        # direct boundaries on the whole interpolator, which also give the couplers' time constant
        boundaries = direct_boundaries(env, start, dac)
        for index, result in enumerate(boundaries):
            figure(f"{prefix}boundary_step_{index}_lsb", result.step_lsb)

        phases, sweeps = composite_sweeps(env, start, dac)
        pieces = model.result()
    return report(env, prefix, phases, boundaries, sweeps, dac, before, pieces)


def composite_sweeps(env, start, dac, quadrants=range(4)):
    """The core swept over the DAC span in each of quadrants, run side by side: their phases, 64 a
    quadrant, and each quadrant's (phases, lag, interpolation spread)."""
    span = dac.levels.max() - dac.levels.min()
    low = dac.levels.min() - SWEEP_MARGIN_CODES * dac.step
    high = dac.levels.max() + SWEEP_MARGIN_CODES * dac.step
    cycles = (span / dac.step + 2 * SWEEP_MARGIN_CODES) / SWEEP_CODES_PER_CYCLE
    stop_up = SWEEP_START + np.ceil(cycles) * PERIOD
    stop = stop_up + (stop_up - SWEEP_START)
    work = []
    for quadrant in quadrants:
        text, probes = sweep_deck(env, quadrant, start, dac, low, high, stop_up, stop)
        work.append(lambda q=quadrant, t=text, p=probes: simulate(env, f"sweep{q}", t, p))
    sweeps = [analyse_sweep(env, q, waves, dac) for q, waves in zip(quadrants, run_jobs(work))]
    return np.concatenate([sweep[0] for sweep in sweeps]) % PERIOD, sweeps


def curvature(phases, levels):
    """Each quadrant's phases less a line in the DAC level through its first and last codes."""
    ends = {code: phases[code] for quadrant in range(4) for code in (64 * quadrant, 64 * quadrant + 63)}
    difference = np.asarray(phases, dtype=float) - linear_table(levels, ends)
    return (difference + PERIOD / 2) % PERIOD - PERIOD / 2


def spliced(phases, boundaries):
    """The composite table with the directly stepped codes put in: each quadrant's composite phases are
    moved by a correction that runs linearly from the disagreement at its first code to that at its last,
    so both sides of every boundary, and so every boundary step, are the direct ones.

    Returns the table and the largest disagreement between composite and direct at the boundary codes.
    """
    phases = np.asarray(phases, dtype=float)
    direct = direct_phases(boundaries)
    table = phases.copy()
    disagreement = 0.0
    for quadrant in range(4):
        first, last = 64 * quadrant, 64 * quadrant + 63
        if first not in direct or last not in direct:
            raise BenchFailure(f"quadrant {quadrant}: no direct phase at code {first} or {last}")
        errors = [(direct[code] - phases[code] + PERIOD / 2) % PERIOD - PERIOD / 2 for code in (first, last)]
        disagreement = max(disagreement, *map(abs, errors))
        table[first:last + 1] += errors[0] + (errors[1] - errors[0]) * np.arange(64) / 63
    return table % PERIOD, disagreement


def direct_phases(boundaries):
    """Phase of each directly stepped code: the last of a quadrant and the first of the next."""
    direct = {}
    for result in boundaries:
        direct[result.codes[0]] = result.phases[0]
        direct[result.codes[1]] = result.phases[1]
    return direct


def linear_table(levels, direct):
    """Code-to-phase table with each quadrant's phase linear in its DAC level between the direct phases
    of its first and last codes; levels holds the 64 taps' DC levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TAPS,) or not np.all(np.isfinite(levels)):
        raise BenchFailure(f"DAC table of shape {levels.shape} is not {TAPS} finite levels")
    table = np.empty(256)
    for quadrant in range(4):
        first, last = 64 * quadrant, 64 * quadrant + 63
        if first not in direct or last not in direct:
            raise BenchFailure(f"quadrant {quadrant}: no direct phase at code {first} or {last}")
        start, end = levels[codes.driven(first).tap], levels[codes.driven(last).tap]
        if start == end:
            raise BenchFailure(f"quadrant {quadrant}: the DAC gives one level at both ends")
        span = (direct[last] - direct[first]) % PERIOD
        for code in range(first, last + 1):
            fraction = (levels[codes.driven(code).tap] - start) / (end - start)
            table[code] = direct[first] + fraction * span
    return table % PERIOD


def report(env, prefix, phases, boundaries, sweeps, dac, before, model):
    composite = inl.linearity(phases)
    table, disagreement = spliced(phases, boundaries)
    result = inl.linearity(table)
    model_report(env, prefix, model, table)
    inl.write_table(env.folder / f"{prefix}pi_phases.txt", table, result,
                    f"interpolator code to phase at {env.corner}, composite method with the direct boundary "
                    f"codes spliced in, schematic; boundary steps direct: "
                    + " ".join(f"{b.step_lsb:.3f}" for b in boundaries) + " LSB")

    figure(f"{prefix}dnl_min_lsb", result.dnl_min)
    figure(f"{prefix}dnl_min_code", result.dnl_worst_code)
    figure(f"{prefix}inl_max_lsb", result.inl_max)
    figure(f"{prefix}inl_max_code", result.inl_worst_code)
    figure(f"{prefix}composite_inl_max_lsb", composite.inl_max)
    # a table linear in the DAC level between the direct ends, with no curvature, is this far off
    linear = inl.linearity(linear_table(dac.levels, direct_phases(boundaries)))
    figure(f"{prefix}linear_inl_error_lsb", float(np.max(np.abs(linear.inl - result.inl))))
    for index, step in enumerate(composite.boundary_steps):
        figure(f"{prefix}composite_boundary_step_{index}_lsb", step)
    figure(f"{prefix}composite_direct_max_ps", disagreement * 1e12)
    figure(f"{prefix}crossing_error_max_ps", max(b.crossing_error for b in boundaries) * 1e12)
    figure(f"{prefix}boundary_pulses_lost", sum(b.pulses[0] for b in boundaries))
    figure(f"{prefix}boundary_pulses_extra", sum(b.pulses[1] for b in boundaries))
    figure(f"{prefix}boundary_pulse_width_min_ratio", min(b.pulses[2] for b in boundaries))
    figure(f"{prefix}boundary_pulse_width_max_ratio", max(b.pulses[3] for b in boundaries))
    figure(f"{prefix}settling_cycles", max(b.settling_cycles for b in boundaries))
    figure(f"{prefix}coupler_time_constant_ns", float(np.median([b.time_constant for b in boundaries])) * 1e9)
    figure(f"{prefix}sweep_lag_max_ps", max(sweep[1] for sweep in sweeps) * 1e12)
    figure(f"{prefix}sweep_interpolation_max_ps", max(sweep[2] for sweep in sweeps) * 1e12)
    worst = hold_check(boundaries)
    figure(f"{prefix}hold_remaining_max_lsb", worst[0])
    figure(f"{prefix}cpu_seconds", own_cpu_seconds() - before)
    if worst[0] > SETTLED_PHASE_LSB:
        raise BenchFailure(f"boundary run {worst[2]}: the ring phase of hold '{worst[1]}' has {worst[0]:.3f} LSB "
                           f"left to move, above {SETTLED_PHASE_LSB} LSB, so the phases above are not settled",
                           result=result)
    return result


def model_report(env, prefix, model, table):
    """The model's table from its block runs against the spliced table."""
    own = pi_model.table(model)
    comparison = pi_model.compare(own, table)
    inl.write_table(env.folder / f"{prefix}pi_model_phases.txt", own, inl.linearity(own),
                    f"interpolator code to phase at {env.corner}, model from block runs, schematic")
    figure(f"{prefix}model_table_max_diff_lsb", comparison.max_diff_lsb)
    figure(f"{prefix}model_table_rms_diff_lsb", comparison.rms_diff_lsb)
    for code, step in zip(inl.BOUNDARIES, comparison.boundary_steps_lsb):
        figure(f"{prefix}model_boundary_step_{code}_lsb", step)
    figure(f"{prefix}model_threshold_mv", model.threshold * 1e3)
    figure(f"{prefix}model_coupler_ratio", model.coupler_ratio)
    figure(f"{prefix}model_comparator_delay_rising_ps", float(model.rising_delay(model_slope(model, True))) * 1e12)
    figure(f"{prefix}model_comparator_delay_falling_ps", float(model.falling_delay(model_slope(model, False))) * 1e12)
    figure(f"{prefix}model_pulse_delay_ps", model.pulse_delay * 1e12)
    figure(f"{prefix}model_injection_offset_even_ps", model.offsets[0] * 1e12)
    figure(f"{prefix}model_injection_offset_odd_ps", model.offsets[1] * 1e12)
    for name, offset in zip(pi_model.RING_PHASES, model.ring_offsets):
        figure(f"{prefix}model_ring_offset_{name}_ps", offset * 1e12)
    figure(f"{prefix}model_cpu_seconds", model.cpu_seconds)


def model_slope(model, rising):
    """Input slope at the middle tap's crossing on comparator 0."""
    return pi_model.crossing(model, 0, float(model.dac_levels[TAPS // 2]), rising)[1]


def hold_check(boundaries):
    """(phase left to move in LSB, hold, boundary) of the least settled hold."""
    return max((value, name, index) for index, b in enumerate(boundaries) for name, value in b.residuals.items())
