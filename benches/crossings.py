"""Runs the listed benches over the grid of the specification's ranges and writes doc/crossings.md."""

import argparse
import csv
import itertools
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# GRID
PROCESSES = ["ss", "ff", "sf", "fs"]
SUPPLIES = [1.0, 1.32]
TEMPERATURES = [-40, 125]
PASSIVES = ["bcs", "wcs"]  # the kit's low-valued and high-valued res, cap and hbt

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:\.\.(\S+))?$")
ROW = re.compile(r"^row (\S+), ([a-z][^:]*?): (\S+)(?: (\S+))? \((.+?)\) at (\S+)"
                 r"(?:; (\d+) values? from \S+ to \S+(?:, (\d+) outside)?)?$")
LIMIT = re.compile(r"^at (least|most) (\S+)$")


def crossing_name(process, vdd, temp, passives):
    supply = f"{vdd:.2f}".rstrip("0").replace(".", "v")
    if supply.endswith("v"):
        supply += "0"
    temperature = f"m{-temp}" if temp < 0 else str(temp)
    return f"{process}_{supply}_{temperature}_{passives}"


CROSSINGS = [
    (crossing_name(process, vdd, temp, passives), process, vdd, temp, passives)
    for process, vdd, temp, passives in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)
]


def crossing_config(config):
    """A configuration that includes config and adds every crossing as a corner."""
    lines = [f'include = "{config}"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f'hbt = "{passives}"',
            "",
        ]
    return "\n".join(lines)


def read_config(config, root=None):
    """The benches and rows that config defines, through its includes, as two name-keyed dicts."""
    root = root or ROOT
    benches, rows = {}, {}
    pending = [config]
    seen = set()
    while pending:
        path = root / pending.pop()
        if path in seen:
            continue
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        rows.update({row["name"]: row for row in data.get("spec", [])})
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else list(include)
    return benches, rows


def binds_at_crossings(row):
    """Whether the specification holds a row at every corner, so that a miss here counts."""
    return "corners" not in row and "samples" not in row and not row.get("stretch", False)


def missing_benches(pairs, root=None):
    """A message for each pair whose configuration or bench does not exist."""
    problems = []
    for config, bench in pairs:
        try:
            names, _ = read_config(config, root)
        except (OSError, tomllib.TOMLDecodeError) as error:
            problems.append(f"{config}: {error}")
            continue
        if bench not in names:
            problems.append(f"{config} has no bench {bench}")
    return problems


def parse_output(text, bench, corners):
    """Figures or an error for each corner from what signoff sim prints.

    A line reads 'BENCH CORNER: name=value, ...' or 'BENCH CORNER: message'. A name printed more
    than once comes as 'name=least..greatest' and is kept as that pair. A corner without a line,
    or with a line that is not all figures, is a failure.
    """
    results = {corner: {"error": "no result printed"} for corner in corners}
    for line in text.splitlines():
        head, separator, rest = line.partition(": ")
        words = head.split()
        if not separator or len(words) != 2 or words[0] != bench or words[1] not in results:
            continue
        figures = {}
        for item in rest.split(", "):
            match = FIGURE.match(item.strip())
            if not match:
                figures = None
                break
            try:
                value = float(match.group(2))
                if match.group(3) is not None:
                    value = (value, float(match.group(3)))
                if not all(math.isfinite(part) for part in (value if isinstance(value, tuple) else (value,))):
                    raise ValueError(item)
                figures[match.group(1)] = value
            except ValueError:
                figures = None
                break
        if figures:
            results[words[1]] = {"figures": figures}
        else:
            results[words[1]] = {"error": rest.strip() or "empty result"}
    return results


def parse_rows(text):
    """signoff's verdict on each row that it judged: status, worst, unit, limit, where, outside."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise ValueError(f"unread row line: {line.strip()}")
        name, status, worst, unit, limit, where, count, outside = match.groups()
        if outside is not None:
            outside = int(outside)
        elif count is None and not status.startswith("met"):
            outside = 1
        else:
            outside = 0
        rows[name] = {"status": status, "worst": float(worst), "unit": unit or "", "limit": limit,
                      "where": where, "outside": outside}
    return rows


def read_values(path):
    """Every value of values.csv as row name to a list of (crossing, value)."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for record in reader:
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {record['row']} at {record['where']} is {record['value']}")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def beyond(value, limit):
    match = LIMIT.match(limit)
    if not match:
        raise ValueError(f"limit {limit!r} is neither 'at least' nor 'at most'")
    bound = float(match.group(2))
    return value < bound if match.group(1) == "least" else value > bound


