"""Delay cell measurement tests"""

import numpy as np
import pytest

from model.cell import (
    change_of,
    clean_edges,
    cell_delays,
    clock_to_select,
    coarse_figures,
    code_at,
    held_code_faults,
    largest_fine_span,
    low_pulses,
    low_time,
    pulses,
    quiet_window,
    safe_codes,
    short_pulses,
    split_pulses,
)
from model.measure import MeasureError, trailing_ones

pytestmark = pytest.mark.filterwarnings("error")

PS = 1e-12
PERIOD = 500 * PS
VDD = 0.7
STEP = 0.5 * PS
FIRST = 100 * PS


def square(time, rises, falls, edge=10 * PS):
    """A wave that starts low and ramps through each rise and fall time in edge."""
    events = sorted([(moment, 1) for moment in rises] + [(moment, 0) for moment in falls])
    wave = np.zeros_like(time)
    for moment, high in events:
        ramp = np.clip((time - moment) / edge + 0.5, 0, 1)
        wave = np.where(time >= moment - edge / 2, ramp * VDD if high else (1 - ramp) * VDD, wave)
    return wave


def level_bits(time, word_of):
    """Twelve bit waves, coarse bits first, from a function of time that returns (coarse, fine)."""
    words = [word_of(moment) for moment in time]
    bits = []
    for k in range(12):
        values = [((coarse >> k) & 1) if k < 5 else ((fine >> (k - 5)) & 1) for coarse, fine in words]
        bits.append(np.array(values, dtype=float) * VDD)
    return bits


def line_waves(delays, cycles=6, code=(3, 5), runt=None):
    """tap0 to tap2 and steady bits for two cells with (rise, fall) delays each."""
    time = np.arange(0, FIRST + (cycles + 1) * PERIOD, STEP)
    rises = FIRST + np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    waves = {"tap0": square(time, rises, falls)}
    for tap, (rise, fall) in enumerate(delays, start=1):
        rises, falls = rises + rise, falls + fall
        extra_rises, extra_falls = ([], []) if runt is None or runt[0] != tap else ([runt[1]], [runt[1] + runt[2]])
        waves[f"tap{tap}"] = square(time, list(rises) + extra_rises, list(falls) + extra_falls)
    for prefix in ("qa", "qb"):
        for k, bit in enumerate(level_bits(time[:1], lambda moment: code)):
            waves[f"{prefix}{k}"] = np.full_like(time, bit[0])
    return time, waves


# pulses and clean_edges

def test_pulses_widths_and_levels():
    time = np.arange(0, 1000 * PS, STEP)
    wave = square(time, [100 * PS, 500 * PS], [160 * PS, 900 * PS])
    rows = pulses(time, wave, VDD / 2)
    np.testing.assert_allclose(rows[:, 0], [100 * PS, 160 * PS, 500 * PS], atol=1e-15)
    np.testing.assert_allclose(rows[:, 1], [60 * PS, 340 * PS, 400 * PS], atol=1e-15)
    np.testing.assert_array_equal(rows[:, 2], [1, 0, 1])


def test_pulses_of_a_flat_wave_are_none():
    time = np.arange(0, 100 * PS, STEP)
    assert pulses(time, np.full_like(time, VDD), VDD / 2).shape == (0, 3)


def test_short_pulses_in_time_order_across_taps():
    time = np.arange(0, 1000 * PS, STEP)
    taps = {"tap0": square(time, [100 * PS], [700 * PS]),
            "tap1": square(time, [300 * PS, 600 * PS], [340 * PS, 900 * PS]),
            "tap2": square(time, [200 * PS, 500 * PS], [450 * PS, 560 * PS])}
    rows = short_pulses(time, taps, VDD / 2, 0.4 * PERIOD)
    assert [(row[0], row[3]) for row in rows] == [(1, 1), (2, 0), (2, 1)]
    np.testing.assert_allclose([row[1] for row in rows], [300 * PS, 450 * PS, 500 * PS], atol=1e-15)
    np.testing.assert_allclose([row[2] for row in rows], [40 * PS, 50 * PS, 60 * PS], atol=1e-15)
    assert short_pulses(time, taps, VDD / 2, 39 * PS) == []


