import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from writepath import spice

PORT_OHMS = 40.0
PORTS = ("a1_near", "v_near", "a2_near", "a1_far", "v_far", "a2_far")
LINE_PORTS = ("near", "far")

TARGET_FREQ = 6e9
LOSS_TARGET_DB = 7.0
LOSS_TOLERANCE_DB = 0.2
FEXT_TARGET_DB = -30.0
FEXT_TOLERANCE_DB = 1.0
Z0_TARGET = 40.0

FREQ_STEP = 20e6
FREQ_STOP = 80e9
PLOT_STOP = 20e9

PULSE_WIDTH = 83.33e-12
PULSE_EDGE = 10e-12
PULSE_DELAY = 20e-12
TRAN_STEP = 0.25e-12
TRAN_STOP = 2.5e-9

PLOT_PATH = spice.ROOT / "doc" / "channel_loss.png"

LADDER_SECTIONS = 6
LADDER_DELAY = 60e-12
LADDER_DC_OHMS = 2.0
LADDER_DC_DB = 0.2
LADDER_SKIN_DB = 4.3
LADDER_DIELECTRIC_DB = 2.5
BRANCHES = 3
NEPER_DB = 20 / np.log(10)


def _sources(prefix, ports, driven, subckt):
    """Ports of one copy, all in 40 ohm, one of them driven by 1 V ac."""
    rows = []
    for port in ports:
        net = f"{prefix}_{port}"
        if port == driven:
            rows.append(f"V{prefix} {prefix}_src 0 dc 0 ac 1")
            rows.append(f"R{prefix}_{port} {prefix}_src {net} {PORT_OHMS}")
        else:
            rows.append(f"R{prefix}_{port} {net} 0 {PORT_OHMS}")
    rows.append(f"X{prefix} {' '.join(f'{prefix}_{p}' for p in ports)} 0 {subckt}")
    return rows


def _copies():
    """(prefix, ports, driven port, subckt) for every excitation."""
    copies = [(f"c{i}", PORTS, port, "channel") for i, port in enumerate(PORTS)]
    copies += [(f"l{i}", LINE_PORTS, port, "channel_line") for i, port in enumerate(LINE_PORTS)]
    return copies


