from pathlib import Path

import numpy as np
import pytest

from writepath import spice, startup
from writepath.bench import CLOCK_PERIOD

CASES = Path(__file__).parent / "cases"


def test_nearest_band_either_side():
    assert startup.nearest_band([2.70e9, 3.03e9, 3.34e9, 3.61e9]) == 1
    assert startup.nearest_band([2.40e9, 2.72e9, 2.98e9, 3.30e9]) == 2
    assert startup.nearest_band([2.9e9, 3.1e9, 3.5e9, 3.9e9]) == 0
    assert startup.nearest_band([2.5e9, 2.8e9, 2.95e9, 3.02e9]) == 3


@pytest.mark.parametrize("speeds", [[], [3e9, 3e9, 3e9], [3e9, np.nan, 3e9, 3e9], [3e9, 0.0, 3e9, 3e9]])
def test_nearest_band_garbled(speeds):
    with pytest.raises(ValueError):
        startup.nearest_band(speeds)


def test_free_frequency_of_a_square_wave():
    time = np.linspace(0, 4e-9, 40001)
    volts = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 2.5e9 * time + 0.3))
    assert startup.free_frequency(time, volts, 0.35, 0.5e-9) == pytest.approx(2.5e9, rel=1e-3)
    with pytest.raises(spice.SimulationError):
        startup.free_frequency(time, np.zeros_like(time), 0.35, 0.5e-9)


def replica(ramp_bias_slope):
    stop = 30 * CLOCK_PERIOD
    time = np.linspace(stop - 8 * CLOCK_PERIOD, stop, 2001)
    ripple = 0.1 * np.sin(2 * np.pi * time / CLOCK_PERIOD)
    raw = {"time": time, "v(clk_i)": 0.35 + 0.35 * np.sin(2 * np.pi * time / CLOCK_PERIOD),
           "v(ramp0)": 0.35 + ripple, "v(xbias.va)": np.full_like(time, 0.36),
           "v(xcmp0.first)": np.full_like(time, 0.2), "v(x0)": 0.3 + ripple, "v(dac)": np.full_like(time, 0.31)}
    for net in startup.FRONT_NETS:
        raw.setdefault(f"v({net})", np.full_like(time, 0.34))
    raw["v(ramp_bias)"] = 0.37 + ramp_bias_slope * (time - stop)
    return raw, stop


def test_settled_levels_at_the_phase_of_time_zero():
    raw, stop = replica(0.0)
    levels, drift = startup.settled_levels(raw, stop, 6, 0.5e-3)
    assert levels["ramp0"] == pytest.approx(0.35, abs=1e-4)
    assert levels["xbias.va"] == pytest.approx(0.36)
    assert "x0" not in levels and "xcmp0.first" not in levels and "clk_i" not in levels
    # the coupler's share of the ramp at the phase of time zero, against the dac level
    assert levels["coupler:x0"] == pytest.approx(-0.01, abs=1e-4)
    assert drift["ramp_bias"] == pytest.approx(0.0, abs=1e-9)


def test_unsettled_loop_fails():
    # 1 mV a ns is 2 mV over six cycles
    raw, stop = replica(1e6)
    with pytest.raises(spice.SimulationError, match="ramp_bias"):
        startup.settled_levels(raw, stop, 6, 0.5e-3)
    raw, stop = replica(-1e6)
    with pytest.raises(spice.SimulationError, match="ramp_bias"):
        startup.settled_levels(raw, stop, 6, 0.5e-3)


def test_missing_front_net_fails():
    raw, stop = replica(0.0)
    del raw["v(vth_ctl_n)"]
    with pytest.raises(spice.SimulationError, match="vth_ctl_n"):
        startup.settled_levels(raw, stop, 6, 0.5e-3)


def test_read_raw():
    raw = startup.read_raw(CASES / "front_small.raw")
    assert list(raw) == ["time", "v(ramp_bias)", "v(xbias.va)", "v(clk_i)"]
    assert raw["time"][-1] == pytest.approx(2e-9)
    assert raw["v(xbias.va)"][1] == pytest.approx(0.351)


