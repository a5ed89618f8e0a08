from dataclasses import dataclass

import numpy as np

CODES = 256
PERIOD = 1 / 3e9
BOUNDARIES = (63, 127, 191, 255)


class PhaseTableError(ValueError):
    pass


@dataclass
class Linearity:
    """DNL and INL of a code-to-phase table, in LSB of period/256."""

    dnl: np.ndarray
    inl: np.ndarray
    steps: np.ndarray
    offset: float

    @property
    def dnl_min(self):
        return float(self.dnl.min())

    @property
    def dnl_worst_code(self):
        return int(np.argmin(self.dnl))

    @property
    def inl_max(self):
        return float(np.abs(self.inl).max())

    @property
    def inl_worst_code(self):
        return int(np.argmax(np.abs(self.inl)))

    @property
    def boundary_steps(self):
        """Steps from codes 63, 127, 191 and 255 into the next quadrant, in LSB."""
        return tuple(float(self.steps[code]) for code in BOUNDARIES)


def checked(phases, period):
    if phases is None:
        raise PhaseTableError("no phase table")
    try:
        values = np.asarray(phases, dtype=float)
    except (TypeError, ValueError) as error:
        raise PhaseTableError(f"phase table does not read as numbers: {error}") from None
    if values.ndim != 1 or values.size != CODES:
        raise PhaseTableError(f"phase table has shape {values.shape}, expected {CODES} codes")
    if not np.all(np.isfinite(values)):
        bad = np.nonzero(~np.isfinite(values))[0]
        raise PhaseTableError(f"phase table has no finite phase at codes {bad[:8].tolist()}")
    if not (np.isfinite(period) and period > 0):
        raise PhaseTableError(f"period {period} is not a positive number")
    return values


def steps(phases, period=PERIOD):
    """Phase step from each code to the next, code 255 to code 0 one turn later, in seconds.

    Each step is taken modulo the period into (-period/2, period/2], so a table may wrap anywhere.
    The steps of a whole turn must add up to one period.
    """
    values = checked(phases, period)
    following = np.roll(values, -1)
    following[-1] += period
    difference = following - values
    difference = difference - period * np.round(difference / period)
    turn = difference.sum()
    if abs(turn - period) > 1e-6 * period:
        raise PhaseTableError(f"phase table turns {turn / period:.3f} periods over 256 codes, not one")
    return difference


def linearity(phases, period=PERIOD):
    lsb = period / CODES
    difference = steps(phases, period)
    unwrapped = np.concatenate([[0.0], np.cumsum(difference[:-1])])
    error = unwrapped / lsb - np.arange(CODES)
    offset = float(error.mean())
    return Linearity(dnl=difference / lsb - 1, inl=error - offset, steps=difference / lsb, offset=offset)


def read_table(path):
    """Phase table written by write_table: one line a code, code and phase in ps."""
    phases = np.full(CODES, np.nan)
    seen = set()
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            fields = text.split()
            try:
                code, phase = int(fields[0]), float(fields[1])
            except (ValueError, IndexError):
                raise PhaseTableError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if not 0 <= code < CODES or code in seen:
                raise PhaseTableError(f"{path}:{number}: code {code} out of range or repeated")
            seen.add(code)
            phases[code] = phase * 1e-12
    if len(seen) != CODES:
        raise PhaseTableError(f"{path}: {CODES - len(seen)} codes missing")
    return phases


def write_table(path, phases, result, title):
    lines = [f"# {title}", "# code  phase_ps  step_lsb  dnl_lsb  inl_lsb"]
    for code in range(CODES):
        lines.append(f"{code:4d} {phases[code] * 1e12:10.4f} {result.steps[code]:8.3f} "
                     f"{result.dnl[code]:8.3f} {result.inl[code]:8.3f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def plot(tables, path, title):
    """DNL and INL against code for each (label, phase table file), as one small PNG."""
    from matplotlib.figure import Figure

    if not tables:
        raise PhaseTableError("no phase table to plot")
    figure = Figure(figsize=(7.0, 4.6), dpi=100)
    dnl_axes, inl_axes = figure.subplots(2, 1, sharex=True)
    for label, table_path in tables:
        result = linearity(read_table(table_path))
        dnl_axes.step(np.arange(CODES), result.dnl, where="mid", linewidth=0.8, label=label)
        inl_axes.plot(np.arange(CODES), result.inl, linewidth=0.9, label=label)
    for code in BOUNDARIES[:-1]:
        for axes in (dnl_axes, inl_axes):
            axes.axvline(code + 0.5, color="0.8", linewidth=0.6)
    dnl_axes.axhline(-1, color="red", linewidth=0.8, linestyle="--")
    inl_axes.axhline(8, color="red", linewidth=0.8, linestyle="--")
    inl_axes.axhline(-8, color="red", linewidth=0.8, linestyle="--")
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(0, CODES - 1)
    dnl_axes.legend(fontsize=7, ncol=len(tables))
    dnl_axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m writepath.inl",
                                     description="DNL and INL plot of the pi bench's phase tables")
    parser.add_argument("output")
    parser.add_argument("title")
    parser.add_argument("tables", nargs="+", metavar="LABEL=TABLE")
    args = parser.parse_args()
    pairs = []
    for entry in args.tables:
        label, separator, table_path = entry.partition("=")
        if not separator or not label or not table_path:
            raise SystemExit(f"'{entry}' is not LABEL=TABLE")
        pairs.append((label, table_path))
    try:
        plot(pairs, args.output, args.title)
    except (PhaseTableError, OSError) as error:
        raise SystemExit(str(error))
