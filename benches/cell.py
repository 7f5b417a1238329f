#!/usr/bin/env python3
"""Delay cell bench"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, crossings, load_wrdata  # noqa: E402

UPPER_LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell"]
FINE_CODES = [0, 16, 64, 112, 127]
WARMUP_PERIODS = 3
RAMP = 40e-12
SOURCE_EDGE = 20e-12
CODE_EDGE = 10e-12
LOW_TARGET = 100e-12
HIGH_TARGET = 125e-12
MAX_STEP = 2.5e-12
SOLVER_OPTIONS = "abstol=1e-10 vntol=1e-5"


def progress(message):
    print(f"cell: {message}", file=sys.stderr, flush=True)


def code_sequence():
    """Codes in run order, as (coarse, fine); consecutive codes stay close."""
    codes = [(0, fine) for fine in FINE_CODES]
    codes += [(coarse, 0) for coarse in range(1, 32)]
    codes += [(31, fine) for fine in FINE_CODES[1:]]
    return codes


def bits_of(coarse, fine):
    return [(coarse >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]


def pwl_source(name, node, levels, change_times, vdd):
    """A PWL source that steps through levels, one level a window."""
    points = [(0.0, levels[0])]
    for level, start in zip(levels[1:], change_times[1:]):
        if level != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + CODE_EDGE, level))
    text = " ".join(f"{t:.4e} {v * vdd:.4g}" for t, v in points)
    return f"V{name} {node} vss pwl({text})"


def periods_of(code, period):
    """Periods a code is held before its edge is measured.

    A code loads at the falling edge of the cell's output. When the cell is longer than half a
    period less the clock to select, the next rising edge is already inside it, so that edge is
    thrown away and the one after it measured. The bound takes 75 ps plus 10 ps a coarse step
    and 60 ps clock to select, which covers the slow corner.
    """
    coarse, fine = code
    short = int((period / 2 - 135e-12) / 10e-12)
    return 1 if coarse < short else 2


def schedule(codes, period):
    """Input edges of every code window: the first one and the one measured."""
    windows, edge = [], WARMUP_PERIODS
    for code in codes:
        count = periods_of(code, period)
        windows.append({"code": code, "first": edge, "measured": edge + count - 1})
        edge += count
    return windows, edge


def build_deck(codes, header, netlist, period, vdd, data_file):
    first_edge = 100e-12
    windows, edges = schedule(codes, period)
    stop = first_edge + (edges + 2.2) * period

    # Change cell 1's code inputs just after the input's falling edge before each window, well
    # clear of the flops' sampling instant at the falling edge of tap 1 for every code and corner.
    change_times = [first_edge + (window["first"] - 1) * period + 0.52 * period for window in windows]
    lines = [
        "* Delay cell bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    lines += [f'.include "{ROOT / "spice" / (level + ".sp")}"' for level in UPPER_LEVELS]
    lines += [
        "",
        "* supply, ramped because the flops and capacitor bits have no unique operating point",
        f"Vdd vddc vss pwl(0 0 {RAMP:.3e} {{vdd}})",
        "Vss vss 0 0",
        "",
        "* clock source, inverted by the tap driver",
        f"Vsrc src vss pulse({{vdd}} 0 {first_edge - SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} "
        f"{period / 2 - SOURCE_EDGE:.4e} {period:.4e})",
        "Rsrc src drv {1k*rscale}",
        "Cw_drv drv vss {0.15f*cscale*wload}",
        "Xdrv drv tap0 vddc vss tapdrv",
        "",
        "* code for cell 1",
    ]
    names = [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(7)]
    for index, name in enumerate(names):
        levels = [bits_of(*window["code"])[index] for window in windows]
        lines.append(pwl_source(name, name, levels, change_times, vdd))
    q1 = " ".join(f"qa{k}" for k in range(12))
    q2 = " ".join(f"qb{k}" for k in range(12))
    q3 = " ".join(f"qc{k}" for k in range(12))
    lines += [
        "",
        "* three cells, the third one a load",
        f"X1 tap0 tap1 vddc {' '.join(names)} {q1} vddc vss dcell",
        f"X2 tap1 tap2 vddc {q1} {q2} vddc vss dcell",
        f"X3 tap2 tap3 vddc {q2} {q3} vddc vss dcell",
        "Xin3 tap3 vddc vss cellin",
        "",
        "* other tap loads",
        "* The spine root is stood in for by a ckbuf behind a 1 fF wire, and each detector pin",
        "* by a ckbuf.",
    ]
    for tap in range(3):
        loads = ["root", "ref", "clk"] + (["div", "local"] if tap == 0 else ["div"])
        for load in loads:
            node = f"t{tap}_{load}"
            if load == "root":
                lines.append(f"Rw_{node} tap{tap} {node}_in {{20*rscale}}")
                lines.append(f"Cw_{node}_in {node}_in vss {{1f*cscale*wload}}")
                lines.append(f"X{node} {node}_in {node} vddc vss ckbuf")
            else:
                lines.append(f"X{node} tap{tap} {node} vddc vss ckbuf")
    for net in ["tap0", "tap1", "tap2", "tap3"] + [f"q{p}{k}" for p in "abc" for k in range(12)]:
        lines.append(f"Cw_{net} {net} vss {{0.15f*cscale*wload}}")

    saved = ["tap0", "tap1", "tap2"] + [f"qa{k}" for k in range(12)] + [f"qb{k}" for k in range(12)]
    lines += [
        "",
        f".options method=trap {SOLVER_OPTIONS}",
        f".tran 1p {stop:.4e} 0 {MAX_STEP:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage trantime tranpoints traniter",
        f"wrdata {data_file} " + " ".join(f"v({net})" for net in saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved, first_edge, windows


def run_ngspice(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    before = os.times()
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT, cwd=folder)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error", line, re.I)]
    if done.returncode != 0:
        problems.append(f"ngspice exit code {done.returncode}")
    points = re.search(r"(?i)transient time-?points\s*=\s*(\d+)", text)
    if points is None:
        problems.append("no time-point count in the log")
    return cpu, int(points.group(1)) if points else 0, problems


def clean_edges(time, value, level, minimum):
    """Rising and falling crossings with runt pulses shorter than minimum removed."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    kept = []
    for event in events:
        if kept and kept[-1][1] != event[1] and event[0] - kept[-1][0] < minimum:
            kept.pop()
            continue
        if kept and kept[-1][1] == event[1]:
            continue
        kept.append(event)
    return np.array([t for t, edge in kept if edge == 1]), np.array([t for t, edge in kept if edge == 0])


