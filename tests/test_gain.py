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


def test_corner_frequency_of_a_known_pair():
    assert gain.corner_frequency(1500.0, 7.5e-12) == pytest.approx(14.147e6, rel=1e-4)
    assert gain.corner_frequency(3000.0, 7.5e-12) == pytest.approx(7.074e6, rel=1e-3)
    with pytest.raises(gain.ModelError):
        gain.corner_frequency(-1500.0, 7.5e-12)


def test_gain_scales_with_each_factor():
    base = dict(gm=0.04, r_o=500.0, c_x=0.5e-12, r_on=60.0, c_c=10e-12, r2=1500.0,
                c2=7.5e-12, f_rf=F_RF, f_if=5e6)
    reference = gain.conversion_gain(**base)
    assert gain.conversion_gain(**{**base, "gm": 0.08}) == pytest.approx(2 * reference)
    assert gain.conversion_gain(**base, combiner=0.5) == pytest.approx(reference / 2)
    assert gain.conversion_gain(**base, ratio=0.5) == pytest.approx(reference / 2)
    assert gain.conversion_gain(**base, ratio=2.0) == pytest.approx(2 * reference)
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


def quiet(**changes):
    """noise_factor inputs with every block but the changed ones made negligible."""
    inputs = dict(
        lna_density=1e-30, lna_fold_density=[], switch_density=1e-30, switch_fold_density=[],
        gm=0.02, folds=[], y_in=0.0, tia_density=1e-30, cg=10.0, combiner=1.0,
        rf_density=1e-30, r_f=1650.0, r_on=1e-9, mixer=gain.MIXER_IDEAL, combiner_density=1e-30,
    )
    inputs.update(changes)
    return inputs


FOUR_KT = 4 * gain.BOLTZMANN * gain.T0


def test_noise_of_an_ideal_transconductor():
    # gamma = 1, so F = 1 + 1/(G_m R_s), 3.01 dB at 20 mS into 50 ohm
    density = np.sqrt(FOUR_KT * 0.02)
    shares = gain.noise_factor(**quiet(lna_density=density))
    assert shares["lna"] == pytest.approx(1.0, rel=1e-9)
    assert gain.noise_figure_db(shares) == pytest.approx(3.0103, abs=1e-3)


def test_folded_noise_adds():
    density = np.sqrt(FOUR_KT * 0.02)
    shares = gain.noise_factor(**quiet(
        lna_density=density, folds=[1 / 7, 1 / 9], lna_fold_density=[density, density],
        switch_fold_density=[1e-30, 1e-30],
    ))
    assert shares["lna"] == pytest.approx(1 + 1 / 49 + 1 / 81, rel=1e-9)


def test_input_admittance_scales_the_referral():
    # R_s y_in = 0.5 raises the share by 1.5^2; the opposite sign would lower it to 0.25
    density = np.sqrt(FOUR_KT * 0.02)
    plain = gain.noise_factor(**quiet(lna_density=density))
    loaded = gain.noise_factor(**quiet(lna_density=density, y_in=0.01))
    assert loaded["lna"] / plain["lna"] == pytest.approx(2.25, rel=1e-9)
    reactive = gain.noise_factor(**quiet(lna_density=density, y_in=0.01j))
    assert reactive["lna"] / plain["lna"] == pytest.approx(1.25, rel=1e-9)


def test_switch_noise_referred_like_the_transconductor():
    density = np.sqrt(FOUR_KT * 0.02)
    shares = gain.noise_factor(**quiet(
        switch_density=density, folds=[1 / 7], switch_fold_density=[7 * density], lna_fold_density=[1e-30],
    ))
    assert shares["switch"] == pytest.approx(2.0, rel=1e-9)
    assert shares["lna"] < 1e-30


def test_tia_noise_referred_through_the_gain():
    # a TIA output noise equal to the source's own at the I output, with three TIAs summed
    source = np.sqrt(FOUR_KT * 50.0)
    shares = gain.noise_factor(**quiet(tia_density=source * 10 / np.sqrt(2), weight=1 / np.sqrt(2)))
    assert shares["tia"] == pytest.approx(1.0, rel=1e-9)


def test_feedback_resistor_with_its_switch():
    # a current at RFIN of sqrt(4kT0/R_s) matches the source; R_on = RF doubles it
    current = np.sqrt(FOUR_KT / 50.0) / (np.sqrt(gain.PATHS) * gain.MIXER_IDEAL)
    alone = gain.noise_factor(**quiet(rf_density=current))
    assert alone["rf"] == pytest.approx(1.0, rel=1e-6)
    switched = gain.noise_factor(**quiet(rf_density=current, r_on=1650.0))
    assert switched["rf"] == pytest.approx(2.0, rel=1e-6)


