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


VDD = 0.7


def clock(time, phase, period, start, vdd=VDD, stop=None):
    running = (time > start) if stop is None else (time > start) & (time < stop)
    return np.where(running & (((time - phase) % period) < period / 2), vdd, 0.0)


def level(time, changes, vdd=VDD):
    """A logic level that takes each (time, bit) of changes."""
    volts = np.zeros_like(time)
    for at, bit in changes:
        volts[time >= at] = vdd * bit
    return volts


def short_idle_waves(stop_ring=True, stop_ramps=True, slip=0.0, error=0.0):
    """A short idle at code 100: ph0 locked at 60 ps, the ring stopped while run is low, the ramps
    while ramp_stop is high, and after the exit ph0 and clk_div2 off by error and slip."""
    case = idle.Case("short", 100)
    time = np.arange(0, case.stop, 1 * PS)
    stop_at, restart_at = idle.SHORT_IDLE_AT + 1.1e-9, case.exit_at + 0.2e-9
    halt_at, release_at = idle.SHORT_IDLE_AT + 0.8e-9, case.exit_at + 1.2e-9
    late = time > release_at
    ph0 = np.where(late, clock(time, 60 * PS + error, PERIOD, 1e-9), clock(time, 60 * PS, PERIOD, 1e-9))
    div2 = np.where(late, clock(time, 60 * PS + slip, 2 * PERIOD, 1e-9), clock(time, 60 * PS, 2 * PERIOD, 1e-9))
    if stop_ring:
        ph0 = np.where((time > halt_at + 0.1e-9) & (time < release_at), 0.0, ph0)
        div2 = np.where((time > halt_at + 0.1e-9) & (time < release_at), div2[np.searchsorted(time, halt_at)], div2)
    ramp = 0.35 + 0.15 * np.sin(2 * np.pi * time / PERIOD)
    if stop_ramps:
        ramp = np.where((time > stop_at + 0.1e-9) & (time < restart_at + 0.1e-9), 0.35, ramp)
    waves = {"time": time, "ph0": ph0, "div2_low": div2, "div2_high": div2,
             "run": level(time, [(2.0e-9, 1), (halt_at, 0), (release_at, 1)]),
             "ramp_stop": level(time, [(0.0, 1), (1.5e-9, 0), (stop_at, 1), (restart_at, 0)]),
             "inj0": np.where(((time - 20 * PS) % PERIOD) < 30 * PS, VDD, 0.0)}
    waves.update({net: ramp for net in idle.RAMP_NETS})
    return case, waves


def reference_phases():
    time = np.arange(0, idle.REFERENCE_STOP + 0.2e-9, 1 * PS)
    edges = idle.clock_edges({"time": time, "ph0": clock(time, 60 * PS, PERIOD, 1e-9),
                              "div2_low": clock(time, 60 * PS, 2 * PERIOD, 1e-9),
                              "div2_high": clock(time, 60 * PS, 2 * PERIOD, 1e-9)}, VDD)
    phases, moved = idle.settled_reference(edges)
    return phases


def test_case_times():
    short, long, reference = idle.Case("short", 7), idle.Case("long", 7), idle.Case("reference", 7)
    assert short.exit_at == pytest.approx(idle.SHORT_IDLE_AT + 8 * PERIOD)
    assert short.measure_at == pytest.approx(short.exit_at + 15e-9)
    assert long.measure_at == pytest.approx(idle.LONG_EXIT + 15e-9)
    assert reference.measure_at == idle.REFERENCE_STOP and reference.exit_at is None
    assert long.idle_changes[0] == (0.0, 1) and reference.idle_changes == [(0.0, 0)]


def test_settled_reference_and_exit_without_error():
    case, waves = short_idle_waves()
    reference = reference_phases()
    error, slip = idle.errors_at(idle.clock_edges(waves, VDD), case.measure_at, reference)
    assert error == pytest.approx(0.0, abs=0.5 * PS)
    assert slip == pytest.approx(0.0, abs=0.01)


def test_exit_error_and_slip_against_the_reference():
    case, waves = short_idle_waves(slip=1 * UI, error=2 * PS)
    error, slip = idle.errors_at(idle.clock_edges(waves, VDD), case.measure_at, reference_phases())
    assert error == pytest.approx(2 * PS, abs=0.3 * PS)
    assert slip == pytest.approx(1.0, abs=0.01)
    case, waves = short_idle_waves(slip=-1 * UI, error=-2 * PS)
    error, slip = idle.errors_at(idle.clock_edges(waves, VDD), case.measure_at, reference_phases())
    assert error == pytest.approx(-2 * PS, abs=0.3 * PS)
    assert slip == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("late", ["div2_low", "div2_high"])
