"""ngspice runs of the model's own decks, on the netlists and models that signoff hands over."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT = 900
CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


def spiceinit(header):
    models = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", Path(header).read_text(), re.MULTILINE)
    if models is None:
        raise SimulationError(f"{header}: no MOS corner library line")
    osdi = Path(models.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    compiled = [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    if not compiled:
        raise SimulationError(f"{osdi}: no compiled models")
    # the benches include each other by paths from the project's root
    lines += compiled + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def prepare(folder, header):
    """Write the .spiceinit that every deck in `folder` needs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(header))


def run(text, name, folder):
    """Run one deck in batch mode and return its log; a failed run raises."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran out of time, see {log}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + spent
    printed = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{name} failed, see {log}")
    if re.search(r"^(Error|.*simulation\(s\) aborted|.*Timestep too small)", printed, re.MULTILINE):
        raise SimulationError(f"{name} stopped with an error, see {log}")
    return printed


def figures(printed, names, source="run"):
    """Values printed as 'name = number', each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", printed, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"{source}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError as error:
            raise SimulationError(f"{source}: {name} = {found[0]} is no number") from error
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is {value}")
        values[name] = value
    return values


def environment():
    """The folder, header and netlist of a signoff command run."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; the model runs under signoff") from error


def bench_deck(bench, header, netlist, title=None):
    """A project bench deck run on signoff's models and netlist: its title, the two includes, its body."""
    lines = (ROOT / bench).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{bench}: no title line")
    head = [title or lines[0], f".include {header}", f".include {netlist}"]
    return "\n".join(head + lines[1:]) + "\n"


def report(program, rows, form):
    """Print each (name, value) as 'name = value' and the CPU time of every deck to stderr."""
    for name, value in rows:
        print(f"{name} = {value:{form}}")
    for name, seconds in CPU_SECONDS.items():
        print(f"{program}: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
