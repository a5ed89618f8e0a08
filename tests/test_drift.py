import numpy as np
import pytest

from writepath import drift
from writepath.bench import UI

PS = 1e-12
STEP = 0.5 * PS


def square(time, delay, rise_shift=0.0, fall_shift=0.0, high=0.35, edge=20 * PS):
    """1010 at one bit a UI starting at delay, rising edges moved by rise_shift and falling by fall_shift."""
    volts = np.zeros_like(time)
    for k in range(int(time[-1] / UI) + 2):
        start = delay + k * UI + (rise_shift if k % 2 == 0 else fall_shift)
        target = high if k % 2 == 0 else 0.0
        ramp = np.clip((time - start + edge / 2) / edge, 0, 1)
        volts = np.where(time >= start - edge / 2, volts + (target - volts) * ramp, volts)
    return volts


def waves(skew, rise_shift=0.0, fall_shift=0.0):
    time = np.arange(0, 2.5e-9, STEP)
    dqs = square(time, 100 * PS)
    dq = square(time, 100 * PS + skew, rise_shift, fall_shift)
    return time, dq, dqs


def test_known_skew():
    time, dq, dqs = waves(17 * PS)
    result = drift.skew(time, dq, dqs, 0.5e-9)
    assert result.mean == pytest.approx(17 * PS, abs=0.2 * PS)
    assert result.edges >= 2 * drift.MIN_EDGES


def test_sign_is_dq_minus_dqs():
    time, dq, dqs = waves(-9 * PS)
    assert drift.skew(time, dq, dqs, 0.5e-9).mean == pytest.approx(-9 * PS, abs=0.2 * PS)
    assert drift.skew(time, dqs, dq, 0.5e-9).mean == pytest.approx(9 * PS, abs=0.2 * PS)


def test_rising_and_falling_edges_each_meet_their_own_kind():
    # rising 6 ps late and falling 2 ps late: a rising edge paired with a falling one would be a UI off
    time, dq, dqs = waves(10 * PS, rise_shift=6 * PS, fall_shift=2 * PS)
    assert drift.skew(time, dq, dqs, 0.5e-9).mean == pytest.approx(14 * PS, abs=0.3 * PS)


def test_inverted_dq_is_a_ui_off():
    time, dq, dqs = waves(5 * PS)
    inverted = dq.max() - dq
    value = drift.skew(time, inverted, dqs, 0.5e-9).mean
    assert abs(drift.wrap(value - 5 * PS)) == pytest.approx(UI, abs=0.5 * PS)


def test_skew_beyond_half_a_ui_keeps_its_value():
    time, dq, dqs = waves(70 * PS)
    assert drift.skew(time, dq, dqs, 0.5e-9).mean == pytest.approx(70 * PS, abs=0.3 * PS)


def test_drift_is_largest_minus_smallest():
    assert drift.drift([3 * PS, 7 * PS, -2 * PS, 1 * PS]) == pytest.approx(9 * PS)


def test_drift_across_the_wrap():
    period = drift.EDGE_PERIOD
    values = [period / 2 - 1 * PS, -period / 2 + 2 * PS]
    assert drift.drift(values) == pytest.approx(3 * PS)
    assert drift.drift(values[::-1]) == pytest.approx(3 * PS)


def test_worst_code_in_either_order():
    assert drift.worst({63: 4 * PS, 127: 6 * PS}) == (127, 6 * PS)
    assert drift.worst({127: 6 * PS, 63: 4 * PS}) == (127, 6 * PS)
    assert drift.worst({63: 6 * PS, 127: 4 * PS}) == (63, 6 * PS)
    assert drift.worst({127: 4 * PS, 63: 6 * PS}) == (63, 6 * PS)


def test_flat_waveform_fails():
    time, dq, dqs = waves(0.0)
    with pytest.raises(drift.DriftError):
        drift.skew(time, np.full_like(dq, 0.2), dqs, 0.5e-9)


def test_too_few_edges_fail():
    time, dq, dqs = waves(0.0)
    with pytest.raises(drift.DriftError):
        drift.skew(time, dq, dqs, 2.2e-9)


