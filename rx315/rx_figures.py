import numpy as np

from rx315.fourier import fit_window
from rx315.waves import WaveError, db, read, report, run_dir, step, window

LO = 315e6
RF = 320e6
IF = 5e6
TONE_ON = 50e-9
FIT = (200e-9, 400e-9)
EARLY = (100e-9, 300e-9)
COLUMNS = ("rfin", "iin", "ioutp", "ioutn", "qoutp", "qoutn", "idd", "vsup")


def baseband(waves):
    return waves["ioutp"] - waves["ioutn"], waves["qoutp"] - waves["qoutn"]


def moving_average(values, length):
    """Trailing mean over length samples; the first length - 1 samples have none."""
    if length < 1 or length > len(values):
        raise WaveError(f"averaging length {length} for {len(values)} samples")
    total = np.cumsum(np.concatenate(([0.0], values)))
    averaged = np.full(len(values), np.nan)
    averaged[length - 1:] = (total[length:] - total[:-length]) / length
    return averaged


def overshoot_pct(waves):
    time = waves["time"]
    i_out, q_out = baseband(waves)
    settled = window({"time": time, "i": i_out, "q": q_out}, *FIT)
    envelope = np.hypot(i_out - settled["i"].mean(), q_out - settled["q"].mean())

    length = int(round(1 / (LO * step(waves))))
    averaged = moving_average(envelope, length)
    after = (time > TONE_ON) & np.isfinite(averaged)
    if not np.any(after):
        raise WaveError("no envelope after the tone starts")
    peak = averaged[after].max()
    mean = window({"time": time, "envelope": averaged}, *FIT)["envelope"].mean()
    if not np.isfinite(mean) or mean <= 0:
        raise WaveError("no settled envelope")
    return 100 * (peak / mean - 1)


def figures(waves):
    i_out, q_out = baseband(waves)
    rf_voltage = fit_window(waves, "rfin", RF, *FIT)
    rf_current = fit_window(waves, "iin", RF, *FIT)
    i_tone = fit_window(waves, i_out, IF, *FIT)
    q_tone = fit_window(waves, q_out, IF, *FIT)
    i_early = fit_window(waves, i_out, IF, *EARLY)

    if rf_current.amplitude == 0:
        raise WaveError("no current at RFIN")
    impedance = rf_voltage.phasor / rf_current.phasor
    settled = window(waves, *FIT)

    return {
        "cg_db": db(i_tone.amplitude / rf_voltage.amplitude),
        "s11_db": db(abs((impedance - 50) / (impedance + 50))),
        "overshoot_pct": overshoot_pct(waves),
        "power_mw": 1000 * float(np.mean(settled["idd"] * settled["vsup"])),
        "settle_db": db(i_early.amplitude / i_tone.amplitude),
        "iq_balance_db": db(q_tone.amplitude / i_tone.amplitude),
    }


def main():
    folder = run_dir()
    report(figures(read(folder / "rx.dat", COLUMNS)))


if __name__ == "__main__":
    main()
