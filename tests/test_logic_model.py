import copy

import numpy as np
import pytest

from writepath import logic_model, model
from writepath.bench import UI
from writepath.logic_model import LogicModel, LogicModelError
from writepath.training import CODES, LSB, PERIOD

PS = 1e-12
START = 50 * PS


def linear(offset=0.0):
    return list((START + offset + np.arange(CODES) * LSB) % PERIOD)


def description(**changes):
    residuals = np.linspace(-UI / 2, UI / 2, 101)
    data = {
        "generator": "python3 -m writepath blocks",
        "phase_table_s": {"0": linear(), "105": linear(10 * PS)},
        "receiver_delay_s": {"0": 30 * PS, "105": 40 * PS},
        "lane_skews_s": [0.0, 1 * PS, 2 * PS, 5 * PS, 4 * PS, -3 * PS, -2 * PS, -1 * PS],
        "reference_s": 40 * PS,
        "bathtub": {"residual_s": list(residuals), "error": list(np.exp(-((UI / 2) ** 2 - residuals ** 2) / (8 * PS) ** 2))},
        "zq_curve": {"pull_up_ohms": list(np.linspace(600, 160, 128)),
                     "pull_down_ohms": list(np.linspace(700, 170, 128))},
        "band_frequencies_hz": [2.7e9, 3.05e9, 3.35e9, 3.6e9],
        "opening_s": [480 * PS, 520 * PS],
    }
    data.update(changes)
    return data


@pytest.fixture
def byte():
    return LogicModel.from_description(description())


def test_phase_counts_turns_and_follows_temperature(byte):
    assert byte.phase(44, 0) == pytest.approx(START + 44 * LSB)
    assert byte.phase(256 + 44, 0) == pytest.approx(START + 44 * LSB + PERIOD)
    assert byte.phase(-256 + 44, 0) == pytest.approx(START + 44 * LSB - PERIOD)
    assert byte.phase(44, 52.5) - byte.phase(44, 0) == pytest.approx(5 * PS)


def test_offset_is_strobe_against_the_eye_centre(byte):
    # receiver 30 ps at 0 C, reference 40 ps: equal codes put the strobe 10 ps early
    assert byte.offset(0, 32, 32, 0) == pytest.approx(-10 * PS)
    assert byte.offset(0, 32, 32, 52.5) == pytest.approx(-5 * PS)
    assert byte.offset(3, 32, 32, 0) == pytest.approx(-15 * PS)


def test_a_later_dq_position_gives_an_earlier_strobe(byte):
    assert byte.offset(0, 32, 40, 0) - byte.offset(0, 32, 32, 0) == pytest.approx(-8 * LSB)
    assert byte.offset(0, 40, 32, 0) - byte.offset(0, 32, 32, 0) == pytest.approx(8 * LSB)
    # a whole turn later is four bits later
    assert byte.offset(0, 32, 32 + 256, 0) - byte.offset(0, 32, 32, 0) == pytest.approx(-4 * UI)


def test_beat_rounds_at_half_a_ui():
    assert LogicModel.beat(0.49 * UI) == 0
    assert LogicModel.beat(0.51 * UI) == 1
    assert LogicModel.beat(-0.49 * UI) == 0
    assert LogicModel.beat(-0.51 * UI) == -1
    assert LogicModel.beat(-4 * UI) == -4


def test_error_probability_falls_toward_the_centre(byte):
    assert byte.error_probability(UI / 2) == 0.5
    assert byte.error_probability(-UI / 2) == 0.5
    assert byte.error_probability(2 * UI) == 0.5
    outward = [byte.error_probability(r * PS) for r in (0, 10, 20, 30, 40)]
    assert outward[0] < 1e-10
    assert all(a < b for a, b in zip(outward, outward[1:]))
    inward = [byte.error_probability(-r * PS) for r in (0, 10, 20, 30, 40)]
    assert all(a < b for a, b in zip(inward, inward[1:]))


def test_error_probability_is_monotonic_where_the_bathtub_is_not():
    residuals = np.linspace(-UI / 2, UI / 2, 11)
    errors = np.array([0.5, 1e-2, 1e-6, 1e-3, 1e-9, 1e-15, 1e-9, 1e-6, 1e-4, 1e-2, 0.5])
    assert logic_model.bathtub_error(residuals, errors, residuals[3]) == pytest.approx(1e-3)
    # the dip at the third point is filled up to the point further in
    assert logic_model.bathtub_error(residuals, errors, residuals[2]) == pytest.approx(1e-3)
    with pytest.raises(LogicModelError):
        logic_model.bathtub_error(residuals, errors, "late")


