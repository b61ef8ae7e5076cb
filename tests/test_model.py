import math
from dataclasses import replace

import numpy as np
import pytest

from lepdithersar import blocks, model, model_bench, positions
from lepdithersar.runlog import RunLogError

IDEAL = model.Converter()
GAIN = 0.967
STEP_NAMES = [f"step_b{bit}" for bit in range(9, -1, -1)] + ["step_d2", "step_d1", "step_d0"]


def dac_run(weights=None, base=0.0):
    """A dac block log whose steps are the given weights in lsb at an input gain of GAIN."""
    weights = list(IDEAL.bits + IDEAL.dither) if weights is None else weights
    lines = [f"base = {base:.9g}"]
    lines += [f"{name} = {w * GAIN * model.LSB_V:.9g}" for name, w in zip(STEP_NAMES, weights)]
    return "\n".join(lines) + "\n"


def comparator_run(threshold_v=0.0, noise_v=100e-6):
    return f"threshold_v = {threshold_v:.9g}\nnoise_v = {noise_v:.9g}\n"


# conversion

def test_ideal_native_code_is_the_floor():
    x = np.array([-511.7, -3.2, -0.5, 0.25, 0.999, 1.001, 300.5, 511.9])
    assert list(model.native(IDEAL, x)) == list(np.floor(512 + x).astype(int))


def test_native_codes_clip_at_both_ends():
    assert list(model.native(IDEAL, np.array([-700.0, 700.0]))) == [0, 1023]


def test_ideal_extended_code_is_the_eighth_floor():
    x = np.arange(-500, 500, 0.37) + 1 / 16
    assert np.array_equal(model.extended(IDEAL, x), np.floor(4096 + 8 * x).astype(int))


def test_extended_code_saturates_at_seven_below_range():
    assert list(model.extended(IDEAL, np.array([-511.9, -600.0]))) == [7, 7]
    assert list(model.extended(IDEAL, np.array([511.99, 600.0]))) == [8191, 8191]


def test_dither_shift_lowers_the_converted_input():
    x = np.array([0.3])
    assert model.native(IDEAL, x, 0.5)[0] == 511
    assert model.native(IDEAL, x, 0.25)[0] == 512


def test_positive_threshold_shift_lowers_transitions():
    shifted = replace(IDEAL, threshold=512.3)
    levels = model.native_transitions(shifted)
    assert levels[511] == pytest.approx(-0.3, abs=1e-9)
    assert levels[0] == pytest.approx(-511.3, abs=1e-9)


# static linearity

def test_heavy_msb_widens_code_511_by_its_error():
    heavy = replace(IDEAL, bits=(512.5,) + IDEAL.bits[1:])
    dnl, _ = model.linearity(model.native_transitions(heavy))
    assert np.argmax(np.abs(dnl)) == 510
    assert dnl[510] == pytest.approx(0.5, abs=0.01)


def test_light_msb_narrows_code_511():
    light = replace(IDEAL, bits=(511.5,) + IDEAL.bits[1:])
    dnl, _ = model.linearity(model.native_transitions(light))
    assert dnl[510] == pytest.approx(-0.5, abs=0.01)


def test_light_bit_8_misses_a_code():
    light = replace(IDEAL, bits=(512.0, 255.0) + IDEAL.bits[2:])
    dnl, _ = model.linearity(model.native_transitions(light))
    assert dnl.min() == pytest.approx(-1, abs=0.01)


def test_ideal_converter_has_no_dnl_or_inl():
    dnl, inl = model.linearity(model.native_transitions(IDEAL))
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9
    dnl, inl = model.linearity(model.extended_transitions(IDEAL))
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


