from pathlib import Path

import numpy as np
import pytest

from writepath import codes, lane, prbs, spice
from writepath.bench import UI


def test_tap_holds_across_each_quadrant_boundary():
    for boundary in (64, 128, 192):
        assert codes.split(boundary - 1)[1] == codes.split(boundary)[1]
        assert codes.split(boundary)[0] == codes.split(boundary - 1)[0] + 1


def test_tap_runs_backwards_in_even_quadrants():
    assert codes.split(0) == (0, 63)
    assert codes.split(63) == (0, 0)
    assert codes.split(64) == (1, 0)
    assert codes.split(255) == (3, 63)
    assert codes.split(192) == (3, 0)
    assert codes.split(255)[1] == codes.split(0)[1]


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        codes.split(256)
    with pytest.raises(ValueError):
        codes.split(-1)


def test_dac_level_spans_0195_vdd_about_mid_supply():
    vdd = 0.7
    assert codes.dac_level(63, vdd) - codes.dac_level(0, vdd) == pytest.approx(0.188 * vdd)
    assert (codes.dac_level(31, vdd) + codes.dac_level(32, vdd)) / 2 == pytest.approx(vdd / 2)


def test_crossings_find_rising_and_falling_edges():
    time = np.linspace(0, 1e-9, 1001)
    volts = np.where((time > 0.2e-9) & (time < 0.6e-9), 0.7, 0.0)
    rising = lane.crossings(time, volts, 0.35, rising=True)
    falling = lane.crossings(time, volts, 0.35, rising=False)
    assert rising == pytest.approx([0.2005e-9], abs=1e-12)
    assert falling == pytest.approx([0.5995e-9], abs=1e-12)


def test_register_schedule_puts_each_wire_slot_on_its_register():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 0])
    schedule = lane.register_schedule(1e-9, bits)
    assert [bit for _, bit in schedule[0]] == [1, 0]
    assert [bit for _, bit in schedule[7]] == [1, 0]
    assert [bit for _, bit in schedule[1]] == [0, 1]
    first, second = (time for time, _ in schedule[3])
    assert first == pytest.approx(1e-9 - lane.DIVIDED_PERIOD / 2)
    assert second - first == pytest.approx(lane.DIVIDED_PERIOD)


def test_pwl_levels_keep_level_until_each_change():
    text = lane.pwl_levels([(1e-9, 1), (2e-9, 1), (3e-9, 0)], 0.7)
    values = [float(token) for token in text.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs[0] == (0.0, 0.7)
    assert pairs[1] == pytest.approx((3e-9, 0.7))
    assert pairs[2] == pytest.approx((3e-9 + lane.SOURCE_EDGE, 0.0))
    inverted = lane.pwl_levels([(1e-9, 1)], 0.7, invert=True)
    assert inverted.split()[1] == "0.0000"


def synthetic_strobes(offset_ui, centre_ui=0.5, delay=0.2e-9):
    class Opening:
        pass
    opening = Opening()
    opening.delay_s = delay
    opening.centre_ui = centre_ui
    vdd = 0.7
    time = np.arange(0, 40e-9, 0.25e-12)
    strobe_times = delay + (np.arange(100, 400) + centre_ui + offset_ui) * UI
    clock = np.zeros_like(time)
    for edge in strobe_times[::2]:
        clock[(time >= edge) & (time < edge + UI / 2)] = vdd
    clock_fall = np.zeros_like(time)
    for edge in strobe_times[1::2]:
        clock_fall[(time >= edge) & (time < edge + UI / 2)] = vdd
    waves = {"time": time, "clk_rise": clock, "clk_fall": clock_fall,
             "q_rise": np.zeros_like(time), "q_fall": np.zeros_like(time)}
    return waves, opening, vdd


@pytest.mark.parametrize("offset", [0.2, -0.2, 0.05])
def test_strobe_offset_has_the_sign_of_a_late_strobe(offset):
    waves, opening, vdd = synthetic_strobes(offset)
    assert lane.strobe_offset(waves, opening, vdd) == pytest.approx(offset, abs=0.01)


@pytest.mark.parametrize("post, groups", [(0, [("tie_lo", 12)]), (1, [("tie_lo", 11), ("tie_hi", 1)]),
                                          (3, [("tie_lo", 9), ("tie_hi", 3)])])
def test_slice_groups_cover_twelve_slices_with_k_on_the_post_stream(post, groups):
    assert lane.slice_groups(post) == groups
    assert sum(units for _, units in lane.slice_groups(post)) == lane.SLICES


def pad_current(folder, side, code, instances):
    """DC pad current of a driver at VDD/2 with the given slice instance lines."""
    from writepath import spice
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header("tt"))
    data = 1 if side == "pu" else 0
    lines = [f"* driver {side} {code}", f".include {folder / 'header.spice'}",
             spice.circuit_includes(["driver_slice"]).rstrip(),
             "vdd vdd 0 {vdd}", "vpad pad 0 {vdd/2}", f"vdata data 0 {data * 0.7}", "ven en 0 {vdd}",
             "vsel sel 0 0", "vpost post 0 0"]
    for bit in range(7):
        on = (code >> bit) & 1
        lines += [f"vpu{bit} pu{bit} 0 {on * data * 0.7}", f"vpd{bit} pd{bit} 0 {on * (1 - data) * 0.7}"]
    pins = "data post sel en " + " ".join(f"pu{b}" for b in range(7)) + " " + " ".join(f"pd{b}" for b in range(7))
    lines += [f"{name} {pins} pad vdd 0 driver_slice{units}" for name, units in instances]
    lines += [".control", "op", "print i(vpad)", "echo DONE", ".endc", ".end"]
    deck = folder / "driver.sp"
    deck.write_text("\n".join(lines) + "\n")
    return spice.measures(spice.run(deck))["i(vpad)"]


