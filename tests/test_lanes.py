"""Lane-end measurement tests"""

import numpy as np
import pytest

from model.lanes import (
    bracket_weight,
    cycle_duty,
    cycle_period,
    cycle_periods,
    cycle_rises,
    cycle_spacing,
    duty_split,
    flatten,
    interpolate,
    jitter_pp,
    lane_spacings,
    line_error,
    lock_fine,
    period_margin,
    read_offsets,
    ripple_extremes,
    ripple_phase,
    slew,
    union_pp,
    worst_signed,
)
from model.measure import MeasureError

pytestmark = pytest.mark.filterwarnings("error")

PS = 1e-12
PERIOD = 400 * PS


def line_taps(excess, cycles=4, start=50 * PS):
    """Rises of taps 0 to 4 for four equal cells whose line is one period plus excess."""
    cell = (PERIOD + excess) / 4
    anchors = start + np.arange(cycles) * PERIOD
    return [anchors + tap * cell for tap in range(5)]


def trapezoid(time, rise_at, fall_at, rise_time, fall_time, vdd=0.7):
    """One pulse whose edges cross vdd/2 at rise_at and fall_at."""
    points = [rise_at - rise_time / 2, rise_at + rise_time / 2, fall_at - fall_time / 2, fall_at + fall_time / 2]
    return np.interp(time, points, [0.0, vdd, vdd, 0.0])


# line_error

@pytest.mark.parametrize("excess", [2.6 * PS, -2.6 * PS, 0.0])
def test_line_error_reads_excess_with_sign(excess):
    taps = line_taps(excess)
    assert line_error(taps, taps[0][1], PERIOD) == pytest.approx(excess, abs=1e-16)


def test_line_error_follows_a_line_longer_than_a_period():
    taps = line_taps(0.2 * PERIOD)
    assert line_error(taps, taps[0][0], PERIOD) == pytest.approx(0.2 * PERIOD, abs=1e-16)


def test_line_error_fails_on_a_missing_tap_edge():
    taps = line_taps(0.0)
    taps[3] = taps[3][2:]
    with pytest.raises(MeasureError, match="tap 3"):
        line_error(taps, taps[0][0], PERIOD)


def test_line_error_needs_five_taps():
    with pytest.raises(MeasureError, match="five"):
        line_error(line_taps(0.0)[:4], 0.0, PERIOD)


# spacing

def test_spacing_of_a_long_line_lands_on_270_to_0():
    taps = line_taps(2.6 * PS)
    errors = cycle_spacing(taps[:4], taps[0][1] - 10 * PS, PERIOD)
    assert errors / PS == pytest.approx([0.65, 0.65, 0.65, -1.95], abs=1e-6)


def test_spacing_of_a_short_line_has_the_opposite_sign():
    taps = line_taps(-2.6 * PS)
    errors = cycle_spacing(taps[:4], taps[0][0], PERIOD)
    assert errors / PS == pytest.approx([-0.65, -0.65, -0.65, 1.95], abs=1e-6)


def test_spacing_takes_the_cycle_from_the_anchor():
    taps = line_taps(0.0)
    taps[2] = taps[2] + np.array([0, 0, 3 * PS, 0])
    errors = cycle_spacing(taps[:4], taps[0][2], PERIOD)
    assert errors / PS == pytest.approx([0, 3, -3, 0], abs=1e-6)
    rises = cycle_rises(taps[:4], taps[0][2], PERIOD)
    assert rises[-1] == pytest.approx(taps[0][3])


def test_spacing_fails_on_a_missing_phase():
    taps = line_taps(0.0)
    taps[2] = np.delete(taps[2], 1)
    with pytest.raises(MeasureError, match="phase 180"):
        cycle_spacing(taps[:4], taps[0][1], PERIOD)


def test_spacing_needs_four_phases():
    with pytest.raises(MeasureError, match="four"):
        cycle_spacing(line_taps(0.0)[:3], 0.0, PERIOD)


def test_spacing_refuses_nan_edges():
    taps = line_taps(0.0)
    taps[1] = taps[1].copy()
    taps[1][0] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        cycle_spacing(taps[:4], 0.0, PERIOD)


