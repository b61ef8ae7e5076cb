"""Extended-mode carry bench: sixteen inputs across the mid-scale carry, in four runs."""

import sys
from pathlib import Path

from . import conversion, spice
from .model import LSB_V
from .runlog import RunLogError, codes, read_values, report, series

RUNS = 4
SAMPLES = 4
INPUTS = RUNS * SAMPLES

# centres of the half codes 4092.25 to 4099.75, two in every 13-bit code of an ideal converter
FIRST_CODE13 = 4092.25
CODE13_STEP = 0.5
INPUT_TOLERANCE_V = LSB_V / 64


def input_v(index):
    """Differential input of input 1 to 16, from code13 = floor(4096 + 8 vd/LSB)."""
    code13 = FIRST_CODE13 + CODE13_STEP * (index - 1)
    return (code13 - 4096) * LSB_V / 8


def run_inputs(run):
    """Inputs of run 1 to 4, interleaved so that every run spans the carry."""
    return [run + RUNS * sample for sample in range(SAMPLES)]


def run_name(run):
    return f"run_{run}"


def deck(run, root, header, netlist, pdk_root):
    voltages = " ".join(f"vd_{sample}={input_v(index):.9g}"
                        for sample, index in enumerate(run_inputs(run), start=1))
    return spice.converter_deck(
        f"lepdithersar extended carry, run {run}", header, netlist, pdk_root, root,
        [f".param {voltages}", f".include {root}/benches/extended_carry.spice"])


def figures(logs):
    """Inputs and codes in input order, then the fewest and the most inputs a code holds."""
    inputs = [None] * INPUTS
    found = [None] * INPUTS
    for run in range(1, RUNS + 1):
        name = run_name(run)
        if name not in logs:
            raise RunLogError(f"no run log for {name}")
        values = read_values(logs[name])
        read = series(values, "input", SAMPLES)
        converted = codes(values, "code", SAMPLES, conversion.EXTENDED_TOP_CODE)
        for sample, index in enumerate(run_inputs(run)):
            if abs(read[sample] - input_v(index)) > INPUT_TOLERANCE_V:
                raise RunLogError(f"{name} sampled {read[sample]:g} V for input {index}, "
                                  f"not {input_v(index):g} V")
            inputs[index - 1] = read[sample]
            found[index - 1] = converted[sample]

    result = {}
    for index, (voltage, code) in enumerate(zip(inputs, found), start=1):
        result[f"input_{index}"] = voltage
        result[f"code_{index}"] = code
    result.update(conversion.carry_figures(found))
    return result


def main():
    def compute():
        folder, header, netlist, pdk_root = spice.environment()
        root = Path.cwd()
        texts = {run_name(run): deck(run, root, header, netlist, pdk_root)
                 for run in range(1, RUNS + 1)}
        return figures(spice.run(folder, texts, spice.decks_at_once("LEPDITHERSAR_CARRY_DECKS")))

    return report("extended_carry", compute)


if __name__ == "__main__":
    sys.exit(main())
