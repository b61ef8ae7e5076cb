import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def corner_section(corner, setup, hold):
    return (
        "\n==========================================================================\n"
        f"finish worst slack of corner {corner}\n"
        "--------------------------------------------------------------------------\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
    )


def route_metrics(**counts):
    metrics = {
        "detailedroute__route__drc_errors": 0,
        "detailedroute__antenna__violating__nets": 0,
    }
    metrics.update(counts)
    return json.dumps(metrics)


# known reports

def test_known_report_gives_known_slack():
    setup, hold = flow.worst_slacks((CASES / "finish.rpt").read_text())
    assert setup == pytest.approx(54.5861, abs=1e-4)
    assert hold == pytest.approx(0.1449, abs=1e-4)


def test_known_report_keeps_each_corner():
    slacks = flow.corner_slacks((CASES / "finish.rpt").read_text())
    assert slacks["slow"] == {"max": pytest.approx(54.5861), "min": pytest.approx(0.2408)}
    assert slacks["fast"] == {"max": pytest.approx(56.4089), "min": pytest.approx(0.1449)}


def test_negative_slack_keeps_its_sign():
    setup, hold = flow.worst_slacks((CASES / "finish_negative.rpt").read_text())
    assert setup == pytest.approx(-1.25, abs=1e-4)
    assert hold == pytest.approx(-0.042, abs=1e-4)


def test_known_route_metrics():
    assert flow.route_violations((CASES / "route.json").read_text()) == 0


def test_route_violations_add_drc_and_antenna():
    text = route_metrics(
        detailedroute__route__drc_errors=3,
        detailedroute__antenna__violating__nets=2,
    )
    assert flow.route_violations(text) == 5


# worse corner in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    sections = {
        "slow": corner_section("slow", "3.5000", "0.9000"),
        "fast": corner_section("fast", "7.2500", "0.1200"),
    }
    setup, hold = flow.worst_slacks("".join(sections[corner] for corner in order))
    assert setup == pytest.approx(3.5)
    assert hold == pytest.approx(0.12)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_negative_corner_in_either_order(order):
    sections = {
        "slow": corner_section("slow", "-0.4000", "0.2000"),
        "fast": corner_section("fast", "-2.1000", "-0.0100"),
    }
    setup, hold = flow.worst_slacks("".join(sections[corner] for corner in order))
    assert setup == pytest.approx(-2.1)
    assert hold == pytest.approx(-0.01)


# missing or garbled input

def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks((CASES / "finish_garbled.rpt").read_text())


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slacks(corner_section("slow", "3.5000", "0.9000"))


def test_missing_hold_line_fails():
    text = corner_section("slow", "3.5000", "0.9000") + corner_section("fast", "7.2500", "0.1200")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text.replace("worst slack min 0.1200\n", ""))


def test_combined_slack_alone_fails():
    text = (CASES / "finish.rpt").read_text().split("finish worst slack of corner")[0]
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_repeated_corner_fails():
    text = corner_section("slow", "3.5000", "0.9000") * 2 + corner_section("fast", "7.2500", "0.1200")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_infinite_slack_fails():
    text = corner_section("slow", "1e+30", "1e+30") + corner_section("fast", "7.2500", "0.1200")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("")


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0,",
    "[0, 0]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    route_metrics(detailedroute__antenna__violating__nets="none"),
    route_metrics(detailedroute__route__drc_errors=1.5),
    route_metrics(detailedroute__route__drc_errors=-1),
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# the script prints no figure when it cannot finish

def test_missing_flow_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_missing_reports_print_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_failed_flow_prints_nothing(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("%:\n\t@echo step failed; exit 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_die_area_from_report_metrics():
    text = json.dumps({"finish__design__die__area": 6779.88, "finish__design__core__area": 5920.68})
    assert flow.die_area(text) == pytest.approx(6779.88)


@pytest.mark.parametrize("text", ["", "[]", '{"finish__design__die__area": 0}',
                                  '{"finish__design__die__area": "6779"}', '{"finish__design__core__area": 5920}'])
def test_missing_or_garbled_die_area_fails(text):
    with pytest.raises(flow.FlowError):
        flow.die_area(text)
