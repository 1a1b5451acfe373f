# ==============================================================================
# test_wire.py : corner wiring table against a fresh extraction
# ==============================================================================

import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "bench" / "wire_table.txt"
LOADS = ROOT / "bench" / "wire_loads.spice"


def table():
    values = defaultdict(dict)
    for line in TABLE.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        block, net, value = line.split()
        values[block][net] = float(value)
    return values


def port_caps(path):
    text = path.read_text()
    ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M).group(1).split()
    total = defaultdict(float)
    for first, second, value in re.findall(
            r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M | re.I):
        total[first] += float(value) * 1e15
        total[second] += float(value) * 1e15
    return {port: total[port] for port in ports if port not in ("vdd", "vss")}


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    blocks = list(table())
    for block in blocks:
        gds = ROOT / "build" / "gds" / f"{block}.gds"
        assert gds.is_file(), f"{gds} missing: run make layout first"
    process = subprocess.run(
        ["signoff", "extract", "signoff/layout.toml", *blocks, "--to",
         str(folder)], cwd=ROOT, capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    return folder


@pytest.fixture(scope="module")
def extracted(extraction):
    return {block: port_caps(extraction / f"{block}.spice")
            for block in table()}


def test_table_blocks():
    assert set(table()) == {"duiret_cell", "plain_cell", "duiret_core",
                            "duiret_path"}


@pytest.mark.parametrize("block", ["duiret_cell", "plain_cell",
                                   "duiret_core", "duiret_path"])
def test_table_within_five_percent(extracted, block):
    fresh = extracted[block]
    typed = table()[block]
    assert set(typed) == set(fresh)
    far = {net: (typed[net], fresh[net]) for net in typed
           if abs(typed[net] - fresh[net]) > 0.05 * fresh[net]}
    assert not far


def test_loads_follow_table():
    # every port net gets (wire - 1) times its table value
    typed = table()
    found = {}
    block = None
    for line in LOADS.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)_wire$", line)
        if match:
            block = match.group(1)
            found[block] = {}
        match = re.match(r"cwire_\S+\s+(\S+)\s+vss\s+\{\(wire-1\)\*(\S+)\}$",
                         line)
        if match:
            found[block][match.group(1)] = float(match.group(2)) * 1e15
    # the critical path's own capacitors follow the wire param
    assert set(found) == set(typed) - {"duiret_path"}
    for block, nets in found.items():
        assert set(nets) == set(typed[block])
        for net, value in nets.items():
            assert value == pytest.approx(typed[block][net], rel=1e-3)


# ==============================================================================
# Critical path netlist on the corner's wiring
# ==============================================================================

WIRED = ROOT / "build" / "netlist" / "duiret_path.spice"
ROW = ROOT / "build" / "netlist" / "duiret_row.spice"


def elements(path):
    """Devices as their whole lines, capacitors as their nets and value
    text, both by instance name."""
    devices, capacitors = {}, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name = words[0].lower()
        if name.startswith("x"):
            devices[name] = " ".join(words)
        elif name.startswith("c"):
            assert len(words) == 4, line
            capacitors[name] = (words[1], words[2], words[3])
        else:
            raise AssertionError(f"{path}: line not read: {line}")
    return devices, capacitors


def ngspice_capacitances(netlist, wire, folder):
    """Every capacitor of the netlist as ngspice evaluates it at the given
    wire param, with the kit's devices stubbed out."""
    name, ports = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", netlist.read_text(),
                            re.M).groups()
    ports = ports.split()
    stubs = [f".subckt {model} d g s b w=1 l=1 ad=0 pd=0 as=0 ps=0 "
             f"pre_layout=0 m=1\n.ends" for model in ("sg13_lv_nmos",
                                                      "sg13_lv_pmos")]
    deck = folder / f"wire_{wire}.sp"
    deck.write_text("\n".join(
        ["* capacitors at one wire param", f".param wire={wire}", *stubs,
         f".include {netlist}",
         "x1 " + " ".join(port if port != "vss" else "0" for port in ports)
         + f" {name}",
         ".control", "show c : capacitance", ".endc", ".end", ""]))
    process = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                             capture_output=True, text=True, timeout=120)
    values = {}
    names = []
    for line in process.stdout.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = [word.split(".")[-1] for word in words[1:]]
        elif words[:1] == ["capacitance"]:
            values.update(zip(names, map(float, words[1:])))
    return values


def test_wired_devices(extraction):
    fresh, _ = elements(extraction / "duiret_path.spice")
    written, _ = elements(WIRED)
    assert len(fresh) > 1000
    assert written == fresh


# ==============================================================================
# Row load of the decoder bench
# ==============================================================================

def test_row_devices(extraction):
    # every device of the drawn cell, taken 16 times by the kit's m
    fresh, _ = elements(extraction / "duiret_cell.spice")
    written, _ = elements(ROW)
    assert len(fresh) == 14
    assert written == {name: f"{line} m=16" for name, line in fresh.items()}


# Each capacitor between its own two nets, its extracted value times the
# count of cells and the wire param
@pytest.mark.parametrize("wire", [0.85, 1.15])
@pytest.mark.parametrize("netlist, cell, count", [(WIRED, "duiret_path", 1),
                                                  (ROW, "duiret_cell", 16)])
def test_capacitors_on_wire(extraction, tmp_path, wire, netlist, cell, count):
    _, fresh = elements(extraction / f"{cell}.spice")
    _, written = elements(netlist)
    assert set(written) == set(fresh)
    assert all(written[name][:2] == fresh[name][:2] for name in fresh)
    values = ngspice_capacitances(netlist, wire, tmp_path)
    assert set(values) == set(fresh)
    wrong = {name: (values[name], count * float(fresh[name][2]) * wire)
             for name in fresh
             if values[name] != pytest.approx(
                 count * float(fresh[name][2]) * wire, rel=1e-5)}
    assert not wrong
    assert min(values.values()) > 0
