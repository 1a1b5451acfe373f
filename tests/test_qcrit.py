# ==============================================================================
# test_qcrit.py : cases for the Qcrit bisection tool
# ==============================================================================

import ctypes.util
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "qcrit"
sys.path.insert(0, str(ROOT / "tools"))
import qcrit  # noqa: E402

IDEAL_HEADER = CASES / "ideal_header.spice"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def run_tool(folder, *arguments, wire=("--wire", "1")):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")
                   and name != "SPICE_USERINIT_DIR"}
    process = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "qcrit.py"), *arguments,
         "--dir", str(folder), *wire],
        cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: float(value)
               for name, value in FIGURE.findall(process.stdout)}
    return process, figures


def search(folder, fixture, *arguments):
    process, figures = run_tool(folder, "search", "--fixture",
                                str(CASES / fixture), "--header",
                                str(IDEAL_HEADER), *arguments)
    assert process.returncode == 0, process.stderr
    return figures


def latch_deck(fixture, q_level):
    levels = ("{vdd}", "0") if q_level else ("0", "{vdd}")
    return (IDEAL_HEADER.read_text() + (CASES / fixture).read_text()
            + f".ic v(q)={levels[0]} v(qb)={levels[1]}\n")


def rc_excursion(rise, decay, tau, steps=100000):
    """Peak of a unit triangle through a first-order lag."""
    dt = (rise + decay + 5 * tau) / steps
    level = peak = 0.0
    for step in range(steps):
        time = (step + 0.5) * dt
        current = (time / rise if time < rise
                   else max(0.0, 1 - (time - rise) / decay))
        level += dt * (current - level) / tau
        peak = max(peak, level)
    return peak


# ==============================================================================
# Known answers
# ==============================================================================

def test_linear_node_charge(tmp_path):
    # 20 fF swung across the full 1 V supply
    figures = search(tmp_path, "weak_latch.spice")
    for case in ("q_one_fc", "q_zero_fc", "qb_one_fc", "qb_zero_fc"):
        assert figures[case] == pytest.approx(20.0, rel=0.03)
    assert figures["qcrit_fc"] == pytest.approx(20.0, rel=0.03)


