"""Input-referred differential noise of the S/H, estimated from .noise of each phase.

ngspice has no periodic noise analysis and its devices are silent in transient, so each phase is
held static and its noise integrated:

* reset (clk high): the charge frozen on each virtual-ground island when phi1 opens, referred to
  the output through Cf. It holds the R noise sampled on C1 (kT/C1), the C2 reset switches (kT/C2),
  the reset switch across Cf and the op-amp noise that is sampled on C1 and the input gates;
* hold (clk low): the output noise at the end of the transfer phase, with the op-amp noise through
  1/beta, the C2 switches in series with C2, and the x-node noise that cancels differentially.

The two are uncorrelated, because the hold ends about 50 ns after the reset noise was sampled.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# input capacitance at g against Cf, for the op-amp noise sampled on the gates
GATE_TO_FEEDBACK = 0.8 / 3.0
HOLD_OUTPUT = 0.48
BAND = "dec 20 10k 10G"

DECK = """* Ciesh {phase}-phase noise
.include {header}
.include {netlist}
.include {root}/circuits/ciesh.spice
.include {root}/benches/static_phase.spice
{charge}
.control
op
{hold_set}
alter vinp ac = 1
noise {output} vinp {band}
let total = onoise_total
echo "noise_total {phase} $&total"
.endc
.end
"""

# differential charge frozen on the islands when phi1 opens, over Cf, as a stack of unit VCVS
CHARGE = """Echarge_p1 sum1 0 gp xp 1
Echarge_p2 sum2 sum1 xbranch.top_p xbranch.bottom_p 1
Echarge_p3 sum3 sum2 gp outp 1
Echarge_p4 sum4 sum3 gp 0 {gate}
Echarge_n1 sum5 sum4 xn gn 1
Echarge_n2 sum6 sum5 xbranch.bottom_n xbranch.top_n 1
Echarge_n3 sum7 sum6 outn gn 1
Echarge_n4 charge sum7 gn 0 -{gate}
"""

HOLD_SET = """alter vclock dc = 0
op
let offset = {level} - v(vref)
alter vset_p dc = $&offset
alter vset_n dc = $&offset
"""


def spiceinit(header):
    models = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", header.read_text(), re.MULTILINE)
    if models is None:
        raise RuntimeError(f"{header}: no MOS corner library line")
    osdi = Path(models.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    compiled = [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    if not compiled:
        raise RuntimeError(f"{osdi}: no compiled models")
    # the benches include each other by paths from the project's root
    lines += compiled + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def run_phase(phase, folder, header, netlist):
    if phase == "reset":
        text = DECK.format(phase=phase, header=header, netlist=netlist, root=ROOT,
                           charge=CHARGE.format(gate=GATE_TO_FEEDBACK), hold_set="",
                           output="v(charge)", band=BAND)
    else:
        text = DECK.format(phase=phase, header=header, netlist=netlist, root=ROOT, charge="",
                           hold_set=HOLD_SET.format(level=HOLD_OUTPUT), output="v(outp,outn)", band=BAND)
    deck = folder / f"noise_{phase}.sp"
    deck.write_text(text)
    log = folder / f"noise_{phase}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, timeout=600)
    found = re.findall(rf"^noise_total {phase} (\S+)$", log.read_text(), re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"{phase}-phase .noise failed, see {log}")
    value = float(found[0])
    if not value > 0:
        raise RuntimeError(f"{phase}-phase noise is {value}")
    return value


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        (folder / ".spiceinit").write_text(spiceinit(header))
        reset = run_phase("reset", folder, header, netlist)
        hold = run_phase("hold", folder, header, netlist)
    except (KeyError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # the S/H gain C1/Cf is 1, so output and input referred noise are equal
    total = (reset ** 2 + hold ** 2) ** 0.5
    print(f"noise_reset_uvrms = {reset * 1e6:.2f}")
    print(f"noise_hold_uvrms = {hold * 1e6:.2f}")
    print(f"noise_uvrms = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
