"""Shared bench plumbing"""

import fcntl
import itertools
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Put the root first, ahead of benches/, so that the model package wins over any bench script
if str(ROOT) in sys.path:
    sys.path.remove(str(ROOT))
sys.path.insert(0, str(ROOT))

# Levels above the leaf cells, in include order
LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell", "line", "rx", "div8", "spine", "core", "top"]


class BenchError(RuntimeError):
    pass


def environment():
    """The corner that signoff hands a command bench."""
    try:
        corner = {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "cscale": float(os.environ["SIGNOFF_CSCALE"]),
            "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "wload": float(os.environ["SIGNOFF_WLOAD"]),
        }
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run the bench through signoff") from None
    corner["fclk"] = float(os.environ.get("SIGNOFF_FCLK") or 0)
    return corner


def includes(corner, levels):
    """Header, leaf cells and the named levels above them, as .include lines."""
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    for level in levels:
        path = ROOT / "spice" / f"{level}.sp"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Log lines that void a run, and the warnings among them that don't
_FATAL = re.compile(r"(?i)error|fatal|failed|timestep too small|aborted|interrupted|no simulations run|singular|"
                    r"is not a valid|undefined parameter|unable to open|too (few|many) parameters|can't find")
# Gmin stepping may fail, with singular-matrix warnings, before source stepping finds the operating
# point. A point that is never found ends in error lines, which are not excused.
_HARMLESS = re.compile(r"(?i)unrecognized parameter|model issue|^\s*\.model|warning: singular matrix"
                       r"|warning: (dynamic|true) gmin stepping failed")
_POINTS = re.compile(r"(?im)^\s*transient time-?points\s*=\s*(\d+)\s*$")
_END = re.compile(r"(?im)^\s*tran_end\s*=\s*(\S+)\s*$")
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Control lines that put the time-point count and the last time point in the log
ACCOUNTING = "rusage trantime tranpoints traniter\nlet tran_end = time[length(time)-1]\nprint tran_end"


def spice_number(word):
    """A SPICE number such as 2.5e-9, 500p or 1.2meg."""
    match = re.fullmatch(r"(?i)\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(word))
    if not match:
        raise BenchError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


def time_points(text):
    """The transient time-point count that rusage wrote to a log."""
    found = _POINTS.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} transient time-point lines in the log, expected 1")
    return int(found[0])


def check_log(text, stop=None):
    """Raise on a failure line, a missing time-point count or, when stop is given, a run that ended early."""
    for line in text.splitlines():
        if _FATAL.search(line) and not _HARMLESS.search(line):
            raise BenchError(f"failure line: {line.strip()}")
    points = time_points(text)
    if points < 2:
        raise BenchError(f"only {points} transient time points")
    # A batch deck with .meas lines whose control block does not quit runs its transient again
    analyses = len(re.findall(r"(?m)^Doing analysis at TEMP", text))
    if analyses > 1:
        raise BenchError(f"the deck ran its analysis {analyses} times; end its control block with quit")
    if stop is None:
        return points

    # compare the last time point with the planned stop
    ends = _END.findall(text)
    if len(ends) != 1:
        raise BenchError(f"{len(ends)} tran_end lines in the log, expected 1")
    try:
        end = float(ends[0])
    except ValueError:
        raise BenchError(f"tran_end is not a number: {ends[0]!r}") from None
    if not end >= stop * (1 - 1e-5):
        raise BenchError(f"the run stopped at {end:.6e} s, planned {stop:.6e} s")
    return points


def _judge(deck_path, log_path, returncode, stop):
    """Log text of a finished job, or BenchError on a failed exit, a missing log or a failure in it."""
    try:
        if returncode != 0:
            raise BenchError(f"exit code {returncode}")
        try:
            text = Path(log_path).read_text(errors="replace")
        except OSError as error:
            raise BenchError(f"no log: {error}") from None
        check_log(text, stop)
    except BenchError as error:
        raise BenchError(f"ngspice failed on {Path(deck_path).name}: {error}; see {log_path}") from None
    return text


# Every ngspice run of every bench holds one of a fixed number of slots, one a core by default,
# so that the benches that signoff runs side by side never start more runs than there are cores:
# past that, each run's CPU time grew by about 8 % (doc/notes/ngspice-slots.md).
SLOTS_VARIABLE = "OUTQUAD_NGSPICE_SLOTS"
SLOT_DIR_VARIABLE = "OUTQUAD_NGSPICE_SLOT_DIR"
SLOT_POLL = 0.2
_SLOTS_LOGGED = False


def slot_count():
    text = os.environ.get(SLOTS_VARIABLE, "").strip()
    if not text:
        return os.cpu_count() or 1
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"{SLOTS_VARIABLE}={text!r} is not a positive count")
    return int(text)


