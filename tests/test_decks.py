# ==============================================================================
# test_decks.py : deck measures on sources with known answers
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
VRET = 0.8
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# ==============================================================================
# Deck under test, its control block on ideal sources
# ==============================================================================

def control_block(text):
    start = text.index("\n.control\n") + len("\n.control\n")
    return text[start:text.index("\n.endc", start)]


def saved_vectors(control):
    names = []
    for line in control.splitlines():
        if line.startswith("save "):
            names += re.findall(r"\b([vi])\(([^)]+)\)", line)
    return names


def initial_levels(text):
    levels = {}
    for line in text.splitlines():
        if line.startswith(".ic"):
            for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", line):
                levels[node] = {"{vdd}": VDD, "{vret}": VRET}.get(
                    value, None) or float(value)
    return levels


def pwl(points):
    return "pwl(" + " ".join(f"{time}n {level}" for time, level in points) + ")"


def run_deck(folder, name, waves=None, elements=(), edit=None):
    """Runs the control block of bench/NAME with every saved voltage a
    source (its .ic level unless waves names it) and every saved current
    through a source of its own, loaded by the given elements. A vector
    saved twice gets one source. edit, if given, rewrites the deck's text
    first."""
    text = (ROOT / "bench" / name).read_text()
    if edit:
        text = edit(text)
    control = control_block(text)
    levels = initial_levels(text) | {"vdd": VDD}
    waves = waves or {}
    lines = [f"* {name} on ideal sources"]
    sourced = set()
    for index, (kind, vector) in enumerate(saved_vectors(control)):
        if (kind, vector) in sourced:
            continue
        sourced.add((kind, vector))
        if kind == "v":
            wave = waves.get(vector, f"dc {levels.get(vector, 0.0)}")
            lines.append(f"vsource{index} {vector} 0 {wave}")
        else:
            lines.append(f"{vector} node{index} 0 dc {VDD}")
    lines += list(elements)
    deck = folder / name
    deck.write_text("\n".join(lines + [".control", control, ".endc",
                                       ".end", ""]))
    process = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                             capture_output=True, text=True, timeout=300)
    figures = {key: float(value) for key, value in
               FIGURE.findall(process.stdout) if re.fullmatch(
                   r"[-+0-9.e]+", value)}
    return process.stdout, figures


def step(time, low, high, edge=0.02):
    return pwl([(0, low), (time - edge / 2, low), (time + edge / 2, high)])


# ==============================================================================
# access.sp: the last output edge after the clock, over two reads
# ==============================================================================

# Reads of 0x0000 and 0xffff with their clock edges at 12 and 32 ns, every
# output falling in the first and rising in the second
CLOCK = {"xfix.clk": pwl([(0, 0), (12.0, 0), (12.1, VDD), (17.0, VDD),
                          (17.1, 0), (32.0, 0), (32.1, VDD)])}


def output_edges(falls, rises):
    return {f"q{bit}": pwl([(0, VDD), (fall - 0.01, VDD), (fall + 0.01, 0),
                            (rise - 0.01, 0), (rise + 0.01, VDD)])
            for bit, (fall, rise) in enumerate(zip(falls, rises))}


@pytest.mark.parametrize("read, slowest", [(0, 0), (0, 15), (1, 0), (1, 15)])
def test_access_last_edge(tmp_path, read, slowest):
    falls = [12.3 + 0.01 * bit for bit in range(16)]
    rises = [32.4 + 0.01 * bit for bit in range(16)]
    (falls, rises)[read][slowest] = (13.4, 33.45)[read]
    _, figures = run_deck(tmp_path, "access.sp",
                          CLOCK | output_edges(falls, rises))
    assert figures["clk_to_q_ns"] == pytest.approx((1.35, 1.40)[read],
                                                   abs=0.005)


@pytest.mark.parametrize("read", [0, 1])
def test_access_output_missing(tmp_path, read):
    # q9 never falls, or falls and never rises again
    waves = CLOCK | output_edges([12.5] * 16, [32.5] * 16)
    waves["q9"] = (f"dc {VDD}", pwl([(0, VDD), (12.49, VDD), (12.51, 0)]))[read]
    output, figures = run_deck(tmp_path, "access.sp", waves)
    assert "clk_to_q_ns" not in figures
    assert "no figure" in output


