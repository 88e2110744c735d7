import os
import re
import shutil
import sys
import tempfile
from pathlib import Path
from unittest import mock

import numpy as np

from rx315 import gain, hr_bench, model, model_bench
from rx315.curves import ROOT, CurveError, arguments, bench_folder, limit, read_figures
from rx315.waves import WaveError

CORNER = "slow_cold"
SAMPLE = 1
COMMAND = "python3 -m rx315.hr_bench"
PERCENTILES = tuple(f"hr{n}{output}{kind}_p5_db" for n in (3, 5) for kind in ("", "_plain")
                    for output in ("_i", "_q", ""))
OUTPUTS = {"i": "I", "q": "Q"}

SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)*)_sample_(?P<sample>[0-9]+)$")
HEADER_SEED = re.compile(r"^\.option\s+seed\s*=\s*([0-9]+)\s*$", re.I | re.M)
HEADER_VDD = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M)
COMMAND_LINE = re.compile(r"-c '([^']*)'\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def one(pattern, text, path, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} {what} lines, 1 expected")
    return found[0]


def run_environment(folder):
    """The SIGNOFF_ values that the bench ran with, from its folder's name, header and command."""
    match = SAMPLE_FOLDER.match(folder.name)
    if not match:
        raise CurveError(f"{folder}: not a CORNER_sample_N run folder")
    try:
        header = (folder / "header.spice").read_text()
        command = (folder / "command.log.cmd").read_text().strip()
    except OSError as error:
        raise CurveError(f"{error.filename}: {error.strerror}") from None
    ran = COMMAND_LINE.search(command)
    if not ran or ran[1] != COMMAND:
        raise CurveError(f"{folder}/command.log.cmd: the run is not '{COMMAND}'")
    if not (folder / "cells.spice").is_file():
        raise CurveError(f"{folder}/cells.spice: no such file")
    return {
        "SIGNOFF_CORNER": match["corner"],
        "SIGNOFF_SEED": one(HEADER_SEED, header, folder / "header.spice", ".option seed"),
        "SIGNOFF_VDD": one(HEADER_VDD, header, folder / "header.spice", ".param vdd"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
    }


def same_deck(ours, theirs):
    """None when two decks are equal but for the folders of their includes, else the first difference."""
    ours, theirs = ours.splitlines(), theirs.splitlines()
    for number, (line, stored) in enumerate(zip(ours, theirs), start=1):
        if line == stored:
            continue
        mine, run = INCLUDE.match(line), INCLUDE.match(stored)
        if mine and run and Path(mine[1]).name == Path(run[1]).name:
            continue
        return f"line {number}"
    if len(ours) != len(theirs):
        return f"{len(theirs)} lines, the replay {len(ours)}"
    return None


class Replay:
    """Stands in for ngspice: each deck must be the one the run simulated, and gives the run's log."""

    def __init__(self, run, work):
        self.run = run
        self.work = work
        self.decks = []

    def log(self, name, deck):
        stored = self.run / f"{name}.sp"
        try:
            difference = same_deck(deck, stored.read_text())
            output = (self.run / f"{name}.log").read_text()
        except OSError as error:
            raise CurveError(f"{error.filename}: {error.strerror}") from None
        if difference:
            raise CurveError(f"{stored}: the replay's deck differs at {difference}")
        self.decks.append(name)
        return output

    def hr_simulate(self, folder, name, text):
        output = self.log(name, text)
        hr_bench.check_log(output, f"{name}.sp")
        return output

    def model_simulate(self, name, source, folder, header, netlist, change=None):
        deck = self.work / f"{name}.sp"
        model_bench.compose(source, deck, header, netlist, change)
        output = self.log(name, deck.read_text())
        errors = model_bench.log_errors(output)
        if errors:
            raise model_bench.BenchError(f"{name}: {errors[0]}")
        return output


def replay(folder):
    """Run the hr bench on a run folder with its logs and data in place of ngspice.

    The folder is only read. The bench writes its header copy and start-up
    file into a scratch folder, which holds copies of the run's header and
    data files.
    """
    environment = run_environment(folder)
    draws = []
    original = model.draw

    def recording(spread, trials, seed, f_lo=model.F_LO):
        result = original(spread, trials, seed, f_lo)
        draws.append((spread.degrees is not None, result))
        return result

    with tempfile.TemporaryDirectory(prefix="hr_replay_") as scratch:
        work = Path(scratch)
        for path in [folder / "header.spice", *sorted(folder.glob("*.dat"))]:
            shutil.copyfile(path, work / path.name)
        stand_in = Replay(folder, work)
        environment.update(SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(work / "header.spice"))
        try:
            with mock.patch.dict(os.environ, environment), \
                    mock.patch.object(hr_bench, "simulate", stand_in.hr_simulate), \
                    mock.patch.object(model_bench, "simulate", stand_in.model_simulate), \
                    mock.patch.object(model, "draw", recording):
                figures = hr_bench.bench(hr_bench.environment(False), ROOT, False)
        except (hr_bench.FitError, model.ModelError, WaveError, gain.ModelError,
                model_bench.BenchError) as error:
            raise CurveError(f"{folder}: replay: {error}") from None

    judged = [trials for uncertain, trials in draws if uncertain]
    if len(judged) != 1:
        raise CurveError(f"{folder}: the replay drew {len(judged)} judged sets of trials, 1 expected")
    return figures, judged[0]


def compare(printed, replayed, required=PERCENTILES, path="command.log"):
    """Refuse a replay whose figures differ from the printed ones in any printed digit."""
    missing = [name for name in required if name not in printed]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    for name, value in printed.items():
        if name not in replayed:
            raise CurveError(f"{path}: the replay gives no {name}")
        if f"{replayed[name]:.6f}" != f"{value:.6f}":
            raise CurveError(f"{path}: {name} = {value:.6f}, the replay gives {replayed[name]:.6f}")


def read_trials(run, corner=CORNER, sample=SAMPLE):
    """The judged trials of one hr run and its printed 5th percentiles, checked by a replay."""
    folder = bench_folder(run, "hr") / f"{corner}_sample_{sample}"
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such folder")
    printed = read_figures(folder / "command.log")
    figures, trials = replay(folder)
    compare(printed, figures, path=folder / "command.log")
    for name, values in trials.items():
        if len(values) != hr_bench.TRIALS or not np.all(np.isfinite(values)):
            raise CurveError(f"{folder}: {name} holds {len(values)} trials or one not finite")
    return {"trials": trials, "printed": printed, "corner": corner, "sample": sample}


def draw(result, output, run):
    from rx315.curves import plot

    canvas, panels = plot.figure(columns=2, height=3.4)
    colours = {"i": "tab:blue", "q": "tab:orange"}
    for axes, n in zip(panels, (3, 5)):
        bar = limit(f"hr{n}", "min")
        values = {side: result["trials"][f"hr{n}_{side}"] for side in OUTPUTS}
        low = min(bar, *(float(v.min()) for v in values.values()))
        high = max(float(v.max()) for v in values.values())
        bins = np.linspace(np.floor(low), np.ceil(high), 31)
        for side, name in OUTPUTS.items():
            percentile = result["printed"][f"hr{n}_{side}_p5_db"]
            axes.hist(values[side], bins=bins, histtype="step", linewidth=1.2,
                      color=colours[side], label=f"{name} output")
            axes.axvline(percentile, color=colours[side], linestyle=":", linewidth=1.2,
                         label=f"{name} 5th percentile {percentile:.1f} dB")
        axes.axvline(bar, color="tab:red", linestyle="--", linewidth=1, label=f"limit, min {bar:g} dB")
        axes.set_xlabel(f"HR{n} (dB)")
        axes.set_ylabel(f"Trials of {hr_bench.TRIALS}")
        axes.set_title(f"HR{n}, {result['corner']} sample {result['sample']}", fontsize=10)
        axes.grid(True, linewidth=0.5, alpha=0.5)
        axes.legend(fontsize=7, loc="upper right")
    plot.save(canvas, output, "hr_trials", "HR3 and HR5 of the model's trials", run)


def main(argv=None):
    options = arguments("hr_trials", "HR3 and HR5 of the hr bench's model trials, replayed from a run",
                        argv)
    try:
        draw(read_trials(options.run), options.output, options.name)
    except CurveError as error:
        print(f"hr_trials: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
