import numpy as np
import pytest

from rx315 import hr_bench, hr_check, hr_tones, model
from rx315.waves import WaveError, write

T_LO = 1 / hr_tones.LO
PATHS = 8


def lo_record(rise_offsets, fall_offsets, level=1.3, stop=40e-9, dt=1e-12, start=1e-9, ramp=0.0):
    time = dt * np.arange(int(round(stop / dt)) + 1)
    waves = {"time": time, "vsup": np.full_like(time, 1.8), "turn_on": np.full_like(time, level)}
    for k in range(PATHS):
        line = np.zeros_like(time)
        first = start + k * T_LO / PATHS
        while first < stop:
            rise = first + rise_offsets[k]
            fall = first + T_LO / PATHS + fall_offsets[k]
            if ramp:
                # linear edges of the given length that cross level at rise and fall
                line += 1.8 * (np.clip((time - rise) / ramp + level / 1.8, 0, 1)
                               - np.clip((time - fall) / ramp + level / 1.8, 0, 1))
            else:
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
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))


def tone_lines(harmonic, cg_i, rise=70.0, fall=-70.0, cg_q=None):
    lines = {"harmonic": harmonic, "cg_i_db": cg_i, "cg_q_db": cg_i if cg_q is None else cg_q}
    for k in range(PATHS):
        lines[f"rise_{k}_ps"] = rise
        lines[f"fall_{k}_ps"] = fall
    return lines


def held_gain_lines(weight=model.WEIGHT, q_error=1.0):
    gain_i, gain_q = model.ideal_gains(weight)
    gain_q[[2, 6]] *= q_error
    lines = {}
    for k in range(PATHS):
        lines[f"gain_i_{k}"] = 0.3 * gain_i[k]
        lines[f"gain_q_{k}"] = 0.3 * gain_q[k]
    return lines


def front_end_run(folder):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "r_o_ohm = 1e9\nc_x_ff = 1e-3\nc_c_pf = 10\nc_m_ff = 0\nron_ohm = 60\n")
    # 10 mS/V above 0.9 V, so the conduction ramps through each edge at 1.3 V alike
    gate = np.linspace(0, 2, 1001)
    write(folder / "switch.dat", {"time": gate, "gate": gate,
                                  "conductance": 0.01 * np.maximum(gate - 0.9, 0)})


def tone_folder(spec, harmonic, corner="tt", sample=""):
    tone = {1: 320e6, 3: 950e6, 5: 1580e6}[harmonic]
    return spec / "tones" / f"{corner}_ftone_{tone:.1f}{sample}"


def tone_runs(spec, lines, corner="tt", sample=""):
    """Tone runs of one corner, lines of each harmonic, and the LO record of the 320 MHz run."""
    for harmonic, values in lines.items():
        write_run(tone_folder(spec, harmonic, corner, sample), values)
    record = lo_record(np.full(PATHS, 70e-12), np.full(PATHS, -70e-12), stop=20e-9, ramp=60e-12)
    write(tone_folder(spec, 1, corner, sample) / "hr_tones.dat", record)


def expected_model(spec, gains, n, corner="tt"):
    """The waveform model's HR from the tree's own record and front end."""
    folder = tone_folder(spec, 1, corner)
    responses = hr_bench.waveform_responses(hr_check.tone_gates(folder),
                                            hr_check.front_end(spec / "frontend" / corner))
    return model.waveform_rejection_db(gains, responses, n)


def spec_tree(tmp_path, cg3=-20.0, testmode=True, cg3_q=None, front=True, q_error=1.0):
    spec = tmp_path / "spec"
    tone_runs(spec, {1: tone_lines(1, 25.0), 3: tone_lines(3, cg3, cg_q=cg3_q),
                     5: tone_lines(5, -40.0)})
    if front:
        front_end_run(spec / "frontend" / "tt")
    if testmode:
        write_run(spec / "testmode" / "tt", held_gain_lines(q_error=q_error))
    return spec


