import math
import re

import numpy as np
import pytest

from writepath import sizing

THERMAL = 0.02569


def subthreshold(vgs):
    return 1e-9 * np.exp(vgs / (1.3 * THERMAL))


def square_law(vgs):
    return 50e-6 * (vgs - 0.3) ** 2


def smooth_device(vgs):
    """EKV-style interpolation from weak to strong inversion."""
    slope = 1.2 * THERMAL
    return 4e-6 * np.log1p(np.exp((vgs - 0.3) / (2 * slope))) ** 2


def row(**changes):
    values = {"corner": "tt", "device": "nmos_lvt", "vgs_V": 0.35, "id_uA": 6.0,
              "gm_id_per_V": 12.8, "gm_uS": 76.0, "gds_uS": 2.2, "gain": 35.0,
              "cgg_aF": 41.0, "ft_GHz": 293.0}
    values.update(changes)
    return values


# finite differences

def test_derivative_of_exponential_within_one_percent():
    vgs = np.arange(0, 0.3 + 1e-12, sizing.FINE_STEP)
    gm = sizing.derivative(vgs, subthreshold(vgs))
    exact = subthreshold(vgs) / (1.3 * THERMAL)
    assert np.max(np.abs(gm / exact - 1)) < 0.01


def test_derivative_of_square_law_within_one_percent():
    vgs = np.arange(0.4, 0.7 + 1e-12, sizing.FINE_STEP)
    gm = sizing.derivative(vgs, square_law(vgs))
    exact = 100e-6 * (vgs - 0.3)
    assert np.max(np.abs(gm / exact - 1)) < 0.01


def test_derivative_on_uneven_grid():
    vgs = np.sort(np.concatenate([np.linspace(0.4, 0.7, 31), [0.4123, 0.5561]]))
    gm = sizing.derivative(vgs, square_law(vgs))
    assert np.allclose(gm, 100e-6 * (vgs - 0.3), rtol=0.01)


def test_derivative_needs_three_points():
    with pytest.raises(sizing.TableError):
        sizing.derivative([0.0, 0.1], [1.0, 2.0])


def test_gate_grid_ends_at_every_corner_supply():
    for vdd in (0.665, 0.70, 0.735):
        grid = sizing.gate_grid(vdd)
        assert grid[0] == 0 and grid[-1] == pytest.approx(vdd)
        indices = sizing.table_indices(grid.size)
        assert indices[-1] == grid.size - 1
        assert np.all(np.diff(grid[indices]) <= 0.025 + 1e-9)


def test_gate_grid_rejects_off_grid_supply():
    with pytest.raises(sizing.TableError):
        sizing.gate_grid(0.7012)


# gm/ID lookup

def test_gm_id_points_match_the_analytic_curve():
    grid = np.arange(0, 0.7 + 1e-12, sizing.FINE_STEP)
    current = smooth_device(grid)
    gm = sizing.derivative(grid, current)
    ratio = gm / current
    flat = np.ones_like(grid)
    points = sizing.gm_id_points("tt", "nmos_lvt", grid, current, ratio, flat, flat)
    assert [p["gm_id_per_V"] for p in points] == list(sizing.GM_ID_POINTS)

    fine = np.linspace(0, 0.7, 70001)
    fine_ratio = np.gradient(smooth_device(fine), fine) / smooth_device(fine)
    for point in points:
        index = np.argmin(np.abs(fine_ratio - point["gm_id_per_V"]))
        assert point["vgs_V"] == pytest.approx(fine[index], abs=2e-3)
        assert point["id_uA"] == pytest.approx(smooth_device(fine[index]) * 1e6, rel=0.02)


def test_gm_id_point_outside_the_sweep_fails():
    grid = np.arange(0.5, 0.7 + 1e-12, sizing.FINE_STEP)
    current = square_law(grid)
    ratio = sizing.derivative(grid, current) / current
    flat = np.ones_like(grid)
    with pytest.raises(sizing.TableError):
        sizing.gm_id_points("tt", "nmos_lvt", grid, current, ratio, flat, flat)


# delay extraction

def test_propagation_of_a_known_delay():
    time = np.arange(0, 200e-12, 0.2e-12)
    ramp = np.clip((time - 20e-12) / 15e-12, 0, 1) - np.clip((time - 120e-12) / 15e-12, 0, 1)
    delayed = 1 - (np.clip((time - 27e-12) / 10e-12, 0, 1) - np.clip((time - 131e-12) / 12e-12, 0, 1))
    fall = sizing.propagation(time, 0.7 * ramp, 0.7 * delayed, 0.35, True)
    rise = sizing.propagation(time, 0.7 * ramp, 0.7 * delayed, 0.35, False)
    assert fall == pytest.approx((27e-12 + 5e-12) - (20e-12 + 7.5e-12), abs=1e-15)
    assert rise == pytest.approx((131e-12 + 6e-12) - (120e-12 + 7.5e-12), abs=1e-15)


def test_propagation_without_an_output_edge_fails():
    time = np.arange(0, 100e-12, 1e-12)
    ramp = 0.7 * np.clip((time - 20e-12) / 15e-12, 0, 1)
    with pytest.raises(sizing.spice.SimulationError):
        sizing.propagation(time, ramp, np.full_like(time, 0.7), 0.35, True)


# table checks

def test_complete_table_passes():
    sizing.check_table([row(), row(vgs_V=0.4)], sizing.GMID_COLUMNS)


