import numpy as np
import pytest

from writepath import pi_model
from writepath.pi_model import LSB, PERIOD, DelayFit, ModelError, Pieces

POINTS = 2000
AMPLITUDE = 0.15
RATIO = 0.95
THRESHOLD = 0.35


def triangle(points=POINTS, delay=0.0):
    """k times a triangle ramp of AMPLITUDE about its mean: -A at delay, +A half a period later."""
    t = (np.arange(points) / points * PERIOD - delay) % PERIOD
    rising = t < PERIOD / 2
    ramp = np.where(rising, -AMPLITUDE + 4 * AMPLITUDE * t / PERIOD, 3 * AMPLITUDE - 4 * AMPLITUDE * t / PERIOD)
    return RATIO * ramp


def ideal_pieces(offsets=(0.0, 0.0), delay=DelayFit(0.0, 0.0), skewed=False):
    """Four quadrature triangles and a DAC whose 63-code span is a quarter period less one step, so every
    code is one LSB after the one before."""
    scale = RATIO * AMPLITUDE
    step = scale / 64
    low = THRESHOLD - scale * (0.5 - 1 / 128)
    levels = low + step * np.arange(64)
    waves = np.array([triangle(delay=c * PERIOD / 4 + (2e-12 if skewed and c == 1 else 0.0)) for c in range(4)])
    return Pieces(held_levels=np.array([levels[0], levels[-1]]), waves=np.array([waves, waves]),
                  dac_levels=levels, threshold=THRESHOLD, rising_delay=delay, falling_delay=delay,
                  offsets=offsets)


def steps_lsb(table):
    return pi_model.wrap(np.roll(table, -1) - table) / LSB


def test_crossing_on_ideal_triangle():
    wave = triangle()
    level = 0.5 * RATIO * AMPLITUDE
    time, slope = pi_model.periodic_crossing(wave, level, rising=True)
    assert time == pytest.approx(0.75 * PERIOD / 2, abs=1e-15)
    assert slope == pytest.approx(4 * RATIO * AMPLITUDE / PERIOD, rel=1e-6)
    time, slope = pi_model.periodic_crossing(wave, level, rising=False)
    assert time == pytest.approx(PERIOD / 2 + 0.25 * PERIOD / 2, abs=1e-15)
    assert slope == pytest.approx(-4 * RATIO * AMPLITUDE / PERIOD, rel=1e-6)


def test_ideal_table_steps_one_lsb_everywhere():
    table = pi_model.table(ideal_pieces())
    assert np.allclose(steps_lsb(table), 1.0, atol=1e-6)
    # code 0 fires on the rising segment at the highest tap, just past the middle of the segment's first half
    assert table[0] == pytest.approx(PERIOD / 4 * (0.5 + 1 / 128), abs=1e-15)


def test_odd_quadrants_use_the_falling_segment():
    pieces = ideal_pieces()
    time, _ = pi_model.crossing(pieces, 0, float(pieces.dac_levels[0]), rising=False)
    # code 64 is tap 0 of quadrant 1: comparator 0 falls through the level and drives node 1
    assert pi_model.raw_phase(pieces, 64) == pytest.approx(time - PERIOD / 4, abs=1e-15)
    assert time > PERIOD / 2


def test_offsets_move_boundaries_with_their_sign():
    table = pi_model.table(ideal_pieces(offsets=(0.0, 2 * LSB)))
    steps = pi_model.boundary_steps(table)
    assert steps == pytest.approx((3.0, -1.0, 3.0, -1.0), abs=1e-6)


def test_slow_comparator_delay_is_common():
    slope = 4 * RATIO * AMPLITUDE / PERIOD
    table = pi_model.table(ideal_pieces(delay=DelayFit(5e-12, 1e-3 * slope * 1e-12)))
    reference = pi_model.table(ideal_pieces())
    assert np.allclose(pi_model.wrap(table - reference), 5e-12 + 1e-15, atol=1e-17)


