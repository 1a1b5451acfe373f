# ==============================================================================
# test_setup_hold.py : setup and hold deck counts on ideal sources
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from test_decks import (FIGURE, VDD, control_block, initial_levels,
                        saved_vectors, step)

ROOT = Path(__file__).resolve().parents[1]

# Deck of the first step of one search: the settling cycle, the write of
# 0x3c5a to address 5 at 9 ns and its read at 15 ns, with cells checked at
# 8.4, 14.4 and 20.4 ns and outputs strobed at 20.4 ns
WORD = 0x3c5a
ROW = 5
CLOCK = {"clk": "pulse(0 1.2 2.95n 0.1n 0.1n 2.9n 6n)"}


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    subprocess.run(["tclsh", "bench/setup_hold.tcl", "1", "ss_hot", "address",
                    "setup"], cwd=ROOT, check=True, capture_output=True,
                   env=os.environ | {"SETUP_HOLD_DECKS": str(folder)})
    decks = list(folder.glob("*.sp"))
    assert [path.name for path in decks] == [
        "ss_hot_address_setup_0p00000.sp"]
    return decks[0].read_text()


def run_control(folder, text, waves):
    """Runs the deck's control block with every saved vector a source at its
    .ic level, unless waves names it."""
    levels = initial_levels(text) | {"vdd": VDD}
    lines = ["* setup and hold deck on ideal sources"]
    for index, (_, vector) in enumerate(dict.fromkeys(
            saved_vectors(control_block(text)))):
        wave = waves.get(vector, f"dc {levels.get(vector, 0.0)}")
        lines.append(f"vsource{index} {vector} 0 {wave}")
    path = folder / "deck.sp"
    path.write_text("\n".join(lines + [".control", control_block(text),
                                       ".endc", ".end", ""]))
    process = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                             capture_output=True, text=True, timeout=120)
    return {key: float(value) for key, value in FIGURE.findall(process.stdout)
            if re.fullmatch(r"[-+0-9.e]+", value)}


def correct_run(text):
    """The addressed row takes the word at 12 ns and the outputs at 16 ns."""
    levels = initial_levels(text)
    waves = dict(CLOCK)
    for column in range(16):
        node = f"xdut.xarray.q_r{ROW}_c{column}"
        waves[node] = step(12.0, levels[node], VDD - levels[node])
        bit = (WORD >> column) & 1
        waves[f"q{column}"] = step(16.0, VDD * (1 - bit), VDD * bit)
    return waves


def test_setup_hold_correct(tmp_path, deck):
    figures = run_control(tmp_path, deck, correct_run(deck))
    assert figures["bits_correct"] == 16
    assert figures["cells_wrong"] == 0
    assert figures["clk_to_q_max_ps"] == pytest.approx(1000, abs=10)


def test_setup_hold_nothing_moves(tmp_path, deck):
    # the addressed row is wrong after the write and after the read
    figures = run_control(tmp_path, deck, CLOCK)
    assert figures["bits_correct"] == 0
    assert figures["cells_wrong"] == 32
    assert "clk_to_q_max_ps" not in figures


# A cell of the addressed row written after the check of the write cycle, or
# a cell of another row flipped by the read, is wrong at exactly one check.
@pytest.mark.parametrize("node, time", [(f"xdut.xarray.q_r{ROW}_c3", 17.0),
                                        ("xdut.xarray.q_r12_c9", 17.0)])
def test_setup_hold_one_cell_off(tmp_path, deck, node, time):
    waves = correct_run(deck)
    start = initial_levels(deck)[node]
    waves[node] = step(time, start, VDD - start)
    figures = run_control(tmp_path, deck, waves)
    assert figures["cells_wrong"] == 1
    assert "clk_to_q_max_ps" not in figures
