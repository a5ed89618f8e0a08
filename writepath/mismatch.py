import hashlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import inl, pi, spice, startup
from .bench import Deck, figure, own_cpu_seconds

SEEDS = (1, 2, 3)
SIDE_BY_SIDE = 2
# the DAC's offset sigma is estimated from this many seeds of DC runs (about 13 % accuracy at 30)
DAC_OFFSET_SEEDS = tuple(range(101, 131))
DAC_OFFSET_TAPS = (0, 31, 63)

# threshold mismatch of a one-fin, one-finger, 20 nm device; wider devices scale by 1/sqrt(nfin*nf)
SIGMA_VT = 15e-3
TOPS = ("interpolator_core", "pi_dac")
TOP_PATHS = {"interpolator_core": "xcore", "pi_dac": "xdac"}

# even and odd quadrants bend alike in halves of the circuit that mirror each other without mismatch,
# so the curvature is swept in one of each (quadrants 2 and 3 agreed with 0 and 1 within 0.15 LSB at tt)
CURVATURE_QUADRANTS = (0, 1)


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    header: str
    params: dict
    lines: list


def strip_comment(line):
    return line.split("$")[0].rstrip() if not line.lstrip().startswith("*") else ""


def parse_subcircuits(text):
    """Every .subckt of a netlist, nested ones included, by lower-case name; continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, stack = {}, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            params = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            stack.append(Subcircuit(words[1].lower(), line, params, []))
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(f"'.ends' without '.subckt': {line}")
            done = stack.pop()
            found[done.name] = done
        elif stack:
            stack[-1].lines.append(line)
    if stack:
        raise NetlistError(f"subcircuit {stack[-1].name} has no '.ends'")
    return found


def device_size(words, params):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.lower().split("=", 1)
            values[key] = value
    size = 1.0
    for key in ("nfin", "nf"):
        text = values.get(key, "1")
        match = re.fullmatch(r"\{(\w+)\}", text)
        if match:
            if match.group(1) not in params:
                raise NetlistError(f"{key}={text} has no value here")
            text = params[match.group(1)]
        try:
            size *= float(text)
        except ValueError:
            raise NetlistError(f"cannot read {key}={text}") from None
    return size


def draw(seed, path):
    digest = hashlib.sha256(f"{seed}:{path.lower()}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:8], "little")).standard_normal())


class Uniquifier:
    """Copies of the interpolator's subcircuits, one for each instance, with a threshold shift on every device."""

    def __init__(self, subcircuits, seed):
        self.subcircuits = subcircuits
        self.seed = seed
        self.written = []
        self.shifts = {}

    def copy(self, name, path, params, new_name):
        circuit = self.subcircuits[name]
        scope = dict(circuit.params)
        scope.update(params)
        body = []
        for line in circuit.lines:
            text = strip_comment(line)
            words = text.split()
            if not words:
                continue
            first = words[0].lower()
            if first.startswith("n"):
                device = f"{path}.{first}"
                sigma = SIGMA_VT / np.sqrt(device_size(words, scope))
                shift = sigma * draw(self.seed, device)
                self.shifts[device] = shift
                body.append(f"{text} delvtrand={shift:.6e}")
            elif first.startswith("x"):
                child, index = self.child(words)
                child_params = dict(word.lower().split("=", 1) for word in words[index + 1:] if "=" in word)
                resolved = {key: scope.get(value.strip("{}"), value) for key, value in child_params.items()}
                child_path = f"{path}.{first}"
                child_name = f"{child}__{child_path.replace('.', '_')}"
                self.copy(child, child_path, resolved, child_name)
                body.append(" ".join(words[:index] + [child_name] + words[index + 1:]))
            else:
                body.append(text)
        header = circuit.header.split()
        header[1] = new_name
        self.written.append("\n".join([" ".join(header)] + body + [f".ends {new_name}"]))

    def child(self, words):
        for index in range(len(words) - 1, 0, -1):
            if "=" not in words[index]:
                if words[index].lower() not in self.subcircuits:
                    raise NetlistError(f"instance {words[0]} of unknown subcircuit {words[index]}")
                return words[index].lower(), index
        raise NetlistError(f"cannot read instance line: {' '.join(words)}")


def seed_netlist(text, seed):
    """The netlist with the interpolator's blocks replaced by copies that carry this seed's mismatch."""
    subcircuits = parse_subcircuits(text)
    missing = [top for top in TOPS if top not in subcircuits]
    if missing:
        raise NetlistError(f"no subcircuit {', '.join(missing)} in the netlist")
    unique = Uniquifier(subcircuits, seed)
    for top in TOPS:
        unique.copy(top, TOP_PATHS[top], {}, top)
    replaced = set()
    for top in TOPS:
        replaced |= hierarchy(subcircuits, top)
    kept = remove_subcircuits(text, replaced)
    return kept + "\n" + "\n\n".join(unique.written) + "\n", unique.shifts


