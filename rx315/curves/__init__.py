import argparse
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rx315.limits.toml"
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class CurveError(ValueError):
    pass


def read_figures(path):
    """The 'name = number' lines of a bench's log; any other line fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise CurveError(f"{path}:{number}: not a 'name = number' line")
        name, field = match.groups()
        if name in figures:
            raise CurveError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise CurveError(f"{path}:{number}: {name} is not a number ({field})") from None
        if not math.isfinite(value):
            raise CurveError(f"{path}:{number}: {name} is not finite")
        figures[name] = value
    if not figures:
        raise CurveError(f"{path}: no figures")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise CurveError(f"{path}: no {name}")
    return figures[name]


def bench_folder(run, bench):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such folder")
    return folder


def limit(row, side, path=LIMITS):
    """A row's min or max from the specification's limits."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"{path}: {error}") from None
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise CurveError(f"{path}: {len(rows)} rows named {row}")
    if side not in rows[0]:
        raise CurveError(f"{path}: row {row} has no {side}")
    return float(rows[0][side])


def arguments(name, description, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m rx315.curves.{name}", description=description)
    parser.add_argument("run", type=Path, help="the run's signoff folder, holding spec/")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--run", dest="name", required=True,
                        help="name of the run, printed under the plot (for example \"CI run of 9ef2394\")")
    return parser.parse_args(argv)
