"""Detector sweep and decision table tests"""

import copy

import numpy as np
import pytest

from model import detector, regeneration
from model.measure import MeasureError

PS = 1e-12
PERIOD = 500 * PS
VDD = 0.7


def approx(value, **kwargs):
    """pytest.approx without its 1e-12 absolute floor, which is a picosecond here."""
    return pytest.approx(value, **{"rel": 1e-6, "abs": 1e-18, **kwargs})


# sweep plan

def test_first_plan_spans_the_period_in_order_and_alternates_near_zero():
    plan = detector.plan(PERIOD)
    skews = np.array(plan["skews"]) / PS
    assert plan["warmup"] == 3 and skews[:3] == approx([-225.0] * 3)
    assert skews[3:7] == approx([-225.0, -187.5, -125.0, -62.5])
    assert skews[-4:] == approx([62.5, 125.0, 187.5, 225.0])
    fine = skews[13:-4]
    assert fine[0] == approx(1.0) and fine[1] == approx(-1.0) and fine[-1] == 0.0
    assert len(fine) == 21
    assert plan["step"] == approx(0.1 * PS)


def test_fine_plan_centres_on_the_first_turn():
    plan = detector.plan(PERIOD, centre=0.4 * PS)
    fine = np.array(plan["skews"][plan["warmup"]:]) / PS
    assert fine[0] == approx(0.7) and fine[1] == approx(0.1) and fine[-1] == approx(0.4)
    assert len(fine) == 31 and plan["step"] == approx(0.02 * PS)
    slow = detector.plan(PERIOD, slow=True, centre=-1.0 * PS)
    assert np.array(slow["skews"][3:]).min() == approx(-1.5 * PS)
    first = np.array(detector.plan(PERIOD, slow=True)["skews"][7:-4]) / PS
    assert list(first[:2]) == [-8.0, 8.0] and first[2:].max() == approx(6.0) and len(first) == 33


# decisions from waveforms

def square(time, rises, width=0.5):
    """A clock with 10 ps ramps rising at each of rises and falling width periods later."""
    value = np.zeros_like(time)
    for at in rises:
        value += np.clip((time - at) / (10 * PS) + 0.5, 0, 1) - np.clip((time - at - width * PERIOD) / (10 * PS) + 0.5, 0, 1)
    return value * VDD


def detector_waves(skews, turn=0.1 * PS, delay=40 * PS, inverted=False):
    time = np.arange(0, (len(skews) + 2) * PERIOD, 0.5 * PS)
    refs = [PERIOD + k * PERIOD for k in range(len(skews))]
    clks = [ref + skew for ref, skew in zip(refs, skews)]
    late = np.zeros_like(time)
    for clk, skew in zip(clks, skews):
        decision = (skew > turn) != inverted
        late[time >= clk + delay] = VDD if decision else 0.0
    # clk is high for less than half a period, so a skew read at the falling edges is 50 ps off
    return time, square(time, refs), square(time, clks, 0.4), late


def test_decisions_known_answer():
    skews = [-200 * PS, -0.5 * PS, 0.5 * PS, 0.05 * PS, 0.15 * PS, 200 * PS]
    time, ref, clk, late = detector_waves(skews)
    rows = detector.decisions(time, ref, clk, late, PERIOD, VDD, skews, 1)
    assert [row[1] for row in rows] == [0, 1, 0, 1, 1]
    assert [row[0] / PS for row in rows] == approx([-0.5, 0.5, 0.05, 0.15, 200.0], abs=1e-3)
    # late moves only where the decision changes, 40 ps after the clk rise
    assert [row[2] / PS for row in rows] == approx([0.0, 40.0, 40.0, 40.0, 0.0], abs=0.6)
    assert [row[3] for row in rows] == skews[1:]


def test_decisions_see_an_inverted_detector():
    skews = [-200 * PS, -0.5 * PS, 0.5 * PS]
    time, ref, clk, late = detector_waves(skews, inverted=True)
    assert [row[1] for row in detector.decisions(time, ref, clk, late, PERIOD, VDD, skews, 0)] == [1, 1, 0]


def test_decisions_mark_a_level_near_mid_rail_undecided():
    skews = [-0.5 * PS, 0.5 * PS]
    time, ref, clk, late = detector_waves(skews)
    late[time > PERIOD * 2] = VDD / 2
    assert detector.decisions(time, ref, clk, late, PERIOD, VDD, skews, 0)[1][1] == -1


