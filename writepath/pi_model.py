import dataclasses
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import codes, pi, spice, startup
from .bench import CLOCK_PERIOD, Deck, crossings
from .deck import SOLVER_OPTIONS, Netlist

PERIOD = CLOCK_PERIOD
LSB = PERIOD / 256
TAPS = 64
COMPARATORS = 4
JOBS = 2

# block decks: the front end with its comparators at each of these taps' DAC levels, the ends of the
# span among them
HELD_TAPS = (0, 31, 63)
# the front end starts from the replica's settled levels and is read from about three coupler time
# constants on
BLOCK_SETTLE = 1.5e-9
POLARITY_CYCLES = 4
FOLD_POINTS = 400
# a held wave's own crossing may lie this far before a code's and still count as ahead of it
CROSSING_TOLERANCE = 0.1e-12
# the input slope that sets the comparator's delay is taken over this long before the crossing, where the
# comparator has not yet kicked its input
SLOPE_WINDOW = 20e-12

# comparator threshold by DC, swept over this far either side of half the supply
THRESHOLD_SWEEP = 0.04
THRESHOLD_STEP = 0.05e-3

# whole-interpolator decks at a mid-quadrant code of an even and of an odd quadrant, as long as the
# boundary decks' first hold; the phase is fitted over the last INJECTION_WINDOW cycles, and the decay
# that the fit takes out must be as small as the boundary holds' own
INJECTION_CODES = (32, 96)
INJECTION_CYCLES = 26
INJECTION_WINDOW = 9
SETTLED_PHASE_LSB = 0.1
RING_PHASES = ("ph0", "ph90", "ph180", "ph270")


class ModelError(ValueError):
    pass


@dataclass
class DelayFit:
    """Comparator delay from the threshold crossing to the pwm rising edge as intercept + coefficient / slope,
    slope in V/s."""

    intercept: float
    coefficient: float

    def __call__(self, slope):
        slope = np.abs(np.asarray(slope, dtype=float))
        if np.any(slope <= 0) or not np.all(np.isfinite(slope)):
            raise ModelError("a crossing slope is zero or not finite")
        return self.intercept + self.coefficient / slope


@dataclass
class Pieces:
    """What the interpolator's code-to-phase table is built from.

    waves[level, comparator, point] holds one period of x minus dac at each held DAC level, on the grid
    PERIOD * point / points after the rising clk_i edge: the ramp less its mean times the coupler's ratio,
    as R_dc and the comparator's input shape it. ramps holds the ramps on the same grid. A code fires where
    its wave crosses the threshold less its DAC level. offsets are the even and odd quadrants' injection
    offsets, zero until the whole-interpolator decks have been run.
    """

    held_levels: np.ndarray
    waves: np.ndarray
    dac_levels: np.ndarray
    threshold: float
    rising_delay: DelayFit
    falling_delay: DelayFit
    pulse_delay: float = 0.0
    offsets: tuple = (0.0, 0.0)
    ramps: np.ndarray = None
    coupler_ratio: float = float("nan")
    threshold_controls: tuple = ()
    ring_offsets: np.ndarray = None
    cpu_seconds: float = 0.0


def wrap(value, span=PERIOD):
    return (np.asarray(value, dtype=float) + span / 2) % span - span / 2


