import sys

import numpy as np

from rx315.waves import WaveError, read, report, run_dir

BAND = 0.01
TAIL = 0.05


def settle_time(time, values, start):
    """Time after start at which values last lie outside 1% of their final value."""
    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    final = values[tail].mean()
    if abs(final) < 1e-3:
        raise WaveError("final value within 1 mV of zero has no 1% band")
    outside = np.abs(values - final) > BAND * abs(final)
    if np.any(outside[tail]):
        # still moving at the end: the record only bounds the settling time from below
        return time[-1] - start
    late = outside & (time >= start)
    if not np.any(late):
        return 0.0
    return time[np.flatnonzero(late)[-1] + 1] - start


def worst(waves, start):
    """Slowest node and its settling time."""
    time = waves["time"]
    if not time[0] <= start < time[-1]:
        raise WaveError(f"start {start:g} s lies outside the record")
    nodes = [name for name in waves if name != "time"]
    if not nodes:
        raise WaveError("record holds no node")
    times = {name: settle_time(time, waves[name], start) for name in nodes}
    slowest = max(times, key=times.get)
    return slowest, times[slowest]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m rx315.settle FILE START_SECONDS")
    waves = read(run_dir() / argv[0])
    node, seconds = worst(waves, float(argv[1]))
    print(f"slowest node: {node}")
    report({"settle_us": seconds * 1e6})


if __name__ == "__main__":
    main(sys.argv[1:])
