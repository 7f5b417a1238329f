"""Edge model tests"""

import copy
import json

import numpy as np
import pytest

from model.detector import ideal
from model.measure import MeasureError
from model.edge import (DECISION_EDGE, LOAD_EDGE, Detector, EdgeModel, boundary_step, load_tables, parse_tables,
                        window_errors)

FINE_CODES = list(range(0, 125, 4)) + [127]


def table_data():
    """Cells of 90 + 2c ps at fine 64, 0.25 ps a fine code at coarse 4 and 0.5 ps at coarse 8."""
    return {
        "generator": "tests/test_edge.py, hand-made",
        "corner": "tt", "vdd": 0.70, "temp": 25.0, "fclk_hz": 2.5e9,
        "coarse": {"fine": 64, "codes": list(range(32)),
                   "rise_ps": [90.0 + 2 * code for code in range(32)],
                   "fall_ps": [91.0 + 2 * code for code in range(32)]},
        "fine": [{"coarse": coarse, "codes": FINE_CODES,
                  "rise_ps": [80.0 + slope * code for code in FINE_CODES],
                  "fall_ps": [81.0 + slope * code for code in FINE_CODES]}
                 for coarse, slope in ((4, 0.25), (8, 0.5))],
        "detector": ideal(0.0, 0.0, 400.0),
        "slew_offset_ps": 0.0,
        "supply_pct_per_pct": 1.3,
        "retime_ps": 36.5,
    }


@pytest.fixture
def tables():
    return parse_tables(table_data())


def test_cell_delay_known_answer(tables):
    print("coarse table at fine 64, fine table of the nearest coarse code")
    assert tables.cell_delay(5, 64) == pytest.approx(100.0)
    assert tables.cell_delay(5, 68) == pytest.approx(101.0)
    assert tables.cell_delay(5, 66) == pytest.approx(100.5)
    assert tables.cell_delay(7, 60) == pytest.approx(104.0 - 2.0)
    assert tables.cell_delay(6, 60) == pytest.approx(102.0 - 1.0)
    assert tables.cell_delay(5, 127, "fall") == pytest.approx(101.0 + 63 * 0.25)


def test_line_error_and_decision(tables):
    print("four cells of 100 ps against a 400 ps period")
    model = EdgeModel(tables, 2.5e9, coarse=5, fine=64)
    edge = model.reference_edge(0.0)
    assert edge.error_ps == pytest.approx(0.0)
    model = EdgeModel(tables, 2.5e9, coarse=5, fine=68)
    edge = model.reference_edge(0.0)
    assert edge.error_ps == pytest.approx(4.0)
    assert edge.late == 1
    model = EdgeModel(tables, 2.5e9, coarse=5, fine=60)
    edge = model.reference_edge(0.0)
    assert edge.error_ps == pytest.approx(-4.0)
    assert edge.late == 0


def test_code_reaches_the_line_after_the_load_edge(tables):
    print("a new code issued at the logic edge reaches every cell from the edge after the load")
    model = EdgeModel(tables, 2.5e9, coarse=5, fine=64)
    edges, late = model.logic_cycle(0.0, 5, 68)
    errors = [edge.error_ps for edge in edges]
    assert errors[:LOAD_EDGE + 1] == pytest.approx([0.0] * (LOAD_EDGE + 1))
    assert errors[LOAD_EDGE + 1:] == pytest.approx([4.0] * (len(edges) - LOAD_EDGE - 1))
    assert edges[LOAD_EDGE + 1].codes == [(5, 68)] * 4
    assert late == edges[DECISION_EDGE].late == 1
    assert model.window_misses == 0


def test_supply_and_scale(tables):
    print("5 % low supply makes the line 6.5 % slower")
    model = EdgeModel(tables, 2.5e9, coarse=5, fine=64)
    model.supply_pct = -5.0
    assert model.reference_edge(0.0).error_ps == pytest.approx(400.0 * 0.065)
    model.supply_pct = 0.0
    model.scale = 0.5
    assert model.reference_edge(400.0).error_ps == pytest.approx(-200.0)


