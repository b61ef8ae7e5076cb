import math
import re
from pathlib import Path

import pytest

from lepdithersar import linearity

LSB = linearity.LSB_V
INPUTS = [linearity.code_centre_v(code) for code in linearity.DC_TEST_CODES]
DECK = Path(__file__).resolve().parents[1] / "benches" / "dc_codes.spice"


def quantize(v, lsb=LSB, shift=512):
    return min(1023, max(0, math.floor(shift + v / lsb)))


def deck_inputs():
    text = DECK.read_text()
    source = re.search(r"^vdiff vd_src 0 pwl\((.*?)\)\s*$", text, re.M | re.S).group(1)
    words = source.replace("\n+", " ").split()
    levels = [float(word) for word in words[1::2]]
    return sorted(set(levels))


def test_bench_inputs_are_code_centres():
    assert deck_inputs() == pytest.approx(INPUTS, abs=1e-6)


def test_ideal_quantizer_reads_no_error():
    codes = [quantize(v) for v in INPUTS]
    assert codes == list(linearity.DC_TEST_CODES)
    figures = linearity.dc_figures(INPUTS, codes)
    assert figures["max_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain_error_pct"] == pytest.approx((2.34375e-3 / LSB - 1) * 100, abs=0.01)
    assert figures["offset_lsb"] == pytest.approx(0, abs=0.01)
    assert figures["full_scale_v"] == pytest.approx(511 * LSB, abs=0.01 * LSB)


def test_one_code_off_reads_one_lsb():
    codes = [quantize(v) for v in INPUTS]
    codes[3] += 1
    assert linearity.dc_figures(INPUTS, codes)["max_error_lsb"] == pytest.approx(1, abs=1e-9)


def test_step_error_near_the_bottom_reads_about_one_lsb():
    # a transition 1 LSB early between the first two inputs: the endpoint line takes 1/7 of it
    codes = [quantize(v) + (1 if index > 0 else 0) for index, v in enumerate(INPUTS)]
    assert linearity.dc_figures(INPUTS, codes)["max_error_lsb"] == pytest.approx(6 / 7, abs=1e-9)


def test_offset_under_half_a_code_leaves_no_error():
    codes = [quantize(v + 3.4 * LSB) for v in INPUTS]
    figures = linearity.dc_figures(INPUTS, codes)
    assert figures["max_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_lsb"] == pytest.approx(3, abs=1e-9)


def test_gain_of_half_is_seen():
    codes = [quantize(v, lsb=2 * LSB) for v in INPUTS]
    figures = linearity.dc_figures(INPUTS, codes)
    assert figures["gain_error_pct"] == pytest.approx(-50.8, abs=0.5)
    assert figures["full_scale_v"] == pytest.approx(2 * 511 * LSB, abs=4 * LSB)


def test_offset_sign():
    codes = [quantize(v + 10 * LSB) for v in INPUTS]
    assert linearity.dc_figures(INPUTS, codes)["offset_lsb"] == pytest.approx(10, abs=0.5)


@pytest.mark.parametrize("index,bump", [(2, 3), (5, -3), (5, 3), (2, -3)])
def test_worst_error_either_sign_and_place(index, bump):
    codes = [quantize(v) for v in INPUTS]
    codes[index] += bump
    assert linearity.dc_figures(INPUTS, codes)["max_error_lsb"] == pytest.approx(3, abs=1e-9)


def test_falling_codes_fail():
    codes = [quantize(-v) for v in INPUTS]
    with pytest.raises(linearity.FitError):
        linearity.endpoint_fit(INPUTS, codes)


def test_inputs_in_any_order():
    codes = [quantize(v) for v in INPUTS]
    codes[4] += 2
    forward = linearity.dc_figures(INPUTS, codes)
    backward = linearity.dc_figures(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


def test_short_or_uneven_input_fails():
    with pytest.raises(linearity.FitError):
        linearity.endpoint_fit([0.1, 0.2], [1, 2])
    with pytest.raises(linearity.FitError):
        linearity.endpoint_fit(INPUTS, [512] * 7)
