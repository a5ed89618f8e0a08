"""The byte's logic in Icarus around the model: write_byte with a lane model for each DQ that clocks it
at the model's phase and returns the DRAM's strobes at the model's beat and error rate."""
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb_tools.runner import get_runner

from . import codes, icarus, training
from .bench import figure, own_cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("zq_cal.sv", "prbs7.sv", "prbs_check.sv", "lane_fifo.sv", "code_walk.sv",
                                        "lane_train.sv", "byte_train.sv", "band_search.sv", "regs.sv",
                                        "write_byte.sv")]
TESTBENCH = [ROOT / "tb" / "tb_lane.sv", ROOT / "tb" / "tb_write_byte.sv"]
TOP = "tb_write_byte"
DESCRIPTION = ROOT / "tests" / "cases" / "model_tt.json"

LANES = 8
CODES = 256
MAX_STEP = 4
CORE_PERIOD_PS = 4000 / 3
# the strobe word of a core cycle comes back this many cycles later, and the checker looks two more
# cycles back for the input register and its own compare
STROBE_LATENCY = 6
CHECK_LATENCY = STROBE_LATENCY + 2
# the clk_div2 edges sit this far after the core edges at DQ code 32, the reset code, in the middle of the FIFO's
# two-word window, so the ±1.5 turns of a sweep and a ramp stay inside it
FRAME_CENTRE = 1000e-12
FRAME_CODE = 32
FRAME_TEMPERATURE = 25.0
BAND_WINDOW = 1024
PRESCALE = 8
ZQ_RESET_CODE = 52
RZQ_OHMS = 240.0
RZQ_OUT_OF_RANGE_OHMS = 2000.0
COMPARATOR_DELAY_PS = 100

# registers, word addresses
CONTROL, STATUS, ZQ, FFE, BAND, BAND_COUNT_LOW, BAND_COUNT_HIGH, DQS = range(8)
RETRACK, PROBE, SETTLE, TIMEOUT, IDLE_SETTLE = range(8, 13)
POSITION, WINDOW, ERRORS = 0x10, 0x18, 0x20
ZQ_START, BAND_START, TRAIN_START, CLEAR_ERRORS = 1, 2, 4, 8
RETRACK_ENABLE, IDLE, USER_MODE, WALK_ENABLE = 1 << 8, 1 << 9, 1 << 10, 1 << 11
STATUS_BITS = ("zq_busy", "zq_done", "zq_timeout", "band_busy", "released", "training", "trained",
               "train_failed", "train_timeout", "retracking", "idle", "lost")

# a trained lane's strobe against its eye centre, about three codes
CENTRING_PS = 4.0

# every case a short simulation of its own, with its own cycle limits
TRAIN_CYCLE_LIMIT = 60000
RAMP_INTERVALS = 64
# core cycles between retracks; the bench steps the temperature once a retrack, so it sets only the
# share of user writes
RETRACK_INTERVAL = 128
RETRACK_LIMIT_NS = 20000
IDLE_CYCLES = (37, 38)
CASE_SEED = 20251


class LogicError(RuntimeError):
    pass


# codes

def code_from_pins(value):
    """The interpolator code that a lane's select word (quad1, quad0, tap5..tap0) sets, by the
    interpolator's own map."""
    try:
        return codes.code_of_word(value)
    except ValueError as error:
        raise LogicError(str(error)) from None


def signed12(value):
    value &= 0xfff
    return value - 0x1000 if value & 0x800 else value


def unknown_bits(values):
    """Bits that are neither 0 nor 1 over a mapping of output name to its value as a bit string."""
    if not isinstance(values, dict) or not values:
        raise LogicError("no output values to check")
    count = 0
    for name, text in values.items():
        if not isinstance(text, str) or not text:
            raise LogicError(f"output {name} has no value")
        for character in text.lower():
            if character in "01":
                continue
            if character in "xzuwlh-":
                count += 1
            else:
                raise LogicError(f"output {name} reads '{text}', not a bit string")
    return count


def unwrap(position, code):
    """A lane's position after its code changed to code, taken the short way round."""
    step = (code - position) % CODES
    if step > CODES // 2:
        step -= CODES
    return position + step


# results

CASE_KEYS = ("case", "checks", "figures")


def case_result(result):
    """A case's result as the simulation wrote it: its name, whether every check held, and its checks."""
    if not isinstance(result, dict):
        raise LogicError("case result is not a mapping")
    for key in CASE_KEYS:
        if key not in result:
            raise LogicError(f"case result has no '{key}'")
    checks = result["checks"]
    if not isinstance(checks, dict) or not checks:
        raise LogicError(f"case {result['case']} checked nothing")
    for name, check in checks.items():
        if not isinstance(check, list) or len(check) != 2 or not isinstance(check[1], bool):
            raise LogicError(f"case {result['case']}: check {name} is not a value and a verdict")
    return result["case"], all(check[1] for check in checks.values()), checks


LOOP_KEYS = ("zq_pu", "zq_pd", "zq_timeout", "band", "dqs_code", "positions", "codes", "ramp", "cpu_seconds")


