import math

import pytest

from lepdithersar import carry, conversion
from lepdithersar.runlog import RunLogError


def test_extended_step_known_answer():
    figures = conversion.extended_figures([700, 700], [5603, 5606])
    assert figures["code_step"] == 3
    assert figures["mode_agreement_lsb"] == 0


def test_extended_step_sign():
    assert conversion.extended_figures([700, 700], [5606, 5603])["code_step"] == -3


@pytest.mark.parametrize("native", [[701, 700], [700, 699]])
def test_mode_agreement_takes_the_worse_input(native):
    assert conversion.extended_figures(native, [5603, 5606])["mode_agreement_lsb"] == 1


def test_ripple_worse_phase_in_either_order():
    quiet = [512] * 8
    small = [512] * 7 + [513]
    large = [513] * 4 + [512] * 4
    first = conversion.ripple_figures(quiet, [small, large])
    second = conversion.ripple_figures(quiet, [large, small])
    assert first["mean_shift_lsb"] == pytest.approx(0.5)
    assert second["mean_shift_lsb"] == pytest.approx(0.5)
    assert first["shift_1_lsb"] == pytest.approx(0.125)


def test_ripple_shift_downwards_counts():
    assert conversion.ripple_figures([512] * 8, [[511] * 8])["mean_shift_lsb"] == pytest.approx(1)


def test_missing_codes_fail():
    with pytest.raises(ValueError):
        conversion.ripple_figures([], [[512]])
    with pytest.raises(ValueError):
        conversion.extended_figures([700], [5603, 5606])


def ideal_carry(offset=0.0):
    return [math.floor(4092.25 + 0.5 * index + offset) for index in range(16)]


@pytest.mark.parametrize("offset", [0.0, 0.1, 0.25, 0.3, 0.49, -0.2, -0.45])
def test_carry_ideal_reads_two_everywhere(offset):
    figures = conversion.carry_figures(ideal_carry(offset))
    assert figures == {"fewest_inputs": 2, "most_inputs": 2}


def test_carry_missing_code_holds_none():
    codes = [4092, 4092, 4093, 4093, 4094, 4094, 4096, 4096,
             4097, 4097, 4098, 4098, 4099, 4099, 4100, 4100]
    assert conversion.carry_figures(codes) == {"fewest_inputs": 0, "most_inputs": 2}


def test_carry_doubled_code_holds_four():
    codes = [4092, 4092, 4093, 4093, 4094, 4094, 4095, 4095,
             4095, 4095, 4096, 4096, 4097, 4097, 4098, 4098]
    assert conversion.carry_figures(codes) == {"fewest_inputs": 2, "most_inputs": 4}


@pytest.mark.parametrize("codes", [
    [4092, 4092, 4093, 4094, 4094, 4094, 4095, 4095, 4096, 4096, 4097, 4097, 4098, 4098, 4099, 4099],
    [4092, 4092, 4093, 4093, 4093, 4094, 4095, 4095, 4096, 4096, 4097, 4097, 4098, 4098, 4099, 4099],
])
def test_carry_narrow_and_wide_code_in_either_order(codes):
    expected = {"fewest_inputs": 1, "most_inputs": 3}
    assert conversion.carry_figures(codes) == expected
    assert conversion.carry_figures(codes[::-1]) == expected


def test_carry_end_codes_do_not_count():
    codes = [4091] + ideal_carry() + [4100]
    assert conversion.carry_figures(codes) == {"fewest_inputs": 2, "most_inputs": 2}


@pytest.mark.parametrize("bad", [4095.5, -1, 8192, float("nan"), "4095", None, True])
def test_carry_garbled_code_fails(bad):
    codes = ideal_carry()
    codes[7] = bad
    with pytest.raises(ValueError):
        conversion.carry_figures(codes)


@pytest.mark.parametrize("codes", [[], [4095] * 16, [4095] * 8 + [4096] * 8])
def test_carry_without_inner_code_fails(codes):
    with pytest.raises(ValueError):
        conversion.carry_figures(codes)


def test_carry_inputs_known_answer():
    assert carry.input_v(1) == pytest.approx(-3.75 / 8 * 1.2 / 504)
    assert carry.input_v(16) == pytest.approx(3.75 / 8 * 1.2 / 504)
    assert carry.input_v(2) - carry.input_v(1) == pytest.approx(1.2 / 504 / 16)
    assert carry.run_inputs(1) == [1, 5, 9, 13]
    assert carry.run_inputs(4) == [4, 8, 12, 16]


def carry_logs(codes, inputs=None):
    """Logs of the four runs for codes in input order."""
    inputs = inputs or [carry.input_v(index) for index in range(1, 17)]
    logs = {}
    for run in range(1, 5):
        lines = ["No. of Data Rows : 90000"]
        for sample, index in enumerate(carry.run_inputs(run), start=1):
            lines.append(f"input_{sample} = {inputs[index - 1]:.6g}")
            lines.append(f"code_{sample} = {codes[index - 1]}")
        logs[carry.run_name(run)] = "\n".join(lines) + "\n"
    return logs


def test_carry_logs_in_input_order():
    codes = [4092, 4092, 4093, 4093, 4094, 4094, 4095, 4095,
             4095, 4095, 4096, 4096, 4097, 4097, 4098, 4098]
    result = carry.figures(carry_logs(codes))
    assert [result[f"code_{index}"] for index in range(1, 17)] == codes
    assert result["input_5"] == pytest.approx(carry.input_v(5), abs=1e-8)
    assert result["fewest_inputs"] == 2
    assert result["most_inputs"] == 4


@pytest.mark.parametrize("line,replacement", [
    ("code_2 = 4094\n", ""),
    ("code_2 = 4094", "code_2 = -1"),
    ("code_2 = 4094", "code_2 = 8192"),
    ("code_2 = 4094", "code_2 = 4094.5"),
    ("code_2 = 4094", "code_2 = x"),
])
def test_carry_missing_or_garbled_code_line_fails(line, replacement):
    logs = carry_logs(ideal_carry())
    assert line in logs["run_1"]
    logs["run_1"] = logs["run_1"].replace(line, replacement)
    with pytest.raises(RunLogError):
        carry.figures(logs)


def test_carry_missing_run_fails():
    logs = carry_logs(ideal_carry())
    del logs["run_3"]
    with pytest.raises(RunLogError):
        carry.figures(logs)


def test_carry_wrong_input_fails():
    inputs = [carry.input_v(index) for index in range(1, 17)]
    inputs[9] = -9
    with pytest.raises(RunLogError):
        carry.figures(carry_logs(ideal_carry(), inputs))
    inputs = [carry.input_v(index) for index in range(1, 17)]
    inputs[2], inputs[3] = inputs[3], inputs[2]
    with pytest.raises(RunLogError):
        carry.figures(carry_logs(ideal_carry(), inputs))


def test_carry_deck_holds_its_inputs():
    text = carry.deck(2, "/project", "/run/header.spice", "/run/cells.spice", "/kit")
    assert f"vd_1={carry.input_v(2):.9g} vd_2={carry.input_v(6):.9g}" in text
    assert f"vd_4={carry.input_v(14):.9g}" in text
    assert text.index("/project/benches/adc_circuit.spice") < text.index(
        "/project/benches/extended_carry.spice")
