#!/usr/bin/env python3
"""Delay cell bench"""

import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from common import ACCOUNTING, BenchError, environment, ngspice, ngspice_together, time_points  # noqa: E402
from model.cell import (TAPS, cell_delays, change_of, clock_to_select, coarse_figures, edge_counts,  # noqa: E402
                        held_code_faults, largest_fine_span, low_pulses, low_time, pulses, quiet_window, safe_codes,
                        short_pulses, split_pulses, swallowed_edges)
from model.measure import MeasureError, load_wrdata  # noqa: E402

UPPER_LEVELS = ["seg1", "seg2", "seg4", "seg8", "seg16", "dcell"]
FINE_CODES = [0, 16, 64, 112, 127]
WARMUP_PERIODS = 3
RAMP = 40e-12
SOURCE_EDGE = 20e-12
CODE_EDGE = 10e-12
SHORT_PULSE = 0.4
# 2 ps, as the tables, lanes and loop decks: with the two-stage unit and the 12/9-fin tap driver every
# range sweep run stopped at ff on a time step too small at 2.5 ps (doc/notes/cell-bench-ff-step.md)
MAX_STEP = 2e-12
SOLVER_OPTIONS = "abstol=1e-10 vntol=1e-5"
# Two runs: each part adds warm-up and a tail, and CI runs every ngspice job from one pool of
# slots, so the sweep's CPU counts and its wall time does not (doc/notes/cell-split.md)
PARTS = ("cell_part1", "cell_part2")
# Two cells, both measured, and tap 2 ends in the cell input replica that ends the line at tap 4,
# as in the resolving bench's deck; a third cell as tap 2's load took a third of the sweep's devices
# (doc/notes/cell-split.md, Two cells in the range sweep)
SWEEP_CELLS = 2

# Safe override codes. The tap's low time is taken at the largest lane-end duty of the lanes
# bench over every corner and frequency (ss 2.5 GHz, eight seeds, schematic), less three sigma of
# the duty's random part. That sigma is the larger of the random budget's 0.5 % (1.5 % at three
# sigma, Outquad architecture, Budgets) and the sample standard deviation of the eight seeds'
# random parts at the worst lane end, l2_270, 0.548 %. Both are from the lanes bench at ss 2.5 GHz
# with the load strobe of a period and a half, whose divider shifted the draw of the spine's
# offsets (doc/notes/startup-load.md).
WORST_DUTY = 0.5193
DUTY_SIGMA = 0.00548
GUARD_CODES = 1
OVERRIDE_FREQUENCIES = (2.5e9, 2.0e9)

# Override case: the line's four cells at 2.5 GHz, tap 0 at the worst low time
DUTY_CASE = "cell_duty"
DUTY_FCLK = 2.5e9
DUTY_CELLS = 4
DUTY_HOLD = 2
# Only at ss, whose columns of the table are the ones to keep at every corner. At tt and ff the
# step to zero from those corners' own last codes at fine 0 lost a rising edge at tap 4, and the
# case costs 310 to 420 CPU s a corner (doc/notes/cell-override-window.md).
DUTY_CORNERS = ("ss",)
LOW_TIME_TOLERANCE = 0.2e-12


def progress(message):
    print(f"cell: {message}", file=sys.stderr, flush=True)


def code_sequence():
    """Codes in run order, as (coarse, fine); consecutive codes stay close.

    The fine codes at coarse 0 run downwards, so the sweep reaches coarse 1 from fine 0. From fine 127
    the cell would shorten by the fine span less a coarse step at once, about 26 ps at ff_lowv_hot,
    which narrowed tap 2's pulse under 0.4 periods at a change inside the quiet window
    (doc/notes/cell-bench-ff-step.md).
    """
    codes = [(0, fine) for fine in reversed(FINE_CODES)]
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


def split_codes(codes, period, count=len(PARTS)):
    """count parts whose longest run is the shortest possible, each sharing one code with the next:
    the last code of one part is the first of the next, so every change between consecutive codes
    happens inside a run. A part's length counts each of its codes' periods, the shared ones in both."""
    from itertools import combinations

    if count < 2 or len(codes) < 2 * count - 1:
        raise BenchError(f"{len(codes)} codes are too few to split in {count}")
    lengths = [periods_of(code, period) for code in codes]
    best = None
    for cuts in combinations(range(1, len(codes) - 1), count - 1):
        bounds = [0, *cuts, len(codes) - 1]
        longest = max(sum(lengths[bounds[k]:bounds[k + 1] + 1]) for k in range(count))
        if best is None or longest < best[0]:
            best = (longest, bounds)
    bounds = best[1]
    return [codes[bounds[k]:bounds[k + 1] + 1] for k in range(count)]


