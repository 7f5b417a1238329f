"""Block check plumbing tests"""

import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import blockrun  # noqa: E402
import rflop  # noqa: E402
from blockrun import MeasureError  # noqa: E402

pytestmark = pytest.mark.filterwarnings("error")

VDD = 0.7

SIGNOFF = {
    "SIGNOFF_DIR": "run",
    "SIGNOFF_HEADER": "header.spice",
    "SIGNOFF_NETLIST": "cells.spice",
    "SIGNOFF_CORNER": "ss_cold",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD": "0.665",
    "SIGNOFF_TEMP": "0",
    "SIGNOFF_RSCALE": "1.15",
    "SIGNOFF_CSCALE": "1.1",
    "SIGNOFF_WLOAD": "1",
    "SIGNOFF_FCLK": "2.5e9",
}


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for key, value in SIGNOFF.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


# corner from signoff's environment

def test_environment_reads_the_corner(signoff_env):
    corner = blockrun.environment()
    assert corner["name"] == "ss_cold"
    assert corner["process"] == "ss"
    assert corner["vdd"] == pytest.approx(0.665)
    assert corner["temp"] == 0
    assert corner["rscale"] == pytest.approx(1.15)
    assert corner["cscale"] == pytest.approx(1.1)
    assert corner["fclk"] == pytest.approx(2.5e9)
    assert corner["dir"].is_dir()


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_PROCESS"])
def test_environment_fails_outside_signoff(signoff_env, monkeypatch, missing):
    monkeypatch.delenv(missing)
    with pytest.raises(MeasureError, match="signoff"):
        blockrun.environment()


def test_environment_refuses_an_unknown_process(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(MeasureError, match="nokit"):
        blockrun.environment()


def test_frequency_takes_a_known_row_frequency(signoff_env):
    corner = blockrun.environment()
    assert blockrun.frequency(corner, (2.0e9, 2.5e9)) == pytest.approx(2.5e9)


@pytest.mark.parametrize("fclk", ["", "1.25e9", "5e9"])
def test_frequency_refuses_a_missing_or_other_frequency(signoff_env, monkeypatch, fclk):
    monkeypatch.setenv("SIGNOFF_FCLK", fclk)
    corner = blockrun.environment()
    with pytest.raises(MeasureError, match="SIGNOFF_FCLK"):
        blockrun.frequency(corner, (2.0e9, 2.5e9))


def test_header_includes_signoff_files_then_levels(signoff_env):
    corner = blockrun.environment()
    lines = blockrun.header(corner, "Divider check", "div8").splitlines()
    assert lines[0] == "* Divider check, ss_cold"
    assert lines[1] == ".include header.spice"
    assert lines[2] == ".include cells.spice"
    assert lines[3].endswith("spice/div8.sp")


def test_header_fails_on_a_missing_level(signoff_env):
    corner = blockrun.environment()
    with pytest.raises(MeasureError, match="missing"):
        blockrun.header(corner, "Check", "nokit")


# worst of a set against its target

def test_farthest_keeps_the_sign_in_both_orders():
    assert blockrun.farthest([7.95, 8.0, 8.12], 8) == pytest.approx(8.12)
    assert blockrun.farthest([8.12, 8.0, 7.95], 8) == pytest.approx(8.12)
    assert blockrun.farthest([3.8, 4.0, 4.1], 4) == pytest.approx(3.8)
    assert blockrun.farthest([4.1, 4.0, 3.8], 4) == pytest.approx(3.8)


def test_farthest_of_nothing_fails():
    with pytest.raises(MeasureError):
        blockrun.farthest([], 8)


# hot ff decks of the flop check

def flop_corner(process, temp):
    return dict(name="c", process=process, temp=temp, vdd=0.7)


def test_flop_check_runs_a_cold_ff_corner_hot():
    assert rflop.temperature(flop_corner("ff", 0)) == 100
    assert rflop.hot(flop_corner("ff", 0)) == ".temp 100\n"


def test_flop_check_keeps_a_hot_ff_corner_and_other_processes():
    assert rflop.temperature(flop_corner("ff", 100)) == 100
    assert rflop.hot(flop_corner("ff", 100)) == ""
    assert rflop.temperature(flop_corner("ss", 0)) == 0
    assert rflop.hot(flop_corner("ss", 0)) == ""


# seeded header for the mismatch runs

def write_header(folder, seed_line=True, mismatch=True):
    lines = ["* ss_cold", ".include /models/7nm_SS.pm"]
    lines += [".option seed=1"] if seed_line else []
    lines += [".temp 0", '.include "spice/mismatch.sp"' if mismatch else ""]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_seeded_header_drops_signoff_seed_and_places_its_own(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(signoff_env)))
    corner = blockrun.environment()
    lines = blockrun.header(corner, "Spine check", seed=7).splitlines()
    assert lines[1] == f".include {corner['dir'] / 'header_unseeded.spice'}"
    assert lines[2] == ".option seed=7"
    copy = (corner["dir"] / "header_unseeded.spice").read_text()
    assert "seed" not in copy and ".temp 0" in copy


