import shutil
import subprocess

import numpy as np
import pytest

from writepath import logic
from writepath.spice import ROOT


# codes

# select words: quad1, quad0 (Gray), tap5..tap0, the tap 63 - code[5:0] in even quadrants
@pytest.mark.parametrize("code, word", [(0, 0x3f), (5, 0x3a), (63, 0x00), (64, 0x40), (127, 0x7f), (128, 0xff),
                                        (133, 0xfa), (191, 0xc0), (192, 0x80), (255, 0xbf)])
def test_select_word_decodes_to_its_code(code, word):
    assert logic.code_from_pins(word) == code


def test_tap_field_read_unreversed_in_an_even_quadrant_is_another_code():
    # code 5 with its tap not reversed sets the interpolator to code 58
    assert logic.code_from_pins(0x05) == 58


@pytest.mark.parametrize("value", [-1, 256, 3.0, "12", True, None])
def test_select_word_decode_rejects_garbled_word(value):
    with pytest.raises(logic.LogicError):
        logic.code_from_pins(value)


def test_code_map_errors_adds_held_codes_and_walked_lanes():
    assert logic.code_map_errors({"held": [0, True], "walked": [0, True]}) == 0
    assert logic.code_map_errors({"held": [1152, False], "walked": [3, False]}) == 1155
    assert logic.code_map_errors({"held": [0, True], "walked": [2, False]}) == 2


@pytest.mark.parametrize("checks", [{"error": ["no result", False]}, {"held": [0, True]},
                                    {"held": ["x", False], "walked": [0, True]}])
def test_code_map_errors_without_both_counts_is_not_a_number(checks):
    assert np.isnan(logic.code_map_errors(checks))


@pytest.mark.parametrize("position, code, moved", [(100, 104, 104), (104, 100, 100), (250, 2, 258),
                                                  (2, 250, -6), (-3, 1, 1), (511, 0, 512)])
def test_unwrap_takes_the_short_way(position, code, moved):
    assert logic.unwrap(position, code) == moved


def test_signed_position_register():
    assert logic.signed12(0x7ff) == 2047
    assert logic.signed12(0x800) == -2048
    assert logic.signed12(0xfff) == -1
    assert logic.signed12(0x1_0005) == 5


# unknown outputs

def test_unknown_bits_counts_x_and_z():
    assert logic.unknown_bits({"dq_word": "0101", "pi_rst": "1x0z"}) == 2
    assert logic.unknown_bits({"dq_code": "XXXX", "band": "Z1"}) == 5
    assert logic.unknown_bits({"wr_ready": "1", "ffe": "00"}) == 0


@pytest.mark.parametrize("values", [{}, {"dq_word": ""}, {"dq_word": "0120"}, {"dq_word": 5}, ["0101"]])
def test_unknown_bits_rejects_garbled_values(values):
    with pytest.raises(logic.LogicError):
        logic.unknown_bits(values)


# case results

def case(**checks):
    return {"case": "idle_odd", "checks": checks, "figures": {}}


def test_case_result_passes_only_when_every_check_holds():
    assert logic.case_result(case(a=[1, True], b=[[0, 0], True]))[:2] == ("idle_odd", True)
    assert logic.case_result(case(a=[1, True], b=[3, False]))[1] is False
    assert logic.case_result(case(a=[3, False], b=[1, True]))[1] is False


@pytest.mark.parametrize("result", [
    None, {"checks": {"a": [1, True]}, "figures": {}}, case(), case(a=[1, "yes"]), case(a=[1]),
    {"case": "x", "checks": [["a", 1, True]], "figures": {}}])
def test_case_result_rejects_garbled_result(result):
    with pytest.raises(logic.LogicError):
        logic.case_result(result)


# close_loops results

def loops(**changes):
    positions = [165, 164, 162, 260, -3, 157, 156, 154]
    result = {"zq_pu": 51, "zq_pd": 54, "zq_timeout": False, "band": 1, "dqs_code": 166,
              "positions": positions, "codes": [position % 256 for position in positions],
              "ramp": [{"temperature": 0.0, "positions": positions},
                       {"temperature": 52.5, "positions": [p + 1 for p in positions]},
                       {"temperature": 105.0, "positions": [p + 1 for p in positions]}],
              "cpu_seconds": 4.0}
    result.update(changes)
    return result


def test_loops_result_accepts_the_contract():
    assert logic.loops_result(loops(), 2)["codes"] == [165, 164, 162, 4, 253, 157, 156, 154]


