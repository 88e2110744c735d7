import numpy as np
import pytest

from rx315 import testmode_figures as tm
from rx315.waves import WaveError, write

DT = 0.5e-9
VDD = 1.8
VCM = 0.54
SOURCE = 5e-3
FIRST_STROBE = 900e-9
SPACING = 500e-9
STROBES = 22
RUN_GAINS = np.array([10.0, 10.4, 9.7, 10.1, 9.9, 10.3, 9.6, 10.2])


def schedule(rotate=0, skip=None, repeat=None):
    """Per strobe: (tmode, path, gate or None); a dwell's gates follow PATH a nanosecond late."""
    states = []
    for session in (1, 2):
        states.append((1, 0, None))
        for path in range(8):
            gate = (path + rotate) % 8
            if skip == (session, path):
                gate = None
            if repeat == (session, path):
                path = path - 1
            states.append((1, path, gate))
        states.append((0, 0, None))
        states.append((0, 0, 1))
    return states


def record(
    run_gains=RUN_GAINS,
    test_gains=(RUN_GAINS, RUN_GAINS),
    rotate=0,
    skip=None,
    repeat=None,
    invert=False,
    tmode=True,
):
    time = DT * np.arange(int(round((FIRST_STROBE + STROBES * SPACING) / DT)))
    omega = 2 * np.pi * tm.IF
    tone = np.cos(omega * time + 0.9)
    waves = {"time": time, "rfin": 0.6 + SOURCE * np.cos(omega * time + 0.2)}

    # running: each path's own voltage across R2 || C2
    for k in range(8):
        waves[f"bb{k}"] = VCM + 0.1 * SOURCE * np.cos(omega * time)
    for j in range(4):
        waves[f"o{j}n"] = waves[f"bb{j}"] + run_gains[j] * SOURCE * tone
        waves[f"o{j}p"] = waves[f"bb{j + 4}"] + run_gains[j + 4] * SOURCE * tone

    # generator running until 400 ns, then stopped with one odd gate up
    gate_of = np.where(time < 400e-9, np.arange(len(time)) % 8, 1)
    tmode_of = np.zeros(len(time), dtype=int)
    path_of = np.zeros(len(time), dtype=int)
    i_out = 0.3 * SOURCE * tone
    q_out = 0.2 * SOURCE * tone

    sign = -1.0 if invert else 1.0
    for number, (mode, path, gate) in enumerate(schedule(rotate, skip, repeat)):
        strobe = FIRST_STROBE + number * SPACING
        after = time >= strobe
        tmode_of[after] = mode
        path_of[after] = path
        gate_of[time >= strobe + 1e-9] = -1 if gate is None else gate
        if gate is None:
            continue
        dwell = after & (time < strobe + SPACING)
        settling = np.where(time < strobe + 250e-9, 3.0, 1.0)
        gains = test_gains[0] if number < STROBES // 2 else test_gains[1]
        held = sign * gains[gate] * SOURCE * settling * np.cos(omega * time - 0.5)
        i_out = np.where(dwell, held * np.cos(gate * np.pi / 4), i_out)
        q_out = np.where(dwell, held * np.sin(gate * np.pi / 4), q_out)

    waves.update(
        ioutp=VCM + i_out / 2,
        ioutn=VCM - i_out / 2,
        qoutp=VCM + q_out / 2,
        qoutn=VCM - q_out / 2,
        iin=np.zeros_like(time),
        idd=np.full_like(time, 12e-3),
        vsup=np.full_like(time, VDD),
    )
    for k in range(8):
        waves[f"lo{k}"] = VDD * (gate_of == k)
    for bit in range(3):
        waves[f"path{bit}"] = VDD * ((path_of >> bit) & 1)
    if tmode:
        waves["tmode"] = VDD * tmode_of
    return waves


def expected_error(run_gains, test_gains):
    run = 20 * np.log10(run_gains / run_gains.mean())
    test = 20 * np.log10(test_gains / test_gains.mean())
    return np.max(np.abs(test - run))


@pytest.fixture(scope="module")
def clean():
    return tm.analyse(record())


def test_clean_session(clean):
    figures = tm.figures(clean)
    assert figures["path_mismatches"] == 0
    assert figures["missing_paths"] == 0
    assert figures["path_gain_error_db"] == pytest.approx(0.0, abs=1e-4)
    for k in range(8):
        assert figures[f"test_gain_{k}"] == pytest.approx(RUN_GAINS[k], rel=1e-4)
    assert np.allclose(clean.run_gains, RUN_GAINS * SOURCE, rtol=1e-4)


def test_signed_gains_follow_combiner_weights(clean):
    figures = tm.figures(clean)
    for k in range(8):
        assert figures[f"gain_i_{k}"] == pytest.approx(
            RUN_GAINS[k] * np.cos(k * np.pi / 4), abs=1e-3
        )
        assert figures[f"gain_q_{k}"] == pytest.approx(
            RUN_GAINS[k] * np.sin(k * np.pi / 4), abs=1e-3
        )
    assert figures["gain_i_3"] < 0 < figures["gain_q_3"]
    assert figures["gain_i_5"] < 0 and figures["gain_q_5"] < 0
    assert figures["gain_q_6"] < 0 < figures["gain_q_2"]


def test_inverted_chain_keeps_signs():
    figures = tm.figures(tm.analyse(record(invert=True)))
    assert figures["test_gain_0"] > 0
    assert figures["gain_i_0"] == pytest.approx(RUN_GAINS[0], rel=1e-4)
    assert figures["gain_q_6"] == pytest.approx(-RUN_GAINS[6], rel=1e-4)


@pytest.mark.parametrize("session", [0, 1])
@pytest.mark.parametrize("worst", [0, 7])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_is_found(session, worst, order):
    run_gains = RUN_GAINS[::order]
    slight = run_gains * 10 ** (np.linspace(-0.02, 0.02, 8)[::order] / 20)
    off = slight.copy()
    off[worst] *= 10 ** (0.3 / 20)
    test_gains = (off, slight) if session == 0 else (slight, off)
    figures = tm.figures(tm.analyse(record(run_gains, test_gains)))
    assert figures["path_gain_error_db"] == pytest.approx(
        expected_error(run_gains, off), abs=1e-3
    )
    assert figures["path_gain_error_db"] > 0.2


def test_path_rotated_by_four_is_caught():
    analysis = tm.analyse(record(rotate=4))
    assert analysis.path_mismatches == 16
    assert tm.figures(analysis)["path_mismatches"] == 16


def test_missing_dwell_is_counted_and_fails():
    analysis = tm.analyse(record(skip=(2, 5)))
    assert analysis.missing_paths == 1
    with pytest.raises(WaveError, match="1 paths"):
        tm.figures(analysis)


def test_repeated_path_fails():
    analysis = tm.analyse(record(repeat=(1, 4)))
    assert analysis.missing_paths == 1
    with pytest.raises(WaveError):
        tm.figures(analysis)


def test_missing_tmode_column_fails(tmp_path, monkeypatch):
    write(tmp_path / "testmode.dat", record(tmode=False))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveError, match="tmode"):
        tm.main()


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "testmode.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tm.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["path_gain_error_db"]) < 1e-3
    assert float(lines["missing_paths"]) == 0
    assert len(lines) == 3 + 3 * 8


def test_short_record_fails():
    waves = record()
    keep = waves["time"] < 250e-9
    with pytest.raises(WaveError, match="cover"):
        tm.analyse({name: values[keep] for name, values in waves.items()})
