"""Measurement code tests"""

from pathlib import Path

import numpy as np
import pytest

from model.measure import (
    MeasureError,
    crossings,
    dither_lock,
    duty_cycle,
    edge_delays,
    load_wrdata,
    phase_errors,
    residue_fit,
    sample_bus,
    spacing_errors,
    static_phase_error,
    trailing_ones,
    worst_duty,
    worst_spacing,
)

pytestmark = pytest.mark.filterwarnings("error")

CASES = Path(__file__).parent / "cases"
PS = 1e-12
PERIOD = 400 * PS


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + "".join(f"{value:.8e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(time, first_rise, period, high, rise_time, fall_time, low=0.0, vdd=0.7):
    """Trapezoid clock whose first rise starts at first_rise; high is the time from mid rise to mid fall."""
    phase = np.mod(time - first_rise, period)
    corners = [0.0, rise_time, rise_time / 2 + high - fall_time / 2, rise_time / 2 + high + fall_time / 2, period]
    levels = [low, vdd, vdd, low, low]
    wave = np.interp(phase, corners, levels)
    wave[time < first_rise] = low
    return wave


def taps_at(cell_delay, cycles=8):
    """Rising edges of taps 0..4 for a line of four equal cells."""
    starts = np.arange(cycles) * PERIOD
    return [starts + tap * cell_delay for tap in range(5)]


# load_wrdata

def test_load_wrdata_reads_ngspice_output():
    time, vectors = load_wrdata(CASES / "pulse.wrdata", ["v(a)", "V(B)"])
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(200 * PS, abs=1e-18)
    assert np.all(np.diff(time) > 0)
    assert set(vectors) == {"v(a)", "V(B)"}
    assert vectors["v(a)"].shape == time.shape
    assert vectors["v(a)"].max() == pytest.approx(0.7)
    assert vectors["V(B)"].max() < 0.7


def test_load_wrdata_pulse_edges():
    time, vectors = load_wrdata(CASES / "pulse.wrdata", ["v(a)"])
    rises = crossings(time, vectors["v(a)"], 0.35, "rise")
    falls = crossings(time, vectors["v(a)"], 0.35, "fall")
    np.testing.assert_allclose(rises, [15 * PS, 115 * PS], rtol=0, atol=1e-17)
    np.testing.assert_allclose(falls, [65 * PS, 165 * PS], rtol=0, atol=1e-17)


def test_load_wrdata_columns_in_order(tmp_path):
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    first = np.array([0.0, 0.1, 0.2, 0.3])
    second = np.array([0.7, 0.6, 0.5, 0.4])
    path = write_wrdata(tmp_path / "order.txt", ["time", "v(x)", "v(y)"], [time, first, second])
    loaded, vectors = load_wrdata(path, ["v(y)", "v(x)"])
    np.testing.assert_array_equal(loaded, time)
    np.testing.assert_array_equal(vectors["v(x)"], first)
    np.testing.assert_array_equal(vectors["v(y)"], second)


def test_load_wrdata_single_row(tmp_path):
    path = write_wrdata(tmp_path / "one.txt", ["time", "v(x)"], [[0.0], [0.5]])
    time, vectors = load_wrdata(path, ["v(x)"])
    assert time.shape == (1,)
    assert vectors["v(x)"][0] == 0.5


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" time  v(x)\n", "no data"),
        (" time  v(x)\n 0.0e+00  1.0e-01\n 1.0e-12  0.1O\n", "unreadable"),
        (" time  v(x)\n 0.0e+00  1.0e-01\n 1.0e-12\n", "unreadable"),
        (" time  v(x)  v(y)\n 0.0e+00  1.0e-01\n 1.0e-12  2.0e-01\n", "2 columns"),
        (" time  v(x)\n 0.0e+00  1.0e-01  3.0e-01\n", "3 columns"),
        (" time  v(x)\n 0.0e+00  nan\n 1.0e-12  2.0e-01\n", "NaN"),
        (" 0.0e+00  1.0e-01\n 1.0e-12  2.0e-01\n", "wr_vecnames"),
        (" time  v(x)  time  v(y)\n 0  0.1  0  0.2\n", "repeated"),
    ],
)
def test_load_wrdata_rejects_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        load_wrdata(path, ["v(x)"])


