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
