"""Decks of the command benches, run in the sign-off's folder."""

import functools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .runlog import RunLogError


def environment():
    """Folder, header, netlist and kit root that the sign-off gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunLogError(f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["PDK_ROOT"])


def kit_cells(pdk_root):
    return f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def root_variable(root):
    """$ROOT for the bench files, which the sign-off fills in only in the decks that it runs."""
    # setcs keeps the case of the path, which set would lower
    return [".control", f'setcs ROOT = "{root}"', ".endc"]


@functools.lru_cache
def parent_cells():
    """The comparator over its two drawn leaves, which the sign-off's netlist does not hold."""
    path = Path(__file__).resolve().parent.parent / "cells" / "comparator.spice"
    found = re.search(r"^\.subckt comparator .*?^\.ends comparator$", path.read_text(), re.M | re.S)
    if not found:
        raise RunLogError(f"{path}: no subcircuit comparator")
    return found.group(0)


def block_deck(title, header, netlist, pdk_root, root, body):
    """A block's run: models, the listed cells, the kit's logic cells, then the body file."""
    return "\n".join([
        title,
        *root_variable(root),
        f".include {header}",
        f".include {netlist}",
        parent_cells(),
        f".include {kit_cells(pdk_root)}",
        f".include {body}",
        ".end",
        "",
    ])


def converter_deck(title, header, netlist, pdk_root, root, lines):
    """The whole converter with the logic in d_cosim, then the bench's own lines."""
    logic = f"{root}/build/rtl/sar_logic.vvp"
    return "\n".join([
        title,
        *root_variable(root),
        f".include {header}",
        f".include {netlist}",
        parent_cells(),
        f".include {root}/cells/lepdithersar.spice",
        f".include {kit_cells(pdk_root)}",
        f'.model sar_logic d_cosim simulation="ivlng" sim_args=["{logic}"]',
        f".include {root}/benches/adc_circuit.spice",
        *lines,
        "",
    ])


def run(folder, texts, decks=1):
    """Runs the decks, one ngspice each and at most decks at once, and returns their logs.

    A command bench holds one of the sign-off's jobs, and .ci/run gives the sign-off as many jobs
    as the machine has cores less the extra decks it allows a bench, so that every process of the
    run stays within the cores.
    """
    def one(name):
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(texts[name])
        with open(place / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        return status

    logs = {}
    if decks > 1:
        with ThreadPoolExecutor(max_workers=decks) as pool:
            statuses = dict(zip(texts, pool.map(one, texts)))
    else:
        statuses = {}
        for name in texts:
            statuses[name] = one(name)
            if statuses[name] != 0:
                break
    for name, status in statuses.items():
        if status != 0:
            raise RunLogError(f"ngspice failed in {name}")
        logs[name] = (Path(folder) / name / "run.log").read_text()
    return logs


def decks_at_once(variable):
    """How many decks a bench may run at once, from the environment; one when unset."""
    text = os.environ.get(variable, "1")
    if not text.isdigit() or int(text) < 1:
        raise RunLogError(f"{variable} = {text!r} is not a count")
    return int(text)