def merge_results(*parts):
    """Delays of every part by code, each shared code taken from the later part.

    The later part measures the shared code with the next code's inputs changing while cell 2's
    measured edges are in flight, as for every other code but the last. The end of a part has no
    such change, and at tt its cell 2 delay came out 0.4 ps longer than in a single run.
    """
    merged = dict(parts[0])
    for part in parts[1:]:
        shared = set(merged) & set(part)
        if len(shared) != 1:
            raise MeasureError(f"two consecutive parts share {len(shared)} codes, expected 1")
        merged.update(part)
    return merged


def schedule(codes, period, settle=1, hold=1, repeat=False):
    """Input edges of every code window: the first one and the one measured.

    A code is held two periods when either it or the code before it is long, since the new code
    loads at the falling output edge of the old one, and at least hold periods. A long code
    followed by a short one is held settle periods more after the measured one: the short code's
    first low pulse can be a runt, and dropping it would take the measured fall with it. Each
    cell of a chain loads the short code a period after the cell before it, so a chain whose
    second cell is measured needs two. With repeat, the last code is the first again, and the
    code before it is held settle periods more whatever their lengths: a run of long codes steps
    down from its longest code there, and at tt the step from (31,112) to (16,0) left a runt that
    took the measured fall of (31,112) with it.
    """
    windows, edge = [], WARMUP_PERIODS
    for index, code in enumerate(codes):
        own = periods_of(code, period)
        count = max(own, periods_of(codes[index - 1], period) if index else 1, hold)
        windows.append({"code": code, "first": edge, "measured": edge + count - 1})
        edge += count
        if index + 1 < len(codes) and (own > periods_of(codes[index + 1], period)
                                       or repeat and index + 2 == len(codes)):
            edge += settle
    return windows, edge


def check_leaves(netlist):
    """Fail when the bench's netlist lacks a leaf block of the tap loads."""
    text = Path(netlist).read_text(errors="replace")
    missing = [name for name in ("pd", "root") if not re.search(rf"(?im)^\s*\.subckt\s+{name}\s", text)]
    if missing:
        raise BenchError(f"the netlist {netlist} lacks {', '.join(missing)}; list them in the cell bench's cells")


def tap_loads(tap):
    """Spine root with its first branch and the divider pin of one tap; tap 0 adds the local buffer."""
    lines = [
        f"Xroot{tap} tap{tap} bar{tap} vddc vss root",
        f"Cbar{tap}_near bar{tap} vss {{10f*cscale*wload}}",
        f"Rbar{tap} bar{tap} end{tap} {{100*rscale}}",
        f"Cbar{tap}_far end{tap} vss {{10f*cscale*wload}}",
        f"Xfar{tap} end{tap} rep{tap} vddc vss root",
        f"Xdiv{tap} tap{tap} div{tap} vddc vss ckbuf",
    ]
    if tap == 0:
        lines.append("Xlocal0 tap0 local0 vddc vss ckbuf")
    return lines


CELL_COMMENTS = {1: "* one cell, loaded as cell 1 of the range sweep",
                 2: "* two cells, both measured, and the cell input replica that ends the line",
                 3: "* three cells, the third one a load",
                 4: "* the line's four cells"}
BUSES = ("qa", "qb", "qc", "qd")


