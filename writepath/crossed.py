"""Shortest case of each interpolator bench, and the lane's clock run, at one crossing of the ranges.

`make crossed` runs this through benches/crossed.toml at ss devices and passives at 0 C, ff at 105 C
and 0.665 V, and ss and ff devices with the other end's passives (signoff's --at values on a locked
corner). Every case runs at the crossing's own temperature and supply, so nothing here depends on the
corner's name. A case that does not complete is printed as failed and the run exits non-zero after the
others have run.
"""
import os

import numpy as np

from . import codes, drift, idle, lane, pi, spice, startup
from .bench import figure, own_cpu_seconds


def pi_boundaries(env, start):
    """The pi bench's four direct boundary decks: the steps, the crossing error and the settling."""
    results = pi.direct_boundaries(env, start, pi.measure_dac(env))
    for index, result in enumerate(results):
        figure(f"pi_boundary_step_{index}_lsb", result.step_lsb)
    figure("pi_boundary_step_min_lsb", min(result.step_lsb for result in results))
    figure("pi_crossing_error_max_ps", max(result.crossing_error for result in results) * 1e12)
    figure("pi_settling_cycles", max(result.settling_cycles for result in results))
    figure("pi_hold_remaining_max_lsb", pi.hold_check(results)[0])


def idle_survey(env, start):
    """The idle bench's survey: release to first pulse at four codes, and the retiming margin it predicts."""
    margins = idle.survey(env, start)
    figure("idle_predicted_margin_ps", min(margins.values()) * 1e12)


def clock_run(env, start):
    """The lane's clock run: the DQ interpolator and divider start and clk_div2 settles to its period."""
    edge = lane.divided_edge(env, codes.initial_dq_code(lane.DQS_CODE), start, "clock0")
    figure("clock_first_div2_edge_ns", edge * 1e9)


def drift_point(env, start):
    """One point of the drift bench at the crossing's own temperature and supply: the held-code skews."""
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temp):
        raise spice.SimulationError("SIGNOFF_TEMP unset: the drift point needs its temperature")
    zq = lane.ZqSearch(env).run()
    waves = drift.point_run(env, temp, zq, start)
    for code in drift.DQ_CODES:
        result = drift.skew(waves["time"], waves[f"dq{code}"], waves["dqs"], drift.MEASURE_START)
        figure(f"drift_skew_code{code}_ps", result.mean * 1e12)
        figure(f"drift_skew_settling_code{code}_ps", drift.settling(result) * 1e12)


CASES = (("pi", pi_boundaries), ("idle", idle_survey), ("clock", clock_run), ("drift", drift_point))


def run(env):
    before = own_cpu_seconds()
    start = startup.operating_point(env)
    figure("band", start.band)
    failed = []
    for name, case in CASES:
        case_before = own_cpu_seconds()
        try:
            case(env, start)
            figure(f"{name}_completed", 1)
        except (spice.SimulationError, pi.BenchFailure, idle.IdleError, drift.DriftError) as error:
            print(f"crossed case {name} failed: {error}", flush=True)
            figure(f"{name}_completed", 0)
            failed.append(name)
        figure(f"{name}_cpu_seconds", own_cpu_seconds() - case_before)
    figure("cpu_seconds", own_cpu_seconds() - before)
    if failed:
        raise SystemExit(f"crossed cases that did not complete: {', '.join(failed)}")


# the crossings of `make crossed`: (label, signoff corner, --at values)
CROSSINGS = (
    ("ss_cold", "ss", ("temp=0",)),
    ("ff_hot_low", "ff", ("temp=105", "vdd=0.665")),
    ("ss_fast_passives", "ss", ("res_scale=0.8", "cap_scale=0.9")),
    ("ff_slow_passives", "ff", ("res_scale=1.2", "cap_scale=1.1")),
)
TABLE_FIGURES = (
    ("band", "band", "{:.0f}"),
    ("pi_completed", "pi boundary decks ran", "{:.0f}"),
    ("pi_boundary_step_min_lsb", "least boundary step (LSB)", "{:.2f}"),
    ("pi_crossing_error_max_ps", "crossing error (ps)", "{:.2f}"),
    ("pi_settling_cycles", "one-code settling (cycles)", "{:.1f}"),
    ("pi_hold_remaining_max_lsb", "least settled hold, phase left to move (LSB)", "{:.3f}"),
    ("idle_completed", "idle survey ran", "{:.0f}"),
    ("idle_predicted_margin_ps", "predicted retiming margin (ps)", "{:.1f}"),
    ("clock_completed", "lane clock run ran", "{:.0f}"),
    ("clock_first_div2_edge_ns", "first settled clk_div2 edge (ns)", "{:.3f}"),
    ("drift_completed", "drift point ran", "{:.0f}"),
) + tuple((f"drift_skew_code{code}_ps", f"skew at the pads, code {code} (ps)", "{:.2f}") for code in drift.DQ_CODES) + (
    ("cpu_seconds", "CPU seconds", "{:.0f}"),
)


def read_figures(path):
    """Figures printed as `name = number` in one command log; other lines with an = are not figures."""
    return {name: value for name, value in spice.measures(open(path).read()).items() if name.isidentifier()}


def table(root):
    """reStructuredText table of every crossing's figures, from the command logs under root."""
    from pathlib import Path

    columns = []
    for label, corner, at in CROSSINGS:
        logs = sorted(Path(root, label).glob("spec/crossed/*/command.log"))
        if len(logs) != 1:
            raise SystemExit(f"{label}: {len(logs)} command logs under {root}/{label}, expected one")
        columns.append((label, corner, at, read_figures(logs[0])))
    lines = [".. generated by python3 -m writepath.crossed (make crossed); do not edit", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - figure"] + [f"     - {label} ({corner}, {', '.join(at)})" for label, corner, at, _ in columns]
    for key, title, form in TABLE_FIGURES:
        lines.append(f"   * - {title}")
        for *_, values in columns:
            lines.append("     - " + (form.format(values[key]) if key in values else "not printed"))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m writepath.crossed FOLDER")
    print(table(sys.argv[1]), end="")
