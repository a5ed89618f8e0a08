import re

import numpy as np
import pytest

from dataclasses import dataclass

from writepath import lane, prbs, pulses
from writepath.bench import UI, Environment
from writepath.model import Pulses

PS = 1e-12
MV = 1e-3
TAU = 30 * PS


EDGE = 20 * PS


def rc_ramp(time, tau):
    """RC low-pass response to a ramp rising by 1 over EDGE from time 0 and going on rising."""
    time = np.clip(np.asarray(time, dtype=float), 0, None)
    return (time - tau * (1 - np.exp(-time / tau))) / EDGE


def rc_pulse(time, amplitude=0.2, tau=TAU):
    """A one-UI pulse with EDGE ramps, starting at time 0, through an RC low-pass."""
    time = np.asarray(time, dtype=float)
    ramps = (rc_ramp(time, tau) - rc_ramp(time - EDGE, tau) - rc_ramp(time - UI, tau)
             + rc_ramp(time - UI - EDGE, tau))
    return amplitude * ramps


@dataclass
class Line:
    amplitude: float
    far: float
    near: float


def synthetic(victim=Line(0.2, 300 * PS, 60 * PS), aggressors=(Line(10 * MV, 290 * PS, 15 * PS),
                                                               Line(-8 * MV, 295 * PS, 15 * PS)),
              base=25 * MV, far_tau=TAU, compress=1.0):
    """Waveforms of the pulse deck's schedule from linear RC lines with known delays."""
    plan = pulses.schedule()
    time = np.arange(0, plan.stop, 0.5 * PS)
    bits = prbs.prbs7(pulses.CHECK_BITS)
    streams = [prbs.prbs7(pulses.CHECK_BITS, seed=seed) for seed in lane.AGGRESSOR_SEEDS]
    far = np.full_like(time, base)
    far += rc_pulse(time - plan.victim - victim.far, victim.amplitude, far_tau)
    check = np.zeros_like(time)
    for n in np.flatnonzero(bits):
        check += rc_pulse(time - plan.check - n * UI - victim.far, victim.amplitude, far_tau)
    waves = {"time": time, "dq_near": 0.05 + rc_pulse(time - plan.victim - victim.near, 0.3)}
    for index, (line, launch, stream) in enumerate(zip(aggressors, plan.aggressors, streams), start=1):
        far += rc_pulse(time - launch - line.far, line.amplitude, far_tau)
        for n in np.flatnonzero(stream):
            check += rc_pulse(time - plan.check - n * UI - line.far, line.amplitude, far_tau)
        waves[f"a{index}_near"] = rc_pulse(time - launch - line.near, 0.35)
    waves["dq_far"] = far + compress * check
    return waves, plan, bits, streams


def test_linear_rc_gives_its_analytic_pulse():
    waves, plan, bits, streams = synthetic()
    result = pulses.analyse(waves, plan, bits, streams)
    grid = -pulses.LEAD + np.arange(len(result.pulses.victim)) * pulses.STEP
    assert result.pulses.step == pytest.approx(UI / 64)
    assert result.pulses.victim == pytest.approx(rc_pulse(grid - 300 * PS), abs=0.2 * MV)
    assert result.baseline == pytest.approx(25 * MV, abs=1e-6)
    assert result.pulses.victim[0] == pytest.approx(0.0, abs=1e-6)


def test_lag_puts_the_near_pads_together():
    waves, plan, bits, streams = synthetic()
    result = pulses.analyse(waves, plan, bits, streams)
    assert result.aggressor_lag == pytest.approx(45 * PS, abs=0.5 * PS)
    assert result.pulses.aggressor_lag == (0.0, 0.0)
    assert result.pad_delays["victim"] > result.pad_delays["a1"]


def test_lag_sign_follows_the_later_line():
    waves, plan, bits, streams = synthetic(victim=Line(0.2, 300 * PS, 10 * PS),
                                           aggressors=(Line(10 * MV, 290 * PS, 40 * PS),
                                                       Line(-8 * MV, 295 * PS, 40 * PS)))
    result = pulses.analyse(waves, plan, bits, streams)
    assert result.aggressor_lag == pytest.approx(-30 * PS, abs=0.5 * PS)


def test_aggressor_pulses_are_cut_on_the_victim_grid():
    waves, plan, bits, streams = synthetic()
    result = pulses.analyse(waves, plan, bits, streams)
    lag = result.aggressor_lag
    grid = -pulses.LEAD + np.arange(len(result.pulses.victim)) * pulses.STEP
    # sample k of an aggressor is its response k steps after LEAD before a launch lag earlier than its own
    assert result.pulses.aggressors[0] == pytest.approx(rc_pulse(grid - lag - 290 * PS, 10 * MV), abs=0.05 * MV)
    assert result.pulses.aggressors[1] == pytest.approx(rc_pulse(grid - lag - 295 * PS, -8 * MV), abs=0.05 * MV)


