"""Every row of the interpolator benches at the locked wire loads and with them doubled.

`make wire2x` runs the benches at `pi_wire_scale = 2` through signoff sim, and this module tables
their figures beside those of a sign-off run at the locked loads. A bench's command log is found by
its folder, spec/BENCH/CORNER for the sign-off run and spec/BENCH/CORNER_pi_wire_scale_2.0 for the
doubled loads. A bench or corner that is missing from either side is printed as not run, and a row
figure that a log lacks as not printed, so the table never shows a figure that was not measured.
"""
import math
import tomllib
from pathlib import Path

from .crossed import read_figures

BENCHES = ("lane", "blocks", "drift", "pi", "mismatch", "idle")
CORNERS = ("tt", "ss", "ff")
DOUBLED = "pi_wire_scale_2.0"
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "writepath.limits.toml"

# figures beside the rows: what moves first when the loads grow
EXTRA_FIGURES = (
    ("lane.eye_least_height_mv", "least eye height over 0.40 UI (mV)"),
    ("lane.rtl_band", "ring band the RTL chose"),
    ("lane.dq_code", "DQ code the RTL found"),
    ("lane.dqs_code", "DQS code the RTL found"),
    ("lane.strobe_offset_ui", "strobe offset from the eye centre (UI)"),
    ("blocks.model_width_1e12_ui", "model width at 1e-12 (UI)"),
) + tuple((f"pi.boundary_step_{index}_lsb", f"boundary step {code}/{(code + 1) % 256} (LSB)")
          for index, code in enumerate((63, 127, 191, 255))) + (
    ("pi.boundary_pulses_lost", "injection pulses lost at the boundaries"),
    ("pi.settling_cycles", "one-code settling (cycles)"),
    ("pi.hold_remaining_max_lsb", "ring phase left to move in the least settled hold (LSB)"),
    ("drift.sampler_skew_drift_ps", "skew drift at the sampler inputs (ps)"),
    ("idle.clk_div2_slip_ui", "clk_div2 slip after idle (UI)"),
)


class TableError(Exception):
    pass


def command_logs(root, doubled):
    """The command log of each (bench, corner) under root, which must hold one of each at most."""
    logs = {}
    # a sign-off run keeps its planted faults' reruns under faults/, which are not the design's figures
    found = [*Path(root).glob("spec/*/*/command.log"), *Path(root).glob("*/spec/*/*/command.log")]
    for path in sorted(found):
        bench, folder = path.parent.parent.name, path.parent.name
        corner, _, rest = folder.partition("_")
        if bench not in BENCHES or corner not in CORNERS:
            continue
        if rest != (DOUBLED if doubled else ""):
            raise TableError(f"{path}: a run at other settings than the "
                             f"{'doubled' if doubled else 'locked'} wire loads")
        if (bench, corner) in logs:
            raise TableError(f"{bench} at {corner}: two command logs, {logs[bench, corner]} and {path}")
        logs[bench, corner] = path
    if not logs:
        raise TableError(f"no command log of an interpolator bench under {root}")
    return logs


STOPPED = "stopped"


def stop_reason(text):
    """The last line of a traceback in a command log, or None where the bench ran to its end."""
    if "Traceback (most recent call last)" not in text:
        return None
    lines = [line.strip() for line in text.split("Traceback (most recent call last)")[-1].splitlines()]
    return next((line for line in reversed(lines) if line), "a traceback with no message")


def figures(root, doubled):
    """Figures of every (bench, corner) under root, keyed bench.name, with the reason where it stopped."""
    runs = {}
    for (bench, corner), path in command_logs(root, doubled).items():
        values = {f"{bench}.{name}": value for name, value in read_figures(path).items()}
        values[STOPPED] = stop_reason(path.read_text(errors="replace"))
        runs[bench, corner] = values
    return runs


def rows(limits_path=LIMITS):
    """The specification's rows whose figure an interpolator bench prints: (name, figure, min, max, corners)."""
    with open(limits_path, "rb") as handle:
        spec = tomllib.load(handle)["spec"]
    chosen = []
    for row in spec:
        if row["figure"].split(".")[0] in BENCHES:
            chosen.append((row["name"], row["figure"], row.get("min"), row.get("max"), row.get("corners")))
    if not chosen:
        raise TableError(f"{limits_path}: no row of an interpolator bench")
    return chosen


def verdict(value, low, high):
    if value is None:
        return "not measured"
    if not math.isfinite(value):
        return "misses"
    if (low is not None and value < low) or (high is not None and value > high):
        return "misses"
    return "meets"


def cell(runs, bench, corner, key):
    if (bench, corner) not in runs:
        return None, "not run"
    value = runs[bench, corner].get(key)
    return value, ("not printed" if value is None else f"{value:.4g}")


def limit_text(low, high):
    return " and ".join(part for part in ((f">= {low:g}" if low is not None else ""),
                                          (f"<= {high:g}" if high is not None else "")) if part)


def table(doubled_root, locked_root, limits_path=LIMITS):
    """reStructuredText table: each row and extra figure at tt, ss and ff, locked beside doubled loads."""
    doubled = figures(doubled_root, True)
    locked = figures(locked_root, False)
    lines = [".. generated by python3 -m writepath.wire2x (make wire2x); do not edit", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row or figure", "     - limit", "     - corner",
             "     - 1x", "     - 2x", "     - 2x against the limit"]
    for name, key, low, high, corners in rows(limits_path):
        bench = key.split(".")[0]
        for corner in CORNERS:
            locked_value, locked_text = cell(locked, bench, corner, key)
            doubled_value, doubled_text = cell(doubled, bench, corner, key)
            if corners is not None and corner not in corners:
                judged = "not a corner of the row"
            else:
                judged = verdict(doubled_value, low, high)
            if (bench, corner) in doubled and doubled[bench, corner][STOPPED]:
                judged = f"not measured, the bench stopped ({doubled[bench, corner][STOPPED]})"
            lines += [f"   * - {name}", f"     - {limit_text(low, high)}", f"     - {corner}",
                      f"     - {locked_text}", f"     - {doubled_text}", f"     - {judged}"]
    for key, title in EXTRA_FIGURES:
        bench = key.split(".")[0]
        for corner in CORNERS:
            lines += [f"   * - {title}", "     - ", f"     - {corner}",
                      f"     - {cell(locked, bench, corner, key)[1]}",
                      f"     - {cell(doubled, bench, corner, key)[1]}", "     - "]
    for bench in BENCHES:
        for corner in CORNERS:
            if (bench, corner) in locked or (bench, corner) in doubled:
                lines += [f"   * - {bench} CPU seconds", "     - ", f"     - {corner}",
                          f"     - {cell(locked, bench, corner, bench + '.cpu_seconds')[1]}",
                          f"     - {cell(doubled, bench, corner, bench + '.cpu_seconds')[1]}", "     - "]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m writepath.wire2x DOUBLED_FOLDER LOCKED_FOLDER")
    try:
        print(table(sys.argv[1], sys.argv[2]), end="")
    except TableError as error:
        raise SystemExit(str(error))