def test_access_cell_moved(tmp_path):
    waves = CLOCK | output_edges([12.5] * 16, [32.5] * 16)
    node = "xfix.xcore.q_r3_c15"
    start = initial_levels((ROOT / "bench" / "access.sp").read_text())[node]
    waves[node] = step(5.0, start, VDD - start)
    output, figures = run_deck(tmp_path, "access.sp", waves)
    assert "clk_to_q_ns" not in figures
    assert "1 cells moved" in output


# ==============================================================================
# bitline.sp: the least split where SAE reaches the tail threshold
# ==============================================================================

# The probe's gate settles at its threshold well before the first read, and
# SAE, ramping 0 to 1.2 V over 0.2 ns from 0.5 ns after each read's clock
# edge, reaches it 19 ns later: at 12.519 ns for the read of 0x0000 and at
# 32.519 ns for the read of 0xffff.
THRESHOLD = 0.1154
RAMPS = {"tail_gate": f"dc {THRESHOLD}",
         "xfix.sae": pwl([(0, 0), (12.5, 0), (12.7, VDD), (17, VDD),
                          (17.1, 0), (32.5, 0), (32.7, VDD)])}
SENSE = (12.519, 32.519)
WORDS = (0x0000, 0xFFFF)


def falling(read, split):
    """A line that leaves vdd in the given read, split mV below it at SENSE."""
    start, at = SENSE[read] - 0.519, SENSE[read]
    return [(start, VDD), (at, VDD - split / 1e3),
            (at + 2, VDD - 2 * split / 1e3), (start + 5, VDD)]


def splits(first, second=None, latch=0.6):
    """Both reads, each column split by its value in mV at the bitlines and
    by latch times that at the latch inputs; the low side follows the word."""
    second = first if second is None else second
    waves = {}
    for column in range(16):
        prefix = f"xfix.xperiphery.xsense{column}"
        for pair in ((f"xfix.bl{column}", f"xfix.blb{column}"),
                     (f"{prefix}.sa", f"{prefix}.sab")):
            scale = 1 if pair[0].startswith("xfix.bl") else latch
            points = {pair[0]: [(0, VDD)], pair[1]: [(0, VDD)]}
            for read, values in enumerate((first, second)):
                bit = WORDS[read] >> column & 1
                low = pair[1] if bit else pair[0]
                points[low] += falling(read, scale * values[column])
            for line, wave in points.items():
                waves[line] = pwl(wave)
    return waves


def probe_run(folder, waves, edit=None):
    return run_deck(folder, "bitline.sp", waves, edit=edit)


def missing_node(pattern):
    """An edit that points the first match of pattern, a measure's or a
    check's node, at a vector the run does not have."""
    def edit(text):
        edited, count = re.subn(pattern, "v(nosuch)", text, count=1)
        assert count == 1
        return edited
    return edit


@pytest.mark.parametrize("read, least", [(0, 0), (0, 15), (1, 0), (1, 15)])
def test_bitline_least_split(tmp_path, read, least):
    values = ([300 + 10 * column for column in range(16)],
              [310 + 10 * column for column in range(16)])
    values[read][least] = 140
    output, figures = probe_run(tmp_path, RAMPS | splits(*values))
    assert figures["tail_threshold_v"] == pytest.approx(THRESHOLD, abs=1e-4)
    assert figures["diff_mv"] == pytest.approx(140, abs=1.5)
    assert figures["diff_word"] == WORDS[read]
    assert figures["diff_column"] == least
    assert figures["latch_diff_mv"] == pytest.approx(0.6 * 140, abs=1.5)


def test_bitline_least_latch_split(tmp_path):
    # the latch inputs count on their own: a small latch split in a column
    # whose bitlines split well
    output, figures = probe_run(tmp_path, RAMPS | splits([300] * 16,
                                                        latch=0.2))
    assert figures["diff_mv"] == pytest.approx(300, abs=3)
    assert figures["latch_diff_mv"] == pytest.approx(60, abs=1.5)


@pytest.mark.parametrize("read", [0, 1])
def test_bitline_wrong_direction(tmp_path, read):
    values = ([300] * 16, [300] * 16)
    values[read][6] = -50
    _, figures = probe_run(tmp_path, RAMPS | splits(*values))
    assert figures["diff_mv"] == pytest.approx(-50, abs=1.5)
    assert figures["diff_column"] == 6


