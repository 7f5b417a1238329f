"""Cell bench resolving deck and missing edge tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from model.cell import (RESOLVED_COARSE, cell_delays, missing_edges, resolved_figures, segment_fit, segment_terms,
                        edge_counts, swallowed_edges)
from model.measure import MeasureError, residue_fit
from test_cell import FIRST, PERIOD, PS, STEP, VDD, level_bits, square

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import BenchError  # noqa: E402

# Load the bench under its own name, apart from model.cell
_SPEC = importlib.util.spec_from_file_location("cell_bench_resolution", ROOT / "benches" / "cell.py")
bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(bench)
_RESOLVING = importlib.util.spec_from_file_location("resolving_bench", ROOT / "benches" / "resolving.py")
resolving = importlib.util.module_from_spec(_RESOLVING)
_RESOLVING.loader.exec_module(resolving)

pytestmark = pytest.mark.filterwarnings("error")

SEGMENTS = (7.0, 14.5, 28.0, 57.0, 113.0)
# 7 ps a unit and 0.3 ps of residue a selected segment
EVEN_SEGMENTS = tuple(7.0 * 2 ** k + 0.3 for k in range(5))


def additive(d0, segments, code):
    return d0 + sum(value for k, value in enumerate(segments) if (code >> k) & 1)


def one_cell_waves(rise, fall, cycles=5, code=(3, 5)):
    """tap0, tap1 and steady qa bits for one cell with known rise and fall delays."""
    time = np.arange(0, FIRST + (cycles + 1) * PERIOD, STEP)
    rises = FIRST + np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    waves = {"tap0": square(time, rises, falls), "tap1": square(time, rises + rise, falls + fall)}
    for k, bit in enumerate(level_bits(time[:1], lambda moment: code)):
        waves[f"qa{k}"] = np.full_like(time, bit[0])
    return time, waves


def resolving_results(rise_of, fall_of, codes=None):
    """Delays of one cell at the resolving deck's codes from functions of the code."""
    codes = codes or [(c, 0) for c in RESOLVED_COARSE] + [(c, f) for c in (0, 31) for f in (16, 64, 112)]
    return {code: {1: (rise_of(code), fall_of(code))} for code in codes}


# one cell

@pytest.mark.parametrize("rise, fall", [(60 * PS, 63 * PS), (63 * PS, 60 * PS)])
def test_one_cell_delays_keep_the_edges_apart(rise, fall):
    print("measuring one cell with unequal rise and fall delays")
    time, waves = one_cell_waves(rise, fall)
    results, dropped = cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD, cells=1)
    assert results[(3, 5)][1][0] / PS == pytest.approx(rise / PS, abs=0.01)
    assert results[(3, 5)][1][1] / PS == pytest.approx(fall / PS, abs=0.01)
    assert 2 not in results[(3, 5)]


def test_one_cell_needs_its_bits():
    time, waves = one_cell_waves(60 * PS, 63 * PS)
    del waves["qa4"]
    with pytest.raises(MeasureError, match="no waveform qa4"):
        cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD, cells=1)
    with pytest.raises(MeasureError, match="1 or 2"):
        cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD, cells=3)


# segment fits

def test_segment_fit_of_every_code_matches_the_residue_fit():
    print("fitting 32 coarse codes both ways")
    delays = [(60 + 7.0 * c + 0.4 * bin(c).count("1") + 0.05 * np.sin(c)) * PS for c in range(32)]
    ours, theirs = segment_fit(range(32), delays), residue_fit(delays)
    for name in ("d0", "u", "o", "rms"):
        assert ours[name] / PS == pytest.approx(theirs[name] / PS, abs=1e-6)


@pytest.mark.parametrize("o", [0.6, -0.6])
def test_segment_fit_finds_a_known_residue_at_the_measured_codes(o):
    delays = [(60 + 7.0 * c + o * bin(c).count("1")) * PS for c in RESOLVED_COARSE]
    fit = segment_fit(RESOLVED_COARSE, delays)
    assert fit["u"] / PS == pytest.approx(7.0, abs=1e-6)
    assert fit["o"] / PS == pytest.approx(o, abs=1e-6)
    assert fit["rms"] / PS == pytest.approx(0, abs=1e-6)