def build_deck(codes, header, netlist, period, vdd, data_file, cells=SWEEP_CELLS, max_step=MAX_STEP, watched=None,
               source_low=None, settle=1, hold=1, repeat=False):
    """The bench's deck and its run: cells in a chain, the first driven from a tap driver.

    watched cells have their output tap and retimed bits saved (the first two by default), and
    source_low is the time the source is low in each period, which is tap 0's high time.
    """
    first_edge = 100e-12
    watched = min(cells, 2) if watched is None else watched
    source_low = period / 2 if source_low is None else source_low
    if not 1 <= cells <= len(BUSES) or not 1 <= watched <= cells:
        raise BenchError(f"{cells} cells with {watched} watched is not a deck of this bench")
    if not SOURCE_EDGE < source_low < period - SOURCE_EDGE:
        raise BenchError(f"a source low for {source_low:.4e} s does not fit a {period:.4e} s period")
    windows, edges = schedule(codes, period, settle, hold, repeat)
    stop = float(f"{first_edge + (edges + 2.2) * period:.4e}")
    check_leaves(netlist)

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
        f"{source_low - SOURCE_EDGE:.4e} {period:.4e})",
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
        lines.append(f"Cw_{name} {name} vss {{0.15f*cscale*wload}}")
    buses = [" ".join(names)] + [" ".join(f"{prefix}{k}" for k in range(12)) for prefix in BUSES]
    lines += ["", CELL_COMMENTS[cells]]
    lines += [f"X{cell} tap{cell - 1} tap{cell} vddc {buses[cell - 1]} {buses[cell]} vddc vss dcell"
              for cell in range(1, cells + 1)]
    lines += [f"Xin{cells} tap{cells} vddc vss cellin", "",
              "* detector ring, each tap on one ref pin and one clk pin, latches transparent"]
    lines += [f"Xpd{tap} tap{tap} tap{(tap - 1) % (cells + 1)} vddc late{tap} vddc vss pd" for tap in range(1, cells + 1)]
    lines += [f"Xpd0 tap0 tap{cells} vddc late0 vddc vss pd", "", "* other tap loads"]
    if cells == 3:
        lines += ["* Tap 3 carries them too. With only a cell input and two detector pins, cell 3's output edge",
                  "* was so sharp at ff that the run stopped on a time step too small at one of its edges."]
    for tap in range(cells + 1):
        lines += tap_loads(tap)

    saved = [f"tap{tap}" for tap in range(watched + 1)]
    saved += [f"{prefix}{k}" for prefix in BUSES[:watched] for k in range(12)]
    lines += [
        "",
        "* keep only the written nets, which saves CPU and changes no value",
        ".save " + " ".join(f"v({net})" for net in saved),
        f".options method=trap {SOLVER_OPTIONS}",
        f".tran 1p {stop:.4e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        ACCOUNTING,
        f"wrdata {data_file} " + " ".join(f"v({net})" for net in saved),
        ".endc",
        ".end",
    ]
    changes = [(0.0, windows[0]["code"], windows[0]["code"])]
    changes += [(moment, before["code"], window["code"])
                for moment, before, window in zip(change_times[1:], windows, windows[1:])]
    warm_end = first_edge + (windows[0]["first"] - 0.5) * period
    run = {"saved": saved, "first_edge": first_edge, "warm_end": warm_end, "windows": windows, "stop": stop,
           "changes": changes, "data_file": data_file, "cells": cells, "watched": watched, "period": period,
           "source_low": source_low}
    return "\n".join(lines) + "\n", run


def part_pulses(time, waves, run, period, vdd):
    """Short pulses and the clock to select of one part's run."""
    short = short_pulses(time, {name: waves[name] for name in TAPS}, vdd / 2, SHORT_PULSE * period)
    select = clock_to_select(time, waves, run["changes"][1:], period, vdd)
    return short, select


def override_table(results, select):
    """The safe override codes at each frequency of OVERRIDE_FREQUENCIES, from the worst tap low time."""
    worst = {code: max(max(entry[1]), max(entry[2])) for code, entry in results.items()}
    span = largest_fine_span(results)
    rows = {frequency: safe_codes(worst, span, select, 1 / frequency, WORST_DUTY, DUTY_SIGMA, GUARD_CODES)
            for frequency in OVERRIDE_FREQUENCIES}
    return {"span": span, "select": select, "rows": rows}


def coarse_range(last):
    return "none" if last is None else f"coarse 0 to {last}"


def table_row(corner, table):
    """The corner's row of the README's table of safe override codes."""
    cells = [corner, f"{table['select'] * 1e12:.1f} ps"]
    for frequency in OVERRIDE_FREQUENCIES:
        row = table["rows"][frequency]
        cells += [coarse_range(row["safe_any_fine"]), coarse_range(row["safe_fine0"])]
    return "| " + " | ".join(cells) + " |"


def pulse_report(parts, results, period):
    """Short pulses, the quiet window and the pulses that split inside it, over both parts.

    The range sweep's source has a 50 % duty, so its changes are judged against the window of
    half a period, which is wider than that of the worst tap low time and judges more changes.
    """
    select = max(part["select"] for part in parts)
    worst = {code: max(max(entry[1]), max(entry[2])) for code, entry in results.items()}
    windows = {frequency: quiet_window(worst, select, 1 / frequency) for frequency in (2.0e9, 2.5e9)}
    own = quiet_window(worst, select, period)

    # Judge pulses from half a period before the first window's input edge. Before it cell 2 still
    # holds the code its flops woke up with, since every node starts at zero.
    split = []
    for part in parts:
        run = part["run"]
        judged = [row for row in part["short"] if row[1] >= run["warm_end"]]
        split += [(part["name"],) + tuple(row) for row in split_pulses(judged, run["changes"], own["inside"])]

    # missing rising edges, judged only at a change inside the window
    missing = []
    for part in parts:
        for tap, due, index in part["missing"]:
            old, new = change_of(due, part["run"]["changes"])
            missing.append((part["name"], tap, due, index, old, new, old in own["inside"] and new in own["inside"]))
    return {"select": select, "windows": windows, "own": own, "split": split, "missing": missing,
            "override": override_table(results, select)}


