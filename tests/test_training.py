import numpy as np
import pytest

from writepath import training
from writepath.training import (CLEARANCE, CODES, HOT, LSB, PERIOD, QUADRANT, UI, Lane, PhaseTable,
                                TrainingError, boundary_distance, plot_training, ramp, sweep, train_byte)

PS = 1e-12
HALF_WIDTH = 32 * PS
INTERVAL = HOT / training.INTERVALS


def ideal(offset=0.0):
    return (offset + np.arange(CODES) * LSB) % PERIOD


def stepped(boundary_lsb):
    """Every quadrant boundary steps boundary_lsb, the codes within a quadrant share the rest of the turn."""
    within = (CODES - 4 * boundary_lsb) / (CODES - 4)
    quadrant, code = np.divmod(np.arange(CODES), QUADRANT)
    return quadrant * (63 * within + boundary_lsb) * LSB + code * within * LSB


def box(skew, half=HALF_WIDTH):
    return Lane(skew, passes=lambda offset: abs(offset) < half,
                margin=lambda offset: (half + offset, half - offset))


def uneven(skew, setup, hold, half=30 * PS):
    """A pass window wider than the margin contour, and a contour off centre in the window."""
    return Lane(skew, passes=lambda offset: abs(offset) < half,
                margin=lambda offset: (setup + offset, hold - offset))


def no_drift(temperature):
    return 0.0


def slope(lsb_per_interval):
    return lambda temperature: lsb_per_interval * LSB * temperature / INTERVAL


def window(centre_position, half_codes):
    return lambda position: abs(position - centre_position) <= half_codes


# sweep of one lane

def test_known_window_is_centred_and_walked():
    result = sweep(window(150, 19), start=40)
    assert (result.first, result.last) == (131, 169)
    assert (result.code, result.turn) == (150, 0)
    # 320 coarse, back from 360 to 172, three single steps, on to 132, two single steps, then to 150
    assert result.steps == 320 + 188 + 3 + 37 + 2 + 20
    coarse = [position for position, _ in result.trace[:81]]
    assert coarse == list(range(40, 361, 4))


def test_window_even_in_length_is_centred_within_a_code():
    result = sweep(lambda position: 131 <= position <= 170, start=20)
    assert (result.first, result.last) == (131, 170)
    assert abs(result.position - 150.5) <= 0.5


def test_widest_window_is_taken():
    for glitch in (60, 240):
        result = sweep(lambda position: position == glitch or abs(position - 150) <= 19, start=40)
        assert (result.first, result.last, result.position) == (131, 169, 150)


def check_carry(passes_at, start, expected_position):
    result = sweep(passes_at, start)
    assert result.position == expected_position
    assert (result.turn, result.code) == divmod(expected_position, CODES)


def test_window_across_255_is_found_whole_and_centred_with_its_carry():
    check_carry(window(256, 23), start=150, expected_position=256)
    result = sweep(window(256, 23), start=150)
    assert (result.first, result.last) == (233, 279)
    assert (result.code, result.turn) == (0, 1)
    check_carry(window(254, 23), start=150, expected_position=254)
    check_carry(window(-3, 20), start=-150, expected_position=-3)


def centre_of_codes(first, last):
    turn = first // CODES
    return turn * CODES + (first % CODES + last % CODES) // 2


def centre_dropping_carry_out(first, last):
    turn = first // CODES
    return turn * CODES + ((first % CODES + last % CODES) % CODES) // 2


@pytest.mark.parametrize("fault", [centre_of_codes, centre_dropping_carry_out])
def test_centre_without_its_carry_is_caught(monkeypatch, fault):
    monkeypatch.setattr(training, "centre", fault)
    with pytest.raises(AssertionError):
        check_carry(window(256, 23), start=150, expected_position=256)
    with pytest.raises(AssertionError):
        check_carry(window(258, 23), start=150, expected_position=258)


def test_window_at_the_sweep_end_is_refused():
    with pytest.raises(TrainingError, match="past the end"):
        sweep(window(360, 20), start=40)
    with pytest.raises(TrainingError, match="no passing"):
        sweep(lambda position: False, start=0)
    with pytest.raises(TrainingError, match="inside a window"):
        sweep(window(10, 20), start=0)