class Slot:
    """One ngspice slot, held from entry to exit; the lock is the kernel's, so a run that dies frees it.

    Runs wait in the order of their bench's start, and of their asking within a bench: each waiter
    holds a locked ticket in the pool's queue, named by those two times, and only the first live
    ticket may take a free slot. A bench that started first so ends first, and no run waits behind
    runs that asked after it from benches that started after its own (doc/notes/ngspice-slots.md,
    Waiting in order). The runs of a bench that called serve_first go before all others, in the
    same order among themselves (The longest runs first). A ticket whose lock is free
    belongs to a process that died, and the next waiter removes it.
    """

    def __init__(self):
        self.folder = Path(os.environ.get(SLOT_DIR_VARIABLE) or ROOT / "build" / "ngspice-slots")
        self.count = slot_count()
        self.handle = None

    def __enter__(self):
        global _SLOTS_LOGGED
        queue = self.folder / "queue"
        try:
            queue.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise BenchError(f"no folder for the ngspice slots: {error}") from None

        # Name the pool once a process, so that a log shows which trees shared it
        if not _SLOTS_LOGGED:
            progress(f"ngspice slots: {self.count} in {self.folder}")
            _SLOTS_LOGGED = True
        name, ticket = take_ticket(queue)
        try:
            while True:
                if first_in_queue(queue, name):
                    for index in range(self.count):
                        handle = open(self.folder / f"slot{index}", "a")
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            handle.close()
                            continue
                        self.handle = handle
                        return self
                time.sleep(SLOT_POLL)
        finally:
            drop_ticket(queue / name, ticket)

    def __exit__(self, *exc):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.handle = None
        return False


_TICKETS = itertools.count()
# The bench's start, as its process imports this module
BENCH_START = time.time_ns()
# Whether this process's runs go before those of every bench that did not call serve_first
_SERVED_FIRST = False


def serve_first():
    """Serve this bench's ngspice runs before those of the benches that did not call it.

    For a bench whose runs are the longest of a check and start last (the resolving bench), so that
    the check ends on shorter runs rather than on a long run that asked last (doc/notes/ngspice-slots.md,
    The longest runs first).
    """
    global _SERVED_FIRST
    _SERVED_FIRST = True