def test_load_wrdata_rejects_binary(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Title: x\n\xff\xfe\x00\x81binary")
    with pytest.raises(MeasureError, match="not a text file"):
        load_wrdata(path, ["v(x)"])


def test_load_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        load_wrdata(tmp_path / "absent.txt", ["v(x)"])


def test_load_wrdata_rejects_missing_name(tmp_path):
    path = write_wrdata(tmp_path / "named.txt", ["time", "v(x)"], [[0.0, 1e-12], [0.0, 0.7]])
    with pytest.raises(MeasureError, match="no vector v\\(tap4\\)"):
        load_wrdata(path, ["v(x)", "v(tap4)"])


# crossings

def test_crossings_rise_and_fall_apart():
    time = np.arange(0.0, 200.0, 1.0)
    wave = clock(time, first_rise=10.0, period=100.0, high=30.0, rise_time=8.0, fall_time=4.0)
    rises = crossings(time, wave, 0.35, "rise")
    falls = crossings(time, wave, 0.35, "fall")
    np.testing.assert_allclose(rises, [14.0, 114.0], atol=1e-12)
    np.testing.assert_allclose(falls, [44.0, 144.0], atol=1e-12)


def test_crossings_level_off_centre():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(time, wave, 0.25, "rise"), [2.5])
    np.testing.assert_allclose(crossings(time, wave, 0.25, "fall"), [27.5])


def test_crossings_none_is_empty():
    time = np.linspace(0.0, 1.0, 11)
    assert crossings(time, np.zeros(11), 0.35, "rise").size == 0


@pytest.mark.parametrize(
    "time, value, level, edge, message",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up", "rise or fall"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise", "not increasing"),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise", "not increasing"),
        ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], 0.5, "rise", "NaN"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5, "rise", "NaN"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise", "points"),
        ([0.0], [0.0], 0.5, "rise", "at least 2"),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan, "rise", "level"),
        (None, [0.0, 1.0], 0.5, "rise", "missing"),
        ([0.0, 1.0, 2.0], ["0", "x", "0"], 0.5, "rise", "not numbers"),
    ],
)
def test_crossings_rejects_bad_input(time, value, level, edge, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, value, level, edge)


# edge_delays

def test_edge_delays_first_end_after_each_start():
    start = [0.0, 10.0, 20.0, 30.0]
    end = [-1.0, 3.0, 13.0, 24.5]
    np.testing.assert_allclose(edge_delays(start, end), [3.0, 3.0, 4.5])


def test_edge_delays_skips_only_unmatched_starts():
    np.testing.assert_allclose(edge_delays([0.0, 10.0], [25.0]), [25.0, 15.0])


def test_edge_delays_direction():
    np.testing.assert_allclose(edge_delays([1.0, 11.0], [3.0, 13.0]), [2.0, 2.0])
    np.testing.assert_allclose(edge_delays([3.0, 13.0], [1.0, 11.0]), [8.0])


@pytest.mark.parametrize(
    "start, end, message",
    [
        ([10.0, 20.0], [1.0, 5.0], "no end edge"),
        ([], [1.0], "empty"),
        ([1.0], [], "empty"),
        ([2.0, 1.0], [3.0], "not increasing"),
        ([1.0], [3.0, np.nan], "NaN"),
        (None, [3.0], "missing"),
    ],
)
def test_edge_delays_rejects_bad_input(start, end, message):
    with pytest.raises(MeasureError, match=message):
        edge_delays(start, end)


# phase_errors

def test_phase_errors_long_line():
    taps = taps_at(PERIOD / 4 + 0.65 * PS, cycles=10)
    times, errors = phase_errors(taps[0], taps[4], PERIOD)
    np.testing.assert_allclose(errors, 2.6 * PS, rtol=0, atol=1e-18)
    np.testing.assert_array_equal(times, taps[4][:9])


def test_phase_errors_short_line_drops_last_edge():
    taps = taps_at(PERIOD / 4 - 0.325 * PS, cycles=10)
    times, errors = phase_errors(taps[0], taps[4], PERIOD)
    np.testing.assert_allclose(errors, -1.3 * PS, rtol=0, atol=1e-18)
    assert times.size == 9
    assert times[-1] == taps[4][8]


def test_phase_errors_sign_follows_order():
    taps = taps_at(PERIOD / 4 + 0.5 * PS, cycles=6)
    _, errors = phase_errors(taps[4] - PERIOD, taps[0][1:], PERIOD)
    np.testing.assert_allclose(errors, -2.0 * PS, rtol=0, atol=1e-18)