def code_text(code):
    return f"({code[0]},{code[1]})"


def override_lines(corner, table):
    """The safe override table of the log, in the form of the README's."""
    ps = 1e12
    low = 1 - WORST_DUTY - 3 * DUTY_SIGMA
    lines = ["", f"Safe override codes: the tap's low time is {low * 100:.2f} % of the period (a lane-end duty of "
             f"{WORST_DUTY * 100:.2f} % and three sigma of a {DUTY_SIGMA * 100:.2f} % random part), less the clock "
             f"to select of {table['select'] * ps:.3f} ps;",
             f"a code is inside when its worst delay is under that limit, and the safe codes stop {GUARD_CODES} "
             f"coarse code{'s' if GUARD_CODES > 1 else ''} below the last code inside.",
             f"Any fine code adds the largest fine span, {table['span'] * ps:.3f} ps (both cells and edges, "
             "coarse 0 and 31), to the delay at fine 0.",
             "fclk_ghz  low_time_ps  limit_ps  last_inside_fine0  last_inside_any_fine  safe_fine0  safe_any_fine"]
    for frequency in OVERRIDE_FREQUENCIES:
        row = table["rows"][frequency]
        lines.append(f"{frequency / 1e9:.1f} {row['low'] * ps:.3f} {row['limit'] * ps:.3f} {row['inside_fine0']} "
                     f"{row['inside_any_fine']} {row['safe_fine0']} {row['safe_any_fine']}")
    lines += ["| Corner | Clock to select | " + " | ".join(f"{frequency / 1e9:.1f} GHz, {name}"
                                                       for frequency in OVERRIDE_FREQUENCIES
                                                       for name in ("any fine code", "fine 0")) + " |",
              table_row(corner, table)]
    return lines


def duty_lines(duty):
    """The override case's section of the log."""
    ps = 1e12
    lines = ["", f"Override case: the line's {DUTY_CELLS} cells at {DUTY_FCLK / 1e9:.1f} GHz, tap 0 low for the "
             "worst low time, stepping between code zero and the last safe codes"]
    if duty.get("codes"):
        lines.append("codes: " + " ".join(code_text(code) for code in duty["codes"]))
    if "target_low" in duty:
        lines.append(f"tap 0 low time: target {duty['target_low'] * ps:.3f} ps; the range sweep's tap 0 was low for "
                     f"{duty['sweep_low'] * ps:.3f} ps of a {duty['sweep_period'] * ps:.0f} ps period, so the "
                     f"source is low for {duty['source_low'] * ps:.3f} ps")
    if duty.get("skipped"):
        return lines + [duty["skipped"]]
    if duty.get("error"):
        return lines + [f"OVERRIDE CASE FAILED: {duty['error']}"]
    run = duty["run"]
    lines += [f"Judged from {duty['start'] * ps:.0f} ps, a period before the first change, to the run's end",
              "tap  shortest_low_ps  longest_low_ps  shortest_high_ps"]
    for tap, (shortest, longest, high) in enumerate(duty["lows"]):
        lines.append(f"{tap} {shortest * ps:.3f} {longest * ps:.3f} {high * ps:.3f}")
    lines += ["Rising edges of each tap against tap 0's, every crossing counted, from tap 0's first edge after the "
              "start to its last edge that reaches every tap (the case ends at the code it starts from)",
              "tap  tap0_edges  tap_edges  delay_at_start_ps  delay_at_end_ps"]
    for tap, reference, count, lead, trail in duty["counts"]:
        lines.append(f"{tap} {reference} {count} {lead * ps:.3f} {trail * ps:.3f}")
    for tap, reference, count, _, _ in duty["split"] + duty["missing"]:
        kind = "SPLIT PULSE" if count > reference else "MISSING EDGE"
        lines.append(f"{kind} {DUTY_CASE} tap {tap}: {count} rising edges against {reference} on tap 0")
    lines += [f"Pulses under {SHORT_PULSE} periods on taps 0 to {run['watched']}: a change to a shorter code shortens "
              "the pulses around it at each tap by up to the delay that the cells before the tap lose. They are "
              "logged, and those under 0.2 periods are marked, but they do not fail the case.",
              "tap  start_ps  width_ps  level  change  under_0.2_periods"]
    for tap, start, width, high in duty["short"]:
        old, new = change_of(start, run["changes"])
        mark = "yes" if width < 0.2 * run["period"] else "no"
        lines.append(f"{tap} {start * ps:.1f} {width * ps:.1f} {'high' if high else 'low'} "
                     f"{code_text(old)}->{code_text(new)} {mark}")
    for cell, moment, expected, seen in duty["faults"]:
        lines.append(f"WRONG CODE {DUTY_CASE} cell {cell} held {code_text(seen)} at {moment * ps:.1f} ps, "
                     f"expected {code_text(expected)}")
    runts = sum(1 for row in duty["short"] if row[2] < 0.2 * run["period"])
    lines += [f"split pulses: {len(duty['split'])}, missing edges: {len(duty['missing'])}, wrong codes: "
              f"{len(duty['faults'])}, tap 0 low time over the target: {'yes' if duty['mild'] else 'no'}; "
              f"pulses under {SHORT_PULSE} periods: {len(duty['short'])}, of them under 0.2 periods: {runts}"]
    return lines


