import numpy as np
import pytest

from measure.spectrum import tone_figures, tone_gain_db
from model import charge
from model.branch_params import BranchParams

FLAT = (0.05, 0.3, 0.55)


def interfaces():
    from model.opamp_params import ClockParams, OpampParams
    return OpampParams, ClockParams


def branch(c1=3.0, c2=3.0, cf=3.0, ron=(25.0, 25.0, 25.0), cx=(0.2, 0.2, 0.2)):
    return BranchParams(c1_pf=c1, c2_pf=c2, cf_pf=cf, r_levels=FLAT, r_ohm=(1500.0,) * 3,
                        s1_levels=(0.0, 0.01, 0.02), s1_ron_ohm=ron, cx_levels=FLAT, cx_pf=cx,
                        c1_path_pf=(c1, 0.0), c2_path_pf=(c2, 0.0))


SHIFTS = (-0.01, 0.0, 0.01)


def opamp(vd=lambda vout: 0 * vout, slew=60.0, unity_gain_mhz=74.3, lag=lambda vout: 0 * vout,
          bias=lambda vout, shift: 0 * vout, refresh=0.5, pump=lambda vout: 0 * vout):
    """An op-amp whose hold input is vd(vout) + bias(vout, shift) and whose cycles leave pump(vout)."""
    OpampParams, _ = interfaces()
    levels = np.linspace(0.25, 0.75, 10)
    settled = tuple(tuple(vd(levels) + bias(levels, shift)) for shift in SHIFTS)
    end = tuple(tuple(np.add(curve, lag(levels))) for curve in settled)
    return OpampParams(bias_shifts=SHIFTS, settled_vout=(tuple(levels),) * 3, settled_vd=settled,
                       end_vout=(tuple(levels),) * 3, end_vd=end, refresh=refresh,
                       pump_vout=tuple(levels[::2]), pump_bias=tuple(pump(levels[::2])),
                       dc_gain_db={0.28: 50.2, 0.48: 51.7, 0.68: 52.7}, unity_gain_mhz=unity_gain_mhz,
                       reset_crossover_mhz=200.0, input_cap_pf=0.446, noise_density_nv=4.4, gm1_ms=3.3,
                       noise_factor=3.9, slew_rise_v_us=slew, slew_fall_v_us=slew, cc_pf=2.85)


def clock():
    _, ClockParams = interfaces()
    edges = {"phi2_rise_ns": 1.6, "phi2d_rise_ns": 2.74, "phi2d_fall_ns": 49.92, "phi2_fall_ns": 50.02,
             "phi1_rise_ns": 51.56}
    return ClockParams(sample_delay_ns=0.5, transfer_delay_ns=3.3, settle_ns=45.0, period_ns=100.0, edges_ns=edges,
                       gaps_ns={"phi1_phi2": 1.7, "phi1_phi2d": 2.9, "phi2d_phi1": 1.6})


def apart(angle, other):
    return abs((angle - other + 180) % 360 - 180)


def thd(samples):
    return tone_figures(samples, charge.CYCLES, 2 * charge.AMPLITUDE)["thd_dbc"]


# EQUATION (1)

def transfer_only(c2):
    phase = 2 * np.pi * 6 / 13 * np.arange(13)
    transfer = charge.AMPLITUDE * np.sin(phase)
    k = charge.divider(1500.0, 25.0)
    outp, outn = charge.held_sides(0.3, 0.3, 0.3 + transfer, 0.3 - transfer, 3.0, c2, 3.0, k)
    return outp - outn, k


def test_matched_c2_cancels_the_transfer_phase_term():
    held, _ = transfer_only(3.0)
    assert np.max(np.abs(held)) < 1e-15


def test_feedthrough_without_c2_is_k():
    held, k = transfer_only(0.0)
    assert tone_gain_db(held, 6, 2 * charge.AMPLITUDE) == pytest.approx(20 * np.log10(k), abs=0.5)
    level = charge.divider(1500.0, 25.0, 100.0)
    assert charge.ft_no_c2_db(branch()) == pytest.approx(20 * np.log10(level), abs=0.01)


@pytest.mark.parametrize("c1, c2", [(3.0, 2.97), (2.97, 3.0)])
def test_feedthrough_follows_the_capacitor_difference(c1, c2):
    expected = 20 * np.log10(charge.divider(1500.0, 25.0, 100.0) * 0.03 / 3.0)
    assert charge.ft_model_db(branch(c1=c1, c2=c2)) == pytest.approx(expected, abs=0.01)
    assert charge.ft_model_db(branch()) == -np.inf


def test_held_output_signs():
    # sampled input up, own and opposite transfer-phase inputs down, offset doubled by C2
    assert charge.held_output(0.1, 0.0, 0.0, 3.0, 3.0, 3.0, 0.03, vref=0.2) == pytest.approx(0.3)
    assert charge.held_output(0.0, 1.0, 0.0, 3.0, 1.5, 3.0, 0.03, vref=0.0) == pytest.approx(-0.03)
    assert charge.held_output(0.0, 0.0, 1.0, 3.0, 1.5, 3.0, 0.03, vref=0.0) == pytest.approx(-0.015)
    assert charge.held_output(0.0, 0.0, 0.0, 3.0, 1.5, 3.0, 0.03, vref=0.0, offset=0.001) == pytest.approx(0.0015)


