import json

import numpy as np
import pytest

from writepath import blocks, logic_model, model, training
from writepath.bench import UI

PS = 1e-12


class Opening:
    """An opening of known edges, as model.openings gives it."""

    def __init__(self, left, right):
        self.left, self.right = left, right
        self.centre = 0.5 * (left + right)

    def margin(self, sample_time):
        return model.Margin(sample_time - self.left, self.right - sample_time, 0, np.zeros(4), np.zeros(4), UI)


def test_lane_skews_span_the_byte_evenly_from_lane_zero():
    skews = np.array(blocks.lane_skews())
    assert skews[0] == 0
    assert skews.max() - skews.min() == pytest.approx(blocks.LANE_SKEW_SPAN)
    assert np.allclose(np.diff(np.sort(skews)), blocks.LANE_SKEW_SPAN / (blocks.LANES - 1))
    assert (skews < 0).sum() == 3 and (skews > 0).sum() == 4


def test_model_description_is_json_with_its_generator(tmp_path):
    step = UI / 64
    victim = np.zeros(640)
    victim[64:128] = 0.2
    pulses = model.Pulses(step=step, victim=victim, aggressors=(np.zeros(640), np.zeros(640)), aggressor_lag=10 * PS)
    terms = model.Terms(sampler_offset=1e-3)
    env = type("Env", (), {"corner": "tt", "vdd": 0.7})()
    residuals = list(np.linspace(-UI / 2, UI / 2, 5))
    table = np.arange(256) * training.LSB
    found = {"pulses": pulses, "zq": (51, 54), "band": 1, "band_frequencies": (2.6e9, 2.9e9, 3.2e9, 3.5e9),
             "tables": {0: table, 105: table + PS}, "receiver": {0: 31 * PS, 105: 33 * PS},
             "offsets": [1e-3, -2e-3], "terms": terms, "vref": 0.19, "opening": Opening(0.0, 50 * PS),
             "reference": 45 * PS, "bathtub": {"residual_s": residuals, "error": [0.5, 1e-6, 1e-16, 1e-6, 0.5]},
             "curve": {"pull_up_ohms": list(np.linspace(600, 160, 128)),
                       "pull_down_ohms": list(np.linspace(700, 170, 128))}}
    returned = blocks.describe(tmp_path / "model.json", env, found, "blocks at tt, a test")
    text = json.loads((tmp_path / "model.json").read_text())
    assert text == json.loads(json.dumps(returned))
    assert text["generator"] == blocks.GENERATOR
    assert text["run"] == "blocks at tt, a test"
    assert text["reference_s"] == 45 * PS
    assert text["lane_skews_s"][0] == 0
    byte = logic_model.LogicModel.from_description(text)
    assert byte.offset(0, 32, 32, 0) == pytest.approx(31 * PS - 45 * PS)
    assert text["zq_codes"] == [51, 54]
    assert len(text["phase_table_s"]["105"]) == 256
    assert text["pulses"]["aggressor_lag_s"] == [10 * PS, 10 * PS]
    assert text["opening_s"] == [0.0, 50 * PS]


def test_receiver_delay_needs_a_clock_after_a_strobe():
    from writepath import lane
    time = np.linspace(0, 1e-9, 1001)
    waves = {"time": time, "dqs_t_far": np.zeros_like(time), "dqs_c_far": np.zeros_like(time),
             "clk_rise": np.zeros_like(time)}
    with pytest.raises(ValueError):
        lane.receiver_delay(waves, 0.7, 0.0)


class Byte:
    """A model whose margin is 0.4 UI less a UI for every 8 codes from code 100 and a UI per 100 C."""

    def margin_ui(self, lane, dqs_position, position, temperature):
        return 0.4 - abs(position - 100) / 8 - temperature / 100 - lane / 100 + dqs_position * 0


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_margin_takes_each_lanes_worst_point(order):
    points = [{"temperature": 0.0, "positions": [100] * 8}, {"temperature": 50.0, "positions": [101] * 8}]
    loops = {"dqs_code": 32, "ramp": points[::order]}
    margins = blocks.ramp_margin(Byte(), loops)
    assert margins.shape == (8,)
    assert margins[0] == pytest.approx(0.4 - 1 / 8 - 0.5)
    assert margins[7] == pytest.approx(0.4 - 1 / 8 - 0.5 - 0.07)


def test_ramp_margin_fails_without_points():
    with pytest.raises(blocks.BlocksError):
        blocks.ramp_margin(Byte(), {"dqs_code": 32, "ramp": []})
    with pytest.raises(KeyError):
        blocks.ramp_margin(Byte(), {"dqs_code": 32})


def test_close_ramps_runs_both_directions(tmp_path, monkeypatch):
    from writepath import logic
    calls = []

    def close_loops(description, folder, temperature, ramp_to=None, intervals=64):
        calls.append((temperature, ramp_to, intervals, folder.name))
        return {"start": temperature}

    monkeypatch.setattr(logic, "close_loops", close_loops)
    found = blocks.close_ramps({"generator": "x"}, tmp_path)
    assert found == {"rising": {"start": 0.0}, "falling": {"start": 105.0}}
    assert sorted(calls) == [(0.0, 105.0, 64, "logic_rising"), (105.0, 0.0, 64, "logic_falling")]


def test_no_margin_prints_a_margin_of_zero_and_its_reason(capsys):
    blocks.no_margin("training on the model", ValueError("no window"))
    out, err = capsys.readouterr()
    assert "margin_ui = 0" in out
    assert "training on the model: no window" in err