def hierarchy(subcircuits, name):
    names = {name}
    for line in subcircuits[name].lines:
        words = strip_comment(line).split()
        if words and words[0].lower().startswith("x"):
            for word in reversed(words[1:]):
                if "=" not in word:
                    names |= hierarchy(subcircuits, word.lower())
                    break
    return names


def remove_subcircuits(text, names):
    kept, depth = [], 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if depth:
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
            continue
        if keyword == ".subckt" and words[1].lower() in names:
            depth = 1
            continue
        kept.append(line)
    return "\n".join(kept)


@dataclass
class SeedEnvironment:
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    cells: dict

    def includes(self, *circuits):
        return f".include {self.header}\n.include {self.netlist}\n"


def seed_environment(env, seed):
    folder = env.folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(env.netlist).read_text() + "\n" + (spice.ROOT / "circuits" / "interpolator.sp").read_text()
    netlist, shifts = seed_netlist(text, seed)
    path = folder / "netlist.spice"
    path.write_text(netlist)
    cells = {f"{TOP_PATHS['interpolator_core']}.{instance}": f"{name}__{TOP_PATHS['interpolator_core']}_{instance}"
             for instance, name in core_instances(text).items()}
    return SeedEnvironment(env.corner, env.vdd, env.header, path, folder, cells), shifts


def core_instances(text):
    """Instance name to subcircuit name of the core's own instances."""
    core = parse_subcircuits(text)["interpolator_core"]
    instances = {}
    for line in core.lines:
        words = strip_comment(line).split()
        if words and words[0].lower().startswith("x"):
            instances[words[0].lower()] = [word for word in words if "=" not in word][-1].lower()
    return instances


def dac_offsets(env, seeds):
    """Offset of pi_dac's output under each seed's mismatch, against the same taps without mismatch, as
    the mean over DAC_OFFSET_TAPS (the part common to every tap), with the largest spread between taps."""
    nominal_folder = env.folder / "dac_offset" / "nominal"
    nominal_folder.mkdir(parents=True, exist_ok=True)
    decks = [("nominal", replace(env, folder=nominal_folder))]
    text = Path(env.netlist).read_text() + "\n" + (spice.ROOT / "circuits" / "interpolator.sp").read_text()
    for seed in seeds:
        folder = env.folder / "dac_offset" / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "netlist.spice"
        path.write_text(seed_netlist(text, seed)[0])
        decks.append((f"seed{seed}", SeedEnvironment(env.corner, env.vdd, env.header, path, folder, {})))

    def levels(item):
        name, seed_env = item
        text = Deck(seed_env, "dac", pi.dac_deck(seed_env, list(DAC_OFFSET_TAPS))).run()
        values = spice.measures(text)
        found = [values.get(f"level{tap}") for tap in DAC_OFFSET_TAPS]
        if None in found:
            raise spice.SimulationError(f"dac offset deck {name}: a tap level was not printed")
        return np.array(found)

    with ThreadPoolExecutor(max_workers=pi.JOBS) as pool:
        results = list(pool.map(levels, decks))
    reference = results[0]
    offsets = np.array([np.mean(levels - reference) for levels in results[1:]])
    spread = max(float(np.ptp(levels - reference)) for levels in results[1:])
    return offsets, spread


def crossings(env, start, dac):
    """The four boundary decks of a seed, run side by side and analysed."""
    work = []
    for boundary in range(4):
        text, probes = pi.boundary_deck(env, boundary, start, dac, step=False)
        work.append(lambda b=boundary, t=text, p=probes: pi.simulate(env, f"boundary{b}", t, p))
    return [pi.analyse_crossing(waves, env.vdd, b) for b, waves in enumerate(pi.run_jobs(work))]


def seed_run(env, seed):
    """One seed: its own start point, its DAC by DC and the four boundary decks."""
    seed_env, shifts = seed_environment(env, seed)
    outcome = {"devices": len(shifts),
               "delvtrand_rms_mv": float(np.sqrt(np.mean(np.square(list(shifts.values()))))) * 1e3}
    start = startup.operating_point(seed_env)
    outcome["band"] = start.band
    outcome["band_frequencies"] = start.band_frequencies
    dac = pi.measure_dac(seed_env)
    outcome["dac_step_mv"] = dac.step * 1e3
    try:
        stepped = crossings(seed_env, start, dac)
    except pi.BenchFailure as error:
        outcome["lock"] = 0
        outcome["failure"] = str(error)
        return outcome
    outcome["lock"] = 1
    outcome["boundary_steps"] = [c.step_lsb for c in stepped]
    outcome["pulses_lost"] = sum(c.pulses[0] for c in stepped)
    outcome["pulses_extra"] = sum(c.pulses[1] for c in stepped)
    outcome["hold"] = pi.hold_check(stepped)
    outcome["linear"] = pi.linear_table(dac.levels, pi.direct_phases(stepped))
    outcome["folder"] = seed_env.folder
    return outcome


