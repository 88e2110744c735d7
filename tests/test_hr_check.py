import numpy as np
import pytest

from rx315 import hr_check, hr_tones, model
from rx315.waves import WaveError, write

T_LO = 1 / hr_tones.LO
PATHS = 8


def lo_record(rise_offsets, fall_offsets, level=1.3, stop=40e-9, dt=1e-12, start=1e-9):
    time = dt * np.arange(int(round(stop / dt)) + 1)
    waves = {"time": time, "vsup": np.full_like(time, 1.8), "turn_on": np.full_like(time, level)}
    for k in range(PATHS):
        line = np.zeros_like(time)
        first = start + k * T_LO / PATHS
        while first < stop:
            rise = first + rise_offsets[k]
            fall = first + T_LO / PATHS + fall_offsets[k]
            line[(time >= rise) & (time < fall)] = 1.8
            first += T_LO
        waves[f"lom{k}"] = line
    for name in ("rfin", "iin", "ioutp", "ioutn", "qoutp", "qoutn"):
        waves[name] = np.zeros_like(time)
    return waves


def test_edges_against_their_ideal_places():
    rise = np.array([0, 3, -2, 1, 0, 4, 0, -1]) * 1e-12
    fall = np.array([-70, -72, -69, -71, -70, -68, -75, -70]) * 1e-12
    found_rise, found_fall = hr_tones.edges(lo_record(rise, fall))
    assert np.allclose(found_rise * 1e12, rise * 1e12, atol=1.0)
    assert np.allclose(found_fall * 1e12, fall * 1e12, atol=1.0)
    # a later path rising late and early must not swap signs
    assert found_rise[5] > found_rise[1] > found_rise[0] > found_rise[2]


def test_missing_edge_fails():
    waves = lo_record(np.zeros(PATHS), np.full(PATHS, -70e-12))
    waves["lom3"][:] = 0
    with pytest.raises(WaveError, match="path 3"):
        hr_tones.edges(waves)


def test_turn_on_level_outside_the_supply_fails():
    waves = lo_record(np.zeros(PATHS), np.full(PATHS, -70e-12), level=2.0)
    with pytest.raises(WaveError, match="outside the supply"):
        hr_tones.edges(waves)


@pytest.mark.parametrize("tone, expected", [(320e6, (5e6, 1)), (950e6, (5e6, 3)),
                                            (1580e6, (5e6, 5)), (940e6, (5e6, 3))])
def test_baseband_frequency(tone, expected):
    frequency, harmonic = hr_tones.baseband_frequency(tone)
    assert frequency == pytest.approx(expected[0])
    assert harmonic == expected[1]


def test_tone_frequency_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FTONE", raising=False)
    with pytest.raises(WaveError, match="not set"):
        hr_tones.tone_frequency()
    monkeypatch.setenv("SIGNOFF_FTONE", "9.5e8x")
    with pytest.raises(WaveError):
        hr_tones.tone_frequency()


def write_run(folder, lines):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))


def tone_lines(harmonic, cg_i, rise=70.0, fall=-70.0, cg_q=None):
    lines = {"harmonic": harmonic, "cg_i_db": cg_i, "cg_q_db": cg_i if cg_q is None else cg_q}
    for k in range(PATHS):
        lines[f"rise_{k}_ps"] = rise
        lines[f"fall_{k}_ps"] = fall
    return lines


def held_gain_lines(weight=model.WEIGHT):
    gain_i, gain_q = model.ideal_gains(weight)
    lines = {}
    for k in range(PATHS):
        lines[f"gain_i_{k}"] = 0.3 * gain_i[k]
        lines[f"gain_q_{k}"] = 0.3 * gain_q[k]
    return lines


def spec_tree(tmp_path, cg3=-20.0, testmode=True, cg3_q=None):
    spec = tmp_path / "spec"
    write_run(spec / "tones" / "tt_ftone_320000000.0", tone_lines(1, 25.0))
    write_run(spec / "tones" / "tt_ftone_950000000.0", tone_lines(3, cg3, cg_q=cg3_q))
    write_run(spec / "tones" / "tt_ftone_1580000000.0", tone_lines(5, -40.0))
    if testmode:
        write_run(spec / "testmode" / "tt", held_gain_lines())
    return spec


