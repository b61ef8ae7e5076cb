"""Self-checking bench and reset test of rtl/sar_logic.sv against the model, on the RTL and its netlist.

python3 -m lepdithersar.logic works in $SIGNOFF_DIR, or in build/logic when that is not set.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model
from .runlog import print_cpu_time

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_logic.sv"
BENCH = ROOT / "tests" / "logic" / "sar_logic_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "sar_logic_reset_tb.sv"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

FRAME = 14
EXTENDED_FRAMES = 4
RESET_INSTANTS = 4 * FRAME + 2
SEED = 11
RANDOM_INPUTS = 40

# every input stays this far from a code edge of its own mode
EDGE_MARGIN = 1e-6

IDEAL = model.Converter()

# bit 9 heavy, bit 8 light, uneven dither weights, threshold moved with bit 9
UNEQUAL = model.Converter(
    bits=(512.25, 255.4) + tuple(float(2 ** bit) for bit in range(7, -1, -1)),
    dither=(0.508, 0.251, 0.127),
    threshold=512.25,
)

CARRIES = (1, 2, 4, 8, 16, 32, 64, 128, 256, 384, 512, 640, 768, 896, 960, 992, 1008, 1022, 1023)
CARRY_OFFSETS = (-3 / 16, -1 / 16, 1 / 16, 3 / 16)
FRACTION_CODES = (0, 3, 200, 511, 512, 845, 1023)
END_INPUTS = (-600.0, -520.0, -512.0625, -511.9375, 511.0625, 511.9375, 520.0, 600.0)

LINE = re.compile(r"^(\w+) = (\d+)$")
BENCH_COUNTS = ("samples", "done_pulses", "checks", "failures")
RESET_COUNTS = ("instants", "unknown_outputs")
LAST_LINE = "end of run"


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Dac:
    converter: model.Converter


@dataclass(frozen=True)
class Sample:
    mode: int
    held: float
    switch_clock: int = -1
    switch_mode: int = 0


@dataclass(frozen=True)
class Abort:
    mode: int
    held: float
    clocks: int


@dataclass(frozen=True)
class Plan:
    samples: int
    aborts: int
    frames: int

    @property
    def checks(self):
        # done timing and code of each sample, no done and no track in each reset, no track in
        # the first reset, the done count
        return 2 * self.samples + 2 * self.aborts + 2


def sample_clocks(mode):
    return FRAME * (EXTENDED_FRAMES if mode else 1)


# cases

def input_of(code, fraction):
    return code - model.MID_CODE + fraction


def both_modes(inputs):
    return [Sample(mode, held) for held in inputs for mode in (0, 1)]


def standard_cases(rng):
    fractions = [input_of(code, (k + 0.5) / 8) for code in FRACTION_CODES for k in range(8)]
    carries = [input_of(edge, offset) for edge in CARRIES for offset in CARRY_OFFSETS]
    randoms = rng.uniform(-520.0, 520.0, RANDOM_INPUTS)
    return (both_modes(fractions) + both_modes(carries) + both_modes(END_INPUTS)
            + [Sample(index % 2, float(held)) for index, held in enumerate(randoms)])


def timing_cases():
    events = []

    # done also when the code repeats
    events += [Sample(0, 100.3125)] * 3 + [Sample(1, -40.6875)] * 2

    # a mode change inside a sample waits for the next one
    for clock in (0, 6, 12):
        events += [Sample(0, 17.4375, clock, 1), Sample(1, 17.4375)]
    for clock in (0, 6, 13, 20, 34, 48, 54):
        events += [Sample(1, -233.8125, clock, 0), Sample(0, -233.8125)]

    # reset in the middle of a frame, then a whole sample
    events += [Abort(0, 55.5625, 7), Sample(0, -301.3125)]
    events += [Abort(1, -77.3125, 34), Sample(1, 402.6875)]
    events += [Abort(1, 300.1875, 1), Sample(0, 300.1875)]
    events += [Abort(1, 12.5625, 45), Sample(1, 12.5625)]
    events += [Abort(0, -0.4375, 0), Sample(1, -0.4375)]
    return events


def cases():
    rng = np.random.default_rng(SEED)
    events = [Dac(IDEAL)] + standard_cases(rng) + timing_cases()
    events += [Dac(UNEQUAL)] + standard_cases(rng) + timing_cases()
    return events


# vectors

def expected_code(converter, sample):
    convert = model.extended if sample.mode else model.native
    inputs = np.array([sample.held - EDGE_MARGIN, sample.held, sample.held + EDGE_MARGIN])
    codes = convert(converter, inputs)
    if codes[0] != codes[1] or codes[1] != codes[2]:
        raise LogicError(f"input {sample.held!r} lies on a code edge in mode {sample.mode}")
    return int(codes[1])


def number(value):
    value = float(value)
    if not np.isfinite(value):
        raise LogicError(f"{value} is not a number")
    return repr(value)


def vector_lines(events):
    """Lines of the vector file and the counts that the bench must report."""
    lines = ["# written by python3 -m lepdithersar.logic from lepdithersar/model.py"]
    converter = None
    samples = aborts = frames = 0
    for event in events:
        if isinstance(event, Dac):
            converter = event.converter
            weights = converter.bits + converter.dither + (converter.threshold,)
            lines.append("dac " + " ".join(number(weight) for weight in weights))
            continue
        if converter is None:
            raise LogicError("a sample comes before any DAC")
        if event.mode not in (0, 1):
            raise LogicError(f"mode {event.mode} is neither 0 nor 1")
        if isinstance(event, Sample):
            code = expected_code(converter, event)
            lines.append(f"sample {event.mode} {number(event.held)} {code} "
                         f"{event.switch_clock} {event.switch_mode}")
            samples += 1
            frames += sample_clocks(event.mode) // FRAME
        elif isinstance(event, Abort):
            if not 0 <= event.clocks < sample_clocks(event.mode) - 2:
                raise LogicError(f"a reset after {event.clocks} clocks would meet a done")
            lines.append(f"abort {event.mode} {number(event.held)} {event.clocks}")
            aborts += 1
        else:
            raise LogicError(f"unknown event {event!r}")
    if samples == 0:
        raise LogicError("no sample to check")
    return lines, Plan(samples, aborts, frames)


def write_vectors(path, events):
    lines, plan = vector_lines(events)
    Path(path).write_text("\n".join(lines) + "\n")
    return plan


# icarus output

def read_counts(text, names):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != LAST_LINE:
        raise LogicError("the simulation did not finish")
    counts, mismatches = {}, 0
    for line in lines[:-1]:
        if line.startswith("mismatch: "):
            mismatches += 1
            continue
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            raise LogicError(f"unexpected line in the simulation output: {line}")
        if match.group(1) in counts:
            raise LogicError(f"{match.group(1)} is printed twice")
        counts[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError(f"{', '.join(missing)} missing from the simulation output")
    return counts, mismatches


def read_bench(text, plan):
    """Failures of a bench run, once the run is shown to have made every check."""
    counts, mismatches = read_counts(text, BENCH_COUNTS)
    if counts["samples"] != plan.samples:
        raise LogicError(f"{counts['samples']} samples run, {plan.samples} expected")
    if counts["checks"] != plan.checks:
        raise LogicError(f"{counts['checks']} checks made, {plan.checks} expected")
    if counts["failures"] > counts["checks"] or mismatches != counts["failures"]:
        raise LogicError(f"{counts['failures']} failures reported with {mismatches} mismatch lines")
    return counts


def read_reset(text):
    counts, mismatches = read_counts(text, RESET_COUNTS)
    if mismatches:
        raise LogicError("mismatch lines in the reset test")
    if counts["instants"] != RESET_INSTANTS:
        raise LogicError(f"{counts['instants']} instants sampled, {RESET_INSTANTS} expected")
    return counts


# runs

def call(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-4:]
        raise LogicError(f"{command[0]} exited with {result.returncode}: {' | '.join(tail)}")
    return result.stdout


def synthesise(folder, kit):
    """Netlist of the logic on sky130_fd_sc_hd at tt, written by Yosys into the folder."""
    liberty = kit / LIBERTY
    if not liberty.is_file():
        raise LogicError(f"no Liberty file {liberty}")

    # lpflow cells serve designs with several power domains, and the flow's platform leaves them out too
    script = [
        "# written by python3 -m lepdithersar.logic",
        f"read_liberty -lib {liberty}",
        f"read_slang {RTL}",
        "synth -top sar_logic -flatten",
        f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
        f"abc -liberty {liberty} -dont_use *lpflow*",
        "opt_clean -purge",
        "check -assert",
        "write_verilog -noattr netlist.v",
    ]
    (folder / "synth.ys").write_text("\n".join(script) + "\n")
    call(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], folder)
    netlist = folder / "netlist.v"
    if not netlist.is_file():
        raise LogicError("Yosys wrote no netlist")
    return netlist


def simulate(folder, name, top, sources, defines, arguments):
    binary = folder / f"{name}.vvp"
    call(["iverilog", "-g2012", *defines, "-s", top, "-o", str(binary), *map(str, sources)], folder)
    text = call(["vvp", "-n", str(binary), *arguments], folder)
    (folder / f"{name}.log").write_text(text)
    return text


def run_design(folder, name, sources, defines, vectors, plan):
    bench = read_bench(
        simulate(folder, f"{name}_bench", "sar_logic_tb", [BENCH, *sources], defines,
                 [f"+vectors={vectors}"]),
        plan)
    unknown = 0
    for mode in (0, 1):
        text = simulate(folder, f"{name}_reset_mode{mode}", "sar_logic_reset_tb",
                        [RESET_BENCH, *sources], defines, [f"+mode={mode}"])
        unknown += read_reset(text)["unknown_outputs"]
    return bench, unknown


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT_CELLS

    vectors = folder / "vectors.txt"
    plan = write_vectors(vectors, cases())
    netlist = synthesise(folder, kit)

    # functional models of the kit's cells, one unit of delay in each
    designs = {
        "rtl": ([RTL], []),
        "netlist": ([netlist, kit / "verilog/primitives.v", kit / "verilog/sky130_fd_sc_hd.v"],
                    ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }
    summary, failures, unknown = [], 0, 0
    for name, (sources, defines) in designs.items():
        bench, unknown_bits = run_design(folder, name, sources, defines, vectors, plan)
        failures += bench["failures"]
        unknown += unknown_bits
        summary.append(f"{name}: {bench['samples']} samples in {plan.frames} frames, "
                       f"{bench['done_pulses']} done pulses, {bench['checks']} checks, "
                       f"{bench['failures']} failed, {unknown_bits} unknown output bits after reset")
    (folder / "summary.txt").write_text("\n".join(summary) + "\n")
    for line in summary:
        print(line, file=sys.stderr)
    return {"failures": failures, "unknown_outputs": unknown}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        try:
            figures = run(folder)
        except (OSError, LogicError, model.ModelError) as error:
            print(f"logic: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value}")
        return 0
    finally:
        print_cpu_time()


if __name__ == "__main__":
    sys.exit(main())
