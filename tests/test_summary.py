"""Known-answer tests of elver.summary's reading of signoff's spec/table.md."""
import os

import pytest

from elver import summary

CASES = os.path.join(os.path.dirname(__file__), "cases", "summary")


def test_escaped_bars_stay_in_their_cell():
    rows = summary.table_rows(os.path.join(CASES, "escaped"))
    assert rows == [
        ("inl", "at most 1", "0.2461", "LSB", "ss_1v7_m40", "met on the schematic"),
        ("dnl", "at most 0.5", "0.1318", "LSB", "ss_1v7_m40", "met on the schematic"),
        ("out_zero", "at least 0.48, at most 0.52", "0.50021", "V", "ss_1v7_m40 vdd=1.7",
         "met on the schematic"),
    ]


def test_unescaped_bar_in_a_row_fails():
    with pytest.raises(SystemExit, match="unparsed line"):
        summary.table_rows(os.path.join(CASES, "garbled"))


def test_missing_table_is_none():
    assert summary.table_rows(os.path.join(CASES, "no_such_run")) is None
