import numpy as np
import pytest

from rx315 import gain, model
from rx315.model import EVEN, F_LO, PATHS, ModelError

GAIN_I, GAIN_Q = model.ideal_gains()
RISE, FALL = model.ideal_edges()


def alternate(even, odd):
    return np.where(EVEN, even, odd)


def widths(even, odd, centre=(RISE + FALL) / 2):
    width = alternate(even, odd)
    return centre - width / 2, centre + width / 2


def quiet_spread(**changes):
    fields = dict(
        rise=RISE, fall=FALL, sigma_rise=np.zeros(PATHS), sigma_fall=np.zeros(PATHS),
        sigma_centre=0.0, sigma_width=0.0, gain_i=GAIN_I, gain_q=GAIN_Q,
        sigma_weight_i=np.zeros(4), sigma_weight_q=np.zeros(4), sigma_path=np.zeros(PATHS))
    fields.update(changes)
    return model.Spread(**fields)


# harmonic response

def test_ideal_pulses_leave_only_the_weight_rounding():
    figures = model.part_rejection(GAIN_I, GAIN_Q, RISE, FALL)
    assert figures["hr3_i_db"] == pytest.approx(63.13, abs=0.01)
    assert figures["hr5_i_db"] == pytest.approx(67.57, abs=0.01)
    assert figures["hr3_q_db"] == pytest.approx(figures["hr3_i_db"], abs=1e-6)


def test_exact_weights_and_pulses_reject_completely():
    gain_i, _ = model.ideal_gains(weight=1 / np.sqrt(2))
    assert model.rejection_db(gain_i, RISE, FALL, 3) > 200


def test_fundamental_coefficient_of_a_12_5_percent_pulse():
    c = model.coefficients(RISE[:1], FALL[:1], 1)
    assert abs(c[0]) == pytest.approx(np.sin(np.pi / 8) / np.pi, rel=1e-9)


@pytest.mark.parametrize("offset, expected", [(1e-12, 46.4), (2e-12, 40.4)])
def test_alternating_centres(offset, expected):
    # 0.83/(w_LO delta), delta the even less odd centre, twice the offset
    shift = alternate(offset, -offset)
    figures = model.part_rejection(GAIN_I, GAIN_Q, RISE + shift, FALL + shift)
    assert figures["hr3_i_db"] == pytest.approx(expected, abs=0.1)
    assert figures["hr5_i_db"] == pytest.approx(expected, abs=0.1)


def test_even_odd_width_difference_at_the_turn_on_width():
    rise, fall = widths(258.25e-12, 253.75e-12)
    figures = model.part_rejection(GAIN_I, GAIN_Q, rise, fall)
    assert figures["hr3_i_db"] == pytest.approx(42.8, abs=0.1)


def test_width_difference_costs_less_on_a_wider_pulse():
    narrow = model.rejection_db(GAIN_I, *widths(258.25e-12, 253.75e-12), 3)
    wide = model.rejection_db(GAIN_I, *widths(332.25e-12, 327.75e-12), 3)
    assert wide > narrow + 1


def test_centre_sign_does_not_matter_but_size_does():
    shift = alternate(1e-12, -1e-12)
    plus = model.rejection_db(GAIN_I, RISE + shift, FALL + shift, 3)
    minus = model.rejection_db(GAIN_I, RISE - shift, FALL - shift, 3)
    assert plus == pytest.approx(minus, abs=0.01)
    assert model.rejection_db(GAIN_I, RISE + 2 * shift, FALL + 2 * shift, 3) < plus - 5


def test_one_weight_error_reaches_i_alone():
    gain_i = GAIN_I.copy()
    gain_i[[1, 5]] *= (12 / 16) / model.WEIGHT
    gain_q = GAIN_Q.copy()
    figures = model.part_rejection(gain_i, gain_q, RISE, FALL)
    assert figures["hr3_i_db"] == pytest.approx(35.4, abs=0.1)
    assert figures["hr3_q_db"] == pytest.approx(63.13, abs=0.01)


def test_common_delay_and_common_gain_change_nothing():
    base = model.part_rejection(GAIN_I, GAIN_Q, RISE, FALL)
    moved = model.part_rejection(3 * GAIN_I, 3 * GAIN_Q, RISE + 50e-12, FALL + 50e-12)
    for name in base:
        assert moved[name] == pytest.approx(base[name], abs=1e-6)