def periodic_crossing(wave, level, rising):
    """(time, slope) where one period of a sampled periodic wave crosses level once in the given direction."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < 8 or not np.all(np.isfinite(wave)):
        raise ModelError("a coupled wave is not one period of finite samples")
    if not np.isfinite(level):
        raise ModelError("a crossing level is not finite")
    step = PERIOD / wave.size
    here, after = wave - level, np.roll(wave, -1) - level
    found = np.nonzero((here < 0) & (after >= 0))[0] if rising else np.nonzero((here > 0) & (after <= 0))[0]
    direction = "rising" if rising else "falling"
    if found.size != 1:
        raise ModelError(f"the wave crosses {level * 1e3:.2f} mV {found.size} times {direction}, not once")
    index = int(found[0])
    time = (index + float(here[index] / (here[index] - after[index]))) * step
    grid = np.arange(wave.size + 1) * step
    earlier = np.interp((time - SLOPE_WINDOW) % PERIOD, grid, np.append(wave, wave[0]))
    return time, (level - earlier) / SLOPE_WINDOW


def crossing(pieces, comparator, level, rising):
    """Threshold crossing time and slope of one comparator's input at a DAC level.

    The crossing is read on the held wave whose own crossing comes next after it, so the wave is taken
    before its comparator switches: the switching kicks x through the input capacitance, and a crossing
    read behind the kick lands up to a few tenths of an LSB off. That wave's error at the level held
    just before is taken out in proportion, so the crossing runs through every held wave's own crossing.
    """
    held = np.asarray(pieces.held_levels, dtype=float)
    if held.ndim != 1 or held.size < 1 or not np.all(np.isfinite(held)):
        raise ModelError(f"held DAC levels {held} are not finite numbers")
    if level < held.min() - 1e-9 or level > held.max() + 1e-9:
        raise ModelError(f"DAC level {level:.4f} V lies outside the held levels {held.min():.4f} to {held.max():.4f} V")
    found = []
    for index, own in enumerate(held):
        wave = pieces.waves[index, comparator]
        time, slope = periodic_crossing(wave, pieces.threshold - level, rising)
        ahead = float(wrap(periodic_crossing(wave, pieces.threshold - own, rising)[0] - time))
        found.append((ahead, index, time, slope))
    clean = [item for item in found if item[0] >= -CROSSING_TOLERANCE]
    behind = [item for item in found if item[0] < -CROSSING_TOLERANCE]
    if not clean:
        _, _, time, slope = max(found)
        return float(time), float(slope)
    _, index, time, slope = min(clean)
    if behind:
        other = max(behind)[1]
        wave = pieces.waves[index, comparator]
        exact = periodic_crossing(pieces.waves[other, comparator], pieces.threshold - held[other], rising)[0]
        error = float(wrap(exact - periodic_crossing(wave, pieces.threshold - held[other], rising)[0]))
        time += error * (level - held[index]) / (held[other] - held[index])
    return float(time), float(slope)


def raw_phase(pieces, code):
    """Ring phase of a code before the injection offset."""
    quadrant, tap = codes.split(code)
    levels = np.asarray(pieces.dac_levels, dtype=float)
    if levels.shape != (TAPS,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"DAC table of shape {levels.shape} is not {TAPS} finite levels")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("the DAC levels do not rise with the tap")
    return level_phase(pieces, quadrant, float(levels[tap]))


def level_phase(pieces, quadrant, level):
    """Ring phase in a quadrant at a DAC level before the injection offset: the mean over the four
    comparators of their threshold crossing plus comparator delay, each moved back by the quarter periods
    of the ring node it injects (comparator c drives node c + quadrant), plus the pulse generator's delay."""
    rising = quadrant % 2 == 0
    delay = pieces.rising_delay if rising else pieces.falling_delay
    implied = []
    for comparator in range(COMPARATORS):
        time, slope = crossing(pieces, comparator, level, rising)
        implied.append(time + float(delay(slope)) - (comparator + quadrant) * PERIOD / 4)
    implied = np.array(implied)
    mean = implied[0] + float(np.mean(wrap(implied - implied[0])))
    return mean + pieces.pulse_delay


def table(pieces):
    """256 phases (s, modulo the period) on the clk_i reference of the whole-interpolator decks."""
    if len(pieces.offsets) != 2 or not np.all(np.isfinite(pieces.offsets)):
        raise ModelError(f"injection offsets {pieces.offsets} are not an even and an odd number")
    return np.array([raw_phase(pieces, code) + pieces.offsets[codes.split(code)[0] % 2]
                     for code in range(256)]) % PERIOD


@dataclass
class Comparison:
    max_diff_lsb: float
    rms_diff_lsb: float
    boundary_steps_lsb: tuple


def boundary_steps(phases):
    """Steps from codes 63, 127, 191 and 255 into the next code, in LSB."""
    phases = checked_table(phases)
    return tuple(float(wrap(phases[(code + 1) % 256] - phases[code]) / LSB) for code in (63, 127, 191, 255))