def test_skewed_comparator_moves_the_mean():
    table = pi_model.table(ideal_pieces(skewed=True))
    reference = pi_model.table(ideal_pieces())
    assert np.allclose(pi_model.wrap(table - reference), 0.5e-12, atol=1e-16)


def test_upside_down_ramp_moves_every_code_half_a_period():
    pieces = ideal_pieces()
    flipped = Pieces(**{**pieces.__dict__, "waves": -pieces.waves})
    shift = pi_model.wrap(pi_model.table(flipped) - pi_model.table(pieces) - PERIOD / 2)
    assert np.allclose(shift, 0.0, atol=1e-15)


def test_swapped_dac_direction_fails():
    pieces = ideal_pieces()
    swapped = Pieces(**{**pieces.__dict__, "dac_levels": pieces.dac_levels[::-1]})
    with pytest.raises(ModelError):
        pi_model.table(swapped)


def test_level_outside_held_levels_raises():
    pieces = ideal_pieces()
    with pytest.raises(ModelError):
        pi_model.crossing(pieces, 0, float(pieces.dac_levels[-1]) + 0.01, rising=True)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "double"])
def test_garbled_wave_raises(garble):
    wave = triangle()
    if garble == "nan":
        wave[10] = np.nan
    elif garble == "short":
        wave = wave[:4]
    elif garble == "flat":
        wave = np.zeros_like(wave)
    else:
        wave = np.concatenate([wave[::2], wave[::2]])
    with pytest.raises(ModelError):
        pi_model.periodic_crossing(wave, 0.01, rising=True)


def test_garbled_dac_table_raises():
    pieces = ideal_pieces()
    for levels in (pieces.dac_levels[:10], np.full(64, np.nan)):
        with pytest.raises(ModelError):
            pi_model.table(Pieces(**{**pieces.__dict__, "dac_levels": levels}))
    with pytest.raises(ModelError):
        pi_model.table(Pieces(**{**pieces.__dict__, "offsets": (0.0,)}))


def test_compare_known_difference():
    measured = (np.arange(256) * LSB + 7e-12) % PERIOD
    bump = np.zeros(256)
    bump[100] = 2 * LSB
    model = (measured + 30e-12 + bump) % PERIOD
    result = pi_model.compare(model, measured)
    mean = 2 / 256
    assert result.max_diff_lsb == pytest.approx(2 - mean, abs=1e-9)
    assert result.rms_diff_lsb == pytest.approx(np.sqrt(((2 - mean) ** 2 + 255 * mean ** 2) / 256), abs=1e-9)
    assert result.boundary_steps_lsb == pytest.approx((1, 1, 1, 1), abs=1e-9)
    # the same two tables swapped give the same sizes
    swapped = pi_model.compare(measured, model)
    assert swapped.max_diff_lsb == pytest.approx(result.max_diff_lsb, abs=1e-9)


def test_compare_boundary_steps_keep_their_sign():
    table = np.arange(256) * LSB
    table[64:128] += 3 * LSB
    steps = pi_model.compare(table % PERIOD, np.arange(256) * LSB).boundary_steps_lsb
    assert steps == pytest.approx((4, -2, 1, 1), abs=1e-9)


@pytest.mark.parametrize("bad", [np.zeros(255), np.full(256, np.nan), None, "table"])
def test_compare_garbled_table_raises(bad):
    with pytest.raises(ModelError):
        pi_model.compare(bad, np.zeros(256))


def test_delay_fit_recovers_known_law():
    slopes = np.array([1.0e9, 1.5e9, 2.0e9, 3.0e9])
    fit = pi_model.fit_delay(slopes, 10e-12 + 4e-3 / slopes)
    assert fit.intercept == pytest.approx(10e-12, rel=1e-6)
    assert fit.coefficient == pytest.approx(4e-3, rel=1e-6)
    with pytest.raises(ModelError):
        pi_model.fit_delay([1e9], [1e-12])
    with pytest.raises(ModelError):
        fit(0.0)


