import re
import sys

import numpy as np

from rx315.curves import CurveError, arguments, bench_folder
from rx315.edges import crossings
from rx315.waves import WaveError, read

CORNER = "slow_cold"
F_CLK = 1.26e9
PATHS = 8
LINES = tuple(f"lom{k}" for k in range(PATHS))
PERIODS = 2

# a level that moves by more than this is not the deck's one turn-on level
LEVEL_TOLERANCE = 1e-6


def clock_frequency(folder):
    match = re.fullmatch(r"[a-z_]+_fclk_([0-9]+(?:\.[0-9]*)?(?:e[+-]?[0-9]+)?)", folder.name)
    if not match:
        raise CurveError(f"{folder}: not a CORNER_fclk_HZ run folder")
    return float(match[1])


def read_lo_waves(run, corner=CORNER, f_clk=F_CLK, periods=PERIODS):
    """The switch gates over the last whole LO periods of the record, from path 0's turn-on.

    Times are taken from a quarter of a path's pulse before path 0 rises.
    """
    folder = bench_folder(run, "phases") / f"{corner}_fclk_{f_clk:.1f}"
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such folder")
    t_lo = 4 / clock_frequency(folder)
    try:
        waves = read(folder / "phases.dat", ("turn_on",) + LINES)
    except WaveError as error:
        raise CurveError(str(error)) from None

    time = waves["time"]
    level = waves["turn_on"]
    if np.ptp(level) > LEVEL_TOLERANCE:
        raise CurveError(f"{folder}/phases.dat: turn-on level moves by {np.ptp(level):.3g} V")
    level = float(level.mean())
    lead = t_lo / (4 * PATHS)
    rises = crossings(time, waves[LINES[0]], level, rising=True)
    rises = rises[rises >= time[-1] - (periods + 1) * t_lo + lead]
    if len(rises) == 0 or rises[0] - lead < time[0]:
        raise CurveError(f"{folder}/phases.dat: path 0 does not turn on in the last "
                         f"{periods + 1} LO periods")
    start = float(rises[0]) - lead
    keep = (time >= start) & (time <= start + periods * t_lo)
    return {
        "time": time[keep] - start,
        "level": level,
        "t_lo": t_lo,
        "gates": np.array([waves[name][keep] for name in LINES]),
    }


def draw(lo, output, run):
    from rx315.curves import plot

    canvas, (axes,) = plot.figure(height=3.6)
    colours = plot.pyplot.get_cmap("tab10").colors
    for k, gate in enumerate(lo["gates"]):
        axes.plot(lo["time"] * 1e9, gate, color=colours[k], linewidth=1, label=f"path {k}")
    axes.axhline(lo["level"], color="black", linestyle="--", linewidth=1,
                 label=f"turn-on {lo['level']:.3f} V")
    axes.set_xlim(0, lo["time"][-1] * 1e9)
    axes.set_xlabel(f"Time (ns), LO period {lo['t_lo'] * 1e9:.3f} ns")
    axes.set_ylabel(f"Switch gate at {CORNER} (V)")
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=7, ncol=9, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False,
                handlelength=1.5, columnspacing=1.0)
    plot.save(canvas, output, "lo_waves", "LO waveforms at the switch gates, nominal devices", run)


def main(argv=None):
    options = arguments("lo_waves", "LO waveforms at the switch gates from the phases bench", argv)
    try:
        draw(read_lo_waves(options.run), options.output, options.name)
    except CurveError as error:
        print(f"lo_waves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
