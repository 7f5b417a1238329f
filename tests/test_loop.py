"""Loop and power bench measurement tests"""

import numpy as np
import pytest

from model.loop import (
    check_end,
    code_at,
    code_errors,
    dither_codes,
    first_late_code,
    arrival,
    cycle_decisions,
    held_code,
    judge_bracket,
    judge_lock,
    pair_share,
    line_errors,
    line_holds,
    measures,
    ngspice_usage,
    preset_fine,
    probe_windows,
    rise_slews,
    static_error,
    trajectory,
    unique_rows,
    unknown_levels,
)
from model.measure import MeasureError

pytestmark = pytest.mark.filterwarnings("error")

PS = 1e-12
PERIOD = 400 * PS
VDD = 0.7


def clock(time, first_rise, rise_time=10 * PS, period=PERIOD):
    """Clock whose rising ramps start at first_rise and then every period, high for half a period."""
    phase = np.mod(time - first_rise, period)
    wave = np.interp(phase, [0, rise_time, period / 2, period / 2 + rise_time, period], [0, VDD, VDD, 0, 0])
    wave[time < first_rise] = 0.0
    return wave


def grid(stop, step=0.5 * PS):
    return np.arange(0, stop, step)


# unique_rows and check_end

def test_unique_rows_drops_repeated_times():
    time, waves = unique_rows(np.array([0, 1, 1, 2.0]), {"v(a)": np.array([0, 1, 2, 3.0])})
    assert list(time) == [0, 1, 2]
    assert list(waves["v(a)"]) == [0, 1, 3]


@pytest.mark.parametrize("time", [[0, 2, 1], [0, 1, np.nan], [0]])
def test_unique_rows_rejects_bad_time(time):
    with pytest.raises(MeasureError):
        unique_rows(np.array(time, dtype=float), {"v(a)": np.zeros(len(time))})


def test_check_end_short_run_fails():
    check_end(np.linspace(0, 10e-9, 11), 10e-9)
    with pytest.raises(MeasureError, match="short of the planned"):
        check_end(np.linspace(0, 9.9e-9, 11), 10e-9)


@pytest.mark.parametrize("stop", [None, "x", 0.0, -1e-9])
def test_check_end_rejects_bad_stop(stop):
    with pytest.raises(MeasureError):
        check_end(np.linspace(0, 10e-9, 11), stop)


# rise_slews

def test_rise_slews_known_ramps():
    time = grid(2e-9)
    _, fast = rise_slews(time, clock(time, 50 * PS, 10 * PS), VDD)
    at, slow = rise_slews(time, clock(time, 50 * PS, 20 * PS), VDD)
    assert fast == pytest.approx(np.full(fast.size, 6 * PS), abs=0.01 * PS)
    assert slow == pytest.approx(np.full(slow.size, 12 * PS), abs=0.01 * PS)
    assert at[0] == pytest.approx(52 * PS + 2 * PS, abs=0.01 * PS)


def test_rise_slews_ignore_falling_edges():
    time = grid(2e-9)
    wave = clock(time, 50 * PS, 10 * PS)
    falling = VDD - wave
    _, slews = rise_slews(time, falling, VDD)
    assert slews == pytest.approx(np.full(slews.size, 6 * PS), abs=0.01 * PS)
    assert slews.size == 5


@pytest.mark.parametrize("value", [np.zeros(100), np.full(100, VDD)])
def test_rise_slews_rejects_flat(value):
    with pytest.raises(MeasureError):
        rise_slews(np.arange(100) * PS, value, VDD)


# line_errors

def test_line_errors_long_and_short():
    time = grid(4e-9)
    tap0 = clock(time, 100 * PS)
    _, long_line = line_errors(time, tap0, clock(time, 102.5 * PS), PERIOD, VDD, 0.5e-9)
    _, short_line = line_errors(time, tap0, clock(time, 98 * PS), PERIOD, VDD, 0.5e-9)
    assert long_line == pytest.approx(np.full(long_line.size, 2.5 * PS), abs=0.01 * PS)
    assert short_line == pytest.approx(np.full(short_line.size, -2 * PS), abs=0.01 * PS)


def test_line_errors_keeps_only_settled_edges():
    time = grid(4e-9)
    times, _ = line_errors(time, clock(time, 100 * PS), clock(time, 101 * PS), PERIOD, VDD, 2e-9)
    assert times.min() > 2e-9
    assert times.size == 5