def test_wrong_edge_spacing_fails():
    time, dq, dqs = waves(0.0)
    slow = np.interp(time / 1.5, time, dq)
    with pytest.raises(drift.DriftError):
        drift.skew(time, slow, dqs, 0.5e-9)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "empty"])
def test_garbled_waveform_fails(damage):
    time, dq, dqs = waves(0.0)
    if damage == "nan":
        dq = dq.copy()
        dq[100] = np.nan
    elif damage == "short":
        dq = dq[:-1]
    elif damage == "backwards":
        time = time.copy()
        time[200] = time[199]
    else:
        time, dq, dqs = np.array([]), np.array([]), np.array([])
    with pytest.raises(drift.DriftError):
        drift.skew(time, dq, dqs, 0.5e-9)


def test_drift_needs_two_finite_points():
    with pytest.raises(drift.DriftError):
        drift.drift([1 * PS])
    with pytest.raises(drift.DriftError):
        drift.drift([1 * PS, float("nan")])
    with pytest.raises(drift.DriftError):
        drift.worst({})


def test_point_header_replaces_temperature_and_supply():
    header = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param res_scale=1.0\n"
    text = drift.point_header(header, 105, 0.665)
    assert ".temp 105\n" in text and ".param vdd=0.665\n" in text
    assert ".temp 25" not in text and "vdd=0.7" not in text
    assert ".param res_scale=1.0" in text


@pytest.mark.parametrize("header", ["* tt\n.param vdd=0.7\n", "* tt\n.temp 25\n",
                                    "* tt\n.temp 25\n.temp 0\n.param vdd=0.7\n"])
def test_header_without_one_temperature_and_supply_fails(header):
    with pytest.raises(drift.DriftError):
        drift.point_header(header, 0, 0.735)


def test_differential_dqs_crosses_at_zero():
    time, dq, dqs = waves(23 * PS)
    difference = dqs - (dqs.max() - dqs)
    result = drift.skew(time, dq, difference, 0.5e-9, dqs_level=0.0)
    assert result.mean == pytest.approx(23 * PS, abs=0.2 * PS)


def test_given_level_moves_the_crossings():
    # 20 ps edges over 0.35 V: a quarter-swing level is crossed 5 ps early rising and 5 ps late falling
    time, dq, _ = waves(0.0)
    middle = drift.edge_times(time, dq, 0.5e-9)
    low = drift.edge_times(time, dq, 0.5e-9, level=0.35 / 4)
    assert np.mean(low[0] - middle[0]) == pytest.approx(-5 * PS, abs=0.2 * PS)
    assert np.mean(low[1] - middle[1]) == pytest.approx(5 * PS, abs=0.2 * PS)


def sampler_waves(delay, vdd=0.7):
    """DQ 1010 at 0.35 V crossing a VREF at mid-swing, clk_rise at its rising edges plus delay, clk_fall a UI later."""
    time = np.arange(0, 2.5e-9, STEP)
    dq = square(time, 100 * PS)
    vref = np.full_like(time, 0.175)
    clk_rise = square(time, 100 * PS + delay, high=vdd)
    clk_fall = square(time, 100 * PS + UI + delay, high=vdd)
    return time, dq, vref, clk_rise, clk_fall


def test_sampler_skew_is_dq_minus_clock():
    time, dq, vref, clk_rise, clk_fall = sampler_waves(30 * PS)
    result = drift.sampler_skew(time, dq, vref, clk_rise, clk_fall, 0.5e-9, 0.7)
    assert result.mean == pytest.approx(-30 * PS, abs=0.3 * PS)
    time, dq, vref, clk_rise, clk_fall = sampler_waves(-12 * PS)
    result = drift.sampler_skew(time, dq, vref, clk_rise, clk_fall, 0.5e-9, 0.7)
    assert result.mean == pytest.approx(12 * PS, abs=0.3 * PS)


def test_sampler_clocks_swapped_are_a_ui_off():
    time, dq, vref, clk_rise, clk_fall = sampler_waves(30 * PS)
    value = drift.sampler_skew(time, dq, vref, clk_fall, clk_rise, 0.5e-9, 0.7).mean
    assert abs(drift.wrap(value + 30 * PS)) == pytest.approx(UI, abs=0.5 * PS)


