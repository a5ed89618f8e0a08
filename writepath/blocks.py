import dataclasses
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from . import (drift, free_run, lane, logic_model, model, pi, pi_model, pulses, sampler, spice, startup, training,
               zq_curve)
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
    """Lane 0 is the lane that the lane bench runs on transistors, three lanes lead it and four lag."""
    steps = np.roll(np.arange(LANES) - 3, -3)
    return tuple(float(step) * LANE_SKEW_SPAN / (LANES - 1) for step in steps)


def describe(path, env, found, run=None):
    """Write the model description that the logic bench reads, as JSON, and return it."""
    found = dict(found)
    found.setdefault("skews", lane_skews())
    text = logic_model.description(GENERATOR, run or f"blocks at {env.corner}", env.corner, env.vdd, found)
    path.write_text(json.dumps(text, indent=1) + "\n")
    return text


def ramp_margin(byte_model, loops):
    """Worst margin of each lane through one ramp of the logic, UI, at the positions it chose."""
    points = loops["ramp"]
    if not points:
        raise BlocksError("the logic's ramp holds no point")
    margins = [[byte_model.margin_ui(index, loops["dqs_code"], position, point["temperature"])
                for index, position in enumerate(point["positions"])] for point in points]
    return np.array(margins).min(axis=0)


def close_ramps(description, folder):
    """The logic around the model through both ramps, side by side, each trained at its start."""
    from . import logic

    ends = {"rising": (training.COLD, training.HOT), "falling": (training.HOT, training.COLD)}
    with ThreadPoolExecutor(max_workers=len(ends)) as pool:
        jobs = {name: pool.submit(logic.close_loops, description, folder / f"logic_{name}", start,
                                  ramp_to=stop, intervals=training.INTERVALS)
                for name, (start, stop) in ends.items()}
        return {name: job.result() for name, job in jobs.items()}


def no_margin(what, error):
    """A byte that cannot be trained has no margin: the reason on the log and a margin of 0."""
    print(f"{what}: {error}", file=sys.stderr, flush=True)
    figure("margin_ui", 0.0)


