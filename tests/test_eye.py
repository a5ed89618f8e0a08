from pathlib import Path

import numpy as np
import pytest

from writepath.eye import ClosedEyeError, EyeError, least_height, measure, plot, read_waveform
from writepath.prbs import prbs7

UI = 1 / 12e9
PS = 1e-12
CASES = Path(__file__).parent / "cases"
BITS = prbs7(300)


def nrz(bits, delay, low=0.0, high=0.3, rise=30 * PS, fall=None, levels=None, shifts=None):
    """Breakpoints of a piecewise-linear NRZ waveform.

    Bit k starts at delay + k*UI. The edge into bit k is a linear ramp of the given
    duration centred on its start plus shifts[k], and bit k settles at levels[k].
    """
    fall = rise if fall is None else fall
    levels = np.where(bits == 1, high, low) if levels is None else levels
    shifts = np.zeros(bits.size) if shifts is None else shifts
    time, volts = [0.0], [levels[0]]
    for k in range(1, bits.size):
        centre = delay + k * UI + shifts[k]
        duration = rise if levels[k] > levels[k - 1] else fall
        time += [centre - duration / 2, centre + duration / 2]
        volts += [levels[k - 1], levels[k]]
    time.append(delay + (bits.size + 2) * UI)
    volts.append(levels[-1])
    return np.array(time), np.array(volts)


def previous(bits):
    return np.concatenate([[bits[0]], bits[:-1]])


def after_run(bits):
    """True where bit k changes value after a run of two or more equal bits."""
    before = previous(bits)
    two_before = np.concatenate([bits[:2], bits[:-2]])
    return (bits != before) & (before == two_before)


def check(eye, height_mv, width_ui):
    assert eye.height_mv == pytest.approx(height_mv, rel=0.02)
    assert eye.width_ui == pytest.approx(width_ui, abs=0.01)


# amplitude, rise time and offset

def test_clean_eye():
    time, volts = nrz(BITS, delay=0.5e-9)
    eye = measure(time, volts, BITS, UI, vref=0.15)
    check(eye, 300.0, 1.0)
    assert eye.bits_used >= 290


@pytest.mark.parametrize("offset", [+0.06, -0.06])
def test_reference_offset_narrows_by_rise_time(offset):
    # a ramp of 60 ps over 300 mV crosses VREF 12 ps off its centre, on opposite sides for rise and fall
    time, volts = nrz(BITS, delay=0.5e-9, rise=60 * PS)
    eye = measure(time, volts, BITS, UI, vref=0.15 + offset)
    check(eye, 300.0, 1 - 2 * (abs(offset) / 0.3) * 60 * PS / UI)


def test_amplitude_and_offset_levels():
    time, volts = nrz(BITS, delay=0.5e-9, low=0.2, high=0.32)
    check(measure(time, volts, BITS, UI, vref=0.26), 120.0, 1.0)


# top and bottom, rising and falling, in both orders

@pytest.mark.parametrize("side", ["top", "bottom"])
def test_isi_on_one_side(side):
    # the first bit after a change settles 60 mV short; 3.75 ps is where a 30 ps ramp over 240 mV crosses 150 mV
    before = previous(BITS)
    levels = np.where(BITS == 1, 0.3, 0.0)
    if side == "top":
        levels = np.where((BITS == 1) & (before == 0), 0.24, levels)
    else:
        levels = np.where((BITS == 0) & (before == 1), 0.06, levels)
    time, volts = nrz(BITS, delay=0.5e-9, levels=levels)
    eye = measure(time, volts, BITS, UI, vref=0.15)
    check(eye, 240.0, 1 - 2 * 3.75 * PS / UI)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("shift", [+10 * PS, -10 * PS])
