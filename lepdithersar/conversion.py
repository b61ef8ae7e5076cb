"""Figures of the extended mode and of the supply-ripple run."""

import numbers

EXTENDED_TOP_CODE = 8191


def extended_figures(native, extended):
    """native and extended codes of the same two inputs, the lower input first."""
    if len(native) != 2 or len(extended) != 2:
        raise ValueError("need two native and two extended codes")
    agreement = max(abs(n - (e >> 3)) for n, e in zip(native, extended))
    return {
        "code_step": extended[1] - extended[0],
        "mode_agreement_lsb": agreement,
    }


def mean(values):
    if not values:
        raise ValueError("no codes")
    return sum(values) / len(values)


def ripple_figures(quiet, phases):
    """Shift of the mean code under each ripple phase; the worse one is the figure."""
    if not phases:
        raise ValueError("no ripple phase")
    reference = mean(quiet)
    shifts = [abs(mean(codes) - reference) for codes in phases]
    figures = {f"shift_{index}_lsb": shift for index, shift in enumerate(shifts, start=1)}
    figures["mean_shift_lsb"] = max(shifts)
    return figures


def carry_figures(codes):
    """Fewest and most inputs held by a code strictly between the lowest and the highest read.

    A code in that range that no input reads holds none.
    """
    if not codes:
        raise ValueError("no codes")
    for code in codes:
        if (isinstance(code, bool) or not isinstance(code, numbers.Real)
                or not 0 <= code <= EXTENDED_TOP_CODE or code != int(code)):
            raise ValueError(f"{code!r} is not a code in 0..{EXTENDED_TOP_CODE}")
    low, high = int(min(codes)), int(max(codes))
    if high - low < 2:
        raise ValueError(f"no code between the lowest ({low}) and the highest ({high}) read")
    held = [sum(1 for code in codes if code == inner) for inner in range(low + 1, high)]
    return {"fewest_inputs": min(held), "most_inputs": max(held)}
