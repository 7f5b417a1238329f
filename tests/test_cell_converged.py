"""The range sweep's verdicts judged at a converged step: deciding codes and the check of each verdict"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model.cell import coarse_figures, converged_check, deciding_codes  # noqa: E402
from model.measure import MeasureError  # noqa: E402

PS = 1e-12
SPAN = 30 * PS


def sweep_delays(zero=80 * PS, step=9 * PS, bump=None, span=SPAN, shift=0.0):
    """Both cells' (rise, fall) delays of a line of even steps; bump adds to one coarse code's fine-0 delay
    and onwards, so the step into it is the largest; shift adds to every delay."""
    delays = {}
    for c in range(32):
        base = zero + c * step + (bump[1] if bump and c >= bump[0] else 0.0) + shift
        for fine in ((0, 127) if c in (0, 31) else (0,)):
            value = base + (span if fine == 127 else 0.0)
            # the fall is a little slower than the rise
            delays[(c, fine)] = {1: (value - 0.1 * PS, value), 2: (value, value + 0.2 * PS)}
    return delays


def override(rows):
    """An override table with the given {frequency: (limit, inside_fine0, inside_any_fine)}."""
    return {"rows": {frequency: {"limit": limit, "inside_fine0": fine0, "inside_any_fine": any_fine}
                     for frequency, (limit, fine0, any_fine) in rows.items()}}


LIMITS = {"spare_low_steps": 1, "spare_high_steps": 1, "fine_cover_steps": 2}
TABLE = override({2.5e9: (150 * PS, 7, 3), 2.0e9: (200 * PS, 13, 9)})


def test_deciding_codes_take_the_largest_step_and_the_window_ends():
    result = coarse_figures(sweep_delays(bump=(12, 1.5 * PS)))
    decided = deciding_codes(result, TABLE)
    assert decided["step"] == ((11, 0), (12, 0))
    assert decided["window"][2.5e9] == {"fine0": (7, 0), "any_fine": (3, 0)}
    assert set(decided["codes"]) == {(0, 0), (0, 127), (31, 0), (31, 127), (11, 0), (12, 0), (7, 0), (3, 0),
                                     (13, 0), (9, 0)}
    # in order of the sweep's delay, so the run steps up
    delays = [max(result["delay"][code]) for code in decided["codes"]]
    assert delays == sorted(delays)


def test_deciding_codes_take_the_largest_step_on_either_edge():
    delays = sweep_delays()
    # a fall step of 10.5 ps into coarse 5 while the rise step stays 9 ps
    for c in range(5, 32):
        for fine in ((0, 127) if c == 31 else (0,)):
            rise, fall = delays[(c, fine)][2]
            delays[(c, fine)][2] = (rise, fall + 1.5 * PS)
    decided = deciding_codes(coarse_figures(delays), TABLE)
    assert decided["step"] == ((4, 0), (5, 0)) and decided["step_edge"] == 1


def test_deciding_codes_skip_a_closed_window():
    decided = deciding_codes(coarse_figures(sweep_delays()), override({2.5e9: (50 * PS, None, None)}))
    assert decided["window"][2.5e9] == {"fine0": None, "any_fine": None}
    assert len(decided["codes"]) == 6


def check(sweep, converged, table=TABLE, limits=LIMITS):
    decided = deciding_codes(coarse_figures(sweep), table)
    return converged_check(sweep, converged, decided, table, limits)


def test_a_uniform_shift_moves_the_zero_code_and_leaves_the_step():
    sweep = sweep_delays()
    figures, window, turned = check(sweep, sweep_delays(shift=-1.0 * PS))
    rows = {row["name"]: row for row in figures}
    assert rows["zero"]["shift"] == pytest.approx(-1.0 * PS)
    assert rows["largest"]["shift"] == pytest.approx(0.0, abs=1e-18)
    # (100 - 80.2) / 9 steps at the sweep's step, (100 - 79.2) / 9 converged
    assert rows["spare_low_steps"]["sweep"] == pytest.approx(19.8 / 9)
    assert rows["spare_low_steps"]["converged"] == pytest.approx(20.8 / 9)
    # the budget margin is 100 - 1.5 x 9 - 80.2 ps
    assert rows["budget_margin"]["sweep"] == pytest.approx(6.3 * PS)
    assert not turned


def test_a_larger_converged_step_turns_fine_cover():
    # 30 / 14 = 2.14 steps at the sweep's step; 30 / 16 = 1.875 at the converged one
    sweep, converged = sweep_delays(step=14 * PS), sweep_delays(step=16 * PS)
    figures, _, turned = check(sweep, converged)
    assert any(text.startswith("fine_cover_steps") for text in turned)
    # and in the other order the verdict turns the other way, which is a turn too
    _, _, back = check(converged, sweep)
    assert any(text.startswith("fine_cover_steps") for text in back)


def test_a_longer_converged_code_leaves_the_window():
    sweep = sweep_delays()
    table = override({2.5e9: (max(sweep[(7, 0)][2]) + 0.5 * PS, 7, None)})
    _, window, turned = check(sweep, sweep_delays(shift=1.0 * PS), table)
    assert window[0]["code"] == (7, 0) and window[0]["shift"] == pytest.approx(1.0 * PS)
    assert any("code (7, 0)" in text for text in turned)
    # a shorter converged code stays inside
    _, _, kept = check(sweep, sweep_delays(shift=-1.0 * PS), table)
    assert not kept


def test_any_fine_adds_each_runs_own_span():
    sweep = sweep_delays()
    table = override({2.5e9: (500 * PS, None, 3)})
    _, window, _ = check(sweep, sweep_delays(span=SPAN + 2 * PS), table)
    # the worst delay of code (3, 0) is cell 2's fall, 80 + 27 + 0.2 ps, and the span adds 30 or 32 ps
    assert window[0]["sweep"] == pytest.approx((107.2 + 30) * PS)
    assert window[0]["converged"] == pytest.approx((107.2 + 32) * PS)


def test_a_missing_converged_code_fails():
    sweep = sweep_delays()
    converged = sweep_delays()
    del converged[(31, 127)]
    with pytest.raises(MeasureError):
        check(sweep, converged)


def test_a_garbled_converged_delay_fails():
    sweep = sweep_delays()
    converged = sweep_delays()
    converged[(0, 0)][2] = ("garbled", 80 * PS)
    with pytest.raises(MeasureError):
        check(sweep, converged)


def test_a_missing_limit_fails():
    with pytest.raises(MeasureError):
        check(sweep_delays(), sweep_delays(), limits={"spare_low_steps": 1, "spare_high_steps": 1})


def test_the_bench_reads_the_range_limits_from_the_locked_limits(tmp_path):
    import cell
    limits = cell.range_limits()
    assert limits["spare_low_steps"] >= 1 and limits["fine_cover_steps"] >= 2
    empty = tmp_path / "empty.toml"
    empty.write_text("")
    with pytest.raises(cell.BenchError):
        cell.range_limits(empty)
