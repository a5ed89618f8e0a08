import numpy as np
import pytest

from writepath import zq_curve
from writepath.bench import Environment
from writepath.zq_curve import ZqCurve, ZqCurveError


def environment(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt zq_replica a b\n.ends\n")
    return Environment("tt", 0.7, tmp_path / "header.spice", netlist, tmp_path)


def curve(pull_up, pull_down):
    return ZqCurve(np.asarray(pull_up, dtype=float), np.asarray(pull_down, dtype=float), 0, np.zeros(128), 0.0)


def test_pull_down_is_read_against_the_copy_at_the_level_it_reaches():
    volts = np.linspace(0, 0.7, 141)
    # a 250 ohm pull-up copy from 0.7 V
    current = (0.7 - volts) / 250
    # a 100 ohm pull-down against it settles at 0.2 V, a 400 ohm one at 0.4308 V
    mid = np.array([0.7 * 100 / 350, 0.7 * 400 / 650])
    assert zq_curve.pull_down_ohms(mid, volts, current) == pytest.approx([100, 400], rel=1e-3)


def test_pull_down_outside_the_sweep_fails():
    volts = np.linspace(0.1, 0.6, 11)
    with pytest.raises(ZqCurveError):
        zq_curve.pull_down_ohms([0.05], volts, (0.7 - volts) / 250)
    with pytest.raises(ZqCurveError):
        zq_curve.pull_down_ohms([0.3], volts, np.zeros_like(volts))


def test_settled_codes_are_the_strongest_codes_still_too_weak():
    pull_up = np.linspace(600, 160, 128)
    pull_down = np.linspace(700, 170, 128)
    found = curve(pull_up, pull_down).settled_codes()
    assert pull_up[found[0]] >= 240 > pull_up[found[0] + 1]
    assert pull_down[found[1]] > pull_up[found[0]] >= pull_down[found[1] + 1]
    # a weaker reference moves the pull-up code down and the pull-down code with it
    other = curve(pull_up, pull_down).settled_codes(300)
    assert other[0] < found[0] and other[1] < found[1]


def test_settled_codes_fail_out_of_range():
    with pytest.raises(ZqCurveError):
        curve(np.linspace(880, 300, 128), np.linspace(700, 170, 128)).settled_codes(2000)
    with pytest.raises(ZqCurveError):
        curve(np.linspace(600, 160, 128), np.linspace(100, 50, 128)).settled_codes()


def test_printed_needs_every_code():
    values = {f"ipu{code}": 1e-3 for code in range(128)}
    assert zq_curve.printed(values, "ipu").shape == (128,)
    del values["ipu77"]
    with pytest.raises(ZqCurveError):
        zq_curve.printed(values, "ipu")


def test_pull_up_deck_alters_only_the_bits_that_change(tmp_path):
    text = zq_curve.pull_up_deck(environment(tmp_path))
    assert text.count("\nop\n") == 128
    # code 1 sets bit 0, code 2 clears it and sets bit 1
    control = text.split(".control")[1]
    first = control.index("let ipu0 ")
    second = control.index("let ipu1 ")
    third = control.index("let ipu2 ")
    assert control[first:second].count("alter") == 1 and "alter vstatic_zq_pu0 0.7000" in control[first:second]
    assert control[second:third].count("alter") == 2
    assert "vhold rzq 0 {vdd/2}" in text and "vstatic_zq_pd_phase zq_pd_phase 0 0.0000" in text


def test_pull_down_deck_sweeps_the_copy_then_switches_phase(tmp_path):
    text = zq_curve.pull_down_deck(environment(tmp_path), 50)
    # code 50 holds bits 1, 4 and 5 of the pull-up
    assert "vstatic_zq_pu1 zq_pu1 0 0.7000" in text and "vstatic_zq_pu0 zq_pu0 0 0.0000" in text
    sweep = text.index("dc vhold 0 0.7000")
    assert sweep < text.index("alter vstatic_zq_pd_phase 0.7000") < text.index("let vmid0 = v(zq_mid)")