def after(times, moment):
    later = times[times > moment]
    if later.size == 0:
        raise MeasureError(f"no edge after {moment:.4e} s")
    return later[0]


def code_at(time, bits, moment, vdd):
    index = min(np.searchsorted(time, moment), len(time) - 1)
    word = [int(bit[index] > vdd / 2) for bit in bits]
    coarse = sum(word[k] << k for k in range(5))
    fine = sum(word[5 + k] << k for k in range(7))
    return coarse, fine


def measure(data_file, saved, windows, first_edge, period, vdd):
    time, vectors = load_wrdata(data_file, [f"v({net})" for net in saved])
    waves = {net: vectors[f"v({net})"] for net in saved}
    level = vdd / 2
    edges = {tap: clean_edges(time, waves[tap], level, 0.2 * period) for tap in ("tap0", "tap1", "tap2")}
    cell_bits = {1: [waves[f"qa{k}"] for k in range(12)], 2: [waves[f"qb{k}"] for k in range(12)]}
    results = {}
    for window in windows:
        code = window["code"]
        expected = first_edge + window["measured"] * period
        rise_source = after(edges["tap0"][0], expected - 0.2 * period)
        if abs(rise_source - expected) > 0.2 * period:
            raise MeasureError(f"code {code}: input edge at {rise_source:.4e} s, not near {expected:.4e} s")
        fall_source = after(edges["tap0"][1], rise_source)
        entry = {}
        # Pair each edge with the first edge after it one tap on; every code's delay is under a period.
        for cell, target in ((1, "tap1"), (2, "tap2")):
            rise_out = after(edges[target][0], rise_source)
            fall_out = after(edges[target][1], fall_source)
            rise, fall = rise_out - rise_source, fall_out - fall_source
            if not (0 < rise < period and 0 < fall < period):
                raise MeasureError(f"code {code}: cell {cell} delays {rise:.3e} s and {fall:.3e} s out of range")
            for moment in (rise_source, fall_out - 2e-12):
                seen = code_at(time, cell_bits[cell], moment, vdd)
                if seen != code:
                    raise MeasureError(f"code {code}: cell {cell} held {seen} at {moment:.4e} s")
            entry[cell] = (rise, fall)
            rise_source, fall_source = rise_out, fall_out
        results[code] = entry
    return results, len(time)


