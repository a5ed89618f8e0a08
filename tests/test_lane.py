import numpy as np
import pytest

from writepath import codes, lane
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
    assert codes.dac_level(63, vdd) - codes.dac_level(0, vdd) == pytest.approx(0.195 * vdd)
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
