import re
from dataclasses import replace
from pathlib import Path

import pytest

from lepdithersar import model, model_bench, position_runs, positions
from lepdithersar.position_runs import RESOLUTION_LSB, Search
from lepdithersar.positions import BY_NAME, POSITIONS, sar_codes
from lepdithersar.runlog import RunLogError

ROOT = Path(__file__).resolve().parent.parent
IDEAL = model.Converter()
FLIP_OFFSET = 0.3137


def plain_sar(target):
    low, high = 0, 1024
    trials = []
    for _ in range(10):
        trial = (low + high) // 2
        trials.append(trial)
        if target >= trial:
            low = trial
        else:
            high = trial
    return tuple(trials), low


# sar search

@pytest.mark.parametrize("target, trials, final", [
    (0, (512, 256, 128, 64, 32, 16, 8, 4, 2, 1), 0),
    (1023, (512, 768, 896, 960, 992, 1008, 1016, 1020, 1022, 1023), 1023),
    (511, (512, 256, 384, 448, 480, 496, 504, 508, 510, 511), 511),
    (512, (512, 768, 640, 576, 544, 528, 520, 516, 514, 513), 512),
    (513, (512, 768, 640, 576, 544, 528, 520, 516, 514, 513), 513),
    (384, (512, 256, 384, 448, 416, 400, 392, 388, 386, 385), 384),
])
def test_sar_codes_by_hand(target, trials, final):
    assert sar_codes(target) == (trials, final)


def test_sar_codes_match_a_plain_search():
    for target in range(1024):
        assert sar_codes(target) == plain_sar(target)


# positions

def kept(path):
    """Whether each decision but the last kept its bit, from the trial that follows it."""
    return [later > earlier for earlier, later in zip(path, path[1:])]


def test_last_kept_path():
    position = BY_NAME["last_kept"]
    assert len(position.path) == 10
    assert position.trial == 511
    assert kept(position.path) == [False] + [True] * 8
    assert position.shift == 0.0
    assert position.ideal_flip_lsb() == -1


def test_last_cleared_path():
    position = BY_NAME["last_cleared"]
    assert position.trial == 513
    assert kept(position.path) == [True] + [False] * 8
    assert position.ideal_flip_lsb() == 1


def test_early_positions():
    assert BY_NAME["second_up"].path == (512, 768)
    assert BY_NAME["second_down"].path == (512, 256)
    assert BY_NAME["third_up"].path == (512, 256, 384)
    assert BY_NAME["third_down"].path == (512, 768, 640)
    assert BY_NAME["second_up"].ideal_flip_lsb() == 256
    assert BY_NAME["second_down"].ideal_flip_lsb() == -256
    assert BY_NAME["third_up"].ideal_flip_lsb() == -128
    assert BY_NAME["third_down"].ideal_flip_lsb() == 128


def test_first_decisions():
    for name in ("first_after_low", "first_after_high", "first_dither"):
        assert BY_NAME[name].path == (512,)
    assert BY_NAME["first_dither"].shift == 0.5
    assert BY_NAME["first_dither"].ideal_flip_lsb() == 0.5
    assert BY_NAME["first_after_low"].shift == 0.0
    assert BY_NAME["first_after_low"].ideal_flip_lsb() == 0
    assert BY_NAME["first_after_low"].previous_v < 0 < BY_NAME["first_after_high"].previous_v


# schedule

def codes(levels):
    return [sum(levels[f"b{bit}"][edge] << bit for bit in range(10))
            for edge in range(len(levels["track"]))]


def measured_start(position):
    return 1 + 14 * (len(position_runs.frames(position)) - 1)


@pytest.mark.parametrize("position", POSITIONS, ids=lambda p: p.name)
def test_trial_codes_of_the_measured_frame(position):
    levels = position_runs.schedule(position)
    held = codes(levels)
    start = measured_start(position)
    trials, final = sar_codes(position.target)
    assert held[start:start + 4] == [512] * 4
    assert held[start + 3:start + 13] == list(trials)
    assert held[start + 13] == final
    assert held[start + 2 + position.decision] == position.trial
    assert position_runs.read_edge(position) == start + 3 + position.decision


def test_read_edges_by_hand():
    edges = {name: position_runs.read_edge(BY_NAME[name])
             for name in ("second_up", "last_kept", "first_after_low", "first_dither")}
    assert edges == {"second_up": 6, "last_kept": 14, "first_after_low": 19, "first_dither": 19}


