"""The model of errors and noise against the transistors, at the corner that signoff hands over.

The parameters come from block runs at the same corner (model.opamp_params, model.branch_params)
and the transistor figures from the model's own runs of the whole S/H tone and of the branch
alone, so no other bench's result is read.

The op-amp's hold transfer is taken at the pull-up bias that each hold starts with. Each reset
restores only part of the bias stored on the class-AB coupling capacitors, so the tone's holds
start about 9 mV below the reset operating point at tt once the bias has settled, and the model
runs every hold of the tone bench from its first clk fall to carry it.

What sets the THD at each corner, with branch and opamp extracted (model bench under make records):

* tt: the op-amp's finite gain over the output swing at the stored bias (-93.7 dBc), with HD3 in
  phase opposition to the cube of the fundamental, against -90.9 dBc on the transistors, whose
  HD3 lies 186 degrees from the cube. The settling residual (-115 dBc), tracking (-123 dBc) and S1
  (-226 dBc) terms lie far below. With the pull-up bias of a fresh reset in every hold, the model
  gives -94.5 dBc. The rest of the difference is the bias's change from hold to hold, which
  swings by 4.7 mV at the tone on the transistors and by 0.6 mV in the model. With the
  transistors' own sequence of the stored bias (the tone at tt read after 120 cycles, gate_load
  at the end of every reset), the model's hold transfer gives -91.2 dBc against -91.4 dBc in a
  one-off run. The model's bias comes from cycles at DC input levels. An input ramp during the
  reset also moves it, by 0.7 mV per V/us in a one-off block run, but a term in the mean slope
  of each reset swung the model's bias by 2.7 mV, 43 degrees late, and gave -93.5 dBc, so the
  model leaves it out.
* ss_cold: the finite gain again, -89.4 dBc, -88.2 dBc with all terms, against -87.3 dBc.
  ff_cold: -96.8 dBc, -97.2 dBc with all terms, against -93.4 dBc.
* ss_hot: the finite gain (-80.9 dBc) and the op-amp's residual at the read instant (-80.6 dBc)
  add in phase to -75.2 dBc, against -75.4 dBc. The output reaches 0.77 V there, where the
  gain falls, and the stored bias is largest (16 mV at the middle of the swing).
* ff_hot: none of the model's terms. The model gives -88.6 dBc (the gain term at -89.3 dBc), the
  transistors -80.5 dBc. The charge that leaks into the virtual grounds through the off reset
  switches during each hold is one share: integrated over each hold of the ff_hot tone in a
  one-off run of the tone read after 4 cycles, through the island cuts of the noise command, it
  had an HD3 of -88.6 dBc, in phase with the transistor HD3 of -83.5 dBc of that run. The model
  carries no leakage term, and the rest of the difference is not identified.
"""

import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from layout.netlist import logical_lines
from measure.records import RecordError, read_records, scalar, vector
from measure.spectrum import tone_figures, tone_gain_db
from model import charge
from model.branch_params import NETS, branch_params
from model.noise_terms import differential_uvrms, noise_terms
from model.opamp_params import clock_params, opamp_params
from model.spice import CPU_SECONDS, SimulationError, bench_deck, environment, prepare, report, run

# the step bench's full-scale inputs per side, at 0.35 V common mode
STEP_COMMON_MODE = 0.35
STEP_AMPLITUDE = 0.2
STEP_INPUTS = np.array([STEP_COMMON_MODE + STEP_AMPLITUDE, STEP_COMMON_MODE - STEP_AMPLITUDE])
VREF = charge.VREF


# TRANSISTOR RUNS

def held_record(folder, header, netlist, bench, name):
    """Run a bench that writes held.rec in its own folder and return its samples, cycles and amplitude."""
    folder = Path(folder) / name
    prepare(folder, header)
    (folder / "held.rec").unlink(missing_ok=True)
    run(bench_deck(bench, header, netlist), name, folder)
    try:
        records = read_records(folder / "held.rec")
        return vector(records, "samples"), scalar(records, "cycles"), scalar(records, "amplitude")
    except RecordError as error:
        raise SimulationError(f"{name}: {error}") from error


def without_c2(netlist, cell="branch"):
    """The netlist with the branch's C2 pair taken out, wiring between its plates included."""
    plates = {frozenset(nets) for nets in NETS["c2"].values()}
    kept, inside, dropped = [], False, 0
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[:1] in ("x", "c") and len(words) > 3:
            if frozenset(word.lower() for word in words[1:3]) in plates:
                dropped += 1
                continue
        kept.append(line)
    if dropped == 0:
        raise SimulationError(f"{netlist}: no C2 in {cell}")
    return "\n".join(kept) + "\n"


# MODEL FIGURES

def settling_pct(branch, opamp, clock):
    """The step bench's full-scale step, differential error at the read instant in percent."""
    beta = charge.feedback_factor(branch, opamp)
    tau = charge.time_constant(beta, opamp.unity_gain_mhz * 1e6)
    rates = opamp.slew_rise_v_us * 1e6, opamp.slew_fall_v_us * 1e6
    time = clock.settle_ns * 1e-9
    left = charge.settling_error(STEP_INPUTS, tau, *rates, time)
    return 100 * abs(left[0] - left[1]) / (2 * STEP_AMPLITUDE)


