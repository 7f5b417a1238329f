#!/usr/bin/env python3
"""Resolving bench: the delay cell's rise minus fall, fine increments and segment residue at a 0.5 ps step

A chain of two delay cells, cell 1 driven from a tap driver and cell 2 from cell 1's fine stage and
tap driver as every cell of the line is, at a largest step of 0.5 ps, in one run.
Its figures are cell 2's; cell 1's are logged beside them. It is a bench of its own, apart from
the cell bench's range sweep, because no row of the range sweep reads it: signoff's faults check
reruns only the bench whose row a planted fault names (doc/notes/cell-resolution.md).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cell import bench_setting, code_text, job, run_jobs, waves_of  # noqa: E402
from common import BenchError, serve_first  # noqa: E402
from model.cell import FINE_STEPS, RESOLVED_COARSE, cell_delays, resolved_figures  # noqa: E402
from model.measure import MeasureError  # noqa: E402

STEP = 0.5e-12
# One run, its first code measured again last. The faults check no longer reruns it, so the split
# into two runs that shortened the cell bench's wall time only added a warm-up (doc/notes/cell-resolution.md)
RUNS = ("cell_resolve",)
CELLS = 2
# The figure of record is cell 2's, driven by a fine stage and tap driver as every cell of the line is
RECORD_CELL = 2


def progress(message):
    print(f"resolving: {message}", file=sys.stderr, flush=True)


def resolving_sequences():
    """Codes of each run of the resolving deck in run order, the fine codes at coarse 0, the coarse codes
    and the fine codes at coarse 31; each run's first code comes again at its end to show the resolution."""
    codes = [(0, fine) for fine in (0, *FINE_STEPS)] + [(coarse, 0) for coarse in RESOLVED_COARSE[1:]]
    codes += [(31, fine) for fine in FINE_STEPS]
    return [codes + [codes[0]]]


def resolution_lines(resolves, resolved):
    """The resolving deck's section of the log: cell 2's figures, then cell 1's, then both side by side.

    resolves holds the deck's runs and resolved maps each cell to its figures (resolved_figures).
    """
    ps = 1e12
    step = resolves[0]["step"]
    taps = [f"tap{tap}" for tap in range(resolves[0]["run"]["watched"] + 1)]
    lines = ["", f"Resolving deck: two cells in a chain at a {step * ps:.1f} ps largest step, cell 1 driven from a "
             f"tap driver and cell 2 from cell 1's fine stage and tap driver, as every cell of the line is, "
             + (f"in {len(resolves)} runs side by side of " if len(resolves) > 1 else "in one run of ")
             + " and ".join(f"{len(resolve['run']['windows'])}" for resolve in resolves) + " windows",
             "Cell 2's figures are the figures of record; cell 1's are logged beside them.",
             "Cell 2's rise minus fall at fine 0 and that of its fine increments are judged against 0.3 ps a cell,",
             "and its segment residue o against 0.15 ps (the delay cell's rows of the architecture, signoff rows",
             "cell_rise_fall, fine_increment_rise_fall and segment_residue).",
             "Pulses under 0.2 periods dropped before pairing: "
             + (", ".join(f"{resolve['name']} tap {tap} at {row[0] * ps:.1f} ps, {row[1] * ps:.1f} ps"
                          for resolve in resolves for tap, name in enumerate(taps) for row in resolve["dropped"][name])
                or "none")]
    for cell in sorted(resolved, reverse=True):
        lines += cell_resolution_lines(resolved[cell], step)

    # both cells side by side
    lines += ["", "Rise minus fall of both cells at the measured codes (ps)", "coarse  fine  cell1  cell2  cell2_less_cell1"]
    first, second = resolved[1], resolved[2]
    rows = [(row["coarse"], 0, row["rise_minus_fall"], other["rise_minus_fall"])
            for row, other in zip(first["coarse"], second["coarse"]) if row["measured"]]
    rows += [(row["coarse"], row["fine"], row["rise_minus_fall"], other["rise_minus_fall"])
             for row, other in zip(first["fine"], second["fine"])]
    for coarse, fine, one, two in rows:
        lines.append(f"{coarse:6d} {fine:5d} {one * ps:6.3f} {two * ps:6.3f} {(two - one) * ps:8.3f}")
    for cell in sorted(resolved, reverse=True):
        lines += ["", f"Cell {cell}:", *resolution_summary(resolved[cell], step)]
    return lines


