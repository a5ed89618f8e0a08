import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import lane, prbs, spice
from .bench import UI, Deck, Environment, checked_waveform, crossings, figure
from .deck import INVERTER, SOLVER_OPTIONS
from .model import Pulses

SAMPLES_PER_UI = 64
STEP = UI / SAMPLES_PER_UI
# every pulse is cut from a UI before its own launch; the skin branch with the 62 MHz corner leaves a
# tail of 0.5 mV at 2 ns that decays over about 2.6 ns, so the window is 8 ns, not the 2 ns in which
# the rest of the response dies
LEAD = UI
WINDOW_UI = 96
SPACING_UI = 102
# the last UI of every window must lie within this fraction of the main cursor
TAIL_FRACTION = 1e-3
FIRST_LAUNCH = 0.5e-9
QUIET_START = 0.1e-9
CHECK_BITS = 40
CHECK_TAIL = 1.5e-9
MAX_STEP = 1e-12

# three kit inverters in parallel stand in for the serialiser's 8-fin output stage on each stream
DRIVE_INVERTERS = 3
TERMINATION_OHMS = 48
AGGRESSOR_OHMS = 40

# the baseline before the first pulse must be flat to this, or the run did not start from its
# operating point
BASELINE_SPREAD = 0.2e-3

PROBES = {"dq_far": "v(dq_far)", "dq_near": "v(dq_near)", "a1_near": "v(a1_near)", "a2_near": "v(a2_near)"}


class PulseError(ValueError):
    pass


@dataclass
class Schedule:
    """Launch times in the deck: one pulse each, then a PRBS stretch on all three lines."""

    victim: float
    aggressors: tuple
    check: float
    stop: float


def schedule(check_bits=CHECK_BITS):
    spacing = SPACING_UI * UI
    check = FIRST_LAUNCH + 3 * spacing
    return Schedule(victim=FIRST_LAUNCH, aggressors=(FIRST_LAUNCH + spacing, FIRST_LAUNCH + 2 * spacing),
                    check=check, stop=check + check_bits * UI + CHECK_TAIL)


def check_waveform(time, volts):
    return checked_waveform(time, volts, PulseError)


def cut(time, volts, start, count, step=STEP):
    """count samples of a waveform from start, step apart, by linear interpolation."""
    time, volts = check_waveform(time, volts)
    grid = start + np.arange(count) * step
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise PulseError(f"window {grid[0] * 1e9:.3f} to {grid[-1] * 1e9:.3f} ns lies outside the record")
    return np.interp(grid, time, volts)


