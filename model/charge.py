import numpy as np

from measure.spectrum import tone_figures

# TONE BENCH
# as in the tone bench: clk first falls at START - PERIOD/2, and the record starts after WARMUP + 1 holds
PERIOD = 100e-9
START = 50e-9
WARMUP = 60
CYCLES = 15
COUNT = 32
AMPLITUDE = 0.2
COMMON_MODE = 0.3
READ_BEFORE = 0.5e-9
VREF = 0.2

TERMS = ("gain", "settling", "switch", "tracking")
TRACKING_STEP = 0.05e-9


# EQUATION (1)

def held_output(sampled, transfer, transfer_other, c1, c2, cf, k, k_other=None, vref=VREF, offset=0.0):
    """One side's held output from its sampled input and the transfer-phase inputs of both sides."""
    k_other = k if k_other is None else k_other
    return vref + (c1 / cf) * sampled - (c1 * k * transfer + c2 * k_other * transfer_other) / cf \
        + (1 + c2 / cf) * offset


def held_sides(sampled_p, sampled_n, transfer_p, transfer_n, c1, c2, cf, k_p, k_n=None, vref=VREF):
    k_n = k_p if k_n is None else k_n
    return (held_output(sampled_p, transfer_p, transfer_n, c1, c2, cf, k_p, k_n, vref),
            held_output(sampled_n, transfer_n, transfer_p, c1, c2, cf, k_n, k_p, vref))


def divider(r, ron, source=0.0):
    """k, the share of the source voltage left at x while S1 is on."""
    return ron / (source + r + ron)


