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
    assert drift.worst({32: 4 * PS, 63: 6 * PS}) == (63, 6 * PS)
    assert drift.worst({63: 6 * PS, 32: 4 * PS}) == (63, 6 * PS)
    assert drift.worst({32: 6 * PS, 63: 4 * PS}) == (32, 6 * PS)
    assert drift.worst({63: 4 * PS, 32: 6 * PS}) == (32, 6 * PS)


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
