import re
import sys
from pathlib import Path

import numpy as np

from rx315 import model
from rx315.waves import WaveError

PATHS = 8
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
TONE_FOLDER = re.compile(r"^(?P<before>.+?)_ftone_(?P<tone>[0-9.e+-]+?)(?P<after>_sample_[0-9]+)?$")

# a model that misses the transistors by more than this has a term to explain
TOLERANCE_DB = 3.0
OUTPUTS = ("i", "q")


def figures(folder):
    """Every 'name = number' line that a run's deck and post script printed."""
    values = {}
    for log in ("run.log", "post.log"):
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
    """Tone runs and test-mode runs of each corner and sample, by folder key."""
    tones = {}
    for folder in sorted((spec / "tones").glob("*")):
        match = TONE_FOLDER.match(folder.name)
        if not match:
            raise WaveError(f"{folder}: no ftone in the folder name")
        tones.setdefault(match["before"] + (match["after"] or ""), {})[float(match["tone"])] = figures(folder)
    tests = {folder.name: figures(folder) for folder in sorted((spec / "testmode").glob("*"))}
    if not tones:
        raise WaveError(f"{spec}: no tone runs")
    return tones, tests


def compare(key, runs, test):
    """Transistor HR3 and HR5 on I and on Q against the model fed with the same sample."""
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

    predicted = model.part_rejection(gain_i, gain_q, rise, fall)
    row = {}
    for n in (3, 5):
        for output in OUTPUTS:
            gain = f"cg_{output}_db"
            transistor = need(wanted, gain, key) - need(by_harmonic[n], gain, key)
            row[f"hr{n}_{output}_transistor_db"] = transistor
            row[f"hr{n}_{output}_model_db"] = predicted[f"hr{n}_{output}_db"]
            row[f"hr{n}_{output}_difference_db"] = predicted[f"hr{n}_{output}_db"] - transistor
    row["width_on_ps"] = float(np.mean(fall - rise)) * 1e12
    return row


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rx315.hr_check SPEC_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[0])
    try:
        tones, tests = collect(spec)
        rows = {}
        for key, runs in tones.items():
            if key not in tests:
                raise WaveError(f"{key}: no testmode run of the same corner and sample")
            rows[key] = compare(key, runs, tests[key])
    except WaveError as error:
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
