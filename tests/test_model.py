import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

from writepath import model
from writepath.model import (ClosedEyeError, ModelError, Pulses, Terms, bathtub, cursors, eye_opening,
                             margin_ui, noise_free_eye, noise_free_waveform, openings, plot_bathtub,
                             q_inverse, statistical_eye, timing_margin)
from writepath.prbs import prbs7

UI = 1 / 12e9
PS = 1e-12
SAMPLES = 256
STEP = UI / SAMPLES
AMPLITUDE = 0.2
Q12 = q_inverse(1e-12)
# half of the bits have an edge, so a closed eye errs with probability 0.5 and jitter reaches 1e-12 at 2e-12
Q12_EDGE = q_inverse(2e-12)


def rectangle(amplitude=AMPLITUDE, first=2, count=1, uis=8):
    """A pulse of `amplitude` over UI first to first + count."""
    pulse = np.zeros(uis * SAMPLES)
    pulse[first * SAMPLES:(first + count) * SAMPLES] = amplitude
    return pulse


def ramp_edges(rise, first=2, uis=8, amplitude=AMPLITUDE):
    """A one-UI pulse from UI `first` with linear edges `rise` long, centred on the bit edges."""
    time = np.arange(uis * SAMPLES) * STEP
    up = np.clip((time - first * UI) / rise + 0.5, 0.0, 1.0)
    down = np.clip((time - (first + 1) * UI) / rise + 0.5, 0.0, 1.0)
    return amplitude * (up - down)


def quiet(**change):
    """No jitter and aggressors with the victim, so each figure is exact."""
    values = dict(random_jitter=0.0, noise=1e-3, aggressor_phase=0.0)
    values.update(change)
    return Terms(**values)


def centre_eye(pulses, terms, levels=None, span=0.1):
    times = pulses.main_time + np.linspace(-span, span, 9) * UI
    levels = np.linspace(-0.05, 0.3, 3501) if levels is None else levels
    return statistical_eye(pulses, terms, times, levels)


def contour_at_centre(pulses, terms):
    bottom, top = centre_eye(pulses, terms).contour()
    return bottom[4], top[4]


# no isi: the analytic eye

def test_rectangle_height_is_amplitude_less_noise():
    bottom, top = contour_at_centre(Pulses(STEP, rectangle()), quiet())
    assert bottom == pytest.approx(Q12 * 1e-3, abs=0.1e-3)
    assert top == pytest.approx(AMPLITUDE - Q12 * 1e-3, abs=0.1e-3)


@pytest.mark.parametrize("noise", [0.5e-3, 2e-3])
def test_noise_sigma_scales_the_height(noise):
    height, _ = centre_eye(Pulses(STEP, rectangle()), quiet(noise=noise)).height()
    assert height == pytest.approx(AMPLITUDE - 2 * Q12 * noise, abs=0.1e-3)


def test_baseline_moves_the_eye_not_its_height():
    bottom, top = contour_at_centre(Pulses(STEP, rectangle(), baseline=0.05), quiet())
    assert bottom == pytest.approx(0.05 + Q12 * 1e-3, abs=0.1e-3)
    assert top == pytest.approx(0.05 + AMPLITUDE - Q12 * 1e-3, abs=0.1e-3)


def test_rectangle_width_is_one_ui():
    opening = eye_opening(Pulses(STEP, rectangle()), quiet(), AMPLITUDE / 2)
    assert opening.width == pytest.approx(UI, abs=0.005 * UI)
    assert opening.centre == pytest.approx(2.5 * UI, abs=0.5 * PS)


@pytest.mark.parametrize("jitter", [1 * PS, 2 * PS])
def test_jitter_narrows_the_width(jitter):
    pulses = Pulses(STEP, rectangle())
    clean = eye_opening(pulses, quiet(), AMPLITUDE / 2)
    jittered = eye_opening(pulses, quiet(random_jitter=jitter), AMPLITUDE / 2)
    assert clean.width - jittered.width == pytest.approx(2 * Q12_EDGE * jitter, abs=0.15 * PS)
    assert jittered.centre == pytest.approx(clean.centre, abs=0.15 * PS)


