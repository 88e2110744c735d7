import os
import subprocess
import sys

import numpy as np
import pytest

from rx315 import hr_bench, model, model_bench
from rx315.curves import CurveError, edge_error, hr_trials, limit, lo_waves, read_figures, sweep
from rx315.edges import crossings
from rx315.waves import write

# figure logs

def test_figures_are_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("edge_error_ps = 1.345955\nlo_period_ps = 3174.603188\n")
    assert read_figures(log) == {"edge_error_ps": 1.345955, "lo_period_ps": 3174.603188}


@pytest.mark.parametrize("text, message", [
    ("edge_error_ps = 1.3\nTraceback (most recent call last):\n", "not a 'name = number'"),
    ("edge_error_ps = 1.3x\n", "not a number"),
    ("edge_error_ps = nan\n", "not finite"),
    ("edge_error_ps = 1.3\nedge_error_ps = 1.4\n", "printed twice"),
    ("", "no figures"),
])
def test_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(CurveError, match=message):
        read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CurveError, match="post.log"):
        read_figures(tmp_path / "post.log")


def test_limits_of_the_specification():
    assert limit("conversion_gain", "min") == 18
    assert limit("input_match", "max") == -8
    assert limit("phase_edge_error", "max") == 8
    assert limit("hr3", "min") == 38 and limit("hr5", "min") == 38
    with pytest.raises(CurveError, match="no max"):
        limit("conversion_gain", "max")
    with pytest.raises(CurveError, match="0 rows"):
        limit("no_such_row", "min")


def test_readers_need_no_matplotlib():
    code = ("import sys\nimport rx315.curves.sweep, rx315.curves.hr_trials, "
            "rx315.curves.edge_error, rx315.curves.lo_waves\n"
            "sys.exit('matplotlib' in sys.modules)\n")
    assert subprocess.run([sys.executable, "-c", code], cwd=os.getcwd()).returncode == 0


# sweep

def write_log(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.6f}\n" for name, value in figures.items()))


def sweep_run(run, tones=(335e6, 305e6, 320e6), corners=("tt", "slow_hot")):
    for number, corner in enumerate(corners):
        for tone in tones:
            write_log(run / "spec" / "sweep" / f"{corner}_ftone_{tone:.1f}",
                      {"cg_db": tone / 1e7 - number, "cg_q_db": 0.0, "s11_db": -tone / 1e7 + number})


def test_sweep_in_order_of_tone(tmp_path):
    sweep_run(tmp_path)
    result = sweep.read_sweep(tmp_path)
    assert list(result) == ["tt", "slow_hot"]
    assert list(result["tt"]["tone"]) == [305e6, 320e6, 335e6]
    assert result["tt"]["cg_db"] == pytest.approx([30.5, 32.0, 33.5])
    assert result["slow_hot"]["cg_db"] == pytest.approx([29.5, 31.0, 32.5])
    assert result["slow_hot"]["s11_db"] == pytest.approx([-29.5, -31.0, -32.5])


def test_sweep_without_a_corner_fails(tmp_path):
    sweep_run(tmp_path, corners=("tt",))
    with pytest.raises(CurveError, match="0 tones at slow_hot"):
        sweep.read_sweep(tmp_path)


def test_sweep_of_unequal_tones_fails(tmp_path):
    sweep_run(tmp_path)
    write_log(tmp_path / "spec" / "sweep" / f"tt_ftone_{330e6:.1f}", {"cg_db": 1.0, "s11_db": -9.0})
    with pytest.raises(CurveError, match="different tones"):
        sweep.read_sweep(tmp_path)


def test_sweep_run_without_its_log_fails(tmp_path):
    sweep_run(tmp_path)
    (tmp_path / "spec" / "sweep" / f"slow_hot_ftone_{320e6:.1f}" / "post.log").unlink()
    with pytest.raises(CurveError, match="post.log"):
        sweep.read_sweep(tmp_path)


def test_sweep_run_without_s11_fails(tmp_path):
    sweep_run(tmp_path)
    write_log(tmp_path / "spec" / "sweep" / f"tt_ftone_{320e6:.1f}", {"cg_db": 1.0})
    with pytest.raises(CurveError, match="no s11_db"):
        sweep.read_sweep(tmp_path)


