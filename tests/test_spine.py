"""Spine check measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))

import spine  # noqa: E402
from model.measure import MeasureError  # noqa: E402

pytestmark = pytest.mark.filterwarnings("error")

PS = 1e-12
PERIOD = 400 * PS
FREQUENCY = 1 / PERIOD
VDD = 0.70


def clock(time, first_rise, high):
    """Trapezoid clock with 15 ps edges; high runs from mid rise to mid fall."""
    phase = np.mod(time - first_rise, PERIOD)
    wave = np.interp(phase, [0, 15 * PS, high, high + 15 * PS, PERIOD], [0, VDD, VDD, 0, 0])
    wave[time < first_rise] = 0
    return wave


def write_spine(folder, rise, fall, drop=None):
    """Waves of four taps and sixteen lanes whose lane k lags its tap by rise[k] and fall[k]."""
    time = np.arange(0, 6 * PERIOD, 0.5 * PS)
    names, columns = ["time"], [time]
    for index, phase in enumerate(spine.PHASES):
        names.append(f"v(p{phase})")
        columns.append(clock(time, PERIOD / 4 * (index + 1), PERIOD / 2))
    for index, lane in enumerate(spine.LANES):
        if lane == drop:
            continue
        tap = PERIOD / 4 * (spine.PHASES.index(lane.split("_")[1]) + 1)
        names.append(f"v({lane})")
        columns.append(clock(time, tap + rise[index], PERIOD / 2 + fall[index] - rise[index]))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value:.8e}  " for value in row) for row in np.column_stack(columns)]
    (folder / "case.txt").write_text("\n".join(lines) + "\n")


# lane delays

def test_lane_delays_follow_each_lane_and_edge(tmp_path):
    rise = (40 + np.arange(16)) * PS
    fall = (60 - np.arange(16) * 0.5) * PS
    write_spine(tmp_path, rise, fall)
    measured_rise, measured_fall = spine.lane_delays(VDD, tmp_path, "case", FREQUENCY, 2)
    assert measured_rise == pytest.approx(rise, abs=0.01 * PS)
    assert measured_fall == pytest.approx(fall, abs=0.01 * PS)


def test_lane_delays_fail_on_a_missing_lane(tmp_path):
    write_spine(tmp_path, np.full(16, 40 * PS), np.full(16, 40 * PS), drop="l2_180")
    with pytest.raises(MeasureError):
        spine.lane_delays(VDD, tmp_path, "case", FREQUENCY, 2)


def test_lane_delays_fail_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        spine.lane_delays(VDD, tmp_path, "case", FREQUENCY, 2)


# path rms

def test_path_rms_of_known_shifts():
    nominal = np.array([40.0, 50.0])
    assert spine.path_rms([[41.0, 49.0], [39.0, 51.0]], nominal) == pytest.approx(1.0)
    assert spine.path_rms([[42.0, 48.0], [38.0, 52.0]], nominal) == pytest.approx(2.0)
    assert spine.path_rms([[43.0, 50.0]], nominal) == pytest.approx(np.sqrt(4.5))
    assert spine.path_rms([[40.0, 53.0]], nominal) == pytest.approx(np.sqrt(4.5))


@pytest.mark.parametrize("delays, nominal", [
    ([], [40.0]),
    ([[41.0, 49.0]], [40.0]),
    ([[41.0, np.nan]], [40.0, 50.0]),
    ([41.0, 49.0], [40.0, 50.0]),
])
def test_path_rms_refuses_bad_input(delays, nominal):
    with pytest.raises(MeasureError):
        spine.path_rms(delays, nominal)


# offsets in a log

LOG = """No. of Data Rows : 1
@n.xa.np1[delvtrand] = -1.51376e-02
@n.xa.nn1[delvtrand] = -8.25057e-03
@n.xa.np2[delvtrand] = -3.44656e-04
@n.xa.nn2[delvtrand] = 2.5e-03
@n.xb.np1[delvtrand] = -3.72081e-03
@n.xb.nn1[delvtrand] = 1.752199e-03
@n.xb.np2[delvtrand] = 6.079860e-03
@n.xb.nn2[delvtrand] = 0.000000e+00
"""


def test_offsets_read_every_device():
    values = spine.offsets(LOG, ("xa", "xb"))
    assert values["xa"] == [-1.51376e-02, -8.25057e-03, -3.44656e-04, 2.5e-03]
    assert values["xb"] == [-3.72081e-03, 1.752199e-03, 6.079860e-03, 0.0]


@pytest.mark.parametrize("log", [
    LOG.replace("@n.xb.np2[delvtrand] = 6.079860e-03\n", ""),
    LOG + "@n.xa.np1[delvtrand] = 1e-3\n",
    LOG.replace("= -8.25057e-03", "= garbled"),
    "",
])
def test_offsets_refuse_a_missing_or_garbled_log(log):
    with pytest.raises(MeasureError):
        spine.offsets(log, ("xa", "xb"))
