"""ngspice runner tests"""

import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import BenchError, check_log, ngspice_together, spice_number, time_points  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def good_log():
    return (CASES / "ngspice_ok.log").read_text()


# spice_number

@pytest.mark.parametrize("word, value", [("500p", 5e-10), ("2.5e-9", 2.5e-9), ("1.2meg", 1.2e6), ("3M", 3e-3),
                                         ("10ns", 1e-8), (".5u", 5e-7), ("7", 7.0), ("-2k", -2e3)])
def test_spice_number(word, value):
    assert spice_number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["", "p5", "{stop}", "1e-9.5", "none"])
def test_spice_number_rejects_garbled(word):
    with pytest.raises(BenchError, match="not a SPICE number"):
        spice_number(word)


# check_log

def test_good_log_passes(good_log):
    assert time_points(good_log) == 1065
    assert check_log(good_log) == 1065
    assert check_log(good_log, stop=1e-9) == 1065


def test_planned_stop_beyond_the_run_fails(good_log):
    with pytest.raises(BenchError, match="stopped at 1.000000e-09 s, planned 2.000000e-09"):
        check_log(good_log, stop=2e-9)


def test_stop_rounded_in_the_deck_passes(good_log):
    assert check_log(good_log, stop=1.000004e-9) == 1065


def test_no_time_points_fails(good_log):
    text = good_log.replace("Transient timepoints = 1065\n", "")
    with pytest.raises(BenchError, match="0 transient time-point lines"):
        check_log(text)


def test_two_time_point_lines_fail(good_log):
    with pytest.raises(BenchError, match="2 transient time-point lines"):
        check_log(good_log + "Transient timepoints = 12\n")


def test_a_second_analysis_fails(good_log):
    start = good_log.index("Doing analysis at TEMP")
    with pytest.raises(BenchError, match="ran its analysis 2 times"):
        check_log(good_log + good_log[start:start + 60] + "\n")


def test_garbled_time_points_fail(good_log):
    text = good_log.replace("Transient timepoints = 1065", "Transient timepoints = 10x65")
    with pytest.raises(BenchError, match="0 transient time-point lines"):
        check_log(text)


def test_missing_end_fails_only_with_a_stop(good_log):
    text = good_log.replace("tran_end = 1.000000e-09\n", "")
    assert check_log(text) == 1065
    with pytest.raises(BenchError, match="0 tran_end lines"):
        check_log(text, stop=1e-9)


def test_garbled_end_fails(good_log):
    text = good_log.replace("tran_end = 1.000000e-09", "tran_end = 1.0000x0e-09")
    with pytest.raises(BenchError, match="not a number"):
        check_log(text, stop=1e-9)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"tap1\"",
    "Error: no such vector tap9",
    "simulation(s) aborted",
    "Error on line 12 : xbad a b nosuch",
    "Warning: source stepping failed",
    "Fatal error: out of memory",
])
def test_failure_line_fails(good_log, line):
    with pytest.raises(BenchError, match="failure line"):
        check_log(good_log + line + "\n", stop=1e-9)


@pytest.mark.parametrize("line", [
    "Warning: Model issue on line 35 :",
    "  .model nmos_lvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...",
    "unrecognized parameter (version) - ignored",
    "Warning: singular matrix:  check node tap2",
    "Warning: Dynamic gmin stepping failed",
])
def test_known_warnings_pass(good_log, line):
    assert check_log(good_log + line + "\n", stop=1e-9) == 1065


# ngspice_together, with a stand-in ngspice that runs each deck as a shell script

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text('#!/bin/sh\nexec sh "$2"\n')
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return tmp_path


def job(folder, name, script):
    deck = folder / f"{name}.sp"
    deck.write_text(script)
    return deck, folder / f"{name}.log"


