"""ZQ calibration on transistors: the RTL's search closing on the replica and comparator, then the driver.

zq_cal runs in Icarus under cocotb, and every comparator decision that the search asks for comes from a
short transient of zq_replica and zq_comparator at the corner, started at the codes before the change.
The driver's impedance is then measured at the found codes as the lane measures it.
"""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer
from cocotb_tools.runner import get_runner

from . import icarus, spice
from .bench import Deck, Environment, figure, own_cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "zq_cal.sv"
INVERTER = "INVx1_ASAP7_75t_R"

RESET_CODE = 52
TOP_CODE = 127
SETTLE_CYCLES = 2
DECISION_CYCLES = 6
WALK_DECISIONS = 8
# 750 MHz rounded down to an even number of ps, so the settle is never longer than the logic's
CORE_PERIOD_PS = 1332
CYCLE_LIMIT = 2 * (7 + WALK_DECISIONS) * DECISION_CYCLES + 40

RZQ_OHMS = 240.0
# the weakest replica pull-up, at code 0 at ss, is about 880 ohm
RZQ_OUT_OF_RANGE_OHMS = 2000.0
ZQ_PIN_FARADS = 1e-12
DIVIDER_OHMS = 4e3
REF_FARADS = 1e-12
SLICES = 12
CODE_CHANGE = 0.1e-9
SOURCE_EDGE = 20e-12
LOGIC_LOW, LOGIC_HIGH = 0.2, 0.8
# the time step collapses at the strobe with a largest step of 3 ps or more at ff
LARGEST_STEP = 2e-12
# the latch holds up while clk is high, so it is read here rather than at the logic's sampling edge a
# core cycle after the strobe
READ_DELAY = 300e-12


# the driver's impedance rows, 40 ohm within 10 %
ROUT_RANGE = (36.0, 44.0)


class ZqError(RuntimeError):
    pass


@dataclass
class Decision:
    up: int
    mid: float
    ref: float
    delay: float


def code_bits(code):
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} outside 0..{TOP_CODE}")
    return [(code >> bit) & 1 for bit in range(7)]


def read_decision(values, vdd):
    """The comparator's output bit, its inputs at the strobe and its decision time, from a deck's measures."""
    missing = [name for name in ("upv", "midv", "refv", "tclk", "tsplit") if name not in values]
    if missing:
        raise ZqError(f"decision deck printed no {', '.join(missing)}")
    level = values["upv"] / vdd
    if LOGIC_LOW < level < LOGIC_HIGH:
        raise ZqError(f"comparator output at {level:.2f} VDD when the logic reads it")
    delay = values["tsplit"] - values["tclk"]
    if delay <= 0:
        raise ZqError(f"comparator split {delay * 1e12:.1f} ps before its clock")
    if delay >= READ_DELAY:
        raise ZqError(f"comparator split {delay * 1e12:.1f} ps after its clock, after its output was read")
    return Decision(int(level >= LOGIC_HIGH), values["midv"], values["refv"], delay)