def checked_table(phases):
    try:
        values = np.asarray(phases, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"phase table does not read as numbers: {error}") from None
    if values.shape != (256,) or not np.all(np.isfinite(values)):
        raise ModelError(f"phase table of shape {values.shape} is not 256 finite phases")
    return values


def compare(model, measured):
    """Largest and rms difference of two tables in LSB after their mean difference is removed, and the
    model's boundary steps."""
    difference = wrap(checked_table(model) - checked_table(measured))
    difference = difference[0] + wrap(difference - difference[0])
    difference = (difference - difference.mean()) / LSB
    return Comparison(max_diff_lsb=float(np.max(np.abs(difference))),
                      rms_diff_lsb=float(np.sqrt(np.mean(difference ** 2))),
                      boundary_steps_lsb=boundary_steps(model))


def skew_drifts(points, dq_codes=(63, 127), dqs_code=32):
    """Largest minus smallest over the points of each DQ code's phase against the DQS code's.

    Each point is (pieces, DAC level of each tap that the codes use). The injection offsets are taken as
    equal at every point, so only their difference between the quadrants of the codes enters, once.
    """
    if len(points) < 2:
        raise ModelError(f"{len(points)} points, at least two needed for a drift")
    skews = {code: [] for code in dq_codes}
    for pieces, levels in points:
        def phase(code):
            quadrant, tap = codes.split(code)
            if tap not in levels or not np.isfinite(levels[tap]):
                raise ModelError(f"no DAC level for tap {tap} of code {code}")
            return level_phase(pieces, quadrant, float(levels[tap])) + pieces.offsets[quadrant % 2]

        reference = phase(dqs_code)
        for code in dq_codes:
            skews[code].append(float(wrap(phase(code) - reference)))
    drifts = {}
    for code, values in skews.items():
        values = values[0] + wrap(np.array(values) - values[0])
        drifts[code] = float(values.max() - values.min())
    return drifts


# decks

def job_environment(env, name):
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(env, folder=folder)


def simulate(env, name, text, probes=None, fallback=None):
    """(waves or printed text, CPU seconds) of one deck in a folder of its own."""
    job = job_environment(env, name)
    deck = Deck(job, name, text)
    printed = deck.run(fallback=fallback)
    if probes is None:
        return printed, deck.cpu_seconds
    return spice.read_wrdata(job.folder / f"{name}.dat", list(probes)), deck.cpu_seconds


def front_levels(start):
    """The replica's settled front-end nodes, as top-level nodes of a block deck."""
    prefix = f"{startup.CORE}."
    kept = {}
    for node, value in start.nodes.items():
        if not node.startswith(prefix):
            continue
        node = node[len(prefix):]
        if "#" in node or ":" in node or node.split(".")[0] not in startup.FRONT_INSTANCES + startup.FRONT_NETS:
            continue
        kept[node] = value
    missing = [net for net in startup.FRONT_NETS if net not in kept]
    if missing:
        raise ModelError(f"start point has no level for {', '.join(missing)}")
    return kept


def block_times():
    switch = BLOCK_SETTLE + POLARITY_CYCLES * PERIOD
    return switch, switch + (POLARITY_CYCLES + 1) * PERIOD


