#!/usr/bin/env python3
"""Bench log follower"""

import os
import signal
import sys
import time
from pathlib import Path

POLL = 1.0
# A closed loop runs for tens of minutes between two bench lines, so a quiet log gets a line of
# its own now and then to show that the run goes on
QUIET = 300.0


class Follower:
    """Every command.log under a signoff --out folder, read from where the last poll stopped."""

    def __init__(self, out, write):
        self.out = Path(out)
        self.write = write
        self.files = {}

    def label(self, path):
        parts = path.relative_to(self.out).parts[:-1]
        return " ".join(parts[-2:])

    def poll(self, final=False):
        """Write every whole new line, and on the final poll any unfinished one too; return the count."""
        count = 0
        for path in sorted(self.out.glob("**/command.log")):
            try:
                status = path.stat()
            except OSError:
                continue
            known = self.files.get(path)

            # Start again on a log written afresh
            if known is None or known["inode"] != status.st_ino or status.st_size < known["offset"]:
                known = self.files[path] = {"inode": status.st_ino, "offset": 0, "rest": b""}
            if status.st_size > known["offset"]:
                with open(path, "rb") as handle:
                    handle.seek(known["offset"])
                    data = handle.read()
                known["offset"] += len(data)
                lines = (known["rest"] + data).split(b"\n")
                known["rest"] = lines.pop()
            else:
                lines = []
            if final and known["rest"]:
                lines.append(known["rest"])
                known["rest"] = b""
            for line in lines:
                self.write(f"{self.label(path)}: {line.decode(errors='replace').rstrip()}")
            count += len(lines)
        return count


def follow(out, write, stopped, clock=time.monotonic, sleep=time.sleep, quiet=QUIET):
    """Follow the logs until stopped() is true, then read them once more."""
    follower = Follower(out, write)
    start = last = clock()
    write(f"following the bench logs under {out}")
    while not stopped():
        now = clock()
        if follower.poll():
            last = now
        elif now - last >= quiet:
            write(f"still running after {(now - start) / 60:.0f} min, no new bench line for "
                  f"{(now - last) / 60:.0f} min")
            last = now
        sleep(POLL)
    follower.poll(final=True)


def main():
    if len(sys.argv) != 3 or not sys.argv[2].isdigit():
        sys.exit("usage: follow_logs.py OUT SHELL_PID")

    # Stop on SIGTERM once signoff has ended, or when the shell that started this one is gone.
    # The shell gives its own pid, since it may end before this process can ask for its parent.
    parent = int(sys.argv[2])
    ended = []
    signal.signal(signal.SIGTERM, lambda *_: ended.append(True))

    def stopped():
        return bool(ended) or os.getppid() != parent

    follow(sys.argv[1], lambda line: print(line, flush=True), stopped)


if __name__ == "__main__":
    main()