def test_line_errors_rejects_dead_tap():
    time = grid(4e-9)
    with pytest.raises(MeasureError):
        line_errors(time, clock(time, 100 * PS), np.zeros(time.size), PERIOD, VDD, 0.5e-9)


# probe_windows

def probe_waves(delays, rise0=10 * PS, rise2=14 * PS, windows=3, hold=3):
    """Taps of a receiver and two cells, the cells' delays stepping at each window end."""
    ends = [(4 + index * hold) * PERIOD for index in range(windows)]
    time = grid(ends[-1] + 2 * PERIOD, 0.25 * PS)
    starts = 40 * PS + np.arange(int(time[-1] / PERIOD) + 1) * PERIOD
    waves = {name: np.zeros(time.size) for name in ("v(tap0)", "v(tap1)", "v(tap2)")}
    for start in starts:
        window = min(np.searchsorted(ends, start - PERIOD, side="right"), windows - 1)
        first, second = delays[window]
        for name, at, rise in (("v(tap0)", start, rise0), ("v(tap1)", start + first, rise0),
                               ("v(tap2)", start + first + second, rise2)):
            inside = (time >= at) & (time < at + PERIOD)
            phase = time[inside] - at
            waves[name][inside] = np.interp(phase, [0, rise, PERIOD / 2, PERIOD / 2 + rise, PERIOD],
                                            [0, VDD, VDD, 0, 0])
    return time, waves, ends


def test_probe_windows_scales_two_cells_to_the_line():
    delays = [(90 * PS, 100 * PS), (95 * PS, 101 * PS), (97 * PS, 103 * PS)]
    time, waves, ends = probe_waves(delays)
    errors, tap0, tap2 = probe_windows(time, waves, PERIOD, VDD, ends)
    # tap 2's slower ramp puts its mid crossing 2 ps later than tap 1's
    expected = [first + 3 * (second + 2 * PS) - PERIOD for first, second in delays]
    assert errors == pytest.approx(expected, abs=0.02 * PS)
    assert tap0 == pytest.approx([6 * PS] * 3, abs=0.02 * PS)
    assert tap2 == pytest.approx([8.4 * PS] * 3, abs=0.02 * PS)


def test_probe_windows_cells_apart():
    # swapping the receiver-driven cell and the cell-driven cell moves the estimate by 2 x 10 ps
    time, waves, ends = probe_waves([(100 * PS, 90 * PS)] * 3, rise2=10 * PS)
    errors, _, _ = probe_windows(time, waves, PERIOD, VDD, ends)
    assert errors == pytest.approx([-30 * PS] * 3, abs=0.02 * PS)
    time, waves, ends = probe_waves([(90 * PS, 100 * PS)] * 3, rise2=10 * PS)
    errors, _, _ = probe_windows(time, waves, PERIOD, VDD, ends)
    assert errors == pytest.approx([-10 * PS] * 3, abs=0.02 * PS)


def test_probe_windows_rejects_missing_tap():
    time, waves, ends = probe_waves([(90 * PS, 100 * PS)] * 3)
    del waves["v(tap2)"]
    with pytest.raises(MeasureError, match="tap2"):
        probe_windows(time, waves, PERIOD, VDD, ends)


def test_probe_windows_rejects_window_without_edges():
    time, waves, ends = probe_waves([(90 * PS, 100 * PS)] * 3)
    with pytest.raises(MeasureError, match="no tap-0 rise"):
        probe_windows(time, waves, PERIOD, VDD, [ends[0], 100 * PERIOD])


# code_at and the preset

def test_code_at_interpolates():
    codes = [40, 44, 48, 52]
    errors = np.array([-4.0, -2.0, 0.0, 2.0]) * PS
    assert code_at(codes, errors, -1.0 * PS) == pytest.approx(46.0)
    assert code_at(codes, errors, 1.5 * PS) == pytest.approx(51.0)


def test_code_at_uneven_steps():
    codes = [40, 44, 48]
    errors = np.array([-4.0, -3.0, 1.0]) * PS
    assert code_at(codes, errors, -1.0 * PS) == pytest.approx(46.0)


