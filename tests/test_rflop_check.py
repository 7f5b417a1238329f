"""Retime flop check measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import rflop  # noqa: E402
from rflop import MeasureError, droop, edge_charge, read_code, settle_time  # noqa: E402

pytestmark = pytest.mark.filterwarnings("error")

VDD = 0.7
PS = 1e-12


def ramp(time, start, duration, low, high):
    """A linear edge from low to high between start and start + duration."""
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


# droop
def test_droop_of_a_high_level_is_its_deepest_dip():
    time = np.linspace(0, 1e-6, 1001)
    value = np.full(time.size, VDD)
    value[300] = VDD - 0.03
    value[700] = VDD - 0.05
    assert droop(time, value, 0, 1e-6, 1, VDD) == pytest.approx(0.05)
    assert droop(time, value[::-1].copy(), 0, 1e-6, 1, VDD) == pytest.approx(0.05)


def test_droop_of_a_low_level_is_its_highest_bump():
    time = np.linspace(0, 1e-6, 1001)
    value = np.zeros(time.size)
    value[200] = 0.02
    value[800] = 0.06
    assert droop(time, value, 0, 1e-6, 0, VDD) == pytest.approx(0.06)
    assert droop(time, value[::-1].copy(), 0, 1e-6, 0, VDD) == pytest.approx(0.06)


def test_droop_ignores_what_lies_outside_the_window():
    time = np.linspace(0, 1e-6, 1001)
    value = np.full(time.size, VDD)
    value[100] = 0.0
    assert droop(time, value, 0.2e-6, 1e-6, 1, VDD) == pytest.approx(0.0)


def test_droop_reads_a_wrong_level_as_a_full_swing():
    time = np.linspace(0, 1e-6, 101)
    assert droop(time, np.zeros(time.size), 0, 1e-6, 1, VDD) == pytest.approx(VDD)


@pytest.mark.parametrize("start, stop, level", [(0.5e-6, 0.2e-6, 1), (0, 2e-6, 1), (0, 1e-6, 2)])
def test_droop_refuses_a_bad_window_or_level(start, stop, level):
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        droop(time, np.full(time.size, VDD), start, stop, level, VDD)


def test_droop_refuses_mismatched_vectors():
    with pytest.raises(MeasureError):
        droop(np.linspace(0, 1e-6, 10), np.zeros(9), 0, 1e-6, 0, VDD)


# settle time
def test_settle_time_of_a_falling_edge():
    time = np.arange(0, 200 * PS, 0.1 * PS)
    value = ramp(time, 20 * PS, 40 * PS, VDD, 0)
    # 10 % of the rail is reached 36 ps into the 40 ps ramp
    assert settle_time(time, value, 0, 180 * PS, VDD) == pytest.approx(56 * PS, abs=0.05 * PS)


def test_settle_time_of_a_rising_edge():
    time = np.arange(0, 200 * PS, 0.1 * PS)
    value = ramp(time, 10 * PS, 80 * PS, 0, VDD)
    assert settle_time(time, value, 0, 180 * PS, VDD) == pytest.approx(82 * PS, abs=0.05 * PS)


def test_settle_time_counts_a_late_bounce():
    time = np.arange(0, 200 * PS, 0.1 * PS)
    value = ramp(time, 10 * PS, 20 * PS, 0, VDD)
    value[(time > 100 * PS) & (time < 110 * PS)] = 0.5 * VDD
    assert settle_time(time, value, 0, 180 * PS, VDD) == pytest.approx(110 * PS, abs=0.2 * PS)


def test_settle_time_refuses_a_missed_switch():
    time = np.arange(0, 200 * PS, 0.1 * PS)
    with pytest.raises(MeasureError):
        settle_time(time, np.full(time.size, VDD), 0, 180 * PS, VDD)


def test_settle_time_refuses_a_level_off_the_rail():
    time = np.arange(0, 200 * PS, 0.1 * PS)
    value = ramp(time, 10 * PS, 20 * PS, 0, 0.5 * VDD)
    with pytest.raises(MeasureError):
        settle_time(time, value, 0, 180 * PS, VDD)


# charge
def test_edge_charge_of_a_capacitor():
    # a 1 fF load charged to the rail in 20 ps draws 0.7 fC from the source
    time = np.arange(0, 100 * PS, 0.1 * PS)
    current = np.where((time >= 10 * PS) & (time < 30 * PS), -1e-15 * VDD / (20 * PS), 0.0)
    assert edge_charge(time, current, 0, 60 * PS) == pytest.approx(0.7e-15, rel=1e-2)
    assert edge_charge(time, -current, 0, 60 * PS) == pytest.approx(-0.7e-15, rel=1e-2)


def test_edge_charge_refuses_a_window_outside_the_run():
    time = np.arange(0, 100 * PS, 0.1 * PS)
    with pytest.raises(MeasureError):
        edge_charge(time, np.zeros(time.size), 50 * PS, 200 * PS)


# code
def test_read_code_reads_each_bit():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, VDD), np.zeros(2), np.full(2, VDD)]
    assert read_code(time, bits, 0.5, VDD) == [1, 0, 1]


def test_read_code_rejects_a_bit_between_rails():
    time = np.array([0.0, 1.0])
    bits = [np.full(2, VDD), np.full(2, 0.5 * VDD)]
    assert read_code(time, bits, 0.5, VDD) is None


@pytest.mark.parametrize("measure", [
    lambda time, value: droop(time, value, 0, 1e-9, 1, VDD),
    lambda time, value: settle_time(time, value, 0, 1e-9, VDD),
    lambda time, value: edge_charge(time, value, 0, 1e-9),
])
def test_garbled_waveforms_fail(measure):
    time = np.linspace(0, 1e-9, 11)
    value = np.full(time.size, VDD)
    value[5] = np.nan
    with pytest.raises(MeasureError):
        measure(time, value)
    with pytest.raises(MeasureError):
        measure(time, None)


# tap loads of the flop check

def test_flop_check_taps_carry_the_real_loads():
    source, data, enable, _, _ = rflop.timing_schedule()
    text = rflop.circuit(dict(vdd=VDD), source, data, enable)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    on_tap = sorted((words[-1], words[1:-1].index("tap")) for words in instances
                    if "tap" in words[1:-1] and words[-1] != "tapdrv")

    # root, detector data and clock pins, divider pin, cell input, local buffer
    assert on_tap == [("cellin", 0), ("ckbuf", 0), ("ckbuf", 0), ("pd", 0), ("pd", 1), ("root", 0)]
    drivers = [words for words in instances if words[-1] == "tapdrv" and words[2] == "tap"]
    assert len(drivers) == 1
    assert not [line for line in text.splitlines() if line.startswith("C") and line.split()[1] == "tap"]


def test_flop_check_root_drives_its_branch_into_a_far_root():
    lines = [line.split() for line in rflop.tap_loads()]
    root = next(words for words in lines if words[-1] == "root" and words[1] == "tap")
    branch = next(words for words in lines if words[0].startswith("R") and words[1] == root[2])
    assert next(words for words in lines if words[-1] == "root" and words[1] == branch[2])
    halves = [words for words in lines if words[0].startswith("C")]
    assert sorted(words[1] for words in halves) == sorted([root[2], branch[2]])
    assert all(words[3] == "{10f*cscale*wload}" for words in halves)
    assert not [words for words in lines if words[0].startswith("Cw_")]
