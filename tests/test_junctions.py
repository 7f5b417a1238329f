"""Junction areas and perimeters: every device line gives them by the rule of spice/junction.sp"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
JUNCTION_PARAMS = ("asej", "adej", "psej", "pdej")


def subckts(text):
    """{name: (ports, [device words], [other element words])} of a netlist's subcircuits."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = (set(words[2:]), [], [])
            found[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            (current[1] if words[0][0] in "Nn" else current[2]).append(words)
    return found


def shared_nets(ports, devices, others):
    """Nets that join the channels of exactly two devices and nothing else but capacitors."""
    count, touched = {}, set(ports)
    for words in devices:
        drain, gate, source, body = words[1:5]
        for net in (drain, source):
            count[net] = count.get(net, 0) + 1
        touched.update((gate, body))
    for words in others:
        if not words[0].upper().startswith("C"):
            touched.update(word for word in words[1:] if "=" not in word and "{" not in word)
    return {net for net, number in count.items() if number == 2 and net not in touched}


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def every_device():
    for path in sorted(SPICE.glob("*.sp")):
        for name, (ports, devices, others) in subckts(path.read_text()).items():
            shared = shared_nets(ports, devices, others)
            for words in devices:
                yield path.name, name, words, shared


def test_the_netlists_hold_devices():
    assert sum(1 for _ in every_device()) > 200


@pytest.mark.parametrize("where, subckt, words, shared",
                         [pytest.param(*entry, id=f"{entry[0]}:{entry[2][0]}") for entry in every_device()])
def test_every_device_gives_its_junctions_by_the_rule(where, subckt, words, shared):
    given = params(words)
    missing = [name for name in JUNCTION_PARAMS if name not in given]
    assert not missing, f"{where} {subckt} {words[0]} lacks {missing}"
    fins = given["nfin"]
    for letter, net in (("s", words[3]), ("d", words[1])):
        kind = "share" if net in shared else "end"
        assert given[f"a{letter}ej"] == f"{{aj{kind}({fins})}}", f"{where} {words[0]} a{letter}ej on {net}"
        assert given[f"p{letter}ej"] == f"{{pj{kind}}}", f"{where} {words[0]} p{letter}ej on {net}"


def test_a_stack_node_is_shared_and_an_output_port_gate_or_third_channel_is_not():
    text = """
.subckt nand a b out vdd vss
Np1 out a vdd vdd pmos nfin=2
Np2 out b vdd vdd pmos nfin=2
Nn1 out a mid vss nmos nfin=2
Nn2 mid b vss vss nmos nfin=2
Nn3 three a tail vss nmos nfin=1
Nn4 tail b vss vss nmos nfin=1
Nn5 tail a vss vss nmos nfin=1
Nn6 gated a g2 vss nmos nfin=1
Nn7 g2 b vss vss nmos nfin=1
Nn8 g2 g2 vss vss nmos nfin=1
Nn9 rnode a x vss nmos nfin=1
Nn10 x b vss vss nmos nfin=1
Rx x vss 1k
Nn11 y a out2 vss nmos nfin=1
Nn12 out2 b vss vss nmos nfin=1
Cw_mid mid vss 0.15f
.ends nand
"""
    (ports, devices, others), = subckts(text.replace("nand a b out", "nand a b out out2")).values()
    shared = shared_nets(ports, devices, others)
    # mid joins two channels and a wire load; tail joins three; g2 also drives a gate; x a resistor;
    # out2 is a port
    assert shared == {"mid"}


def _junction_values():
    """Evaluate the functions and parameters of spice/junction.sp for a fin count."""
    text = (SPICE / "junction.sp").read_text()
    funcs = dict(re.findall(r"(?m)^\.func\s+(\w+)\(fins\)\s+\{(.+)\}\s*$", text))
    values = dict(re.findall(r"(?m)^\.param\s+(\w+)=(\S+)\s*$", text))
    assert set(funcs) == {"ajend", "ajshare"} and set(values) == {"pjend", "pjshare"}
    return (lambda name, fins: eval(funcs[name], {"fins": fins})), {name: float(value) for name, value in values.items()}


def test_the_rule_gives_the_design_rules_region():
    area, perimeter = _junction_values()
    # fins x 27 nm fin pitch wide, 54 nm gate pitch less 20 nm gate long; half of it when shared
    assert area("ajend", 4) == pytest.approx(4 * 27e-9 * 34e-9, rel=1e-12)
    assert area("ajend", 1) == pytest.approx(27e-9 * 34e-9, rel=1e-12)
    assert area("ajshare", 8) == pytest.approx(8 * 27e-9 * 34e-9 / 2, rel=1e-12)
    # the two edges off the gates, 34 nm each; one of them when shared
    assert perimeter["pjend"] == pytest.approx(68e-9, rel=1e-12)
    assert perimeter["pjshare"] == pytest.approx(34e-9, rel=1e-12)


@pytest.mark.parametrize("config", ["signoff/outquad.toml", "signoff/crossings/crossings.toml"])
def test_every_configuration_includes_the_junctions(config):
    text = (ROOT / config).read_text()
    assert re.search(r'(?m)^include = \[.*"spice/junction\.sp".*\]', text)


def test_a_drain_junction_loads_its_node_as_the_model_defaults_give(tmp_path):
    """An off 4-fin nmos's drain capacitance, from the AC current at 1 GHz, with and without the
    rule's end region: the junction adds about 68 nm of the model's default sidewall capacitance
    (5e-10 F/m at zero bias, less under reverse bias) and a little area, some 20 to 40 aF."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    models = Path(pdk) / "asap7" / "models"
    folder = tmp_path
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {models / 'osdi' / 'bsimcmg.osdi'}\n")
    (folder / "cj.sp").write_text(f"""* drain junction of an off nmos
.include {models / 'ngspice' / '7nm_TT.pm'}
.include {SPICE / 'junction.sp'}
.temp 25
Vg g 0 0
Va a 0 dc 0.35 ac 1
Na a g 0 0 nmos_rvt nfin=4 l=20n
Vb b 0 dc 0.35 ac 1
Nb b g 0 0 nmos_rvt nfin=4 l=20n asej={{ajend(4)}} adej={{ajend(4)}} psej={{pjend}} pdej={{pjend}}
.control
ac lin 1 1e9 1e9
print -imag(i(va))/(2*pi*1e9)
print -imag(i(vb))/(2*pi*1e9)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "cj.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    values = [float(value) for value in re.findall(r"^-imag.*= (\S+)\s*$", result.stdout, re.M)]
    assert len(values) == 2, result.stdout + result.stderr
    added = values[1] - values[0]
    assert 20e-18 < added < 40e-18