def write_log(path, corner, fclk, results, result, report, parts, duty):
    ps = 1e12
    held = "; ".join(f"{part['name']} codes {code_text(part['run']['windows'][0]['code'])} to "
                     f"{code_text(part['run']['windows'][-1]['code'])}" for part in parts)
    lines = [f"Delay cell bench at {corner}, {fclk / 1e9:.3f} GHz (schematic)",
             f"{len(parts)} runs side by side: {held}.",
             "Each code shared by two runs is measured in the later one, where the next code follows it.",
             "Per-cell delay is the second cell's (tap 1 to tap 2); cell 1 is listed beside it.",
             "Figures take the worse edge: the larger zero-code delay, the larger step, the smaller fine span.",
             "Tap loads: cell input, spine root with its first branch into the far-end root, a detector ref pin",
             "and a detector clk pin, a divider ckbuf, and on tap 0 the local ckbuf.",
             ""]
    lines += [f"zero-code delay: {result['zero'] * ps:.3f} ps",
              f"largest coarse step: {result['largest'] * ps:.3f} ps",
              f"longest code (31, 127): {result['longest'] * ps:.3f} ps",
              f"smallest fine span: {result['fine_span'] * ps:.3f} ps",
              "",
              f"Segment residue fit of the 32 coarse delays at fine 0, d(c) = d0 + u c + o s(c), at the "
              f"{MAX_STEP * 1e12:.1f} ps step (the resolving bench gives it at 0.5 ps)",
              "edge  d0_ps  u_ps  o_ps  rms_ps"]
    for edge, fit in zip(("rise", "fall"), result["fits"]):
        lines.append(f"{edge} {fit['d0'] * ps:.3f} {fit['u'] * ps:.3f} {fit['o'] * ps:.3f} {fit['rms'] * ps:.3f}")
    lines += ["", "coarse  rise_ps  fall_ps  step_rise  step_fall  cell1_rise  cell1_fall"]
    delay = result["delay"]
    for c in range(32):
        rise, fall = delay[(c, 0)]
        step = ("", "") if c == 0 else tuple(f"{result['steps'][edge][c - 1] * ps:9.3f}" for edge in (0, 1))
        first = results[(c, 0)][1]
        lines.append(f"{c:6d} {rise * ps:8.3f} {fall * ps:8.3f} {step[0]:>10} {step[1]:>10} "
                     f"{first[0] * ps:11.3f} {first[1] * ps:11.3f}")
    lines += ["", "coarse  fine  rise_ps  fall_ps  inc_rise  inc_fall  rise_minus_fall"]
    for (c, f) in sorted(delay):
        rise, fall = delay[(c, f)]
        lines.append(f"{c:6d} {f:5d} {rise * ps:8.3f} {fall * ps:8.3f} {(rise - delay[(c, 0)][0]) * ps:9.3f} "
                     f"{(fall - delay[(c, 0)][1]) * ps:9.3f} {(rise - fall) * ps:16.3f}")

    # quiet window
    lines += ["", f"Quiet window: clock to select {report['select'] * ps:.3f} ps (worst over both cells and every change)",
              "A code is inside when its worst delay over both edges and both cells is under the limit.",
              "The range sweep's source has a 50 % duty, so its changes are judged against half a period.",
              "fclk_ghz  limit_ps  longest_coarse_inside"]
    for frequency, window in report["windows"].items():
        mark = " (this run)" if abs(frequency - fclk) < 1e6 else " (from this run's delays)"
        lines.append(f"{frequency / 1e9:.1f} {window['limit'] * ps:.3f} {window['longest_coarse']}{mark}")

    # pulses of each part, timed from its own start
    for part in parts:
        run = part["run"]
        lines += ["", f"Pulses under {SHORT_PULSE} periods on taps 0 to 2 in {part['name']}; those before "
                  f"{run['warm_end'] * ps:.0f} ps are warm-up and not judged",
                  "tap  start_ps  width_ps  level  change  dropped"]
        dropped_starts = {(tap, round(row[0] * 1e15)) for tap, name in enumerate(TAPS) for row in part["dropped"][name]}
        for tap, start, width, high in part["short"]:
            old, new = change_of(start, run["changes"])
            where = "warm-up" if start < run["warm_end"] else f"{code_text(old)}->{code_text(new)}"
            mark = "yes" if (tap, round(start * 1e15)) in dropped_starts else "no"
            lines.append(f"{tap} {start * ps:.1f} {width * ps:.1f} {'high' if high else 'low'} {where} {mark}")
    count = sum(len(part["dropped"][name]) for part in parts for name in TAPS)
    lines += ["", "Missing rising edges on taps 0 to 2, one due every reference period from the end of warm-up;",
              "a missing edge at a change whose two codes are inside the quiet window fails the bench",
              f"missing edges: {len(report['missing'])}, inside the quiet window: "
              f"{sum(1 for row in report['missing'] if row[6])}"]
    for name, tap, due, index, old, new, inside in report["missing"]:
        lines.append(f"MISSING EDGE {name} tap {tap} due at {due * ps:.1f} ps, reference period {index}, "
                     f"{code_text(old)}->{code_text(new)}, {'inside' if inside else 'outside'} the quiet window")
    lines += ["", f"dropped pulses (under 0.2 periods): {count}",
              f"split pulses inside the quiet window: {len(report['split'])}"]
    for name, tap, start, width, high, old, new in report["split"]:
        lines.append(f"SPLIT PULSE {name} tap {tap} at {start * ps:.1f} ps, {width * ps:.1f} ps "
                     f"{'high' if high else 'low'}, {code_text(old)}->{code_text(new)}")

    lines += override_lines(corner, report["override"])
    lines += duty_lines(duty)
    lines += ["", "run  cpu_s  time_points  largest_step_ps"]
    lines += [f"{part['name']} {part['cpu']:.1f} {part['points']} {part['step'] * ps:.1f}"
              for part in parts + [duty] if "cpu" in part]
    sweep = sum(part["cpu"] for part in parts)
    lines.append(f"CPU: range sweep {sweep:.1f} s, override case "
                 + (f"{duty['cpu']:.1f} s" if "cpu" in duty else "not run"))
    for name in ("spare_low_steps", "spare_high_steps", "fine_cover_steps"):
        lines.append(f"{name} = {result[name]:.4f}")
    path.write_text("\n".join(lines) + "\n")


