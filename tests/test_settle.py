import numpy as np
import pytest

from rx315 import settle
from rx315.waves import WaveError, write


def record(tau_a, tau_b, start=1e-6, stop=15e-6):
    time = np.linspace(0, stop, 3001)
    after = np.clip(time - start, 0, None)
    return {
        "time": time,
        "a": 0.5 + 0.4 * np.exp(-after / tau_a),
        "b": 0.9 - 0.3 * np.exp(-after / tau_b),
    }


def test_exponential_settles_at_its_known_time():
    waves = record(1e-6, 0.1e-6)
    node, seconds = settle.worst(waves, 1e-6)
    # 0.4 exp(-t/tau) = 0.005 gives t = tau ln 80
    assert node == "a"
    assert seconds == pytest.approx(1e-6 * np.log(80), rel=0.01)


@pytest.mark.parametrize("taus, slow", [((2e-6, 0.5e-6), "a"), ((0.5e-6, 2e-6), "b")])
def test_slowest_node_found_in_either_order(taus, slow):
    node, seconds = settle.worst(record(*taus), 1e-6)
    assert node == slow
    assert seconds > 4e-6


def test_node_still_moving_reads_the_whole_record():
    waves = record(1e-6, 0.1e-6)
    waves["a"] = 0.5 + 0.5 * waves["time"] / waves["time"][-1]
    node, seconds = settle.worst(waves, 1e-6)
    assert node == "a"
    assert seconds == pytest.approx(14e-6)


def test_start_outside_record_fails():
    with pytest.raises(WaveError):
        settle.worst(record(1e-6, 1e-6), 20e-6)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError):
        settle.main(["startup_ramp.dat", "1e-6"])


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "startup_ramp.dat", record(1e-6, 1e-6))
    text = (tmp_path / "startup_ramp.dat").read_text().split("\n")
    text[40] = "0.1 x 0.2"
    (tmp_path / "startup_ramp.dat").write_text("\n".join(text))
    with pytest.raises(WaveError):
        settle.main(["startup_ramp.dat", "1e-6"])


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "startup_ramp.dat", record(1e-6, 0.1e-6))
    settle.main(["startup_ramp.dat", "1e-6"])
    out = capsys.readouterr().out
    assert f"settle_us = {np.log(80):.2f}" in out
