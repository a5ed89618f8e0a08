import hashlib
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import pi, spice
from .bench import figure, own_cpu_seconds

SEEDS = (1, 2, 3)

# threshold mismatch of a one-fin, one-finger, 20 nm device; wider devices scale by 1/sqrt(nfin*nf)
SIGMA_VT = 15e-3
TOPS = ("interpolator_core", "pi_dac")
TOP_PATHS = {"interpolator_core": "xcore", "pi_dac": "xdac"}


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


def run(env, start=None):
    print(f"mismatch: delvtrand of sigma {SIGMA_VT * 1e3:.0f} mV/sqrt(nfin*nf) on every interpolator device, "
          f"seeds {', '.join(map(str, SEEDS))}", file=sys.stderr, flush=True)
    before = own_cpu_seconds()
    results = []
    failures = []
    for seed in SEEDS:
        seed_env, shifts = seed_environment(env, seed)
        figure(f"seed{seed}_devices", len(shifts))
        figure(f"seed{seed}_delvtrand_rms_mv", float(np.sqrt(np.mean(np.square(list(shifts.values()))))) * 1e3)
        try:
            composite, dnl = pi.run(seed_env, prefix=f"seed{seed}_")
        except pi.BenchFailure as error:
            failures.append(f"seed {seed}: {error}")
            composite, dnl = error.result or (None, None)
        if composite is not None:
            results.append((float(dnl.min()), composite.inl_max))
    if results:
        figure("pi_dnl_min_lsb", min(value for value, _ in results))
        figure("pi_inl_max_lsb", max(value for _, value in results))
    figure("cpu_seconds", own_cpu_seconds() - before)
    if failures or len(results) != len(SEEDS):
        raise SystemExit("mismatch: " + "; ".join(failures or ["a seed gave no phase table"]))
