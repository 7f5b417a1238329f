"""Lanes bench placement tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model.lanes import bracket_codes  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# Load the bench under its own name, apart from model.lanes
_SPEC = importlib.util.spec_from_file_location("lanes_bench", ROOT / "benches" / "lanes.py")
bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(bench)

pytestmark = pytest.mark.filterwarnings("error")

PS = 1e-12


def probe(error, tap4_rise=8 * PS):
    """Fine probe figures of one code: line error, spacings, duties, tap slews and tap 0's period."""
    slews = np.full(10, 8 * PS)
    slews[8] = tap4_rise
    return error, np.zeros(16), np.full(16, 50.0), slews, None


# bracket_codes

@pytest.mark.parametrize("point, codes", [(70.01, (66, 75)), (70.0, (66, 74)), (69.99, (65, 74))])
def test_bracket_codes_known_answer(point, codes):
    assert bracket_codes(point, 4) == codes


def test_bracket_codes_fail_without_room():
    with pytest.raises(MeasureError, match="no room"):
        bracket_codes(3.5, 4)
    with pytest.raises(MeasureError, match="no room"):
        bracket_codes(123.2, 4)
    assert bracket_codes(4.0, 4) == (0, 8)
    assert bracket_codes(123.0, 4) == (119, 127)


def test_bracket_codes_fail_on_a_garbled_point():
    with pytest.raises(MeasureError):
        bracket_codes(float("nan"), 4)
    with pytest.raises(MeasureError):
        bracket_codes(None, 4)


# centred_codes: the probe reads -20 ps at fine 40 and +20 ps at fine 88, so zero line error lies
# at fine 64 and a picosecond is 1.2 fine codes

@pytest.mark.parametrize("turn, point, codes", [(2.5 * PS, 67.0, (63, 71)), (-2.5 * PS, 61.0, (57, 65)),
                                                (1.0 * PS, 65.2, (61, 70))])
def test_centred_codes_follow_the_turn_with_its_sign(turn, point, codes):
    low, high, found = bench.centred_codes(3, probe(-20 * PS), probe(20 * PS), turn, 0.4)
    assert found == pytest.approx(point, abs=1e-9)
    assert (low, high) == ((3, codes[0]), (3, codes[1]))


def test_centred_codes_take_the_slew_difference_off_the_turn():
    # tap 4 rises 1 ps slower than tap 0, so a 0.4 ps/ps detector turns 0.4 ps earlier in line error
    _, _, found = bench.centred_codes(3, probe(-20 * PS, 9 * PS), probe(20 * PS, 9 * PS), 2.9 * PS, 0.4)
    assert found == pytest.approx(67.0, abs=1e-9)
    _, _, found = bench.centred_codes(3, probe(-20 * PS, 7 * PS), probe(20 * PS, 7 * PS), 2.1 * PS, 0.4)
    assert found == pytest.approx(67.0, abs=1e-9)


def test_centred_codes_fail_on_a_line_that_shortens_or_a_lock_without_room():
    with pytest.raises(MeasureError, match="lengthen"):
        bench.centred_codes(3, probe(20 * PS), probe(-20 * PS), 0.0, 0.4)
    with pytest.raises(MeasureError, match="no room"):
        bench.centred_codes(3, probe(-20 * PS), probe(20 * PS), 50 * PS, 0.4)


def test_centred_codes_fail_on_missing_slews():
    first, second = probe(-20 * PS), probe(20 * PS)
    with pytest.raises(MeasureError):
        bench.centred_codes(3, first, (second[0], None, None, None, None), 0.0, 0.4)


# receiver start from a settled state

def test_receiver_start_sets_every_node_of_a_settled_state():
    state = {"nodes": {"pad": -0.05, "in": 0.322, "amp": 0.41}, "in": 0.322, "amp": 0.41}
    text = bench.receiver_start(state, "xrx")
    assert "v(pad)=-0.050000" in text and "v(xrx.in)=0.322000" in text and "v(xrx.amp)=0.410000" in text
    assert "xcore" not in text
    assert "v(xcore.xrx.in)=0.322000" in bench.receiver_start(state)
    assert bench.receiver_start({"in": 0.348, "amp": 0.35}, "xrx") == ".ic v(xrx.in)=0.3480 v(xrx.amp)=0.3500"


@pytest.mark.parametrize("fclk, cycles", [(2.0e9, 16), (2.5e9, 20)])
def test_receiver_deck_runs_whole_periods_from_a_settled_state(tmp_path, fclk, cycles):
    corner = {"dir": tmp_path, "name": "tt", "header": str(tmp_path / "header.spice"),
              "netlist": str(tmp_path / "cells.spice")}
    state = {"nodes": {"pad": -0.05, "in": 0.322, "amp": 0.41}, "in": 0.322, "amp": 0.41}
    deck, _, stop = bench.receiver_deck(corner, state, 1 / fclk, "receiver1", {"nn1": 1e-3}, ["in", "amp"],
                                        bench.RECEIVER_SEED_SETTLE)
    assert stop == pytest.approx(cycles / fclk, rel=1e-12)
    text = deck.read_text()
    assert "v(xrx.in)=0.322000" in text and "alter @n.xrx.nn1[delvtrand]=1.0000000000e-03" in text
    _, _, stop = bench.receiver_deck(corner, {"in": 0.348, "amp": 0.35}, 1 / fclk, "receiver0", {}, ["in", "amp"])
    assert stop == pytest.approx(np.ceil(bench.RECEIVER_SETTLE * fclk) / fclk, rel=1e-12)
