import os
import re
import sys
from pathlib import Path

import numpy as np

from rx315 import gain, hr_bench, hr_tones, model, model_bench
from rx315.waves import WaveError, read

PATHS = 8
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
TONE_FOLDER = re.compile(r"^(?P<before>.+?)_ftone_(?P<tone>[0-9.e+-]+?)(?P<after>_sample_[0-9]+)?$")

# a model that misses the transistors by more than this has a term to explain
TOLERANCE_DB = 3.0
OUTPUTS = model.OUTPUTS


def figures(folder):
    """Every 'name = number' line that a run's deck and post script printed."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise WaveError(f"{path}: {line.strip()!r} is not a number") from None
    return values


def need(values, name, where):
    if name not in values:
        raise WaveError(f"{where}: no figure {name}")
    return values[name]


def collect(spec):
    """Tone runs, test-mode runs and front-end runs, by folder key and corner."""
    tones = {}
    for folder in sorted((spec / "tones").glob("*")):
        match = TONE_FOLDER.match(folder.name)
        if not match:
            raise WaveError(f"{folder}: no ftone in the folder name")
        values = figures(folder)
        values["folder"] = folder
        tones.setdefault(match["before"] + (match["after"] or ""), {})[float(match["tone"])] = values
    tests = {folder.name: figures(folder) for folder in sorted((spec / "testmode").glob("*"))}
    fronts = {folder.name: folder for folder in sorted((spec / "frontend").glob("*"))}
    if not tones:
        raise WaveError(f"{spec}: no tone runs")
    return tones, tests, fronts


def front_end(folder):
    """The front end of one corner, as the frontend bench printed it and its switch sweep."""
    values = figures(folder)
    sweep = model_bench.table(folder / "switch.dat", ("gate", "conductance"))
    return {
        "r_o": need(values, "r_o_ohm", folder.name),
        "c_x": need(values, "c_x_ff", folder.name) * 1e-15,
        "c_c": need(values, "c_c_pf", folder.name) * 1e-12,
        "c_m": need(values, "c_m_ff", folder.name) * 1e-15,
        "gate": sweep["gate"],
        "conductance": np.maximum(sweep["conductance"], 0.0),
    }


def tone_gates(folder, periods=hr_tones.EDGE_PERIODS):
    """Each path's gate over one LO period, the mean of the last whole periods of the record.

    The period starts where the edges of hr_tones start, so the waveforms and
    the edges share their origin.
    """
    waves = read(folder / "hr_tones.dat", ("turn_on",) + hr_tones.LINES)
    time = waves["time"]
    t_lo = 1 / hr_tones.LO
    level = float(np.mean(waves["turn_on"]))
    try:
        anchor = hr_bench.first_rise(time, waves[hr_tones.LINES[0]], level,
                                     time[-1] - (periods + 1) * t_lo)
        lines = [[waves[name] for name in hr_tones.LINES]]
        return np.mean([hr_bench.period_gates(time, lines, anchor + m * t_lo, t_lo)[0]
                        for m in range(periods)], axis=0)
    except hr_bench.FitError as error:
        raise WaveError(f"{folder}: {error}") from None


def compare(key, runs, test, front):
    """Transistor HR3 and HR5 on I and on Q against the model fed with the same sample.

    The model takes each path's response from its conduction waveform in the
    320 MHz record, as the hr bench does; the pulse figures take hard pulses at
    the same record's edges.
    """
    by_harmonic = {}
    for tone, values in runs.items():
        harmonic = int(need(values, "harmonic", f"{key} {tone:g} Hz"))
        by_harmonic[harmonic] = values
    missing = {1, 3, 5} - set(by_harmonic)
    if missing:
        raise WaveError(f"{key}: no tone run at harmonics {sorted(missing)}")

    wanted = by_harmonic[1]
    rise_ideal, fall_ideal = model.ideal_edges()
    rise = rise_ideal + np.array([need(wanted, f"rise_{k}_ps", key) for k in range(PATHS)]) * 1e-12
    fall = fall_ideal + np.array([need(wanted, f"fall_{k}_ps", key) for k in range(PATHS)]) * 1e-12
    gain_i = np.array([need(test, f"gain_i_{k}", f"{key} testmode") for k in range(PATHS)])
    gain_q = np.array([need(test, f"gain_q_{k}", f"{key} testmode") for k in range(PATHS)])

    pulses = model.part_rejection(gain_i, gain_q, rise, fall)
    try:
        responses = hr_bench.waveform_responses(tone_gates(wanted["folder"]), front)
    except (hr_bench.FitError, gain.ModelError) as error:
        raise WaveError(f"{key}: {error}") from None
    gains = {"i": gain_i, "q": gain_q}
    row = {}
    for n in (3, 5):
        for output in OUTPUTS:
            name = f"cg_{output}_db"
            transistor = need(wanted, name, key) - need(by_harmonic[n], name, key)
            predicted = model.waveform_rejection_db(gains[output], responses, n)
            row[f"hr{n}_{output}_transistor_db"] = transistor
            row[f"hr{n}_{output}_model_db"] = predicted
            row[f"hr{n}_{output}_difference_db"] = predicted - transistor
            row[f"hr{n}_{output}_pulse_db"] = pulses[f"hr{n}_{output}_db"]
    row["width_on_ps"] = float(np.mean(fall - rise)) * 1e12
    return row


def front_end_run():
    """The frontend bench: the model's front-end decks at the corner, from signoff's environment."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"rx315.hr_check: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        front = model_bench.front_end(Path(os.environ["SIGNOFF_DIR"]), header,
                                      os.environ["SIGNOFF_NETLIST"])
    except (OSError, model_bench.BenchError, WaveError) as error:
        print(f"rx315.hr_check: {error}", file=sys.stderr)
        return 1
    on = float(np.interp(float(os.environ["SIGNOFF_VDD"]), front["gate"], front["conductance"]))
    if not on > 0:
        print("rx315.hr_check: the switch does not conduct at vdd", file=sys.stderr)
        return 1
    print(f"r_o_ohm = {front['r_o']:.6g}")
    print(f"c_x_ff = {front['c_x'] * 1e15:.6g}")
    print(f"c_c_pf = {front['c_c'] * 1e12:.6g}")
    print(f"c_m_ff = {front['c_m'] * 1e15:.6g}")
    print(f"ron_ohm = {1 / on:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--front-end"]:
        return front_end_run()
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python3 -m rx315.hr_check SPEC_FOLDER | --front-end", file=sys.stderr)
        return 2
    spec = Path(argv[0])
    try:
        tones, tests, fronts = collect(spec)
        rows = {}
        for key, runs in tones.items():
            if key not in tests:
                raise WaveError(f"{key}: no testmode run of the same corner and sample")
            corner = key.split("_sample_")[0]
            if corner not in fronts:
                raise WaveError(f"{key}: no frontend run of corner {corner}")
            rows[key] = compare(key, runs, tests[key], front_end(fronts[corner]))
    except (WaveError, model_bench.BenchError) as error:
        print(f"rx315.hr_check: {error}", file=sys.stderr)
        return 1

    misses = 0
    for key, row in rows.items():
        for name, value in row.items():
            print(f"{key} {name} = {value:.2f}")
        for n in (3, 5):
            for output in OUTPUTS:
                if abs(row[f"hr{n}_{output}_difference_db"]) > TOLERANCE_DB:
                    misses += 1
                    print(f"{key}: the model misses transistor HR{n} on {output.upper()} "
                          f"by more than {TOLERANCE_DB} dB")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