def block_deck(env, start, level, resistance, name="model_block"):
    """Bias, ramps, threshold loop, couplers, comparators and pulse generators, with dac held by a bench
    source through the DAC's output resistance; polarity low, then high."""
    switch, stop = block_times()
    deck = Netlist(env, f"* interpolator front end and comparators, dac at {level:.4f} V, {env.corner}")
    deck.add(f"vfront vdd_front 0 {env.vdd}", f".ic v(vdd_front)={env.vdd}")
    deck.controls_free()
    deck.stepped("polarity", [(0.0, 0), (switch, 1)])
    deck.add(f"vdac dac_src 0 {level:.5f}", f"rdac dac_src dac {resistance:.2f}", f".ic v(dac)={level:.5f}",
             f"xbias clk_i clk_ib idle ramp_bias ring_bias vdd_front 0 {startup.cell(env, 'xbias', 'pi_bias')}",
             f"xramp_i clk_i clk_ib clk_q clk_qb ramp_bias idle ramp0 ramp2 vdd_front 0 "
             f"{startup.cell(env, 'xramp_i', 'pi_ramp')}",
             f"xramp_q clk_q clk_qb clk_ib clk_i ramp_bias idle ramp1 ramp3 vdd_front 0 "
             f"{startup.cell(env, 'xramp_q', 'pi_ramp')}",
             f"xthreshold vth_ctl_p vth_ctl_n vdd_front 0 {startup.cell(env, 'xthreshold', 'pi_threshold')}")
    for k in range(COMPARATORS):
        deck.add(f"xcouple{k} ramp{k} dac x{k} vdd_front 0 {startup.cell(env, f'xcouple{k}', 'pi_coupler')}",
                 f"xcmp{k} x{k} vth_ctl_p vth_ctl_n polarity pwm{k} vdd_front 0 "
                 f"{startup.cell(env, f'xcmp{k}', 'pi_comparator')}",
                 f"xpulse{k} pwm{k} pulse{k} vdd_front 0 {startup.cell(env, f'xpulse{k}', 'pi_pulse')}")
    nets = startup.FRONT_NETS + startup.COUPLER_NETS + ("polarity",) + tuple(
        f"{kind}{k}" for kind in ("pwm", "pulse") for k in range(COMPARATORS))
    for net in nets:
        deck.add(f"cw_{net} {net} 0 {{0.15f*cap_scale*pi_wire_scale}}")
    levels = front_levels(start)
    levels.update({net: level + start.couplers.get(net, 0.0) for net in startup.COUPLER_NETS})
    deck.add(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in levels.items()))
    probes = {"clk_i": "v(clk_i)", "dac": "v(dac)"}
    probes.update({f"ramp{k}": f"v(ramp{k})" for k in range(COMPARATORS)})
    probes.update({f"x{k}": f"v(x{k})" for k in range(COMPARATORS)})
    probes.update({f"pwm{k}": f"v(pwm{k})" for k in range(COMPARATORS)})
    # from the operating point that holds the .ic levels, not uic, whose first step knocks the ramps'
    # common mode off for the length of its 25 ns filter
    deck.transient(stop, probes, f"{name}.dat")
    return deck.text(), probes


def threshold_deck(env, resistance, name="model_threshold"):
    """Threshold loop and two comparators on one coupler, one at each polarity, with dac swept by DC."""
    half = env.vdd / 2
    deck = Netlist(env, f"* comparator threshold by dc, {env.corner}")
    deck.supply("front")
    deck.supply("bench")
    deck.static("polarity_low", 0)
    deck.static("polarity_high", 1)
    # the ramp is a series capacitor away from x, so at DC it only needs a level
    deck.add(f"vramp ramp 0 {half:.5f}", f"vdac dac_src 0 {half:.5f}", f"rdac dac_src dac {resistance:.2f}",
             "xthreshold vth_ctl_p vth_ctl_n vdd_front 0 pi_threshold",
             "xcouple ramp dac x vdd_front 0 pi_coupler")
    for side in ("low", "high"):
        deck.add(f"xcmp_{side} x vth_ctl_p vth_ctl_n polarity_{side} pwm_{side} vdd_front 0 pi_comparator",
                 f"xpulse_{side} pwm_{side} pulse_{side} vdd_front 0 pi_pulse")
    probes = {"x": "v(x)", "pwm_low": "v(pwm_low)", "pwm_high": "v(pwm_high)",
              "vth_ctl_p": "v(vth_ctl_p)", "vth_ctl_n": "v(vth_ctl_n)"}
    # the comparators' stacked nodes float at DC where both devices are off, which KLU finds singular
    deck.add(".options rshunt=1e12", ".control", "set wr_singlescale",
             f"dc vdac {half - THRESHOLD_SWEEP:.5f} {half + THRESHOLD_SWEEP:.5f} {THRESHOLD_STEP:.6f}",
             f"wrdata {name}.dat {' '.join(probes.values())}", "echo DONE", ".endc", ".end")
    return deck.text(), probes


