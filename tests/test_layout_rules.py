# ==============================================================================
# test_layout_rules.py : cases for the LU.b and wide-metal checks
# ==============================================================================

import os
import random
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_rules"
TOOL = ROOT / "tools" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "tools"))
import layout_rules  # noqa: E402

PROPERTIES   = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
                / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
FIGURE       = re.compile(r"^(\w+) = (\d+)$")
RULES        = ["m1_e", "m1_f", "m2_e", "m2_f", "m3_e", "m3_f", "m4_e", "m4_f",
                "m5_e", "m5_f", "tm2_br"]
RULE_FIGURES = [rule + "_violations" for rule in RULES]
FIGURES      = ["lub_violations"] + RULE_FIGURES + ["wide_metal_violations"]


# ==============================================================================
# Kit layers and case files
# ==============================================================================

def kit_layers():
    layers = {}
    for entry in ElementTree.parse(PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source or "")
        if name and match:
            layers[name] = (int(match.group(1)), int(match.group(2)))
    return layers


def read_case(path):
    # Directives: cell NAME, box LAYER X1 Y1 X2 Y2 (um), place CELL X Y,
    # top NAME (default the last cell), expect FIGURE COUNT, exit CODE.
    case = {"cells": {}, "order": [], "top": None, "expect": {}, "exit": None}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword, values = words[0], words[1:]
        where = f"{path.name}:{number}"
        if keyword == "cell" and len(values) == 1:
            current = case["cells"].setdefault(values[0], [])
            case["order"].append(values[0])
        elif keyword == "box" and len(values) == 5 and current is not None:
            current.append(("box", values[0],
                            [float(value) for value in values[1:]]))
        elif keyword == "place" and len(values) == 3 and current is not None:
            assert values[0] in case["cells"], f"{where}: no cell {values[0]}"
            current.append(("place", values[0],
                            [float(value) for value in values[1:]]))
        elif keyword == "top" and len(values) == 1:
            case["top"] = values[0]
        elif keyword == "expect" and len(values) == 2:
            assert values[0] in RULE_FIGURES + ["lub_violations"], where
            case["expect"][values[0]] = int(values[1])
        elif keyword == "exit" and len(values) == 1:
            case["exit"] = int(values[0])
        else:
            raise ValueError(f"{where}: cannot read '{line}'")
    assert case["order"], f"{path.name}: no cell"
    case["top"] = case["top"] or case["order"][-1]
    return case


def write_case(case, gds):
    layers = kit_layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {name: layout.create_cell(name) for name in case["order"]}
    for name, items in case["cells"].items():
        for kind, target, numbers in items:
            if kind == "box":
                layer = layout.layer(*layers[target])
                cells[name].shapes(layer).insert(db.DBox(*numbers))
            else:
                shift = db.DCplxTrans(db.DVector(*numbers))
                cells[name].insert(
                    db.DCellInstArray(cells[target].cell_index(), shift))
    options = db.SaveLayoutOptions()
    options.gds2_libname = "test_layout_rules.py"
    layout.write(str(gds), options)


