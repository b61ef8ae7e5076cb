import pytest

from lepdithersar import datasheet

ROWS = datasheet.rows_of()


def test_margin_of_each_kind_of_limit():
    assert datasheet.margin({"name": "a", "max": 1.5}, 0.25) == pytest.approx(1.25)
    assert datasheet.margin({"name": "b", "min": 57}, 55.5) == pytest.approx(-1.5)
    assert datasheet.margin({"name": "c", "min": 0.65, "max": 1.35}, 1.3) == pytest.approx(0.05)


def test_worst_reading_in_either_order():
    row = {"name": "dither_half", "min": 0.65, "max": 1.35}
    readings = [("tt", 1.01), ("ss_cold sample 3", 0.70), ("ff_hot", 1.2)]
    assert datasheet.worst(row, readings) == ("ss_cold sample 3", 0.70)
    assert datasheet.worst(row, readings[::-1]) == ("ss_cold sample 3", 0.70)
    row = {"name": "model_sndr", "min": 57}
    assert datasheet.worst(row, [("a", 60.1), ("b", 59.2)]) == ("b", 59.2)
    assert datasheet.worst(row, [("b", 59.2), ("a", 60.1)]) == ("b", 59.2)


def test_every_locked_row_has_a_source():
    assert datasheet.source(ROWS["model_sndr"]).startswith("model")
    assert datasheet.source(ROWS["dc_linearity"]).startswith("extracted")
    assert datasheet.source(ROWS["comparator_decision"]) == "schematic"


def test_values_table(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmodel_sndr,ss_cold sample 1,59.5,dB,schematic\n"
                    "model_sndr,ss_cold sample 2,58.9,dB,schematic\n")
    assert datasheet.read_values_csv(path) == {"model_sndr": [("ss_cold sample 1", 59.5), ("ss_cold sample 2", 58.9)]}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values_csv(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmodel_sndr,ss_cold,nan,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values_csv(path)
    path.write_text("name,value\nmodel_sndr,59\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values_csv(path)


def test_row_without_a_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_table({"model_sndr": ROWS["model_sndr"]}, {})


def test_area_estimate_of_one_device():
    text = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29\nxc1 a b sky130_fd_pr__cap_mim_m3_1 w=3 l=3\n"
    expected = 3 * ((1 + 1) * (0.15 + 1) + (3 + 1.5) * (3 + 1.5))
    assert datasheet.estimated_area_um2(text) == pytest.approx(expected)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.estimated_area_um2("* nothing here\n")