def test_threshold_level_known_trip():
    x = np.linspace(0.31, 0.39, 801)
    low = np.where(x < 0.3512, 0.7, 0.0)
    high = 0.7 - low
    waves = {"x": x, "pwm_low": low, "pwm_high": high, "vth_ctl_p": 0.3 + 0 * x, "vth_ctl_n": 0.4 + 0 * x}
    level, spread, controls = pi_model.threshold_level(waves, 0.7)
    assert level == pytest.approx(0.3512, abs=1e-4)
    assert controls == pytest.approx((0.3, 0.4))
    with pytest.raises(ModelError):
        pi_model.threshold_level({**waves, "pwm_low": np.zeros_like(x)}, 0.7)


def test_skew_drifts_known_answer():
    base = ideal_pieces()
    warm = ideal_pieces()
    # a threshold half a picosecond of ramp higher at one point moves the rising crossings later and the
    # falling ones earlier
    warm.threshold += 0.5e-12 * 4 * RATIO * AMPLITUDE / PERIOD
    levels = {tap: float(base.dac_levels[tap]) for tap in (0, 31, 63)}
    drifts = pi_model.skew_drifts([(base, levels), (warm, levels)])
    assert drifts[63] == pytest.approx(0.0, abs=1e-16)
    assert drifts[127] == pytest.approx(1e-12, abs=1e-16)
    # code 32's tap a step lower at one point, whichever comes first
    moved = {**levels, 31: float(base.dac_levels[30])}
    for order in ((base, levels), (base, moved)), ((base, moved), (base, levels)):
        assert pi_model.skew_drifts(list(order))[63] == pytest.approx(LSB, rel=1e-6)
    with pytest.raises(ModelError):
        pi_model.skew_drifts([(base, levels)])
    with pytest.raises(ModelError):
        pi_model.skew_drifts([(base, levels), (warm, {0: levels[0], 31: levels[31]})])


def test_ring_offsets_known_places():
    time = np.linspace(0, 10 * PERIOD, 20001)
    late = np.array([0.0, -0.8e-12, -1.85e-12, 0.0])

    def square(delay):
        into = (time - delay + 5e-12) % PERIOD
        return 0.7 * (np.clip(into / 10e-12, 0, 1) - np.clip((into - PERIOD / 2) / 10e-12, 0, 1))

    waves = {"time": time, **{name: square(k * PERIOD / 4 + late[k]) for k, name in enumerate(pi_model.RING_PHASES)}}
    offsets = pi_model.ring_offsets(waves, 0.7, PERIOD)
    assert offsets == pytest.approx(late - late.mean(), abs=0.02e-12)
    waves["ph90"] = square(PERIOD / 2)
    with pytest.raises(ModelError):
        pi_model.ring_offsets(waves, 0.7, PERIOD)


def block_waves(delay, after_falling, cycles=6, step=0.25e-12):
    """Comparator inputs on quadrature triangles about a DAC level, and pwm rising delay after the input
    crosses the threshold rising, or falling where after_falling."""
    time = np.arange(0, cycles * PERIOD, step)
    dac = 0.34
    waves = {"time": time, "dac": np.full(time.size, dac), "clk_i": 0.7 * ((time % PERIOD) < PERIOD / 2)}
    for k in range(4):
        phase = (time - k * PERIOD / 4) % PERIOD
        waves[f"x{k}"] = dac + np.interp(phase, np.arange(POINTS) / POINTS * PERIOD, triangle())
        level = THRESHOLD - dac
        # the rising crossing of the triangle at level, then the pwm edge delay later, high for a quarter
        crossing = (level / (RATIO * AMPLITUDE) + 1) * PERIOD / 4
        if after_falling:
            crossing = PERIOD / 2 + (1 - level / (RATIO * AMPLITUDE)) * PERIOD / 4
        into = (phase - crossing - delay + 2e-12) % PERIOD
        waves[f"pwm{k}"] = 0.7 * (np.clip(into / 4e-12, 0, 1) - np.clip((into - PERIOD / 4) / 4e-12, 0, 1))
    return waves


