import os
import stat

import pytest

from lepdithersar import spice
from lepdithersar.runlog import RunLogError

# a stand-in for ngspice that fails where another copy of itself is running, or where its deck
# asks it to
FAKE = """#!/bin/sh
busy="$BUSY_FILE"
if ! mkdir "$busy" 2>/dev/null; then echo "another ngspice is running"; exit 3; fi
sleep 0.2
grep -q fail "$2" && { rmdir "$busy"; echo "error in deck"; exit 1; }
echo "ran $(basename "$PWD")"
rmdir "$busy"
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