def test_segment_terms_give_the_unmeasured_codes():
    print("fitting segment terms at nine codes and reading the other 23")
    delays = [additive(60, SEGMENTS, c) * PS for c in RESOLVED_COARSE]
    terms = segment_terms(RESOLVED_COARSE, delays)
    assert [value / PS for value in terms["segments"]] == pytest.approx(list(SEGMENTS), abs=1e-6)
    assert [value / PS for value in terms["fitted"]] == pytest.approx([additive(60, SEGMENTS, c) for c in range(32)],
                                                                      abs=1e-6)
    assert max(abs(value) for value in terms["miss"].values()) / PS == pytest.approx(0, abs=1e-6)


def test_segment_terms_show_a_code_that_is_not_additive():
    delays = [(additive(60, SEGMENTS, c) + (1.2 if c == 15 else 0)) * PS for c in RESOLVED_COARSE]
    miss = segment_terms(RESOLVED_COARSE, delays)["miss"]
    assert abs(miss[15]) / PS > 0.5
    assert max(miss, key=lambda c: abs(miss[c])) == 15


@pytest.mark.parametrize("codes, message", [((0, 1, 2, 3, 4, 16, 17), "do not fix"), ((0, 1, 1, 2), "distinct"),
                                            ((0, 1, 2, 40), "0 to 31")])
def test_segment_terms_refuse_codes_that_fix_nothing(codes, message):
    with pytest.raises(MeasureError, match=message):
        segment_terms(codes, [60 * PS] * len(codes))


def test_segment_terms_refuse_garbled_delays():
    with pytest.raises(MeasureError, match="not finite|NaN"):
        segment_terms(RESOLVED_COARSE, [60 * PS] * 8 + [float("nan")])
    with pytest.raises(MeasureError, match="delays for"):
        segment_terms(RESOLVED_COARSE, [60 * PS] * 8)


# resolved figures

def rise_of(code):
    return (additive(60, EVEN_SEGMENTS, code[0]) + 0.25 * code[1]) * PS


def fall_of(code):
    # 0.4 ps a selected segment less than the rise, and fine increments 10 % smaller
    return (additive(60, EVEN_SEGMENTS, code[0]) - 0.4 * bin(code[0]).count("1") + 0.225 * code[1]) * PS


@pytest.mark.parametrize("swap", [False, True])
def test_resolved_figures_rise_minus_fall_and_its_sign(swap):
    print("resolving a cell whose rise is known to lead its fall")
    rise, fall = (fall_of, rise_of) if swap else (rise_of, fall_of)
    sign = -1 if swap else 1
    results = resolving_results(rise, fall)
    repeat = {(0, 0): {1: (rise((0, 0)) + 0.02 * PS, fall((0, 0)) - 0.03 * PS)}}
    resolved = resolved_figures(results, repeat)
    assert resolved["measured"] == list(RESOLVED_COARSE)
    for row in resolved["coarse"]:
        assert row["measured"] == (row["coarse"] in RESOLVED_COARSE)
        assert row["rise_minus_fall"] / PS == pytest.approx(sign * 0.4 * bin(row["coarse"]).count("1"), abs=1e-6)
    for row in resolved["fine"]:
        assert row["rise_minus_fall"] / PS == pytest.approx(sign * 0.025 * row["fine"], abs=1e-6)
    assert resolved["fits"][1 if swap else 0]["o"] / PS == pytest.approx(0.3, abs=1e-6)
    assert resolved["fits"][0 if swap else 1]["o"] / PS == pytest.approx(-0.1, abs=1e-6)
    assert resolved["fits"][0]["u"] / PS == pytest.approx(7.0, abs=1e-6)
    assert resolved["repeat_code"] == (0, 0)
    assert [value / PS for value in resolved["repeat"]] == pytest.approx([0.02, -0.03], abs=1e-6)
    assert resolved["fit_miss"] / PS == pytest.approx(0, abs=1e-6)


def test_resolved_figures_take_a_measured_code_over_the_fit():
    codes = [(c, 0) for c in range(32)] + [(c, f) for c in (0, 31) for f in (16, 64, 112)]
    results = resolving_results(rise_of, fall_of, codes)
    results[(7, 0)] = {1: (rise_of((7, 0)) + 2 * PS, fall_of((7, 0)))}
    resolved = resolved_figures(results, {(0, 0): results[(0, 0)]})
    row = resolved["coarse"][7]
    assert row["measured"] and row["rise_minus_fall"] / PS == pytest.approx(2 + 1.2, abs=1e-6)


