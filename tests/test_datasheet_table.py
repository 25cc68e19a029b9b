import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402
from datasheet_table import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/config.toml"


def cells_of(text, row):
    """The nine cells of one row of the generated list-table, found by its row name."""
    lines = [line.strip() for line in text.splitlines()]
    end = lines.index(f"- {row}")
    return [line[2:] if line.startswith("- ") else line[4:] for line in lines[end - 8:end + 1]]


def generated():
    rows = datasheet_table.load_rows(CONFIG, ROOT)
    return datasheet_table.table(rows, datasheet_table.read_values(CASES / "values.csv"), "a test run")


def test_rows_in_file_order_with_included_rows_first():
    names = [row.name for row in datasheet_table.load_rows(CONFIG, ROOT)]
    assert names == ["residual_offset", "wake_up", "model_sndr", "half_step"]


def test_least_typical_greatest_over_corners():
    cells = cells_of(generated(), "wake_up")
    assert cells[1:5] == ["ss_cold, tt, ff_hot", "4.7", "4.8", "4.9"]
    assert cells[6] == "at most 6"


def test_typical_of_mismatch_samples_is_their_median_at_tt():
    cells = cells_of(generated(), "residual_offset")
    assert cells[2:5] == ["0.05", "0.25", "1.25"]
    assert cells[1] == "tt, ss_cold, 2 mismatch samples each"


def test_extremes_found_in_either_order():
    first = [("tt", None, 1.0), ("ss_cold", None, 3.0)]
    assert datasheet_table.summary(first) == (1.0, 1.0, 3.0)
    assert datasheet_table.summary(list(reversed(first))) == (1.0, 1.0, 3.0)


def test_row_without_values_says_so_and_stretch_limit_is_marked():
    cells = cells_of(generated(), "model_sndr")
    assert cells[1] == "not measured in this run"
    assert cells[6] == "at least 57 (stretch)"
    assert cells[7] == "model, with the transistors' sweep"


def test_band_limit_and_source():
    cells = cells_of(generated(), "half_step")
    assert cells[6] == "0.5 to 0.7"
    assert cells[7] == "extracted sampler and capdac"
    assert cells[3] == "0.613"


def test_garbled_value_fails():
    with pytest.raises(DatasheetError):
        datasheet_table.read_values(CASES / "values_garbled.csv")


def test_missing_corner_fails():
    with pytest.raises(DatasheetError):
        datasheet_table.read_values(CASES / "values_no_corner.csv")


def test_missing_file_fails():
    with pytest.raises(DatasheetError):
        datasheet_table.read_values(CASES / "absent.csv")


def test_bench_without_source_fails(tmp_path):
    (tmp_path / "c.toml").write_text('[[spec]]\nname = "x"\nfigure = "mystery.x"\nmax = 1\n')
    with pytest.raises(DatasheetError):
        datasheet_table.load_rows("c.toml", tmp_path)


def test_command_line_exits_non_zero_on_missing_run(tmp_path):
    code = datasheet_table.main([str(tmp_path / "absent.csv"), "--config", CONFIG, "--root", str(ROOT),
                                 "--run", "a test run", "--out", str(tmp_path / "out.rst")])
    assert code == 1
    assert not (tmp_path / "out.rst").exists()
