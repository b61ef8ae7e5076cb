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
    assert datasheet.source(ROWS["logic_bench"]) == "RTL and netlist in Icarus"


def test_netlist_named_by_its_drawn_cells():
    assert datasheet.netlist_text(["dac", "sampler"], {"dac", "sampler"}) == "extracted"
    assert datasheet.netlist_text(["dac", "sampler"], set()) == "schematic"
    assert datasheet.netlist_text(["dac", "sampler"], {"dac"}) == "extracted dac; schematic sampler"


def test_cells_of_a_deck_follow_its_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "one.spice").write_text(".subckt one a b\n.ends\n")
    (tmp_path / "benches" / "inner.spice").write_text(".include ../cells/one.spice\n")
    (tmp_path / "benches" / "bench.sp").write_text("title\n.include inner.spice\n.include $PDK_ROOT/x.spice\n")
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["one", "two"]\n[[cell]]\nname = "one"\nlayout = "one.gds"\n'
                      '[[bench]]\nname = "bench"\ndeck = "benches/bench.sp"\n'
                      '[[bench]]\nname = "script"\ncommand = "true"\ncell = ["one", "two"]\n')
    original = datasheet.ROOT
    datasheet.ROOT = tmp_path
    try:
        assert datasheet.bench_cells("bench", config) == ["one"]
        assert datasheet.bench_cells("script", config) == ["one", "two"]
        assert datasheet.drawn_cells(config) == {"one"}
        with pytest.raises(datasheet.DatasheetError):
            datasheet.bench_cells("missing", config)
    finally:
        datasheet.ROOT = original


def test_readme_table_between_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# x\n\n{datasheet.README_START}\nold\n{datasheet.README_END}\n\n## Next\n")
    rows = {"logic_bench": ROWS["logic_bench"]}
    table = datasheet.readme_table(rows, {"logic_bench": [("tt", 0.0)]}, datasheet.single_benches())
    datasheet.write_readme(table, "from a run", readme)
    text = readme.read_text()
    assert "old" not in text and text.endswith("## Next\n")
    assert "| logic_bench | 0 | once, in Icarus | at most 0 | met | RTL and netlist in Icarus |" in text
    readme.write_text("# no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_readme(table, "from a run", readme)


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
        datasheet.figure_table({"model_sndr": ROWS["model_sndr"]}, {}, set())
    with pytest.raises(datasheet.DatasheetError):
        datasheet.readme_table({"model_sndr": ROWS["model_sndr"]}, {}, set())


def test_stretch_row_without_a_value_reads_not_measured():
    rows = {"comparator_noise": ROWS["comparator_noise"]}
    assert rows["comparator_noise"].get("stretch")
    assert "not measured (stretch)" in datasheet.figure_table(rows, {}, set())
    assert "| comparator_noise | none |" in datasheet.readme_table(rows, {}, set())


def at_and_margin(table, name):
    lines = table.splitlines()
    start = lines.index(f"   * - {name}")
    return lines[start + 4].removeprefix("     - "), lines[start + 6].removeprefix("     - ")


def test_bench_run_once_reads_its_place():
    rows = {"logic_bench": ROWS["logic_bench"], "lsb_coupling": ROWS["lsb_coupling"],
            "flow_hold_slack": ROWS["flow_hold_slack"], "plate_low": ROWS["plate_low"]}
    values = {"logic_bench": [("tt", 0.0)], "lsb_coupling": [("tt", 0.00118)],
              "flow_hold_slack": [("tt", 0.1449)], "plate_low": [("tt", -0.1), ("ff_hot", -0.16)]}
    table = datasheet.figure_table(rows, values, datasheet.single_benches())
    assert at_and_margin(table, "logic_bench")[0] == "once, in Icarus"
    assert at_and_margin(table, "lsb_coupling")[0] == "once, on the extraction"
    assert at_and_margin(table, "flow_hold_slack")[0] == "slow and fast corners of the flow"
    assert at_and_margin(table, "plate_low")[0] == "ff_hot, worst of 2"


def test_every_bench_run_once_has_a_place():
    single = datasheet.single_benches()
    assert {"logic", "flow", "dac_coupling"} <= single
    assert single <= set(datasheet.PLACES)
    row = {"name": "once", "figure": "unplaced.value", "max": 1}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_table({"once": row}, {"once": [("tt", 0.5)]}, {"unplaced"})


def test_margin_to_three_digits_and_worst_to_four():
    rows = {"plate_low": {"name": "plate_low", "figure": "plate_voltages.min_v", "min": -0.3},
            "sampler_stress": {"name": "sampler_stress", "figure": "sampler_switch.max_stress_v", "max": 1.98},
            "dac_settling": {"name": "dac_settling", "figure": "dither_weights.settle_ns", "max": 300}}
    values = {"plate_low": [("ff_hot", -0.1594)], "sampler_stress": [("ff_hot", 2.01094)],
              "dac_settling": [("ss_cold", 41.3)]}
    table = datasheet.figure_table(rows, values, set())
    assert at_and_margin(table, "plate_low")[1] == "0.141"
    assert at_and_margin(table, "sampler_stress")[1] == "-0.0309"
    assert at_and_margin(table, "dac_settling")[1] == "259"
    assert "     - -0.1594" in table.splitlines()


def test_cell_size_from_its_drawn_top_cell(tmp_path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("sampler")
    cell.add(gdstk.rectangle((0, 0), (62.4, 30.1), layer=68, datatype=20))
    library.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1)))
    path = tmp_path / "sampler.gds"
    library.write_gds(str(path))
    width, height = datasheet.cell_size_um("sampler", path)
    assert width == pytest.approx(62.4) and height == pytest.approx(30.1)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_size_um("comparator_latch", path)


def test_walden_figure_of_merit_by_hand():
    # 2.45 uW over 2^10 steps at 100 kS/s
    assert datasheet.walden_fj(2.45, 10, 100e3) == pytest.approx(23.93, abs=0.01)


def test_walden_table_needs_its_figures(tmp_path):
    for bench, text in (("power", "analog_power_uw = 2.45\n"), ("model", "native_enob = 9.8\n")):
        (tmp_path / "spec" / bench / "tt").mkdir(parents=True)
        (tmp_path / "spec" / bench / "tt" / "run.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.walden_table(tmp_path)
