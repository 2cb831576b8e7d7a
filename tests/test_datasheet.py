import math

import pytest

from tools import datasheet
from tools.datasheet import DatasheetError

MAX_ROW = {"name": "power", "figure": "loop.power_mw", "max": 10}
MIN_ROW = {"name": "range_high", "figure": "osc.f_high_mhz", "min": 750}
BAND_ROW = {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 1.5, "max": 5}


@pytest.mark.parametrize("samples", [[(3.0, "mW"), (7.5, "mW")], [(7.5, "mW"), (3.0, "mW")]])
def test_worst_is_the_side_that_fails_in_either_order(samples):
    assert datasheet.worst(MAX_ROW, samples) == 7.5
    assert datasheet.worst(MIN_ROW, samples) == 3.0


def test_worst_of_a_two_sided_row_is_furthest_from_the_middle():
    assert datasheet.worst(BAND_ROW, [(1.2, ""), (4.0, "")]) == 1.2
    assert datasheet.worst(BAND_ROW, [(4.9, ""), (1.8, "")]) == 4.9


def test_margin_and_status():
    assert datasheet.margin(MAX_ROW, 7.5) == pytest.approx(2.5)
    assert datasheet.margin(MIN_ROW, 740) == pytest.approx(-10)
    assert datasheet.margin(BAND_ROW, 14.0) == pytest.approx(-9.0)
    assert math.isnan(datasheet.margin({"name": "x", "figure": "a.b"}, 3.0))
    assert datasheet.status(MIN_ROW, 740, set()) == "missed"
    assert datasheet.status(MIN_ROW, 740, {"range_high"}) == "missed, pending"
    assert datasheet.status(MIN_ROW, 800, set()) == "met"
    assert datasheet.status(dict(MAX_ROW, stretch=True), 12, set()) == "stretch, missed"


def test_values_and_pending_are_read(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\npower,tt,2.66,mW,schematic\n"
                     "eldet_offset,tt,6.3,ps,schematic\neldet_offset,tt,1.1,ps,schematic\n")
    values = datasheet.read_values(table)
    assert values[("power", "tt")] == [(2.66, "mW")]
    assert len(values[("eldet_offset", "tt")]) == 2
    pending = tmp_path / "pending"
    pending.write_text("# open items\nwhalock:spec:relock   31 cycles\nnoise_bench   not built\n")
    assert datasheet.read_pending(pending) == {"relock"}


def test_garbled_or_missing_figures_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\npower,tt,high,mW,schematic\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(table)
    table.write_text("something else\n1,2\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(table)
    assert datasheet.main(["--signoff", str(tmp_path / "none"), "--run", "a run",
                           "--out", str(tmp_path / "sheet.md")]) == 1


def test_table_rows_carry_each_corner(tmp_path):
    values = {("power", "tt"): [(2.66, "mW")], ("power", "ss_hot"): [(2.41, "mW")],
              ("range_high", "tt"): [(1114.9, "MHz")], ("range_high", "ss_hot"): [(740.0, "MHz")]}
    lines = datasheet.results_table([MAX_ROW, MIN_ROW], values, {"range_high"}, ["tt", "ss_hot"])
    assert "| power | loop.power_mw | at most 10 | mW | 2.66 | 2.41 | 7.34 | met |" in lines[2]
    assert "| 1115 | 740 | -10 | missed, pending |" in lines[3]
    # a listed row that printed no figure at any corner
    lines = datasheet.results_table([MAX_ROW, MIN_ROW], {}, {"range_high"}, ["tt"])
    assert lines[2].endswith("| not run | " + datasheet.source(MAX_ROW) + " |")
    assert "| not measured, pending |" in lines[3]


def test_samples_and_conditions_count_under_their_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n"
                     "eldet_offset,tt sample 1,2.0,ps,schematic\neldet_offset,tt sample 2,6.3,ps,schematic\n"
                     "pump_mismatch_cold,ss_hot temp=-40,4.7,%,schematic\n")
    values = datasheet.read_values(table)
    assert sorted(value for value, _ in values[("eldet_offset", "tt")]) == [2.0, 6.3]
    assert datasheet.worst(MAX_ROW, values[("eldet_offset", "tt")]) == 6.3
    assert values[("pump_mismatch_cold", "ss_hot")] == [(4.7, "%")]


def test_a_line_without_a_corner_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\npower,,2.66,mW,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(table)


def test_pending_keys_with_a_star_cover_their_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nwhalock:spec:re*     two rows\nwhalock:spec:power  one row\nci_budget  own row\n")
    keys = datasheet.read_pending(pending)
    assert datasheet.listed("relock", keys) and datasheet.listed("reference_spur", keys)
    assert datasheet.listed("power", keys)
    assert not datasheet.listed("range_low", keys) and not datasheet.listed("ci_budget", keys)
