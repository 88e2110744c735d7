import numpy as np
import pytest

from rx315 import power_bench
from rx315.model_bench import ROOT, BenchError, inline

RECEIVER = """.subckt rx315 A VDD VSS
XBIAS A VDD VSS rx_bias
XLNA A B VDD VSS rx_lna
XC A B cap
.ends rx315
Vdd vdd 0 1.8
"""
BLOCKS = {"XBIAS": "bias", "XLNA": "lna"}


def test_split_feeds_each_block_through_its_own_ammeter():
    deck = power_bench.split_supplies(RECEIVER, BLOCKS, ("bias", "lna"))
    lines = deck.splitlines()
    assert "XBIAS A VDD_bias VSS rx_bias" in lines
    assert "XLNA A B VDD_lna VSS rx_lna" in lines
    assert lines.index("vpower_lna VDD VDD_lna 0") < lines.index(".ends rx315")
    assert "XC A B cap" in lines
    assert "Vdd vdd 0 1.8" in lines


def test_split_fails_on_a_missing_block():
    with pytest.raises(BenchError, match="XLO"):
        power_bench.split_supplies(RECEIVER, dict(BLOCKS, XLO="lo"), ("bias", "lna", "lo"))


def test_split_fails_on_a_device_outside_the_blocks():
    deck = RECEIVER.replace("XC A B cap", "XC A VDD cap")
    with pytest.raises(BenchError, match="XC"):
        power_bench.split_supplies(deck, BLOCKS, ("bias", "lna"))


def test_split_takes_the_receiver_as_it_stands():
    deck = power_bench.split_supplies(inline(ROOT / "benches" / "rx.sp"))
    assert power_bench.add_outputs(deck).count("wrdata power.dat") == 1
    assert power_bench.reference_current(deck) == pytest.approx(20e-6)


def supply(split, total=None, vdd=1.8):
    time = np.linspace(0, 400e-9, 401)
    waves = {"time": time, "vsup": np.full_like(time, vdd)}
    for group, current in split.items():
        waves[f"i_{group}"] = np.full_like(time, current)
    waves["idd"] = np.full_like(time, sum(split.values()) + 20e-6 if total is None else total)
    return waves


def test_block_power_in_milliwatts():
    split = {"bias": 1e-3, "lna": 5e-3, "lo": 4e-3, "tia": 3e-3, "combiner": 2e-3}
    figures = power_bench.block_power(supply(split), 20e-6)
    assert figures["power_lna_mw"] == pytest.approx(9.0)
    assert figures["power_combiner_mw"] == pytest.approx(3.6)
    assert figures["power_reference_mw"] == pytest.approx(0.036)
    assert figures["power_mw"] == pytest.approx(27.036)


def test_block_power_fails_when_the_blocks_miss_the_supply():
    split = {"bias": 1e-3, "lna": 5e-3, "lo": 4e-3, "tia": 3e-3, "combiner": 2e-3}
    with pytest.raises(BenchError, match="sum"):
        power_bench.block_power(supply(split, total=16e-3), 20e-6)
    # an ammeter read with the wrong sign
    with pytest.raises(BenchError, match="sum"):
        power_bench.block_power(supply(dict(split, lo=-4e-3), total=15.02e-3), 20e-6)
