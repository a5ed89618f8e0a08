import sys
from dataclasses import dataclass, field

import numpy as np

from . import spice
from .bench import CLOCK_PERIOD, Deck, crossings

# front-end instances whose settled nodes are loaded into every interpolator deck
FRONT_INSTANCES = ("xbias", "xthreshold", "xramp_i", "xramp_q")
FRONT_NETS = ("ramp_bias", "ring_bias", "vth_ctl_p", "vth_ctl_n", "ramp0", "ramp1", "ramp2", "ramp3")
COUPLER_NETS = ("x0", "x1", "x2", "x3")
CORE = "xcore"
RAMP_PAIRS = ("xramp_i", "xramp_q")
# slow loops' nodes, which every interpolator deck must start at their settled levels
LOOP_NETS = ("ramp_bias", "ring_bias", "vth_ctl_p", "vth_ctl_n", "xbias.va", "xbias.load",
             "xramp_i.cm", "xramp_q.cm", "xramp_i.cm_c", "xramp_q.cm_c", "xthreshold.control",
             "xthreshold.mid")
BANDS = 4
TARGET_FREQUENCY = 3e9

# the loops slew a few mV a ns from the start guess, so the replica runs this long before its levels are read
FRONT_CYCLES = 90
# the bias loop slews from the start guess at ss and 0 C, so the replica may run on twice from where it ended
FRONT_ROUNDS = 3
FRONT_WINDOW_CYCLES = 6
SETTLED_VOLTS = 0.5e-3
BAND_CYCLES = 10


@dataclass
class StartPoint:
    """Where an interpolator deck starts: the ring band and node levels inside one interpolator instance."""

    band: int
    nodes: dict = field(default_factory=dict)
    band_frequencies: tuple = ()
    couplers: dict = field(default_factory=dict)


def ring_stop(vdd):
    """The ring stopped with ph0 low and ph180 high, as a release from rst and idle expects."""
    return {f"{CORE}.xring.a1": 0.0, f"{CORE}.xring.b1": vdd, f"{CORE}.xring.hold": vdd,
            f"{CORE}.xring.holdb": 0.0, f"{CORE}.xring.holdb_gate": 0.0}


def coupler_nodes(level, start=None):
    """Comparator inputs of one interpolator at a DAC level, with the ramps' share at the clocks' phase of time zero."""
    offsets = start.couplers if start is not None else {}
    return {f"{CORE}.{net}": level + offsets.get(net, 0.0) for net in COUPLER_NETS}


def coupler_probes(instance):
    return {net: f"v({instance}.{CORE}.{net})" for net in COUPLER_NETS}


def core_coupler_probes(instance):
    """The same nodes where a deck instantiates interpolator_core directly."""
    return {net: f"v({instance}.{net})" for net in COUPLER_NETS}


class NotSettled(spice.SimulationError):
    pass


def start_guess(vdd):
    """Where the replica starts: rough fractions of the supply, refined by the replica's own run."""
    half = vdd / 2
    nodes = {"ramp_bias": 0.62 * vdd, "ring_bias": 0.57 * vdd, "vth_ctl_p": 0.488 * vdd,
             "vth_ctl_n": 0.488 * vdd, "xbias.va": half, "xbias.vref": half,
             "xthreshold.control": 0.488 * vdd, "xthreshold.mid": half,
             "xramp_i.cm": 0.47 * vdd, "xramp_q.cm": 0.47 * vdd,
             "xramp_i.cm_c": 0.47 * vdd, "xramp_q.cm_c": 0.47 * vdd}
    nodes.update({f"ramp{k}": half for k in range(4)})
    return nodes


def cell(env, instance, name):
    """The subcircuit that an instance of the core uses, where a bench gives each instance its own copy."""
    return getattr(env, "cells", {}).get(f"{CORE}.{instance}", name)


def front_deck(env, stop, window, levels=None, name="front"):
    """The front end from the start guess, or from the levels that an earlier round ended at."""
    from .deck import Netlist

    deck = Netlist(env, f"* interpolator front end, settled levels, {env.corner}")
    deck.add(f"vfront vdd_front 0 {env.vdd}", f".ic v(vdd_front)={env.vdd}")
    deck.controls_free()
    half = env.vdd / 2
    deck.add(f"vdac dac_src 0 {half:.4f}", "rdac dac_src dac 1k", f".ic v(dac)={half:.4f}",
             f"xbias clk_i clk_ib idle ramp_bias ring_bias vdd_front 0 {cell(env, 'xbias', 'pi_bias')}",
             f"xramp_i clk_i clk_ib clk_q clk_qb ramp_bias idle ramp0 ramp2 vdd_front 0 {cell(env, 'xramp_i', 'pi_ramp')}",
             f"xramp_q clk_q clk_qb clk_ib clk_i ramp_bias idle ramp1 ramp3 vdd_front 0 {cell(env, 'xramp_q', 'pi_ramp')}",
             f"xthreshold vth_ctl_p vth_ctl_n vdd_front 0 {cell(env, 'xthreshold', 'pi_threshold')}")
    for k in range(4):
        deck.add(f"xcouple{k} ramp{k} dac x{k} vdd_front 0 {cell(env, f'xcouple{k}', 'pi_coupler')}")
    for net in FRONT_NETS + COUPLER_NETS:
        deck.add(f"cw_{net} {net} 0 {{0.15f*cap_scale*pi_wire_scale}}")
    start = levels if levels is not None else dict(start_guess(env.vdd), **{net: half for net in COUPLER_NETS})
    deck.add(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in start.items()))
    # the threshold's reference is a 100 kohm divider on 1 pF (50 ns) with only gates on it, so its settled
    # level is half the supply; the replica holds it there, or the loop's start-up charge on it would still be
    # draining when the run ends and every deck that loads the levels would inherit the drift
    deck.add(f"vmid_hold mid_hold 0 {half:.5f}", "rmid_hold xthreshold.mid mid_hold 1")
    deck.raw_transient(stop, window, f"{name}.raw")
    return deck.text()