def run_tool(gds, top, *options):
    process = subprocess.run(
        [sys.executable, str(TOOL), str(gds), top, *options],
        cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed output line '{line}'"
        assert match.group(1) not in figures, f"repeated figure '{line}'"
        figures[match.group(1)] = int(match.group(2))
    return process, figures


# ==============================================================================
# Described layouts
# ==============================================================================

CASE_FILES = sorted(CASES.glob("*.txt"))


def test_cases_present():
    names = {path.stem for path in CASE_FILES}
    assert {"clean", "lub_far_tie", "m1_e_wide", "m1_e_step", "mn_e_wide",
            "m1_f_wide", "mn_f_wide", "tm2_wide"} <= names


@pytest.mark.parametrize("path", CASE_FILES, ids=lambda path: path.stem)
def test_case(path, tmp_path):
    case = read_case(path)
    gds = tmp_path / f"{path.stem}.gds"
    write_case(case, gds)
    process, figures = run_tool(gds, case["top"])

    if case["exit"] is not None:
        assert process.returncode == case["exit"], process.stderr
        assert figures == {}
        return

    expected = {name: case["expect"].get(name, 0) for name in FIGURES}
    expected["wide_metal_violations"] = sum(
        expected[name] for name in RULE_FIGURES)
    assert figures == expected, process.stderr
    violating = any(expected.values())
    assert process.returncode == (1 if violating else 0), process.stderr


def test_violation_located(tmp_path):
    gds = tmp_path / "far_tie.gds"
    write_case(read_case(CASES / "lub_far_tie.txt"), gds)
    process, figures = run_tool(gds, "TOP")
    assert figures["lub_violations"] == 1
    assert "LU.b: (0.000, 0.000) to (2.000, 2.000) um" in process.stderr


def test_partial_nplus_located(tmp_path):
    gds = tmp_path / "reach.gds"
    write_case(read_case(CASES / "lub_reach_20p5um.txt"), gds)
    process, _ = run_tool(gds, "TOP")
    assert "LU.b: (0.000, 0.000) to (0.500, 2.000) um" in process.stderr


# ==============================================================================
# Files the tool cannot use
# ==============================================================================

@pytest.fixture
def clean_gds(tmp_path):
    gds = tmp_path / "clean.gds"
    write_case(read_case(CASES / "clean.txt"), gds)
    return gds


def refused(process, figures):
    return process.returncode == 2 and figures == {} and process.stderr


def test_missing_gds(tmp_path):
    assert refused(*run_tool(tmp_path / "absent.gds", "TOP"))


def test_garbage_gds(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    assert refused(*run_tool(gds, "TOP"))


def test_text_as_gds(tmp_path):
    gds = tmp_path / "text.gds"
    gds.write_text((CASES / "clean.txt").read_text())
    assert refused(*run_tool(gds, "TOP"))


def test_truncated_gds(clean_gds):
    data = clean_gds.read_bytes()
    clean_gds.write_bytes(data[:len(data) // 2])
    assert refused(*run_tool(clean_gds, "TOP"))


def test_missing_cell(clean_gds):
    process, figures = run_tool(clean_gds, "nocell")
    assert refused(process, figures)
    assert "nocell" in process.stderr


# ==============================================================================
# Options of a sign-off bench
# ==============================================================================

def test_netlist_defines_cell(clean_gds):
    process, figures = run_tool(clean_gds, "TOP", "--netlist",
                                str(CASES / "top.spice"))
    assert process.returncode == 0, process.stderr
    assert set(figures) == set(FIGURES)


def test_netlist_of_other_cell(clean_gds):
    process, figures = run_tool(clean_gds, "TOP", "--netlist",
                                str(CASES / "leaf.spice"))
    assert refused(process, figures)
    assert "no subcircuit TOP" in process.stderr


def test_netlist_missing(clean_gds, tmp_path):
    assert refused(*run_tool(clean_gds, "TOP", "--netlist",
                             str(tmp_path / "absent.spice")))


def test_counts_only_passes_violations(tmp_path):
    gds = tmp_path / "far_tie.gds"
    write_case(read_case(CASES / "lub_far_tie.txt"), gds)
    process, figures = run_tool(gds, "TOP", "--counts-only")
    assert process.returncode == 0, process.stderr
    assert figures["lub_violations"] == 1


def test_counts_only_still_refuses(tmp_path):
    assert refused(*run_tool(tmp_path / "absent.gds", "TOP",
                             "--counts-only"))


# ==============================================================================
# Several cells in one call
# ==============================================================================

@pytest.fixture
def two_cells(tmp_path):
    far_tie = tmp_path / "far_tie.gds"
    write_case(read_case(CASES / "lub_far_tie.txt"), far_tie)
    wide = tmp_path / "mn_e_wide.gds"
    write_case(read_case(CASES / "mn_e_wide.txt"), wide)
    return far_tie, wide


def test_cells_summed(two_cells, clean_gds):
    far_tie, wide = two_cells
    process, figures = run_tool(far_tie, "TOP", str(wide), "TOP",
                                str(clean_gds), "TOP")
    assert process.returncode == 1, process.stderr
    assert figures["lub_violations"] == 1
    assert figures["m2_e_violations"] == 1
    assert figures["wide_metal_violations"] == 4
    assert "TOP LU.b: (0.000, 0.000) to (2.000, 2.000) um" in process.stderr


def test_one_bad_cell_refuses_all(two_cells, tmp_path):
    far_tie, wide = two_cells
    assert refused(*run_tool(far_tie, "TOP", str(tmp_path / "absent.gds"),
                             "TOP", str(wide), "TOP", "--counts-only"))


def test_unpaired_cell(clean_gds):
    assert refused(*run_tool(clean_gds, "TOP", str(clean_gds)))


# ==============================================================================
# Layer numbers
# ==============================================================================

def test_layers_match_kit():
    layers = kit_layers()
    assert layers["Activ.drawing"] == layout_rules.ACTIV
    assert layers["pSD.drawing"] == layout_rules.PSD
    assert layers["nSD.block"] == layout_rules.NSD_BLOCK
    assert layers["NWell.drawing"] == layout_rules.NWELL
    assert layers["PWell.block"] == layout_rules.PWELL_BLOCK
    for name, source in layout_rules.METALS.items():
        assert layers[f"{name}.drawing"] == source
