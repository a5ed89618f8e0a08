import re

import pytest

from writepath import zq
from writepath.bench import Environment

VDD = 0.7


def measured(**changes):
    values = {"upv": 0.699, "midv": 0.356, "refv": 0.350, "tclk": 2.771e-9, "tsplit": 2.795e-9}
    values.update(changes)
    return values


def environment(tmp_path):
    return Environment(corner="tt", vdd=VDD, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                       folder=tmp_path)


def resistor_legs(code):
    """A slice's impedance with a fixed series part and a leg conductance of 24 + code units."""
    return 15.0 + 2000.0 / (24 + code)


# comparator decisions

def test_decision_reads_high_output_and_its_delay():
    decision = zq.read_decision(measured(), VDD)
    assert decision.up == 1
    assert decision.delay == pytest.approx(24e-12)
    assert decision.mid == pytest.approx(0.356)
    assert decision.ref == pytest.approx(0.350)


def test_decision_reads_low_output():
    assert zq.read_decision(measured(upv=0.002), VDD).up == 0


def test_decision_output_between_levels_fails():
    with pytest.raises(zq.ZqError, match="VDD"):
        zq.read_decision(measured(upv=0.35), VDD)


def test_decision_split_before_clock_fails():
    with pytest.raises(zq.ZqError, match="before its clock"):
        zq.read_decision(measured(tsplit=2.70e-9), VDD)


def test_decision_split_after_read_fails():
    with pytest.raises(zq.ZqError, match="after its output was read"):
        zq.read_decision(measured(tsplit=2.771e-9 + zq.READ_DELAY + 1e-12), VDD)


@pytest.mark.parametrize("name", ["upv", "midv", "refv", "tclk", "tsplit"])
def test_decision_missing_measure_fails(name):
    values = measured()
    del values[name]
    with pytest.raises(zq.ZqError, match=name):
        zq.read_decision(values, VDD)


# codes and decks

