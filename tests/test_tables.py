"""Delay table and model agreement tests"""

import json
import re

import numpy as np
import pytest

from model import tables
from model.agreement import settled_error, trajectory_error
from model.detector import ideal
from model.measure import MeasureError

PS = 1e-12
PERIOD = 400 * PS


def linear_table(unit=6.0, lsb=0.25, zero=70.0, coarse_codes=(4, 5)):
    """A table whose cell delay is zero + unit c + lsb (f - 64) ps, equal rise and fall."""
    delays = [zero + unit * c for c in range(32)]
    fine = []
    for c in coarse_codes:
        codes = list(tables.FINE_CODES)
        values = [zero + unit * c + lsb * (f - 64) for f in codes]
        fine.append({"coarse": c, "codes": codes, "rise_ps": list(values), "fall_ps": list(values)})
    return {"generator": "test", "corner": "tt", "vdd": 0.7, "temp": 25.0, "fclk_hz": 2.5e9,
            "coarse": {"fine": 64, "codes": list(range(32)), "rise_ps": delays, "fall_ps": list(delays)},
            "fine": fine, "detector": ideal(0.0, 0.1, 400.0), "slew_offset_ps": 0.0,
            "supply_pct_per_pct": 1.3, "retime_ps": 36.5}


# schedule

def test_schedule_gives_long_codes_and_their_successors_two_periods():
    windows, end = tables.schedule([(0, 64), (1, 64), (20, 64), (2, 64)], PERIOD)
    assert [window["measured"] - window["first"] for window in windows] == [0, 0, 1, 1]
    assert windows[0]["first"] == 3
    assert end == 3 + 1 + 1 + 2 + 2


def test_fine_groups_take_every_code_in_the_fewest_runs_within_the_limit():
    codes = list(range(4, 11))
    fine = tables.SPAN_CODES

    def short(code, period):
        return False

    # 17 windows a code after 3 warm-up edges, and the supply step's 6 in the first run
    assert tables.fine_groups(codes, fine, PERIOD, 200, long=short) == [codes]
    assert tables.fine_groups([4, 5], fine, PERIOD, 43, long=short) == [[4, 5]]
    assert tables.fine_groups([4, 5], fine, PERIOD, 42, long=short) == [[4], [5]]
    assert tables.fine_groups(codes, fine, PERIOD, 60, long=short) == [[4, 5, 6], [7, 8], [9, 10]]
    assert tables.fine_groups(codes, fine, PERIOD, 59, long=short) == [[4, 5], [6, 7], [8, 9], [10]]

    # a code longer than the limit alone still gets its run
    assert tables.fine_groups([4, 5], fine, PERIOD, 10, long=short) == [[4], [5]]


def test_fine_groups_count_long_codes_twice():
    fine = tables.SPAN_CODES

    def long(code, period):
        return code[0] == 5

    # coarse 5 holds every code two periods, and the change into it too
    assert tables.fine_groups([4, 5], fine, PERIOD, 60, long=long) == [[4, 5]]
    assert tables.fine_groups([4, 5], fine, PERIOD, 59, long=long) == [[4], [5]]


def test_fine_groups_need_codes():
    with pytest.raises(MeasureError):
        tables.fine_groups([], tables.SPAN_CODES, PERIOD, 60)


@pytest.mark.parametrize("count", [2, 4])
def test_split_runs_keep_the_codes_in_order_near_equal_edges(count):
    codes = [(0, 0), (0, 127), (0, 64)] + [(c, 64) for c in range(1, 32)]
    parts = tables.split_runs(codes, PERIOD, count)
    assert len(parts) == count and all(parts)
    assert [code for part in parts for code in part] == codes
    edges = [tables.schedule(part, PERIOD)[1] for part in parts]
    assert max(edges) - min(edges) <= 4


def test_split_runs_need_a_code_a_run():
    with pytest.raises(MeasureError):
        tables.split_runs([(0, 64)], PERIOD, 2)
    with pytest.raises(MeasureError):
        tables.split_runs([(0, 64), (1, 64), (2, 64)], PERIOD, 4)


