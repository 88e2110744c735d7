"""Edge timing of the eight LO phases at both switch banks, from the phases testbench."""

import math
import sys

import numpy as np

from rx315.waves import WaveError, read, report, run_dir

DATA_FILE = "phases.dat"
PHASES = 8
PERIODS = 2

SUPPLY = "vdd"
CLOCK_INPUT = "clkp"
TURN_ON = "turn_on"
BANKS = {"main": [f"lom{k}" for k in range(PHASES)],
         "feedback": [f"lof{k}" for k in range(PHASES)]}
CLOCK_LINES = ["xlo.clk", "xlo.clkb"]
WINDOW_LINES = [f"xlo.win{k}" for k in range(PHASES)]
WINDOW_BAR_LINES = [f"xlo.winb{k}" for k in range(PHASES)]
GENERATOR_LINES = [f"lo{k}" for k in range(PHASES)]
COLUMNS = ([SUPPLY, CLOCK_INPUT, TURN_ON] + BANKS["main"] + BANKS["feedback"]
           + CLOCK_LINES + WINDOW_LINES + WINDOW_BAR_LINES + GENERATOR_LINES)


class MeasurementError(WaveError):
    pass


def column(table, name):
    if name not in table:
        raise MeasurementError(f"column {name} is missing")
    return table[name]


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level, by linear interpolation."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def clock_period(time, signal, level):
    edges = crossings(time, signal, level)
    if len(edges) < 2:
        raise MeasurementError("fewer than two clock edges")
    return float(np.mean(np.diff(edges)))


def next_edge(edges, after):
    later = edges[edges > after]
    if len(later) == 0:
        raise MeasurementError(f"no edge after {after:.4e} s")
    return float(later[0])


def phase_spacings(edges, t_lo, start, stop):
    """Spacings from each phase's edge to the next phase's edge, cyclically.

    edges holds one array of edge times per phase. Every edge of phase 0 in
    [start, stop] starts a chain through phases 1..7 and back to phase 0.
    Returns a list of (k, spacing) for the step from phase k to phase k+1.
    """
    count = len(edges)
    starts = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    if len(starts) == 0:
        raise MeasurementError("no phase 0 edge in the analysis interval")
    spacings = []
    for first in starts:
        previous = float(first)
        for k in range(count):
            following = next_edge(edges[(k + 1) % count], previous)
            if following - previous > t_lo / 2:
                raise MeasurementError(
                    f"phase {(k + 1) % count} has no edge within half an LO period")
            spacings.append((k, following - previous))
            previous = following
    return spacings


def edge_error(spacings, t_lo, phases=PHASES):
    """Worst deviation of a spacing from T_LO/phases."""
    return max(abs(spacing - t_lo / phases) for _, spacing in spacings)


def even_odd_skew(spacings):
    """Half the difference of even-to-odd and odd-to-even mean spacings."""
    even = [spacing for k, spacing in spacings if k % 2 == 0]
    odd = [spacing for k, spacing in spacings if k % 2 == 1]
    if not even or not odd:
        raise MeasurementError("spacings of one parity are missing")
    return (np.mean(even) - np.mean(odd)) / 2


