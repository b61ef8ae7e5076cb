"""Figures computed after a converter bench: python3 -m lepdithersar.post BENCH."""

import os
import sys

from . import conversion, linearity
from .runlog import RunLogError, codes, read_values, series

DC_INPUTS = 8
RIPPLE_INPUTS = 8


def dc_codes(values):
    inputs = series(values, "input", DC_INPUTS)
    output = codes(values, "code", DC_INPUTS, 1023)
    return linearity.dc_figures(inputs, output)


def extended_step(values):
    native = codes(values, "native", 2, 1023)
    extended = codes(values, "extended", 2, 8191)
    return conversion.extended_figures(native, extended)


def supply_ripple(values):
    quiet = codes(values, "quiet", RIPPLE_INPUTS, 1023)
    phases = [codes(values, f"ripple{phase}", RIPPLE_INPUTS, 1023) for phase in (1, 2)]
    return conversion.ripple_figures(quiet, phases)


BENCHES = {"dc_codes": dc_codes, "extended_step": extended_step, "supply_ripple": supply_ripple}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lepdithersar.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            values = read_values(log.read())
        figures = BENCHES[argv[1]](values)
    except (OSError, RunLogError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
