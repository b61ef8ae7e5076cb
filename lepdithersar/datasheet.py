"""Write doc/datasheet.rst and the README's results table from a sign-off run's values and logs.

python3 -m lepdithersar.datasheet RUN "what the run was" [OUTPUT]
RUN is the folder of `signoff run signoff/lepdithersar.toml` (build/signoff/lepdithersar).
"""

import csv
import functools
import math
import re
import sys
import tomllib
from pathlib import Path

from .runlog import read_values

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "lepdithersar.limits.toml", ROOT / "signoff" / "lepdithersar.toml")
TEMPLATE = ROOT / "doc" / "datasheet.in.rst"

CONFIG = ROOT / "signoff" / "lepdithersar.toml"
README = ROOT / "README.md"
README_START = "<!-- results table, written by python3 -m lepdithersar.datasheet -->"
README_END = "<!-- end of the results table -->"
SOURCES = {
    "logic": "RTL and netlist in Icarus",
    "flow": "routed logic, OpenROAD",
}

# where the benches that run once take their figures, in place of the corner the run names
PLACES = {
    "logic": "once, in Icarus",
    "flow": "slow and fast corners of the flow",
    "dac_coupling": "once, on the extraction",
}

DECISIONS_PER_SAMPLE = 10
SAMPLE_RATE_HZ = 100e3

# drawn cells and how many of each the core holds
DRAWN_COPIES = {"dac": 1, "sampler": 2, "nonoverlap": 1, "comparator_strongarm": 1, "comparator_latch": 1}


class DatasheetError(ValueError):
    pass


def rows_of(configs=CONFIGS):
    rows = {}
    for path in configs:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def single_benches(configs=CONFIGS):
    """Benches with no_corners, which run once."""
    names = set()
    for path in configs:
        for bench in tomllib.loads(Path(path).read_text()).get("bench", []):
            if "no_corners" in bench:
                names.add(bench["name"])
    return names


def read_values_csv(path):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise DatasheetError(f"{path}: not a values table")
    values = {}
    for line in table:
        try:
            value = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {line['row']} at {line['where']} has no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: row {line['row']} at {line['where']} is {line['value']}")
        values.setdefault(line["row"], []).append((line["where"], value))
    return values


def margin(row, value):
    """Distance inside the nearer limit, negative when it is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(distances)


def worst(row, readings):
    """The reading with the least margin; the first of equal ones."""
    if not readings:
        raise DatasheetError(f"row {row['name']} has no value")
    return min(readings, key=lambda reading: margin(row, reading[1]))


def included_files(path, seen=None):
    """A deck and every file it includes by a path of its own."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen or not path.exists():
        return seen
    seen.add(path)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("$"):
            included_files(path.parent / words[1], seen)
    return seen


@functools.lru_cache
def configuration(path):
    return tomllib.loads(Path(path).read_text())


def bench_cells(bench, config=CONFIG):
    """The library cells that a bench simulates: those its deck defines by include, or its list."""
    data = configuration(config)
    library = data["library"]["cells"]
    entries = {entry["name"]: entry for entry in data.get("bench", [])}
    if bench not in entries:
        raise DatasheetError(f"bench {bench} is not in {config}")
    entry = entries[bench]
    if "command" in entry:
        listed = entry.get("cell", [])
        return [listed] if isinstance(listed, str) else list(listed)
    defined = set()
    for path in included_files(ROOT / entry["deck"]):
        defined.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    return [cell for cell in library if cell in defined]


def drawn_cells(config=CONFIG):
    data = configuration(config)
    return {entry["name"] for entry in data.get("cell", []) if entry.get("layout")}


def netlist_text(cells, drawn):
    """extracted where every cell of the bench is drawn, else the cells on each side."""
    if not cells:
        return "no cell of the core"
    schematic = [cell for cell in cells if cell not in drawn]
    if not schematic:
        return "extracted"
    extracted = [cell for cell in cells if cell in drawn]
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"