def test_sweep_folder_of_another_setting_fails(tmp_path):
    sweep_run(tmp_path)
    write_log(tmp_path / "spec" / "sweep" / f"tt_ftone_{320e6:.1f}_sample_1", {"cg_db": 1.0})
    with pytest.raises(CurveError, match="CORNER_ftone_HZ"):
        sweep.read_sweep(tmp_path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CurveError, match="no such folder"):
        sweep.read_sweep(tmp_path)


# edge error

def phases_run(run, numbers, corner="slow_cold"):
    for number in numbers:
        write_log(run / "spec" / "phases" / f"{corner}_sample_{number}",
                  {"edge_error_ps": 0.5 * number, "edge_error_mid_ps": 0.1})


def test_edge_errors_in_order_of_sample(tmp_path):
    phases_run(tmp_path, range(12, 0, -1))
    phases_run(tmp_path, [1, 2], corner="tt")
    samples, errors = edge_error.read_edge_errors(tmp_path)
    assert list(samples) == list(range(1, 13))
    assert errors == pytest.approx(0.5 * np.arange(1, 13))


def test_missing_sample_fails(tmp_path):
    phases_run(tmp_path, [1, 2, 4])
    with pytest.raises(CurveError, match="not numbered 1 to 3"):
        edge_error.read_edge_errors(tmp_path)


def test_sample_without_its_figure_fails(tmp_path):
    phases_run(tmp_path, [1, 2])
    write_log(tmp_path / "spec" / "phases" / "slow_cold_sample_2", {"edge_error_mid_ps": 0.1})
    with pytest.raises(CurveError, match="no edge_error_ps"):
        edge_error.read_edge_errors(tmp_path)


def test_no_samples_fail(tmp_path):
    phases_run(tmp_path, [1], corner="tt")
    with pytest.raises(CurveError, match="no samples"):
        edge_error.read_edge_errors(tmp_path)


# LO waveforms

T_LO = 4 / 1.26e9


def lo_record(level=1.0, stop=12e-9, dt=2e-12):
    """Trapezoid pulses, path k high from k T/8 to (k+1) T/8 of each period, 40 ps edges."""
    time = dt * np.arange(int(round(stop / dt)) + 1)
    waves = {"time": time, "vdd": np.full_like(time, 1.62), "turn_on": np.full_like(time, level)}
    for k in range(8):
        phase = np.mod(time - k * T_LO / 8, T_LO)
        rising = np.clip(phase / 40e-12, 0, 1)
        falling = np.clip((T_LO / 8 + 40e-12 - phase) / 40e-12, 0, 1)
        waves[f"lom{k}"] = 1.62 * np.minimum(rising, falling)
    return waves


def lo_run(run, waves):
    folder = run / "spec" / "phases" / "slow_cold_fclk_1260000000.0"
    folder.mkdir(parents=True)
    write(folder / "phases.dat", waves)
    return folder


def test_lo_waves_start_before_path_zero_turns_on(tmp_path):
    lo_run(tmp_path, lo_record())
    lo = lo_waves.read_lo_waves(tmp_path)
    assert lo["level"] == pytest.approx(1.0)
    assert lo["t_lo"] == pytest.approx(T_LO)
    assert lo["time"][-1] == pytest.approx(2 * T_LO, abs=2e-12)
    lead = T_LO / 32
    for k in (0, 1, 7):
        rise = crossings(lo["time"], lo["gates"][k], 1.0, rising=True)[0]
        assert rise == pytest.approx(lead + k * T_LO / 8, abs=0.5e-12)


def test_moving_turn_on_level_fails(tmp_path):
    waves = lo_record()
    waves["turn_on"] = waves["turn_on"] + 1e-3 * (waves["time"] > 5e-9)
    lo_run(tmp_path, waves)
    with pytest.raises(CurveError, match="turn-on level moves"):
        lo_waves.read_lo_waves(tmp_path)


def test_lo_record_without_a_gate_fails(tmp_path):
    waves = lo_record()
    del waves["lom5"]
    lo_run(tmp_path, waves)
    with pytest.raises(CurveError, match="lom5"):
        lo_waves.read_lo_waves(tmp_path)