@pytest.mark.parametrize("code", [(15, 0), (31, 64), (0, 112)])
def test_resolved_figures_fail_on_a_missing_code(code):
    results = resolving_results(rise_of, fall_of)
    del results[code]
    with pytest.raises(MeasureError, match="no delay at"):
        resolved_figures(results, {(0, 0): results[(0, 0)]})


@pytest.mark.parametrize("entry, message", [({2: (60 * PS, 61 * PS)}, "no delay of cell 1"),
                                            ({1: (60 * PS,)}, "2 points"),
                                            ({1: (60 * PS, -1 * PS)}, "positive rise and fall"),
                                            ({1: ("x", 60 * PS)}, "not numbers")])
def test_resolved_figures_fail_on_a_garbled_delay(entry, message):
    results = resolving_results(rise_of, fall_of)
    results[(8, 0)] = entry
    with pytest.raises(MeasureError, match=message):
        resolved_figures(results, {(0, 0): results[(0, 0)]})


@pytest.mark.parametrize("order", [1, -1])
def test_resolution_is_the_largest_change_of_any_run(order):
    print("two runs, each repeating its first code, the second run's change the larger, in both orders")
    results = resolving_results(rise_of, fall_of)
    changes = {(0, 0): (0.004 * PS, -0.002 * PS), (31, 0): (-0.001 * PS, 0.009 * PS)}
    repeat = {code: {1: (results[code][1][0] + change[0], results[code][1][1] + change[1])}
              for code, change in list(changes.items())[::order]}
    resolved = resolved_figures(results, repeat)
    assert resolved["repeat_code"] == (31, 0)
    assert [value / PS for value in resolved["repeat"]] == pytest.approx([-0.001, 0.009], abs=1e-9)
    found = {code: [value / PS for value in pair] for code, pair in resolved["repeats"]}
    assert set(found) == {(0, 0), (31, 0)}
    assert found[(0, 0)] == pytest.approx([0.004, -0.002], abs=1e-9)
    assert found[(31, 0)] == pytest.approx([-0.001, 0.009], abs=1e-9)


def test_resolved_figures_need_one_repeated_code():
    results = resolving_results(rise_of, fall_of)
    with pytest.raises(MeasureError, match="0 repeated"):
        resolved_figures(results, {})
    with pytest.raises(MeasureError, match="not measured first"):
        resolved_figures(results, {(5, 0): {1: (60 * PS, 60 * PS)}})


# missing edges

END = FIRST + 12 * PERIOD


def train(removed=(), runt=None, cycles=12):
    """A tap that rises every period from FIRST + 40 ps, less the removed periods, with an optional runt."""
    time = np.arange(0, FIRST + (cycles + 1) * PERIOD, STEP)
    rises = [FIRST + 40 * PS + k * PERIOD for k in range(cycles) if k not in removed]
    falls = [moment + PERIOD / 2 for moment in rises]
    if runt is not None:
        rises.append(FIRST + 40 * PS + runt * PERIOD)
        falls.append(FIRST + 40 * PS + runt * PERIOD + 30 * PS)
    return time, square(time, rises, falls)


def test_a_full_train_misses_nothing():
    time, wave = train()
    assert missing_edges(time, wave, VDD / 2, FIRST + 1.5 * PERIOD, END, PERIOD) == []


@pytest.mark.parametrize("removed", [(5,), (5, 6), (2,), (11,)])
def test_missing_edges_where_they_were_due(removed):
    print(f"counting a train with periods {removed} removed")
    time, wave = train(removed)
    due = missing_edges(time, wave, VDD / 2, FIRST + 1.5 * PERIOD, END, PERIOD)
    assert [moment / PS for moment in due] == pytest.approx([(FIRST + 40 * PS + k * PERIOD) / PS for k in removed],
                                                            abs=0.5)


def test_a_runt_left_in_place_of_an_edge_counts_as_missing():
    time, wave = train((5,), runt=5)
    due = missing_edges(time, wave, VDD / 2, FIRST + 1.5 * PERIOD, END, PERIOD)
    assert [moment / PS for moment in due] == pytest.approx([(FIRST + 40 * PS + 5 * PERIOD) / PS], abs=0.5)


