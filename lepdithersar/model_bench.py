"""Model bench: block runs, then DNL, INL and SNDR of both modes from the model."""

import itertools
import json
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from . import blocks, model, position_runs, positions, spice
from .runlog import report

OLDER_CARD_DRAWS = 10

# the limit of threshold_spread, which holds the nominal positions at every corner
SPREAD_LIMIT_LSB = 1 / 16


# positions whose offsets decision_offset() takes together
POSITION_GROUPS = (
    ("first_after_low", "first_after_high"),
    ("first_dither",),
    ("second_up", "third_up", "last_kept"),
    ("second_down", "third_down", "last_cleared"),
)
FIXED_SIGNS = (1, -1, 1, -1)

# figures that the position offsets move, by the end at which they are worse
LOWEST_WORST = ("native_sndr_db", "extended_sndr_db", "native_enob", "extended_enob",
                "native_sndr_older_card_db")
HIGHEST_WORST = ("native_dnl_lsb", "native_inl_lsb", "extended_dnl_lsb13", "extended_inl_lsb13")


def limit_offsets(signs=FIXED_SIGNS):
    """Position offsets half the spread limit either way, one sign for each of POSITION_GROUPS.

    The fixed signs hold kept against cleared, and decision 1 of the first pass against decision 1
    of a dither pass.
    """
    sign = {name: value for group, value in zip(POSITION_GROUPS, signs) for name in group}
    return tuple(SPREAD_LIMIT_LSB / 2 * sign[name] for name in model.POSITION_NAMES)


def limit_patterns():
    """Offsets of every sign pattern of the groups that spans the spread limit, the fixed one first.

    decision_offset() tells four offsets apart: decision 1 of the first pass (the mean of
    first_after_low and first_after_high), decision 1 of a dither pass, and the decisions after a
    kept and after a cleared bit. Each group sits at +1/32 or -1/32 LSB, and the two patterns of
    one sign throughout are left out, since a common offset spreads nothing and acts as a shift of
    the comparator's threshold. That leaves 14 patterns.
    """
    every = itertools.product((1, -1), repeat=len(POSITION_GROUPS))
    others = [signs for signs in every if len(set(signs)) == 2 and signs != FIXED_SIGNS]
    return [limit_offsets(signs) for signs in [FIXED_SIGNS] + others]


def worst_of_patterns(converter, measure):
    """Each figure of measure(converter) at its worst over the limit patterns.

    SNDR and ENOB take the lowest reading and DNL and INL the highest. Any other figure is the
    fixed pattern's.
    """
    readings = [measure(replace(converter, offsets=offsets)) for offsets in limit_patterns()]
    worst = dict(readings[0])
    for name in worst:
        values = [reading[name] for reading in readings]
        if name in LOWEST_WORST:
            worst[name] = min(values)
        elif name in HIGHEST_WORST:
            worst[name] = max(values)
    return worst


def position_figures(converter, thresholds_v, volts_per_lsb):
    """Each position's offset in the model, and the spread of the comparator's thresholds."""
    offsets = dict(zip(model.POSITION_NAMES, converter.offsets))
    figures = {f"offset_{name}_lsb": value for name, value in offsets.items()}
    figures["offset_spread_lsb"] = max(offsets.values()) - min(offsets.values())
    thresholds = [thresholds_v[name] / volts_per_lsb for name in model.POSITION_NAMES]
    figures.update({f"threshold_{name}_lsb": value
                    for name, value in zip(model.POSITION_NAMES, thresholds)})
    figures["threshold_spread_lsb"] = max(thresholds) - min(thresholds)
    fitted = positions.fitted_terms(dict(zip(model.POSITION_NAMES, thresholds)))
    figures.update({f"fitted_{name}_lsb": value for name, value in fitted.items()})
    return figures


def kick_figures(areas):
    """Kick area of every position, and of the decisions that resolve 511 and 512 in extended
    mode: the last decision after kept bits and the first of a dither pass."""
    figures = {f"kick_area_{name}_mv_ns": value for name, value in areas.items()}
    figures["kick_area_511_mv_ns"] = areas["last_kept"]
    figures["kick_area_512_mv_ns"] = areas["first_dither"]
    figures["kick_area_split_mv_ns"] = areas["last_kept"] - areas["first_dither"]
    return figures


def write_parameters(converter, folder):
    """The converter's parameters, for the longer records and the plots (make records)."""
    parameters = {name: np.asarray(value).tolist() for name, value in asdict(converter).items()}
    (folder / "converter.json").write_text(json.dumps(parameters, indent=1) + "\n")


def figures(converter, seed):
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

        # position runs on nominal devices only; a mismatch sample takes the worst sign pattern of
        # offsets at the spread limit, since repeating the runs for every sample would cost more
        # than the rest of the sign-off
        if seed == 0:
            flips, thresholds_v, areas, runs = position_runs.measure(
                Path(folder) / "positions", header, netlist, pdk_root, root,
                model.predicted_flips(converter))
            converter = model.with_positions(converter, flips)
            extra = position_figures(converter, thresholds_v, blocks.volts_per_lsb(logs))
            extra.update(kick_figures(areas))
            extra["position_runs"] = runs
            result = {**figures(converter, seed), **extra}
        else:
            converter = replace(converter, offsets=limit_offsets())
            result = worst_of_patterns(converter, lambda pattern: figures(pattern, seed))
        write_parameters(converter, Path(folder))
        return result

    return report("model", compute)


if __name__ == "__main__":
    sys.exit(main())
