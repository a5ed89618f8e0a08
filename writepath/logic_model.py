"""The byte around the model, in the terms the logic bench drives it: phases, strobe offsets, error
probability, ZQ decisions and ring bands, all read from the description that the blocks bench writes.

A DQ lane at position n and the DQS at position m place the sampler's strobe at

    offset = phase(m, T) - phase(n, T) + receiver_delay(T) - skew - reference

against the centre of the eye of the bit launched in the DQS edge's own slot. The DQ and DQS paths are
copies from the ring phases to the far pads, so a DQS crossing at the far pads comes with the far-end
crossing of a DQ bit launched on the same ring phase, and the reference is that bit's eye centre after
its own far-end crossing.
"""
import math

import numpy as np

from . import training
from .bench import UI, crossings
from .training import CODES, LANES

TEMPERATURES = (0, 105)
BANDS = 4
ZQ_CODES = 128
PHASES = ("pu", "pd")
RZQ_OHMS = 240.0

# the bathtub is read out to half a UI either side of the eye centre
BATHTUB_POINTS = 241
ERROR_AT_EDGE = 0.5


class LogicModelError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool):
        raise LogicModelError(f"{name}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LogicModelError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise LogicModelError(f"{name}: {number} is not finite")
    return number


def _numbers(values, name, count=None):
    if values is None or isinstance(values, (str, bytes, dict)):
        raise LogicModelError(f"{name}: {values!r} is not a list of numbers")
    try:
        array = np.asarray([_number(value, name) for value in values], dtype=float)
    except TypeError:
        raise LogicModelError(f"{name}: {values!r} is not a list of numbers") from None
    if count is not None and array.size != count:
        raise LogicModelError(f"{name}: {array.size} values, expected {count}")
    if array.size == 0:
        raise LogicModelError(f"{name}: empty")
    return array


def _key(data, key):
    if not isinstance(data, dict):
        raise LogicModelError(f"description is a {type(data).__name__}, not a mapping")
    if key not in data:
        raise LogicModelError(f"description has no '{key}'")
    return data[key]


def _by_temperature(data, key):
    found = _key(data, key)
    if not isinstance(found, dict):
        raise LogicModelError(f"{key}: not a mapping of temperature to values")
    values = {}
    for temp in TEMPERATURES:
        if str(temp) not in found:
            raise LogicModelError(f"{key}: no entry at {temp} C")
        values[temp] = found[str(temp)]
    return values


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise LogicModelError(f"{name}: {value!r} is not an integer from {low} to {high}")
    return int(value)


def bathtub_error(residuals, errors, residual):
    """Error probability at a residual, from a bathtub held as residuals (s, rising) and errors.

    The curve is made monotonic away from its centre, and reaches 0.5 at its ends and beyond.
    """
    residual = _number(residual, "residual")
    envelope = np.empty_like(errors)
    centre = int(np.argmin(np.abs(residuals)))
    envelope[centre:] = np.maximum.accumulate(errors[centre:])
    envelope[:centre + 1] = np.maximum.accumulate(errors[:centre + 1][::-1])[::-1]
    envelope = np.clip(envelope, 1e-300, ERROR_AT_EDGE)
    envelope[[0, -1]] = ERROR_AT_EDGE
    if residual <= residuals[0] or residual >= residuals[-1]:
        return ERROR_AT_EDGE
    return float(np.exp(np.interp(residual, residuals, np.log(envelope))))


def zq_settled_code(decisions):
    """The code that zq_cal ends on for one phase's decisions (too weak at each code), or None where the
    walk runs into an end of the range: the strongest code that is still too weak."""
    weak = np.asarray(decisions, dtype=bool)
    if weak.all() or not weak.any():
        return None
    return int(np.flatnonzero(weak).max())


class LogicModel:
    """The model of one corner for the logic, from a description written by the blocks bench."""

    def __init__(self, table, receiver, skews, reference, residuals, errors, zq, bands, opening, generator):
        self.table = table
        self.receiver = receiver
        self.lane_skews = tuple(float(skew) for skew in skews)
        self.reference = float(reference)
        self.residuals = residuals
        self.errors = errors
        self.zq = zq
        self.bands = tuple(bands)
        self.opening = opening
        self.generator = generator

    @classmethod
    def from_description(cls, data):
        generator = _key(data, "generator")
        if not isinstance(generator, str) or not generator.strip():
            raise LogicModelError("generator: not named")
        tables = _by_temperature(data, "phase_table_s")
        try:
            table = training.PhaseTable(_numbers(tables[0], "phase_table_s", CODES),
                                        _numbers(tables[105], "phase_table_s", CODES))
        except training.TrainingError as error:
            raise LogicModelError(f"phase_table_s: {error}") from None
        receiver = {temp: _number(value, "receiver_delay_s")
                    for temp, value in _by_temperature(data, "receiver_delay_s").items()}
        skews = _numbers(_key(data, "lane_skews_s"), "lane_skews_s", LANES)
        if skews[0] != 0:
            raise LogicModelError(f"lane_skews_s: lane 0 has skew {skews[0]:g} s, not 0")
        reference = _number(_key(data, "reference_s"), "reference_s")

        bathtub = _key(data, "bathtub")
        residuals = _numbers(_key(bathtub, "residual_s"), "bathtub residual_s")
        errors = _numbers(_key(bathtub, "error"), "bathtub error", residuals.size)
        if residuals.size < 3 or np.any(np.diff(residuals) <= 0) or not residuals[0] < 0 < residuals[-1]:
            raise LogicModelError("bathtub residual_s must rise through 0")
        if np.any(errors < 0) or np.any(errors > 1):
            raise LogicModelError("bathtub error holds a value outside 0 to 1")

        curve = _key(data, "zq_curve")
        zq = {"pull_up_ohms": _numbers(_key(curve, "pull_up_ohms"), "zq_curve pull_up_ohms", ZQ_CODES),
              "pull_down_ohms": _numbers(_key(curve, "pull_down_ohms"), "zq_curve pull_down_ohms", ZQ_CODES)}
        if np.any(zq["pull_up_ohms"] <= 0) or np.any(zq["pull_down_ohms"] <= 0):
            raise LogicModelError("zq_curve: an impedance is not positive")

        bands = _numbers(_key(data, "band_frequencies_hz"), "band_frequencies_hz", BANDS)
        if np.any(bands <= 0):
            raise LogicModelError("band_frequencies_hz: a frequency is not positive")
        opening = _numbers(_key(data, "opening_s"), "opening_s", 2)
        return cls(table, receiver, skews, reference, residuals, errors, zq, bands, tuple(opening), generator)

    # timing

    def phase(self, position, temperature):
        if isinstance(position, bool) or not isinstance(position, (int, np.integer)):
            raise LogicModelError(f"position {position!r} is not an integer")
        try:
            return float(self.table.phase(int(position), temperature))
        except training.TrainingError as error:
            raise LogicModelError(str(error)) from None

    def receiver_delay(self, temperature):
        fraction = (_number(temperature, "temperature") - TEMPERATURES[0]) / (TEMPERATURES[1] - TEMPERATURES[0])
        return self.receiver[0] + fraction * (self.receiver[105] - self.receiver[0])

    def offset(self, lane, dqs_position, position, temperature):
        lane = _integer(lane, "lane", 0, LANES - 1)
        return (self.phase(dqs_position, temperature) - self.phase(position, temperature)
                + self.receiver_delay(temperature) - self.lane_skews[lane] - self.reference)

    @staticmethod
    def beat(offset):
        return int(round(_number(offset, "offset") / UI))

    def error_probability(self, residual):
        return bathtub_error(self.residuals, self.errors, residual)

    # zq and bands

    def zq_up(self, phase, code, rzq_ohms=RZQ_OHMS, pull_up_code=None):
        """The comparator's decision: zq_mid above ref. In the pull-up phase the replica's pull-up works
        against rzq; in the pull-down phase the pull-down works against the pull-up copy at pull_up_code,
        by default the code that the pull-up phase ends on against rzq."""
        if phase not in PHASES:
            raise LogicModelError(f"phase {phase!r} is neither 'pu' nor 'pd'")
        code = _integer(code, "code", 0, ZQ_CODES - 1)
        rzq_ohms = _number(rzq_ohms, "rzq_ohms")
        if rzq_ohms <= 0:
            raise LogicModelError(f"rzq_ohms {rzq_ohms} is not positive")
        pull_up = self.zq["pull_up_ohms"]
        if phase == "pu":
            return int(pull_up[code] < rzq_ohms)
        if pull_up_code is None:
            pull_up_code = zq_settled_code(pull_up >= rzq_ohms)
            if pull_up_code is None:
                raise LogicModelError(f"no pull-up code meets {rzq_ohms:g} ohm, so the pull-down phase is "
                                      "never reached")
        pull_up_code = _integer(pull_up_code, "pull_up_code", 0, ZQ_CODES - 1)
        return int(self.zq["pull_down_ohms"][code] > pull_up[pull_up_code])

    def band_frequency(self, band):
        return float(self.bands[_integer(band, "band", 0, BANDS - 1)])

    # the model's own training

    def lanes(self):
        """The byte's lanes for training, each passing at beat 0 inside the 1e-12 opening."""
        left, right = self.opening
        centre = 0.5 * (left + right)

        def margin(offset):
            return offset - (left - centre), (right - centre) - offset

        def passes(offset):
            return bool(min(margin(offset)) > 0)

        return [training.Lane(skew=skew, passes=passes, margin=margin) for skew in self.lane_skews]

    def drift_rows(self):
        """The training's drift: the receiver's delay and the reference, so that its offset is this
        model's."""
        return [(temp, self.reference - self.receiver[temp]) for temp in TEMPERATURES]

    def byte(self):
        return training.Byte(self.lanes(), self.table, self.drift_rows())

    def margin_ui(self, lane, dqs_position, position, temperature):
        """Twice the smaller of setup and hold on the 1e-12 opening, UI; negative outside it or on
        another beat."""
        offset = self.offset(lane, dqs_position, position, temperature)
        return 2 * min(self.lanes()[lane].margins(offset)) / UI

    def reference_search(self, temperature, dqs_code):
        found = training.train(self.byte(), dqs_code, temperature)
        return {"dqs_code": found.dqs_code,
                "positions": [lane.position for lane in found.lanes],
                "codes": [lane.code for lane in found.lanes],
                "distances": [lane.distance for lane in found.lanes]}


def far_end_reference(pulses, phase_offsets, centre):
    """The eye centre after its bit's own far-end crossing, s: the crossings of a 1010 pattern superposed
    from the victim pulse, at the middle of its swing, against the opening's centre, both in the pulse
    record's time. The crossings are averaged over the serialiser's four phases, as the strobes are."""
    from . import model

    ui = pulses.ui
    repeats = int(math.ceil(pulses.duration / ui)) + 32
    bits = np.arange(4 * repeats) % 2 == 0
    alone = model.Pulses(step=pulses.step, victim=pulses.victim, baseline=pulses.baseline, ui=ui)
    terms = model.Terms(phase_offsets=tuple(phase_offsets))
    time, volts = model.noise_free_waveform(alone, bits.astype(int), (), terms)

    # the last pulse length of the pattern, where it repeats
    settled = (time > pulses.duration) & (time < (bits.size - 1) * ui)
    middle = 0.5 * (volts[settled].max() + volts[settled].min())
    edges = np.concatenate([crossings(time[settled], volts[settled], middle, rising) for rising in (True, False)])
    if edges.size < 8:
        raise LogicModelError("the 1010 pattern does not cross the middle of its swing")

    # each bit's own edge lies within the UI before its eye centre
    angle = np.angle(np.mean(np.exp(2j * np.pi * (centre - edges) / ui)))
    return float((angle / (2 * np.pi)) % 1.0 * ui)


def bathtub_points(pulses, terms, vref, centre, points=BATHTUB_POINTS):
    """The model's bathtub at VREF over a UI around the eye centre, as the description holds it."""
    from . import model

    residuals = np.linspace(-UI / 2, UI / 2, points)
    errors = model.bathtub(pulses, terms, vref, centre + residuals)
    return {"residual_s": list(map(float, residuals)), "error": list(map(float, np.clip(errors, 0.0, 1.0)))}


def description(generator, run, corner, vdd, found):
    """The description the logic bench reads, from a bench's own block runs at its corner."""
    pulses = found["pulses"]
    terms = found["terms"]
    opening = found["opening"]
    return {
        "generator": generator,
        "run": run,
        "corner": corner,
        "vdd": vdd,
        "zq_codes": list(found["zq"]),
        "zq_curve": found["curve"],
        "band": found["band"],
        "band_frequencies_hz": list(map(float, found["band_frequencies"])),
        "phase_table_s": {str(temp): list(map(float, table)) for temp, table in found["tables"].items()},
        "receiver_delay_s": {str(temp): float(value) for temp, value in found["receiver"].items()},
        "reference_s": float(found["reference"]),
        "bathtub": found["bathtub"],
        "sampler_offsets_v": list(map(float, found["offsets"])),
        "phase_offsets_s": list(map(float, terms.phase_offsets)),
        "random_jitter_s": terms.random_jitter,
        "noise_v": terms.noise,
        "sampler_offset_v": terms.sampler_offset,
        "vref_v": found["vref"],
        "pulses": {"step_s": pulses.step, "baseline_v": pulses.baseline,
                   "victim_v": list(map(float, pulses.victim)),
                   "aggressors_v": [list(map(float, pulse)) for pulse in pulses.aggressors],
                   "aggressor_lag_s": list(pulses.aggressor_lag)},
        "lane_skews_s": list(map(float, found["skews"])),
        "opening_s": [opening.left, opening.right],
    }
