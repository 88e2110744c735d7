from dataclasses import dataclass, field

import numpy as np

from rx315.fourier import fit_window
from rx315.rx_figures import COLUMNS as RX_COLUMNS
from rx315.rx_figures import IF, baseband
from rx315.waves import WaveError, db, read, report, run_dir, step

PATHS = 8
SESSIONS = 2
RUN = (100e-9, 300e-9)
FIT_LENGTH = 200e-9
MIN_DWELL = 250e-9

# stop the fit short of the strobe so that no gate edge enters it
GUARD = 1e-9

GATES = tuple(f"lo{k}" for k in range(PATHS))
PATH_BITS = ("path0", "path1", "path2")
COLUMNS = (
    RX_COLUMNS
    + tuple(f"bb{k}" for k in range(PATHS))
    + tuple(f"o{j}{side}" for j in range(4) for side in "pn")
    + GATES
    + PATH_BITS
    + ("tmode",)
)


@dataclass
class Dwell:
    path: int
    gates: tuple
    start: float
    stop: float
    gain_i: complex = 0j
    gain_q: complex = 0j

    @property
    def matched(self):
        return self.gates == (self.path,)

    @property
    def test_gain(self):
        return float(np.hypot(abs(self.gain_i), abs(self.gain_q)))


@dataclass
class Session:
    start: float
    stop: float
    dwells: list = field(default_factory=list)

    def by_path(self):
        held = {}
        for dwell in self.dwells:
            held.setdefault(dwell.path, []).append(dwell)
        return held


@dataclass
class Analysis:
    run_gains: np.ndarray
    sessions: list

    @property
    def path_mismatches(self):
        return sum(not dwell.matched for session in self.sessions for dwell in session.dwells)

    @property
    def missing_paths(self):
        missing = PATHS * (SESSIONS - len(self.sessions))
        return missing + sum(PATHS - len(session.by_path()) for session in self.sessions)


def high(waves, name):
    return waves[name] > waves["vsup"] / 2


def stretches(codes):
    """(first, end) sample ranges over which the code is constant."""
    codes = np.asarray(codes, dtype=np.int64)
    edges = np.flatnonzero(np.diff(codes)) + 1
    bounds = np.concatenate(([0], edges, [len(codes)]))
    return list(zip(bounds[:-1], bounds[1:]))


def run_gains(waves):
    gains = []
    for k in range(PATHS):
        feed = f"o{k}n" if k < 4 else f"o{k - 4}p"
        across = waves[feed] - waves[f"bb{k}"]
        gains.append(fit_window(waves, across, IF, *RUN).amplitude)
    gains = np.array(gains)
    if np.any(gains <= 0):
        raise WaveError("a path carries no running signal")
    return gains


def find_sessions(waves):
    time = waves["time"]
    dt = step(waves)

    def end_time(index):
        return time[index] if index < len(time) else time[-1] + dt

    tmode = high(waves, "tmode")
    path = sum(high(waves, bit).astype(int) << b for b, bit in enumerate(PATH_BITS))
    gates = sum(high(waves, gate).astype(int) << k for k, gate in enumerate(GATES))

    sessions = []
    for first, end in stretches(tmode):
        if tmode[first] and end_time(end) - time[first] >= MIN_DWELL:
            sessions.append(Session(time[first], end_time(end)))
    if len(sessions) > SESSIONS:
        raise WaveError(f"{len(sessions)} test sessions, {SESSIONS} expected")

    # a dwell must outlast the fit window, which also drops runts between edges
    code = (tmode.astype(int) << 11) | (path << 8) | gates
    for first, end in stretches(code):
        start, stop = time[first], end_time(end)
        if not tmode[first] or gates[first] == 0 or stop - start < MIN_DWELL:
            continue
        session = next(s for s in sessions if s.start <= start < s.stop)
        held = tuple(k for k in range(PATHS) if gates[first] >> k & 1)
        session.dwells.append(Dwell(int(path[first]), held, start, stop))
    return sessions


def measure(waves, dwell):
    stop = dwell.stop - GUARD
    start = stop - FIT_LENGTH
    i_out, q_out = baseband(waves)
    source = fit_window(waves, "rfin", IF, start, stop)
    if source.amplitude == 0:
        raise WaveError(f"no tone at RFIN in the dwell at {dwell.start:g} s")
    dwell.gain_i = fit_window(waves, i_out, IF, start, stop).phasor / source.phasor
    dwell.gain_q = fit_window(waves, q_out, IF, start, stop).phasor / source.phasor


def signed_gains(session):
    """Real I and Q gains of each held path against one phase for the session.

    The axis is the principal direction of every complex gain, so a near-zero
    reading (I on paths 2 and 6) takes its sign from the common phase and not
    from its own. The overall sign is the one that fits the combiner weights.
    """
    readings = [g for dwell in session.dwells for g in (dwell.gain_i, dwell.gain_q)]
    axis = np.exp(-0.5j * np.angle(np.sum(np.square(readings))))
    signed = {d.path: ((d.gain_i * axis).real, (d.gain_q * axis).real) for d in session.dwells}
    weight = sum(
        i * np.cos(k * np.pi / 4) + q * np.sin(k * np.pi / 4) for k, (i, q) in signed.items()
    )
    sign = -1.0 if weight < 0 else 1.0
    return {k: (sign * i, sign * q) for k, (i, q) in signed.items()}


def analyse(waves):
    gains = run_gains(waves)
    sessions = find_sessions(waves)
    for session in sessions:
        for dwell in session.dwells:
            measure(waves, dwell)
    return Analysis(gains, sessions)


def figures(analysis):
    counts = {
        "path_mismatches": float(analysis.path_mismatches),
        "missing_paths": float(analysis.missing_paths),
    }
    if counts["missing_paths"]:
        raise WaveError(f"test mode held no dwell on {analysis.missing_paths} paths ({counts})")
    for number, session in enumerate(analysis.sessions, start=1):
        repeated = [k for k, dwells in session.by_path().items() if len(dwells) > 1]
        if repeated:
            raise WaveError(f"session {number} holds paths {repeated} more than once ({counts})")

    running = analysis.run_gains / analysis.run_gains.mean()
    worst = 0.0
    for session in analysis.sessions:
        held = session.by_path()
        test = np.array([held[k][0].test_gain for k in range(PATHS)])
        test = test / test.mean()
        errors = [abs(db(test[k]) - db(running[k])) for k in range(PATHS)]
        worst = max(worst, max(errors))

    result = {"path_gain_error_db": worst, **counts}
    first = analysis.sessions[0]
    held = first.by_path()
    signed = signed_gains(first)
    for k in range(PATHS):
        result[f"gain_i_{k}"] = signed[k][0]
        result[f"gain_q_{k}"] = signed[k][1]
    for k in range(PATHS):
        result[f"test_gain_{k}"] = held[k][0].test_gain
    return result


def main():
    folder = run_dir()
    report(figures(analyse(read(folder / "testmode.dat", COLUMNS))))


if __name__ == "__main__":
    main()