def test_missing_edges_fail_without_edges_or_on_garbled_input():
    time, wave = train()
    with pytest.raises(MeasureError, match="no rising edge"):
        missing_edges(time, np.zeros_like(time), VDD / 2, FIRST, time[-1], PERIOD)
    with pytest.raises(MeasureError, match="too short"):
        missing_edges(time, wave, VDD / 2, FIRST, FIRST + PERIOD, PERIOD)
    garbled = wave.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError, match="NaN|not finite"):
        missing_edges(time, garbled, VDD / 2, FIRST, time[-1], PERIOD)


def test_swallowed_edges_name_the_tap_and_period():
    time, full = train()
    _, gap = train((7,))
    rows = swallowed_edges(time, {"tap0": full, "tap1": full, "tap2": gap}, VDD / 2, FIRST + 1.5 * PERIOD, END,
                           PERIOD, FIRST)
    assert [(tap, index) for tap, _, index in rows] == [(2, 7)]
    with pytest.raises(MeasureError, match="no tap waves"):
        swallowed_edges(time, {}, VDD / 2, FIRST, time[-1], PERIOD, FIRST)
    with pytest.raises(MeasureError, match="tap 1 has"):
        swallowed_edges(time, {"tap0": full, "tap1": full[:-2]}, VDD / 2, FIRST, time[-1], PERIOD, FIRST)


def delayed(time, delays, removed=(), extra=None, cycles=14):
    """A tap that follows tap 0 by delays[k] in cycle k, less the removed cycles, with an extra (start, width) high pulse."""
    rises = [FIRST + 40 * PS + k * PERIOD + delays[k] for k in range(cycles) if k not in removed]
    falls = [FIRST + 40 * PS + k * PERIOD + PERIOD / 2 + delays[k] for k in range(cycles) if k not in removed]
    if extra is not None:
        rises, falls = rises + [extra[0]], falls + [extra[0] + extra[1]]
    return square(time, rises, falls)


def test_edge_counts_see_a_split_and_a_swallow_but_not_a_stretch():
    time = np.arange(0, FIRST + 15 * PERIOD, STEP)
    flat = [0.0] * 14
    stretch = [60 * PS] * 5 + [260 * PS] * 4 + [60 * PS] * 5
    print("a line that stretches by 200 ps for four periods, a split pulse, a swallowed one and a shortened one")
    taps = {"tap0": delayed(time, flat), "tap1": delayed(time, stretch),
            "tap2": delayed(time, stretch, extra=(FIRST + 6 * PERIOD + 650 * PS, 30 * PS)),
            "tap3": delayed(time, [90 * PS] * 14, removed=(7,)),
            "tap4": square(time, [FIRST + 40 * PS + k * PERIOD + 120 * PS for k in range(14)],
                           [FIRST + 40 * PS + k * PERIOD + 120 * PS + (PERIOD / 2 if k != 6 else PERIOD - 30 * PS)
                            for k in range(14)])}
    rows = edge_counts(time, taps, VDD / 2, FIRST, PERIOD)
    assert [(tap, reference, count) for tap, reference, count, _, _ in rows] == [
        (1, 14, 14), (2, 14, 15), (3, 14, 13), (4, 14, 14)]
    assert rows[0][3] == pytest.approx(60 * PS, abs=STEP) and rows[0][4] == pytest.approx(60 * PS, abs=STEP)


def test_edge_counts_fail_on_a_run_that_ends_elsewhere_or_on_garbled_input():
    time = np.arange(0, FIRST + 15 * PERIOD, STEP)
    tap0 = delayed(time, [0.0] * 14)
    with pytest.raises(MeasureError, match="does not end at the code"):
        edge_counts(time, {"tap0": tap0, "tap1": delayed(time, [60 * PS] * 7 + [260 * PS] * 7)}, VDD / 2, FIRST, PERIOD)
    with pytest.raises(MeasureError, match="too few"):
        edge_counts(time, {"tap0": tap0, "tap1": tap0}, VDD / 2, FIRST + 12 * PERIOD, PERIOD)
    with pytest.raises(MeasureError, match="no tap waves"):
        edge_counts(time, {}, VDD / 2, FIRST, PERIOD)
    with pytest.raises(MeasureError, match="tap 1 has"):
        edge_counts(time, {"tap0": tap0, "tap1": tap0[:-1]}, VDD / 2, FIRST, PERIOD)