@pytest.mark.parametrize("side, code", [("pu", 75), ("pd", 5)])
def test_one_slice_instance_of_twelve_units_draws_what_twelve_slices_draw(tmp_path, side, code):
    separate = pad_current(tmp_path / "separate", side, code, [(f"xslice{n}", "") for n in range(12)])
    merged = pad_current(tmp_path / "merged", side, code, [("xslices", " units=12")])
    single = pad_current(tmp_path / "single", side, code, [("xslice", "")])
    assert merged == pytest.approx(separate, rel=1e-3)
    assert abs(single) < abs(merged) / 10


@pytest.mark.parametrize("heights, worst", [([3.0, 1.0, 2.0], 0.25), ([1.0, 3.0, 2.0], 0.0), ([2.0, 3.0, 1.0], 0.5)])
def test_worst_phase_takes_the_lowest_height_in_any_order(heights, worst):
    assert lane.worst_phase([0.0, 0.25, 0.5], heights) == worst


def test_worst_phase_takes_the_earliest_on_a_tie_and_fails_when_empty():
    assert lane.worst_phase([0.0, 0.25, 0.5], [2.0, 1.0, 1.0]) == 0.25
    with pytest.raises(ValueError):
        lane.worst_phase([], [])
    with pytest.raises(ValueError):
        lane.worst_phase([0.0, 0.5], [1.0])