def threshold_level(waves, vdd):
    """Input level at which the comparators' outputs cross half the supply, the mean of both polarities,
    and the threshold loop's control levels there."""
    x = np.asarray(waves["x"], dtype=float)
    if x.ndim != 1 or x.size < 3 or np.any(np.diff(x) <= 0):
        raise ModelError("threshold sweep: x does not rise through the sweep")
    found = []
    for name in ("pwm_low", "pwm_high"):
        pwm = np.asarray(waves[name], dtype=float)
        both = np.concatenate([crossings(x, pwm, vdd / 2), crossings(x, pwm, vdd / 2, rising=False)])
        if both.size != 1:
            raise ModelError(f"threshold sweep: {name} crosses half the supply {both.size} times, not once")
        found.append(float(both[0]))
    level = float(np.mean(found))
    controls = tuple(float(np.interp(level, x, waves[name])) for name in ("vth_ctl_p", "vth_ctl_n"))
    return level, abs(found[0] - found[1]), controls


def fold(time, wave, edges, points=FOLD_POINTS):
    """Mean over the cycles between consecutive edges of a wave, on a grid of points a cycle."""
    if len(edges) < 2:
        raise ModelError("fewer than two clock edges to fold a wave on")
    grid = np.arange(points) / points
    cycles = [np.interp(a + grid * (b - a), time, wave) for a, b in zip(edges[:-1], edges[1:])]
    return np.mean(cycles, axis=0)


def comparator_delays(time, waves, threshold, start, stop, vdd):
    """(rising, slopes, delays) of every pwm rising edge between start and stop: the direction of the input's
    threshold crossing that leads it, and that crossing's slope and delay."""
    rising_kinds, slopes, delays = [], [], []
    for k in range(COMPARATORS):
        x = waves[f"x{k}"] - waves["dac"]
        level = threshold - float(np.mean(waves["dac"][(time > start) & (time < stop)]))
        ups = crossings(time, x, level)
        downs = crossings(time, x, level, rising=False)
        for edge in crossings(time, waves[f"pwm{k}"], vdd / 2):
            if not start < edge < stop:
                continue
            before = [(edge - t, True, t) for t in ups[ups < edge]]
            before += [(edge - t, False, t) for t in downs[downs < edge]]
            if not before:
                continue
            delay, kind, at = min(before)
            if delay > PERIOD / 4:
                raise ModelError(f"comparator {k}: a pwm edge {delay * 1e12:.1f} ps after its input's crossing")
            rising_kinds.append(kind)
            slopes.append(float((np.interp(at, time, x) - np.interp(at - SLOPE_WINDOW, time, x)) / SLOPE_WINDOW))
            delays.append(delay)
    return np.array(rising_kinds), np.array(slopes), np.array(delays)


def fit_delay(slopes, delays):
    """Least squares of delay = intercept + coefficient / |slope|; a constant where the slopes are too close
    to tell the two apart."""
    slopes, delays = np.abs(np.asarray(slopes, dtype=float)), np.asarray(delays, dtype=float)
    if slopes.size < 2 or slopes.shape != delays.shape or not np.all(np.isfinite(slopes * delays)):
        raise ModelError(f"{slopes.size} comparator delays, too few or not finite")
    inverse = 1 / slopes
    if np.ptp(inverse) < 0.02 * np.mean(inverse):
        return DelayFit(float(np.mean(delays)), 0.0)
    coefficient, intercept = np.polyfit(inverse, delays, 1)
    return DelayFit(float(intercept), float(coefficient))


@dataclass
class BlockRun:
    level: float
    waves: np.ndarray
    ramps: np.ndarray
    delays: dict
    ratio: float