def test_bitline_sense_never_fires(tmp_path):
    waves = RAMPS | splits([300] * 16)
    waves["xfix.sae"] = pwl([(0, 0), (12.5, 0), (12.7, VDD), (17, VDD),
                             (17.1, 0)])
    _, figures = probe_run(tmp_path, waves)
    assert "diff_mv" not in figures


def test_bitline_probe_not_settled(tmp_path):
    waves = RAMPS | splits([300] * 16)
    waves["tail_gate"] = pwl([(0, 0), (9.0, 0.1), (12.0, THRESHOLD)])
    output, figures = probe_run(tmp_path, waves)
    assert "diff_mv" not in figures
    assert "no figure" in output


# ==============================================================================
# leakage.sp: per-bit currents and the held states
# ==============================================================================

def leakage_run(folder, currents, lost=None, edit=None):
    text = (ROOT / "bench" / "leakage.sp").read_text()
    if edit:
        text = edit(text)
    vectors = saved_vectors(control_block(text))
    elements = []
    for index, (kind, name) in enumerate(vectors):
        if kind == "i":
            elements.append(f"isink{index} node{index} 0 dc {currents[name]}")
    waves = {"hret": "dc 0.8", "hvdd": f"dc {VDD}",
             "q_hr1": "dc 0.8", "q_pr1": "dc 0.8",
             "q_hv1": f"dc {VDD}", "q_pv1": f"dc {VDD}"}
    if lost:
        waves[lost] = "dc 0.3"
    return run_deck(folder, "leakage.sp", waves, elements, edit)


# Bitline currents of each column, bl then blb, unequal so that a column's
# current counted for another's cells is caught
BITLINES = {"hr": (1.0e-12, 0.5e-12), "pr": (0.25e-12, 0.75e-12),
            "hv": (2.0e-12, 0.3e-12), "pv": (0.6e-12, 0.1e-12)}


def leakage_currents(hard, plain):
    currents = {"vhret": hard, "vpret": plain, "vhvdd": 2 * hard,
                "vpvdd": plain}
    for column, (bitline, bitline_bar) in BITLINES.items():
        currents[f"vbl_{column}"] = bitline
        currents[f"vblb_{column}"] = bitline_bar
    return currents


@pytest.mark.parametrize("hard, plain, ratio", [(3e-12, 2e-12, 1.5),
                                                 (2e-12, 4e-12, 0.5)])
def test_leakage_ratio(tmp_path, hard, plain, ratio):
    # Bitline current counts in the ratio and not in the cells' own ratio
    column = {name: sum(pair) for name, pair in BITLINES.items()}
    _, figures = leakage_run(tmp_path, leakage_currents(hard, plain))
    assert figures["hard_ret_pa"] == pytest.approx(
        (hard + column["hr"]) / 2 * 1e12, rel=1e-3)
    assert figures["plain_vdd_pa"] == pytest.approx(
        (plain + column["pv"]) / 2 * 1e12, rel=1e-3)
    assert figures["hard_ret_cell_pa"] == pytest.approx(hard / 2 * 1e12,
                                                        rel=1e-3)
    assert figures["ratio"] == pytest.approx(
        (hard + column["hr"]) / (plain + column["pr"]), rel=1e-3)
    assert figures["ratio_vdd"] == pytest.approx(
        (2 * hard + column["hv"]) / (plain + column["pv"]), rel=1e-3)
    assert figures["ratio_cells"] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("node", ["q_hr1", "q_pv1"])
def test_leakage_lost_state(tmp_path, node):
    output, figures = leakage_run(tmp_path, leakage_currents(3e-12, 2e-12),
                                  lost=node)
    assert "ratio" not in figures
    assert "lost its state" in output


def test_leakage_current_not_measured(tmp_path):
    # With i(vblb_pv) no longer saved, its measure fails
    def drop(text):
        return text.replace(" i(vblb_pv)", "", 1)
    output, figures = leakage_run(tmp_path, leakage_currents(3e-12, 2e-12),
                                  edit=drop)
    assert "ratio" not in figures
    assert "not measured" in output


# ==============================================================================
# pattern.sp: bits read and cells off their expected bit
# ==============================================================================

