"""Runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# CROSSINGS
# name, process, vdd, temp, passives (res, cap and hbt), what it crosses
CROSSINGS = [
    ("slow_cold_1v0", "ss", 1.0, -40, "wcs", "slow and cold at 1.0 V, high passives"),
    ("fast_hot_1v0_low", "ff", 1.0, 125, "bcs", "fast and hot at 1.0 V, low passives"),
    ("fast_hot_1v0_high", "ff", 1.0, 125, "wcs", "fast and hot at 1.0 V, high passives"),
    ("slow_low_passives", "ss", 1.0, 125, "bcs", "slow silicon, hot, 1.0 V, low passives"),
    ("fast_high_passives", "ff", 1.32, -40, "wcs", "fast silicon, cold, 1.32 V, high passives"),
    ("slow_hot_1v32", "ss", 1.32, 125, "wcs", "slow and hot at 1.32 V, high passives"),
]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:\.\.(\S+))?$")


def crossing_config(config):
    """A configuration that includes config and adds every crossing as a corner."""
    lines = [f'include = "{config}"', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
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
    corners = [crossing[0] for crossing in CROSSINGS]
    if not (ROOT / config).is_file():
        return {corner: {"error": f"configuration {config} is missing"} for corner in corners}, []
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
    results = parse_output(text, bench, corners)
    for result in results.values():
        result["netlists"] = netlists(text)
    if finished.returncode != 0 and all("figures" not in result for result in results.values()):
        message = " ".join(text.strip().splitlines()[-1:]) or f"signoff sim exited with {finished.returncode}"
        results = {corner: {"error": message} for corner in corners}
    return results, judged_rows(folder / "spec" / "table.md")


def number(value):
    if isinstance(value, tuple):
        return f"{value[0]:.4g} to {value[1]:.4g}"
    return f"{value:.4g}"


def markdown(pairs):
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (benches/crossings.py); do not edit. Each block's shortest bench ran",
        "once at every crossing below, without mismatch samples, so rows that draw samples are not judged",
        "here and only their bench's figures are listed. Failures are listed as they came.",
        "",
        "Passives bcs are the kit's low-valued resistors and capacitors, and wcs the high-valued ones.",
        "",
        "| Crossing | Case | Process | vdd (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|---|",
    ]
    for name, process, vdd, temp, passives, case in CROSSINGS:
        lines.append(f"| {name} | {case} | {process} | {vdd} | {temp} | {passives} |")
    for (config, bench), (results, judged) in pairs.items():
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
        failures = [(corner, result["error"]) for corner, result in results.items() if "error" in result]
        if failures and len(failures) == len(results) and len({error for _, error in failures}) == 1:
            lines.append(f"Failed at every crossing: {failures[0][1]}")
        elif failures:
            lines.append("")
            for corner, error in failures:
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", type=parse_pair, metavar="CONFIG:BENCH")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="doc/crossings.md")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="append", default=[], metavar="BENCH",
                        help="a bench that probes devices inside a drawn block, run on the schematics")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    pairs = {}
    for config, bench in arguments.pairs:
        print(f"crossings: {bench} in {config}", flush=True)
        pairs[config, bench] = run_pair(config, bench, out, arguments.jobs, bench in arguments.schematic)
    (ROOT / arguments.record).write_text(markdown(pairs))
    failed = sum("error" in result for results, _ in pairs.values() for result in results.values())
    print(f"crossings: {failed} failed runs; results in {arguments.record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
