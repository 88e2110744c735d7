import numpy as np

from rx315.fourier import fit_window
from rx315.rx_figures import LO, baseband
from rx315.waves import WaveError, db, read, report, run_dir

LOW_IF = 1.25e6
HIGH_IF = 10e6
FIT = (200e-9, 1000e-9)
COLUMNS = ("rfin", "ioutp", "ioutn", "qoutp", "qoutn")

# each -40 dBm tone is about 3 mV at RFIN, so a microvolt is no tone
MIN_SOURCE = 1e-6


def gain(waves, output, offset):
    source = fit_window(waves, "rfin", LO + offset, *FIT)
    tone = fit_window(waves, output, offset, *FIT)
    if source.amplitude < MIN_SOURCE:
        raise WaveError(f"no tone at RFIN {offset / 1e6:g} MHz from the LO")
    return db(tone.amplitude / source.amplitude)


def pole(drop_db):
    """Pole of a one-pole response that falls by drop_db from LOW_IF to HIGH_IF."""
    ratio = 10 ** (drop_db / 10)
    if not 1 < ratio < (HIGH_IF / LOW_IF) ** 2:
        raise WaveError(f"a drop of {drop_db:.3f} dB fits no one-pole response")
    return float(np.sqrt((HIGH_IF**2 - ratio * LOW_IF**2) / (ratio - 1)))


def figures(waves):
    values = {}
    for name, output in zip("iq", baseband(waves)):
        low = gain(waves, output, LOW_IF)
        high = gain(waves, output, HIGH_IF)
        values[f"{name}_low_db"] = low
        values[f"{name}_high_db"] = high
        values[f"{name}_drop_db"] = low - high

    drop = max(values["i_drop_db"], values["q_drop_db"])
    values["drop_db"] = drop
    values["bandwidth_mhz"] = pole(drop) / 1e6
    return values


def main():
    folder = run_dir()
    report(figures(read(folder / "bandwidth.dat", COLUMNS)))


if __name__ == "__main__":
    main()
