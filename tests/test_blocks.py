import json

import numpy as np
import pytest

from writepath import blocks, model, training
from writepath.bench import UI

PS = 1e-12


class Opening:
    """An opening of known edges, as model.openings gives it."""

    def __init__(self, left, right):
        self.left, self.right = left, right
        self.centre = 0.5 * (left + right)

    def margin(self, sample_time):
        return model.Margin(sample_time - self.left, self.right - sample_time, 0, np.zeros(4), np.zeros(4), UI)


def test_lanes_take_their_margin_about_the_opening_centre():
    opening = Opening(100 * PS, 150 * PS)
    lanes = blocks.byte_lanes(opening, blocks.lane_skews())
    assert len(lanes) == training.LANES
    setup, hold = lanes[0].margins(5 * PS)
    assert (setup, hold) == pytest.approx((30 * PS, 20 * PS))
    assert lanes[0].check(24 * PS) and not lanes[0].check(26 * PS) and not lanes[0].check(-26 * PS)


def test_lane_skews_span_the_byte_evenly():
    skews = np.array(blocks.lane_skews())
    assert skews.max() - skews.min() == pytest.approx(blocks.LANE_SKEW_SPAN)
    assert np.allclose(np.diff(skews), blocks.LANE_SKEW_SPAN / (blocks.LANES - 1))


def test_a_slower_receiver_moves_the_strobe_late():
    rows = blocks.receiver_drift({105: 34 * PS, 0: 31 * PS})
    assert [temp for temp, _ in rows] == [0, 105]
    # drift is the DQ path against the DQS path, so a later strobe is a negative drift
    assert rows[1][1] - rows[0][1] == pytest.approx(-3 * PS)


def test_model_description_is_json_with_its_generator(tmp_path):
    step = UI / 64
    victim = np.zeros(640)
    victim[64:128] = 0.2
    pulses = model.Pulses(step=step, victim=victim, aggressors=(np.zeros(640), np.zeros(640)), aggressor_lag=10 * PS)
    terms = model.Terms(sampler_offset=1e-3)
    env = type("Env", (), {"corner": "tt", "vdd": 0.7})()
    found = {"pulses": pulses, "zq": (51, 54), "band": 1, "band_frequencies": (2.6e9, 2.9e9, 3.2e9, 3.5e9),
             "tables": {0: np.zeros(256), 105: np.ones(256) * PS}, "receiver": {0: 31 * PS, 105: 33 * PS},
             "offsets": [1e-3, -2e-3], "terms": terms, "vref": 0.19, "opening": Opening(0.0, 50 * PS)}
    blocks.describe(tmp_path / "model.json", env, found)
    text = json.loads((tmp_path / "model.json").read_text())
    assert text["generator"] == blocks.GENERATOR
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