def test_superpose_adds_a_step_at_each_change():
    time = np.array([0.0, 1e-15, 1e-9])
    step = np.array([0.0, 1.0, 1.0])
    wave = lane.superpose(time, step, [1, 1, 0, 1], 2, 6 * lane.MODEL_SAMPLES)
    samples = wave[2 + np.arange(5) * lane.MODEL_SAMPLES + lane.MODEL_SAMPLES // 2]
    assert samples == pytest.approx([1.0, 1.0, 0.0, 1.0, 1.0], abs=1e-9)
    assert wave[1] == pytest.approx(0.0)


@pytest.mark.parametrize("time, step", [([0.0, 1e-9], [0.0, np.nan]), ([1e-9, 0.0], [0.0, 1.0]), ([0.0], [1.0])])
def test_superpose_fails_on_a_garbled_step(time, step):
    with pytest.raises(ValueError):
        lane.superpose(time, step, [1, 0], 0, 256)


def known_steps(bump_delay_ui, bump=0.05, second=1.0):
    """Victim ramp over exactly one UI from 0.3 UI, so its eye peaks at one phase, and a narrow FEXT bump."""
    time = np.arange(0, 1.5e-9, 0.25e-12)
    victim = np.clip((time / UI - 0.3), 0.0, 1.0)
    fext = bump * np.clip(1 - np.abs(time / UI - bump_delay_ui) / 0.2, 0.0, None)
    return {"time": time, "victim": victim, "a1": fext, "a2": second * fext}


def test_aggressor_phase_lands_its_crosstalk_on_the_victim_eye_peak():
    bits = lane.sent_bits()
    aggressors = [prbs.prbs7(len(bits), seed=seed) for seed in lane.AGGRESSOR_SEEDS]
    heights = lane.aggressor_phases(known_steps(0.675, second=0.0), bits, aggressors)
    worst = lane.worst_phase(list(heights), list(heights.values()))
    assert worst == pytest.approx(0.625)
    # the eye peaks at one phase, so the fold's phase grid costs up to 16 mV of either height
    assert heights[worst] == pytest.approx(900, abs=20)
    assert heights[0.125] == pytest.approx(1000, abs=20)
    assert heights[0.125] - heights[worst] == pytest.approx(100, abs=20)
    both = lane.aggressor_phases(known_steps(0.675), bits, aggressors)
    assert lane.worst_phase(list(both), list(both.values())) == pytest.approx(0.625)


def test_aggressor_phase_follows_the_crosstalk_delay():
    bits = lane.sent_bits()
    aggressors = [prbs.prbs7(len(bits), seed=seed) for seed in lane.AGGRESSOR_SEEDS]
    heights = lane.aggressor_phases(known_steps(0.55), bits, aggressors)
    assert lane.worst_phase(list(heights), list(heights.values())) == pytest.approx(0.75)


def test_pad_lag_is_the_half_level_crossing():
    time = np.linspace(-20e-12, 200e-12, 2201)
    near = 0.5 * np.clip(time / 30e-12, 0.0, 1.0)
    assert lane.pad_lag({"time": time, "near": near}) == pytest.approx(15e-12, abs=0.2e-12)


def near_pad(delay_ui, launch=3.1e-9, stop=12e-9, bits=None):
    """Near-pad NRZ of the sent stream with bit 0 delay_ui after launch, noise before it."""
    sent = lane.sent_bits()
    bits = sent if bits is None else bits
    time = np.arange(0, stop, 0.5e-12)
    start = launch + delay_ui * UI
    index = np.floor((time - start) / UI).astype(int)
    noise = np.random.default_rng(7).integers(0, 2, 200)
    level = np.where(index >= 0, bits[np.clip(index, 0, len(bits) - 1)], noise[np.abs(index) % 200])
    edge = int(10e-12 / 0.5e-12)
    near = 0.35 * np.convolve(level, np.ones(edge) / edge)[:time.size]
    return time, near, sent, launch


@pytest.mark.parametrize("delay_ui", [8.37, 10.98, 0.2])
def test_launch_to_pad_finds_bit_zero_at_the_near_pad(delay_ui):
    time, near, sent, launch = near_pad(delay_ui)
    edge_middle = 5e-12
    assert lane.launch_to_pad(time, near, sent, launch) == pytest.approx(delay_ui * UI + edge_middle, abs=1e-12)


def test_launch_to_pad_fails_on_another_pattern_or_a_missing_wave():
    time, near, sent, launch = near_pad(8.37, bits=np.random.default_rng(3).integers(0, 2, 500))
    with pytest.raises(ValueError):
        lane.launch_to_pad(time, near, sent, launch)
    with pytest.raises(ValueError):
        lane.launch_to_pad(time, np.zeros_like(time), sent, launch)
    with pytest.raises(ValueError):
        lane.launch_to_pad([], [], sent, launch)


def test_receiver_delay_from_the_dqs_crossing_to_clk_rise():
    time = np.arange(0, 4e-9, 0.5e-12)
    dqs = np.where(np.floor(time / UI) % 2 == 0, 0.3, 0.1)
    late = np.where(np.floor((time - 25e-12) / UI) % 2 == 0, 0.7, 0.0)
    late[time < 25e-12] = 0.0
    waves = {"time": time, "dqs_t_far": dqs, "dqs_c_far": 0.4 - dqs, "clk_rise": late}
    assert lane.receiver_delay(waves, 0.7, 1e-9) == pytest.approx(25e-12, abs=1e-12)
    waves["dqs_t_far"], waves["dqs_c_far"] = np.full_like(time, 0.3), np.full_like(time, 0.1)
    with pytest.raises(ValueError):
        lane.receiver_delay(waves, 0.7, 1e-9)


def test_lane_deck_starts_every_bench_filter_at_its_level(tmp_path):
    from writepath.bench import Environment
    from writepath.startup import StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    bits = lane.sent_bits()
    from writepath.startup import LOOP_NETS
    start = StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS})
    text = lane.lane_deck(env, 20, (75, 78), bits, 3.2e-9, 3.9e-9, 6e-9, start, sampler_farads=0.9e-15)
    assert f".ic v(vref)={0.273 * 0.7:.4f}" in text
    for register in range(8):
        assert f".ic v(word{register})={0.7 * (1 - bits[codes.WIRE_SLOT[register]]):.4f}" in text
    for index, seed in enumerate(lane.AGGRESSOR_SEEDS, start=1):
        assert f".ic v(a{index}_near)={0.7 * prbs.prbs7(1, seed=seed)[0]:.4f}" in text
    quiet = lane.lane_deck(env, 20, (75, 78), bits, 3.2e-9, None, 6e-9, start, sampler_farads=0.9e-15)
    assert "vaggr1 aggr_src1 0 0\n" in quiet and ".ic v(a2_near)=0.0000" in quiet


