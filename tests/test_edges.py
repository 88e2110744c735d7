import os
import subprocess
import sys

import numpy as np
import pytest

from rx315 import edges, waves

VDD = 1.8
FCLK = 1.26e9
T_CLK = 1 / FCLK
T_LO = 4 * T_CLK
RAMP = 40e-12
STEP = 1e-12
STOP = 5 * T_LO
TURN_ON = 0.75 * VDD


def pulses(time, rises, falls, ramp=RAMP):
    """Trapezoid pulses whose 50% crossings sit exactly at rises and falls."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - fall) / ramp + 0.5, 0, 1)
        wave += up - down
    return VDD * wave


def phases_table(rise_shift=None, fall_shift=None, window_delay=100e-12,
                 window_bar_delay=None, feedback_shift=None, slow_rise=None):
    """Ideal generator record; shifts map a phase to a delay of its edges.

    feedback_shift moves the rising edges of the feedback bank alone, and
    slow_rise maps a phase to a longer rising ramp with the same 50% crossing.
    """
    rise_shift = rise_shift or {}
    fall_shift = fall_shift or {}
    feedback_shift = feedback_shift or {}
    slow_rise = slow_rise or {}
    if window_bar_delay is None:
        window_bar_delay = window_delay
    time = np.arange(0, STOP, STEP)
    periods = np.arange(-1, 6)
    half = T_CLK / 2
    table = {"time": time, "vdd": np.full_like(time, VDD),
             "turn_on": np.full_like(time, TURN_ON)}

    clock_rises = np.arange(-2, 30) * T_CLK
    table["clkp"] = pulses(time, clock_rises, clock_rises + half)
    table["xlo.clk"] = table["clkp"]
    table["xlo.clkb"] = pulses(time, clock_rises + half, clock_rises + T_CLK)

    for k in range(8):
        starts = periods * T_LO + k * half
        rises = starts + rise_shift.get(k, 0)
        falls = starts + half + fall_shift.get(k, 0)
        up_ramp = slow_rise.get(k, RAMP)
        wave = np.zeros_like(time)
        for rise, fall in zip(rises, falls):
            wave += (np.clip((time - rise) / up_ramp + 0.5, 0, 1)
                     - np.clip((time - fall) / RAMP + 0.5, 0, 1))
        table[f"lom{k}"] = VDD * wave
        table[f"lof{k}"] = pulses(time, rises + feedback_shift.get(k, 0), falls)
        table[f"lo{k}"] = table[f"lom{k}"].copy()
        opens = starts - half + window_delay
        table[f"xlo.win{k}"] = pulses(time, opens, opens + 2 * half)
        opens_bar = starts - half + window_bar_delay
        table[f"xlo.winb{k}"] = VDD - pulses(time, opens_bar, opens_bar + 2 * half)
    return table


def test_crossings_direction_and_interpolation():
    time = np.arange(0, 1e-9, STEP)
    wave = pulses(time, [100.3e-12], [400.7e-12])
    rising = edges.crossings(time, wave, VDD / 2, rising=True)
    falling = edges.crossings(time, wave, VDD / 2, rising=False)
    assert rising == pytest.approx([100.3e-12], abs=1e-15)
    assert falling == pytest.approx([400.7e-12], abs=1e-15)


def test_ideal_phases():
    figures = edges.measure(phases_table())
    assert figures["edge_error_ps"] == pytest.approx(0, abs=0.05)
    assert figures["even_odd_skew_ps"] == pytest.approx(0, abs=0.05)
    assert figures["width_spread_ps"] == pytest.approx(0, abs=0.05)
    assert figures["lo_period_ps"] == pytest.approx(T_LO * 1e12, abs=0.1)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_edge_shifted(edge):
    shift = {3: 3e-12}
    if edge == "rise":
        table = phases_table(rise_shift=shift)
    else:
        table = phases_table(fall_shift=shift)
    figures = edges.measure(table)
    assert figures["edge_error_ps"] == pytest.approx(3, abs=0.2)
    assert figures["width_spread_ps"] == pytest.approx(3, abs=0.2)


@pytest.mark.parametrize("skew", [2e-12, -2e-12])
def test_even_odd_skew_sign(skew):
    odd = {k: skew for k in range(1, 8, 2)}
    figures = edges.measure(phases_table(rise_shift=odd, fall_shift=odd))
    assert figures["even_odd_skew_ps"] == pytest.approx(skew * 1e12, abs=0.05)
    assert figures["edge_error_ps"] == pytest.approx(abs(skew) * 1e12, abs=0.05)
    assert figures["width_spread_ps"] == pytest.approx(0, abs=0.05)


def test_feedback_bank_is_measured():
    figures = edges.measure(phases_table(feedback_shift={6: 2.5e-12}))
    assert figures["edge_error_ps"] == pytest.approx(2.5, abs=0.1)


def test_turn_on_level_counts():
    # a rise twice as slow crosses 0.75 VDD 10 ps later with the same 50% crossing
    figures = edges.measure(phases_table(slow_rise={2: 2 * RAMP}))
    assert figures["edge_error_mid_ps"] == pytest.approx(0, abs=0.05)
    assert figures["edge_error_on_ps"] == pytest.approx(10, abs=0.2)
    assert figures["edge_error_ps"] == pytest.approx(10, abs=0.2)


def test_turn_on_outside_supply():
    table = phases_table()
    table["turn_on"] = np.full_like(table["time"], 1.1 * VDD)
    with pytest.raises(edges.MeasurementError):
        edges.measure(table)


# at 0.75 VDD each 40 ps ramp crosses 10 ps inside the pulse's 50% edges
WIDTH_ON = T_CLK / 2 - 20e-12


def test_conduction_of_ideal_phases():
    figures = edges.measure(phases_table())
    assert figures["width_on_ps"] == pytest.approx(WIDTH_ON * 1e12, abs=0.1)
    assert figures["no_conduction_pct"] == pytest.approx(8 * 20e-12 / T_LO * 100, abs=0.1)
    assert figures["even_odd_width_on_ps"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("bank", ["main", "feedback"])
def test_conduction_takes_the_narrower_bank(bank):
    # either bank's rise crosses the turn-on level 20 ps late on every line
    if bank == "main":
        table = phases_table(slow_rise={k: 3 * RAMP for k in range(8)})
    else:
        table = phases_table(feedback_shift={k: 20e-12 for k in range(8)})
    figures = edges.measure(table)
    assert figures["width_on_ps"] == pytest.approx(WIDTH_ON * 1e12 - 20, abs=0.1)
    assert figures["no_conduction_pct"] == pytest.approx(8 * 40e-12 / T_LO * 100, abs=0.1)


def test_no_conduction_counts_overlap_once():
    time = np.arange(0, 1e-9, STEP)
    first = pulses(time, [100e-12], [500e-12], ramp=STEP)
    second = pulses(time, [300e-12], [700e-12], ramp=STEP)
    share = edges.no_conduction_share(time, [first, second], VDD / 2, 0, 1e-9)
    assert share == pytest.approx(0.4, abs=0.003)


@pytest.mark.parametrize("feedback_even, expected", [(7e-12, -7), (2e-12, 4)])
def test_even_odd_width_takes_the_larger_bank(feedback_even, expected):
    # a 56 ps rise on the odd main lines crosses 0.75 VDD 4 ps later, and the
    # shifted rises narrow the even feedback pulses
    table = phases_table(slow_rise={k: RAMP + 16e-12 for k in range(1, 8, 2)},
                         feedback_shift={k: feedback_even for k in range(0, 8, 2)})
    figures = edges.measure(table)
    assert figures["even_odd_width_on_ps"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("parity, expected", [(1, -6), (0, 6)])
def test_even_odd_width_sign(parity, expected):
    table = phases_table(fall_shift={k: 6e-12 for k in range(parity, 8, 2)})
    figures = edges.measure(table)
    assert figures["even_odd_width_on_ps"] == pytest.approx(expected, abs=0.1)


def spike(time, centre, height, half_width=10e-12):
    centre = round(centre / STEP) * STEP
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def stressed_table(dip, overshoot):
    """winb3 dips while lo3 is high, win6 overshoots while clk is low."""
    table = phases_table()
    time = table["time"]
    half = T_CLK / 2
    table["xlo.winb3"] -= spike(time, 2 * T_LO + 3.5 * half, dip)
    table["xlo.win6"] += spike(time, 2 * T_LO + 5.5 * half, overshoot)
    return table


def test_gate_stress_of_ideal_phases():
    figures = edges.measure(phases_table())
    assert figures["gate_stress_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["window_excursion_v"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("dip, overshoot", [(0.25, 0.35), (0.45, 0.1)])
def test_gate_stress_takes_the_larger_excursion(dip, overshoot):
    figures = edges.measure(stressed_table(dip, overshoot))
    assert figures["gate_stress_v"] == pytest.approx(VDD + max(dip, overshoot), abs=1e-6)
    assert figures["window_excursion_v"] == pytest.approx(max(dip, overshoot), abs=1e-6)


def test_gate_stress_of_each_pair():
    flat = np.zeros(4)
    high = np.full(4, VDD)
    assert edges.gate_stress(high, flat, flat, flat) == pytest.approx(VDD)
    assert edges.gate_stress(flat, flat - 0.3, flat, high) == pytest.approx(VDD + 0.3)
    assert edges.gate_stress(high + 0.2, flat, flat, high) == pytest.approx(VDD + 0.2)
    assert edges.gate_stress(flat, flat, flat, flat) == pytest.approx(0)


def test_missing_generator_line():
    table = phases_table()
    del table["lo2"]
    with pytest.raises(edges.MeasurementError):
        edges.measure(table)


def window_case(after_previous, after_own):
    """Clock pulses every 800 ps, window around the pulse at 1600 ps."""
    time = np.arange(0, 4e-9, STEP)
    period, width = 800e-12, 400e-12
    rises = np.arange(5) * period
    clock = pulses(time, rises, rises + width)
    opening = rises[2] - (period - width) + after_previous
    closing = rises[2] + width + after_own
    window = pulses(time, [opening], [closing])
    return edges.window_margins(time, window, clock, VDD / 2, 0, 4e-9)


def test_margins_pick_the_smaller_side():
    open_margin, close_margin = window_case(after_previous=60e-12, after_own=130e-12)
    assert open_margin == pytest.approx(60e-12, abs=0.1e-12)
    assert close_margin == pytest.approx(130e-12, abs=0.1e-12)

    open_margin, close_margin = window_case(after_previous=330e-12, after_own=250e-12)
    assert open_margin == pytest.approx(70e-12, abs=0.1e-12)
    assert close_margin == pytest.approx(150e-12, abs=0.1e-12)


def test_margins_of_the_generator_record():
    figures = edges.measure(phases_table(window_delay=120e-12))
    assert figures["open_margin_ps"] == pytest.approx(120, abs=0.1)
    assert figures["close_margin_ps"] == pytest.approx(120, abs=0.1)
    figures = edges.measure(phases_table(window_delay=300e-12))
    assert figures["open_margin_ps"] == pytest.approx(T_CLK / 2 * 1e12 - 300, abs=0.1)


@pytest.mark.parametrize("early, late", [(90e-12, 160e-12), (160e-12, 90e-12)])
def test_margins_take_the_worse_gate_line(early, late):
    figures = edges.measure(phases_table(window_delay=early, window_bar_delay=late))
    assert figures["open_margin_ps"] == pytest.approx(90, abs=0.1)
    assert figures["close_margin_ps"] == pytest.approx(90, abs=0.1)


def test_late_window_reads_negative():
    figures = edges.measure(phases_table(window_delay=T_CLK / 2 + 20e-12))
    assert figures["open_margin_ps"] < 0


def test_missing_column():
    table = phases_table()
    del table["xlo.winb5"]
    with pytest.raises(edges.MeasurementError):
        edges.measure(table)


def test_missing_edge():
    table = phases_table()
    table["lom4"] = np.zeros_like(table["time"])
    with pytest.raises(edges.MeasurementError):
        edges.measure(table)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "rx315.edges"], env=environment,
                          capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    waves.write(tmp_path / "phases.dat", phases_table(rise_shift={5: 1.5e-12}))
    result = run_main(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["edge_error_ps"]) == pytest.approx(1.5, abs=0.1)
    assert set(figures) >= {"edge_error_ps", "even_odd_skew_ps", "open_margin_ps",
                            "close_margin_ps", "width_spread_ps", "no_conduction_pct",
                            "width_on_ps", "even_odd_width_on_ps", "gate_stress_v"}


def test_main_fails_on_garbled_line(tmp_path):
    path = tmp_path / "phases.dat"
    waves.write(path, phases_table())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "edge_error_ps" not in result.stdout


def test_main_fails_without_data(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "edge_error_ps" not in result.stdout
