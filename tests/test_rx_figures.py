import numpy as np
import pytest

from rx315 import rx_figures
from rx315.waves import WaveError, write

VCM = 0.54
SOURCE = 3.16e-3


def record(
    gain=10.0,
    impedance=75.0,
    balance=1.0,
    bump=0.0,
    stop=400e-9,
    dt=10e-12,
    current_sign=1.0,
):
    time = dt * np.arange(int(round(stop / dt)) + 1)
    on = time >= rx_figures.TONE_ON
    rfin = np.where(on, SOURCE * np.cos(2 * np.pi * rx_figures.RF * time + 0.4), 0.0)
    iin = current_sign * rfin / impedance

    envelope = gain * SOURCE * on * (1 + bump * np.exp(-0.5 * ((time - 120e-9) / 20e-9) ** 2))
    phase = 2 * np.pi * rx_figures.IF * time - 1.1
    i_out = envelope * np.cos(phase) + 2e-3
    q_out = balance * envelope * np.sin(phase) - 3e-3
    return {
        "time": time,
        "rfin": rfin + 0.6,
        "iin": iin,
        "ioutp": VCM + i_out / 2,
        "ioutn": VCM - i_out / 2,
        "qoutp": VCM + q_out / 2,
        "qoutn": VCM - q_out / 2,
        "idd": np.full_like(time, 12.5e-3),
        "vsup": np.full_like(time, 1.8),
    }


def run(tmp_path, monkeypatch, capsys, waves=None, text=None):
    path = tmp_path / "rx.dat"
    if text is not None:
        path.write_text(text)
    elif waves is not None:
        write(path, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rx_figures.main()
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_receiver(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, record(balance=0.9))
    assert figures["cg_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["s11_db"] == pytest.approx(-13.98, abs=0.01)
    assert figures["power_mw"] == pytest.approx(22.5, rel=1e-6)
    assert figures["settle_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["iq_balance_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)


def test_steady_envelope_has_no_overshoot():
    assert abs(rx_figures.figures(record())["overshoot_pct"]) < 0.05


def test_gain_follows_the_record():
    figures = rx_figures.figures(record(gain=2.0))
    assert figures["cg_db"] == pytest.approx(6.02, abs=0.01)


def test_reversed_current_does_not_match():
    figures = rx_figures.figures(record(current_sign=-1.0))
    assert figures["s11_db"] == pytest.approx(13.98, abs=0.01)


def test_matched_input_has_deep_s11():
    assert rx_figures.figures(record(impedance=50.0 * 1.01))["s11_db"] < -40


def test_envelope_bump_reads_ten_percent():
    figures = rx_figures.figures(record(bump=0.10))
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.05)


def test_settling_reads_early_excess():
    waves = record()
    time = waves["time"]
    excess = 1 + np.exp(-(time - 50e-9) / 60e-9) * (time >= 50e-9)
    for name in ("ioutp", "ioutn"):
        waves[name] = VCM + (waves[name] - VCM) * excess
    assert rx_figures.figures(waves)["settle_db"] > 0.5


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="no such file"):
        run(tmp_path, monkeypatch, capsys)


def test_unset_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveError, match="SIGNOFF_DIR"):
        rx_figures.main()


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    waves = record()
    del waves["qoutn"]
    with pytest.raises(WaveError, match="qoutn"):
        run(tmp_path, monkeypatch, capsys, waves)


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "good.dat", record())
    lines = (tmp_path / "good.dat").read_text().splitlines()
    for broken in ("1.0e-09 0.5 x 0 0 0 0 0 0", "", lines[100].rsplit(" ", 1)[0]):
        text = "\n".join(lines[:100] + [broken] + lines[101:]) + "\n"
        with pytest.raises(WaveError):
            run(tmp_path, monkeypatch, capsys, text=text)


def test_non_finite_value_fails(tmp_path, monkeypatch, capsys):
    waves = record()
    waves["idd"][500] = np.inf
    with pytest.raises(WaveError, match="finite"):
        run(tmp_path, monkeypatch, capsys, waves)


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="cover"):
        run(tmp_path, monkeypatch, capsys, record(stop=350e-9))


def test_empty_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="empty"):
        run(tmp_path, monkeypatch, capsys, text="")
