import math
from dataclasses import dataclass

import numpy as np

from .inl import PhaseTableError
from .inl import steps as table_steps

PERIOD = 1 / 3e9
CODES = 256
LSB = PERIOD / CODES
UI = PERIOD / 4
QUADRANT = 64
LANES = 8

# a turn and a window, probed every fourth code
SWEEP_CODES = 320
COARSE_STEP = 4

# codes between a trained centre and the nearest quadrant boundary
CLEARANCE = 8

COLD = 0.0
HOT = 105.0
INTERVALS = 64


class TrainingError(ValueError):
    pass


class NoWindow(TrainingError):
    """A sweep found no code at which the lane passes."""


def unwrapped(table):
    """Phases of codes 0 to 255 counted on from code 0 without wrapping, s."""
    try:
        difference = table_steps(table, PERIOD)
    except PhaseTableError as error:
        raise TrainingError(f"code-to-phase table: {error}") from None
    start = float(np.asarray(table, dtype=float)[0]) % PERIOD
    return start + np.concatenate([[0.0], np.cumsum(difference[:-1])])


def checked_temperature(temperature):
    try:
        value = float(temperature)
    except (TypeError, ValueError):
        raise TrainingError(f"temperature {temperature!r} is not a number") from None
    if not COLD <= value <= HOT:
        raise TrainingError(f"temperature {value} outside {COLD:g} to {HOT:g} C")
    return value


def checked_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise TrainingError(f"code {code!r} is not one of 0 to {CODES - 1}")
    return int(code)


class PhaseTable:
    """The interpolator's code-to-phase tables at 0 and at 105 C.

    Each table holds 256 phases in seconds, modulo the period, and may wrap anywhere. The phase of a
    code at a temperature in between is interpolated linearly between the two tables, code by code.
    A position counts turns and codes as one number, turn * 256 + code.
    """

    def __init__(self, cold, hot):
        self.cold = unwrapped(cold)
        hot = unwrapped(hot)
        hot -= PERIOD * np.round((hot[0] - self.cold[0]) / PERIOD)
        self.movement = hot - self.cold
        if np.abs(self.movement).max() > PERIOD / 4:
            worst = int(np.argmax(np.abs(self.movement)))
            raise TrainingError(f"code {worst} moves {self.movement[worst] * 1e12:.1f} ps between "
                                "0 and 105 C, more than a quarter turn")

    @classmethod
    def held(cls, table):
        """One table at every temperature (a corner's own table, or a test)."""
        return cls(table, table)

    def turn(self, temperature):
        fraction = (checked_temperature(temperature) - COLD) / (HOT - COLD)
        return self.cold + fraction * self.movement

    def phase(self, position, temperature):
        fraction = (checked_temperature(temperature) - COLD) / (HOT - COLD)
        turn, code = divmod(int(position), CODES)
        return self.cold[code] + fraction * self.movement[code] + turn * PERIOD

    def position_at(self, phase, temperature):
        """The position whose phase lies nearest a phase counted on across turns."""
        phases = self.turn(temperature)
        turn = math.floor((phase - phases[0]) / PERIOD)
        candidates = np.concatenate([phases + (turn + k) * PERIOD for k in (-1, 0, 1)])
        return (turn - 1) * CODES + int(np.argmin(np.abs(candidates - phase)))


def boundary_distance(position):
    """Codes between a position and the nearest quadrant boundary (0 for codes 63, 64, 127, ...)."""
    within = int(position) % QUADRANT
    return min(within, QUADRANT - 1 - within)


def nearest_boundary(position):
    """The last position before the quadrant boundary nearest a position."""
    within = int(position) % QUADRANT
    if within < QUADRANT // 2:
        return int(position) - within - 1
    return int(position) + QUADRANT - 1 - within


@dataclass(frozen=True)
class Lane:
    """One DQ lane of the byte.

    skew is the lane's own delay against the byte's common path (s, positive when the lane is late).
    passes(offset) and margin(offset) take the sampling time against the lane's eye centre (s, positive
    when the strobe is late), and margin returns the setup and hold margins (s).
    """

    skew: float
    passes: object
    margin: object

    def __post_init__(self):
        if isinstance(self.skew, bool) or not isinstance(self.skew, (int, float, np.integer, np.floating)) \
                or not math.isfinite(self.skew):
            raise TrainingError(f"lane skew {self.skew!r} is not a finite number of seconds")
        for name in ("passes", "margin"):
            if not callable(getattr(self, name)):
                raise TrainingError(f"lane {name} is not callable")

    def check(self, offset):
        result = self.passes(offset)
        if not isinstance(result, (bool, np.bool_)):
            raise TrainingError(f"pass test at {offset * 1e12:.2f} ps returned {result!r}, not a bool")
        return bool(result)

    def margins(self, offset):
        try:
            setup, hold = (float(value) for value in self.margin(offset))
        except (TypeError, ValueError):
            raise TrainingError(f"margin at {offset * 1e12:.2f} ps is not a setup and hold pair") from None
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise TrainingError(f"margin at {offset * 1e12:.2f} ps is not finite ({setup}, {hold})")
        return setup, hold