def test_unseeded_header_is_signoff_own(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(signoff_env)))
    corner = blockrun.environment()
    assert blockrun.header(corner, "Spine check").splitlines()[1] == f".include {corner['header']}"


@pytest.mark.parametrize("seed_line, mismatch, message", [(False, True, "no seed line"), (True, False, "mismatch.sp")])
def test_seeded_header_fails_on_an_unexpected_header(signoff_env, monkeypatch, seed_line, mismatch, message):
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(signoff_env, seed_line, mismatch)))
    corner = blockrun.environment()
    with pytest.raises(MeasureError, match=message):
        blockrun.header(corner, "Spine check", seed=3)


# clock rise time of the flop check

def test_rise_times_skip_a_start_up_bump():
    time = np.arange(0, 1000e-12, 0.5e-12)
    bump = np.interp(time, [0, 50e-12, 100e-12, 150e-12], [0, 0.3 * VDD, 0, 0])
    edges = np.interp(time, [0, 300e-12, 310e-12, 600e-12, 620e-12, 1000e-12], [0, 0, VDD, VDD, 0, 0])
    edges += np.interp(time, [0, 700e-12, 720e-12, 1000e-12], [0, 0, VDD, VDD])
    rises = rflop.rise_times(time, bump + edges, VDD)
    assert rises == pytest.approx([6e-12, 12e-12], abs=0.05e-12)


def test_rise_times_fail_without_a_full_rise():
    time = np.arange(0, 500e-12, 0.5e-12)
    with pytest.raises(MeasureError):
        rflop.rise_times(time, np.interp(time, [0, 100e-12, 500e-12], [0, 0.5 * VDD, 0.5 * VDD]), VDD)


# one wire load a net

def subcircuit(text):
    """Name, ports and body lines of the one subcircuit in a netlist text."""
    lines = [line.split(";")[0].split() for line in text.splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("*")]
    heads = [index for index, words in enumerate(lines) if words[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} subcircuits, expected 1")
    head = lines[heads[0]]
    return head[1], head[2:], lines[heads[0] + 1:]


def wire_loads(text, children):
    """Wire loads on each net of a subcircuit: its own Cw lines and branch far halves, and the Cw
    lines its instances hold on the ports that the net meets.

    children maps a subcircuit name to its netlist text.
    """
    _, _, body = subcircuit(text)
    loads = Counter()
    for words in body:
        if words[0].startswith("Cw_") or (words[0].startswith("C") and words[0].endswith("_far")):
            loads[words[1]] += 1
        elif words[0].startswith("X") and words[-1] in children:
            _, ports, inner = subcircuit(children[words[-1]])
            held = {line[1] for line in inner if line[0].startswith("Cw_")}
            loads.update(net for net, port in zip(words[1:-1], ports) if port in held)
    return loads


def spice_text(name):
    return (ROOT / "spice" / f"{name}.sp").read_text()


CHILD = ".subckt buf in out vddc vss\nNp out in vddc vddc pmos_rvt nfin=1 l=20n\nCw_out out vss {0.15f}\n.ends buf\n"


def test_wire_loads_count_a_driver_load_and_a_local_one():
    parent = ".subckt top a z vddc vss\nXb a y vddc vss buf\nCw_y y vss {0.15f}\nCw_a a vss {0.15f}\n.ends top\n"
    assert wire_loads(parent, {"buf": CHILD}) == {"y": 2, "a": 1}


def test_wire_loads_count_a_branch_far_half_and_a_local_one():
    parent = (".subckt top a e vddc vss\nXb a y vddc vss buf\nC_near y vss {10f}\nR y e 100\n"
              "C_far e vss {10f}\nCw_e e vss {0.15f}\n.ends top\n")
    assert wire_loads(parent, {"buf": CHILD}) == {"y": 1, "e": 2}


def test_wire_loads_refuse_a_text_without_one_subcircuit():
    with pytest.raises(ValueError):
        wire_loads("* nothing\n", {})
    with pytest.raises(ValueError):
        wire_loads(CHILD + CHILD, {})


@pytest.mark.parametrize("name", ["div8", "spine", "root", "ckbuf"])
def test_every_net_carries_at_most_one_wire_load(name):
    children = {child: spice_text(child) for child in ("ckbuf", "root")}
    loads = wire_loads(spice_text(name), children)
    assert loads, f"{name}: no wire loads found"
    assert {net: count for net, count in loads.items() if count > 1} == {}


def test_divider_clock_net_takes_its_load_from_the_clock_buffer():
    loads = wire_loads(spice_text("div8"), {"ckbuf": spice_text("ckbuf")})
    assert loads["ckb"] == 1
    assert "Cw_ckb" not in spice_text("div8")