def test_lane_deck_hangs_the_receiver_on_the_byte_spine(tmp_path):
    from writepath.bench import Environment
    from writepath.startup import LOOP_NETS
    from writepath.startup import StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    start = StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS})
    text = lane.lane_deck(env, 20, (75, 78), lane.sent_bits(), 3.2e-9, None, 6e-9, start, sampler_farads=0.9e-15)
    lines = text.splitlines()
    assert "xdqs_rx dqs_t_far dqs_c_far rx_clk_rise rx_clk_fall vdd_rx 0 dqs_receiver" in lines
    for clock in ("clk_rise", "clk_fall"):
        edge = clock.split("_")[1]
        assert f"xsampler_{edge} dq_far vref {clock} q_{edge} qb_{edge} vdd_rx 0 sampler" in lines
        assert spine_hops(lines, clock) == lane.SPINE_SEGMENTS
        assert input_farads(lines, clock) == pytest.approx(7 * 0.9e-15, rel=1e-3)


class Lines:
    def __init__(self):
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)


def spine_hops(lines, clock):
    """Resistors from the receiver output to the clock net, or None where they do not join."""
    links = {}
    for line in lines:
        name, *nodes = line.split()[:3]
        if name.startswith(f"rspine_{clock}_"):
            for one, other in (nodes, nodes[::-1]):
                links.setdefault(one, []).append(other)
    seen, frontier, hops = {f"rx_{clock}"}, [f"rx_{clock}"], 0
    while frontier:
        if clock in frontier:
            return hops
        frontier = [other for node in frontier for other in links.get(node, []) if other not in seen]
        seen.update(frontier)
        hops += 1
    return None


def input_farads(lines, clock):
    return sum(float(line.split()[3]) for line in lines if line.startswith(f"cinput_{clock}"))


@pytest.mark.parametrize("samplers", [1, 2])
def test_byte_clock_load_holds_eight_inputs_and_the_spine(samplers):
    deck = Lines()
    lane.byte_clock_load(deck, "clk_rise", samplers, 1.0e-15)
    assert input_farads(deck.lines, "clk_rise") == pytest.approx((8 - samplers) * 1.0e-15, rel=1e-3)
    assert spine_hops(deck.lines, "clk_rise") == 4
    wire = sum(float(line.split()[3].strip("{").split("*")[0]) for line in deck.lines
               if line.startswith("cspine_"))
    assert wire == pytest.approx(64e-15, rel=1e-3)
    assert sum(line.startswith("rspine_") for line in deck.lines) == 8
    assert all("*res_scale}" in line for line in deck.lines if line.startswith("rspine_"))
    assert not any(line.split()[1] == "clk_rise" for line in deck.lines if line.startswith("cinput_"))