def test_decisions_fail_on_a_missing_edge_or_a_wrong_skew():
    skews = [-0.5 * PS, 0.5 * PS, 0.5 * PS]
    time, ref, clk, late = detector_waves(skews)
    with pytest.raises(MeasureError):
        detector.decisions(time, ref, clk, late, PERIOD, VDD, skews + [0.0], 0)
    with pytest.raises(MeasureError):
        detector.decisions(time, ref, clk, late, PERIOD, VDD, [-0.5 * PS, 0.5 * PS, 100 * PS], 0)


# figures of one sweep

def rows_of(points, settle=30 * PS):
    return [(skew * PS, late, settle, skew * PS) for skew, late in points]


def test_figures_take_the_turn_nearest_zero_with_its_sense():
    rows = rows_of([(-200, 1), (-0.3, 0), (-0.1, 0), (0.1, 1), (0.3, 1), (200, 1), (-220, 1)])
    found = detector.figures(rows, PERIOD)
    assert found["offset"] == approx(0.0)
    assert found["polarity"] == 1
    assert found["window"] == 0.0 and found["undecided"] == 0
    inverted = detector.figures(rows_of([(-0.3, 1), (-0.1, 1), (0.2, 0), (0.3, 0)]), PERIOD)
    assert inverted["offset"] == approx(0.05 * PS) and inverted["polarity"] == 0


def test_figures_of_a_stuck_detector_have_no_turn():
    found = detector.figures(rows_of([(-200, 1), (-0.1, 1), (0.1, 1), (200, 1)]), PERIOD)
    assert found["offset"] is None and found["polarity"] is None


def test_window_spans_the_points_that_settle_too_late():
    rows = rows_of([(-0.3, 0), (-0.1, 0), (0.1, 1), (0.3, 1)])
    rows.append((0.04 * PS, 1, 260 * PS, 0.04 * PS))
    rows.append((-0.06 * PS, -1, 20 * PS, -0.06 * PS))
    found = detector.figures(rows, PERIOD)
    assert found["undecided"] == 2
    assert found["window"] == approx(0.12 * PS)


def test_points_at_one_skew_merge_and_a_split_one_is_undecided():
    rows = rows_of([(-0.3, 0), (-0.1, 0), (-0.1, 0), (0.1, 1), (0.3, 1)])
    found = detector.figures(rows, PERIOD)
    assert found["skews"] == approx([-0.3 * PS, -0.1 * PS, 0.1 * PS, 0.3 * PS])
    split = detector.figures(rows + rows_of([(0.1, 0)]), PERIOD)
    assert 0.1 * PS not in split["skews"] and split["undecided"] == 1
    assert split["offset"] == approx(0.1 * PS) and split["window"] == approx(0.0)


def test_figures_fail_with_fewer_than_two_decided_points():
    with pytest.raises(MeasureError):
        detector.figures(rows_of([(0.1, 1)]), PERIOD)


# slew sensitivity

def test_sensitivity_known_answer_and_sign():
    sound = {"offset": -0.1 * PS, "polarity": 1}
    slow = {"offset": -1.2 * PS, "polarity": 1}
    gain, why = detector.sensitivity(sound, slow, (8 * PS, 8.2 * PS), (8 * PS, 10.7 * PS))
    assert why is None and gain == approx(1.1 / 2.5)
    gain, _ = detector.sensitivity(slow, sound, (8 * PS, 10.7 * PS), (8 * PS, 8.2 * PS))
    assert gain == approx(1.1 / 2.5)
    gain, _ = detector.sensitivity(sound, {"offset": 1.0 * PS, "polarity": 1}, (8 * PS, 8.2 * PS),
                                   (8 * PS, 10.7 * PS))
    assert gain == approx(-1.1 / 2.5)


@pytest.mark.parametrize("slow, slews", [
    ({"offset": None, "polarity": None}, (8 * PS, 10.7 * PS)),
    ({"offset": -1.2 * PS, "polarity": 0}, (8 * PS, 10.7 * PS)),
    ({"offset": -1.2 * PS, "polarity": 1}, (8 * PS, 8.4 * PS)),
])
def test_sensitivity_not_measured_gives_zero_and_a_reason(slow, slews):
    gain, why = detector.sensitivity({"offset": -0.1 * PS, "polarity": 1}, slow, (8 * PS, 8.2 * PS), slews)
    assert gain == 0.0 and why.startswith("not measured")


# reading the table

def test_ideal_detector_reads_late_from_its_offset_to_half_a_period():
    decision = detector.Decision(detector.ideal(0.5, 0.0, 500.0), np.random.default_rng(1))
    assert decision.late(0.6, 500.0) == 1
    assert decision.late(0.4, 500.0) == 0
    assert decision.late(249.0, 500.0) == 1
    assert decision.late(251.0, 500.0) == 0
    assert decision.late(-249.0, 500.0) == 0
    assert decision.late(500.6, 500.0) == 1
    assert decision.draws == 0


