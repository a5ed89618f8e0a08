import json

import pytest

from writepath import flow
from writepath.spice import ROOT

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# the detailed router's violations

def test_route_violations_from_report_and_log():
    assert flow.route_violations(case("route_drc_two.rpt"), case("route_falling.log")) == 2


def test_route_violations_take_the_last_iteration_in_either_order():
    # the log's last count, neither its largest nor its smallest
    assert flow.route_violations(case("route_drc_two.rpt"), case("route_falling.log")) == 2
    assert flow.route_violations(case("route_drc_two.rpt"), case("route_rising.log")) == 2


def test_route_violations_clean():
    assert flow.route_violations("", case("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    (None, "Number of violations = 0."),
    ("", None),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("violation type: Short\n", "Number of violations = 0."),
    ("", "Number of violations = 2."),
    ("bbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n", "Number of violations = 0."),
])
def test_route_violations_reject_missing_or_disagreeing_input(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


# one corner's timing

def test_timing_figures_known_answer():
    slacks = flow.timing_figures(case("timing_slow.log"))
    assert slacks == {"setup_slack": pytest.approx(-0.0123456, abs=1e-9),
                      "hold_slack": pytest.approx(0.0456, abs=1e-9), "clk_div2_partly_annotated_nets": 32}


def timing(**values):
    lines = {"time_unit": "1e-09", "setup_slack": "0.25", "hold_slack": "0.011", "loaded_unannotated_drivers": "0",
             "clk_div2_partly_annotated_nets": "32"}
    lines.update(values)
    return "".join(f"{'flow_annotation' if name.startswith('clk_div2') else 'flow_timing'} {name} {value}\n"
                   for name, value in lines.items() if value is not None)


def test_timing_figures_keep_sign_and_name():
    slacks = flow.timing_figures(timing(setup_slack="-0.031", hold_slack="0.007"))
    assert slacks["setup_slack"] == pytest.approx(-0.031, abs=1e-12)
    assert slacks["hold_slack"] == pytest.approx(0.007, abs=1e-12)
    swapped = flow.timing_figures(timing(setup_slack="0.007", hold_slack="-0.031"))
    assert swapped["setup_slack"] == pytest.approx(0.007, abs=1e-12)
    assert swapped["hold_slack"] == pytest.approx(-0.031, abs=1e-12)


@pytest.mark.parametrize("values", [
    {"time_unit": "1e-12"},                      # ps, a factor of 1000 off
    {"time_unit": None},
    {"setup_slack": None},
    {"hold_slack": None},
    {"hold_slack": "nan"},
    {"setup_slack": "1e+30"},                    # OpenSTA's slack where no path is constrained
    {"setup_slack": "-0.2ns"},
    {"loaded_unannotated_drivers": "3"},
    {"loaded_unannotated_drivers": None},
    {"clk_div2_partly_annotated_nets": None},
    {"clk_div2_partly_annotated_nets": "2.5"},
    {"fanout": "4"},
])
def test_timing_figures_reject_garbled_output(values):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(timing(**values))


def test_timing_figures_reject_a_doubled_or_broken_line():
    with pytest.raises(flow.FlowError):
        flow.timing_figures(timing() + "flow_timing hold_slack 0.5\n")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(timing() + "flow_timing hold_slack\n")
    with pytest.raises(flow.FlowError):
        flow.timing_figures(None)
    with pytest.raises(flow.FlowError):
        flow.timing_figures("")


# corners and their Liberty

def test_corner_liberty_names():
    assert flow.CORNER_LIBERTY == {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
    assert flow.CORNERS == ("slow", "fast")


def test_make_variable_takes_the_named_list():
    text = ("WC_NLDM_LIB_FILES: /p/a_SS.lib.gz /p/b_SS.lib\n"
            "BC_NLDM_LIB_FILES: /p/a_FF.lib.gz /p/b_FF.lib\n")
    assert flow.make_variable(text, "WC_NLDM_LIB_FILES") == ["/p/a_SS.lib.gz", "/p/b_SS.lib"]
    assert flow.make_variable(text, "BC_NLDM_LIB_FILES") == ["/p/a_FF.lib.gz", "/p/b_FF.lib"]


@pytest.mark.parametrize("text", [None, "", "WC_NLDM_LIB_FILES: \n", "WC_NLDM_LIB_FILES: a\nWC_NLDM_LIB_FILES: b\n",
                                  "BC_NLDM_LIB_FILES: a\n"])
def test_make_variable_rejects_missing_or_empty(text):
    with pytest.raises(flow.FlowError):
        flow.make_variable(text, "WC_NLDM_LIB_FILES")


# the layout's own figures

def test_layout_metrics_known_answer():
    layout = flow.layout_metrics(json.loads(case("metrics.json")))
    assert layout == {"cells": 40211, "cell_area_um2": 4512.75, "core_area_um2": 7615.0, "die_area_um2": 8350.2,
                      "utilisation": 0.5926}


@pytest.mark.parametrize("change", [{"finish__design__core__area": None}, {"finish__design__die__area": "8350"},
                                    {"finish__design__instance__count__stdcell": True},
                                    {"finish__design__instance__utilization": float("nan")}])
def test_layout_metrics_reject_missing_or_garbled(change):
    metrics = json.loads(case("metrics.json"))
    for key, value in change.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    with pytest.raises(flow.FlowError):
        flow.layout_metrics(metrics)
    with pytest.raises(flow.FlowError):
        flow.layout_metrics([metrics])


# the planted fault

def test_slow_only_fault_patch_drops_only_the_fast_corner():
    text = (ROOT / "tests" / "faults" / "flow_slow_only.patch").read_text()
    assert text.startswith("Deliberate test bug")
    changed = [line for line in text.splitlines()
               if line.startswith(("+", "-")) and not line.startswith(("+++", "---"))]
    assert "--- a/flow/config.mk" in text
    assert any(line.startswith("-") and "FAST_LIB_FILES" in line for line in changed)
    assert not any(line.startswith("+") and "fast" in line.lower() for line in changed)