def bench_setting():
    """The run's netlist, folder, corner, supply and frequency, from the corner that signoff hands the
    bench (common.environment), at 2.0 GHz where no frequency is given."""
    corner = environment()
    corner["dir"].mkdir(parents=True, exist_ok=True)
    fclk = corner["fclk"] or 2.0e9
    return corner["header"], corner["netlist"], corner["dir"], corner["name"], corner["vdd"], fclk, 1 / fclk


def run_jobs(jobs, corner, what, say):
    """Run the jobs side by side, note each one's CPU and time points, and say what they took; a failure
    is a BenchError."""
    started = time.time()
    outcomes = ngspice_together([(entry["deck"], entry["log"], entry["run"]["stop"]) for entry in jobs])
    for entry, (text, cpu) in zip(jobs, outcomes):
        entry["cpu"], entry["points"] = cpu, time_points(text)
    say(f"{corner}: {what} took {sum(entry['cpu'] for entry in jobs):.1f} CPU s ({time.time() - started:.0f} s wall), "
        + ", ".join(f"{entry['name']} {entry['points']} time points" for entry in jobs))


def main():
    header, netlist, folder, corner, vdd, fclk, period = bench_setting()

    # Run the range sweep's parts side by side; the resolving deck is a bench of its own (benches/resolving.py)
    parts = []
    for name, codes in zip(PARTS, split_codes(code_sequence(), period)):
        parts.append(job(name, codes, header, netlist, period, vdd, folder, SWEEP_CELLS, MAX_STEP))
        progress(f"{corner}: {name} runs {len(codes)} codes, {code_text(codes[0])} to {code_text(codes[-1])}, "
                 f"in {parts[-1]['run']['windows'][-1]['measured'] + 1} periods at {fclk / 1e9:.3f} GHz")
    try:
        run_jobs(parts, corner, "the range sweep", progress)
    except BenchError as error:
        progress(f"simulation failed: {error}")
        return 1

    try:
        results, result, report = analyse_sweep(parts, period, vdd)
    except MeasureError as error:
        progress(f"measurement failed: {error}")
        return 1

    # Run the override case at the safe codes just found
    duty = override_case(corner, header, netlist, vdd, folder, report, parts[0], period)
    write_log(folder / "cell_log.txt", corner, fclk, results, result, report, parts, duty)
    return verdict(corner, result, report, duty, parts)


