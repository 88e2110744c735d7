import os
import sys

import numpy as np

from rx315 import hr_bench
from rx315.fourier import fit_window
from rx315.rx_figures import FIT, baseband
from rx315.waves import WaveError, db, read, report, run_dir

PATHS = 8
LO = 315e6
LINES = tuple(f"lom{k}" for k in range(PATHS))
COLUMNS = ("rfin", "iin", "ioutp", "ioutn", "qoutp", "qoutn", "vsup", "turn_on") + LINES

# edges are averaged over the last whole LO periods of the fit window
EDGE_PERIODS = 4


def tone_frequency():
    value = os.environ.get("SIGNOFF_FTONE")
    if value is None:
        raise WaveError("SIGNOFF_FTONE is not set")
    try:
        frequency = float(value)
    except ValueError:
        raise WaveError(f"SIGNOFF_FTONE is {value!r}") from None
    if not frequency > 0:
        raise WaveError(f"SIGNOFF_FTONE is {value!r}")
    return frequency


def baseband_frequency(tone, lo=LO):
    """Distance of the tone from its nearest LO harmonic."""
    harmonic = max(1, round(tone / lo))
    return abs(tone - harmonic * lo), harmonic


def edges(waves, lo=LO, periods=EDGE_PERIODS):
    """Each path's mean rising and falling edge at the turn-on level, against its ideal place.

    The ideal pulse of path k runs from k T/8 to (k+1) T/8 after path 0's first
    rise in the last whole LO periods of the record.
    """
    time = waves["time"]
    level = float(np.mean(waves["turn_on"]))
    supply = float(np.mean(waves["vsup"]))
    if not 0 < level < supply:
        raise WaveError(f"turn-on level {level:.4g} V lies outside the supply")
    t_lo = 1 / lo
    start = time[-1] - (periods + 1) * t_lo
    try:
        anchor = hr_bench.first_rise(time, waves[LINES[0]], level, start)
        rise, fall = hr_bench.edge_table(time, [[waves[name] for name in LINES]], level,
                                         anchor, periods, t_lo)
    except hr_bench.FitError as error:
        raise WaveError(str(error)) from None
    return rise[0], fall[0]


def figures(waves, tone):
    frequency, harmonic = baseband_frequency(tone)
    i_out, q_out = baseband(waves)
    source = fit_window(waves, "rfin", tone, *FIT)
    if source.amplitude == 0:
        raise WaveError("no tone at RFIN")
    result = {
        "harmonic": float(harmonic),
        "cg_i_db": db(fit_window(waves, i_out, frequency, *FIT).amplitude / source.amplitude),
        "cg_q_db": db(fit_window(waves, q_out, frequency, *FIT).amplitude / source.amplitude),
        "turn_on_v": float(np.mean(waves["turn_on"])),
    }
    rise, fall = edges(waves)
    for k in range(PATHS):
        result[f"rise_{k}_ps"] = rise[k] * 1e12
        result[f"fall_{k}_ps"] = fall[k] * 1e12
    return result


def main():
    waves = read(run_dir() / "hr_tones.dat", COLUMNS)
    report(figures(waves, tone_frequency()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
