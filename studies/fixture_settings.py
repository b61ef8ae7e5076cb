"""Converter benches under other solver settings of the converter fixture, side by side.

python3 studies/fixture_settings.py OUT SETTING[,SETTING..] CORNER[,CORNER..] BENCH [BENCH..]

Each setting gets a copy of the tree in OUT/SETTING/tree whose benches/adc_circuit.spice carries
that setting's options line, and each bench runs there by `signoff sim` at one corner. As many
sims run at once as the machine has cores, and each runs one ngspice at a time. The codes that
every run read and its CPU time are printed, and a code that differs from the reference's is
marked.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lepdithersar.cputime import benches  # noqa: E402
from lepdithersar.runlog import read_values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = Path("benches/adc_circuit.spice")
OPTIONS = re.compile(r"^\.options klu .*$", re.M)
BUILT = ("build/layout/dac.gds", "build/rtl/sar_logic.vvp")

PRESENT = "klu reltol=5e-5 vntol=1e-7 abstol=1e-13"
SETTINGS = {
    "present": PRESENT,
    "reference": "klu reltol=5e-6 vntol=1e-8 abstol=1e-14",
    "xtrtol7": PRESENT + " xtrtol=7",
    "chgtol1e16": PRESENT + " chgtol=1e-16",
    "xtrtol7_chgtol1e16": PRESENT + " xtrtol=7 chgtol=1e-16",
    "xtrtol7_chgtol3e16": PRESENT + " xtrtol=7 chgtol=3e-16",
    "xtrtol7_chgtol1e15": PRESENT + " xtrtol=7 chgtol=1e-15",
    "bypass": PRESENT + " bypass=1",
    "reltol1e4": "klu reltol=1e-4 vntol=1e-7 abstol=1e-13",
}

# the outputs of each bench that hold a code
CODES = {
    "dc_codes": re.compile(r"^code_\d+$"),
    "extended_carry": re.compile(r"^code_\d+$"),
    "extended_step": re.compile(r"^(native|extended)_\d$"),
    "supply_ripple": re.compile(r"^(quiet|ripple\d)_\d+$"),
}


def tree(out, setting):
    """A copy of the work tree with the setting's options line, and the built layout and logic."""
    place = out / setting / "tree"
    if place.exists():
        shutil.rmtree(place)
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\n")
    for name in filter(None, listed):
        if (ROOT / name).is_file():
            (place / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, place / name)
    for name in BUILT:
        (place / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, place / name)
    (place / FIXTURE).write_text(with_options((place / FIXTURE).read_text(), setting))
    return place


def with_options(text, setting):
    """The fixture's text with the setting's options line in place of its own."""
    if len(OPTIONS.findall(text)) != 1:
        raise ValueError(f"{FIXTURE}: one .options klu line expected")
    return OPTIONS.sub(f".options {SETTINGS[setting]}", text)


def simulate(out, setting, corner, bench):
    folder = out / setting / f"{bench}_{corner}"
    with open(out / setting / f"{bench}_{corner}.log", "w") as log:
        status = subprocess.run(
            ["signoff", "sim", "signoff/lepdithersar.toml", bench, "--corner", corner,
             "--samples", "0", "-j", "1", "--out", str(folder)],
            cwd=out / setting / "tree", stdout=log, stderr=subprocess.STDOUT).returncode
    return folder, status


def codes(folder, bench, corner):
    place = folder / "spec" / bench / corner
    log = place / "command.log" if (place / "command.log").exists() else place / "run.log"
    values = read_values(log.read_text(errors="replace"))
    found = {name: int(value) for name, value in values.items() if CODES[bench].match(name)}
    if not found:
        raise ValueError(f"{log}: no codes")
    return found


def main(argv=sys.argv):
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1]).resolve()
    settings = argv[2].split(",")
    corners = argv[3].split(",")
    bench_names = argv[4:]
    for setting in settings:
        if setting not in SETTINGS:
            print(f"no setting {setting}", file=sys.stderr)
            return 2
        tree(out, setting)

    jobs = [(setting, corner, bench) for bench in bench_names for corner in corners
            for setting in settings]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        done = dict(zip(jobs, pool.map(lambda job: simulate(out, *job), jobs)))

    failed = 0
    for bench in bench_names:
        for corner in corners:
            reference = None
            for setting in settings:
                folder, status = done[(setting, corner, bench)]
                try:
                    read = codes(folder, bench, corner)
                    (found,) = benches(folder / "spec")
                except (OSError, ValueError) as error:
                    print(f"{bench} {corner} {setting}: no result ({error}), sim status {status}")
                    failed += 1
                    continue
                if reference is None:
                    reference = read
                differ = [name for name in read if read[name] != reference.get(name)]
                words = " ".join(f"{read[name]}{'*' if name in differ else ''}" for name in read)
                print(f"{bench} {corner} {setting}: {found.seconds:.0f} s, "
                      f"{len(differ)} differ from {settings[0]}: {words}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
