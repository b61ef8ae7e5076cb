"""Model bench: block runs, then DNL, INL and SNDR of both modes from the model."""

import json
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from . import blocks, model, position_runs, spice
from .runlog import report

OLDER_CARD_DRAWS = 10

# the limit of threshold_spread, which holds the nominal positions at every corner
SPREAD_LIMIT_LSB = 1 / 16


def limit_offsets():
    """Position offsets half the spread limit either way, kept against cleared and the first
    decisions of a pass against those after a kept bit."""
    high = ("first_after_low", "first_after_high", "second_up", "third_up", "last_kept")
    return tuple(SPREAD_LIMIT_LSB / 2 * (1 if name in high else -1) for name in model.POSITION_NAMES)


def position_figures(converter, thresholds_v, volts_per_lsb):
    """Each position's offset in the model, and the spread of the comparator's thresholds."""
    offsets = dict(zip(model.POSITION_NAMES, converter.offsets))
    figures = {f"offset_{name}_lsb": value for name, value in offsets.items()}
    figures["offset_spread_lsb"] = max(offsets.values()) - min(offsets.values())
    thresholds = [thresholds_v[name] / volts_per_lsb for name in model.POSITION_NAMES]
    figures.update({f"threshold_{name}_lsb": value
                    for name, value in zip(model.POSITION_NAMES, thresholds)})
    figures["threshold_spread_lsb"] = max(thresholds) - min(thresholds)
    return figures


def figures(converter, seed, folder=None):
    native_levels = model.native_transitions(converter)
    extended_levels = model.extended_transitions(converter)
    native_dnl, native_inl = model.linearity(native_levels)
    extended_dnl, extended_inl = model.linearity(extended_levels)
    native_sndr = model.native_sndr(converter, seed)
    extended_sndr = model.extended_sndr(converter, seed)

    # the older card's unit sigma, less what the sign-off's draw already holds
    extra = np.sqrt(model.OLDER_CARD_UNIT_SIGMA ** 2 - model.SIGNED_OFF_UNIT_SIGMA ** 2)
    older = [model.native_sndr(model.with_unit_spread(converter, extra, 1000 * seed + draw), seed)
             for draw in range(OLDER_CARD_DRAWS)]

    # the parameters, for the longer records and the plots (make records)
    if folder is not None:
        parameters = {name: np.asarray(value).tolist() for name, value in asdict(converter).items()}
        (folder / "converter.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return {
        "native_sndr_db": native_sndr,
        "extended_sndr_db": extended_sndr,
        "extended_enob": model.enob(extended_sndr),
        "native_enob": model.enob(native_sndr),
        "native_sndr_older_card_db": min(older),
        "native_dnl_lsb": np.abs(native_dnl).max(),
        "native_inl_lsb": np.abs(native_inl).max(),
        "extended_dnl_lsb13": np.abs(extended_dnl).max(),
        "extended_inl_lsb13": np.abs(extended_inl).max(),
        "offset_lsb": converter.threshold - converter.bits[0],
        "comparator_noise_lsb": converter.comparator_noise,
        "sampling_noise_lsb": converter.sampling_noise,
        "msb_weight_lsb": converter.bits[0],
        "lsb_weight_lsb": converter.bits[-1],
        "eighth_weight_lsb": converter.dither[-1],
        "sine_peak_v": model.sine_amplitude_lsb() * model.LSB_V,
        "full_scale_low_v": native_levels[0] * model.LSB_V,
        "full_scale_high_v": native_levels[-1] * model.LSB_V,
    }


def main():
    def compute():
        folder, header, netlist, pdk_root = spice.environment()
        root = Path.cwd()
        logs = spice.run(folder, blocks.decks(root, header, netlist, pdk_root))
        converter = blocks.converter(logs, blocks.temperature())
        seed = blocks.seed()

        # position runs on nominal devices only; a mismatch sample takes the positions at the
        # spread limit, since repeating the runs for every sample would cost more than the rest
        # of the sign-off
        if seed == 0:
            flips, thresholds_v, runs = position_runs.measure(
                Path(folder) / "positions", header, netlist, pdk_root, root,
                model.predicted_flips(converter))
            converter = model.with_positions(converter, flips)
            extra = position_figures(converter, thresholds_v, blocks.volts_per_lsb(logs))
            extra["position_runs"] = runs
        else:
            converter = replace(converter, offsets=limit_offsets())
            extra = {}
        return {**figures(converter, seed, folder), **extra}

    return report("model", compute)


if __name__ == "__main__":
    sys.exit(main())