def take_ticket(queue, start=None, first=None):
    """A locked ticket in the queue, named by its class (0 served first, 1 the rest), the bench's
    start and the time it was taken; returns its name and open file.

    The ticket is locked under a hidden name and then renamed, so that no waiter ever sees it unlocked.
    """
    start = BENCH_START if start is None else start
    first = _SERVED_FIRST if first is None else first
    name = f"{0 if first else 1}-{start:020d}-{time.time_ns():020d}-{os.getpid():08d}-{next(_TICKETS):06d}"
    hidden = queue / f".{name}"
    handle = open(hidden, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    os.rename(hidden, queue / name)
    return name, handle


def drop_ticket(path, handle):
    """Remove a ticket, then free its lock."""
    try:
        path.unlink()
    except FileNotFoundError:
        pass
    handle.close()


def first_in_queue(queue, name):
    """Whether no live ticket older than name waits in the queue; removes the dead ones on the way."""
    for path in sorted(queue.iterdir()):
        if path.name.startswith("."):
            continue
        if path.name >= name:
            return True
        try:
            other = open(path)
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(other, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            other.close()
            return False
        try:
            path.unlink()
        except FileNotFoundError:
            pass
        other.close()
    return True


# ngspice now and then stops a transient on "Timestep too small" at a point that a slightly
# smaller largest step passes: at ff 2.5 GHz the slew deck stopped 1.5 largest steps after the
# end of a pad edge at 2 and 2.1 ps and ran through at 1.9 and 1.5 ps, whatever the solver,
# integration method or tolerances (doc/notes/time-step-stops.md). Such a run is made again with
# its .tran card's step and largest step scaled by each factor in turn, and its figures come
# from the first run that ends. The stopped run's log is kept beside it.
STEP_RETRIES = (0.75, 0.5625)
_STEP_STOP = re.compile(r"(?i)timestep too small; time = (\S+?),")
_TRAN = re.compile(r"(?im)^\.tran[ \t]+(.*)$")


def step_stop(text):
    """The time at which a log says its transient stopped on a time step too small, or None."""
    found = _STEP_STOP.findall(text)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"the time of a time step too small is not a number: {found[-1]!r}") from None


def smaller_steps(text, factor):
    """The deck with its one .tran card's step and largest step (when given) times factor.

    The card is .tran step stop [start [largest]] [uic].
    """
    if not 0 < factor < 1:
        raise BenchError(f"step factor {factor!r} is not between 0 and 1")
    cards = _TRAN.findall(text)
    if len(cards) != 1:
        raise BenchError(f"{len(cards)} .tran cards in the deck, expected 1")
    words = cards[0].split()
    numbers = [index for index, word in enumerate(words) if word.lower() != "uic"]
    if not 2 <= len(numbers) <= 4 or numbers != list(range(len(numbers))):
        raise BenchError(f"can't read the .tran card {cards[0]!r}")
    for index in (numbers[0], numbers[3]) if len(numbers) == 4 else (numbers[0],):
        words[index] = f"{spice_number(words[index]) * factor:.6e}"
    return _TRAN.sub(lambda _: ".tran " + " ".join(words), text, count=1)


def _run_judged(deck_path, log_path, stop, init_dir):
    """Run and judge one job, again at smaller steps after a time step too small; text, CPU, wall.

    The CPU and wall time count every run. A run made again logs to log_path, and the stopped
    run's log is kept as NAME_stopN.log, its deck as NAME_stepN.sp.
    """
    deck_path, log_path = Path(deck_path), Path(log_path)
    code, cpu, wall = _run_one(deck_path, log_path, init_dir)
    try:
        return _judge(deck_path, log_path, code, stop), cpu, wall
    except BenchError as error:
        failure = error
    original = deck_path.read_text()
    for attempt, factor in enumerate(STEP_RETRIES, start=1):
        try:
            moment = step_stop(log_path.read_text(errors="replace"))
        except OSError:
            raise failure from None
        if moment is None:
            raise failure
        try:
            text = smaller_steps(original, factor)
        except BenchError as error:
            raise BenchError(f"{failure}; it can't be run again at a smaller step: {error}") from None
        retry = deck_path.with_name(f"{deck_path.stem}_step{attempt}{deck_path.suffix}")
        retry.write_text(text)
        log_path.replace(log_path.with_name(f"{log_path.stem}_stop{attempt}{log_path.suffix}"))
        progress(f"{deck_path.name}: time step too small at {moment:.6e} s; run again as {retry.name}, "
                 f"its steps times {factor:g}")
        code, more, longer = _run_one(retry, log_path, init_dir)
        cpu, wall = cpu + more, wall + longer
        try:
            return _judge(retry, log_path, code, stop), cpu, wall
        except BenchError as error:
            failure = error
    moment = step_stop(log_path.read_text(errors="replace")) if log_path.is_file() else None
    if moment is not None:
        raise BenchError(f"{failure}; it stopped on a time step too small at every step tried, last at "
                         f"{moment:.6e} s")
    raise failure


def _spiceinit(init_dir):
    return dict(os.environ, SPICE_USERINIT_DIR=str(init_dir)) if init_dir else None


def _reap(process):
    """Wait for one job and return its own CPU seconds, setting its return code. wait4 reports the
    job alone, where RUSAGE_CHILDREN would also count any job that another thread ran meanwhile."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime


def _run_one(deck_path, log_path, init_dir):
    """Run one ngspice batch job in a slot; returns its exit code, CPU seconds and wall seconds."""
    with Slot():
        start = time.monotonic()
        try:
            with open(log_path, "w") as log:
                process = subprocess.Popen(["ngspice", "-b", deck_path.name], stdout=log,
                                           stderr=subprocess.STDOUT, cwd=deck_path.parent, env=_spiceinit(init_dir))
        except FileNotFoundError as error:
            raise BenchError(f"ngspice can't run: {error}") from None
        try:
            cpu = _reap(process)
        except BaseException:
            process.kill()
            process.wait()
            raise
        return process.returncode, cpu, time.monotonic() - start


def ngspice(deck_path, log_path, stop=None, init_dir=None):
    """Run one ngspice batch job in the deck's folder and return its log text and CPU seconds.

    The deck's control block must print the time-point count, and with stop given the last time
    point too (ACCOUNTING after its run line). init_dir names the folder of .spiceinit when the
    environment's is not the one to use. The job waits for a free slot (Slot).
    """
    deck_path, log_path = Path(deck_path), Path(log_path)

    # judge the log, not only the exit code
    text, cpu, wall = _run_judged(deck_path, log_path, stop, init_dir)
    progress(f"{deck_path.name}: {cpu:.0f} CPU s, {wall:.0f} s")
    return text, cpu


def ngspice_together(jobs, init_dir=None):
    """Run ngspice batch jobs side by side and return each one's log text and CPU seconds, in job order.

    jobs lists (deck path, log path, stop). Each job starts as soon as it has a slot (Slot), and
    is judged as ngspice() judges its one; the first failure raises once every job has ended.
    """
    jobs = [(Path(deck), Path(log), stop) for deck, log, stop in jobs]
    if not jobs:
        raise BenchError("no ngspice jobs")
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(_run_judged, deck_path, log_path, stop, init_dir) for deck_path, log_path, stop in jobs]
        ended = []
        for future in futures:
            try:
                ended.append(future.result())
            except BenchError as error:
                ended.append(error)

    # judge every log, not only the exit codes
    outcomes, failures = [], []
    for (deck_path, log_path, stop), result in zip(jobs, ended):
        try:
            if isinstance(result, BenchError):
                raise result
            text, cpu, wall = result
            outcomes.append((text, cpu))
            progress(f"{deck_path.name}: {cpu:.0f} CPU s, {wall:.0f} s")
        except BenchError as error:
            progress(str(error))
            failures.append(error)
    if failures:
        raise failures[0]
    return outcomes


def run_bench(main, name):
    """Run a bench's main and turn a bench or measurement error into a failed exit."""
    from model.measure import MeasureError

    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
