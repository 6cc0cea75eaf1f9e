"""Noise of the S/H from its parameters, per side and then differential.

Per side, the op-amp's input density 4kT alpha/gm1 reaches the held output as alpha kT/(beta Cc) in
hold, where the closed loop's noise bandwidth is beta gm1/(4 Cc). The same noise, sampled on the
island when the reset opens, arrives with gain (C1 + Cin)/Cf, but R and C1 low-pass it at about
30 MHz, which leaves about 0.3 alpha kT/Cc. The passives add kT/C1 (R sampled in phi1), kT/C2
(C2 reset), kT/(Cf + CL) from the reset switch and about 0.15 kT/pF from the C2 switches, which
sit in series with C2 and do not cancel. The two sides are uncorrelated, so the differential
power is twice a side's; with C1/Cf = 1 the input-referred noise equals the output noise.
"""

from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
RESET_SHARE = 0.3
C2_SWITCH_SHARE = 0.15e12
LOAD_PF = 1.0


@dataclass(frozen=True)
class NoiseTerms:
    sampling: float        # kT/C1, V^2 per side
    cross_reset: float     # kT/C2
    feedback_reset: float  # kT/(Cf + CL)
    cross_switches: float  # C2 switches in series with C2
    opamp_hold: float      # alpha kT/(beta Cc)
    opamp_reset: float     # 0.3 alpha kT/Cc

    def passive(self):
        return self.sampling + self.cross_reset + self.feedback_reset + self.cross_switches

    def opamp(self):
        return self.opamp_hold + self.opamp_reset

    def total(self):
        return self.passive() + self.opamp()


def noise_terms(temp_c, c1_pf, c2_pf, cf_pf, cin_pf, cc_pf, noise_factor, load_pf=LOAD_PF):
    for name, value in (("C1", c1_pf), ("C2", c2_pf), ("Cf", cf_pf), ("Cc", cc_pf)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    if not noise_factor > 0 or cin_pf < 0:
        raise ValueError("the noise factor must be positive and Cin not negative")
    kt = BOLTZMANN * (temp_c + 273.15)
    beta = cf_pf / (c1_pf + c2_pf + cf_pf + cin_pf)
    pf = 1e-12
    return NoiseTerms(
        sampling=kt / (c1_pf * pf),
        cross_reset=kt / (c2_pf * pf),
        feedback_reset=kt / ((cf_pf + load_pf) * pf),
        cross_switches=C2_SWITCH_SHARE * kt,
        opamp_hold=noise_factor * kt / (beta * cc_pf * pf),
        opamp_reset=RESET_SHARE * noise_factor * kt / (cc_pf * pf),
    )


def differential_uvrms(power_per_side):
    return (2.0 * power_per_side) ** 0.5 * 1e6