def test_short_pulses_reject_bad_input():
    time = np.arange(0, 100 * PS, STEP)
    with pytest.raises(MeasureError, match="no tap waves"):
        short_pulses(time, {}, VDD / 2, 0.4 * PERIOD)
    with pytest.raises(MeasureError, match="positive"):
        short_pulses(time, {"tap0": np.zeros_like(time)}, VDD / 2, 0.0)


def test_clean_edges_drops_a_high_runt_and_a_low_runt():
    time = np.arange(0, 2000 * PS, STEP)
    rises = [100 * PS, 600 * PS, 1100 * PS, 1380 * PS]
    falls = [350 * PS, 630 * PS, 1350 * PS, 1600 * PS]
    wave = square(time, rises, falls)
    kept_rises, kept_falls, dropped = clean_edges(time, wave, VDD / 2, 0.2 * PERIOD)
    np.testing.assert_allclose(kept_rises, [100 * PS, 1100 * PS], atol=1e-15)
    np.testing.assert_allclose(kept_falls, [350 * PS, 1600 * PS], atol=1e-15)
    np.testing.assert_allclose(dropped[:, :2], [[600 * PS, 30 * PS], [1350 * PS, 30 * PS]], atol=1e-15)
    np.testing.assert_array_equal(dropped[:, 2], [1, 0])


def test_clean_edges_keeps_pulses_at_the_minimum():
    time = np.arange(0, 1000 * PS, STEP)
    wave = square(time, [100 * PS, 450 * PS], [350 * PS, 550 * PS])
    rises, falls, dropped = clean_edges(time, wave, VDD / 2, 99 * PS)
    assert rises.size == 2 and falls.size == 2 and dropped.shape == (0, 3)


@pytest.mark.parametrize("minimum, message", [(0, "positive"), (-1e-12, "positive"), ("x", "not a number")])
def test_clean_edges_rejects_bad_minimum(minimum, message):
    time = np.arange(0, 100 * PS, STEP)
    with pytest.raises(MeasureError, match=message):
        clean_edges(time, np.zeros_like(time), VDD / 2, minimum)


def test_clean_edges_rejects_garbled_wave():
    time = np.arange(0, 100 * PS, STEP)
    wave = np.zeros_like(time)
    wave[7] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        clean_edges(time, wave, VDD / 2, 10 * PS)


# code_at

def test_code_at_reads_coarse_and_fine_apart():
    time = np.arange(0, 100 * PS, STEP)
    bits = level_bits(time, lambda moment: (1, 64) if moment < 50 * PS else (16, 1))
    assert code_at(time, bits, 20 * PS, VDD / 2) == (1, 64)
    assert code_at(time, bits, 80 * PS, VDD / 2) == (16, 1)


def test_code_at_needs_twelve_bits():
    time = np.arange(0, 100 * PS, STEP)
    with pytest.raises(MeasureError, match="12 code bits"):
        code_at(time, level_bits(time, lambda moment: (0, 0))[:11], 20 * PS, VDD / 2)


# cell_delays

def test_cell_delays_each_cell_and_edge():
    time, waves = line_waves([(60 * PS, 65 * PS), (70 * PS, 72 * PS)])
    results, dropped = cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD)
    np.testing.assert_allclose(results[(3, 5)][1], [60 * PS, 65 * PS], atol=1e-15)
    np.testing.assert_allclose(results[(3, 5)][2], [70 * PS, 72 * PS], atol=1e-15)
    assert all(rows.shape == (0, 3) for rows in dropped.values())


def test_cell_delays_reports_a_dropped_runt():
    runt = (1, FIRST + 3 * PERIOD + 425 * PS, 20 * PS)
    time, waves = line_waves([(60 * PS, 65 * PS), (70 * PS, 72 * PS)], runt=runt)
    results, dropped = cell_delays(time, waves, [{"code": (3, 5), "measured": 4}], FIRST, PERIOD, VDD)
    np.testing.assert_allclose(results[(3, 5)][1], [60 * PS, 65 * PS], atol=1e-15)
    np.testing.assert_allclose(dropped["tap1"], [[runt[1], runt[2], 1]], atol=1e-15)
    assert dropped["tap2"].shape == (0, 3)