def nominal_curvature(env):
    """The curvature of each quadrant's phase in its DAC level, from composite sweeps without mismatch
    of one even and one odd quadrant."""
    nominal = pi.job_environment(env, "nominal")
    start = startup.operating_point(nominal)
    dac = pi.measure_dac(nominal)
    phases = pi.composite_sweeps(nominal, start, dac, quadrants=CURVATURE_QUADRANTS)[0]
    return mirrored_curvature(phases, dac.levels)


def mirrored_curvature(phases, levels):
    """The 256-code curvature from the phases of quadrants 0 and 1 (128 values), quadrants 2 and 3
    taken as the same."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (128,):
        raise ValueError(f"{phases.shape} phases, not those of quadrants 0 and 1")
    table = np.concatenate([phases, phases + pi.PERIOD / 2]) % pi.PERIOD
    return pi.curvature(table, levels)


def run(env):
    print(f"mismatch: delvtrand of sigma {SIGMA_VT * 1e3:.0f} mV/sqrt(nfin*nf) on every interpolator device, "
          f"seeds {', '.join(map(str, SEEDS))}", file=sys.stderr, flush=True)
    before = own_cpu_seconds()

    offsets, spread = dac_offsets(env, DAC_OFFSET_SEEDS)
    figure("dac_offset_sigma_mv", float(np.std(offsets, ddof=1)) * 1e3)
    figure("dac_offset_mean_mv", float(np.mean(offsets)) * 1e3)
    figure("dac_offset_tap_spread_max_mv", spread * 1e3)
    figure("dac_offset_seeds", len(offsets))

    # a seed moves the ends of each quadrant and its DAC levels, which its own decks measure; the
    # curvature between them comes from the composite sweeps without mismatch. Two of these run at a
    # time, each with pi.JOBS decks, because the rest of the sign-off shares the machine
    with ThreadPoolExecutor(max_workers=SIDE_BY_SIDE) as pool:
        runs = [pool.submit(seed_run, env, seed) for seed in SEEDS]
        bend = pool.submit(nominal_curvature, env)
        outcomes = [run.result() for run in runs]
        bend = bend.result()
    figure("curvature_max_lsb", float(np.max(np.abs(bend))) / pi.LSB)

    failures = []
    for seed, outcome in zip(SEEDS, outcomes):
        tag = f"seed{seed}_"
        figure(tag + "devices", outcome["devices"])
        figure(tag + "delvtrand_rms_mv", outcome["delvtrand_rms_mv"])
        figure(tag + "band", outcome["band"])
        for band, frequency in enumerate(outcome["band_frequencies"]):
            figure(f"{tag}band{band}_ghz", frequency / 1e9)
        figure(tag + "dac_step_mv", outcome["dac_step_mv"])
        figure(tag + "lock", outcome["lock"])
        if not outcome["lock"]:
            failures.append(f"seed {seed}: {outcome['failure']}")
            continue
        for index, step in enumerate(outcome["boundary_steps"]):
            figure(f"{tag}boundary_step_{index}_lsb", step)
        figure(tag + "boundary_pulses_lost", outcome["pulses_lost"])
        figure(tag + "boundary_pulses_extra", outcome["pulses_extra"])
        table = (outcome["linear"] + bend) % pi.PERIOD
        result = inl.linearity(table)
        outcome["dnl"], outcome["inl"] = result.dnl_min, result.inl_max
        inl.write_table(outcome["folder"] / "pi_phases.txt", table, result,
                        f"interpolator code to phase at {env.corner}, mismatch seed {seed}: the seed's DAC levels "
                        f"between its directly stepped boundary codes, with the curvature of composite sweeps "
                        f"without mismatch, schematic")
        figure(tag + "dnl_min_lsb", outcome["dnl"])
        figure(tag + "inl_max_lsb", outcome["inl"])
        figure(tag + "hold_remaining_max_lsb", outcome["hold"][0])
        if outcome["hold"][0] > pi.SETTLED_PHASE_LSB:
            failures.append(f"seed {seed}: boundary {outcome['hold'][2]}, hold '{outcome['hold'][1]}' has "
                            f"{outcome['hold'][0]:.3f} LSB left to move")

    complete = [outcome for outcome in outcomes if outcome["lock"]]
    if len(complete) == len(SEEDS):
        figure("pi_dnl_min_lsb", min(outcome["dnl"] for outcome in complete))
        figure("pi_inl_max_lsb", max(outcome["inl"] for outcome in complete))
    figure("cpu_seconds", own_cpu_seconds() - before)
    if failures:
        raise SystemExit("mismatch: " + "; ".join(failures))