def cell_resolution_lines(resolved, step):
    """One cell's tables of the resolving deck."""
    ps = 1e12
    cell = resolved["cell"]
    measured = resolved["measured"]
    fitted = [c for c in range(32) if c not in measured]
    resolution = max(abs(value) for value in resolved["repeat"]) * ps
    note = f"(resolution {resolution:.3f} ps, {step * ps:.1f} ps step)"
    lines = ["", f"Cell {cell} of the resolving deck",
             f"Coarse codes measured at fine 0: {' '.join(map(str, measured))}",
             f"Coarse codes fitted from the segment terms: {' '.join(map(str, fitted)) or 'none'}"]
    lines += [f"Resolution: code {code_text(code)} measured first and again last in its run, last less first "
              f"{rise * ps:.3f} ps rise, {fall * ps:.3f} ps fall" for code, (rise, fall) in resolved["repeats"]]
    lines += ["",
             "Segment terms, each edge apart: d(c) = d0 + the delay of each selected segment",
             "edge  d0_ps  seg1_ps  seg2_ps  seg4_ps  seg8_ps  seg16_ps"]
    for edge, terms in zip(("rise", "fall"), resolved["terms"]):
        lines.append(f"{edge} {terms['d0'] * ps:.3f} " + " ".join(f"{value * ps:.3f}" for value in terms["segments"]))
    lines += [f"Fit against every measured code, fitted less measured, worst {resolved['fit_miss'] * ps:.3f} ps {note}",
              "coarse  rise_ps  fall_ps"]
    for c in measured:
        lines.append(f"{c:6d} {resolved['terms'][0]['miss'][c] * ps:8.3f} {resolved['terms'][1]['miss'][c] * ps:8.3f}")
    lines += ["", f"Segment residue fit of the measured coarse codes, d(c) = d0 + u c + o s(c) {note}",
              "edge  d0_ps  u_ps  o_ps  rms_ps"]
    for edge, fit in zip(("rise", "fall"), resolved["fits"]):
        lines.append(f"{edge} {fit['d0'] * ps:.3f} {fit['u'] * ps:.3f} {fit['o'] * ps:.3f} {fit['rms'] * ps:.3f}")
    lines += ["", f"Cell {cell} rise minus fall at fine 0 {note}", "coarse  source  rise_ps  fall_ps  rise_minus_fall_ps"]
    for row in resolved["coarse"]:
        lines.append(f"{row['coarse']:6d} {'measured' if row['measured'] else 'fitted':>8} {row['rise'] * ps:8.3f} "
                     f"{row['fall'] * ps:8.3f} {row['rise_minus_fall'] * ps:10.3f}")
    lines += ["", f"Cell {cell} fine increments against fine 0, rise minus fall {note}",
              "coarse  fine  inc_rise  inc_fall  rise_minus_fall"]
    for row in resolved["fine"]:
        lines.append(f"{row['coarse']:6d} {row['fine']:5d} {row['rise'] * ps:9.3f} {row['fall'] * ps:9.3f} "
                     f"{row['rise_minus_fall'] * ps:10.3f}")
    return lines


def resolution_summary(resolved, step):
    """One line for each resolved figure, with the resolution beside it."""
    ps = 1e12
    resolution = max(abs(value) for value in resolved["repeat"]) * ps
    note = f"(resolution {resolution:.3f} ps, {step * ps:.1f} ps step)"
    measured = [row["rise_minus_fall"] * ps for row in resolved["coarse"] if row["measured"]]
    every = [row["rise_minus_fall"] * ps for row in resolved["coarse"]]
    fine = [row["rise_minus_fall"] * ps for row in resolved["fine"]]
    rise, fall = resolved["fits"]
    return [f"rise minus fall, measured coarse codes at fine 0: {min(measured):.3f} to {max(measured):.3f} ps {note}",
            f"rise minus fall, every coarse code at fine 0 (fitted codes from the segment terms): "
            f"{min(every):.3f} to {max(every):.3f} ps {note}",
            f"rise minus fall of the fine increments at coarse 0 and 31: {min(fine):.3f} to {max(fine):.3f} ps {note}",
            f"segment residue o: rise {rise['o'] * ps:.3f} ps, fall {fall['o'] * ps:.3f} ps; unit u: rise "
            f"{rise['u'] * ps:.3f} ps, fall {fall['u'] * ps:.3f} ps {note}",
            f"segment terms against the measured codes: worst {resolved['fit_miss'] * ps:.3f} ps {note}"]