def test_code_at_extrapolates_a_little():
    codes = [40, 44, 48]
    errors = np.array([-4.0, -2.0, 0.0]) * PS
    assert code_at(codes, errors, 1.0 * PS) == pytest.approx(50.0)
    with pytest.raises(MeasureError, match="beyond the table"):
        code_at(codes, errors, 10.0 * PS)


@pytest.mark.parametrize("codes, errors", [([40, 44, 48], [-1, -2, 0]), ([48, 44, 40], [-2, 0, 2]),
                                           ([40, 44], [0]), ([40], [0]), ([40, 44], [0, np.nan])])
def test_code_at_rejects_bad_table(codes, errors):
    with pytest.raises(MeasureError):
        code_at(codes, np.array(errors, dtype=float) * PS, 0.0)


def test_first_late_code_and_preset():
    assert first_late_code(47.3) == 48
    assert first_late_code(47.9) == 48
    assert preset_fine(48, 6) == 42
    assert preset_fine(48, 10) == 38


@pytest.mark.parametrize("first_late, distance", [(48, 8), (48, 4), (48, 6.0), (20, 6), (110, 6)])
def test_preset_fine_rejects(first_late, distance):
    with pytest.raises(MeasureError):
        preset_fine(first_late, distance)


# trajectory

def bus_waves(time, values, changes, width):
    """Bit waves of a bus that takes values[i] from changes[i] on."""
    code = np.zeros(time.size, dtype=int)
    for value, at in zip(values, changes):
        code[time >= at] = value
    return [((code >> bit) & 1) * VDD for bit in range(width)]


def test_trajectory_reads_codes_after_each_edge():
    time = grid(60 * PERIOD, 2 * PS)
    logic = clock(time, 4 * PERIOD, 20 * PS, 8 * PERIOD)
    edges = 4 * PERIOD + np.arange(7) * 8 * PERIOD + 10 * PS
    fine = [42, 46, 50, 50, 49]
    coarse = [5, 5, 5, 6, 6]
    waves = {"v(clk_logic)": logic}
    for bit, wave in enumerate(bus_waves(time, fine, edges + 50 * PS, 7)):
        waves[f"v(f{bit})"] = wave
    for bit, wave in enumerate(bus_waves(time, coarse, edges + 50 * PS, 5)):
        waves[f"v(c{bit})"] = wave
    found, coarse_codes, fine_codes = trajectory(time, waves, PERIOD, VDD, 2 * PERIOD, 60 * PERIOD)
    assert list(fine_codes) == [42, 46, 50, 50, 49, 49]
    assert list(coarse_codes) == [5, 5, 5, 6, 6, 6]
    assert found[0] == pytest.approx(edges[0], abs=1 * PS)


def test_trajectory_counts_the_gate_opening_while_the_clock_is_high():
    time = grid(60 * PERIOD, 2 * PS)
    logic = clock(time, 4 * PERIOD, 20 * PS, 8 * PERIOD)
    rises = 4 * PERIOD + np.arange(7) * 8 * PERIOD + 10 * PS
    waves = {"v(clk_logic)": logic}
    # the gate opens 2 periods after a rise, while clk_logic is high: that is the first edge
    after = rises[0] + 2 * PERIOD
    codes = [40, 44, 48, 48, 47]
    issued = np.concatenate(([after], rises[1:]))
    for bit, wave in enumerate(bus_waves(time, codes, issued + 50 * PS, 7)):
        waves[f"v(f{bit})"] = wave
    waves.update({f"v(c{bit})": np.zeros(time.size) for bit in range(5)})
    found, _, fine_codes = trajectory(time, waves, PERIOD, VDD, after, 60 * PERIOD)
    assert found[0] == pytest.approx(after)
    assert list(fine_codes[:5]) == codes
    # opened while the clock is low, the first edge is the next rise
    after = rises[0] + 6 * PERIOD
    found, _, _ = trajectory(time, waves, PERIOD, VDD, after, 60 * PERIOD)
    assert found[0] == pytest.approx(rises[1], abs=1 * PS)