def job(name, codes, header, netlist, period, vdd, folder, cells, step, **options):
    """Write one deck of the bench and return its job."""
    deck, run = build_deck(codes, header, netlist, period, vdd, folder / f"{name}_waves.txt", cells, step, **options)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    return {"name": name, "run": run, "deck": deck_path, "log": folder / f"{name}.log", "step": step}


def waves_of(run):
    stamps, vectors = load_wrdata(run["data_file"], [f"v({net})" for net in run["saved"]])
    return stamps, {net: vectors[f"v({net})"] for net in run["saved"]}


def analyse_sweep(parts, period, vdd):
    """Measure both cells at every code of each part, the pulses, missing edges and tap 0's low time."""
    for part in parts:
        run = part["run"]
        stamps, waves = waves_of(run)
        part["results"], part["dropped"] = cell_delays(stamps, waves, run["windows"], run["first_edge"], period, vdd)
        part["short"], part["select"] = part_pulses(stamps, waves, run, period, vdd)
        part["missing"] = swallowed_edges(stamps, {name: waves[name] for name in TAPS}, vdd / 2,
                                          run["warm_end"], run["stop"], period, run["first_edge"])
        part["tap0_low"] = float(np.median(low_pulses(stamps, waves["tap0"], vdd / 2, run["warm_end"])[:, 1]))
    results = merge_results(*(part["results"] for part in parts))
    return results, coarse_figures(results), pulse_report(parts, results, period)


def duty_codes(table):
    """The override case's codes: from code zero to each last safe code at DUTY_FCLK and back."""
    row = table["rows"][DUTY_FCLK]
    if row["safe_any_fine"] is None or row["safe_fine0"] is None:
        raise MeasureError(f"no safe override code at {DUTY_FCLK / 1e9:.1f} GHz, so the override case has no code "
                           "to step from")
    return [(0, 0), (row["safe_any_fine"], 127), (0, 0), (row["safe_fine0"], 0), (0, 0)]


def source_low_for(target, period, sweep_low, sweep_period):
    """The source's low time that leaves tap 0 low for target.

    The tap driver makes tap 0's high time differ from the source's low time by a fixed amount,
    which the range sweep's 50 % source shows as tap 0's low time less half its period.
    """
    return period - target - (sweep_period / 2 - sweep_low)


def override_case(corner, header, netlist, vdd, folder, report, sweep, sweep_period):
    """Run and judge the override case; a failure to build, run or measure it is kept in the result."""
    period = 1 / DUTY_FCLK
    duty = {"name": DUTY_CASE}
    if corner not in DUTY_CORNERS:
        duty["skipped"] = (f"The override case is not run at {corner}: it runs at {', '.join(DUTY_CORNERS)}, "
                           "whose columns of the table are the ones to keep at every corner.")
        return duty
    try:
        duty["codes"] = duty_codes(report["override"])
        duty["target_low"] = low_time(period, WORST_DUTY, DUTY_SIGMA)
        duty["sweep_low"], duty["sweep_period"] = sweep["tap0_low"], sweep_period
        duty["source_low"] = source_low_for(duty["target_low"], period, sweep["tap0_low"], sweep_period)
        duty.update(job(DUTY_CASE, duty["codes"], header, netlist, period, vdd, folder, DUTY_CELLS, MAX_STEP,
                        watched=DUTY_CELLS, source_low=duty["source_low"], hold=DUTY_HOLD))
        progress(f"{corner}: {DUTY_CASE} runs the line's {DUTY_CELLS} cells at {DUTY_FCLK / 1e9:.1f} GHz through "
                 + " ".join(code_text(code) for code in duty["codes"]))
        text, duty["cpu"] = ngspice(duty["deck"], duty["log"], duty["run"]["stop"])
        duty["points"] = time_points(text)
        judge_duty(duty, vdd)
    except (BenchError, MeasureError) as error:
        duty["error"] = str(error)
    return duty


def judge_duty(duty, vdd):
    """Pulses, edges, held codes and low times of the override case, from a period before its first change."""
    run = duty["run"]
    period, level = run["period"], vdd / 2
    stamps, waves = waves_of(run)
    taps = {f"tap{tap}": waves[f"tap{tap}"] for tap in range(run["watched"] + 1)}
    start = duty["start"] = run["changes"][1][0] - period
    duty["short"] = [row for row in short_pulses(stamps, taps, level, SHORT_PULSE * period) if row[1] >= start]
    duty["counts"] = edge_counts(stamps, taps, level, start, period)
    duty["split"] = [row for row in duty["counts"] if row[2] > row[1]]
    duty["missing"] = [row for row in duty["counts"] if row[2] < row[1]]

    # every cell holds each window's code just before the next change
    ends = [change[0] for change in run["changes"][1:]] + [run["stop"]]
    checks = [(moment - 1e-12, window["code"]) for moment, window in zip(ends, run["windows"])]
    bits = {cell: [waves[f"{BUSES[cell - 1]}{k}"] for k in range(12)] for cell in range(1, run["watched"] + 1)}
    duty["faults"] = held_code_faults(stamps, bits, checks, level)

    duty["lows"] = []
    for wave in taps.values():
        rows = pulses(stamps, wave, level)
        lows, highs = low_pulses(stamps, wave, level, start)[:, 1], rows[(rows[:, 2] == 1) & (rows[:, 0] >= start)]
        if highs.shape[0] == 0:
            raise MeasureError(f"no whole high pulse after {start:.4e} s")
        duty["lows"].append((float(lows.min()), float(lows.max()), float(highs[:, 1].min())))
    duty["mild"] = duty["lows"][0][1] > duty["target_low"] + LOW_TIME_TOLERANCE


