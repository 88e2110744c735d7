import re
import sys

import numpy as np

from rx315.curves import CurveError, arguments, bench_folder, figure, limit, read_figures

CORNER = "slow_cold"


def read_edge_errors(run, corner=CORNER):
    """Worst edge error (ps) of each mismatch sample of the phases bench, samples 1 to N in order."""
    folder = bench_folder(run, "phases")
    pattern = re.compile(rf"^{corner}_sample_([0-9]+)$")
    samples = {}
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if match and path.is_dir():
            samples[int(match[1])] = path
    if not samples:
        raise CurveError(f"{folder}: no samples at {corner}")
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise CurveError(f"{folder}: samples at {corner} are not numbered 1 to {len(numbers)}")
    errors = []
    for number in numbers:
        log = samples[number] / "post.log"
        errors.append(figure(read_figures(log), "edge_error_ps", log))
    return np.array(numbers), np.array(errors)


def draw(samples, errors, output, run):
    from rx315.curves import plot

    bar = limit("phase_edge_error", "max")
    canvas, (axes,) = plot.figure()
    axes.bar(samples, errors, width=0.7, color="tab:blue")
    axes.axhline(bar, color="tab:red", linestyle="--", linewidth=1, label=f"limit, max {bar:g} ps")
    axes.set_xlim(0.3, samples[-1] + 0.7)
    axes.set_ylim(0, max(bar, float(errors.max())) * 1.15)
    axes.set_xlabel(f"Mismatch sample at {CORNER}")
    axes.set_ylabel("Worst adjacent-phase edge error (ps)")
    axes.grid(True, axis="y", linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8, loc="upper right")
    plot.save(canvas, output, "edge_error", "Edge error of each mismatch sample", run)


def main(argv=None):
    options = arguments("edge_error", "Edge error over the mismatch samples of the phases bench", argv)
    try:
        draw(*read_edge_errors(options.run), options.output, options.name)
    except CurveError as error:
        print(f"edge_error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
