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

# nodes of the slow loops, held at their start levels through a switch until FORCE_RELEASE, because a
# uic run loads a node's .ic only into the capacitors on it and the transistors' charge moves the rest
# at the first step (doc/failures/bench-start-levels.rst); the release falls inside reset
FORCED_NETS = ("ramp_bias", "ring_bias", "vth_ctl_p", "vth_ctl_n", "xbias.va", "xbias.load",
               "xramp_i.cm", "xramp_q.cm", "xramp_i.cm_c", "xramp_q.cm_c", "xthreshold.control",
               "xthreshold.mid")
FORCE_RELEASE = 0.3e-9

# kit cells: VSS VDD A Y and VSS VDD CLK D QN
INVERTER = "INVx1_ASAP7_75t_R"
REGISTER = "DFFHQNx1_ASAP7_75t_R"


class Netlist:
    """Lines of a bench deck, with the bench's sources and static levels."""

    def __init__(self, env, title):
        self.env = env
        self.vdd = env.vdd
        self.forcing = False
        self.lines = [title, env.includes("interpolator").rstrip()]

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
                after = f"clk_src_{name}_h{order}" if order != CLOCK_HARMONICS[-1] else "0"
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

    def interpolator(self, prefix, code, supply, start):
        """One interpolator at a static code, started from start (a startup.StartPoint)."""
        quad, tap = codes.split(code)
        for bit in range(6):
            self.static(f"{prefix}_tap{bit}", (tap >> bit) & 1)
        for bit, level in enumerate(codes.quadrant_bits(quad)):
            self.static(f"{prefix}_quad{bit}", level)
            self.static(f"{prefix}_band{bit}", (start.band >> bit) & 1)
        taps = " ".join(f"{prefix}_tap{bit}" for bit in range(6))
        phases = f"{prefix}_ph0 {prefix}_ph90 {prefix}_ph180 {prefix}_ph270"
        self.add(f"x{prefix}_pi clk_i clk_q clk_ib clk_qb {taps} {prefix}_quad0 {prefix}_quad1 "
                 f"{prefix}_band0 {prefix}_band1 idle rst {phases} {prefix}_fault {supply} 0 interpolator")
        self.interpolator_start(f"x{prefix}_pi", tap, start)
        return phases

    def interpolator_start(self, instance, tap, start, level=None):
        """Loops at their start levels, couplers at the tap's level, ring stopped."""
        level = codes.dac_level(tap, self.vdd) if level is None else level
        values = dict(start.nodes)
        values.update(startup.ring_stop(self.vdd))
        values["dac"] = level
        values.update(startup.coupler_nodes(level, start))
        self.add(".ic " + " ".join(f"v({instance}.{node})={value:.5f}" for node, value in values.items()))
        self.force(f"{instance}.{startup.CORE}", core_levels(values), core_levels(start.released))

    def force(self, core, values, released=None):
        """Hold the slow loops' nodes of one interpolator core (instance path core) at their start levels
        until FORCE_RELEASE, at their levels for that instant where released gives them."""
        values = dict(values)
        values.update(released or {})
        if not self.forcing:
            self.add(f"vforce_ctl force_ctl 0 pwl(0 1 {FORCE_RELEASE:.4e} 1 {FORCE_RELEASE + SOURCE_EDGE:.4e} 0)",
                     ".model swforce sw vt=0.5 ron=10 roff=1e12")
            self.forcing = True
        missing = [net for net in FORCED_NETS if net not in values]
        if missing:
            raise ValueError(f"no start level for {', '.join(missing)}")
        tag = core.replace(".", "_")
        for k, net in enumerate(FORCED_NETS):
            self.add(f"vforce_{tag}_{k} force_{tag}_{k} 0 {values[net]:.5f}",
                     f"sforce_{tag}_{k} {core}.{net} force_{tag}_{k} force_ctl 0 swforce")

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
        self.add(f".options {SOLVER_OPTIONS[0]}",
                 ".control", "set wr_singlescale", f"save {vectors}",
                 f"tran 1p {stop:.5e} 0 {MAX_STEP:.6e} uic",
                 f"wrdata {data_file} {vectors}", "echo DONE", ".endc", ".end")

    def raw_transient(self, stop, window, raw_file):
        """Every node over the last stretch of the run, as an ascii raw file."""
        self.add(f".options {SOLVER_OPTIONS[0]}",
                 ".control", "set filetype=ascii",
                 f"tran 1p {stop:.5e} {window:.5e} {MAX_STEP:.6e} uic",
                 f"write {raw_file}", "echo DONE", ".endc", ".end")

    def text(self):
        return "\n".join(self.lines) + "\n"


def core_levels(values):
    """Levels of nodes under the interpolator core, keyed by their path inside it."""
    prefix = f"{startup.CORE}."
    return {node[len(prefix):]: value for node, value in values.items() if node.startswith(prefix)}


def clock_harmonics(vdd):
    """(order, amplitude) of the bench clocks' odd harmonics, a square wave from 0 to vdd with Lanczos weights."""
    top = CLOCK_HARMONICS[-1] + 2
    return [(order, vdd / 2 * 4 / (np.pi * order) * float(np.sinc(order / top))) for order in CLOCK_HARMONICS]