def report_logic(description, byte_model, reference_ramps, folder, run_name):
    """The logic around the model through both ramps, its margin at the positions it chose, and the
    reference search's codes beside its own."""
    from . import logic

    try:
        loops = close_ramps(description, folder)
    except logic.LogicError as error:
        no_margin("logic around the model", error)
        return
    margins = {}
    for name in ("rising", "falling"):
        found, reference_ramp = loops[name], getattr(reference_ramps, name)
        margins[name] = ramp_margin(byte_model, found)
        figure(f"margin_{name}_ui", margins[name].min())
        figure(f"reference_margin_{name}_ui", reference_ramp.margin)
        figure(f"rtl_dqs_code_{name}", found["dqs_code"])
        figure(f"reference_dqs_code_{name}", reference_ramp.training.dqs_code)
        figure(f"logic_{name}_cpu_seconds", found["cpu_seconds"])
    rising = loops["rising"]
    figure("rtl_zq_pu_code", rising["zq_pu"])
    figure("rtl_zq_pd_code", rising["zq_pd"])
    figure("rtl_band", rising["band"])
    for index, (position, each) in enumerate(zip(rising["positions"], reference_ramps.rising.training.lanes)):
        figure(f"rtl_lane{index}_code", position % training.CODES)
        figure(f"reference_lane{index}_code", each.code)
        figure(f"lane{index}_boundary_distance", training.boundary_distance(position))
        figure(f"reference_lane{index}_boundary_distance", each.distance)
    figure("lanes_clear", sum(training.boundary_distance(position) >= training.CLEARANCE
                              for position in rising["positions"]))
    figure("margin_ui", min(each.min() for each in margins.values()))
    training.plot_logic_training(loops, folder / "training.png", run_name)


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
        curve_job = pool.submit(zq_curve.measure, env)
        start_jobs = {temp: pool.submit(startup.operating_point, points[temp]) for temp in RAMP_TEMPERATURES}
        offsets_job = pool.submit(sampler.input_offsets, sampler_env)
        receiver_jobs = {temp: pool.submit(receiver_delay, points[temp]) for temp in RAMP_TEMPERATURES}
        start = startup.operating_point(env)
        free_run_env = replace(env, folder=env.folder / "free_run")
        free_run_env.folder.mkdir(parents=True, exist_ok=True)
        free_run_job = pool.submit(free_run.measure, free_run_env, start)
        dac = pi.measure_dac(env)
        corner_pieces = pi_model.build(env, start, dac)
        curve = curve_job.result()
        zq = curve.settled_codes()
        pulse_job = pool.submit(pulses.measure, env, zq, lane.FFE_POST_SLICES, env.folder / "pulses")
        table_jobs = {temp: pool.submit(point_table, points[temp], start_jobs[temp].result(), corner_pieces)
                      for temp in RAMP_TEMPERATURES}
        offsets, _ = offsets_job.result()
        receiver = {temp: job.result() for temp, job in receiver_jobs.items()}
        tables = {temp: job.result()[0] for temp, job in table_jobs.items()}
        pulse_run = pulse_job.result()
        try:
            blocked_bands, blocked_cpu = free_run_job.result()
        except free_run.FreeRunError as error:
            # the row then has no figure and fails; the other blocks are still measured
            print(f"band search on transistors: {error}", file=sys.stderr, flush=True)
            blocked_bands = None

    # what the model takes
    figure("zq_curve_pu_code", zq[0])
    figure("zq_curve_pd_code", zq[1])
    figure("zq_curve_cpu_seconds", curve.cpu_seconds)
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
    if blocked_bands is not None:
        free_run.report(blocked_bands, blocked_cpu)

    # statistical eye at 1e-12 with the samplers' common offset; a die's own offset is shown beside it
    # at the worst seed
    vref = VREF_FRACTION * env.vdd
    terms = model.Terms(sampler_offset=abs(mean_offset), phase_offsets=tuple(ring_offsets))
    model_pulses = pulse_run.pulses
    try:
        opening = model.openings(model_pulses, terms, vref)
    except model.ClosedEyeError as error:
        # no span of the eye is open at 1e-12, so the byte has nothing to train on and no margin
        figure("model_width_1e12_ui", 0.0)
        no_margin("the model's eye at the corner", error)
        figure("cpu_seconds", own_cpu_seconds())
        return
    figure("model_width_1e12_ui", opening.width / UI)
    try:
        worst = model.openings(model_pulses, dataclasses.replace(terms, sampler_offset=worst_offset), vref)
        figure("model_width_1e12_worst_sampler_ui", worst.width / UI)
    except model.ModelError as error:
        print(f"no width at the worst seed's sampler offset: {error}", file=sys.stderr, flush=True)

    # model description
    reference = logic_model.far_end_reference(model_pulses, terms.phase_offsets, opening.centre)
    figure("model_reference_ps", reference * 1e12)
    run_name = f"blocks at {env.corner}"
    description = describe(env.folder / DESCRIPTION, env, {
        "pulses": model_pulses, "zq": zq, "curve": curve.description(), "band": start.band,
        "band_frequencies": start.band_frequencies, "tables": tables, "receiver": receiver,
        "reference": reference, "bathtub": logic_model.bathtub_points(model_pulses, terms, vref, opening.centre),
        "offsets": list(offsets.values()), "terms": terms, "vref": vref, "opening": opening}, run_name)
    byte_model = logic_model.LogicModel.from_description(description)
    model.plot_bathtub(model_pulses, terms, vref, env.folder / "bathtub.png", run_name)

    # the model's own reference search through both ramps
    try:
        reference_ramps = training.ramp(byte_model.lanes(), byte_model.table, byte_model.drift_rows(),
                                        lane.DQS_CODE)
    except training.NoWindow as error:
        # the eye at 1e-12 is narrower than the sweep's coarse step, so the byte cannot be trained and
        # has no margin
        no_margin("training on the model", error)
        figure("cpu_seconds", own_cpu_seconds())
        return
    figure("reference_margin_ui", reference_ramps.margin)
    report_logic(description, byte_model, reference_ramps, env.folder, run_name)
    figure("cpu_seconds", own_cpu_seconds())