# Cells held at their start words (the inverse checkerboard) are checked at
# 66 points: after the settling cycle, after each of the 16 upward writes,
# after each of the 32 downward reads and writes, when the supply returns and
# after each of the 16 final reads. They are wrong wherever a row holds the
# checkerboard: 16 * (1 + ... + 16) cells during the writes, as many during
# the downward reads, and 16 * (0 + ... + 15) after the inverse writes.
HELD_WRONG = 16 * 136 + 16 * 136 + 16 * 120


def test_pattern_counts(tmp_path):
    # Outputs held low read every expected 0, half of 512 bits
    _, figures = run_deck(tmp_path, "pattern.sp")
    assert figures["bits_correct"] == 256
    assert figures["cells_wrong"] == HELD_WRONG


# A cell that flips before the first check is right, not wrong, at the points
# where its row holds the checkerboard, and wrong at all others. Row 0 holds
# it from the first write to its inverse write, the 48th cycle: 47 points.
# Row 15 holds it from the 16th cycle to the 18th: 2 points.
@pytest.mark.parametrize("node, board_points",
                         [("xdut.xarray.q_r0_c0", 47),
                          ("xdut.xarray.q_r15_c15", 2)])
def test_pattern_disturbed_cell(tmp_path, node, board_points):
    text = (ROOT / "bench" / "pattern.sp").read_text()
    start = initial_levels(text)[node]
    _, figures = run_deck(tmp_path, "pattern.sp",
                          {node: step(1.0, start, VDD - start)})
    assert figures["cells_wrong"] == (HELD_WRONG - board_points
                                      + (66 - board_points))


def test_pattern_check_not_made(tmp_path):
    # the first check of a cell that holds its bit names a missing vector:
    # it counts as wrong, not as held
    _, figures = run_deck(tmp_path, "pattern.sp", edit=missing_node(
        r"v\(xdut\.xarray\.q_r0_c0\)(?=\[\d+\] \w+ \$half_level)"))
    assert figures["cells_wrong"] == HELD_WRONG + 1


# ==============================================================================
# write.sp: the worse of two write times, each after WL mid-rail
# ==============================================================================

def wordline():
    return pwl([(0, 0), (22.45, 0), (22.55, VDD), (25, VDD), (25.1, 0),
                (32.45, 0), (32.55, VDD), (35, VDD), (35.1, 0)])


def cell_flips(q, qb, first, second):
    """q rises through mid-rail at first and falls back at second, in ns."""
    return {q: pwl([(0, 0), (first - 0.05, 0), (first + 0.05, VDD),
                    (second - 0.05, VDD), (second + 0.05, 0)]),
            qb: pwl([(0, VDD), (first - 0.05, VDD), (first + 0.05, 0),
                     (second - 0.05, 0), (second + 0.05, VDD)])}


@pytest.mark.parametrize("slow_write", ["rise", "fall"])
def test_write_worse_ratio(tmp_path, slow_write):
    hard = (22.74, 32.70) if slow_write == "rise" else (22.70, 32.74)
    waves = {"xfix.wl15": wordline()}
    waves |= cell_flips("qh", "qbh", *hard)
    waves |= cell_flips("qp", "qbp", 22.66, 32.66)
    _, figures = run_deck(tmp_path, "write.sp", waves)
    assert figures["ratio"] == pytest.approx(240 / 160, rel=0.01)


def test_write_flip_ahead_of_wordline(tmp_path):
    waves = {"xfix.wl15": wordline()}
    waves |= cell_flips("qh", "qbh", 22.40, 32.70)
    waves |= cell_flips("qp", "qbp", 22.66, 32.66)
    output, figures = run_deck(tmp_path, "write.sp", waves)
    assert "ratio" not in figures
    assert "no figure" in output or "lost its written value" in output


# ==============================================================================
# bitline.sp: largest device voltage and bitline peak
# ==============================================================================

def spike(time, level, base, width=0.1):
    return pwl([(0, base), (time - width, base), (time, level),
                (time + width, base)])


@pytest.mark.parametrize("column", [0, 15])
def test_bitline_peak(tmp_path, column):
    # the larger of two lifts counts, in the first or the last column
    waves = RAMPS | splits([300] * 16)
    waves[f"xfix.blb{column}"] = spike(13.0, VDD + 0.05, VDD)
    waves[f"xfix.bl{15 - column}"] = spike(34.0, VDD + 0.02, VDD)
    _, figures = probe_run(tmp_path, waves)
    assert figures["bitline_peak_mv"] == pytest.approx(50, abs=1)


