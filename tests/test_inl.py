import numpy as np
import pytest

from writepath import inl
from writepath.inl import PERIOD, PhaseTableError, linearity, read_table, write_table

LSB = PERIOD / 256
CODES = np.arange(256)


def ideal(offset=0.0):
    return (offset + CODES * LSB) % PERIOD


def test_ideal_table():
    result = linearity(ideal(17e-12))
    assert np.allclose(result.dnl, 0, atol=1e-9)
    assert np.allclose(result.inl, 0, atol=1e-9)
    assert result.boundary_steps == pytest.approx((1, 1, 1, 1))


def test_repeated_code_is_dnl_minus_one():
    phases = ideal()
    phases[101] = phases[100]
    result = linearity(phases)
    assert result.dnl[100] == pytest.approx(-1, abs=1e-9)
    assert result.dnl[101] == pytest.approx(1, abs=1e-9)
    assert result.dnl_min == pytest.approx(-1, abs=1e-9)
    assert result.dnl_worst_code == 100


def test_boundary_stepped_back():
    # quadrant 1 and everything after it 3 LSB early: the step 63 -> 64 is -2 LSB, the wrap +4 LSB
    phases = ideal()
    phases[64:] -= 3 * LSB
    result = linearity(phases)
    assert result.boundary_steps == pytest.approx((-2, 1, 1, 4), abs=1e-9)
    assert result.dnl_min == pytest.approx(-3, abs=1e-9)
    assert result.dnl_worst_code == 63
    # the best-fit offset puts 64 codes at +2.25 and 192 codes at -0.75
    assert result.inl[0] == pytest.approx(2.25, abs=1e-9)
    assert result.inl[200] == pytest.approx(-0.75, abs=1e-9)
    assert result.inl_max == pytest.approx(2.25, abs=1e-9)


def test_sign_of_the_wrap():
    # the last code 2 LSB late: 254 -> 255 steps 3 LSB, 255 -> 0 steps -1 LSB
    phases = ideal()
    phases[255] += 2 * LSB
    result = linearity(phases)
    assert result.steps[254] == pytest.approx(3, abs=1e-9)
    assert result.boundary_steps[3] == pytest.approx(-1, abs=1e-9)


def test_worst_in_both_orders():
    early, late = ideal(), ideal()
    early[10] -= 0.5 * LSB
    early[200] -= 0.9 * LSB
    late[10] -= 0.9 * LSB
    late[200] -= 0.5 * LSB
    first, second = linearity(early), linearity(late)
    assert first.dnl_min == pytest.approx(-0.9, abs=1e-6) and first.dnl_worst_code == 199
    assert second.dnl_min == pytest.approx(-0.9, abs=1e-6) and second.dnl_worst_code == 9
    # a bump at code 64 and a smaller dip at code 192, then the other way round
    bump = np.exp(-((CODES - 64) / 12.0) ** 2)
    dip = np.exp(-((CODES - 192) / 12.0) ** 2)
    higher = linearity(ideal() + (6 * bump - 4 * dip) * LSB)
    lower = linearity(ideal() + (4 * bump - 6 * dip) * LSB)
    assert higher.inl_worst_code == 64 and lower.inl_worst_code == 192
    assert higher.inl_max == pytest.approx(lower.inl_max, abs=1e-9)
    assert higher.inl_max == pytest.approx(6 - 2 * 12 * np.sqrt(np.pi) / 256, abs=1e-3)


def test_phase_given_in_seconds_not_picoseconds():
    # a factor of two in the phase turns the table twice
    with pytest.raises(PhaseTableError):
        linearity(2 * ideal())


@pytest.mark.parametrize("phases", [
    None,
    ideal()[:255],
    np.concatenate([ideal(), [0.0]]),
    np.where(CODES == 7, np.nan, ideal()),
    np.where(CODES == 7, np.inf, ideal()),
    ["x"] * 256,
    np.zeros(256),
    ideal()[::-1],
])
def test_garbled_table_fails(phases):
    with pytest.raises(PhaseTableError):
        linearity(phases)


def test_table_round_trip(tmp_path):
    phases = ideal(5e-12)
    path = tmp_path / "table.txt"
    write_table(path, phases, linearity(phases), "ideal")
    assert np.allclose(read_table(path), phases, atol=1e-16)


def test_table_with_missing_code_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("".join(f"{code} {code * 1.3:.3f}\n" for code in range(256) if code != 40))
    with pytest.raises(PhaseTableError, match="missing"):
        read_table(path)


def test_table_with_garbled_line_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 0.0\n1 one\n")
    with pytest.raises(PhaseTableError, match="cannot read"):
        read_table(path)


def test_plot_draws_each_table_and_fails_on_a_garbled_one(tmp_path):
    phases = np.arange(inl.CODES) * inl.PERIOD / inl.CODES
    good = tmp_path / "good.txt"
    inl.write_table(good, phases, inl.linearity(phases), "ideal")
    inl.plot([("tt", good), ("ss", good)], tmp_path / "plot.png", "ideal tables")
    assert (tmp_path / "plot.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace(" 12 ", " x ", 1))
    with pytest.raises(inl.PhaseTableError):
        inl.plot([("tt", good), ("ss", bad)], tmp_path / "other.png", "garbled")
    with pytest.raises(inl.PhaseTableError):
        inl.plot([], tmp_path / "none.png", "none")
