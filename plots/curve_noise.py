import sys

from measure.curves import integrated_noise, read_noise
from measure.records import RecordError
from model.noise import BAND, CHARGE, DECK, HOLD, HOLD_OUTPUT, RESET, cut_netlist
from model.spice import ROOT, SimulationError, environment, prepare, run

# Each noise run leaves its density in the plot before the totals, and the plot numbers depend on
# the runs before it, so the plots are reached with setplot previous.
RESET_SPECTRUM = """setplot previous
wrdata noise_reset.data onoise_spectrum
setplot previous
echo "charge_gain $&gain" > noise_reset.gain
"""

HOLD_SPECTRUM = """setplot previous
wrdata noise_hold.data onoise_spectrum
"""


def main():
    try:
        folder, header, netlist = environment()
        prepare(folder, header)

        analysis = RESET.format(band=BAND) + RESET_SPECTRUM
        run(DECK.format(phase="reset", header=header, netlist=cut_netlist(folder, netlist), root=ROOT, charge=CHARGE, analysis=analysis),
            "noise_reset", folder)

        analysis = HOLD.format(level=HOLD_OUTPUT, band=BAND) + HOLD_SPECTRUM
        run(DECK.format(phase="hold", header=header, netlist=netlist, root=ROOT, charge="", analysis=analysis),
            "noise_hold", folder)

        reset = read_noise(folder / "noise_reset.data", folder / "noise_reset.gain")
        hold = read_noise(folder / "noise_hold.data")
    except (SimulationError, RecordError, RuntimeError, ValueError, OSError) as error:
        print(f"curve_noise: {error}", file=sys.stderr)
        return 1

    print(f"noise_reset_uvrms = {integrated_noise(*reset) * 1e6:.2f}")
    print(f"noise_hold_uvrms = {integrated_noise(*hold) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