def decision_deck(env, rzq, phase, codes, previous):
    """Replica and comparator from the previous codes to the new ones, strobed after the logic's settle."""
    period = CORE_PERIOD_PS * 1e-12
    strobe = CODE_CHANGE + SETTLE_CYCLES * period
    sample = strobe + READ_DELAY
    vdd = env.vdd
    lines = [f"* zq decision, phase {phase}, codes {codes[0]} {codes[1]} after {previous[0]} {previous[1]}",
             env.includes().rstrip(),
             f"vdd vdd 0 {vdd}", f"vbench vdd_bench 0 {vdd}"]

    # codes through kit inverters
    for side, new, old in (("pu", codes[0], previous[0]), ("pd", codes[1], previous[1])):
        for bit, (now, before) in enumerate(zip(code_bits(new), code_bits(old))):
            net = f"zq_{side}{bit}"
            lines += [f"vstep_{net} step_{net} 0 pwl(0 {vdd * (1 - before)} {CODE_CHANGE:.4e} {vdd * (1 - before)} "
                      f"{CODE_CHANGE + SOURCE_EDGE:.4e} {vdd * (1 - now)})",
                      f"xstep_{net} 0 vdd_bench step_{net} {net} {INVERTER}"]
    lines += [f"vstep_phase step_phase 0 {vdd * (1 - phase)}",
              f"xstep_phase 0 vdd_bench step_phase zq_pd_phase {INVERTER}",
              f"vstep_clk step_clk 0 pwl(0 {vdd} {strobe:.4e} {vdd} {strobe + SOURCE_EDGE:.4e} 0)",
              f"xstep_clk 0 vdd_bench step_clk clk {INVERTER}"]

    # replica, reference resistor and pin
    pull_up = " ".join(f"zq_pu{bit}" for bit in range(7))
    pull_down = " ".join(f"zq_pd{bit}" for bit in range(7))
    lines += [f"xreplica {pull_up} {pull_down} zq_pd_phase rzq zq_mid vdd 0 zq_replica",
              f"rzq rzq 0 {rzq}", f"czq rzq 0 {ZQ_PIN_FARADS}"]

    # reference from a divider on the bench supply
    lines += [f"rtop vdd_bench ref {DIVIDER_OHMS}", f"rbottom ref 0 {DIVIDER_OHMS}", f"cref ref 0 {REF_FARADS}"]

    # comparator into the logic's synchroniser input
    lines += ["xcomparator zq_mid ref clk up vdd 0 zq_comparator",
              f"xsync 0 vdd_bench up up_load {INVERTER}"]

    lines += [".options method=gear", ".control", f"tran 1p {sample + 20e-12:.4e} 0 {LARGEST_STEP:.1e}",
              "let split = abs(v(xcomparator.x) - v(xcomparator.y))",
              f"meas tran tclk when v(clk)={vdd / 2} rise=1",
              f"meas tran midv find v(zq_mid) at={strobe - 20e-12:.4e}",
              f"meas tran refv find v(ref) at={strobe - 20e-12:.4e}",
              f"meas tran tsplit when split={vdd / 2} rise=1 from={strobe:.4e}",
              f"meas tran upv find v(up) at={sample:.4e}",
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decide(env, rzq, phase, codes, previous, index):
    deck = Deck(env, f"decision{index:02d}", decision_deck(env, rzq, phase, codes, previous))
    return read_decision(spice.measures(deck.run(timeout=600)), env.vdd)


# search

@cocotb.test()
async def search(dut):
    """zq_cal against the transistor decisions, or against a threshold code where a test sets one."""
    settings = json.loads(os.environ["ZQ_SETTINGS"])
    threshold = settings.get("threshold")
    env = None
    if threshold is None:
        env = Environment(corner=settings["corner"], vdd=settings["vdd"], header=Path(settings["header"]),
                          netlist=Path(settings["netlist"]), folder=Path(settings["folder"]))
    decisions = []

    async def comparator():
        previous = (RESET_CODE, RESET_CODE)
        while True:
            await RisingEdge(dut.zq_clk)
            phase = int(dut.zq_pd_phase.value)
            codes = (int(dut.zq_pu.value), int(dut.zq_pd.value))
            if threshold is None:
                result = decide(env, settings["rzq"], phase, codes, previous, len(decisions))
            else:
                # up means zq_mid above ref: a pull-up stronger than its threshold, a pull-down weaker
                strong = codes[phase] > threshold[phase]
                result = Decision(int(strong != bool(phase)), 0.0, 0.0, 100e-12)
            decisions.append({"phase": phase, "pu": codes[0], "pd": codes[1], "up": result.up,
                              "mid": result.mid, "ref": result.ref, "delay": result.delay})
            previous = codes
            await Timer(max(1, round(result.delay * 1e12)), unit="ps")
            dut.zq_up.value = result.up

    cocotb.start_soon(Clock(dut.clk, CORE_PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.zq_up.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)
    reset_codes = (int(dut.zq_pu.value), int(dut.zq_pd.value))
    cocotb.start_soon(comparator())
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(CYCLE_LIMIT):
        await RisingEdge(dut.clk)
        if int(dut.done.value):
            break
    result = {"done": int(dut.done.value), "timeout": int(dut.timeout.value),
              "pu": int(dut.zq_pu.value), "pd": int(dut.zq_pd.value), "reset": list(reset_codes),
              "decisions": decisions}
    Path(settings["result"]).write_text(json.dumps(result, indent=1))
    assert result["done"], f"zq_cal not done after {CYCLE_LIMIT} cycles"


def build(folder):
    get_runner("icarus").build(sources=[RTL], hdl_toplevel="zq_cal", build_dir=folder, always=True,
                 parameters={"RESET_CODE": RESET_CODE, "SETTLE": SETTLE_CYCLES,
                             "DECISION": DECISION_CYCLES, "WALK": WALK_DECISIONS},
                 log_file=Path(folder) / "build.log")


def run_search(build_folder, folder, settings):
    """One search in its own folder; the result as the cocotb test wrote it."""
    return check_search(icarus.run_test("writepath.zq", "zq_cal", build_folder, folder, "ZQ_SETTINGS", settings,
                                        "search.json", ZqError))


def check_search(result):
    for key in ("done", "timeout", "pu", "pd", "reset", "decisions"):
        if key not in result:
            raise ZqError(f"search result has no '{key}'")
    if not result["done"]:
        raise ZqError("zq_cal did not finish")
    for code in (result["pu"], result["pd"], *result["reset"]):
        code_bits(code)
    return result


def decisions_per_phase(result, phase):
    return sum(1 for decision in result["decisions"] if decision["phase"] == phase)


# driver

def driver_deck(env, requests):
    """12 slices, pad held at VDD/2, one operating point for each (side, code)."""
    pull_up = " ".join(f"pu{bit}" for bit in range(7))
    pull_down = " ".join(f"pd{bit}" for bit in range(7))
    lines = ["* driver impedance at the ZQ codes", env.includes().rstrip(),
             "vdd vdd 0 {vdd}", "vpad pad 0 {vdd/2}", "vdata data 0 0",
             "ven en 0 {vdd}", "vsel sel 0 0", "vpost post 0 0"]
    lines += [f"v{side}{bit} {side}{bit} 0 0" for side in ("pu", "pd") for bit in range(7)]
    lines.append(f"xslices data post sel en {pull_up} {pull_down} pad vdd 0 driver_slice units={SLICES}")
    lines.append(".control")
    for index, (side, code) in enumerate(requests):
        lines.append(f"alter vdata {env.vdd if side == 'pu' else 0}")
        for other in ("pu", "pd"):
            for bit, on in enumerate(code_bits(code if other == side else 0)):
                lines.append(f"alter v{other}{bit} {env.vdd * on}")
        lines += ["op", f"let ipad{index} = i(vpad)", f"print ipad{index}"]
    lines += ["echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_impedances(env, requests):
    values = spice.measures(Deck(env, "driver", driver_deck(env, requests)).run(timeout=600))
    impedances = {}
    for index, request in enumerate(requests):
        current = values.get(f"ipad{index}")
        if current is None:
            raise ZqError(f"driver deck printed no pad current for {request}")
        impedances[request] = pad_impedance(current, env.vdd)
    return impedances


def pad_impedance(current, vdd):
    """(VDD - V)/I and V/I are the same with the pad at VDD/2."""
    if not abs(current) > 0:
        raise ZqError("no pad current")
    return vdd / 2 / abs(current)


def code_figures(impedance, code):
    """Step to each neighbour and distance to each end of the range, in percent of the found impedance;
    impedance maps codes (the found one, its neighbours, 0 and 127) to ohms."""
    needed = {code, 0, TOP_CODE} | {neighbour for neighbour in (code - 1, code + 1) if 0 <= neighbour <= TOP_CODE}
    missing = sorted(needed - set(impedance))
    if missing:
        raise ZqError(f"no impedance at codes {missing}")
    found = impedance[code]
    if not (impedance[0] >= found >= impedance[TOP_CODE]):
        raise ZqError(f"impedance not falling with the code: {impedance[0]:.1f}, {found:.1f}, "
                      f"{impedance[TOP_CODE]:.1f} ohm at codes 0, {code}, {TOP_CODE}")
    steps = [abs(impedance[neighbour] - found) / found * 100
             for neighbour in (code - 1, code + 1) if 0 <= neighbour <= TOP_CODE]
    return {"step_pct": max(steps),
            "lower_end_pct": (impedance[0] - found) / found * 100,
            "upper_end_pct": (found - impedance[TOP_CODE]) / found * 100}


def replica_error(result, phase, code, driver_ohms, vdd):
    """The replica's own impedance at the found code, scaled to 12 slices, against the driver's, in percent.

    The pull-up is read from zq_mid against rzq, and the pull-down against the pull-up copy, which is taken
    at the replica pull-up's value."""
    mids = [decision["mid"] for decision in result["decisions"]
            if decision["phase"] == 0 and decision["pu"] == result["pu"]]
    if not mids:
        raise ZqError("the search never strobed at its own pull-up code")
    pull_up = RZQ_OHMS * (vdd - mids[-1]) / mids[-1]
    if phase == 0:
        replica = pull_up
    else:
        mids = [decision["mid"] for decision in result["decisions"]
                if decision["phase"] == 1 and decision["pd"] == code]
        if not mids:
            raise ZqError("the search never strobed at its own pull-down code")
        replica = pull_up * mids[-1] / (vdd - mids[-1])
    return (replica * 2 / SLICES - driver_ohms) / driver_ohms * 100


def run(env):
    before = own_cpu_seconds()
    build_folder = env.folder / "rtl_build"
    build(build_folder)
    settings = {"corner": env.corner, "vdd": env.vdd, "header": str(env.header), "netlist": str(env.netlist)}

    def search_case(name, rzq):
        folder = env.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        return run_search(build_folder, folder, dict(settings, rzq=rzq, folder=str(folder)))

    with ThreadPoolExecutor(2) as pool:
        calibrated = pool.submit(search_case, "search", RZQ_OHMS)
        out_of_range = pool.submit(search_case, "search_out_of_range", RZQ_OUT_OF_RANGE_OHMS)
        result, timeout_case = calibrated.result(), out_of_range.result()

    # decisions and the comparator
    figure("zq_pu_decisions", decisions_per_phase(result, 0))
    figure("zq_pd_decisions", decisions_per_phase(result, 1))
    delays = [decision["delay"] for decision in result["decisions"] + timeout_case["decisions"]]
    figure("zq_comparator_decision_max_ps", max(delays) * 1e12)
    figure("zq_timeout", result["timeout"])

    # driver at the found and reset codes
    driver_folder = env.folder / "driver"
    driver_folder.mkdir(parents=True, exist_ok=True)
    found = {"pu": result["pu"], "pd": result["pd"]}
    requests = sorted({(side, code) for side in ("pu", "pd")
                       for code in (found[side] - 1, found[side], found[side] + 1, 0, TOP_CODE, RESET_CODE)
                       if 0 <= code <= TOP_CODE})
    impedances = driver_impedances(replace(env, folder=driver_folder), requests)
    if result["timeout"]:
        # the driver keeps the reset codes, so those are the impedances it drives with; a time-out never
        # passes, so the bench stops where they would meet the rows
        kept = {side: impedances[side, found[side]] for side in ("pu", "pd")}
        for side in ("pu", "pd"):
            figure(f"zq_{side}_code", found[side])
            figure(f"rout_{side}_ohm", kept[side])
            figure(f"rout_{side}_untrimmed_ohm", impedances[side, RESET_CODE])
        if all(ROUT_RANGE[0] <= ohms <= ROUT_RANGE[1] for ohms in kept.values()):
            raise ZqError(f"calibration against {RZQ_OHMS:.0f} ohm timed out, and the kept codes would meet "
                          f"the rows")
        print(f"calibration against {RZQ_OHMS:.0f} ohm timed out; the driver keeps codes {found['pu']} and "
              f"{found['pd']}", file=sys.stderr, flush=True)
        figure("cpu_seconds", own_cpu_seconds() - before)
        return
    for phase, side in enumerate(("pu", "pd")):
        impedance = {code: ohms for (which, code), ohms in impedances.items() if which == side}
        figures = code_figures(impedance, found[side])
        figure(f"zq_{side}_code", found[side])
        figure(f"rout_{side}_ohm", impedance[found[side]])
        figure(f"rout_{side}_untrimmed_ohm", impedance[RESET_CODE])
        figure(f"zq_{side}_step_pct", figures["step_pct"])
        figure(f"zq_{side}_lower_end_pct", figures["lower_end_pct"])
        figure(f"zq_{side}_upper_end_pct", figures["upper_end_pct"])
        figure(f"zq_{side}_replica_error_pct",
               replica_error(result, phase, found[side], impedance[found[side]], env.vdd))

    # reference out of range
    kept = timeout_case["pu"] == RESET_CODE and timeout_case["pd"] == RESET_CODE
    flag = int(bool(timeout_case["timeout"]) and kept)
    figure("zq_timeout_case_pu_code", timeout_case["pu"])
    figure("zq_timeout_case_pd_code", timeout_case["pd"])
    figure("zq_timeout_case_decisions", len(timeout_case["decisions"]))
    figure("zq_timeout_case_flag", flag)
    if not flag:
        raise ZqError(f"reference of {RZQ_OUT_OF_RANGE_OHMS:.0f} ohm: time-out {timeout_case['timeout']}, "
                      f"codes {timeout_case['pu']} {timeout_case['pd']} (reset {RESET_CODE})")
    figure("cpu_seconds", own_cpu_seconds() - before)


if __name__ == "__main__":
    sys.exit("run through python3 -m writepath zq")