def test_combiner_noise_against_the_source_at_the_output():
    # the source puts sqrt(4kT0 R_s) CG/2 at the output from a matched input
    own = np.sqrt(FOUR_KT * 50.0) * 20.0 / 2
    shares = gain.noise_factor(**quiet(cg=20.0, combiner_density=own))
    assert shares["combiner"] == pytest.approx(1.0, rel=1e-9)
    # nor does the input admittance or the TIA's loop move it, since the combiner follows the loop
    moved = gain.noise_factor(**quiet(cg=20.0, combiner_density=3 * own, y_in=0.02, combiner=0.5))
    assert moved["combiner"] == pytest.approx(9.0, rel=1e-9)


def test_output_densities_give_back_the_combiner():
    cg = 19.5
    shares = gain.noise_factor(**quiet(cg=cg, combiner_density=64.2e-9))
    densities = gain.output_noise(shares, cg)
    assert densities["source"] == pytest.approx(np.sqrt(FOUR_KT * 50.0) * cg / 2, rel=1e-12)
    assert densities["source"] == pytest.approx(8.73e-9, rel=1e-3)
    assert densities["combiner"] == pytest.approx(64.2e-9, rel=1e-9)
    assert gain.output_noise({"tia": 4.0}, cg)["tia"] == pytest.approx(2 * densities["source"])


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_worse_output_in_both_orders(order):
    quiet_shares = {"lna": 1.0, "combiner": 3.0}
    loud_shares = {"lna": 1.0, "combiner": 7.0}
    for loud in ("i", "q"):
        outputs = {name: loud_shares if name == loud else quiet_shares for name in order}
        name, figure = gain.worse_output(outputs)
        assert name == loud
        assert figure == pytest.approx(10 * np.log10(9.0), rel=1e-12)


def test_switch_noise_without_c_m():
    kelvin = 300.0
    thermal = np.sqrt(4 * gain.BOLTZMANN * kelvin * 60.0)
    resistive = gain.switch_noise(60.0, kelvin, F_RF, r_o=500.0, c_x=1e-24, c_c=10e-12, c_m=0.0)
    assert resistive == pytest.approx(thermal / 500.0, rel=1e-9)
    loaded = gain.switch_noise(60.0, kelvin, F_RF, r_o=500.0, c_x=0.5e-12, c_c=10e-12, c_m=0.0)
    assert loaded == pytest.approx(thermal * abs(1 / 500.0 + 2j * np.pi * F_RF * 0.5e-12), rel=1e-9)


def test_switch_noise_matches_a_nodal_solution():
    # the path current from the switch's series source over that from a unit current at X
    r_o, c_x, c_c, c_m, r_on = 500.0, 0.5e-12, 10e-12, 0.2e-12, 60.0
    for frequency in (F_RF, 7 * F_LO + 5e6):
        omega = 2 * np.pi * frequency
        y_x, y_c, y_m = 1 / r_o + 1j * omega * c_x, 1j * omega * c_c, 1j * omega * c_m
        nodes = np.array([[y_x + y_c, -y_c], [-y_c, y_c + y_m + 1 / r_on]])
        from_x = np.linalg.solve(nodes, [1, 0])[1] / r_on
        v_m = np.linalg.solve(nodes, [0, -1 / r_on])[1]
        from_switch = (v_m + 1) / r_on
        expected = np.sqrt(4 * gain.BOLTZMANN * 300.0 * r_on) * abs(from_switch / from_x)
        assert gain.switch_noise(r_on, 300.0, frequency, r_o, c_x, c_c, c_m) == pytest.approx(expected, rel=1e-9)


GAMMA = 8 / np.pi ** 2 * np.sin(np.pi / 8) ** 2


def base_impedance(f_in, r_base, c_base):
    return 1 / (1 / r_base + 2j * np.pi * (f_in - F_LO) * c_base)


def test_feedback_branch_of_ideal_pulses():
    # R_on + 0.1187 Z_BB, capacitive above f_LO and inductive below it
    assert GAMMA == pytest.approx(0.1187, abs=1e-4)
    rows = gain.ideal_conductance(50.0)
    for f_in in (F_RF, 2 * F_LO - F_RF):
        admittance = gain.feedback_admittance(
            rows, F_LO, f_in, c_feed=1e-6, c_node=1e-18, r_base=200.0, c_base=200e-12,
        )
        expected = 50.0 + GAMMA * base_impedance(f_in, 200.0, 200e-12)
        assert abs(1 / admittance - expected) < 1.0
    assert (1 / admittance).imag > 5


def test_feedback_cap_in_series():
    rows = gain.ideal_conductance(50.0)
    admittance = gain.feedback_admittance(
        rows, F_LO, F_RF, c_feed=10e-12, c_node=1e-18, r_base=200.0, c_base=200e-12,
    )
    expected = 50.0 + GAMMA * base_impedance(F_RF, 200.0, 200e-12) + 1 / (2j * np.pi * F_RF * 10e-12)
    assert abs(1 / admittance - expected) < 0.5