@pytest.mark.parametrize("changes", [
    {"codes": [165, 164, 162, 260, -3, 157, 156, 154]},
    {"positions": [1] * 7, "codes": [1] * 7},
    {"zq_timeout": 0},
    {"band": 4},
    {"dqs_code": 256},
    {"zq_pu": "51"},
    {"ramp": []},
])
def test_loops_result_rejects_garbled_result(changes):
    with pytest.raises(logic.LogicError):
        logic.loops_result(loops(**changes))


def test_loops_result_checks_traces():
    trace = [(100, False), (104, True), (108, False)]
    assert logic.loops_result(loops(traces=[trace] * 8))["traces"][3] == trace
    for traces in ([trace] * 7, [[]] * 8, [[(100, 1)]] * 8, [[(100.5, True)]] * 8, [[(100,)]] * 8):
        with pytest.raises(logic.LogicError, match="trace"):
            logic.loops_result(loops(traces=traces))


def test_loops_result_rejects_a_retrack_of_two_codes():
    result = loops()
    result["ramp"][2]["positions"] = [p + 3 for p in result["positions"]]
    with pytest.raises(logic.LogicError, match="more than one code"):
        logic.loops_result(result)


def test_loops_result_rejects_a_ramp_from_elsewhere_or_short():
    result = loops()
    result["ramp"][0]["positions"] = [0] * 8
    with pytest.raises(logic.LogicError, match="trained positions"):
        logic.loops_result(result)
    with pytest.raises(logic.LogicError, match="points"):
        logic.loops_result(loops(), 64)


@pytest.mark.parametrize("key", logic.LOOP_KEYS)
def test_loops_result_rejects_missing_key(key):
    result = loops()
    del result[key]
    with pytest.raises(logic.LogicError, match=key):
        logic.loops_result(result)


def test_close_loops_rejects_bad_temperature_before_simulating(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.close_loops({"generator": "x"}, tmp_path, 130.0)
    with pytest.raises(logic.LogicError):
        logic.close_loops({"generator": "x"}, tmp_path, 25.0, ramp_to=105.0, intervals=0)


# the RTL in the tools

RTL_FILES = [str(path) for path in logic.RTL]


def test_logic_lints_clean():
    tool = shutil.which("verilator")
    assert tool, "verilator is not on PATH"
    result = subprocess.run([tool, "--lint-only", "-Wall", "--top-module", "write_byte", *RTL_FILES],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr


def test_logic_synthesises(tmp_path):
    tool = shutil.which("yosys")
    assert tool, "yosys is not on PATH"
    script = (f"read_slang {' '.join(RTL_FILES)} --top write_byte; hierarchy -check -top write_byte; "
              "synth -top write_byte")
    result = subprocess.run([tool, "-q", "-p", script], capture_output=True, text=True, timeout=900, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


# short simulations around the committed model description

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_build")
    logic.build(folder)
    return folder


@pytest.fixture
def testbench(built):
    assert logic.DESCRIPTION.exists(), f"no model description at {logic.DESCRIPTION}"
    return built


def test_reset_leaves_no_unknown_output(testbench, tmp_path):
    name, passed, checks = logic.run_case(testbench, tmp_path, "reset", logic.DESCRIPTION)
    assert checks["unknown_outputs"][0] == 0
    assert passed


def test_zq_out_of_range_keeps_reset_codes(testbench, tmp_path):
    name, passed, checks = logic.run_case(testbench, tmp_path, "zq_out_of_range", logic.DESCRIPTION)
    assert checks["reset_codes"][0] == [logic.ZQ_RESET_CODE, logic.ZQ_RESET_CODE]
    assert passed


def test_simulation_without_description_fails(built, tmp_path):
    with pytest.raises(logic.LogicError, match="wrote no result"):
        logic.run_case(built, tmp_path, "zq", tmp_path / "missing.json")


def test_case_list_covers_the_review():
    names = set(logic.CASES)
    for wanted in ("zq", "zq_out_of_range", "band_slow", "band_fast", "skew", "wrap", "boundary", "retrack",
                   "retrain", "idle_odd", "idle_even", "prbs_error", "reset_in_training", "reset"):
        assert wanted in names
    assert logic.IDLE_CYCLES[0] % 2 == 1 and logic.IDLE_CYCLES[1] % 2 == 0


def test_carry_fault_patch_touches_only_the_centre():
    text = (ROOT / "tests" / "faults" / "training_carry.patch").read_text()
    assert text.startswith("Deliberate test bug")
    changed = [line for line in text.splitlines()
               if line.startswith(("+", "-")) and not line.startswith(("+++", "---"))]
    assert len(changed) == 2 and all("assign centre" in line for line in changed)