def test_bitline_peak_before_window(tmp_path):
    waves = RAMPS | splits([300] * 16)
    waves["xfix.bl4"] = spike(5.0, VDD + 0.2, VDD)
    _, figures = probe_run(tmp_path, waves)
    assert figures["bitline_peak_mv"] == pytest.approx(0, abs=1)


def test_device_voltage_wordline_dip(tmp_path):
    waves = RAMPS | splits([300] * 16)
    waves["xfix.wl15"] = spike(12.5, -0.2, 0.0)
    _, figures = probe_run(tmp_path, waves)
    assert figures["device_v_core"] == pytest.approx(VDD + 0.2, abs=0.005)
    assert figures["device_v_column"] == pytest.approx(VDD, abs=0.005)
    assert figures["device_v_max"] == pytest.approx(VDD + 0.2, abs=0.005)


def test_device_voltage_not_measured(tmp_path):
    # one device pair names a missing vector: no device voltage is printed
    waves = RAMPS | splits([300] * 16)
    output, figures = probe_run(tmp_path, waves, missing_node(
        r"(?<=let pair0 = vecmax\(abs\()v\([^)]*\)"))
    assert "device_v_max" not in figures
    assert "bitline_peak_mv" not in figures
    assert "device voltage was not measured" in output


def test_device_voltage_latch_node(tmp_path):
    waves = RAMPS | splits([300] * 16)
    waves["xfix.xperiphery.xoutput4.x_b"] = spike(17.3, VDD + 0.25, VDD)
    _, figures = probe_run(tmp_path, waves)
    assert figures["device_v_column"] == pytest.approx(VDD + 0.25, abs=0.005)
    assert figures["device_v_max"] == pytest.approx(VDD + 0.25, abs=0.005)


# ==============================================================================
# decoder.sp: wordlines at the wrong level over the 16 addresses
# ==============================================================================

def row_pulses(steps, high, low):
    """A line at high while WLEN is high in each of the given steps (4 ns
    each, WLEN from 1.5 to 3.5 ns), else at low."""
    points = [(0, low)]
    for step in sorted(steps):
        start = 4 * step + 1.5
        points += [(start, low), (start + 0.05, high),
                   (start + 2.0, high), (start + 2.05, low)]
    return pwl(points)


def decoder_waves(selects):
    waves = {}
    for row in range(16):
        steps = [step for step, rows in selects.items() if row in rows]
        waves[f"wl{row}"] = row_pulses(steps, VDD, 0)
        waves[f"wlb{row}"] = row_pulses(steps, 0, VDD)
    return waves


def test_decoder_one_hot(tmp_path):
    _, figures = run_deck(tmp_path, "decoder.sp",
                          decoder_waves({k: [k] for k in range(16)}))
    assert figures["rows_wrong"] == 0


def test_decoder_alias(tmp_path):
    # address 8 selects row 0 in place of row 8: four lines wrong
    selects = {k: [k] for k in range(16)}
    selects[8] = [0]
    _, figures = run_deck(tmp_path, "decoder.sp", decoder_waves(selects))
    assert figures["rows_wrong"] == 4


def test_decoder_enable_ignored(tmp_path):
    # row 3 high through the whole of step 3, WLEN low included: two lines
    # wrong at the instant with WLEN low
    waves = decoder_waves({k: [k] for k in range(16)})
    waves["wl3"] = pwl([(0, 0), (11.9, 0), (12.0, VDD), (15.9, VDD),
                        (16.0, 0)])
    waves["wlb3"] = pwl([(0, VDD), (11.9, VDD), (12.0, 0), (15.9, 0),
                         (16.0, VDD)])
    _, figures = run_deck(tmp_path, "decoder.sp", waves)
    assert figures["rows_wrong"] == 2


def test_decoder_line_not_measured(tmp_path):
    # one measure names a missing vector: its line counts as wrong
    _, figures = run_deck(tmp_path, "decoder.sp",
                          decoder_waves({k: [k] for k in range(16)}),
                          edit=missing_node(r"(?<=find )v\(wl3\)"))
    assert figures["rows_wrong"] == 1