def test_trajectory_rejects_missing_bit():
    time = grid(60 * PERIOD, 2 * PS)
    waves = {"v(clk_logic)": clock(time, 4 * PERIOD, 20 * PS, 8 * PERIOD)}
    waves.update({f"v(c{bit})": np.zeros(time.size) for bit in range(5)})
    waves.update({f"v(f{bit})": np.zeros(time.size) for bit in range(6)})
    with pytest.raises(MeasureError, match="f6"):
        trajectory(time, waves, PERIOD, VDD, 2 * PERIOD, 60 * PERIOD)


# unknown_levels

# line_holds

def flop_outputs(time, word, settle=300 * PS):
    """Twelve flop outputs, LSB first, rising from zero to word's bits over 20 ps from settle."""
    return [np.interp(time, [0, settle, settle + 20 * PS], [0, 0, VDD * ((word >> k) & 1)]) for k in range(12)]


def test_line_holds_the_code_once_loaded():
    time = grid(1e-9)
    bits = flop_outputs(time, 3 | 61 << 5)
    line_holds(time, bits, 500 * PS, 3, 61, VDD)
    with pytest.raises(MeasureError, match="coarse 0 fine 0"):
        line_holds(time, bits, 200 * PS, 3, 61, VDD)


@pytest.mark.parametrize("coarse, fine", [(3, 60), (2, 61), (61, 3)])
def test_line_holds_rejects_another_code(coarse, fine):
    time = grid(1e-9)
    with pytest.raises(MeasureError):
        line_holds(time, flop_outputs(time, 3 | 61 << 5), 500 * PS, coarse, fine, VDD)


def test_line_holds_rejects_swapped_halves_and_a_half_level():
    time = grid(1e-9)
    bits = flop_outputs(time, 3 | 61 << 5)
    with pytest.raises(MeasureError):
        line_holds(time, bits[5:] + bits[:5], 500 * PS, 3, 61, VDD)
    bits[7] = np.full(time.size, VDD / 2)
    with pytest.raises(MeasureError, match="between levels"):
        line_holds(time, bits, 500 * PS, 3, 61, VDD)


def test_line_holds_rejects_missing_or_garbled_input():
    time = grid(1e-9)
    bits = flop_outputs(time, 3 | 61 << 5)
    with pytest.raises(MeasureError):
        line_holds(time, bits[:11], 500 * PS, 3, 61, VDD)
    with pytest.raises(MeasureError):
        line_holds(time, bits, 2e-9, 3, 61, VDD)
    with pytest.raises(MeasureError):
        line_holds(time, bits, 500 * PS, 3, 128, VDD)
    bits[0] = bits[0][:-1]
    with pytest.raises(MeasureError):
        line_holds(time, bits, 500 * PS, 3, 61, VDD)


def test_unknown_levels_finds_a_held_half_level():
    time = grid(2e-9, 1 * PS)
    clean = np.interp(time, [0, 500 * PS, 520 * PS, 1e-9, 1.02e-9], [0, 0, VDD, VDD, 0])
    unknown = np.interp(time, [0, 500 * PS, 510 * PS, 700 * PS, 710 * PS], [0, 0, VDD / 2, VDD / 2, VDD])
    assert unknown_levels(time, clean, VDD, 100 * PS) == []
    found = unknown_levels(time, unknown, VDD, 100 * PS)
    assert len(found) == 1 and 500 * PS < found[0] < 520 * PS
    assert unknown_levels(time, unknown, VDD, 800 * PS) == []


def test_unknown_levels_held_to_the_end():
    time = grid(1e-9, 1 * PS)
    value = np.where(time > 900 * PS, VDD / 2, 0.0)
    assert len(unknown_levels(time, value, VDD, 0.0)) == 1


def test_unknown_levels_rejects_bad_input():
    with pytest.raises(MeasureError):
        unknown_levels(np.arange(10) * PS, np.zeros(9), VDD, 0.0)


# judge_lock

def dither(start, count):
    """Codes of a 1 LSB gear dither that starts moving up from start."""
    pattern = [start, start + 1, start + 1, start]
    return [pattern[(index + 1) % 4] if index else start for index in range(count)]


def test_judge_lock_settled_dither():
    fine = [42, 46, 50, 50, 49, 49, 48, 48, 47, 47, 48, 48, 47, 47, 48, 48, 47, 47, 48]
    locked, first, reason = judge_lock([5] * len(fine), fine)
    assert locked, reason
    assert first == len(fine) - 8