def test_linearity_rejects_falling_or_short_levels():
    with pytest.raises(model.ModelError):
        model.linearity([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(model.ModelError):
        model.linearity([0.0, 1.0])


# dynamic test

def test_ideal_quantizer_sndr():
    amplitude = 511.5
    codes = model.native(IDEAL, model.sine_inputs(amplitude))
    assert model.sndr_db(codes, model.SINE_CYCLES) == pytest.approx(6.02 * 10 + 1.76, abs=0.05)


def test_ideal_extended_sndr():
    # the search saturates at code 7, 7/8 lsb above the bottom of the native range
    amplitude = 511
    codes = model.extended(IDEAL, model.sine_inputs(amplitude, 16384, 8191))
    expected = 6.02 * 13 + 1.76 + 20 * math.log10(amplitude / 512)
    assert model.sndr_db(codes, 8191) == pytest.approx(expected, abs=0.1)


def test_sndr_falls_with_known_noise():
    # 0.5 lsb rms of noise beside 1/sqrt(12) lsb of quantization
    converter = replace(IDEAL, sampling_noise=0.5)
    amplitude = model.sine_amplitude_lsb()
    expected = 10 * math.log10(amplitude ** 2 / 2 / (0.25 + 1 / 12))
    assert model.native_sndr(converter, 3, 16384, 8191) == pytest.approx(expected, abs=0.3)


def test_sine_is_minus_one_dbfs_of_1v2():
    assert model.sine_amplitude_lsb() * model.LSB_V == pytest.approx(1.2 * 10 ** (-1 / 20))


def test_enob_of_ideal_ten_bits():
    assert model.enob(6.02 * 10 + 1.76) == pytest.approx(10)


def test_record_must_be_coherent():
    with pytest.raises(model.ModelError):
        model.sine_inputs(100, 4096, 2048)
    with pytest.raises(model.ModelError):
        model.sndr_db(np.zeros(64), 40)


# parameters from block runs

def test_block_runs_give_back_the_weights():
    weights = list(IDEAL.bits + IDEAL.dither)
    weights[1] = 255.4
    weights[-1] = 0.13
    converter = blocks.converter({"dac": dac_run(weights), "comparator": comparator_run()}, 25)
    scale = 1008 / sum(weights[:6])
    assert converter.bits[1] == pytest.approx(255.4 * scale, rel=1e-6)
    assert converter.dither[2] == pytest.approx(0.13 * scale, rel=1e-6)
    assert converter.comparator_noise == pytest.approx(100e-6 / (GAIN * model.LSB_V * sum(weights[:6]) / 1008), rel=1e-6)


def test_comparator_threshold_sign():
    # comp needs one lsb more at the top plates, so it calls the dac high less often and codes rise
    logs = {"dac": dac_run(), "comparator": comparator_run(threshold_v=GAIN * model.LSB_V)}
    converter = blocks.converter(logs, 25)
    assert converter.threshold == pytest.approx(513, abs=1e-6)
    assert model.native(converter, np.array([-0.5]))[0] == 512
    logs = {"dac": dac_run(base=GAIN * model.LSB_V), "comparator": comparator_run()}
    assert blocks.converter(logs, 25).threshold == pytest.approx(511, abs=1e-6)


def test_sampling_noise_is_kt_over_c():
    converter = blocks.converter({"dac": dac_run(), "comparator": comparator_run()}, 25)
    kt = model.BOLTZMANN * 298.15
    total = model.SAMPLED_CAP_F / GAIN
    expected = math.sqrt(2 * kt / model.SAMPLED_CAP_F + 2 * kt / total / GAIN ** 2) / model.LSB_V
    assert converter.sampling_noise == pytest.approx(expected, rel=1e-6)
    assert 0.02 < converter.sampling_noise < 0.05


def test_missing_step_fails():
    text = dac_run().replace("step_b3", "step_bx")
    with pytest.raises(RunLogError):
        blocks.converter({"dac": text, "comparator": comparator_run()}, 25)


def test_missing_run_fails():
    with pytest.raises(RunLogError):
        blocks.converter({"dac": dac_run()}, 25)


def test_garbled_or_negative_step_fails():
    text = dac_run().replace("step_b5 = ", "step_b5 = x")
    with pytest.raises(RunLogError):
        blocks.converter({"dac": text, "comparator": comparator_run()}, 25)
    weights = list(IDEAL.bits + IDEAL.dither)
    weights[4] = -32
    with pytest.raises(model.ModelError):
        blocks.converter({"dac": dac_run(weights), "comparator": comparator_run()}, 25)


def test_garbled_comparator_run_fails():
    with pytest.raises(RunLogError):
        blocks.converter({"dac": dac_run(), "comparator": "threshold_v = \nnoise_v = 1e-4\n"}, 25)


# bench figures

def test_worst_dnl_in_either_order():
    first = list(IDEAL.bits)
    first[0], first[1] = 512.3, 255.4
    second = list(IDEAL.bits)
    second[0], second[1] = 511.4, 256.3
    one = model_bench.figures(replace(IDEAL, bits=tuple(first)), 0)
    two = model_bench.figures(replace(IDEAL, bits=tuple(second)), 0)
    assert one["native_dnl_lsb"] == pytest.approx(0.9, abs=0.02)
    assert two["native_dnl_lsb"] == pytest.approx(0.9, abs=0.02)


def test_ideal_bench_figures():
    figures = model_bench.figures(IDEAL, 0)
    assert figures["native_sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    assert figures["extended_enob"] > 12.5
    assert figures["native_sndr_older_card_db"] < figures["native_sndr_db"]
    assert figures["full_scale_high_v"] == pytest.approx(511 * model.LSB_V)


def test_heavy_lsb_section_is_searched_over_its_whole_range():
    # a bridge of two units doubles every weight behind it, so the top code needs more input
    heavy = replace(IDEAL, bits=IDEAL.bits[:7] + (8.0, 4.0, 2.0), dither=(1.0, 0.5, 0.25))
    dnl, _ = model.linearity(model.native_transitions(heavy))
    assert dnl.min() == pytest.approx(-1, abs=0.01)
    dnl, _ = model.linearity(model.extended_transitions(heavy))
    assert dnl.min() == pytest.approx(-1, abs=0.01)
    assert model_bench.figures(heavy, 0)["native_sndr_db"] < 57


# decision positions

def offsets_on(name, offset):
    return tuple(offset if other == name else 0.0 for other in model.POSITION_NAMES)


def flips_of(converter, moved=None):
    """Flips of every position of the converter with its comparator threshold alone, some moved."""
    moved = moved or {}
    flips = {}
    for position in positions.POSITIONS:
        level = model.dac_level(converter, position.trial, position.shift)
        flips[position.name] = float(level) - converter.threshold - moved.get(position.name, 0.0)
    return flips


def test_zero_offsets_give_the_same_codes():
    zero = replace(IDEAL, offsets=(0.0,) * len(positions.POSITIONS))
    rng = np.random.default_rng(5)
    x = rng.uniform(-515, 515, 20000)
    assert np.array_equal(model.native(zero, x), model.native(IDEAL, x))
    assert np.array_equal(model.extended(zero, x), model.extended(IDEAL, x))
    assert np.array_equal(model.native_transitions(zero), model.native_transitions(IDEAL))


def test_flips_of_the_comparator_alone_give_zero_offsets():
    tilted = replace(IDEAL, bits=(511.8,) + IDEAL.bits[1:], threshold=512.1)
    offsets = model.position_offsets(tilted, flips_of(tilted))
    assert offsets == pytest.approx({name: 0.0 for name in model.POSITION_NAMES}, abs=1e-9)


def test_a_later_flip_is_a_positive_offset():
    # last_kept flips 0.1 LSB below 510/511, so its threshold lies 0.1 LSB above the comparator's
    flips = flips_of(IDEAL, {"last_kept": 0.1})
    assert flips["last_kept"] == pytest.approx(-1.1)
    converter = model.with_positions(IDEAL, flips)
    assert converter.offsets == pytest.approx(offsets_on("last_kept", 0.1))
    assert model.native(converter, np.array([-1.05, -1.15]))[0] == 511
    assert model.native(converter, np.array([-1.15]))[0] == 510
    assert model.native(IDEAL, np.array([-1.05]))[0] == 510


@pytest.mark.parametrize("position", [p for p in positions.POSITIONS if p.name != "first_dither"],
                         ids=lambda p: p.name)
def test_a_position_moves_the_transition_of_its_own_trial_code(position):
    moved = replace(IDEAL, offsets=offsets_on(position.name, 0.06))
    share = 0.5 if position.name.startswith("first_after") else 1.0
    levels = model.native_transitions(moved)
    ideal = model.native_transitions(IDEAL)
    assert levels[position.trial - 1] == pytest.approx(ideal[position.trial - 1] - share * 0.06,
                                                       abs=1e-9)


def test_last_kept_moves_its_own_transitions_only():
    moved = replace(IDEAL, offsets=offsets_on("last_kept", 0.15))
    levels = model.native_transitions(moved)

    # level k is the transition from code k to code k + 1
    assert levels[510] == pytest.approx(-1.15, abs=1e-9)
    assert levels[2] == pytest.approx(-509.15, abs=1e-9)
    for code in (512, 513, 256, 768, 384, 640, 64):
        assert levels[code - 1] == pytest.approx(code - 512, abs=1e-9)

    # decisions 4 to 9 after a kept bit take a share on a line in log2 of their step
    assert levels[509] == pytest.approx(-2 - 6 / 7 * 0.15, abs=1e-9)
    assert levels[191] == pytest.approx(-320 - 1 / 7 * 0.15, abs=1e-9)


def test_last_kept_moves_the_extended_codes_of_511_only():
    moved = replace(IDEAL, offsets=offsets_on("last_kept", 0.05))
    levels = model.extended_transitions(moved)

    # level index i is the lowest input of code i + 8
    for code in range(4088, 4096):
        assert levels[code - 8] == pytest.approx((code - 4096) / 8 - 0.05, abs=1e-9)
    for code in range(4096, 4104):
        assert levels[code - 8] == pytest.approx((code - 4096) / 8, abs=1e-9)


def test_first_dither_moves_the_extended_codes_of_512_only():
    moved = replace(IDEAL, offsets=offsets_on("first_dither", 0.05))
    levels = model.extended_transitions(moved)
    for code in range(4089, 4097):
        assert levels[code - 8] == pytest.approx((code - 4096) / 8, abs=1e-9)
    for code in range(4097, 4104):
        assert levels[code - 8] == pytest.approx((code - 4096) / 8 - 0.05, abs=1e-9)
    assert np.array_equal(model.native_transitions(moved), model.native_transitions(IDEAL))


def test_missing_or_garbled_flip_fails():
    flips = flips_of(IDEAL)
    del flips["third_down"]
    with pytest.raises(model.ModelError):
        model.position_offsets(IDEAL, flips)
    for word in (math.nan, math.inf, None, "x"):
        flips = flips_of(IDEAL)
        flips["second_up"] = word
        with pytest.raises(model.ModelError):
            model.with_positions(IDEAL, flips)
    with pytest.raises(model.ModelError):
        replace(IDEAL, offsets=(0.0,) * 3)
    with pytest.raises(model.ModelError):
        replace(IDEAL, offsets=offsets_on("last_cleared", math.nan))