def test_model_bench_coarse_parts_leave_each_fine_table_a_run_of_its_own():
    print("coarse parts of the model bench at 2.0 GHz and the fine runs they allow")
    period = 500 * PS
    codes = [(tables.SPAN_COARSE, 0), (tables.SPAN_COARSE, 127), (tables.SPAN_COARSE, 64)]
    codes += [(c, 64) for c in range(32) if c != tables.SPAN_COARSE]
    parts = tables.split_runs(codes, period, tables.COARSE_RUNS)
    limit = max(tables.schedule(part, period)[1] for part in parts)
    print(len(parts), "parts, longest", limit, "reference edges")
    assert len(parts) == 2 and limit == 32
    # a cold start's two codes and a span run's six each take a run
    assert tables.fine_groups([8, 9], tables.SPAN_CODES, period, limit) == [[8], [9]]
    assert tables.fine_groups(list(range(4, 10)), tables.SPAN_CODES, period, limit) == [[c] for c in range(4, 10)]



def test_long_code_counts_the_fine_code():
    # 90 + 40 + 0.25 f + 60 ps against 200 ps at 2.5 GHz
    assert not tables.long_code((4, 0), PERIOD)
    assert tables.long_code((4, 127), PERIOD)
    assert tables.long_code((3, 64), 1 / 2.0e9) is False


def test_measured_long_uses_the_delays_and_clock_to_select():
    test = tables.measured_long(lambda code: 100 * PS + code[1] * PS, 40 * PS)
    assert not test((0, 44), PERIOD)
    assert test((0, 46), PERIOD)


def test_schedule_rejects_no_codes():
    with pytest.raises(MeasureError):
        tables.schedule([], PERIOD)


# choice of the fine tables

def test_search_lock_is_the_last_short_code_at_fine_zero_and_the_one_below():
    delays = [70 * PS + 6 * PS * c for c in range(32)]
    # fine 0 is 16 ps shorter: line 4 (54 + 6 c) ps is under 400 ps up to c = 7
    assert tables.search_lock(delays, delays, 16 * PS, PERIOD) == [6, 7]
    with pytest.raises(MeasureError):
        tables.search_lock(delays, delays, 16 * PS, 100 * PS)


def test_lock_span_runs_from_the_short_period_search_code_less_one_to_the_long_one():
    delays = [70 * PS + 6 * PS * c for c in range(32)]
    # hand-over codes: 4 (54 + 6 c) < 400 gives 7, < 500 gives 11
    codes = tables.lock_span(delays, delays, 16 * PS, [400 * PS, 500 * PS])
    assert codes == list(range(6, 12))
    # the order of the periods does not matter
    assert tables.lock_span(delays, delays, 16 * PS, [500 * PS, 400 * PS]) == codes


def test_coarse_delays_of_the_wrong_length_fail():
    with pytest.raises(MeasureError):
        tables.search_lock([1 * PS] * 31, [1 * PS] * 31, 16 * PS, PERIOD)


# supply and slew

def test_supply_sensitivity_is_positive_for_a_slower_line_at_lower_supply():
    assert tables.supply_sensitivity(100 * PS, 102.6 * PS, 0.02) == pytest.approx(1.3)
    assert tables.supply_sensitivity(100 * PS, 97.4 * PS, 0.02) == pytest.approx(-1.3)


def test_slew_offset_is_positive_when_tap4_is_slower():
    assert tables.slew_offset(0.4, 8 * PS, 10 * PS) / PS == pytest.approx(0.8)
    assert tables.slew_offset(0.4, 10 * PS, 8 * PS) / PS == pytest.approx(-0.8)
    assert tables.slew_offset(-0.4, 8 * PS, 10 * PS) / PS == pytest.approx(-0.8)
    with pytest.raises(MeasureError):
        tables.slew_offset("steep", 8 * PS, 10 * PS)


# building and checking

def test_build_writes_ps_and_checks():
    coarse = {c: (70 * PS + c * PS, 71 * PS + c * PS) for c in range(32)}
    fine = {5: {f: (75 * PS + f * 0.2 * PS, 76 * PS + f * 0.2 * PS) for f in tables.FINE_CODES}}
    info = {"generator": "test", "corner": "tt", "vdd": 0.7, "temp": 25, "fclk_hz": 2.5e9}
    table = tables.build(info, coarse, fine, ideal(0.02, 0.1, 400.0), 0.3 * PS, 1.3, 36.5 * PS)
    assert table["coarse"]["rise_ps"][3] == pytest.approx(73.0)
    assert table["coarse"]["fall_ps"][3] == pytest.approx(74.0)
    assert table["fine"][0]["codes"][-1] == 127
    assert table["detector"]["offset_ps"] == pytest.approx(0.02)
    assert table["retime_ps"] == pytest.approx(36.5)


