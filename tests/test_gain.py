import numpy as np
import pytest

from rx315 import gain
from rx315.gain import ModelError

F_LO = 315e6
F_RF = 320e6

# a source that is a pure resistance: no C_X, a Cc that is a short at RF
RESISTIVE = dict(r_o=450.0, c_x=1e-21, c_c=1.0, c_m=0.0)


def test_leading_factor():
    # division and pole made negligible, w = 1/sqrt(2)
    ratio = gain.conversion_gain(
        gm=0.04, r_o=1e12, c_x=1e-24, r_on=1e-9, c_c=1.0, r2=1500.0, c2=1e-18,
        f_rf=F_RF, f_if=5e6, weight=1 / np.sqrt(2),
    ) / (0.04 * 1500.0)
    assert ratio == pytest.approx(4 * np.sin(np.pi / 8) / np.pi, rel=1e-6)
    assert ratio == pytest.approx(0.487, abs=5e-4)


def test_combiner_weights():
    assert gain.combiner_sum(1 / np.sqrt(2)) == pytest.approx(2.0, rel=1e-12)
    assert gain.combiner_sum() == pytest.approx(1 + np.sqrt(2) * 12 / 17, rel=1e-12)


def test_resistive_division():
    assert gain.division(F_RF, 450.0, 1e-21, 50.0, 1.0) == pytest.approx(0.9, rel=1e-6)


def test_pole_at_corner():
    r2, c2 = 1500.0, 7.5e-12
    corner = 1 / (2 * np.pi * r2 * c2)
    assert gain.pole(corner, r2, c2) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert gain.pole(corner / 100, r2, c2) == pytest.approx(1, abs=1e-4)


def test_gain_scales_with_each_factor():
    base = dict(gm=0.04, r_o=500.0, c_x=0.5e-12, r_on=60.0, c_c=10e-12, r2=1500.0,
                c2=7.5e-12, f_rf=F_RF, f_if=5e6)
    reference = gain.conversion_gain(**base)
    assert gain.conversion_gain(**{**base, "gm": 0.08}) == pytest.approx(2 * reference)
    assert gain.conversion_gain(**base, combiner=0.5) == pytest.approx(reference / 2)
    assert gain.conversion_gain(**base, mixer=gain.MIXER_IDEAL / 2) == pytest.approx(reference / 2)


def test_ideal_pulses_give_ideal_mixer_factor():
    rows = gain.ideal_conductance(60.0)
    mixer = gain.mixer_factor(rows, F_LO, F_RF, r_o=500.0, c_x=0.5e-12, r_on=60.0, c_c=10e-12, c_m=0.0)
    assert mixer == pytest.approx(np.sin(np.pi / 8) / np.pi, rel=2e-3)