def test_data_dependent_edge(edge, shift):
    # only edges after a run of two or more bits move, so the eye loses 10 ps on one side
    delay = 0.5e-9
    value = 1 if edge == "rise" else 0
    moved = (BITS == value) & after_run(BITS)
    time, volts = nrz(BITS, delay=delay, shifts=np.where(moved, shift, 0.0))
    eye = measure(time, volts, BITS, UI, vref=0.15)
    check(eye, 300.0, 1 - 10 * PS / UI)
    centre = eye.delay_s + eye.centre_ui * UI - delay
    assert centre == pytest.approx(0.5 * UI + shift / 2, abs=0.01 * UI)


def test_slow_rise_fast_fall():
    time, volts = nrz(BITS, delay=0.5e-9, rise=70 * PS, fall=20 * PS)
    eye = measure(time, volts, BITS, UI, vref=0.15 + 0.03)
    expected = 1 - (0.1 * 70 * PS + 0.1 * 20 * PS) / UI
    check(eye, 300.0, expected)


# alignment

@pytest.mark.parametrize("delay", [0.2e-9, 37.3 * UI, 52.71 * UI])
def test_known_delay(delay):
    time, volts = nrz(BITS, delay=delay, rise=20 * PS)
    eye = measure(time, volts, BITS, UI, vref=0.15)
    assert eye.delay_s == pytest.approx(delay, abs=0.01 * UI)
    assert eye.centre_ui == pytest.approx(0.5, abs=0.01)


def sampled(time, volts, step=1 * PS):
    grid = np.arange(0.0, time[-1], step)
    return grid, np.interp(grid, time, volts)


def test_start_up_is_ignored():
    delay = 3e-9
    time, volts = sampled(*nrz(BITS, delay=delay))
    early = time < delay + 10 * UI
    volts[early] = np.random.default_rng(7).uniform(-0.5, 0.8, early.sum())
    with pytest.raises(ClosedEyeError):
        measure(time, volts, BITS, UI, vref=0.15)
    eye = measure(time, volts, BITS, UI, vref=0.15, start=delay + 11 * UI)
    check(eye, 300.0, 1.0)
    assert eye.delay_s == pytest.approx(delay, abs=0.01 * UI)


def test_sent_stream_longer_than_waveform():
    bits = prbs7(576)
    delay = 0.3e-9
    time, volts = sampled(*nrz(bits, delay=delay, rise=60 * PS))
    keep = time < delay + 530 * UI
    eye = measure(time[keep], volts[keep], bits, UI, vref=0.21, start=delay + 200 * UI)
    check(eye, 300.0, 1 - 2 * 0.2 * 60 * PS / UI)
    periods = (eye.delay_s - delay) / (127 * UI)
    assert periods == pytest.approx(round(periods), abs=0.01 / 127)


def test_reference_array_follows_wander():
    time, volts = sampled(*nrz(BITS, delay=0.5e-9, rise=60 * PS))
    wander = 0.1 * np.sin(2 * np.pi * time / 7e-9)
    eye = measure(time, volts + wander, BITS, UI, vref=0.15 + 0.06 + wander)
    check(eye, 300.0, 1 - 2 * 0.2 * 60 * PS / UI)


# closed and misread eyes

def test_inverted_waveform_is_closed():
    time, volts = nrz(BITS, delay=0.5e-9)
    with pytest.raises(ClosedEyeError, match="closed"):
        measure(time, 0.3 - volts, BITS, UI, vref=0.15)


def test_swapped_bits_are_closed():
    time, volts = nrz(BITS, delay=0.5e-9)
    with pytest.raises(ClosedEyeError, match="closed"):
        measure(time, volts, 1 - BITS, UI, vref=0.15)


def test_isi_closed_eye_raises_with_its_height():
    before = previous(BITS)
    levels = np.where(BITS == 1, 0.3, 0.0)
    levels = np.where((BITS == 1) & (before == 0), 0.13, levels)
    time, volts = nrz(BITS, delay=0.5e-9, levels=levels)
    with pytest.raises(ClosedEyeError, match="closed") as caught:
        measure(time, volts, BITS, UI, vref=0.15)
    assert caught.value.height_mv == pytest.approx(130.0, rel=0.02)