def test_sampler_skew_follows_vref():
    # vref at a quarter of the swing under each rising edge and three quarters under each falling one:
    # both crossings 5 ps early
    time, dq, vref, clk_rise, clk_fall = sampler_waves(0.0)
    bit = np.floor((time - 100 * PS + UI / 2) / UI)
    vref = np.where(bit % 2 == 0, 0.35 / 4, 0.35 * 3 / 4)
    result = drift.sampler_skew(time, dq, vref, clk_rise, clk_fall, 0.5e-9, 0.7)
    assert result.mean == pytest.approx(-5 * PS, abs=0.3 * PS)


@pytest.mark.parametrize("damage", ["vref_short", "vref_above", "clock_flat"])
def test_sampler_skew_fails_on_a_missing_crossing(damage):
    time, dq, vref, clk_rise, clk_fall = sampler_waves(0.0)
    if damage == "vref_short":
        vref = vref[:-3]
    elif damage == "vref_above":
        vref = np.full_like(time, 0.5)
    else:
        clk_fall = np.full_like(time, 0.7)
    with pytest.raises(drift.DriftError):
        drift.sampler_skew(time, dq, vref, clk_rise, clk_fall, 0.5e-9, 0.7)


@pytest.mark.parametrize("count", [7, 8])
def test_period_is_the_fitted_spacing_with_alternate_edges_offset(count):
    edges = 1e-9 + drift.EDGE_PERIOD * 1.01 * np.arange(count) + np.tile([2 * PS, -2 * PS], 4)[:count]
    assert drift.period(edges) == pytest.approx(drift.EDGE_PERIOD * 1.01, rel=1e-4)
    with pytest.raises(drift.DriftError):
        drift.period(edges[:3])


def test_movement_of_a_skew_sliding_under_phase_offsets():
    times = 3e-9 + UI * np.arange(13)
    slots = np.array([0.8, -0.5, 1.9, 0.3] * 4)[:13] * PS
    for slide in (1.2 * PS, -0.6 * PS):
        offsets = 40 * PS + slots + slide * (times - times[0]) / (times[-1] - times[0])
        assert drift.movement(times, offsets) == pytest.approx(slide, abs=0.01 * PS)
    assert drift.movement(times, 40 * PS + slots) == pytest.approx(0.0, abs=0.01 * PS)
    with pytest.raises(drift.DriftError):
        drift.movement(times[:6], slots[:6])


def test_skew_reports_a_sliding_dq():
    # dq 2 ps later every nanosecond
    time = np.arange(0, 2.5e-9, STEP)
    dqs = square(time, 100 * PS)
    dq = square(time * (1 - 2e-3), 110 * PS)
    result = drift.skew(time, dq, dqs, 0.5e-9)
    assert result.movement == pytest.approx(2e-3 * 1.75e-9, rel=0.2)


def lock_waves(dqs_period_error=0.0):
    time = np.arange(0, 2.5e-9, STEP)
    dqs = square(np.interp(time, time, time * (1 + dqs_period_error)), 100 * PS)
    result = {"dqs_t": dqs, "clk_rise": square(time, 120 * PS, high=0.7)}
    for code in drift.DQ_CODES:
        result[f"dq{code}"] = square(time, 110 * PS)
    return time, result


def test_lock_faults_none_when_locked():
    time, result = lock_waves()
    skews = {"pad": drift.Skew(mean=0.0, movement=0.5 * PS, edges=10)}
    assert drift.lock_faults(time, result, skews, 0.5e-9) == []


def test_lock_faults_on_a_slow_ring_and_a_moving_skew():
    time, result = lock_waves(dqs_period_error=-0.01)
    faults = drift.lock_faults(time, result, {}, 0.5e-9)
    assert len(faults) == 1 and faults[0].startswith("dqs_t period")
    time, result = lock_waves()
    for moved in (2 * PS, -2 * PS):
        skews = {"pad": drift.Skew(mean=2 * PS, movement=moved, edges=10)}
        assert len(drift.lock_faults(time, result, skews, 0.5e-9)) == 1


def clock_current(rise_farads, fall_farads, vdd=0.7):
    """Current into a clock source stepped up at 100 ps and down at 400 ps, loaded by a capacitor each way."""
    time = np.arange(0, drift.SAMPLER_CLOCK_STOP + 1 * PS, 0.5 * PS)
    low, high = drift.SAMPLER_CLOCK_STEP
    slope = vdd / (20 * PS)
    current = np.zeros_like(time)
    current[(time > low) & (time < low + 20 * PS)] = -rise_farads * slope
    current[(time > high) & (time < high + 20 * PS)] = fall_farads * slope
    return time, current


