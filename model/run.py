"""Model runs: the RTL in Icarus under cocotb, closed through the edge model"""

import json
import shutil
import sys
import tomllib
from pathlib import Path

from model.edge import load_tables
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "outquad.limits.toml"
LOCK_ROW = "lock_time"

# A cold start that never locks at one period runs to twice the lock-time limit, so that its end,
# which then stands as the lock time, fails the row. The planted detector fault is caught that way.
RUN_PER_LIMIT = 2.0
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "tb" / "loop_wrapper.sv"
TEST_MODULE = "tb.edge_loop"
TIMESCALE = ("1ps", "1fs")


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RuntimeError(f"cocotb 2.x is not installed: {error}") from None
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    return get_runner("icarus")


def simulate(folder, toplevel, sources, parameters, config, module=TEST_MODULE, seed=1):
    """Build and run one cocotb simulation in folder; returns the result its test module wrote."""
    load_tables(config["tables"])
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "sim.log"
    result_path = folder / "result.json"
    results_xml = folder / "results.xml"
    for stale in (result_path, results_xml, log):
        stale.unlink(missing_ok=True)
    config = dict(config, result=str(result_path))
    config_path = folder / "config.json"
    config_path.write_text(json.dumps(config, indent=1) + "\n")

    runner = _runner()
    try:
        runner.build(sources=[str(source) for source in sources], hdl_toplevel=toplevel,
                     build_dir=str(folder / "build"), parameters=parameters, timescale=TIMESCALE, always=True,
                     log_file=str(folder / "build.log"))
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"iverilog failed ({error}); see {folder / 'build.log'}") from None
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=str(folder / "build"),
                    test_dir=str(folder), extra_env={"OUTQUAD_RUN": str(config_path)}, seed=seed,
                    results_xml=str(results_xml), log_file=str(log))
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"the simulation failed ({error}); see {log}") from None

    # Require a passed test and a whole result
    from cocotb_tools.runner import get_results
    try:
        tests, failed = get_results(results_xml)
    except RuntimeError as error:
        raise RuntimeError(f"no cocotb results ({error}); see {log}") from None
    if tests == 0 or failed:
        raise RuntimeError(f"{failed} of {tests} cocotb tests failed; see {log}")
    if not result_path.is_file():
        raise RuntimeError(f"the run ended without a result; see {log}")
    result = json.loads(result_path.read_text())
    if not result.get("complete"):
        raise RuntimeError(f"the run ended early; see {log}")
    if result.get("unknown"):
        raise RuntimeError(f"unknown logic outputs at cycles {result['unknown'][:5]}; see {log}")
    result["log"] = log
    return result


def lock_limit_ns(path=LIMITS):
    """The specification's largest lock time in ns, from the lock_time row of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not TOML: {error}") from None
    rows = [row for row in limits.get("spec", []) if isinstance(row, dict) and row.get("name") == LOCK_ROW]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} {LOCK_ROW} rows, expected 1")
    row = rows[0]
    if row.get("unit") != "ns" or isinstance(row.get("max"), bool) or not isinstance(row.get("max"), (int, float)):
        raise MeasureError(f"{path}: the {LOCK_ROW} row has no largest value in ns")
    if not row["max"] > 0:
        raise MeasureError(f"{path}: the {LOCK_ROW} limit {row['max']} ns is not positive")
    return float(row["max"])


def run_length_ns(limit_ns):
    """The longest cold start: RUN_PER_LIMIT times the lock-time limit."""
    return RUN_PER_LIMIT * limit_ns


def lock_figure(result, limit_ns):
    """The lock time a cold start gives: its lock at one period, or its end when it saw none.

    An end inside the limit would pass a loop that never locked, so it fails.
    """
    if result["locked"]:
        return result["lock_time_ns"]
    if not result["end_ns"] > limit_ns:
        raise MeasureError(f"the cold start ended at {result['end_ns']:.1f} ns with no lock at one period, inside "
                           f"the {limit_ns:g} ns limit, so its end cannot stand as the lock time")
    return result["end_ns"]


def cold_start(tables_path, fclk_hz, folder, seed=1, max_ns=None):
    """Run outquad_logic from reset until the lock flag at one period or max_ns after reset release.

    max_ns is by default run_length_ns of the lock-time limit in the limits file.

    A lock flag raised with the line more than 3 ps from one period is listed in false_locks and
    the run goes on. end_ns is the last cycle's time.

    Cycle 0 is the first rising edge of clk_logic after reset release, and time_ns counts from that
    release, as lock_time_ns does. A row holds the code issued at its edge, the lock flag after it,
    the detector's decision on that code (which the logic reads at the next edge), and error_ps, the
    mean line error of the tap 4 rises from 5.5 to 13.5 reference periods after the edge, which is the
    window that the loop bench averages.
    """
    if max_ns is None:
        max_ns = run_length_ns(lock_limit_ns())
    config = {"mode": "cold_start", "tables": str(Path(tables_path).resolve()), "fclk_hz": float(fclk_hz),
              "seed": int(seed), "max_ns": float(max_ns)}
    result = simulate(folder, "outquad_logic", RTL, {}, config, seed=seed)
    if result.get("incomplete"):
        raise RuntimeError(f"a register read did not complete; see {result['log']}")
    if not result["cycles"]:
        raise RuntimeError(f"no logic cycle after reset; see {result['log']}")
    return {key: result[key] for key in ("locked", "lock_time_ns", "step", "cycles", "log", "end_ns",
                                         "false_locks")}


def from_preset(tables_path, fclk_hz, coarse, fine, step, cycles, folder, seed=1):
    """Run the loop bench's preset wrapper for cycles logic cycles from its first clk_logic edge.

    The line holds the preset codes from the start. Cycle 0 is the first rising edge of clk_logic,
    placed 14 reference periods after time 0 as in the loop bench, and time_ns counts from time 0.
    """
    parameters = {"PRESET_COARSE": int(coarse), "PRESET_FINE": int(fine), "PRESET_STEP": int(step)}
    config = {"mode": "preset", "tables": str(Path(tables_path).resolve()), "fclk_hz": float(fclk_hz),
              "seed": int(seed), "coarse": int(coarse), "fine": int(fine), "cycles": int(cycles)}
    result = simulate(folder, "loop_wrapper", [WRAPPER, *RTL], parameters, config, seed=seed)
    if len(result["cycles"]) != int(cycles):
        raise RuntimeError(f"{len(result['cycles'])} of {cycles} cycles; see {result['log']}")
    return {"cycles": result["cycles"], "log": result["log"]}
