import math

import pytest

from lepdithersar import linearity

LSB = 1.2 / 504
INPUTS = [-1.19, -0.85, -0.51, -0.17, 0.17, 0.51, 0.85, 1.19]


def quantize(v, lsb=LSB, shift=511.5):
    return min(1023, max(0, math.floor(shift + v / lsb)))


def test_ideal_quantizer_stays_within_one_code():
    codes = [quantize(v) for v in INPUTS]
    figures = linearity.dc_figures(INPUTS, codes)
    assert figures["max_error_lsb"] < 1.0
    assert figures["gain_error_pct"] == pytest.approx((2.34375e-3 / LSB - 1) * 100, abs=0.2)
    assert figures["offset_lsb"] == pytest.approx(-0.5, abs=1.0)
    assert figures["full_scale_v"] == pytest.approx(510.5 * LSB, abs=2 * LSB)


def test_gain_of_half_is_seen():
    codes = [quantize(v, lsb=2 * LSB) for v in INPUTS]
    figures = linearity.dc_figures(INPUTS, codes)
    assert figures["gain_error_pct"] == pytest.approx(-50.8, abs=0.5)
    assert figures["full_scale_v"] == pytest.approx(2 * 510.5 * LSB, abs=4 * LSB)


def test_offset_sign():
    codes = [quantize(v + 10 * LSB) for v in INPUTS]
    assert linearity.dc_figures(INPUTS, codes)["offset_lsb"] == pytest.approx(9.5, abs=1.0)


@pytest.mark.parametrize("index,bump", [(2, 3), (5, -3), (5, 3), (2, -3)])
def test_worst_error_either_sign_and_place(index, bump):
    codes = [quantize(v) for v in INPUTS]
    codes[index] += bump
    assert linearity.dc_figures(INPUTS, codes)["max_error_lsb"] == pytest.approx(3, abs=1.0)


def test_falling_codes_fail():
    codes = [quantize(-v) for v in INPUTS]
    with pytest.raises(linearity.FitError):
        linearity.endpoint_fit(INPUTS, codes)


def test_inputs_in_any_order():
    codes = [quantize(v) for v in INPUTS]
    forward = linearity.dc_figures(INPUTS, codes)
    backward = linearity.dc_figures(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


def test_short_or_uneven_input_fails():
    with pytest.raises(linearity.FitError):
        linearity.endpoint_fit([0.1, 0.2], [1, 2])
    with pytest.raises(linearity.FitError):
        linearity.endpoint_fit(INPUTS, [512] * 7)