def loops_result(result, ramp_intervals=None):
    """close_loops's result checked for the contract: ints where ints belong, eight lanes, codes that
    are the positions modulo a turn, and one ramp point an interval after the trained one."""
    if not isinstance(result, dict):
        raise LogicError("loop result is not a mapping")
    for key in LOOP_KEYS:
        if key not in result:
            raise LogicError(f"loop result has no '{key}'")
    for key in ("zq_pu", "zq_pd", "band", "dqs_code"):
        if isinstance(result[key], bool) or not isinstance(result[key], int):
            raise LogicError(f"{key} is {result[key]!r}, not an integer")
    if not isinstance(result["zq_timeout"], bool):
        raise LogicError("zq_timeout is not a flag")
    if not 0 <= result["dqs_code"] < CODES or not 0 <= result["band"] < 4:
        raise LogicError(f"DQS code {result['dqs_code']} or band {result['band']} out of range")
    for key in ("positions", "codes"):
        values = result[key]
        if not isinstance(values, list) or len(values) != LANES or \
                any(isinstance(value, bool) or not isinstance(value, int) for value in values):
            raise LogicError(f"{key} is not eight integers")
    if [position % CODES for position in result["positions"]] != result["codes"]:
        raise LogicError("codes are not the positions modulo a turn")
    ramp = result["ramp"]
    if not isinstance(ramp, list) or not ramp:
        raise LogicError("ramp holds no point")
    if ramp[0].get("positions") != result["positions"]:
        raise LogicError("ramp does not start at the trained positions")
    if ramp_intervals is not None and len(ramp) != ramp_intervals + 1:
        raise LogicError(f"ramp has {len(ramp)} points, expected {ramp_intervals + 1}")
    for point in ramp:
        if set(point) != {"temperature", "positions"} or len(point["positions"]) != LANES:
            raise LogicError(f"ramp point {point!r} is not a temperature and eight positions")
    traces = result.get("traces")
    if traces is not None:
        if not isinstance(traces, list) or len(traces) != LANES:
            raise LogicError("traces are not one list a lane")
        for trace in traces:
            if not trace or any(len(probe) != 2 or isinstance(probe[0], bool) or not isinstance(probe[0], int)
                                or not isinstance(probe[1], bool) for probe in trace):
                raise LogicError("a trace is not a list of positions and pass flags")
    for before, after in zip(ramp, ramp[1:]):
        if any(abs(new - old) > 1 for old, new in zip(before["positions"], after["positions"])):
            raise LogicError(f"a retrack moved a lane by more than one code at {after['temperature']:g} C")
    return result


# the bench around write_byte

class Lanes:
    """The model's view of the byte: each lane's position from its codes, and the clock phase, beat and
    error threshold that the testbench takes from it."""

    def __init__(self, dut, model, temperature, skews=None):
        self.dut = dut
        self.model = model
        self.temperature = float(temperature)
        self.skew_shift = [0.0] * LANES if skews is None else [new - old for new, old in
                                                               zip(skews, model.lane_skews)]
        self.frame = FRAME_CENTRE - model.phase(FRAME_CODE, FRAME_TEMPERATURE)
        self.positions = [0] * LANES
        self.dqs_position = 0
        self.codes = [None] * LANES
        self.dqs_code = None
        self.phases = [0] * LANES
        self.beats = [0] * LANES
        self.thresholds = [0] * LANES
        self.largest_move = 0
        self.updates = 0

    def offset(self, lane, position):
        return (self.model.offset(lane, self.dqs_position, position, self.temperature)
                - self.skew_shift[lane])

    def refresh(self):
        dut = self.dut
        if not (dut.dq_code.value.is_resolvable and dut.dqs_code.value.is_resolvable
                and dut.pi_rst.value.is_resolvable):
            return
        words = int(dut.dq_code.value)
        reset = int(dut.pi_rst.value)
        dqs = code_from_pins(int(dut.dqs_code.value))
        if reset >> LANES & 1 or self.dqs_code is None:
            self.dqs_position = dqs
        elif dqs != self.dqs_code:
            self.dqs_position = unwrap(self.dqs_position, dqs)
        self.dqs_code = dqs
        for lane in range(LANES):
            code = code_from_pins(words >> (8 * lane) & 0xff)
            if reset >> lane & 1 or self.codes[lane] is None:
                self.positions[lane] = code
            elif code != self.codes[lane]:
                moved = unwrap(self.positions[lane], code)
                self.largest_move = max(self.largest_move, abs(moved - self.positions[lane]))
                self.positions[lane] = moved
            self.codes[lane] = code
            position = self.positions[lane]
            offset = self.offset(lane, position)
            beat = self.model.beat(offset)
            error = self.model.error_probability(offset - beat * training.UI)
            self.phases[lane] = round((self.frame + self.model.phase(position, self.temperature)) * 1e15)
            self.beats[lane] = max(-100, min(100, beat))
            self.thresholds[lane] = min(int(error * 2 ** 32), 2 ** 32 - 1)
        dut.phase_fs.value = sum(phase << (32 * lane) for lane, phase in enumerate(self.phases))
        dut.beat.value = sum((beat & 0xff) << (8 * lane) for lane, beat in enumerate(self.beats))
        dut.threshold.value = sum(value << (32 * lane) for lane, value in enumerate(self.thresholds))
        self.updates += 1

    async def follow(self):
        dut = self.dut
        while True:
            await First(dut.dq_code.value_change, dut.dqs_code.value_change, dut.pi_rst.value_change)
            self.refresh()

    def set_temperature(self, temperature):
        self.temperature = float(temperature)
        self.refresh()