def test_last_kept_codes_by_hand():
    held = codes(position_runs.schedule(BY_NAME["last_kept"]))
    assert held == [512] * 5 + [256, 384, 448, 480, 496, 504, 508, 510, 511, 511]


def high_edges(values):
    return [edge for edge, level in enumerate(values) if level]


def test_track_convert_and_dither_of_a_single_frame():
    levels = position_runs.schedule(BY_NAME["second_up"])
    assert len(levels["track"]) == 15
    assert high_edges(levels["track"]) == [1, 2, 3]
    assert high_edges(levels["convert"]) == list(range(4, 14))
    assert high_edges(levels["d2"]) == []


def test_dither_frame_holds_the_sample():
    levels = position_runs.schedule(BY_NAME["first_dither"])
    assert len(levels["track"]) == 29
    assert high_edges(levels["track"]) == [1, 2, 3]
    assert high_edges(levels["convert"]) == list(range(4, 14)) + list(range(18, 28))
    assert high_edges(levels["d2"]) == list(range(15, 29))
    assert high_edges(levels["d1"]) == high_edges(levels["d0"]) == []


def test_previous_frame_after_a_step():
    low = position_runs.schedule(BY_NAME["first_after_low"])
    high = position_runs.schedule(BY_NAME["first_after_high"])
    for levels, target in ((low, 0), (high, 1023)):
        held = codes(levels)
        trials, final = sar_codes(target)
        assert held[4:14] == list(trials)
        assert held[14] == final == target
        assert high_edges(levels["track"]) == [1, 2, 3, 15, 16, 17]
        assert high_edges(levels["d2"]) == []


@pytest.mark.parametrize("position", POSITIONS, ids=lambda p: p.name)
def test_run_starts_in_hold(position):
    levels = position_runs.schedule(position)
    assert levels["track"][0] == levels["convert"][0] == levels["d2"][0] == 0
    assert codes(levels)[0] == 512


# deck

def test_waveform_text():
    assert position_runs.waveform([0, 0, 1, 1, 0]) == (
        "0 {0*vdd} {2*tclk+0.6n} {0*vdd} {2*tclk+0.6n+0.2n} {1*vdd} "
        "{4*tclk+0.6n} {1*vdd} {4*tclk+0.6n+0.2n} {0*vdd}")
    assert position_runs.waveform([1, 1, 1]) == "0 {1*vdd}"
    assert position_runs.waveform([1, 0]) == "0 {1*vdd} {1*tclk+0.6n} {1*vdd} {1*tclk+0.6n+0.2n} {0*vdd}"


def deck(name, x_lsb):
    return position_runs.deck(BY_NAME[name], x_lsb, "header.spice", "netlist.spice", "/kit", ROOT)


def test_deck_input_and_read():
    text = deck("second_up", -1.25)
    lines = text.splitlines()

    # 1.25 lsb of 1.2 v / 504
    assert "vdiff vd_src 0 pwl(0 -0.00297619048)" in lines
    assert "let read = 6*tclk - 5n" in lines
    assert "meas tran decision find v(comp) at=$&read" in lines
    assert "vb8 b8_in 0 pwl(0 {0*vdd} {5*tclk+0.6n} {0*vdd} {5*tclk+0.6n+0.2n} {1*vdd})" in lines
    assert 'echo "decision = $&decision"' in lines
    assert 'echo "top_difference = $&top_difference"' in lines
    assert "meas tran kick_area integ kick from=$&edge_time to=$&split_time" in lines
    assert 'echo "kick_area = $&kick_area"' in lines
    assert f'echo `sh "{ROOT}/benches/cputime.sh"`' in lines
    assert text.count("cputime.sh") == 1
    for name in ("clock.spice", "positions.spice"):
        assert "cputime.sh" not in (ROOT / "benches" / name).read_text()


def test_deck_steps_the_input_after_the_previous_frame():
    text = deck("first_after_low", 0.5)
    assert "vdiff vd_src 0 pwl(0 -1.19 {7*tclk+0.6n} -1.19 {7*tclk+0.6n+20n} 0.00119047619)" in text
    assert "let read = 19*tclk - 5n" in text


# run logs

def run_log(level, difference, area=0.25):
    return f"decision = {level:.9g}\ntop_difference = {difference:.9g}\nkick_area = {area:.9g}\n"