@pytest.mark.parametrize("name", ["gain_i", "gain_q", "rise", "fall"])
def test_wrong_path_count_fails(name):
    arguments = dict(gain_i=GAIN_I, gain_q=GAIN_Q, rise=RISE, fall=FALL)
    arguments[name] = arguments[name][:7]
    with pytest.raises(ModelError, match="7 paths"):
        model.part_rejection(**arguments)


def test_pulse_falling_before_it_rises_fails():
    with pytest.raises(ModelError, match="falls before"):
        model.part_rejection(GAIN_I, GAIN_Q, FALL, RISE)


def test_not_finite_input_fails():
    gain_i = GAIN_I.copy()
    gain_i[2] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        model.part_rejection(gain_i, GAIN_Q, RISE, FALL)


# statistics

def test_quiet_spread_draws_the_nominal_part():
    trials = model.draw(quiet_spread(), 20, seed=1)
    for output in ("i", "q"):
        assert np.allclose(trials[f"hr3_{output}"], 63.131, atol=1e-3)
        assert np.allclose(trials[f"hr5_{output}"], 67.568, atol=1e-3)


def test_even_odd_centre_sigma_sets_the_percentile():
    # |delta| of 2.2 ps or more in 5% of trials, where a fixed 2.2 ps gives 39.6 dB
    exact_i, exact_q = model.ideal_gains(1 / np.sqrt(2))
    spread = quiet_spread(sigma_centre=2.2e-12 / 1.96, gain_i=exact_i, gain_q=exact_q)
    trials = model.draw(spread, 4000, seed=3)
    fixed = model.rejection_db(spread.gain_i, RISE + alternate(1.1e-12, -1.1e-12),
                               FALL + alternate(1.1e-12, -1.1e-12), 3)
    assert model.percentile(trials["hr3_i"]) == pytest.approx(fixed, abs=0.3)
    assert model.percentile(trials["hr3_q"]) == pytest.approx(fixed, abs=0.3)


def test_q_weight_error_shows_on_q_alone():
    # a TIA 2 weight of 12/16 units on Q, as in the part test above, with exact I weights
    exact_i, exact_q = model.ideal_gains(1 / np.sqrt(2))
    gain_q = exact_q.copy()
    gain_q[[2, 6]] *= 0.75
    trials = model.draw(quiet_spread(gain_i=exact_i, gain_q=gain_q), 5, seed=1)
    # the error -0.25 on paths 2 and 6 leaves 0.5 |c_3| at 3 f_LO and takes 0.5 |c_1|
    # from the ideal 4 |c_1|, and |c_3 / c_1| = sin(3 pi/8) / (3 sin(pi/8))
    arithmetic = 20 * np.log10(3.5 / (0.5 * np.sin(3 * np.pi / 8) / (3 * np.sin(np.pi / 8))))
    assert arithmetic == pytest.approx(18.79, abs=0.01)
    assert np.allclose(trials["hr3_q"], arithmetic, atol=1e-6)
    assert np.all(trials["hr3_i"] > 200)


def test_i_and_q_share_the_edges_but_not_the_weights():
    spread = quiet_spread(sigma_centre=1e-12)
    trials = model.draw(spread, 50, seed=2)
    assert np.allclose(trials["hr3_i"], trials["hr3_q"], atol=1e-9)
    spread = quiet_spread(sigma_weight_q=np.full(4, 0.01))
    trials = model.draw(spread, 50, seed=2)
    assert np.allclose(trials["hr3_i"], 63.131, atol=1e-3)
    assert model.percentile(trials["hr3_q"]) < 50


def test_draws_repeat_with_the_seed_and_differ_without_it():
    spread = quiet_spread(sigma_rise=np.full(PATHS, 1e-12), sigma_path=np.full(PATHS, 0.005))
    first = model.draw(spread, 50, seed=7)["hr3_i"]
    again = model.draw(spread, 50, seed=7)["hr3_i"]
    other = model.draw(spread, 50, seed=8)["hr3_i"]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_gain_sigma_lowers_the_rejection():
    trials = model.draw(quiet_spread(sigma_path=np.full(PATHS, 0.01)), 200, seed=1)
    assert model.percentile(trials["hr3_i"]) < 45
    assert model.percentile(trials["hr3_q"]) < 45