class Bench:
    def __init__(self, dut, model, settings):
        self.dut = dut
        self.model = model
        self.settings = settings
        self.lanes = Lanes(dut, model, settings.get("temperature", FRAME_TEMPERATURE), settings.get("skews"))
        self.rzq = settings.get("rzq", RZQ_OHMS)
        self.control = WALK_ENABLE
        self.decisions = 0

    async def start(self, band_scale=1.0):
        dut = self.dut
        dut.seed.value = self.settings.get("seed", CASE_SEED)
        periods = [round(2e15 / (self.model.band_frequency(band) * band_scale)) for band in range(4)]
        dut.band_period_fs.value = sum(period << (32 * band) for band, period in enumerate(periods))
        cocotb.start_soon(self.lanes.follow())
        cocotb.start_soon(self.comparator())
        await self.reset()

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await ClockCycles(self.dut.clk_core, cycles)
        await FallingEdge(self.dut.clk_core)
        self.dut.rst_n.value = 1
        self.control = WALK_ENABLE
        await ClockCycles(self.dut.clk_core, 2)

    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_clk)
            pull_down = int(dut.zq_pd_phase.value)
            if pull_down:
                up = self.model.zq_up("pd", int(dut.zq_pd.value), self.rzq, pull_up_code=int(dut.zq_pu.value))
            else:
                up = self.model.zq_up("pu", int(dut.zq_pu.value), self.rzq)
            self.decisions += 1
            await Timer(COMPARATOR_DELAY_PS, unit="ps")
            dut.zq_up.value = up

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_core)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_core)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_core)
        dut.reg_addr.value = address
        await Timer(1, unit="ps")
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise LogicError(f"register {address:#x} reads {value}")
        return int(value)

    async def command(self, pulses=0, **levels):
        for name, bit in (("retrack", RETRACK_ENABLE), ("idle", IDLE), ("user", USER_MODE),
                          ("walk", WALK_ENABLE)):
            if name in levels:
                self.control = (self.control | bit) if levels[name] else (self.control & ~bit)
        await self.write(CONTROL, self.control | pulses)

    async def status(self):
        value = await self.read(STATUS)
        flags = {name: bool(value >> index & 1) for index, name in enumerate(STATUS_BITS)}
        flags["polarity"] = value >> 16 & 0xff
        return flags

    async def wait_for(self, condition, limit, step=64):
        for _ in range(0, limit, step):
            await ClockCycles(self.dut.clk_core, step)
            flags = await self.status()
            if condition(flags):
                return flags
        return await self.status()

    async def zq(self):
        await self.command(ZQ_START)
        flags = await self.wait_for(lambda flags: flags["zq_done"] and not flags["zq_busy"], 1000, 16)
        value = await self.read(ZQ)
        return flags, value & 0x7f, value >> 8 & 0x7f

    async def band_search(self):
        await self.command(BAND_START)
        await ClockCycles(self.dut.clk_core, 4)
        flags = await self.wait_for(lambda flags: flags["released"] and not flags["band_busy"],
                                    6 * (BAND_WINDOW + 100))
        low, high = await self.read(BAND_COUNT_LOW), await self.read(BAND_COUNT_HIGH)
        counts = [low & 0xffff, low >> 16, high & 0xffff, high >> 16]
        return flags, await self.read(BAND) & 3, counts

    async def train(self, dqs_start=None, walk=True):
        if dqs_start is not None:
            await self.write(DQS, dqs_start << 8)
        await self.command(TRAIN_START, walk=walk)
        await ClockCycles(self.dut.clk_core, 4)
        return await self.wait_for(lambda flags: not flags["training"], TRAIN_CYCLE_LIMIT, 256)

    async def positions(self):
        return [signed12(await self.read(POSITION + lane)) for lane in range(LANES)]

    async def windows(self):
        windows = []
        for lane in range(LANES):
            value = await self.read(WINDOW + lane)
            windows.append((signed12(value), signed12(value >> 16)))
        return windows

    async def dqs(self):
        return signed12(await self.read(DQS)) % CODES

    async def errors(self):
        return [await self.read(ERRORS + lane) for lane in range(LANES)]

    async def prbs_errors(self, cycles=512):
        """PRBS7 errors of every lane over a number of core cycles in pattern mode."""
        await self.command(CLEAR_ERRORS)
        await ClockCycles(self.dut.clk_core, cycles)
        return await self.errors()

    def counts(self):
        dut = self.dut
        return {"stored_checked": [int(dut.stored_checked.value) >> (32 * lane) & 0xffffffff for lane in range(LANES)],
                "stored_wrong": [int(dut.stored_wrong.value) >> (32 * lane) & 0xffffffff for lane in range(LANES)],
                "ready_while_granted": int(dut.ready_while_granted.value),
                "granted_cycles": int(dut.granted_cycles.value),
                "accepted": int(dut.accepted.value)}

    async def bring_up(self, dqs_start, walk=True):
        """ZQ, band search and the byte's training; the checks common to the cases that need them."""
        checks = {}
        flags, _, _ = await self.zq()
        checks["zq_done"] = [flags["zq_done"], flags["zq_done"] and not flags["zq_timeout"]]
        flags, band, _ = await self.band_search()
        checks["released"] = [flags["released"], flags["released"]]
        flags = await self.train(dqs_start, walk)
        checks["trained"] = [flags, flags["trained"] and not flags["train_failed"]
                             and not flags["train_timeout"]]
        return checks

    def output_values(self):
        ports = ("reg_rdata", "wr_ready", "retrack_req", "dq_word", "dq_code", "dqs_code", "band", "inj_block",
                 "pi_idle", "pi_rst", "zq_pu", "zq_pd", "zq_clk", "zq_pd_phase", "ffe")
        return {name: str(getattr(self.dut, name).value) for name in ports}