def test_read_raw_garbled(tmp_path):
    with pytest.raises(spice.SimulationError):
        startup.read_raw(tmp_path / "none.raw")
    short = tmp_path / "short.raw"
    short.write_text((CASES / "front_small.raw").read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(spice.SimulationError, match="numbers"):
        startup.read_raw(short)
    other = tmp_path / "other.raw"
    other.write_text("Title: x\nNo. Points: 3\n")
    with pytest.raises(spice.SimulationError, match="ascii raw"):
        startup.read_raw(other)


def test_start_nodes_sit_under_the_core():
    ring = startup.ring_stop(0.7)
    assert ring["xcore.xring.hold"] == pytest.approx(0.7) and ring["xcore.xring.a1"] == 0.0
    assert set(startup.coupler_nodes(0.3)) == {f"xcore.x{k}" for k in range(4)}
    start = startup.StartPoint(band=1, couplers={"x0": 0.02, "x2": -0.02})
    nodes = startup.coupler_nodes(0.3, start)
    assert nodes["xcore.x0"] == pytest.approx(0.32) and nodes["xcore.x2"] == pytest.approx(0.28)
    assert nodes["xcore.x1"] == pytest.approx(0.3)


def test_settled_levels_give_every_loop_node_a_deck_needs():
    raw, stop = replica(0.0)
    for node in startup.LOOP_NETS:
        raw.setdefault(f"v({node})", np.full_like(raw["time"], 0.33))
    del raw["v(xramp_i.cm_c)"], raw["v(xramp_q.cm_c)"]
    levels, _ = startup.settled_levels(raw, stop, 6, 0.5e-3)
    assert all(node in levels for node in startup.LOOP_NETS)
    # the cascode gates from their pair's cycle mean, not left out
    assert levels["xramp_i.cm_c"] == pytest.approx(0.33)


def full_replica(slope):
    raw, stop = replica(slope)
    for net in startup.COUPLER_NETS:
        raw.setdefault(f"v({net})", raw["v(x0)"])
    return raw, stop


def test_continued_levels_take_every_node_at_the_end():
    raw, stop = full_replica(1e6)
    raw["v(n.xbias.nfeed_top#di)"] = np.zeros_like(raw["time"])
    levels = startup.continued_levels(raw, stop)
    assert levels["ramp_bias"] == pytest.approx(0.37, abs=1e-9)
    assert levels["x0"] == pytest.approx(np.interp(stop, raw["time"], raw["v(x0)"]))
    assert "n.xbias.nfeed_top#di" not in levels and "time" not in levels
    del raw["v(x0)"]
    with pytest.raises(spice.SimulationError, match="x0"):
        startup.continued_levels(raw, stop)


class RoundDeck:
    """Stands in for a replica round: each round's raw has the loop moving by the next slope."""

    slopes = []
    started = []

    def __init__(self, env, name, text):
        self.name, self.cpu_seconds = name, 10.0
        RoundDeck.started.append((name, " v(ramp_bias)=0.37000" in text))

    def run(self):
        raw, stop = full_replica(RoundDeck.slopes.pop(0))
        RoundDeck.raws[self.name] = raw


def test_front_rounds_run_on_until_settled(monkeypatch, tmp_path):
    RoundDeck.slopes, RoundDeck.started, RoundDeck.raws = [2e6, 1e6, 0.0], [], {}
    monkeypatch.setattr(startup, "Deck", RoundDeck)
    monkeypatch.setattr(startup, "read_raw", lambda path: RoundDeck.raws[path.stem])
    env = type("Env", (), {"vdd": 0.7, "corner": "tt", "folder": tmp_path,
                           "includes": lambda self, *c: "* includes"})()
    stop = 30 * CLOCK_PERIOD
    levels, raw, cpu = startup.front_rounds(env, stop, stop - 7 * startup.CLOCK_PERIOD)
    assert [name for name, _ in RoundDeck.started] == ["front", "front2", "front3"]
    # the later rounds start from the last one's end, the first from the guess
    assert [continued for _, continued in RoundDeck.started] == [False, True, True]
    assert levels["ramp_bias"] == pytest.approx(0.37) and cpu == pytest.approx(30.0)


def test_front_rounds_that_never_settle_fail(monkeypatch, tmp_path):
    RoundDeck.slopes, RoundDeck.started, RoundDeck.raws = [2e6] * startup.FRONT_ROUNDS, [], {}
    monkeypatch.setattr(startup, "Deck", RoundDeck)
    monkeypatch.setattr(startup, "read_raw", lambda path: RoundDeck.raws[path.stem])
    env = type("Env", (), {"vdd": 0.7, "corner": "tt", "folder": tmp_path,
                           "includes": lambda self, *c: "* includes"})()
    stop = 30 * CLOCK_PERIOD
    with pytest.raises(spice.SimulationError, match="after 3 rounds"):
        startup.front_rounds(env, stop, stop - 7 * startup.CLOCK_PERIOD)
