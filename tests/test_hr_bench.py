import numpy as np
import pytest

from rx315 import hr_bench, model
from rx315.hr_bench import T_LO, FitError
from rx315.model import EVEN, PATHS

PS = 1e-12
PARITY = np.where(EVEN, 0.5, -0.5)


# edge tables from waveforms

def pulse_lines(rise_offsets, fall_offsets, anchor, periods=3, step=1 * PS):
    time = np.arange(0, anchor + (periods + 1) * T_LO, step)
    lines = []
    for k in range(PATHS):
        signal = np.zeros_like(time)
        for m in range(periods):
            rise = anchor + m * T_LO + k * T_LO / PATHS + rise_offsets[k]
            fall = anchor + m * T_LO + (k + 1) * T_LO / PATHS + fall_offsets[k]
            # 40 ps ramps centred on each edge
            up = np.clip((time - rise) / (40 * PS) + 0.5, 0, 1)
            down = np.clip((time - fall) / (40 * PS) + 0.5, 0, 1)
            signal += up - down
        lines.append(signal)
    return time, lines


def test_edge_table_gives_each_offset():
    rise = np.array([0, 3, -2, 1, 0, 0, 5, -4]) * PS
    fall = np.array([-70, -71, -69, -70, -72, -68, -70, -75]) * PS
    time, lines = pulse_lines(rise, fall, anchor=2e-9)
    found_rise, found_fall = hr_bench.edge_table(time, [lines, lines], 0.5, 2e-9)
    assert found_rise.shape == (2, PATHS)
    assert np.allclose(found_rise[1], rise, atol=0.01 * PS)
    assert np.allclose(found_fall[0], fall, atol=0.01 * PS)


def test_edge_table_tells_rise_from_fall():
    rise = np.full(PATHS, 70 * PS)
    fall = np.full(PATHS, -70 * PS)
    time, lines = pulse_lines(rise, fall, anchor=2e-9)
    found_rise, found_fall = hr_bench.edge_table(time, [lines], 0.5, 2e-9)
    assert np.allclose(found_rise, 70 * PS, atol=0.01 * PS)
    assert np.allclose(found_fall, -70 * PS, atol=0.01 * PS)


def test_missing_edge_fails():
    time, lines = pulse_lines(np.zeros(PATHS), np.zeros(PATHS), anchor=2e-9)
    lines[5] = np.zeros_like(time)
    with pytest.raises(FitError, match="path 5 has 0 rising edges"):
        hr_bench.edge_table(time, [lines], 0.5, 2e-9)


def test_missing_line_of_an_instance_fails():
    time, lines = pulse_lines(np.zeros(PATHS), np.zeros(PATHS), anchor=2e-9)
    with pytest.raises(FitError, match="instance 1 holds 7 lines"):
        hr_bench.edge_table(time, [lines, lines[:7]], 0.5, 2e-9)


def test_short_record_fails():
    time, lines = pulse_lines(np.zeros(PATHS), np.zeros(PATHS), anchor=2e-9, periods=1)
    with pytest.raises(FitError, match="rising edges"):
        hr_bench.edge_table(time, [lines], 0.5, 2e-9, periods=2)


# edge fit

SIGMA_RISE = np.linspace(0.3, 1.0, PATHS) * PS
SIGMA_FALL = np.linspace(1.0, 0.4, PATHS) * PS


def synthetic_edges(count, seed=5, centre=(0.3 * PS, 0.4 * PS), width=(4.5 * PS, 2.0 * PS)):
    generator = np.random.default_rng(seed)
    nominal_rise = 70 * PS + generator.normal(0, 2 * PS, PATHS)
    nominal_fall = -70 * PS + generator.normal(0, 2 * PS, PATHS)
    delay = generator.normal(0, 5 * PS, (count, 1))
    centres = generator.normal(*centre, (count, 1))
    widths = generator.normal(*width, (count, 1))
    rise = (nominal_rise + delay + PARITY * (centres - widths / 2)
            + generator.normal(0, 1, (count, PATHS)) * SIGMA_RISE)
    fall = (nominal_fall + delay + PARITY * (centres + widths / 2)
            + generator.normal(0, 1, (count, PATHS)) * SIGMA_FALL)
    return rise, fall, nominal_rise, nominal_fall


