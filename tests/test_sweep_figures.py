import numpy as np
import pytest

from rx315 import sweep_figures
from rx315.waves import WaveError, write

VCM = 0.54
SOURCE = 3.16e-3
LO = 315e6


def record(tone, gain_i=10.0, gain_q=10.0, impedance=75.0, stop=400e-9, dt=10e-12):
    time = dt * np.arange(int(round(stop / dt)) + 1)
    on = time >= 50e-9
    rfin = np.where(on, SOURCE * np.cos(2 * np.pi * tone * time + 0.4), 0.0)
    phase = 2 * np.pi * abs(tone - LO) * time - 1.1
    i_out = gain_i * SOURCE * on * np.cos(phase) + 2e-3
    q_out = gain_q * SOURCE * on * np.sin(phase) - 3e-3
    return {
        "time": time,
        "rfin": rfin + 0.6,
        "iin": rfin / impedance,
        "ioutp": VCM + i_out / 2,
        "ioutn": VCM - i_out / 2,
        "qoutp": VCM + q_out / 2,
        "qoutn": VCM - q_out / 2,
    }


def run(tmp_path, monkeypatch, capsys, tone, waves=None, text=None):
    path = tmp_path / "hr_tones.dat"
    if text is not None:
        path.write_text(text)
    elif waves is not None:
        write(path, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FTONE", f"{tone:g}")
    assert sweep_figures.main() == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("tone", [305e6, 320e6, 335e6])
def test_known_receiver_below_and_above_the_lo(tmp_path, monkeypatch, capsys, tone):
    figures = run(tmp_path, monkeypatch, capsys, tone, record(tone, gain_i=10.0, gain_q=5.0))
    assert set(figures) == {"cg_db", "cg_q_db", "s11_db"}
    assert figures["cg_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(13.98, abs=0.01)
    assert figures["s11_db"] == pytest.approx(-13.98, abs=0.01)


def test_i_and_q_are_not_swapped():
    figures = sweep_figures.figures(record(325e6, gain_i=2.0, gain_q=8.0), 325e6)
    assert figures["cg_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(18.06, abs=0.01)


def test_reversed_current_does_not_match():
    figures = sweep_figures.figures(record(310e6, impedance=-75.0), 310e6)
    assert figures["s11_db"] == pytest.approx(13.98, abs=0.01)


def test_tone_without_whole_periods_in_the_window_fails():
    with pytest.raises(WaveError, match="cycles"):
        sweep_figures.figures(record(322.5e6), 322.5e6)


@pytest.mark.parametrize("tone", [315e6, 950e6])
def test_tone_off_the_fundamental_band_fails(tone):
    with pytest.raises(WaveError, match="DC|nearer"):
        sweep_figures.figures(record(320e6), tone)


def test_unset_tone_fails(tmp_path, monkeypatch):
    write(tmp_path / "hr_tones.dat", record(320e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_FTONE", raising=False)
    with pytest.raises(WaveError, match="SIGNOFF_FTONE"):
        sweep_figures.main()


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(WaveError, match="no such file"):
        run(tmp_path, monkeypatch, capsys, 320e6)


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    waves = record(320e6)
    del waves["iin"]
    with pytest.raises(WaveError, match="iin"):
        run(tmp_path, monkeypatch, capsys, 320e6, waves)


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "good.dat", record(320e6))
    lines = (tmp_path / "good.dat").read_text().splitlines()
    for broken in ("1.0e-09 0.5 x 0 0 0 0", "", lines[100].rsplit(" ", 1)[0]):
        text = "\n".join(lines[:100] + [broken] + lines[101:]) + "\n"
        with pytest.raises(WaveError):
            run(tmp_path, monkeypatch, capsys, 320e6, text=text)
