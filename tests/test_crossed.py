import pytest

from writepath import crossed


def write_log(root, label, text):
    folder = root / label / "spec" / "crossed" / "corner"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_table_gives_each_crossing_its_own_figures_and_names_what_was_not_printed(tmp_path):
    for index, (label, _, _) in enumerate(crossed.CROSSINGS):
        write_log(tmp_path, label, f"start point: band {index}\nband = {index}\npi_completed = 1\n"
                                   f"pi_boundary_step_min_lsb = {1.5 + index}\nnot a figure = x\n")
    text = crossed.table(tmp_path)
    rows = text.split("   * - ")
    band_row = next(row for row in rows if row.startswith("band\n"))
    assert band_row.split("     - ")[1:] == ["0\n", "1\n", "2\n", "3\n"]
    step_row = next(row for row in rows if row.startswith("least boundary step"))
    assert [cell.strip() for cell in step_row.split("     - ")[1:]] == ["1.50", "2.50", "3.50", "4.50"]
    assert "not printed" in text


def test_table_fails_where_a_crossing_has_no_log(tmp_path):
    for label, _, _ in crossed.CROSSINGS[1:]:
        write_log(tmp_path, label, "band = 1\n")
    with pytest.raises(SystemExit, match=crossed.CROSSINGS[0][0]):
        crossed.table(tmp_path)


def test_read_figures_skips_lines_that_are_not_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("a = 1.5\nb = nan-ish\ncrossed case pi failed: x = 2\nc = -3e-12\n")
    assert crossed.read_figures(path) == {"a": 1.5, "c": -3e-12}
