"""ngspice runner tests"""

import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from common import (BenchError, check_log, ngspice, ngspice_together, smaller_steps, spice_number,  # noqa: E402
                    step_stop, time_points)

CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"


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


# A run stopped on a time step too small is made again at smaller steps

STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 1.413e-09, timestep = 2.5e-24: trouble with node "pad"\n'


def stepped_deck(folder, name, passing_step):
    """A deck that ends as the good log when its .tran step reads passing_step, else stops on the step."""
    script = (f"if grep -q '^\\.tran {passing_step} ' \"$0\"; then cat \"{CASES / 'ngspice_ok.log'}\"; exit 0; fi\n"
              f"printf '%s' '{STOPPED}'\nexit 1\n.tran 2p 1e-09 uic\n")
    return job(folder, name, script)


def test_smaller_steps_scale_the_step_alone():
    deck = "* deck\n.tran 2p 6.4e-09 uic\n.end\n"
    assert smaller_steps(deck, 0.75) == "* deck\n.tran 1.500000e-12 6.4e-09 uic\n.end\n"


def test_smaller_steps_scale_the_step_and_the_largest_step():
    deck = ".tran 1p 1.2e-08 0 5p uic\n"
    assert smaller_steps(deck, 0.5) == ".tran 5.000000e-13 1.2e-08 0 2.500000e-12 uic\n"


@pytest.mark.parametrize("deck", ["* no card\n", ".tran 1p 1n\n.tran 2p 1n\n", ".tran fast 1n\n", ".tran 1p\n",
                                  ".tran 1p 1n uic 0\n"])
def test_smaller_steps_refuse_a_missing_or_garbled_card(deck):
    with pytest.raises(BenchError):
        smaller_steps(deck, 0.75)


@pytest.mark.parametrize("factor", [0, 1, 1.5, -0.5])
def test_smaller_steps_refuse_a_factor_outside_zero_to_one(factor):
    with pytest.raises(BenchError, match="not between 0 and 1"):
        smaller_steps(".tran 1p 1n\n", factor)


def test_step_stop_reads_the_time():
    assert step_stop("line\n" + STOPPED) == pytest.approx(1.413e-9)
    assert step_stop((CASES / "ngspice_ok.log").read_text()) is None
    with pytest.raises(BenchError, match="not a number"):
        step_stop("Timestep too small; time = soon, timestep = 0\n")


def test_a_step_stop_runs_again_at_three_quarters_of_the_step(fake_ngspice):
    deck, log = stepped_deck(fake_ngspice, "edge", "1.500000e-12")
    (text, _), = ngspice_together([(deck, log, 1e-9)])
    assert time_points(text) == 1065
    assert time_points(log.read_text()) == 1065
    assert "Timestep too small" in (fake_ngspice / "edge_stop1.log").read_text()
    assert (fake_ngspice / "edge_step1.sp").is_file()
    assert not (fake_ngspice / "edge_step2.sp").exists()


def test_a_second_step_stop_runs_again_at_nine_sixteenths(fake_ngspice):
    deck, log = stepped_deck(fake_ngspice, "edge", "1.125000e-12")
    text, _ = ngspice(deck, log, stop=1e-9)
    assert time_points(text) == 1065
    assert (fake_ngspice / "edge_stop2.log").is_file()


def test_a_run_that_stops_at_every_step_fails(fake_ngspice):
    deck, log = stepped_deck(fake_ngspice, "edge", "9p")
    with pytest.raises(BenchError, match="edge_step2.sp: exit code 1; .*time step too small at every step tried"):
        ngspice_together([(deck, log, 1e-9)])


def test_another_failure_is_not_run_again(fake_ngspice):
    deck = job(fake_ngspice, "exits", f'cat "{CASES / "ngspice_ok.log"}"\nexit 3\n.tran 2p 1e-09 uic\n')
    with pytest.raises(BenchError, match="exits.sp: exit code 3"):
        ngspice_together([deck + (1e-9,)])
    assert not (fake_ngspice / "exits_step1.sp").exists()


def test_one_pool_holds_two_processes_to_its_slots(fake_ngspice, tmp_path, monkeypatch, capfd):
    """Two bench processes, as two trees of the faults check run them, share one slot folder."""
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOTS", "1")
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOT_DIR", str(tmp_path / "slots"))
    good = CASES / "ngspice_ok.log"
    body = ('[ -f ../{other}.running ] && exit 5\ntouch ../{me}.running\nsleep 0.3\n[ -f ../{other}.running ] && exit 6\n'
            'rm ../{me}.running\ncat "{log}"\n')
    runs = []
    for me, other in (("first", "second"), ("second", "first")):
        tree = fake_ngspice / me
        tree.mkdir()
        deck, log = job(tree, me, body.format(me=me, other=other, log=good))
        script = (f"import sys; sys.path.insert(0, {str(BENCHES)!r}); from common import ngspice; "
                  f"ngspice({str(deck)!r}, {str(log)!r}, 1e-9)")
        runs.append(subprocess.Popen([sys.executable, "-c", script]))
    assert [run.wait() for run in runs] == [0, 0]
    assert capfd.readouterr().err.count(f"ngspice slots: 1 in {tmp_path / 'slots'}") == 2


