import numpy as np
import pytest

from writepath import free_run
from writepath.free_run import Band, FreeRunError

VDD = 0.7


def divided_clock(frequencies, rise_delay=3e-12, fall_delay=9e-12, step=0.5e-12):
    """clk_div2 of a ring whose speed in each band window is given: it toggles at every ring period, its rising
    and falling edges delayed unequally, as a divider's are."""
    time = np.arange(0, free_run.STOP + step / 2, step)
    edges, moment = [], free_run.FIRST_BAND - 0.5e-9
    changes = [at for at, _ in free_run.changes()][1:] + [free_run.STOP]
    band = 0
    while moment < free_run.STOP:
        edges.append(moment)
        while band < len(changes) - 1 and moment >= changes[band]:
            band += 1
        moment += 1 / frequencies[band]
    volts = np.zeros_like(time)
    for index, edge in enumerate(edges):
        rising = index % 2 == 0
        at = edge + (rise_delay if rising else fall_delay)
        # a 10 ps linear edge through its mid level at the edge's time
        volts += (VDD if rising else -VDD) * np.clip((time - at) / 10e-12 + 0.5, 0, 1)
    return {"time": time, "clk_div2": volts, "fault": np.zeros_like(time)}


def test_ring_speed_in_each_band_known_answer():
    speeds = [2.73e9, 3.06e9, 3.35e9, 3.61e9]
    bands = free_run.band_speeds(divided_clock(speeds), VDD, speeds)
    for band, speed in zip(bands, speeds):
        # both edge directions, an even number of spacings: the ring's speed, not half of it
        assert band.frequency == pytest.approx(speed, rel=2e-4)
        assert abs(band.error) < 2e-4


def test_locked_ring_misses_the_free_speed_of_a_far_band():
    locked = [3e9] * 4
    bands = free_run.band_speeds(divided_clock(locked), VDD, [2.73e9, 3.06e9, 3.35e9, 3.61e9])
    assert bands[0].error == pytest.approx(3 / 2.73 - 1, rel=1e-3)
    assert bands[3].error == pytest.approx(3 / 3.61 - 1, rel=1e-3)
    assert abs(free_run.worst(bands).error) * 100 == pytest.approx(100 * (1 - 3 / 3.61), rel=1e-3)


def test_unequal_rise_and_fall_delays_cancel():
    speeds = [2.5e9] * 4
    wide = free_run.band_speeds(divided_clock(speeds, rise_delay=2e-12, fall_delay=30e-12), VDD, speeds)
    swapped = free_run.band_speeds(divided_clock(speeds, rise_delay=30e-12, fall_delay=2e-12), VDD, speeds)
    for one, other in zip(wide, swapped):
        assert one.frequency == pytest.approx(2.5e9, rel=5e-4)
        assert other.frequency == pytest.approx(2.5e9, rel=5e-4)


def test_worst_band_in_either_order():
    low, high = Band(2.9e9, 3.0e9), Band(3.05e9, 3.0e9)
    assert free_run.worst([low, high]) is low
    assert free_run.worst([high, low]) is low


def test_count_is_the_byte_count():
    assert free_run.count(3e9) == pytest.approx(256)
    assert free_run.count(1.5e9) == pytest.approx(128)


def test_band_steps_and_windows_follow_each_other():
    changes = free_run.changes()
    assert [band for _, band in changes] == [0, 1, 2, 3]
    assert changes[0][0] == 0.0
    for (start, end), (at, _) in zip(free_run.windows()[:-1], changes[1:]):
        assert end == pytest.approx(at)
        assert end - start == pytest.approx(free_run.BAND_TIME - free_run.SETTLE)
    assert free_run.windows()[-1][1] == pytest.approx(free_run.STOP)


def test_ring_that_does_not_run_fails():
    time = np.linspace(0, free_run.STOP, 5000)
    with pytest.raises(FreeRunError, match="does not run"):
        free_run.band_speeds({"time": time, "clk_div2": np.zeros_like(time), "fault": np.zeros_like(time)}, VDD,
                             [3e9] * 4)