def verdict(corner, result, report, duty, parts):
    """Report the figures and what the bench failed on; 1 on a failure."""
    ps = 1e12
    negative = [(edge, c) for edge in (0, 1) for c in range(31) if result["steps"][edge][c] < 0]
    for edge, c in negative:
        progress(f"NEGATIVE COARSE STEP: {'fall' if edge else 'rise'} {c} to {c + 1} is "
                 f"{result['steps'][edge][c] * ps:.3f} ps")
    count = sum(len(part["dropped"][name]) for part in parts for name in TAPS)
    short = sum(len(part["short"]) for part in parts)
    progress(f"{corner}: {count} pulses under 0.2 periods dropped, {short} under {SHORT_PULSE} "
             f"periods, listed in cell_log.txt")
    for fit, edge in zip(result["fits"], ("rise", "fall")):
        progress(f"{corner}: range sweep residue fit {edge} at the {MAX_STEP * ps:.1f} ps step: "
                 f"u {fit['u'] * ps:.3f} ps, o {fit['o'] * ps:.3f} ps")
    own = report["own"]
    progress(f"{corner}: quiet window of the range sweep under {own['limit'] * ps:.1f} ps (clock to select "
             f"{report['select'] * ps:.1f} ps), up to coarse {own['longest_coarse']} at fine 0")
    progress(f"{corner}: safe override codes {table_row(corner, report['override'])}")
    progress(f"{corner}: zero-code delay {result['zero'] * ps:.2f} ps, largest step {result['largest'] * ps:.2f} ps")

    for name in ("spare_low_steps", "spare_high_steps", "fine_cover_steps"):
        print(f"{name} = {result[name]:.4f}")
    for name, tap, start, width, high, old, new in report["split"]:
        progress(f"SPLIT PULSE inside the quiet window: {name} tap {tap} at {start * ps:.1f} ps, "
                 f"{width * ps:.1f} ps, {code_text(old)} to {code_text(new)}")
    for name, tap, due, index, old, new, inside in report["missing"]:
        progress(f"MISSING EDGE {'inside' if inside else 'outside'} the quiet window: {name} tap {tap} due at "
                 f"{due * ps:.1f} ps, reference period {index}, {code_text(old)} to {code_text(new)}")
    progress(f"{corner}: {len(report['missing'])} missing rising edges, "
             f"{sum(1 for row in report['missing'] if row[6])} of them inside the quiet window")
    failed = bool(report["split"] or any(row[6] for row in report["missing"]))

    # the override case
    if duty.get("skipped"):
        progress(f"{corner}: {duty['skipped']}")
    elif duty.get("error"):
        progress(f"{corner}: OVERRIDE CASE FAILED: {duty['error']}")
        failed = True
    else:
        bad = len(duty["split"]) + len(duty["missing"]) + len(duty["faults"])
        shortest = min(min(low, high) for low, _, high in duty["lows"])
        runts = sum(1 for row in duty["short"] if row[2] < 0.2 / DUTY_FCLK)
        progress(f"{corner}: override case, {len(duty['split'])} split pulses, {len(duty['missing'])} missing edges, "
                 f"{len(duty['faults'])} wrong codes, {len(duty['short'])} pulses under {SHORT_PULSE} periods "
                 f"and {runts} under 0.2 periods (shortest {shortest * ps:.1f} ps, logged), tap 0 low "
                 f"{duty['lows'][0][0] * ps:.2f} to {duty['lows'][0][1] * ps:.2f} ps against "
                 f"{duty['target_low'] * ps:.2f} ps, {duty['cpu']:.1f} CPU s")
        if bad or duty["mild"]:
            progress(f"{corner}: OVERRIDE CASE FAILED, listed in cell_log.txt")
            failed = True
    progress(f"{corner}: CPU of the range sweep {sum(part['cpu'] for part in parts):.1f} s, the override case "
             + (f"{duty['cpu']:.1f} s" if "cpu" in duty else "not run"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