def test_code_bits_lsb_first():
    assert zq.code_bits(52) == [0, 0, 1, 0, 1, 1, 0]
    assert zq.code_bits(1) == [1, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("code", [-1, 128])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        zq.code_bits(code)


def test_decision_deck_steps_only_changed_bits_and_strobes_after_settle(tmp_path):
    text = zq.decision_deck(environment(tmp_path), 240.0, 0, (65, 52), (64, 52))
    # bit 0 of the pull-up goes from 0 to 1: its inverter's input falls
    bit0 = re.search(r"^vstep_zq_pu0 step_zq_pu0 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert float(bit0[1]) == pytest.approx(VDD) and float(bit0[-1]) == pytest.approx(0.0)
    bit6 = re.search(r"^vstep_zq_pu6 step_zq_pu6 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert float(bit6[1]) == pytest.approx(0.0) and float(bit6[-1]) == pytest.approx(0.0)
    strobe = zq.CODE_CHANGE + zq.SETTLE_CYCLES * zq.CORE_PERIOD_PS * 1e-12
    clock = re.search(r"^vstep_clk step_clk 0 pwl\((.*)\)$", text, re.MULTILINE).group(1).split()
    assert float(clock[2]) == pytest.approx(strobe, rel=1e-3)
    assert re.search(r"^rzq rzq 0 240\.0$", text, re.MULTILINE)
    assert "vstep_phase step_phase 0 0.7" in text


def test_decision_deck_rejects_bad_code(tmp_path):
    with pytest.raises(ValueError):
        zq.decision_deck(environment(tmp_path), 240.0, 1, (52, 130), (52, 52))


def test_driver_deck_sets_each_request(tmp_path):
    text = zq.driver_deck(environment(tmp_path), [("pu", 3), ("pd", 64)])
    assert "units=12" in text
    assert text.count("\nop\n") == 2
    first, second = text.split("\nop\n")[:2]
    assert "alter vdata 0.7" in first and "alter vpu0 0.7" in first and "alter vpu1 0.7" in first
    assert "alter vpu2 0.0" in first and "alter vpd0 0.0" in first
    assert "alter vdata 0\n" in second and "alter vpd6 0.7" in second and "alter vpd5 0.0\n" in second


# impedance figures

def test_pad_impedance_at_half_supply():
    assert zq.pad_impedance(8.75e-3, VDD) == pytest.approx(40.0)
    assert zq.pad_impedance(-8.75e-3, VDD) == pytest.approx(40.0)


def test_pad_impedance_without_current_fails():
    with pytest.raises(zq.ZqError):
        zq.pad_impedance(0.0, VDD)
    with pytest.raises(zq.ZqError):
        zq.pad_impedance(float("nan"), VDD)


def test_code_figures_known_answer():
    impedance = {code: resistor_legs(code) for code in (0, 50, 51, 52, 127)}
    figures = zq.code_figures(impedance, 51)
    found = resistor_legs(51)
    assert figures["step_pct"] == pytest.approx((resistor_legs(50) - found) / found * 100)
    assert figures["lower_end_pct"] == pytest.approx((resistor_legs(0) - found) / found * 100)
    assert figures["upper_end_pct"] == pytest.approx((found - resistor_legs(127)) / found * 100)
    assert figures["lower_end_pct"] == pytest.approx(136.0, abs=0.1)
    assert figures["upper_end_pct"] == pytest.approx(32.2, abs=0.1)


@pytest.mark.parametrize("below, above, worst", [(41.0, 39.6, 2.5), (40.4, 38.8, 3.0)])
def test_code_figures_step_takes_larger_neighbour(below, above, worst):
    impedance = {0: 90.0, 29: below, 30: 40.0, 31: above, 127: 25.0}
    assert zq.code_figures(impedance, 30)["step_pct"] == pytest.approx(worst)


def test_code_figures_at_top_code_uses_one_neighbour():
    impedance = {0: 90.0, 126: 40.4, 127: 40.0}
    figures = zq.code_figures(impedance, 127)
    assert figures["step_pct"] == pytest.approx(1.0)
    assert figures["upper_end_pct"] == pytest.approx(0.0)


def test_code_figures_missing_code_fails():
    with pytest.raises(zq.ZqError, match="127"):
        zq.code_figures({0: 90.0, 29: 41.0, 30: 40.0, 31: 39.0}, 30)


def test_code_figures_rising_impedance_fails():
    with pytest.raises(zq.ZqError, match="falling"):
        zq.code_figures({0: 25.0, 29: 39.0, 30: 40.0, 31: 41.0, 127: 90.0}, 30)


# search results

def search_result(**changes):
    decisions = [{"phase": 0, "pu": 55, "pd": 52, "up": 0, "mid": 0.35, "ref": 0.35, "delay": 2e-11}] * 15
    decisions += [{"phase": 1, "pu": 55, "pd": 53, "up": 1, "mid": 0.40, "ref": 0.35, "delay": 2e-11}] * 14
    result = {"done": 1, "timeout": 0, "pu": 55, "pd": 53, "reset": [52, 52], "decisions": decisions}
    result.update(changes)
    return result


def test_decisions_per_phase_counts_each_phase():
    result = search_result()
    assert zq.decisions_per_phase(result, 0) == 15
    assert zq.decisions_per_phase(result, 1) == 14


@pytest.mark.parametrize("changes, message", [({"done": 0}, "did not finish"), ({"pu": 140}, "outside")])
def test_check_search_rejects_bad_result(changes, message):
    with pytest.raises((zq.ZqError, ValueError), match=message):
        zq.check_search(search_result(**changes))


def test_check_search_rejects_missing_key():
    result = search_result()
    del result["decisions"]
    with pytest.raises(zq.ZqError, match="decisions"):
        zq.check_search(result)


def test_replica_error_pull_up_and_pull_down():
    result = search_result()
    # 240 ohm of replica pull-up is 40 ohm of driver
    assert zq.replica_error(result, 0, 55, 40.0, VDD) == pytest.approx(0.0, abs=1e-9)
    assert zq.replica_error(result, 0, 55, 41.0, VDD) == pytest.approx((40.0 - 41.0) / 41.0 * 100)
    # pull-down at 0.40 V against a 240 ohm pull-up copy: 320 ohm, 53.3 ohm of driver
    assert zq.replica_error(result, 1, 53, 40.0, VDD) == pytest.approx((320.0 / 6 - 40.0) / 40.0 * 100)


def test_replica_error_without_strobe_at_code_fails():
    with pytest.raises(zq.ZqError, match="pull-down code"):
        zq.replica_error(search_result(), 1, 60, 40.0, VDD)
    with pytest.raises(zq.ZqError, match="pull-up code"):
        zq.replica_error(search_result(pu=70), 0, 70, 40.0, VDD)


# the RTL's search against a comparator that switches at a known code

@pytest.fixture(scope="module")
def rtl_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("zq_rtl")
    zq.build(folder)
    return folder


@pytest.mark.parametrize("threshold", [(51, 54), (99, 30)])
def test_search_finds_threshold_codes(rtl_build, tmp_path, threshold):
    result = zq.run_search(rtl_build, tmp_path, {"threshold": list(threshold)})
    assert (result["pu"], result["pd"]) == threshold
    assert result["timeout"] == 0
    assert zq.decisions_per_phase(result, 0) == 7 + zq.WALK_DECISIONS
    assert zq.decisions_per_phase(result, 1) == 7 + zq.WALK_DECISIONS
    assert result["reset"] == [zq.RESET_CODE, zq.RESET_CODE]


@pytest.mark.parametrize("threshold", [(200, 54), (-1, 54), (51, 127)])
def test_search_out_of_range_times_out_with_reset_codes(rtl_build, tmp_path, threshold):
    result = zq.run_search(rtl_build, tmp_path, {"threshold": list(threshold)})
    assert result["timeout"] == 1
    assert (result["pu"], result["pd"]) == (zq.RESET_CODE, zq.RESET_CODE)


def test_search_without_settings_fails(rtl_build, tmp_path):
    with pytest.raises(zq.ZqError, match="wrote no result"):
        zq.run_search(rtl_build, tmp_path, {"rzq": 240.0})


def test_zq_logic_lints_clean():
    import shutil
    import subprocess
    from writepath.spice import ROOT
    tool = shutil.which("verilator")
    assert tool, "verilator is not on PATH"
    result = subprocess.run([tool, "--lint-only", "-Wall", str(ROOT / "rtl" / "zq_cal.sv")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
