import dataclasses
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from . import drift, lane, model, pi, pi_model, pulses, sampler, spice, startup, training
from .bench import UI, Deck, figure, own_cpu_seconds
from .deck import SOLVER_OPTIONS

JOBS = 4
RAMP_TEMPERATURES = (0, 105)
VREF_FRACTION = 0.273

# the byte's eight lanes, their own delays spread over 13 ps against the common path
LANES = 8
LANE_SKEW_SPAN = 13e-12

# dqs at 12 Gb/s from a 40 ohm bench source, as the dqs drivers' impedance
RECEIVER_SOURCE_OHMS = 40
RECEIVER_START = 0.2e-9
RECEIVER_STOP = 2.4e-9
RECEIVER_MEASURE = 1.2e-9
RECEIVER_PROBES = {"dqs_t_far": "v(dqs_t_far)", "dqs_c_far": "v(dqs_c_far)", "clk_rise": "v(clk_rise)",
                   "clk_fall": "v(clk_fall)"}

DESCRIPTION = "model.json"
GENERATOR = "python3 -m writepath blocks"


class BlocksError(RuntimeError):
    pass


def point(env, temp, name):
    """The bench's corner at another temperature, in a folder of its own."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(drift.point_header(env.header.read_text(), temp, env.vdd))
    return replace(env, header=header, folder=folder)


class Lines(list):
    def add(self, *lines):
        self.extend(lines)


def receiver_deck(env, sampler_farads):
    """DQS through its two lines into the receiver, which drives the byte's spine on each output."""
    bits = np.arange(int((RECEIVER_STOP - RECEIVER_START) / UI) + 2) % 2
    lines = Lines([f"* dqs receiver delay, {env.corner}", env.includes().rstrip(), "vdd vdd 0 {vdd}"])
    for line, invert in (("dqs_t", False), ("dqs_c", True)):
        changes = [(RECEIVER_START + n * UI, int(bit) ^ int(invert)) for n, bit in enumerate(bits)]
        lines.add(f"v{line} {line}_src 0 pwl({lane.pwl_levels(changes, env.vdd)})",
                  f"r{line} {line}_src {line}_near {RECEIVER_SOURCE_OHMS}",
                  f"x{line}_pad_near {line}_near 0 pad",
                  f"x{line}_line {line}_near {line}_far 0 channel_line",
                  f"x{line}_pad_far {line}_far 0 pad", f"rterm_{line} {line}_far 0 {drift.TERMINATION_OHMS}")
    lines.add("xdqs_rx dqs_t_far dqs_c_far rx_clk_rise rx_clk_fall vdd 0 dqs_receiver",
              "vref vref 0 {0.273*vdd}",
              "xsampler_rise dqs_t_far vref clk_rise q_rise qb_rise vdd 0 sampler",
              "xsampler_fall dqs_t_far vref clk_fall q_fall qb_fall vdd 0 sampler")
    for clock in ("clk_rise", "clk_fall"):
        lane.byte_clock_load(lines, clock, 1, sampler_farads)
    lines.add(f".options {SOLVER_OPTIONS[0]}", ".control", "set wr_singlescale",
              f"save {' '.join(RECEIVER_PROBES.values())}",
              f"tran 0.5p {RECEIVER_STOP:.4e} 0 1p", f"wrdata receiver.dat {' '.join(RECEIVER_PROBES.values())}",
              "echo DONE", ".endc", ".end")
    return "\n".join(lines) + "\n"


def receiver_delay(env):
    """Delay from the far pads' DQS crossing to the sampler clock, at the point of env."""
    farads = drift.sampler_clock_farads(env)
    Deck(env, "receiver", receiver_deck(env, farads)).run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(env.folder / "receiver.dat", list(RECEIVER_PROBES))
    return lane.receiver_delay(waves, env.vdd, RECEIVER_MEASURE)


def lane_skews():
    return tuple(np.linspace(-LANE_SKEW_SPAN / 2, LANE_SKEW_SPAN / 2, LANES))


def byte_lanes(opening, skews):
    """The byte's lanes, each with the model's opening at VREF around its own eye centre."""
    def margin(offset):
        found = opening.margin(opening.centre + offset)
        return found.setup, found.hold

    def passes(offset):
        return bool(min(margin(offset)) > 0)

    return [training.Lane(skew=float(skew), passes=passes, margin=margin) for skew in skews]


def receiver_drift(delays):
    """Drift of the DQ path against the DQS path outside the interpolators, (temperature, s) rows: the
    receiver's delay is on the DQS side, so a slower receiver moves the strobe late."""
    return [(temp, -delays[temp]) for temp in sorted(delays)]


def describe(path, env, found):
    """The model description that the logic bench reads, as JSON."""
    pulses_found = found["pulses"]
    text = {
        "generator": GENERATOR,
        "corner": env.corner,
        "vdd": env.vdd,
        "zq_codes": list(found["zq"]),
        "band": found["band"],
        "band_frequencies_hz": list(found["band_frequencies"]),
        "phase_table_s": {str(temp): list(map(float, table)) for temp, table in found["tables"].items()},
        "receiver_delay_s": {str(temp): value for temp, value in found["receiver"].items()},
        "sampler_offsets_v": list(found["offsets"]),
        "phase_offsets_s": list(map(float, found["terms"].phase_offsets)),
        "random_jitter_s": found["terms"].random_jitter,
        "noise_v": found["terms"].noise,
        "vref_v": found["vref"],
        "pulses": {"step_s": pulses_found.step, "baseline_v": pulses_found.baseline,
                   "victim_v": list(map(float, pulses_found.victim)),
                   "aggressors_v": [list(map(float, pulse)) for pulse in pulses_found.aggressors],
                   "aggressor_lag_s": list(pulses_found.aggressor_lag)},
        "lane_skews_s": list(lane_skews()),
        "opening_s": [found["opening"].left, found["opening"].right],
    }
    path.write_text(json.dumps(text, indent=1) + "\n")