def resolving_delays(resolves, period, vdd):
    """Both cells' delays at every code of the resolving deck's runs, and each run's first code again
    at its end apart, each read once from its run's waves."""
    results, repeat = {}, {}
    for resolve in resolves:
        run = resolve["run"]
        stamps, waves = waves_of(run)
        windows = run["windows"]
        cells = run["watched"]
        own, resolve["dropped"] = cell_delays(stamps, waves, windows[:-1], run["first_edge"], period, vdd, cells)
        again, _ = cell_delays(stamps, waves, windows[-1:], run["first_edge"], period, vdd, cells)
        if set(own) & set(results) or set(again) & set(repeat):
            raise MeasureError(f"{resolve['name']} measures a code that another run of the resolving deck measures")
        results.update(own)
        repeat.update(again)
    return results, repeat


def figures(resolved):
    """The printed figures of one cell: rise minus fall at fine 0 over every coarse code, that of the fine
    increments, and the segment residue o, each as its two extremes (rise and fall for o), in ps."""
    ps = 1e12
    every = [row["rise_minus_fall"] * ps for row in resolved["coarse"]]
    fine = [row["rise_minus_fall"] * ps for row in resolved["fine"]]
    if not every or not fine:
        raise MeasureError("the resolving deck gave no rise minus fall to print")
    return {"rise_fall_ps": (min(every), max(every)),
            "fine_rise_fall_ps": (min(fine), max(fine)),
            "residue_ps": tuple(fit["o"] * ps for fit in resolved["fits"])}


def write_log(path, corner, fclk, resolves, resolved, printed):
    ps = 1e12
    lines = [f"Resolving bench at {corner}, {fclk / 1e9:.3f} GHz (schematic)"]
    lines += resolution_lines(resolves, resolved)
    lines += ["", "run  cpu_s  time_points  largest_step_ps"]
    lines += [f"{run['name']} {run['cpu']:.1f} {run['points']} {run['step'] * ps:.1f}" for run in resolves]
    lines.append(f"CPU: {sum(run['cpu'] for run in resolves):.1f} s")
    lines += [f"{name} = {value:.4f}" for name, values in printed.items() for value in values]
    path.write_text("\n".join(lines) + "\n")


def main():
    header, netlist, folder, corner, vdd, fclk, period = bench_setting()

    resolves = []
    for name, codes in zip(RUNS, resolving_sequences()):
        resolves.append(job(name, codes, header, netlist, period, vdd, folder, CELLS, STEP, settle=CELLS,
                            repeat=True))
        progress(f"{corner}: {name} runs two cells at a {STEP * 1e12:.1f} ps step, {len(codes)} codes, "
                 f"{code_text(codes[0])} to {code_text(codes[-2])} and {code_text(codes[-1])} again, in "
                 f"{resolves[-1]['run']['windows'][-1]['measured'] + 1} periods")
    try:
        run_jobs(resolves, corner, "the resolving deck", progress)
    except BenchError as error:
        progress(f"simulation failed: {error}")
        return 1

    try:
        delays, repeat = resolving_delays(resolves, period, vdd)
        resolved = {cell: resolved_figures(delays, repeat, cell) for cell in range(1, CELLS + 1)}
        printed = figures(resolved[RECORD_CELL])
    except MeasureError as error:
        progress(f"measurement failed: {error}")
        return 1
    write_log(folder / "resolving_log.txt", corner, fclk, resolves, resolved, printed)
    for cell in sorted(resolved, reverse=True):
        for line in resolution_summary(resolved[cell], STEP):
            progress(f"{corner}: cell {cell} {line}")
    progress(f"{corner}: CPU of the resolving deck {sum(run['cpu'] for run in resolves):.1f} s")
    for name, values in printed.items():
        for value in values:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    # The bench's runs are the longest of the spec check and its rows come last in signoff's order,
    # so they go before the runs of every bench that did not ask the same
    serve_first()
    sys.exit(main())
