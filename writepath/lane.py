import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from . import channel, codes, eye, model, prbs, pulses, spice, startup
from .bench import CLOCK_PERIOD, UI, Deck, crossings, figure, own_cpu_seconds
from .deck import REGISTER, SOLVER_OPTIONS, SOURCE_EDGE, Netlist

SLICES = 12
FFE_POST_SLICES = 1
# mid-tap, because a ring held at an end tap starts several ns late (doc/failures/interpolator-odd-quadrant-start.rst)
DQS_CODE = 32
DIVIDED_PERIOD = 2 * CLOCK_PERIOD
WORDS_START = 3e-9
COMPARE_START = 8e-9
CLOCK_RUN_STOP = 8e-9
# the words change half a divided period before their launch edge, and the divider started in its other
# state would put the edge half a period away
LAUNCH_TOLERANCE = DIVIDED_PERIOD / 8
SENT_BITS = 180
FLIGHT_TIME = 1.3e-9
AGGRESSOR_SEEDS = (0x25, 0x5A)

# near-pad alignment, bits sampled from LATENCY_LIMIT after the launching edge
LATENCY_LIMIT = 2e-9
ALIGNED_BITS = 48
NEAR_ERROR_FRACTION = 0.02

# the near pad's bit edge after the launching clk_div2 edge is this path to the driver slices' input,
# which moves by a few ps over the corners, plus the driver's and pad's delay, which the pulse run
# measures at the corner; the lane sets its aggressors from the sum and then reads the phase they had
# from its own near pad
SERIALISER_PATH = 647.6e-12

DESCRIPTION = "model.json"
GENERATOR = "python3 -m writepath lane"

# aggressor phase model
MODEL_SAMPLES = 64
PHASE_STEPS = 16
MODEL_SETTLE = 1e-9
MODEL_VREF_FRACTION = 0.273


PROBES = {
    "dq_far": "v(dq_far)", "vref": "v(vref)", "clk_rise": "v(clk_rise)", "clk_fall": "v(clk_fall)",
    "q_rise": "v(q_rise)", "q_fall": "v(q_fall)", "clk_div2": "v(clk_div2)", "dq_near": "v(dq_near)",
    "dqs_t_far": "v(dqs_t_far)", "dqs_c_far": "v(dqs_c_far)",
}
# each path has one supply a group of blocks
ENERGY_GROUPS = {"dq": ("pi", "clock", "ser", "driver"), "dqs": ("pi", "ser", "driver")}
PROBES.update({f"i_{path}_{group}": f"i(v{path}_{group})"
               for path, groups in ENERGY_GROUPS.items() for group in groups})
CLOCK_PROBES = {"clk_div2": "v(clk_div2)", "dq_ph0": "v(dq_ph0)"}

# the DQS receiver sits mid-byte, and each clock runs 160 um either way past four samplers at a 40 um
# lane pitch, on a wide upper-metal track of 2 ohm/um and 0.2 fF/um
SPINE_SEGMENTS = 4
SPINE_SEGMENT_OHMS = 80
SPINE_SEGMENT_FARADS = 8e-15


def pwl_levels(changes, vdd, invert=False):
    """PWL text of a level that takes each (time, bit) of changes with a source edge."""
    points = []
    level = None
    for time_at, bit in changes:
        value = vdd * ((1 - bit) if invert else bit)
        if level is None:
            points.append(f"0 {value:.4f}")
        elif value != level:
            points.append(f"{time_at:.5e} {level:.4f}")
            points.append(f"{time_at + SOURCE_EDGE:.5e} {value:.4f}")
        level = value
    return " ".join(points)


