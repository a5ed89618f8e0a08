import sys
from pathlib import Path

import numpy as np

from . import codes, eye, prbs, spice, startup
from .bench import CLOCK_PERIOD, UI, Deck, figure
from .deck import REGISTER, SOLVER_OPTIONS, SOURCE_EDGE, Netlist

SLICES = 12
FFE_POST_SLICES = 1
DQS_CODE = 0
DIVIDED_PERIOD = 2 * CLOCK_PERIOD
WORDS_START = 3e-9
COMPARE_START = 8e-9
CLOCK_RUN_STOP = 8e-9
SENT_BITS = 300
FLIGHT_TIME = 1.3e-9
CENTRE_TOLERANCE_UI = 0.15
AGGRESSOR_SEEDS = (0x25, 0x5A)


PROBES = {
    "dq_far": "v(dq_far)", "vref": "v(vref)", "clk_rise": "v(clk_rise)", "clk_fall": "v(clk_fall)",
    "q_rise": "v(q_rise)", "q_fall": "v(q_fall)", "clk_div2": "v(clk_div2)", "dq_near": "v(dq_near)",
    "i_dq": "i(vdq)", "i_dqs": "i(vdqs)",
}
CLOCK_PROBES = {"clk_div2": "v(clk_div2)", "dq_ph0": "v(dq_ph0)"}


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


def lane_deck(env, dq_code, zq, wire_bits, first_edge, aggressor_start, stop, start):
    deck = Netlist(env, f"* whole write lane, {env.corner}")
    deck.controls()
    for name in ("dq", "dqs", "rx"):
        deck.supply(name)
    for bit in range(7):
        deck.static(f"zq_pu{bit}", (zq[0] >> bit) & 1)
        deck.static(f"zq_pd{bit}", (zq[1] >> bit) & 1)

    # dq path, output registers fed by the bench through 1 kohm, QN carries the bit
    phases = deck.interpolator("dq", dq_code, "vdd_dq", start)
    deck.add("xdq_divider dq_ph0 rst clk_div2 vdd_dq 0 clock_divider")
    for register, changes in register_schedule(first_edge, wire_bits).items():
        deck.add(f"vword{register} word_src{register} 0 pwl({pwl_levels(changes, env.vdd, invert=True)})",
                 f"rword{register} word_src{register} word{register} 1k",
                 f"xregister{register} 0 vdd_dq clk_div2 word{register} launch{register} {REGISTER}")
    launches = " ".join(f"launch{register}" for register in range(8))
    deck.add(f"xdq_ser2 {launches} clk_div2 stream0 stream1 stream2 stream3 vdd_dq 0 ser2to1",
             f"xdq_main stream0 stream1 stream2 stream3 {phases} tie_lo dq_main vdd_dq 0 ser4to1",
             f"xdq_post stream0 stream1 stream2 stream3 {phases} tie_hi dq_post vdd_dq 0 ser4to1")
    slices(deck, "dq", "dq_main", "dq_post", FFE_POST_SLICES, "dq_near", "vdd_dq")

    # dqs path, 1010 and 0101 from the same interpolator design at a fixed code
    phases = deck.interpolator("dqs", DQS_CODE, "vdd_dqs", start)
    deck.add(f"xdqs_ser_t tie_hi tie_lo tie_hi tie_lo {phases} tie_lo dqs_t_data vdd_dqs 0 ser4to1",
             f"xdqs_ser_c tie_lo tie_hi tie_lo tie_hi {phases} tie_lo dqs_c_data vdd_dqs 0 ser4to1")
    slices(deck, "dqs_t", "dqs_t_data", "tie_lo", 0, "dqs_t_near", "vdd_dqs")
    slices(deck, "dqs_c", "dqs_c_data", "tie_lo", 0, "dqs_c_near", "vdd_dqs")

    # aggressors, bench PRBS through 40 ohm on the victim's bit grid
    count = int(stop / UI) + 2
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        bits = prbs.prbs7(count, seed=seed)
        changes = [(aggressor_start + n * UI, int(bit)) for n, bit in enumerate(bits)]
        deck.add(f"vaggr{index} aggr_src{index} 0 pwl({pwl_levels(changes, env.vdd)})",
                 f"raggr{index} aggr_src{index} a{index}_near 40",
                 f"xaggr{index}_pad_near a{index}_near 0 pad")

    # channel, pads and 48 ohm terminations
    deck.add("xchannel a1_near dq_near a2_near a1_far dq_far a2_far 0 channel",
             "xdqs_t_line dqs_t_near dqs_t_far 0 channel_line",
             "xdqs_c_line dqs_c_near dqs_c_far 0 channel_line")
    for net in ("a1_far", "a2_far", "dq_far", "dqs_t_far", "dqs_c_far"):
        deck.add(f"x{net}_pad {net} 0 pad", f"rterm_{net} {net} 0 48")

    # dram side
    deck.add("vvref vref_src 0 {0.273*vdd}", "rvref vref_src vref 1k", "cvref vref 0 2p",
             "xdqs_rx dqs_t_far dqs_c_far clk_rise clk_fall vdd_rx 0 dqs_receiver",
             "xsampler_rise dq_far vref clk_rise q_rise qb_rise vdd_rx 0 sampler",
             "xsampler_fall dq_far vref clk_fall q_fall qb_fall vdd_rx 0 sampler")
    deck.transient(stop, PROBES, "lane.dat")
    return deck.text()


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


