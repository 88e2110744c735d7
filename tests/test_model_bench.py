import numpy as np
import pytest

from rx315 import gain, model_bench
from rx315.model_bench import BenchError
from rx315.waves import WaveError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
y21 = 0.0377729 0.00313949
cm_f = 1.09374E-13
noise_1 =
broken = 0.5x
"""


def test_values_read_from_a_log():
    assert model_bench.values(LOG, "y21", 2) == [0.0377729, 0.00313949]
    assert model_bench.values(LOG, "cm_f") == pytest.approx(1.09374e-13)


@pytest.mark.parametrize("name, count", [("gm", 1), ("noise_1", 1), ("broken", 1), ("y21", 1), ("cm_f", 2)])
def test_missing_or_garbled_value_fails(name, count):
    with pytest.raises(BenchError):
        model_bench.values(LOG, name, count)


def test_conduction_of_a_known_record():
    # lo0 high over the first eighth of each period, the sweep a straight line of 10 mS/V
    f_lo = 315e6
    step = 1 / (f_lo * 800)
    time = step * np.arange(3 * 800)
    phase = (time * f_lo) % 1
    waves = {"time": time}
    for path in range(8):
        waves[f"lom{path}"] = np.where((phase >= path / 8) & (phase < (path + 1) / 8), 1.8, 0.0)
    gate = np.linspace(0, 2, 201)
    rows = model_bench.conduction(waves, gate, 0.01 * gate, f_lo=f_lo)
    assert rows.shape == (8, 800)
    assert rows[0, :100] == pytest.approx(np.full(100, 0.018))
    assert rows[0, 100:] == pytest.approx(np.zeros(700))
    assert rows[3, 300:400] == pytest.approx(np.full(100, 0.018))


def test_short_record_fails():
    f_lo = 315e6
    time = np.arange(1000) / (f_lo * 800)
    waves = {"time": time, **{f"lom{path}": np.zeros(1000) for path in range(8)}}
    gate = np.linspace(0, 2, 201)
    with pytest.raises(BenchError):
        model_bench.conduction(waves, gate, gate, f_lo=f_lo)


def test_thermal_ratio_of_a_resistor():
    density = np.sqrt(4 * 1.380649e-23 * 300.15 * 1500)
    assert model_bench.thermal_ratio(density, 1500, 27) == pytest.approx(1.0, rel=1e-9)
    assert model_bench.thermal_ratio(density / 2, 1500, 27) == pytest.approx(0.25, rel=1e-9)


def test_table_refuses_a_missing_column(tmp_path):
    path = tmp_path / "switch.dat"
    rows = "\n".join(f"{x} {x} {0.01 * x}" for x in np.linspace(0, 2, 20))
    path.write_text("v-sweep gate conductance\n" + rows + "\n")
    assert len(model_bench.table(path, ("gate", "conductance"))["gate"]) == 20
    with pytest.raises(BenchError):
        model_bench.table(path, ("gate", "current"))
    with pytest.raises(BenchError):
        model_bench.table(tmp_path / "none.dat", ("gate",))


def test_transistor_gain_of_a_known_record():
    time = 10e-12 * np.arange(30001)
    rfin = 0.6 + 6e-3 * np.cos(2 * np.pi * 320e6 * time)
    i_out = 0.12 * np.cos(2 * np.pi * 5e6 * time + 0.3)
    waves = {"time": time, "rfin": rfin, "ioutp": 0.54 + i_out / 2, "ioutn": 0.54 - i_out / 2,
             "qoutp": np.full_like(time, 0.54), "qoutn": np.full_like(time, 0.54)}
    assert model_bench.transistor_gain(waves) == pytest.approx(26.0206, abs=1e-3)
    swapped = {**waves, "ioutp": waves["ioutn"], "ioutn": waves["ioutp"]}
    assert model_bench.transistor_gain(swapped) == pytest.approx(26.0206, abs=1e-3)


def test_transistor_gain_needs_the_whole_window():
    time = 10e-12 * np.arange(20001)
    flat = np.full_like(time, 0.54)
    waves = {"time": time, "rfin": flat, "ioutp": flat, "ioutn": flat, "qoutp": flat, "qoutn": flat}
    with pytest.raises(WaveError):
        model_bench.transistor_gain(waves)


def test_rx_deck_change_must_match_once(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\ntran 20p 400n\n")
    target = tmp_path / "out.sp"
    model_bench.compose(source, target, "* header", "cells.spice", model_bench.RX_STOP)
    assert "tran 20p 300n" in target.read_text()
    source.write_text("title\ntran 20p 500n\n")
    with pytest.raises(BenchError):
        model_bench.compose(source, target, "* header", "cells.spice", model_bench.RX_STOP)


def test_deck_copies_match_the_receiver():
    from pathlib import Path
    root = Path(model_bench.__file__).resolve().parents[1]
    receiver = (root / "spice" / "rx315.spice").read_text()
    decks = {deck: (root / "benches" / "model" / f"{deck}.sp").read_text() for deck in model_bench.COPIES}
    model_bench.check_copies(receiver, decks)

    drifted = {**decks, "tia": decks["tia"].replace("xr2_4 o0p bb4 0 sky130_fd_pr__res_high_po w=2.85 l=31.67",
                                                    "xr2_4 o0p bb4 0 sky130_fd_pr__res_high_po w=2.85 l=12.163")}
    with pytest.raises(BenchError):
        model_bench.check_copies(receiver, drifted)
    with pytest.raises(BenchError):
        model_bench.check_copies(receiver, {**decks, "passives": "title\n"})
    plates = {**decks, "tia": decks["tia"].replace("cbp o0p 0 68f", "cbp o0p 0 85f")}
    with pytest.raises(BenchError):
        model_bench.check_copies(receiver, plates)


def test_opamp_loop_loads_match_the_receiver():
    from pathlib import Path
    root = Path(model_bench.__file__).resolve().parents[1]
    receiver = (root / "spice" / "rx315.spice").read_text()
    deck = (root / "benches" / "opamp_loop.sp").read_text()
    pairs = {"XR2P": "XR2_0", "XR2N": "XR2_4", "XC2P": "XC2_0", "XC2N": "XC2_4",
             "XRFP": "XRF_0", "XRFN": "XRF_4", "XCFP": "XCF_0", "XCFN": "XCF_4"}
    model_bench.check_copies(receiver, {"opamp_loop": deck}, {"opamp_loop": pairs})
    drifted = deck.replace("XC2P bb0 tan sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52",
                           "XC2P bb0 tan sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6")
    assert drifted != deck
    with pytest.raises(BenchError):
        model_bench.check_copies(receiver, {"opamp_loop": drifted}, {"opamp_loop": pairs})


def test_capacitance_values():
    assert model_bench.farads("100f") == pytest.approx(1e-13)
    assert model_bench.farads("0.3p") == pytest.approx(3e-13)
    assert model_bench.farads("1") == 1.0
    with pytest.raises(BenchError):
        model_bench.farads("100ff")
    receiver = "* wire\nCW_M M VSS 100f\nXB x y VSS custom\n"
    assert model_bench.sizes(receiver, "CW_M") == "100f"
    with pytest.raises(BenchError):
        model_bench.sizes(receiver, "XB")


DECK_LOGS = {
    "lna": "y21 = 0.0377729 0.00313949\ny11 = -0.00017407 0.00148749\ny22 = 0.00194591 0.0010047\n"
           "noise_1 = 3.30251E-11\nnoise_7 = 3.24496E-11\nnoise_9 = 3.24546E-11\n",
    "tia": "zt = -1480.5 -530.2\ntia_noise = 1.74506E-08\n",
    "switch": "cm_f = 1.09374E-13\nch_f = 5.04487E-12\n",
    "passives": "r2_ohm = 1498.64\nrf_ohm = 1647.85\nc2_f = 7.47865E-12\ncc_f = 1.01246E-11\n"
                "cf_f = 6.76285E-12\ncfeed_f = 1.01246E-11\nr2_noise = 4.98413E-09\nrf_noise = 5.22637E-09\n",
    "combiner": "combiner_gain = 0.951431\ncombiner_noise_i = 6.42124E-08\ncombiner_noise_q = 6.5E-08\n",
}
WIRES = {"CW_M": 100e-15, "CW_RFIN": 0.3e-12, "CW_FB": 100e-15, "CB_FB": 150e-15}


def switch_sweep(folder):
    rows = "\n".join(f"{x} {x} {0.01 * x}" for x in np.linspace(0, 2, 20))
    (folder / "switch.dat").write_text("v-sweep gate conductance\n" + rows + "\n")


def test_parameters_of_the_feedback_branch_and_combiner(tmp_path):
    switch_sweep(tmp_path)
    part = model_bench.parameters(tmp_path, DECK_LOGS, 1.8, WIRES)
    assert part["cm"] == pytest.approx(1.09374e-13 + 100e-15)
    assert part["cfb"] == pytest.approx(1.09374e-13 + 250e-15)
    assert part["cw_rfin"] == pytest.approx(0.3e-12)
    assert part["ch"] == pytest.approx(5.04487e-12)
    assert part["cf"] == pytest.approx(6.76285e-12)
    assert part["cfeed"] == pytest.approx(1.01246e-11)
    assert part["y11"] == pytest.approx(complex(-0.00017407, 0.00148749))
    assert part["combiner_noise"] == pytest.approx({"i": 6.42124e-08, "q": 6.5e-08})


@pytest.mark.parametrize("deck, line", [
    ("combiner", "combiner_noise_q = 6.5E-08\n"),
    ("combiner", "combiner_noise_i = 6.42124E-08\n"),
    ("switch", "ch_f = 5.04487E-12\n"),
    ("passives", "cf_f = 6.76285E-12\n"),
    ("passives", "cfeed_f = 1.01246E-11\n"),
])
def test_missing_or_garbled_echo_line_fails(tmp_path, deck, line):
    switch_sweep(tmp_path)
    missing = {**DECK_LOGS, deck: DECK_LOGS[deck].replace(line, "")}
    with pytest.raises(BenchError):
        model_bench.parameters(tmp_path, missing, 1.8, WIRES)
    name = line.partition(" = ")[0]
    garbled = {**DECK_LOGS, deck: DECK_LOGS[deck].replace(line, f"{name} = nan\n")}
    with pytest.raises(BenchError):
        model_bench.parameters(tmp_path, garbled, 1.8, WIRES)
    doubled = {**DECK_LOGS, deck: DECK_LOGS[deck] + line}
    with pytest.raises(BenchError):
        model_bench.parameters(tmp_path, doubled, 1.8, WIRES)


def test_wire_estimates_are_in_the_receiver():
    from pathlib import Path
    root = Path(model_bench.__file__).resolve().parents[1]
    receiver = (root / "spice" / "rx315.spice").read_text()
    wires = {name: model_bench.farads(model_bench.sizes(receiver, name)) for name in model_bench.WIRES}
    assert wires == pytest.approx(WIRES)


def test_feedback_caps_must_match_the_receiver():
    from pathlib import Path
    root = Path(model_bench.__file__).resolve().parents[1]
    receiver = (root / "spice" / "rx315.spice").read_text()
    decks = {deck: (root / "benches" / "model" / f"{deck}.sp").read_text() for deck in model_bench.COPIES}
    for old, new in (
        ("xcf cf vcm sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83", "xcf cf vcm sky130_fd_pr__cap_mim_m3_1 w=60 l=58"),
        ("xcfeed cfeed vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=71",
         "xcfeed cfeed vcm sky130_fd_pr__cap_mim_m3_1 w=71 l=70"),
    ):
        assert decks["passives"].count(old) == 1
        with pytest.raises(BenchError):
            model_bench.check_copies(receiver, {**decks, "passives": decks["passives"].replace(old, new)})


FOUR_KT_SOURCE = 4 * 1.380649e-23 * 290.0 * 50.0


@pytest.mark.parametrize("loud", ["i", "q"])
def test_noise_figures_take_the_worse_output(loud):
    quiet_shares = {"lna": 1.0, "switch": 0.0, "tia": 1.0, "rf": 0.0, "combiner": 2.0}
    loud_shares = {**quiet_shares, "combiner": 6.0}
    outputs = {name: loud_shares if name == loud else quiet_shares for name in ("i", "q")}
    rows = model_bench.noise_figures(outputs, 20.0)
    assert rows["nf_est_db"] == pytest.approx(10 * np.log10(9.0), rel=1e-12)
    assert rows[f"nf_est_{loud}_db"] == pytest.approx(10 * np.log10(9.0), rel=1e-12)
    other = "q" if loud == "i" else "i"
    assert rows[f"nf_est_{other}_db"] == pytest.approx(10 * np.log10(5.0), rel=1e-12)
    assert rows["nf_combiner_share"] == 6.0
    assert rows["nf_tia_share"] == 1.0

    # densities at the I output, the source's own being sqrt(4kT0 R_s) CG/2
    source = 1e9 * np.sqrt(FOUR_KT_SOURCE) * 20.0 / 2
    assert rows["out_source_nv"] == pytest.approx(source, rel=1e-9)
    assert rows["out_lna_nv"] == pytest.approx(source, rel=1e-9)
    assert rows["out_combiner_nv"] == pytest.approx(np.sqrt(outputs["i"]["combiner"]) * source, rel=1e-9)


def test_noise_figures_refuse_garbled_shares():
    shares = {"lna": 1.0, "combiner": float("nan")}
    with pytest.raises(gain.ModelError):
        model_bench.noise_figures({"i": shares, "q": {"lna": 1.0, "combiner": 1.0}}, 20.0)
    with pytest.raises(BenchError):
        model_bench.noise_figures({"q": {"lna": 1.0}}, 20.0)


def _summer(main_units, feedback_units, feedback_size="w=5.73 l=2.55"):
    def string(name, count, size):
        units = "\n".join(f"XU{n} a{n} a{n + 1} VSS sky130_fd_pr__res_high_po {size}" for n in range(count))
        return f".subckt {name} A B VSS\n{units}\n.ends {name}\n"
    return ("XI0P D0P SIP VSS main\nXIFP IOUTN SIP VSS back\n"
            + string("main", main_units, "w=5.73 l=2.55") + string("back", feedback_units, feedback_size))


def test_combiner_ratio_from_unit_counts():
    assert model_bench.combiner_ratio(_summer(12, 6)) == pytest.approx(0.5)
    assert model_bench.combiner_ratio(_summer(6, 12)) == pytest.approx(2.0)
    assert model_bench.combiner_ratio(_summer(12, 12)) == pytest.approx(1.0)


def test_combiner_ratio_refuses_unlike_units_or_missing_strings():
    with pytest.raises(model_bench.BenchError):
        model_bench.combiner_ratio(_summer(12, 6, feedback_size="w=5.73 l=5.1"))
    with pytest.raises(model_bench.BenchError):
        model_bench.combiner_ratio(_summer(12, 6).replace("XIFP", "XIFQ"))
    with pytest.raises(model_bench.BenchError):
        model_bench.combiner_ratio(_summer(12, 0))


def test_log_errors_catch_a_sequencer_that_did_not_load():
    clean = "Doing analysis at TEMP = 27.0\nNo. of Data Rows : 15001\n"
    assert model_bench.log_errors(clean) == []
    lost = "/srv/rx315/build/rx_seq.vvp: Unable to open input file.\n" + clean
    assert len(model_bench.log_errors(lost)) == 1
    failed = clean + "Error: unknown subckt: xdut\n"
    assert model_bench.log_errors(failed) == ["Error: unknown subckt: xdut"]


def test_sequencer_image_is_named_relative_and_lowercase(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text('title\n.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rx_seq.vvp"]\n')
    text = model_bench.inline(source)
    assert 'sim_args=["./rx_seq.vvp"]' in text
    assert "$ROOT" not in text and str(model_bench.ROOT) not in text