def test_judge_lock_judges_the_codes_of_the_window_alone():
    # the loop comes down from 71 into the last two periods, which hold 69 and 70
    fine = [65, 69, 73, 73, 72, 72, 71, 71, 70, 70, 69, 69, 70, 70, 69, 69]
    locked, first, reason = judge_lock([3] * len(fine), fine)
    assert locked and first == 8, reason
    # one cycle later the window would take 71 in, and fail
    assert not judge_lock([3] * (len(fine) - 1), fine[:-1])[0]


@pytest.mark.parametrize("moved_at", [1, 10, 18])
def test_judge_lock_any_coarse_move_fails(moved_at):
    fine = [42, 46, 50, 50, 49, 49, 48, 48, 47, 47, 48, 48, 47, 47, 48, 48, 47, 47, 48]
    coarse = [5] * len(fine)
    coarse[moved_at] = 4
    locked, _, reason = judge_lock(coarse, fine)
    assert not locked and "coarse" in reason


def test_judge_lock_still_settling_fails():
    fine = [38, 42, 46, 50, 50, 49, 49, 48, 48, 47, 47, 48]
    locked, _, reason = judge_lock([5] * len(fine), fine)
    assert not locked and "spans" in reason


def test_judge_lock_stuck_code_fails():
    fine = [42, 46, 50, 50, 49, 49, 48, 48, 47, 47, 47, 47, 47, 47, 48, 48, 47]
    locked, _, reason = judge_lock([5] * len(fine), fine)
    assert not locked and "moves" in reason


def test_judge_lock_three_codes_fail_either_way():
    up = [47, 48, 48, 47, 47, 48, 48, 47, 47, 48, 49, 48, 48]
    down = [47, 48, 48, 47, 47, 48, 48, 47, 47, 46, 47, 47, 48]
    assert not judge_lock([5] * len(up), up)[0]
    assert not judge_lock([5] * len(down), down)[0]


def test_judge_lock_three_codes_about_an_undecided_middle():
    # the middle code 48 is called both ways, 47 early and 49 late: lock about 48
    fine = [44, 48, 48, 49, 49, 48, 48, 47, 47, 48, 48, 49, 49]
    late = [0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1]
    locked, _, reason = judge_lock([5] * len(fine), fine, late=late)
    assert locked and "48" in reason
    # the same codes with 48 called one way only, or an outer code called towards the outside, fail
    assert not judge_lock([5] * len(fine), fine, late=[0, 0, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1])[0]
    assert not judge_lock([5] * len(fine), fine, late=[0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 1])[0]
    # and a garbled decision list raises
    with pytest.raises(MeasureError):
        judge_lock([5] * len(fine), fine, late=late[:-1])
    with pytest.raises(MeasureError):
        judge_lock([5] * len(fine), fine, late=[2] * len(fine))


@pytest.mark.parametrize("coarse, fine, periods", [([5] * 8, [47] * 8, 2), ([5] * 9, [47] * 10, 2),
                                                   ([5] * 12, [47.5] * 12, 2), ([5] * 12, [47] * 12, 0),
                                                   (None, [47] * 12, 2)])
def test_judge_lock_rejects_bad_input(coarse, fine, periods):
    with pytest.raises(MeasureError):
        judge_lock(coarse, fine, periods)


# code_errors

def test_code_errors_per_code():
    edges = np.arange(4) * 8 * PERIOD
    codes = np.array([47, 48, 48, 47])
    times = np.arange(0, 40) * PERIOD + 1 * PS
    errors = np.zeros(times.size)
    for edge, code in zip(edges, codes):
        span = (times >= edge + 5 * PERIOD) & (times < edge + 13 * PERIOD)
        errors[span] = (-0.6 if code == 47 else 0.4) * PS
    found = code_errors(times, errors, edges, codes, PERIOD)
    assert found[47] == pytest.approx(-0.6 * PS)
    assert found[48] == pytest.approx(0.4 * PS)


def test_code_errors_rejects_mismatch():
    with pytest.raises(MeasureError):
        code_errors(np.arange(4.0), np.zeros(4), np.arange(3.0), np.array([1, 2]), PERIOD)


# ngspice logs

USAGE = """No. of Data Rows : 37394
Transient analysis time = 1674.52

Transient timepoints = 37394
"""


