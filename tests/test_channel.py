import numpy as np
import pytest
import skrf

from writepath import channel, spice


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_tt")
    network, line = channel.simulate_sparameters(folder, "tt")
    wave = channel.simulate_pulse(folder, "tt")
    return network, line, wave


# targets at tt

def test_insertion_loss_at_6ghz(typical):
    network, _, _ = typical
    loss = -channel.at(network, channel.through(network), 6e9)
    assert abs(loss - 7.0) <= 0.2


@pytest.mark.parametrize("aggressor", ["a1", "a2"])
def test_fext_at_6ghz(typical, aggressor):
    network, _, _ = typical
    fext = channel.at(network, channel.fext(network, aggressor), 6e9)
    assert abs(fext + 30.0) <= 1.0


def test_z0_near_40_ohm(typical):
    _, line, _ = typical
    z0 = np.abs(channel.image_impedance(line))
    assert abs(np.interp(6e9, line.f, z0) - 40.0) <= 2.0
    band = (line.f >= 1e9) & (line.f <= 12e9)
    assert np.all(np.abs(z0[band] - 40.0) <= 4.0)


def test_channel_line_loss_equals_victim(typical):
    network, line, _ = typical
    victim = channel.at(network, channel.through(network), 6e9)
    single = channel.at(line, line.s[:, 1, 0], 6e9)
    assert abs(victim - single) <= 0.2


def test_pulse_agrees_with_fft_of_s21(typical):
    network, _, wave = typical
    tran_peak, tran_time = channel.peak(wave["time"], wave["far"])
    time, reference = channel.fft_pulse(network, channel.through(network))
    fft_peak, fft_time = channel.peak(time, reference)
    assert abs(tran_peak / fft_peak - 1) <= 0.03
    assert abs(tran_time - fft_time) <= 2e-12
    assert 0.2 < tran_peak < 0.45


# measurement code on known answers

def uniform_network(s21, freq):
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=40.0)


def test_fft_pulse_of_a_delay():
    freq = np.arange(0, 80e9 + 1, 20e6)
    delay = 100e-12
    network = uniform_network(0.5 * np.exp(-2j * np.pi * freq * delay), freq)
    time, wave = channel.fft_pulse(network, network.s[:, 1, 0])
    expected = 0.25 * channel.trapezoid(time - delay)
    assert np.max(np.abs(wave - expected)) < 0.02


def test_fft_pulse_needs_a_sweep_from_dc():
    freq = np.arange(1, 81) * 1e9
    network = uniform_network(np.ones(len(freq)), freq)
    with pytest.raises(ValueError):
        channel.fft_pulse(network, network.s[:, 1, 0])


def test_peak_between_samples():
    time = np.arange(0, 200e-12, 1e-12)
    wave = 0.3 * np.exp(-(((time - 80.3e-12) / 20e-12) ** 2))
    value, when = channel.peak(time, wave)
    assert abs(value - 0.3) < 1e-3
    assert abs(when - 80.3e-12) < 0.1e-12


def test_peak_at_the_record_end_fails():
    time = np.arange(10) * 1e-12
    with pytest.raises(ValueError):
        channel.peak(time, time)


def test_image_impedance_of_a_50_ohm_line():
    freq = np.linspace(1e9, 10e9, 10)
    theta = 2 * np.pi * freq * 50e-12
    abcd = np.zeros((len(freq), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cos(theta)
    abcd[:, 0, 1] = 1j * 50.0 * np.sin(theta)
    abcd[:, 1, 0] = 1j * np.sin(theta) / 50.0
    line = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"),
                        s=skrf.network.a2s(abcd, z0=40.0), z0=40.0)
    assert np.allclose(np.abs(channel.image_impedance(line)), 50.0, rtol=1e-6)


def test_frequency_outside_the_sweep_fails():
    freq = np.linspace(0, 5e9, 11)
    network = uniform_network(np.ones(len(freq)), freq)
    with pytest.raises(ValueError):
        channel.at(network, network.s[:, 1, 0], 6e9)


def test_extraction_of_ideal_lines(tmp_path, monkeypatch):
    circuits = tmp_path / "repository" / "circuits"
    circuits.mkdir(parents=True)
    (circuits / "channel.sp").write_text(
        ".subckt channel a1_near v_near a2_near a1_far v_far a2_far vss\n"
        "T1 a1_near vss a1_far vss z0=40 td=100p\n"
        "T2 v_near vss v_far vss z0=40 td=150p\n"
        "T3 a2_near vss a2_far vss z0=40 td=200p\n"
        "C1 a1_far v_far 10f\n"
        ".ends channel\n")
    (circuits / "channel_line.sp").write_text(
        ".subckt channel_line near far vss\nT1 near vss far vss z0=50 td=100p\n.ends channel_line\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path / "repository")
    network, line = channel.simulate_sparameters(tmp_path / "run", "tt")

    through = channel.through(network)
    low = network.f <= 1e9
    assert np.allclose(np.abs(through[low]), 1.0, atol=2e-3)
    delay = np.interp(0.5e9, network.f, channel.group_delay(network, through))
    assert abs(delay - 150e-12) < 0.5e-12

    # 10 fF into 20 ohm (load and line in parallel) at 6 GHz
    coupled = 20 * np.log10(2 * np.pi * 6e9 * 10e-15 * 20.0)
    assert abs(channel.at(network, channel.fext(network, "a1"), 6e9) - coupled) < 0.1
    assert np.max(np.abs(channel.fext(network, "a2"))) < 1e-6

    theta = 2 * np.pi * line.f * 100e-12
    ratio = 50.0 / 40.0
    reflection = 1j * (ratio - 1 / ratio) * np.sin(theta) / (
        2 * np.cos(theta) + 1j * (ratio + 1 / ratio) * np.sin(theta))
    assert np.max(np.abs(line.s[:, 0, 0] - reflection)) < 2e-3
    assert abs(np.interp(6e9, line.f, np.abs(channel.image_impedance(line))) - 50.0) < 0.1


# missing inputs

def test_missing_circuit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path / "empty")
    with pytest.raises(spice.SimulationError):
        channel.simulate_sparameters(tmp_path / "run", "tt")


def test_sweep_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "sparameters.txt"
    path.write_text("0 1 2 3\n1e9 3 4 5\n")
    with pytest.raises(spice.SimulationError):
        channel.read_sweep(path, ["x", "y"])


def test_sweep_read_in_order(tmp_path):
    path = tmp_path / "sparameters.txt"
    path.write_text("0 1 2 3 4\n1e9 5 6 7 8\n")
    freq, volts = channel.read_sweep(path, ["x", "y"])
    assert list(freq) == [0, 1e9]
    assert volts["x"][1] == 5 + 6j
    assert volts["y"][0] == 3 + 4j


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        channel.read_sweep(tmp_path / "sparameters.txt", ["x"])
