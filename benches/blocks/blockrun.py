"""Corner header and ngspice runner for the block checks"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
from model.measure import MeasureError, crossings, duty_cycle, load_wrdata  # noqa: E402,F401

MODELS = "/opt/pdk/asap7/models/ngspice/7nm_{process}.pm"
OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
KIT_NETLIST = Path("/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp")

CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rscale=1.0, cscale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=100, rscale=1.15, cscale=1.10),
    "ff": dict(process="FF", vdd=0.735, temp=0, rscale=0.85, cscale=0.90),
}

def progress(text):
    print(text, file=sys.stderr, flush=True)


def corners(argv):
    """Corner names from the command line, all three when none is given."""
    names = argv or list(CORNERS)
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)} (use {', '.join(CORNERS)})")
    return names


def header(corner, title, wload=1.0):
    values = CORNERS[corner]
    return "\n".join([
        f"* {title}, {corner}",
        f".include {MODELS.format(process=values['process'])}",
        f".param vdd={values['vdd']} rscale={values['rscale']} cscale={values['cscale']} wload={wload}",
        f".temp {values['temp']}",
        f".include {ROOT / 'spice' / 'mismatch.sp'}",
        "",
    ])


def spice(*names):
    """.include lines for blocks in spice/, by path."""
    return "".join(f".include {ROOT / 'spice' / (name + '.sp')}\n" for name in names)


def run_folder(block, corner):
    folder = ROOT / "build" / "blocks" / block / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


def kit_flop(folder):
    """Write DFFHQNx1_ASAP7_75t_R with its parasitic subcircuits in a form ngspice loads with the OSDI models.

    The kit netlist names its devices M, which ngspice refuses for an OSDI model, gives them a W that
    BSIM-CMG does not take, and shorts nets with 10 uohm resistors that make the operating point NaN.
    The devices are renamed N, W is dropped and those shorts are raised to 10 mohm.
    """
    lines = KIT_NETLIST.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith(".subckt PM_DFFHQNx1_ASAP7_75t_R%"))
    main = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt dffhqnx1_asap7_75t_r "))
    last = next(i for i in range(main, len(lines)) if lines[i].lower().startswith(".ends"))

    out = []
    for line in lines[first:last + 1]:
        if line.startswith("M"):
            line = re.sub(r" W=\S+", "", "N" + line)
        short = re.match(r"^(r\w+ \S+ \S+ )(\S+)(.*)$", line)
        if short and float(short.group(2)) < 0.01:
            line = short.group(1) + "0.01" + short.group(3)
        out.append(line)
    if sum(line.startswith("NM") for line in out) != 24:
        raise MeasureError("kit flop: expected 24 devices in DFFHQNx1_ASAP7_75t_R")
    path = folder / "dffhqnx1.sp"
    path.write_text("\n".join(out) + "\n")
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
        common.ngspice(deck_path, log_path, common.spice_number(stops[0]), init_dir=folder)
    except common.BenchError as error:
        raise MeasureError(str(error)) from None
    return log_path


def waves(folder, name, names):
    return load_wrdata(folder / f"{name}.txt", names)


def wrdata(folder, name, vectors):
    """Control lines that write vectors to NAME.txt for load_wrdata."""
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"wrdata {folder / (name + '.txt')} {' '.join(vectors)}\n")


def figure(name, value):
    print(f"{name} = {value:.6g}")