def test_unsettled_ring_fails():
    time = np.arange(0, free_run.STOP, 0.5e-12)
    # the ring speeds up by 10 % across band 0's window
    start, end = free_run.windows()[0]
    speed = 2.7e9 * (1 + 0.1 * np.clip((time - start) / (end - start), 0, 1))
    phase = np.cumsum(speed) * 0.5e-12
    volts = VDD * (np.floor(phase) % 2)
    with pytest.raises(FreeRunError, match="not settled"):
        free_run.ring_frequency(time, volts, VDD / 2, (start, end))


def test_window_outside_the_run_fails():
    waves = divided_clock([3e9] * 4)
    with pytest.raises(FreeRunError, match="outside"):
        free_run.ring_frequency(waves["time"], waves["clk_div2"], VDD / 2, (1e-9, free_run.STOP + 1e-9))


def test_garbled_waveform_fails():
    waves = divided_clock([3e9] * 4)
    with pytest.raises(FreeRunError):
        free_run.ring_frequency(waves["time"], waves["clk_div2"][:-3], VDD / 2, free_run.windows()[0])
    volts = waves["clk_div2"].copy()
    volts[100] = np.nan
    with pytest.raises(FreeRunError):
        free_run.ring_frequency(waves["time"], volts, VDD / 2, free_run.windows()[0])


def test_wrong_number_of_free_speeds_fails():
    with pytest.raises(FreeRunError, match="bands"):
        free_run.band_speeds(divided_clock([3e9] * 4), VDD, [3e9] * 3)


def test_deck_steps_the_band_through_the_search(tmp_path):
    from writepath.bench import Environment
    from writepath.startup import LOOP_NETS, StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    start = StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS}, band_frequencies=(2.7e9, 3e9, 3.3e9, 3.6e9))
    text = free_run.free_run_deck(env, start)
    # band0 toggles at each step, band1 rises once, both through kit inverters (a high bit is a low source)
    band0 = next(line for line in text.splitlines() if line.startswith("vstep_dq_band0 "))
    band1 = next(line for line in text.splitlines() if line.startswith("vstep_dq_band1 "))
    first, second, third = (at for at, _ in free_run.changes()[1:])
    assert f"{first:.5e} 0.7000 {first + 20e-12:.5e} 0.0000" in band0
    assert f"{second:.5e} 0.0000 {second + 20e-12:.5e} 0.7000" in band0
    assert f"{third:.5e} 0.7000 {third + 20e-12:.5e} 0.0000" in band0
    assert f"{second:.5e} 0.7000 {second + 20e-12:.5e} 0.0000" in band1
    assert "vstatic_dq_band" not in text
    assert f"tran 1p {free_run.STOP:.5e}" in text


def test_fault_raised_while_blocked_fails():
    speeds = [2.73e9, 3.06e9, 3.35e9, 3.61e9]
    waves = divided_clock(speeds)
    waves["fault"] = np.where(waves["time"] > 5e-9, VDD, 0.0)
    with pytest.raises(FreeRunError, match="wrong-polarity fault rose at 5.00 ns"):
        free_run.band_speeds(waves, VDD, speeds)
    # a fault signal that is not one waveform with the clock's time fails too
    waves["fault"] = waves["fault"][:-1]
    with pytest.raises(FreeRunError):
        free_run.band_speeds(waves, VDD, speeds)


def test_deck_blocks_the_injection_on_the_interpolator_pin(tmp_path):
    from writepath.bench import Environment
    from writepath.startup import LOOP_NETS, StartPoint
    env = Environment("tt", 0.7, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    start = StartPoint(1, {f"xcore.{net}": 0.3 for net in LOOP_NETS}, band_frequencies=(2.7e9, 3e9, 3.3e9, 3.6e9))
    lines = free_run.free_run_deck(env, start).splitlines()
    instance = next(line for line in lines if line.startswith("xdq_pi "))
    assert " idle dq_inj_block rst " in instance and instance.endswith(" interpolator")
    # a high bit through a kit inverter is a low source
    assert "vstatic_dq_inj_block static_dq_inj_block 0 0.0" in lines