def register_schedule(first_edge, wire_bits):
    """Per output register, the (time, bit) of each word, changing half a divided period before its launch."""
    schedule = {register: [] for register in range(8)}
    for word in range(len(wire_bits) // 8):
        change = first_edge + (word - 0.5) * DIVIDED_PERIOD
        for register in range(8):
            schedule[register].append((change, int(wire_bits[8 * word + codes.WIRE_SLOT[register]])))
    return schedule


def clock_deck(env, dq_code, start):
    """DQ interpolator, divider and the serialisers' phase loads, from a stopped ring."""
    deck = Netlist(env, f"* interpolator and divider start, {env.corner}")
    deck.controls()
    deck.supply("dq")
    phases = deck.interpolator("dq", dq_code, "vdd_dq", start)
    deck.add("xdq_divider dq_ph0 rst clk_div2 vdd_dq 0 clock_divider",
             f"xdq_main tie_lo tie_lo tie_lo tie_lo {phases} tie_lo dq_main vdd_dq 0 ser4to1",
             f"xdq_post tie_lo tie_lo tie_lo tie_lo {phases} tie_hi dq_post vdd_dq 0 ser4to1")
    deck.transient(CLOCK_RUN_STOP, CLOCK_PROBES, "clock.dat")
    return deck.text()


def lane_deck(env, dq_code, zq, wire_bits, first_edge, aggressor_start, stop, start, data_file="lane.dat",
              sampler_farads=None, dqs_code=DQS_CODE):
    """The whole lane; with aggressor_start None both aggressors are held low, and with sampler_farads None
    the byte's other sampler clock inputs are sized from a run of the sampler at this corner."""
    deck = Netlist(env, f"* whole write lane, {env.corner}")
    deck.controls()
    deck.supply("rx")
    for bit in range(7):
        deck.static(f"zq_pu{bit}", (zq[0] >> bit) & 1)
        deck.static(f"zq_pd{bit}", (zq[1] >> bit) & 1)

    # zero-volt meters behind one path supply stop the transient under KLU, so each group has its own
    for path, groups in ENERGY_GROUPS.items():
        for group in groups:
            deck.supply(f"{path}_{group}")

    # dq path, output registers fed by the bench through 1 kohm, QN carries the bit
    phases = deck.interpolator("dq", dq_code, "vdd_dq_pi", start)
    deck.add("xdq_divider dq_ph0 rst clk_div2 vdd_dq_clock 0 clock_divider")
    for register, changes in register_schedule(first_edge, wire_bits).items():
        deck.add(f"vword{register} word_src{register} 0 pwl({pwl_levels(changes, env.vdd, invert=True)})",
                 f"rword{register} word_src{register} word{register} 1k",
                 f".ic v(word{register})={env.vdd * (1 - changes[0][1]):.4f}",
                 f"xregister{register} 0 vdd_dq_clock clk_div2 word{register} launch{register} {REGISTER}")
    launches = " ".join(f"launch{register}" for register in range(8))
    deck.add(f"xdq_ser2 {launches} clk_div2 stream0 stream1 stream2 stream3 vdd_dq_ser 0 ser2to1",
             f"xdq_main stream0 stream1 stream2 stream3 {phases} tie_lo dq_main vdd_dq_ser 0 ser4to1",
             f"xdq_post stream0 stream1 stream2 stream3 {phases} tie_hi dq_post vdd_dq_ser 0 ser4to1")
    slices(deck, "dq", "dq_main", "dq_post", FFE_POST_SLICES, "dq_near", "vdd_dq_driver")

    # dqs path, 1010 and 0101 from the same interpolator design at a fixed code
    phases = deck.interpolator("dqs", dqs_code, "vdd_dqs_pi", start)
    deck.add(f"xdqs_ser_t tie_hi tie_lo tie_hi tie_lo {phases} tie_lo dqs_t_data vdd_dqs_ser 0 ser4to1",
             f"xdqs_ser_c tie_lo tie_hi tie_lo tie_hi {phases} tie_lo dqs_c_data vdd_dqs_ser 0 ser4to1")
    slices(deck, "dqs_t", "dqs_t_data", "tie_lo", 0, "dqs_t_near", "vdd_dqs_driver")
    slices(deck, "dqs_c", "dqs_c_data", "tie_lo", 0, "dqs_c_near", "vdd_dqs_driver")

    # aggressors, bench PRBS through 40 ohm, aggressor_start sets bit 0's source edge
    count = int(stop / UI) + 2
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        if aggressor_start is None:
            source, level = "0", 0.0
        else:
            bits = prbs.prbs7(count, seed=seed)
            changes = [(aggressor_start + n * UI, int(bit)) for n, bit in enumerate(bits)]
            source, level = f"pwl({pwl_levels(changes, env.vdd)})", env.vdd * int(bits[0])
        deck.add(f"vaggr{index} aggr_src{index} 0 {source}",
                 f"raggr{index} aggr_src{index} a{index}_near 40",
                 f".ic v(a{index}_near)={level:.4f}",
                 f"xaggr{index}_pad_near a{index}_near 0 pad")

    # channel, pads and 48 ohm terminations
    deck.add("xchannel a1_near dq_near a2_near a1_far dq_far a2_far 0 channel",
             "xdqs_t_line dqs_t_near dqs_t_far 0 channel_line",
             "xdqs_c_line dqs_c_near dqs_c_far 0 channel_line")
    for net in ("a1_far", "a2_far", "dq_far", "dqs_t_far", "dqs_c_far"):
        deck.add(f"x{net}_pad {net} 0 pad", f"rterm_{net} {net} 0 48")

    # dram side
    deck.add("vvref vref_src 0 {0.273*vdd}", "rvref vref_src vref 1k", "cvref vref 0 2p",
             f".ic v(vref)={0.273 * env.vdd:.4f}",
             "xdqs_rx dqs_t_far dqs_c_far rx_clk_rise rx_clk_fall vdd_rx 0 dqs_receiver",
             "xsampler_rise dq_far vref clk_rise q_rise qb_rise vdd_rx 0 sampler",
             "xsampler_fall dq_far vref clk_fall q_fall qb_fall vdd_rx 0 sampler")
    if sampler_farads is None:
        # drift imports this module
        from .drift import sampler_clock_farads
        sampler_farads = sampler_clock_farads(env)
    for clock in ("clk_rise", "clk_fall"):
        byte_clock_load(deck, clock, 1, sampler_farads)
    deck.transient(stop, PROBES, data_file)
    return deck.text()


def byte_clock_load(deck, clock, samplers, sampler_farads):
    """The byte's spine on the receiver output rx_<clock>, whose far end on one arm is the net <clock>.

    The deck's own samplers hang on <clock>, and every other sampler clock input of the byte is a
    capacitor of sampler_farads at its place along the spine. A second sampler in the deck takes the
    place of the input at the far end of the other arm.
    """
    if samplers not in (1, 2):
        raise ValueError(f"{samplers} samplers on {clock}, the spine holds one or two")
    if not np.isfinite(sampler_farads) or not 0 < sampler_farads < 1e-13:
        raise ValueError(f"sampler clock input of {sampler_farads} F is not a clock input")
    inputs = {}
    for arm in ("a", "b"):
        previous = f"rx_{clock}"
        deck.add(f"cspine_{clock}_{arm}0 {previous} 0 {{{SPINE_SEGMENT_FARADS / 2:.4e}*cap_scale}}")
        for place in range(1, SPINE_SEGMENTS + 1):
            far = place == SPINE_SEGMENTS
            node = clock if arm == "a" and far else f"{clock}_{arm}{place}"
            farads = SPINE_SEGMENT_FARADS / 2 if far else SPINE_SEGMENT_FARADS
            deck.add(f"rspine_{clock}_{arm}{place} {previous} {node} {{{SPINE_SEGMENT_OHMS}*res_scale}}",
                     f"cspine_{clock}_{arm}{place} {node} 0 {{{farads:.4e}*cap_scale}}")
            inputs[node] = 1
            previous = node
    inputs[clock] -= 1
    inputs[f"{clock}_b{SPINE_SEGMENTS}"] -= samplers - 1
    for node, count in inputs.items():
        if count:
            deck.add(f"cinput_{node} {node} 0 {count * sampler_farads:.4e}")


def slice_groups(post_slices):
    """(select level, units) of the slice instances: the slices on the main stream, then those on the post stream.

    Slices with the same inputs are in parallel, so each group is one driver_slice instance whose units
    parameter multiplies its fingers and wire loads and divides its resistors; without mismatch it draws
    what that many separate slices draw (a DC check in tests/test_lane.py compares both to 0.1 %).
    """
    groups = [("tie_lo", SLICES - post_slices), ("tie_hi", post_slices)]
    return [(select, units) for select, units in groups if units]


def slices(deck, prefix, main, post, post_slices, pad, supply):
    pull_up = " ".join(f"zq_pu{bit}" for bit in range(7))
    pull_down = " ".join(f"zq_pd{bit}" for bit in range(7))
    for select, units in slice_groups(post_slices):
        deck.add(f"x{prefix}_slices_{select} {main} {post} {select} tie_hi {pull_up} {pull_down} "
                 f"{pad} {supply} 0 driver_slice units={units}")
    deck.add(f"x{prefix}_pad_near {pad} 0 pad")


class ZqSearch:
    """Bisection of each side's 7-bit code for 40 ohm, pad held at VDD/2 (DC)."""

    TARGET = 40.0

    def __init__(self, env):
        self.env = env
        self.measured = {}

    def impedance(self, side, code):
        if (side, code) not in self.measured:
            self.measured[side, code] = self.simulate(side, code)
        return self.measured[side, code]

    def simulate(self, side, code):
        env = self.env
        pull_up = " ".join(f"pu{bit}" for bit in range(7))
        pull_down = " ".join(f"pd{bit}" for bit in range(7))
        data = 1 if side == "pu" else 0
        lines = [f"* driver impedance, {side} code {code}", env.includes().rstrip(),
                 "vdd vdd 0 {vdd}", "vpad pad 0 {vdd/2}", f"vdata data 0 {data * env.vdd}",
                 "ven en 0 {vdd}", "vsel sel 0 0", "vpost post 0 0"]
        for bit in range(7):
            on = (code >> bit) & 1
            lines += [f"vpu{bit} pu{bit} 0 {on * data * env.vdd}",
                      f"vpd{bit} pd{bit} 0 {on * (1 - data) * env.vdd}"]
        lines.append(f"xslices data post sel en {pull_up} {pull_down} pad vdd 0 driver_slice units={SLICES}")
        lines += [".control", "op", "print i(vpad)", "echo DONE", ".endc", ".end"]
        values = spice.measures(Deck(env, f"zq_{side}_{code}", "\n".join(lines) + "\n").run())
        if not values.get("i(vpad)"):
            raise spice.SimulationError(f"zq deck {side} {code}: no pad current printed")
        return abs(env.vdd / 2 / values["i(vpad)"])

    def code(self, side):
        low, high = 0, 127
        while high - low > 1:
            middle = (low + high) // 2
            if self.impedance(side, middle) > self.TARGET:
                low = middle
            else:
                high = middle
        return min((low, high), key=lambda code: abs(self.impedance(side, code) - self.TARGET))

    def run(self):
        found = []
        for side in ("pu", "pd"):
            code = self.code(side)
            figure(f"zq_{side}_code", code)
            figure(f"zq_{side}_ohm", self.impedance(side, code))
            found.append(code)
        return tuple(found)


def zq_codes(env):
    """The ZQ search in a folder of its own, so that it can run beside the bench's other decks."""
    folder = env.folder / "zq"
    folder.mkdir(parents=True, exist_ok=True)
    return ZqSearch(replace(env, folder=folder)).run()


def sampler_strobes(waves, vdd, start):
    """Decision instants of both samplers in time order, with the bit each took."""
    times, bits = [], []
    for clock, output in (("clk_rise", "q_rise"), ("clk_fall", "q_fall")):
        edges = crossings(waves["time"], waves[clock], vdd / 2)
        edges = edges[(edges > start) & (edges + codes.SAMPLER_READ_DELAY < waves["time"][-1])]
        read = np.interp(edges + codes.SAMPLER_READ_DELAY, waves["time"], waves[output])
        times.append(edges)
        bits.append((read > vdd / 2).astype(int))
    times, bits = np.concatenate(times), np.concatenate(bits)
    order = np.argsort(times)
    return times[order], bits[order]


def settled_divided_edges(waves, vdd):
    """Rising clk_div2 edges in the last 2 ns of a clock run's length, where the ring has locked."""
    edges = crossings(waves["time"], waves["clk_div2"], vdd / 2)
    return edges[edges > CLOCK_RUN_STOP - 2e-9]


def divided_edge(env, dq_code, start, name):
    """First clk_div2 rising edge after the clock run has settled."""
    deck = Deck(env, name, clock_deck(env, dq_code, start))
    deck.run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(env.folder / "clock.dat", list(CLOCK_PROBES))
    edges = settled_divided_edges(waves, env.vdd)
    if len(edges) < 2:
        raise spice.SimulationError(f"{name} run: clk_div2 does not toggle after start-up")
    period = float(np.median(np.diff(edges)))
    if abs(period - DIVIDED_PERIOD) > 0.02 * DIVIDED_PERIOD:
        raise spice.SimulationError(f"{name} run: clk_div2 period {period * 1e12:.1f} ps, ring not locked")
    figure(f"{name}_cpu_seconds", deck.cpu_seconds)
    return float(edges[0])


def check_launch(waves, expected, vdd, name):
    """The run's own first settled clk_div2 edge against the one its word schedule was built on."""
    edges = settled_divided_edges(waves, vdd)
    if edges.size == 0:
        raise spice.SimulationError(f"{name} run: clk_div2 does not toggle after start-up")
    # the schedule only needs the edge modulo a divided period
    error = float((edges[0] - expected + DIVIDED_PERIOD / 2) % DIVIDED_PERIOD - DIVIDED_PERIOD / 2)
    figure(f"{name}_launch_error_ps", error * 1e12)
    if abs(error) > LAUNCH_TOLERANCE:
        raise spice.SimulationError(f"{name} run: first clk_div2 edge {error * 1e12:+.1f} ps from the one "
                                    f"its words were scheduled on")
    return error


def words_start(first_edge):
    """The clk_div2 edge that launches word 0, the first one after WORDS_START."""
    return first_edge - np.floor((first_edge - WORDS_START) / DIVIDED_PERIOD) * DIVIDED_PERIOD


def circular_mean(position):
    """Mean of positions in UI modulo one UI, in [0, 1)."""
    return float(np.angle(np.mean(np.exp(2j * np.pi * np.asarray(position)))) / (2 * np.pi)) % 1.0


def strobe_offset(waves, opening, vdd):
    """Mean position of the strobes against the eye centre, in UI (positive: strobes late)."""
    times, _ = sampler_strobes(waves, vdd, COMPARE_START)
    offset = (times - opening.delay_s) / UI - opening.centre_ui
    return (circular_mean(offset) + 0.5) % 1.0 - 0.5


def launch_to_pad(time, near, wire_bits, launch, min_compared=ALIGNED_BITS):
    """Time from the edge that launches word 0 to the start of bit 0 at the near pad.

    The UI fraction comes from the pad's edges and the whole UIs from aligning the bits sampled
    mid-UI with the sent stream, from LATENCY_LIMIT on, where every sample carries sent data.
    """
    time, near = np.asarray(time, dtype=float), np.asarray(near, dtype=float)
    if time.size != near.size or time.size < 2 or not np.all(np.isfinite(near)):
        raise ValueError("near-pad waveform missing or malformed")
    window = time > launch + LATENCY_LIMIT
    if not window.any():
        raise ValueError("near-pad waveform ends before the latency limit")
    low, high = np.percentile(near[window], [5, 95])
    middle = (low + high) / 2
    edges = np.concatenate([crossings(time[window], near[window], middle, rising)
                            for rising in (True, False)])
    if edges.size < 16:
        raise ValueError(f"{edges.size} edges at the near pad, the driver does not switch")
    fraction = circular_mean((edges - launch) / UI)

    first = int(np.ceil(LATENCY_LIMIT / UI))
    last = int(np.floor((time[-1] - launch) / UI - fraction - 1))
    slots = np.arange(first, last + 1)
    sampled = np.interp(launch + (slots + fraction + 0.5) * UI, time, near) > middle
    try:
        found = prbs.compare(wire_bits, sampled.astype(int), max_delay=0, min_delay=-first,
                             min_compared=min_compared)
    except prbs.BitStreamError as error:
        raise ValueError(f"near pad: {error}") from None
    if found.errors > NEAR_ERROR_FRACTION * found.bits:
        raise ValueError(f"near pad: {found.errors} of {found.bits} bits differ from the sent stream "
                         f"at the best alignment")
    return (first + found.delay + fraction) * UI


def receiver_delay(waves, vdd, start):
    """Median time from the last DQS differential crossing at the far pads to each rising edge of clk_rise."""
    time = waves["time"]
    difference = waves["dqs_t_far"] - waves["dqs_c_far"]
    strobes = np.sort(np.concatenate([crossings(time, difference, 0.0, rising) for rising in (True, False)]))
    clocks = crossings(time, waves["clk_rise"], vdd / 2)
    clocks = clocks[clocks > start]
    if strobes.size == 0 or not np.any(clocks > strobes[0]):
        raise ValueError("no clk_rise edge after a DQS crossing")
    clocks = clocks[clocks > strobes[0]]
    before = strobes[np.searchsorted(strobes, clocks) - 1]
    return float(np.median(clocks - before))


def superpose(step_time, step, bits, offset, length):
    """Response on the model grid (MODEL_SAMPLES a UI) to a 0/1 source taking bits each UI from sample offset."""
    step_time, step = np.asarray(step_time, dtype=float), np.asarray(step, dtype=float)
    if step_time.size != step.size or step.size < 2 or not np.all(np.isfinite(step)):
        raise ValueError("step response missing or malformed")
    if np.any(np.diff(step_time) <= 0):
        raise ValueError("step response time does not increase")
    grid = np.arange(length) * UI / MODEL_SAMPLES
    response = np.interp(grid, step_time, step, left=0.0, right=step[-1])
    levels = np.asarray(bits, dtype=float)
    index = offset + np.arange(levels.size) * MODEL_SAMPLES
    keep = index < length
    changes = np.zeros(length)
    changes[index[keep]] = np.diff(np.concatenate([[0.0], levels]))[keep]
    return fftconvolve(changes, response)[:length]


def worst_phase(phases, heights):
    """The phase of the lowest height, the earliest on a tie."""
    if len(phases) != len(heights) or not len(phases):
        raise ValueError("phases and heights differ in length or are empty")
    return phases[int(np.argmin(heights))]


def aggressor_phases(steps, victim_bits, aggressor_bits, phase_steps=PHASE_STEPS):
    """Model eye height (mV, 1 V sources) at each aggressor phase from 0 to 1 UI after the victim.

    The victim and both aggressors are superposed from the channel's step responses in the lane's loads,
    each aggressor's bit n switching phase UI after the victim's bit n at the near end.
    """
    length = (len(victim_bits) + 1) * MODEL_SAMPLES
    time = np.arange(length) * UI / MODEL_SAMPLES
    victim = superpose(steps["time"], steps["victim"], victim_bits, 0, length)
    reference = steps["victim"][-1] / 2
    heights = {}
    for step in range(phase_steps):
        shift = step * MODEL_SAMPLES // phase_steps
        total = victim + sum(superpose(steps["time"], steps[name], bits, shift, length)
                             for name, bits in zip(("a1", "a2"), aggressor_bits))
        heights[shift / MODEL_SAMPLES] = eye.measure(time, total, victim_bits, UI, reference,
                                                     MODEL_SETTLE).height_mv
    return heights


def pad_lag(steps):
    """Delay from a source's step to its near pad crossing half the pad's settled level."""
    edges = crossings(steps["time"], steps["near"], steps["near"][-1] / 2)
    if edges.size == 0:
        raise ValueError("the near-pad step does not cross half its level")
    return float(edges[0])


def model_aggressor_phase(env, victim_bits):
    """Aggressor phase that closes the model eye most, and the near-pad lag of a 40 ohm source."""
    steps = channel.lane_steps(env.folder / "channel", env.includes(), SOURCE_EDGE)
    aggressor_bits = [prbs.prbs7(len(victim_bits), seed=seed) for seed in AGGRESSOR_SEEDS]
    heights = aggressor_phases(steps, victim_bits, aggressor_bits)
    phase = worst_phase(list(heights), list(heights.values()))
    figure("model_eye_height_aligned_mv", heights[0.0] * env.vdd)
    figure("model_eye_height_worst_mv", heights[phase] * env.vdd)
    return phase, pad_lag(steps)


def lane_run(env, name, code, zq, wire_bits, launch, aggressor_start, stop, start, sampler_farads,
             dqs_code=DQS_CODE):
    deck = Deck(env, name, lane_deck(env, code, zq, wire_bits, launch, aggressor_start, stop, start,
                                     f"{name}.dat", sampler_farads, dqs_code))
    deck.run(fallback=SOLVER_OPTIONS)
    figure(f"{name}_cpu_seconds", deck.cpu_seconds)
    return deck, spice.read_wrdata(env.folder / f"{name}.dat", list(PROBES))


def corner_temperature(env):
    """The temperature that the corner's header sets, C."""
    found = re.search(r"^\.temp\s+(\S+)", Path(env.header).read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise spice.SimulationError(f"{env.header} sets no temperature")
    return float(found.group(1))


def corner_model(env, pool):
    """The model of this corner from the bench's own block runs, as the logic reads it: the corner's
    code-to-phase table and receiver delay held at every temperature, because the logic runs here at
    the corner's temperature alone."""
    from . import blocks, logic_model, pi, pi_model, sampler, zq_curve

    def folder(name):
        path = env.folder / name
        path.mkdir(parents=True, exist_ok=True)
        return replace(env, folder=path)

    curve_job = pool.submit(zq_curve.measure, env)
    receiver_job = pool.submit(blocks.receiver_delay, folder("receiver"))
    offsets_job = pool.submit(sampler.input_offsets, folder("sampler"))
    start = startup.operating_point(env)
    pieces = pi_model.build(env, start, pi.measure_dac(env))
    table = pi_model.table(pieces)
    curve = curve_job.result()
    zq = curve.settled_codes()
    pulse_run = pulses.measure(env, zq, FFE_POST_SLICES, env.folder / "pulses")
    receiver = receiver_job.result()
    offsets, _ = offsets_job.result()

    _, mean_offset, _ = sampler.statistics(offsets.values())
    terms = model.Terms(sampler_offset=abs(mean_offset), phase_offsets=tuple(pieces.ring_offsets))
    vref = MODEL_VREF_FRACTION * env.vdd
    opening = model.openings(pulse_run.pulses, terms, vref)
    reference = logic_model.far_end_reference(pulse_run.pulses, terms.phase_offsets, opening.centre)
    figure("receiver_delay_ps", receiver * 1e12)
    figure("model_reference_ps", reference * 1e12)
    figure("model_width_1e12_ui", opening.width / UI)
    description = logic_model.description(GENERATOR, f"lane at {env.corner}", env.corner, env.vdd, {
        "pulses": pulse_run.pulses, "zq": zq, "curve": curve.description(), "band": start.band,
        "band_frequencies": start.band_frequencies, "tables": {temp: table for temp in logic_model.TEMPERATURES},
        "receiver": {temp: receiver for temp in logic_model.TEMPERATURES}, "reference": reference,
        "bathtub": logic_model.bathtub_points(pulse_run.pulses, terms, vref, opening.centre),
        "offsets": list(offsets.values()), "terms": terms, "vref": vref, "opening": opening,
        "skews": blocks.lane_skews()})
    (env.folder / DESCRIPTION).write_text(json.dumps(description, indent=1) + "\n")
    return description, start, pulse_run


def pad_delay_estimate(pulse_run):
    """The launch-to-pad time that the counted run's aggressors are set from, s."""
    return SERIALISER_PATH + pulse_run.pad_delays["victim"]


def achieved_phase(phase, estimate, pad_delay):
    """The aggressor phase of a run whose aggressors were set from an estimate of its launch-to-pad time,
    UI from 0 to 1: a victim that reaches its near pad later than the estimate sees its aggressors
    earlier."""
    return float((phase + (estimate - pad_delay) / UI) % 1.0)


def run(env):
    from . import logic, logic_model

    wire_bits = sent_bits()
    # one queue of small decks beside the start point and the interpolator's block decks, because the
    # sampler's offset search runs two decks of its own
    pool = ThreadPoolExecutor(max_workers=1)
    aggressors = pool.submit(model_aggressor_phase, env, wire_bits)
    description, start, pulse_run = corner_model(env, pool)
    phase, lag = aggressors.result()

    # the logic around this corner's model
    temperature = corner_temperature(env)
    loops = logic.close_loops(description, env.folder / "logic", temperature)
    zq = (loops["zq_pu"], loops["zq_pd"])
    code, dqs_code = loops["codes"][0], loops["dqs_code"]
    figure("rtl_zq_pu_code", zq[0])
    figure("rtl_zq_pd_code", zq[1])
    figure("rtl_band", loops["band"])
    figure("logic_cpu_seconds", loops["cpu_seconds"])
    if loops["zq_timeout"]:
        raise spice.SimulationError("the logic's ZQ search timed out around the model")
    if loops["band"] != start.band:
        start = replace(start, band=loops["band"])
    byte_model = logic_model.LogicModel.from_description(description)
    predicted = byte_model.offset(0, dqs_code, loops["positions"][0], temperature)
    figure("model_strobe_offset_ui", predicted / UI)
    figure("model_beat", byte_model.beat(predicted))
    if zq != tuple(description["zq_codes"]):
        pulse_run = pulses.measure(env, zq, FFE_POST_SLICES, env.folder / "pulses_rtl")

    # counted run at the logic's codes, aggressors at the model's worst phase
    first_edge = divided_edge(env, code, start, "clock0")
    launch = words_start(first_edge)
    stop = launch + SENT_BITS * UI + FLIGHT_TIME
    from .drift import sampler_clock_farads
    sampler_farads = sampler_clock_farads(env)
    estimate = pad_delay_estimate(pulse_run)
    aggressor_start = launch + estimate - lag + phase * UI
    deck, waves = lane_run(env, "lane", code, zq, wire_bits, launch, aggressor_start, stop, start, sampler_farads,
                           dqs_code)
    check_launch(waves, first_edge, env.vdd, "lane")
    pad_delay = launch_to_pad(waves["time"], waves["dq_near"], wire_bits, launch)
    figure("model_aggressor_phase_ui", phase)
    phase = achieved_phase(phase, estimate, pad_delay)
    result = compare_bits(waves, wire_bits, env.vdd)
    opening = measure_eye(waves, wire_bits)

    figure("dq_code", code)
    figure("dqs_code", dqs_code)
    figure("launch_to_pad_ps", pad_delay * 1e12)
    figure("receiver_delay_lane_ps", receiver_delay(waves, env.vdd, COMPARE_START) * 1e12)
    figure("aggressor_phase_ui", phase)
    figure("errors", result.errors)
    figure("bits", result.bits)
    if opening is not None:
        measured = strobe_offset(waves, opening, env.vdd)
        figure("strobe_offset_ui", measured)
        figure("strobe_offset_model_error_ps", ((measured - predicted / UI + 0.5) % 1.0 - 0.5) * UI * 1e12)
        figure("eye_height_mv", opening.height_mv)
        figure("eye_width_ui", opening.width_ui)
        figure("eye_least_height_mv", opening.least_height_mv)
        plot_eye(env.corner, phase, opening, env.folder / "eye.png")
    report_energy(env, waves)
    compare_model(env, pulse_run, wire_bits, phase, opening)
    pool.shutdown()
    figure("cpu_seconds_per_bit", deck.cpu_seconds / result.bits)
    figure("cpu_seconds", own_cpu_seconds())
    return waves, opening


def compare_model(env, pulse_run, wire_bits, phase, opening):
    """The model's noise-free eye from the pulses at the lane's codes, beside the lane's own.

    The model's eye takes the lane's bits, its aggressors at the lane's phase and VREF at its nominal
    level; the serialiser's phase offsets are left at zero here, because the lane runs no block decks
    of the interpolator.
    """
    for name, value in pulses.figures(pulse_run).items():
        figure(name, value)
    if opening is None:
        raise spice.SimulationError("the lane's eye is closed, so the model has nothing to be compared with")
    aggressor_bits = [prbs.prbs7(len(wire_bits), seed=seed) for seed in AGGRESSOR_SEEDS]
    model_pulses = replace(pulse_run.pulses, baseline=pulse_run.baseline)
    found = model.noise_free_eye(model_pulses, wire_bits, aggressor_bits, model.Terms(aggressor_phase=phase),
                                 MODEL_VREF_FRACTION * env.vdd)
    figure("model_eye_height_mv", found.height_mv)
    figure("model_eye_width_ui", found.width_ui)
    figure("model_eye_least_height_mv", found.least_height_mv)
    figure("model_height_error_pct", relative_error(found.height_mv, opening.height_mv))
    figure("model_width_error_pct", relative_error(found.width_ui, opening.width_ui))
    figure("model_least_height_error_pct", relative_error(found.least_height_mv, opening.least_height_mv))
    plot_model_eye(env.corner, opening, found.eye, env.folder / "eye_model.png")


def relative_error(model_value, lane_value):
    """Magnitude of the model's difference from the lane, in percent of the lane's figure."""
    if not lane_value > 0:
        raise ValueError(f"lane figure {lane_value} is not positive")
    return 100 * abs(model_value - lane_value) / lane_value


def compare_bits(waves, wire_bits, vdd):
    _, received = sampler_strobes(waves, vdd, COMPARE_START)
    return prbs.compare(wire_bits, received, max_delay=0, min_delay=len(received) - len(wire_bits))


def measure_eye(waves, wire_bits):
    """The eye at the sampler input, or None (said on stderr) where it is closed."""
    try:
        return eye.measure(waves["time"], waves["dq_far"], wire_bits, UI, waves["vref"], COMPARE_START)
    except eye.ClosedEyeError as error:
        print(f"eye at the sampler input is closed: {error}", file=sys.stderr, flush=True)
        return None


def energy(waves, vdd, start=COMPARE_START):
    """Energy a bit (J) with DQS at one eighth, each path's supply power (W) and each group's energy a bit."""
    window = waves["time"] > start
    time = waves["time"][window]
    if time.size < 2:
        raise ValueError("no supply current after the start of the compared bits")
    span = time[-1] - time[0]

    def power(probe):
        return -vdd * np.trapezoid(waves[probe][window], time) / span

    paths, groups = {}, {}
    for path, names in ENERGY_GROUPS.items():
        share = 1.0 if path == "dq" else 1 / 8
        parts = {name: power(f"i_{path}_{name}") for name in names}
        paths[path] = sum(parts.values())
        for name, value in parts.items():
            groups[name] = groups.get(name, 0.0) + value * share * UI
    total = (paths["dq"] + paths["dqs"] / 8) * UI
    return total, paths, groups


def report_energy(env, waves):
    total, paths, groups = energy(waves, env.vdd)
    figure("energy_pj_bit", total * 1e12)
    figure("dq_power_mw", paths["dq"] * 1e3)
    figure("dqs_power_mw", paths["dqs"] * 1e3)
    for name, value in groups.items():
        figure(f"energy_{name}_pj_bit", value * 1e12)


def plot_eye(corner, phase, opening, path, generator="python3 -m writepath lane"):
    aggressors = "aggressors active" if phase is None else f"aggressors {phase:.3f} UI late"
    eye.plot(opening, path, title=f"Lane at {corner}, DRAM sampler input, {aggressors}, schematic\n"
                                  f"generated by {generator}")


def plot_model_eye(corner, opening, model_eye, path, generator="python3 -m writepath lane"):
    eye.plot_pair((opening, model_eye), ("transistor lane", "model, noise-free, from the lane's pulses"), path,
                  f"Lane and model at {corner}, DRAM sampler input, aggressors active, schematic\n"
                  f"generated by {generator}")


def model_eye_recorded(folder, corner, vdd, path):
    """The lane's eye beside the model's from a finished lane run folder, as the bench draws them."""
    folder = Path(folder)
    waves = spice.read_wrdata(folder / "lane.dat", list(PROBES))
    wire_bits = sent_bits()
    opening = measure_eye(waves, wire_bits)
    if opening is None:
        raise SystemExit(f"{folder}: the eye is closed, nothing to plot")
    logged = (folder / "command.log").read_text()
    found = re.search(r"^aggressor_phase_ui = (\S+)$", logged, flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"{folder}: command.log gives no aggressor phase")
    plan = pulses.schedule(pulses.CHECK_BITS)
    check_bits = prbs.prbs7(pulses.CHECK_BITS)
    check_aggressors = [prbs.prbs7(pulses.CHECK_BITS, seed=seed) for seed in AGGRESSOR_SEEDS]
    pulse_waves = spice.read_wrdata(folder / "pulses" / "pulses.dat", list(pulses.PROBES))
    pulse_run = pulses.analyse(pulse_waves, plan, check_bits, check_aggressors)
    aggressor_bits = [prbs.prbs7(len(wire_bits), seed=seed) for seed in AGGRESSOR_SEEDS]
    model_eye = model.noise_free_eye(pulse_run.pulses, wire_bits, aggressor_bits,
                                     model.Terms(aggressor_phase=float(found.group(1))), MODEL_VREF_FRACTION * vdd)
    plot_model_eye(corner, opening, model_eye.eye, path,
                   generator="python3 -m writepath.lane model from a lane run folder")


def sent_bits():
    """The PRBS7 stream of the lane's output registers, longer than the run so no word runs short."""
    return prbs.prbs7(SENT_BITS + 2 * 127)


def plot_recorded(folder, corner, path):
    """Eye plot of a finished lane run folder, as the bench draws it."""
    waves = spice.read_wrdata(Path(folder) / "lane.dat", list(PROBES))
    opening = measure_eye(waves, sent_bits())
    if opening is None:
        raise SystemExit(f"{folder}: the eye is closed, nothing to plot")
    plot_eye(corner, None, opening, path, generator="python3 -m writepath.lane from a lane run folder")


if __name__ == "__main__":
    if sys.argv[1] == "model":
        model_eye_recorded(sys.argv[2], sys.argv[3], float(sys.argv[4]), sys.argv[5])
    else:
        plot_recorded(sys.argv[1], sys.argv[2], sys.argv[3])
