"""Figures of the extended mode and of the supply-ripple run."""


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