# spacing of the four lanes

SPINE = np.array([30.0, 35.5, 41.0, 47.25]) * PS


def lane_trains(excess):
    """Each lane's phase rises over four cycles, a line one period plus excess behind its own spine delay."""
    return [[delay + train for train in line_taps(excess)[:4]] for delay in SPINE]


def test_lane_spacings_of_a_long_line_land_on_270_to_0():
    print("a line 2.6 ps long: +0.65 ps on 0-90, 90-180 and 180-270, -1.95 ps on 270 to 0, in every lane")
    rises = [cycle_rises(lane, 50 * PS + PERIOD, PERIOD) for lane in lane_trains(2.6 * PS)]
    spacing = lane_spacings(rises, PERIOD)
    assert spacing.shape == (16,)
    assert spacing / PS == pytest.approx([0.65, 0.65, 0.65, -1.95] * 4, abs=1e-6)


def test_lane_spacings_of_a_short_line_have_the_opposite_sign():
    rises = [cycle_rises(lane, 50 * PS, PERIOD) for lane in lane_trains(-2.6 * PS)]
    assert lane_spacings(rises, PERIOD) / PS == pytest.approx([-0.65, -0.65, -0.65, 1.95] * 4, abs=1e-6)


def test_lane_spacings_keep_each_lane_in_its_place():
    print("phase 180 of lane 2 is 3 ps late, and lane 1's whole clock 5 ps late")
    lanes = lane_trains(0.0)
    lanes[2][2] = lanes[2][2] + 3 * PS
    lanes[1] = [train + 5 * PS for train in lanes[1]]
    rises = [cycle_rises(lane, 50 * PS + PERIOD, PERIOD) for lane in lanes]
    expected = [0.0] * 16
    expected[9], expected[10] = 3.0, -3.0
    assert lane_spacings(rises, PERIOD) / PS == pytest.approx(expected, abs=1e-6)


def test_lane_spacings_take_the_wrap_to_the_next_phase_0():
    print("cycle rises at 0, 101, 199 and 302 ps, and the next phase 0 at 401.5 ps after a long cycle")
    rises = [np.array([0.0, 101.0, 199.0, 302.0, 401.5]) * PS + lane * 7 * PS for lane in range(4)]
    assert lane_spacings(rises, PERIOD) / PS == pytest.approx([1.0, -2.0, 3.0, -0.5] * 4, abs=1e-6)


def garbled_lanes(garble):
    rises = [np.array([0.0, 100.0, 200.0, 300.0, 400.0]) * PS for _ in range(4)]
    return garble(rises)


@pytest.mark.parametrize("rises, period, message", [
    (garbled_lanes(lambda rises: rises[:3]), PERIOD, "four lanes"),
    (garbled_lanes(lambda rises: rises + rises[:1]), PERIOD, "four lanes"),
    (garbled_lanes(lambda rises: [rises[0][:4]] + rises[1:]), PERIOD, "lane 0"),
    (garbled_lanes(lambda rises: rises[:2] + [np.append(rises[2], 500 * PS)] + rises[3:]), PERIOD, "lane 2"),
    (garbled_lanes(lambda rises: rises[:1] + [rises[1][[0, 2, 1, 3, 4]]] + rises[2:]), PERIOD, "not increasing"),
    (garbled_lanes(lambda rises: rises[:3] + [np.where(np.arange(5) == 3, np.nan, rises[3])]), PERIOD, "NaN"),
    (garbled_lanes(lambda rises: rises[:3] + [None]), PERIOD, "missing"),
    (garbled_lanes(lambda rises: tuple(rises[:3])), PERIOD, "four lanes"),
    (None, PERIOD, "four lanes"),
    (garbled_lanes(lambda rises: rises), 0.0, "period"),
    (garbled_lanes(lambda rises: rises), None, "period"),
])
def test_lane_spacings_reject_missing_or_garbled_rises(rises, period, message):
    with pytest.raises(MeasureError, match=message):
        lane_spacings(rises, period)


# duty and slew