def test_fit_recovers_equal_per_edge_sigmas():
    rise, fall, _, _ = synthetic_edges(4000)
    generator = np.random.default_rng(2)
    rise += generator.normal(0, 1.5 * PS, rise.shape)
    fall += generator.normal(0, 1.5 * PS, fall.shape)
    fit = hr_bench.fit_edges(rise, fall)
    expected = np.sqrt(np.concatenate([SIGMA_RISE, SIGMA_FALL]) ** 2 + (1.5 * PS) ** 2)
    sigma = np.concatenate([fit["sigma_rise"], fit["sigma_fall"]])
    assert np.allclose(sigma, expected, rtol=0.08)


def test_unequal_sigmas_lean_towards_their_mean():
    fit = hr_bench.fit_edges(*synthetic_edges(4000)[:2])
    # each edge takes (I - H)_jl^2 of every edge's variance, over 13/16
    basis = hr_bench.edge_basis()
    keep = np.eye(2 * PATHS) - basis @ np.linalg.solve(basis.T @ basis, basis.T)
    variance = np.concatenate([SIGMA_RISE, SIGMA_FALL]) ** 2
    expected = np.sqrt(keep ** 2 @ variance / (13 / 16))
    sigma = np.concatenate([fit["sigma_rise"], fit["sigma_fall"]])
    assert np.allclose(sigma, expected, rtol=0.05)
    assert sigma[0] > SIGMA_RISE[0] * 1.1


def test_fit_recovers_even_odd_terms():
    rise, fall, nominal_rise, nominal_fall = synthetic_edges(4000)
    fit = hr_bench.fit_edges(rise, fall)
    centre, width = hr_bench.even_odd_terms(nominal_rise[None, :], nominal_fall[None, :])
    assert fit["centre_mean"] == pytest.approx(centre[0] + 0.3 * PS, abs=0.03 * PS)
    assert fit["width_mean"] == pytest.approx(width[0] + 4.5 * PS, abs=0.1 * PS)

    # the per-edge parts stay in the instance terms
    own = np.sum(SIGMA_RISE ** 2 + SIGMA_FALL ** 2)
    assert fit["centre_sigma"] == pytest.approx(np.sqrt((0.4 * PS) ** 2 + own / 64), rel=0.05)
    assert fit["width_sigma"] == pytest.approx(np.sqrt((2.0 * PS) ** 2 + own / 16), rel=0.05)


def test_fit_of_few_instances_is_near():
    fit = hr_bench.fit_edges(*synthetic_edges(12, seed=9)[:2])
    assert 0.5 < np.mean(fit["sigma_rise"] / SIGMA_RISE) < 1.5
    assert 0.5 < np.mean(fit["sigma_fall"] / SIGMA_FALL) < 1.5


def test_nominal_edges_hold_the_mean_terms():
    fit = hr_bench.fit_edges(*synthetic_edges(4000)[:2])
    centre, width = hr_bench.even_odd_terms(fit["rise"][None, :], fit["fall"][None, :])
    assert centre[0] == pytest.approx(fit["centre_mean"], abs=1e-18)
    assert width[0] == pytest.approx(fit["width_mean"], abs=1e-18)


def test_identical_instances_fail():
    rise, fall = synthetic_edges(1)[:2]
    with pytest.raises(FitError, match="zero"):
        hr_bench.fit_edges(np.repeat(rise, 12, axis=0), np.repeat(fall, 12, axis=0))


def test_too_few_instances_fail():
    with pytest.raises(FitError, match="too few"):
        hr_bench.fit_edges(*synthetic_edges(2)[:2])


def test_missing_edge_in_table_fails():
    rise, fall = synthetic_edges(12)[:2]
    fall[3, 6] = np.nan
    with pytest.raises(FitError, match="missing"):
        hr_bench.fit_edges(rise, fall)


def test_table_of_wrong_width_fails():
    rise, fall = synthetic_edges(12)[:2]
    with pytest.raises(FitError, match="shape"):
        hr_bench.fit_edges(rise[:, :7], fall[:, :7])


