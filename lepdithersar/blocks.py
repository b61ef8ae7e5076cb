"""Block runs that set the model's parameters, at the sign-off's corner and sample."""

import os

from . import model, spice
from .runlog import RunLogError, read_values

DAC_FIGURES = ["base"] + model.STEP_NAMES
COMPARATOR_FIGURES = ["threshold_v", "noise_v"]


def decks(root, header, netlist, pdk_root):
    return {
        "dac": spice.block_deck("lepdithersar model, dac steps", header, netlist, pdk_root, root,
                                f"{root}/benches/model_dac.spice"),
        "comparator": spice.block_deck("lepdithersar model, comparator threshold and noise", header,
                                       netlist, pdk_root, root,
                                       f"{root}/benches/model_comparator.spice"),
    }


def figures(log, names, block):
    values = read_values(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise RunLogError(f"{', '.join(missing)} missing from the {block} run")
    return {name: values[name] for name in names}


def temperature():
    word = os.environ.get("SIGNOFF_TEMP")
    if word is None:
        raise RunLogError("SIGNOFF_TEMP not set")
    try:
        return float(word)
    except ValueError:
        raise RunLogError(f"SIGNOFF_TEMP = {word!r} is not a temperature") from None


def converter(logs, temperature_c):
    """The model's converter from the logs of the two block runs."""
    for block in ("dac", "comparator"):
        if block not in logs:
            raise RunLogError(f"no {block} run")
    dac = figures(logs["dac"], DAC_FIGURES, "dac")
    comparator = figures(logs["comparator"], COMPARATOR_FIGURES, "comparator")
    return model.from_blocks(dac, comparator, temperature_c)


def seed():
    """The sign-off's sample number seeds the model's own noise; nominal runs take 0."""
    word = os.environ.get("SIGNOFF_SEED", "0") or "0"
    try:
        return int(word)
    except ValueError:
        raise RunLogError(f"SIGNOFF_SEED = {word!r} is not a number") from None


def volts_per_lsb(logs):
    """Top-plate difference per input LSB, from the DAC run."""
    if "dac" not in logs:
        raise RunLogError("no dac run")
    return model.top_volts_per_lsb(figures(logs["dac"], DAC_FIGURES, "dac"))