def test_check_compares_like_with_like(tmp_path, capsys):
    # a 10% error of the unity weight on Q, so Q reads near 20 dB and I above 55 dB
    spec = spec_tree(tmp_path, cg3=-45.0, q_error=0.9)
    assert hr_check.main([str(spec)]) == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["tt hr3_i_transistor_db"]) == pytest.approx(70.0)
    assert float(printed["tt hr5_i_transistor_db"]) == pytest.approx(65.0)
    assert float(printed["tt hr3_q_transistor_db"]) == pytest.approx(70.0)
    gain_i, gain_q = model.ideal_gains()
    gain_q[[2, 6]] *= 0.9
    # hard pulses of 256.8 ps at the record's edges
    expected = model.part_rejection(gain_i, gain_q, *[edges + offset for edges, offset in
                                    zip(model.ideal_edges(), (70e-12, -70e-12))])
    assert float(printed["tt hr3_i_pulse_db"]) == pytest.approx(expected["hr3_i_db"], abs=0.01)
    assert float(printed["tt hr3_q_pulse_db"]) == pytest.approx(expected["hr3_q_db"], abs=0.01)
    assert float(printed["tt hr3_i_model_db"]) == pytest.approx(expected_model(spec, gain_i, 3), abs=0.01)
    assert float(printed["tt hr3_q_model_db"]) == pytest.approx(expected_model(spec, gain_q, 3), abs=0.01)
    assert float(printed["tt hr3_q_model_db"]) < 30 < 55 < float(printed["tt hr3_i_model_db"])
    # the weight error dominates Q, so the wider conduction of the ramps moves it by 2 dB
    assert float(printed["tt hr3_q_model_db"]) == pytest.approx(expected["hr3_q_db"], abs=3)
    assert float(printed["tt hr3_i_difference_db"]) == pytest.approx(
        float(printed["tt hr3_i_model_db"]) - 70.0, abs=0.01)


def within_tolerance(tmp_path, q_offset):
    spec = spec_tree(tmp_path)
    gain_i, _ = model.ideal_gains()
    cg3 = 25.0 - expected_model(spec, gain_i, 3) + 1.0
    spec = spec_tree(tmp_path / "tree", cg3=cg3, cg3_q=cg3 + q_offset)
    write_run(tone_folder(spec, 5), tone_lines(5, 25.0 - expected_model(spec, gain_i, 5) - 2.0))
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
    write_run(tone_folder(spec, 5), {"harmonic": 3, "cg_i_db": -3, "cg_q_db": -3})
    assert hr_check.main([str(spec)]) == 1
    assert "harmonics [5]" in capsys.readouterr().err


def test_sample_folders_pair_with_their_testmode_run(tmp_path, capsys):
    spec = tmp_path / "spec"
    tone_runs(spec, {n: tone_lines(n, cg) for n, cg in ((1, 25.0), (3, -20.0), (5, -22.0))},
              "slow_cold", "_sample_2")
    front_end_run(spec / "frontend" / "slow_cold")
    write_run(spec / "testmode" / "slow_cold_sample_2", held_gain_lines())
    hr_check.main([str(spec)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["slow_cold_sample_2 hr5_i_transistor_db"]) == pytest.approx(47.0)


def test_check_without_q_gain_fails(tmp_path, capsys):
    spec = spec_tree(tmp_path)
    write_run(tone_folder(spec, 3), {n: v for n, v in tone_lines(3, -20.0).items() if n != "cg_q_db"})
    assert hr_check.main([str(spec)]) == 1
    assert "no figure cg_q_db" in capsys.readouterr().err


def test_check_without_a_front_end_run_fails(tmp_path, capsys):
    assert hr_check.main([str(spec_tree(tmp_path, front=False))]) == 1
    assert "no frontend run of corner tt" in capsys.readouterr().err


def test_front_end_without_its_sweep_fails(tmp_path, capsys):
    spec = spec_tree(tmp_path)
    (spec / "frontend" / "tt" / "switch.dat").unlink()
    assert hr_check.main([str(spec)]) == 1
    assert "switch.dat" in capsys.readouterr().err


def test_front_end_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert hr_check.main(["--front-end"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_check_of_an_empty_folder_fails(tmp_path, capsys):
    assert hr_check.main([str(tmp_path)]) == 1
    assert "no tone runs" in capsys.readouterr().err