def test_cell_delays_fails_on_a_wrong_code():
    time, waves = line_waves([(60 * PS, 65 * PS), (70 * PS, 72 * PS)], code=(3, 4))
    with pytest.raises(MeasureError, match="held \\(3, 4\\)"):
        cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD)


def test_cell_delays_fails_on_a_missing_wave():
    time, waves = line_waves([(60 * PS, 65 * PS), (70 * PS, 72 * PS)])
    del waves["qb11"]
    with pytest.raises(MeasureError, match="no waveform qb11"):
        cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD)


def test_cell_delays_fails_on_a_short_wave():
    time, waves = line_waves([(60 * PS, 65 * PS), (70 * PS, 72 * PS)])
    waves["tap2"] = waves["tap2"][:-3]
    with pytest.raises(MeasureError, match="tap2 has"):
        cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD)


def test_cell_delays_fails_past_the_record():
    time, waves = line_waves([(60 * PS, 65 * PS), (70 * PS, 72 * PS)])
    with pytest.raises(MeasureError, match="no edge after|not near"):
        cell_delays(time, waves, [{"code": (3, 5), "measured": 9}], FIRST, PERIOD, VDD)


# clock_to_select

def select_waves(delay_a, delay_b):
    """Cell 1's bit 0 rises delay_a after the tap 1 fall that follows the change; cell 2's delay_b after tap 2's."""
    time, waves = line_waves([(60 * PS, 65 * PS), (70 * PS, 72 * PS)])
    change = FIRST + PERIOD / 2 + 10 * PS
    tap1_fall = FIRST + PERIOD / 2 + 65 * PS
    tap2_fall = tap1_fall + 72 * PS
    for prefix, moment in (("qa", tap1_fall + delay_a), ("qb", tap2_fall + delay_b)):
        for k, bit in enumerate(level_bits(time, lambda t, m=moment: (0, 0) if t < m else (1, 0))):
            waves[f"{prefix}{k}"] = bit
    return time, waves, [(change, (0, 0), (1, 0))]


@pytest.mark.parametrize("delay_a, delay_b", [(40 * PS, 55 * PS), (55 * PS, 40 * PS)])
def test_clock_to_select_takes_the_longer(delay_a, delay_b):
    time, waves, changes = select_waves(delay_a, delay_b)
    assert clock_to_select(time, waves, changes, PERIOD, VDD) == pytest.approx(55 * PS, abs=STEP)


def test_clock_to_select_fails_when_a_bit_never_moves():
    time, waves, changes = select_waves(40 * PS, 55 * PS)
    with pytest.raises(MeasureError, match="bit 1 never moves"):
        clock_to_select(time, waves, [(changes[0][0], (0, 0), (3, 0))], PERIOD, VDD)


def test_clock_to_select_fails_with_no_change():
    time, waves, changes = select_waves(40 * PS, 55 * PS)
    with pytest.raises(MeasureError, match="no code change"):
        clock_to_select(time, waves, [(changes[0][0], (1, 0), (1, 0))], PERIOD, VDD)


# quiet_window

def test_quiet_window_limit_and_longest_code():
    delays = {(c, 0): (65 + 10 * c) * PS for c in range(32)}
    delays[(0, 127)] = 95 * PS
    at_two = quiet_window(delays, 60 * PS, 500 * PS)
    at_two_five = quiet_window(delays, 60 * PS, 400 * PS)
    assert at_two["limit"] == pytest.approx(190 * PS)
    assert at_two["longest_coarse"] == 12
    assert at_two_five["limit"] == pytest.approx(140 * PS)
    assert at_two_five["longest_coarse"] == 7
    assert (0, 127) in at_two_five["inside"] and (8, 0) not in at_two_five["inside"]


def test_quiet_window_closed_below_the_shortest_code():
    assert quiet_window({(0, 0): 150 * PS, (1, 0): 160 * PS}, 60 * PS, 400 * PS)["longest_coarse"] is None


@pytest.mark.parametrize("delays, select, message", [({}, 60 * PS, "no delays"),
                                                     ({(0, 0): 60 * PS}, 0.0, "positive"),
                                                     ({(0, 0): float("nan")}, 60 * PS, "not finite")])
