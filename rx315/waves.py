import io
import os
import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise WaveError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def read(path, columns=(), min_rows=16):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    text = path.read_text()
    header, _, body = text.partition("\n")
    names = header.split()
    if not names:
        raise WaveError(f"{path}: empty file")
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: missing columns {', '.join(missing)}")

    # loadtxt would pass over blank lines, so refuse them first
    blank = re.search(r"(^|\n)[ \t]*\n", body)
    if blank:
        line = body.count("\n", 0, blank.end()) + 1
        raise WaveError(f"{path}:{line}: blank line")
    try:
        table = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if table.shape[0] < min_rows:
        raise WaveError(f"{path}: {table.shape[0]} rows, at least {min_rows} needed")
    if table.shape[1] != len(names):
        raise WaveError(f"{path}: {table.shape[1]} fields a row, {len(names)} names")
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]) + 2
        raise WaveError(f"{path}:{row}: value is not finite")

    waves = {name: table[:, index].copy() for index, name in enumerate(names)}
    step(waves)
    return waves


def step(waves):
    """Return the fixed time step, and refuse a record that is not evenly sampled."""
    time = waves["time"]
    if len(time) < 2:
        raise WaveError("record holds fewer than two samples")
    steps = np.diff(time)
    nominal = float(np.median(steps))
    if nominal <= 0 or np.any(np.abs(steps - nominal) > 0.01 * nominal):
        raise WaveError("time is not evenly sampled; linearize before wrdata")
    return nominal


def window(waves, start, stop):
    """Samples with start <= t < stop; the record must cover the whole window."""
    if not stop > start:
        raise WaveError(f"empty window {start:g} to {stop:g} s")
    time = waves["time"]
    dt = step(waves)
    wanted = int(round((stop - start) / dt))
    keep = (time >= start - dt / 2) & (time < stop - dt / 2)
    if np.count_nonzero(keep) != wanted:
        raise WaveError(
            f"record {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s"
        )
    return {name: values[keep] for name, values in waves.items()}


def write(path, waves):
    """Write a record in the wrdata layout (time first), as the benches do."""
    names = ["time"] + [name for name in waves if name != "time"]
    table = np.column_stack([np.asarray(waves[name], dtype=float) for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, table, fmt="%.9e")


def db(ratio):
    if not np.isfinite(ratio) or ratio <= 0:
        raise WaveError(f"ratio {ratio!r} has no decibel value")
    return 20 * float(np.log10(ratio))


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise WaveError(f"{name} is not finite")
        print(f"{name} = {value:.6f}")
