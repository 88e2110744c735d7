from rx315.fourier import fit_window
from rx315.rx_figures import COLUMNS, IF, baseband
from rx315.waves import db, read, report, run_dir

BEFORE = (100e-9, 300e-9)
AFTER = (400e-9, 600e-9)


def figures(waves):
    i_out, _ = baseband(waves)
    clear = fit_window(waves, i_out, IF, *BEFORE)
    blocked = fit_window(waves, i_out, IF, *AFTER)
    return {"desense_db": db(clear.amplitude / blocked.amplitude)}


def main():
    folder = run_dir()
    report(figures(read(folder / "desense.dat", COLUMNS)))


if __name__ == "__main__":
    main()
