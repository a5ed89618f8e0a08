import numpy as np
import pytest

from writepath import pi
from writepath.bench import CLOCK_PERIOD

PERIOD = CLOCK_PERIOD
LSB = PERIOD / 256
VDD = 0.7


EDGE = 10e-12


def clock_wave(time, delay):
    """0 to VDD with linear 10 ps edges, crossing VDD/2 at delay + n*PERIOD."""
    delay = np.broadcast_to(delay, time.shape)
    into = np.mod(time - delay + EDGE / 2, PERIOD)
    rising = np.clip(into / EDGE, 0, 1)
    falling = np.clip((into - PERIOD / 2) / EDGE, 0, 1)
    return VDD * (rising - falling)


def square(time, delay):
    return clock_wave(time, delay)


def waves_with_phase(phase_of_cycle, cycles=20, points=400):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    cycle = np.minimum(((time + 0.02 * PERIOD) // PERIOD).astype(int), cycles - 1)
    delays = np.array([phase_of_cycle(n) for n in range(cycles)])
    return {"time": time, "clk_i": clock_wave(time, 0.0), "ph0": clock_wave(time, delays[cycle])}


def test_cycle_phases_known_delay():
    waves = waves_with_phase(lambda n: 40e-12)
    edges, phases = pi.cycle_phases(waves, VDD, 0.5 * PERIOD)
    assert np.allclose(phases, 40e-12, atol=0.05e-12)
    assert np.allclose(np.diff(edges), PERIOD, atol=0.05e-12)


def test_cycle_phases_ramp_and_lock_loss():
    waves = waves_with_phase(lambda n: 40e-12 + 3e-12 * n)
    _, phases = pi.cycle_phases(waves, VDD, 0.5 * PERIOD)
    assert np.allclose(np.diff(phases), 3e-12, atol=0.05e-12)
    # half a period off after cycle 10
    waves = waves_with_phase(lambda n: 40e-12 + (PERIOD / 2 if n >= 10 else 0))
    with pytest.raises(pi.BenchFailure, match="lock lost"):
        pi.cycle_phases(waves, VDD, 0.5 * PERIOD)


def test_cycle_phases_stopped_ring():
    time = np.linspace(0, 5 * PERIOD, 2001)
    waves = {"time": time, "clk_i": square(time, 0.0), "ph0": np.zeros_like(time)}
    with pytest.raises(Exception, match="ring did not start"):
        pi.cycle_phases(waves, VDD, 0.0)


def test_cycle_means_remove_the_ripple():
    time = np.sort(np.concatenate([np.linspace(0, 10 * PERIOD, 3001), np.linspace(0, 10 * PERIOD, 777)]))
    ripple = 0.1 * (2 * np.abs(2 * (time / PERIOD % 1) - 1) - 1)
    waves = {"time": time, "x0": 0.30 + ripple, "x1": 0.32 - ripple}
    edges = np.array([3.3, 5.7, 9.1]) * PERIOD
    assert np.allclose(pi.cycle_means(waves, ["x0", "x1"], edges), 0.31, atol=1e-5)


def test_fit_separates_a_steady_drift_from_a_decay():
    n = np.arange(10)
    samples = 0.2 + 0.003 * n + 0.5 * 0.6 ** n
    fit = pi.drift_decay_fit(samples)
    assert fit.drift == pytest.approx(0.003, rel=1e-3)
    assert fit.ratio == pytest.approx(0.6, rel=1e-3)
    assert fit.decay_left == pytest.approx(0.5 * 0.6 ** 9, rel=1e-3)
    assert fit.remaining == pytest.approx(0.5 * 0.6 ** 9 + 0.003 * 10, rel=1e-3)
    # twice the amplitude leaves twice the decay; a falling decay and drift read the same magnitudes
    assert pi.drift_decay_fit(0.2 + 0.003 * n + 1.0 * 0.6 ** n).decay_left == pytest.approx(2 * fit.decay_left, rel=1e-3)
    falling = pi.drift_decay_fit(0.2 - 0.003 * n - 0.5 * 0.6 ** n)
    assert falling.drift == pytest.approx(-0.003, rel=1e-3) and falling.remaining == pytest.approx(fit.remaining, rel=1e-3)


def test_fit_of_a_steady_drift_alone_and_a_decay_alone():
    n = np.arange(8)
    drift = pi.drift_decay_fit(1e-12 * (40 + 0.02 * n))
    assert drift.remaining == pytest.approx(0.02e-12 * 8, rel=0.02)
    decay = pi.drift_decay_fit(1e-12 * (40 + 3 * 0.5 ** n))
    assert abs(decay.drift) < 1e-18
    assert decay.remaining == pytest.approx(3e-12 * 0.5 ** 7, rel=0.02)
    assert decay.ratio == pytest.approx(0.5, rel=0.01)
    flat = pi.drift_decay_fit(np.full(8, 40e-12))
    assert flat.remaining < 1e-18


def test_fit_takes_out_the_three_cycle_pattern():
    n = np.arange(9)
    pattern = 0.06 * np.array([1.0, -0.4, -0.6])[n % 3]
    assert pi.drift_decay_fit(7.6 + pattern).remaining < 1e-9
    fit = pi.drift_decay_fit(7.6 + 0.01 * n + pattern)
    assert fit.drift == pytest.approx(0.01, rel=1e-6) and fit.remaining == pytest.approx(0.09, rel=1e-3)


def test_fit_of_a_slow_decay_counts_it_as_drift():
    # a decay of 0.995 a cycle, the D1 case, is a drift over a hold of 8 cycles, not 200 cycles left
    n = np.arange(8)
    fit = pi.drift_decay_fit(1e-3 * 0.995 ** n)
    assert fit.remaining == pytest.approx(8 * 1e-3 * 0.005, rel=0.1)


def test_fit_rejects_short_or_garbled_holds():
    with pytest.raises(ValueError, match="too short"):
        pi.drift_decay_fit([1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="not finite"):
        pi.drift_decay_fit([1.0, 2.0, np.nan, 3.0, 4.0, 5.0, 6.0, 7.0])


def boundary_result(codes, phases, residuals=None):
    return pi.BoundaryResult(codes=codes, phases=phases, step_lsb=(phases[1] - phases[0]) / LSB,
                             crossing_error=0.0, settling_cycles=1.0, time_constant=0.0,
                             residuals=residuals or {"first": 0.0})


def test_hold_check_picks_the_least_settled_hold_in_either_order():
    calm = boundary_result((63, 64, 65), (0, 0, 0), {"first": 0.01, "boundary": 0.02, "step": 0.0})
    loose = boundary_result((127, 128, 129), (0, 0, 0), {"first": 0.0, "boundary": 0.3, "step": 0.1})
    assert pi.hold_check([calm, loose]) == (0.3, "boundary", 1)
    assert pi.hold_check([loose, calm]) == (0.3, "boundary", 0)


def ideal_boundaries(steps_lsb, offsets=None):
    """Direct results of a turn whose codes sit at code * LSB except that boundary k steps steps_lsb[k]."""
    offsets = offsets or {}
    results, shift = [], 0.0
    for k, step in enumerate(steps_lsb):
        last = 64 * k + 63
        old = last * LSB + shift + offsets.get(last, 0.0)
        shift += (step - 1) * LSB
        new = (last + 1) * LSB + shift + offsets.get((last + 1) % 256, 0.0)
        results.append(boundary_result((last, (last + 1) % 256, (last + 2) % 256), (old, new % PERIOD, 0.0)))
    return results


def test_splice_puts_the_direct_steps_into_the_composite():
    # direct runs step +5, +3, +5, +3 LSB at the boundaries, and the codes within the quadrants give the
    # 12 LSB back; the composite has every code one LSB apart
    steps = (5, 3, 5, 3)
    within = 1 - (sum(steps) - 4) / 252
    position = np.zeros(256)
    for code in range(1, 256):
        position[code] = position[code - 1] + (steps[(code - 1) // 64] if code % 64 == 0 else within)
    boundaries = ideal_boundaries(steps)
    for result in boundaries:
        last, first = result.codes[0], result.codes[1]
        result.phases = (position[last] * LSB, position[first] * LSB % PERIOD, 0.0)
    table, disagreement = pi.spliced(np.arange(256) * LSB, boundaries)
    result = pi.inl.linearity(table)
    assert result.boundary_steps == pytest.approx(steps, abs=1e-6)
    assert np.delete(result.steps, [63, 127, 191, 255]) == pytest.approx(within, abs=0.03)
    assert disagreement == pytest.approx(abs(position[63] - 63) * LSB, rel=1e-6)


def test_splice_without_a_direct_code_fails():
    boundaries = ideal_boundaries((1, 1, 1, 1))[:3]
    with pytest.raises(pi.BenchFailure, match="no direct phase"):
        pi.spliced(np.arange(256) * LSB, boundaries)


def test_linear_table_follows_the_dac_levels():
    levels = 0.28 + 2.16e-3 * np.arange(64)
    boundaries = ideal_boundaries((1, 1, 1, 1))
    table = pi.linear_table(levels, pi.direct_phases(boundaries))
    assert pi.inl.linearity(table).steps == pytest.approx(np.ones(256), abs=1e-6)
    # a repeated tap is a code that does not move; taps run backwards in even quadrants
    levels[40] = levels[39]
    steps = pi.inl.linearity(pi.linear_table(levels, pi.direct_phases(boundaries))).steps
    assert steps[64 + 39] == pytest.approx(0.0, abs=1e-6)
    assert steps[63 - 40] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(pi.BenchFailure):
        pi.linear_table(levels[:60], pi.direct_phases(boundaries))
    with pytest.raises(pi.BenchFailure, match="no direct phase"):
        pi.linear_table(levels, pi.direct_phases(boundaries[1:]))


def composite_waves(levels_of_cycle, phase_of_level, cycles):
    """Ring phase and coupler level of a sweep whose phase follows the level one cycle late."""
    points = 400
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    edge_cycle = np.minimum(((time + 0.02 * PERIOD) // PERIOD).astype(int), cycles - 1)
    level = np.array([levels_of_cycle(n) for n in range(cycles)])
    delay = phase_of_level(np.concatenate([[level[0]], level[:-1]]))
    return {"time": time, "clk_i": clock_wave(time, 0.0), "ph0": clock_wave(time, delay[edge_cycle]),
            "x0": level[cycle], "x1": level[cycle], "x2": level[cycle], "x3": level[cycle]}


def test_sweep_phase_of_a_repeated_tap(monkeypatch):
    taps = np.arange(64)
    levels = 0.28 + 2.16e-3 * taps
    levels[40] = levels[39]
    dac = pi.DacTable(levels, np.full(64, 2e3), np.full(4, 1e-13))
    slope = LSB / 2.16e-3
    up_cycles, margin = 20, 10
    low, high = levels.min() - margin * 2.16e-3, levels.max() + margin * 2.16e-3

    def level(n):
        start = 14
        if n < start:
            return low
        fraction = (n - start) / up_cycles
        return low + (high - low) * (fraction if fraction <= 1 else 2 - fraction)

    monkeypatch.setattr(pi, "SWEEP_START", 14 * PERIOD)
    waves = composite_waves(level, lambda x: 50e-12 + (x - 0.28) * slope, 14 + 2 * up_cycles)
    env = type("Environment", (), {"vdd": VDD})()
    phases, lag, spread = pi.analyse_sweep(env, 1, waves, dac)
    # quadrant 1 runs the taps forwards, so code 64 + 40 repeats code 64 + 39
    steps = np.diff(phases) / LSB
    assert steps[39] == pytest.approx(0.0, abs=0.02)
    assert steps[40] == pytest.approx(2.0, abs=0.02)
    assert np.delete(steps, [39, 40]) == pytest.approx(np.ones(61), abs=0.02)
    assert lag == pytest.approx(0.5 * (high - low) / up_cycles * slope, rel=0.05)
    assert spread < 0.05 * LSB


NETLIST = """
.subckt leaf a b vdd vss starve=2
Nwide a b vdd vdd pmos_lvt l=20n nfin=4 nf=4 $ wide
Nnarrow a b vss vss nmos_lvt l=20n nfin={starve} $ starved
.ends leaf
.subckt interpolator_core a b vdd vss
Xone a b vdd vss leaf
Xtwo a b vdd vss leaf starve=1
Cw a vss 1f
.ends interpolator_core
.subckt pi_dac a vdd vss
Nswitch a vdd vss vss nmos_lvt l=20n nfin=1
.ends pi_dac
.subckt ser4to1 a vdd vss
Nload a vdd vss vss nmos_lvt l=20n nfin=2
.ends ser4to1
"""


def test_mismatch_on_every_device_by_its_own_name():
    from writepath import mismatch

    text, shifts = mismatch.seed_netlist(NETLIST, 1)
    assert set(shifts) == {"xcore.xone.nwide", "xcore.xone.nnarrow", "xcore.xtwo.nwide", "xcore.xtwo.nnarrow",
                           "xdac.nswitch"}
    # each instance gets its own copy, the loads outside the interpolator none
    assert "leaf__xcore_xone" in text and "leaf__xcore_xtwo" in text
    assert "Nload a vdd vss vss nmos_lvt l=20n nfin=2\n" in text
    assert text.count(".subckt leaf ") == 0
    # the same seed draws the same shifts, another seed others
    assert mismatch.seed_netlist(NETLIST, 1)[1] == shifts
    assert mismatch.seed_netlist(NETLIST, 2)[1] != shifts


def test_mismatch_sigma_scales_with_the_device():
    from writepath import mismatch

    _, shifts = mismatch.seed_netlist(NETLIST, 7)
    for path, size in (("xcore.xone.nwide", 16), ("xcore.xone.nnarrow", 2), ("xcore.xtwo.nnarrow", 1),
                       ("xdac.nswitch", 1)):
        assert shifts[path] == pytest.approx(mismatch.SIGMA_VT / np.sqrt(size) * mismatch.draw(7, path))
    draws = np.array([mismatch.draw(3, f"xcore.x{k}.n") for k in range(4000)])
    assert draws.std() == pytest.approx(1.0, abs=0.05) and abs(draws.mean()) < 0.05


def test_mismatch_netlist_garbled():
    from writepath import mismatch

    with pytest.raises(mismatch.NetlistError):
        mismatch.seed_netlist(NETLIST.replace(".ends pi_dac", ""), 1)
    with pytest.raises(mismatch.NetlistError):
        mismatch.seed_netlist(NETLIST.replace("Xtwo a b vdd vss leaf", "Xtwo a b vdd vss nothing"), 1)
    with pytest.raises(mismatch.NetlistError):
        mismatch.seed_netlist(NETLIST.replace(" starve=2", ""), 1)


def test_sweep_split_where_the_level_is_highest(monkeypatch):
    """With no stop time given, the rising and falling parts are split at the highest level."""
    taps = np.arange(64)
    levels = 0.28 + 2.16e-3 * taps
    dac = pi.DacTable(levels, np.full(64, 2e3), np.full(4, 1e-13))
    slope = LSB / 2.16e-3
    up_cycles, margin = 20, 10
    low, high = levels.min() - margin * 2.16e-3, levels.max() + margin * 2.16e-3

    def level(n):
        if n < 14:
            return low
        fraction = (n - 14) / up_cycles
        return low + (high - low) * (fraction if fraction <= 1 else 2 - fraction)

    monkeypatch.setattr(pi, "SWEEP_START", 14 * PERIOD)
    waves = composite_waves(level, lambda x: 50e-12 + (x - 0.28) * slope, 14 + 2 * up_cycles)
    env = type("Environment", (), {"vdd": VDD})()
    phases, _, _ = pi.analyse_sweep(env, 1, waves, dac)
    assert np.diff(phases) / LSB == pytest.approx(np.ones(63), abs=0.02)


def test_sweep_without_a_falling_part_fails(monkeypatch):
    levels = 0.28 + 2.16e-3 * np.arange(64)
    dac = pi.DacTable(levels, np.full(64, 2e3), np.full(4, 1e-13))
    monkeypatch.setattr(pi, "SWEEP_START", 14 * PERIOD)
    waves = composite_waves(lambda n: 0.25 + 0.01 * max(n - 14, 0), lambda x: 50e-12 + x * 1e-10, 40)
    env = type("Environment", (), {"vdd": VDD})()
    with pytest.raises(pi.BenchFailure, match="too few"):
        pi.analyse_sweep(env, 1, waves, dac)


def pulse_train(time, offset, width, skip=(), extra=(), cut=None):
    """One pulse a ring cycle at offset into each cycle, 0 to VDD; cycles in skip carry none, cycles in
    extra carry a second one half a period later, and cut = (cycle, width) narrows one."""
    wave = np.zeros_like(time)
    for n in range(int(time[-1] // PERIOD) + 1):
        if n in skip:
            continue
        starts = [n * PERIOD + offset] + ([n * PERIOD + offset + PERIOD / 2] if n in extra else [])
        for start in starts:
            w = cut[1] if cut and cut[0] == n and start == n * PERIOD + offset else width
            wave[(time >= start) & (time < start + w)] = VDD
    return wave


def pulse_waves(**changes):
    time = np.linspace(0, 20 * PERIOD, 20 * 2000 + 1)
    waves = {"time": time}
    for k, name in enumerate(pi.INJECTION_NETS):
        waves[name] = pulse_train(time, (40 + 80 * k) * 1e-12, 33e-12, **changes.get(name, {}))
    edges = np.arange(1, 20) * PERIOD
    return waves, edges


def test_pulse_count_steady_train():
    waves, edges = pulse_waves()
    assert pi.pulse_count(waves, VDD, edges, 10 * PERIOD, 14 * PERIOD) == (0, 0, pytest.approx(1.0, abs=0.01),
                                                                          pytest.approx(1.0, abs=0.01))


def test_pulse_count_lost_extra_and_cut():
    waves, edges = pulse_waves(inj2={"skip": (11,)}, inj1={"extra": (12,)}, inj3={"cut": (13, 16e-12)},
                               inj0={"cut": (12, 50e-12)})
    lost, extra, narrowest, widest = pi.pulse_count(waves, VDD, edges, 10 * PERIOD, 14 * PERIOD)
    assert lost == 1 and extra == 1
    assert narrowest == pytest.approx(16 / 33, abs=0.02) and widest == pytest.approx(50 / 33, abs=0.02)
    # the same faults outside the window are not counted
    lost, extra, narrowest, widest = pi.pulse_count(waves, VDD, edges, 14 * PERIOD, 18 * PERIOD)
    assert (lost, extra) == (0, 0) and narrowest == pytest.approx(1.0, abs=0.01)
    assert widest == pytest.approx(1.0, abs=0.01)


def test_pulse_count_two_paths_lost_in_either_order():
    one, edges = pulse_waves(inj0={"skip": (11, 12)}, inj3={"skip": (12,)})
    other, _ = pulse_waves(inj3={"skip": (11, 12)}, inj0={"skip": (12,)})
    assert pi.pulse_count(one, VDD, edges, 10 * PERIOD, 14 * PERIOD)[0] == 3
    assert pi.pulse_count(other, VDD, edges, 10 * PERIOD, 14 * PERIOD)[0] == 3


def test_pulse_count_silent_path_or_missing_probe_fails():
    waves, edges = pulse_waves()
    waves["inj1"] = np.zeros_like(waves["time"])
    with pytest.raises(Exception, match="inj1"):
        pi.pulse_count(waves, VDD, edges, 10 * PERIOD, 14 * PERIOD)
    waves, edges = pulse_waves()
    del waves["inj0"]
    with pytest.raises(KeyError):
        pi.pulse_count(waves, VDD, edges, 10 * PERIOD, 14 * PERIOD)
    waves, edges = pulse_waves()
    with pytest.raises(Exception, match="no ring cycle"):
        pi.pulse_count(waves, VDD, edges, 30 * PERIOD, 34 * PERIOD)


def test_quadrant_bits_change_one_at_a_time():
    from writepath import codes
    bits = [codes.quadrant_bits(quad) for quad in range(4)]
    assert bits == [(0, 0), (1, 0), (1, 1), (0, 1)]
    for quad in range(4):
        following = bits[(quad + 1) % 4]
        assert sum(a != b for a, b in zip(bits[quad], following)) == 1
    with pytest.raises(ValueError):
        codes.quadrant_bits(4)


def test_curvature_is_the_bend_between_the_quadrant_ends():
    levels = 0.28 + 2.16e-3 * np.arange(64)
    ideal = np.arange(256) * LSB
    step = np.arange(256) % 64
    bend = 0.5 * LSB * step * (63 - step) / 31.5 ** 2
    assert pi.curvature(ideal, levels) == pytest.approx(np.zeros(256), abs=1e-18)
    assert pi.curvature(ideal + bend, levels) == pytest.approx(bend, abs=1e-18)
    assert pi.curvature(ideal - bend, levels) == pytest.approx(-bend, abs=1e-18)


def test_settled_after_counts_the_cycles_to_half_a_percent():
    n = np.arange(14)
    # a step of 2 mV decaying by 0.5 a cycle: 0.5 % of it is reached after log(0.005)/log(0.5) = 7.6 cycles
    levels = 0.30 + 2e-3 - 2e-3 * 0.5 ** (n + 1)
    assert pi.settled_after(levels, 0.30) == 7.0
    assert pi.settled_after(0.30 - (levels - 0.30), 0.30) == 7.0
    slow = 0.30 + 2e-3 - 2e-3 * 0.7 ** (n + 1)
    assert pi.settled_after(slow, 0.30) > 10
    assert pi.settled_after(np.full(8, 0.302), 0.30) == 0.0
    with pytest.raises(ValueError):
        pi.settled_after([0.3, 0.301, np.nan, 0.302, 0.302, 0.302], 0.30)


def crossing_waves(phase_at):
    """clk_i, ph0 at a phase that is a function of time, and steady pulses on the four injection paths,
    over a boundary deck without its step."""
    _, stop, _ = pi.boundary_times()
    cycles = int(np.ceil(stop / PERIOD))
    time = np.linspace(0, cycles * PERIOD, cycles * 800 + 1)
    delays = np.array([phase_at(t) for t in np.floor(time / PERIOD) * PERIOD])
    waves = {"time": time, "clk_i": clock_wave(time, 0.0), "ph0": clock_wave(time, delays)}
    for k, name in enumerate(pi.INJECTION_NETS):
        waves[name] = pulse_train(time, (40 + 80 * k) * 1e-12, 33e-12)
    return waves


def test_crossing_reads_the_boundary_step_either_way():
    from writepath import mismatch
    at = pi.boundary_times()[0]
    for step in (3.0, -0.5):
        waves = crossing_waves(lambda t: 60e-12 + (step * LSB if t >= at else 0.0))
        result = pi.analyse_crossing(waves, VDD, 2)
        assert result.step_lsb == pytest.approx(step, abs=0.02)
        assert result.codes == (191, 192) and result.pulses[:2] == (0, 0)
        assert max(result.residuals.values()) < 0.02


def test_crossing_flags_a_hold_still_moving():
    from writepath import mismatch
    at = pi.boundary_times()[0]
    # a drift of 0.05 LSB a cycle through the first hold's window, none after the boundary
    waves = crossing_waves(lambda t: 60e-12 + 0.05 * LSB * min(max(t - (at - 10 * PERIOD), 0.0), 10 * PERIOD) / PERIOD)
    result = pi.analyse_crossing(waves, VDD, 0)
    assert result.residuals["first"] > 0.3 and result.residuals["boundary"] < 0.05
    assert pi.hold_check([result])[:2] == (pytest.approx(result.residuals["first"]), "first")


def test_crossing_of_a_short_run_fails():
    from writepath import mismatch
    waves = crossing_waves(lambda t: 60e-12)
    at = pi.boundary_times()[0]
    short = {name: wave[waves["time"] < at + 3 * PERIOD] for name, wave in waves.items()}
    with pytest.raises(Exception, match="too few ring cycles"):
        pi.analyse_crossing(short, VDD, 1)


def test_mirrored_curvature_repeats_quadrants_0_and_1():
    from writepath import mismatch
    levels = 0.28 + 2.16e-3 * np.arange(64)
    step = np.arange(128) % 64
    bend = np.where(np.arange(128) < 64, 0.5, -0.3) * LSB * step * (63 - step) / 31.5 ** 2
    phases = np.arange(128) * LSB + bend
    curve = mismatch.mirrored_curvature(phases, levels)
    assert curve[:128] == pytest.approx(bend, abs=1e-18)
    assert curve[128:] == pytest.approx(bend, abs=1e-18)
    with pytest.raises(ValueError):
        mismatch.mirrored_curvature(phases[:64], levels)
