import hashlib
import re
from pathlib import Path

import numpy as np

from . import codes, startup
from .bench import CLOCK_PERIOD

# about 2 ps, a whole fraction of the input period, so the time grid repeats every cycle and the edges
# carry no pattern of the grid's own period (three cycles at 2 ps)
MAX_STEP = CLOCK_PERIOD / 167
# option sets tried in turn where the time step collapses (doc/failures/lane-timestep.rst); KLU, because
# the decks' matrices are large and sparse
SOLVER_OPTIONS = ("method=gear klu", "trtol=1 klu")
RESET_RELEASE = 1.0e-9
IDLE_RELEASE = 2.0e-9
SOURCE_EDGE = 20e-12
CLOCK_HARMONICS = (1, 3, 5, 7, 9, 11)
# the start point's pseudo-transient: step and length, long enough for every node that no .ic holds
START_STEP = 1e-12
START_LENGTH = 1e-9
# lines longer than the start point's pseudo-transient, whose nodes and ports the transient's own operating
# point solves, because held at unsettled levels their inductors would short the difference
LINE_CELLS = ("channel", "channel_line")

# kit cells: VSS VDD A Y and VSS VDD CLK D QN
INVERTER = "INVx1_ASAP7_75t_R"
REGISTER = "DFFHQNx1_ASAP7_75t_R"


class Netlist:
    """Lines of a bench deck, with the bench's sources and static levels."""

    def __init__(self, env, title):
        self.env = env
        self.vdd = env.vdd
        self.lines = [title, env.includes("interpolator").rstrip()]
        self.analysis = None

    def add(self, *lines):
        self.lines.extend(lines)

    def supply(self, name):
        # held at vdd from time zero, so no capacitor to a rail carries a supply step onto a bias net
        self.add(f"v{name} vdd_{name} 0 {self.vdd}", f".ic v(vdd_{name})={self.vdd}")

    def static(self, net, level):
        """A static code bit, driven by a kit inverter from the bench supply."""
        self.add(f"vstatic_{net} static_{net} 0 {0.0 if level else self.vdd}",
                 f"xstatic_{net} 0 vdd_bench static_{net} {net} {INVERTER}")

    def released(self, net, release):
        """A control level held high until release, through a kit inverter."""
        self.add(f"vstep_{net} step_{net} 0 pwl(0 0 {release:.4e} 0 {release + SOURCE_EDGE:.4e} {self.vdd})",
                 f"xstep_{net} 0 vdd_bench step_{net} {net} {INVERTER}")

    def clocks(self):
        """Bench quadrature clocks I, Q, Ib, Qb through 50 ohm.

        Each is a 3 GHz square wave of its odd harmonics up to the 11th with Lanczos weights (14 ps
        from 20 to 80 %, 1.2 % overshoot), as series sine sources, so the clocks set no breakpoints.
        """
        for name, delay, sign in (("i", 0.0, 1), ("q", CLOCK_PERIOD / 4, 1), ("ib", 0.0, -1),
                                  ("qb", CLOCK_PERIOD / 4, -1)):
            node = f"clk_src_{name}"
            start = self.vdd / 2
            for order, amplitude in clock_harmonics(self.vdd):
                # '#' keeps these nodes out of the start point's levels, because KLU takes no .ic on a node
                # that only sources connect to
                after = f"clk_src_{name}#h{order}" if order != CLOCK_HARMONICS[-1] else "0"
                phase = -360.0 * order * delay / CLOCK_PERIOD
                offset = self.vdd / 2 if order == 1 else 0
                self.add(f"vclk_{name}_h{order} {node} {after} sin({offset:.4f} {sign * amplitude:.6f} "
                         f"{order / CLOCK_PERIOD:.6e} 0 0 {phase:.4f})")
                start += sign * amplitude * np.sin(np.radians(phase))
                node = after
            self.add(f"rclk_{name} clk_src_{name} clk_{name} 50", f".ic v(clk_{name})={start:.4f}")

    def controls(self, running=False):
        """Bench supply, clocks, rst released at 1 ns and idle at 2 ns, or never asserted where running."""
        self.supply("bench")
        self.clocks()
        self.released("rst", RESET_RELEASE)
        if running:
            self.static("idle", 0)
        else:
            self.released("idle", IDLE_RELEASE)
        self.static("tie_hi", 1)
        self.static("tie_lo", 0)

    def interpolator(self, prefix, code, supply, start, bands=None, inj_block=0):
        """One interpolator at a static code on the pins that the logic drives for it, started from start
        (a startup.StartPoint), in the start point's band, or with bands given as (time, band) changes from
        time zero, in each band from its time on; inj_block as the band search sets it, low outside it."""
        pins = codes.driven(code)
        self.static(f"{prefix}_inj_block", inj_block)
        for bit in range(6):
            self.static(f"{prefix}_tap{bit}", (pins.tap >> bit) & 1)
        for bit, level in enumerate(pins.quad):
            self.static(f"{prefix}_quad{bit}", level)
            if bands is None:
                self.static(f"{prefix}_band{bit}", (start.band >> bit) & 1)
            else:
                self.stepped(f"{prefix}_band{bit}", [(time_at, (band >> bit) & 1) for time_at, band in bands])
        taps = " ".join(f"{prefix}_tap{bit}" for bit in range(6))
        phases = f"{prefix}_ph0 {prefix}_ph90 {prefix}_ph180 {prefix}_ph270"
        self.add(f"x{prefix}_pi clk_i clk_q clk_ib clk_qb {taps} {prefix}_quad0 {prefix}_quad1 "
                 f"{prefix}_band0 {prefix}_band1 idle {prefix}_inj_block rst {phases} {prefix}_fault {supply} 0 interpolator")
        self.interpolator_start(f"x{prefix}_pi", pins.tap, start)
        return phases

    def interpolator_start(self, instance, tap, start, level=None):
        """Loops at their start levels, couplers at the tap's level, ring stopped."""
        missing = [net for net in startup.LOOP_NETS if f"{startup.CORE}.{net}" not in start.nodes]
        if missing:
            raise ValueError(f"no start level for {', '.join(missing)}")
        level = codes.dac_level(tap, self.vdd) if level is None else level
        values = dict(start.nodes)
        values.update(startup.ring_stop(self.vdd))
        values["dac"] = level
        values.update(startup.coupler_nodes(level, start))
        self.add(".ic " + " ".join(f"v({instance}.{node})={value:.5f}" for node, value in values.items()))

    def controls_free(self):
        """Bench supply and clocks with idle low and no reset, for the replica decks."""
        self.supply("bench")
        self.clocks()
        self.static("idle", 0)
        self.static("tie_hi", 1)
        self.static("tie_lo", 0)

    def stepped(self, net, changes):
        """A control level that takes each (time, level) of changes with a source edge, through a kit inverter."""
        points, level = [], None
        for time_at, bit in changes:
            value = 0.0 if bit else self.vdd
            if level is None:
                points.append(f"0 {value:.4f}")
            else:
                points += [f"{time_at:.5e} {level:.4f}", f"{time_at + SOURCE_EDGE:.5e} {value:.4f}"]
            level = value
        self.add(f"vstep_{net} step_{net} 0 pwl({' '.join(points)})",
                 f"xstep_{net} 0 vdd_bench step_{net} {net} {INVERTER}")

    def transient(self, stop, probes, data_file):
        vectors = " ".join(probes.values())
        self.analysis = (["set wr_singlescale", f"save {vectors}"], f"tran 1p {stop:.5e} 0 {MAX_STEP:.6e}",
                         [f"wrdata {data_file} {vectors}"])

    def raw_transient(self, stop, window, raw_file):
        """Every node over the last stretch of the run, as an ascii raw file."""
        self.analysis = (["set filetype=ascii"], f"tran 1p {stop:.5e} {window:.5e} {MAX_STEP:.6e}",
                         [f"write {raw_file}"])

    def text(self):
        """The deck that ngspice runs, which finds the start point and then runs the transient.

        Newton's method finds no operating point for these decks, with stack nodes that have no DC path,
        and ngspice's pseudo-transient fallback ignores .ic. So the deck first solves the operating point
        by pseudo-transient with every .ic node held by a source, and writes every node's level. The
        transient then runs in a second deck, the bench's own circuit with no source added, whose
        operating point holds each node at that level by .ic and lets it go at time zero.
        """
        if self.analysis is None:
            return "\n".join(self.lines) + "\n"
        before, analysis, after = self.analysis
        circuit = "\n".join(self.lines) + "\n"
        digest = hashlib.sha1((circuit + analysis).encode()).hexdigest()[:12]
        stem = Path(self.env.folder).resolve() / f"start_{digest}"
        options = f".options {SOLVER_OPTIONS[0]}"
        Path(f"{stem}.sp").write_text(circuit + f".include {stem}.ic\n.include {stem}.options\n.end\n")

        sources = source_nodes(self.lines)
        held = [f"vstart_{k} {node} 0 {value}" for k, (node, value) in enumerate(start_levels(self.lines).items())
                if node not in sources]
        # wrnodev writes its file name in lower case, so it writes into the run's own folder and sed copies
        # it without the lines' nodes. The options go to a file from here, so that a fallback to other
        # options, which edits every options line of this deck, reaches the transient as well.
        instances, ports = line_instances(self.lines)
        removed = "".join([*(f"-e /v.{instance}./d " for instance in instances),
                           *(f"-e /v.{node}.[^a-z0-9_.]/d " for node in sorted(ports))])
        control = [".control", f"echo > {stem}.options {options}",
                   f"optran 0 0 0 {START_STEP:g} {START_LENGTH:g} 0", "op", f"wrnodev start_{digest}.all",
                   f"shell sed -n {removed}-e w{stem}.ic start_{digest}.all", "optran 1 1 1 0 1 0",
                   f"source {stem}.sp",
                   *before, analysis, *after, "echo DONE", ".endc", ".end"]
        return "\n".join([*self.lines, *held, options, *control]) + "\n"