def test_byte_clock_load_puts_a_second_sampler_in_place_of_the_other_arms_far_input():
    one, two = Lines(), Lines()
    lane.byte_clock_load(one, "clk_fall", 1, 1.0e-15)
    lane.byte_clock_load(two, "clk_fall", 2, 1.0e-15)
    assert "cinput_clk_fall_b4 clk_fall_b4 0 1.0000e-15" in one.lines
    assert not any(line.startswith("cinput_clk_fall_b4") for line in two.lines)
    assert "cinput_clk_fall_a3 clk_fall_a3 0 1.0000e-15" in two.lines


@pytest.mark.parametrize("samplers, farads", [(0, 1e-15), (3, 1e-15), (1, 0.0), (1, -1e-15), (1, float("nan")),
                                              (1, 1e-12)])
def test_byte_clock_load_fails_on_a_garbled_load(samplers, farads):
    with pytest.raises(ValueError):
        lane.byte_clock_load(Lines(), "clk_rise", samplers, farads)


def test_circular_mean_wraps_at_the_ui_boundary():
    for positions in ([0.98, 0.02, 0.99, 0.01], [1.9, 2.1]):
        mean = lane.circular_mean(positions)
        assert min(mean, 1 - mean) == pytest.approx(0.0, abs=1e-9)
    assert lane.circular_mean([0.3, 0.4]) == pytest.approx(0.35)
    assert lane.circular_mean([0.95, 1.05, 1.15]) == pytest.approx(0.05)


def test_words_start_is_the_first_divided_edge_after_the_words_time():
    for first_edge in (5.1e-9, 6.4e-9, lane.WORDS_START + 3 * lane.DIVIDED_PERIOD):
        launch = lane.words_start(first_edge)
        assert lane.WORDS_START <= launch < lane.WORDS_START + lane.DIVIDED_PERIOD + 1e-18
        assert ((first_edge - launch) / lane.DIVIDED_PERIOD) == pytest.approx(round((first_edge - launch)
                                                                                     / lane.DIVIDED_PERIOD))


def divided_clock(first_edge, stop=12e-9, vdd=0.7):
    """A clk_div2 square wave with a rising edge at first_edge, sampled every ps."""
    time = np.arange(0, stop, 1e-12)
    phase = ((time - first_edge) / lane.DIVIDED_PERIOD) % 1.0
    return {"time": time, "clk_div2": np.where(phase < 0.5, vdd, 0.0)}


def test_check_launch_reads_the_runs_own_edge():
    expected = 6.3e-9
    error = lane.check_launch(divided_clock(expected + 4e-12), expected, 0.7, "test")
    assert error == pytest.approx(4e-12, abs=1.5e-12)
    error = lane.check_launch(divided_clock(expected - 30e-12), expected, 0.7, "test")
    assert error == pytest.approx(-30e-12, abs=1.5e-12)
    error = lane.check_launch(divided_clock(5.99e-9), 6.01e-9, 0.7, "test")
    assert error == pytest.approx(-20e-12, abs=1.5e-12)


def test_check_launch_fails_on_the_divider_in_its_other_state():
    expected = 6.3e-9
    with pytest.raises(lane.spice.SimulationError):
        lane.check_launch(divided_clock(expected + lane.DIVIDED_PERIOD / 2), expected, 0.7, "test")
    with pytest.raises(lane.spice.SimulationError):
        lane.check_launch(divided_clock(expected - lane.DIVIDED_PERIOD / 2), expected, 0.7, "test")


def test_check_launch_fails_without_a_divided_clock():
    waves = divided_clock(6.3e-9)
    waves["clk_div2"] = np.zeros_like(waves["time"])
    with pytest.raises(lane.spice.SimulationError):
        lane.check_launch(waves, 6.3e-9, 0.7, "test")


def test_initial_dq_code_is_half_a_ui_after_dqs():
    assert codes.initial_dq_code(0) * codes.STEP == pytest.approx(UI / 2, abs=codes.STEP / 2)
    assert codes.initial_dq_code(250) == (250 + codes.initial_dq_code(0)) % 256


