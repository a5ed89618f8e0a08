import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

UI = 1 / 12e9
CLOCK_PERIOD = 4 * UI


@dataclass
class Environment:
    """One corner of a signoff command bench."""

    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_signoff(cls):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                     "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        return cls(
            corner=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )

    def includes(self, *circuits):
        text = f".include {self.header}\n.include {self.netlist}\n"
        return text + spice.circuit_includes(circuits)


class Deck:
    """A deck file in the bench folder, run once."""

    def __init__(self, env, name, text):
        self.path = env.folder / f"{name}.sp"
        self.path.write_text(text)
        self.cpu_seconds = 0.0

    def run(self, timeout=5400, fallback=None):
        """Run the deck; with fallback = (options, other options, ...), where the time step collapses
        under one set of options, run it again under the next."""
        self.cpu_seconds = 0.0
        options = list(fallback or [])
        attempt = 0
        while True:
            spice.LAST_CPU.seconds = 0.0
            try:
                text = spice.run(self.path, timeout=timeout)
                self.cpu_seconds += spice.LAST_CPU.seconds
                break
            except spice.SimulationError:
                self.cpu_seconds += spice.LAST_CPU.seconds
                if attempt + 1 >= len(options) or "Timestep too small" not in spice.run_text(self.path):
                    raise
                print(f"{self.path.name}: time step collapsed under '{options[attempt]}', "
                      f"rerun with '{options[attempt + 1]}'", file=sys.stderr, flush=True)
                for suffix in (".log", ".err"):
                    if self.path.with_suffix(suffix).exists():
                        self.path.with_suffix(suffix).rename(self.path.with_suffix(f".attempt{attempt}{suffix}"))
                self.path.write_text(self.path.read_text().replace(f".options {options[attempt]}\n",
                                                                   f".options {options[attempt + 1]}\n"))
                attempt += 1
        return text


def own_cpu_seconds():
    """CPU time of this process and of every simulation it has waited for."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + child_cpu_seconds()


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def checked_waveform(time, volts, error=ValueError):
    """A waveform's time and values as arrays, raising error where they are not one finite waveform."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise error(f"time and voltage differ in shape: {time.shape} and {volts.shape}")
    if time.size < 2:
        raise error("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise error("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise error("time does not increase")
    return time, volts


def crossings(time, volts, level, rising=True):
    """Times at which a waveform crosses a level, by linear interpolation."""
    volts = np.asarray(volts) - level
    if rising:
        index = np.nonzero((volts[:-1] < 0) & (volts[1:] >= 0))[0]
    else:
        index = np.nonzero((volts[:-1] > 0) & (volts[1:] <= 0))[0]
    fraction = volts[index] / (volts[index] - volts[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])