def test_pulse_shape(tmp_path):
    # 20 fF restored through 100 Ohm, a 2 ps lag against the 5 ps decay
    rise, decay, tau = 50e-15, 5e-12, 2e-12
    conductance, vdd = 1e-2, 1.0
    expected = (conductance * vdd / rc_excursion(rise, decay, tau)
                * (rise + decay) / 2 * 1e15)
    swapped = (conductance * vdd / rc_excursion(decay, rise, tau)
               * (rise + decay) / 2 * 1e15)
    assert abs(swapped / expected - 1) > 0.15

    figures = search(tmp_path, "strong_latch.spice")
    assert figures["qcrit_fc"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("q_level, polarity, expected",
                         [(1, -1, 0.75), (0, 1, 0.25)])
def test_current_direction(tmp_path, q_level, polarity, expected):
    # 5 fC on 20 fF moves q a quarter of the supply towards the other rail
    pulse_end = qcrit.STRIKE_TIME + qcrit.RISE + qcrit.DECAY
    result = qcrit.strike(latch_deck("weak_latch.spice", q_level), "q",
                          polarity, 5.0, other="qb", vdd=1.0,
                          folder=tmp_path / "strike", samples=[pulse_end])
    assert not result["flipped"]
    assert result["samples"][pulse_end]["q"] == pytest.approx(expected,
                                                              abs=0.02)

    result = qcrit.strike(latch_deck("weak_latch.spice", q_level), "q",
                          polarity, 30.0, other="qb", vdd=1.0,
                          folder=tmp_path / "strike")
    assert result["flipped"]


@pytest.mark.parametrize("fixture, small, large",
                         [("weak_latch_small_q.spice", "q", "qb"),
                          ("weak_latch_small_qb.spice", "qb", "q")])
def test_least_of_unequal_nodes(tmp_path, fixture, small, large):
    figures = search(tmp_path, fixture)
    assert figures["qcrit_fc"] == pytest.approx(10.0, rel=0.03)
    for state in ("one", "zero"):
        assert figures[f"{small}_{state}_fc"] == pytest.approx(10.0, rel=0.03)
        assert figures[f"{large}_{state}_fc"] == pytest.approx(20.0, rel=0.03)


# ==============================================================================
# Failures
# ==============================================================================

LATCH = ["--fixture", str(CASES / "weak_latch.spice")]
PLAIN = ["--cell", "plain_cell", "--header", str(IDEAL_HEADER)]

FAILURES = {
    "missing netlist": (PLAIN + ["--netlist", str(CASES / "absent.spice")],
                        "netlist not found"),
    "missing header": (LATCH + ["--header", str(CASES / "absent.spice")],
                       "header not found"),
    "garbled netlist": (PLAIN + ["--netlist",
                                 str(CASES / "garbled_cell.spice")],
                        "ngspice error"),
    "fake ngspice": (LATCH + ["--header", str(IDEAL_HEADER), "--library",
                              ctypes.util.find_library("m")],
                     "cannot load the ngspice library"),
    "upper bound holds": (LATCH + ["--header", str(IDEAL_HEADER),
                                   "--qmax", "5"],
                          "upper bound 5 fC does not flip"),
    "lower bound flips": (LATCH + ["--header", str(IDEAL_HEADER),
                                   "--qmin", "30"],
                          "lower bound 30 fC does not hold"),
}


@pytest.mark.parametrize("name", list(FAILURES))
def test_failure_prints_no_figure(tmp_path, name):
    arguments, message = FAILURES[name]
    process, figures = run_tool(tmp_path, "search", *arguments)
    assert process.returncode != 0
    assert figures == {}
    assert message in process.stderr


def test_missing_vector(tmp_path):
    with pytest.raises(qcrit.QcritError, match="no vector nowhere"):
        qcrit.strike(latch_deck("weak_latch.spice", 1), "q", -1, 5.0,
                     other="nowhere", vdd=1.0, folder=tmp_path / "strike")


# ==============================================================================
# Bit cells
# ==============================================================================

def test_ratio_of_cells(tmp_path):
    models = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
              / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib")
    header = tmp_path / "tt.spice"
    header.write_text(f"* tt at 1.08 V\n.lib {models} mos_tt\n.temp 25\n"
                      ".param vdd=1.08\n.param vret=0.8\n.option seed=1\n")
    process, figures = run_tool(
        tmp_path / "run", "ratio", "--hard", "duiret_cell", "--plain",
        "plain_cell", "--header", str(header), "--netlist",
        str(ROOT / "spice" / "duiret_cell.spice"), "--include",
        str(ROOT / "spice" / "plain_cell.spice"))
    assert process.returncode == 0, process.stderr
    assert figures["plain_fc"] > 0
    assert figures["ratio"] > 1
    assert figures["ratio"] == pytest.approx(
        figures["hard_fc"] / figures["plain_fc"], rel=1e-3)


# ==============================================================================
# Inversion supply
# ==============================================================================

class LinearCell:
    """Qcrit of 20 fC plus slope * (temperature - 25 C) * (vdd - v0)."""

    def __init__(self, v0, slope):
        self.v0, self.slope, self.supplies = v0, slope, []

    def qcrit(self, cells, tag, vdd=None, temperature=None):
        self.supplies.append(vdd)
        value = 20.0 + self.slope * (temperature - 25.0) * (vdd - self.v0)
        return {cell: (value, {}) for cell in cells}


def inversion(cell, steps=12):
    options = SimpleNamespace(cell="duiret_cell", low="0.5", high="1.32",
                              steps=steps)
    return dict(qcrit.run_inversion(cell, options))


@pytest.mark.parametrize("v0, slope", [(0.9, 1e-3), (1.1, -1e-3),
                                       (0.62, 2e-3), (1.25, -5e-4)])
def test_inversion_supply(v0, slope):
    # hot minus cold is 165 K * slope * (vdd - v0), of either sign
    cell = LinearCell(v0, slope)
    figures = inversion(cell)
    assert figures["supply_v"] == pytest.approx(v0, abs=0.82 / 2 ** 12)
    assert figures["difference_low_fc"] * slope < 0
    assert figures["difference_high_fc"] * slope > 0
    assert figures["crossing"] == 1
    assert len(cell.supplies) == 2 * (12 + 2)


@pytest.mark.parametrize("slope, bound", [(-1e-3, 1.32), (1e-3, 0.5)])
def test_inversion_out_of_range(slope, bound):
    # no sign change from 0.5 to 1.32 V: the figure is the bound
    figures = inversion(LinearCell(2.0, slope))
    assert figures["supply_v"] == bound
    assert figures["crossing"] == 0
    assert figures["difference_low_fc"] * figures["difference_high_fc"] > 0


def test_inversion_no_difference():
    with pytest.raises(qcrit.QcritError, match="no inversion can be located"):
        inversion(LinearCell(0.9, 0.0))


# ==============================================================================
# Corner wiring
# ==============================================================================

def test_capacitors_scaled():
    text = ("* cell\n.subckt cell a b\nCw0 a b 2e-16\ncw1 a 0 3f $ wire\n"
            "cw2 b 0 {2*cap} \nx1 a b vdd vss sg13_lv_nmos w=0.2u\n.ends\n")
    scaled = qcrit.scale_capacitors(text, 1.15).splitlines()
    assert float(scaled[2].split()[3]) == pytest.approx(2.3e-16)
    assert float(scaled[3].split()[3]) == pytest.approx(3.45e-15)
    assert scaled[3].endswith("$ wire")
    assert scaled[4].split()[3] == "{(2*cap)*1.15}"
    assert scaled[5] == "x1 a b vdd vss sg13_lv_nmos w=0.2u"


def test_capacitor_garbled():
    with pytest.raises(qcrit.QcritError):
        qcrit.scale_capacitors("cw0 a b twelve\n", 0.85)
    with pytest.raises(qcrit.QcritError, match="not read"):
        qcrit.scale_capacitors("cw0 a\n", 0.85)


def test_capacitor_already_wired():
    with pytest.raises(qcrit.QcritError, match="already on the wire param"):
        qcrit.scale_capacitors("cw0 a b 2e-16\ncw1 a b {2e-16*wire}\n", 1.15)


def test_wired_netlist_refused(tmp_path):
    netlist = tmp_path / "load.spice"
    netlist.write_text("cload q 0 {2e-15*wire}\n")
    process, figures = run_tool(
        tmp_path / "run", "search", "--fixture",
        str(CASES / "weak_latch.spice"), "--header", str(IDEAL_HEADER),
        "--netlist", str(netlist), wire=("--wire", "1.15"))
    assert process.returncode != 0
    assert figures == {}
    assert "already on the wire param" in process.stderr


def test_wire_scale_missing(tmp_path):
    process, figures = run_tool(tmp_path, "search", "--fixture",
                                str(CASES / "weak_latch.spice"), "--header",
                                str(IDEAL_HEADER), wire=())
    assert process.returncode != 0
    assert figures == {}
    assert "no wire scale" in process.stderr


def test_wire_scale_applied(tmp_path):
    # a larger storage capacitance needs more charge to flip the latch
    netlist = tmp_path / "load.spice"
    netlist.write_text("cload q 0 2f\n")
    charges = []
    for wire in ("1", "2"):
        process, figures = run_tool(
            tmp_path / wire, "search", "--fixture",
            str(CASES / "weak_latch.spice"), "--header", str(IDEAL_HEADER),
            "--netlist", str(netlist), wire=("--wire", wire))
        assert process.returncode == 0, process.stderr
        text = (tmp_path / wire / "wired" / "0_load.spice").read_text()
        assert float(text.split()[3]) == pytest.approx(2e-15 * float(wire))
        charges.append(figures["q_one_fc"])
    assert charges[1] > charges[0] * 1.02
