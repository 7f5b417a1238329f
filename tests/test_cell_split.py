"""Cell bench split tests"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import BenchError  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# Load the bench under its own name, apart from model.cell
_SPEC = importlib.util.spec_from_file_location("cell_bench", ROOT / "benches" / "cell.py")
bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(bench)


@pytest.mark.parametrize("fclk", [2.0e9, 2.5e9])
def test_parts_cover_every_code_and_change(fclk):
    codes = bench.code_sequence()
    parts = bench.split_codes(codes, 1 / fclk)
    assert len(parts) == len(bench.PARTS)
    for before, after in zip(parts, parts[1:]):
        assert before[-1] == after[0]
    assert parts[0] + [code for part in parts[1:] for code in part[1:]] == codes
    pairs = set().union(*(set(zip(part, part[1:])) for part in parts))
    assert set(zip(codes, codes[1:])) <= pairs
    assert ((15, 0), (16, 0)) in pairs


@pytest.mark.parametrize("fclk", [2.0e9, 2.5e9])
def test_parts_share_the_run_nearly_equally(fclk):
    period = 1 / fclk
    parts = bench.split_codes(bench.code_sequence(), period)
    lengths = [sum(bench.periods_of(code, period) for code in part) for part in parts]
    total = sum(bench.periods_of(code, period) for code in bench.code_sequence())
    # each shared code counts in two parts, and a two-period code may not be cut
    assert max(lengths) <= total / len(parts) + 3
    assert max(lengths) - min(lengths) <= 4


def test_split_counts_long_codes_twice():
    # Ten one-period codes and four two-period codes at 2.0 GHz: the middle by count would share
    # (6, 0) or (7, 0) and leave 11 periods in one part, the middle by time shares (8, 0).
    codes = [(coarse, 0) for coarse in range(10)] + [(coarse, 0) for coarse in range(28, 32)]
    first, second = bench.split_codes(codes, 0.5e-9, count=2)
    assert first[-1] == (8, 0)
    assert [sum(bench.periods_of(code, 0.5e-9) for code in part) for part in (first, second)] == [9, 10]


def test_split_in_three_balances_the_longest_part():
    # twelve one-period codes: 5 + 5 + 4 periods with two shared codes is the best
    codes = [(coarse, 0) for coarse in range(10)] + [(coarse, 0) for coarse in range(10, 12)]
    parts = bench.split_codes(codes, 0.5e-9, count=3)
    assert [len(part) for part in parts] in ([5, 5, 4], [5, 4, 5], [4, 5, 5])


@pytest.mark.parametrize("count, codes", [(2, 2), (4, 6)])
def test_split_needs_enough_codes(count, codes):
    with pytest.raises(BenchError, match="too few"):
        bench.split_codes([(c, 0) for c in range(codes)], 0.5e-9, count=count)


def test_merge_takes_each_shared_code_from_the_later_part():
    first = {(0, 0): {1: (1, 2), 2: (3, 4)}, (1, 0): {1: (5, 6), 2: (7, 8)}}
    second = {(1, 0): {1: (50, 60), 2: (70, 80)}, (2, 0): {1: (9, 10), 2: (11, 12)}}
    third = {(2, 0): {1: (90, 100), 2: (110, 120)}, (3, 0): {1: (13, 14), 2: (15, 16)}}
    merged = bench.merge_results(first, second, third)
    assert merged == {(0, 0): first[(0, 0)], (1, 0): second[(1, 0)], (2, 0): third[(2, 0)],
                      (3, 0): third[(3, 0)]}
    assert bench.merge_results(second, first)[(1, 0)] == first[(1, 0)]


@pytest.mark.parametrize("second", [{(2, 0): {}}, {(0, 0): {}, (1, 0): {}}])
def test_merge_fails_unless_one_code_is_shared(second):
    with pytest.raises(MeasureError, match="share"):
        bench.merge_results({(0, 0): {}, (1, 0): {}}, second)


@pytest.mark.parametrize("fclk", [2.0e9, 2.5e9])
def test_range_sweep_holds_each_code_its_own_periods(fclk):
    # the range sweep's codes grow in delay, so the code before never lengthens a window
    period = 1 / fclk
    for part in bench.split_codes(bench.code_sequence(), period):
        windows, _ = bench.schedule(part, period)
        assert [window["measured"] - window["first"] + 1 for window in windows] == [
            bench.periods_of(code, period) for code in part]


def test_consecutive_codes_stay_close():
    # A change moves one coarse code at fine 0, or at most 48 fine codes at one coarse code
    codes = bench.code_sequence()
    assert codes[0] == (0, 127) and codes[4] == (0, 0) and codes[5] == (1, 0) and codes[-1] == (31, 127)
    for (c0, f0), (c1, f1) in zip(codes, codes[1:]):
        if c0 != c1:
            assert abs(c1 - c0) == 1 and f0 == f1 == 0, ((c0, f0), (c1, f1))
        else:
            assert 0 < abs(f1 - f0) <= 48, ((c0, f0), (c1, f1))
    assert len(set(codes)) == len(codes) == 40