# conduction waveforms

def hard_pulse_responses(r_o=1e9, c_x=1e-18, c_m=0.0):
    rows = gain.ideal_conductance(60.0, 4096)
    return model.waveform_responses(rows, F_LO, 5e6, r_o, c_x, 10e-12, c_m)


def test_hard_pulses_through_a_stiff_source_give_the_pulse_model():
    responses = hard_pulse_responses()
    for n in (3, 5):
        assert model.waveform_rejection_db(GAIN_I, responses, n) == pytest.approx(
            model.rejection_db(GAIN_I, RISE, FALL, n), abs=1e-3)
        assert model.waveform_rejection_db(GAIN_Q, responses, n) == pytest.approx(
            model.rejection_db(GAIN_Q, RISE, FALL, n), abs=1e-3)


def test_pulse_scales_are_the_division_at_each_harmonic():
    # r_o || C_X against R_on and Cc: 0.857, 0.850 and 0.834 at f_LO, 3 f_LO and 5 f_LO
    responses = hard_pulse_responses(r_o=514, c_x=500e-15)
    scales = model.pulse_scales(responses, RISE, FALL)
    for n in (1, 3, 5):
        division = gain.division(n * F_LO + 5e6, 514, 500e-15, 60.0, 10e-12)
        assert abs(scales[n]) == pytest.approx(division, rel=1e-5)
    assert abs(scales[1]) == pytest.approx(0.857, abs=1e-3)
    assert abs(scales[5]) == pytest.approx(0.834, abs=1e-3)


def test_waveform_draw_of_hard_pulses_follows_the_pulse_draw():
    changes = dict(sigma_centre=1e-12, sigma_width=2e-12, sigma_rise=np.full(PATHS, 0.5e-12),
                   sigma_path=np.full(PATHS, 0.003))
    pulses = model.draw(quiet_spread(**changes), 40, seed=6)
    waveform = model.draw(quiet_spread(responses=hard_pulse_responses(), **changes), 40, seed=6)
    for name in ("hr3_i", "hr3_q", "hr5_i", "hr5_q"):
        assert np.allclose(waveform[name], pulses[name], atol=1e-3)


@pytest.mark.parametrize("change", ["drop", "short", "nan"])
def test_bad_responses_fail(change):
    responses = hard_pulse_responses()
    if change == "drop":
        del responses[5]
    elif change == "short":
        responses[3] = responses[3][:7]
    else:
        responses[1][2] = np.nan
    with pytest.raises(ModelError, match="responses"):
        quiet_spread(responses=responses)


# fit uncertainty

DEGREES = dict(edge=9, centre=11, width=11, weight=19, path=9)


def test_uncertain_sigma_follows_its_sampling_distribution():
    # sigma_hat^2 nu / sigma^2 is chi2 with nu degrees, so the drawn sigma^2 has
    # mean sigma_hat^2 nu / (nu - 2), and 11 degrees spread it over about 0.7 to 1.6
    generator = np.random.default_rng(5)
    drawn = model.uncertain(generator, np.full(20000, 2.0), 11)
    assert np.mean(drawn ** 2) == pytest.approx(4.0 * 11 / 9, rel=0.03)
    assert np.percentile(drawn, 5) == pytest.approx(2.0 * np.sqrt(11 / 19.675), rel=0.03)
    assert np.percentile(drawn, 95) == pytest.approx(2.0 * np.sqrt(11 / 4.575), rel=0.03)
    assert model.uncertain(generator, 2.0, None) == 2.0


def test_uncertainty_lowers_the_percentile():
    spread = quiet_spread(sigma_centre=1e-12, sigma_width=2e-12)
    plain = model.percentile(model.draw(spread, 2000, seed=4)["hr3_i"])
    spread.degrees = dict(DEGREES, centre=3, width=3)
    wide = model.percentile(model.draw(spread, 2000, seed=4)["hr3_i"])
    assert plain - 6 < wide < plain - 1