def sparameter_deck():
    rows = ["channel s-parameters", ".include header.spice"]
    rows.append(spice.circuit_includes(["channel", "channel_line"]).rstrip())
    columns = []
    for prefix, ports, driven, subckt in _copies():
        rows.append("")
        rows += _sources(prefix, ports, driven, subckt)
        columns += [f"{prefix}_{port}" for port in ports]
    vectors = " ".join(f"real(v({c})) imag(v({c}))" for c in columns)
    points = int(round(FREQ_STOP / FREQ_STEP)) + 1
    rows += [
        "",
        ".control",
        "set wr_singlescale",
        f"ac lin {points} 0 {FREQ_STOP:g}",
        f"wrdata sparameters.txt {vectors}",
        "echo DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(rows) + "\n", columns


def pulse_deck():
    high = PULSE_WIDTH - PULSE_EDGE
    rows = [
        "channel pulse response",
        ".include header.spice",
        spice.circuit_includes(["channel"]).rstrip(),
        "",
        f"Vpulse src 0 pulse(0 1 {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {high:g} 100n)",
        f"Rsource src v_near {PORT_OHMS}",
    ]
    rows += [f"R{port} {port} 0 {PORT_OHMS}" for port in PORTS if port != "v_near"]
    rows += [
        f"Xchannel {' '.join(PORTS)} 0 channel",
        "",
        ".control",
        "set wr_singlescale",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
        "linearize v(v_far) v(src)",
        "wrdata pulse.txt v(v_far) v(src)",
        "echo DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(rows) + "\n"


STEP_DELAY = 20e-12
STEP_EDGE = 20e-12
STEP_STOP = 3e-9
NEAR_OHMS = 40.0
FAR_OHMS = 48.0
LINES = ("a1", "v", "a2")


def lane_step_deck(includes, edge=STEP_EDGE):
    """One channel copy a driven line, each line loaded as in the lane: 40 ohm source and a pad at the
    near end, a pad and 48 ohm at the far end. The driven source steps from 0 to 1 V."""
    rows = ["channel steps in the lane's loads", includes.rstrip()]
    for driven in LINES:
        copy = f"s{driven}"
        for line in LINES:
            near, far = f"{copy}_{line}_near", f"{copy}_{line}_far"
            if line == driven:
                rows.append(f"V{copy} {copy}_src 0 pwl(0 0 {STEP_DELAY:g} 0 {STEP_DELAY + edge:g} 1)")
                rows.append(f"R{copy}_{line} {copy}_src {near} {NEAR_OHMS}")
            else:
                rows.append(f"R{copy}_{line} {near} 0 {NEAR_OHMS}")
            rows += [f"X{copy}_{line}_near_pad {near} 0 pad", f"X{copy}_{line}_far_pad {far} 0 pad",
                     f"R{copy}_{line}_term {far} 0 {FAR_OHMS}"]
        ends = " ".join(f"{copy}_{line}_{end}" for end in ("near", "far") for line in LINES)
        rows.append(f"X{copy} {ends} 0 channel")
    rows += [
        ".control",
        "set wr_singlescale",
        f"tran {TRAN_STEP:g} {STEP_STOP:g} 0 {TRAN_STEP:g}",
        "linearize v(sv_v_far) v(sa1_v_far) v(sa2_v_far) v(sv_v_near)",
        "wrdata steps.txt v(sv_v_far) v(sa1_v_far) v(sa2_v_far) v(sv_v_near)",
        "echo DONE",
        ".endc",
        ".end",
    ]
    return "\n".join(rows) + "\n"


def lane_steps(folder, includes, edge=STEP_EDGE):
    """Responses at the victim's pads to a 1 V step of each source in the lane's loads, time from the step.

    Keys: victim (far end, victim driven), a1 and a2 (far end, that aggressor driven), near (near end,
    victim driven).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "steps.sp"
    deck.write_text(lane_step_deck(includes, edge))
    spice.run(deck)
    data = spice.read_wrdata(folder / "steps.txt", ["victim", "a1", "a2", "near"])
    data["time"] = data["time"] - STEP_DELAY
    return data


def _prepare(folder, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(corner))
    return folder


def read_sweep(path, columns):
    """Frequencies and complex node voltages of an ac wrdata file."""
    names = [f"{part}_{c}" for c in columns for part in ("re", "im")]
    data = spice.read_wrdata(path, names)
    return data["time"], {c: data[f"re_{c}"] + 1j * data[f"im_{c}"] for c in columns}


def simulate_sparameters(folder, corner="tt"):
    """Network of the coupled channel (6 ports) and of channel_line (2 ports)."""
    folder = _prepare(folder, corner)
    text, columns = sparameter_deck()
    deck = folder / "sparameters.sp"
    deck.write_text(text)
    spice.run(deck)
    freq, volts = read_sweep(folder / "sparameters.txt", columns)

    # copy j drives port j, so column j is 2 V / V_source with the incident wave taken off the diagonal
    def matrix(copy, ports):
        s = np.zeros((len(freq), len(ports), len(ports)), dtype=complex)
        for j in range(len(ports)):
            for i, port in enumerate(ports):
                s[:, i, j] = 2 * volts[f"{copy}{j}_{port}"]
            s[:, j, j] -= 1
        return s

    frequency = skrf.Frequency.from_f(freq, unit="hz")
    channel = skrf.Network(frequency=frequency, s=matrix("c", PORTS), z0=PORT_OHMS, name="channel")
    line = skrf.Network(frequency=frequency, s=matrix("l", LINE_PORTS), z0=PORT_OHMS, name="channel_line")
    return channel, line


def simulate_pulse(folder, corner="tt"):
    """Far-end voltage and source voltage of the victim's pulse, on a uniform time grid."""
    folder = _prepare(folder, corner)
    deck = folder / "pulse.sp"
    deck.write_text(pulse_deck())
    spice.run(deck)
    return spice.read_wrdata(folder / "pulse.txt", ["far", "source"])


def through(channel):
    return channel.s[:, PORTS.index("v_far"), PORTS.index("v_near")]


def fext(channel, aggressor):
    return channel.s[:, PORTS.index("v_far"), PORTS.index(f"{aggressor}_near")]


def near_crosstalk(channel, aggressor):
    return channel.s[:, PORTS.index("v_near"), PORTS.index(f"{aggressor}_near")]


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def at(network, values, freq):
    """Value at one frequency, interpolated in magnitude (dB)."""
    f = network.f
    if not f[0] <= freq <= f[-1]:
        raise ValueError(f"{freq:g} Hz lies outside the sweep")
    return float(np.interp(freq, f, db(values)))


def image_impedance(line):
    """Image impedance at the near end of a two-port."""
    abcd = line.a
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.sqrt(a * b / (c * d))


def group_delay(network, values):
    phase = np.unwrap(np.angle(values))
    return -np.gradient(phase, 2 * np.pi * network.f)


def trapezoid(time):
    """The pulse source of pulse_deck, 0 to 1 V."""
    edges = [PULSE_DELAY, PULSE_DELAY + PULSE_EDGE, PULSE_DELAY + PULSE_WIDTH,
             PULSE_DELAY + PULSE_WIDTH + PULSE_EDGE]
    return np.interp(time, edges, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def fft_pulse(network, values, step=TRAN_STEP):
    """Far-end pulse from S21 by inverse FFT, 40 ohm source and load.

    The sweep must start at 0 Hz on a uniform grid. Bins above the sweep are
    left at zero, where the pulse has no energy left to speak of.
    """
    f = network.f
    spacing = np.diff(f)
    if f[0] != 0 or not np.allclose(spacing, spacing[0], rtol=1e-6):
        raise ValueError("the sweep must be uniform from 0 Hz")
    points = int(round(1 / (spacing[0] * step)))
    time = np.arange(points) * step
    spectrum = np.fft.rfft(trapezoid(time))
    bins = np.fft.rfftfreq(points, step)
    response = np.zeros(len(bins), dtype=complex)
    inside = bins <= f[-1]
    response[inside] = np.interp(bins[inside], f, values.real) + 1j * np.interp(bins[inside], f, values.imag)
    return time, np.fft.irfft(spectrum * response / 2, points)


def peak(time, wave):
    """Peak value and time, refined by a parabola through the three top samples."""
    i = int(np.argmax(wave))
    if i == 0 or i == len(wave) - 1:
        raise ValueError("the peak lies at the end of the record")
    left, mid, right = wave[i - 1], wave[i], wave[i + 1]
    curvature = left - 2 * mid + right
    shift = 0.5 * (left - right) / curvature if curvature else 0.0
    step = time[i + 1] - time[i]
    return mid - 0.25 * (left - right) * shift, time[i] + shift * step


def figures(channel, line):
    z0 = image_impedance(line)
    band = (line.f >= 1e9) & (line.f <= 12e9)
    return {
        "loss_db": -at(channel, through(channel), TARGET_FREQ),
        "fext_a1_db": at(channel, fext(channel, "a1"), TARGET_FREQ),
        "fext_a2_db": at(channel, fext(channel, "a2"), TARGET_FREQ),
        "next_a1_db": at(channel, near_crosstalk(channel, "a1"), TARGET_FREQ),
        "line_loss_db": -at(line, line.s[:, 1, 0], TARGET_FREQ),
        "z0_ohm": float(np.interp(TARGET_FREQ, line.f, np.abs(z0))),
        "z0_min_ohm": float(np.abs(z0[band]).min()),
        "z0_max_ohm": float(np.abs(z0[band]).max()),
        "delay_ps": float(np.interp(TARGET_FREQ, channel.f, group_delay(channel, through(channel)))) * 1e12,
        "loss_20ghz_db": -at(channel, through(channel), 20e9),
    }


def loss_target(freq):
    """Insertion loss of the line in dB, the goal of the ladder fit."""
    return (LADDER_DC_DB + LADDER_SKIN_DB * np.sqrt(freq / TARGET_FREQ)
            + LADDER_DIELECTRIC_DB * freq / TARGET_FREQ)


def ladder_values(x):
    """Per-section element values from the fit's log parameters."""
    sections = LADDER_SECTIONS
    values = {
        "lsec": Z0_TARGET * LADDER_DELAY / sections * np.exp(x[-2]),
        "csec": LADDER_DELAY / Z0_TARGET / sections * np.exp(x[-1]),
        "rdc": LADDER_DC_OHMS / sections,
    }
    for k in range(BRANCHES):
        resistance, corner = np.exp(x[2 * k]), np.exp(x[2 * k + 1])
        values[f"rskin{k + 1}"] = resistance / sections
        values[f"lskin{k + 1}"] = resistance / (2 * np.pi * corner) / sections
        conductance, corner = np.exp(x[2 * BRANCHES + 2 * k]), np.exp(x[2 * BRANCHES + 2 * k + 1])
        values[f"rdiel{k + 1}"] = sections / conductance
        values[f"cdiel{k + 1}"] = conductance / (2 * np.pi * corner) / sections
    return values


def ladder_abcd(values, freq):
    """ABCD of one uncoupled ladder, pi sections with half shunts at both ends."""
    omega = 2j * np.pi * freq
    series = values["rdc"] + omega * values["lsec"]
    shunt = omega * values["csec"]
    for k in range(1, BRANCHES + 1):
        r, l = values[f"rskin{k}"], values[f"lskin{k}"]
        series = series + r * omega * l / (r + omega * l)
        r, c = values[f"rdiel{k}"], values[f"cdiel{k}"]
        shunt = shunt + omega * c / (1 + omega * r * c)
    one, zero = np.ones_like(series), np.zeros_like(series)
    total = [[one, zero], [shunt / 2, one]]
    for k in range(LADDER_SECTIONS):
        last = k == LADDER_SECTIONS - 1
        for step in ([[one, series], [zero, one]], [[one, zero], [shunt / 2 if last else shunt, one]]):
            total = [[total[i][0] * step[0][j] + total[i][1] * step[1][j] for j in range(2)] for i in range(2)]
    return total


def fit_ladder():
    """Fit the ladder's loss to loss_target with the bulk delay taken out.

    Only the magnitude is fitted. The image impedance is held at 40 ohm from
    0.5 to 12 GHz, which also keeps the ladder's group delay close to that of
    a uniform lossy line.
    """
    from scipy.optimize import least_squares

    freq = np.logspace(8, np.log10(20e9), 120)
    band = np.logspace(np.log10(0.5e9), np.log10(12e9), 40)

    def residual(x):
        values = ladder_values(x)
        (a, b), (c, d) = ladder_abcd(values, freq)
        loss = -db(2 / (a + b / PORT_OHMS + c * PORT_OHMS + d))
        (a, b), (c, d) = ladder_abcd(values, band)
        image = np.abs(np.sqrt(a * b / (c * d)))
        return np.concatenate([loss - loss_target(freq), 30 * (image / Z0_TARGET - 1)])

    start = []
    for corner in np.logspace(8.5, 10.2, BRANCHES):
        start += [np.log(LADDER_SKIN_DB / NEPER_DB * 2 * Z0_TARGET / BRANCHES), np.log(corner)]
    for corner in np.logspace(9.3, 10.4, BRANCHES):
        start += [np.log(LADDER_DIELECTRIC_DB / NEPER_DB * 2 / Z0_TARGET / BRANCHES), np.log(corner)]
    start += [0.0, 0.0]
    return ladder_values(least_squares(residual, start).x)


def plot(channel, line, path=PLOT_PATH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = channel.f <= PLOT_STOP
    ghz = channel.f[keep] / 1e9
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    ax.plot(ghz, db(through(channel))[keep], color="C0", label="victim insertion loss")
    ax.plot(ghz, db(line.s[:, 1, 0])[keep], color="C0", linestyle=":", label="channel_line")
    ax.plot(ghz, db(fext(channel, "a1"))[keep], color="C3", label="FEXT from a1")
    ax.plot(ghz, db(fext(channel, "a2"))[keep], color="C1", linestyle="--", label="FEXT from a2")
    ax.plot(ghz, db(near_crosstalk(channel, "a1"))[keep], color="C2", linewidth=0.8, label="NEXT from a1")
    six = TARGET_FREQ / 1e9
    ax.errorbar([six], [-LOSS_TARGET_DB], yerr=LOSS_TOLERANCE_DB, fmt="ks", markersize=4, capsize=4)
    ax.errorbar([six], [FEXT_TARGET_DB], yerr=FEXT_TOLERANCE_DB, fmt="ks", markersize=4, capsize=4,
                label="6 GHz targets")
    ax.set_xlim(0, PLOT_STOP / 1e9)
    ax.set_ylim(-60, 2)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB, 40 ohm ports")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("Channel at tt, from the schematic\n"
                 "generated by python3 -m writepath.channel plot", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel S-parameters, loss plot, pulse check and ladder fit")
    parser.add_argument("command", choices=["plot", "figures", "fit"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)

    if args.command == "fit":
        for name, value in fit_ladder().items():
            print(f".param {name}={value:.3g}")
        return 0
    if args.command == "plot" and args.corner != "tt":
        parser.error("the plot is made at tt")
    folder = Path(args.folder or spice.ROOT / "build" / "dev" / "channel" / f"{args.command}.{args.corner}")

    channel, line = simulate_sparameters(folder, args.corner)
    values = figures(channel, line)
    if args.command == "figures":
        wave = simulate_pulse(folder, args.corner)
        values["pulse_peak_v"], tran_time = peak(wave["time"], wave["far"])
        values["pulse_peak_time_ps"] = tran_time * 1e12
        time, reference = fft_pulse(channel, through(channel))
        values["fft_peak_v"], fft_time = peak(time, reference)
        values["fft_peak_time_ps"] = fft_time * 1e12
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    if args.command == "plot":
        plot(channel, line)
        print(f"wrote {PLOT_PATH}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