def test_detector_offsets_and_half_period(tables):
    print("late when e + slew offset > offset, and below half a period")
    data = table_data()
    data["detector"] = ideal(0.5, 0.0, 400.0)
    data["slew_offset_ps"] = 0.3
    detector = Detector(parse_tables(data), seed=1)
    assert detector.late(0.3, 400.0) == 1
    assert detector.late(0.1, 400.0) == 0
    data["slew_offset_ps"] = -0.3
    detector = Detector(parse_tables(data), seed=1)
    assert detector.late(0.7, 400.0) == 0
    assert detector.late(0.9, 400.0) == 1
    assert detector.late(-250.0, 400.0) == 1
    assert detector.late(-150.0, 400.0) == 0


def test_metastable_draws_repeat_under_one_seed():
    print("decisions inside the window repeat under one seed and differ under another")
    data = table_data()
    data["detector"] = ideal(0.0, 1.0, 400.0)
    tables = parse_tables(data)
    first = Detector(tables, 1)
    again = Detector(tables, 1)
    other = Detector(tables, 2)
    one = [first.late(0.1, 400.0) for _ in range(64)]
    assert one == [again.late(0.1, 400.0) for _ in range(64)]
    assert one != [other.late(0.1, 400.0) for _ in range(64)]
    assert 10 < sum(one) < 54
    assert first.draws == 64
    assert first.late(0.6, 400.0) == 1 and first.draws == 64


def test_window_errors_known_answer():
    print("mean over the tap 4 rises of the sixth to the thirteenth reference edge, long or short line")
    errors = np.arange(1, 30, dtype=float)
    for line in (3.0, -3.0):
        tap4 = np.arange(1, 30) * 100.0 + line
        means = window_errors([0.0, 800.0, 1700.0], tap4, errors, [100.0] * 3)
        assert means[0] == pytest.approx(np.mean(np.arange(6, 14)))
        assert means[1] == pytest.approx(np.mean(np.arange(14, 22)))
        assert means[2] is None


@pytest.mark.parametrize("garble", [
    lambda data: data.pop("retime_ps"),
    lambda data: data["detector"].pop("window_ps"),
    lambda data: data["coarse"]["rise_ps"].pop(),
    lambda data: data["coarse"].__setitem__("codes", list(range(31)) + [30]),
    lambda data: data["fine"][0]["codes"].__setitem__(3, 4),
    lambda data: data["fine"][1]["fall_ps"].__setitem__(5, 0.0),
    lambda data: data["coarse"]["fall_ps"].__setitem__(2, -1.0),
    lambda data: data["coarse"]["rise_ps"].__setitem__(2, "fast"),
    lambda data: data.__setitem__("fine", []),
    lambda data: data["fine"][0]["rise_ps"].pop(),
    lambda data: data["detector"].__setitem__("window_ps", -0.5),
])
def test_garbled_table_fails(garble):
    data = copy.deepcopy(table_data())
    garble(data)
    with pytest.raises(ValueError):
        parse_tables(data)


def test_unreadable_table_fails(tmp_path):
    print("missing file, text that is not JSON")
    with pytest.raises(ValueError):
        load_tables(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(table_data())[:-20])
    with pytest.raises(ValueError):
        load_tables(broken)
    whole = tmp_path / "whole.json"
    whole.write_text(json.dumps(table_data()))
    assert load_tables(whole).corner == "tt"


def test_boundary_step_known_answer(tables):
    print("a 2 ps coarse step over 0.25 ps a code is 8 codes, over 0.5 ps a code 4")
    assert boundary_step(tables, 5, 64) == pytest.approx(8.0)
    assert boundary_step(tables, 5, 100) == pytest.approx(8.0)
    assert boundary_step(tables, 6, 64) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        boundary_step(tables, 31, 64)


# unequal rise and fall tables

def skewed_data():
    """Rising edges as in table_data, falling ones 95 + 3c ps at fine 64, and fine slopes that differ by edge.

    A fine code moves the falling edge 0.5 ps at coarse 4 and 0.125 ps at coarse 8, against 0.25 and 0.5 ps
    for the rising edge.
    """
    data = table_data()
    data["coarse"]["fall_ps"] = [95.0 + 3 * code for code in range(32)]
    for entry, (rise, fall) in zip(data["fine"], ((0.25, 0.5), (0.5, 0.125))):
        entry["rise_ps"] = [80.0 + rise * code for code in FINE_CODES]
        entry["fall_ps"] = [83.0 + fall * code for code in FINE_CODES]
    return data


