"""Figures computed after a converter bench: python3 -m lepdithersar.post BENCH."""

import os
import sys

from . import conversion, linearity
from .runlog import codes, read_values, report, series

DC_INPUTS = 8


def dc_codes(values):
    inputs = series(values, "input", DC_INPUTS)
    output = codes(values, "code", DC_INPUTS, 1023)
    return linearity.dc_figures(inputs, output)


def extended_step(values):
    native = codes(values, "native", 2, 1023)
    extended = codes(values, "extended", 2, 8191)
    return conversion.extended_figures(native, extended)


BENCHES = {"dc_codes": dc_codes, "extended_step": extended_step}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lepdithersar.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")

    def figures():
        with open(path) as log:
            return BENCHES[argv[1]](read_values(log.read()))

    return report(argv[1], figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