def crossings(time, volts, level, rising=True):
    """Times at which a waveform crosses a level, by linear interpolation."""
    volts = np.asarray(volts) - level
    if rising:
        index = np.nonzero((volts[:-1] < 0) & (volts[1:] >= 0))[0]
    else:
        index = np.nonzero((volts[:-1] > 0) & (volts[1:] <= 0))[0]
    fraction = volts[index] / (volts[index] - volts[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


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


def divided_edge(env, dq_code, start):
    """First clk_div2 rising edge after the clock run has settled."""
    deck = Deck(env, "clock", clock_deck(env, dq_code, start))
    deck.run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(env.folder / "clock.dat", list(CLOCK_PROBES))
    edges = crossings(waves["time"], waves["clk_div2"], env.vdd / 2)
    edges = edges[edges > CLOCK_RUN_STOP - 2e-9]
    if len(edges) < 2:
        raise spice.SimulationError("clock run: clk_div2 does not toggle after start-up")
    period = float(np.median(np.diff(edges)))
    if abs(period - DIVIDED_PERIOD) > 0.02 * DIVIDED_PERIOD:
        raise spice.SimulationError(f"clock run: clk_div2 period {period * 1e12:.1f} ps, ring not locked")
    figure("clock_run_cpu_seconds", deck.cpu_seconds)
    return float(edges[0])


def strobe_offset(waves, opening, vdd):
    """Mean position of the strobes against the eye centre, in UI (positive: strobes late)."""
    times, _ = sampler_strobes(waves, vdd, COMPARE_START)
    position = (times - opening.delay_s) / UI
    offset = position - opening.centre_ui
    return float(np.angle(np.mean(np.exp(2j * np.pi * offset))) / (2 * np.pi))


def run(env):
    zq = ZqSearch(env).run()
    start = startup.operating_point(env)
    code = codes.initial_dq_code(DQS_CODE, env.corner)
    first_edge = divided_edge(env, code, start)
    wire_bits = sent_bits()

    # a second run, re-centred on the measured eye, only where the first one has errors
    for attempt in range(2):
        words_start = first_edge - np.floor((first_edge - WORDS_START) / DIVIDED_PERIOD) * DIVIDED_PERIOD
        stop = words_start + SENT_BITS * UI + FLIGHT_TIME
        aggressor_start = words_start + codes.LAUNCH_TO_PAD[env.corner]
        deck = Deck(env, f"lane{attempt}", lane_deck(env, code, zq, wire_bits, words_start,
                                                     aggressor_start, stop, start))
        deck.run(fallback=SOLVER_OPTIONS)
        waves = spice.read_wrdata(env.folder / "lane.dat", list(PROBES))
        result = compare_bits(waves, wire_bits, env.vdd)
        opening = measure_eye(waves, wire_bits)
        if opening is None:
            break
        offset = strobe_offset(waves, opening, env.vdd)
        figure(f"lane{attempt}_strobe_offset_ui", offset)
        if result.errors == 0 or abs(offset) <= CENTRE_TOLERANCE_UI:
            break
        move = int(round(offset * UI / codes.STEP))
        code = (code + move) % 256
        first_edge += move * codes.STEP

    figure("dq_code", code)
    figure("dqs_code", DQS_CODE)
    figure("errors", result.errors)
    figure("bits", result.bits)
    if opening is not None:
        figure("eye_height_mv", opening.height_mv)
        figure("eye_width_ui", opening.width_ui)
        plot_eye(env.corner, opening, env.folder / "eye.png")
    report_energy(env, waves)
    figure("cpu_seconds_per_bit", deck.cpu_seconds / result.bits)
    return waves, opening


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


def report_energy(env, waves):
    window = waves["time"] > COMPARE_START
    time = waves["time"][window]
    span = time[-1] - time[0]
    dq_power = -env.vdd * np.trapezoid(waves["i_dq"][window], time) / span
    dqs_power = -env.vdd * np.trapezoid(waves["i_dqs"][window], time) / span
    figure("energy_pj_bit", (dq_power + dqs_power / 8) * UI * 1e12)
    figure("dq_power_mw", dq_power * 1e3)
    figure("dqs_power_mw", dqs_power * 1e3)


def plot_eye(corner, opening, path, generator="python3 -m writepath lane"):
    eye.plot(opening, path, title=f"Lane at {corner}, DRAM sampler input, aggressors active, schematic\n"
                                  f"generated by {generator}")


def sent_bits():
    """The PRBS7 stream of the lane's output registers, longer than the run so no word runs short."""
    return prbs.prbs7(SENT_BITS + 2 * 127)


def plot_recorded(folder, corner, path):
    """Eye plot of a finished lane run folder, as the bench draws it."""
    waves = spice.read_wrdata(Path(folder) / "lane.dat", list(PROBES))
    opening = measure_eye(waves, sent_bits())
    if opening is None:
        raise SystemExit(f"{folder}: the eye is closed, nothing to plot")
    plot_eye(corner, opening, path, generator="python3 -m writepath.lane from a lane run folder")


if __name__ == "__main__":
    plot_recorded(sys.argv[1], sys.argv[2], sys.argv[3])
