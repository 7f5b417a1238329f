"""Start-up load measurement tests"""

import numpy as np
import pytest

from model.measure import MeasureError
from model.startup import code_word, codes_after, falls_under, line_length, misses, strobes

pytestmark = pytest.mark.filterwarnings("error")

PS = 1e-12
PERIOD = 400 * PS
VDD = 0.7
TIME = np.arange(0, 8000) * 1 * PS


def pulses(edges, time=TIME, edge=10 * PS):
    """A wave low at the start, high between each (rise, fall) pair of crossing times."""
    wave = np.zeros(time.size)
    for rise, fall in edges:
        wave = np.maximum(wave, np.interp(time, [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2],
                                          [0.0, VDD, VDD, 0.0]))
    return wave


# strobes

def test_strobes_reads_each_rise_and_fall():
    found = strobes(TIME, pulses([(500 * PS, 1100 * PS), (3700 * PS, 4300 * PS)]), VDD)
    assert np.allclose(found, [(500 * PS, 1100 * PS), (3700 * PS, 4300 * PS)], atol=1e-15)


def test_strobes_fails_on_a_strobe_high_at_the_start():
    with pytest.raises(MeasureError, match="high at the start"):
        strobes(TIME, VDD - pulses([(3700 * PS, 4300 * PS)]), VDD)


def test_strobes_fails_on_a_strobe_still_high_at_the_end():
    with pytest.raises(MeasureError, match="pair up"):
        strobes(TIME, pulses([(500 * PS, 1100 * PS), (7000 * PS, 9000 * PS)]), VDD)


def test_strobes_leaves_out_a_strobe_open_at_the_end_only_when_asked():
    wave = pulses([(500 * PS, 1100 * PS), (3700 * PS, 4300 * PS), (7500 * PS, 9000 * PS)])
    found = strobes(TIME, wave, VDD, open_end=True)
    assert np.allclose(found, [(500 * PS, 1100 * PS), (3700 * PS, 4300 * PS)], atol=1e-15)
    with pytest.raises(MeasureError, match="pair up"):
        strobes(TIME, wave, VDD)
    closed = pulses([(500 * PS, 1100 * PS)])
    assert np.allclose(strobes(TIME, closed, VDD, open_end=True), [(500 * PS, 1100 * PS)], atol=1e-15)


def test_strobes_fails_on_no_strobe_and_on_garbled_input():
    with pytest.raises(MeasureError, match="never rises"):
        strobes(TIME, np.zeros(TIME.size), VDD)
    wave = pulses([(500 * PS, 1100 * PS)])
    wave[30] = np.nan
    with pytest.raises(MeasureError):
        strobes(TIME, wave, VDD)
    with pytest.raises(MeasureError):
        strobes(TIME, None, VDD)


# codes_after and misses

def bus(changes, width=4):
    """Bit waves of a bus that takes each (time, code) in turn, starting at the first code."""
    bits = []
    for index in range(width):
        levels = [((code >> index) & 1) * VDD for _, code in changes]
        moments = [moment for moment, _ in changes]
        bits.append(np.interp(TIME, np.repeat(moments, 2)[1:], np.repeat(levels, 2)[:-1]))
    return bits


def test_codes_after_reads_the_bus_after_each_fall():
    waves = bus([(0.0, 0b1011), (1300 * PS, 0b0110), (4500 * PS, 0b0110), (6000 * PS, 0b0001)])
    pairs = [(500 * PS, 1100 * PS), (3700 * PS, 4300 * PS)]
    assert codes_after(TIME, waves, VDD, pairs, PERIOD / 2) == [0b0110, 0b0110]
    assert codes_after(TIME, waves, VDD, [(5000 * PS, 5800 * PS)], PERIOD / 2) == [0b0001]


def test_misses_counts_from_the_second_strobe():
    assert misses([9, 5, 5], 5) == 0
    assert misses([5, 9, 5], 5) == 1
    assert misses([5, 9, 9], 5) == 2
    assert misses([9, 9, 9], 9) == 0


def test_misses_fails_without_a_strobe_to_judge():
    with pytest.raises(MeasureError):
        misses([5], 5)
    with pytest.raises(MeasureError):
        misses(None, 5)


def test_code_word_puts_the_first_bit_lowest():
    assert code_word([1, 1, 0, 0, 1]) == 0b10011
    assert code_word([0, 0, 1]) == 4
    with pytest.raises(MeasureError):
        code_word([1, 2])
    with pytest.raises(MeasureError):
        code_word([])


# falls_under

def test_falls_under_gives_signed_offsets_from_the_rise():
    falls = np.array([100, 510, 910, 1310, 2500]) * PS
    offsets = falls_under(falls, 520 * PS, 907 * PS, PERIOD)
    assert np.allclose(offsets, np.array([-10, 390]) * PS, atol=1e-16)


def test_falls_under_fails_on_a_swapped_strobe():
    with pytest.raises(MeasureError, match="before its rise"):
        falls_under(np.array([510.0]) * PS, 907 * PS, 520 * PS, PERIOD)


# line_length

def taps_of(cells, start=50 * PS, cycles=6):
    """Rises of taps 0 to 4 for cells of the given delays."""
    anchors = start + np.arange(cycles) * PERIOD
    return [anchors + sum(cells[:tap]) for tap in range(5)]


@pytest.mark.parametrize("cell, length", [(100 * PS, 0.0), (240 * PS, 560 * PS), (99 * PS, -4 * PS)])
def test_line_length_follows_each_cell(cell, length):
    taps = taps_of([cell] * 4)
    assert line_length(taps, taps[0][1], PERIOD) == pytest.approx(length, abs=1e-16)


def test_line_length_reads_unequal_cells_in_either_order():
    for cells in ([250 * PS, 110 * PS, 120 * PS, 300 * PS], [300 * PS, 120 * PS, 110 * PS, 250 * PS]):
        taps = taps_of(cells)
        assert line_length(taps, taps[0][2], PERIOD) == pytest.approx(380 * PS, abs=1e-16)


def test_line_length_fails_on_a_missing_tap_or_a_cell_past_a_period():
    taps = taps_of([100 * PS] * 4)
    with pytest.raises(MeasureError):
        line_length(taps[:4], taps[0][1], PERIOD)
    taps = taps_of([100 * PS] * 4)
    taps[3] = np.array([9000 * PS])
    with pytest.raises(MeasureError, match="tap 3"):
        line_length(taps, taps[0][1], PERIOD)