def test_duty_is_high_time_over_period():
    falls = np.array([50, 242, 450]) * PS
    assert cycle_duty(50 * PS, falls, PERIOD) == pytest.approx(48.0)
    assert cycle_duty(50 * PS, np.array([262]) * PS, PERIOD) == pytest.approx(53.0)


def test_duty_fails_without_a_fall_in_the_period():
    with pytest.raises(MeasureError, match="falls"):
        cycle_duty(50 * PS, np.array([500]) * PS, PERIOD)
    with pytest.raises(MeasureError, match="missing"):
        cycle_duty(50 * PS, None, PERIOD)


def test_slew_tells_rise_from_fall():
    time = np.linspace(0, PERIOD, 4001)
    wave = trapezoid(time, 100 * PS, 300 * PS, 20 * PS, 30 * PS)
    assert slew(time, wave, 0.7, "rise", 0.0, 200 * PS) == pytest.approx(12 * PS, rel=1e-3)
    assert slew(time, wave, 0.7, "fall", 200 * PS, PERIOD) == pytest.approx(18 * PS, rel=1e-3)


def test_slew_fails_without_an_edge():
    time = np.linspace(0, PERIOD, 401)
    wave = trapezoid(time, 100 * PS, 300 * PS, 20 * PS, 30 * PS)
    with pytest.raises(MeasureError):
        slew(time, wave, 0.7, "rise", 150 * PS, PERIOD)
    with pytest.raises(MeasureError):
        slew(time, wave, 0.7, "up", 0.0, PERIOD)


# lock point

def test_bracket_weight_in_both_orders():
    assert bracket_weight(-1 * PS, 3 * PS) == pytest.approx(0.25)
    assert bracket_weight(3 * PS, -1 * PS) == pytest.approx(0.75)
    assert bracket_weight(0.0, 2 * PS) == pytest.approx(0.0)


def test_bracket_weight_refuses_codes_on_one_side():
    with pytest.raises(MeasureError, match="same sign"):
        bracket_weight(1 * PS, 3 * PS)
    with pytest.raises(MeasureError, match="same sign"):
        bracket_weight(-3 * PS, -1 * PS)
    with pytest.raises(MeasureError, match="equal"):
        bracket_weight(0.0, 0.0)
    with pytest.raises(MeasureError, match="not a number"):
        bracket_weight("late", 1 * PS)


def test_interpolate_weighs_the_second_code():
    values = interpolate([0.0, 10.0], [4.0, 20.0], 0.25)
    assert values == pytest.approx([1.0, 12.5])


def test_interpolate_refuses_bad_inputs():
    with pytest.raises(MeasureError, match="outside"):
        interpolate([0.0], [1.0], 1.5)
    with pytest.raises(MeasureError, match="values"):
        interpolate([0.0, 1.0], [1.0], 0.5)
    with pytest.raises(MeasureError, match="NaN"):
        interpolate([np.nan], [1.0], 0.5)


def test_lock_fine_interpolates_and_extrapolates():
    fine, slope = lock_fine(40, -8 * PS, 88, 4 * PS)
    assert fine == pytest.approx(72.0)
    assert slope == pytest.approx(0.25 * PS)
    fine, _ = lock_fine(40, -20 * PS, 88, -8 * PS)
    assert fine == pytest.approx(120.0)


def test_lock_fine_refuses_a_line_that_shortens():
    with pytest.raises(MeasureError, match="lengthen"):
        lock_fine(40, 4 * PS, 88, -8 * PS)
    with pytest.raises(MeasureError, match="equal"):
        lock_fine(64, 0.0, 64, 1 * PS)


# worst

def test_worst_signed_in_both_orders():
    assert worst_signed([1.0, -3.0, 2.0]) == -3.0
    assert worst_signed([-1.0, 3.0, -2.0]) == 3.0
    assert worst_signed([48.0, 53.5], 50.0) == 53.5
    assert worst_signed([53.5, 48.0], 50.0) == 53.5
    assert worst_signed([46.0, 52.0], 50.0) == 46.0