def test_quiet_window_rejects_bad_input(delays, select, message):
    with pytest.raises(MeasureError, match=message):
        quiet_window(delays, select, PERIOD)


# the window from the worst low time

def test_low_time_known_answers():
    assert low_time(400 * PS, 0.5186, 0.005) == pytest.approx(186.56 * PS)
    assert low_time(500 * PS, 0.5, 0.0) == pytest.approx(250 * PS)
    assert low_time(500 * PS, 0.48, 0.005) == pytest.approx(252.5 * PS)


@pytest.mark.parametrize("period, duty, sigma, message", [(400 * PS, None, 0.005, "not a number"),
                                                          (400 * PS, 1.2, 0.005, "not a fraction"),
                                                          (400 * PS, 0.52, -0.001, "negative"),
                                                          (400 * PS, 0.52, 0.2, "no low time"),
                                                          (0.0, 0.52, 0.005, "positive"),
                                                          (400 * PS, float("nan"), 0.005, "not finite")])
def test_low_time_rejects_bad_input(period, duty, sigma, message):
    with pytest.raises(MeasureError, match=message):
        low_time(period, duty, sigma)


def test_quiet_window_narrows_with_a_long_high_time_and_widens_with_a_short_one():
    delays = {(c, 0): (65 + 10 * c) * PS for c in range(32)}
    print("window at 2.5 GHz for duties of 50, 52 and 48 % with a 0.5 % sigma")
    even = quiet_window(delays, 60 * PS, 400 * PS)
    high = quiet_window(delays, 60 * PS, 400 * PS, 0.52, 0.005)
    low = quiet_window(delays, 60 * PS, 400 * PS, 0.48, 0.005)
    assert high["limit"] == pytest.approx(126 * PS) and high["longest_coarse"] == 6
    assert low["limit"] == pytest.approx(142 * PS) and low["longest_coarse"] == 7
    assert high["limit"] < even["limit"] < low["limit"]


def fine_zero_delays(zero=65, step=10):
    return {(c, 0): (zero + step * c) * PS for c in range(32)}


def test_safe_codes_known_answers():
    print("safe codes at 2.5 GHz, 52 % duty, 0.5 % sigma: limit 186 - 60 = 126 ps")
    codes = safe_codes(fine_zero_delays(), 30 * PS, 60 * PS, 400 * PS, 0.52, 0.005)
    assert codes["low"] == pytest.approx(186 * PS) and codes["limit"] == pytest.approx(126 * PS)
    assert (codes["inside_fine0"], codes["safe_fine0"]) == (6, 5)
    assert (codes["inside_any_fine"], codes["safe_any_fine"]) == (3, 2)


def test_safe_codes_follow_the_duty_both_ways():
    long_high = safe_codes(fine_zero_delays(), 30 * PS, 60 * PS, 400 * PS, 0.52, 0.005)
    short_high = safe_codes(fine_zero_delays(), 30 * PS, 60 * PS, 400 * PS, 0.48, 0.005)
    assert short_high["limit"] == pytest.approx(142 * PS)
    assert (short_high["safe_fine0"], short_high["safe_any_fine"]) == (6, 3)
    assert (long_high["safe_fine0"], long_high["safe_any_fine"]) == (5, 2)


@pytest.mark.parametrize("guard, expected", [(0, (6, 3)), (1, (5, 2)), (2, (4, 1))])
def test_safe_codes_keep_the_guard(guard, expected):
    codes = safe_codes(fine_zero_delays(), 30 * PS, 60 * PS, 400 * PS, 0.52, 0.005, guard)
    assert (codes["safe_fine0"], codes["safe_any_fine"]) == expected


def test_safe_codes_none_when_the_guard_takes_the_last():
    # coarse 0 alone is inside at any fine code, so the guard leaves nothing
    codes = safe_codes(fine_zero_delays(zero=80), 40 * PS, 60 * PS, 400 * PS, 0.52, 0.005)
    assert codes["inside_any_fine"] == 0 and codes["safe_any_fine"] is None
    codes = safe_codes(fine_zero_delays(zero=130), 30 * PS, 60 * PS, 400 * PS, 0.52, 0.005)
    assert codes["inside_fine0"] is None and codes["safe_fine0"] is None


