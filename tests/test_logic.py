import shutil
from pathlib import Path

import pytest

from lepdithersar import logic
from lepdithersar.logic import IDEAL, UNEQUAL, Abort, Dac, LogicError, Sample

CASES = Path(__file__).parent / "cases" / "logic"

SMALL_EVENTS = [Dac(IDEAL), Sample(0, 0.3), Sample(1, 0.3), Abort(1, 5.5625, 20),
                Sample(1, -600.0), Sample(0, 300.4375)]

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def case(name):
    lines = (CASES / name).read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith("# ")) + "\n"


def sample_lines(events):
    lines, plan = logic.vector_lines(events)
    return [line.split() for line in lines if line.startswith("sample ")], plan


# vectors

def test_ideal_codes_by_hand():
    events = [Dac(IDEAL)] + [Sample(mode, held) for held in (0.3, -600.0, 600.0, 511.3)
                             for mode in (0, 1)]
    samples, _ = sample_lines(events)
    assert [int(words[3]) for words in samples] == [512, 4098, 0, 7, 1023, 8191, 1023, 8186]


def test_unequal_codes_by_hand():
    # 512.1875 sits under bit 9 (512.25) and over bits 8 to 0 with every shift (510.4 + 0.886)
    events = [Dac(UNEQUAL)] + [Sample(mode, held) for held in (-1 / 16, 1 / 16) for mode in (0, 1)]
    samples, _ = sample_lines(events)
    assert [int(words[3]) for words in samples] == [511, 4095, 512, 4096]


def test_dac_line_runs_bit_9_first_and_half_shift_first():
    lines, _ = logic.vector_lines([Dac(UNEQUAL), Sample(0, 3.5)])
    assert lines[1] == ("dac 512.25 255.4 128.0 64.0 32.0 16.0 8.0 4.0 2.0 1.0 "
                        "0.508 0.251 0.127 512.25")


def test_written_file_holds_the_lines(tmp_path):
    path = tmp_path / "vectors.txt"
    plan = logic.write_vectors(path, SMALL_EVENTS)
    text = path.read_text().splitlines()
    assert text[0].startswith("# written by")
    assert "sample 1 -600.0 7 -1 0" in text
    assert "abort 1 5.5625 20" in text
    assert plan.samples == 4


def test_plan_counts_checks_and_frames():
    _, plan = logic.vector_lines(SMALL_EVENTS)
    assert (plan.samples, plan.aborts, plan.frames, plan.checks) == (4, 1, 10, 12)


def test_mode_switch_is_written():
    samples, _ = sample_lines([Dac(IDEAL), Sample(1, -233.8125, 34, 0)])
    assert samples[0] == ["sample", "1", "-233.8125", str(8 * 278 + 1), "34", "0"]


def test_input_on_an_edge_fails():
    with pytest.raises(LogicError):
        logic.vector_lines([Dac(IDEAL), Sample(0, 0.0)])


def test_edge_is_taken_in_the_sample_mode():
    logic.vector_lines([Dac(IDEAL), Sample(0, 0.5)])
    with pytest.raises(LogicError):
        logic.vector_lines([Dac(IDEAL), Sample(1, 0.5)])


@pytest.mark.parametrize("mode, clocks", [(0, 12), (0, 14), (1, 54), (0, -1)])
def test_reset_meeting_a_done_fails(mode, clocks):
    with pytest.raises(LogicError):
        logic.vector_lines([Dac(IDEAL), Abort(mode, 1.5, clocks), Sample(0, 1.5)])


def test_last_reset_before_a_done_passes():
    _, plan = logic.vector_lines([Dac(IDEAL), Abort(0, 1.5, 11), Abort(1, 1.5, 53), Sample(0, 1.5)])
    assert plan.aborts == 2


@pytest.mark.parametrize("events", [
    [Sample(0, 1.5)],
    [Dac(IDEAL)],
    [Dac(IDEAL), Sample(2, 1.5)],
    [Dac(IDEAL), Sample(0, float("nan"))],
])
def test_unusable_events_fail(events):
    with pytest.raises(LogicError):
        logic.vector_lines(events)