def test_worst_signed_refuses_empty_or_nan():
    with pytest.raises(MeasureError, match="empty"):
        worst_signed([])
    with pytest.raises(MeasureError, match="NaN"):
        worst_signed([1.0, np.nan])


# jitter

def test_jitter_is_peak_to_peak_of_the_lag():
    inputs = np.arange(50) * PERIOD
    wobble = 3 * PS * np.sin(2 * np.pi * np.arange(50) / 50)
    spread, lags = jitter_pp(inputs, inputs + 100 * PS + wobble, PERIOD)
    assert spread == pytest.approx(np.ptp(wobble), rel=1e-6)
    assert np.mean(lags) == pytest.approx(100 * PS, abs=1e-15)


def test_jitter_follows_a_lag_longer_than_a_period():
    inputs = np.arange(50) * PERIOD
    wobble = np.where(np.arange(50) % 2, 2 * PS, -2 * PS)
    spread, lags = jitter_pp(inputs, inputs + 1.05 * PERIOD + wobble, PERIOD)
    assert spread == pytest.approx(4 * PS, rel=1e-6)
    assert lags.size == 49
    assert np.mean(lags) == pytest.approx(0.05 * PERIOD, abs=0.1 * PS)


def test_jitter_refuses_a_wrong_period_or_missing_edges():
    inputs = np.arange(20) * PERIOD
    with pytest.raises(MeasureError, match="period"):
        jitter_pp(inputs, inputs + 100 * PS, PERIOD / 2)
    with pytest.raises(MeasureError, match="lag"):
        jitter_pp(inputs, np.concatenate([inputs[:5] + 100 * PS, inputs[5:] + 300 * PS]), PERIOD)
    with pytest.raises(MeasureError, match="missing"):
        jitter_pp(inputs, None, PERIOD)
    with pytest.raises(MeasureError, match="output edges"):
        jitter_pp(inputs, inputs[:1] + 100 * PS, PERIOD)


def test_union_is_peak_to_peak_over_both_runs_in_either_order():
    print("lags 100..101 ps and 98.5..100.5 ps: 2.5 ps over both, either order")
    first = np.array([100.0, 101.0, 100.5]) * PS
    second = np.array([98.5, 100.5, 99.0]) * PS
    assert union_pp([first, second], PERIOD) == pytest.approx(2.5 * PS, rel=1e-9)
    assert union_pp([second, first], PERIOD) == pytest.approx(2.5 * PS, rel=1e-9)
    assert union_pp([first], PERIOD) == pytest.approx(1.0 * PS, rel=1e-9)


def test_union_moves_a_run_paired_one_period_off():
    print("lags near 399 ps in one run and near -1 ps in the other: the same edges, 3 ps apart")
    first = np.array([398.0, 399.0]) * PS
    second = np.array([-1.0, 1.0]) * PS
    assert union_pp([first, second], PERIOD) == pytest.approx(3.0 * PS, rel=1e-9)
    assert union_pp([second, first], PERIOD) == pytest.approx(3.0 * PS, rel=1e-9)


def test_union_refuses_no_runs_or_lags_half_a_period_apart():
    with pytest.raises(MeasureError, match="no runs"):
        union_pp([], PERIOD)
    with pytest.raises(MeasureError, match="no runs"):
        union_pp(None, PERIOD)
    with pytest.raises(MeasureError, match="empty"):
        union_pp([np.array([100 * PS]), np.array([])], PERIOD)
    with pytest.raises(MeasureError, match="half a period"):
        union_pp([np.array([100 * PS, 101 * PS]), np.array([100 * PS, 320 * PS])], PERIOD)
    with pytest.raises(MeasureError, match="period"):
        union_pp([np.array([100 * PS])], 0.0)


