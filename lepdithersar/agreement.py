"""Model against transistors: native codes at the dc_codes inputs, side by side."""

import sys
from pathlib import Path

import numpy as np

from . import blocks, model, spice
from .linearity import DC_TEST_CODES
from .runlog import RunLogError, codes, read_values, report, series

INPUTS = len(DC_TEST_CODES)


def figures(logs, temperature_c):
    if "converter" not in logs:
        raise RunLogError("no converter run")
    values = read_values(logs["converter"])
    inputs = np.array(series(values, "input", INPUTS))
    measured = np.array(codes(values, "code", INPUTS, model.TOP_CODE))
    converter = blocks.converter(logs, temperature_c)
    predicted = model.native(converter, inputs / model.LSB_V)
    result = {f"model_code_{index}": code for index, code in enumerate(predicted, start=1)}
    result.update({f"code_{index}": code for index, code in enumerate(measured, start=1)})
    result["agreement_lsb"] = int(np.abs(predicted - measured).max())
    return result


def main():
    def compute():
        folder, header, netlist, pdk_root = spice.environment()
        root = Path.cwd()
        texts = blocks.decks(root, header, netlist, pdk_root)
        texts["converter"] = spice.converter_deck(
            "lepdithersar model agreement, dc codes", header, netlist, pdk_root, root,
            [f".include {root}/benches/dc_codes.spice"])
        return figures(spice.run(folder, texts), blocks.temperature())

    return report("model_agreement", compute)


if __name__ == "__main__":
    sys.exit(main())