# training of the byte

def test_byte_lanes_centre_on_their_skews():
    skews = [0, 3, -4, 7, -2, 5, 1, -6]
    result = train_byte([box(skew * LSB) for skew in skews], PhaseTable.held(ideal()), no_drift,
                        dqs_code=100, temperature=25)
    for skew, lane in zip(skews, result.lanes):
        assert lane.position == result.dqs_code - skew
        assert lane.offset == pytest.approx(0, abs=1e-15)
        assert lane.distance >= CLEARANCE and lane.clear
    assert QUADRANT <= result.dqs_code < 2 * QUADRANT


def test_byte_window_across_the_turn_keeps_its_carry():
    lanes = [box((8 + extra) * LSB) for extra in range(8)]
    result = train_byte(lanes, PhaseTable.held(ideal()), no_drift, dqs_code=8, temperature=0)
    first = result.lanes[0].sweeps[0]
    assert first.first < 0 <= first.last
    assert first.position == 0
    assert result.lanes[7].sweeps[0].position == -7
    assert (result.lanes[7].sweeps[0].turn, result.lanes[7].sweeps[0].code) == (-1, 249)


def lanes_at(centres, dqs_code, table):
    """Lanes whose eyes centre on the given DQ codes against a DQS code, read from a table."""
    phases = training.unwrapped(table)
    return [box(phases[dqs_code] - phases[code]) for code in centres]


def test_dqs_walk_moves_a_boundary_lane_clear():
    table = stepped(5)
    centres = [62, 48, 44, 40, 38, 52, 45, 50]
    result = train_byte(lanes_at(centres, 40, table), PhaseTable.held(table), no_drift,
                        dqs_code=40, temperature=0)
    before = result.lanes[0].sweeps[0]
    assert before.first <= 63 < before.last
    assert boundary_distance(before.position) < CLEARANCE
    assert result.dqs_code != 40 and 0 <= result.dqs_code < QUADRANT
    assert result.dqs_steps == abs(result.dqs_code - 40)
    for lane in result.lanes:
        assert len(lane.sweeps) == 2
        assert lane.clear
        # a clear centre can still have a boundary inside its window, which the offset carries; what is
        # left is the edges' own rounding, up to half the boundary step where an edge sits on it
        assert abs(lane.offset + lane.centring_error) <= 0.5 * 5 * LSB


def test_dqs_walk_stays_in_its_quadrant():
    # walking down 24 codes would centre the lanes as well, but takes DQS out of quadrant 0
    table = ideal()
    result = train_byte(lanes_at([50, 52, 54, 56, 58, 60, 55, 53], 3, table), PhaseTable.held(table),
                        no_drift, dqs_code=3, temperature=0)
    assert 0 <= result.dqs_code < QUADRANT
    assert all(lane.clear for lane in result.lanes)
    assert all(QUADRANT <= lane.code < 2 * QUADRANT for lane in result.lanes)


def test_lane_left_on_a_boundary_books_half_the_step():
    boundary_lsb = 5
    within = (CODES - 4 * boundary_lsb) / (CODES - 4)
    table = stepped(boundary_lsb)
    centres = [10, 20, 30, 40, 50, 60, 70, 80]
    result = train_byte(lanes_at(centres, 40, table), PhaseTable.held(table), no_drift,
                        dqs_code=40, temperature=0)
    left = [lane for lane in result.lanes if not lane.clear]
    assert 0 < len(left) < 8
    for lane in left:
        boundary = training.nearest_boundary(lane.position)
        assert lane.sweep.first <= boundary < lane.sweep.last
        assert lane.boundary_step == pytest.approx(boundary_lsb * LSB, rel=1e-9)
        error = lane.centring_error / LSB
        assert (boundary_lsb - within) / 2 - 1e-6 <= abs(error) <= boundary_lsb / 2 + 1e-6
        assert (error > 0) == (lane.position > boundary)
    for lane in result.lanes:
        if lane.clear and not lane.sweep.first <= training.nearest_boundary(lane.position) < lane.sweep.last:
            assert abs(lane.centring_error) <= 0.5 * LSB


