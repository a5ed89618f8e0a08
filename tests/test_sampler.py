import re

import numpy as np
import pytest

from writepath import codes, mismatch, sampler
from writepath.bench import Environment

PS = 1e-12
MV = 1e-3
VDD = 0.7


def test_flip_found_at_its_level():
    levels = np.linspace(-40 * MV, 40 * MV, 9)
    bits = (levels > 13 * MV).astype(int)
    assert sampler.flip_bracket(levels, bits) == pytest.approx((10 * MV, 20 * MV))
    bits = (levels > -27 * MV).astype(int)
    assert sampler.flip_bracket(levels, bits) == pytest.approx((-30 * MV, -20 * MV))


def test_flip_the_wrong_way_fails():
    levels = np.linspace(-40 * MV, 40 * MV, 9)
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket(levels, (levels < 5 * MV).astype(int))


def test_flip_outside_the_staircase_fails():
    levels = np.linspace(-40 * MV, 40 * MV, 9)
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket(levels, np.zeros(9, dtype=int))
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket(levels, np.ones(9, dtype=int))


def test_decisions_that_flip_twice_fail():
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket([0, 1, 2, 3, 4], [0, 1, 0, 1, 1])


def test_garbled_staircase_fails():
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket([0, 1, 2], [0, 1])
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket([0, np.nan, 2], [0, 1, 1])
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket([0, 2, 1], [0, 1, 1])
    with pytest.raises(sampler.SamplerError):
        sampler.flip_bracket([0, 1, 2], [0, 2, 1])


def test_inner_levels_leave_the_ends_out():
    assert sampler.inner_levels((0.0, 10 * MV), 4) == pytest.approx([2 * MV, 4 * MV, 6 * MV, 8 * MV])


def fake_search(monkeypatch, trips_after_zero, memory):
    """Staircase runs answered by a sampler that flips at a known level, moved by memory after a 1."""
    calls = []

    def staircase_run(env, seeds, levels, preset, name):
        calls.append(preset)
        taken = {}
        for seed in seeds:
            trip = trips_after_zero[seed] + (memory if preset > 0 else 0.0)
            taken[seed] = (np.asarray(levels[seed]) > trip).astype(int)
        return taken, 1.0

    monkeypatch.setattr(sampler, "staircase_run", staircase_run)
    return calls


def test_search_finds_each_seed_offset(monkeypatch):
    trips = {1: 7.3 * MV, 2: -21.6 * MV, 3: 0.04 * MV}
    calls = fake_search(monkeypatch, trips, 0.0)
    found, memory = sampler.input_offsets(None, seeds=tuple(trips))
    resolution = 2 * sampler.SEARCH_SPAN / (len(np.linspace(0, 1, sampler.SEARCH_LEVELS[0])) - 1)
    for count in sampler.SEARCH_LEVELS[1:]:
        resolution /= count + 1
    for seed, trip in trips.items():
        assert found[seed] == pytest.approx(trip, abs=resolution / 2 + 1e-9)
        assert memory[seed] == pytest.approx(0.0, abs=resolution)
    assert sorted(set(calls)) == [-1, 1]


def test_offset_is_the_mean_of_both_histories(monkeypatch):
    trips = {1: 4.0 * MV, 2: -9.0 * MV}
    fake_search(monkeypatch, trips, 0.8 * MV)
    found, memory = sampler.input_offsets(None, seeds=tuple(trips))
    assert found[1] == pytest.approx(4.4 * MV, abs=0.15 * MV)
    assert found[2] == pytest.approx(-8.6 * MV, abs=0.15 * MV)
    assert memory[1] == pytest.approx(0.8 * MV, abs=0.25 * MV)


def test_offset_beyond_the_span_fails(monkeypatch):
    fake_search(monkeypatch, {1: 55 * MV}, 0.0)
    with pytest.raises(sampler.SamplerError):
        sampler.input_offsets(None, seeds=(1,))


def test_worst_magnitude_in_either_order():
    assert sampler.statistics([3 * MV, -8 * MV])[0] == pytest.approx(8 * MV)
    assert sampler.statistics([-8 * MV, 3 * MV])[0] == pytest.approx(8 * MV)
    assert sampler.statistics([8 * MV, -3 * MV])[0] == pytest.approx(8 * MV)
    assert sampler.statistics([-3 * MV, 8 * MV])[0] == pytest.approx(8 * MV)


def test_mean_and_sample_sigma():
    worst, mean, sigma = sampler.statistics([1 * MV, 3 * MV, -1 * MV])
    assert mean == pytest.approx(1 * MV)
    assert sigma == pytest.approx(2 * MV)
    assert worst == pytest.approx(3 * MV)


def test_garbled_offsets_fail():
    with pytest.raises(sampler.SamplerError):
        sampler.statistics([1 * MV])
    with pytest.raises(sampler.SamplerError):
        sampler.statistics([1 * MV, np.nan])
    with pytest.raises(sampler.SamplerError):
        sampler.statistics([])