def test_decision_levels():
    assert position_runs.decision(run_log(1.0, 1.5e-4, -0.5)) == (True, pytest.approx(1.5e-4), -0.5)
    assert position_runs.decision(run_log(0.0, -2.5e-4)) == (False, pytest.approx(-2.5e-4), 0.25)


@pytest.mark.parametrize("log", [
    "top_difference = 1e-4\nkick_area = 0\n",
    "decision = 1\nkick_area = 0\n",
    "decision = 1\ntop_difference = x\nkick_area = 0\n",
    "decision = 0.5\ntop_difference = 1e-4\nkick_area = 0\n",
    "decision = 1\ntop_difference = 1e-4\n",
    "decision = 1\ntop_difference = 1e-4\nkick_area = 1e+13\n",
    "",
], ids=["no_decision", "no_difference", "garbled_difference", "no_level", "no_area",
        "unmeasured_area", "empty"])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(RunLogError):
        position_runs.decision(log)


def test_unmeasured_decision_fails():
    # a failed meas leaves the deck's -1, over the supply
    with pytest.raises(RunLogError):
        position_runs.decision(run_log(-1 / 1.8, 1e-4))


def test_nan_difference_fails():
    with pytest.raises(RunLogError):
        position_runs.decision("decision = 1\ntop_difference = nan\nkick_area = 0\n")


# search

def comparator(flip, difference=lambda x: 1e-3 * x, area=lambda x: 0.1 * x):
    """Drops the bit below flip; the top difference and kick area as given."""
    return lambda x: (x < flip, difference(x), area(x))


def searched(centre, respond):
    search = Search(BY_NAME["last_kept"], centre)
    while search.pending:
        (x,) = search.pending
        search.take(x, *respond(x))
    return search


@pytest.mark.parametrize("centre, offset", [(0.0, FLIP_OFFSET), (0.0, -FLIP_OFFSET),
                                            (2.75, FLIP_OFFSET), (-1.5, -FLIP_OFFSET)])
def test_search_converges_on_either_side(centre, offset):
    search = searched(centre, comparator(centre + offset))

    # centre, five steps out to 1/2, five halvings of the 1/4 bracket
    assert search.runs == 11
    low, high = search.bracket()
    assert high - low <= RESOLUTION_LSB
    assert abs(search.flip - (centre + offset)) <= RESOLUTION_LSB / 2


def test_search_near_the_centre():
    search = searched(0.0, comparator(-0.02))
    assert search.runs == 4
    assert search.flip == pytest.approx(-5 / 256)


@pytest.mark.parametrize("offset", [4.2, -4.2])
def test_flip_beyond_the_largest_step_fails(offset):
    with pytest.raises(RunLogError):
        searched(1.0, comparator(1.0 + offset))


@pytest.mark.parametrize("offset", [3.9, -3.9])
def test_flip_within_the_largest_step(offset):
    search = searched(1.0, comparator(1.0 + offset))
    assert abs(search.flip - (1.0 + offset)) <= RESOLUTION_LSB / 2


def test_drop_above_a_keep_fails():
    search = Search(BY_NAME["last_kept"], 0.0)
    search.take(0.0, False, 0.0, 0.0)
    with pytest.raises(RunLogError):
        search.take(0.1, True, 0.0, 0.0)


def test_threshold_is_the_mean_at_the_bracket_ends():
    search = searched(0.0, comparator(FLIP_OFFSET, lambda x: 1e-3 * x * x))
    assert search.bracket() == (0.3125, 0.3203125)
    assert search.threshold_v == pytest.approx(1e-3 * (0.3125 ** 2 + 0.3203125 ** 2) / 2, rel=1e-12)
    assert search.kick_area == pytest.approx(0.1 * (0.3125 + 0.3203125) / 2, rel=1e-12)


# measure