def test_ripple_phase_puts_the_extreme_at_the_moment():
    print("50 MHz: trough at 1.2 ns is -111.6 deg, crest at 1.7 ns is +59.4 deg")
    assert ripple_phase(50e6, 1.2e-9, "trough") == pytest.approx(-111.6)
    assert ripple_phase(50e6, 1.7e-9, "crest") == pytest.approx(59.4)
    for moment, extreme, level in [(1.2e-9, "trough", -1.0), (1.7e-9, "crest", 1.0), (13e-9, "crest", 1.0)]:
        phase = ripple_phase(50e6, moment, extreme)
        assert -180.0 <= phase < 180.0
        assert np.sin(2 * np.pi * 50e6 * moment + np.radians(phase)) == pytest.approx(level, abs=1e-12)
    with pytest.raises(MeasureError, match="extreme"):
        ripple_phase(50e6, 1e-9, "peak")
    with pytest.raises(MeasureError, match="frequency"):
        ripple_phase(-50e6, 1e-9, "crest")


def test_ripple_extremes_in_either_order():
    print("trough at 1.2 ns: crest at 11.2 ns; crest at 1.7 ns: trough at 11.7 ns")
    troughs, crests = ripple_extremes(50e6, ripple_phase(50e6, 1.2e-9, "trough"), 1.2e-9, 12.2e-9)
    assert troughs == pytest.approx([1.2e-9], abs=1e-15)
    assert crests == pytest.approx([11.2e-9], abs=1e-15)
    troughs, crests = ripple_extremes(50e6, ripple_phase(50e6, 1.7e-9, "crest"), 1.2e-9, 12.2e-9)
    assert troughs == pytest.approx([11.7e-9], abs=1e-15)
    assert crests == pytest.approx([1.7e-9], abs=1e-15)

    print("a short window holds only its own extreme, and the stop is left out")
    troughs, crests = ripple_extremes(50e6, ripple_phase(50e6, 1.7e-9, "crest"), 1.2e-9, 2.7e-9)
    assert troughs.size == 0 and crests == pytest.approx([1.7e-9], abs=1e-15)
    troughs, crests = ripple_extremes(50e6, 0.0, 0.0, 15e-9)
    assert troughs.size == 0 and crests == pytest.approx([5e-9], abs=1e-15)
    troughs, crests = ripple_extremes(50e6, 0.0, 0.0, 45e-9)
    assert troughs == pytest.approx([15e-9, 35e-9], abs=1e-15)
    assert crests == pytest.approx([5e-9, 25e-9], abs=1e-15)


def test_ripple_extremes_refuse_a_garbled_window():
    with pytest.raises(MeasureError, match="not after"):
        ripple_extremes(50e6, 0.0, 2e-9, 1e-9)
    with pytest.raises(MeasureError, match="frequency"):
        ripple_extremes(0.0, 0.0, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="not a number"):
        ripple_extremes(50e6, None, 0.0, 1e-9)


# lock point at the detector's turn

def test_bracket_weight_finds_a_nonzero_target_in_both_orders():
    print("line errors -3 and +5 ps, detector turns at +1 ps: weight 0.5, and 0.5 the other way round")
    assert bracket_weight(-3 * PS, 5 * PS, 1 * PS) == pytest.approx(0.5)
    assert bracket_weight(5 * PS, -3 * PS, 1 * PS) == pytest.approx(0.5)
    print("line errors -2 and +6 ps, turn at -1 ps: weight 0.125 one way, 0.875 the other")
    assert bracket_weight(-2 * PS, 6 * PS, -1 * PS) == pytest.approx(0.125)
    assert bracket_weight(6 * PS, -2 * PS, -1 * PS) == pytest.approx(0.875)


def test_bracket_weight_moves_the_figures_to_the_target():
    weight = bracket_weight(-2 * PS, 6 * PS, -1 * PS)
    spacing = interpolate(np.array([0.5, -1.5]) * PS, np.array([-1.5, 4.5]) * PS, weight)
    assert spacing / PS == pytest.approx([0.25, -0.75], abs=1e-9)


def test_bracket_weight_refuses_a_target_outside_the_codes():
    with pytest.raises(MeasureError, match="same side"):
        bracket_weight(-2 * PS, 1 * PS, 1.5 * PS)
    with pytest.raises(MeasureError, match="same side"):
        bracket_weight(1 * PS, -2 * PS, -2.5 * PS)
    with pytest.raises(MeasureError, match="not a number"):
        bracket_weight(-2 * PS, 1 * PS, "turn")