def analyse_block(waves, level, threshold, vdd):
    time = waves["time"]
    switch, stop = block_times()
    edges = crossings(time, waves["clk_i"], vdd / 2)
    kept = edges[edges > BLOCK_SETTLE]
    coupled = np.array([fold(time, waves[f"x{k}"] - waves["dac"], kept) for k in range(COMPARATORS)])
    ramps = np.array([fold(time, waves[f"ramp{k}"], kept) for k in range(COMPARATORS)])
    ratio = float(np.mean(np.ptp(coupled, axis=1) / np.ptp(ramps, axis=1)))
    delays = {True: ([], []), False: ([], [])}
    for begin, end in ((BLOCK_SETTLE, switch), (switch + PERIOD, stop)):
        kinds, slopes, values = comparator_delays(time, waves, threshold, begin, end, vdd)
        if kinds.size < COMPARATORS or np.unique(kinds).size != 1:
            raise ModelError(f"dac at {level:.4f} V: the pwm edges follow no single input direction "
                             f"({kinds.size} edges)")
        delays[bool(kinds[0])][0].extend(slopes)
        delays[bool(kinds[0])][1].extend(values)
    if not (delays[True][0] and delays[False][0]):
        raise ModelError(f"dac at {level:.4f} V: both polarities fire on the same input direction")
    return BlockRun(level=level, waves=coupled, ramps=ramps, delays=delays, ratio=ratio)


def dac_resistance(dac):
    return float(np.mean(dac.resistance)) if getattr(dac, "resistance", None) is not None else 0.0


def blocks(env, start, held_levels, resistance, dac_levels=None, jobs=JOBS):
    """Pieces of the table, less the pulse delay and the injection offsets, from the threshold deck and
    one block deck at each held DAC level, run jobs at a time."""
    held_levels = [float(level) for level in held_levels]
    if not held_levels or not np.all(np.isfinite(held_levels)):
        raise ModelError(f"held DAC levels {held_levels} are not finite numbers")
    resistance = max(resistance, 1.0)
    work = [lambda: simulate(env, "model_threshold", *threshold_deck(env, resistance))]
    for index, level in enumerate(held_levels):
        text, probes = block_deck(env, start, level, resistance, f"model_block{index}")
        work.append(lambda t=text, p=probes, i=index: simulate(env, f"model_block{i}", t, p, fallback=SOLVER_OPTIONS))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: job(), work))
    cpu = sum(seconds for _, seconds in results)
    threshold, _, controls = threshold_level(results[0][0], env.vdd)
    runs = [analyse_block(waves, level, threshold, env.vdd) for (waves, _), level in zip(results[1:], held_levels)]
    fits = {}
    for kind in (True, False):
        slopes = np.concatenate([run.delays[kind][0] for run in runs])
        values = np.concatenate([run.delays[kind][1] for run in runs])
        fits[kind] = fit_delay(slopes, values)
    return Pieces(held_levels=np.array(held_levels), waves=np.array([run.waves for run in runs]),
                  dac_levels=dac_levels, threshold=threshold, rising_delay=fits[True], falling_delay=fits[False],
                  ramps=np.array([run.ramps for run in runs]),
                  coupler_ratio=float(np.mean([run.ratio for run in runs])),
                  threshold_controls=controls, cpu_seconds=cpu)


def dac_taps(env, taps):
    """(DC level of each tap, mean output resistance, CPU seconds) of pi_dac at a few taps."""
    printed, cpu = simulate(env, "model_dac", pi.dac_deck(env, list(taps)))
    values = spice.measures(printed)
    missing = [tap for tap in taps if f"level{tap}" not in values]
    if missing:
        raise ModelError(f"dac deck: no level printed for taps {missing}")
    levels = {tap: values[f"level{tap}"] for tap in taps}
    loaded = [tap for tap in taps if f"loaded{tap}" in values]
    if not loaded:
        raise ModelError("dac deck: no loaded level to give the output resistance")
    resistance = float(np.mean([(values[f"loaded{tap}"] - levels[tap]) / pi.DAC_TEST_CURRENT for tap in loaded]))
    return levels, resistance, cpu