# FINITE GAIN

@pytest.mark.parametrize("a3, phase", [(3e-3, 180.0), (-3e-3, 0.0)])
def test_cubic_transfer_gives_its_hd3(a3, phase):
    parts = branch()
    center = float(charge.held_output(0.3, 0.3, 0.3, 3.0, 3.0, 3.0, charge.divider_at(parts, 0.3)))
    a1 = 1e-3
    amplifier = opamp(lambda vout: a1 * (vout - center) + a3 * (vout - center) ** 3)
    beta = charge.feedback_factor(parts, amplifier)
    samples = charge.held_samples(parts, amplifier, clock(), ("gain",))

    # a3 A^3/4 at the op-amp input, referred to the output by 1/beta
    amplitude = charge.AMPLITUDE
    expected = 20 * np.log10(abs(a3) * amplitude ** 2 / 4 / beta / (1 + a1 / beta))
    assert thd(samples) == pytest.approx(expected, abs=0.5)
    assert apart(charge.hd3_phase_deg(samples, charge.CYCLES), phase) < 5


def test_linear_transfer_gives_no_hd3():
    samples = charge.held_samples(branch(), opamp(lambda vout: 2e-3 * vout + 1e-3), clock(), ("gain",))
    assert thd(samples) < -200
    assert tone_gain_db(samples, charge.CYCLES, 2 * charge.AMPLITUDE) < -0.01


def test_hd3_phase_of_a_cube():
    phase = 2 * np.pi * charge.CYCLES / charge.COUNT * np.arange(charge.COUNT) + 0.7
    assert apart(charge.hd3_phase_deg(np.sin(phase) + 0.01 * np.sin(phase) ** 3, charge.CYCLES), 0) < 1e-6
    assert apart(charge.hd3_phase_deg(np.sin(phase) - 0.01 * np.sin(phase) ** 3, charge.CYCLES), 180) < 1e-6


# STORED PULL-UP BIAS

def test_curves_across_shifts_pass_through_each_measured_one():
    curves = [np.polynomial.Polynomial([0.001 * index, 0.002]) for index in range(3)]
    value = charge.across_shifts(SHIFTS, curves)
    for shift, curve in zip(SHIFTS, curves):
        assert value(0.4, shift) == pytest.approx(curve(0.4))
    # linear in the shift between the curves
    assert value(np.array([0.4, 0.6]), 0.005) == pytest.approx([0.0023, 0.0027])


@pytest.mark.parametrize("shifts", [(0.0, -0.01, 0.01), (0.0, 0.0, 0.01), (0.0, 0.01)])
def test_shifts_that_do_not_rise_or_match_fail(shifts):
    curves = [np.polynomial.Polynomial([0.0, 1.0])] * 3
    with pytest.raises(ValueError):
        charge.across_shifts(shifts, curves)


def tone_through(a, slope, gain):
    """Tone gain in dB when each hold keeps a bias a v + slope (out - 0.48), which costs gain * v at the input."""
    amplifier = opamp(bias=lambda vout, shift: gain * shift + 0 * vout, refresh=a,
                      pump=lambda vout: slope * (vout - 0.48))
    samples = charge.held_samples(branch(), amplifier, clock(), ("gain",))
    return tone_gain_db(samples, charge.CYCLES, 2 * charge.AMPLITUDE), charge.feedback_factor(branch(), amplifier)


@pytest.mark.parametrize("a, slope", [(0.5, -0.05), (0.25, -0.05), (0.5, 0.05)])
def test_stored_bias_filters_the_held_outputs(a, slope):
    # out = ideal - (gain/beta) v with v = slope z^-1 / (1 - a z^-1) out, at the tone's z
    gain = 1.0
    measured, beta = tone_through(a, slope, gain)
    delay = np.exp(-2j * np.pi * charge.CYCLES / charge.COUNT)
    expected = -20 * np.log10(abs(1 + gain / beta * slope * delay / (1 - a * delay)))
    assert measured == pytest.approx(expected, abs=0.01)
    assert abs(expected) > 0.8


def test_a_bias_that_costs_no_input_leaves_the_tone():
    measured, _ = tone_through(0.5, -0.05, 0.0)
    assert measured == pytest.approx(0.0, abs=1e-6)


def test_static_levels_hold_the_settled_bias():
    # each level settles to v = slope (out - 0.48) / (1 - a), which scales the slope by 1 / (1 + K / (1 - a))
    gain, slope, a = 0.2, -0.05, 0.5
    amplifier = opamp(bias=lambda vout, shift: gain * shift + 0 * vout, refresh=a,
                      pump=lambda vout: slope * (vout - 0.48))
    beta = charge.feedback_factor(branch(), amplifier)
    differential = np.array([-0.2, 0.2])
    held = charge.held_levels(branch(), amplifier, clock(), differential, ("gain",))
    plain = charge.held_levels(branch(), opamp(), clock(), differential, ("gain",))
    assert np.diff(held)[0] / np.diff(plain)[0] == pytest.approx(1 / (1 + gain / beta * slope / (1 - a)), rel=1e-6)
    assert charge.settled_bias(amplifier, 0.58) == pytest.approx(slope * 0.1 / (1 - a))