def clocked(bits, delay_rise=25 * PS, delay_fall=35 * PS, level=VDD):
    """A sampler clock of the bench's period and a q that takes each bit delay after its edge."""
    period = sampler.CLOCK_PERIOD
    stop = sampler.FIRST_EDGE + (len(bits) - 1) * period + codes.SAMPLER_READ_DELAY + 30 * PS
    time = np.arange(0, stop, 0.5 * PS)
    phase = (time - sampler.FIRST_EDGE) % period
    clock = np.where((time >= sampler.FIRST_EDGE) & (phase < period / 2), VDD, 0.0)
    q = np.zeros_like(time)
    state = 0.0
    for index, bit in enumerate(bits):
        edge = sampler.FIRST_EDGE + index * period
        target = level if bit else 0.0
        if target != state:
            at = edge + (delay_rise if bit else delay_fall)
            q = np.where(time >= at, target, q)
            state = target
    return time, clock, q


def test_decisions_read_after_each_edge():
    bits = [0, 1, 1, 0, 1, 0, 0]
    time, clock, q = clocked(bits)
    assert list(sampler.read_decisions(time, clock, q, VDD, len(bits))) == bits


def test_decisions_with_a_wrong_edge_count_fail():
    bits = [0, 1, 0]
    time, clock, q = clocked(bits)
    with pytest.raises(sampler.SamplerError):
        sampler.read_decisions(time, clock, q, VDD, 4)


def test_undecided_q_fails():
    time, clock, q = clocked([0, 1, 0], level=VDD / 2)
    with pytest.raises(sampler.SamplerError):
        sampler.read_decisions(time, clock, q, VDD, 3)


def test_missing_waveform_fails():
    time, clock, q = clocked([0, 1])
    with pytest.raises(ValueError):
        sampler.read_decisions(time, clock, q[:-5], VDD, 2)
    with pytest.raises(ValueError):
        sampler.read_decisions(time, clock * np.nan, q, VDD, 2)


def test_decision_delays_split_by_direction():
    time, clock, q = clocked([0, 1, 0, 1, 0], delay_rise=21 * PS, delay_fall=33 * PS)
    rising, falling = sampler.decision_delays(time, clock, q, VDD)
    assert rising == pytest.approx([21 * PS, 21 * PS], abs=1 * PS)
    assert falling == pytest.approx([33 * PS, 33 * PS], abs=1 * PS)


def points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_staircase_holds_each_level_over_its_edge():
    levels = [0.1, 0.2, 0.15, 0.3]
    start = sampler.FIRST_EDGE - sampler.CLOCK_PERIOD / 4
    time, volts = points(sampler.staircase(levels, start, sampler.CLOCK_PERIOD, 10 * PS))
    edges = sampler.FIRST_EDGE + np.arange(len(levels)) * sampler.CLOCK_PERIOD
    assert np.interp(edges, time, volts) == pytest.approx(levels)
    assert np.interp(edges + codes.SAMPLER_READ_DELAY, time, volts) == pytest.approx(levels)


def test_trials_follow_a_preset_of_their_sign():
    sequence = sampler.trial_sequence([1 * MV, 2 * MV], 1)
    preset = sampler.PRESET_OVERDRIVE
    assert sequence == pytest.approx([preset, 1 * MV, preset, 2 * MV])
    assert sampler.trial_sequence([1 * MV], -1) == pytest.approx([-preset, 1 * MV])
    assert sampler.trial_sequence([1 * MV, 2 * MV], 0) == pytest.approx([-preset, 1 * MV, 2 * MV])


SAMPLER_TEXT = """.subckt sampler dq vref clk q qb vdd vss
Nindq p dq tail vdd pmos_slvt l=20n nfin=4 nf=6
Nkqp q qb vdd vdd pmos_lvt l=20n nfin=1
Cw_p p vss {0.15f*cap_scale}
.ends sampler
"""


def environment(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Environment("tt", VDD, tmp_path / "header.spice", netlist, tmp_path)


def test_seeded_copies_scale_sigma_with_size(tmp_path):
    text, shifts = sampler.seeded_samplers(environment(tmp_path, SAMPLER_TEXT), (3, 4))
    assert ".subckt sampler_seed3 " in text and ".subckt sampler_seed4 " in text
    for seed in (3, 4):
        assert shifts[seed]["xsampler.nindq"] == pytest.approx(
            sampler.SIGMA_VT / np.sqrt(24) * mismatch.draw(seed, "xsampler.nindq"))
        assert shifts[seed]["xsampler.nkqp"] == pytest.approx(
            sampler.SIGMA_VT * mismatch.draw(seed, "xsampler.nkqp"))
    written = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert len(written) == 4
    assert shifts[3]["xsampler.nindq"] != shifts[4]["xsampler.nindq"]


def test_netlist_without_a_sampler_fails(tmp_path):
    with pytest.raises(sampler.SamplerError):
        sampler.seeded_samplers(environment(tmp_path, ".subckt other a b\n.ends other\n"), (1,))


def test_sigma_is_the_stated_rule():
    assert sampler.SIGMA_VT == pytest.approx(15e-3)
    assert len(sampler.SEEDS) == 20 and len(set(sampler.SEEDS)) == 20
