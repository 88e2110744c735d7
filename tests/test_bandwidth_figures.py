import re
from pathlib import Path

import numpy as np
import pytest

from rx315 import bandwidth_figures as bandwidth
from rx315.waves import WaveError, write

ROOT = Path(__file__).resolve().parents[1]
SOURCE = 3.16e-3
VCM = 0.54


def one_pole(frequency, pole):
    return 1 / (1 + 1j * frequency / pole)


def record(i_gains=(30.0, 20.0), q_gains=(30.0, 20.0), stop=1000e-9, dt=50e-12):
    """Two tones at RFIN and their baseband images at I and Q with the given linear gains."""
    time = dt * np.arange(int(round(stop / dt)) + 1)
    on = time >= 50e-9
    offsets = (bandwidth.LOW_IF, bandwidth.HIGH_IF)
    rfin = sum(SOURCE * np.cos(2 * np.pi * (bandwidth.LO + f) * time + 0.3 * k) for k, f in enumerate(offsets))
    outputs = {}
    for name, gains, shift in (("i", i_gains, 0.0), ("q", q_gains, -np.pi / 2)):
        outputs[name] = 4e-3 + sum(
            abs(g) * SOURCE * np.cos(2 * np.pi * f * time + np.angle(g) + shift + 0.3 * k)
            for k, (f, g) in enumerate(zip(offsets, gains))
        )
    return {
        "time": time,
        "rfin": 0.6 + on * rfin,
        "ioutp": VCM + on * outputs["i"] / 2,
        "ioutn": VCM - on * outputs["i"] / 2,
        "qoutp": VCM + on * outputs["q"] / 2,
        "qoutn": VCM - on * outputs["q"] / 2,
    }


def run(tmp_path, monkeypatch, capsys, waves=None):
    if waves is not None:
        write(tmp_path / "bandwidth.dat", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bandwidth.main()
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_one_pole_at_10_mhz(tmp_path, monkeypatch, capsys):
    gains = tuple(35 * one_pole(f, 10e6) for f in (bandwidth.LOW_IF, bandwidth.HIGH_IF))
    figures = run(tmp_path, monkeypatch, capsys, record(gains, gains))
    expected = 10 * np.log10(2 / (1 + 0.125**2))
    assert figures["i_low_db"] == pytest.approx(20 * np.log10(35) - 10 * np.log10(1 + 0.125**2), abs=0.01)
    assert figures["drop_db"] == pytest.approx(expected, abs=0.01)
    assert figures["bandwidth_mhz"] == pytest.approx(10.0, rel=0.01)


def test_wider_pole_reads_wider():
    gains = tuple(35 * one_pole(f, 20e6) for f in (bandwidth.LOW_IF, bandwidth.HIGH_IF))
    figures = bandwidth.figures(record(gains, gains))
    assert figures["drop_db"] == pytest.approx(10 * np.log10(1.25 / (1 + 0.0625**2)), abs=0.01)
    assert figures["bandwidth_mhz"] == pytest.approx(20.0, rel=0.01)


def test_worse_output_is_taken_in_either_order():
    narrow = (30.0, 15.0)
    wide = (30.0, 24.0)
    i_worse = bandwidth.figures(record(narrow, wide))
    q_worse = bandwidth.figures(record(wide, narrow))
    for figures in (i_worse, q_worse):
        assert figures["drop_db"] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert i_worse["q_drop_db"] == pytest.approx(20 * np.log10(1.25), abs=0.01)
    assert q_worse["i_drop_db"] == pytest.approx(20 * np.log10(1.25), abs=0.01)


def test_rising_response_fits_no_pole():
    with pytest.raises(WaveError, match="one-pole"):
        bandwidth.figures(record((15.0, 30.0), (15.0, 30.0)))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="no such file"):
        run(tmp_path, monkeypatch, capsys)


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="cover"):
        run(tmp_path, monkeypatch, capsys, record(stop=900e-9))


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    waves = record()
    del waves["qoutp"]
    with pytest.raises(WaveError, match="qoutp"):
        run(tmp_path, monkeypatch, capsys, waves)


def test_silent_source_fails():
    waves = record()
    waves["rfin"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(WaveError, match="no tone"):
        bandwidth.figures(waves)


def test_deck_tones_and_stop_match_the_fit():
    deck = (ROOT / "benches" / "bandwidth.sp").read_text()
    tones = sorted(float(f) for f in re.findall(r"^V\w+ \w+ \w+ sin\(0 6\.325m (\S+) 50n\)", deck, re.MULTILINE))
    assert tones == [bandwidth.LO + bandwidth.LOW_IF, bandwidth.LO + bandwidth.HIGH_IF]
    stop = re.search(r"^tran 20p (\S+)$", deck, re.MULTILINE).group(1)
    assert stop == "1u" and bandwidth.FIT[1] == 1e-6