def place_misses(rows, values):
    """Each missed row at each crossing where a value lies outside its limit, worst value first.

    signoff names only the worst crossing of a row and counts the values outside, so the count
    that this placement finds must equal signoff's, or the placement is not trusted.
    """
    misses = []
    for name, row in rows.items():
        if row["status"].startswith("met"):
            continue
        found = [(where, value) for where, value in values.get(name, []) if beyond(value, row["limit"])]
        if row["outside"] and len(found) != row["outside"]:
            raise ValueError(f"row {name}: signoff counts {row['outside']} values outside {row['limit']}, "
                             f"values.csv has {len(found)}")
        lowest = "least" in row["limit"]
        worst = {}
        for where, value in found:
            if where not in worst or (value < worst[where] if lowest else value > worst[where]):
                worst[where] = value
        for where, value in sorted(worst.items(), key=lambda item: item[1], reverse=not lowest):
            misses.append({"row": name, "status": row["status"], "crossing": where, "value": value,
                           "unit": row["unit"], "limit": row["limit"]})
        if not worst:
            misses.append({"row": name, "status": row["status"], "crossing": row["where"],
                           "value": row["worst"], "unit": row["unit"], "limit": row["limit"]})
    return misses


def judged_rows(table_md):
    """Lines of signoff's table.md for the rows that it judged, those with a worst value."""
    path = Path(table_md)
    if not path.is_file():
        return []
    judged = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[2]:
            judged.append(line.strip())
    return judged


