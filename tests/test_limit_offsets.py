from dataclasses import replace

import numpy as np
import pytest

from lepdithersar import blocks, model, model_bench, spice

IDEAL = model.Converter()
LIGHT_MSB = replace(IDEAL, bits=(511.7,) + IDEAL.bits[1:])
HEAVY_MSB = replace(IDEAL, bits=(512.3,) + IDEAL.bits[1:])

# the fixed pattern with kept and cleared the other way round
SWAPPED_SIGNS = (1, -1, -1, 1)


def measure(converter):
    """A few figures, quick enough to take over every pattern."""
    levels = model.native_transitions(converter)
    sndr = model.extended_sndr(converter, 0)
    return {
        "extended_sndr_db": sndr,
        "extended_enob": model.enob(sndr),
        "native_dnl_lsb": np.abs(model.linearity(levels)[0]).max(),
        "full_scale_high_v": levels[-1] * model.LSB_V,
        "msb_weight_lsb": converter.bits[0],
    }


def decision_offsets(converter):
    return tuple(float(model.decision_offset(converter, decision, kept, dither_pass))
                 for decision in range(1, 11) for kept in (True, False)
                 for dither_pass in (True, False))


# patterns

def test_fixed_pattern():
    offsets = dict(zip(model.POSITION_NAMES, model_bench.limit_offsets()))
    high = {"first_after_low", "first_after_high", "second_up", "third_up", "last_kept"}
    assert offsets == {name: 1 / 32 if name in high else -1 / 32 for name in model.POSITION_NAMES}


def test_patterns_span_the_limit():
    patterns = model_bench.limit_patterns()
    assert len(patterns) == len(set(patterns)) == 14
    assert patterns[0] == model_bench.limit_offsets()
    for offsets in patterns:
        assert set(offsets) == {1 / 32, -1 / 32}
        assert max(offsets) - min(offsets) == model_bench.SPREAD_LIMIT_LSB
        named = dict(zip(model.POSITION_NAMES, offsets))
        for group in model_bench.POSITION_GROUPS:
            assert len({named[name] for name in group}) == 1


def test_patterns_differ_in_the_model():
    converters = [replace(IDEAL, offsets=offsets) for offsets in model_bench.limit_patterns()]
    assert len({decision_offsets(converter) for converter in converters}) == 14


def test_groups_hold_every_position_once():
    names = [name for group in model_bench.POSITION_GROUPS for name in group]
    assert sorted(names) == sorted(model.POSITION_NAMES)


# worst of the patterns

def test_worse_pattern_than_the_fixed_one_is_found():
    fixed = measure(replace(LIGHT_MSB, offsets=model_bench.limit_offsets()))
    swapped = measure(replace(LIGHT_MSB, offsets=model_bench.limit_offsets(SWAPPED_SIGNS)))
    assert swapped["extended_sndr_db"] < fixed["extended_sndr_db"] - 0.1
    assert swapped["native_dnl_lsb"] > fixed["native_dnl_lsb"] + 0.05

    worst = model_bench.worst_of_patterns(LIGHT_MSB, measure)
    assert worst["extended_sndr_db"] <= swapped["extended_sndr_db"]
    assert worst["extended_enob"] == model.enob(worst["extended_sndr_db"])
    assert worst["native_dnl_lsb"] >= swapped["native_dnl_lsb"]


def test_fixed_pattern_when_it_is_the_worst():
    fixed = measure(replace(HEAVY_MSB, offsets=model_bench.limit_offsets()))
    worst = model_bench.worst_of_patterns(HEAVY_MSB, measure)
    assert worst["extended_sndr_db"] == fixed["extended_sndr_db"]
    assert worst["extended_enob"] == fixed["extended_enob"]


def test_other_figures_are_the_fixed_patterns():
    fixed = measure(replace(LIGHT_MSB, offsets=model_bench.limit_offsets()))
    swapped = measure(replace(LIGHT_MSB, offsets=model_bench.limit_offsets(SWAPPED_SIGNS)))
    worst = model_bench.worst_of_patterns(LIGHT_MSB, measure)
    assert swapped["full_scale_high_v"] != fixed["full_scale_high_v"]
    assert worst["full_scale_high_v"] == fixed["full_scale_high_v"]
    assert worst["msb_weight_lsb"] == fixed["msb_weight_lsb"] == 511.7


def test_every_worst_figure_is_a_bench_figure():
    names = set(model_bench.figures(IDEAL, 0))
    assert set(model_bench.LOWEST_WORST) <= names
    assert set(model_bench.HIGHEST_WORST) <= names


# mismatch sample of the bench

def test_mismatch_sample_prints_the_worst(monkeypatch, tmp_path, capsys):
    def quick_figures(converter, seed):
        named = dict(zip(model.POSITION_NAMES, converter.offsets))
        return {"extended_dnl_lsb13": named["first_dither"] - named["last_cleared"],
                "native_sndr_db": 60 + named["second_up"],
                "offset_lsb": converter.threshold - converter.bits[0]}

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setattr(spice, "run", lambda folder, decks: {})
    monkeypatch.setattr(blocks, "converter", lambda logs, temperature: replace(IDEAL, threshold=512.25))
    monkeypatch.setattr(model_bench, "figures", quick_figures)

    assert model_bench.main() == 0
    out = capsys.readouterr().out
    assert out.splitlines() == ["extended_dnl_lsb13 = 0.0625", "native_sndr_db = 59.9688",
                                "offset_lsb = 0.25"]