def test_interpolator_start_gives_each_slow_loop_node_its_own_level(tmp_path):
    from writepath.bench import Environment
    from writepath.deck import Netlist
    from writepath.startup import LOOP_NETS, StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    deck = Netlist(env, "* test")
    dq = {f"xcore.{net}": 0.3 + 0.01 * k for k, net in enumerate(LOOP_NETS)}
    dqs = {f"xcore.{net}": 0.5 - 0.01 * k for k, net in enumerate(LOOP_NETS)}
    deck.interpolator("dq", 20, "vdd_dq", StartPoint(1, dq))
    deck.interpolator("dqs", 32, "vdd_dqs", StartPoint(1, dqs))
    text = deck.text()
    for k, net in enumerate(LOOP_NETS):
        assert f"v(xdq_pi.xcore.{net})={0.3 + 0.01 * k:.5f}" in text
        assert f"v(xdqs_pi.xcore.{net})={0.5 - 0.01 * k:.5f}" in text
    # held only through the operating point, by .ic, never by a switch or a source on the node
    assert "swforce" not in text and "force_ctl" not in text


@pytest.mark.parametrize("builder", ["transient", "raw_transient"])
def test_transients_solve_their_operating_point(tmp_path, builder):
    from writepath.bench import Environment
    from writepath.deck import Netlist
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    deck = Netlist(env, "* test")
    if builder == "transient":
        deck.transient(6e-9, {"ph0": "v(dq_ph0)"}, "out.dat")
    else:
        deck.raw_transient(6e-9, 5e-9, "out.raw")
    line = next(line for line in deck.text().splitlines() if line.startswith("tran "))
    assert line.split()[2] == "6.00000e-09" and "uic" not in line.split()


def start_decks(tmp_path, lines):
    from writepath.bench import Environment
    from writepath.deck import Netlist
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    deck = Netlist(env, "* test")
    deck.controls()
    deck.add(*lines)
    deck.transient(6e-9, {"ph0": "v(dq_ph0)"}, "out.dat")
    text = deck.text()
    source = next(line.split()[1] for line in text.splitlines() if line.startswith("source "))
    return text, Path(source).read_text()


def test_start_point_holds_every_ic_node_only_before_the_transient(tmp_path):
    text, run = start_decks(tmp_path, ["xa a b vdd_bench 0 cell", ".ic v(a)=0.31 v(xa.mid)=0.42"])
    main = text.split(".control")[0]
    assert "vstart_" in main and " a 0 0.31\n" in main and " xa.mid 0 0.42\n" in main
    # held clock nodes behind their 50 ohm, never the supply, which a source already drives
    assert " clk_i 0 " in main and " vdd_bench 0 0." not in main.replace("vbench vdd_bench 0 0.7", "")
    # the transient's own deck: no source on a node of the circuit, the levels by .ic, no uic
    assert "vstart_" not in run and ".control" not in run and "uic" not in text
    assert ".ic v(a)=0.31 v(xa.mid)=0.42" in run
    head, control = text.split(".control")
    for step in ("optran 0 0 0", "\nop\n", "wrnodev", "shell sed", "optran 1 1 1 0", "source ", "tran 1p"):
        assert step in control
    assert control.index("\nop\n") < control.index("source ") < control.index("tran 1p")
    assert ".include " + str(tmp_path.resolve()) in run and run.rstrip().endswith(".end")


def test_start_point_options_follow_a_fallback(tmp_path):
    from writepath.deck import SOLVER_OPTIONS
    text, _ = start_decks(tmp_path, [".ic v(a)=0.3"])
    # Deck.run edits every '.options X' line of the deck, the line that writes the options file included
    edited = text.replace(f".options {SOLVER_OPTIONS[0]}\n", f".options {SOLVER_OPTIONS[1]}\n")
    echo = next(line for line in edited.splitlines() if line.startswith("echo > "))
    assert echo.endswith(f".options {SOLVER_OPTIONS[1]}") and SOLVER_OPTIONS[0] not in edited


def test_start_levels_and_sources_of_deck_lines():
    from writepath.deck import source_nodes, start_levels
    lines = ["va a a#h1 sin(0 1 1g)", "vb a#h1 0 sin(0 1 3g)", "ra a out 50", "vs s 0 0.7",
             "xinv 0 s s in out INVx1", ".ic v(out)=0.1 v(Xcore.ramp_bias)=0.438", ".ic v(s)=0.7"]
    assert start_levels(lines) == {"out": "0.1", "xcore.ramp_bias": "0.438", "s": "0.7"}
    assert source_nodes(lines) == {"a", "a#h1", "0", "s"}
    assert start_levels(["* nothing"]) == {}