# tap 0 period

def test_cycle_period_reads_a_short_cycle():
    print("tap 0 rises at 50 and 449.97 ps: 30 fs short, inside 50 fs")
    rises = np.array([50.0, 449.97, 850.0]) * PS
    assert cycle_period(rises, 50 * PS, PERIOD) / PS == pytest.approx(-0.03, abs=1e-9)
    assert cycle_period(rises, 449.97 * PS, PERIOD) / PS == pytest.approx(0.03, abs=1e-9)


def test_cycle_period_fails_beyond_its_limit_either_way():
    with pytest.raises(MeasureError, match="-0.060 ps off"):
        cycle_period(np.array([50.0, 449.94]) * PS, 50 * PS, PERIOD)
    with pytest.raises(MeasureError, match=r"\+0.060 ps off"):
        cycle_period(np.array([50.0, 450.06]) * PS, 50 * PS, PERIOD)
    assert cycle_period(np.array([50.0, 450.06]) * PS, 50 * PS, PERIOD, limit=0.1 * PS) / PS == pytest.approx(0.06)


def test_cycle_period_fails_without_the_edges():
    with pytest.raises(MeasureError, match="rises again"):
        cycle_period(np.array([50.0]) * PS, 50 * PS, PERIOD)
    with pytest.raises(MeasureError, match="tap 0 rises"):
        cycle_period(np.array([60.0, 460.0]) * PS, 50 * PS, PERIOD)
    with pytest.raises(MeasureError, match="missing"):
        cycle_period(None, 50 * PS, PERIOD)


def test_cycle_periods_reads_every_cycle_in_the_window():
    print("tap 0 rises 30 fs short, then 20 fs long, then on time; the window holds the first two")
    rises = np.array([50.0, 449.97, 849.99, 1249.99]) * PS
    errors = cycle_periods(rises, 40 * PS, 800 * PS, PERIOD)
    assert errors / PS == pytest.approx([-0.03, 0.02], abs=1e-9)
    assert cycle_periods(rises, 449.97 * PS, 1249.99 * PS, PERIOD) / PS == pytest.approx([0.02, 0.0], abs=1e-9)


def test_cycle_periods_fails_on_an_empty_window_or_a_missing_edge():
    rises = np.array([50.0, 450.0, 850.0]) * PS
    with pytest.raises(MeasureError, match="none from"):
        cycle_periods(rises, 900 * PS, 1200 * PS, PERIOD)
    with pytest.raises(MeasureError, match="rises again"):
        cycle_periods(rises, 800 * PS, 900 * PS, PERIOD)
    with pytest.raises(MeasureError, match="not increasing"):
        cycle_periods(rises[::-1], 0.0, 900 * PS, PERIOD)


def test_period_margin_takes_the_largest_error_in_both_orders():
    print("errors of -42 and +8 fs against 50 fs leave 8 fs")
    assert period_margin([-42e-15, 8e-15]) == pytest.approx(8e-15, abs=1e-21)
    assert period_margin([8e-15, -42e-15]) == pytest.approx(8e-15, abs=1e-21)
    assert period_margin([30e-15], limit=20e-15) == pytest.approx(-10e-15, abs=1e-21)


def test_period_margin_refuses_missing_or_garbled_errors():
    with pytest.raises(MeasureError, match="missing"):
        period_margin(None)
    with pytest.raises(MeasureError, match="empty"):
        period_margin([])
    with pytest.raises(MeasureError, match="NaN"):
        period_margin([1e-15, float("nan")])


# duty split

def test_duty_split_separates_the_systematic_part():
    print("worst lane end at 46.8 %, 48.9 % without mismatch: -3.2 = -1.1 systematic - 2.1 random")
    duty = [49.0, 46.8, 51.0, 50.5]
    nominal = [49.5, 48.9, 49.2, 49.6]
    index, total, systematic, random = duty_split(duty, nominal)
    assert index == 1
    assert (total, systematic, random) == pytest.approx((-3.2, -1.1, -2.1))