def test_table_with_a_missing_column_is_rejected():
    broken = row()
    del broken["ft_GHz"]
    with pytest.raises(sizing.TableError, match="ft_GHz"):
        sizing.check_table([row(), broken], sizing.GMID_COLUMNS)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_table_with_a_non_finite_value_is_rejected(bad):
    with pytest.raises(sizing.TableError):
        sizing.check_table([row(gain=bad)], sizing.GMID_COLUMNS)


def test_empty_table_is_rejected():
    with pytest.raises(sizing.TableError):
        sizing.check_table([], sizing.GMID_COLUMNS)


def test_unknown_column_is_rejected():
    with pytest.raises(sizing.TableError):
        sizing.check_table([row(extra=1.0)], sizing.GMID_COLUMNS)


def test_written_table_reads_back(tmp_path):
    path = tmp_path / "gmid_tt.csv"
    sizing.write_table(path, sizing.GMID_COLUMNS, [row(), row(vgs_V=0.4)])
    assert path.read_text().splitlines()[0] == sizing.NOTICE
    rows = sizing.read_table(path, sizing.GMID_COLUMNS)
    assert rows[1]["vgs_V"] == 0.4 and rows[0]["device"] == "nmos_lvt"


def test_writer_refuses_nan(tmp_path):
    path = tmp_path / "gmid_tt.csv"
    with pytest.raises(sizing.TableError):
        sizing.write_table(path, sizing.GMID_COLUMNS, [row(gm_uS=math.nan)])
    assert not path.exists()


def test_single_corner_run_keeps_the_other_corners(tmp_path):
    path = tmp_path / "inverter_delay.csv"
    case = {"flavor": "lvt", "nfin": 2, "fanout": 4, "rise_ps": 9.0, "fall_ps": 8.0, "average_ps": 8.5}
    old = [dict(case, corner=corner) for corner in sizing.CORNERS]
    sizing.merge_table(path, sizing.DELAY_COLUMNS, old, list(sizing.CORNERS))
    sizing.merge_table(path, sizing.DELAY_COLUMNS, [dict(case, corner="tt", rise_ps=7.0)], ["tt"])
    rows = sizing.read_table(path, sizing.DELAY_COLUMNS)
    assert [r["corner"] for r in rows] == list(sizing.CORNERS)
    assert [r["rise_ps"] for r in rows] == [7.0, 9.0, 9.0]


def test_reader_rejects_a_hand_edited_file(tmp_path):
    path = tmp_path / "gmid_tt.csv"
    sizing.write_table(path, sizing.GMID_COLUMNS, [row()])
    lines = path.read_text().splitlines()

    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(sizing.TableError, match="notice"):
        sizing.read_table(path, sizing.GMID_COLUMNS)

    path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(sizing.TableError):
        sizing.read_table(path, sizing.GMID_COLUMNS)

    path.write_text("\n".join(lines[:2] + [lines[2].replace("293", "nan")]) + "\n")
    with pytest.raises(sizing.TableError):
        sizing.read_table(path, sizing.GMID_COLUMNS)


# generated decks

def transistor_lines(text):
    return [line for line in text.splitlines()
            if re.search(r"\b[np]mos_(s?lvt|rvt)\b", line) and not line.startswith(("*", ".", "dc", "wrdata", "let", "echo", "save"))]


def test_device_deck_names_and_ending():
    text = sizing.device_deck("tt", 0.7)
    devices = transistor_lines(text)
    assert len(devices) == 2 * len(sizing.DEVICES)
    assert all(line.startswith("N") and "l=20n nfin=1" in line for line in devices)
    assert text.splitlines()[1] == ".include header.spice"
    assert "echo DONE\n.endc" in text


def test_inverter_deck_loads_every_net():
    text, probes = sizing.inverter_deck("tt", 0.7)
    devices = transistor_lines(text)
    assert devices and all(line.startswith("N") for line in devices)
    outputs = {line.split()[2] for line in text.splitlines() if line.startswith("X")}
    loaded = {line.split()[1] for line in text.splitlines() if line.startswith("Cw_")}
    assert outputs == loaded
    assert len(probes) == 2 * len(sizing.INVERTER_FLAVORS) * len(sizing.INVERTER_FINS) * len(sizing.FANOUTS)


# committed tables

@pytest.mark.parametrize("name, columns", [
    ("gmid_tt.csv", sizing.GMID_COLUMNS),
    ("gmid_ss.csv", sizing.GMID_COLUMNS),
    ("gmid_ff.csv", sizing.GMID_COLUMNS),
    ("gmid_points.csv", sizing.POINT_COLUMNS),
    ("inverter_delay.csv", sizing.DELAY_COLUMNS),
    ("on_resistance.csv", sizing.RON_COLUMNS),
])
def test_committed_table_is_complete(name, columns):
    rows = sizing.read_table(sizing.TABLES / name, columns)
    assert 10 <= len(rows) <= 500
    assert {r["corner"] for r in rows} <= set(sizing.CORNERS)


def test_committed_gmid_tables_cover_every_device_to_the_rail():
    for corner in sizing.CORNERS:
        rows = sizing.read_table(sizing.TABLES / f"gmid_{corner}.csv", sizing.GMID_COLUMNS)
        vdd = sizing.corner_vdd(corner)
        for device in sizing.DEVICES:
            sweep = [r for r in rows if r["device"] == device]
            assert sweep[0]["vgs_V"] == 0
            assert sweep[-1]["vgs_V"] == pytest.approx(vdd)
            assert all(r["id_uA"] > 0 and r["cgg_aF"] > 0 for r in sweep)