def verdict(checks, name, value, passed):
    checks[name] = [value, bool(passed)]


def reference_sweep(model, lane, dqs_code, temperature):
    """The model's own search of one lane around one DQS code, as the reference search runs it."""
    byte = model.byte()
    probe = byte.probe(byte.lanes[lane], dqs_code, temperature)
    return training.sweep(probe, training.sweep_start(dqs_code))


def crossing_dqs(model, lane, temperature):
    """A DQS code at which the lane's window lies across a turn (codes 255 to 0), nearest its middle."""
    best = None
    for dqs_code in range(CODES):
        try:
            found = reference_sweep(model, lane, dqs_code, temperature)
        except training.TrainingError:
            continue
        if found.first // CODES != found.last // CODES:
            turn = (found.last // CODES) * CODES
            balance = abs((turn - found.first) - (found.last - turn + 1))
            if best is None or balance < best[0]:
                best = (balance, dqs_code)
    if best is None:
        raise LogicError(f"no DQS code puts lane {lane}'s window across a turn")
    return best[1]


def boundary_dqs(model, temperature):
    """A DQS code at which the middle lane's first window centres on a quadrant boundary, so that the
    byte's windows hold it and the walk must move them clear."""
    lane = LANES // 2
    best = None
    for dqs_code in range(CODES):
        try:
            found = reference_sweep(model, lane, dqs_code, temperature)
        except training.TrainingError:
            continue
        distance = training.boundary_distance(found.position)
        if found.first // 64 != found.last // 64 and (best is None or distance < best[0]):
            best = (distance, dqs_code)
    if best is None:
        raise LogicError(f"no DQS code puts lane {lane}'s window across a quadrant boundary")
    return best[1]


# cases

async def case_reset(bench, checks, figures):
    dut = bench.dut
    dut.rst_n.value = 0
    await ClockCycles(dut.clk_core, 3)
    during = unknown_bits(bench.output_values())
    figures["unknown_during_reset"] = {name: value for name, value in bench.output_values().items()
                                       if unknown_bits({name: value})}
    await FallingEdge(dut.clk_core)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_core, 4)
    after = unknown_bits(bench.output_values())
    figures["reset_unknown_outputs"] = during + after
    verdict(checks, "unknown_outputs", during + after, during + after == 0)
    verdict(checks, "rings_held", int(dut.pi_rst.value), int(dut.pi_rst.value) == 0x1ff)


async def case_zq(bench, checks, figures):
    from .logic_model import zq_settled_code
    flags, pull_up, pull_down = await bench.zq()
    curve = bench.model.zq
    expected_up = zq_settled_code(curve["pull_up_ohms"] >= bench.rzq)
    expected_down = zq_settled_code(curve["pull_down_ohms"] > curve["pull_up_ohms"][pull_up])
    figures.update(zq_pu=pull_up, zq_pd=pull_down, zq_decisions=bench.decisions)
    verdict(checks, "done", flags["zq_done"], flags["zq_done"] and not flags["zq_timeout"])
    verdict(checks, "pull_up", [pull_up, expected_up], pull_up == expected_up)
    verdict(checks, "pull_down", [pull_down, expected_down], pull_down == expected_down)


async def case_zq_out_of_range(bench, checks, figures):
    flags, pull_up, pull_down = await bench.zq()
    figures.update(zq_pu=pull_up, zq_pd=pull_down, zq_decisions=bench.decisions)
    verdict(checks, "timeout", flags["zq_timeout"], flags["zq_timeout"] and flags["zq_done"])
    verdict(checks, "reset_codes", [pull_up, pull_down], (pull_up, pull_down) == (ZQ_RESET_CODE, ZQ_RESET_CODE))


