import re
import sys

import numpy as np

from rx315.curves import CurveError, arguments, bench_folder, figure, limit, read_figures

CORNERS = ("tt", "slow_hot")
FOLDER = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)*?)_ftone_(?P<tone>[0-9]+(?:\.[0-9]*)?(?:e[+-]?[0-9]+)?)$")
MIN_TONES = 3


def read_sweep(run):
    """Tone, conversion gain and S11 of each corner of the sweep, in order of tone."""
    folder = bench_folder(run, "sweep")
    rows = {corner: [] for corner in CORNERS}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        match = FOLDER.match(path.name)
        if not match:
            raise CurveError(f"{path}: not a CORNER_ftone_HZ run folder")
        corner = match["corner"]
        if corner not in rows:
            raise CurveError(f"{path}: corner {corner} is not one of {', '.join(CORNERS)}")
        log = path / "post.log"
        figures = read_figures(log)
        rows[corner].append((float(match["tone"]), figure(figures, "cg_db", log),
                             figure(figures, "s11_db", log)))

    tones = None
    sweep = {}
    for corner, values in rows.items():
        values.sort()
        found = [tone for tone, *_ in values]
        if len(found) < MIN_TONES:
            raise CurveError(f"{folder}: {len(found)} tones at {corner}, at least {MIN_TONES} needed")
        if tones is not None and found != tones:
            raise CurveError(f"{folder}: the corners were run at different tones")
        tones = found
        table = np.array(values)
        sweep[corner] = {"tone": table[:, 0], "cg_db": table[:, 1], "s11_db": table[:, 2]}
    return sweep


def draw(sweep, output, run):
    from rx315.curves import plot

    canvas, (gain_axes, match_axes) = plot.figure(columns=2)
    for axes, key, row, side, label in (
            (gain_axes, "cg_db", "conversion_gain", "min", "Conversion gain, I output (dB)"),
            (match_axes, "s11_db", "input_match", "max", "S11 (dB)")):
        for corner, values in sweep.items():
            axes.plot(values["tone"] / 1e6, values[key], marker="o", markersize=4, label=corner)
        axes.axhline(limit(row, side), color="tab:red", linestyle="--", linewidth=1,
                     label=f"limit, {side} {limit(row, side):g} dB")
        axes.set_xlabel("Tone frequency (MHz)")
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.5, alpha=0.5)
        axes.legend(fontsize=8, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    plot.save(canvas, output, "sweep", "Conversion gain and S11 against tone frequency", run)


def main(argv=None):
    options = arguments("sweep", "Conversion gain and S11 against the tone frequency, from a sweep run",
                        argv)
    try:
        draw(read_sweep(options.run), options.output, options.name)
    except CurveError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