def test_garbled_lo_record_fails(tmp_path):
    folder = lo_run(tmp_path, lo_record())
    lines = (folder / "phases.dat").read_text().splitlines()
    lines[50] = lines[50].replace(" ", " x", 1)
    (folder / "phases.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(CurveError):
        lo_waves.read_lo_waves(tmp_path)


def test_missing_lo_run_fails(tmp_path):
    (tmp_path / "spec" / "phases").mkdir(parents=True)
    with pytest.raises(CurveError, match="no such folder"):
        lo_waves.read_lo_waves(tmp_path)


# hr replay

HEADER = "* slow_cold sample 1\n.param MC_MM_SWITCH=1\n.option seed=7 \n.temp -40\n.param vdd=1.62\n"
COMMAND = "cd /ci/rx315 && bash -e -o pipefail -c '{}'\n"


def hr_folder(run, header=HEADER, command="python3 -m rx315.hr_bench"):
    folder = run / "spec" / "hr" / "slow_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "command.log.cmd").write_text(COMMAND.format(command))
    (folder / "cells.spice").write_text("* cells\n")
    return folder


def test_run_environment_from_the_folder(tmp_path):
    folder = hr_folder(tmp_path)
    environment = hr_trials.run_environment(folder)
    assert environment["SIGNOFF_CORNER"] == "slow_cold"
    assert environment["SIGNOFF_SEED"] == "7"
    assert environment["SIGNOFF_VDD"] == "1.62"
    assert environment["SIGNOFF_NETLIST"] == str(folder / "cells.spice")


@pytest.mark.parametrize("header, command, message", [
    (HEADER, "python3 -m rx315.hr_bench --nominal", "not 'python3 -m rx315.hr_bench'"),
    (HEADER + ".option seed=8\n", "python3 -m rx315.hr_bench", "2 .option seed lines"),
    (HEADER.replace(".param vdd=1.62\n", ""), "python3 -m rx315.hr_bench", "0 .param vdd lines"),
])
def test_run_of_another_bench_or_header_fails(tmp_path, header, command, message):
    with pytest.raises(CurveError, match=message):
        hr_trials.run_environment(hr_folder(tmp_path, header, command))


def test_run_without_its_header_fails(tmp_path):
    folder = hr_folder(tmp_path)
    (folder / "header.spice").unlink()
    with pytest.raises(CurveError, match="header.spice"):
        hr_trials.run_environment(folder)


DECK = "hr deck\n.include /ci/run/header.spice\n.include /ci/rx315/spice/rx315.spice\nvdd vdd 0 {vdd}\n.end\n"


def test_decks_equal_but_for_include_folders():
    ours = DECK.replace("/ci/run", "/tmp/replay").replace("/ci/rx315", "/home/design/rx315")
    assert hr_trials.same_deck(ours, DECK) is None
    assert hr_trials.same_deck(DECK.replace("header.spice", "nominal_header.spice"), DECK) == "line 2"
    assert hr_trials.same_deck(DECK.replace("{vdd}", "1.8"), DECK) == "line 4"
    assert "lines" in hr_trials.same_deck(DECK + "* more\n", DECK)


def test_stand_in_gives_the_run_log(tmp_path):
    (tmp_path / "turn_on.sp").write_text(DECK)
    (tmp_path / "turn_on.log").write_text("Circuit: hr\nturn_on_v = 1.30\n")
    stand_in = hr_trials.Replay(tmp_path, tmp_path)
    assert "turn_on_v = 1.30" in stand_in.hr_simulate(tmp_path, "turn_on", DECK)
    with pytest.raises(CurveError, match="differs at line 4"):
        stand_in.hr_simulate(tmp_path, "turn_on", DECK.replace("{vdd}", "1.8"))
    (tmp_path / "turn_on.log").write_text("Error: no such vector lom3\n")
    with pytest.raises(hr_bench.FitError, match="turn_on.sp"):
        stand_in.hr_simulate(tmp_path, "turn_on", DECK)
    (tmp_path / "turn_on.log").unlink()
    with pytest.raises(CurveError, match="turn_on.log"):
        stand_in.hr_simulate(tmp_path, "turn_on", DECK)


def known_spread():
    rise, fall = model.ideal_edges()
    gain_i, gain_q = model.ideal_gains()
    return model.Spread(rise=rise, fall=fall, sigma_rise=np.full(8, 1e-12), sigma_fall=np.full(8, 1e-12),
                        sigma_centre=0.5e-12, sigma_width=2e-12, gain_i=gain_i, gain_q=gain_q,
                        sigma_weight_i=np.full(4, 0.003), sigma_weight_q=np.full(4, 0.003),
                        sigma_path=np.full(8, 0.003),
                        degrees={"edge": 9, "centre": 11, "width": 11, "weight": 19, "path": 9})


def draws(seed):
    spread = known_spread()
    result = hr_bench.percentiles(model.draw(spread, hr_bench.TRIALS, seed))
    spread.degrees = None
    result.update(hr_bench.percentiles(model.draw(spread, hr_bench.TRIALS, seed), "_plain"))
    return result


def fake_bench(setting, root, nominal):
    """Runs one deck and both draws through the same calls as the hr bench."""
    assert not nominal
    (setting["folder"] / ".spiceinit").write_text("set num_threads=1\n")
    level = hr_bench.read_figures(hr_bench.simulate(setting["folder"], "turn_on", DECK), ["turn_on_v"])
    return dict(draws(setting["seed"]), **level)


def replay_run(run, monkeypatch, change=None):
    """An hr folder whose command.log holds the fake bench's own figures, one changed by 1e-6."""
    folder = hr_folder(run)
    (folder / "turn_on.sp").write_text(DECK)
    (folder / "turn_on.log").write_text("Circuit: hr\nturn_on_v = 1.304566\n")
    monkeypatch.setattr(hr_bench, "bench", fake_bench)
    figures = dict(draws(7), turn_on_v=1.304566)
    if change:
        figures[change] += 1e-6
    (folder / "command.log").write_text("".join(f"{name} = {value:.6f}\n" for name, value in figures.items()))
    return folder


def test_replay_gives_the_judged_trials(tmp_path, monkeypatch):
    folder = replay_run(tmp_path, monkeypatch)
    files = sorted(path.name for path in folder.iterdir())
    result = hr_trials.read_trials(tmp_path)
    assert sorted(path.name for path in folder.iterdir()) == files
    assert "SIGNOFF_DIR" not in os.environ or os.environ["SIGNOFF_DIR"] != str(folder)

    spread = known_spread()
    judged = model.draw(spread, hr_bench.TRIALS, 7)
    spread.degrees = None
    plain = model.draw(spread, hr_bench.TRIALS, 7)
    for name, values in result["trials"].items():
        assert values == pytest.approx(judged[name])
        assert not np.allclose(values, plain[name])
    assert result["printed"]["hr3_q_p5_db"] == pytest.approx(model.percentile(judged["hr3_q"]), abs=1e-6)


def test_replay_fails_when_a_printed_figure_differs(tmp_path, monkeypatch):
    replay_run(tmp_path, monkeypatch, change="hr5_q_p5_db")
    with pytest.raises(CurveError, match="hr5_q_p5_db"):
        hr_trials.read_trials(tmp_path)


def test_replay_fails_without_a_run_log(tmp_path, monkeypatch):
    folder = replay_run(tmp_path, monkeypatch)
    (folder / "turn_on.log").unlink()
    with pytest.raises(CurveError, match="turn_on.log"):
        hr_trials.read_trials(tmp_path)


def test_compare_to_the_printed_digits():
    printed = {name: 40.123456 for name in hr_trials.PERCENTILES}
    hr_trials.compare(printed, dict(printed, hr3_i_p5_db=40.1234564, extra=1.0))
    with pytest.raises(CurveError, match="hr3_i_p5_db"):
        hr_trials.compare(printed, dict(printed, hr3_i_p5_db=40.1234566))
    with pytest.raises(CurveError, match="no hr5_plain_p5_db"):
        hr_trials.compare({name: 1.0 for name in hr_trials.PERCENTILES[:-1]}, printed)
    with pytest.raises(CurveError, match="replay gives no width_sigma_ps"):
        hr_trials.compare(dict(printed, width_sigma_ps=2.8), printed)