# weights and gains

def test_weights_from_branch_currents():
    feedback = (np.full(3, 1e-5), np.full(3, -1e-5))
    branch = {0: (np.full(3, -1e-5), np.full(3, 1e-5)),
              1: (np.array([-12 / 17, -0.70, -0.71]) * 1e-5, np.full(3, 12 / 17 * 1e-5))}
    weights = hr_bench.fit_weights(branch, feedback)
    assert np.allclose(weights[0], 1)
    assert weights[1][0] == pytest.approx(12 / 17)
    assert weights[1][1] == pytest.approx((0.70 + 12 / 17) / 2)


def test_feedback_without_current_fails():
    with pytest.raises(FitError, match="no current"):
        hr_bench.fit_weights({0: (np.ones(3), np.ones(3))}, (np.ones(3), np.array([1, 0, 1])))


def test_relative_sigma():
    values = 1000 * (1 + 0.003 * np.array([-1, 0, 1]))
    assert hr_bench.relative_sigma(values, "r2") == pytest.approx(0.003)
    with pytest.raises(FitError, match="zero"):
        hr_bench.relative_sigma(np.full(5, 1000.0), "r2")
    with pytest.raises(FitError, match="too few"):
        hr_bench.relative_sigma([1000.0, 1001.0], "r2")


def test_relative_sigma_within_groups():
    generator = np.random.default_rng(4)
    own = generator.normal(0, 0.003, 4000)
    shared = np.repeat(generator.normal(0, 0.02, 1000), 4)
    values = 1500 * (1 + shared + own)
    assert hr_bench.relative_sigma(values, "gain", group=4) == pytest.approx(0.003, rel=0.05)
    assert hr_bench.relative_sigma(values, "gain") > 0.015
    with pytest.raises(FitError, match="groups of 4"):
        hr_bench.relative_sigma(values[:-1], "gain", group=4)


def test_gains_follow_the_ideal_pattern():
    weight = 12 / 17
    gains = hr_bench.nominal_gains({0: 1.0, 1: weight, 3: weight}, 1500.0, 1500.0)
    assert np.allclose(gains, 1500 * model.ideal_gains(weight)[0])


def test_q_gains_follow_the_ideal_pattern():
    weight = 12 / 17
    gains = hr_bench.nominal_gains({1: weight, 2: 1.0, 3: weight}, 1500.0, 1500.0, "q")
    assert np.allclose(gains, 1500 * model.ideal_gains(weight)[1])


def test_gains_take_each_input_own_gain():
    gains = hr_bench.nominal_gains({0: 1.0, 1: 0.7, 3: 0.7}, 1500.0, 1400.0)
    assert gains[0] == pytest.approx(1500)
    assert gains[4] == pytest.approx(-1400)
    assert gains[7] == pytest.approx(0.7 * 1400)


@pytest.mark.parametrize("values", [[0.4, 1.1, 0.7], [0.7, 1.1, 0.4], [1.1, 0.4, 0.7]])
def test_worst_in_any_order(values):
    assert hr_bench.worst(values) == (1.1, 0.4)


def test_worst_of_nothing_fails():
    with pytest.raises(FitError):
        hr_bench.worst([])


def combiner_values(count, currents):
    """Printed branch currents of a combiner deck: base 0, each driven input its own current."""
    _, driven = hr_bench.combiner_deck("t", "h", "n", "r", count, 1.8)
    values = {}
    for name in ["base"] + driven:
        for output in ("i", "q"):
            for side in "pn":
                for n in range(count):
                    values[f"{name}_{output}{side}_{n}"] = currents.get((name, output, side), 0.0)
    return values, driven


