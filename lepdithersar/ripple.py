"""Supply-ripple bench: the quiet supply and two ripple phases, run side by side."""

import os
import subprocess
import sys
from pathlib import Path

from . import conversion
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
    kit_cells = f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    logic = f"{root}/build/rtl/sar_logic.vvp"
    return "\n".join([
        f"lepdithersar supply ripple, {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/cells/lepdithersar.spice",
        f".include {kit_cells}",
        f'.model sar_logic d_cosim simulation="ivlng" sim_args=["{logic}"]',
        f".include {root}/benches/adc_circuit.spice",
        f".param ripple_pp={ripple_pp:g} ripple_start={ripple_start:g}",
        f".include {root}/benches/supply_ripple.spice",
        "",
    ])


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


def run(folder, texts):
    """Runs the decks at once, one ngspice each, and returns their logs."""
    runs = {}
    for name, text in texts.items():
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(text)
        log = open(place / "run.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    failed = []
    for name, (process, log) in runs.items():
        if process.wait() != 0:
            failed.append(name)
        log.close()
    if failed:
        raise RunLogError(f"ngspice failed in {', '.join(failed)}")
    return {name: (folder / name / "run.log").read_text() for name in texts}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk_root = os.environ["PDK_ROOT"]
    except KeyError as missing:
        print(f"supply_ripple: {missing} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    texts = {name: deck(name, pp, start, root, header, netlist, pdk_root)
             for name, pp, start in CONDITIONS}
    return report("supply_ripple", lambda: figures(run(folder, texts)))


if __name__ == "__main__":
    sys.exit(main())
