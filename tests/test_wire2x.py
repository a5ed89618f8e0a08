import pytest

from writepath import wire2x

LIMITS = """
[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 70
corners = ["ss"]

[[spec]]
name = "pi_dnl"
figure = "pi.dnl_min_lsb"
min = -1

[[spec]]
name = "rout_pullup"
figure = "zq.rout_pu_ohm"
min = 36
"""


def write_log(root, bench, folder, text):
    path = root / "spec" / bench / folder
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def rows_of(text):
    cells = {}
    for row in text.split("   * - ")[2:]:
        parts = [part.strip() for part in row.split("     - ")]
        cells[parts[0], parts[2]] = parts
    return cells


def test_table_sets_each_corner_beside_its_doubled_run_and_judges_the_row_corners(tmp_path, limits):
    locked, doubled = tmp_path / "locked", tmp_path / "doubled"
    write_log(locked, "lane", "tt", "eye_height_mv = 140\n")
    write_log(locked, "lane", "ss", "eye_height_mv = 122\n")
    write_log(doubled, "lane", "tt", "eye_height_mv = 60\n")
    write_log(doubled, "lane", f"ss_{wire2x.DOUBLED}", "eye_height_mv = 71\n")
    write_log(doubled, "lane", f"ff_{wire2x.DOUBLED}", "eye_height_mv = 69\n")
    with pytest.raises(wire2x.TableError, match="other settings"):
        wire2x.table(doubled, locked, limits)

    (doubled / "spec" / "lane" / "tt" / "command.log").unlink()
    (doubled / "spec" / "lane" / "tt").rmdir()
    write_log(doubled, "lane", f"tt_{wire2x.DOUBLED}", "eye_height_mv = 60\n")
    cells = rows_of(wire2x.table(doubled, locked, limits))
    assert cells["eye_height", "ss"][3:] == ["122", "71", "meets"]
    assert cells["eye_height", "tt"][3:] == ["140", "60", "not a corner of the row"]
    assert cells["eye_height", "ff"][3:] == ["not run", "69", "not a corner of the row"]
    assert cells["pi_dnl", "tt"][3:] == ["not run", "not run", "not measured"]
    assert not any(key[0] == "rout_pullup" for key in cells)


def test_verdict_takes_each_bound_in_its_own_direction():
    assert wire2x.verdict(-0.5, -1, None) == "meets"
    assert wire2x.verdict(-1.5, -1, None) == "misses"
    assert wire2x.verdict(7.9, None, 8) == "meets"
    assert wire2x.verdict(8.1, None, 8) == "misses"
    assert wire2x.verdict(float("nan"), None, 8) == "misses"
    assert wire2x.verdict(None, None, 8) == "not measured"


def test_a_figure_missing_from_a_log_reads_not_printed_and_a_missing_root_fails(tmp_path, limits):
    locked, doubled = tmp_path / "locked", tmp_path / "doubled"
    write_log(locked, "lane", "ss", "eye_height_mv = 122\n")
    write_log(doubled, "lane", f"ss_{wire2x.DOUBLED}", "errors = 0\n")
    cells = rows_of(wire2x.table(doubled, locked, limits))
    assert cells["eye_height", "ss"][3:] == ["122", "not printed", "not measured"]
    with pytest.raises(wire2x.TableError, match="no command log"):
        wire2x.table(tmp_path / "absent", locked, limits)


def test_two_logs_of_one_bench_and_corner_fail(tmp_path, limits):
    write_log(tmp_path / "doubled" / "a", "pi", f"tt_{wire2x.DOUBLED}", "dnl_min_lsb = 1\n")
    write_log(tmp_path / "doubled" / "b", "pi", f"tt_{wire2x.DOUBLED}", "dnl_min_lsb = 2\n")
    write_log(tmp_path / "locked", "pi", "tt", "dnl_min_lsb = 1\n")
    with pytest.raises(wire2x.TableError, match="two command logs"):
        wire2x.table(tmp_path / "doubled", tmp_path / "locked", limits)


def test_a_bench_that_stopped_is_not_judged_on_the_figures_it_printed(tmp_path, limits):
    write_log(tmp_path / "locked", "pi", "ss", "dnl_min_lsb = -0.24\n")
    write_log(tmp_path / "doubled", "pi", f"ss_{wire2x.DOUBLED}",
              "dnl_min_lsb = -0.25\nTraceback (most recent call last):\n  File x\n"
              "writepath.pi.BenchFailure: not settled\n")
    cells = rows_of(wire2x.table(tmp_path / "doubled", tmp_path / "locked", limits))
    assert cells["pi_dnl", "ss"][3:5] == ["-0.24", "-0.25"]
    assert cells["pi_dnl", "ss"][5] == "not measured, the bench stopped (writepath.pi.BenchFailure: not settled)"


def test_the_planted_faults_reruns_of_a_sign_off_run_are_left_out(tmp_path, limits):
    write_log(tmp_path / "locked", "pi", "tt", "dnl_min_lsb = -0.27\n")
    write_log(tmp_path / "locked" / "faults" / "zq-msb-leg" / "run", "pi", "tt", "dnl_min_lsb = -3\n")
    write_log(tmp_path / "doubled" / "corners", "pi", f"tt_{wire2x.DOUBLED}", "dnl_min_lsb = -0.26\n")
    cells = rows_of(wire2x.table(tmp_path / "doubled", tmp_path / "locked", limits))
    assert cells["pi_dnl", "tt"][3:6] == ["-0.27", "-0.26", "meets"]
