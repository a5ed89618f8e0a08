"""The ZQ replica's decisions at every code of both phases, from DC operating points at the corner.

The comparator decides whether zq_mid lies above ref, which the bench's divider holds at VDD/2, and
zq_mid moves monotonically with each branch's current. So the decision at a code is the sign of the
difference of the two branch currents with zq_mid at VDD/2. The pull-up is measured with rzq held at
VDD/2. The pull-down is measured against the pull-up copy at the code that the pull-up phase ends on:
its current at the zq_mid it reaches is the copy's current there, and it is taken at VDD/2 as a
resistor from that level, which is exact at the decision and keeps the decision's sign away from it.
"""
from dataclasses import dataclass, replace

import numpy as np

from . import spice
from .bench import Deck
from .logic_model import RZQ_OHMS, ZQ_CODES, zq_settled_code

BITS = 7
SWEEP_STEP = 5e-3


class ZqCurveError(RuntimeError):
    pass


@dataclass
class ZqCurve:
    pull_up_ohms: np.ndarray
    pull_down_ohms: np.ndarray
    pull_up_code: int
    pd_mid: np.ndarray
    cpu_seconds: float

    def settled_codes(self, rzq_ohms=RZQ_OHMS):
        """The codes that zq_cal ends on against these curves, (pull-up, pull-down)."""
        pull_up = zq_settled_code(self.pull_up_ohms >= rzq_ohms)
        if pull_up is None:
            raise ZqCurveError(f"no pull-up code meets {rzq_ohms:g} ohm")
        pull_down = zq_settled_code(self.pull_down_ohms > self.pull_up_ohms[pull_up])
        if pull_down is None:
            raise ZqCurveError(f"no pull-down code meets the pull-up at code {pull_up}")
        return pull_up, pull_down

    def description(self):
        return {"rzq_ohms": RZQ_OHMS, "pull_up_ohms": list(map(float, self.pull_up_ohms)),
                "pull_down_ohms": list(map(float, self.pull_down_ohms)), "pull_up_code": self.pull_up_code,
                "pd_mid_v": list(map(float, self.pd_mid))}


def code_levels(side, code):
    return {f"zq_{side}{bit}": (code >> bit) & 1 for bit in range(BITS)}


def deck_lines(env, pull_up_code, phase):
    lines = [f"* zq replica curve, phase {phase}", env.includes().rstrip(),
             "vdd vdd 0 {vdd}"]
    # dc levels straight on the code pins, because through kit inverters every operating point steps
    # its gmin and takes about three times as long
    levels = {**code_levels("pu", pull_up_code), **code_levels("pd", 0), "zq_pd_phase": phase}
    lines += [f"vstatic_{net} {net} 0 {env.vdd * level:.4f}" for net, level in levels.items()]
    pull_up = " ".join(f"zq_pu{bit}" for bit in range(BITS))
    pull_down = " ".join(f"zq_pd{bit}" for bit in range(BITS))
    lines += [f"xreplica {pull_up} {pull_down} zq_pd_phase rzq zq_mid vdd 0 zq_replica",
              "vhold rzq 0 {vdd/2}", ".control", "set wr_singlescale"]
    return lines


def stepped(env, side, name):
    """Control lines that set every code of a side in turn and print name<code> after each operating point."""
    lines = []
    previous = None
    for code in range(ZQ_CODES):
        for net, level in code_levels(side, code).items():
            if previous is None or previous[net] != level:
                lines.append(f"alter vstatic_{net} {env.vdd * level:.4f}")
        previous = code_levels(side, code)
        lines += ["op", f"let {name}{code} = {'i(vhold)' if side == 'pu' else 'v(zq_mid)'}", f"print {name}{code}"]
    return lines


def pull_up_deck(env):
    lines = deck_lines(env, 0, 0) + stepped(env, "pu", "ipu")
    return "\n".join(lines + ["echo DONE", ".endc", ".end"]) + "\n"


def pull_down_deck(env, pull_up_code):
    """The pull-up's current against its node's level at pull_up_code, then zq_mid at every pull-down code
    in the pull-down phase."""
    lines = deck_lines(env, pull_up_code, 0)
    lines += [f"dc vhold 0 {env.vdd:.4f} {SWEEP_STEP}", "wrdata pull_up_sweep.dat i(vhold)",
              f"alter vstatic_zq_pd_phase {env.vdd:.4f}"]
    lines += stepped(env, "pd", "vmid")
    return "\n".join(lines + ["echo DONE", ".endc", ".end"]) + "\n"


def printed(values, name):
    missing = [code for code in range(ZQ_CODES) if f"{name}{code}" not in values]
    if missing:
        raise ZqCurveError(f"no {name} printed at codes {missing[:4]}")
    return np.array([values[f"{name}{code}"] for code in range(ZQ_CODES)])


def pull_down_ohms(mid, sweep_volts, sweep_current):
    """The pull-down's resistance at each code from the level zq_mid reaches against the pull-up copy,
    whose current there is read from its sweep."""
    mid = np.asarray(mid, dtype=float)
    if np.any(mid <= sweep_volts[0]) or np.any(mid >= sweep_volts[-1]):
        raise ZqCurveError("zq_mid outside the pull-up's sweep")
    current = np.interp(mid, sweep_volts, sweep_current)
    if np.any(current <= 0):
        raise ZqCurveError("the pull-up copy carries no current at a pull-down code's zq_mid")
    return mid / current


def measure(env, rzq_ohms=RZQ_OHMS):
    """Both phases' curves at the corner of env, in a folder of its own."""
    folder = env.folder / "zq_curve"
    folder.mkdir(parents=True, exist_ok=True)
    local = replace(env, folder=folder)

    up_deck = Deck(local, "pull_up", pull_up_deck(local))
    currents = np.abs(printed(spice.measures(up_deck.run(timeout=600)), "ipu"))
    if np.any(currents <= 0):
        raise ZqCurveError("the pull-up carries no current at a code")
    pull_up = env.vdd / 2 / currents
    if np.any(np.diff(pull_up) >= 0):
        raise ZqCurveError("the pull-up's impedance does not fall with every code")
    code = zq_settled_code(pull_up >= rzq_ohms)
    if code is None:
        raise ZqCurveError(f"no pull-up code meets {rzq_ohms:g} ohm")

    down_deck = Deck(local, "pull_down", pull_down_deck(local, code))
    mid = printed(spice.measures(down_deck.run(timeout=600)), "vmid")
    sweep = spice.read_wrdata(folder / "pull_up_sweep.dat", ["current"])
    pull_down = pull_down_ohms(mid, sweep["time"], np.abs(sweep["current"]))
    return ZqCurve(pull_up_ohms=pull_up, pull_down_ohms=pull_down, pull_up_code=code, pd_mid=mid,
                   cpu_seconds=up_deck.cpu_seconds + down_deck.cpu_seconds)