def test_far_points_scale_with_the_period_and_near_points_stay():
    decision = detector.Decision(detector.ideal(0.5, 0.0, 500.0), np.random.default_rng(1))
    assert decision.late(199.0, 400.0) == 1
    assert decision.late(201.0, 400.0) == 0
    assert decision.late(0.45, 400.0) == 0 and decision.late(0.55, 400.0) == 1


def test_inverted_and_stuck_tables_read_as_measured():
    inverted = detector.Decision(detector.ideal(0.5, 0.0, 500.0, inverted=True), np.random.default_rng(1))
    assert [inverted.late(e, 500.0) for e in (0.4, 0.6, 249.0, 251.0)] == [1, 0, 0, 1]
    table = detector.ideal(0.5, 0.0, 500.0)
    table["late"] = [1] * len(table["late"])
    table["offset_ps"] = table["polarity"] = None
    stuck = detector.Decision(table, np.random.default_rng(1))
    assert {stuck.late(e, 500.0) for e in np.linspace(-300, 300, 61)} == {1}


def test_window_draws_at_random_around_each_turn():
    table = detector.ideal(0.0, 1.0, 500.0)
    first = detector.Decision(table, np.random.default_rng(1))
    again = detector.Decision(table, np.random.default_rng(1))
    calls = [first.late(0.3, 500.0) for _ in range(64)]
    assert calls == [again.late(0.3, 500.0) for _ in range(64)]
    assert 10 < sum(calls) < 54 and first.draws == 64
    assert first.late(0.6, 500.0) == 1 and first.draws == 64
    first.late(250.2, 500.0)
    assert first.draws == 65


def test_threshold_sign_and_scale():
    table = detector.ideal(-0.06, 0.02, 500.0, slew_ps_per_ps=0.45)
    assert detector.threshold(table, 8 * PS, 10 * PS) == approx(-0.96 * PS)
    assert detector.threshold(table, 10 * PS, 8 * PS) == approx(0.84 * PS)
    for slews in ((0.0, 10 * PS), (8 * PS, "steep")):
        with pytest.raises(MeasureError):
            detector.threshold(table, *slews)
    table["offset_ps"] = None
    assert detector.threshold(table, 8 * PS, 10 * PS) is None


def test_describe_tells_sound_inverted_and_stuck():
    assert "as it should" in detector.describe(detector.ideal(0.1, 0.02, 500.0))
    assert "inverted" in detector.describe(detector.ideal(0.1, 0.02, 500.0, inverted=True))
    table = detector.ideal(0.1, 0.02, 500.0)
    table["late"] = [0] * len(table["late"])
    table["offset_ps"] = None
    assert "stuck at late = 0" in detector.describe(table)


@pytest.mark.parametrize("garble", [
    lambda t: t.pop("window_ps"),
    lambda t: t.pop("skew_ps"),
    lambda t: t["late"].pop(),
    lambda t: t["late"].__setitem__(0, 2),
    lambda t: t["skew_ps"].reverse(),
    lambda t: t["skew_ps"].__setitem__(0, -260.0),
    lambda t: t.__setitem__("window_ps", -0.1),
    lambda t: t.__setitem__("polarity", 2),
    lambda t: t.__setitem__("offset_ps", "early"),
    lambda t: t.__setitem__("period_ps", 0.0),
])
def test_check_rejects_a_garbled_table(garble):
    table = copy.deepcopy(detector.ideal(0.1, 0.02, 500.0))
    detector.check(table)
    garble(table)
    with pytest.raises(MeasureError):
        detector.check(table)


# a seed's sweep

def seed_file(path, centre, turn, inverted=False):
    plan_run = {"run": detector.seed_plan(PERIOD, centre)}
    time, ref, clk, late = detector_waves(plan_run["run"]["skews"], turn=turn, inverted=inverted)
    np.savetxt(path, np.column_stack([time, ref, clk, late]), header="time v(tap0) v(tap1) v(late_a)", comments="")
    return plan_run


def test_seed_plan_spans_the_offsets_around_the_turn():
    plan = detector.seed_plan(PERIOD, -0.07 * PS)
    fine = np.array(plan["skews"][plan["warmup"]:]) / PS
    assert len(fine) == 29 and plan["step"] == approx(0.2 * PS)
    assert fine.min() == approx(-2.87) and fine.max() == approx(2.73) and fine[-1] == approx(-0.07)