# the bench's use of them

def test_missing_edges_fail_the_bench_only_inside_the_window():
    changes = [(0.0, (0, 0), (0, 0)), (1e-9, (14, 0), (15, 0)), (2e-9, (15, 0), (16, 0))]
    parts = [{"name": "cell_part1", "run": {"changes": changes, "warm_end": 0.0}, "short": [], "select": 65 * PS,
              "missing": [(1, 1.5e-9, 2), (2, 2.5e-9, 4)]}]
    results = {(c, 0): {1: ((60 + 8 * c) * PS,) * 2, 2: ((60 + 8 * c) * PS,) * 2} for c in range(32)}
    results.update({(c, 127): {1: ((90 + 8 * c) * PS,) * 2, 2: ((90 + 8 * c) * PS,) * 2} for c in (0, 31)})
    report = bench.pulse_report(parts, results, PERIOD)
    assert report["own"]["longest_coarse"] == 15
    assert [(row[1], row[4], row[5], row[6]) for row in report["missing"]] == [
        (1, (14, 0), (15, 0), True), (2, (15, 0), (16, 0), False)]


def test_resolving_sequence_measures_the_named_codes_once_and_repeats_its_first():
    sequences = resolving.resolving_sequences()
    assert len(sequences) == len(resolving.RUNS) == 1
    codes = sequences[0]
    assert codes[0] == codes[-1] == (0, 0)
    measured = codes[:-1]
    assert len(set(measured)) == len(measured)
    assert {c for c, f in measured if f == 0} == set(RESOLVED_COARSE)
    assert {(c, f) for c, f in measured if f} == {(c, f) for c in (0, 31) for f in (16, 64, 112)}
    # the fine codes at coarse 31 come last, so the longest code steps down into the repeat
    assert measured[-3:] == [(31, 16), (31, 64), (31, 112)]


def test_resolving_run_holds_29_periods():
    print("periods of the resolving run at 2.0 GHz, and the settle periods before its repeated code")
    codes = resolving.resolving_sequences()[0]
    windows, edges = bench.schedule(codes, 0.5e-9, settle=2, repeat=True)
    print(edges)
    assert edges == 29
    assert windows[-1]["first"] - windows[-2]["measured"] == 3
    assert bench.schedule(codes, 0.5e-9, settle=2)[1] == edges


def test_the_step_into_the_repeat_settles_after_a_long_code_too():
    print("a run of long codes whose last step, into its repeated first code, is a step down")
    codes = [(16, 0), (31, 112), (16, 0)]
    windows, edges = bench.schedule(codes, 0.5e-9, settle=2, repeat=True)
    assert windows[2]["first"] - windows[1]["measured"] == 3
    windows, _ = bench.schedule(codes, 0.5e-9, settle=2)
    assert windows[2]["first"] - windows[1]["measured"] == 1
    # a long code before a short one settles once, not twice
    windows, _ = bench.schedule([(0, 0), (31, 0), (0, 0)], 0.5e-9, settle=2, repeat=True)
    assert windows[2]["first"] - windows[1]["measured"] == 3


def test_a_long_code_holds_the_next_one_two_periods():
    print("scheduling a jump up to coarse 31 and back down")
    windows, edges = bench.schedule([(0, 0), (31, 0), (0, 0), (1, 0)], 0.5e-9)
    assert [window["measured"] - window["first"] + 1 for window in windows] == [1, 2, 2, 1]
    # the jump down leaves one unmeasured period after the long code's measured one
    assert [window["first"] for window in windows] == [3, 4, 7, 9]
    assert edges == 10


def test_a_chain_holds_the_short_code_one_period_more():
    print("scheduling the jump down for a chain of two cells")
    windows, edges = bench.schedule([(0, 0), (31, 0), (0, 0), (1, 0)], 0.5e-9, settle=2)
    assert [window["first"] for window in windows] == [3, 4, 8, 10]
    assert edges == 11


def test_hold_sets_the_shortest_window():
    windows, edges = bench.schedule([(0, 0), (3, 127), (0, 0)], 0.4e-9, hold=2)
    assert [(window["first"], window["measured"]) for window in windows] == [(3, 4), (5, 6), (7, 8)]
    assert edges == 9