def test_the_first_hold_starts_at_the_operating_point():
    # a pump that is the same for every output only moves the common mode, and the record is
    # taken after the warm-up either way
    amplifier = opamp(bias=lambda vout, shift: 0.2 * shift + 0 * vout, pump=lambda vout: 0 * vout + 1e-3)
    shifted = charge.held_samples(branch(), amplifier, clock(), ("gain",))
    plain = charge.held_samples(branch(), opamp(), clock(), ("gain",))
    assert shifted == pytest.approx(plain, abs=1e-12)
    assert len(shifted) == charge.COUNT


# SETTLING

def test_slew_free_step_settles_exponentially():
    steps = np.array([0.1, 0.3, -0.2])
    error = charge.settling_error(steps, 5e-9, 1e12, 1e12, 30e-9)
    assert error == pytest.approx(steps * np.exp(-6))


@pytest.mark.parametrize("rise, fall", [(1e8, 2e8), (2e8, 1e8)])
def test_slewing_step_uses_its_edge(rise, fall):
    # 1 V with tau 5 ns: at 100 V/us 5 ns of slewing, then 25 ns of decay from 0.5 V; at 200 V/us
    # it is within SR tau from the start
    error = charge.settling_error(np.array([1.0, -1.0]), 5e-9, rise, fall, 30e-9)
    slow, fast = 0.5 * np.exp(-5), np.exp(-6)
    expected = [slow, -fast] if rise < fall else [fast, -slow]
    assert error == pytest.approx(expected)


def test_step_still_slewing_at_the_read_instant():
    assert charge.settling_error(np.array([1.0]), 5e-9, 1e7, 1e7, 30e-9) == pytest.approx([0.7])


def test_settling_term_is_the_residual_at_the_read_instant():
    linear = charge.held_samples(branch(), opamp(lag=lambda vout: 0.002 * (vout - 0.2)), clock(), ("settling",))
    assert thd(linear) < -200
    assert tone_gain_db(linear, charge.CYCLES, 2 * charge.AMPLITUDE) < -0.005

    # a cubic residual alone gives its own HD3, and the settled input adds nothing to it
    cube = 0.02
    lagging = opamp(lag=lambda vout: cube * (vout - 0.48) ** 3)
    samples = charge.held_samples(branch(), lagging, clock(), ("settling",))
    beta = charge.feedback_factor(branch(), lagging)
    expected = 20 * np.log10(2 * cube / beta * 0.2 ** 3 / 4 / (2 * 0.2))
    assert thd(samples) == pytest.approx(expected, abs=0.5)
    assert thd(charge.held_samples(branch(), lagging, clock(), ("gain",))) < -200


# SWITCH AND TRACKING

def test_switch_term_shows_only_with_unequal_c1_and_c2():
    rising = (25.0, 26.0, 27.5)
    matched = charge.held_samples(branch(ron=rising), opamp(), clock(), ("switch",))
    unequal = charge.held_samples(branch(c2=2.7, ron=rising), opamp(), clock(), ("switch",))
    flat = charge.held_samples(branch(c2=2.7), opamp(), clock(), ("switch",))
    assert thd(matched) < -200
    assert thd(flat) < -200
    assert thd(unequal) > -150


def test_tracking_charges_one_pole():
    # 1 V step onto C1 + Cx = 3.2 pF through 1.6 kohm, read after one time constant
    tau = 1600 * 3.2e-12
    x = charge.tracked(lambda t: np.ones_like(t), np.array([0.0, 1e-9]), np.array([tau, 1e-9 + 2 * tau]),
                       np.zeros(2), branch())
    assert x == pytest.approx([1 - np.exp(-1), 1 - np.exp(-2)], rel=1e-6)


def test_tracking_distorts_with_level_dependent_cx():
    flat = charge.held_samples(branch(), opamp(), clock(), ("tracking",))
    falling = charge.held_samples(branch(cx=(0.3, 0.2, 0.15)), opamp(), clock(), ("tracking",))
    assert thd(flat) < -200
    assert -150 < thd(falling) < -60


# INPUTS

def test_unknown_term_fails():
    with pytest.raises(ValueError):
        charge.held_samples(branch(), opamp(), clock(), ("gain", "droop"))


@pytest.mark.parametrize("levels, values", [
    ((0.1, 0.2), (1.0, 2.0)),
    ((0.1, 0.3, 0.2, 0.4), (1.0, 2.0, 3.0, 4.0)),
    ((0.1, 0.2, 0.3, 0.4), (1.0, np.nan, 3.0, 4.0)),
    ((0.1, 0.2, 0.3, 0.4), (1.0, 2.0, 3.0)),
])
def test_bad_tables_fail(levels, values):
    with pytest.raises(ValueError):
        charge.fit(levels, values, 2)