def figures(results):
    """Per-cell delays of cell 2 and the three figures, each edge judged apart."""
    delay = {code: results[code][2] for code in results}
    coarse = [delay[(c, 0)] for c in range(32)]
    steps = [[coarse[c + 1][edge] - coarse[c][edge] for c in range(31)] for edge in (0, 1)]
    largest = max(max(steps[0]), max(steps[1]))
    covered = [c for c in range(32) if (c, 127) in delay]
    spans = [delay[(c, 127)][edge] - delay[(c, 0)][edge] for c in covered for edge in (0, 1)]
    zero = max(delay[(0, 0)])
    longest = min(delay[(31, 127)])
    return {
        "delay": delay,
        "steps": steps,
        "largest": largest,
        "zero": zero,
        "longest": longest,
        "fine_span": min(spans),
        "spare_low_steps": (LOW_TARGET - zero) / largest,
        "spare_high_steps": (longest - HIGH_TARGET) / largest,
        "fine_cover_steps": min(spans) / largest,
    }


def write_log(path, corner, fclk, results, result, runs):
    ps = 1e12
    lines = [f"Delay cell bench at {corner}, {fclk / 1e9:.3f} GHz (schematic)",
             "Per-cell delay is the second cell's (tap 1 to tap 2); cell 1 is listed beside it.",
             "Figures take the worse edge: the larger zero-code delay, the larger step, the smaller fine span.",
             "",
             f"zero-code delay: {result['zero'] * ps:.3f} ps",
             f"largest coarse step: {result['largest'] * ps:.3f} ps",
             f"longest code (31, 127): {result['longest'] * ps:.3f} ps",
             f"smallest fine span: {result['fine_span'] * ps:.3f} ps",
             "",
             "coarse  rise_ps  fall_ps  step_rise  step_fall  cell1_rise  cell1_fall"]
    delay = result["delay"]
    for c in range(32):
        rise, fall = delay[(c, 0)]
        step = ("", "") if c == 0 else tuple(f"{result['steps'][edge][c - 1] * ps:9.3f}" for edge in (0, 1))
        first = results[(c, 0)][1]
        lines.append(f"{c:6d} {rise * ps:8.3f} {fall * ps:8.3f} {step[0]:>10} {step[1]:>10} "
                     f"{first[0] * ps:11.3f} {first[1] * ps:11.3f}")
    lines += ["", "coarse  fine  rise_ps  fall_ps  inc_rise  inc_fall  rise_minus_fall"]
    for (c, f) in sorted(delay):
        if (c, 0) not in delay:
            continue
        rise, fall = delay[(c, f)]
        lines.append(f"{c:6d} {f:5d} {rise * ps:8.3f} {fall * ps:8.3f} {(rise - delay[(c, 0)][0]) * ps:9.3f} "
                     f"{(fall - delay[(c, 0)][1]) * ps:9.3f} {(rise - fall) * ps:16.3f}")
    lines += ["", "run  cpu_s  time_points"]
    lines += [f"{name} {cpu:.1f} {points}" for name, cpu, points in runs]
    for name in ("spare_low_steps", "spare_high_steps", "fine_cover_steps"):
        lines.append(f"{name} = {result[name]:.4f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    fclk = float(os.environ.get("SIGNOFF_FCLK") or 2.0e9)
    period = 1 / fclk
    folder.mkdir(parents=True, exist_ok=True)

    # Run every code in one transient
    codes = code_sequence()
    data_file = folder / "cell_waves.txt"
    deck, saved, first_edge, windows = build_deck(codes, header, netlist, period, vdd, data_file)
    progress(f"{corner}: {len(codes)} codes in {windows[-1]['measured'] + 1} periods at {fclk / 1e9:.3f} GHz")
    started = time.time()
    cpu, points, problems = run_ngspice(deck, folder, "cell_run")
    progress(f"{corner}: ngspice took {cpu:.1f} s of CPU ({time.time() - started:.0f} s wall), {points} time points")
    if problems:
        for problem in problems[:5]:
            progress(f"simulation failed: {problem}")
        return 1

    # Measure both cells at every code
    try:
        results, rows = measure(data_file, saved, windows, first_edge, period, vdd)
    except MeasureError as error:
        progress(f"measurement failed: {error}")
        return 1
    result = figures(results)
    negative = [(edge, c) for edge in (0, 1) for c in range(31) if result["steps"][edge][c] < 0]
    write_log(folder / "cell_log.txt", corner, fclk, results, result, [("cell_run", cpu, points)])
    for edge, c in negative:
        progress(f"NEGATIVE COARSE STEP: {'fall' if edge else 'rise'} {c} to {c + 1} is "
                 f"{result['steps'][edge][c] * 1e12:.3f} ps")
    if negative:
        with (folder / "cell_log.txt").open("a") as stream:
            stream.write(f"NEGATIVE COARSE STEPS: {len(negative)}\n")
    progress(f"{corner}: zero-code delay {result['zero'] * 1e12:.2f} ps, largest step {result['largest'] * 1e12:.2f} ps")

    for name in ("spare_low_steps", "spare_high_steps", "fine_cover_steps"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