def test_combiner_weights_of_each_output():
    # 1 V across 12 and 17 kohm units, the feedback branches on 12
    unity, weighted = 1 / 12e3, 1 / 17e3
    currents = {
        ("d0p", "i", "p"): unity, ("d0n", "i", "n"): unity,
        ("d1p", "i", "p"): weighted, ("d1n", "i", "n"): weighted,
        ("d3n", "i", "p"): weighted, ("d3p", "i", "n"): weighted,
        ("ioutn", "i", "p"): unity, ("ioutp", "i", "n"): unity,
        ("d1p", "q", "p"): weighted, ("d1n", "q", "n"): weighted,
        ("d2p", "q", "p"): 0.9 * unity, ("d2n", "q", "n"): 0.9 * unity,
        ("d3p", "q", "p"): weighted, ("d3n", "q", "n"): weighted,
        ("qoutn", "q", "p"): unity, ("qoutp", "q", "n"): unity,
    }
    values, driven = combiner_values(3, currents)
    weights = hr_bench.combiner_weights(values, driven, 3)
    assert set(weights["i"]) == {0, 1, 3} and set(weights["q"]) == {1, 2, 3}
    assert np.allclose(weights["i"][0], 1) and np.allclose(weights["i"][3], 12 / 17)
    assert np.allclose(weights["q"][2], 0.9) and np.allclose(weights["q"][1], 12 / 17)


def test_combiner_deck_reads_all_four_summing_nodes():
    text, driven = hr_bench.combiner_deck("t", "h", "n", "r", 2, 1.8)
    assert {"d2p", "d2n", "qoutp", "qoutn", "ioutp", "d0p"} <= set(driven)
    for node in ("sip", "sin", "sqp", "sqn"):
        assert f"i(v{node}1)" in text


def test_missing_q_current_fails():
    values, driven = combiner_values(2, {("qoutn", "q", "p"): 1.0, ("qoutp", "q", "n"): 1.0,
                                         ("ioutn", "i", "p"): 1.0, ("ioutp", "i", "n"): 1.0})
    del values["d2n_qn_1"]
    with pytest.raises(KeyError):
        hr_bench.combiner_weights(values, driven, 2)
    with pytest.raises(FitError, match="missing d2n_qn_1"):
        hr_bench.read_figures("", ["d2n_qn_1"])


@pytest.mark.parametrize("i_worse", [True, False])
def test_rows_take_the_worse_output(i_worse):
    low = np.linspace(38, 48, 200)
    high = low + 3
    trials = {"hr3_i": low if i_worse else high, "hr3_q": high if i_worse else low,
              "hr5_i": high if i_worse else low, "hr5_q": low if i_worse else high}
    figures = hr_bench.percentiles(trials)
    assert figures["hr3_p5_db"] == pytest.approx(model.percentile(low))
    assert figures["hr5_p5_db"] == pytest.approx(model.percentile(low))
    assert figures["hr3_i_p5_db"] == pytest.approx(model.percentile(low if i_worse else high))
    assert figures["hr3_q_p5_db"] == pytest.approx(model.percentile(high if i_worse else low))


# nominal part and fit uncertainty

HEADER = "* slow_cold sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=1\n"


def test_nominal_setting_turns_mismatch_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    setting = {"folder": tmp_path, "header": str(header), "seed": 1, "title": "hr", "prefix": ""}
    nominal = hr_bench.nominal_setting(setting)
    text = (tmp_path / "nominal_header.spice").read_text()
    assert ".param MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    assert ".param MC_PR_SWITCH=0" in text
    assert nominal["seed"] is None and nominal["prefix"] == "nominal_"
    assert nominal["header"] == str(tmp_path / "nominal_header.spice")


@pytest.mark.parametrize("text", [HEADER.replace("=1\n.param MC_PR", "=0\n.param MC_PR"),
                                  HEADER + ".param mc_mm_switch = 1\n", None])
def test_header_without_one_mismatch_switch_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    if text is not None:
        header.write_text(text)
    setting = {"folder": tmp_path, "header": str(header), "seed": 1, "title": "hr", "prefix": ""}
    with pytest.raises(FitError, match="header"):
        hr_bench.nominal_setting(setting)


def test_degrees_of_freedom_of_the_bench_counts():
    degrees = hr_bench.degrees_of_freedom(12, 20, 12)
    assert degrees["edge"] == pytest.approx(11 * 13 / 16)
    assert degrees["width"] == 11 and degrees["weight"] == 19 and degrees["path"] == 9


SYNTHETIC = dict(edge=1.5 * PS, centre=1.0 * PS, width=3.5 * PS, weight=0.003, path=0.003)