@pytest.mark.parametrize("after_falling, delay", [(False, 30e-12), (True, 22e-12)])
def test_comparator_delays_known_answer(after_falling, delay):
    waves = block_waves(delay, after_falling)
    kinds, slopes, delays = pi_model.comparator_delays(waves["time"], waves, THRESHOLD, PERIOD, 5 * PERIOD, 0.7)
    assert kinds.size >= 12
    assert np.all(kinds == (not after_falling))
    assert np.allclose(delays, delay, atol=0.05e-12)
    sign = -1 if after_falling else 1
    assert np.allclose(slopes, sign * 4 * RATIO * AMPLITUDE / PERIOD, rtol=1e-3)


def test_fold_known_wave():
    time = np.linspace(0, 4 * PERIOD, 4001)
    edges = np.arange(5) * PERIOD
    folded = pi_model.fold(time, np.sin(2 * np.pi * time / PERIOD), edges, points=8)
    assert np.allclose(folded, np.sin(2 * np.pi * np.arange(8) / 8), atol=1e-4)
    with pytest.raises(ModelError):
        pi_model.fold(time, time, edges[:1])


def test_pulse_delay_known_and_missing():
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    waves = {"time": time}
    for k in range(4):
        into = (time - 40e-12 - k * PERIOD / 4) % PERIOD
        waves[f"pwm{k}"] = 0.7 * (np.clip(into / 4e-12, 0, 1) - np.clip((into - PERIOD / 2) / 4e-12, 0, 1))
        into = (into - (9e-12 + 1e-12 * k)) % PERIOD
        waves[f"pulse{k}"] = 0.7 * (np.clip(into / 4e-12, 0, 1) - np.clip((into - 30e-12) / 4e-12, 0, 1))
    # the median of 9, 10, 11 and 12 ps over every cycle
    assert pi_model.pulse_delay(waves, 0.7, PERIOD) == pytest.approx(10.5e-12, abs=0.05e-12)
    for k in range(4):
        waves[f"pulse{k}"] = np.zeros_like(time)
    with pytest.raises(ModelError):
        pi_model.pulse_delay(waves, 0.7, PERIOD)


def test_settled_phase_known_decay():
    n = np.arange(pi_model.INJECTION_CYCLES)
    phases = 50e-12 + 2e-12 * 0.3 ** n
    phase, remaining = pi_model.settled_phase(phases)
    assert phase == pytest.approx(50e-12, abs=0.01e-12)
    assert remaining < 0.01
    with pytest.raises(ModelError):
        pi_model.settled_phase(phases[:3])


def test_crossing_read_ahead_of_the_comparator_kick():
    pieces = ideal_pieces()
    low, high = float(pieces.dac_levels[0]), float(pieces.dac_levels[-1])
    clean = triangle()
    # the higher level's comparator fires first on the rising segment and kicks its input 5 mV up from then on
    own, _ = pi_model.periodic_crossing(clean, THRESHOLD - high, rising=True)
    time = np.arange(POINTS) / POINTS * PERIOD
    kicked = clean + 0.005 * ((time > own + 1e-12) & (time < PERIOD / 2))
    waves = np.array([[clean] * 4, [kicked] * 4])
    pieces = Pieces(**{**pieces.__dict__, "held_levels": np.array([low, high]), "waves": waves})
    middle = float(pieces.dac_levels[31])
    expected, _ = pi_model.periodic_crossing(clean, THRESHOLD - middle, rising=True)
    assert pi_model.crossing(pieces, 0, middle, rising=True)[0] == pytest.approx(expected, abs=1e-15)
    # both held levels keep their own crossings
    assert pi_model.crossing(pieces, 0, high, rising=True)[0] == pytest.approx(own, abs=1e-15)
    # the same waves in the other order give the same answer
    swapped = Pieces(**{**pieces.__dict__, "held_levels": pieces.held_levels[::-1], "waves": waves[::-1]})
    assert pi_model.crossing(swapped, 0, middle, rising=True)[0] == pytest.approx(expected, abs=1e-15)