def netlists(text):
    """What signoff sim says it simulated, from its closing line."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            return line[len("Not a sign-off."):].split(";")[0].strip()
    return ""


def run_pair(config, bench, out, jobs, schematic=False):
    """Figures at each crossing, signoff's judged table lines, and the misses of its rows."""
    corners = [crossing[0] for crossing in CROSSINGS]
    if not (ROOT / config).is_file():
        return {corner: {"error": f"configuration {config} is missing"} for corner in corners}, [], []
    generated = out / f"{Path(config).stem}.toml"
    generated.parent.mkdir(parents=True, exist_ok=True)
    generated.write_text(crossing_config(config))
    folder = out / f"{Path(config).stem}.{bench}"
    command = ["signoff", "sim", str(generated.relative_to(ROOT)), bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    if schematic:
        command.append("--schematic")
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = finished.stdout + finished.stderr
    (out / f"{Path(config).stem}.{bench}.log").write_text(text)
    results = parse_output(text, bench, corners)
    for result in results.values():
        result["netlists"] = netlists(text)
    if finished.returncode != 0 and all("figures" not in result for result in results.values()):
        message = " ".join(text.strip().splitlines()[-1:]) or f"signoff sim exited with {finished.returncode}"
        results = {corner: {"error": message} for corner in corners}
    try:
        rows = parse_rows(text)
        misses = place_misses(rows, read_values(folder / "spec" / "values.csv")) if rows else []
        _, specified = read_config(config)
        for miss in misses:
            miss["binds"] = binds_at_crossings(specified.get(miss["row"], {}))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        misses = [{"row": "?", "status": "unread", "crossing": "", "value": None, "unit": "",
                   "limit": str(error), "binds": True}]
    return results, judged_rows(folder / "spec" / "table.md"), misses


def number(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def failures(pairs):
    """Every failed run as (config, bench, crossing, message)."""
    return [(config, bench, corner, result["error"])
            for (config, bench), (results, _, _) in pairs.items()
            for corner, result in results.items() if "error" in result]


def miss_table(misses):
    lines = ["| Row | Bench | Crossing | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    for config, bench, miss in misses:
        figure = "" if miss["value"] is None else f"{miss['value']:.4g} {miss['unit']}".strip()
        lines.append(f"| {miss['row']} | {bench} ({config}) | {miss['crossing']} | {figure} | "
                     f"{miss['limit']} | {miss['status']} |")
    return lines


def markdown(pairs, run=""):
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (benches/crossings.py); do not edit. Every bench below ran once at",
        "each point of the grid that the specification's ranges allow, without mismatch samples. Failures",
        "are listed as they came.",
        "",
        "A crossing is named process, supply, temperature and passives, so ss_1v0_m40_wcs is slow silicon",
        "at 1.0 V and -40 C with the kit's high-valued resistors and capacitors (wcs), and bcs stands for",
        "the low-valued ones.",
        "",
        "| Axis | Values |",
        "|---|---|",
        f"| Process | {', '.join(PROCESSES)} |",
        f"| Supply (V) | {', '.join(str(vdd) for vdd in SUPPLIES)} |",
        f"| Temperature (C) | {', '.join(str(temp) for temp in TEMPERATURES)} |",
        f"| Passives (res, cap and hbt) | {', '.join(PASSIVES)} |",
    ]
    if run:
        lines += ["", run]

    misses = [(config, bench, miss) for (config, bench), (_, _, found) in pairs.items() for miss in found]
    binding = [entry for entry in misses if entry[2]["binds"]]
    lines += ["", "## Misses", ""]
    if binding:
        lines += miss_table(binding)
    else:
        lines.append("No row that the specification holds at every corner was missed at a crossing.")
    others = [entry for entry in misses if not entry[2]["binds"]]
    if others:
        lines += ["", "signoff sim judges every row that reads a bench, so rows that the specification sets at",
                  "typical alone, over the mismatch run or as stretch were judged here too. Their misses bind",
                  "nothing at the crossings:", ""]
        lines += miss_table(others)
    failed = failures(pairs)
    if failed:
        lines += ["", f"{len(failed)} runs failed and gave no figures:", ""]
        for config, bench, corner, error in failed:
            lines.append(f"- {bench} ({config}) at {corner}: {error}")

    for (config, bench), (results, judged, _) in pairs.items():
        lines += ["", f"## {bench} ({config})", ""]
        simulated = {result.get("netlists", "") for result in results.values()} - {""}
        if simulated:
            lines += [f"Simulated: {', '.join(sorted(simulated))}.", ""]
        names = []
        for result in results.values():
            for name in result.get("figures", {}):
                if name not in names:
                    names.append(name)
        if names:
            lines.append("| Crossing | " + " | ".join(names) + " |")
            lines.append("|---" * (len(names) + 1) + "|")
        for corner, result in results.items():
            if "figures" in result:
                figures = result["figures"]
                cells = [number(figures[name]) if name in figures else "" for name in names]
                lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        errors = [(corner, result["error"]) for corner, result in results.items() if "error" in result]
        if errors and len(errors) == len(results) and len({error for _, error in errors}) == 1:
            lines.append(f"Failed at every crossing: {errors[0][1]}")
        elif errors:
            lines.append("")
            for corner, error in errors:
                lines.append(f"- Failed at {corner}: {error}")
        if judged:
            lines += ["", "Rows that read this bench, as signoff judged them over the crossings:", "",
                      "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                      "|---|---|---|---|---|---|---|---|"]
            lines += judged
    return "\n".join(lines) + "\n"


def parse_pair(text):
    config, separator, bench = text.rpartition(":")
    if not separator or not config or not bench:
        raise argparse.ArgumentTypeError(f"{text!r} is not CONFIG:BENCH")
    return config, bench


def revision():
    described = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                               text=True)
    return described.stdout.strip() or "an unknown commit"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", type=parse_pair, metavar="CONFIG:BENCH")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="doc/crossings.md")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="append", default=[], metavar="BENCH",
                        help="a bench that probes devices inside a drawn block, run on the schematics")
    arguments = parser.parse_args(argv)

    problems = missing_benches(arguments.pairs)
    if problems:
        for problem in problems:
            print(f"crossings: {problem}", file=sys.stderr)
        return 2

    out = ROOT / arguments.out
    start = time.monotonic()
    pairs = {}
    for config, bench in arguments.pairs:
        print(f"crossings: {bench} in {config}", flush=True)
        pairs[config, bench] = run_pair(config, bench, out, arguments.jobs, bench in arguments.schematic)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    run = (f"From the make crossings of {revision()}, {len(CROSSINGS)} crossings, {arguments.jobs} jobs: "
           f"{wall / 60:.0f} minutes of wall time and {cpu / 60:.0f} minutes of CPU time.")
    (ROOT / arguments.record).write_text(markdown(pairs, run))
    failed = len(failures(pairs))
    unread = sum(miss["status"] == "unread" for _, _, found in pairs.values() for miss in found)
    print(f"crossings: {failed} failed runs, {unread} unread verdicts; {run} Results in {arguments.record}")
    return 1 if failed or unread else 0


if __name__ == "__main__":
    sys.exit(main())