def test_cases_cover_both_dacs_and_every_fraction():
    events = logic.cases()
    assert [event.converter for event in events if isinstance(event, Dac)] == [IDEAL, UNEQUAL]
    extended = {round((event.held % 1) * 16) for event in events
                if isinstance(event, Sample) and event.mode == 1}
    assert {1, 3, 5, 7, 9, 11, 13, 15} <= extended
    _, plan = logic.vector_lines(events)
    assert plan.aborts == 10


# icarus output

def test_clean_bench_reads_zero():
    _, plan = logic.vector_lines(SMALL_EVENTS)
    counts = logic.read_bench(case("bench_clean.log"), plan)
    assert counts == {"samples": 4, "done_pulses": 4, "checks": 12, "failures": 0}


def test_two_wrong_codes_read_two():
    _, plan = logic.vector_lines(SMALL_EVENTS)
    assert logic.read_bench(case("bench_two_wrong.log"), plan)["failures"] == 2


def test_too_few_checks_fail():
    _, plan = logic.vector_lines(SMALL_EVENTS + [Sample(0, 2.5)])
    with pytest.raises(LogicError):
        logic.read_bench(case("bench_clean.log"), plan)


def test_truncated_output_fails():
    _, plan = logic.vector_lines(SMALL_EVENTS)
    text = case("bench_two_wrong.log").replace("end of run\n", "")
    with pytest.raises(LogicError):
        logic.read_bench(text, plan)


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = two"),
    ("failures = 2", "failures = -2"),
    ("checks = 12\n", ""),
    ("checks = 12\n", "checks = 12\nchecks = 12\n"),
    ("samples = 4\n", "samples = 4\nsegmentation fault\n"),
    ("mismatch: sample 2 mode 1 input 0.300000: code 4098, model 4099\n", ""),
])
def test_garbled_output_fails(old, new):
    _, plan = logic.vector_lines(SMALL_EVENTS)
    text = case("bench_two_wrong.log")
    assert old in text
    with pytest.raises(LogicError):
        logic.read_bench(text.replace(old, new), plan)


def test_empty_output_fails():
    _, plan = logic.vector_lines(SMALL_EVENTS)
    with pytest.raises(LogicError):
        logic.read_bench("", plan)


def test_reset_reads_known_counts():
    assert logic.read_reset(case("reset_clean.log"))["unknown_outputs"] == 0
    # code's 13 bits stay unknown at all 58 instants of an extended first frame
    assert logic.read_reset(case("reset_code_not_reset.log"))["unknown_outputs"] == 13 * 58


@pytest.mark.parametrize("old, new", [
    ("instants = 58", "instants = 57"),
    ("unknown_outputs = 0\n", ""),
    ("end of run\n", ""),
    ("unknown_outputs = 0", "unknown_outputs = 0.5"),
])
def test_short_or_garbled_reset_fails(old, new):
    text = case("reset_clean.log")
    assert old in text
    with pytest.raises(LogicError):
        logic.read_reset(text.replace(old, new))


# runs

def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(LogicError, match="not installed"):
        logic.call(["iverilog", "-V"], tmp_path)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""


@icarus
def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  wire x = ;\nendmodule\n")
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "broken", "broken", [broken], [], [])


@icarus
def test_rtl_bench_finds_a_wrong_code(tmp_path):
    lines, plan = logic.vector_lines(SMALL_EVENTS)
    clean = tmp_path / "clean.txt"
    clean.write_text("\n".join(lines) + "\n")
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("\n".join(lines).replace("sample 0 300.4375 812 ", "sample 0 300.4375 813 ") + "\n")

    found = []
    for path in (clean, wrong):
        text = logic.simulate(tmp_path, path.stem, "sar_logic_tb", [logic.BENCH, logic.RTL], [],
                              [f"+vectors={path}"])
        found.append(logic.read_bench(text, plan)["failures"])
    assert found == [0, 1]


@icarus
def test_rtl_bench_stops_on_a_short_line(tmp_path):
    lines, _ = logic.vector_lines(SMALL_EVENTS)
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:2] + ["sample 0 0.3"]) + "\n")
    with pytest.raises(LogicError):
        logic.simulate(tmp_path, "short", "sar_logic_tb", [logic.BENCH, logic.RTL], [],
                       [f"+vectors={path}"])