def test_ngspice_usage_reads_time_and_points():
    assert ngspice_usage(USAGE) == (pytest.approx(1674.52), 37394)


@pytest.mark.parametrize("text", ["", USAGE.replace("37394\n", "many\n"), USAGE + USAGE,
                                  "Transient analysis time = 3.1\n"])
def test_ngspice_usage_rejects_garbled(text):
    with pytest.raises(MeasureError):
        ngspice_usage(text)


POWER_LOG = """i_receiver          =  -2.10000e-05 from=  8.00000e-09 to=  1.12000e-08
i_spine             =  -1.00000e-03 from=  8.00000e-09 to=  1.12000e-08

i_receiver          =  -2.10000e-05 from=  8.00000e-09 to=  1.12000e-08
i_spine             =  -1.00000e-03 from=  8.00000e-09 to=  1.12000e-08
"""


def test_measures_reads_each_supply():
    found = measures(POWER_LOG, ["i_receiver", "i_spine"])
    assert found["i_receiver"] == pytest.approx(-2.1e-5)
    assert found["i_spine"] == pytest.approx(-1.0e-3)


@pytest.mark.parametrize("text, message", [
    (POWER_LOG.replace("-1.00000e-03", "-2.00000e-03", 1), "ambiguous"),
    (POWER_LOG.replace("i_spine", "i_spin"), "missing"),
    (POWER_LOG.replace("-2.10000e-05 from", "nan from"), "unparsed"),
    (POWER_LOG + "i_receiver failed\n", "failed"),
])
def test_measures_rejects_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        measures(text, ["i_receiver", "i_spine"])


def test_measures_needs_names():
    with pytest.raises(MeasureError):
        measures(POWER_LOG, [])


# held_code, cycle_decisions, judge_bracket, arrival, dither_codes and pair_share

def held_waves(cell, late_level, stop=24 * PERIOD, first=20 * PS):
    time = grid(stop)
    waves = {f"v(tap{k})": clock(time, first + k * cell) for k in range(5)}
    waves["v(clk_logic)"] = clock(time, first + 3 * PERIOD, period=8 * PERIOD)
    waves["v(late)"] = np.full(time.size, late_level)
    return time, waves


@pytest.mark.parametrize("cell, error", [(100.5 * PS, 2 * PS), (99.25 * PS, -3 * PS)])
def test_held_code_long_and_short_line(cell, error):
    time, waves = held_waves(cell, 0.0)
    found = held_code(time, waves, PERIOD, VDD, 10 * PERIOD)
    assert found["error"] == pytest.approx(error, abs=0.05 * PS)
    assert found["periods"] == pytest.approx(4 * cell / PERIOD, abs=1e-3)
    assert found["edges"] >= 10
    assert found["decisions"] == [0, 0]


def test_held_code_reads_late_at_each_clock_edge():
    time, waves = held_waves(100 * PS, VDD)
    assert held_code(time, waves, PERIOD, VDD, 10 * PERIOD)["decisions"] == [1, 1]
    waves["v(late)"] = np.where(time < 15 * PERIOD, 0.0, VDD)
    assert held_code(time, waves, PERIOD, VDD, 10 * PERIOD)["decisions"] == [0, 1]


def test_held_code_counts_a_line_near_two_periods():
    # 190 ps cells make a 760 ps line: 40 ps short of the next period, but 1.9 periods long
    time, waves = held_waves(190 * PS, 0.0)
    found = held_code(time, waves, PERIOD, VDD, 10 * PERIOD)
    assert found["error"] == pytest.approx(-40 * PS, abs=0.05 * PS)
    assert found["periods"] == pytest.approx(1.9, abs=1e-3)


def test_held_code_rejects_a_cell_of_half_a_period():
    time, waves = held_waves(205 * PS, 0.0)
    with pytest.raises(MeasureError, match="half a period"):
        held_code(time, waves, PERIOD, VDD, 10 * PERIOD)


def test_held_code_rejects_an_undecided_detector():
    time, waves = held_waves(100 * PS, VDD / 2)
    with pytest.raises(MeasureError, match="between levels"):
        held_code(time, waves, PERIOD, VDD, 10 * PERIOD)