@pytest.mark.parametrize("centre, turn, found", [(0.0, 0.65 * PS, 0.7), (-0.07 * PS, -0.9 * PS, -0.97),
                                                 (0.3 * PS, 2.95 * PS, 3.0)])
def test_seed_turn_known_answer(tmp_path, centre, turn, found):
    print(f"a detector turning at {turn / PS:+.2f} ps, swept around {centre / PS:+.2f} ps in 0.2 ps steps")
    plan_run = seed_file(tmp_path / "sweep.txt", centre, turn)
    referred, swept, slews = detector.seed_turn(tmp_path / "sweep.txt", plan_run, PERIOD, VDD, 0.4)
    assert swept / PS == approx(found)
    assert slews[0] / PS == approx(6.0, rel=1e-3) and slews[1] / PS == approx(6.0, rel=1e-3)
    assert referred / PS == approx(found, abs=1e-3)


def test_seed_turn_fails_without_a_turn_inside_the_sweep(tmp_path):
    plan_run = seed_file(tmp_path / "sweep.txt", 0.0, 3.5 * PS)
    with pytest.raises(MeasureError, match="does not turn"):
        detector.seed_turn(tmp_path / "sweep.txt", plan_run, PERIOD, VDD, 0.4)


def test_seed_turn_fails_on_an_inverted_detector_or_a_missing_file(tmp_path):
    plan_run = seed_file(tmp_path / "sweep.txt", 0.0, 0.5 * PS, inverted=True)
    with pytest.raises(MeasureError, match="early"):
        detector.seed_turn(tmp_path / "sweep.txt", plan_run, PERIOD, VDD, 0.4)
    with pytest.raises(MeasureError, match="no such"):
        detector.seed_turn(tmp_path / "gone.txt", plan_run, PERIOD, VDD, 0.4)


# regeneration time constant

def settling_rows(tau, turn=-0.11 * PS, t0_rise=48 * PS, t0_fall=67 * PS, inverted=False, noise=0.0, seed=1):
    """One fine sweep's rows in run order around turn, late settling as a regenerating latch would."""
    rng = np.random.default_rng(seed)
    rows = []
    for skew in detector.plan(PERIOD, centre=turn + 0.013 * PS)["skews"][3:]:
        late = int((skew > turn) != inverted)
        start = t0_rise if late else t0_fall
        settle = start + tau * np.log(PS / abs(skew - turn)) + noise * rng.standard_normal()
        rows.append((skew, late, settle, skew))
    return rows


@pytest.mark.parametrize("tau", [4 * PS, 8 * PS])
def test_fit_recovers_tau_and_the_turn(tau):
    print(f"settling times of a latch with tau {tau / PS:g} ps")
    found = regeneration.fit(regeneration.transitions([settling_rows(tau)]), 1)
    assert found["tau"] == approx(tau, rel=0.01)
    assert found["t0_rise"] == approx(48 * PS, abs=0.1 * PS) and found["t0_fall"] == approx(67 * PS, abs=0.1 * PS)
    assert found["turn"] == approx(-0.11 * PS, abs=0.002 * PS)
    assert found["rms"] < 0.01 * PS and found["points"] >= 20


def test_fit_tells_tau_from_twice_tau_through_noise():
    low = regeneration.fit(regeneration.transitions([settling_rows(4 * PS, noise=0.3 * PS)]), 1)
    high = regeneration.fit(regeneration.transitions([settling_rows(8 * PS, noise=0.3 * PS, seed=2)]), 1)
    assert low["tau"] == approx(4 * PS, rel=0.1) and high["tau"] == approx(8 * PS, rel=0.1)
    assert 0.2 * PS < low["rms"] < 0.4 * PS and low["tau_error"] < 0.5 * PS


def test_fit_of_an_inverted_detector():
    rows = settling_rows(5 * PS, inverted=True)
    found = regeneration.fit(regeneration.transitions([rows]), 0)
    assert found["tau"] == approx(5 * PS, rel=0.01)
    # late rises below the turn here, and each sense keeps its own t0
    assert found["t0_rise"] == approx(48 * PS, abs=0.1 * PS) and found["t0_fall"] == approx(67 * PS, abs=0.1 * PS)
    with pytest.raises(MeasureError):
        regeneration.fit(regeneration.transitions([rows]), 1)


