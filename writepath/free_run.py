"""The band search on transistors: the DQ interpolator, its divider and the serialisers' phase loads, driven
as the byte's band search drives them.

The logic raises inj_block, releases pi_rst and steps the band from 0 to 3, counting lane 0's clk_div2 in
each band (doc/logic.rst, Band search). This deck does the same at the code that every lane holds from
reset, and takes the ring's speed in each band from clk_div2. Each speed is held against the band's
free-running speed from the start point's ring survey (startup.band_deck), a separate run of bare rings
with no injection path. A ring that the pulses still lock runs at the input clock in every band that
locks, and misses its band's speed by that band's distance from 3 GHz.
"""

import sys
from dataclasses import dataclass

import numpy as np

from . import lane, pi, spice, startup
from .bench import Deck, checked_waveform, crossings, figure
from .deck import RESET_RELEASE, SOLVER_OPTIONS, Netlist

# the start code of every lane, which the code walks hold from reset through the band search
CODE = lane.DQS_CODE
# band 0 from time zero; the first clk_div2 edge came 2.2 ns after pi_rst fell at tt (development run), once
# the released run command had passed the divided-clock latches and met a ph0-path pulse
FIRST_BAND = RESET_RELEASE + 2.5e-9
# each band's stretch: the ring's period settled within one clk_div2 period of a band change at tt (development run),
# and the 2 ns window holds about five periods of the slowest band measured, 2.49 GHz at ff
BAND_TIME = 2.5e-9
SETTLE = 0.5e-9
STOP = FIRST_BAND + startup.BANDS * BAND_TIME
# clk_div2 toggles once a ring period, so the edges of a window number at least this many
MIN_EDGES = 5
# the ring's period within a window, first pair of edges against the last, settled to a quarter of the
# 2 % that the row allows
SETTLED = 0.005
# the byte's count: toggles of bit 3 of a counter on clk_div2 over 1024 cycles of the 750 MHz core clock
CORE_FREQUENCY = 750e6
COUNT_CYCLES = 1024
PROBES = {"clk_div2": "v(dq_div2)", "fault": "v(dq_fault)"}


class FreeRunError(spice.SimulationError):
    pass


@dataclass
class Band:
    frequency: float
    reference: float

    @property
    def error(self):
        """The ring's speed with the injection blocked against the band's free-running speed, as a fraction."""
        return self.frequency / self.reference - 1


def changes():
    """(time, band) of the deck's band steps, band 0 from time zero."""
    return [(0.0, 0)] + [(FIRST_BAND + band * BAND_TIME, band) for band in range(1, startup.BANDS)]


def windows():
    """(start, end) of each band's count window."""
    return [(FIRST_BAND + band * BAND_TIME + SETTLE, FIRST_BAND + (band + 1) * BAND_TIME)
            for band in range(startup.BANDS)]


def free_run_deck(env, start):
    deck = Netlist(env, f"* interpolator and divider as the band search runs them, {env.corner}")
    deck.controls(running=True)
    deck.supply("dq")
    # the byte's inj_block, high from before pi_rst falls to the end of the search
    deck.interpolator("dq", CODE, "vdd_dq", start, bands=changes(), inj_block=1)
    pi.phase_loads(deck, "dq", "vdd_dq")
    deck.transient(STOP, PROBES, "free_run.dat")
    return deck.text()


def ring_frequency(time, volts, level, window):
    """The ring's speed from clk_div2's edges of both directions inside window, an even number of spacings
    apart so that the divider's rise and fall delays cancel; the first and last pair of spacings must agree."""
    time, volts = checked_waveform(time, volts, FreeRunError)
    if window[1] > time[-1] or window[0] < time[0]:
        raise FreeRunError(f"count window {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns is outside the run")
    edges = np.sort(np.concatenate([crossings(time, volts, level), crossings(time, volts, level, rising=False)]))
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) < MIN_EDGES:
        raise FreeRunError(f"clk_div2 has {len(edges)} edges from {window[0] * 1e9:.2f} to "
                           f"{window[1] * 1e9:.2f} ns, fewer than {MIN_EDGES}: the ring does not run")
    if len(edges) % 2 == 0:
        edges = edges[:-1]
    first, last = edges[2] - edges[0], edges[-1] - edges[-3]
    if abs(first / last - 1) > SETTLED:
        raise FreeRunError(f"the ring's period moves from {first * 5e11:.2f} to {last * 5e11:.2f} ps within "
                           f"{window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns: not settled")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def band_speeds(waves, vdd, references):
    """A Band for each band window of a run, against the survey's free-running speeds. A free-running ring
    has no polarity, so the interpolator's wrong-polarity fault must stay low through the run: raised, it
    would send the logic into a lane's recovery after the band search."""
    if len(references) != startup.BANDS:
        raise FreeRunError(f"{len(references)} free-running speeds for {startup.BANDS} bands")
    time, fault = checked_waveform(waves["time"], waves["fault"], FreeRunError)
    if np.any(fault > vdd / 2):
        raised = time[np.argmax(fault > vdd / 2)]
        raise FreeRunError(f"the wrong-polarity fault rose at {raised * 1e9:.2f} ns with the injection blocked")
    return [Band(ring_frequency(waves["time"], waves["clk_div2"], vdd / 2, window), float(reference))
            for window, reference in zip(windows(), references)]


def count(frequency):
    """The byte's band count for a ring speed: clk_div2 at half the ring's speed, bit 3 toggling every
    eighth of its cycles."""
    return frequency / 2 / 8 * COUNT_CYCLES / CORE_FREQUENCY


def worst(bands):
    """The band whose speed misses its free-running speed by most."""
    return max(bands, key=lambda band: abs(band.error))


def measure(env, start):
    """The deck's run and its bands: (bands, CPU seconds)."""
    deck = Deck(env, "free_run", free_run_deck(env, start))
    deck.run(fallback=SOLVER_OPTIONS)
    waves = spice.read_wrdata(env.folder / "free_run.dat", list(PROBES))
    bands = band_speeds(waves, env.vdd, start.band_frequencies)
    print("band search on transistors: " + ", ".join(f"{band.frequency / 1e9:.3f}" for band in bands)
          + " GHz with the injection blocked, against " + ", ".join(f"{band.reference / 1e9:.3f}" for band in bands)
          + f" GHz free-running ({deck.cpu_seconds:.0f} CPU s)", file=sys.stderr, flush=True)
    return bands, deck.cpu_seconds


def report(bands, cpu_seconds):
    for index, band in enumerate(bands):
        figure(f"band{index}_blocked_ghz", band.frequency / 1e9)
        figure(f"band{index}_blocked_count", count(band.frequency))
    figure("band_blocked_error_pct", abs(worst(bands).error) * 100)
    figure("band_blocked_cpu_seconds", cpu_seconds)
