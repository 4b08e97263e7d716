# Datasheet results table tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import make_datasheet  # noqa: E402

BAND = {"name": "f3db_trimmed", "min": -7, "max": 7, "unit": "%"}
FLOOR = {"name": "cmfb_phase_margin", "min": 55, "unit": "deg"}
REPORTED = {"name": "f3db_untrimmed", "stretch": True, "unit": "%"}


def entries(name, pairs):
    return [{"row": name, "where": where, "value": str(value)} for value, where in pairs]


@pytest.mark.parametrize("pairs", [[(6.15, "ff"), (-6.04, "ss")], [(-6.04, "ss"), (6.15, "ff")]])
def test_worst_is_the_least_margin_in_both_orders(pairs):
    table = make_datasheet.results_table([BAND], entries("f3db_trimmed", pairs), "test run")
    print(table)
    assert "| f3db_trimmed | at least -7, at most 7 % | 6.15 % | ff | 0.85 % |" in table


def test_a_miss_shows_a_negative_margin():
    table = make_datasheet.results_table([FLOOR], entries("cmfb_phase_margin", [(60, "tt"), (50.5, "ss")]), "t")
    assert "| 50.5 deg | ss | -4.5 deg |" in table


@pytest.mark.parametrize("pairs", [[(2.3, "tt"), (-23.9, "ss")], [(-23.9, "ss"), (2.3, "tt")]])
def test_a_row_with_no_limit_shows_its_widest_figure(pairs):
    table = make_datasheet.results_table([REPORTED], entries("f3db_untrimmed", pairs), "t")
    assert "| f3db_untrimmed | reported (stretch) | -23.9 % | ss |  |" in table


def test_a_row_with_no_figure_reads_not_measured():
    table = make_datasheet.results_table([BAND], [], "t")
    assert "| f3db_trimmed | at least -7, at most 7 % | not measured |" in table


def test_a_garbled_figure_stops_the_table():
    with pytest.raises(SystemExit):
        make_datasheet.results_table([BAND], entries("f3db_trimmed", [("six", "tt")]), "t")


def test_the_table_replaces_only_its_own_section(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"head\n{make_datasheet.BEGIN}\nold\n{make_datasheet.END}\ntail\n")
    make_datasheet.write_table(f"{make_datasheet.BEGIN}\nnew\n{make_datasheet.END}", sheet)
    assert sheet.read_text() == f"head\n{make_datasheet.BEGIN}\nnew\n{make_datasheet.END}\ntail\n"
    sheet.write_text("no markers\n")
    with pytest.raises(SystemExit):
        make_datasheet.write_table("x", sheet)
