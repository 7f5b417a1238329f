"""Bench log follower and lock target tests"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from follow_logs import Follower, follow  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "benches" / "follow_logs.py"


def bench_log(out, bench="loop", corner="tt_fclk_2500000000.0"):
    path = out / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


# Follower

def test_lines_as_they_grow(tmp_path):
    lines = []
    follower = Follower(tmp_path, lines.append)
    assert follower.poll() == 0
    log = bench_log(tmp_path)
    log.write_text("probe done\nsettling run: two-code")
    assert follower.poll() == 1
    assert lines == ["loop tt_fclk_2500000000.0: probe done"]
    with open(log, "a") as handle:
        handle.write(" dither\n")
    assert follower.poll() == 1
    assert lines[-1] == "loop tt_fclk_2500000000.0: settling run: two-code dither"
    assert follower.poll() == 0


def test_final_poll_writes_an_unfinished_line(tmp_path):
    lines = []
    follower = Follower(tmp_path, lines.append)
    bench_log(tmp_path).write_text("locked 1\nCPU: ngspice 1900 s")
    follower.poll()
    assert follower.poll(final=True) == 1
    assert lines == ["loop tt_fclk_2500000000.0: locked 1", "loop tt_fclk_2500000000.0: CPU: ngspice 1900 s"]


def test_log_written_afresh_is_read_from_its_start(tmp_path):
    lines = []
    follower = Follower(tmp_path, lines.append)
    log = bench_log(tmp_path)
    log.write_text("first run, line one\nfirst run, line two\n")
    follower.poll()
    log.unlink()
    log.write_text("second\n")
    follower.poll()
    assert lines[-1] == "loop tt_fclk_2500000000.0: second"


def test_every_bench_and_corner_in_order(tmp_path):
    lines = []
    bench_log(tmp_path, corner="tt_fclk_2000000000.0").write_text("b\n")
    bench_log(tmp_path, bench="cell", corner="ss").write_text("a\n")
    Follower(tmp_path, lines.append).poll()
    assert lines == ["cell ss: a", "loop tt_fclk_2000000000.0: b"]


def test_garbled_bytes_are_shown_replaced(tmp_path):
    lines = []
    bench_log(tmp_path).write_bytes(b"line \xff\xfe end\n")
    Follower(tmp_path, lines.append).poll()
    assert lines == ["loop tt_fclk_2500000000.0: line \ufffd\ufffd end"]


# follow

def test_quiet_log_gets_a_line_and_stop_reads_once_more(tmp_path):
    lines, now = [], [0.0]
    log = bench_log(tmp_path)
    log.write_text("started\n")

    def sleep(seconds):
        now[0] += 60.0
        if now[0] == 480.0:
            log.write_text("started\nclosed loop: 1618 CPU s")

    follow(tmp_path, lines.append, lambda: now[0] >= 480.0, clock=lambda: now[0], sleep=sleep, quiet=300.0)
    assert lines[0].startswith("following the bench logs under")
    assert lines[1] == "loop tt_fclk_2500000000.0: started"
    assert lines[2] == "still running after 5 min, no new bench line for 5 min"
    assert lines[3] == "loop tt_fclk_2500000000.0: closed loop: 1618 CPU s"
    assert len(lines) == 4


def test_script_ends_on_sigterm(tmp_path):
    bench_log(tmp_path).write_text("probe done\nlast")
    process = subprocess.Popen([sys.executable, str(SCRIPT), str(tmp_path), str(os.getpid())], stdout=subprocess.PIPE, text=True)
    time.sleep(1.5)
    process.send_signal(signal.SIGTERM)
    output, _ = process.communicate(timeout=10)
    assert process.returncode == 0
    assert output.splitlines()[1:] == ["loop tt_fclk_2500000000.0: probe done", "loop tt_fclk_2500000000.0: last"]


def test_script_ends_when_its_shell_is_gone(tmp_path):
    shell = subprocess.run(["bash", "-c", f'"{sys.executable}" "{SCRIPT}" "{tmp_path}" $$ >/dev/null 2>&1 & echo $!'],
                           capture_output=True, text=True, timeout=10)
    pid = int(shell.stdout.strip())
    for _ in range(50):
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            return
        time.sleep(0.1)
    os.kill(pid, signal.SIGKILL)
    pytest.fail("the follower outlived its shell by 5 s")


@pytest.mark.parametrize("arguments", [[], ["build/lock"], ["build/lock", "shell"]])
def test_script_needs_its_folder_and_shell(arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=10)
    assert done.returncode != 0
    assert "usage" in done.stderr


# make lock with a stand-in for signoff

@pytest.mark.parametrize("status", [0, 3])
def test_lock_target(tmp_path, status):
    out = tmp_path / "lock"
    command = ["make", "-s", "-C", str(ROOT), "-o", "setup", "lock", f"SIGNOFF={CASES / 'fake_signoff.sh'}",
               f"LOCK_OUT={out}", f"PYTHON={sys.executable}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=30,
                          env=dict(os.environ, FAKE_STATUS=str(status)))
    assert (done.returncode == 0) == (status == 0), done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert "loop tt_fclk_2500000000.0: probe_coarse.sp: 132 CPU s, 142 s" in lines
    assert "loop tt_fclk_2500000000.0: closed loop: 1618 CPU s" in lines
    assert lines[-2:] == ["loop tt_fclk_2500000000.0: locked 1", "row lock, met at tt"]