def test_measure_all_positions(monkeypatch, tmp_path):
    centres = {position.name: position.ideal_flip_lsb() + 0.05 for position in POSITIONS}
    offsets = {position.name: FLIP_OFFSET if index % 2 == 0 else -0.02
               for index, position in enumerate(POSITIONS)}
    true_flips = {name: centres[name] + offsets[name] for name in centres}
    bases = {position.name: 1e-4 * (index - 4) for index, position in enumerate(POSITIONS)}
    rounds = []

    def difference(name, x):
        return bases[name] + 2e-3 * (x - true_flips[name])

    def run_decks(folder, texts):
        assert folder == tmp_path
        rounds.append(len(texts))
        logs = {}
        for key, text in texts.items():
            name = key.rsplit("_", 1)[0]
            assert text.startswith(f"lepdithersar position run, {name}\n")
            input_pwl = re.search(r"^vdiff vd_src 0 pwl\((.*)\)$", text, re.M).group(1)
            x = float(input_pwl.split()[-1]) / model.LSB_V
            logs[key] = run_log(float(x < true_flips[name]), difference(name, x), -bases[name])
        return logs

    monkeypatch.setattr(position_runs.spice, "run", run_decks)
    flips, thresholds, areas, runs = position_runs.measure(tmp_path, "header.spice",
                                                           "netlist.spice", "/kit", ROOT, centres)
    assert set(flips) == set(thresholds) == set(areas) == set(centres)
    for name in centres:
        assert abs(flips[name] - true_flips[name]) <= RESOLUTION_LSB / 2, name
        assert thresholds[name] == pytest.approx(difference(name, flips[name]), abs=1e-9), name
        assert areas[name] == pytest.approx(-bases[name], rel=1e-6), name
    assert runs == 5 * 11 + 4 * 4 == sum(rounds)
    assert len(rounds) == 11


# model bench figures

def spread_inputs(high, low):
    offsets = {name: 0.01 for name in model.POSITION_NAMES}
    offsets.update({high: 0.07, low: -0.05})
    thresholds = {name: 1e-4 for name in model.POSITION_NAMES}
    thresholds.update({high: 5e-4, low: -3e-4})
    converter = replace(IDEAL, offsets=tuple(offsets[name] for name in model.POSITION_NAMES))
    return converter, thresholds


@pytest.mark.parametrize("high, low", [("first_after_low", "last_cleared"),
                                       ("last_cleared", "first_after_low")])
def test_position_figures_spreads(high, low):
    converter, thresholds = spread_inputs(high, low)
    figures = model_bench.position_figures(converter, thresholds, 2e-3)
    assert figures["threshold_spread_lsb"] == pytest.approx(0.4)
    assert figures["offset_spread_lsb"] == pytest.approx(0.12)
    assert figures[f"threshold_{high}_lsb"] == pytest.approx(0.25)
    assert figures["threshold_second_up_lsb"] == pytest.approx(0.05)
    assert figures[f"offset_{low}_lsb"] == pytest.approx(-0.05)


def test_position_figures_need_every_threshold():
    converter, thresholds = spread_inputs("second_up", "third_down")
    del thresholds["third_down"]
    with pytest.raises(KeyError):
        model_bench.position_figures(converter, thresholds, 2e-3)


def test_limit_offsets_span_the_spread_limit():
    offsets = model_bench.limit_offsets()
    assert len(offsets) == len(POSITIONS)
    assert set(offsets) == {1 / 32, -1 / 32}
    assert max(offsets) - min(offsets) == model_bench.SPREAD_LIMIT_LSB == 1 / 16
    assert replace(IDEAL, offsets=offsets).offsets == offsets


# fitted terms

def test_fitted_terms_recover_the_bit_weights():
    weights = {9: 0.040, 8: 0.034, 7: 0.056, 6: 0.038}
    thresholds = {position.name: 0.01 + sum(weights[bit] * sign for bit, sign in
                                            zip(positions.FITTED_BITS, positions.bit_signs(position.trial)))
                  for position in POSITIONS}
    fitted = positions.fitted_terms(thresholds)
    assert fitted["c"] == pytest.approx(0.01)
    for bit, weight in weights.items():
        assert fitted[f"w_{bit}"] == pytest.approx(weight)
    assert fitted["residual"] < 1e-12


def test_fitted_terms_show_the_misfit():
    thresholds = {name: 0.0 for name in model.POSITION_NAMES}
    thresholds["first_after_high"] = 0.02
    assert positions.fitted_terms(thresholds)["residual"] > 0.005


def test_fitted_terms_need_every_position():
    thresholds = {name: 0.0 for name in model.POSITION_NAMES[1:]}
    with pytest.raises(ValueError):
        positions.fitted_terms(thresholds)


def test_kick_figures_name_the_carry_decisions():
    areas = {name: float(index) for index, name in enumerate(model.POSITION_NAMES)}
    figures = model_bench.kick_figures(areas)
    assert figures["kick_area_511_mv_ns"] == areas["last_kept"]
    assert figures["kick_area_512_mv_ns"] == areas["first_dither"]
    assert figures["kick_area_split_mv_ns"] == areas["last_kept"] - areas["first_dither"]
