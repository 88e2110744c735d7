import numpy as np
import pytest

from rx315 import desense_figures
from rx315.waves import WaveError, write


def record(drop=0.9, stop=600e-9, dt=20e-12):
    time = dt * np.arange(int(round(stop / dt)) + 1)
    rfin = 0.6 + 3.16e-3 * np.cos(2 * np.pi * 320e6 * time) * (time >= 50e-9)
    scale = np.where(time >= 300e-9, drop, 1.0) * (time >= 50e-9)
    i_out = 31.6e-3 * scale * np.cos(2 * np.pi * 5e6 * time + 0.3)
    flat = np.full_like(time, 0.54)
    return {
        "time": time,
        "rfin": rfin,
        "iin": (rfin - 0.6) / 50,
        "ioutp": flat + i_out / 2,
        "ioutn": flat - i_out / 2,
        "qoutp": flat,
        "qoutn": flat,
        "idd": np.full_like(time, 12e-3),
        "vsup": np.full_like(time, 1.8),
    }


def run(tmp_path, monkeypatch, capsys, waves=None):
    if waves is not None:
        write(tmp_path / "desense.dat", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    desense_figures.main()
    name, value = capsys.readouterr().out.strip().split(" = ")
    return name, float(value)


def test_gain_drop(tmp_path, monkeypatch, capsys):
    name, value = run(tmp_path, monkeypatch, capsys, record(drop=0.9))
    assert name == "desense_db"
    assert value == pytest.approx(-20 * np.log10(0.9), abs=0.005)


def test_gain_rise_reads_negative():
    value = desense_figures.figures(record(drop=1.25))["desense_db"]
    assert value == pytest.approx(-20 * np.log10(1.25), abs=0.005)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="no such file"):
        run(tmp_path, monkeypatch, capsys)


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="cover"):
        run(tmp_path, monkeypatch, capsys, record(stop=550e-9))


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    waves = record()
    del waves["ioutn"]
    with pytest.raises(WaveError, match="ioutn"):
        run(tmp_path, monkeypatch, capsys, waves)