@pytest.mark.parametrize("degrees, message", [
    ({"edge": 9}, "no degrees of freedom"),
    (dict(DEGREES, path=0.5), "below 1"),
    (dict(DEGREES, width=np.nan), "below 1"),
])
def test_bad_degrees_fail(degrees, message):
    with pytest.raises(ModelError, match=message):
        quiet_spread(degrees=degrees)


def test_percentile_ignores_order():
    values = np.array([50.0, 40.0, 45.0, 60.0, 38.0])
    assert model.percentile(values) == model.percentile(values[::-1])
    assert model.percentile(values) < 40


def test_percentile_of_nothing_fails():
    with pytest.raises(ModelError):
        model.percentile([])


def test_negative_sigma_fails():
    with pytest.raises(ModelError, match="sigma"):
        quiet_spread(sigma_centre=-1e-12)


@pytest.mark.parametrize("name", ["sigma_weight_i", "sigma_weight_q"])
def test_wrong_weight_count_fails(name):
    with pytest.raises(ModelError, match="TIAs"):
        quiet_spread(**{name: np.zeros(8)})


# production use

def part_text(weight=model.WEIGHT, **changes):
    gain_i, gain_q = model.ideal_gains(weight)
    lines = {}
    for k in range(PATHS):
        lines[f"gain_i_{k}"] = f"{0.25 * gain_i[k]:.9f}"
        lines[f"gain_q_{k}"] = f"{0.25 * gain_q[k]:.9f}"
        lines[f"rise_{k}_ps"] = "70.0"
        lines[f"fall_{k}_ps"] = "-70.0"
    lines.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in lines.items() if value is not None)


def test_part_file_gives_the_part(tmp_path, capsys):
    late = {f"{edge}_{k}_ps": value for k in range(0, PATHS, 2)
            for edge, value in (("rise", "70.1"), ("fall", "-69.9"))}
    path = tmp_path / "part.txt"
    path.write_text(part_text(weight=1 / np.sqrt(2), **late))
    assert model.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"hr3_i_db", "hr3_q_db", "hr5_i_db", "hr5_q_db"}

    # even centres 0.1 ps late: HR3 = (2/3)/(w_LO delta) |c1|/|c3| to first order
    share = (1 / F_LO / 8 - 140e-12) * F_LO
    ratio = 3 * np.sin(np.pi * share) / np.sin(3 * np.pi * share)
    expected = 20 * np.log10(2 / 3 / (2 * np.pi * F_LO * 0.1e-12) * ratio)
    assert float(printed["hr3_i_db"]) == pytest.approx(expected, abs=0.05)


def test_committed_example_part(capsys):
    assert model.main(["tests/cases/part_example.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 30 < float(printed["hr3_i_db"]) < 80


@pytest.mark.parametrize("changes, message", [
    ({"gain_q_5": None}, "missing gain_q_5"),
    ({"gain_i_3": "0.1x"}, ":13: gain_i_3 is not a number"),
    ({"gain_i_8": "0.1"}, "unknown field gain_i_8"),
    ({"rise_1_ps": "nan"}, "rise_1_ps is not finite"),
])
def test_bad_part_file_names_the_fault(tmp_path, capsys, changes, message):
    path = tmp_path / "part.txt"
    path.write_text(part_text(**changes))
    assert model.main([str(path)]) == 2
    assert message in capsys.readouterr().err


def test_line_that_is_no_field_fails(tmp_path, capsys):
    path = tmp_path / "part.txt"
    path.write_text(part_text() + "gain_i_0 0.25\n")
    assert model.main([str(path)]) == 2
    assert ":33: not a 'name = number' line" in capsys.readouterr().err


def test_repeated_field_fails(tmp_path, capsys):
    path = tmp_path / "part.txt"
    path.write_text(part_text() + "gain_i_0 = 0.25\n")
    assert model.main([str(path)]) == 2
    assert "gain_i_0 given twice" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.txt")]) == 2
    assert "none.txt" in capsys.readouterr().err


def test_other_lo_frequency_is_taken(tmp_path):
    path = tmp_path / "part.txt"
    path.write_text(part_text(f_lo_hz="433.92e6"))
    part = model.read_part(path)
    assert part["f_lo"] == pytest.approx(433.92e6)
    assert part["rise"][1] == pytest.approx(1 / 433.92e6 / 8 + 70e-12)