def settling_opamp_pct(branch, opamp):
    """The same step from the op-amp's residual at the read instant, measured in its block run.

    Each side starts with the pull-up bias that the run of the other sign left.
    """
    beta = charge.feedback_factor(branch, opamp)
    held = VREF + STEP_INPUTS
    left = charge.residual(opamp)(held, charge.settled_bias(opamp, held[::-1])) / beta
    return 100 * abs(left[0] - left[1]) / (2 * STEP_AMPLITUDE)


def gain_error_pct(branch, opamp, clock):
    """Linear gain lost to the op-amp's finite gain, from the tone's held samples."""
    ideal = charge.held_samples(branch, opamp, clock)
    finite = charge.held_samples(branch, opamp, clock, ("gain",))
    cycles, amplitude = charge.CYCLES, 2 * charge.AMPLITUDE
    loss = tone_gain_db(ideal, cycles, amplitude) - tone_gain_db(finite, cycles, amplitude)
    return 100 * (1 - 10 ** (-loss / 20))


def model_figures(branch, opamp, clock, temp_c):
    terms = charge.term_figures(branch, opamp, clock)
    noise = noise_terms(temp_c, branch.c1_pf, branch.c2_pf, branch.cf_pf, opamp.input_cap_pf, opamp.cc_pf,
                        opamp.noise_factor)
    return {
        "thd_model_dbc": terms["all"],
        "thd_gain_dbc": terms["gain"],
        "thd_settling_dbc": terms["settling"],
        "thd_switch_dbc": terms["switch"],
        "thd_tracking_dbc": terms["tracking"],
        "gain_error_pct": gain_error_pct(branch, opamp, clock),
        "settling_model_pct": settling_pct(branch, opamp, clock),
        "settling_opamp_pct": settling_opamp_pct(branch, opamp),
        "ft_model_db": charge.ft_model_db(branch),
        "ft_no_c2_db": charge.ft_no_c2_db(branch),
        "k": float(charge.divider_at(branch, charge.COMMON_MODE)),
        "beta": charge.feedback_factor(branch, opamp),
        "noise_ktc_uvrms": differential_uvrms(noise.passive()),
        "noise_opamp_hold_uvrms": differential_uvrms(noise.opamp_hold),
        "noise_opamp_reset_uvrms": differential_uvrms(noise.opamp_reset),
        "noise_model_uvrms": differential_uvrms(noise.total()),
    }


def transistor_figures(folder, header, netlist):
    samples, cycles, amplitude = held_record(folder, header, netlist, "benches/tone.sp", "tone")
    tone = tone_figures(samples, cycles, amplitude)
    figures = {"thd_transistor_dbc": tone["thd_dbc"], "hd3_phase_deg": charge.hd3_phase_deg(samples, cycles)}

    samples, cycles, amplitude = held_record(folder, header, netlist, "benches/branch_feedthrough.sp",
                                             "branch_feedthrough")
    figures["ft_branch_db"] = tone_gain_db(samples, cycles, amplitude)

    stripped = Path(folder) / "cells_without_c2.spice"
    stripped.write_text(without_c2(netlist))
    samples, cycles, amplitude = held_record(folder, header, stripped, "benches/branch_feedthrough.sp",
                                             "branch_without_c2")
    figures["ft_no_c2_branch_db"] = tone_gain_db(samples, cycles, amplitude)
    return figures


def tuples(value):
    """JSON lists back as the tuples of the parameter classes, nested ones included."""
    return tuple(tuples(item) for item in value) if isinstance(value, list) else value


def load(path):
    """The parameters that a model run kept in its model.json."""
    from model.branch_params import BranchParams
    from model.opamp_params import ClockParams, OpampParams
    try:
        parameters = json.loads(Path(path).read_text())["parameters"]
        opamp = dict(parameters["opamp"])
        opamp["dc_gain_db"] = {float(level): gain for level, gain in opamp["dc_gain_db"].items()}
        branch = {name: tuples(value) for name, value in parameters["branch"].items()}
        opamp = {name: tuples(value) for name, value in opamp.items()}
        return (BranchParams(**branch), OpampParams(**opamp), ClockParams(**parameters["clock"]),
                float(parameters["temp_c"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"{path}: no model parameters ({error})") from error


def main():
    try:
        folder, header, netlist = environment()
        prepare(folder, header)
        temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(temp_c):
            raise SimulationError("SIGNOFF_TEMP is not set")
        clock = clock_params(folder, header, netlist)
        opamp = opamp_params(folder, header, netlist, clock)
        branch = branch_params(folder, header, netlist)
        figures = model_figures(branch, opamp, clock, temp_c)
        figures.update(transistor_figures(folder, header, netlist))
    except (SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["thd_error_db"] = abs(figures["thd_model_dbc"] - figures["thd_transistor_dbc"])
    if not all(np.isfinite(value) for value in figures.values()):
        print(f"model: a figure is not finite: {figures}", file=sys.stderr)
        return 1

    parameters = {"branch": asdict(branch), "opamp": asdict(opamp), "clock": asdict(clock), "temp_c": temp_c}
    record = {"parameters": parameters, "figures": figures, "cpu_seconds": dict(CPU_SECONDS)}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=str))
    report("model", figures.items(), ".4f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