@pytest.mark.parametrize("change, message", [("drop", "no delay at coarse 7"),
                                             ("span", "fine span"),
                                             ("duty", "not a number"),
                                             ("guard", "guard"),
                                             ("nan", "not finite")])
def test_safe_codes_fail_on_a_missing_or_garbled_input(change, message):
    delays, span, duty, guard = fine_zero_delays(), 30 * PS, 0.52, 1
    if change == "drop":
        del delays[(7, 0)]
    elif change == "span":
        span = 0.0
    elif change == "duty":
        duty = None
    elif change == "guard":
        guard = -1
    else:
        delays[(3, 0)] = float("nan")
    with pytest.raises(MeasureError, match=message):
        safe_codes(delays, span, 60 * PS, 400 * PS, duty, 0.005, guard)


def span_results(spans):
    """Both cells at coarse 0 and 31, fine 0 and 127; spans maps (coarse, cell) to the (rise, fall) span."""
    results = {}
    for coarse in (0, 31):
        results[(coarse, 0)] = {cell: ((60 + coarse) * PS, (61 + coarse) * PS) for cell in (1, 2)}
        results[(coarse, 127)] = {cell: tuple(base + span * PS for base, span in
                                              zip(results[(coarse, 0)][cell], spans[(coarse, cell)]))
                                  for cell in (1, 2)}
    return results


@pytest.mark.parametrize("where", [(0, 1), (31, 2)])
def test_largest_fine_span_over_cells_edges_and_coarse_codes(where):
    spans = {(coarse, cell): (28.0, 29.0) for coarse in (0, 31) for cell in (1, 2)}
    spans[where] = (27.0, 31.5)
    assert largest_fine_span(span_results(spans)) == pytest.approx(31.5 * PS)


@pytest.mark.parametrize("missing", ["code", "cell"])
def test_largest_fine_span_fails_on_a_missing_delay(missing):
    results = span_results({(coarse, cell): (28.0, 29.0) for coarse in (0, 31) for cell in (1, 2)})
    if missing == "code":
        del results[(31, 127)]
    else:
        del results[(0, 0)][2]
    with pytest.raises(MeasureError, match="no delay"):
        largest_fine_span(results)


def test_low_pulses_of_an_unequal_duty():
    time = np.arange(0, 2000 * PS, STEP)
    rises = [100 * PS + k * 400 * PS for k in range(4)]
    wave = square(time, rises, [moment + 213.4 * PS for moment in rises])
    rows = low_pulses(time, wave, VDD / 2, 200 * PS)
    np.testing.assert_allclose(rows[:, 1], [186.6 * PS] * 3, atol=1e-15)
    np.testing.assert_allclose(rows[:, 0], [313.4 * PS, 713.4 * PS, 1113.4 * PS], atol=1e-15)
    with pytest.raises(MeasureError, match="no whole low pulse"):
        low_pulses(time, wave, VDD / 2, 1500 * PS)


def test_held_code_faults_name_the_cell_and_code():
    time = np.arange(0, 1000 * PS, STEP)
    first = level_bits(time, lambda moment: (0, 0) if moment < 500 * PS else (2, 127))
    second = level_bits(time, lambda moment: (0, 0) if moment < 700 * PS else (2, 127))
    checks = [(400 * PS, (0, 0)), (600 * PS, (2, 127))]
    print("two cells, the second one loading late")
    assert held_code_faults(time, {1: first, 2: first}, checks, VDD / 2) == []
    assert held_code_faults(time, {1: first, 2: second}, checks, VDD / 2) == [(2, 600 * PS, (2, 127), (0, 0))]
    with pytest.raises(MeasureError, match="outside the record"):
        held_code_faults(time, {1: first}, [(2000 * PS, (0, 0))], VDD / 2)
    with pytest.raises(MeasureError, match="no cells"):
        held_code_faults(time, {}, checks, VDD / 2)


# split_pulses

CHANGES = [(0.0, (0, 0), (0, 0)), (1e-9, (0, 0), (15, 0)), (2e-9, (15, 0), (16, 0))]


def test_change_of_picks_the_change_in_force():
    assert change_of(1.5e-9, CHANGES) == ((0, 0), (15, 0))
    assert change_of(2e-9, CHANGES) == ((15, 0), (16, 0))
    with pytest.raises(MeasureError, match="before the first code"):
        change_of(-1e-12, CHANGES)


