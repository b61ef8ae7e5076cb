import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("fixture_settings", ROOT / "studies" / "fixture_settings.py")
fixture_settings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fixture_settings)


def test_options_line_replaced_once():
    text = (ROOT / "benches" / "adc_circuit.spice").read_text()
    changed = fixture_settings.with_options(text, "reference")
    assert ".options klu reltol=5e-6 vntol=1e-8 abstol=1e-14\n" in changed
    assert ".options klu reltol=5e-5" not in changed
    assert fixture_settings.with_options(text, "present") == text
    assert changed.count("\n") == text.count("\n")


@pytest.mark.parametrize("text", ["* no options\n", ".options klu reltol=1\n.options klu reltol=2\n"])
def test_fixture_without_one_options_line_fails(text):
    with pytest.raises(ValueError):
        fixture_settings.with_options(text, "reference")


def write_log(folder, bench, name, text):
    place = folder / "spec" / bench / "tt"
    place.mkdir(parents=True)
    (place / name).write_text(text)


def test_codes_of_a_command_and_of_a_deck(tmp_path):
    write_log(tmp_path / "a", "extended_carry", "command.log",
              "input_1 = 0.001\ncode_1 = 4092\ncode_2 = 4099\nfewest_inputs = 1\n")
    write_log(tmp_path / "b", "extended_step", "run.log",
              "native_1 = 617\nnative_2 = 618\nextended_1 = 4936\nextended_2 = 4939\n")
    assert fixture_settings.codes(tmp_path / "a", "extended_carry", "tt") == {"code_1": 4092, "code_2": 4099}
    assert fixture_settings.codes(tmp_path / "b", "extended_step", "tt") == {
        "native_1": 617, "native_2": 618, "extended_1": 4936, "extended_2": 4939}


def test_log_without_codes_fails(tmp_path):
    write_log(tmp_path, "dc_codes", "run.log", "code_one = twelve\nngspice cpu time 3 s\n")
    with pytest.raises(ValueError):
        fixture_settings.codes(tmp_path, "dc_codes", "tt")