def drift_function(drift):
    """Drift of the DQ path against the DQS path (s) as a function of temperature, from a callable or
    from a table of (temperature, drift) rows interpolated linearly."""
    if callable(drift):
        def value(temperature):
            try:
                result = float(drift(temperature))
            except (TypeError, ValueError):
                raise TrainingError(f"drift at {temperature} C is not a number") from None
            if not math.isfinite(result):
                raise TrainingError(f"drift at {temperature} C is {result}")
            return result
        return value

    if drift is None or isinstance(drift, (str, bytes)):
        raise TrainingError(f"drift {drift!r} is neither a callable nor a table")
    try:
        table = np.asarray(drift, dtype=float)
    except (TypeError, ValueError):
        raise TrainingError("drift table does not read as numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise TrainingError(f"drift table has shape {table.shape}, expected rows of temperature and drift")
    if not np.all(np.isfinite(table)):
        raise TrainingError("drift table holds a value that is not finite")
    temperatures, values = table.T
    if np.any(np.diff(temperatures) <= 0):
        raise TrainingError("drift table temperatures do not rise")
    if temperatures[0] > COLD or temperatures[-1] < HOT:
        raise TrainingError(f"drift table covers {temperatures[0]:g} to {temperatures[-1]:g} C, "
                            f"not {COLD:g} to {HOT:g} C")
    return lambda temperature: float(np.interp(temperature, temperatures, values))


class Byte:
    """Eight DQ lanes around one DQS, both interpolators read from the same tables.

    A lane at DQ position n samples at
        offset = phase(dqs_code, T) - phase(n, T) - skew - drift(T)
    against its eye centre. The tables carry the interpolators' own movement with temperature, so drift
    holds the rest of the DQ path against the DQS path, the DQS receiver and sampler included. Pass the
    same table at both temperatures where drift already holds the interpolators.
    """

    def __init__(self, lanes, table, drift):
        try:
            self.lanes = list(lanes)
        except TypeError:
            raise TrainingError("lanes are not a sequence") from None
        if len(self.lanes) != LANES:
            raise TrainingError(f"{len(self.lanes)} lanes given, a byte has {LANES}")
        if not all(isinstance(lane, Lane) for lane in self.lanes):
            raise TrainingError("a lane is not a Lane")
        if not isinstance(table, PhaseTable):
            raise TrainingError("table is not a PhaseTable")
        self.table = table
        self.drift = drift_function(drift)

    def offset(self, lane, dqs_code, position, temperature):
        return (self.table.phase(dqs_code, temperature) - self.table.phase(position, temperature)
                - lane.skew - self.drift(temperature))

    def probe(self, lane, dqs_code, temperature):
        return lambda position: lane.check(self.offset(lane, dqs_code, position, temperature))


def centre(first, last):
    """Centre of a window from its lowest to its highest passing position, with the carry into the turn."""
    return (first + last) // 2


@dataclass
class Sweep:
    """A lane's training: the code and turn it ends on, the window's lowest and highest passing
    positions, the single steps walked, and every probe as (position, passed)."""

    code: int
    turn: int
    first: int
    last: int
    steps: int
    trace: list

    @property
    def position(self):
        return self.turn * CODES + self.code


def sweep(passes_at, start):
    """Train one DQ from a failing position: a coarse sweep of 320 codes, edges refined by single
    steps, then the centre. passes_at(position) tests a position, turn and code as one number."""
    if not callable(passes_at):
        raise TrainingError("pass test is not callable")
    if isinstance(start, bool) or not isinstance(start, (int, np.integer)):
        raise TrainingError(f"start position {start!r} is not an integer")
    position = int(start)
    steps = 0
    trace = []

    def walk(target):
        nonlocal position, steps
        steps += abs(target - position)
        position = target

    def probe():
        passed = passes_at(position)
        if not isinstance(passed, (bool, np.bool_)):
            raise TrainingError(f"pass test at position {position} returned {passed!r}, not a bool")
        trace.append((position, bool(passed)))
        return bool(passed)

    if probe():
        raise TrainingError(f"sweep starts inside a window, at position {start}")

    # coarse sweep
    coarse = [(position, False)]
    for _ in range(SWEEP_CODES // COARSE_STEP):
        walk(position + COARSE_STEP)
        coarse.append((position, probe()))

    runs = []
    for place, passed in coarse:
        if passed and runs and runs[-1][1] == place - COARSE_STEP:
            runs[-1][1] = place
        elif passed:
            runs.append([place, place])
    if not runs:
        raise NoWindow(f"no passing code in the sweep from position {start}")
    low, high = max(runs, key=lambda run: run[1] - run[0])
    if high == coarse[-1][0]:
        raise TrainingError(f"window runs past the end of the sweep from position {start}")

    # upper edge, stepping down from the failing probe above the window
    walk(high + COARSE_STEP)
    last = high
    for candidate in range(high + COARSE_STEP - 1, high, -1):
        walk(candidate)
        if probe():
            last = candidate
            break

    # lower edge
    walk(low)
    first = low - COARSE_STEP + 1
    for candidate in range(low - 1, low - COARSE_STEP, -1):
        walk(candidate)
        if not probe():
            first = candidate + 1
            break

    walk(centre(first, last))
    turn, code = divmod(position, CODES)
    return Sweep(code=code, turn=turn, first=first, last=last, steps=steps, trace=trace)


@dataclass
class LaneTraining:
    """A trained lane. offset is its strobe against the eye centre at the trained code, s.
    centring_error is the trained code's phase against the window's phase centre, s, which the offset
    and so every margin taken at the trained code carries. boundary_step is the step of the quadrant
    boundary nearest the centre, s."""

    sweeps: list
    offset: float
    distance: int
    centring_error: float
    boundary_step: float

    @property
    def sweep(self):
        return self.sweeps[-1]

    @property
    def position(self):
        return self.sweep.position

    @property
    def code(self):
        return self.sweep.code

    @property
    def turn(self):
        return self.sweep.turn

    @property
    def clear(self):
        return self.distance >= CLEARANCE

    @property
    def steps(self):
        return sum(each.steps for each in self.sweeps)


@dataclass
class ByteTraining:
    temperature: float
    dqs_start: int
    dqs_code: int
    dqs_steps: int
    lanes: list


def sweep_start(dqs_code):
    """Half a sweep below the DQ position that meets the strobe at zero skew, so that a lane skewed by
    up to about two UI either way has its window inside the sweep."""
    return dqs_code - SWEEP_CODES // 2


def dqs_walk(byte, sweeps, dqs_code, temperature):
    """The DQS code within its quadrant that keeps the most DQ centres clear of a boundary.

    Each lane's window edges are moved by the DQS phase change and read back as positions. Among the
    codes that clear the most lanes, the one that leaves the most room to the nearest boundary is taken,
    because retracking through the temperature ramp moves the codes on, and then the shortest walk.
    """
    table = byte.table
    here = table.phase(dqs_code, temperature)
    edges = [(table.phase(each.first, temperature), table.phase(each.last, temperature)) for each in sweeps]
    best = None
    lowest = dqs_code - dqs_code % QUADRANT
    for candidate in range(lowest, lowest + QUADRANT):
        shift = table.phase(candidate, temperature) - here
        distances = [boundary_distance(centre(table.position_at(first + shift, temperature),
                                              table.position_at(last + shift, temperature)))
                     for first, last in edges]
        score = (sum(distance >= CLEARANCE for distance in distances), min(distances),
                 -abs(candidate - dqs_code))
        if best is None or score > best[0]:
            best = (score, candidate)
    return best[1]


def train_byte(lanes, table, drift, dqs_code, temperature):
    """Train the eight DQ lanes around one DQS code, walk the DQS code within its quadrant to keep the
    DQ centres clear of the quadrant boundaries, and train the lanes again where it moved."""
    return train(Byte(lanes, table, drift), dqs_code, temperature)


def train(byte, dqs_code, temperature):
    dqs_code = checked_code(dqs_code)
    temperature = checked_temperature(temperature)

    def train_lanes(code):
        return [sweep(byte.probe(lane, code, temperature), sweep_start(code)) for lane in byte.lanes]

    first = train_lanes(dqs_code)
    walked = dqs_walk(byte, first, dqs_code, temperature)
    second = train_lanes(walked) if walked != dqs_code else None

    results = []
    for index, lane in enumerate(byte.lanes):
        sweeps = [first[index]] + ([second[index]] if second else [])
        final = sweeps[-1]
        window_centre = 0.5 * (byte.table.phase(final.first, temperature)
                               + byte.table.phase(final.last, temperature))
        boundary = nearest_boundary(final.position)
        results.append(LaneTraining(
            sweeps=sweeps,
            offset=byte.offset(lane, walked, final.position, temperature),
            distance=boundary_distance(final.position),
            centring_error=byte.table.phase(final.position, temperature) - window_centre,
            boundary_step=(byte.table.phase(boundary + 1, temperature)
                           - byte.table.phase(boundary, temperature)),
        ))
    return ByteTraining(temperature=temperature, dqs_start=dqs_code, dqs_code=walked,
                        dqs_steps=abs(walked - dqs_code), lanes=results)


def follow(passes_at, edge, outward):
    """A window edge after the window has moved: the passing position furthest out (outward -1 for the
    lower edge, +1 for the upper) of the run reached from the old edge, or None where none passes."""
    if passes_at(edge):
        for _ in range(CODES):
            if not passes_at(edge + outward):
                return edge
            edge += outward
        return None
    for _ in range(CODES):
        edge -= outward
        if passes_at(edge):
            return edge
    return None


def retrack(passes_at, position, edges):
    """Probe both edges and move the code by at most one step toward the centre. A lane that has lost
    its window holds its code."""
    low = follow(passes_at, edges[0], -1)
    high = follow(passes_at, edges[1], +1)
    if low is None or high is None or low > high:
        return position, edges
    target = centre(low, high)
    step = (target > position) - (target < position)
    return position + step, (low, high)


@dataclass
class RampPoint:
    temperature: float
    positions: tuple
    offsets: tuple
    margins: tuple

    @property
    def codes(self):
        return tuple(position % CODES for position in self.positions)


@dataclass
class Ramp:
    """One direction of the temperature ramp, from its own training."""

    training: ByteTraining
    points: list

    @property
    def lane_margins(self):
        """Worst margin of each lane over the ramp, UI."""
        return np.array([point.margins for point in self.points]).min(axis=0)

    @property
    def margin(self):
        return float(self.lane_margins.min())


@dataclass
class RampResult:
    rising: Ramp
    falling: Ramp

    @property
    def lane_margins(self):
        return np.minimum(self.rising.lane_margins, self.falling.lane_margins)

    @property
    def margin(self):
        return float(self.lane_margins.min())

    @property
    def worst(self):
        return "rising" if self.rising.margin <= self.falling.margin else "falling"


def run_ramp(byte, dqs_code, start, stop, intervals):
    training = train(byte, dqs_code, start)
    positions = [lane.position for lane in training.lanes]
    edges = [(lane.sweep.first, lane.sweep.last) for lane in training.lanes]
    points = []
    for interval in range(intervals + 1):
        temperature = start + (stop - start) * interval / intervals
        offsets = [byte.offset(lane, training.dqs_code, position, temperature)
                   for lane, position in zip(byte.lanes, positions)]
        margins = [2 * min(lane.margins(offset)) / UI for lane, offset in zip(byte.lanes, offsets)]
        points.append(RampPoint(temperature, tuple(positions), tuple(offsets), tuple(margins)))

        # retrack after the margin is taken, where the drift since the last retrack is largest
        if interval == intervals:
            break
        for index, lane in enumerate(byte.lanes):
            probe = byte.probe(lane, training.dqs_code, temperature)
            positions[index], edges[index] = retrack(probe, positions[index], edges[index])
    return Ramp(training=training, points=points)


def ramp(lanes, table, drift, dqs_code, intervals=INTERVALS):
    """Margin of the byte through the temperature ramp, 0 to 105 C and 105 to 0 C, each direction
    trained at its own start temperature and retracked once an interval."""
    if isinstance(intervals, bool) or not isinstance(intervals, (int, np.integer)) or intervals < 1:
        raise TrainingError(f"interval count {intervals!r} is not a positive integer")
    byte = Byte(lanes, table, drift)
    return RampResult(rising=run_ramp(byte, dqs_code, COLD, HOT, int(intervals)),
                      falling=run_ramp(byte, dqs_code, HOT, COLD, int(intervals)))


def plot_training(training, result, path, run):
    """Write a small PNG of the byte's sweeps and of the retracking moves through both ramps."""
    if not isinstance(training, ByteTraining) or not isinstance(result, RampResult):
        raise TrainingError("plot needs a byte training and a ramp result")
    if not isinstance(run, str) or not run.strip():
        raise TrainingError("plot needs the name of the run")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8.0, 3.6), dpi=120)
    sweeps_axes, ramp_axes = figure.subplots(1, 2)
    colours = [f"C{index}" for index in range(LANES)]

    # pass and fail of each lane's last sweep
    for index, lane in enumerate(training.lanes):
        trace = np.array(lane.sweep.trace, dtype=float)
        passed = trace[:, 1] > 0
        sweeps_axes.plot(trace[passed, 0], np.full(passed.sum(), index), "|", color="tab:green", ms=6)
        sweeps_axes.plot(trace[~passed, 0], np.full((~passed).sum(), index), ".", color="tab:red", ms=2)
        sweeps_axes.plot([lane.position], [index], "kv", ms=4)
    sweeps_axes.set_yticks(range(LANES))
    sweeps_axes.set_yticklabels([f"DQ{index}" for index in range(LANES)])
    sweeps_axes.set_xlabel("DQ code, counted on across turns")
    sweeps_axes.set_title(f"sweeps at {training.temperature:g} C, DQS code {training.dqs_code}", fontsize=8)

    # code moves from each direction's trained code
    for name, style in (("rising", "-"), ("falling", "--")):
        points = getattr(result, name).points
        temperatures = [point.temperature for point in points]
        positions = np.array([point.positions for point in points])
        for index in range(LANES):
            ramp_axes.plot(temperatures, positions[:, index] - positions[0, index], style,
                           color=colours[index], lw=0.8)
    ramp_axes.set_xlabel("temperature (C)")
    ramp_axes.set_ylabel("code moved by retracking")
    ramp_axes.set_title(f"retracking, 0 to 105 C solid, back dashed; worst {result.margin:.3f} UI",
                        fontsize=8)

    figure.suptitle(f"Byte training and retracking from the model, run {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def plot_logic_training(ramps, path, run):
    """Write a small PNG of the logic's last sweep of every lane and its retracking moves through both
    ramps, from the results of writepath.logic.close_loops keyed rising and falling."""
    try:
        rising, falling = ramps["rising"], ramps["falling"]
        traces = [np.array(trace, dtype=float).reshape(-1, 2) for trace in rising["traces"]]
        positions = rising["positions"]
        moves = {name: np.array([point["positions"] for point in ramp["ramp"]], dtype=float)
                 for name, ramp in (("rising", rising), ("falling", falling))}
        temperatures = {name: [float(point["temperature"]) for point in ramp["ramp"]]
                        for name, ramp in (("rising", rising), ("falling", falling))}
    except (KeyError, TypeError, ValueError):
        raise TrainingError("plot needs the logic's rising and falling ramps with their traces") from None
    if len(traces) != LANES or any(trace.size == 0 for trace in traces) or len(positions) != LANES:
        raise TrainingError("plot needs a sweep trace and a position for every lane")
    if any(move.ndim != 2 or move.shape[1] != LANES or move.shape[0] < 2 for move in moves.values()):
        raise TrainingError("plot needs every lane's position at two or more ramp points")
    if not isinstance(run, str) or not run.strip():
        raise TrainingError("plot needs the name of the run")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8.0, 3.6), dpi=120)
    sweeps_axes, ramp_axes = figure.subplots(1, 2)

    # pass and fail of each lane's last sweep
    for index, trace in enumerate(traces):
        passed = trace[:, 1] > 0
        sweeps_axes.plot(trace[passed, 0], np.full(passed.sum(), index), "|", color="tab:green", ms=6)
        sweeps_axes.plot(trace[~passed, 0], np.full((~passed).sum(), index), ".", color="tab:red", ms=2)
        sweeps_axes.plot([positions[index]], [index], "kv", ms=4)
    sweeps_axes.set_yticks(range(LANES))
    sweeps_axes.set_yticklabels([f"DQ{index}" for index in range(LANES)])
    sweeps_axes.set_xlabel("DQ position, turn and code")
    sweeps_axes.set_title(f"RTL sweeps at {temperatures['rising'][0]:g} C, DQS code {rising['dqs_code']}",
                          fontsize=8)

    # code moves from each direction's trained position
    for name, style in (("rising", "-"), ("falling", "--")):
        move = moves[name]
        for index in range(LANES):
            ramp_axes.plot(temperatures[name], move[:, index] - move[0, index], style, color=f"C{index}", lw=0.8)
    ramp_axes.set_xlabel("temperature (C)")
    ramp_axes.set_ylabel("code moved by retracking")
    ramp_axes.set_title("RTL retracking, 0 to 105 C solid, back dashed", fontsize=8)

    figure.suptitle(f"Byte training and retracking by the RTL around the model, run {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