def test_held_code_rejects_missing_or_dead_nets():
    time, waves = held_waves(100 * PS, 0.0)
    del waves["v(late)"]
    with pytest.raises(MeasureError, match="late"):
        held_code(time, waves, PERIOD, VDD, 10 * PERIOD)
    time, waves = held_waves(100 * PS, 0.0)
    waves["v(tap4)"] = np.zeros(time.size)
    with pytest.raises(MeasureError, match="tap-4"):
        held_code(time, waves, PERIOD, VDD, 10 * PERIOD)
    time, waves = held_waves(100 * PS, 0.0)
    waves["v(clk_logic)"] = np.zeros(time.size)
    with pytest.raises(MeasureError, match="clk_logic"):
        held_code(time, waves, PERIOD, VDD, 10 * PERIOD)


def test_cycle_decisions_read_the_next_clock_edge():
    time, waves = held_waves(100 * PS, 0.0, stop=40 * PERIOD)
    rises = np.array([3, 11, 19, 27]) * PERIOD + 25 * PS
    # late goes high between the clk_logic rises at 11 and 19 periods
    late = np.where(time < 15 * PERIOD, 0.0, VDD)
    assert cycle_decisions(time, late, waves["v(clk_logic)"], rises[:3], VDD) == [0, 1, 1]
    late = np.where(time < 15 * PERIOD, VDD, 0.0)
    assert cycle_decisions(time, late, waves["v(clk_logic)"], rises[:3], VDD) == [1, 0, 0]


def test_cycle_decisions_reject_an_undecided_output_or_a_missing_edge():
    time, waves = held_waves(100 * PS, 0.0, stop=40 * PERIOD)
    rises = np.array([3, 11, 19]) * PERIOD + 25 * PS
    with pytest.raises(MeasureError, match="between levels"):
        cycle_decisions(time, np.full(time.size, VDD / 2), waves["v(clk_logic)"], rises, VDD)
    with pytest.raises(MeasureError, match="no clk_logic rise"):
        cycle_decisions(time, np.zeros(time.size), waves["v(clk_logic)"], np.array([35 * PERIOD + 25 * PS]), VDD)


def test_judge_bracket_finds_the_turn_from_either_side():
    # from below: early at 65 and 69, late at 73, 72 and 71 and 70, then early at 69
    coarse = [3] * 12
    fine = [65, 69, 73, 73, 72, 72, 71, 71, 70, 70, 69, 69]
    late = [0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0]
    assert judge_bracket(coarse, fine, late)[:3] == (True, 69, 70)
    # from above, with the codes mirrored
    fine = [75, 71, 67, 67, 68, 68, 69, 69, 70, 70]
    late = [1, 1, 0, 0, 0, 0, 0, 0, 1, 1]
    assert judge_bracket([3] * 10, fine, late)[:3] == (True, 69, 70)


@pytest.mark.parametrize("fine, late", [([65, 69, 73, 73], [0, 0, 0, 0]), ([65, 69, 73, 73], [1, 1, 1, 1]),
                                        ([69, 70, 69, 70], [0, 1, 1, 1]), ([69, 71, 71], [0, 1, 1]),
                                        ([68, 69, 70, 71], [0, 1, 0, 1])])
def test_judge_bracket_needs_early_next_to_late(fine, late):
    assert not judge_bracket([3] * len(fine), fine, late)[0]


def test_judge_bracket_fails_on_a_coarse_move_or_garbled_input():
    assert not judge_bracket([3, 3, 4, 4], [69, 70, 69, 70], [0, 1, 0, 1])[0]
    with pytest.raises(MeasureError):
        judge_bracket([3, 3], [69, 70], [0, 1, 1])
    with pytest.raises(MeasureError):
        judge_bracket([3, 3], [69, 70], [0, 2])


def test_arrival_is_the_first_cycle_at_a_dither_code_in_the_fine_gear():
    # 69 at cycle 1 is passed by a 4 LSB step; the loop comes down to 70 at cycle 8
    fine = [65, 69, 73, 73, 72, 72, 71, 71, 70, 70, 71]
    assert arrival(fine, [69, 70]) == 8
    # from above, arriving at the upper code first
    assert arrival([75, 71, 67, 67, 68, 68, 69, 69, 70], [69, 70]) == 6
    with pytest.raises(MeasureError):
        arrival([65, 69, 73, 73], [69, 70])


