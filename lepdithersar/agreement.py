"""Model against transistors at the dc_codes inputs: codes and residues."""

import sys
from pathlib import Path

import numpy as np

from . import blocks, model, spice
from .linearity import DC_TEST_CODES
from .runlog import RunLogError, codes, read_values, report, series

INPUTS = len(DC_TEST_CODES)


def transistor_residues(dac, top_difference_v):
    """top_p - top_n after the last decision, referred to the input in LSB.

    top_p - top_n = base - gain vd + the steps above code 512, so this is the held input less
    the DAC level above code 512.
    """
    top = np.asarray(top_difference_v, dtype=float)
    if np.any(~np.isfinite(top)) or np.any(np.abs(top) >= model.VREF_V):
        raise RunLogError("a residue is not a top-plate difference")
    return (dac["base"] - top) / model.top_volts_per_lsb(dac)


def model_residues(converter, inputs_v, decided):
    """The model's held input less its DAC level above code 512, at the decided codes."""
    held = np.asarray(inputs_v, dtype=float) / model.LSB_V
    return held - (model.dac_level(converter, decided) - converter.bits[0])


def residue_agreement(converter, dac, inputs_v, decided, top_difference_v):
    """Residues of transistors and model at the transistors' codes, and their largest difference."""
    transistor = transistor_residues(dac, top_difference_v)
    modelled = model_residues(converter, inputs_v, decided)
    return transistor, modelled, float(np.abs(transistor - modelled).max())


def extended_disagreement(converter, inputs_v, recorded):
    """Largest difference in LSB13 of the model's extended codes from recorded ones."""
    inputs = np.asarray(inputs_v, dtype=float)
    recorded = np.asarray(recorded)
    if inputs.ndim != 1 or inputs.size == 0 or recorded.shape != inputs.shape:
        raise model.ModelError("need one recorded code for every input")
    if not np.all(np.isfinite(inputs)):
        raise model.ModelError("an input is not a number")
    top = 2 ** model.EXTENDED_BITS - 1
    if not np.issubdtype(recorded.dtype, np.integer) or np.any((recorded < 0) | (recorded > top)):
        raise model.ModelError(f"a recorded code is not a whole number in 0..{top}")
    return int(np.abs(model.extended(converter, inputs / model.LSB_V) - recorded).max())


def figures(logs, temperature_c):
    if "converter" not in logs:
        raise RunLogError("no converter run")
    values = read_values(logs["converter"])
    inputs = np.array(series(values, "input", INPUTS))
    measured = np.array(codes(values, "code", INPUTS, model.TOP_CODE))
    top = series(values, "residue", INPUTS)
    converter = blocks.converter(logs, temperature_c)
    dac = blocks.figures(logs["dac"], blocks.DAC_FIGURES, "dac")

    predicted = model.native(converter, inputs / model.LSB_V)
    transistor, modelled, worst = residue_agreement(converter, dac, inputs, measured, top)

    result = {f"model_code_{index}": code for index, code in enumerate(predicted, start=1)}
    result.update({f"code_{index}": code for index, code in enumerate(measured, start=1)})
    result.update({f"residue_lsb_{index}": value for index, value in enumerate(transistor, start=1)})
    result.update({f"model_residue_lsb_{index}": value
                   for index, value in enumerate(modelled, start=1)})
    result["agreement_lsb"] = int(np.abs(predicted - measured).max())
    result["residue_agreement_lsb"] = worst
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