def test_larger_slip_of_either_divider(late):
    reference = {"ph0": 60 * PS, "div2_low": 60 * PS, "div2_high": 60 * PS}
    time = np.arange(0, 6e-9, 1 * PS)
    waves = {"time": time, "ph0": clock(time, 60 * PS, PERIOD, 0),
             "div2_low": clock(time, 60 * PS + 1 * UI, 2 * PERIOD, 0),
             "div2_high": clock(time, 60 * PS - 2 * UI, 2 * PERIOD, 0)}
    if late == "div2_high":
        waves["div2_low"], waves["div2_high"] = waves["div2_high"], waves["div2_low"]
    _, slip = idle.errors_at(idle.clock_edges(waves, VDD), 5e-9, reference)
    assert slip == pytest.approx(-2.0, abs=0.01)


def test_reference_still_moving_fails():
    time = np.arange(0, idle.REFERENCE_STOP + 0.2e-9, 0.5 * PS)
    drifting = clock(time, 0.0, PERIOD, 1e-9)
    # ph0 0.3 ps later every ns: far above the settling tolerance
    late = np.interp(time - 0.3e-3 * time, time, drifting)
    edges = idle.clock_edges({"time": time, "ph0": late, "div2_low": clock(time, 0, 2 * PERIOD, 1e-9),
                              "div2_high": clock(time, 0, 2 * PERIOD, 1e-9)}, VDD)
    with pytest.raises(idle.IdleError):
        idle.settled_reference(edges)


def test_still_while_idle():
    case, waves = short_idle_waves()
    edges, moved, ring, ramps = idle.stillness(waves, case, VDD)
    assert edges == 0
    assert moved < 1e-3
    assert ring[0] == pytest.approx(idle.SHORT_IDLE_AT + 0.8e-9 + idle.STILL_ALLOWANCE, abs=2 * PS)
    assert ramps[1] == pytest.approx(case.exit_at + 0.2e-9, abs=2 * PS)


def test_ring_that_never_stops_fails_the_still_check():
    case, waves = short_idle_waves(stop_ring=False)
    edges, _, ring, _ = idle.stillness(waves, case, VDD)
    assert edges == pytest.approx(2 * (ring[1] - ring[0]) / PERIOD, abs=2)


def test_ramps_that_never_stop_fail_the_still_check():
    case, waves = short_idle_waves(stop_ramps=False)
    _, moved, _, _ = idle.stillness(waves, case, VDD)
    assert moved == pytest.approx(0.3, abs=0.01)


def test_idle_without_a_stop_command_fails():
    case, waves = short_idle_waves()
    waves["run"] = level(waves["time"], [(2.0e-9, 1)])
    with pytest.raises(idle.IdleError):
        idle.stillness(waves, case, VDD)
    with pytest.raises(idle.IdleError):
        idle.command_margins(waves, case, VDD)


def test_command_margins_of_a_short_idle():
    case, waves = short_idle_waves()
    found = idle.command_margins(waves, case, VDD)
    assert set(found) == {"release0", "release1", "stop0"}
    assert all(value <= PERIOD for value in found.values())


def test_stretches_and_windows():
    time = np.arange(0, 10e-9, 1 * PS)
    volts = level(time, [(0.0, 1), (2e-9, 0), (5e-9, 1), (8e-9, 0)])
    stretches = idle.high_stretches(time, volts, VDD / 2)
    assert np.array(stretches) == pytest.approx(np.array([[0, 2e-9], [5e-9, 8e-9]]), abs=1 * PS)
    assert idle.idle_window(stretches, 3e-9) == pytest.approx((5e-9 + idle.STILL_ALLOWANCE, 8e-9), abs=1 * PS)
    with pytest.raises(idle.IdleError):
        idle.idle_window(stretches, 6e-9)
    with pytest.raises(idle.IdleError):
        idle.idle_window(stretches, 0.0, allowance=3.5e-9)


def test_start_glitch_is_passed_over():
    time = np.arange(0, 4e-9, 1 * PS)
    run = level(time, [(5 * PS, 1), (70 * PS, 0), (3e-9, 1)])
    stretches = idle.high_stretches(time, VDD - run, VDD / 2)
    assert idle.idle_window(stretches, 0.0) == pytest.approx((70 * PS + idle.STILL_ALLOWANCE, 3e-9), abs=1 * PS)


def test_movement_and_edges_within_a_window():
    time = np.arange(0, 4e-9, 0.5 * PS)
    volts = 0.35 + 0.01 * (time > 2e-9)
    assert idle.movement(time, volts, (1e-9, 3e-9)) == pytest.approx(0.01)
    assert idle.movement(time, volts, (2.5e-9, 3e-9)) == pytest.approx(0.0)
    ph0 = clock(time, 0.0, PERIOD, 0.0)
    assert idle.edges_within(time, ph0, VDD / 2, (1e-9, 2e-9)) == 6


def replica(cm=0.33, cm_c=0.33, dac=0.35, offset=0.0, drift=0.0, stop=10e-9):
    time = np.linspace(0, stop, 2001)
    creep = drift * time / stop
    raw = {"time": time, "v(dac)": np.full_like(time, dac)}
    for instance in idle.RAMP_INSTANCES:
        raw[f"v({instance}.cm)"] = cm + creep
        raw[f"v({instance}.cm_c)"] = np.full_like(time, cm_c)
        raw[f"v(n.{instance}.nsrc_top#di)"] = np.full_like(time, 0.1)
    for net in idle.RAMP_NETS:
        raw[f"v({net})"] = np.full_like(time, cm)
    for net in ("x0", "x1", "x2", "x3"):
        raw[f"v({net})"] = np.full_like(time, dac + offset)
    return raw