def synthetic_part(generator, generators=12, combiners=20, amplifiers=12):
    """Instance tables of a part of known sigmas, about ideal edges and weights."""
    delay = generator.normal(0, 5 * PS, (generators, 1))
    centre = generator.normal(0, SYNTHETIC["centre"], (generators, 1))
    width = generator.normal(0, SYNTHETIC["width"], (generators, 1))
    rise = (delay + PARITY * (centre - width / 2)
            + generator.normal(0, SYNTHETIC["edge"], (generators, PATHS)))
    fall = (delay + PARITY * (centre + width / 2)
            + generator.normal(0, SYNTHETIC["edge"], (generators, PATHS)))
    weights = {output: {tia: nominal * (1 + generator.normal(0, SYNTHETIC["weight"], combiners))
                        for tia, nominal in units.items()}
               for output, units in (("i", {0: 1, 1: 12 / 17, 3: 12 / 17}),
                                     ("q", {1: 12 / 17, 2: 1, 3: 12 / 17}))}
    plus = 1500 * (1 + generator.normal(0, SYNTHETIC["path"], amplifiers))
    minus = 1500 * (1 + generator.normal(0, SYNTHETIC["path"], amplifiers))
    return rise, fall, weights, plus, minus


def test_printed_percentile_against_the_true_one():
    # 30 synthetic parts of known sigmas, each fitted and drawn as the bench does;
    # without the fit's spread the 5th percentile read above the true one in about
    # a quarter of fits, with it in under a tenth (60 fits, 42.0 dB true)
    rise, fall = model.ideal_edges()
    gain_i, gain_q = model.ideal_gains()
    true = model.Spread(
        rise=rise, fall=fall, sigma_rise=np.full(PATHS, SYNTHETIC["edge"]),
        sigma_fall=np.full(PATHS, SYNTHETIC["edge"]), sigma_centre=SYNTHETIC["centre"],
        sigma_width=SYNTHETIC["width"], gain_i=gain_i, gain_q=gain_q,
        sigma_weight_i=np.full(4, SYNTHETIC["weight"]), sigma_weight_q=np.full(4, SYNTHETIC["weight"]),
        sigma_path=np.full(PATHS, SYNTHETIC["path"]))
    true_p5 = hr_bench.percentiles(model.draw(true, 4000, seed=1))["hr3_p5_db"]
    assert 40 < true_p5 < 44

    printed = []
    for fit in range(30):
        tables = synthetic_part(np.random.default_rng(100 + fit))
        spread, *_ = hr_bench.mismatch_spread((rise, fall, None, {"i": gain_i, "q": gain_q}), *tables)
        printed.append(hr_bench.percentiles(model.draw(spread, hr_bench.TRIALS, fit + 1))["hr3_p5_db"])
    printed = np.array(printed)
    assert np.mean(printed > true_p5) <= 0.2
    assert true_p5 - 3 < np.median(printed) < true_p5
    assert np.percentile(printed, 90) - np.percentile(printed, 10) < 3.5


def test_period_gates_start_at_the_anchor():
    time = np.linspace(0, 3 * T_LO, 3001)
    lines = [[np.sin(2 * np.pi * time / T_LO + k) for k in range(PATHS)]]
    gates = hr_bench.period_gates(time, lines, 0.5 * T_LO, samples=8)
    assert gates.shape == (1, PATHS, 8)
    assert gates[0, 0, 0] == pytest.approx(np.sin(np.pi), abs=1e-4)
    assert gates[0, 2, 2] == pytest.approx(np.sin(np.pi + np.pi / 2 + 2), abs=1e-4)
    with pytest.raises(FitError, match="does not hold"):
        hr_bench.period_gates(time, lines, 2.5 * T_LO)