def test_half_width_pulses_from_a_resistance():
    # each path conducts over the first half of its eighth, so the current of a
    # resistive source flows only then and the factor is that of a 1/16 pulse
    # the steps converge as 1/order, 0.7% high at 480 tones either side
    rows = gain.ideal_conductance(60.0, samples=4096)
    share = rows.shape[1] // gain.PATHS
    for path in range(gain.PATHS):
        rows[path, path * share + share // 2:(path + 1) * share] = 0
    mixer = gain.mixer_factor(rows, F_LO, F_RF, r_on=60.0, order=480, **RESISTIVE)
    assert mixer == pytest.approx(np.sin(np.pi / 16) / np.pi, rel=1e-2)


def test_folding_of_ideal_pulses():
    rows = gain.ideal_conductance(60.0)
    assert gain.folding(rows, F_LO, 5e6, harmonic=7, **RESISTIVE) == pytest.approx(1 / 7, rel=5e-3)
    assert gain.folding(rows, F_LO, 5e6, harmonic=9, **RESISTIVE) == pytest.approx(1 / 9, rel=5e-3)


def test_swapped_paths_lose_the_tone():
    # paths 1 and 5 exchanged turn D1 over, which the I output must show
    rows = gain.ideal_conductance(60.0)
    swapped = rows[[0, 5, 2, 3, 4, 1, 6, 7]]
    straight = gain.mixer_factor(rows, F_LO, F_RF, r_on=60.0, **RESISTIVE)
    turned = gain.mixer_factor(swapped, F_LO, F_RF, r_on=60.0, **RESISTIVE)
    assert turned < 0.75 * straight


def test_noise_of_an_ideal_transconductor():
    # gamma = 1, so F = 1 + 1/(G_m R_s), 3.01 dB at 20 mS into 50 ohm
    density = np.sqrt(4 * gain.BOLTZMANN * gain.T0 * 0.02)
    shares = gain.noise_factor(
        lna_density=density, gm=0.02, folds=[], lna_fold_density=[], y_in=0.0, f_rf=F_RF,
        tia_density=1e-30, cg=10.0, combiner=1.0, rf_density=1e-30, mixer=gain.MIXER_IDEAL,
    )
    assert shares["lna"] == pytest.approx(1.0, rel=1e-9)
    assert gain.noise_figure_db(shares) == pytest.approx(3.0103, abs=1e-3)


def test_folded_noise_adds():
    density = np.sqrt(4 * gain.BOLTZMANN * gain.T0 * 0.02)
    shares = gain.noise_factor(
        lna_density=density, gm=0.02, folds=[1 / 7, 1 / 9], lna_fold_density=[density, density],
        y_in=0.0, f_rf=F_RF, tia_density=1e-30, cg=10.0, combiner=1.0, rf_density=1e-30,
        mixer=gain.MIXER_IDEAL,
    )
    assert shares["lna"] == pytest.approx(1 + 1 / 49 + 1 / 81, rel=1e-9)


def test_tia_noise_referred_through_the_gain():
    # a TIA output noise equal to the source's own at the I output, with three TIAs summed
    source = np.sqrt(4 * gain.BOLTZMANN * gain.T0 * 50.0)
    weight = 1 / np.sqrt(2)
    shares = gain.noise_factor(
        lna_density=1e-30, gm=0.02, folds=[], lna_fold_density=[], y_in=0.0, f_rf=F_RF,
        tia_density=source * 10 / np.sqrt(2), cg=10.0, combiner=1.0, rf_density=1e-30,
        mixer=gain.MIXER_IDEAL, weight=weight,
    )
    assert shares["tia"] == pytest.approx(1.0, rel=1e-9)


def test_agreement_in_both_orders():
    assert gain.agreement_db(25.9, 25.3) == pytest.approx(0.6)
    assert gain.agreement_db(25.3, 25.9) == pytest.approx(0.6)


@pytest.mark.parametrize("name, value", [("gm", float("nan")), ("r2", -1500.0), ("c2", 0.0), ("c_c", None)])
def test_garbled_parameter_fails(name, value):
    base = dict(gm=0.04, r_o=500.0, c_x=0.5e-12, r_on=60.0, c_c=10e-12, r2=1500.0,
                c2=7.5e-12, f_rf=F_RF, f_if=5e6)
    base[name] = value
    with pytest.raises((ModelError, TypeError)):
        gain.conversion_gain(**base)


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        gain.conversion_gain(gm=0.04, r_o=500.0, c_x=0.5e-12, r_on=60.0, c_c=10e-12, r2=1500.0,
                             f_rf=F_RF, f_if=5e6)


def test_wrong_path_count_fails():
    with pytest.raises(ModelError):
        gain.mixer_factor(gain.ideal_conductance(60.0)[:7], F_LO, F_RF, r_on=60.0, **RESISTIVE)


def test_garbled_waveform_fails():
    rows = gain.ideal_conductance(60.0)
    rows[3, 10] = np.nan
    with pytest.raises(ModelError):
        gain.mixer_factor(rows, F_LO, F_RF, r_on=60.0, **RESISTIVE)


def test_unmatched_folding_fails():
    with pytest.raises(ModelError):
        gain.noise_factor(
            lna_density=1e-11, gm=0.02, folds=[1 / 7, 1 / 9], lna_fold_density=[1e-11],
            y_in=0.0, f_rf=F_RF, tia_density=1e-8, cg=10.0, combiner=1.0, rf_density=1e-12,
            mixer=gain.MIXER_IDEAL,
        )