def test_split_pulses_only_inside_the_window():
    short = [(1, 0.5e-9, 30 * PS, 1), (1, 1.5e-9, 39 * PS, 1), (2, 2.5e-9, 33 * PS, 0)]
    flagged = split_pulses(short, CHANGES, {(0, 0), (15, 0)})
    assert [row[:2] for row in flagged] == [(1, 0.5e-9), (1, 1.5e-9)]
    assert flagged[1][4:] == ((0, 0), (15, 0))
    assert split_pulses(short, CHANGES, {(0, 0)}) == [(1, 0.5e-9, 30 * PS, 1, (0, 0), (0, 0))]


# coarse_figures

def coarse_table(u_rise, o_rise, u_fall, o_fall, fall_offset):
    overhead = np.concatenate([[0], np.cumsum([1 - trailing_ones(c) for c in range(31)])])
    results = {}
    for c in range(32):
        rise = (60 + u_rise * c + o_rise * overhead[c]) * PS
        fall = (60 + fall_offset + u_fall * c + o_fall * overhead[c]) * PS
        results[(c, 0)] = {1: (rise, fall), 2: (rise, fall)}
    for c in (0, 31):
        rise, fall = results[(c, 0)][2]
        results[(c, 127)] = {1: (rise + 30 * PS, fall + 25 * PS), 2: (rise + 30 * PS, fall + 25 * PS)}
    return results


def swap_edges(results):
    return {code: {cell: entry[cell][::-1] for cell in entry} for code, entry in results.items()}


@pytest.mark.parametrize("swap", [False, True])
def test_coarse_figures_take_the_worse_edge(swap):
    results = coarse_table(7.0, 0.8, 8.0, -0.5, 2.0)
    result = coarse_figures(swap_edges(results) if swap else results)
    assert result["zero"] == pytest.approx(62 * PS)
    assert result["largest"] == pytest.approx(9.5 * PS)
    assert result["fine_span"] == pytest.approx(25 * PS)
    assert result["longest"] == pytest.approx(min(results[(31, 127)][2]))
    assert result["spare_low_steps"] == pytest.approx(38 / 9.5)
    assert result["spare_high_steps"] == pytest.approx((min(results[(31, 127)][2]) - 125 * PS) / (9.5 * PS))
    assert result["fine_cover_steps"] == pytest.approx(25 / 9.5)
    fits = result["fits"][::-1] if swap else result["fits"]
    assert fits[0]["u"] == pytest.approx(7.0 * PS) and fits[0]["o"] == pytest.approx(0.8 * PS)
    assert fits[1]["u"] == pytest.approx(8.0 * PS) and fits[1]["o"] == pytest.approx(-0.5 * PS)


def test_coarse_figures_use_cell_two():
    results = coarse_table(7.0, 0.0, 7.0, 0.0, 0.0)
    for entry in results.values():
        entry[1] = (entry[1][0] * 2, entry[1][1] * 2)
    assert coarse_figures(results)["zero"] == pytest.approx(60 * PS)


@pytest.mark.parametrize("code", [(17, 0), (31, 127)])
def test_coarse_figures_fail_on_a_missing_code(code):
    results = coarse_table(7.0, 0.8, 7.0, 0.8, 0.0)
    del results[code]
    with pytest.raises(MeasureError, match="no delay"):
        coarse_figures(results)


def test_coarse_figures_fail_on_a_line_that_never_grows():
    results = coarse_table(0.0, 0.0, -1.0, 0.0, 0.0)
    with pytest.raises(MeasureError, match="largest coarse step"):
        coarse_figures(results)


def test_cell_bench_needs_tap_load_leaves(tmp_path):
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    from cell import check_leaves
    from common import BenchError

    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt root a b vdd vss\n.ends\n.SUBCKT pd in ref late vdd vss\n.ends\n")
    print("checking a netlist with both tap-load leaves")
    check_leaves(netlist)

    netlist.write_text(".subckt root a b vdd vss\n.ends\n")
    print("checking a netlist without the detector")
    with pytest.raises(BenchError, match="lacks pd"):
        check_leaves(netlist)