def test_feedback_branch_with_every_switch_open():
    # Cf and the node's own capacitance in series
    admittance = gain.feedback_admittance(
        np.zeros((gain.PATHS, 4096)), F_LO, F_RF, c_feed=10e-12, c_node=2e-12, r_base=1650.0, c_base=12e-12,
    )
    assert admittance == pytest.approx(2j * np.pi * F_RF * 10e-12 * 2e-12 / 12e-12, rel=1e-9)


@pytest.mark.parametrize("change", [
    dict(c_feed=0.0), dict(r_base=-1650.0), dict(c_base=float("nan")), dict(c_node=float("nan")),
    dict(c_node=-1e-15), dict(f_in=0.0),
])
def test_feedback_branch_refuses_bad_inputs(change):
    inputs = dict(f_in=F_RF, c_feed=10e-12, c_node=0.36e-12, r_base=1650.0, c_base=12e-12)
    inputs.update(change)
    with pytest.raises(ModelError):
        gain.feedback_admittance(gain.ideal_conductance(60.0), F_LO, **inputs)


def test_feedback_branch_refuses_bad_waveforms():
    rows = gain.ideal_conductance(60.0)
    arguments = dict(c_feed=10e-12, c_node=0.36e-12, r_base=1650.0, c_base=12e-12)
    with pytest.raises(ModelError):
        gain.feedback_admittance(rows[:7], F_LO, F_RF, **arguments)
    negative = rows.copy()
    negative[2, 5] = -1.0
    with pytest.raises(ModelError):
        gain.feedback_admittance(negative, F_LO, F_RF, **arguments)
    garbled = rows.copy()
    garbled[2, 5] = np.nan
    with pytest.raises(ModelError):
        gain.feedback_admittance(garbled, F_LO, F_RF, **arguments)


@pytest.mark.parametrize("change", [
    dict(combiner_density=float("nan")), dict(combiner_density=0.0), dict(y_in=complex(np.nan, 0)),
    dict(switch_density=-1e-12), dict(r_f=0.0), dict(folds=[1 / 7], lna_fold_density=[1e-11],
                                                     switch_fold_density=[float("nan")]),
])
def test_garbled_noise_input_fails(change):
    with pytest.raises(ModelError):
        gain.noise_factor(**quiet(**change))


def test_missing_noise_input_fails():
    inputs = quiet()
    del inputs["combiner_density"]
    with pytest.raises(TypeError):
        gain.noise_factor(**inputs)


def test_garbled_shares_fail():
    with pytest.raises(ModelError):
        gain.noise_figure_db({"lna": float("nan")})
    with pytest.raises(ModelError):
        gain.noise_figure_db({"lna": 1.0, "combiner": -0.5})
    with pytest.raises(ModelError):
        gain.worse_output({})
    with pytest.raises(ModelError):
        gain.output_noise({"combiner": float("nan")}, 19.5)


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
        gain.noise_factor(**quiet(folds=[1 / 7, 1 / 9], lna_fold_density=[1e-11], switch_fold_density=[1e-12, 1e-12]))
    with pytest.raises(ModelError):
        gain.noise_factor(**quiet(folds=[1 / 7, 1 / 9], lna_fold_density=[1e-11, 1e-11], switch_fold_density=[]))


def test_baseband_source_of_ideal_pulses():
    # each node conducts for an eighth of the period into r_o, so it sees 8 (R_on + r_o);
    # ideal edges converge slowly with the order, real conduction waveforms do not
    rows = gain.ideal_conductance(50.0)
    admittance = gain.baseband_admittance(
        rows, F_LO, 5e6, r_o=500.0, c_x=1e-21, c_c=1e-6, c_m=0.0, c_h=100e-12, order=240,
    )
    assert 1 / admittance.real == pytest.approx(8 * 550.0, rel=0.05)
    assert abs(admittance.imag) < 0.02 * admittance.real
    wider = gain.baseband_admittance(
        rows, F_LO, 5e6, r_o=1000.0, c_x=1e-21, c_c=1e-6, c_m=0.0, c_h=100e-12, order=240,
    )
    assert admittance.real / wider.real == pytest.approx(1050 / 550, rel=0.05)


def test_baseband_source_refuses_bad_input():
    rows = gain.ideal_conductance(50.0)
    common = dict(r_o=500.0, c_x=1e-15, c_c=1e-11, c_m=0.0, c_h=5e-12)
    with pytest.raises(ModelError):
        gain.baseband_admittance(rows[:7], F_LO, 5e6, **common)
    with pytest.raises(ModelError):
        gain.baseband_admittance(rows, F_LO, 5e6, **{**common, "c_h": 0.0})
    with pytest.raises(ModelError):
        gain.baseband_admittance(rows, F_LO, 5e6, **common, pair=(2, 2))
    with pytest.raises(ModelError):
        gain.baseband_admittance(rows, F_LO, 5e6, **common, pair=(0, 8))