def test_idle_levels_of_a_settled_replica():
    nodes, couplers = idle.idle_levels(replica(cm=0.31, cm_c=0.32, offset=-2e-3), 10e-9)
    assert nodes["xramp_q.cm"] == pytest.approx(0.31)
    assert nodes["xramp_i.cm_c"] == pytest.approx(0.32)
    assert nodes["ramp2"] == pytest.approx(0.31)
    assert couplers["x3"] == pytest.approx(-2e-3)
    assert not any(node.startswith("n.") or "#" in node for node in nodes)


def test_idle_replica_still_moving_fails():
    with pytest.raises(idle.IdleError):
        idle.idle_levels(replica(drift=20e-3), 10e-9)


@pytest.mark.parametrize("vector", ["v(xramp_q.cm_c)", "v(x2)", "v(dac)", "time"])
def test_idle_replica_missing_a_vector_fails(vector):
    raw = replica()
    del raw[vector]
    with pytest.raises(idle.IdleError):
        idle.idle_levels(raw, 10e-9)


def test_idle_start_replaces_the_ramp_levels():
    from writepath import startup
    running = startup.StartPoint(band=1, nodes={"xcore.xramp_i.cm": 0.33, "xcore.xramp_i.cm_c": 0.34,
                                                "xcore.ramp0": 0.36, "xcore.ramp_bias": 0.44},
                                 couplers={"x0": 5e-3})
    held = idle.idle_start(running, {"xramp_i.cm": 0.30, "xramp_i.cm_c": 0.30, "ramp0": 0.30},
                           {"x0": 0.0})
    assert held.nodes == {"xcore.xramp_i.cm": 0.30, "xcore.xramp_i.cm_c": 0.30, "xcore.ramp0": 0.30,
                          "xcore.ramp_bias": 0.44}
    assert held.couplers == {"x0": 0.0} and running.couplers == {"x0": 5e-3}
    with pytest.raises(idle.IdleError):
        idle.idle_start(running, {"xramp_q.cm": 0.30}, {})


@pytest.mark.parametrize("moving", ["ramp0", "ramp3"])
def test_largest_ramp_movement_is_taken_from_any_ramp(moving):
    case, waves = short_idle_waves()
    still = waves["ramp1"]
    for net in idle.RAMP_NETS:
        waves[net] = still + (0.02 * (waves["time"] > idle.SHORT_IDLE_AT + 1.9e-9) if net == moving else 0.0)
    _, moved, _, _ = idle.stillness(waves, case, VDD)
    assert moved == pytest.approx(0.02, abs=1e-4)


def long_idle_waves(settle=0.008, late_move=0.0):
    """A long idle at code 100: ring and ramps stopped from the start, the ramps settling by settle
    volts over the first 1.5 ns (the deck's start), and moving by late_move after LONG_STILL_FROM."""
    case = idle.Case("long", 100)
    time = np.arange(0, case.exit_at + 3e-9, 1 * PS)
    restart_at, release_at = case.exit_at + 0.2e-9, case.exit_at + 1.2e-9
    ramp = 0.35 + 0.15 * np.sin(2 * np.pi * time / PERIOD)
    start = 0.35 + settle * np.clip(1 - time / 1.5e-9, 0, 1)
    start = start + late_move * np.clip((time - idle.LONG_STILL_FROM - 0.3e-9) / 0.3e-9, 0, 1)
    ramp = np.where(time < restart_at + 0.1e-9, start, ramp)
    ph0 = np.where(time > release_at, clock(time, 60 * PS, PERIOD, 1e-9), 0.0)
    waves = {"time": time, "ph0": ph0, "div2_low": ph0, "div2_high": ph0,
             "run": level(time, [(0.0, 0), (release_at, 1)]),
             "ramp_stop": level(time, [(0.0, 1), (restart_at, 0)])}
    waves.update({net: ramp for net in idle.RAMP_NETS})
    return case, waves


def test_long_idle_judged_still_after_its_start():
    case, waves = long_idle_waves()
    edges, moved, _, ramps = idle.stillness(waves, case, VDD)
    assert edges == 0 and moved < 1e-4
    assert ramps[0] == pytest.approx(idle.LONG_STILL_FROM)
    case, waves = long_idle_waves(late_move=0.006)
    assert idle.stillness(waves, case, VDD)[1] == pytest.approx(0.006, abs=1e-4)
    case, waves = long_idle_waves(late_move=-0.006)
    assert idle.stillness(waves, case, VDD)[1] == pytest.approx(0.006, abs=1e-4)


def test_long_idle_released_too_early_fails():
    case, waves = long_idle_waves()
    waves["ramp_stop"] = level(waves["time"], [(0.0, 1), (idle.LONG_STILL_FROM + 2 * PERIOD, 0)])
    with pytest.raises(idle.IdleError, match="less than a divided cycle"):
        idle.stillness(waves, case, VDD)
