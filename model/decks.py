"""Deck plumbing for the table runs and detector sweeps"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Largest time step of the table runs: the loop bench's 2 ps, so that the tables and the transistor
# loop carry the same step error. At the cell bench's 2.5 ps the tabled cells were 0.5 to 2.0 ps
# slower each than at 2 ps (doc/notes/tables-time-step.md).
TABLE_MAX_STEP = 2e-12


def benches():
    """The bench plumbing, imported as the bench scripts import it."""
    folder = str(ROOT / "benches")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    import cell as cell_bench
    import common

    return common, cell_bench


def progress(line):
    common, _ = benches()
    common.progress(line)


def transient(saved, stop, data_file, tolerances=True):
    """The table runs' transient at the loop's largest step, from a ramped supply, and the nets it writes.

    tolerances takes the cell bench's looser tolerances, which the detector sweep cannot take.
    """
    common, cell_bench = benches()
    nets = ' '.join(f'v({net})' for net in saved)
    return f""".save {nets}
.options method=trap {cell_bench.SOLVER_OPTIONS if tolerances else ''}
.tran 1p {stop:.4e} 0 {TABLE_MAX_STEP:.3e} uic
.control
set wr_singlescale
set wr_vecnames
run
{common.ACCOUNTING}
wrdata {data_file} {nets}
.endc
.end
"""


def run_together(folder, decks, log):
    """Run decks, each (name, text, stop), side by side; returns their CPU seconds."""
    common, _ = benches()
    jobs = []
    for name, text, stop in decks:
        (folder / f"{name}.sp").write_text(text)
        jobs.append((folder / f"{name}.sp", folder / f"{name}.log", stop))
    cpu = 0.0
    for (name, _, stop), (output, seconds) in zip(decks, common.ngspice_together(jobs)):
        log.append(f"{name}: {seconds:.0f} CPU s, {common.time_points(output)} time points, {stop * 1e9:.2f} ns")
        common.progress(log[-1])
        cpu += seconds
    return cpu