def test_clock_charge_gives_the_capacitance():
    time, current = clock_current(1e-15, 1e-15)
    assert drift.clock_charge_farads(time, current, 0.7) == pytest.approx(1e-15, rel=0.03)
    time, current = clock_current(1.0e-15, 1.4e-15)
    assert drift.clock_charge_farads(time, current, 0.7) == pytest.approx(1.2e-15, rel=0.03)
    time, current = clock_current(1.4e-15, 1.0e-15)
    assert drift.clock_charge_farads(time, current, 0.7) == pytest.approx(1.2e-15, rel=0.03)


def test_clock_charge_fails_on_a_source_that_is_no_load():
    time, current = clock_current(1e-15, 1e-15)
    with pytest.raises(drift.DriftError):
        drift.clock_charge_farads(time, -current, 0.7)
    with pytest.raises(drift.DriftError):
        drift.clock_charge_farads(*clock_current(1e-15, 0.2e-15), 0.7)
    with pytest.raises(drift.DriftError):
        drift.clock_charge_farads(time[time < 500 * PS], current[time < 500 * PS], 0.7)


def test_point_deck_carries_the_lane_loads(tmp_path):
    from writepath.bench import Environment
    from writepath.startup import LOOP_NETS, StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    start = StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS})
    text = drift.point_deck(env, 105, (75, 78), start, 0.9e-15)
    for code in drift.DQ_CODES:
        name = f"dq{code}"
        assert f"x{name}_main tie_hi tie_lo tie_hi tie_lo {name}_ph0" in text
        assert f"{name}_ph270 tie_hi {name}_post vdd_{name} 0 ser4to1" in text
        assert f"x{name}_slices_tie_hi {name}_main {name}_post tie_hi" in text and "units=1\n" in text
        assert f"{name}_a1_far {name}_far {name}_a2_far 0 channel\n" in text
        assert f"rterm_{name}_far {name}_far 0 48\n" in text
        for edge in ("rise", "fall"):
            assert f"x{name}_sampler_{edge} {name}_far vref clk_{edge} " in text
    assert "xdqs_ser_c tie_lo tie_hi tie_lo tie_hi" in text
    assert "xdqs_c_line dqs_c_near dqs_c_far 0 channel_line\n" in text
    assert "xdqs_rx dqs_t_far dqs_c_far rx_clk_rise rx_clk_fall vdd_rx 0 dqs_receiver\n" in text
    assert text.count(" 0 sampler\n") == 2 * len(drift.DQ_CODES)
    for clock in ("clk_rise", "clk_fall"):
        lumped = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith(f"cinput_{clock}"))
        assert lumped == pytest.approx(6 * 0.9e-15, rel=1e-3)
        assert text.count(f"rspine_{clock}_") == 8
    assert text.count(" 0 48\n") == 3 * len(drift.DQ_CODES) + 2
    assert f".ic v(vref)={0.273 * 0.7:.4f}" in text


def test_held_band_is_nearest_the_target_at_its_worst_point():
    speeds = [(2.867e9, 3.014e9, 3.282e9, 3.408e9), (3.170e9, 3.315e9, 3.583e9, 3.705e9)]
    assert drift.held_band(speeds) == 0
    assert drift.held_band(speeds[::-1]) == 0
    assert drift.held_band([(2.70e9, 2.95e9, 3.2e9, 3.4e9), (2.75e9, 3.08e9, 3.3e9, 3.5e9)]) == 1
    assert drift.held_band([(2.75e9, 3.08e9, 3.3e9, 3.5e9), (2.70e9, 2.95e9, 3.2e9, 3.4e9)]) == 1


@pytest.mark.parametrize("speeds", [[], [(3e9, 3.1e9, 3.2e9)], [(3e9, float("nan"), 3.2e9, 3.3e9)]])
def test_held_band_fails_without_four_speeds_a_point(speeds):
    with pytest.raises(drift.DriftError):
        drift.held_band(speeds)