def test_check_compares_like_with_like(tmp_path, capsys):
    assert hr_check.main([str(spec_tree(tmp_path, cg3=-45.0))]) == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["tt hr3_i_transistor_db"]) == pytest.approx(70.0)
    assert float(printed["tt hr5_i_transistor_db"]) == pytest.approx(65.0)
    assert float(printed["tt hr3_q_transistor_db"]) == pytest.approx(70.0)
    # ideal gains at a 256.8 ps pulse, with the rounding of the 12:17 weights
    expected = model.part_rejection(*model.ideal_gains(), *[edges + offset for edges, offset in
                                    zip(model.ideal_edges(), (70e-12, -70e-12))])
    assert float(printed["tt hr3_i_model_db"]) == pytest.approx(expected["hr3_i_db"], abs=0.01)
    assert float(printed["tt hr3_i_difference_db"]) == pytest.approx(expected["hr3_i_db"] - 70.0, abs=0.01)
    assert float(printed["tt hr3_q_model_db"]) == pytest.approx(expected["hr3_q_db"], abs=0.01)


def within_tolerance(tmp_path, q_offset):
    expected = model.part_rejection(*model.ideal_gains(), *[edges + offset for edges, offset in
                                    zip(model.ideal_edges(), (70e-12, -70e-12))])
    cg3 = 25.0 - expected["hr3_i_db"] + 1.0
    spec = spec_tree(tmp_path, cg3=cg3, cg3_q=cg3 + q_offset)
    (spec / "tones" / "tt_ftone_1580000000.0" / "post.log").write_text(
        "".join(f"{n} = {v}\n" for n, v in tone_lines(5, 25.0 - expected["hr5_i_db"] - 2.0).items()))
    return spec


def test_check_passes_within_the_tolerance(tmp_path, capsys):
    assert hr_check.main([str(within_tolerance(tmp_path, 0.0))]) == 0


def test_check_fails_on_q_alone(tmp_path, capsys):
    # transistor HR3 on Q 5 dB below I, so the model misses it on Q by 4 dB
    assert hr_check.main([str(within_tolerance(tmp_path, 5.0))]) == 1
    assert "HR3 on Q" in capsys.readouterr().out


def test_check_without_testmode_fails(tmp_path, capsys):
    assert hr_check.main([str(spec_tree(tmp_path, testmode=False))]) == 1
    assert "no testmode run" in capsys.readouterr().err


def test_check_without_a_harmonic_fails(tmp_path, capsys):
    spec = spec_tree(tmp_path)
    (spec / "tones" / "tt_ftone_1580000000.0" / "post.log").write_text(
        "harmonic = 3\ncg_i_db = -3\ncg_q_db = -3\n")
    assert hr_check.main([str(spec)]) == 1
    assert "harmonics [5]" in capsys.readouterr().err


def test_sample_folders_pair_with_their_testmode_run(tmp_path, capsys):
    spec = tmp_path / "spec"
    for tone, harmonic, cg in ((320e6, 1, 25.0), (950e6, 3, -20.0), (1580e6, 5, -22.0)):
        write_run(spec / "tones" / f"slow_cold_ftone_{tone:.1f}_sample_2", tone_lines(harmonic, cg))
    write_run(spec / "testmode" / "slow_cold_sample_2", held_gain_lines())
    hr_check.main([str(spec)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["slow_cold_sample_2 hr5_i_transistor_db"]) == pytest.approx(47.0)


def test_check_without_q_gain_fails(tmp_path, capsys):
    spec = spec_tree(tmp_path)
    (spec / "tones" / "tt_ftone_950000000.0" / "post.log").write_text(
        "".join(f"{n} = {v}\n" for n, v in tone_lines(3, -20.0).items() if n != "cg_q_db"))
    assert hr_check.main([str(spec)]) == 1
    assert "no figure cg_q_db" in capsys.readouterr().err


def test_check_of_an_empty_folder_fails(tmp_path, capsys):
    assert hr_check.main([str(tmp_path)]) == 1
    assert "no tone runs" in capsys.readouterr().err