def test_zq_decisions_in_both_phases(byte):
    ohms = np.linspace(600, 160, 128)
    first_strong = int(np.argmax(ohms < 240))
    assert byte.zq_up("pu", first_strong) == 1
    assert byte.zq_up("pu", first_strong - 1) == 0
    pull_up_code = first_strong - 1
    pull_down = np.linspace(700, 170, 128)
    weaker = int(np.argmax(pull_down <= ohms[pull_up_code]))
    # zq_mid above ref in the pull-down phase: the pull-down too weak
    assert byte.zq_up("pd", weaker - 1) == 1
    assert byte.zq_up("pd", weaker) == 0
    assert byte.zq_up("pd", weaker, pull_up_code=127) == 1
    assert byte.zq_up("pd", weaker - 1, pull_up_code=0) == 0
    with pytest.raises(LogicModelError):
        byte.zq_up("up", 3)
    with pytest.raises(LogicModelError):
        byte.zq_up("pu", 128)


def test_zq_out_of_range_resistor_changes_no_decision(byte):
    assert {byte.zq_up("pu", code, rzq_ohms=2000) for code in range(128)} == {1}
    with pytest.raises(LogicModelError):
        byte.zq_up("pd", 40, rzq_ohms=2000)


def test_band_frequency(byte):
    assert byte.band_frequency(2) == 3.35e9
    with pytest.raises(LogicModelError):
        byte.band_frequency(4)


def test_reference_search_centres_lane_zero(byte):
    # lane 0 meets its eye centre where phase(dqs) - phase(n) = reference - receiver, 10 ps
    found = byte.reference_search(0, 32)
    assert 0 <= found["dqs_code"] < 64
    assert abs(found["codes"][0] - (found["dqs_code"] - 10 * PS / LSB)) <= 1
    assert found["codes"][3] < found["codes"][0] < found["codes"][5]


def test_margin_is_taken_on_the_right_beat(byte):
    assert byte.margin_ui(0, 32, 24, 0) == pytest.approx(2 * (20 * PS - abs(byte.offset(0, 32, 24, 0))) / UI)
    # a UI later the strobe sits in the previous bit's eye, which fails
    assert byte.margin_ui(0, 32, 24 + 64, 0) < -1


@pytest.mark.parametrize("key", ["generator", "phase_table_s", "receiver_delay_s", "lane_skews_s", "reference_s",
                                 "bathtub", "zq_curve", "band_frequencies_hz", "opening_s"])
def test_a_missing_key_fails(key):
    data = description()
    del data[key]
    with pytest.raises(LogicModelError):
        LogicModel.from_description(data)


@pytest.mark.parametrize("change", [
    {"reference_s": "40 ps"},
    {"reference_s": float("nan")},
    {"phase_table_s": {"0": linear()[:255], "105": linear()}},
    {"phase_table_s": {"0": linear()}},
    {"lane_skews_s": [1 * PS] * 8},
    {"band_frequencies_hz": [2.7e9, 3.05e9, 3.35e9]},
    {"bathtub": {"residual_s": [0.0, 1.0], "error": [0.5, 0.5]}},
    {"bathtub": {"residual_s": [-1e-11, 0.0, 1e-11], "error": [0.5, 2.0, 0.5]}},
    {"zq_curve": {"pull_up_ohms": [240.0] * 127, "pull_down_ohms": [240.0] * 128}},
])
def test_a_garbled_key_fails(change):
    with pytest.raises(LogicModelError):
        LogicModel.from_description(description(**change))


def test_a_description_that_is_not_a_mapping_fails():
    with pytest.raises(LogicModelError):
        LogicModel.from_description([("generator", "x")])


def trapezoid(step, rise_at, width):
    """A pulse whose edges cross half its height at rise_at and a width later, on a grid of step."""
    time = np.arange(640) * step
    edge = 8 * step
    rising = np.clip((time - rise_at) / edge + 0.5, 0, 1)
    falling = np.clip((time - rise_at - width) / edge + 0.5, 0, 1)
    return 0.2 * (rising - falling)


@pytest.mark.parametrize("after, expected", [(0.4, 0.4), (0.9, 0.9), (-0.1, 0.9)])
def test_far_end_reference_is_the_centre_after_its_bit_edge(after, expected):
    step = UI / 64
    rise_at = 2 * UI
    pulses = model.Pulses(step=step, victim=trapezoid(step, rise_at, UI))
    found = logic_model.far_end_reference(pulses, (0.0,) * 4, rise_at + after * UI)
    assert found == pytest.approx(expected * UI, abs=0.2 * PS)


def test_far_end_reference_follows_the_serialiser_phases_on_average():
    step = UI / 64
    pulses = model.Pulses(step=step, victim=trapezoid(step, 2 * UI, UI))
    found = logic_model.far_end_reference(pulses, (2 * PS, 2 * PS, 2 * PS, 2 * PS), 2.5 * UI)
    assert found == pytest.approx(0.5 * UI - 2 * PS, abs=0.2 * PS)


def test_description_round_trips(byte):
    data = copy.deepcopy(description())
    again = LogicModel.from_description(data)
    assert again.offset(4, 32, 30, 20) == byte.offset(4, 32, 30, 20)
