"""The byte's logic through the stock OpenROAD flow, and its routed result timed one corner at a time.

flow/run.sh takes rtl/*.sv (top write_byte) through OpenROAD-flow-scripts on asap7 in a work folder of
the bench's own. The bench then counts the detailed router's remaining violations and times
6_final.odb with 6_final.spef in a fresh OpenROAD session for each corner, with that corner's Liberty
alone, the flow's SDC (flow/write_byte.sdc, which holds the 5 % derate) and propagated clocks."""
import json
import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from .bench import figure, own_cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RUN_SCRIPT = FLOW / "run.sh"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "write_byte.sdc"
TIMING_SCRIPT = FLOW / "timing.tcl"
DESIGN = ("asap7", "write_byte", "base")

# the platform's Liberty lists of the two corners, as the flow's own SLOW_LIB_FILES and FAST_LIB_FILES
CORNER_LIBERTY = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
CORNERS = ("slow", "fast")

# one whole flow took 63 minutes of wall time on two threads with the machine otherwise busy; the
# bench's row allows 150
FLOW_TIMEOUT = 140 * 60
TIMING_TIMEOUT = 900
MAKE_TIMEOUT = 120
NANOSECOND = 1e-9

# the final metrics that describe the layout, printed beside the judged figures
LAYOUT_METRICS = {
    "cells": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "die_area_um2": "finish__design__die__area",
    "utilisation": "finish__design__instance__utilization",
}


class FlowError(RuntimeError):
    pass


# readers

VIOLATION_TYPE = re.compile(r"^\s*violation type:", re.MULTILINE)
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)\b")


def route_violations(report_text, log_text):
    """The detailed router's violations left after its last iteration: the entries of its DRC report,
    which must agree with the last count in its log."""
    if not isinstance(report_text, str) or not isinstance(log_text, str):
        raise FlowError("route report or log is missing")
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    last = int(counts[-1])
    entries = len(VIOLATION_TYPE.findall(report_text))
    if report_text.strip() and not entries:
        raise FlowError("the DRC report holds text but no violation entry")
    if entries != last:
        raise FlowError(f"the DRC report lists {entries} violations, the router's log {last}")
    return last


TIMING_LINE = re.compile(r"^flow_timing\s+(\S+)\s+(\S+)\s*$")
TIMING_NAMES = ("time_unit", "setup_slack", "hold_slack", "loaded_unannotated_drivers")
PARTLY_ANNOTATED = re.compile(r"^flow_annotation clk_div2_partly_annotated_nets (\d+)\s*$", re.MULTILINE)


def timing_figures(text):
    """Worst setup and hold slack in ns from the 'flow_timing NAME VALUE' lines of flow/timing.tcl,
    which must also find every loaded net annotated with parasitics."""
    if not isinstance(text, str):
        raise FlowError("no timing output")
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow_timing"):
            continue
        match = TIMING_LINE.match(line)
        if not match:
            raise FlowError(f"timing line not understood: {line!r}")
        name, value = match.groups()
        if name not in TIMING_NAMES:
            raise FlowError(f"unknown timing figure {name}")
        if name in found:
            raise FlowError(f"timing figure {name} given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"timing figure {name} is {value!r}, not a number") from None
    for name in TIMING_NAMES:
        if name not in found:
            raise FlowError(f"timing output has no {name}")
    if not math.isclose(found["time_unit"], NANOSECOND, rel_tol=1e-6):
        raise FlowError(f"timing reported in units of {found['time_unit']:g} s, not ns")
    unannotated = found["loaded_unannotated_drivers"]
    if unannotated != 0:
        raise FlowError(f"{unannotated:g} drivers of loaded nets have no parasitics")
    partly = PARTLY_ANNOTATED.findall(text)
    if len(partly) != 1:
        raise FlowError("timing output gives no single count of partly annotated clk_div2 nets")
    slacks = {name: found[name] for name in ("setup_slack", "hold_slack")}
    slacks["clk_div2_partly_annotated_nets"] = int(partly[0])
    for name in ("setup_slack", "hold_slack"):
        value = slacks[name]
        # OpenSTA gives a slack of about 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{name} is {value:g} ns: no constrained path")
    return slacks


def make_variable(text, name):
    """A variable's value from 'make print-NAME' ('NAME: value')."""
    if not isinstance(text, str):
        raise FlowError(f"no value printed for {name}")
    values = [line[len(name) + 1:].split() for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(values) != 1:
        raise FlowError(f"make printed {len(values)} values for {name}")
    if not values[0]:
        raise FlowError(f"{name} is empty")
    return values[0]


def layout_metrics(metrics):
    """Cell count, areas and utilisation from the flow's final metrics (a mapping)."""
    if not isinstance(metrics, dict):
        raise FlowError("final metrics are not a mapping")
    found = {}
    for name, key in LAYOUT_METRICS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"final metrics give {key} as {value!r}")
        found[name] = value
    return found


# runs

def run_logged(command, folder, log_path, timeout, environment=None):
    """Run a command in its own process group with its output in log_path; the whole group is
    stopped at the time-out."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{Path(command[0]).name} ran past {timeout} s (log {log_path})") from None
    text = Path(log_path).read_text(errors="replace")
    if code != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{Path(command[0]).name} exited with code {code} (log {log_path}):\n{tail}")
    return text


def require(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point to OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    return Path(flow_home)


def corner_liberty(flow_home, work, corner):
    """The corner's Liberty files as the platform lists them."""
    name = CORNER_LIBERTY[corner]
    text = run_logged(["make", "--no-print-directory", "-f", str(flow_home / "Makefile"),
                       f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"],
                      work, work / f"liberty_{corner}.log", MAKE_TIMEOUT)
    files = make_variable(text, name)
    for path in files:
        require(path)
    return files


def time_corner(work, results, corner, liberty):
    environment = dict(os.environ, FLOW_LIBERTY=" ".join(liberty), FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC),
                       FLOW_ANNOTATION=str(work / f"annotation_{corner}.rpt"))
    text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], work,
                      work / f"timing_{corner}.log", TIMING_TIMEOUT, environment)
    return timing_figures(text)


def run(env):
    flow_home = check_tools()
    work = env.folder / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run_logged([str(RUN_SCRIPT), str(work)], work, work / "flow.log", FLOW_TIMEOUT)
    results = work.joinpath("results", *DESIGN)
    reports = work.joinpath("reports", *DESIGN)
    logs = work.joinpath("logs", *DESIGN)
    for name in ("6_final.odb", "6_final.spef"):
        require(results / name)

    # the router's report is empty where nothing is left, but it must be there
    drc_report = reports / "5_route_drc.rpt"
    violations = route_violations(drc_report.read_text() if drc_report.is_file() else None,
                                  require(logs / "5_2_route.log").read_text())
    figure("route_violations", violations)
    for corner in CORNERS:
        slacks = time_corner(work, results, corner, corner_liberty(flow_home, work, corner))
        figure(f"setup_slack_{corner}_ns", slacks["setup_slack"])
        figure(f"hold_slack_{corner}_ns", slacks["hold_slack"])
        figure(f"clk_div2_partly_annotated_nets_{corner}", slacks["clk_div2_partly_annotated_nets"])
    layout = layout_metrics(json.loads(require(logs / "6_report.json").read_text()))
    for name, value in layout.items():
        figure(name, value)
    figure("cpu_seconds", own_cpu_seconds())
