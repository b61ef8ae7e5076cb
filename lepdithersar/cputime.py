"""CPU time of a sign-off run, bench by bench and fault by fault.

python3 -m lepdithersar.cputime FOLDER
FOLDER is the output of `signoff run` or `signoff sim` (build/signoff/lepdithersar).
"""

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

DECK = re.compile(r"^ngspice cpu time (\S+) s\s*$", re.M)
COMMAND = re.compile(r"^command cpu time (\S+) s\s*$", re.M)
SAMPLE = re.compile(r"_sample_\d+$")
SETTING = re.compile(r"_[A-Za-z]\w*_-?\d[\d.]*(?:e-?\d+)?$")


class CpuTimeError(ValueError):
    pass


@dataclass
class Bench:
    name: str
    places: list = field(default_factory=list)
    seconds: float = 0.0
    # ngspice runs inside another bench's places, kept on a line of their own
    inner: bool = False
    inner_runs: int = 0

    def run_count(self):
        return self.inner_runs if self.inner else len(self.places)

    def where(self):
        samples = sum(1 for place in self.places if SAMPLE.search(place))
        settings = sum(1 for place in self.places if not SAMPLE.search(place) and SETTING.search(place))
        corners = len(self.places) - samples - settings
        parts = [(corners, "corner"), (samples, "sample"), (settings, "setting")]
        return ", ".join(f"{count} {noun}{'s' if count > 1 else ''}" for count, noun in parts if count)


def seconds_in(log, pattern):
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CpuTimeError(f"{log}: {error}") from None
    found = pattern.findall(text)
    if len(found) != 1:
        raise CpuTimeError(f"{log}: {len(found)} cpu time lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise CpuTimeError(f"{log}: cpu time {found[0]} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CpuTimeError(f"{log}: cpu time {found[0]}")
    return value


def run_seconds(place):
    """One corner, sample or setting: the command's total, or the deck's ngspice and its post script."""
    if (place / "command.log").exists():
        return seconds_in(place / "command.log", COMMAND)
    if not (place / "run.log").exists():
        raise CpuTimeError(f"{place}: neither run.log nor command.log")
    total = seconds_in(place / "run.log", DECK)
    if (place / "post.log").exists():
        total += seconds_in(place / "post.log", COMMAND)
    return total


def position_seconds(place):
    """The ngspice runs in a command's positions folder, which get a line of their own."""
    logs = sorted((place / "positions").glob("*/run.log"))
    if not logs:
        raise CpuTimeError(f"{place / 'positions'}: no position run")
    return sum(seconds_in(log, DECK) for log in logs), len(logs)


def benches(spec):
    if not spec.is_dir():
        raise CpuTimeError(f"{spec}: no such folder")
    found = []
    for folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        bench = Bench(folder.name)
        positions = Bench(f"{folder.name} position runs", inner=True)
        for place in sorted(path for path in folder.iterdir() if path.is_dir()):
            seconds = run_seconds(place)
            bench.places.append(place.name)
            if (place / "positions").is_dir():
                apart, count = position_seconds(place)
                if apart > seconds:
                    raise CpuTimeError(f"{place}: position runs took {apart:g} s, "
                                       f"more than the command's {seconds:g} s")
                positions.places.append(place.name)
                positions.seconds += apart
                positions.inner_runs += count
                seconds -= apart
            bench.seconds += seconds
        if not bench.places:
            raise CpuTimeError(f"{folder}: no run")
        found.append(bench)
        if positions.places:
            found.append(positions)
    if not found:
        raise CpuTimeError(f"{spec}: no bench")
    return found


def faults(run):
    """Each planted fault's rerun, by its folder name."""
    folder = run / "faults"
    if not folder.exists():
        return {}
    return {fault.name: benches(fault / "run" / "spec")
            for fault in sorted(path for path in folder.iterdir() if path.is_dir())}


def runs(found):
    return sum(len(bench.places) for bench in found if not bench.inner)


def share(seconds, total):
    return f"{100 * seconds / total:.1f} %"


def table(run):
    run = Path(run)
    spec = sorted(benches(run / "spec"), key=lambda bench: (-bench.seconds, bench.name))
    reruns = faults(run)
    spec_total = sum(bench.seconds for bench in spec)
    fault_total = sum(bench.seconds for found in reruns.values() for bench in found)
    total = spec_total + fault_total
    if total <= 0:
        raise CpuTimeError(f"{run}: no cpu time at all")

    lines = ["| Bench | Where | Runs | CPU (s) | Share |", "|---|---|---|---|---|"]
    for bench in spec:
        lines.append(f"| {bench.name} | {bench.where()} | {bench.run_count()} | {bench.seconds:.1f} "
                     f"| {share(bench.seconds, total)} |")
    lines.append(f"| benches | | {runs(spec)} | {spec_total:.1f} "
                 f"| {share(spec_total, total)} |")

    if reruns:
        lines += ["", "| Fault | Bench | Where | Runs | CPU (s) | Share |", "|---|---|---|---|---|---|"]
        for fault, found in reruns.items():
            for bench in found:
                lines.append(f"| {fault} | {bench.name} | {bench.where()} | {bench.run_count()} "
                             f"| {bench.seconds:.1f} | {share(bench.seconds, total)} |")
        lines.append(f"| faults | | | {sum(runs(found) for found in reruns.values())} "
                     f"| {fault_total:.1f} | {share(fault_total, total)} |")

    lines += ["", f"Total {total:.1f} s of CPU in simulations."]
    return "\n".join(lines)


def main(argv=sys.argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except CpuTimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