def test_phase_errors_varying():
    tap0 = np.arange(5) * PERIOD
    tap4 = tap0[1:] + np.array([3.0, -1.0, 0.5, -2.5]) * PS
    times, errors = phase_errors(tap0, tap4, PERIOD)
    np.testing.assert_allclose(errors / PS, [3.0, -1.0, 0.5, -2.5], atol=1e-6)
    np.testing.assert_array_equal(times, tap4)


@pytest.mark.parametrize(
    "tap0, tap4, period, message",
    [
        ([0.0], [280 * PS], PERIOD, "no tap-4 rise"),
        ([0.0, PERIOD, 3 * PERIOD], [2 * PERIOD + PS], PERIOD, "within half a period"),
        ([0.0, PERIOD], [], PERIOD, "empty"),
        ([PERIOD, 0.0], [PERIOD + PS], PERIOD, "not increasing"),
        ([0.0, PERIOD], [PERIOD + PS, PERIOD], PERIOD, "not increasing"),
        ([0.0, PERIOD], [np.nan], PERIOD, "NaN"),
        ([0.0, PERIOD], [PERIOD + PS], 0.0, "positive"),
        ([0.0, PERIOD], [PERIOD + PS], None, "period"),
    ],
)
def test_phase_errors_rejects_bad_input(tap0, tap4, period, message):
    with pytest.raises(MeasureError, match=message):
        phase_errors(tap0, tap4, period)


# spacing_errors and worst_spacing

def test_spacing_errors_line_long_by_2p6ps():
    taps = taps_at(PERIOD / 4 + 0.65 * PS, cycles=8)
    errors = spacing_errors(taps[:4], PERIOD)
    assert errors.shape == (7, 4)
    np.testing.assert_allclose(errors / PS, np.tile([0.65, 0.65, 0.65, -1.95], (7, 1)), rtol=0, atol=1e-6)
    assert worst_spacing(errors) == pytest.approx(-1.95 * PS, abs=1e-18)


def test_spacing_errors_line_short():
    taps = taps_at(PERIOD / 4 - 0.3 * PS, cycles=4)
    errors = spacing_errors(taps[:4], PERIOD)
    np.testing.assert_allclose(errors / PS, np.tile([-0.3, -0.3, -0.3, 0.9], (3, 1)), rtol=0, atol=1e-6)
    assert worst_spacing(errors) == pytest.approx(0.9 * PS, abs=1e-18)


def test_spacing_errors_each_pair_apart():
    starts = np.arange(3) * 400.0
    phases = [starts, starts + 100.0, starts + 201.0, starts + 303.0]
    errors = spacing_errors(phases, 400.0)
    np.testing.assert_allclose(errors, np.tile([0.0, 1.0, 2.0, -3.0], (2, 1)), atol=1e-12)


def test_spacing_errors_ignores_partial_cycles():
    starts = np.arange(4) * 400.0
    phases = [starts + 50.0, np.r_[-250.0, starts + 150.0], starts + 250.0, np.r_[-50.0, starts + 350.0]]
    errors = spacing_errors(phases, 400.0)
    assert errors.shape == (3, 4)
    np.testing.assert_allclose(errors, 0.0, atol=1e-12)


@pytest.mark.parametrize(
    "case, message",
    [
        ("three phases", "four edge vectors"),
        ("missing edge", "0 edges"),
        ("extra edge", "2 edges"),
        ("swapped phases", "out of order"),
        ("half period", "period is"),
        ("one cycle short", "two edges"),
        ("nan", "NaN"),
    ],
)
def test_spacing_errors_rejects_bad_input(case, message):
    starts = np.arange(4) * 400.0
    phases = [starts, starts + 100.0, starts + 200.0, starts + 300.0]
    period = 400.0
    if case == "three phases":
        phases = phases[:3]
    elif case == "missing edge":
        phases[2] = np.delete(phases[2], 1)
    elif case == "extra edge":
        phases[1] = np.sort(np.r_[phases[1], 530.0])
    elif case == "swapped phases":
        phases[1], phases[2] = phases[2], phases[1]
    elif case == "half period":
        period = 200.0
    elif case == "one cycle short":
        phases[0] = phases[0][:1]
    elif case == "nan":
        phases[3] = np.r_[phases[3][:-1], np.nan]
    with pytest.raises(MeasureError, match=message):
        spacing_errors(phases, period)