def baseline(time, volts, start, end, spread=BASELINE_SPREAD):
    """Mean level over a quiet stretch, which must stay within spread."""
    time, volts = check_waveform(time, volts)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise PulseError(f"no samples between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    if np.ptp(volts[inside]) > spread:
        raise PulseError(f"level moves {np.ptp(volts[inside]) * 1e3:.3f} mV before the first pulse")
    return float(np.mean(volts[inside]))


def arrival(time, volts, level, after):
    """First time after a launch at which a pulse, its baseline taken off, rises through half its peak."""
    time, volts = check_waveform(time, volts)
    pulse = volts - level
    window = time >= after
    peak = pulse[window].max()
    if peak <= 0:
        raise PulseError("the pulse does not rise above its baseline")
    found = crossings(time[window], pulse[window], peak / 2)
    return float(found[0])


def cursors(pulses):
    """Victim's main cursor (its peak) with the first pre- and post-cursor a UI either side, and each
    aggressor's largest sample by magnitude, all in volts."""
    victim = np.asarray(pulses.victim, dtype=float)
    per_ui = int(round(UI / pulses.step)) if pulses.step > 0 else 0
    if per_ui < 1 or abs(per_ui * pulses.step - UI) > 1e-3 * pulses.step:
        raise PulseError(f"step {pulses.step:.4e} s is not a whole fraction of a UI")
    main = int(np.argmax(victim))
    if main < per_ui or main + per_ui >= victim.size:
        raise PulseError("the main cursor lies within a UI of the record's ends")
    found = {"main": float(victim[main]), "pre1": float(victim[main - per_ui]),
             "post1": float(victim[main + per_ui]), "main_time": main * pulses.step}
    for index, aggressor in enumerate(pulses.aggressors, start=1):
        aggressor = np.asarray(aggressor, dtype=float)
        found[f"a{index}_largest"] = float(aggressor[int(np.argmax(np.abs(aggressor)))])
    return found


def superpose(pulses, times, bits, aggressor_bits=(), aggressor_shift=0.0, lead=LEAD):
    """Noise-free response at times (from the launch of the victim's bit 0) to victim bits a UI apart
    and aggressor bits whose near-pad edges come aggressor_shift after the victim's, by superposing the
    pulses.

    Sample k of every pulse is at lead before its launch plus k steps, and the aggressors' pulses are cut
    so that at equal launches all three near-pad edges come together.
    """
    times = np.asarray(times, dtype=float)
    grid = -lead + np.arange(len(pulses.victim)) * pulses.step
    total = np.zeros_like(times)
    streams = [(bits, pulses.victim, 0.0)]
    if len(aggressor_bits) != 0 and len(aggressor_bits) != len(pulses.aggressors):
        raise PulseError(f"{len(aggressor_bits)} aggressor streams for {len(pulses.aggressors)} pulses")
    for stream, response in zip(aggressor_bits, pulses.aggressors):
        streams.append((stream, response, aggressor_shift))
    for stream, response, shift in streams:
        stream = prbs.as_bits(stream)
        for n in np.flatnonzero(stream):
            total += np.interp(times - n * UI - shift, grid, response, left=0.0, right=0.0)
    return total


def pulse_changes(launch, stream_bits, stream_start, stop):
    """(time, bit) changes of a source: one one-UI pulse at launch, then stream_bits from stream_start."""
    changes = [(0.0, 0), (launch, 1), (launch + UI, 0)]
    changes += [(stream_start + n * UI, int(bit)) for n, bit in enumerate(stream_bits)]
    changes.append((stream_start + len(stream_bits) * UI, 0))
    return [change for change in changes if change[0] < stop]


class Lines:
    def __init__(self, *lines):
        self.lines = list(lines)

    def add(self, *lines):
        self.lines.extend(lines)


def deck_text(env, zq, post_slices, plan, bits, aggressor_bits, data_file):
    """Driver slices from kit inverters, pads, the coupled channel, the far-end loads and the aggressors'
    40 ohm sources; the victim's pulse, each aggressor's, then PRBS on all three lines."""
    vdd = env.vdd
    deck = Lines(f"* dq pulse responses, {env.corner}, zq {zq[0]}/{zq[1]}, {post_slices} post slices",
                 env.includes().rstrip())
    for supply in ("bench", "dq", "rx"):
        deck.add(f"v{supply} vdd_{supply} 0 {vdd}")
    statics = {"tie_hi": 1, "tie_lo": 0, "clk_hold": 0}
    for bit in range(7):
        statics[f"zq_pu{bit}"] = (zq[0] >> bit) & 1
        statics[f"zq_pd{bit}"] = (zq[1] >> bit) & 1
    for net, level in statics.items():
        deck.add(f"vstatic_{net} static_{net} 0 {0.0 if level else vdd}",
                 f"xstatic_{net} 0 vdd_bench static_{net} {net} {INVERTER}")

    # data and post streams, the post stream carrying each bit a UI later
    main = pulse_changes(plan.victim, bits, plan.check, plan.stop)
    post = pulse_changes(plan.victim + UI, bits, plan.check + UI, plan.stop)
    for stream, changes in (("main", main), ("post", post)):
        deck.add(f"v{stream} {stream}_src 0 pwl({lane.pwl_levels(changes, vdd, invert=True)})",
                 f"cw_dq_{stream} dq_{stream} 0 {{0.15f*cap_scale}}")
        deck.add(*(f"x{stream}_drive{k} 0 vdd_bench {stream}_src dq_{stream} {INVERTER}"
                   for k in range(DRIVE_INVERTERS)))
    lane.slices(deck, "dq", "dq_main", "dq_post", post_slices, "dq_near", "vdd_dq")

    # aggressors, bench sources through 40 ohm
    for index, (launch, stream) in enumerate(zip(plan.aggressors, aggressor_bits), start=1):
        changes = pulse_changes(launch, stream, plan.check, plan.stop)
        deck.add(f"vaggr{index} aggr_src{index} 0 pwl({lane.pwl_levels(changes, vdd)})",
                 f"raggr{index} aggr_src{index} a{index}_near {AGGRESSOR_OHMS}",
                 f"xaggr{index}_pad_near a{index}_near 0 pad")

    # channel, far pads and terminations, samplers held in reset on dq_far
    deck.add("xchannel a1_near dq_near a2_near a1_far dq_far a2_far 0 channel")
    for net in ("a1_far", "dq_far", "a2_far"):
        deck.add(f"x{net}_pad {net} 0 pad", f"rterm_{net} {net} 0 {TERMINATION_OHMS}")
    deck.add("vvref vref_src 0 {0.273*vdd}", "rvref vref_src vref 1k", "cvref vref 0 2p",
             "xsampler_rise dq_far vref clk_hold q_rise qb_rise vdd_rx 0 sampler",
             "xsampler_fall dq_far vref clk_hold q_fall qb_fall vdd_rx 0 sampler")

    vectors = " ".join(PROBES.values())
    deck.add(f".options {SOLVER_OPTIONS[0]}", ".control", "set wr_singlescale", f"save {vectors}",
             f"tran 0.5p {plan.stop:.5e} 0 {MAX_STEP:.4e}", f"wrdata {data_file} {vectors}", "echo DONE",
             ".endc", ".end")
    return "\n".join(deck.lines) + "\n"


@dataclass
class PulseRun:
    pulses: Pulses
    # how much later than the victim's source each aggressor's must launch to reach its near pad together
    aggressor_lag: float
    baseline: float
    tails: dict
    check_error: float
    check_sampled: float
    check_rms: float
    pad_delays: dict
    cpu_seconds: float


def analyse(waves, plan, bits, aggressor_bits):
    """Pulses, baseline, tails and the superposition check from one run's waveforms."""
    time = waves["time"]
    count = WINDOW_UI * SAMPLES_PER_UI
    level = baseline(time, waves["dq_far"], QUIET_START, plan.victim - 0.05e-9)
    near = baseline(time, waves["dq_near"], QUIET_START, plan.victim - 0.05e-9)

    # each source's delay to its near pad; the aggressors are cut as if launched lag after the victim,
    # which puts all three near-pad edges together at equal launches, as the lane's aggressor phase 0
    delays = {"victim": arrival(time, waves["dq_near"], near, plan.victim) - plan.victim}
    for index, launch in enumerate(plan.aggressors, start=1):
        delays[f"a{index}"] = arrival(time, waves[f"a{index}_near"], 0.0, launch) - launch
    lags = [delays["victim"] - delays[f"a{index}"] for index in (1, 2)]
    lag = float(np.mean(lags))

    victim = cut(time, waves["dq_far"], plan.victim - LEAD, count) - level
    aggressors = tuple(cut(time, waves["dq_far"], launch - lag - LEAD, count) - level
                       for launch in plan.aggressors)
    pulses = Pulses(step=STEP, victim=victim, aggressors=aggressors, aggressor_lag=0.0, baseline=level)
    tails = {name: float(np.max(np.abs(response[-SAMPLES_PER_UI:])))
             for name, response in (("victim", victim), ("a1", aggressors[0]), ("a2", aggressors[1]))}
    limit = TAIL_FRACTION * float(np.max(victim))
    for name, tail in tails.items():
        if tail > limit:
            raise PulseError(f"{name} pulse still at {tail * 1e3:.3f} mV in the last UI of its window, "
                             f"above {limit * 1e3:.3f} mV")

    window = time >= plan.check
    # the check stretch launches all three sources together, so the aggressors reach their pads lag early
    model = level + superpose(pulses, time[window] - plan.check, bits, aggressor_bits, aggressor_shift=-lag)
    error = waves["dq_far"][window] - model
    sampled = plan.check + cursors(pulses)["main_time"] - LEAD + np.arange(len(bits)) * UI
    at_cursor = np.interp(sampled, time[window], error)
    return PulseRun(pulses=pulses, aggressor_lag=lag, baseline=level, tails=tails, check_error=float(np.max(np.abs(error))),
                    check_sampled=float(np.max(np.abs(at_cursor))),
                    check_rms=float(np.sqrt(np.mean(error ** 2))), pad_delays=delays, cpu_seconds=0.0)


def measure(env, zq, post_slices, folder, check_bits=CHECK_BITS):
    """One transistor run: the pulses, and how well they rebuild the run's own PRBS stretch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan = schedule(check_bits)
    bits = prbs.prbs7(check_bits)
    aggressor_bits = [prbs.prbs7(check_bits, seed=seed) for seed in lane.AGGRESSOR_SEEDS]
    text = deck_text(env, zq, post_slices, plan, bits, aggressor_bits, "pulses.dat")
    deck = Deck(replace(env, folder=folder), "pulses", text)
    deck.run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(folder / "pulses.dat", list(PROBES))
    result = analyse(waves, plan, bits, aggressor_bits)
    result.cpu_seconds = deck.cpu_seconds
    return result


def pulse_responses(env, zq, post_slices, folder):
    """The victim's and aggressors' pulse responses at the DQ sampler input, from transistors at the
    given ZQ codes (pull-up, pull-down) and number of slices on the post stream.

    Every pulse starts LEAD before its launch, the source edge of its bit, and the aggressors' pulses
    are placed so that at equal launches their near-pad edges come with the victim's, the lane's
    aggressor phase 0.
    """
    return measure(env, zq, post_slices, folder).pulses


def figures(result, prefix="pulse_"):
    found = cursors(result.pulses)
    values = {"main_mv": found["main"] * 1e3, "pre1_mv": found["pre1"] * 1e3, "post1_mv": found["post1"] * 1e3,
              "a1_largest_mv": found["a1_largest"] * 1e3, "a2_largest_mv": found["a2_largest"] * 1e3,
              "aggressor_lag_ps": result.aggressor_lag * 1e12, "baseline_mv": result.baseline * 1e3,
              "tail_max_mv": max(result.tails.values()) * 1e3,
              "superposition_error_mv": result.check_error * 1e3,
              "superposition_rms_mv": result.check_rms * 1e3,
              "superposition_sampled_mv": result.check_sampled * 1e3,
              "victim_pad_delay_ps": result.pad_delays["victim"] * 1e12,
              "cpu_seconds": result.cpu_seconds}
    return {prefix + name: value for name, value in values.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor pulse responses of the DQ lane at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--zq", type=int, nargs=2, required=True, metavar=("PULL_UP", "PULL_DOWN"))
    parser.add_argument("--post-slices", type=int, default=lane.FFE_POST_SLICES)
    parser.add_argument("--netlist", required=True,
                        help="blocks' subcircuits with the kit inverter, as signoff writes them")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "dev" / f"pulses.{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(args.corner))
    env = Environment(args.corner, spice.corners()[args.corner]["vdd"], header, Path(args.netlist).resolve(),
                      folder)
    result = measure(env, tuple(args.zq), args.post_slices, folder)
    for name, value in figures(result).items():
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
