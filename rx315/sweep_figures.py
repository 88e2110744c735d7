import sys

from rx315.fourier import fit_window
from rx315.hr_tones import baseband_frequency, tone_frequency
from rx315.rx_figures import FIT, baseband
from rx315.waves import WaveError, db, read, report, run_dir

COLUMNS = ("rfin", "iin", "ioutp", "ioutn", "qoutp", "qoutn")


def figures(waves, tone):
    frequency, harmonic = baseband_frequency(tone)
    if harmonic != 1:
        raise WaveError(f"tone at {tone:g} Hz lies nearer {harmonic} f_LO than f_LO")
    if frequency == 0:
        raise WaveError(f"tone at {tone:g} Hz lands on DC")
    i_out, q_out = baseband(waves)
    rf_voltage = fit_window(waves, "rfin", tone, *FIT)
    rf_current = fit_window(waves, "iin", tone, *FIT)
    if rf_voltage.amplitude == 0:
        raise WaveError("no tone at RFIN")
    if rf_current.amplitude == 0:
        raise WaveError("no current at RFIN")
    impedance = rf_voltage.phasor / rf_current.phasor
    return {
        "cg_db": db(fit_window(waves, i_out, frequency, *FIT).amplitude / rf_voltage.amplitude),
        "cg_q_db": db(fit_window(waves, q_out, frequency, *FIT).amplitude / rf_voltage.amplitude),
        "s11_db": db(abs((impedance - 50) / (impedance + 50))),
    }


def main():
    report(figures(read(run_dir() / "hr_tones.dat", COLUMNS), tone_frequency()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