def test_duty_split_in_both_orders():
    index, total, systematic, random = duty_split([46.8, 53.5], [48.9, 50.4])
    assert (index, total, systematic, random) == (1, pytest.approx(3.5), pytest.approx(0.4), pytest.approx(3.1))
    index, total, systematic, random = duty_split([53.5, 46.8], [50.4, 48.9])
    assert (index, total, systematic, random) == (0, pytest.approx(3.5), pytest.approx(0.4), pytest.approx(3.1))


def test_duty_split_refuses_unequal_or_garbled_inputs():
    with pytest.raises(MeasureError, match="without mismatch"):
        duty_split([49.0, 50.0], [49.0])
    with pytest.raises(MeasureError, match="NaN"):
        duty_split([49.0, np.nan], [49.0, 49.5])
    with pytest.raises(MeasureError, match="missing"):
        duty_split([49.0], None)


# offset read-back

READBACK = """Note: Simulation executed from .control section
@n.xcore.xpd0.nina[delvtrand] = -3.0350000000e-02
@n.xcore.xpd0.ninb[delvtrand] = 2.4080000000e-02
@n.xcore.xrx.xf.np1[delvtrand] = -0.0000000000e+00
"""
NAMES = ["xcore.xpd0.nina", "xcore.xpd0.ninb", "xcore.xrx.xf.np1"]


def test_read_offsets_parses_every_device():
    offsets = read_offsets(READBACK, NAMES)
    assert offsets == {"xcore.xpd0.nina": pytest.approx(-0.03035), "xcore.xpd0.ninb": pytest.approx(0.02408),
                       "xcore.xrx.xf.np1": 0.0}


@pytest.mark.parametrize("text, message", [
    (READBACK.replace("@n.xcore.xpd0.ninb[delvtrand] = 2.4080000000e-02\n", ""), "no delvtrand printed"),
    (READBACK.replace("2.4080000000e-02", "2.4O8e-02"), "reads"),
    (READBACK.replace("2.4080000000e-02", ""), "reads"),
    (READBACK.replace("2.4080000000e-02", "nan"), "nan"),
    ("", "no delvtrand printed"),
    (None, "no delvtrand printed"),
])
def test_read_offsets_fails_on_a_missing_or_garbled_value(text, message):
    with pytest.raises(MeasureError, match=message):
        read_offsets(text, NAMES)


def test_read_offsets_fails_when_all_are_zero():
    text = READBACK.replace("-3.0350000000e-02", "0.0000000000e+00").replace("2.4080000000e-02", "0.0e+00")
    with pytest.raises(MeasureError, match="zero"):
        read_offsets(text, NAMES)
    with pytest.raises(MeasureError, match="no devices"):
        read_offsets(READBACK, [])


# subcircuit expansion

NETLIST = """* cells
.subckt inv a y vdd vss
Np1 y a vdd vdd pmos_rvt nfin=1 l=20n delvtrand={offset(1, 20)} ; pull-up
Nn1 y a vss vss nmos_rvt nfin=1 l=20n
+ delvtrand={offset(1, 20)}
.ends inv
.subckt buf a y vdd vss
Xi1 a mid vdd vss inv
Xi2 mid y vdd vss inv
Cw_mid mid vss {0.15f}
.ends buf
.subckt top a y vdd vss
Xb a y vdd vss buf
Rz a z 10
.ends top
"""


def test_flatten_expands_nested_instances():
    flat, ports = flatten(NETLIST, "top")
    assert flat["devices"] == ["xb.xi1.np1", "xb.xi1.nn1", "xb.xi2.np1", "xb.xi2.nn1"]
    assert flat["nets"] == ["xb.mid", "z"]
    assert ports == {"a", "y", "vdd", "vss", "0"}


def test_flatten_fails_on_an_unknown_subcircuit():
    with pytest.raises(MeasureError, match="no subcircuit nokit"):
        flatten(NETLIST, "nokit")
    with pytest.raises(MeasureError, match="no subcircuit gone"):
        flatten(NETLIST.replace("Xb a y vdd vss buf", "Xb a y vdd vss gone"), "top")
