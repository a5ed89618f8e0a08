import numpy as np
import pytest

from writepath import codes, idle
from writepath.bench import CLOCK_PERIOD, UI

PS = 1e-12
PERIOD = CLOCK_PERIOD


def edges(phase, start, stop, period=PERIOD):
    first = np.ceil((start - phase) / period)
    return phase + period * np.arange(first, np.floor((stop - phase) / period) + 1)


def test_phase_of_a_locked_clock():
    assert idle.phase_at(edges(40 * PS, 0, 5e-9), 4e-9, PERIOD) == pytest.approx(40 * PS, abs=1e-15)


def test_phase_near_the_wrap_averages_across_it():
    times = edges(0.0, 0, 5e-9) + np.array([1, -1] * 8)[: edges(0.0, 0, 5e-9).size] * PS
    value = idle.phase_at(times, 4e-9, PERIOD)
    assert abs(idle.phase_error(value, 0.0, PERIOD)) < 0.5 * PS


def test_phase_error_is_after_minus_before():
    assert idle.phase_error(45 * PS, 40 * PS, PERIOD) == pytest.approx(5 * PS)
    assert idle.phase_error(40 * PS, 45 * PS, PERIOD) == pytest.approx(-5 * PS)
    assert idle.phase_error(1 * PS, PERIOD - 2 * PS, PERIOD) == pytest.approx(3 * PS)


def test_four_ui_slip_of_the_divided_clock():
    divided = 2 * PERIOD
    before = idle.phase_at(edges(100 * PS, 0, 6e-9, divided), 5e-9, divided)
    after = idle.phase_at(edges(100 * PS + 4 * UI, 0, 6e-9, divided), 5e-9, divided)
    assert abs(idle.phase_error(after, before, divided)) / UI == pytest.approx(4.0)
    late = idle.phase_at(edges(100 * PS + 1 * UI, 0, 6e-9, divided), 5e-9, divided)
    assert idle.phase_error(late, before, divided) / UI == pytest.approx(1.0)


def test_stopped_clock_has_no_phase():
    times = edges(40 * PS, 0, 2e-9)
    with pytest.raises(idle.IdleError):
        idle.phase_at(times, 4e-9, PERIOD)


def test_free_running_clock_has_no_phase():
    with pytest.raises(idle.IdleError):
        idle.phase_at(edges(40 * PS, 0, 5e-9, 1.3 * PERIOD), 4e-9, PERIOD)


def test_pulse_intervals_and_margin():
    time = np.arange(0, 1e-9, 0.5 * PS)
    volts = np.where(((time > 100 * PS) & (time < 130 * PS)) | ((time > 433 * PS) & (time < 463 * PS)), 0.7, 0.0)
    intervals = idle.pulse_intervals(time, volts, 0.35)
    assert intervals == pytest.approx(np.array([[100, 130], [433, 463]]) * PS, abs=0.6 * PS)
    assert idle.margin(200 * PS, intervals) == pytest.approx(70 * PS, abs=1 * PS)
    assert idle.margin(400 * PS, intervals) == pytest.approx(33 * PS, abs=1 * PS)
    assert idle.margin(120 * PS, intervals) == pytest.approx(-10 * PS, abs=1 * PS)
    assert idle.margin(105 * PS, intervals) == pytest.approx(-5 * PS, abs=1 * PS)


def test_margin_needs_a_pulse():
    with pytest.raises(idle.IdleError):
        idle.margin(1e-9, np.empty((0, 2)))


def survey(offsets, width=30 * PS, direction=1):
    return [(code, offsets[k], width, (50 * PS + direction * code * codes.STEP) % PERIOD)
            for k, code in enumerate(idle.SURVEY_CODES)]


def test_predicted_margin_moves_one_step_a_code():
    margins = idle.predicted_margins(survey([100 * PS, -60 * PS, 150 * PS, 120 * PS]))
    assert margins[32] == pytest.approx(85 * PS)
    assert margins[42] - margins[32] == pytest.approx(-10 * codes.STEP)
    # quadrant 1, command 60 ps before the pulse centre: later codes move the pulse away
    assert margins[106] - margins[96] == pytest.approx(10 * codes.STEP)