def test_noise_cannot_be_aligned():
    time = np.arange(0.0, 310 * UI, 2 * PS)
    volts = np.random.default_rng(3).normal(0.15, 0.1, time.size)
    with pytest.raises(ClosedEyeError, match="cannot be aligned|does not match"):
        measure(time, volts, BITS, UI, vref=0.15)


# malformed inputs

def good():
    time, volts = nrz(BITS, delay=0.5e-9)
    return dict(time=time, volts=volts, bits=BITS, ui=UI, vref=0.15)


def with_change(**change):
    arguments = good()
    arguments.update(change)
    return arguments


def nan_at(array, index):
    array = array.copy()
    array[index] = np.nan
    return array


@pytest.mark.parametrize("arguments, match", [
    (with_change(volts=None), "volts: missing"),
    (with_change(time=None), "time: missing"),
    (with_change(volts=np.array([])), "volts: expected"),
    (with_change(volts=nan_at(good()["volts"], 40)), "not finite"),
    (with_change(time=nan_at(good()["time"], 40)), "not finite"),
    (with_change(volts=np.where(good()["volts"] > 0.2, np.inf, 0.0)), "not finite"),
    (with_change(time=good()["time"][::-1]), "time decreases"),
    (with_change(volts=good()["volts"][:-1]), "time points but"),
    (with_change(vref=np.full(10, 0.15)), "reference values"),
    (with_change(vref=np.nan), "not finite"),
    (with_change(volts=good()["volts"].astype(str).astype(object) + "V"), "not numeric"),
    (with_change(volts=np.stack([good()["volts"]] * 2)), "1-D"),
    (with_change(bits=[]), "bits: empty"),
    (with_change(bits=None), "bits: missing"),
    (with_change(bits=np.where(BITS == 1, 2, 0)), "not 0 or 1"),
    (with_change(bits=nan_at(BITS.astype(float), 5)), "not 0 or 1"),
    (with_change(ui=0.0), "unit interval"),
    (with_change(ui=-UI), "unit interval"),
])
def test_malformed_input_raises(arguments, match):
    with pytest.raises(EyeError, match=match):
        measure(**arguments)


def test_truncated_waveform_raises():
    time, volts = nrz(BITS[:120], delay=0.1e-9)
    with pytest.raises(EyeError, match="fewer than the 127 bits"):
        measure(time, volts, BITS[:120], UI, vref=0.15)
    time, volts = nrz(BITS, delay=0.1e-9)
    with pytest.raises(EyeError, match="fewer than the 127 bits"):
        measure(time, volts, BITS, UI, vref=0.15, start=time[-1] - 100 * UI)


def test_stated_minimum_is_held():
    time, volts = nrz(BITS, delay=0.1e-9)
    measure(time, volts, BITS, UI, vref=0.15, min_bits=250)
    with pytest.raises(EyeError, match="fewer than"):
        measure(time, volts, BITS, UI, vref=0.15, min_bits=310)


# case file

def case_waveform():
    """Recipe of prbs7_ramp.csv: PRBS7 from seed 0x7F, 100 mV to 400 mV, 40 ps edges, bit 0 at 1.5 ns."""
    return nrz(prbs7(300, seed=0x7F), delay=1.5e-9, low=0.1, high=0.4, rise=40 * PS)


def test_case_file_matches_its_recipe():
    time, volts = read_waveform(CASES / "prbs7_ramp.csv")
    expected_time, expected_volts = case_waveform()
    assert np.allclose(time, expected_time, rtol=0, atol=1e-16)
    assert np.allclose(volts, expected_volts, rtol=0, atol=1e-9)


def test_case_file_eye():
    # VREF 30 mV under mid-level moves each crossing by 4 ps
    time, volts = read_waveform(CASES / "prbs7_ramp.csv")
    eye = measure(time, volts, prbs7(300), UI, vref=0.22)
    check(eye, 300.0, 1 - 2 * 0.1 * 40 * PS / UI)
    assert eye.delay_s == pytest.approx(1.5e-9, abs=0.01 * UI)


def test_missing_file_raises(tmp_path):
    with pytest.raises(EyeError, match="no such"):
        read_waveform(tmp_path / "absent.csv")