def source(row, config=CONFIG):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    text = netlist_text(bench_cells(bench, config), drawn_cells(config))
    if bench == "model":
        return f"model, block runs {text}"
    return text


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def number(value, digits=4):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def place(row, where, count, single):
    bench = row["figure"].split(".")[0]
    if bench in single:
        if bench not in PLACES:
            raise DatasheetError(f"bench {bench} runs once and has no place")
        where = PLACES[bench]
    return f"{where}, worst of {count}" if count > 1 else where


def status_text(row, spare):
    status = "met" if spare >= 0 else "missed"
    return f"{status} (stretch)" if row.get("stretch") else status


def unmeasured(row, values):
    """A stretch row may lack a value and is then shown so; any other row must have one."""
    if row["name"] in values:
        return False
    if row.get("stretch"):
        return True
    raise DatasheetError(f"row {row['name']} has no value in the run")


def figure_table(rows, values, single):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Figure",
        "     - Source",
        "     - Worst",
        "     - At",
        "     - Limit",
        "     - Margin",
        "     - Status",
    ]
    for name, row in rows.items():
        if unmeasured(row, values):
            lines += [f"   * - {name}", f"     - {row['figure']}", f"     - {source(row)}", "     - none",
                      "     -", f"     - {limit_text(row)}", "     -", "     - not measured (stretch)"]
            continue
        where, value = worst(row, values[name])
        spare = margin(row, value)
        status = status_text(row, spare)
        lines += [
            f"   * - {name}",
            f"     - {row['figure']}",
            f"     - {source(row)}",
            f"     - {number(value)}",
            f"     - {place(row, where, len(values[name]), single)}",
            f"     - {limit_text(row)}",
            f"     - {number(spare, 3)}",
            f"     - {status}",
        ]
    return "\n".join(lines)


def bench_values(run, bench, corner="tt"):
    folder = Path(run) / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (folder / name).exists():
            return read_values((folder / name).read_text())
    raise DatasheetError(f"no log of {bench} at {corner} in {run}")


def readme_table(rows, values, single):
    lines = ["| Row | Worst | At | Limit | Status | Netlist |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if unmeasured(row, values):
            lines.append(f"| {name} | none | | {limit_text(row)} | not measured (stretch) | {source(row)} |")
            continue
        where, value = worst(row, values[name])
        status = status_text(row, margin(row, value))
        lines.append(f"| {name} | {number(value)} | {place(row, where, len(values[name]), single)} "
                     f"| {limit_text(row)} | {status} | {source(row)} |")
    return "\n".join(lines)


def write_readme(table, description, path=README):
    text = Path(path).read_text()
    if README_START not in text or README_END not in text:
        raise DatasheetError(f"{path} has no results table markers")
    head, rest = text.split(README_START, 1)
    _, tail = rest.split(README_END, 1)
    Path(path).write_text(f"{head}{README_START}\n{description}\n\n{table}\n{README_END}{tail}")


def power_table(run):
    power = bench_values(run, "power")
    comparator = bench_values(run, "comparator_delay")
    for name, found in (("supply_uw", power), ("reference_uw", power), ("energy_pj", comparator)):
        if name not in found:
            raise DatasheetError(f"{name} missing from the run")
    comparator_uw = comparator["energy_pj"] * DECISIONS_PER_SAMPLE * SAMPLE_RATE_HZ * 1e-6
    rest = power["supply_uw"] - comparator_uw
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Part",
        "     - Power (uW)",
        "     - From",
        "   * - DAC reference charge",
        f"     - {power['reference_uw']:.2f}",
        "     - power, vref",
        "   * - comparator and SR latch",
        f"     - {comparator_uw:.2f}",
        f"     - comparator_delay, energy_pj = {comparator['energy_pj']:.3g} times {DECISIONS_PER_SAMPLE} decisions",
        "   * - phase generator, samplers, DAC drivers and leakage",
        f"     - {rest:.2f}",
        "     - power, vdda, less the comparator",
        "   * - total analog",
        f"     - {power['supply_uw'] + power['reference_uw']:.2f}",
        "     - power, analog_power_uw",
    ]
    return "\n".join(lines)