def band_deck(env, levels, stop):
    """pi_bias and one ring for each band, injection blocked, from the front end's settled levels."""
    from .deck import Netlist

    deck = Netlist(env, f"* ring free-running speed in each band, {env.corner}")
    deck.add(f"vfront vdd_front 0 {env.vdd}", f".ic v(vdd_front)={env.vdd}")
    deck.controls_free()
    deck.add(f"xbias clk_i clk_ib idle ramp_bias ring_bias vdd_front 0 {cell(env, 'xbias', 'pi_bias')}",
             "cw_ramp_bias ramp_bias 0 {0.15f*cap_scale*pi_wire_scale}",
             "cw_ring_bias ring_bias 0 {0.15f*cap_scale*pi_wire_scale}")
    for band in range(BANDS):
        deck.static(f"band{band}_0", band & 1)
        deck.static(f"band{band}_1", (band >> 1) & 1)
        deck.add(f"xring{band} tie_lo tie_lo tie_lo tie_lo tie_lo tie_hi tie_lo ring_bias band{band}_0 band{band}_1 "
                 f"tie_hi ph0_{band} ph90_{band} ph180_{band} ph270_{band} ph315_{band} vdd_front 0 {cell(env, 'xring', 'pi_ring')}")
        for phase in ("ph0", "ph90", "ph180", "ph270"):
            deck.add(f"cl_{phase}_{band} {phase}_{band} 0 {{3f*cap_scale}}")
        deck.add(f".ic v(xring{band}.a1)=0 v(xring{band}.b1)={env.vdd} v(xring{band}.hold)=0 "
                 f"v(xring{band}.holdb)={env.vdd} v(xring{band}.holdb_gate)={env.vdd}")
    kept = {node: value for node, value in levels.items()
            if node.split(".")[0] in ("ramp_bias", "ring_bias", "xbias") and ":" not in node}
    deck.add(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in kept.items()))
    probes = {f"ph0_{band}": f"v(ph0_{band})" for band in range(BANDS)}
    deck.transient(stop, probes, "bands.dat")
    return deck.text(), probes


def settled_levels(raw, stop, window_cycles, tolerance):
    """Front-end node levels at the end of the replica run, at the clock phase of time zero.

    Levels are read one period apart over the window; a slow loop still moving by more than
    the tolerance over the window is an error, because the decks that load it would inherit its drift.
    """
    time = raw["time"]
    instants = stop - CLOCK_PERIOD * np.arange(window_cycles + 1)
    if instants[-1] < time[0] - 1e-15:
        raise spice.SimulationError("front-end replica: window starts before the saved points")
    levels, drift = {}, {}
    for name, values in raw.items():
        node = front_node(name)
        if node is None:
            continue
        samples = np.interp(instants, time, values)
        levels[node] = float(samples[0])
        drift[node] = float(samples[0] - samples[-1])
    for instance in RAMP_PAIRS:
        if f"v({instance}.cm)" in raw:
            levels[f"{instance}.cm_c"] = pair_mean(raw, instance, stop)
    for net in COUPLER_NETS:
        if f"v({net})" in raw and "v(dac)" in raw:
            levels[f"coupler:{net}"] = float(np.interp(stop, time, raw[f"v({net})"]) - np.interp(stop, time, raw["v(dac)"]))
    missing = [net for net in FRONT_NETS if net not in levels]
    if missing:
        raise spice.SimulationError(f"front-end replica: no level for {', '.join(missing)}")
    for net in ("ramp_bias", "ring_bias", "vth_ctl_p", "vth_ctl_n"):
        if abs(drift[net]) > tolerance:
            raise NotSettled(f"front-end replica: {net} still moves {drift[net] * 1e3:.2f} mV over "
                                        f"the last {window_cycles} cycles, not settled")
    return levels, drift


