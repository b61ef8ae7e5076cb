import pytest

from lepdithersar import conversion


def test_extended_step_known_answer():
    figures = conversion.extended_figures([700, 700], [5603, 5606])
    assert figures["code_step"] == 3
    assert figures["mode_agreement_lsb"] == 0


def test_extended_step_sign():
    assert conversion.extended_figures([700, 700], [5606, 5603])["code_step"] == -3


@pytest.mark.parametrize("native", [[701, 700], [700, 699]])
def test_mode_agreement_takes_the_worse_input(native):
    assert conversion.extended_figures(native, [5603, 5606])["mode_agreement_lsb"] == 1


def test_ripple_worse_phase_in_either_order():
    quiet = [512] * 8
    small = [512] * 7 + [513]
    large = [513] * 4 + [512] * 4
    first = conversion.ripple_figures(quiet, [small, large])
    second = conversion.ripple_figures(quiet, [large, small])
    assert first["mean_shift_lsb"] == pytest.approx(0.5)
    assert second["mean_shift_lsb"] == pytest.approx(0.5)
    assert first["shift_1_lsb"] == pytest.approx(0.125)


def test_ripple_shift_downwards_counts():
    assert conversion.ripple_figures([512] * 8, [[511] * 8])["mean_shift_lsb"] == pytest.approx(1)


def test_missing_codes_fail():
    with pytest.raises(ValueError):
        conversion.ripple_figures([], [[512]])
    with pytest.raises(ValueError):
        conversion.extended_figures([700], [5603, 5606])