def test_jobs_run_side_by_side(fake_ngspice):
    good = CASES / "ngspice_ok.log"
    # Each deck marks its start and waits, for at most 400 polls, until it sees the other's mark.
    wait = 'i=0; while [ ! -f {other} ] && [ $i -lt 400 ]; do sleep 0.05; i=$((i+1)); done; [ -f {other} ] && cat "{log}"'
    first = job(fake_ngspice, "first", "touch first.mark\n" + wait.format(other="second.mark", log=good))
    second = job(fake_ngspice, "second", "touch second.mark\n" + wait.format(other="first.mark", log=good))
    outcomes = ngspice_together([first + (1e-9,), second + (1e-9,)])
    assert [time_points(text) for text, _ in outcomes] == [1065, 1065]
    assert all(cpu >= 0 for _, cpu in outcomes)


def test_one_slot_runs_the_jobs_one_after_the_other(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOTS", "1")
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOT_DIR", str(tmp_path / "slots"))
    good = CASES / "ngspice_ok.log"
    # Each deck fails if the other is running when it starts or while it runs
    body = ('[ -f {other}.running ] && exit 5\ntouch {me}.running\nsleep 0.3\n[ -f {other}.running ] && exit 6\n'
            'rm {me}.running\ncat "{log}"\n')
    first = job(fake_ngspice, "first", body.format(me="first", other="second", log=good))
    second = job(fake_ngspice, "second", body.format(me="second", other="first", log=good))
    outcomes = ngspice_together([first + (1e-9,), second + (1e-9,)])
    assert [time_points(text) for text, _ in outcomes] == [1065, 1065]


def test_two_slots_run_two_jobs_at_once(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOTS", "2")
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOT_DIR", str(tmp_path / "slots"))
    good = CASES / "ngspice_ok.log"
    wait = 'i=0; while [ ! -f {other} ] && [ $i -lt 400 ]; do sleep 0.05; i=$((i+1)); done; [ -f {other} ] && cat "{log}"'
    first = job(fake_ngspice, "first", "touch first.mark\n" + wait.format(other="second.mark", log=good))
    second = job(fake_ngspice, "second", "touch second.mark\n" + wait.format(other="first.mark", log=good))
    assert len(ngspice_together([first + (1e-9,), second + (1e-9,)])) == 2


@pytest.mark.parametrize("count", ["0", "two", "-1"])
def test_a_garbled_slot_count_fails(fake_ngspice, monkeypatch, count):
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOTS", count)
    deck = job(fake_ngspice, "deck", f'cat "{CASES / "ngspice_ok.log"}"\n')
    with pytest.raises(BenchError, match="not a positive count"):
        ngspice_together([deck + (1e-9,)])


@pytest.mark.parametrize("broken", [0, 1])
def test_short_stop_in_either_job_fails(fake_ngspice, broken):
    good = CASES / "ngspice_ok.log"
    jobs = [job(fake_ngspice, name, f'cat "{good}"\n') for name in ("first", "second")]
    stops = [1e-9, 1e-9]
    stops[broken] = 2e-9
    name = ("first", "second")[broken]
    with pytest.raises(BenchError, match=f"{name}.sp: the run stopped at 1.000000e-09 s, planned 2.000000e-09"):
        ngspice_together([deck + (stop,) for deck, stop in zip(jobs, stops)])


def test_missing_log_fails(fake_ngspice):
    good = CASES / "ngspice_ok.log"
    kept = job(fake_ngspice, "kept", f'cat "{good}"\n')
    lost = job(fake_ngspice, "lost", f'cat "{good}"\nrm -f lost.log\n')
    with pytest.raises(BenchError, match="lost.sp: no log"):
        ngspice_together([kept + (1e-9,), lost + (1e-9,)])


def test_failed_exit_fails(fake_ngspice):
    good = CASES / "ngspice_ok.log"
    deck = job(fake_ngspice, "exits", f'cat "{good}"\nexit 3\n')
    with pytest.raises(BenchError, match="exits.sp: exit code 3"):
        ngspice_together([deck + (1e-9,)])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = job(tmp_path, "deck", "")
    with pytest.raises(BenchError, match="can't run"):
        ngspice_together([deck + (1e-9,)])
    with pytest.raises(BenchError, match="no ngspice jobs"):
        ngspice_together([])
