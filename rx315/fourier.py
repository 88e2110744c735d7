from dataclasses import dataclass

import numpy as np

from rx315.waves import WaveError, window


@dataclass(frozen=True)
class Tone:
    """x(t) = dc + |phasor| cos(2 pi f t + angle(phasor)), t from the record's own zero."""

    phasor: complex
    dc: float

    @property
    def amplitude(self):
        return abs(self.phasor)

    @property
    def phase(self):
        return float(np.angle(self.phasor))


def fit(time, values, frequency, tolerance=0.01):
    """Least-squares fit of one tone and DC over a window of whole cycles."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise WaveError("time and values differ in shape")
    count = len(time)
    if count < 8:
        raise WaveError(f"window holds {count} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError("window holds a value that is not finite")
    if not frequency > 0:
        raise WaveError(f"frequency {frequency!r}")

    # a window of n samples spans n steps
    dt = (time[-1] - time[0]) / (count - 1)
    if not dt > 0:
        raise WaveError("time does not increase")
    if dt * frequency > 0.25:
        raise WaveError(f"{1 / (dt * frequency):.2f} samples a cycle at {frequency:g} Hz")
    cycles = count * dt * frequency
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > tolerance:
        raise WaveError(f"window holds {cycles:.3f} cycles of {frequency:g} Hz")

    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.ones(count), np.cos(angle), np.sin(angle)])
    (dc, real, imag), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return Tone(phasor=complex(real, -imag), dc=float(dc))


def fit_window(waves, values, frequency, start, stop):
    """Fit a column (by name) or an array aligned with waves over start <= t < stop."""
    if isinstance(values, str):
        if values not in waves:
            raise WaveError(f"no column {values}")
        values = waves[values]
    values = np.asarray(values, dtype=float)
    if values.shape != waves["time"].shape:
        raise WaveError("values are not aligned with time")
    part = window({"time": waves["time"], "values": values}, start, stop)
    return fit(part["time"], part["values"], frequency)