async def case_band(bench, checks, figures, scale):
    flags, band, counts = await bench.band_search()
    frequencies = [bench.model.band_frequency(index) * scale for index in range(4)]
    expected = [frequency / 2 / PRESCALE * BAND_WINDOW * CORE_PERIOD_PS * 1e-12 for frequency in frequencies]
    nearest = min(range(4), key=lambda index: abs(frequencies[index] - 3e9))
    figures.update(band=band, **{f"band{index}_count": count for index, count in enumerate(counts)})
    verdict(checks, "band", [band, nearest], band == nearest)
    verdict(checks, "other_band", band, band != min(range(4), key=lambda index: abs(
        bench.model.band_frequency(index) - 3e9)))
    verdict(checks, "counts", counts, all(abs(count - want) <= 2 for count, want in zip(counts, expected)))
    flags = await bench.train(FRAME_CODE)
    verdict(checks, "trained", flags["trained"], flags["trained"] and not flags["train_failed"])
    await same_latency(bench, checks, figures)


async def same_latency(bench, checks, figures, cycles=512):
    """Every lane error-free at the checker's one word latency, and user words stored at the
    controller's one latency on every lane."""
    errors = await bench.prbs_errors(cycles)
    verdict(checks, "prbs_errors", errors, sum(errors) == 0)
    before = bench.counts()
    bench.dut.traffic.value = 1
    await bench.command(user=True)
    await ClockCycles(bench.dut.clk_core, cycles)
    bench.dut.traffic.value = 0
    await ClockCycles(bench.dut.clk_core, STROBE_LATENCY + 4)
    await bench.command(user=False)
    after = bench.counts()
    checked = [new - old for new, old in zip(after["stored_checked"], before["stored_checked"])]
    wrong = [new - old for new, old in zip(after["stored_wrong"], before["stored_wrong"])]
    figures["stored_words"] = sum(checked)
    verdict(checks, "stored_words", [checked[0], wrong], checked[0] > cycles // 2 and sum(wrong) == 0)


async def case_skew(bench, checks, figures):
    temperature = bench.lanes.temperature
    checks.update(await bench.bring_up(FRAME_CODE))
    positions = await bench.positions()
    dqs = await bench.dqs()
    reference = bench.model.reference_search(temperature, FRAME_CODE)
    figures.update(dqs_code=dqs, reference_dqs_code=reference["dqs_code"], positions=positions,
                   reference_positions=reference["positions"])
    verdict(checks, "skew_span_ps", (max(bench.model.lane_skews) - min(bench.model.lane_skews)) * 1e12,
            abs(max(bench.model.lane_skews) - min(bench.model.lane_skews) - 13e-12) < 0.5e-12)
    offsets = [bench.lanes.offset(lane, position) * 1e12 for lane, position in enumerate(positions)]
    figures["worst_offset_ps"] = max(abs(offset) for offset in offsets)
    verdict(checks, "centred", [round(offset, 2) for offset in offsets],
            all(abs(offset) <= CENTRING_PS for offset in offsets))
    await same_latency(bench, checks, figures)


async def case_wrap(bench, checks, figures):
    temperature = bench.lanes.temperature
    lane = 0
    dqs_code = crossing_dqs(bench.model, lane, temperature)
    checks.update(await bench.bring_up(dqs_code, walk=False))
    first, last = (await bench.windows())[lane]
    position = (await bench.positions())[lane]
    reference = reference_sweep(bench.model, lane, dqs_code, temperature)
    figures.update(dqs_code=dqs_code, first=first, last=last, position=position,
                   reference_position=reference.position)
    verdict(checks, "across_turn", [first, last], first // CODES != last // CODES)
    verdict(checks, "centre", [position, reference.position], abs(position - reference.position) <= 3)
    errors = await bench.prbs_errors()
    verdict(checks, "prbs_errors", errors, sum(errors) == 0)


async def case_boundary(bench, checks, figures):
    temperature = bench.lanes.temperature
    dqs_code = boundary_dqs(bench.model, temperature)
    checks.update(await bench.bring_up(dqs_code))
    positions = await bench.positions()
    walked = await bench.dqs()
    reference = bench.model.reference_search(temperature, dqs_code)
    distances = [training.boundary_distance(position) for position in positions]
    figures.update(dqs_start=dqs_code, dqs_code=walked, least_distance=min(distances))
    verdict(checks, "walked", [dqs_code, walked], walked != dqs_code and walked // 64 == dqs_code // 64)
    clear = sum(distance >= training.CLEARANCE for distance in distances)
    reference_clear = sum(distance >= training.CLEARANCE for distance in reference["distances"])
    verdict(checks, "clear_lanes", [clear, reference_clear], clear >= reference_clear)
    verdict(checks, "distances", distances, clear == LANES or clear >= reference_clear)
    errors = await bench.prbs_errors()
    verdict(checks, "prbs_errors", errors, sum(errors) == 0)


async def ramp(bench, start, stop, intervals, traffic):
    """Retracking through a temperature ramp, one temperature step a retrack; the positions before each
    retrack."""
    dut = bench.dut
    await bench.write(RETRACK, RETRACK_INTERVAL)
    if traffic:
        dut.traffic.value = 1
        await bench.command(user=True)
    points = [{"temperature": start, "positions": await bench.positions()}]
    await bench.command(retrack=True)
    for interval in range(1, intervals + 1):
        temperature = start + (stop - start) * interval / intervals
        bench.lanes.set_temperature(temperature)

        # read between retracks, while every lane sits at its centre
        points.append({"temperature": temperature, "positions": await bench.positions()})
        limit = Timer(RETRACK_LIMIT_NS, unit="ns")
        if await First(FallingEdge(dut.retrack_req), limit) is limit:
            raise LogicError(f"no retrack at {temperature:g} C")
    await bench.command(retrack=False)
    dut.traffic.value = 0
    await ClockCycles(dut.clk_core, STROBE_LATENCY + 4)
    await bench.command(user=False)
    return points


async def case_retrack(bench, checks, figures):
    checks.update(await bench.bring_up(FRAME_CODE))
    points = await ramp(bench, bench.lanes.temperature, 105.0, RAMP_INTERVALS, traffic=True)
    flags = await bench.status()
    counts = bench.counts()
    moved = [points[-1]["positions"][lane] - points[0]["positions"][lane] for lane in range(LANES)]
    steps = max(abs(after["positions"][lane] - before["positions"][lane])
                for before, after in zip(points, points[1:]) for lane in range(LANES))
    figures["ramp"] = [point["positions"] for point in points]
    figures.update(stored_words=sum(counts["stored_checked"]), granted_cycles=counts["granted_cycles"],
                   largest_move=max(abs(value) for value in moved))
    verdict(checks, "stored_words", [sum(counts["stored_checked"]), counts["stored_wrong"]],
            sum(counts["stored_checked"]) > 0 and sum(counts["stored_wrong"]) == 0)
    verdict(checks, "withheld", counts["ready_while_granted"], counts["ready_while_granted"] == 0)
    verdict(checks, "granted", counts["granted_cycles"], counts["granted_cycles"] > 0)
    verdict(checks, "one_step", steps, steps <= 1)
    verdict(checks, "followed", moved, any(value != 0 for value in moved))
    verdict(checks, "not_lost", flags["lost"], not flags["lost"])
    offsets = [bench.lanes.offset(lane, position) * 1e12 for lane, position in enumerate(points[-1]["positions"])]
    verdict(checks, "centred_hot", [round(offset, 2) for offset in offsets],
            all(abs(offset) <= 1.5 * CENTRING_PS for offset in offsets))
    errors = await bench.prbs_errors()
    verdict(checks, "prbs_errors", errors, sum(errors) == 0)


async def case_retrain(bench, checks, figures):
    checks.update(await bench.bring_up(FRAME_CODE))
    first = await bench.positions()
    flags = await bench.train()
    second = await bench.positions()
    figures["largest_change"] = max(abs(a - b) for a, b in zip(first, second))
    verdict(checks, "retrained", flags["trained"], flags["trained"] and not flags["train_failed"])
    verdict(checks, "positions", [first, second], all(abs(a - b) <= 2 for a, b in zip(first, second)))
    await same_latency(bench, checks, figures)


async def case_idle(bench, checks, figures, cycles):
    checks.update(await bench.bring_up(FRAME_CODE))
    errors = await bench.prbs_errors()
    verdict(checks, "prbs_before", errors, sum(errors) == 0)
    dut = bench.dut
    await bench.command(idle=True)
    await RisingEdge(dut.pi_idle)

    stopped = 0

    async def count():
        nonlocal stopped
        while True:
            await FallingEdge(dut.clk_core)
            if int(dut.pi_idle.value):
                stopped += 1

    counter = cocotb.start_soon(count())

    # the request is taken a core edge after the write and pi_idle falls an edge later
    await ClockCycles(dut.clk_core, cycles - 2)
    await FallingEdge(dut.clk_core)
    dut.reg_addr.value = CONTROL
    dut.reg_wdata.value = bench.control & ~IDLE
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_core)
    dut.reg_write.value = 0
    bench.control &= ~IDLE
    await FallingEdge(dut.pi_idle)
    await ClockCycles(dut.clk_core, 2)
    counter.cancel()
    figures["idle_cycles"] = stopped
    verdict(checks, "idle_cycles", stopped, stopped == cycles)
    flags = await bench.wait_for(lambda flags: not flags["idle"], 256, 8)
    verdict(checks, "resumed", flags["idle"], not flags["idle"])
    await same_latency(bench, checks, figures)


async def case_prbs_error(bench, checks, figures):
    checks.update(await bench.bring_up(FRAME_CODE))
    dut = bench.dut
    lane = 3
    await bench.command(CLEAR_ERRORS)
    await ClockCycles(dut.clk_core, 64)
    dut.inject_bit.value = 5
    dut.inject.value = 1 << lane
    await ClockCycles(dut.clk_core, 2)
    dut.inject.value = 0
    await ClockCycles(dut.clk_core, 256)
    errors = await bench.errors()
    figures["injected_lane_errors"] = errors[lane]
    verdict(checks, "counted", errors, errors[lane] == 1 and sum(errors) == 1)


async def case_reset_in_training(bench, checks, figures):
    await bench.zq()
    await bench.band_search()
    await bench.command(TRAIN_START)
    await ClockCycles(bench.dut.clk_core, 3000)
    flags = await bench.status()
    verdict(checks, "interrupted", flags["training"], flags["training"])
    await bench.reset()
    flags = await bench.status()
    verdict(checks, "clean", flags, not any(flags[name] for name in STATUS_BITS) and flags["polarity"] == 0)
    checks.update(await bench.bring_up(FRAME_CODE))
    await same_latency(bench, checks, figures)


async def case_code_map(bench, checks, figures):
    """Every code held on each of the nine walks while the rings are held, the DQS register's start code,
    and the codes that the walks reach in training, against the interpolator's own map."""
    dut = bench.dut
    wrong = []
    for code in range(CODES):
        await bench.write(DQS, code << 8)
        await ClockCycles(dut.clk_core, 2)
        await FallingEdge(dut.clk_core)
        words = [int(dut.dq_code.value) >> (8 * lane) & 0xff for lane in range(LANES)] + [int(dut.dqs_code.value)]
        wrong += [(code, word) for word in words if word != codes.pins_word(code)]
    figures["held_wrong"] = wrong[:8]
    verdict(checks, "held", len(wrong), not wrong)

    checks.update(await bench.bring_up(FRAME_CODE))
    reached = [position % CODES for position in await bench.positions()] + [await bench.dqs()]
    selected = list(bench.lanes.codes) + [bench.lanes.dqs_code]
    figures.update(reached=reached, selected=selected)
    verdict(checks, "walked", sum(a != b for a, b in zip(reached, selected)), reached == selected)


async def case_polarity(bench, checks, figures):
    checks.update(await bench.bring_up(FRAME_CODE))
    dut = bench.dut
    lane = 5
    before = await bench.positions()
    dut.pi_polarity_fault.value = 1 << lane
    reset = 0
    for _ in range(64):
        await RisingEdge(dut.clk_core)
        reset = int(dut.pi_rst.value)
        if reset:
            break
    dut.pi_polarity_fault.value = 0
    flags = await bench.wait_for(lambda flags: not flags["training"], 30000, 256)
    after = await bench.positions()
    verdict(checks, "lane_reset", reset, reset == 1 << lane)
    verdict(checks, "booked", flags["polarity"], flags["polarity"] == 1 << lane)
    verdict(checks, "retrained", [before[lane], after[lane]], abs(before[lane] - after[lane]) <= 2
            and not flags["train_failed"])
    await same_latency(bench, checks, figures)


CASES = {
    "reset": (case_reset, {}),
    "zq": (case_zq, {}),
    "zq_out_of_range": (case_zq_out_of_range, {"rzq": RZQ_OUT_OF_RANGE_OHMS}),
    "band_slow": (case_band, {"band_scale": 0.88}),
    "band_fast": (case_band, {"band_scale": 1.12}),
    "skew": (case_skew, {}),
    "wrap": (case_wrap, {}),
    "boundary": (case_boundary, {}),
    "retrack": (case_retrack, {"temperature": 0.0}),
    "retrain": (case_retrain, {}),
    "idle_odd": (case_idle, {"idle_cycles": IDLE_CYCLES[0]}),
    "idle_even": (case_idle, {"idle_cycles": IDLE_CYCLES[1]}),
    "prbs_error": (case_prbs_error, {}),
    "reset_in_training": (case_reset_in_training, {}),
    "polarity": (case_polarity, {}),
    "code_map": (case_code_map, {}),
}


def load_model(description):
    from .logic_model import LogicModel
    return LogicModel.from_description(json.loads(Path(description).read_text()))


@cocotb.test()
async def logic_case(dut):
    """One case of the logic bench, or the loops that the model benches close, as LOGIC_SETTINGS names."""
    settings = json.loads(os.environ["LOGIC_SETTINGS"])
    model = load_model(settings["description"])
    name = settings["case"]
    bench = Bench(dut, model, settings)
    checks, figures = {}, {}
    if name == "loops":
        await bench.start()
        result = await loops(bench, settings)
    else:
        case, options = CASES[name]
        await bench.start(options.get("band_scale", 1.0))
        if name == "band_slow" or name == "band_fast":
            await case(bench, checks, figures, options["band_scale"])
        elif name.startswith("idle"):
            await case(bench, checks, figures, options["idle_cycles"])
        else:
            await case(bench, checks, figures)
        verdict(checks, "walk_steps", bench.lanes.largest_move, bench.lanes.largest_move <= MAX_STEP)
        result = {"case": name, "checks": checks, "figures": figures}
    Path(settings["result"]).write_text(json.dumps(result, indent=1, default=int))


# lane_train's probe states, from its state encoding
PROBE_STATES = (3, 4)


async def record_sweeps(bench, lane, sweeps):
    """Every probe of one lane as (position, passed), a list for each sweep that the lane starts."""
    dut = bench.dut
    trainer = dut.dut.lanes[lane].trainer
    while True:
        await RisingEdge(trainer.clear_probe)
        position = signed12(int(trainer.position.value))
        while int(trainer.state.value) in PROBE_STATES:
            await trainer.state.value_change
        await Timer(1, unit="ps")
        if position == signed12(int(dut.dut.sequencer.sweep_start.value)) or not sweeps:
            sweeps.append([])
        sweeps[-1].append((position, bool(int(trainer.passed.value))))


async def loops(bench, settings):
    flags, pull_up, pull_down = await bench.zq()
    result = {"zq_pu": pull_up, "zq_pd": pull_down, "zq_timeout": flags["zq_timeout"]}
    flags, band, _ = await bench.band_search()
    result["band"] = band
    sweeps = [[] for _ in range(LANES)]
    recorders = [cocotb.start_soon(record_sweeps(bench, lane, sweeps[lane])) for lane in range(LANES)]
    flags = await bench.train(settings.get("dqs_start", FRAME_CODE))
    for recorder in recorders:
        recorder.cancel()
    result["traces"] = [lane[-1] if lane else [] for lane in sweeps]
    result["trained"] = flags["trained"] and not flags["train_failed"] and not flags["train_timeout"]
    result["train_failed"], result["train_timeout"] = flags["train_failed"], flags["train_timeout"]
    if not result["trained"]:
        return result
    positions = await bench.positions()
    result.update(dqs_code=await bench.dqs(), positions=positions, codes=[p % CODES for p in positions])
    result["windows"] = [list(window) for window in await bench.windows()]
    if settings.get("ramp_to") is None:
        result["ramp"] = [{"temperature": bench.lanes.temperature, "positions": positions}]
    else:
        result["ramp"] = await ramp(bench, bench.lanes.temperature, settings["ramp_to"],
                                    settings["intervals"], traffic=False)
    return result


# build and run

def build(folder):
    get_runner("icarus").build(sources=RTL + TESTBENCH, hdl_toplevel=TOP, build_dir=folder, always=True,
                               parameters={"STROBE_LATENCY": STROBE_LATENCY}, timescale=("1ps", "1fs"),
                               log_file=Path(folder) / "build.log")


def simulate(build_folder, folder, settings):
    """One simulation in its own folder; the result file it wrote."""
    return icarus.run_test("writepath.logic", TOP, build_folder, folder, "LOGIC_SETTINGS", settings, "result.json",
                           LogicError)


def close_loops(description, folder, temperature, ramp_to=None, intervals=RAMP_INTERVALS):
    """ZQ, band search and the byte's training in Icarus around a model description at a temperature,
    then retracking through a ramp to ramp_to where it is given."""
    before = own_cpu_seconds()
    try:
        temperature = training.checked_temperature(temperature)
        if ramp_to is not None:
            ramp_to = training.checked_temperature(ramp_to)
    except training.TrainingError as error:
        raise LogicError(str(error)) from None
    if ramp_to is not None and (isinstance(intervals, bool) or not isinstance(intervals, int) or intervals < 1):
        raise LogicError(f"interval count {intervals!r} is not a positive integer")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    description_path = folder / "description.json"
    description_path.write_text(json.dumps(description))
    build_folder = folder / "rtl_build"
    build(build_folder)
    result = simulate(build_folder, folder / "loops", {
        "case": "loops", "description": str(description_path), "temperature": float(temperature),
        "ramp_to": None if ramp_to is None else float(ramp_to), "intervals": intervals, "seed": CASE_SEED})
    if result.get("train_timeout"):
        raise LogicError("training timed out")
    if not result.get("trained"):
        raise LogicError("training found no window on every lane")
    result = {key: result[key] for key in LOOP_KEYS if key != "cpu_seconds"} | {
        "windows": result.get("windows"),
        "traces": [[(position, passed) for position, passed in trace] for trace in result.get("traces", [])]}
    result["cpu_seconds"] = own_cpu_seconds() - before
    return loops_result(result, None if ramp_to is None else intervals)


def run_case(build_folder, folder, name, description):
    settings = {"case": name, "description": str(description), "seed": CASE_SEED}
    settings.update({key: value for key, value in CASES[name][1].items() if key in ("rzq", "temperature")})
    return case_result(simulate(build_folder, Path(folder) / name, settings))


def code_map_errors(checks):
    """Held codes and walked lanes of the code_map case whose select word is off the interpolator's map."""
    if not all(isinstance(checks.get(name, [None])[0], int) for name in ("held", "walked")):
        return float("nan")
    return checks["held"][0] + checks["walked"][0]


def run(env):
    before = own_cpu_seconds()
    if not DESCRIPTION.exists():
        raise SystemExit(f"no model description at {DESCRIPTION}")
    build_folder = env.folder / "rtl_build"
    build(build_folder)
    failures = 0
    results = {}
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(run_case, build_folder, env.folder, name, DESCRIPTION) for name in CASES}
        for name, future in futures.items():
            try:
                _, passed, checks = future.result()
            except LogicError as error:
                passed, checks = False, {"error": [str(error), False]}
            results[name] = {"passed": passed, "checks": checks}
            failures += not passed
            figure(f"case_{name}", int(passed))
    (env.folder / "cases.json").write_text(json.dumps(results, indent=1, default=int))
    unknown = results["reset"]["checks"].get("unknown_outputs", [None, False])[0]
    figure("reset_unknown_outputs", unknown if isinstance(unknown, int) else float("nan"))
    figure("code_map_errors", code_map_errors(results["code_map"]["checks"]))
    figure("cases", len(CASES))
    figure("failures", failures)
    figure("cpu_seconds", own_cpu_seconds() - before)
    if failures:
        for name, result in results.items():
            if not result["passed"]:
                bad = {key: value for key, value in result["checks"].items() if not value[1]}
                print(f"{name}: {json.dumps(bad, default=int)}", flush=True)