@pytest.mark.parametrize("garble", [
    lambda t: t.pop("retime_ps"),
    lambda t: t["coarse"]["rise_ps"].pop(),
    lambda t: t["fine"][0]["codes"].reverse(),
    lambda t: t["fine"][0]["fall_ps"].__setitem__(3, 0.0),
    lambda t: t["coarse"]["fall_ps"].__setitem__(7, -1.0),
    lambda t: t["detector"].pop("window_ps"),
    lambda t: t.__setitem__("fine", []),
])
def test_check_rejects_a_garbled_table(garble):
    table = linear_table()
    tables.check(table)
    garble(table)
    with pytest.raises(ValueError):
        tables.check(table)


def test_load_rejects_a_file_that_is_not_json(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text("{ coarse: ")
    with pytest.raises(ValueError):
        tables.load(path)
    path.write_text(json.dumps(linear_table()))
    assert tables.load(path)["corner"] == "tt"


# reading the table back

def test_cell_delay_takes_the_nearest_fine_table_and_the_lower_on_a_tie():
    table = linear_table(coarse_codes=(4, 6))
    # both tables have a lsb of 0.25 ps, so make the upper one steeper to tell them apart
    table["fine"][1]["rise_ps"] = [70 + 36 + 0.5 * (f - 64) for f in tables.FINE_CODES]
    assert tables.cell_delay(table, 5, 68) == pytest.approx(100 + 0.25 * 4)
    assert tables.cell_delay(table, 6, 68) == pytest.approx(106 + 0.5 * 4)
    assert tables.cell_delay(table, 4, 62) == pytest.approx(94 - 0.25 * 2)


def test_crossing_from_a_linear_table():
    table = linear_table()
    # line at coarse 5 fine f is 4 (100 + 0.25 (f - 64)) = 400 + (f - 64) ps
    assert tables.crossing(table, 5, 400.0) == pytest.approx(64.0)
    table["detector"] = ideal(2.0, 0.1, 400.0)
    assert tables.crossing(table, 5, 400.0) == pytest.approx(66.0)
    table["slew_offset_ps"] = 0.5
    assert tables.crossing(table, 5, 400.0) == pytest.approx(65.5)
    # coarse 4, a coarse step of 6 ps (24 LSB of 0.25 ps) shorter, crosses 24 codes higher
    assert tables.crossing(table, 4, 400.0) == pytest.approx(89.5)


def test_crossing_outside_the_fine_range_fails():
    with pytest.raises(MeasureError):
        tables.crossing(linear_table(), 5, 300.0)


# agreement

def rows(coarse, fine, errors):
    return [{"cycle": n, "time_ns": 5.6 + 3.2 * n, "coarse": c, "fine": f, "late": 0, "lock": 0, "error_ps": e}
            for n, (c, f, e) in enumerate(zip(coarse, fine, errors))]


def test_trajectory_error_is_the_largest_code_difference_over_the_phase_step():
    transistor = {"coarse": [5, 5, 5, 5], "fine": [42, 46, 50, 49]}
    model = rows([5, 5, 5, 5], [42, 46, 48, 49], [0, 0, 0, 0])
    pct, worst = trajectory_error(transistor, model, 34, 0.85, 5.1)
    assert worst == {"cycle": 2, "difference": 2.0}
    assert pct == pytest.approx(2 * 0.85 / 5.1 * 100)
    # the model ahead instead of behind gives the same figure
    swapped = rows([5, 5, 5, 5], [42, 46, 52, 49], [0, 0, 0, 0])
    assert trajectory_error(transistor, swapped, 34, 0.85, 5.1)[0] == pytest.approx(pct)


def test_trajectory_error_counts_a_coarse_move_as_a_step():
    transistor = {"coarse": [5, 5], "fine": [42, 46]}
    model = rows([5, 4], [42, 46 + 34], [0, 0])
    assert trajectory_error(transistor, model, 34, 0.85, 5.1)[0] == pytest.approx(0.0)
    model = rows([5, 4], [42, 46], [0, 0])
    assert trajectory_error(transistor, model, 34, 0.85, 5.1)[1]["difference"] == pytest.approx(34.0)


def test_trajectory_error_fails_on_a_missing_cycle():
    transistor = {"coarse": [5, 5, 5], "fine": [42, 46, 50]}
    with pytest.raises(MeasureError):
        trajectory_error(transistor, rows([5, 5], [42, 46], [0, 0]), 34, 0.85, 5.1)
    with pytest.raises(MeasureError):
        trajectory_error(transistor, rows([5, 5, 5], [42, 46, 50], [0, 0, 0]), 34, 0.85, 0.0)


def test_settled_error_compares_the_means_of_the_judged_cycles():
    model = rows([5] * 6, [40, 41, 47, 48, 47, 48], [9, 9, -1.0, 0.2, -1.0, 0.2])
    found = settled_error(-0.6, model, 2, 6, 5.0)
    assert found["model_ps"] == pytest.approx(-0.4)
    assert found["pct"] == pytest.approx(4.0)
    assert settled_error(-0.2, model, 2, 6, 5.0)["pct"] == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        settled_error(-0.6, model, 6, 6, 5.0)


# linear, the loop bench's behavioural line

INFO = {"generator": "test", "corner": "tt", "vdd": 0.7, "temp": 25.0, "fclk_hz": 2.5e9}


def test_linear_line_gives_a_quarter_of_the_probed_line_at_every_code():
    table = tables.linear(INFO, PERIOD, -40 * PS, 28 * PS, 0.8 * PS, 3, ideal(0.02, 0.1, 400.0), 1.5 * PS, 36 * PS)
    assert tables.cell_delay(table, 0, 64) == pytest.approx((400 - 40) / 4, abs=1e-3)
    assert tables.cell_delay(table, 5, 64) == pytest.approx((400 - 40 + 5 * 28) / 4, abs=1e-3)
    assert tables.cell_delay(table, 5, 74) == pytest.approx((400 - 40 + 5 * 28 + 8) / 4, abs=1e-3)
    assert tables.cell_delay(table, 1, 0, "fall_ps") == pytest.approx((400 - 40 + 28 - 64 * 0.8) / 4, abs=1e-3)
    assert tables.line_error(table, 2, 64, 400) == pytest.approx(-40 + 56, abs=1e-3)
    assert table["slew_offset_ps"] == pytest.approx(1.5)
    assert table["retime_ps"] == pytest.approx(36.0)


def test_linear_line_crossing_follows_the_detector_threshold():
    table = tables.linear(INFO, PERIOD, -40 * PS, 28 * PS, 0.8 * PS, 1, ideal(0.4, 0.1, 400.0), 0.0, 36 * PS)
    # line error -12 ps at fine 64 of coarse 1, so the +0.4 ps threshold is 15.5 LSB above it
    assert tables.crossing(table, 1, 400) == pytest.approx(64 + 12.4 / 0.8, abs=1e-3)


@pytest.mark.parametrize("zero, unit, lsb", [(-40 * PS, 0.0, 0.8 * PS), (-40 * PS, 28 * PS, -0.8 * PS),
                                             (-400 * PS, 28 * PS, 0.8 * PS), (float("nan"), 28 * PS, 0.8 * PS)])
def test_linear_line_rejects_bad_figures(zero, unit, lsb):
    with pytest.raises(MeasureError):
        tables.linear(INFO, PERIOD, zero, unit, lsb, 1, ideal(0.0, 0.1, 400.0), 0.0, 36 * PS)


# tabled cell and fine steps

def cell_results(first, second):
    return {code: {1: first[code], 2: second[code]} for code in first}


def test_tabled_delays_take_cell_one_and_report_the_other_cells_difference():
    first = {(7, 0): (94.5 * PS, 92.8 * PS), (7, 8): (95.9 * PS, 94.7 * PS)}
    second = {(7, 0): (94.8 * PS, 92.7 * PS), (7, 8): (95.1 * PS, 95.1 * PS)}
    delays, worst = tables.tabled_delays(cell_results(first, second))
    assert delays[(7, 8)] == pytest.approx((95.9 * PS, 94.7 * PS))
    assert worst == pytest.approx(0.8 * PS)


@pytest.mark.parametrize("garble", [
    lambda results: results[(7, 8)].pop(1),
    lambda results: results[(7, 8)].pop(2),
    lambda results: results[(7, 8)].__setitem__(1, (95.9 * PS,)),
    lambda results: results[(7, 8)].__setitem__(1, (95.9 * PS, float("nan"))),
    lambda results: results[(7, 8)].__setitem__(1, (-95.9 * PS, 94.7 * PS)),
    lambda results: results[(7, 8)].__setitem__(2, (95.9 * PS + 500 * PS, 94.7 * PS)),
    lambda results: results.clear(),
])
def test_tabled_delays_fail_on_a_missing_or_garbled_cell(garble):
    first = {(7, 0): (94.5 * PS, 92.8 * PS), (7, 8): (95.9 * PS, 94.7 * PS)}
    results = cell_results(first, dict(first))
    garble(results)
    with pytest.raises(MeasureError):
        tables.tabled_delays(results)


def test_fine_steps_of_a_linear_table_are_one_lsb():
    assert tables.fine_steps(linear_table()) == pytest.approx((1.0, 1.0))


def test_fine_steps_give_the_steps_against_the_mean_lsb():
    table = linear_table(coarse_codes=(5,))
    codes = table["fine"][0]["codes"]
    # 0.2 ps a code to fine 64 and 0.3 ps after it: mean 0.25 ps a code
    values = [100 + 0.2 * min(f, 64) + 0.3 * max(f - 64, 0) for f in codes]
    table["fine"][0]["rise_ps"] = values
    table["fine"][0]["fall_ps"] = list(values)
    mean = (values[-1] - values[0]) / 127
    assert tables.fine_steps(table) == pytest.approx((0.2 / mean, 0.3 / mean))


def test_fine_steps_reject_the_scattered_ff_table():
    # rise at coarse 11 of the ff span table made from cell 2 (steps of 8 codes, 0 to 127)
    steps = [2.10, 0.27, 2.58, 2.29, 0.89, 1.79, 2.17, 2.83, 2.03, 0.91, 2.25, 1.79, 2.62, 2.47, 0.83, 1.85]
    table = linear_table(coarse_codes=(11,))
    table["fine"][0]["codes"] = list(tables.SPAN_CODES)
    table["fine"][0]["rise_ps"] = list(129.0 - 30.0 + np.concatenate(([0.0], np.cumsum(steps))))
    table["fine"][0]["fall_ps"] = [99.0 + 0.24 * f for f in tables.SPAN_CODES]
    with pytest.raises(MeasureError):
        tables.fine_steps(table)


def test_fine_steps_judge_eight_codes_and_pass_a_short_step_of_four():
    table = linear_table(coarse_codes=(5,))
    codes = table["fine"][0]["codes"]
    # the step from 12 to 16 is a fifth of the others, as the fine stage's bit weights make it
    values = [100 + 0.25 * f - (0.2 if f == 12 else 0.0) for f in codes]
    table["fine"][0]["rise_ps"] = values
    table["fine"][0]["fall_ps"] = list(values)
    low, high = tables.fine_steps(table)
    assert low == pytest.approx(1.0, abs=1e-6)
    assert high == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("garble", [
    lambda entry: entry["rise_ps"].__setitem__(4, entry["rise_ps"][2] + 0.1),
    lambda entry: entry["fall_ps"].__setitem__(4, entry["fall_ps"][6] + 1.0),
    lambda entry: entry["rise_ps"].__setitem__(-1, entry["rise_ps"][0]),
    lambda entry: entry["rise_ps"].pop(),
    lambda entry: entry["fall_ps"].__setitem__(3, float("nan")),
    lambda entry: entry["codes"].reverse(),
    lambda entry: entry["rise_ps"].reverse(),
])
def test_fine_steps_fail_on_a_flat_reversed_or_missing_step(garble):
    table = linear_table()
    garble(table["fine"][1])
    with pytest.raises(MeasureError):
        tables.fine_steps(table)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_span_tables_pass_the_checks_and_name_their_run(corner):
    path = tables.ROOT / "tests" / "cases" / f"tables_{corner}.json"
    table = tables.load(path)
    assert table["corner"] == corner
    assert f"signoff sim signoff/outquad.toml model --corner {corner}," in table["generator"]
    assert re.search(r"\bcommit [0-9a-f]{7}", table["generator"])
    assert not re.search(r"(^|\s)/", table["generator"])
    low, high = tables.fine_steps(table)
    assert tables.FINE_STEP_RANGE[0] <= low <= high <= tables.FINE_STEP_RANGE[1]


def test_linear_delay_is_a_quarter_of_the_line():
    # line 400 ps + 2 ps at coarse 0 fine 64, 6 ps a coarse code and 0.25 ps a fine code
    assert tables.linear_delay(400 * PS, 2 * PS, 6 * PS, 0.25 * PS, 3, 72) / PS == pytest.approx((402 + 18 + 2) / 4)
    assert tables.linear_delay(400 * PS, 2 * PS, 6 * PS, 0.25 * PS, 0, 56) / PS == pytest.approx(400 / 4)


# figures that the documents quote from the committed tables

CORNERS = ("tt", "ss", "ff")
NUMBER = r"([-+]?\d+\.\d+)"


def committed_figures(corner):
    """Turn, slew sensitivity and the rise and fall increments over 8 fine codes (0 to 120) of one table."""
    table = tables.load(tables.ROOT / "tests" / "cases" / f"tables_{corner}.json")
    figures = {"turn": table["detector"]["offset_ps"], "sensitivity": table["detector"]["slew_ps_per_ps"],
               "late above": table["detector"]["polarity"] == 1}
    for edge in ("rise_ps", "fall_ps"):
        steps = []
        for entry in table["fine"]:
            kept = [value for code, value in zip(entry["codes"], entry[edge]) if code % 8 == 0]
            steps += list(np.diff(kept))
        figures[edge] = (min(steps), max(steps))
    return figures


def agrees(text, value):
    """True when a figure as written rounds value to its own last digit."""
    digits = len(text.split(".")[1])
    return abs(float(text) - value) <= 0.5 * 10 ** -digits + 1e-9


def test_readme_quotes_the_committed_tables():
    text = (tables.ROOT / "README.md").read_text()
    figures = {corner: committed_figures(corner) for corner in CORNERS}
    increments = re.search(
        rf"rise increments over 8 fine codes, from fine 0 to 120, run from {NUMBER} to {NUMBER} ps \(tt\), {NUMBER} to "
        rf"{NUMBER} ps \(ss\) and {NUMBER} to {NUMBER} ps \(ff\), and their fall increments from {NUMBER} to {NUMBER}, "
        rf"{NUMBER} to {NUMBER} and {NUMBER} to {NUMBER} ps", text)
    assert increments, "the README gives no increments of the committed tables"
    quoted = iter(increments.groups())
    for edge in ("rise_ps", "fall_ps"):
        for corner in CORNERS:
            for value in figures[corner][edge]:
                written = next(quoted)
                print(f"README {corner} {edge}: {written} against {value:.4f}")
                assert agrees(written, value)
    detectors = re.search(rf"Their detectors turn at {NUMBER}, {NUMBER} and {NUMBER} ps of line error, late above the "
                          rf"turn, with slew sensitivities of {NUMBER}, {NUMBER} and {NUMBER} ps/ps", text)
    assert detectors, "the README gives no detector figures of the committed tables"
    for index, corner in enumerate(CORNERS):
        assert figures[corner]["late above"]
        assert agrees(detectors.group(1 + index), figures[corner]["turn"])
        assert agrees(detectors.group(4 + index), figures[corner]["sensitivity"])


def table_row(text, label):
    rows = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(rows) == 1, f"{len(rows)} rows labelled {label!r}"
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")[1:]]
    return [re.fullmatch(rf"{NUMBER} ps(/ps)?", cell).group(1) for cell in cells]


def test_detector_note_quotes_the_committed_tables():
    text = (tables.ROOT / "doc" / "notes" / "detector-sweep.md").read_text()
    turns = table_row(text, "Turn (offset), line error, committed tables")
    gains = table_row(text, "Slew sensitivity, committed tables")
    assert len(turns) == len(gains) == len(CORNERS)
    for corner, turn, gain in zip(CORNERS, turns, gains):
        figures = committed_figures(corner)
        print(f"detector note {corner}: turn {turn}, sensitivity {gain}")
        assert agrees(turn, figures["turn"]) and agrees(gain, figures["sensitivity"])


def test_figure_agreement_catches_a_digit_off():
    assert agrees("-0.042", -0.04236) and agrees("0.447", 0.4474)
    assert not agrees("-0.070", -0.04236) and not agrees("0.448", 0.4474) and not agrees("0.042", -0.04236)