def test_default_jitter_is_two_clocks_of_three_tenths_ps():
    assert Terms().random_jitter == pytest.approx(np.sqrt(2) * 0.3 * PS)
    assert Terms().noise == pytest.approx(1e-3)


# isi and crosstalk

@pytest.mark.parametrize("cursor", [+0.03, -0.03])
def test_post_cursor_closes_the_height_on_its_own_side(cursor):
    # a positive cursor lifts the zeros and a negative one pulls down the ones; with 0/1 data
    # a cursor c closes the eye by |c|, which is twice the cursor of the same pulse taken as +-1 data
    bottom, top = contour_at_centre(Pulses(STEP, rectangle() + rectangle(cursor, first=3)), quiet())
    assert bottom == pytest.approx(Q12 * 1e-3 + max(cursor, 0.0), abs=0.1e-3)
    assert top == pytest.approx(AMPLITUDE - Q12 * 1e-3 + min(cursor, 0.0), abs=0.1e-3)


def test_cursors_read_post_cursors_late():
    pulse = rectangle() + rectangle(0.03, first=3) + rectangle(-0.01, first=1)
    aggressor = rectangle(0.004)
    read = cursors(Pulses(STEP, pulse, (aggressor,)), 2.5 * UI)
    assert read.main == pytest.approx(AMPLITUDE)
    assert read.victim[read.index == 1][0] == pytest.approx(0.03)
    assert read.victim[read.index == -1][0] == pytest.approx(-0.01)
    assert read.aggressors[0][read.index == 0][0] == pytest.approx(0.004)
    assert np.sort(read.isi)[[0, -1]] == pytest.approx([-0.01, 0.03])


@pytest.mark.parametrize("cursor", [+0.02, -0.02])
def test_aggressor_cursor_closes_the_height(cursor):
    pulses = Pulses(STEP, rectangle(), (rectangle(cursor),))
    bottom, top = contour_at_centre(pulses, quiet())
    assert bottom == pytest.approx(Q12 * 1e-3 + max(cursor, 0.0), abs=0.1e-3)
    assert top == pytest.approx(AMPLITUDE - Q12 * 1e-3 + min(cursor, 0.0), abs=0.1e-3)


def test_far_end_crosstalk_doublet_closes_twice_its_size():
    # far-end crosstalk is close to the derivative of the aggressor, a lobe of each sign; the zeros
    # rise by 30 mV when both aggressors send 1 then 0 (one pattern in 16), and the ones fall as much
    doublet = rectangle(0.02) - rectangle(0.02, first=3)
    pulses = Pulses(STEP, rectangle(), (doublet, 0.5 * doublet))
    bottom, top = contour_at_centre(pulses, quiet())
    states = np.array(np.meshgrid([0, 0.02], [0, -0.02], [0, 0.01], [0, -0.01])).reshape(4, -1).sum(axis=0)
    expected = brentq(lambda level: np.mean(norm.sf((level - states) / 1e-3)) - 1e-12, 0.0, 0.1)
    assert expected == pytest.approx(0.03 + 1e-3 * q_inverse(16e-12), abs=0.05e-3)
    assert bottom == pytest.approx(expected, abs=0.1e-3)
    assert top == pytest.approx(AMPLITUDE - expected, abs=0.1e-3)