@pytest.fixture
def skewed():
    return parse_tables(skewed_data())


def test_rise_and_fall_delays_from_their_own_tables(skewed):
    print("coarse 5: rise 100 ps and 0.25 ps a code, fall 110 ps and 0.5 ps a code")
    assert skewed.cell_delay(5, 64, "rise") == pytest.approx(100.0)
    assert skewed.cell_delay(5, 64, "fall") == pytest.approx(110.0)
    assert skewed.cell_delay(5, 72, "rise") == pytest.approx(102.0)
    assert skewed.cell_delay(5, 72, "fall") == pytest.approx(114.0)
    assert skewed.cell_delay(7, 56, "rise") == pytest.approx(104.0 - 4.0)
    assert skewed.cell_delay(7, 56, "fall") == pytest.approx(116.0 - 1.0)


def test_each_cell_takes_its_code_after_its_own_falling_edge(skewed):
    print("tap 0 falls at 1800 ps in the fifth period, and each cell's output 110 ps after its input")
    model = EdgeModel(skewed, 2.5e9, coarse=5, fine=64)
    edges, _ = model.logic_cycle(0.0, 5, 72)
    taken = [cell.history[-1] for cell in model.cells]
    assert [time for time, *_ in taken] == pytest.approx([1800.0 + 110.0 * cell + 36.5 for cell in range(1, 5)])
    assert [tuple(code) for _, *code in taken] == [(5, 72)] * 4
    assert [edge.error_ps for edge in edges] == pytest.approx([0.0] * 5 + [8.0] * 3)
    assert model.window_misses == 0


def test_a_code_after_the_quiet_window_is_counted(skewed):
    print("a 95 ps retime puts each cell's new code 5 to 35 ps past the next rise into it")
    data = skewed_data()
    data["retime_ps"] = 95.0
    model = EdgeModel(parse_tables(data), 2.5e9, coarse=5, fine=64)
    edges, _ = model.logic_cycle(0.0, 5, 72)
    assert model.window_misses == 4
    assert [edge.error_ps for edge in edges] == pytest.approx([0.0] * 6 + [8.0] * 2)


# the logic cycle's edges

def test_new_code_first_reaches_the_sixth_edge(skewed):
    print("fine 60 (line 4 ps short) to fine 72 (8 ps long): edges 0 to 4 early, 5 to 7 late")
    model = EdgeModel(skewed, 2.5e9, coarse=5, fine=60)
    edges, late = model.logic_cycle(0.0, 5, 72)
    assert [edge.error_ps for edge in edges] == pytest.approx([-4.0] * 5 + [8.0] * 3)
    assert [edge.late for edge in edges] == [0] * 5 + [1] * 3
    assert [edge.codes for edge in edges][4:6] == [[(5, 60)] * 4, [(5, 72)] * 4]
    assert late == 1


class SixthCall:
    """Detector stand-in that reads late only at its sixth call."""

    def __init__(self):
        self.calls = 0

    def late(self, error_ps, period_ps):
        self.calls += 1
        return int(self.calls == 6)


def test_decision_is_read_on_the_sixth_edge(skewed):
    print("the logic reads the decision on the sixth rising edge of its cycle, not the fifth or seventh")
    model = EdgeModel(skewed, 2.5e9, coarse=5, fine=64)
    model.detector = SixthCall()
    edges, late = model.logic_cycle(0.0, 5, 64)
    assert [edge.late for edge in edges] == [0, 0, 0, 0, 0, 1, 0, 0]
    assert late == 1


def model_windows(tables, codes):
    """Each logic cycle's windowed line error, from the model run through codes as the loop gives them."""
    model = EdgeModel(tables, 2.5e9, coarse=codes[0][0], fine=codes[0][1])
    starts, tap4, errors = [], [], []
    for index, code in enumerate(codes):
        start = index * 8 * model.period_ps
        edges, _ = model.logic_cycle(start, *code)
        starts.append(start)
        tap4 += [edge.tap4_ps for edge in edges]
        errors += [edge.error_ps for edge in edges]
    return window_errors(starts, tap4, errors, [model.period_ps] * len(codes))


