"""Endpoint fit of DC codes and the figures taken from it."""

VREF_V = 1.2
NOMINAL_LSB_V = 2 * VREF_V / 1024
LSB_V = VREF_V / 504
TOP_CODE = 1023

# dc_codes converts the centres of these codes, 143 apart across the range
DC_TEST_CODES = tuple(12 + 143 * k for k in range(8))


class FitError(ValueError):
    pass


def code_centre_v(code, lsb=LSB_V):
    """Differential input at the middle of a code of floor(512 + vd/lsb)."""
    return (code - 511.5) * lsb


def endpoint_fit(inputs, codes):
    """Line through the codes of the lowest and the highest input: (offset, slope).

    The line gives the mean code, so an ideal floor quantizer sits half a code
    below its own transition line.
    """
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise FitError("need at least three inputs, each with one code")
    low = min(range(len(inputs)), key=lambda i: inputs[i])
    high = max(range(len(inputs)), key=lambda i: inputs[i])
    if inputs[high] == inputs[low]:
        raise FitError("inputs do not span a range")
    slope = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    if slope <= 0:
        raise FitError("codes do not rise with the input")
    intercept = codes[low] - slope * inputs[low]
    return intercept, slope


def errors_lsb(inputs, codes):
    intercept, slope = endpoint_fit(inputs, codes)
    return [code - (intercept + slope * v) for v, code in zip(inputs, codes)]


def dc_figures(inputs, codes, nominal_lsb=NOMINAL_LSB_V, top=TOP_CODE):
    intercept, slope = endpoint_fit(inputs, codes)
    errors = errors_lsb(inputs, codes)
    ideal_midscale = (top + 1) / 2 - 0.5
    # unclipped codes span 1 .. top-1, whose mean-code line runs 0.5 .. top-0.5
    full_scale_high = (top - 0.5 - intercept) / slope
    full_scale_low = (0.5 - intercept) / slope
    return {
        "max_error_lsb": max(abs(e) for e in errors),
        "offset_lsb": intercept - ideal_midscale,
        "gain_error_pct": (slope * nominal_lsb - 1) * 100,
        "full_scale_v": min(full_scale_high, -full_scale_low),
    }