def test_truncated_file_raises(tmp_path):
    lines = (CASES / "prbs7_ramp.csv").read_text().splitlines()
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines[:150]) + "\n")
    time, volts = read_waveform(path)
    with pytest.raises(EyeError, match="fewer than"):
        measure(time, volts, prbs7(300), UI, vref=0.22)


def test_nan_in_file_raises(tmp_path):
    lines = (CASES / "prbs7_ramp.csv").read_text().splitlines()
    lines[60] = lines[60].split(",")[0] + ",nan"
    path = tmp_path / "nan.csv"
    path.write_text("\n".join(lines) + "\n")
    time, volts = read_waveform(path)
    with pytest.raises(EyeError, match="not finite"):
        measure(time, volts, prbs7(300), UI, vref=0.22)


@pytest.mark.parametrize("text", [
    "time,volts\n1e-12,0.1\n2e-12,zero\n",
    "time,volts\n1e-12,0.1,0.3\n2e-12,0.2,0.3\n",
    "\x00\x17\x80garbage",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(EyeError):
        read_waveform(path)


# plot

def test_plot_writes_png(tmp_path):
    time, volts = nrz(BITS, delay=0.5e-9, rise=60 * PS)
    eye = measure(time, volts, BITS, UI, vref=0.17)
    path = tmp_path / "eye.png"
    plot(eye, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# least height over the central 0.40 UI

def ramps(bits, delay, rise, high=0.3, shifts=None):
    """NRZ as a sum of linear edges, which may overlap, sampled every 0.5 ps."""
    shifts = np.zeros(bits.size) if shifts is None else shifts
    time = np.arange(0.0, delay + (bits.size + 2) * UI, 0.5 * PS)
    steps = high * np.diff(np.concatenate([[0], bits.astype(float)]))
    volts = np.zeros(time.size)
    for k in np.flatnonzero(steps):
        centre = delay + k * UI + shifts[k]
        volts += steps[k] * np.clip((time - centre) / rise + 0.5, 0.0, 1.0)
    return time, volts


def test_diamond_least_height():
    # edges a whole UI long make a diamond, 300 mV at its centre and 0.6 of that 0.2 UI either side
    time, volts = ramps(BITS, delay=0.5e-9, rise=UI)
    eye = measure(time, volts, BITS, UI, vref=0.15)
    check(eye, 300.0, 1.0)
    assert eye.least_height_mv == pytest.approx(180.0, rel=0.01)
    assert eye.least_height_mv < eye.height_mv - 100.0


@pytest.mark.parametrize("shift", [+0.1, -0.1])
def test_lopsided_diamond_least_height(shift):
    # rising edges after a run move by shift UI, which lowers the diamond's far side from a late edge
    # and its near side from an early one by 300 mV times the shift
    moved = (BITS == 1) & after_run(BITS)
    time, volts = ramps(BITS, delay=0.5e-9, rise=UI, shifts=np.where(moved, shift * UI, 0.0))
    eye = measure(time, volts, BITS, UI, vref=0.15)
    centre = eye.delay_s / UI + eye.centre_ui - 0.5e-9 / UI
    assert centre == pytest.approx((1 + shift) / 2, abs=0.01)
    assert eye.width_ui == pytest.approx(1 - abs(shift), abs=0.01)
    assert eye.least_height_mv == pytest.approx(300.0 * (0.6 - abs(shift)), rel=0.01)


def test_flat_eye_least_height_is_its_height():
    time, volts = nrz(BITS, delay=0.5e-9, rise=20 * PS)
    eye = measure(time, volts, BITS, UI, vref=0.15)
    assert eye.least_height_mv == pytest.approx(eye.height_mv, rel=1e-6)


def test_least_height_window_outside_fold_raises():
    phase = np.linspace(-0.5, 1.5, 257)
    inner = 1.0 - np.abs(phase - 0.5)
    with pytest.raises(EyeError, match="leaves the fold window"):
        least_height(phase, inner, centre=1.4)