@pytest.mark.parametrize(
    "errors, worst",
    [
        ([-3.0, 1.0, 2.0], -3.0),
        ([1.0, 2.0, -3.0], -3.0),
        ([3.0, -1.0, -2.0], 3.0),
        ([-1.0, -2.0, 3.0], 3.0),
        ([[0.5, 0.5, 0.5, -1.5], [0.4, 1.6, 0.5, -1.0]], 1.6),
        ([[0.5, 0.5, 0.5, -1.7], [0.4, 1.6, 0.5, -1.0]], -1.7),
    ],
)
def test_worst_spacing_keeps_sign(errors, worst):
    assert worst_spacing(errors) == worst


@pytest.mark.parametrize("errors", [[], None, [0.1, np.nan], ["x"]])
def test_worst_spacing_rejects_bad_input(errors):
    with pytest.raises(MeasureError):
        worst_spacing(errors)


# duty_cycle and worst_duty

def test_duty_cycle_per_cycle():
    rises = [0.0, 100.0, 200.0, 300.0]
    falls = [-20.0, 45.0, 148.0, 251.0, 345.0]
    np.testing.assert_allclose(duty_cycle(rises, falls), [45.0, 48.0, 51.0])


def test_duty_cycle_swapped_edges_differ():
    rises = [0.0, 100.0, 200.0]
    falls = [40.0, 140.0, 240.0]
    np.testing.assert_allclose(duty_cycle(rises, falls), [40.0, 40.0])
    np.testing.assert_allclose(duty_cycle(falls, rises), [60.0, 60.0])


def test_duty_cycle_uneven_periods():
    np.testing.assert_allclose(duty_cycle([0.0, 100.0, 210.0], [50.0, 160.0]), [50.0, 100.0 * 60.0 / 110.0])


@pytest.mark.parametrize(
    "rises, falls, message",
    [
        ([0.0, 100.0, 200.0], [50.0, 120.0, 150.0], "2 edges"),
        ([0.0, 100.0, 200.0], [50.0], "0 edges"),
        ([0.0], [50.0], "at least 2"),
        ([0.0, 100.0], [], "empty"),
        ([100.0, 0.0], [50.0], "not increasing"),
        ([0.0, 100.0], [np.nan], "NaN"),
        ([0.0, 100.0], None, "missing"),
    ],
)
def test_duty_cycle_rejects_bad_input(rises, falls, message):
    with pytest.raises(MeasureError, match=message):
        duty_cycle(rises, falls)


@pytest.mark.parametrize(
    "duties, worst",
    [
        ([46.0, 51.0, 52.0], 46.0),
        ([51.0, 52.0, 46.0], 46.0),
        ([54.2, 49.0, 47.0], 54.2),
        ([49.0, 47.0, 54.2], 54.2),
        ([53.0, 46.8], 46.8),
        ([46.8, 53.3], 53.3),
    ],
)
def test_worst_duty_farthest_from_half(duties, worst):
    assert worst_duty(duties) == worst


@pytest.mark.parametrize("duties", [[], None, [50.0, np.inf]])
def test_worst_duty_rejects_bad_input(duties):
    with pytest.raises(MeasureError):
        worst_duty(duties)


# sample_bus

def step(time, at, vdd=0.7):
    return np.interp(time, [at - 1.0, at + 1.0], [0.0, vdd])


def test_sample_bus_lsb_first():
    time = np.arange(0.0, 101.0, 1.0)
    bits = [step(time, 20.0), step(time, 50.0), step(time, 80.0)]
    codes = sample_bus(time, bits, [10.0, 30.0, 60.0, 90.0, 100.0], 0.35)
    np.testing.assert_array_equal(codes, [0, 1, 3, 7, 7])
    assert codes.dtype.kind == "i"


def test_sample_bus_falling_bits():
    time = np.arange(0.0, 101.0, 1.0)
    bits = [0.7 - step(time, 40.0), np.zeros_like(time), step(time, 40.0)]
    np.testing.assert_array_equal(sample_bus(time, bits, [0.0, 39.5, 40.5, 70.0], 0.35), [1, 1, 4, 4])


