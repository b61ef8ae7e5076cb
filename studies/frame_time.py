"""The converter with every drawn cell extracted beside the converter with the DAC alone extracted.

python3 studies/frame_time.py OUT [CORNER [BENCH]]

Two copies of the tree run BENCH (default dc_codes) at CORNER (default tt) at the same time by
`signoff sim`: one as committed, and one whose signoff/lepdithersar.toml keeps the layout of the
DAC alone, so that the other cells are simulated from their schematics. Each prints its codes,
its CPU time and the CPU time of one frame.
"""

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import fixture_settings  # noqa: E402
from lepdithersar.cputime import benches  # noqa: E402

CONFIG = Path("signoff/lepdithersar.toml")
BUILT = ("build/layout/dac.gds", "build/layout/nonoverlap.gds", "build/layout/sampler.gds",
         "build/layout/comparator_strongarm.gds", "build/layout/comparator_latch.gds",
         "build/rtl/sar_logic.vvp")

# clocks a bench simulates, over the 14 clocks of a frame
FRAMES = {"dc_codes": 127.2 / 14}


def dac_alone(text):
    """The configuration with the layout of every cell but the DAC left out."""
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    kept = []
    for block in blocks:
        if block.startswith("[[cell]]") and not re.search(r'(?m)^name = "dac"$', block):
            block = re.sub(r'(?m)^(layout|parasitics) = .*\n', "", block)
        kept.append(block)
    return "".join(kept)


def main(argv=sys.argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[1]).resolve()
    corner = argv[2] if len(argv) > 2 else "tt"
    bench = argv[3] if len(argv) > 3 else "dc_codes"
    fixture_settings.BUILT = BUILT
    for netlist in ("extracted", "dac_alone"):
        place = fixture_settings.tree(out, "present")
        target = out / netlist / "tree"
        if target.exists():
            shutil.rmtree(target)
        target.parent.mkdir(parents=True, exist_ok=True)
        place.rename(target)
        if netlist == "dac_alone":
            (target / CONFIG).write_text(dac_alone((target / CONFIG).read_text()))

    with ThreadPoolExecutor(max_workers=2) as pool:
        done = dict(zip(("extracted", "dac_alone"),
                        pool.map(lambda netlist: fixture_settings.simulate(out, netlist, corner, bench),
                                 ("extracted", "dac_alone"))))

    failed = 0
    for netlist, (folder, status) in done.items():
        try:
            read = fixture_settings.codes(folder, bench, corner)
            (found,) = benches(folder / "spec")
        except (OSError, ValueError) as error:
            print(f"{bench} {corner} {netlist}: no result ({error}), sim status {status}")
            failed += 1
            continue
        frames = FRAMES.get(bench)
        per_frame = f", {found.seconds / frames:.1f} s a frame" if frames else ""
        words = " ".join(str(read[name]) for name in read)
        print(f"{bench} {corner} {netlist}: {found.seconds:.0f} s{per_frame}: {words}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