def test_window_holds_the_cycles_own_code_on_a_short_line(skewed):
    print("fine 62 and 56 in turn (line 2 and 8 ps short): each window reads its own code alone")
    means = model_windows(skewed, [(5, 60)] + [(5, 62), (5, 56)] * 3)
    assert means[:-1] == pytest.approx([-4.0] + [-2.0, -8.0] * 2 + [-2.0])
    assert means[-1] is None


def test_window_holds_the_cycles_own_code_on_a_long_line(skewed):
    print("fine 68 and 60 in turn (line 4 ps long and 4 ps short): each window reads its own code alone")
    means = model_windows(skewed, [(5, 64)] + [(5, 68), (5, 60)] * 3)
    assert means[:-1] == pytest.approx([0.0] + [4.0, -4.0] * 2 + [4.0])


# cold start length against the lock-time limit

LIMITS = """kind = "models"

[[spec]]
name = "static_phase_error"
figure = "loop.static_phase_error_ps"
max = 3
unit = "ps"

[[spec]]
name = "lock_time"
figure = "model.lock_time_ns"
max = 1234
unit = "ns"
"""


def test_lock_limit_is_read_from_the_limits_file(tmp_path):
    from model import run
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    assert run.lock_limit_ns(path) == 1234.0
    assert run.run_length_ns(1234.0) == pytest.approx(2468.0)
    limit = run.lock_limit_ns()
    print(f"the project's limits file gives {limit:g} ns")
    assert limit > 0 and run.run_length_ns(limit) > limit


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("max = 1234", "max = \"fast\""),
    lambda text: text.replace("max = 1234\n", ""),
    lambda text: text.replace("max = 1234", "max = 0"),
    lambda text: text.replace("unit = \"ns\"", "unit = \"us\""),
    lambda text: text.replace("name = \"lock_time\"", "name = \"lock\""),
    lambda text: text + text[text.index("[[spec]]\nname = \"lock_time\""):],
    lambda text: text.replace("[[spec]]", "[[spec]", 1),
])
def test_lock_limit_fails_on_a_garbled_file(tmp_path, garble):
    from model import run
    path = tmp_path / "limits.toml"
    path.write_text(garble(LIMITS))
    with pytest.raises(MeasureError):
        run.lock_limit_ns(path)


def test_lock_limit_fails_without_a_file(tmp_path):
    from model import run
    with pytest.raises(MeasureError, match="no such"):
        run.lock_limit_ns(tmp_path / "gone.toml")


def test_lock_figure_is_the_lock_or_an_end_past_the_limit():
    from model import run
    assert run.lock_figure({"locked": True, "lock_time_ns": 382.0, "end_ns": 400.0}, 1500.0) == 382.0
    assert run.lock_figure({"locked": False, "lock_time_ns": None, "end_ns": 3162.0}, 1500.0) == 3162.0
    with pytest.raises(MeasureError, match="inside"):
        run.lock_figure({"locked": False, "lock_time_ns": None, "end_ns": 1500.0}, 1500.0)
    with pytest.raises(MeasureError, match="inside"):
        run.lock_figure({"locked": False, "lock_time_ns": None, "end_ns": 900.0}, 1500.0)


def test_inverted_detector_fails_the_lock_time_limit(tmp_path):
    from model import run
    print("cold start at 2.0 GHz with the detector inverted, at the length the limits file sets")
    data = table_data()
    data["fclk_hz"] = 2.0e9
    data["detector"] = ideal(0.0, 0.0, 500.0, inverted=True)
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(data))
    limit = run.lock_limit_ns()
    result = run.cold_start(path, 2.0e9, tmp_path / "run")
    print(f"locked {result['locked']}, {len(result['false_locks'])} false locks, end {result['end_ns']:.1f} ns")
    assert not result["locked"]
    assert run.lock_figure(result, limit) > limit