def test_superposition_of_a_linear_run_is_exact():
    waves, plan, bits, streams = synthetic()
    result = pulses.analyse(waves, plan, bits, streams)
    assert result.check_error < 0.3 * MV
    assert result.check_sampled < 0.3 * MV


def test_superposition_reports_a_compressed_run():
    waves, plan, bits, streams = synthetic(compress=0.95)
    result = pulses.analyse(waves, plan, bits, streams)
    # the PRBS stretch peaks near the sum of a few overlapping 200 mV pulses
    assert 8 * MV < result.check_error < 16 * MV


def test_long_tail_fails():
    waves, plan, bits, streams = synthetic(far_tau=3e-9)
    with pytest.raises(pulses.PulseError):
        pulses.analyse(waves, plan, bits, streams)


def test_moving_baseline_fails():
    waves, plan, bits, streams = synthetic()
    waves["dq_far"] = waves["dq_far"] + 1e-3 * waves["time"] / 1e-9
    with pytest.raises(pulses.PulseError):
        pulses.analyse(waves, plan, bits, streams)


def test_garbled_waveforms_fail():
    waves, plan, bits, streams = synthetic()
    broken = dict(waves, dq_far=waves["dq_far"].copy())
    broken["dq_far"][1000] = np.nan
    with pytest.raises(pulses.PulseError):
        pulses.analyse(broken, plan, bits, streams)
    short = dict(waves, dq_far=waves["dq_far"][:-10])
    with pytest.raises(pulses.PulseError):
        pulses.analyse(short, plan, bits, streams)
    with pytest.raises(KeyError):
        pulses.analyse({key: value for key, value in waves.items() if key != "a2_near"}, plan, bits, streams)


def test_cut_outside_the_record_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(pulses.PulseError):
        pulses.cut(time, time, 0.9e-9, 100)
    with pytest.raises(pulses.PulseError):
        pulses.cut(time, time, -1e-12, 10)


def test_flat_pulse_has_no_arrival():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(pulses.PulseError):
        pulses.arrival(time, -time, 0.0, 0.0)


def shaped(main, pre, post, per_ui=64, length=8):
    """A pulse with its peak at UI 3 and the given first pre- and post-cursors."""
    victim = np.zeros(length * per_ui)
    peak = 3 * per_ui
    victim[peak] = main
    victim[peak - per_ui] = pre
    victim[peak + per_ui] = post
    return victim


def pulse_set(victim, aggressors, step=UI / 64):
    return Pulses(step=step, victim=victim, aggressors=tuple(aggressors), aggressor_lag=0.0)


def test_cursors_keep_pre_and_post_apart():
    found = pulses.cursors(pulse_set(shaped(0.2, 0.01, 0.03), [np.zeros(512), np.zeros(512)]))
    assert found["main"] == pytest.approx(0.2)
    assert found["pre1"] == pytest.approx(0.01)
    assert found["post1"] == pytest.approx(0.03)
    assert found["main_time"] == pytest.approx(3 * UI)
    swapped = pulses.cursors(pulse_set(shaped(0.2, 0.03, 0.01), [np.zeros(512), np.zeros(512)]))
    assert swapped["pre1"] == pytest.approx(0.03) and swapped["post1"] == pytest.approx(0.01)


def test_largest_aggressor_cursor_by_magnitude_in_either_order():
    first = np.zeros(512)
    first[[100, 200]] = [4 * MV, -9 * MV]
    second = np.zeros(512)
    second[[100, 200]] = [9 * MV, -4 * MV]
    found = pulses.cursors(pulse_set(shaped(0.2, 0, 0), [first, second]))
    assert found["a1_largest"] == pytest.approx(-9 * MV)
    assert found["a2_largest"] == pytest.approx(9 * MV)
    found = pulses.cursors(pulse_set(shaped(0.2, 0, 0), [second, first]))
    assert found["a1_largest"] == pytest.approx(9 * MV)
    assert found["a2_largest"] == pytest.approx(-9 * MV)


def test_cursors_need_a_whole_fraction_of_a_ui():
    # the model may refuse such a step itself, which is as good
    with pytest.raises(ValueError):
        pulses.cursors(pulse_set(shaped(0.2, 0, 0), [np.zeros(512)] * 2, step=UI / 63.5))
    edge = np.zeros(512)
    edge[10] = 0.2
    with pytest.raises(ValueError):
        pulses.cursors(pulse_set(edge, [np.zeros(512)] * 2))


