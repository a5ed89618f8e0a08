import os
import signal
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "writepath.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def header(corner_name, **overrides):
    """Header text equal in content to signoff's, for runs outside signoff."""
    corner = corners()[corner_name]
    params = dict(corner.get("params", {}))
    params.update(overrides)
    lines = [
        f"* {corner_name}",
        f".include {PDK_ROOT / 'asap7' / 'models' / 'ngspice' / MODELS[corner['process']]}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def circuit_includes(names):
    return "".join(f".include {ROOT / 'circuits' / (name + '.sp')}\n" for name in names)


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {OSDI}\n"
    )


# CPU seconds of the last run in this thread: benches run decks side by side, so the children's totals
# of the process would count the other threads' decks as well
LAST_CPU = threading.local()


def waited(command, folder, out, err, timeout):
    """(exit code, CPU seconds) of one process, its own CPU time read from its wait status; the exit
    code is None when it was killed at the time-out."""
    proc = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err)
    timer = threading.Timer(timeout, proc.kill)
    timer.start()
    try:
        _, status, usage = os.wait4(proc.pid, 0)
    finally:
        timer.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if os.WIFSIGNALED(status) and os.WTERMSIG(status) == signal.SIGKILL:
        return None, cpu
    return proc.returncode, cpu


def run(deck_path, timeout=3600):
    """Run one deck in its own folder; fail on any sign that it did not finish.

    The deck's printed values go to NAME.log and ngspice's notes and warnings to NAME.err, because the
    two streams interleave within a line when they share a file.
    """
    deck_path = Path(deck_path)
    folder = deck_path.parent
    write_spiceinit(folder)
    log_path = folder / (deck_path.stem + ".log")
    err_path = folder / (deck_path.stem + ".err")
    with open(log_path, "w") as log, open(err_path, "w") as err:
        returncode, LAST_CPU.seconds = waited(["ngspice", "-b", deck_path.name], folder, log, err, timeout)
    if returncode is None:
        raise SimulationError(f"{deck_path}: ngspice killed after {timeout} s, see {log_path}")
    text = log_path.read_text(errors="replace")
    both = text + err_path.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {returncode}, see {log_path} and {err_path}")
    for marker in ("simulation(s) aborted", "Error:", "error:", "Timestep too small", "run simulation(s) aborted"):
        if marker in both:
            raise SimulationError(f"{deck_path}: '{marker}' in {log_path} or {err_path}")
    if "DONE" not in text:
        raise SimulationError(f"{deck_path}: the control block did not reach its end, see {log_path}")
    return text


def run_text(deck_path):
    """Both streams of a deck's last run, for a search of ngspice's own messages."""
    deck_path = Path(deck_path)
    return "".join(deck_path.with_suffix(suffix).read_text(errors="replace")
                   for suffix in (".log", ".err") if deck_path.with_suffix(suffix).exists())


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with 'set wr_singlescale'."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    return {"time": data[:, 0], **{name: data[:, i + 1] for i, name in enumerate(names)}}


def measures(text):
    """name = value pairs that a deck printed."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) >= 2:
            name = parts[0].strip()
            token = parts[1].split()[0] if parts[1].split() else ""
            try:
                values[name] = float(token)
            except ValueError:
                continue
    return values


def main():
    import argparse
    parser = argparse.ArgumentParser(description="run a development deck with a corner header")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", default="", help="param overrides, name=value,...")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    overrides = dict(item.split("=") for item in args.at.split(",") if item)
    deck = Path(args.deck).resolve()
    folder = Path(args.folder or ROOT / "build" / "dev" / f"{deck.stem}.{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(args.corner, **overrides))
    target = folder / deck.name
    target.write_text(deck.read_text().replace("$ROOT", str(ROOT)))
    text = run(target)
    print(text)


if __name__ == "__main__":
    main()
