import os
import stat

import pytest

from lepdithersar import spice
from lepdithersar.runlog import RunLogError

# a stand-in for ngspice that fails where more copies of itself run than $ALLOWED, or where its
# deck asks it to
FAKE = """#!/bin/sh
taken=""
for slot in $(seq 1 "$ALLOWED"); do
  if mkdir "$BUSY_FILE.$slot" 2>/dev/null; then taken="$BUSY_FILE.$slot"; break; fi
done
[ -n "$taken" ] || { echo "too many ngspice running"; exit 3; }
sleep 0.2
grep -q fail "$2" && { rmdir "$taken"; echo "error in deck"; exit 1; }
echo "ran $(basename "$PWD")"
rmdir "$taken"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("BUSY_FILE", str(tmp_path / "busy"))
    monkeypatch.setenv("ALLOWED", "1")
    return tmp_path / "runs"


def test_decks_run_one_at_a_time(fake_ngspice):
    logs = spice.run(fake_ngspice, {"quiet": "deck\n", "ripple1": "deck\n", "ripple2": "deck\n"})
    assert logs == {name: f"ran {name}\n" for name in ("quiet", "ripple1", "ripple2")}
    assert (fake_ngspice / "ripple1" / "run.sp").read_text() == "deck\n"


def test_failed_deck_is_named_and_stops_the_rest(fake_ngspice):
    with pytest.raises(RunLogError, match="run_2"):
        spice.run(fake_ngspice, {"run_1": "deck\n", "run_2": "fail\n", "run_3": "deck\n"})
    assert (fake_ngspice / "run_1" / "run.log").read_text() == "ran run_1\n"
    assert not (fake_ngspice / "run_3").exists()


def test_decks_at_once_stay_within_their_count(fake_ngspice, monkeypatch):
    monkeypatch.setenv("ALLOWED", "2")
    names = [f"run_{k}" for k in range(1, 5)]
    logs = spice.run(fake_ngspice, {name: "deck\n" for name in names}, decks=2)
    assert logs == {name: f"ran {name}\n" for name in names}
    monkeypatch.setenv("ALLOWED", "1")
    with pytest.raises(RunLogError, match="run_"):
        spice.run(fake_ngspice, {name: "deck\n" for name in names}, decks=2)


def test_decks_at_once_read_from_the_environment(monkeypatch):
    monkeypatch.delenv("LEPDITHERSAR_CARRY_DECKS", raising=False)
    assert spice.decks_at_once("LEPDITHERSAR_CARRY_DECKS") == 1
    monkeypatch.setenv("LEPDITHERSAR_CARRY_DECKS", "4")
    assert spice.decks_at_once("LEPDITHERSAR_CARRY_DECKS") == 4
    for text in ("0", "two", "-1"):
        monkeypatch.setenv("LEPDITHERSAR_CARRY_DECKS", text)
        with pytest.raises(RunLogError):
            spice.decks_at_once("LEPDITHERSAR_CARRY_DECKS")


def test_parent_comparator_over_its_drawn_leaves():
    text = spice.parent_cells()
    assert text.startswith(".subckt comparator inp inn clk comp vdda vssa")
    assert text.endswith(".ends comparator")
    assert "comparator_strongarm" in text and "comparator_latch" in text
    assert ".subckt comparator_strongarm" not in text
