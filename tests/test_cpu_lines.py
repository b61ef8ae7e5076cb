import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lepdithersar import blocks, carry, coupling, logic, ripple, runlog

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cputime.sh"
DECK_LINE = re.compile(r"^ngspice cpu time (\d+\.\d\d) s$", re.M)
COMMAND_LINE = re.compile(r"^command cpu time (\d+\.\d\d) s$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.M | re.I)

# burns cpu, then runs the script through a shell of its own as ngspice's backquotes do
FAKE_NGSPICE = f"""
import os, subprocess, time
end = time.process_time() + 0.3
while time.process_time() < end:
    pass
before = os.times()
run = subprocess.run(["sh", "-c", 'sh "{SCRIPT}"; true'], capture_output=True, text=True)
after = os.times()
print(before.user + before.system, after.user + after.system)
print(run.stdout, end="")
"""


def test_script_reads_the_ngspice_above_it(tmp_path):
    fake = tmp_path / "ngspice"
    fake.symlink_to(os.path.realpath(sys.executable))
    out = subprocess.run([str(fake), "-c", FAKE_NGSPICE], capture_output=True, text=True, check=True)
    bounds, rest = out.stdout.split("\n", 1)
    before, after = map(float, bounds.split())
    seconds = [float(value) for value in DECK_LINE.findall(rest)]
    assert len(seconds) == 1
    assert before - 0.011 <= seconds[0] <= after + 0.011
    assert seconds[0] >= 0.29


def test_script_without_ngspice_fails():
    out = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert out.returncode == 1
    assert out.stdout == ""
    assert "no ngspice" in out.stderr


def test_script_is_executable():
    assert os.access(SCRIPT, os.X_OK)


def test_cpu_seconds_count_waited_children():
    before = runlog.cpu_seconds()
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 0.3\n"
                    "while time.process_time() < end: pass"], check=True)
    assert runlog.cpu_seconds() - before >= 0.29


def report_lines(capsys, compute):
    status = runlog.report("bench", compute)
    return status, capsys.readouterr()


def test_report_prints_one_cpu_line_beside_the_figures(capsys):
    status, out = report_lines(capsys, lambda: {"alpha": 1.5, "beta": 2})
    assert status == 0
    assert out.out.splitlines() == ["alpha = 1.5", "beta = 2"]
    assert len(COMMAND_LINE.findall(out.err)) == 1
    assert runlog.read_values(out.err) == {}


def test_report_prints_the_cpu_line_on_a_failure(capsys):
    def broken():
        raise runlog.RunLogError("code_4 missing from the run log")

    status, out = report_lines(capsys, broken)
    assert status == 1
    assert out.out == ""
    assert "code_4" in out.err
    assert len(COMMAND_LINE.findall(out.err)) == 1


def test_report_prints_the_cpu_line_on_a_crash(capsys):
    with pytest.raises(KeyError):
        runlog.report("bench", lambda: {}["alpha"])
    assert len(COMMAND_LINE.findall(capsys.readouterr().err)) == 1


def test_coupling_prints_the_cpu_line_on_a_failure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert coupling.main() == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert len(COMMAND_LINE.findall(out.err)) == 1


def test_logic_prints_the_cpu_line_on_a_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert logic.main() == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert len(COMMAND_LINE.findall(out.err)) == 1


def test_flow_prints_the_cpu_line_on_a_failure(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path)}
    out = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True,
                         text=True, env=environment, cwd=ROOT)
    assert out.returncode == 1
    assert out.stdout == ""
    assert "FLOW_HOME" in out.stderr
    assert len(COMMAND_LINE.findall(out.stderr)) == 1


def cpu_lines(text, folder):
    """Lines that run cputime.sh in a deck and in the files that it includes from the project."""
    count = text.count("benches/cputime.sh")
    for name in INCLUDE.findall(text):
        path = Path(name.replace("$ROOT", str(ROOT)))
        path = path if path.is_absolute() else folder / path
        if path.resolve().is_relative_to(ROOT) and path.is_file():
            count += cpu_lines(path.read_text(), path.parent)
    return count


@pytest.mark.parametrize("deck", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.stem)
def test_every_bench_deck_prints_once(deck):
    assert cpu_lines(deck.read_text(), deck.parent) == 1


def test_every_python_deck_prints_once():
    texts = dict(blocks.decks(ROOT, "header.spice", "netlist.spice", "/kit"))
    texts["carry"] = carry.deck(1, ROOT, "header.spice", "netlist.spice", "/kit")
    texts["ripple"] = ripple.deck("quiet", 0.0, 0.5, ROOT, "header.spice", "netlist.spice", "/kit")
    for name, text in texts.items():
        assert f'setcs ROOT = "{ROOT}"' in text, name
        assert cpu_lines(text, ROOT) == 1, name
