"""Shared bench plumbing"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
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


_FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"is not a valid|undefined parameter|unable to open|too (few|many) parameters|can't find")


def ngspice(deck_path, log_path):
    """Run one ngspice batch job, single-threaded, and return its log text and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=Path(deck_path).parent)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = Path(log_path).read_text(errors="replace")
    failed = _FATAL.search(text)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck_path.name}: {reason}; see {log_path}")
    progress(f"{deck_path.name}: {cpu:.0f} CPU s, {time.monotonic() - start:.0f} s")
    return text, cpu


def run_bench(main, name):
    """Run a bench's main and turn a bench or measurement error into a failed exit."""
    from model.measure import MeasureError

    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