@pytest.mark.parametrize(
    "case, message",
    [
        ("no bits", "list of bit vectors"),
        ("short bit", "points"),
        ("nan bit", "NaN"),
        ("late sample", "outside"),
        ("no samples", "empty"),
        ("nan sample", "NaN"),
    ],
)
def test_sample_bus_rejects_bad_input(case, message):
    time = np.arange(0.0, 11.0, 1.0)
    bits = [np.zeros(11), np.full(11, 0.7)]
    samples = [2.0, 5.0]
    if case == "no bits":
        bits = []
    elif case == "short bit":
        bits[1] = bits[1][:-1]
    elif case == "nan bit":
        bits[0][3] = np.nan
    elif case == "late sample":
        samples = [5.0, 10.5]
    elif case == "no samples":
        samples = []
    elif case == "nan sample":
        samples = [np.nan]
    with pytest.raises(MeasureError, match=message):
        sample_bus(time, bits, samples, 0.35)


# dither_lock

SLEW = [30, 26, 22, 18, 14]


def test_dither_lock_clean_dither():
    codes = SLEW + [10, 10, 11, 11] * 3 + [10]
    assert dither_lock(codes) == (True, (9, 17))
    assert dither_lock(codes, min_periods=1) == (True, (13, 17))
    assert dither_lock(codes, min_periods=3) == (False, None)


def test_dither_lock_downward_dither():
    codes = [0, 4, 8] + [12, 12, 11, 11] * 3
    assert dither_lock(codes) == (True, (5, 13))


def test_dither_lock_still_slewing():
    assert dither_lock([40, 36, 32, 28, 24, 20, 16, 12]) == (False, None)
    assert dither_lock([10, 10, 11, 11, 12, 12, 13, 13, 14, 14]) == (False, None)


def test_dither_lock_three_code_wander():
    assert dither_lock([10, 11, 12, 11, 10, 11, 12, 11, 10, 11, 12, 11, 10]) == (False, None)
    assert dither_lock([10, 10, 11, 11, 12, 12, 11, 11, 10, 10, 11, 11, 12, 12]) == (False, None)


def test_dither_lock_tail_too_short():
    assert dither_lock(SLEW + [10, 10, 11, 11, 10, 10, 11, 11]) == (False, None)
    assert dither_lock(SLEW + [10, 10, 11, 11, 10, 10, 11, 11, 10, 10]) == (False, None)
    assert dither_lock(SLEW + [10, 10, 11, 11, 10, 10, 11, 11, 10, 10, 11]) == (True, (7, 15))


def test_dither_lock_short_record():
    assert dither_lock([12]) == (False, None)
    assert dither_lock(np.array([12.0, 12.0, 12.0])) == (False, None)


@pytest.mark.parametrize(
    "codes, min_periods, message",
    [
        ([], 2, "empty"),
        (None, 2, "missing"),
        ([10, 11, np.nan], 2, "NaN"),
        ([10, 10.5, 11], 2, "whole"),
        ([10, 11, 10], 0, "min_periods"),
        ([10, 11, 10], 1.5, "min_periods"),
        ([10, 11, 10], True, "min_periods"),
    ],
)
def test_dither_lock_rejects_bad_input(codes, min_periods, message):
    with pytest.raises(MeasureError, match=message):
        dither_lock(codes, min_periods)


# static_phase_error

def test_static_phase_error_window():
    times = [1.0, 2.0, 3.0, 4.0, 5.0]
    errors = [10.0, 1.0, 2.0, 6.0, 20.0]
    assert static_phase_error(times, errors, 2.0, 5.0) == pytest.approx(3.0)
    assert static_phase_error(times, errors, 1.5, 3.5) == pytest.approx(1.5)
    assert static_phase_error(times, errors, 5.0, 6.0) == pytest.approx(20.0)


def test_static_phase_error_sign():
    assert static_phase_error([1.0, 2.0], [-0.4, -0.6], 0.0, 3.0) == pytest.approx(-0.5)


@pytest.mark.parametrize(
    "times, errors, t_start, t_stop, message",
    [
        ([1.0, 2.0], [0.1, 0.2], 2.5, 4.0, "no phase error"),
        ([1.0, 2.0], [0.1, 0.2], 2.0, 2.0, "empty window"),
        ([1.0, 2.0], [0.1, 0.2], 3.0, 1.0, "empty window"),
        ([1.0, 2.0], [0.1], 0.0, 3.0, "2 phase error times but 1"),
        ([], [], 0.0, 3.0, "empty"),
        ([1.0, 2.0], [0.1, np.nan], 0.0, 3.0, "NaN"),
        ([1.0, 2.0], [0.1, 0.2], np.nan, 3.0, "t_start"),
    ],
)
def test_static_phase_error_rejects_bad_input(times, errors, t_start, t_stop, message):
    with pytest.raises(MeasureError, match=message):
        static_phase_error(times, errors, t_start, t_stop)


