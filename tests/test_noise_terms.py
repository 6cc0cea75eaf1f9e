import pytest

from model.noise_terms import differential_uvrms, noise_terms

NOMINAL = dict(temp_c=27, c1_pf=3.0, c2_pf=3.0, cf_pf=3.0, cin_pf=0.45, cc_pf=8.0, noise_factor=6.0)


def test_doubling_cc_halves_the_opamp_noise_power():
    single = noise_terms(**NOMINAL)
    double = noise_terms(**{**NOMINAL, "cc_pf": 16.0})
    assert double.opamp() == pytest.approx(single.opamp() / 2, rel=1e-12)
    assert double.passive() == pytest.approx(single.passive(), rel=1e-12)


def test_sampling_term_is_kt_over_c1():
    terms = noise_terms(**NOMINAL)
    # 300.15 K on 3 pF: 37.15 uVrms
    assert terms.sampling ** 0.5 * 1e6 == pytest.approx(37.15, abs=0.05)


def test_hold_term_grows_as_beta_falls():
    low_beta = noise_terms(**{**NOMINAL, "cin_pf": 3.0})
    assert low_beta.opamp_hold > noise_terms(**NOMINAL).opamp_hold * 1.2


def test_differential_is_twice_the_power_of_a_side():
    assert differential_uvrms(1e-8) == pytest.approx(141.42, abs=0.01)


def test_nominal_total_lies_near_the_plan():
    # the plan's hand figure at tt is about 150 uVrms with alpha 2 and Cc 4.5 pF
    terms = noise_terms(**{**NOMINAL, "noise_factor": 2.0, "cc_pf": 4.5, "cin_pf": 0.9})
    assert 120 < differential_uvrms(terms.total()) < 180


@pytest.mark.parametrize("name", ["c1_pf", "c2_pf", "cf_pf", "cc_pf", "noise_factor"])
def test_zero_values_are_refused(name):
    with pytest.raises(ValueError):
        noise_terms(**{**NOMINAL, name: 0.0})