def test_start_point_leaves_the_channels_to_the_operating_point(tmp_path):
    from writepath.deck import line_instances
    lines = ["xchannel a1_near dq_near a2_near a1_far dq_far a2_far 0 channel",
             "xdqs_t_line dqs_t_near dqs_t_far 0 channel_line", "xdq_slices a b c d e driver_slice units=11",
             "xchannelish a b c cell"]
    instances, ports = line_instances(lines)
    assert instances == ["xchannel", "xdqs_t_line"]
    assert ports == {"a1_near", "dq_near", "a2_near", "a1_far", "dq_far", "a2_far", "dqs_t_near", "dqs_t_far"}
    text, run = start_decks(tmp_path, lines[:2] + [".ic v(dq_near)=0.2"])
    copy = next(line for line in text.splitlines() if line.startswith("shell sed"))
    assert copy.startswith("shell sed -n -e /v.xchannel./d -e /v.xdqs_t_line./d -e /v.a1_far.[^a-z0-9_.]/d ")
    assert "-e /v.dqs_t_near.[^a-z0-9_.]/d -e w" in copy and "xchannelish" not in copy
    # a level the bench gives stays
    assert ".ic v(dq_near)=0.2" in run
    assert line_instances(["* none"]) == ([], set())


def test_clock_harmonics_chain_through_nodes_the_start_point_skips(tmp_path):
    # ngspice's wrnodev leaves out names with '#', and KLU takes no .ic between two sources
    from writepath.bench import Environment
    from writepath.deck import Netlist
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    deck = Netlist(env, "* test")
    deck.clocks()
    inner = [line.split()[2] for line in deck.lines if line.startswith("vclk_")]
    assert len(inner) == 24 and inner.count("0") == 4
    assert all("#h" in node for node in inner if node != "0")


def test_interpolator_start_without_a_loop_level_fails(tmp_path):
    from writepath.bench import Environment
    from writepath.deck import Netlist
    from writepath.startup import StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    with pytest.raises(ValueError, match="ramp_bias"):
        Netlist(env, "* test").interpolator("dq", 20, "vdd_dq", StartPoint(1, {"xcore.ring_bias": 0.3}))


def test_model_error_is_a_magnitude_in_percent_of_the_lane():
    assert lane.relative_error(110.0, 100.0) == pytest.approx(10.0)
    assert lane.relative_error(90.0, 100.0) == pytest.approx(10.0)
    assert lane.relative_error(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        lane.relative_error(1.0, 0.0)
    with pytest.raises(ValueError):
        lane.relative_error(1.0, float("nan"))


def test_lane_deck_runs_dqs_at_the_code_and_band_it_is_given(tmp_path):
    from dataclasses import replace

    from writepath.bench import Environment
    from writepath.startup import LOOP_NETS, StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    start = StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS})
    bits = lane.sent_bits()
    # code 100 is quadrant 1 (Gray 01), tap 36; code 32 is quadrant 0, tap 31
    text = lane.lane_deck(env, 20, (75, 78), bits, 3.2e-9, None, 6e-9, replace(start, band=2),
                          sampler_farads=0.9e-15, dqs_code=100)
    assert "vstatic_dqs_tap2 static_dqs_tap2 0 0.0\n" in text and "vstatic_dqs_tap0 static_dqs_tap0 0 0.7\n" in text
    assert "vstatic_dqs_quad0 static_dqs_quad0 0 0.0\n" in text
    assert "vstatic_dq_band1 static_dq_band1 0 0.0\n" in text and "vstatic_dqs_band0 static_dqs_band0 0 0.7\n" in text
    default = lane.lane_deck(env, 20, (75, 78), bits, 3.2e-9, None, 6e-9, start, sampler_farads=0.9e-15)
    assert "vstatic_dqs_tap5 static_dqs_tap5 0 0.7\n" in default and "vstatic_dqs_tap0 static_dqs_tap0 0 0.0\n" in default