def tap_netlist(tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt root a b vdd vss\n.ends\n.subckt pd ref clk hold late vdd vss\n.ends\n")
    return netlist


def test_resolving_deck_is_a_loaded_chain_at_the_fine_step(tmp_path):
    deck, run = bench.build_deck(resolving.resolving_sequences()[0], "header.spice", tap_netlist(tmp_path), 0.5e-9, 0.7,
                                 "waves.txt", cells=resolving.CELLS, max_step=resolving.STEP,
                                 settle=resolving.CELLS)
    lines = deck.splitlines()
    cells = [line for line in lines if line.startswith("X") and line.endswith("dcell")]
    assert [line.split()[0] for line in cells] == ["X1", "X2"]
    # cell 2 takes tap 1 and cell 1's retimed bits, as in the line
    assert cells[1].split()[1:3] == ["tap1", "tap2"] and cells[1].split()[4:16] == [f"qa{k}" for k in range(12)]
    assert "Xin2 tap2 vddc vss cellin" in lines
    assert {"Xpd1 tap1 tap0 vddc late1 vddc vss pd", "Xpd2 tap2 tap1 vddc late2 vddc vss pd",
            "Xpd0 tap0 tap2 vddc late0 vddc vss pd"} <= set(lines)
    assert {"Xroot0", "Xroot1", "Xroot2", "Xdiv0", "Xdiv1", "Xdiv2", "Xlocal0"} <= {line.split()[0] for line in lines if line}
    assert not any(line.startswith("Cw_end") for line in lines)
    assert any(line.startswith(".tran") and "5.000e-13" in line for line in lines)
    assert run["saved"] == ["tap0", "tap1", "tap2"] + [f"{bus}{k}" for bus in ("qa", "qb") for k in range(12)]
    assert run["windows"][-1]["first"] - run["windows"][-2]["measured"] == 3


def two_cell_waves(first, second, cycles=5, code=(3, 5)):
    """tap0 to tap2 and steady bits of a chain of two cells with known (rise, fall) delays."""
    time = np.arange(0, FIRST + (cycles + 1) * PERIOD, STEP)
    rises = FIRST + np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    waves = {"tap0": square(time, rises, falls)}
    for tap, (rise, fall) in enumerate((first, second), start=1):
        rises, falls = rises + rise, falls + fall
        waves[f"tap{tap}"] = square(time, rises, falls)
    for prefix in ("qa", "qb"):
        for k, bit in enumerate(level_bits(time[:1], lambda moment: code)):
            waves[f"{prefix}{k}"] = np.full_like(time, bit[0])
    return time, waves


@pytest.mark.parametrize("first, second", [((60 * PS, 61 * PS), (63 * PS, 60 * PS)),
                                           ((63 * PS, 60 * PS), (60 * PS, 61 * PS))])
def test_resolving_figures_of_record_are_cell_two(first, second):
    print("a chain whose cells lean opposite ways")
    time, waves = two_cell_waves(first, second)
    results, _ = cell_delays(time, waves, [{"code": (3, 5), "measured": 2}], FIRST, PERIOD, VDD, cells=2)
    assert results[(3, 5)][2][0] - results[(3, 5)][2][1] == pytest.approx(second[0] - second[1], abs=0.01 * PS)
    table = {code: {1: (rise_of(code) + first[0], fall_of(code) + first[1]),
                    2: (rise_of(code) + second[0], fall_of(code) + second[1])}
             for code in [(c, 0) for c in RESOLVED_COARSE] + [(c, f) for c in (0, 31) for f in (16, 64, 112)]}
    one = resolved_figures(table, {(0, 0): table[(0, 0)]}, 1)
    two = resolved_figures(table, {(0, 0): table[(0, 0)]}, 2)
    assert one["cell"] == 1 and two["cell"] == 2
    assert two["coarse"][0]["rise_minus_fall"] == pytest.approx(second[0] - second[1])
    assert one["coarse"][0]["rise_minus_fall"] == pytest.approx(first[0] - first[1])
    with pytest.raises(MeasureError, match="no delay of cell 2"):
        resolved_figures({code: {1: entry[1]} for code, entry in table.items()}, {(0, 0): table[(0, 0)]}, 2)


# safe override codes and the override case

def sweep_results(zero=83.0, step=8.5, span=33.0):
    """Both cells at every coarse code at fine 0, and fine 127 at coarse 0 and 31."""
    results = {(c, 0): {cell: ((zero + step * c) * PS, (zero + 0.5 + step * c) * PS) for cell in (1, 2)}
               for c in range(32)}
    for c in (0, 31):
        results[(c, 127)] = {cell: tuple(value + span * PS for value in results[(c, 0)][cell]) for cell in (1, 2)}
    return results


def test_override_table_and_its_readme_row():
    print("an ss-like line: 83.5 ps at zero, 8.5 ps a step, 33 ps of fine span, 46 ps clock to select")
    table = bench.override_table(sweep_results(), 46 * PS)
    # 2.5 GHz: low 185.704 ps at 51.93 % and 0.548 % sigma, limit 139.704 ps
    fast = table["rows"][2.5e9]
    assert fast["low"] == pytest.approx(400 * PS * (1 - 0.5193 - 3 * 0.00548))
    assert fast["limit"] == pytest.approx(139.704 * PS)
    assert (fast["inside_fine0"], fast["safe_fine0"], fast["inside_any_fine"], fast["safe_any_fine"]) == (6, 5, 2, 1)
    # 2.0 GHz: low 232.13 ps, limit 186.13 ps
    slow = table["rows"][2.0e9]
    assert (slow["inside_fine0"], slow["safe_fine0"], slow["inside_any_fine"], slow["safe_any_fine"]) == (12, 11, 8, 7)
    assert bench.table_row("ss", table) == "| ss | 46.0 ps | coarse 0 to 1 | coarse 0 to 5 | coarse 0 to 7 | coarse 0 to 11 |"
    lines = bench.override_lines("ss", table)
    assert lines[-1] == bench.table_row("ss", table)
    assert lines[-2].startswith("| Corner | Clock to select | 2.5 GHz, any fine code | 2.5 GHz, fine 0 |")


def test_override_case_steps_between_zero_and_each_last_safe_code():
    table = bench.override_table(sweep_results(), 46 * PS)
    assert bench.duty_codes(table) == [(0, 0), (1, 127), (0, 0), (5, 0), (0, 0)]
    closed = bench.override_table(sweep_results(zero=120.0), 46 * PS)
    assert closed["rows"][2.5e9]["safe_any_fine"] is None
    with pytest.raises(MeasureError, match="no safe override code"):
        bench.duty_codes(closed)
    assert bench.table_row("ss", closed).startswith("| ss | 46.0 ps | none | coarse 0 to 1 |")


@pytest.mark.parametrize("sweep_low", [249.0e-12, 251.0e-12])
def test_source_low_corrects_the_tap_drivers_duty(sweep_low):
    # tap 0 high = source low + e, and the sweep shows e as half its period less tap 0's low time
    period, target = 400 * PS, 186.56 * PS
    source = bench.source_low_for(target, period, sweep_low, 500 * PS)
    error = 250 * PS - sweep_low
    assert period - (source + error) == pytest.approx(target)
    assert source == pytest.approx((213.44 * PS) - error)


def test_override_deck_is_the_whole_line_with_an_unequal_duty(tmp_path):
    period = 1 / bench.DUTY_FCLK
    codes = [(0, 0), (2, 127), (0, 0), (5, 0), (0, 0)]
    deck, run = bench.build_deck(codes, "header.spice", tap_netlist(tmp_path), period, 0.7, "waves.txt",
                                 cells=bench.DUTY_CELLS, watched=bench.DUTY_CELLS, source_low=213.44 * PS,
                                 hold=bench.DUTY_HOLD)
    lines = deck.splitlines()
    assert [line.split()[0] for line in lines if line.endswith("dcell")] == ["X1", "X2", "X3", "X4"]
    assert "Xpd0 tap0 tap4 vddc late0 vddc vss pd" in lines
    source = next(line for line in lines if line.startswith("Vsrc"))
    assert "1.9344e-10 4.0000e-10" in source
    assert run["saved"][:5] == [f"tap{tap}" for tap in range(5)] and "qd11" in run["saved"]
    assert [window["measured"] - window["first"] + 1 for window in run["windows"]] == [2, 2, 2, 2, 2]
    with pytest.raises(BenchError, match="does not fit"):
        bench.build_deck(codes, "header.spice", tap_netlist(tmp_path), period, 0.7, "waves.txt", cells=4,
                         watched=4, source_low=395 * PS)


def test_override_case_runs_at_ss_and_says_so_elsewhere(tmp_path):
    print("the override case at tt builds and runs nothing")
    table = bench.override_table(sweep_results(), 46 * PS)
    duty = bench.override_case("tt", "header.spice", tap_netlist(tmp_path), 0.7, tmp_path, {"override": table},
                               {"tap0_low": 250 * PS}, 0.5e-9)
    assert "not run at tt" in duty["skipped"] and "cpu" not in duty
    assert not list(tmp_path.glob("cell_duty*"))
    assert bench.duty_lines(duty)[-1] == duty["skipped"]
    assert bench.DUTY_CORNERS == ("ss",)


def _resolved(coarse, fine, o_rise, o_fall):
    """A resolved_figures result with only the entries that the resolving bench prints."""
    return {"coarse": [{"rise_minus_fall": value} for value in coarse],
            "fine": [{"rise_minus_fall": value} for value in fine],
            "fits": [{"o": o_rise}, {"o": o_fall}]}


def test_resolving_figures_known_answer_in_ps():
    printed = resolving.figures(_resolved([0.10e-12, -0.25e-12, 0.05e-12], [0.02e-12, -0.04e-12], 0.012e-12,
                                          -0.029e-12))
    assert printed["rise_fall_ps"] == pytest.approx((-0.25, 0.10))
    assert printed["fine_rise_fall_ps"] == pytest.approx((-0.04, 0.02))
    assert printed["residue_ps"] == pytest.approx((0.012, -0.029))


def test_resolving_figures_take_both_extremes_in_either_order():
    values = [0.30e-12, -0.68e-12, -0.42e-12]
    forward = resolving.figures(_resolved(values, [0.1e-12, -0.09e-12], 0.0, 0.0))
    backward = resolving.figures(_resolved(values[::-1], [-0.09e-12, 0.1e-12], 0.0, 0.0))
    assert forward == backward
    assert forward["rise_fall_ps"] == pytest.approx((-0.68, 0.30))


def test_resolving_figures_fail_on_an_empty_table():
    with pytest.raises(MeasureError):
        resolving.figures(_resolved([], [0.1e-12], 0.0, 0.0))
    with pytest.raises(MeasureError):
        resolving.figures(_resolved([0.1e-12], [], 0.0, 0.0))


def test_resolving_rows_name_the_printed_figures():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "outquad.toml").read_text())
    figures = {row["figure"] for row in config["spec"] if row["figure"].startswith("resolving.")}
    printed = resolving.figures(_resolved([0.1e-12], [0.1e-12], 0.0, 0.0))
    assert figures == {f"resolving.{name}" for name in printed}
    assert "resolving" in {entry["name"] for entry in config["bench"]}


def _signoff_corner(monkeypatch, tmp_path, fclk=None):
    for name, value in {"DIR": str(tmp_path / "run"), "HEADER": "header.spice", "NETLIST": "cells.spice",
                        "CORNER": "ss", "VDD": "0.665", "TEMP": "100", "CSCALE": "1.1", "RSCALE": "1.15",
                        "WLOAD": "1.0"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    if fclk is None:
        monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_FCLK", fclk)


def test_bench_setting_takes_the_corner_at_two_gigahertz_by_default(monkeypatch, tmp_path):
    _signoff_corner(monkeypatch, tmp_path)
    header, netlist, folder, corner, vdd, fclk, period = bench.bench_setting()
    assert (header, netlist, corner, vdd, fclk) == ("header.spice", "cells.spice", "ss", 0.665, 2.0e9)
    assert period == pytest.approx(0.5e-9) and folder.is_dir()
    _signoff_corner(monkeypatch, tmp_path, "2.5e9")
    assert bench.bench_setting()[5:] == (2.5e9, pytest.approx(0.4e-9))


def test_bench_setting_fails_without_signoffs_corner(monkeypatch, tmp_path):
    _signoff_corner(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(BenchError, match="SIGNOFF_VDD"):
        bench.bench_setting()