def test_responses_of_square_gates_give_the_pulse_figures():
    # gates at vdd over each eighth, a switch of 60 ohm above 0.9 V, a stiff transconductor
    phase = np.arange(hr_bench.PERIOD_SAMPLES) / hr_bench.PERIOD_SAMPLES
    gates = np.array([np.where((phase >= k / 8) & (phase < (k + 1) / 8), 1.8, 0.0)
                      for k in range(PATHS)])
    front = {"gate": np.array([0.0, 0.899, 0.901, 2.0]),
             "conductance": np.array([0.0, 0.0, 1 / 60, 1 / 60]),
             "r_o": 1e9, "c_x": 1e-18, "c_c": 10e-12, "c_m": 0.0}
    responses = hr_bench.waveform_responses(gates, front)
    gain_i, _ = model.ideal_gains()
    rise, fall = model.ideal_edges()
    assert model.waveform_rejection_db(gain_i, responses, 3) == pytest.approx(
        model.rejection_db(gain_i, rise, fall, 3), abs=0.01)
    with pytest.raises(FitError, match="shape"):
        hr_bench.waveform_responses(gates[:7], front)


# ngspice output

def test_figures_are_read():
    text = "Circuit: hr\nturn_on_v = 1.3045\nplus_0 = 1519.05\nNote: done\n"
    assert hr_bench.read_figures(text, ["turn_on_v", "plus_0"]) == {
        "turn_on_v": 1.3045, "plus_0": 1519.05}


@pytest.mark.parametrize("text, message", [
    ("plus_0 = 1519.05\n", "missing plus_1"),
    ("plus_0 = 1519.05\nplus_1 = 15x9\n", "plus_1 is not a number"),
    ("plus_0 = 1519.05\nplus_1 = nan\n", "plus_1 is not finite"),
    ("plus_0 = 1519.05\nplus_1 = 1.0\nplus_0 = 1.0\n", "plus_0 printed twice"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(FitError, match=message):
        hr_bench.read_figures(text, ["plus_0", "plus_1"])


@pytest.mark.parametrize("line", [
    "Error: no such vector lom3_4",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error on line 12 : xlo0 clkp0 ...",
])
def test_simulation_error_in_log_fails(line):
    with pytest.raises(FitError, match="generator.sp"):
        hr_bench.check_log(f"Circuit: hr\n{line}\n", "generator.sp")


def test_clean_log_passes():
    hr_bench.check_log("Circuit: hr\nNo. of Data Rows : 1105\nturn_on_v = 1.30\n", "generator.sp")


def test_generator_instances_split_in_two_decks_with_their_own_draws():
    halves = hr_bench.generator_halves(12, seed=7)
    assert [list(instances) for instances, _ in halves] == [list(range(6)), list(range(6, 12))]
    assert halves[0][1] is None
    assert halves[1][1] not in (None, 7)
    assert hr_bench.generator_halves(12, seed=8)[1][1] != halves[1][1]
    assert hr_bench.generator_halves(1, seed=None) == [(range(1), None)]


def test_second_deck_seed_comes_before_the_header():
    text = hr_bench.generator_deck("title", "HEADER.spice", "NETLIST.spice", "ROOT",
                                   range(6, 8), 1.62, seed=100010)
    lines = text.splitlines()
    assert lines[1] == ".option seed=100010"
    assert lines[2] == ".include HEADER.spice"
    assert "xlo6 " in text and "xlo7 " in text and "xlo0 " not in text


def test_tia_deck_copies_match_the_receiver():
    from rx315 import model_bench

    deck = hr_bench.amplifier_deck("title", "* header", "cells.spice", model_bench.ROOT, 1)
    receiver = (model_bench.ROOT / "spice" / "rx315.spice").read_text()
    pairs = {"xr2p0": "XR2_0", "xc2p0": "XC2_0", "xrfp0": "XRF_0", "xcfp0": "XCF_0",
             "xr2m0": "XR2_4", "xc2m0": "XC2_4", "xrfm0": "XRF_4", "xcfm0": "XCF_4",
             "cbp0": "CB_O0P", "cbn0": "CB_O0N"}
    model_bench.check_copies(receiver, {"hr": deck}, {"hr": pairs})
    drifted = deck.replace("xr2p0 on0 bbp0 vss sky130_fd_pr__res_high_po w=2.85 l=31.67",
                           "xr2p0 on0 bbp0 vss sky130_fd_pr__res_high_po w=2.85 l=38.25")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_copies(receiver, {"hr": drifted}, {"hr": pairs})