def test_window_is_the_range_settling_past_the_time_allowed():
    found = {"tau": 5 * PS, "t0_rise": 50 * PS, "t0_fall": 70 * PS}
    assert regeneration.window(found, 250 * PS) == approx(PS * (np.exp(-40) + np.exp(-36)))
    assert regeneration.window(found, 80 * PS) == approx(PS * (np.exp(-6) + np.exp(-2)))
    with pytest.raises(MeasureError):
        regeneration.window(found, 0.0)


def test_transitions_take_changed_decisions_only():
    rows = [(-0.3 * PS, 0, 0.0, 0.0), (0.2 * PS, 1, 60 * PS, 0.0), (0.3 * PS, 1, 0.0, 0.0),
            (-0.1 * PS, -1, 90 * PS, 0.0), (-0.2 * PS, 0, 70 * PS, 0.0), (0.1 * PS, 1, 62 * PS, 0.0)]
    points = regeneration.transitions([rows, rows[:2]])
    assert points == [(0.2 * PS, True, 60 * PS), (0.1 * PS, True, 62 * PS), (0.2 * PS, True, 60 * PS)]


@pytest.mark.parametrize("garble", [
    lambda points: points.__setitem__(3, (points[3][0], points[3][1], float("nan"))),
    lambda points: points.__setitem__(3, ("early", points[3][1], points[3][2])),
    lambda points: points.__setitem__(3, (points[3][0], points[3][1], -5 * PS)),
    lambda points: points.__setitem__(3, (points[3][0], 2, points[3][2])),
    lambda points: points.__setitem__(3, points[3][:2]),
])
def test_fit_fails_on_a_garbled_point(garble):
    points = regeneration.transitions([settling_rows(4 * PS)])
    regeneration.fit(points, 1)
    garble(points)
    with pytest.raises(MeasureError):
        regeneration.fit(points, 1)


def test_fit_fails_on_missing_points_or_no_regeneration():
    points = regeneration.transitions([settling_rows(4 * PS)])
    with pytest.raises(MeasureError, match="changed"):
        regeneration.fit([], 1)
    with pytest.raises(MeasureError, match="one side"):
        regeneration.fit([point for point in points if point[1]], 1)
    below = [point for point in points if not point[1]]
    with pytest.raises(MeasureError, match="need"):
        regeneration.fit(below + [point for point in points if point[1]][-2:], 1)
    with pytest.raises(MeasureError, match="does not grow"):
        regeneration.fit(regeneration.transitions([settling_rows(-4 * PS, t0_rise=80 * PS, t0_fall=99 * PS)]), 1)
    with pytest.raises(MeasureError):
        regeneration.fit(points, None)
    with pytest.raises(MeasureError):
        regeneration.transitions([[(0.1 * PS, 1)]] * 2 + [[(0.1 * PS, 1), (0.2 * PS, 0)]])


def test_settling_is_interpolated_between_time_points():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0]) * PS
    late = np.array([0.0, 0.0, 0.2, 0.6, 0.7, 0.7])
    # late last leaves the 0.07 V band between 30 and 40 ps, three tenths of the way
    assert detector._settling(time, late, 5 * PS, 45 * PS, 0.7, 0.07) == approx(28 * PS)
    assert detector._settling(time, np.full(6, 0.7), 5 * PS, 45 * PS, 0.7, 0.07) == 0.0


def sweep_pair(tau, stuck=False):
    rows = settling_rows(tau)
    if stuck:
        rows = [(skew, 1, 0.0, source) for skew, _, _, source in rows]
    return {"a": [rows], "b": [rows]}


def test_table_gives_the_fitted_window_and_logs_tau():
    slews = {"a": (8 * PS, 8 * PS), "b": (8 * PS, 10 * PS)}
    table, lines = detector.table_of(sweep_pair(20 * PS), slews, PERIOD)
    detector.check(table)
    assert table["regeneration"]["tau_ps"] == approx(20.0, rel=0.01)
    assert table["regeneration"]["allowed_ps"] == approx(250.0)
    expected = np.exp((48 - 250) / 20) + np.exp((67 - 250) / 20)
    assert table["window_ps"] == approx(expected, rel=0.02) and table["window_resolved"]
    assert any(f"tau {table['regeneration']['tau_ps']:.3f} ps" in line for line in lines)
    assert any(line.startswith("detector window") for line in lines)


def test_table_of_a_stuck_detector_has_no_fit_and_no_window():
    table, lines = detector.table_of(sweep_pair(4 * PS, stuck=True), {"a": (8 * PS, 8 * PS), "b": (8 * PS, 10 * PS)},
                                     PERIOD)
    assert table["regeneration"] is None and table["window_ps"] == 0.0 and not table["window_resolved"]
    assert any("no turn" in line for line in lines)
