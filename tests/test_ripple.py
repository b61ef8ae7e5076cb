import pytest

from lepdithersar import ripple
from lepdithersar.runlog import RunLogError


def log(codes, ripple_mv):
    lines = [f"code_{index} = {code}" for index, code in enumerate(codes, start=1)]
    lines.append(f"ripple_pp_mv = {ripple_mv}")
    return "\n".join(lines)


def logs(quiet, first, second):
    return {"quiet": log(quiet, 0), "ripple1": log(first, 50.2), "ripple2": log(second, 49.9)}


def test_shift_of_the_worse_phase():
    quiet = [511] * 4 + [512] * 4
    first = [511] * 3 + [512] * 5
    second = [511] * 6 + [512] * 2
    result = ripple.figures(logs(quiet, first, second))
    assert result["shift_1_lsb"] == pytest.approx(0.125)
    assert result["shift_2_lsb"] == pytest.approx(0.25)
    assert result["mean_shift_lsb"] == pytest.approx(0.25)
    assert result["ripple2_7"] == 512


def test_worse_phase_in_either_order():
    quiet = [512] * 8
    small = [512] * 7 + [513]
    large = [511] * 8
    assert ripple.figures(logs(quiet, small, large))["mean_shift_lsb"] == pytest.approx(1)
    assert ripple.figures(logs(quiet, large, small))["mean_shift_lsb"] == pytest.approx(1)


def test_missing_condition_fails():
    runs = logs([512] * 8, [512] * 8, [512] * 8)
    del runs["ripple2"]
    with pytest.raises(RunLogError):
        ripple.figures(runs)


def test_missing_or_garbled_code_fails():
    runs = logs([512] * 8, [512] * 8, [512] * 8)
    runs["quiet"] = runs["quiet"].replace("code_5 = 512", "code_5 = -1")
    with pytest.raises(RunLogError):
        ripple.figures(runs)
    runs = logs([512] * 8, [512] * 8, [512] * 8)
    runs["ripple1"] = runs["ripple1"].replace("code_8 = 512\n", "")
    with pytest.raises(RunLogError):
        ripple.figures(runs)


@pytest.mark.parametrize("condition,seen", [("ripple1", 0), ("ripple2", 100), ("quiet", 50)])
def test_wrong_ripple_fails(condition, seen):
    runs = logs([512] * 8, [512] * 8, [512] * 8)
    runs[condition] = log([512] * 8, seen)
    with pytest.raises(RunLogError):
        ripple.figures(runs)


def test_deck_names_its_condition():
    text = ripple.deck("ripple2", 0.05, 1.0, "/project", "/run/header.spice", "/run/cells.spice", "/kit")
    assert ".param ripple_pp=0.05 ripple_start=1" in text
    assert text.index("/run/cells.spice") < text.index("/project/cells/lepdithersar.spice")
    assert 'sim_args=["/project/build/rtl/sar_logic.vvp"]' in text
