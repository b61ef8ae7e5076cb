import shutil
from pathlib import Path

import pytest

from lepdithersar import cputime

CASE = Path(__file__).parent / "cases" / "cputime" / "run"


def rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith("|") and not line.startswith("|---")]


def test_typed_in_run():
    table = rows(cputime.table(CASE))
    assert table[1] == ["dc_codes", "3 corners", "3", "801.5", "77.0 %"]
    assert table[2] == ["dither_weights", "2 samples, 1 setting", "3", "100.0", "9.6 %"]
    assert table[3] == ["model", "1 corner", "1", "45.0", "4.3 %"]
    assert table[4] == ["benches", "", "7", "946.5", "91.0 %"]
    assert table[6] == ["bridge_of_two_units", "model", "2 corners", "2", "85.0", "8.2 %"]
    assert table[7] == ["search_keeps_shift", "logic", "1 corner", "1", "9.0", "0.9 %"]
    assert table[8] == ["faults", "", "", "3", "94.0", "9.0 %"]
    assert cputime.table(CASE).endswith("Total 1040.5 s of CPU in simulations.")


def write_run(folder, seconds):
    for bench, value in seconds.items():
        place = folder / "spec" / bench / "tt"
        place.mkdir(parents=True)
        (place / "run.log").write_text(f"figure = 1\nngspice cpu time {value} s\n")


def test_largest_first_in_either_order(tmp_path):
    write_run(tmp_path / "a", {"alpha": 300, "beta": 100})
    write_run(tmp_path / "b", {"alpha": 100, "beta": 300})
    first = rows(cputime.table(tmp_path / "a"))
    second = rows(cputime.table(tmp_path / "b"))
    assert [row[0] for row in first[1:3]] == ["alpha", "beta"]
    assert [row[0] for row in second[1:3]] == ["beta", "alpha"]
    assert [row[4] for row in first[1:3]] == ["75.0 %", "25.0 %"]


def test_command_counts_once_with_its_own_runs(tmp_path):
    place = tmp_path / "spec" / "supply_ripple" / "tt"
    (place / "quiet").mkdir(parents=True)
    (place / "quiet" / "run.log").write_text("ngspice cpu time 200 s\n")
    (place / "command.log").write_text("mean_shift_lsb = 0\ncommand cpu time 210 s\n")
    assert rows(cputime.table(tmp_path))[1][3] == "210.0"


def write_model(folder, command, positions):
    place = folder / "spec" / "model" / "tt"
    (place / "dac").mkdir(parents=True)
    (place / "dac" / "run.log").write_text("ngspice cpu time 20 s\n")
    for index, seconds in enumerate(positions):
        (place / "positions" / f"last_kept_{index}").mkdir(parents=True)
        (place / "positions" / f"last_kept_{index}" / "run.log").write_text(
            f"decision = 1\nngspice cpu time {seconds} s\n")
    (place / "command.log").write_text(f"native_sndr_db = 60\ncommand cpu time {command} s\n")
    return place


def test_position_runs_on_a_line_of_their_own(tmp_path):
    write_model(tmp_path, 400, [50, 250])
    table = rows(cputime.table(tmp_path))
    assert table[1] == ["model position runs", "1 corner", "2", "300.0", "75.0 %"]
    assert table[2] == ["model", "1 corner", "1", "100.0", "25.0 %"]
    assert table[3] == ["benches", "", "1", "400.0", "100.0 %"]


@pytest.mark.parametrize("command, positions", [(400, []), (200, [50, 250]), (400, ["nan", 20])])
def test_position_runs_missing_or_over_the_command_fail(tmp_path, command, positions):
    place = write_model(tmp_path, command, positions)
    (place / "positions").mkdir(exist_ok=True)
    with pytest.raises(cputime.CpuTimeError):
        cputime.table(tmp_path)


def broken(tmp_path, path, text):
    shutil.copytree(CASE, tmp_path / "run")
    target = tmp_path / "run" / path
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    with pytest.raises(cputime.CpuTimeError):
        cputime.table(tmp_path / "run")


@pytest.mark.parametrize("path, text", [
    ("spec/dc_codes/tt/run.log", "code_1 = 12\n"),
    ("spec/dc_codes/tt/run.log", "ngspice cpu time lots s\n"),
    ("spec/dc_codes/tt/run.log", "ngspice cpu time nan s\n"),
    ("spec/dc_codes/tt/run.log", "ngspice cpu time -3 s\n"),
    ("spec/dc_codes/tt/run.log", "ngspice cpu time 1 s\nngspice cpu time 2 s\n"),
    ("spec/dc_codes/tt/run.log", None),
    ("spec/dc_codes/tt/post.log", "max_error_lsb = 0.0012\n"),
    ("spec/model/tt/command.log", "native_sndr_db = 60.664\n"),
    ("faults/search_keeps_shift/run/spec/logic/tt/command.log", "failures = 12\n"),
])
def test_missing_or_garbled_time_fails(tmp_path, path, text):
    broken(tmp_path, path, text)


def test_missing_folders_fail(tmp_path):
    with pytest.raises(cputime.CpuTimeError):
        cputime.table(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cputime.CpuTimeError):
        cputime.table(tmp_path)
    (tmp_path / "spec" / "dc_codes").mkdir()
    with pytest.raises(cputime.CpuTimeError):
        cputime.table(tmp_path)


def test_fault_without_its_rerun_fails(tmp_path):
    write_run(tmp_path, {"alpha": 10})
    (tmp_path / "faults" / "bridge_of_two_units").mkdir(parents=True)
    with pytest.raises(cputime.CpuTimeError):
        cputime.table(tmp_path)


def test_command_line(capsys):
    assert cputime.main(["cputime", str(CASE)]) == 0
    assert "| dc_codes | 3 corners |" in capsys.readouterr().out
    assert cputime.main(["cputime", str(CASE / "spec" / "nokit")]) == 1
    assert cputime.main(["cputime"]) == 2