def test_predicted_margin_follows_the_measured_direction():
    forward = idle.predicted_margins(survey([100 * PS] * 4, direction=1))
    backward = idle.predicted_margins(survey([100 * PS] * 4, direction=-1))
    assert forward[42] < forward[32] < backward[32] + 1e-15 < backward[42]


def test_least_margin_codes_in_either_order():
    margins = {code: 100 * PS for code in range(256)}
    margins[70] = 20 * PS
    margins[200] = 30 * PS
    assert idle.least_margin_codes(margins) == [70, 200]
    margins[70], margins[200] = 30 * PS, 20 * PS
    assert idle.least_margin_codes(margins) == [200, 70]


def test_least_margin_codes_come_from_two_quadrants():
    margins = {code: 100 * PS for code in range(256)}
    margins[10], margins[11], margins[150] = 5 * PS, 6 * PS, 40 * PS
    assert idle.least_margin_codes(margins) == [10, 150]


def test_incomplete_survey_fails():
    with pytest.raises(idle.IdleError):
        idle.predicted_margins(survey([100 * PS] * 4)[:3])
    with pytest.raises(idle.IdleError):
        idle.least_margin_codes({code: 1.0 for code in range(200)})


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "empty"])
def test_garbled_waveform_fails(damage):
    time = np.arange(0, 1e-9, 1 * PS)
    volts = np.sin(2 * np.pi * time / PERIOD)
    if damage == "nan":
        volts[10] = np.nan
    elif damage == "short":
        volts = volts[:-1]
    elif damage == "backwards":
        time[20] = time[19]
    else:
        time, volts = np.array([]), np.array([])
    with pytest.raises(idle.IdleError):
        idle.rising_edges(time, volts, 0.0)


def clock(time, phase, period, start, vdd=0.7):
    return np.where((time > start) & (((time - phase) % period) < period / 2), vdd, 0.0)


def short_idle_waves(slip):
    """ph0 locked at 60 ps, run and pulses as in a short idle, clk_div2 slipping by slip after the exit."""
    plan = idle.Plan(100)
    time = np.arange(0, plan.stop + 0.2e-9, 1 * PS)
    divided = 2 * PERIOD
    late = time > plan.exit_at
    div2 = np.where(late, clock(time, 60 * PS + slip, divided, 1e-9), clock(time, 60 * PS, divided, 1e-9))
    run = np.where((time > 2.0e-9) & ((time < plan.idle_at + 1e-9) | (time > plan.exit_at + 1e-9)), 0.7, 0.0)
    pulses = np.where(((time - 20 * PS) % PERIOD) < 30 * PS, 0.7, 0.0)
    waves = {"time": time, "ph0": clock(time, 60 * PS, PERIOD, 1e-9), "div2_low": div2, "div2_high": div2,
             "run": run, "inj0": pulses}
    return plan, waves


def test_short_idle_without_slip():
    plan, waves = short_idle_waves(0.0)
    edges = idle.clock_edges(waves, 0.7)
    before = idle.reference(edges, plan.idle_at)
    error, slip = idle.errors_at(edges, plan.exit_at + idle.SETTLE, before)
    assert error == pytest.approx(0.0, abs=0.5 * PS)
    assert slip == pytest.approx(0.0, abs=0.01)
    assert set(idle.command_margins(waves, plan, 0.7)) == {"start_release", "stop", "release"}


def test_short_idle_with_four_ui_slip():
    plan, waves = short_idle_waves(4 * UI)
    edges = idle.clock_edges(waves, 0.7)
    before = idle.reference(edges, plan.idle_at)
    _, slip = idle.errors_at(edges, plan.exit_at + idle.SETTLE, before)
    assert abs(slip) == pytest.approx(4.0, abs=0.01)


def test_missing_stop_command_fails():
    plan, waves = short_idle_waves(0.0)
    waves["run"] = np.where(waves["time"] > 2.0e-9, 0.7, 0.0)
    with pytest.raises(idle.IdleError):
        idle.command_margins(waves, plan, 0.7)