def point_pieces(env, start, taps=HELD_TAPS, jobs=JOBS):
    """Pieces at another temperature and supply, held at the given taps' DAC levels, and those levels.
    The injection offsets are left at zero, because a drift takes them as equal at every point."""
    levels, resistance, cpu = dac_taps(env, taps)
    pieces = blocks(env, start, [levels[tap] for tap in taps], resistance, jobs=jobs)
    return dataclasses.replace(pieces, cpu_seconds=pieces.cpu_seconds + cpu), levels


def injection_deck(env, code, start, level, resistance, capacitance):
    """The interpolator core at one code, its quadrant bits as the logic drives them and its dac held at the
    tap's DC level by a bench source through the DAC's output resistance, as in the composite sweeps."""
    stop = INJECTION_CYCLES * PERIOD
    deck = Netlist(env, f"* interpolator core held at code {code}, {env.corner}")
    deck.controls(running=True)
    deck.supply("pi")
    for bit, value in enumerate(codes.driven(code).quad):
        deck.static(f"pi_quad{bit}", value)
        deck.static(f"pi_band{bit}", (start.band >> bit) & 1)
    deck.add(f"vhold hold_src 0 {level:.5f}", f"rhold hold_src pi_dac {resistance:.2f}")
    if capacitance > 0:
        deck.add(f"chold pi_dac 0 {capacitance:.4e}")
    deck.static("pi_inj_block", 0)
    deck.add("xpi clk_i clk_q clk_ib clk_qb pi_dac pi_quad0 pi_quad1 pi_band0 pi_band1 idle pi_inj_block rst "
             "pi_ph0 pi_ph90 pi_ph180 pi_ph270 pi_fault vdd_pi 0 interpolator_core")
    pi.phase_loads(deck, "pi", "vdd_pi")
    values = pi.core_start(start, level, env.vdd)
    deck.add(".ic " + " ".join(f"v(xpi.{node})={value:.5f}" for node, value in values.items()),
             f".ic v(pi_dac)={level:.5f} v(hold_src)={level:.5f}")
    probes = {"clk_i": "v(clk_i)"}
    probes.update({name: f"v(pi_{name})" for name in RING_PHASES})
    probes.update({f"pwm{k}": f"v(xpi.pwm{k})" for k in range(COMPARATORS)})
    probes.update({f"pulse{k}": f"v(xpi.pulse{k})" for k in range(COMPARATORS)})
    deck.transient(stop, probes, f"model_code{code}.dat")
    return deck.text(), probes


@dataclass
class InjectionRun:
    code: int
    phase: float
    pulse_delay: float
    ring_offsets: np.ndarray
    remaining_lsb: float = 0.0


def settled_phase(phases):
    """(phase, LSB still to move) from the fit of the last INJECTION_WINDOW cycles' phases."""
    window = np.asarray(phases, dtype=float)[-INJECTION_WINDOW:]
    if window.size < INJECTION_WINDOW:
        raise ModelError(f"{window.size} ring cycles, too few to fit a settled phase")
    fit = pi.drift_decay_fit(window)
    return fit.base + fit.drift * (fit.count - 1), fit.remaining / LSB


def ring_offsets(waves, vdd, after):
    """Each of ph0, ph90, ph180 and ph270 against its ideal place, a quarter period apart about their mean."""
    time = waves["time"]
    edges = {name: crossings(time, waves[name], vdd / 2) for name in RING_PHASES}
    reference = edges["ph0"][(edges["ph0"] > after) & (edges["ph0"] < time[-1] - PERIOD)]
    if reference.size < 3:
        raise ModelError("too few ph0 edges to place the ring's phases")
    places = []
    for index, name in enumerate(RING_PHASES):
        ideal = reference + index * PERIOD / 4
        nearest = edges[name][np.abs(edges[name][:, None] - ideal[None, :]).argmin(axis=0)]
        late = nearest - ideal
        if np.max(np.abs(late)) > PERIOD / 8:
            raise ModelError(f"{name} lies {np.max(np.abs(late)) * 1e12:.1f} ps from its quarter, the ring is not "
                             "in quadrature")
        places.append(float(np.mean(late)))
    places = np.array(places)
    return places - places.mean()