def pair_mean(raw, instance, stop):
    """Settled level of a ramp pair's cascode gate cm_c.

    The gate is the pair's mean on a 25 ns filter, which the replica's run cannot settle; its settled
    level is the cycle mean of cm, the same mean through resistors that carry no current.
    """
    time = raw["time"]
    window = (time >= stop - CLOCK_PERIOD) & (time <= stop)
    if window.sum() < 2:
        raise spice.SimulationError("front-end replica: too few points in the last clock period")
    wave = raw[f"v({instance}.cm)"][window]
    return float(np.trapezoid(wave, time[window]) / (time[window][-1] - time[window][0]))


def front_node(vector):
    """The node under the interpolator core that a replica vector stands for, or None."""
    name = vector.lower()
    if not (name.startswith("v(") and name.endswith(")")):
        return None
    name = name[2:-1]
    if name in FRONT_NETS or name.split(".")[0] in FRONT_INSTANCES:
        return name
    return None


def nearest_band(frequencies, target=TARGET_FREQUENCY):
    if len(frequencies) != BANDS or not all(np.isfinite(frequencies)) or min(frequencies) <= 0:
        raise ValueError(f"band speeds {frequencies} are not {BANDS} positive numbers")
    return int(np.argmin(np.abs(np.asarray(frequencies) - target)))


def free_frequency(time, volts, level, start):
    edges = crossings(time, volts, level)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise spice.SimulationError("band deck: a ring does not run free")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def front_rounds(env, stop, window):
    """The front-end replica run until its loops have settled, each round from where the last one
    ended, at most FRONT_ROUNDS times: (levels, raw, CPU seconds)."""
    levels, cpu = None, 0.0
    for round_index in range(FRONT_ROUNDS):
        name = "front" if round_index == 0 else f"front{round_index + 1}"
        front = Deck(env, name, front_deck(env, stop, window, levels, name))
        front.run()
        cpu += front.cpu_seconds
        raw = read_raw(env.folder / f"{name}.raw")
        try:
            return settled_levels(raw, stop, FRONT_WINDOW_CYCLES, SETTLED_VOLTS)[0], raw, cpu
        except NotSettled as error:
            if round_index + 1 == FRONT_ROUNDS:
                raise spice.SimulationError(f"{error} after {FRONT_ROUNDS} rounds of {FRONT_CYCLES} cycles") from None
            print(f"{error}; the replica runs on from its last levels", file=sys.stderr, flush=True)
            levels = continued_levels(raw, stop)


def continued_levels(raw, stop):
    """The front end's nodes at the end of a replica round, the clock phase of time zero, for the next
    round. Nodes between the clock sources' harmonics and the models' internal nodes are left out,
    because KLU takes no .ic where the matrix has no element."""
    probed = {f"v({net})" for net in COUPLER_NETS + ("dac",)}
    levels = {}
    for name, values in raw.items():
        node = front_node(name)
        if node is None and name.lower() in probed:
            node = name.lower()[2:-1]
        if node is not None and "#" not in node:
            levels[node] = float(np.interp(stop, raw["time"], values))
    missing = [net for net in FRONT_NETS + COUPLER_NETS if net not in levels]
    if missing:
        raise spice.SimulationError(f"front-end replica: no level of {', '.join(missing)} to run on from")
    return levels


def operating_point(env):
    """Ring band nearest 3 GHz and the front end's settled levels, both measured at this corner."""
    stop = FRONT_CYCLES * CLOCK_PERIOD
    window = stop - (FRONT_WINDOW_CYCLES + 1) * CLOCK_PERIOD
    levels, _, front_cpu = front_rounds(env, stop, window)

    band_stop = BAND_CYCLES * CLOCK_PERIOD
    text, probes = band_deck(env, levels, band_stop)
    bands = Deck(env, "bands", text)
    bands.run()
    waves = spice.read_wrdata(env.folder / "bands.dat", list(probes))
    frequencies = tuple(free_frequency(waves["time"], waves[name], env.vdd / 2, band_stop / 3) for name in probes)
    band = nearest_band(frequencies)
    print(f"start point: band {band}, free-running " + ", ".join(f"{f / 1e9:.3f}" for f in frequencies)
          + f" GHz; ramp_bias {levels['ramp_bias']:.4f} V, vth_ctl_p {levels['vth_ctl_p']:.4f} V "
          f"({front_cpu + bands.cpu_seconds:.0f} CPU s)", file=sys.stderr, flush=True)

    couplers = {node.split(":")[1]: value for node, value in levels.items() if node.startswith("coupler:")}
    nodes = {f"{CORE}.{node}": value for node, value in levels.items() if not node.startswith("coupler:")}
    nodes.update(ring_stop(env.vdd))
    return StartPoint(band=band, nodes=nodes, band_frequencies=frequencies, couplers=couplers)


def read_raw(path):
    """Vectors of an ngspice ascii raw file of one real analysis."""
    try:
        lines = open(path).read().splitlines()
    except OSError:
        raise spice.SimulationError(f"{path} was not written") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path}: not an ascii raw file") from None
    names = [lines[names_at + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise spice.SimulationError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {("time" if name == "time" else name): table[:, k] for k, name in enumerate(names)}
