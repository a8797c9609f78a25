# ---------------------------------------------------------------------------
# test_table.py -- worst-corner table from a sign-off run's values
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from llacap_measure import MeasureError
from llacap_measure.table import markdown

CASES = Path(__file__).parent / "cases" / "table"


def table_rows():
    text = markdown(CASES / "signoff" / "small.toml", CASES / "values.csv")
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[1:-1]]
            for line in text.splitlines()[2:]}


def test_included_and_own_rows_are_listed():
    assert list(table_rows()) == ["gain", "window", "leak"]


def test_minimum_row_reports_its_failing_corner():
    assert table_rows()["gain"][3:6] == ["48.5", "slow", "no"]


def test_window_row_takes_the_least_margin():
    assert table_rows()["window"][3:6] == ["199", "slow", "yes"]


def test_unmeasured_row_is_not_met():
    assert table_rows()["leak"][3:6] == ["not measured", "", "no"]


def test_bench_on_the_drawn_level_is_extracted():
    assert table_rows()["gain"][6] == "extracted core"


def test_bench_on_leaf_schematics_is_schematic():
    assert table_rows()["leak"][6] == "schematic"


def test_garbled_values_fail():
    with pytest.raises(MeasureError, match="unreadable"):
        markdown(CASES / "signoff" / "small.toml", CASES / "garbled.csv")


def test_missing_values_fail():
    with pytest.raises(MeasureError, match="no such file"):
        markdown(CASES / "signoff" / "small.toml", CASES / "missing.csv")
