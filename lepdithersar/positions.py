"""Decision positions whose comparator thresholds the position runs measure."""

from dataclasses import dataclass

import numpy as np

MID_CODE = 512
TOP_CODE = 1023
FULL_SCALE_STEP_V = 1.19


def sar_codes(target):
    """Trial codes of the ten decisions and the final code, for an input in code target."""
    decided = 0
    trials = []
    for bit in range(9, -1, -1):
        trial = decided | (1 << bit)
        trials.append(trial)
        if target >= trial:
            decided = trial
    return tuple(trials), decided


@dataclass(frozen=True)
class Position:
    """One decision of a conversion, with the DAC path that leads to it.

    target: the code whose lower transition the decision resolves, so the path is the SAR
    search for an input just above that transition.
    pass_index: 0 for the first pass, 1 for the first dither pass (shift 1/2 LSB) after a
    first pass of the same input.
    previous_v: input of a whole frame converted before this sample, or None.
    """

    name: str
    target: int
    decision: int
    pass_index: int = 0
    previous_v: float = None

    @property
    def path(self):
        return sar_codes(self.target)[0][:self.decision]

    @property
    def trial(self):
        return self.path[-1]

    @property
    def shift(self):
        return 0.5 if self.pass_index == 1 else 0.0

    def ideal_flip_lsb(self):
        """Input at which an ideal converter's decision flips, in LSB from mid-scale."""
        return self.trial - MID_CODE + self.shift


POSITIONS = (
    Position("first_after_low", 512, 1, previous_v=-FULL_SCALE_STEP_V),
    Position("first_after_high", 512, 1, previous_v=FULL_SCALE_STEP_V),
    Position("first_dither", 512, 1, pass_index=1),
    Position("second_up", 768, 2),
    Position("second_down", 256, 2),
    Position("third_up", 384, 3),
    Position("third_down", 640, 3),
    Position("last_kept", 511, 10),
    Position("last_cleared", 513, 10),
)

BY_NAME = {position.name: position for position in POSITIONS}


# bits 6 to 1 are all set or all clear at every trial code of the positions, so one term stands
# for them, and bit 0 sits behind the bridge with a weight too small to fit
FITTED_BITS = (9, 8, 7, 6)


def bit_signs(code):
    """+1 where the p side of a bit is pulled up at this trial code, -1 where it is down."""
    return [1.0 if (code >> bit) & 1 else -1.0 for bit in FITTED_BITS]


def fitted_terms(thresholds):
    """The form threshold = c + sum of w_b s_b(D) fitted to the positions' thresholds.

    thresholds: position name to threshold, in any unit, for every position. Returns c and
    w_9, w_8, w_7 and w_6 (bits 6 and below together) in that unit, and the largest residual.
    """
    names = [position.name for position in POSITIONS]
    missing = [name for name in names if name not in thresholds]
    if missing:
        raise ValueError(f"no threshold for {', '.join(missing)}")
    rows = np.array([[1.0] + bit_signs(BY_NAME[name].trial) for name in names])
    values = np.array([float(thresholds[name]) for name in names])
    terms, _, rank, _ = np.linalg.lstsq(rows, values, rcond=None)
    if rank < rows.shape[1]:
        raise ValueError("the positions' trial codes do not fix every term")
    fitted = {"c": terms[0]}
    fitted.update({f"w_{bit}": weight for bit, weight in zip(FITTED_BITS, terms[1:])})
    fitted["residual"] = float(np.abs(rows @ terms - values).max())
    return fitted
