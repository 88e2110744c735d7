import numpy as np
import pytest

from rx315 import model_bench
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

    drifted = {**decks, "tia": decks["tia"].replace("xr2_4 o0p bb4 0 sky130_fd_pr__res_high_po w=2.85 l=11.9",
                                                    "xr2_4 o0p bb4 0 sky130_fd_pr__res_high_po w=2.85 l=12.163")}
    with pytest.raises(BenchError):
        model_bench.check_copies(receiver, drifted)
    with pytest.raises(BenchError):
        model_bench.check_copies(receiver, {**decks, "passives": "title\n"})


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