def test_superpose_adds_a_pulse_at_every_one():
    step = pulses.STEP
    grid = -pulses.LEAD + np.arange(64 * 20) * step
    set_ = pulse_set(rc_pulse(grid), [np.zeros(grid.size)] * 2)
    bits = [1, 0, 1, 1, 0]
    times = np.linspace(0, 8 * UI, 400)
    expected = sum(rc_pulse(times - n * UI) for n, bit in enumerate(bits) if bit)
    assert pulses.superpose(set_, times, bits) == pytest.approx(expected, abs=1e-4)


def test_superpose_places_aggressors_by_their_shift():
    grid = -pulses.LEAD + np.arange(64 * 20) * pulses.STEP
    aggressor = rc_pulse(grid, 0.01)
    set_ = Pulses(step=pulses.STEP, victim=rc_pulse(grid), aggressors=(aggressor, np.zeros(grid.size)),
                  aggressor_lag=0.0)
    times = np.linspace(0, 6 * UI, 300)
    later = 35 * PS
    total = pulses.superpose(set_, times, [0, 0], ([1, 0], [0, 0]), aggressor_shift=later)
    assert total == pytest.approx(rc_pulse(times - later, 0.01), abs=1e-5)
    earlier = pulses.superpose(set_, times, [0, 0], ([1, 0], [0, 0]), aggressor_shift=-later)
    assert earlier == pytest.approx(rc_pulse(times + later, 0.01), abs=1e-5)


def test_model_places_the_aggressor_at_the_lanes_phase():
    # phase 0 puts the aggressor's near-pad edge with the victim's, as the lane's aggressor phase
    from writepath import model
    grid = np.arange(64 * 20) * pulses.STEP
    victim = rc_pulse(grid - pulses.LEAD)
    aggressor = rc_pulse(grid - pulses.LEAD, 0.01)
    set_ = Pulses(step=pulses.STEP, victim=victim, aggressors=(aggressor,), aggressor_lag=0.0)
    for phase in (0.0, 0.25):
        time, volts = model.noise_free_waveform(set_, [0, 0, 0, 0], ([1, 0, 0, 0],), model.Terms(aggressor_phase=phase))
        expected = np.interp(time - phase * UI, grid, aggressor, left=0.0, right=0.0)
        assert volts == pytest.approx(expected, abs=1e-5)


def test_superpose_rejects_a_missing_aggressor_stream():
    grid = -pulses.LEAD + np.arange(640) * pulses.STEP
    set_ = pulse_set(rc_pulse(grid), [np.zeros(grid.size)] * 2)
    with pytest.raises(pulses.PulseError):
        pulses.superpose(set_, np.linspace(0, UI, 10), [1], ([1],))
    with pytest.raises(ValueError):
        pulses.superpose(set_, np.linspace(0, UI, 10), [1, 2])


def test_post_stream_runs_a_ui_behind():
    plan = pulses.schedule(4)
    main = pulses.pulse_changes(plan.victim, [1, 0, 1, 1], plan.check, plan.stop)
    post = pulses.pulse_changes(plan.victim + UI, [1, 0, 1, 1], plan.check + UI, plan.stop)
    assert [bit for _, bit in main] == [bit for _, bit in post]
    assert [at + UI for at, _ in main[1:]] == pytest.approx([at for at, _ in post[1:]])


def test_deck_drives_the_lane_loads(tmp_path):
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    plan = pulses.schedule(8)
    streams = [prbs.prbs7(8, seed=seed) for seed in lane.AGGRESSOR_SEEDS]
    text = pulses.deck_text(env, (75, 78), 1, plan, prbs.prbs7(8), streams, "pulses.dat")
    assert re.search(r"driver_slice units=11\n", text) and re.search(r"driver_slice units=1\n", text)
    # a static bit is high where its inverter's input is at 0 V: 75 is 1001011 and 78 is 1001110
    for bit, level in enumerate((1, 1, 0, 1, 0, 0, 1)):
        assert f"vstatic_zq_pu{bit} static_zq_pu{bit} 0 {0.0 if level else 0.7}\n" in text
    for bit, level in enumerate((0, 1, 1, 1, 0, 0, 1)):
        assert f"vstatic_zq_pd{bit} static_zq_pd{bit} 0 {0.0 if level else 0.7}\n" in text
    assert text.count(f"{pulses.INVERTER}\n") >= 2 * pulses.DRIVE_INVERTERS
    assert "raggr1 aggr_src1 a1_near 40" in text and "raggr2 aggr_src2 a2_near 40" in text
    for net in ("a1_far", "dq_far", "a2_far"):
        assert f"rterm_{net} {net} 0 48" in text
    assert text.count(" sampler\n") == 2
    assert " uic" not in text