# The slot queue

def _slot_pool(tmp_path, monkeypatch, count):
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOTS", str(count))
    monkeypatch.setenv("OUTQUAD_NGSPICE_SLOT_DIR", str(tmp_path / "slots"))
    import common
    monkeypatch.setattr(common, "SLOT_POLL", 0.01)
    return common


def _waiter(common, order, label, asked):
    """Ask for a slot, note the order in which it came, and give it back."""
    import threading

    def run():
        with common.Slot():
            order.append(label)
    thread = threading.Thread(target=run)
    thread.start()
    # wait by count of tickets until this waiter's ticket is in the queue
    queue = common.Slot().folder / "queue"
    for _ in range(10000):
        if len([path for path in queue.iterdir() if not path.name.startswith(".")]) >= asked:
            break
        thread.join(0.001)
    return thread


def test_slots_go_to_the_waiters_in_the_order_they_asked(tmp_path, monkeypatch):
    common = _slot_pool(tmp_path, monkeypatch, 1)
    order = []
    holder = common.Slot().__enter__()
    threads = [_waiter(common, order, label, asked) for asked, label in enumerate("cab", start=1)]
    holder.__exit__(None, None, None)
    for thread in threads:
        thread.join(30)
    assert order == ["c", "a", "b"]
    assert not [path for path in (tmp_path / "slots" / "queue").iterdir()]


def test_a_live_older_ticket_holds_the_waiter_back(tmp_path, monkeypatch):
    common = _slot_pool(tmp_path, monkeypatch, 1)
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    name, ticket = common.take_ticket(queue)
    assert common.first_in_queue(queue, name)
    later, other = common.take_ticket(queue)
    assert not common.first_in_queue(queue, later)
    common.drop_ticket(queue / name, ticket)
    assert common.first_in_queue(queue, later)
    common.drop_ticket(queue / later, other)


def test_a_dead_waiters_ticket_is_removed_and_passed(tmp_path, monkeypatch):
    common = _slot_pool(tmp_path, monkeypatch, 1)
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    # a ticket that no process holds, older than any new one
    (queue / f"0-{0:020d}-{0:020d}-{1:08d}-{0:06d}").write_text("")
    with common.Slot():
        pass
    assert not list(queue.iterdir())


def test_a_bench_that_started_first_goes_first_though_it_asks_later(tmp_path, monkeypatch):
    common = _slot_pool(tmp_path, monkeypatch, 1)
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    late, late_ticket = common.take_ticket(queue, start=200)
    early, early_ticket = common.take_ticket(queue, start=100)
    assert common.first_in_queue(queue, early) and not common.first_in_queue(queue, late)
    common.drop_ticket(queue / early, early_ticket)
    assert common.first_in_queue(queue, late)
    common.drop_ticket(queue / late, late_ticket)


def _served_before(common, queue, asked_first, asked_second):
    """Take two tickets, each (bench start, served first), in the order given, and return the one served
    first: 0 for the ticket asked first, 1 for the other."""
    tickets = [common.take_ticket(queue, start=start, first=first) for start, first in (asked_first, asked_second)]
    firsts = [common.first_in_queue(queue, name) for name, _ in tickets]
    for name, handle in tickets:
        common.drop_ticket(queue / name, handle)
    assert firsts.count(True) == 1
    return firsts.index(True)


@pytest.mark.parametrize("asked_first, asked_second, served", [
    ((100, False), (200, True), 1),  # a served-first bench that started and asked later goes first
    ((100, True), (200, False), 0),  # and one that started and asked first goes first too
    ((200, True), (100, True), 1),  # served-first benches keep their start order, in both orders of asking
    ((100, True), (200, True), 0),
])
def test_served_first_tickets_go_first_and_keep_their_start_order(tmp_path, monkeypatch, asked_first, asked_second,
                                                                   served):
    common = _slot_pool(tmp_path, monkeypatch, 1)
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    assert _served_before(common, queue, asked_first, asked_second) == served


def test_serve_first_sets_the_class_of_later_tickets(tmp_path, monkeypatch):
    common = _slot_pool(tmp_path, monkeypatch, 1)
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    monkeypatch.setattr(common, "_SERVED_FIRST", False)
    plain, plain_ticket = common.take_ticket(queue)
    common.serve_first()
    served, served_ticket = common.take_ticket(queue)
    assert plain.startswith("1-") and served.startswith("0-")
    assert common.first_in_queue(queue, served) and not common.first_in_queue(queue, plain)
    common.drop_ticket(queue / plain, plain_ticket)
    common.drop_ticket(queue / served, served_ticket)


def test_the_slot_pool_serves_a_served_first_waiter_before_older_waiters(tmp_path, monkeypatch):
    common = _slot_pool(tmp_path, monkeypatch, 1)
    order = []
    holder = common.Slot().__enter__()
    threads = [_waiter(common, order, label, asked) for asked, label in enumerate("ab", start=1)]
    monkeypatch.setattr(common, "_SERVED_FIRST", True)
    threads.append(_waiter(common, order, "c", 3))
    holder.__exit__(None, None, None)
    for thread in threads:
        thread.join(30)
    assert order == ["c", "a", "b"]