def test_dither_codes_and_pair_share():
    assert dither_codes([40, 44, 47, 47, 48, 48, 47, 47, 48, 48], 2) == [47, 48]
    assert dither_codes([40, 47, 48, 49, 48, 47], 1) == [47, 48, 49]
    assert pair_share([40, 47, 48, 48, 48, 47], 1, 47, 48) == 0.6
    assert pair_share([40, 48, 47, 47, 47, 48], 1, 47, 48) == 0.4
    assert pair_share([40, 48, 49, 49, 48], 1, 47, 48) is None


@pytest.mark.parametrize("fine, first", [([40, 45, 47, 48], 1), ([47, 47, 47], 0), ([47, 48], 2),
                                         ([47, 50, 47], 0)])
def test_dither_codes_rejects_no_dither(fine, first):
    with pytest.raises(MeasureError):
        dither_codes(fine, first)


# static phase error

SETTLING = [44, 41, 41, 41, 41, 40, 41, 41, 41, 40, 41, 41]


def test_static_error_weights_each_code_by_the_settling_run():
    print("cycles 4 on: 6 at fine 41 and 2 at fine 40, so 0.25 x -2 ps + 0.75 x +1 ps")
    found, share, weighted = static_error(SETTLING, 4, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS})
    assert found == pytest.approx(0.25 * PS, abs=1e-18)
    assert share == 0.75 and weighted

    # the codes the other way round
    fine = [44, 40, 40, 40, 40, 41, 40, 40, 40, 41, 40, 40]
    found, share, _ = static_error(fine, 4, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS})
    assert found == pytest.approx(-1.25 * PS, abs=1e-18)
    assert share == 0.25

    # errors of the other signs, with the upper code early
    found, _, _ = static_error(SETTLING, 4, 40, 41, {40: 3.0 * PS, 41: -1.0 * PS})
    assert found == pytest.approx(0.0, abs=1e-18)


def test_static_error_counts_the_judged_cycles_alone():
    print("cycles before the first judged one and codes outside the pair do not count")
    fine = [41, 41, 41, 41, 40, 41, 42, 41, 40, 41, 42, 41]
    found, share, _ = static_error(fine, 4, 41, 42, {40: 9.0 * PS, 41: -0.6 * PS, 42: 0.3 * PS})
    assert share == pytest.approx(1 / 3)
    assert found == pytest.approx(-0.3 * PS, abs=1e-18)


def test_static_error_weights_equally_without_both_codes():
    print("a settling run that never holds fine 40 weights 40 and 41 equally")
    fine = [44, 41, 42, 41, 42, 41, 42, 41, 42]
    found, share, weighted = static_error(fine, 1, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS})
    assert found == pytest.approx(-0.5 * PS, abs=1e-18)
    assert share == 0.5 and not weighted


@pytest.mark.parametrize("fine, first, lower, upper, errors", [
    (SETTLING, 4, 40, 41, {40: -2.0 * PS}),
    (SETTLING, 4, 40, 41, {41: 1.0 * PS}),
    (SETTLING, 4, 40, 41, {40: np.nan, 41: 1.0 * PS}),
    (SETTLING, 4, 40, 41, {40: None, 41: 1.0 * PS}),
    (SETTLING, 4, 40, 41, [-2.0 * PS, 1.0 * PS]),
    (SETTLING, 4, 41, 40, {40: -2.0 * PS, 41: 1.0 * PS}),
    (SETTLING, 4, 40, 42, {40: -2.0 * PS, 42: 1.0 * PS}),
    (SETTLING, 4, 40.0, 41.0, {40: -2.0 * PS, 41: 1.0 * PS}),
    (SETTLING, len(SETTLING), 40, 41, {40: -2.0 * PS, 41: 1.0 * PS}),
    (SETTLING, -1, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS}),
    (SETTLING, 4.0, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS}),
    (SETTLING[:6] + [40.5] + SETTLING[7:], 4, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS}),
    (SETTLING[:6] + [np.nan] + SETTLING[7:], 4, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS}),
    ([], 0, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS}),
    (None, 0, 40, 41, {40: -2.0 * PS, 41: 1.0 * PS}),
])
def test_static_error_rejects_missing_or_garbled_input(fine, first, lower, upper, errors):
    with pytest.raises(MeasureError):
        static_error(fine, first, lower, upper, errors)