def test_dqs_walk_clears_the_most_lanes():
    table = ideal()
    # lanes 16 codes apart: every walk leaves one pair within 8 codes of a boundary
    centres = [0, 16, 32, 48, 64, 80, 96, 112]
    result = train_byte(lanes_at(centres, 56, table), PhaseTable.held(table), no_drift,
                        dqs_code=56, temperature=0)
    assert sum(lane.clear for lane in result.lanes) == 6
    # lanes in two quadrants are each cleared of their own boundaries
    centres = [5, 30, 32, 34, 36, 38, 40, 70]
    result = train_byte(lanes_at(centres, 30, table), PhaseTable.held(table), no_drift,
                        dqs_code=30, temperature=0)
    assert all(lane.clear for lane in result.lanes)
    assert 2 <= result.dqs_code - 30 <= 15


# temperature tables

def test_phase_interpolated_between_cold_and_hot():
    table = PhaseTable(ideal(), ideal(10 * PS))
    assert table.phase(5, 0) == pytest.approx(5 * LSB, abs=1e-18)
    assert table.phase(5, 52.5) == pytest.approx(5 * LSB + 5 * PS, abs=1e-18)
    assert table.phase(5, 105) == pytest.approx(5 * LSB + 10 * PS, abs=1e-18)
    assert table.phase(5 + 2 * CODES, 105) == pytest.approx(5 * LSB + 10 * PS + 2 * PERIOD, abs=1e-18)
    # a hot table that wraps below zero moves the phase back, not forward by nearly a turn
    back = PhaseTable(ideal(), ideal(-3 * PS))
    assert back.phase(0, 105) - back.phase(0, 0) == pytest.approx(-3 * PS, abs=1e-18)
    assert back.position_at(back.phase(300, 70), 70) == 300


# temperature ramp

def test_ramp_without_drift_keeps_the_trained_margin():
    skews = [0, 0.3, -0.2, 0.45, 0.1, -0.4, 0.25, 0.0]
    lanes = [box(skew * LSB) for skew in skews]
    result = ramp(lanes, PhaseTable.held(ideal()), no_drift, dqs_code=32)
    for direction in (result.rising, result.falling):
        trained = np.array([2 * min(lane.margins(each.offset)) / UI
                            for lane, each in zip(lanes, direction.training.lanes)])
        assert direction.lane_margins == pytest.approx(trained, abs=1e-12)
        assert len(direction.points) == training.INTERVALS + 1
    # the 0.45 LSB lane has a window of 50 codes whose centre rounds down, 0.55 LSB off
    assert result.margin == pytest.approx(2 * (HALF_WIDTH - 0.55 * LSB) / UI, abs=1e-9)


def test_drift_faster_than_a_step_loses_the_lag():
    # 1.25 LSB an interval against one step of retracking: 64 x 1.25 - 63 = 17 LSB behind at the end
    lanes = [box(0.0) for _ in range(8)]
    result = ramp(lanes, PhaseTable.held(ideal()), slope(1.25), dqs_code=32)
    expected = (2 * HALF_WIDTH - 2 * 17 * LSB) / UI
    assert result.rising.margin == pytest.approx(expected, abs=1e-9)
    assert result.falling.margin == pytest.approx(expected, abs=1e-9)
    assert result.margin == pytest.approx(expected, abs=1e-9)
    assert result.rising.points[-1].offsets[0] == pytest.approx(-17 * LSB, abs=1e-15)
    assert result.falling.points[-1].offsets[0] == pytest.approx(17 * LSB, abs=1e-15)
    moved = result.rising.points[-1].positions[0] - result.rising.points[0].positions[0]
    assert moved == -63


def test_drift_slower_than_a_step_is_tracked():
    lanes = [box(0.0) for _ in range(8)]
    result = ramp(lanes, PhaseTable.held(ideal()), slope(0.5), dqs_code=32)
    # one interval's drift and half a code of rounding
    lag = (0.5 + 0.5 + 1e-6) * LSB
    assert result.margin >= (2 * HALF_WIDTH - 2 * lag) / UI
    for direction, sign in ((result.rising, -1), (result.falling, 1)):
        moved = direction.points[-1].positions[0] - direction.points[0].positions[0]
        assert abs(moved - sign * 32) <= 1
        assert max(abs(offset) for point in direction.points for offset in point.offsets) <= lag


