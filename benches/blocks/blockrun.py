"""Block check plumbing on signoff's header and netlist"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
from model.measure import MeasureError, crossings, duty_cycle, load_wrdata  # noqa: E402,F401

# CPU seconds of every ngspice run of this check
CPU = []


def progress(text):
    print(text, file=sys.stderr, flush=True)


def environment():
    """The corner that signoff hands the check, with its process and run folder."""
    try:
        corner = common.environment()
    except common.BenchError as error:
        raise MeasureError(str(error)) from None
    process = os.environ.get("SIGNOFF_PROCESS", "").lower()
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise MeasureError(f"SIGNOFF_PROCESS is {process!r}; run the check through signoff")
    corner["process"] = process
    corner["dir"].mkdir(parents=True, exist_ok=True)
    return corner


def frequency(corner, allowed):
    """The row's clock frequency from SIGNOFF_FCLK, which must be one of those the check knows."""
    fclk = corner["fclk"]
    if not any(abs(fclk - value) < 1e3 for value in allowed):
        known = ", ".join(f"{value / 1e9:g}" for value in allowed)
        raise MeasureError(f"SIGNOFF_FCLK is {fclk:g}; this check runs at {known} GHz")
    return fclk


def header(corner, title, *levels, seed=None):
    """Title line, signoff's header and netlist, then the named levels above the leaf cells.

    With a seed, the header is a copy without signoff's seed line and the seed follows it, because
    ngspice keeps the first seed line that it reads.
    """
    try:
        includes = common.includes(corner, levels)
    except common.BenchError as error:
        raise MeasureError(str(error)) from None
    if seed is not None:
        includes = includes.replace(f".include {corner['header']}",
                                    f".include {header_without_seed(corner)}\n.option seed={seed}", 1)
    return f"* {title}, {corner['name']}\n{includes}\n"


def header_without_seed(corner):
    """signoff's header less its seed line, written to the run folder."""
    lines = Path(corner["header"]).read_text().splitlines()
    kept = [line for line in lines if not line.strip().lower().startswith(".option seed")]
    if len(kept) == len(lines):
        raise MeasureError(f"{corner['header']} holds no seed line; the mismatch draw would be unknown")
    if not any("mismatch.sp" in line for line in kept):
        raise MeasureError(f"{corner['header']} does not include spice/mismatch.sp")
    path = corner["dir"] / "header_unseeded.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def ngspice(folder, name, deck):
    """Run one deck in folder through the shared runner; raise on any sign of failure in its log."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"

    # Add the runner's accounting after the deck's own run line, and take the planned stop from .tran.
    runs = re.findall(r"(?im)^\s*run\s*$", deck)
    if len(runs) != 1 or not re.search(r"(?im)^\s*\.control\s*$", deck):
        raise MeasureError(f"{deck_path}: needs a .control block with one run line, has {len(runs)}")
    deck = re.sub(r"(?im)^(\s*run\s*)$", lambda match: match.group(1) + "\n" + common.ACCOUNTING, deck, count=1)
    stops = re.findall(r"(?im)^\s*\.tran\s+\S+\s+(\S+)", deck)
    if len(stops) != 1:
        raise MeasureError(f"{deck_path}: needs one .tran line, has {len(stops)}")
    deck_path.write_text(deck)
    try:
        _, cpu = common.ngspice(deck_path, log_path, common.spice_number(stops[0]))
    except common.BenchError as error:
        raise MeasureError(str(error)) from None
    CPU.append(cpu)
    return log_path


def waves(folder, name, names):
    return load_wrdata(folder / f"{name}.txt", names)


def wrdata(folder, name, vectors):
    """Control lines that write vectors to NAME.txt for load_wrdata."""
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"wrdata {folder / (name + '.txt')} {' '.join(vectors)}\n")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def farthest(values, target):
    """The value farthest from target, sign kept, so one row with a min and a max judges them all."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("farthest: no values")
    return max(values, key=lambda value: abs(value - target))


def run(main, block):
    """Run a check's main under signoff and log its CPU time; a measurement error fails the run."""
    try:
        code = main()
    except MeasureError as error:
        progress(f"{block}: {error}")
        code = 1
    progress(f"{block}: {len(CPU)} ngspice runs, {sum(CPU):.0f} CPU s, " + ("pass" if code == 0 else "FAIL"))
    return code
