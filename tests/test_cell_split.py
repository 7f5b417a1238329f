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
    first, second = bench.split_codes(codes, 1 / fclk)
    assert first[-1] == second[0]
    assert first + second[1:] == codes
    pairs = set(zip(first, first[1:])) | set(zip(second, second[1:]))
    assert set(zip(codes, codes[1:])) <= pairs
    assert ((15, 0), (16, 0)) in pairs


@pytest.mark.parametrize("fclk", [2.0e9, 2.5e9])
def test_parts_split_near_the_middle_of_the_run(fclk):
    period = 1 / fclk
    parts = bench.split_codes(bench.code_sequence(), period)
    lengths = [sum(bench.periods_of(code, period) for code in part) for part in parts]
    total = sum(bench.periods_of(code, period) for code in bench.code_sequence())
    assert abs(lengths[0] - lengths[1]) <= 2
    assert max(lengths) <= total / 2 + 2


def test_split_counts_long_codes_twice():
    # Ten one-period codes and four two-period codes at 2.0 GHz: the middle by count would share
    # (6, 0) or (7, 0) and leave 11 periods in one part, the middle by time shares (8, 0).
    codes = [(coarse, 0) for coarse in range(10)] + [(coarse, 0) for coarse in range(28, 32)]
    first, second = bench.split_codes(codes, 0.5e-9)
    assert first[-1] == (8, 0)
    assert [sum(bench.periods_of(code, 0.5e-9) for code in part) for part in (first, second)] == [9, 10]


def test_split_needs_three_codes():
    with pytest.raises(BenchError, match="too few"):
        bench.split_codes([(0, 0), (1, 0)], 0.5e-9)


def test_merge_takes_the_shared_code_from_the_second_part():
    first = {(0, 0): {1: (1, 2), 2: (3, 4)}, (1, 0): {1: (5, 6), 2: (7, 8)}}
    second = {(1, 0): {1: (50, 60), 2: (70, 80)}, (2, 0): {1: (9, 10), 2: (11, 12)}}
    merged = bench.merge_results(first, second)
    assert merged == {(0, 0): first[(0, 0)], (1, 0): second[(1, 0)], (2, 0): second[(2, 0)]}
    assert bench.merge_results(second, first)[(1, 0)] == first[(1, 0)]


@pytest.mark.parametrize("second", [{(2, 0): {}}, {(0, 0): {}, (1, 0): {}}])
def test_merge_fails_unless_one_code_is_shared(second):
    with pytest.raises(MeasureError, match="share"):
        bench.merge_results({(0, 0): {}, (1, 0): {}}, second)