def fit(levels, values, order):
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size != values.size or levels.size <= order:
        raise ValueError(f"{levels.size} levels and {values.size} values are too few for order {order}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise ValueError("levels or values are not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    return np.polynomial.Polynomial.fit(levels, values, order)


def divider_at(branch, level):
    """k at a source level, with S1's Ron taken at the level of x that it sets."""
    resistance = fit(branch.r_levels, branch.r_ohm, 2)
    on_resistance = fit(branch.s1_levels, branch.s1_ron_ohm, 2)
    level = np.asarray(level, dtype=float)
    k = divider(resistance(level), on_resistance(0.0), branch.source_ohm)
    for _ in range(20):
        k = divider(resistance(level), on_resistance(k * level), branch.source_ohm)
    return k


# FEEDTHROUGH

def feedthrough_db(k, c1, c2, cf):
    """Differential transfer-phase gain k (C1 - C2)/Cf, in dB; C1 and C2 may be complex."""
    gain = abs(k * (c1 - c2) / cf)
    return 20 * np.log10(gain) if gain > 0 else -np.inf


def path(capacitance):
    real, imaginary = capacitance
    return complex(real, imaginary)


# At the tone, C2 reaches g through its two switches and lags C1 by about omega Ron C2, so the
# cancellation of equation (1) leaves k omega Ron C2 even with C1 = C2.
def ft_model_db(branch, level=COMMON_MODE):
    k = float(divider_at(branch, level))
    return feedthrough_db(k, path(branch.c1_path_pf), path(branch.c2_path_pf), branch.cf_pf)


def ft_no_c2_db(branch, level=COMMON_MODE):
    return feedthrough_db(float(divider_at(branch, level)), path(branch.c1_path_pf), 0.0, branch.cf_pf)


# FINITE GAIN

def feedback_factor(branch, opamp):
    return branch.cf_pf / (branch.c1_pf + branch.c2_pf + branch.cf_pf + opamp.input_cap_pf)


def across_shifts(shifts, curves):
    """f(vout, shift) through curves measured at each pull-up bias shift, polynomial in the shift."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size < 2 or shifts.size != len(curves) or np.any(np.diff(shifts) <= 0):
        raise ValueError(f"bias shifts {shifts} do not rise or do not match {len(curves)} curves")

    # Lagrange basis: the other shifts of each curve, found once
    others = [[float(shifts[other]) for other in range(shifts.size) if other != index] for index in range(shifts.size)]

    def value(vout, shift):
        vout, shift = np.broadcast_arrays(np.asarray(vout, dtype=float), np.asarray(shift, dtype=float))
        total = np.zeros(vout.shape)
        for own, rest, curve in zip(shifts, others, curves):
            weight = np.ones(vout.shape)
            for other in rest:
                weight = weight * (shift - other) / (own - other)
            total = total + weight * curve(vout)
        return total
    return value


def input_error(opamp, order=3):
    """vd(vout, shift), the op-amp input that a settled hold needs at each output level and pull-up bias."""
    curves = [fit(vout, vd, order) for vout, vd in zip(opamp.settled_vout, opamp.settled_vd)]
    return across_shifts(opamp.bias_shifts, curves)


def residual(opamp, order=3):
    """What the op-amp's input still lacks at the read instant against a settled hold, over vout and bias."""
    settled = input_error(opamp, order)
    end = across_shifts(opamp.bias_shifts, [fit(vout, vd, order) for vout, vd in zip(opamp.end_vout, opamp.end_vd)])
    return lambda vout, shift: end(vout, shift) - settled(vout, shift)


def with_gain(ideal, vd, beta):
    """Output where the virtual ground sits vd(out) below vref, which moves the output by vd/beta."""
    out = np.asarray(ideal, dtype=float)
    for _ in range(30):
        out = ideal - vd(out) / beta
    return out


# STORED PULL-UP BIAS
# Each reset restores only part of the pull-up gate's level, so a hold leaves a shift that the
# next hold starts with: v[n+1] = a v[n] + b(out[n]), from v = 0 at the reset operating point.

def pump(opamp, order=2):
    """b(vout), the pull-up bias shift that one hold at vout leaves at the end of the next reset."""
    return fit(opamp.pump_vout, opamp.pump_bias, order)


def settled_bias(opamp, vout):
    """The bias shift that a run of equal held outputs settles to, b / (1 - a)."""
    return pump(opamp)(vout) / (1 - opamp.refresh)


# SETTLING

def time_constant(beta, unity_gain_hz):
    return 1 / (2 * np.pi * beta * unity_gain_hz)


def settling_error(step, tau, slew_rise, slew_fall, time):
    """What a step still lacks after `time`: slewing until within SR tau of its end, then one pole."""
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    rate = np.where(step > 0, slew_rise, slew_fall)
    linear = rate * tau
    slewing = np.maximum(size - linear, 0) / rate
    left = np.where(size > linear, linear, size) * np.exp(-np.maximum(time - slewing, 0) / tau)
    # still slewing at the read instant
    left = np.where(slewing > time, size - rate * time, left)
    return np.sign(step) * left


# TRACKING

def tracked(source, begin, end, x, branch, step=TRACKING_STEP):
    """x at `end`, charged from `source(t)` through R and the source resistance onto C1 + Cx(x)."""
    resistance = fit(branch.r_levels, branch.r_ohm, 2)
    junction = fit(branch.cx_levels, np.asarray(branch.cx_pf) * 1e-12, 2)
    c1 = branch.c1_pf * 1e-12

    def slope(t, x):
        level = source(t)
        return (level - x) / ((branch.source_ohm + resistance(level)) * (c1 + junction(x)))

    begin = np.asarray(begin, dtype=float)
    span = np.asarray(end, dtype=float) - begin
    count = int(np.ceil(np.max(span) / step))
    h = span / count
    t = begin
    x = np.asarray(x, dtype=float)
    for _ in range(count):
        k1 = slope(t, x)
        k2 = slope(t + h / 2, x + h * k1 / 2)
        k3 = slope(t + h / 2, x + h * k2 / 2)
        k4 = slope(t + h, x + h * k3)
        x = x + h * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        t = t + h
    return x


# HELD SAMPLES

def tone(time, sign=1, cycles=CYCLES, count=COUNT, amplitude=AMPLITUDE):
    frequency = cycles / count / PERIOD
    return COMMON_MODE + sign * amplitude * np.sin(2 * np.pi * frequency * time)


def held(branch, opamp, clock, source_p, source_n, count, terms=(), vref=VREF, static=False):
    """Held differential outputs of the last `count` holds with inputs source_p(t) and source_n(t).

    Every hold from the first clk fall runs, so that the pull-up bias carries from one to the
    next. With `static`, each hold is instead one of a long run at its own level and starts with
    the bias that such a run settles to.
    """
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms: {', '.join(sorted(unknown))}")

    total = count if static else WARMUP + 1 + count
    holds = START - PERIOD / 2 + np.arange(total) * PERIOD
    sampling = holds + clock.sample_delay_ns * 1e-9
    reading = holds + PERIOD / 2 - READ_BEFORE
    c1, c2, cf = branch.c1_pf, branch.c2_pf, branch.cf_pf

    # transfer-phase divider
    transfer_p, transfer_n = source_p(reading), source_n(reading)
    if "switch" in terms:
        k_p, k_n = divider_at(branch, transfer_p), divider_at(branch, transfer_n)
    else:
        k_p = k_n = divider_at(branch, COMMON_MODE)

    # sampled inputs
    # Tracking starts as clk rises, from the level that S1 left at x.
    if "tracking" in terms:
        begin = holds - PERIOD / 2
        sampled_p = tracked(source_p, begin, sampling, divider_at(branch, source_p(begin)) * source_p(begin), branch)
        sampled_n = tracked(source_n, begin, sampling, divider_at(branch, source_n(begin)) * source_n(begin), branch)
    else:
        sampled_p, sampled_n = source_p(sampling), source_n(sampling)

    ideal = np.array(held_sides(sampled_p, sampled_n, transfer_p, transfer_n, c1, c2, cf, k_p, k_n, vref))

    # The op-amp's input at the read instant is its settled input plus what it still lacks there,
    # both measured over the output swing in hold at the bias shift that the hold starts with.
    beta = feedback_factor(branch, opamp)
    parts = []
    if "gain" in terms:
        parts.append(input_error(opamp))
    if "settling" in terms:
        parts.append(residual(opamp))
    if not parts:
        return (ideal[0] - ideal[1])[-count:]

    def vd(vout, shift):
        return sum(part(vout, shift) for part in parts)

    if static:
        out = with_gain(ideal, lambda vout: vd(vout, settled_bias(opamp, vout)), beta)
    else:
        b = pump(opamp)
        shift = np.zeros(2)
        out = np.empty_like(ideal)
        for index in range(total):
            out[:, index] = with_gain(ideal[:, index], lambda vout: vd(vout, shift), beta)
            shift = opamp.refresh * shift + b(out[:, index])
    return (out[0] - out[1])[-count:]


def held_samples(branch, opamp, clock, terms=(), vref=VREF, cycles=CYCLES, count=COUNT, amplitude=AMPLITUDE):
    """The held differential samples of a coherent tone (the tone bench's by default)."""
    def source_p(time):
        return tone(time, 1, cycles, count, amplitude)

    def source_n(time):
        return tone(time, -1, cycles, count, amplitude)

    return held(branch, opamp, clock, source_p, source_n, count, terms, vref)


def held_levels(branch, opamp, clock, differential, terms=TERMS, vref=VREF):
    """Held differential outputs for static differential inputs around the common mode, each held long."""
    differential = np.asarray(differential, dtype=float)

    def source_p(time):
        return COMMON_MODE + differential / 2 + 0 * time

    def source_n(time):
        return COMMON_MODE - differential / 2 + 0 * time

    return held(branch, opamp, clock, source_p, source_n, differential.size, terms, vref, static=True)


def term_figures(branch, opamp, clock, vref=VREF):
    """THD of the ideal samples, of each term alone and of all terms together, in dBc."""
    cases = {"ideal": ()}
    cases.update({term: (term,) for term in TERMS})
    cases["all"] = TERMS
    return {name: tone_figures(held_samples(branch, opamp, clock, terms, vref), CYCLES, 2 * AMPLITUDE)["thd_dbc"]
            for name, terms in cases.items()}


def hd3_phase_deg(samples, cycles):
    """Phase of the third harmonic against that of the cube of the fundamental, 0 to 360 degrees."""
    record = np.asarray(samples, dtype=float)
    spectrum = np.fft.fft(record)
    third = spectrum[(3 * int(cycles)) % record.size]
    return float(np.degrees(np.angle(third) - 3 * np.angle(spectrum[int(cycles)])) % 360)