def point_table(env, start, corner_pieces):
    """The code-to-phase table at another temperature: its own block decks and DAC levels, the corner's
    pulse delay and injection offsets, which the DQ and DQS interpolators share."""
    dac = pi.measure_dac(env)
    pieces, _ = pi_model.point_pieces(env, start)
    pieces = dataclasses.replace(pieces, dac_levels=np.asarray(dac.levels, dtype=float),
                                 pulse_delay=corner_pieces.pulse_delay, offsets=corner_pieces.offsets)
    return pi_model.table(pieces), pieces.cpu_seconds


def run(env):
    points = {temp: point(env, temp, f"t{temp}") for temp in RAMP_TEMPERATURES}
    sampler_env = replace(env, folder=env.folder / "sampler")
    sampler_env.folder.mkdir(parents=True, exist_ok=True)

    # block runs at the corner and at both ends of the ramp, side by side
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        zq_job = pool.submit(lane.zq_codes, env)
        start_jobs = {temp: pool.submit(startup.operating_point, points[temp]) for temp in RAMP_TEMPERATURES}
        offsets_job = pool.submit(sampler.input_offsets, sampler_env)
        receiver_jobs = {temp: pool.submit(receiver_delay, points[temp]) for temp in RAMP_TEMPERATURES}
        start = startup.operating_point(env)
        dac = pi.measure_dac(env)
        corner_pieces = pi_model.build(env, start, dac)
        zq = zq_job.result()
        pulse_job = pool.submit(pulses.measure, env, zq, lane.FFE_POST_SLICES, env.folder / "pulses")
        table_jobs = {temp: pool.submit(point_table, points[temp], start_jobs[temp].result(), corner_pieces)
                      for temp in RAMP_TEMPERATURES}
        offsets, _ = offsets_job.result()
        receiver = {temp: job.result() for temp, job in receiver_jobs.items()}
        tables = {temp: job.result()[0] for temp, job in table_jobs.items()}
        pulse_run = pulse_job.result()

    # what the model takes
    for name, value in pulses.figures(pulse_run).items():
        figure(name, value)
    worst_offset, mean_offset, sigma_offset = sampler.statistics(offsets.values())
    figure("sampler_offset_mv", worst_offset * 1e3)
    figure("sampler_offset_mean_mv", mean_offset * 1e3)
    figure("sampler_offset_sigma_mv", sigma_offset * 1e3)
    for temp in RAMP_TEMPERATURES:
        figure(f"receiver_delay_{temp}c_ps", receiver[temp] * 1e12)
    ring_offsets = np.asarray(corner_pieces.ring_offsets, dtype=float)
    for name, value in zip(pi_model.RING_PHASES, ring_offsets):
        figure(f"phase_offset_{name}_ps", value * 1e12)
    figure("band", start.band)
    for band, frequency in enumerate(start.band_frequencies):
        figure(f"band{band}_ghz", frequency / 1e9)

    # margin at 1e-12 through the temperature ramp, with the samplers' common offset; a die's own
    # offset is shown beside it at the worst seed
    vref = VREF_FRACTION * env.vdd
    terms = model.Terms(sampler_offset=abs(mean_offset), phase_offsets=tuple(ring_offsets))
    model_pulses = pulse_run.pulses
    opening = model.openings(model_pulses, terms, vref)
    figure("model_width_1e12_ui", opening.width / UI)
    try:
        worst = model.openings(model_pulses, dataclasses.replace(terms, sampler_offset=worst_offset), vref)
        figure("model_width_1e12_worst_sampler_ui", worst.width / UI)
    except model.ModelError as error:
        print(f"no width at the worst seed's sampler offset: {error}", file=sys.stderr, flush=True)
    table = training.PhaseTable(tables[0], tables[105])
    try:
        result = training.ramp(byte_lanes(opening, lane_skews()), table, receiver_drift(receiver), lane.DQS_CODE)
    except training.NoWindow as error:
        # the eye at 1e-12 is narrower than the sweep's coarse step, so the byte cannot be trained and
        # has no margin
        print(f"training on the model: {error}", file=sys.stderr, flush=True)
        figure("margin_ui", 0.0)
        figure("cpu_seconds", own_cpu_seconds())
        return
    for name in ("rising", "falling"):
        ramp = getattr(result, name)
        figure(f"margin_{name}_ui", ramp.margin)
        figure(f"dqs_code_{name}", ramp.training.dqs_code)
    trained = result.rising.training
    for index, each in enumerate(trained.lanes):
        figure(f"lane{index}_code", each.code)
        figure(f"lane{index}_boundary_distance", each.distance)
    figure("lanes_clear", sum(each.clear for each in trained.lanes))
    figure("margin_ui", result.margin)

    # model description and plots
    describe(env.folder / DESCRIPTION, env, {
        "pulses": model_pulses, "zq": zq, "band": start.band, "band_frequencies": start.band_frequencies,
        "tables": tables, "receiver": receiver, "offsets": list(offsets.values()), "terms": terms,
        "vref": vref, "opening": opening})
    run_name = f"blocks at {env.corner}"
    model.plot_bathtub(model_pulses, terms, vref, env.folder / "bathtub.png", run_name)
    training.plot_training(trained, result, env.folder / "training.png", run_name)
    figure("cpu_seconds", own_cpu_seconds())