def source_nodes(lines):
    """Nodes on a voltage source's terminals."""
    return {node.lower() for line in lines if line[:1].lower() == "v" for node in line.split()[1:3]}


def line_instances(lines):
    """(instances, their port nodes) of LINE_CELLS among deck lines."""
    instances, ports = [], set()
    for line in lines:
        words = [word.lower() for word in line.split() if "=" not in word]
        if line[:1].lower() == "x" and len(words) > 2 and words[-1] in LINE_CELLS:
            instances.append(words[0])
            ports.update(words[1:-1])
    return instances, ports - {"0"}


def start_levels(lines):
    """.ic levels of deck lines, by node."""
    levels = {}
    for line in lines:
        if line.startswith(".ic"):
            levels.update((node.lower(), value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line))
    return levels


def core_levels(values):
    """Levels of nodes under the interpolator core, keyed by their path inside it."""
    prefix = f"{startup.CORE}."
    return {node[len(prefix):]: value for node, value in values.items() if node.startswith(prefix)}


def clock_harmonics(vdd):
    """(order, amplitude) of the bench clocks' odd harmonics, a square wave from 0 to vdd with Lanczos weights."""
    top = CLOCK_HARMONICS[-1] + 2
    return [(order, vdd / 2 * 4 / (np.pi * order) * float(np.sinc(order / top))) for order in CLOCK_HARMONICS]