# whole chain on a written waveform

def test_chain_from_wrdata(tmp_path):
    cell = PERIOD / 4 + 0.65 * PS
    time = np.arange(0.0, 8 * PERIOD, 1 * PS)
    names = ["time"] + [f"v(tap{tap})" for tap in range(5)]
    waves = [clock(time, 20 * PS + tap * cell, PERIOD, 0.47 * PERIOD, 24 * PS, 16 * PS) for tap in range(5)]
    path = write_wrdata(tmp_path / "taps.txt", names, [time] + waves)

    # measure the taps from the file
    loaded, vectors = load_wrdata(path, names[1:])
    rises = [crossings(loaded, vectors[name], 0.35, "rise") for name in names[1:]]
    falls = crossings(loaded, vectors["v(tap0)"], 0.35, "fall")
    np.testing.assert_allclose(rises[0][:3], 32 * PS + np.arange(3) * PERIOD, rtol=0, atol=1e-16)

    # check each figure
    times, errors = phase_errors(rises[0], rises[4], PERIOD)
    assert times.size == 7
    assert static_phase_error(times, errors, times[2], times[-1] + PS) == pytest.approx(2.6 * PS, abs=1e-16)
    spacing = spacing_errors(rises[:4], PERIOD)
    np.testing.assert_allclose(spacing / PS, np.tile([0.65, 0.65, 0.65, -1.95], (7, 1)), atol=1e-4)
    assert worst_spacing(spacing) == pytest.approx(-1.95 * PS, abs=1e-16)
    np.testing.assert_allclose(duty_cycle(rises[0], falls), 47.0, atol=1e-4)
    delays = edge_delays(rises[0], rises[1])
    np.testing.assert_allclose(delays, cell, rtol=0, atol=1e-16)


# residue_fit

def residue_line(d0, u, o, count=32):
    """Coarse delays whose step from c to c + 1 is u + o (1 - t(c))."""
    delays = [d0]
    for c in range(count - 1):
        delays.append(delays[-1] + u + o * (1 - trailing_ones(c)))
    return np.array(delays)


@pytest.mark.parametrize("value, ones", [(0, 0), (1, 1), (6, 0), (7, 3), (15, 4), (23, 3), (31, 5)])
def test_trailing_ones(value, ones):
    assert trailing_ones(value) == ones


@pytest.mark.parametrize("o", [0.8 * PS, -0.5 * PS])
def test_residue_fit_known_line(o):
    delays = residue_line(60 * PS, 7 * PS, o)
    assert delays[16] - delays[15] == pytest.approx(7 * PS - 3 * o)
    assert delays[9] - delays[8] == pytest.approx(7 * PS + o)
    fit = residue_fit(delays)
    assert fit["d0"] == pytest.approx(60 * PS, abs=1e-16)
    assert fit["u"] == pytest.approx(7 * PS, abs=1e-16)
    assert fit["o"] == pytest.approx(o, abs=1e-16)
    assert fit["rms"] < 1e-18


def test_residue_fit_tells_unit_from_residue():
    plain = residue_fit(residue_line(60 * PS, 7.8 * PS, 0.0))
    loaded = residue_fit(residue_line(60 * PS, 7 * PS, 0.8 * PS))
    assert plain["o"] == pytest.approx(0, abs=1e-16) and plain["u"] == pytest.approx(7.8 * PS)
    assert loaded["o"] == pytest.approx(0.8 * PS) and loaded["u"] == pytest.approx(7 * PS)


def test_residue_fit_least_squares_under_noise():
    delays = residue_line(60 * PS, 7 * PS, 0.8 * PS)
    noise = np.random.default_rng(7).normal(0, 0.05 * PS, delays.size)
    fit = residue_fit(delays + noise)
    assert fit["u"] == pytest.approx(7 * PS, abs=0.05 * PS)
    assert fit["o"] == pytest.approx(0.8 * PS, abs=0.1 * PS)
    assert 0.02 * PS < fit["rms"] < 0.1 * PS


@pytest.mark.parametrize("delays, message", [(None, "missing"), ([], "empty"), ([1e-12, 2e-12, 3e-12], "at least 4"),
                                             ([1e-12, np.nan, 3e-12, 4e-12], "NaN"), (["a", "b", "c", "d"], "not numbers")])
def test_residue_fit_rejects_bad_input(delays, message):
    with pytest.raises(MeasureError, match=message):
        residue_fit(delays)