def test_corner_temperature_is_read_from_the_header(tmp_path):
    from writepath.bench import Environment
    header = tmp_path / "header.spice"
    env = Environment("tt", 0.7, header, tmp_path / "netlist.spice", tmp_path)
    header.write_text("* tt\n.include models\n.temp 105\n.param vdd=0.665\n")
    assert lane.corner_temperature(env) == 105.0
    header.write_text("* tt\n.param vdd=0.7\n")
    with pytest.raises(spice.SimulationError):
        lane.corner_temperature(env)


ESTIMATE = 700e-12


@pytest.mark.parametrize("pad_delay, expected", [(ESTIMATE, 0.3), (ESTIMATE + 0.1 * UI, 0.2),
                                                 (ESTIMATE - 0.2 * UI, 0.5),
                                                 (ESTIMATE + 0.4 * UI, 0.9)])
def test_achieved_phase_follows_the_near_pad(pad_delay, expected):
    assert lane.achieved_phase(0.3, ESTIMATE, pad_delay) == pytest.approx(expected)


def test_pad_delay_estimate_adds_the_pulse_runs_pad_delay():
    class Run:
        pad_delays = {"victim": 60e-12, "a1": 90e-12}
    assert lane.pad_delay_estimate(Run()) == pytest.approx(lane.SERIALISER_PATH + 60e-12)
    Run.pad_delays = {"victim": 72e-12}
    assert lane.pad_delay_estimate(Run()) == pytest.approx(lane.SERIALISER_PATH + 72e-12)


def energy_waves(dq_parts, dqs_parts, count=201):
    time = np.linspace(0, 20e-9, count)
    waves = {"time": time}
    for path, parts in (("dq", dq_parts), ("dqs", dqs_parts)):
        for name, amps in parts.items():
            waves[f"i_{path}_{name}"] = np.full(count, -amps)
    return waves


def test_energy_splits_each_group_and_counts_dqs_at_one_eighth():
    dq = {"pi": 2e-3, "clock": 0.5e-3, "ser": 1e-3, "driver": 4e-3}
    dqs = {"pi": 2e-3, "ser": 0.8e-3, "driver": 8e-3}
    total, paths, groups = lane.energy(energy_waves(dq, dqs), 0.7, start=1e-9)
    assert paths["dq"] == pytest.approx(0.7 * 7.5e-3)
    assert paths["dqs"] == pytest.approx(0.7 * 10.8e-3)
    assert total == pytest.approx(0.7 * (7.5e-3 + 10.8e-3 / 8) * lane.UI)
    assert groups["pi"] == pytest.approx(0.7 * (2e-3 + 2e-3 / 8) * lane.UI)
    assert groups["clock"] == pytest.approx(0.7 * 0.5e-3 * lane.UI)
    assert groups["driver"] == pytest.approx(0.7 * (4e-3 + 8e-3 / 8) * lane.UI)
    assert sum(groups.values()) == pytest.approx(total)


def test_energy_fails_where_a_group_is_missing_or_nothing_is_compared():
    waves = energy_waves({"pi": 2e-3, "clock": 0.5e-3, "ser": 1e-3, "driver": 4e-3},
                         {"pi": 2e-3, "ser": 0.8e-3, "driver": 8e-3})
    with pytest.raises(ValueError, match="no supply current"):
        lane.energy(waves, 0.7, start=1e-6)
    del waves["i_dqs_ser"]
    with pytest.raises(KeyError):
        lane.energy(waves, 0.7, start=1e-9)


def test_lane_deck_puts_every_block_of_both_paths_behind_a_meter(tmp_path):
    from writepath.bench import Environment
    from writepath.startup import LOOP_NETS, StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    start = StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS})
    text = lane.lane_deck(env, 20, (75, 78), lane.sent_bits(), 3.2e-9, 3.9e-9, 6e-9, start, sampler_farads=0.9e-15)
    lines = text.splitlines()
    for path in ("dq", "dqs"):
        assert not [line for line in lines if f"vdd_{path}" in line.split()]
        for group in lane.ENERGY_GROUPS[path]:
            assert sum(f"vdd_{path}_{group}" in line.split() for line in lines if line.startswith("x")) >= 1
