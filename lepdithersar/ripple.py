"""Supply-ripple bench: the quiet supply and two ripple phases, one run each."""

import sys
from pathlib import Path

from . import conversion, spice
from .runlog import RunLogError, codes, read_values, report

INPUTS = 8
RIPPLE_PP_V = 0.05

# name, ripple peak to peak, first rising edge in clocks
# phase 1 puts an edge at the sample (phi_s falls), phase 2 one at the first decision
CONDITIONS = (
    ("quiet", 0.0, 0.5),
    ("ripple1", RIPPLE_PP_V, 0.5),
    ("ripple2", RIPPLE_PP_V, 1.0),
)


def deck(name, ripple_pp, ripple_start, root, header, netlist, pdk_root):
    return spice.converter_deck(
        f"lepdithersar supply ripple, {name}", header, netlist, pdk_root, root,
        [f".param ripple_pp={ripple_pp:g} ripple_start={ripple_start:g}",
         f".include {root}/benches/supply_ripple.spice"])


def figures(logs):
    """Codes and shifts from the three run logs, keyed by condition name."""
    found = {}
    for name, ripple_pp, _ in CONDITIONS:
        if name not in logs:
            raise RunLogError(f"no run log for {name}")
        values = read_values(logs[name])
        found[name] = codes(values, "code", INPUTS, 1023)
        if "ripple_pp_mv" not in values:
            raise RunLogError(f"ripple_pp_mv missing from the {name} run")
        seen = values["ripple_pp_mv"] / 1000
        if abs(seen - ripple_pp) > 0.1 * RIPPLE_PP_V:
            raise RunLogError(f"{name} ran with {seen * 1000:g} mV of ripple, not {ripple_pp * 1000:g} mV")
    result = {}
    for name, _, _ in CONDITIONS:
        for index, code in enumerate(found[name], start=1):
            result[f"{name}_{index}"] = code
    phases = [found[name] for name, _, _ in CONDITIONS[1:]]
    result.update(conversion.ripple_figures(found["quiet"], phases))
    return result


def main():
    def compute():
        folder, header, netlist, pdk_root = spice.environment()
        root = Path.cwd()
        texts = {name: deck(name, pp, start, root, header, netlist, pdk_root)
                 for name, pp, start in CONDITIONS}
        return figures(spice.run(folder, texts))

    return report("supply_ripple", compute)


if __name__ == "__main__":
    sys.exit(main())