def narrow_aggressor(centre_ui=2.5):
    """0.02 V over an eighth of a UI around centre_ui."""
    pulse = np.zeros(8 * SAMPLES)
    centre = int(round(centre_ui * SAMPLES))
    pulse[centre - SAMPLES // 16:centre + SAMPLES // 16] = 0.02
    return pulse


def zeros_contour(pulses, terms):
    times = pulses.main_time + np.linspace(-0.375, 0.375, 7) * UI
    return statistical_eye(pulses, terms, times, np.linspace(-0.05, 0.3, 1401)).contour()[0]


@pytest.mark.parametrize("phase, hit", [(0.0, 3), (0.25, 5), (-0.25, 1)])
def test_aggressor_phase_delays_the_aggressor(phase, hit):
    # the aggressor lifts the zeros only where its narrow pulse lands, 0.125 UI a point
    bottom = zeros_contour(Pulses(STEP, rectangle(), (narrow_aggressor(),)), quiet(aggressor_phase=phase))
    expected = np.full(7, Q12 * 1e-3)
    expected[hit] += 0.02
    assert bottom == pytest.approx(expected, abs=0.1e-3)


def test_aggressor_lag_is_taken_out():
    # a pulse recorded 0.25 UI late with its lag stated is the same channel
    terms = quiet(aggressor_phase=0.25)
    plain = zeros_contour(Pulses(STEP, rectangle(), (narrow_aggressor(),)), terms)
    lagged = zeros_contour(Pulses(STEP, rectangle(), (narrow_aggressor(2.75),), aggressor_lag=0.25 * UI), terms)
    assert lagged == pytest.approx(plain, abs=0.05e-3)


def test_unknown_aggressor_phase_takes_the_worst_at_every_point():
    pulses = Pulses(STEP, rectangle(), (narrow_aggressor(),))
    times = pulses.main_time + np.linspace(-0.4, 0.4, 9) * UI
    levels = np.linspace(-0.05, 0.3, 1401)
    worst = statistical_eye(pulses, quiet(aggressor_phase=None), times, levels).contour()[0]
    assert worst == pytest.approx(np.full(9, Q12 * 1e-3 + 0.02), abs=0.1e-3)
    aligned = statistical_eye(pulses, quiet(), times, levels).contour()[0]
    assert np.all(worst >= aligned - 1e-6)


# serialiser phase offsets

@pytest.mark.parametrize("slot", [0, 2])
def test_late_slot_takes_setup_from_its_own_and_next_phase(slot):
    # a slot launched 5 ps late starts its own eye late and leaves its tail over the next slot's start
    offsets = [0.0] * 4
    offsets[slot] = 5 * PS
    pulses = Pulses(STEP, rectangle())
    margin = timing_margin(pulses, quiet(phase_offsets=offsets), pulses.main_time, AMPLITUDE / 2)
    expected = np.full(4, UI / 2)
    expected[[slot, (slot + 1) % 4]] -= 5 * PS
    assert margin.phase_setup == pytest.approx(expected, abs=0.3 * PS)
    assert margin.phase_hold == pytest.approx(np.full(4, UI / 2), abs=0.3 * PS)
    assert margin.setup == pytest.approx(UI / 2 - 5 * PS, abs=0.3 * PS)
    assert margin.worst_phase == slot


def test_early_slot_takes_hold_from_its_own_and_previous_phase():
    pulses = Pulses(STEP, rectangle())
    margin = timing_margin(pulses, quiet(phase_offsets=(0.0, -5 * PS, 0.0, 0.0)), pulses.main_time, AMPLITUDE / 2)
    expected = np.full(4, UI / 2)
    expected[[0, 1]] -= 5 * PS
    assert margin.phase_hold == pytest.approx(expected, abs=0.3 * PS)
    assert margin.phase_setup == pytest.approx(np.full(4, UI / 2), abs=0.3 * PS)
    assert margin.hold == pytest.approx(UI / 2 - 5 * PS, abs=0.3 * PS)


# margin and sampling time

def test_margin_follows_the_sampling_time():
    pulses = Pulses(STEP, rectangle())
    early = timing_margin(pulses, quiet(), pulses.main_time - 10 * PS, AMPLITUDE / 2)
    assert early.setup == pytest.approx(UI / 2 - 10 * PS, abs=0.3 * PS)
    assert early.hold == pytest.approx(UI / 2 + 10 * PS, abs=0.3 * PS)
    assert early.margin_ui == pytest.approx(2 * (UI / 2 - 10 * PS) / UI, abs=0.01)
    assert margin_ui(3 * PS, 5 * PS, UI) == pytest.approx(6 * PS / UI)
    assert margin_ui(5 * PS, 3 * PS, UI) == pytest.approx(6 * PS / UI)


def test_sampling_outside_the_eye_has_negative_margin():
    pulses = Pulses(STEP, rectangle())
    late = timing_margin(pulses, quiet(), pulses.main_time + 0.6 * UI, AMPLITUDE / 2)
    assert late.hold == pytest.approx(-0.1 * UI, abs=0.3 * PS)
    assert late.margin_ui < 0


def test_margin_is_reused_at_other_sampling_times():
    pulses = Pulses(STEP, rectangle())
    found = openings(pulses, quiet(random_jitter=1 * PS), AMPLITUDE / 2)
    direct = timing_margin(pulses, quiet(random_jitter=1 * PS), found.centre + 7 * PS, AMPLITUDE / 2)
    reused = found.margin(found.centre + 7 * PS)
    assert reused.setup == pytest.approx(direct.setup, abs=0.2 * PS)
    assert reused.hold == pytest.approx(direct.hold, abs=0.2 * PS)
    assert reused.setup - reused.hold == pytest.approx(14 * PS, abs=0.3 * PS)


# sampler offset

@pytest.mark.parametrize("fraction, side", [(0.3, 0), (0.7, 1)])
def test_sampler_offset_takes_the_worse_side(fraction, side):
    # edges 0.5 UI long make the eye narrower away from mid-level, by 2 * 0.5 UI * 10 mV / 200 mV
    pulses = Pulses(STEP, ramp_edges(0.5 * UI))
    threshold = fraction * AMPLITUDE
    offset = eye_opening(pulses, quiet(sampler_offset=0.01), threshold)
    lower = eye_opening(pulses, quiet(), threshold - 0.01)
    upper = eye_opening(pulses, quiet(), threshold + 0.01)
    plain = eye_opening(pulses, quiet(), threshold)
    assert offset.side == side
    assert offset.width == pytest.approx(min(lower.width, upper.width), abs=0.2 * PS)
    assert plain.width - offset.width == pytest.approx(0.05 * UI, abs=0.3 * PS)
    assert abs(offset.width - max(lower.width, upper.width)) > 0.08 * UI


def test_sampler_offset_sign_does_not_matter():
    pulses = Pulses(STEP, ramp_edges(0.5 * UI))
    plus = eye_opening(pulses, quiet(sampler_offset=0.01), 0.3 * AMPLITUDE)
    minus = eye_opening(pulses, quiet(sampler_offset=-0.01), 0.3 * AMPLITUDE)
    assert plus.width == pytest.approx(minus.width, abs=1e-15)


# bathtub

def test_bathtub_matches_the_opening():
    pulses = Pulses(STEP, rectangle())
    terms = quiet(random_jitter=1 * PS)
    found = eye_opening(pulses, terms, AMPLITUDE / 2)
    times = np.array([found.left, found.centre, found.right, found.left - 5 * PS, found.right + 5 * PS])
    assert found.width == pytest.approx(UI - 2 * Q12_EDGE * PS, abs=0.2 * PS)
    errors = bathtub(pulses, terms, AMPLITUDE / 2, times)
    assert np.log10(errors[[0, 2]]) == pytest.approx([-12, -12], abs=0.5)
    assert errors[1] < 1e-15
    assert np.all(errors[3:] > 1e-9)


def test_bathtub_plot_is_a_png(tmp_path):
    pulses = Pulses(STEP, ramp_edges(0.3 * UI))
    path = tmp_path / "bathtub.png"
    plot_bathtub(pulses, quiet(random_jitter=0.5 * PS), AMPLITUDE / 2, path, "test run")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# noise-free eye of a pattern

def test_waveform_is_the_superposed_pattern():
    bits = prbs7(40)
    other = prbs7(40, seed=0x25)
    pulses = Pulses(STEP, rectangle(), (rectangle(0.01),))
    time, volts = noise_free_waveform(pulses, bits, (other,), quiet())
    middle = ((np.arange(40) + 2.5) * UI / STEP).astype(int)
    assert volts[middle] == pytest.approx(AMPLITUDE * bits + 0.01 * other, abs=1e-9)
    assert time[1] - time[0] == pytest.approx(STEP)


@pytest.mark.parametrize("slot, offset", [(1, 10 * PS), (3, -10 * PS)])
def test_waveform_launches_each_slot_at_its_offset(slot, offset):
    bits = np.zeros(16, dtype=np.uint8)
    bits[4 + slot] = 1
    offsets = [0.0] * 4
    offsets[slot] = offset
    time, volts = noise_free_waveform(Pulses(STEP, rectangle()), bits, (), quiet(phase_offsets=offsets))
    rises = time[np.flatnonzero(np.diff((volts > AMPLITUDE / 2).astype(int)) == 1)]
    assert rises == pytest.approx([(6 + slot) * UI + offset], abs=2 * STEP)


def test_waveform_needs_an_aggressor_phase():
    with pytest.raises(ModelError, match="aggressor phase"):
        noise_free_waveform(Pulses(STEP, rectangle(), (rectangle(0.01),)), prbs7(40), (prbs7(40, seed=3),),
                            quiet(aggressor_phase=None))


def test_noise_free_eye_of_a_post_cursor():
    bits = prbs7(200)
    found = noise_free_eye(Pulses(STEP, rectangle() + rectangle(0.03, first=3)), bits, (), quiet(),
                           vref=AMPLITUDE / 2)
    assert found.height_mv == pytest.approx(1e3 * (AMPLITUDE - 0.03), rel=0.01)
    assert found.width_ui == pytest.approx(1.0, abs=0.01)
    assert found.least_height_mv == pytest.approx(found.height_mv, rel=0.01)


def test_noise_free_eye_agrees_with_the_statistical_eye():
    # PRBS7 holds every pattern of three cursors, so the two differ by the noise alone
    pulse = ramp_edges(0.4 * UI) + rectangle(0.02, first=3) + rectangle(-0.015, first=4)
    pulses = Pulses(STEP, pulse)
    found = noise_free_eye(pulses, prbs7(200), (), quiet(), vref=0.1)
    statistical, _ = centre_eye(pulses, quiet(noise=0.2e-3)).height()
    assert 1e3 * statistical == pytest.approx(found.height_mv - 2e3 * Q12 * 0.2e-3, abs=0.5)


def triangle(peak_ui=2.5, uis=8):
    time = np.arange(uis * SAMPLES) * STEP
    return AMPLITUDE * np.clip(1 - np.abs(time - peak_ui * UI) / UI, 0.0, None)


@pytest.mark.parametrize("bump_ui, worst", [(2.25, 0.25), (1.875, 0.625)])
def test_noise_free_eye_takes_the_aggressor_phase_of_least_height(bump_ui, worst):
    # a diamond eye under a triangular aggressor pulse of the same width keeps its shape, 20 mV lower,
    # only where the two peaks meet
    time = np.arange(8 * SAMPLES) * STEP
    bump = 0.02 * np.clip(1 - 2 * np.abs(time - bump_ui * UI) / UI, 0.0, None)
    pulses = Pulses(STEP, triangle(), (bump,))
    found = noise_free_eye(pulses, prbs7(200), (prbs7(200, seed=0x25),), quiet(aggressor_phase=None),
                           vref=AMPLITUDE / 2)
    assert found.aggressor_phase == pytest.approx(worst)
    assert found.height_mv == pytest.approx(1e3 * (AMPLITUDE - 0.02), rel=0.01)
    assert found.width_ui == pytest.approx(1.0, abs=0.01)
    assert found.least_height_mv == pytest.approx(1e3 * 0.6 * (AMPLITUDE - 0.02), rel=0.01)


# closed and malformed

def test_closed_eye_raises():
    # the ones fall to 100 mV and the zeros rise to 150 mV
    pulses = Pulses(STEP, rectangle() + rectangle(0.15, first=3) + rectangle(-0.1, first=1))
    with pytest.raises(ClosedEyeError, match="closed"):
        eye_opening(pulses, quiet(), AMPLITUDE / 2)
    with pytest.raises(ClosedEyeError, match="closed"):
        timing_margin(pulses, quiet(), pulses.main_time, AMPLITUDE / 2)
    with pytest.raises(ClosedEyeError, match="closed"):
        centre_eye(pulses, quiet()).height()


def nan_at(array, index):
    array = np.array(array, dtype=float)
    array[index] = np.nan
    return array


@pytest.mark.parametrize("arguments, match", [
    (dict(victim=nan_at(rectangle(), 700)), "not finite"),
    (dict(victim=np.array([])), "non-empty"),
    (dict(victim=None), "missing"),
    (dict(victim=np.stack([rectangle()] * 2)), "1-D"),
    (dict(victim=-rectangle()), "never rises"),
    (dict(victim=rectangle(first=0)), "one UI before"),
    (dict(aggressors=(rectangle()[:-1],)), "samples"),
    (dict(aggressors=(nan_at(rectangle(0.01), 3),)), "not finite"),
    (dict(aggressors=None), "tuple of pulses"),
    (dict(aggressors=rectangle(0.01)), "tuple of pulses"),
    (dict(aggressors=(rectangle(0.01),), aggressor_lag=(0.0, 1 * PS)), "lags"),
    (dict(aggressor_lag=np.nan), "not finite"),
    (dict(step=UI / 64.5), "whole fraction"),
    (dict(step=0.0), "positive"),
    (dict(step=-STEP), "positive"),
    (dict(step=np.nan), "not finite"),
    (dict(step="fast"), "not a number"),
    (dict(baseline=np.inf), "not finite"),
])
def test_malformed_pulses_raise(arguments, match):
    values = dict(step=STEP, victim=rectangle())
    values.update(arguments)
    with pytest.raises(ModelError, match=match):
        Pulses(**values)


@pytest.mark.parametrize("arguments, match", [
    (dict(random_jitter=-1 * PS), "negative"),
    (dict(noise=-1e-3), "negative"),
    (dict(noise=np.nan), "not finite"),
    (dict(phase_offsets=(0.0, 0.0, 0.0)), "4 launch offsets"),
    (dict(phase_offsets=None), "4 launch offsets"),
    (dict(phase_offsets=(0.0, np.nan, 0.0, 0.0)), "not finite"),
    (dict(sampler_offset=None), "not a number"),
    (dict(aggressor_phase=np.nan), "not finite"),
])
def test_malformed_terms_raise(arguments, match):
    with pytest.raises(ModelError, match=match):
        Terms(**arguments)


def test_malformed_calls_raise():
    pulses = Pulses(STEP, rectangle(), (rectangle(0.01),))
    times = pulses.main_time + np.linspace(-0.1, 0.1, 5) * UI
    with pytest.raises(ModelError, match="not finite"):
        statistical_eye(pulses, quiet(), nan_at(times, 2), np.linspace(0, 0.2, 50))
    with pytest.raises(ModelError, match="levels must increase"):
        statistical_eye(pulses, quiet(), times, np.linspace(0.2, 0, 50))
    with pytest.raises(ModelError, match="not finite"):
        timing_margin(pulses, quiet(), np.nan, 0.1)
    with pytest.raises(ModelError, match="not a number"):
        eye_opening(pulses, quiet(), None)
    with pytest.raises(ModelError, match="error rate"):
        eye_opening(pulses, quiet(), 0.1, ber=0.0)
    with pytest.raises(ModelError, match="1 aggressors"):
        noise_free_eye(pulses, prbs7(200), (), quiet(), vref=0.1)
    with pytest.raises(ModelError, match="missing"):
        noise_free_eye(pulses, prbs7(200), None, quiet(), vref=0.1)
    with pytest.raises(ModelError, match="sends 100 bits"):
        noise_free_eye(pulses, prbs7(200), (prbs7(100),), quiet(), vref=0.1)
    with pytest.raises(ModelError, match="not 0 or 1"):
        noise_free_eye(pulses, 2 * prbs7(200), (prbs7(200),), quiet(), vref=0.1)
    with pytest.raises(model.eye.EyeError, match="fewer than"):
        noise_free_eye(pulses, prbs7(60), (prbs7(60),), quiet(), vref=0.1)