def pulse_delay(waves, vdd, after):
    """Median over the four generators of pwm rising edge to pulse rising edge."""
    time = waves["time"]
    delays = []
    for k in range(COMPARATORS):
        pwm = crossings(time, waves[f"pwm{k}"], vdd / 2)
        pulses = crossings(time, waves[f"pulse{k}"], vdd / 2)
        for edge in pwm[pwm > after]:
            later = pulses[(pulses > edge) & (pulses < edge + PERIOD / 4)]
            if later.size:
                delays.append(later[0] - edge)
    if len(delays) < COMPARATORS:
        raise ModelError(f"{len(delays)} pulses follow a pwm edge, too few for the pulse delay")
    return float(np.median(delays))


def analyse_injection(waves, code, vdd):
    after = (INJECTION_CYCLES - INJECTION_WINDOW - 1) * PERIOD
    _, phases = pi.cycle_phases(waves, vdd, 1.5e-9)
    phase, remaining = settled_phase(phases)
    if remaining > SETTLED_PHASE_LSB:
        raise ModelError(f"code {code}: the ring phase has {remaining:.3f} LSB left to move, above "
                         f"{SETTLED_PHASE_LSB} LSB, so its injection offset is not settled")
    return InjectionRun(code=code, phase=float(phase) % PERIOD, pulse_delay=pulse_delay(waves, vdd, after),
                        ring_offsets=ring_offsets(waves, vdd, after), remaining_lsb=float(remaining))


def injection_runs(env, start, dac, jobs=JOBS):
    """The whole-interpolator decks at INJECTION_CODES: (runs, CPU seconds)."""
    work = []
    capacitance = float(np.mean(dac.capacitance)) if getattr(dac, "capacitance", None) is not None else 0.0
    for code in INJECTION_CODES:
        level = float(dac.levels[codes.driven(code).tap])
        text, probes = injection_deck(env, code, start, level, dac_resistance(dac), capacitance)
        work.append(lambda c=code, t=text, p=probes: simulate(env, f"model_code{c}", t, p, fallback=SOLVER_OPTIONS))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: job(), work))
    runs = [analyse_injection(waves, code, env.vdd) for (waves, _), code in zip(results, INJECTION_CODES)]
    return runs, sum(seconds for _, seconds in results)


def with_injection(pieces, runs):
    """The pieces with the pulse delay and the even and odd injection offsets that put the model's phase at
    each run's code on the run's measured phase. A run's code is taken at the pins that its deck drove."""
    held = {run.code: codes.selected(run.code) for run in runs}
    if sorted(codes.split(code)[0] % 2 for code in held.values()) != [0, 1]:
        raise ModelError("the injection runs do not hold one even and one odd quadrant")
    delay = float(np.mean([run.pulse_delay for run in runs]))
    pieces = dataclasses.replace(pieces, pulse_delay=delay, offsets=(0.0, 0.0))
    offsets = [0.0, 0.0]
    for run in runs:
        code = held[run.code]
        offsets[codes.split(code)[0] % 2] = float(wrap(run.phase - raw_phase(pieces, code)))
    return dataclasses.replace(pieces, offsets=tuple(offsets),
                               ring_offsets=np.mean([run.ring_offsets for run in runs], axis=0))


def build(env, start, dac, jobs=JOBS):
    """The model's pieces at the bench's corner, its decks run jobs at a time."""
    runs, seconds = injection_runs(env, start, dac, jobs)
    pieces = blocks(env, start, [dac.levels[tap] for tap in HELD_TAPS], dac_resistance(dac),
                    dac_levels=np.asarray(dac.levels, dtype=float), jobs=jobs)
    pieces = with_injection(pieces, runs)
    return dataclasses.replace(pieces, cpu_seconds=pieces.cpu_seconds + seconds)


def ring_phase_offsets(env, start, dac, jobs=JOBS):
    """ph0, ph90, ph180 and ph270 against their ideal places (s), from the whole-interpolator decks."""
    runs, _ = injection_runs(env, start, dac, jobs)
    return np.mean([run.ring_offsets for run in runs], axis=0)