@pytest.mark.parametrize("setup, hold, worse", [(20 * PS, 25 * PS, "rising"), (25 * PS, 20 * PS, "falling")])
def test_worse_direction_is_taken(setup, hold, worse):
    # 1.125 LSB an interval leaves 9 LSB of lag, late on the rising ramp and early on the falling one
    lag = 9 * LSB
    lanes = [uneven(0.0, setup, hold) for _ in range(8)]
    result = ramp(lanes, PhaseTable.held(ideal()), slope(1.125), dqs_code=32)
    rising = 2 * min(setup - lag, hold + lag) / UI
    falling = 2 * min(setup + lag, hold - lag) / UI
    assert result.rising.margin == pytest.approx(rising, abs=1e-9)
    assert result.falling.margin == pytest.approx(falling, abs=1e-9)
    assert result.margin == pytest.approx(min(rising, falling), abs=1e-9)
    assert result.worst == worse


def test_worst_of_both_directions_per_lane():
    lanes = [uneven(0.0, 20 * PS, 25 * PS) for _ in range(4)] + [uneven(0.0, 25 * PS, 20 * PS) for _ in range(4)]
    result = ramp(lanes, PhaseTable.held(ideal()), slope(1.125), dqs_code=32)
    lag = 9 * LSB
    short, long = 2 * (20 * PS - lag) / UI, 2 * (20 * PS + lag) / UI
    assert result.rising.lane_margins[:4] == pytest.approx([short] * 4, abs=1e-9)
    assert result.rising.lane_margins[4:] == pytest.approx([2 * (25 * PS - lag) / UI] * 4, abs=1e-9)
    assert result.falling.lane_margins[:4] == pytest.approx([2 * (25 * PS - lag) / UI] * 4, abs=1e-9)
    assert result.lane_margins == pytest.approx([short] * 8, abs=1e-9)
    assert long > short