def pulse_widths(time, signal, level, start, stop):
    """Widths of the pulses that rise in [start, stop]."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) == 0:
        raise MeasurementError("no pulse in the analysis interval")
    return np.array([next_edge(falls, rise) - rise for rise in rises])


def width_spread(time, lines, level, start, stop):
    """Largest less smallest of the mean pulse widths of the lines."""
    means = [float(np.mean(pulse_widths(time, line, level, start, stop))) for line in lines]
    return max(means) - min(means)


def no_conduction_share(time, lines, level, start, stop):
    """Share of [start, stop) in which no line is above level."""
    keep = (time >= start) & (time < stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("no samples in the analysis interval")
    conducting = np.zeros(np.count_nonzero(keep), dtype=bool)
    for line in lines:
        conducting |= line[keep] > level
    return 1 - float(np.mean(conducting))


def widths_on(time, lines, level, start, stop):
    """Mean pulse width of every line and the even less odd mean width."""
    means = [float(np.mean(pulse_widths(time, line, level, start, stop))) for line in lines]
    even_odd = np.mean(means[0::2]) - np.mean(means[1::2])
    return float(np.mean(means)), float(even_odd)


def gate_stress(window, window_bar, clock, line):
    """Largest voltage across the oxide of a transmission gate's devices.

    The nfet has its gate on window and the pfet on window_bar, and both
    channels run from the clock line to the LO line.
    """
    return max(float(np.max(np.abs(gate - node)))
               for gate in (window, window_bar) for node in (clock, line))


def clock_pulses(time, clock, level):
    rises = crossings(time, clock, level, rising=True)
    falls = crossings(time, clock, level, rising=False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pulses.append((float(rise), float(later[0])))
    return pulses


def window_margins(time, window, clock, level, start, stop):
    """Smallest open and close margins of a window against its pulse clock.

    The window must open after the previous clock pulse ends and before its
    own pulse starts, and close after its own pulse ends and before the next
    pulse starts. Own pulse is the clock pulse overlapping the window most.
    Margins are signed, negative when an edge falls on the wrong side.
    """
    opens = crossings(time, window, level, rising=True)
    closes = crossings(time, window, level, rising=False)
    pulses = clock_pulses(time, clock, level)
    opens = opens[(opens >= start) & (opens <= stop)]
    if len(opens) == 0:
        raise MeasurementError("no window edge in the analysis interval")
    open_margin = close_margin = math.inf
    for opening in opens:
        closing = next_edge(closes, opening)
        overlaps = [min(fall, closing) - max(rise, opening) for rise, fall in pulses]
        own = int(np.argmax(overlaps)) if overlaps else -1
        if own < 1 or own + 1 >= len(pulses) or overlaps[own] <= 0:
            raise MeasurementError(f"window opening at {opening:.4e} s holds no clock pulse")
        own_rise, own_fall = pulses[own]
        previous_fall = pulses[own - 1][1]
        next_rise = pulses[own + 1][0]
        open_margin = min(open_margin, opening - previous_fall, own_rise - opening)
        close_margin = min(close_margin, closing - own_fall, next_rise - closing)
    return open_margin, close_margin


def measure(table):
    time = column(table, "time")
    supply = float(np.mean(column(table, SUPPLY)))
    mid = 0.5 * supply
    turn_on = float(np.mean(column(table, TURN_ON)))
    if not 0 < turn_on < supply:
        raise MeasurementError(f"turn-on level {turn_on:.4g} V lies outside the supply")
    t_clock = clock_period(time, column(table, CLOCK_INPUT), mid)
    t_lo = 4 * t_clock
    stop = time[-1] - t_lo
    start = stop - PERIODS * t_lo
    if start < time[0]:
        raise MeasurementError("record is shorter than the analysis interval")

    errors = {}
    skew = None
    spread = 0.0
    no_conduction = 0.0
    width_on = math.inf
    even_odd_on = 0.0
    for names in BANKS.values():
        lines = [column(table, name) for name in names]
        no_conduction = max(no_conduction,
                            no_conduction_share(time, lines, turn_on, start, stop))
        mean_width, even_odd = widths_on(time, lines, turn_on, start, stop)
        width_on = min(width_on, mean_width)
        if abs(even_odd) >= abs(even_odd_on):
            even_odd_on = even_odd

    for level_name, level in (("mid", mid), ("on", turn_on)):
        worst = 0.0
        for bank, names in BANKS.items():
            lines = [column(table, name) for name in names]
            spacings = []
            for rising in (True, False):
                edges = [crossings(time, line, level, rising) for line in lines]
                spacings += phase_spacings(edges, t_lo, start, stop)
            worst = max(worst, edge_error(spacings, t_lo))
            if level_name == "mid" and bank == "main":
                skew = even_odd_skew(spacings)
            spread = max(spread, width_spread(time, lines, level, start, stop))
        errors[level_name] = worst

    open_margin = close_margin = math.inf
    for k in range(PHASES):
        clock = column(table, CLOCK_LINES[k % 2])
        window = column(table, WINDOW_LINES[k])
        window_bar = supply - column(table, WINDOW_BAR_LINES[k])
        for signal in (window, window_bar):
            margins = window_margins(time, signal, clock, mid, start, stop)
            open_margin = min(open_margin, margins[0])
            close_margin = min(close_margin, margins[1])

    stress = 0.0
    excursion = -math.inf
    for k in range(PHASES):
        window = column(table, WINDOW_LINES[k])
        window_bar = column(table, WINDOW_BAR_LINES[k])
        clock = column(table, CLOCK_LINES[k % 2])
        stress = max(stress, gate_stress(window, window_bar, clock,
                                         column(table, GENERATOR_LINES[k])))
        for signal in (window, window_bar):
            excursion = max(excursion, float(np.max(signal)) - supply, -float(np.min(signal)))

    return {
        "edge_error_ps": max(errors.values()) * 1e12,
        "edge_error_mid_ps": errors["mid"] * 1e12,
        "edge_error_on_ps": errors["on"] * 1e12,
        "even_odd_skew_ps": skew * 1e12,
        "width_spread_ps": spread * 1e12,
        "open_margin_ps": open_margin * 1e12,
        "close_margin_ps": close_margin * 1e12,
        "lo_period_ps": t_lo * 1e12,
        "no_conduction_pct": no_conduction * 100,
        "width_on_ps": width_on * 1e12,
        "even_odd_width_on_ps": even_odd_on * 1e12,
        "gate_stress_v": stress,
        "window_excursion_v": excursion,
    }


def main():
    waves = read(run_dir() / DATA_FILE, COLUMNS)
    report(measure(waves))
    return 0


if __name__ == "__main__":
    sys.exit(main())