def walden_fj(power_uw, enob, rate_hz):
    """Walden figure of merit, P / (2^ENOB fs), in fJ per conversion step."""
    return power_uw * 1e-6 / (2 ** enob * rate_hz) * 1e15


def walden_table(run):
    power = bench_values(run, "power")
    model = bench_values(run, "model")
    for name, found in (("analog_power_uw", power), ("native_enob", model), ("extended_enob", model)):
        if name not in found:
            raise DatasheetError(f"{name} missing from the run")
    modes = (("native", "native_enob", SAMPLE_RATE_HZ), ("extended", "extended_enob", SAMPLE_RATE_HZ / 4))
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Mode",
        "     - ENOB (bit)",
        "     - Rate (kS/s)",
        "     - Figure of merit (fJ per step)",
    ]
    for mode, name, rate in modes:
        lines += [
            f"   * - {mode}",
            f"     - {model[name]:.2f}",
            f"     - {rate / 1e3:g}",
            f"     - {walden_fj(power['analog_power_uw'], model[name], rate):.1f}",
        ]
    return "\n".join(lines)


def flow_area_um2(run):
    found = bench_values(run, "flow")
    if "die_area_um2" not in found:
        raise DatasheetError("die_area_um2 missing from the flow's log")
    return found["die_area_um2"]


def cell_size_um(cell, gds=None):
    import gdstk

    gds = gds or ROOT / "build" / "layout" / f"{cell}.gds"
    library = gdstk.read_gds(str(gds))
    cells = [top for top in library.top_level() if top.name == cell]
    if not cells:
        raise DatasheetError(f"{gds}: no top cell {cell}")
    (x1, y1), (x2, y2) = cells[0].bounding_box()
    return x2 - x1, y2 - y1


def area_table(run):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Area (um2)",
        "     - From",
    ]
    total = 0
    for cell, copies in DRAWN_COPIES.items():
        width, height = cell_size_um(cell)
        area = copies * width * height
        total += area
        lines += [f"   * - {cell}" + (f", {copies} copies" if copies > 1 else ""),
                  f"     - {area:,.0f}",
                  f"     - drawn, {width:.1f} um x {height:.1f} um"]
    logic = flow_area_um2(run)
    total += logic
    lines += ["   * - sar_logic", f"     - {logic:,.0f}", "     - die of the routed flow"]
    lines += ["   * - total of the blocks", f"     - {total:,.0f}", "     - before the core is assembled"]
    return "\n".join(lines)


def older_card_text(run):
    """The worst native SNDR of the model's runs with the older card's unit spread added."""
    logs = sorted((Path(run) / "spec" / "model").glob("*/command.log"))
    readings = []
    for log in logs:
        found = read_values(log.read_text())
        if "native_sndr_older_card_db" in found and "native_sndr_db" in found:
            readings.append((found["native_sndr_older_card_db"], found["native_sndr_db"], log.parent.name))
    if not readings:
        raise DatasheetError("no model run with the older card's figure")
    older, signed_off, where = min(readings)
    return (f"{older:.1f} dB at {where} (the worst of {len(readings)} model runs, each the worst of ten draws),"
            f" where the same run reads {signed_off:.1f} dB with the sign-off's models")


def main(run, description, output=ROOT / "doc" / "datasheet.rst", readme=README):
    run = Path(run)
    rows = rows_of()
    values = read_values_csv(run / "spec" / "values.csv")
    single = single_benches()
    write_readme(readme_table(rows, values, single), description, readme)
    text = TEMPLATE.read_text()
    for key, content in (("figures", figure_table(rows, values, single)), ("power", power_table(run)),
                         ("walden", walden_table(run)),
                         ("area", area_table(run)), ("older_card", older_card_text(run)),
                         ("run", description)):
        marker = "{" + key + "}"
        if marker not in text:
            raise DatasheetError(f"the template has no {marker}")
        text = text.replace(marker, content)
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