def test_retracking_near_a_boundary_takes_its_step():
    boundary_lsb = 13
    within = (CODES - 4 * boundary_lsb) / (CODES - 4)
    lanes = [box(0.0) for _ in range(8)]
    flat = ramp(lanes, PhaseTable.held(stepped(1)), slope(0.5), dqs_code=32)
    result = ramp(lanes, PhaseTable.held(stepped(boundary_lsb)), slope(0.5), dqs_code=32)
    crossed = []
    for direction in (result.rising, result.falling):
        positions = [point.positions[0] for point in direction.points]
        crossed += [abs(after - before) for before, after in zip(positions, positions[1:])
                    if after // QUADRANT != before // QUADRANT]
    assert crossed and set(crossed) == {1}
    # once the 13 LSB step is inside the window, its code-space centre sits about half the excess off
    loss = (flat.margin - result.margin) * UI / LSB
    assert boundary_lsb - within - 1 <= loss <= boundary_lsb - within + 1


# garbled input

@pytest.mark.parametrize("table", [
    np.full(CODES, np.nan),
    np.where(np.arange(CODES) == 7, np.nan, ideal()),
    ideal()[:255],
    ideal() * 1e12,
    None,
    "table",
])
def test_garbled_table_raises(table):
    with pytest.raises(TrainingError):
        PhaseTable.held(table)


def test_garbled_lane_raises():
    with pytest.raises(TrainingError):
        Lane(0.0, passes=0.5, margin=lambda offset: (1, 1))
    with pytest.raises(TrainingError):
        Lane(0.0, passes=lambda offset: True, margin=None)
    with pytest.raises(TrainingError):
        Lane(float("nan"), passes=lambda offset: True, margin=lambda offset: (1, 1))
    with pytest.raises(TrainingError):
        Lane("1e-12", passes=lambda offset: True, margin=lambda offset: (1, 1))


def test_garbled_answers_raise():
    table = PhaseTable.held(ideal())
    lanes = [box(0.0) for _ in range(8)]
    with pytest.raises(TrainingError):
        train_byte(lanes[:7], table, no_drift, 32, 0)
    with pytest.raises(TrainingError):
        train_byte(lanes, ideal(), no_drift, 32, 0)
    with pytest.raises(TrainingError):
        train_byte(lanes, table, no_drift, 256, 0)
    with pytest.raises(TrainingError):
        train_byte(lanes, table, no_drift, 32, 130)
    with pytest.raises(TrainingError):
        train_byte(lanes, table, lambda temperature: float("nan"), 32, 0)
    silent = [Lane(0.0, passes=lambda offset: None, margin=lambda offset: (1, 1))] * 8
    with pytest.raises(TrainingError):
        train_byte(silent, table, no_drift, 32, 0)
    broken = [Lane(0.0, passes=lambda offset: abs(offset) < HALF_WIDTH,
                   margin=lambda offset: (float("nan"), 1e-12))] * 8
    with pytest.raises(TrainingError):
        ramp(broken, table, no_drift, 32)
    single = [Lane(0.0, passes=lambda offset: abs(offset) < HALF_WIDTH, margin=lambda offset: 1e-12)] * 8
    with pytest.raises(TrainingError):
        ramp(single, table, no_drift, 32)
    with pytest.raises(TrainingError):
        ramp(lanes, table, no_drift, 32, intervals=0)
    with pytest.raises(TrainingError):
        sweep(None, 0)


@pytest.mark.parametrize("drift", [
    None,
    "drift",
    1e-12,
    [[0, 0], [50, np.nan], [105, 0]],
    [[0, 0], [50, 1e-12]],
    [[105, 0], [0, 1e-12]],
    [0, 1e-12, 2e-12],
])
def test_garbled_drift_raises(drift):
    with pytest.raises(TrainingError):
        ramp([box(0.0) for _ in range(8)], PhaseTable.held(ideal()), drift, 32)


def test_drift_table_is_interpolated():
    table = [[0, 0.0], [105, 64 * 1.25 * LSB]]
    from_table = ramp([box(0.0) for _ in range(8)], PhaseTable.held(ideal()), table, 32)
    assert from_table.margin == pytest.approx((2 * HALF_WIDTH - 2 * 17 * LSB) / UI, abs=1e-9)


def test_plot_names_the_run(tmp_path):
    lanes = [box(skew * LSB) for skew in (0, 2, -3, 5, -1, 4, -2, 1)]
    table = PhaseTable.held(ideal())
    result = ramp(lanes, table, slope(0.5), dqs_code=40)
    path = tmp_path / "training.png"
    plot_training(result.rising.training, result, path, run="blocks_tt")
    assert path.stat().st_size > 5000
    with pytest.raises(TrainingError):
        plot_training(result.rising.training, result, tmp_path / "unnamed.png", run="")


def test_a_lane_that_never_passes_has_no_window():
    with pytest.raises(training.NoWindow):
        training.sweep(lambda position: False, 0)


def logic_ramp(start, stop):
    trace = [(position, 40 <= position <= 80) for position in range(-100, 220, 4)]
    return {"dqs_code": 32, "positions": [60 + lane for lane in range(8)], "traces": [trace] * 8,
            "ramp": [{"temperature": start + (stop - start) * step / 4,
                      "positions": [60 + lane + step for lane in range(8)]} for step in range(5)]}


def test_logic_plot_draws_both_ramps(tmp_path):
    ramps = {"rising": logic_ramp(0.0, 105.0), "falling": logic_ramp(105.0, 0.0)}
    path = tmp_path / "training.png"
    training.plot_logic_training(ramps, path, run="blocks_tt")
    assert path.stat().st_size > 5000


@pytest.mark.parametrize("spoil", ["no_falling", "empty_trace", "seven_lanes", "one_point", "no_run"])
def test_logic_plot_refuses_a_garbled_result(tmp_path, spoil):
    ramps = {"rising": logic_ramp(0.0, 105.0), "falling": logic_ramp(105.0, 0.0)}
    run = "blocks_tt"
    if spoil == "no_falling":
        del ramps["falling"]
    elif spoil == "empty_trace":
        ramps["rising"]["traces"] = [[]] * 8
    elif spoil == "seven_lanes":
        ramps["rising"]["positions"] = ramps["rising"]["positions"][:7]
    elif spoil == "one_point":
        ramps["falling"]["ramp"] = ramps["falling"]["ramp"][:1]
    else:
        run = " "
    with pytest.raises(TrainingError):
        training.plot_logic_training(ramps, tmp_path / "training.png", run=run)
