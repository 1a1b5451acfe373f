#!/usr/bin/env python3
# ==============================================================================
# qcrit.py : critical charge of bit cells by ngspice bisection
# ==============================================================================

import argparse
import ctypes
import json
import logging
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ngspice runs in-process through its shared library and ctypes. Commands and
# vectors pass through a C interface, so no console text has to be parsed for
# a figure, and a failed analysis cannot hand back vectors of an older run.
# Every case still runs in a worker process of its own, because the library
# keeps global state and cannot recover from some errors.

LIBRARY         = "/usr/local/lib/libngspice.so"
RISE            = 50e-15
DECAY           = 5e-12
STRIKE_TIME     = 20e-12
WINDOW          = 1e-9
STEPS           = 50          # least count of time steps in a window
DOUBLINGS       = 9           # window extensions for a slow cell
WIDE_BRACKET    = 0.05        # too wide for a metastable strike
QMIN_FC         = 0.1
QMAX_FC         = 100.0
TOLERANCE       = 0.005       # bracket width over the answer
FINE_TOLERANCE  = 1e-4        # inversion, Qcrit moves 1 % over temperature
ITERATIONS      = 20          # hard cap of the charge bisection
SUPPLY_STEPS    = 8           # bisection steps of the inversion supply
SETTLE          = 0.1         # band around a rail, fraction of vdd
JOBS            = 1           # signoff already runs benches side by side
HOT             = 125.0
COLD            = -40.0
INIT_MARKER     = "qcrit_userinit_read"
PDK             = "ihp-sg13g2"

log = logging.getLogger("qcrit")


class QcritError(Exception):
    pass


# ==============================================================================
# Numbers and names
# ==============================================================================

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                         r"(meg|[tgkmunpfa])?[a-zA-Z]*\s*", str(text), re.I)
    if not match:
        raise QcritError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def figure_name(*parts):
    return "_".join(re.sub(r"[^a-z0-9]+", "_", part.lower()).strip("_")
                    for part in parts if part)


def state_word(level):
    return "one" if level else "zero"


# ==============================================================================
# ngspice session
# ==============================================================================

class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name",     ctypes.c_char_p),
                ("v_type",     ctypes.c_int),
                ("v_flags",    ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p),
                ("v_length",   ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int,
                             ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int,
                             ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool,
                                   ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)

# Warnings such as a singular matrix or an .ic on a missing node still let a
# run finish with wrong numbers, so they count as errors here.
ERROR_PATTERN = re.compile(
    r"error|abort|too small|singular|fatal|non-existent|no such|not found|"
    r"unknown|cannot|can't|couldn't|failed|interrupted", re.I)


class Session:
    def __init__(self, folder, library=LIBRARY):
        self.lines = []
        self.exited = None
        os.chdir(folder)
        try:
            self.lib = ctypes.CDLL(library)
            self.lib.ngSpice_Init.argtypes = [ctypes.c_void_p] * 7
            self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
            self.lib.ngSpice_Command.restype = ctypes.c_int
            self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
            self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        except (OSError, AttributeError) as error:
            raise QcritError(f"cannot load the ngspice library {library}: "
                             f"{error}")

        # callbacks stay referenced for the life of the session
        self.send_char = SEND_CHAR(self.on_text)
        self.send_stat = SEND_STAT(lambda text, ident, user: 0)
        self.controlled_exit = CONTROLLED_EXIT(self.on_exit)
        self.lib.ngSpice_Init(ctypes.cast(self.send_char, ctypes.c_void_p),
                              ctypes.cast(self.send_stat, ctypes.c_void_p),
                              ctypes.cast(self.controlled_exit,
                                          ctypes.c_void_p),
                              None, None, None, None)
        self.check("ngspice start-up", self.take())

        # The library reads .spiceinit from the working folder only. The copy
        # placed there ends with a marker, so a skipped or broken init is seen.
        if self.command(f"echo $?{INIT_MARKER}")[-1:] != ["1"]:
            raise QcritError(f"ngspice did not read {folder}/.spiceinit")
        self.command("set num_threads=1")

    def on_text(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def take(self):
        lines, self.lines = self.lines, []
        for line in lines:
            log.debug("ngspice: %s", line)
        return lines

    def check(self, what, lines):
        errors = [line[7:].strip() for line in lines
                  if line.startswith("stderr") and ERROR_PATTERN.search(line)]
        if errors:
            first = list(dict.fromkeys(errors))[:3]
            raise QcritError(f"ngspice error at {what}: " + " | ".join(first))
        if self.exited is not None:
            raise QcritError(f"ngspice quit (status {self.exited}) at {what}")

    def command(self, text):
        log.debug("command: %s", text)
        self.lib.ngSpice_Command(text.encode())
        lines = self.take()
        self.check(text, lines)
        return [line[7:].strip() for line in lines
                if line.startswith("stdout")]

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.v_realdata:
            raise QcritError(f"ngspice output has no vector {name}")
        info = pointer.contents
        values = info.v_realdata[:info.v_length]
        if not values or not all(math.isfinite(value) for value in values):
            raise QcritError(f"ngspice vector {name} is empty or not numeric")
        return values

    def transient(self, peak, window, nodes):
        self.command(f"alterparam strike_peak={peak:.9g}")
        self.command("reset")
        self.command("destroy all")
        self.command(f"tran {window / 1000:.6g} {window:.6g} 0 "
                     f"{window / STEPS:.6g}")
        plot = (self.lib.ngSpice_CurPlot() or b"").decode()
        if not plot.startswith("tran"):
            raise QcritError(f"ngspice made no transient (plot {plot!r})")
        time = self.vector("time")
        if abs(time[-1] - window) > 1e-6 * window:
            raise QcritError(f"transient stopped at {time[-1]:.4g} s, "
                             f"before {window:.4g} s")
        return time, {node: self.vector(node) for node in nodes}


def interpolate(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            weight = (at - time[index - 1]) / span if span > 0 else 1.0
            step = values[index] - values[index - 1]
            return values[index - 1] + weight * step
    return values[-1]


# ==============================================================================
# Deck text
# ==============================================================================

def pulse_lines(node, direction, rise, decay, strike_time):
    # current flows from the first node through the source to the second
    ends = f"0 {node}" if direction > 0 else f"{node} 0"
    return [
        "* strike",
        f".param strike_peak=0 strike_rise={rise:.6g} strike_decay={decay:.6g}"
        f" strike_time={strike_time:.6g}",
        f"istrike {ends} pwl(0 0 {{strike_time}} 0 "
        "{strike_time+strike_rise} {strike_peak} "
        "{strike_time+strike_rise+strike_decay} 0)",
    ]


def analysis_lines(nodes):
    # The default chgtol of 10 fC is above the charge of a storage node and
    # leaves the time step almost uncontrolled, so it is set to 0.01 fC.
    return [".options method=gear reltol=1e-4 chgtol=1e-17",
            ".save " + " ".join(f"v({node})" for node in nodes),
            ".end"]


def strip_end(text):
    return [line for line in text.splitlines()
            if not re.match(r"\s*\.end\s*$", line, re.I)]


def read_text(path, what):
    if not path:
        raise QcritError(f"no {what} given")
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"{what} not found: {path}")
    return path.read_text(errors="replace")


def header_lines(path, vdd, temperature):
    """Header with its own vdd and temperature replaced."""
    folder = Path(path).resolve().parent
    lines = []
    for line in read_text(path, "header").splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".temp":
            continue
        if keyword in (".param", ".params"):
            line = re.sub(r"\bvdd\s*=\s*\S+", "", line, flags=re.I)
            if not re.search(r"=", line):
                continue
        if keyword in (".lib", ".include", ".inc") and len(words) > 1:
            target = words[1].strip("'\"")
            if not os.path.isabs(target) and (folder / target).exists():
                line = line.replace(words[1], str(folder / target), 1)
        lines.append(line)
    lines.append(f".param vdd={vdd:.6g}")
    if temperature is not None:
        lines.append(f".temp {temperature:.6g}")
    return lines


def scale_capacitors(text, factor):
    """Every capacitor of a netlist multiplied by factor."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"(\s*c\S*\s+\S+\s+\S+\s+)(\S+)(.*)$", line, re.I)
        if match:
            head, value, tail = match.groups()
            # A netlist written for the corner's wiring would be scaled twice
            if re.search(r"\bwire\b", value, re.I):
                raise QcritError("capacitor already on the wire param: "
                                 f"{line.strip()!r}")
            if value.startswith("{") and value.endswith("}"):
                value = f"{{({value[1:-1]})*{factor:.6g}}}"
            else:
                value = f"{spice_number(value) * factor:.6g}"
            line = head + value + tail
        elif re.match(r"\s*c", line, re.I):
            raise QcritError(f"capacitor line not read: {line.strip()!r}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def header_value(path, pattern):
    match = re.search(pattern, read_text(path, "header"), re.I | re.M)
    return spice_number(match.group(1)) if match else None


def subcircuit_ports(cell, texts):
    for text in texts:
        text = re.sub(r"\n\s*\+", " ", text)
        match = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)",
                          text, re.I | re.M)
        if match:
            words = match.group(1).lower().split()
            if "params:" in words:
                words = words[:words.index("params:")]
            return [word for word in words if "=" not in word]
    raise QcritError(f"no subcircuit {cell} in the netlist")


# hold bias, each static line through 1 kOhm
BIAS = {
    "bl":  ["vbl   bl_bias   0  {vdd}", "rbl   bl_bias   bl   1k"],
    "blb": ["vblb  blb_bias  0  {vdd}", "rblb  blb_bias  blb  1k"],
    "wl":  ["vwl   wl_bias   0  0",     "rwl   wl_bias   wl   1k"],
    "wlb": ["vwlb  wlb_bias  0  {vdd}", "rwlb  wlb_bias  wlb  1k"],
    "vdd": ["vvdd  vdd       0  {vdd}"],
}


def cell_fixture(cell, ports):
    lines = ["* hold bias"]
    connections = []
    for port in ports:
        if port in BIAS:
            lines += BIAS[port]
            connections.append(port)
        elif port in ("q", "qb"):
            connections.append(port)
        elif port in ("vss", "gnd"):
            connections.append("0")
        else:
            raise QcritError(f"cell {cell} has port {port} with no hold bias;"
                             " give a fixture")
    if "q" not in ports or "qb" not in ports:
        raise QcritError(f"cell {cell} has no ports q and qb")
    lines.append(f"xcell {' '.join(connections)} {cell}")
    return lines


def fixture_nodes(text):
    match = re.search(r"^\*\s*storage nodes?\s*:?\s*(\S+)[\s,]+(\S+)", text,
                      re.I | re.M)
    return (match.group(1), match.group(2)) if match else ("q", "qb")


# ==============================================================================
# Worker: one ngspice session per job
# ==============================================================================

def outcome(job, final):
    """Flipped, held or unsettled, from the end of the window."""
    vdd, band = job["vdd"], SETTLE * job["vdd"]
    struck, other = final[job["struck"]], final[job["other"]]
    toward = vdd if job["direction"] > 0 else 0.0
    away = vdd - toward
    if abs(struck - toward) < band and abs(other - away) < band:
        return "flipped"
    if abs(struck - away) < band and abs(other - toward) < band:
        return "held"
    return "unsettled"


def simulate(session, job, charge_fc):
    peak = 2 * charge_fc * 1e-15 / (job["rise"] + job["decay"])
    nodes = [job["struck"], job["other"]] + job.get("watch", [])

    # a slow or metastable cell gets the window doubled, a fixed count of times
    window = job["window"]
    for attempt in range(DOUBLINGS + 1):
        time, waves = session.transient(peak, window, nodes)
        final = {node: waves[node][-1] for node in nodes}
        result = outcome(job, final)
        log.info("%s %s: %.5g fC, %.3g ns -> %s (%s %.4g V, %s %.4g V)",
                 job["label"], job["kind"], charge_fc, window * 1e9, result,
                 job["struck"], final[job["struck"]], job["other"],
                 final[job["other"]])
        if result != "unsettled":
            break
        window *= 2
    if result == "unsettled" and job["kind"] != "search":
        raise QcritError(
            f"cell not settled {window / 2 * 1e9:.3g} ns after"
            f" a strike of {charge_fc:.4g} fC ({job['struck']}"
            f" {final[job['struck']]:.3f} V, {job['other']}"
            f" {final[job['other']]:.3f} V)")

    samples = {f"{at:.6g}": {node: interpolate(time, waves[node], at)
                             for node in nodes[:2]}
               for at in job.get("samples", [])}
    return result, final, samples


def search(session, job):
    def expect(charge, wanted, problem):
        if simulate(session, job, charge)[0] != wanted:
            raise QcritError(problem)

    low, high = job["qmin"], job["qmax"]
    expect(0.0, "held", "stored state does not hold without a strike")
    expect(low, "held", f"lower bound {low:.4g} fC does not hold the state")
    expect(high, "flipped", f"upper bound {high:.4g} fC does not flip the cell")

    # Bisect on a log scale, the answer being known only to a decade or two.
    # A cell still undecided at the longest window was struck within its
    # metastable band, far narrower than the tolerance, so that charge is
    # taken as the answer. Early in the search it points to a third state.
    for iteration in range(job["iterations"]):
        if high / low - 1 <= job["tolerance"]:
            break
        middle = math.sqrt(low * high)
        result = simulate(session, job, middle)[0]
        if result == "unsettled" and high / low - 1 > WIDE_BRACKET:
            raise QcritError(f"cell undecided after {middle:.4g} fC with the"
                             f" bracket {low:.4g} to {high:.4g} fC still wide")
        if result == "unsettled":
            log.info("%s: metastable at %.5g fC", job["label"], middle)
            return {"qcrit_fc": middle, "low_fc": middle}
        if result == "flipped":
            high = middle
        else:
            low = middle
    if high / low - 1 > job["tolerance"]:
        raise QcritError(f"bracket {low:.4g} to {high:.4g} fC"
                         f" still open after {job['iterations']} iterations")
    return {"qcrit_fc": high, "low_fc": low}


def run_job(job):
    session = Session(job["folder"], job["library"])
    session.command(f"source {job['deck']}")
    if job["kind"] == "search":
        return search(session, job)
    result, final, samples = simulate(session, job, job["charge"])
    return {"outcome": result, "final": final, "samples": samples}


def worker_main(job_path):
    job = json.loads(Path(job_path).read_text())
    logging.basicConfig(filename=Path(job["folder"]) / "worker.log",
                        filemode="w", level=logging.DEBUG,
                        format="%(relativeCreated)7.0f ms  %(message)s")
    try:
        reply = {"ok": True, **run_job(job)}
    except QcritError as error:
        reply = {"ok": False, "error": f"{job['label']}: {error}"}
    except Exception as error:
        log.exception("worker failed")
        reply = {"ok": False,
                 "error": f"{job['label']}: {type(error).__name__}: {error}"}
    (Path(job["folder"]) / "result.json").write_text(json.dumps(reply))
    return 0 if reply["ok"] else 1


# ==============================================================================
# Jobs
# ==============================================================================

def userinit_source():
    for folder in (os.environ.get("SPICE_USERINIT_DIR"),
                   Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK
                   / "libs.tech" / "ngspice"):
        if folder and (Path(folder) / ".spiceinit").is_file():
            return Path(folder) / ".spiceinit"
    raise QcritError("no .spiceinit in SPICE_USERINIT_DIR or the PDK")


def worker_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    if environment.get("PDK") != PDK:
        log.debug("PDK set to %s for ngspice", PDK)
    environment["PDK"] = PDK
    return environment


def prepare(folder, deck_lines, job):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").unlink(missing_ok=True)
    init = userinit_source().read_text()
    (folder / ".spiceinit").write_text(
        init.rstrip("\n") + f"\nset {INIT_MARKER}\n")
    (folder / "deck.sp").write_text("\n".join(deck_lines) + "\n")
    job = {**job, "folder": str(folder), "deck": "deck.sp"}
    (folder / "job.json").write_text(json.dumps(job, indent=1))
    return job


def launch(job):
    folder = Path(job["folder"])
    with open(folder / "worker.out", "w") as output:
        process = subprocess.run(
            [sys.executable, str(Path(__file__).resolve()), "worker",
             str(folder / "job.json")],
            stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            env=worker_environment(), cwd=folder)
    reply_path = folder / "result.json"
    if not reply_path.is_file():
        raise QcritError(f"{job['label']}: worker died with exit code "
                         f"{process.returncode}; see {folder}")
    reply = json.loads(reply_path.read_text())
    if not reply.get("ok"):
        raise QcritError(reply.get("error", "worker failed"))
    return reply


def launch_all(jobs, workers):
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(launch, job) for job in jobs]
    errors, replies = [], []
    for future in futures:
        try:
            replies.append(future.result())
        except QcritError as error:
            errors.append(str(error))
    if errors:
        raise QcritError("\n".join(errors))
    return replies


# ==============================================================================
# Library entry: one strike
# ==============================================================================

def strike(deck_text, node, polarity, charge_fc, other, vdd, folder,
           rise=RISE, decay=DECAY, strike_time=STRIKE_TIME, window=WINDOW,
           samples=(), watch=(), library=LIBRARY):
    """Strike node with a triangular pulse of charge_fc and judge the flip.

    deck_text holds models, circuit, biases and .ic, with no analysis.
    folder receives the deck, the logs and a copy of the .spiceinit.
    polarity +1 pushes charge into node, -1 pulls it out. The cell counts
    as flipped when node ends near the rail it was pushed to and other
    near the opposite rail. The final values of the watch nodes come back
    in final too. Returns a dict with flipped, final and samples.
    """
    job = {"kind": "strike", "label": f"strike {node}", "library": library,
           "struck": node, "other": other, "direction": polarity,
           "vdd": float(vdd), "rise": rise, "decay": decay,
           "strike_time": strike_time, "window": window,
           "charge": float(charge_fc), "samples": list(samples),
           "watch": list(watch)}
    deck = ([f"* qcrit strike at {node}"] + strip_end(deck_text)
            + pulse_lines(node, polarity, rise, decay, strike_time)
            + analysis_lines([node, other, *watch]))
    reply = launch(prepare(folder, deck, job))
    return {"flipped": reply["outcome"] == "flipped", "final": reply["final"],
            "samples": dict(zip(samples, reply["samples"].values()))}


# ==============================================================================
# Cell searches
# ==============================================================================

class Setup:
    def __init__(self, options):
        environment = os.environ
        self.header = options.header or environment.get("SIGNOFF_HEADER")
        self.netlist = options.netlist or environment.get("SIGNOFF_NETLIST")
        folder = options.dir or environment.get("SIGNOFF_DIR")
        if not folder:
            raise QcritError("no run folder (give --dir or set SIGNOFF_DIR)")
        self.folder = Path(folder).resolve()
        read_text(self.header, "header")

        vdd = options.vdd or environment.get("SIGNOFF_VDD")
        self.vdd = (spice_number(vdd) if vdd else header_value(
            self.header, r"^\s*\.param.*\bvdd\s*=\s*(\S+)"))
        if self.vdd is None:
            raise QcritError("no supply (give --vdd or .param vdd)")
        temperature = options.temp or environment.get("SIGNOFF_TEMP")
        self.temperature = (spice_number(temperature) if temperature else
                            header_value(self.header, r"^\s*\.temp\s+(\S+)"))

        # Magic extracts typical wiring at every corner, so every capacitor
        # of the netlists follows the corner's wire param through a scaled
        # copy in the run folder.
        wire = options.wire or environment.get("SIGNOFF_WIRE")
        if not wire:
            raise QcritError("no wire scale (give --wire or set SIGNOFF_WIRE)")
        self.wire = spice_number(wire)
        if self.wire <= 0:
            raise QcritError(f"wire scale {wire} is not positive")

        self.fixture = options.fixture
        self.nodes = options.nodes.split(",") if options.nodes else None
        sources = [self.netlist] if self.netlist else []
        sources += options.include
        if not self.fixture and not self.netlist:
            raise QcritError("no netlist (give --netlist or set "
                             "SIGNOFF_NETLIST)")
        self.includes, self.texts = [], []
        wired = self.folder / "wired"
        wired.mkdir(parents=True, exist_ok=True)
        for index, path in enumerate(sources):
            text = scale_capacitors(read_text(path, "netlist"), self.wire)
            copy = wired / f"{index}_{Path(path).name}"
            copy.write_text(text)
            self.includes.append(str(copy))
            self.texts.append(text)
        if self.fixture:
            self.fixture_text = read_text(self.fixture, "fixture")

        self.rise = spice_number(options.rise)
        self.decay = spice_number(options.decay)
        self.window = spice_number(options.window)
        self.qmin = spice_number(options.qmin)
        self.qmax = spice_number(options.qmax)
        self.tolerance = options.tolerance or (
            FINE_TOLERANCE if options.command == "inversion" else TOLERANCE)
        self.jobs = options.jobs
        self.library = options.library
        if min(self.rise, self.decay, self.window, self.qmin) <= 0 \
                or self.qmax <= self.qmin:
            raise QcritError("rise, decay, window and charge bounds must be "
                             "positive, with qmax above qmin")

    def circuit(self, cell):
        if self.fixture:
            nodes = self.nodes or fixture_nodes(self.fixture_text)
            return self.fixture_text.splitlines(), tuple(nodes)
        ports = subcircuit_ports(cell, self.texts)
        return cell_fixture(cell, ports), ("q", "qb")

    def jobs_for(self, cell, folder, vdd=None, temperature=None):
        vdd = self.vdd if vdd is None else vdd
        temperature = self.temperature if temperature is None else temperature
        body, nodes = self.circuit(cell)
        if len(nodes) != 2:
            raise QcritError(f"need two storage nodes, got {nodes}")
        # The state is set by .ic without uic, so the operating point brings
        # every other node to that state. With uic the bitlines and internal
        # nodes start at 0 V and are still moving at the strike.
        jobs = []
        for struck, other in (nodes, nodes[::-1]):
            for level in (1, 0):
                label = f"{cell} {struck} {state_word(level)}"
                deck = ([f"* qcrit {label} at {vdd:.4g} V"]
                        + header_lines(self.header, vdd, temperature)
                        + [f".include {Path(path).resolve()}"
                           for path in self.includes]
                        + body
                        + pulse_lines(struck, -1 if level else 1, self.rise,
                                      self.decay, STRIKE_TIME)
                        + [f".ic v({struck})={'{vdd}' if level else 0} "
                           f"v({other})={0 if level else '{vdd}'}"]
                        + analysis_lines([struck, other]))
                job = {"kind": "search", "label": label,
                       "library": self.library, "struck": struck,
                       "other": other, "direction": -1 if level else 1,
                       "vdd": vdd, "rise": self.rise, "decay": self.decay,
                       "strike_time": STRIKE_TIME, "window": self.window,
                       "qmin": self.qmin, "qmax": self.qmax,
                       "tolerance": self.tolerance, "iterations": ITERATIONS,
                       "case": figure_name(struck, state_word(level))}
                name = figure_name(struck, state_word(level))
                jobs.append(prepare(Path(folder) / name, deck, job))
        return jobs

    def qcrit(self, cells, tag, vdd=None, temperature=None):
        """Least Qcrit of every cell, with its cases."""
        jobs = []
        for cell in cells:
            jobs += self.jobs_for(cell, self.folder / tag / figure_name(cell),
                                  vdd, temperature)
        replies = launch_all(jobs, self.jobs)
        results = {cell: {} for cell in cells}
        for job, reply in zip(jobs, replies):
            cell = job["label"].split()[0]
            results[cell][job["case"]] = reply["qcrit_fc"]
        return {cell: (min(cases.values()), cases)
                for cell, cases in results.items()}


# ==============================================================================
# Subcommands
# ==============================================================================

def run_search(setup, options):
    cell = options.cell or (Path(setup.fixture).stem if setup.fixture else None)
    if not cell:
        raise QcritError("give --cell or --fixture")
    least, cases = setup.qcrit([cell], "search")[cell]
    figures = [("qcrit_fc", least)]
    figures += [(f"{case}_fc", value) for case, value in cases.items()]
    return figures


def run_ratio(setup, options):
    results = setup.qcrit([options.hard, options.plain], "ratio")
    hard, hard_cases = results[options.hard]
    plain, plain_cases = results[options.plain]
    figures = [("hard_fc", hard), ("plain_fc", plain), ("ratio", hard / plain)]
    figures += [(f"hard_{case}_fc", value)
                for case, value in hard_cases.items()]
    figures += [(f"plain_{case}_fc", value)
                for case, value in plain_cases.items()]
    return figures


def run_inversion(setup, options):
    low, high = spice_number(options.low), spice_number(options.high)

    def difference(vdd):
        tag = f"inversion/vdd_{vdd:.4f}"
        hot = setup.qcrit([options.cell], f"{tag}/hot", vdd, HOT)
        cold = setup.qcrit([options.cell], f"{tag}/cold", vdd, COLD)
        value = hot[options.cell][0] - cold[options.cell][0]
        log.info("inversion: %.4f V, Qcrit %.4g fC at %g C, %.4g fC at %g C,"
                 " difference %.4g fC", vdd, hot[options.cell][0], HOT,
                 cold[options.cell][0], COLD, value)
        return value

    at_low, at_high = difference(low), difference(high)
    if at_low == 0 and at_high == 0:
        raise QcritError(
            f"Qcrit is the same at {HOT:g} C and {COLD:g} C at both {low:g} V"
            f" and {high:g} V, so no inversion can be located")
    # With no sign change the figure is a bound: the top of the range where
    # Qcrit rises with temperature throughout, the bottom where it falls.
    if at_low * at_high > 0:
        bound = high if at_low > 0 else low
        log.warning("inversion: Qcrit %s with temperature from %g to %g V"
                    " (%.4g fC at %g V, %.4g fC at %g V), so no crossing lies"
                    " in the range and %g V is a bound",
                    "rises" if at_low > 0 else "falls", low, high, at_low,
                    low, at_high, high, bound)
        return [("supply_v", bound), ("crossing", 0),
                ("difference_low_fc", at_low),
                ("difference_high_fc", at_high)]
    for step in range(options.steps):
        if at_low == 0 or at_high == 0:
            break
        middle = (low + high) / 2
        at_middle = difference(middle)
        if at_middle * at_low > 0:
            low, at_low = middle, at_middle
        else:
            high, at_high = middle, at_middle
    supply = low if at_low == 0 else high if at_high == 0 else (low + high) / 2
    return [("supply_v", supply), ("crossing", 1),
            ("difference_low_fc", at_low), ("difference_high_fc", at_high)]


CORE_ROWS = 16
CORE_COLUMNS = 16


def core_deck(setup, core_path, state):
    """The core in hold with every cell stored, cell (15, 15) and the plain
    cell holding state on their q nodes. The core comes from the netlist of
    the bench, schematic or extracted, unless a path is given."""
    if core_path:
        core = scale_capacitors(read_text(core_path, "core netlist"),
                                setup.wire)
        copy = setup.folder / "wired" / "core.spice"
        copy.write_text(core)
        includes = setup.includes + [str(copy)]
    else:
        core = "\n".join(setup.texts)
        includes = setup.includes
    ports = subcircuit_ports("duiret_core", [core])
    lines = header_lines(setup.header, setup.vdd, setup.temperature)
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += ["vsupply vdd 0 {vdd}"]
    names = []
    for port in ports:
        if port in ("vdd", "vss"):
            names.append("vdd" if port == "vdd" else "0")
        elif port.startswith(("bl", "wlb")):
            names.append(port)
            lines.append(f"r{port} vdd {port} 1k")
        elif port.startswith("wl"):
            names.append(port)
            lines.append(f"r{port} 0 {port} 1k")
        else:
            names.append(port)
    lines.append("xcore " + " ".join(names) + " duiret_core")

    # Storage nets keep the names that the array script gives them, in the
    # schematic and in the extracted netlist alike.
    pairs = [(f"q_r{row}_c{column}", f"qb_r{row}_c{column}")
             for row in range(CORE_ROWS) for column in range(CORE_COLUMNS)
             if (row, column) != (CORE_ROWS - 1, CORE_COLUMNS - 1)]
    pairs += [(f"qd_r{row}", f"qbd_r{row}") for row in range(CORE_ROWS - 1)]
    stored = [f".ic v(xcore.{q})=0 v(xcore.{qb})={{vdd}}" for q, qb in pairs
              if re.search(rf"\b{q}\b", core) and re.search(rf"\b{qb}\b",
                                                              core)]
    if len(stored) != len(pairs):
        raise QcritError(f"core netlist: {len(stored)} of {len(pairs)} "
                         "storage net pairs found")
    level = "{vdd}" if state else "0"
    other = "0" if state else "{vdd}"
    stored.append(f".ic v(qh)={level} v(qbh)={other} "
                  f"v(qp)={level} v(qbp)={other}")
    return lines + stored


def run_strike(setup, options):
    plain, plain_cases = setup.qcrit([options.plain], "strike")[options.plain]
    factor = float(options.factor)
    charge = plain * factor
    log.info("strike: plain Qcrit %.4g fC, strike %.4g fC", plain, charge)
    plain_flips = hard_flips = 0
    for hard, plain_node, other, plain_other in (
            ("qh", "qp", "qbh", "qbp"), ("qbh", "qbp", "qh", "qp")):
        for state in (1, 0):
            # the struck node holds state when it is q, the opposite as qb
            level = state if hard == "qh" else 1 - state
            polarity = -1 if level else 1
            deck = core_deck(setup, options.core, state)
            # the plain cell takes the same pulse in the same transient;
            # the two cells share no node but the supply and WL15
            ends = f"0 {plain_node}" if polarity > 0 else f"{plain_node} 0"
            deck.append(f"istrike_plain {ends} pwl(0 0 {{strike_time}} 0 "
                        "{strike_time+strike_rise} {strike_peak} "
                        "{strike_time+strike_rise+strike_decay} 0)")
            case = figure_name(hard, state_word(level))
            result = strike("\n".join(deck), hard, polarity, charge, other,
                            setup.vdd, setup.folder / "strike" / case,
                            rise=setup.rise, decay=setup.decay,
                            window=setup.window,
                            watch=(plain_node, plain_other),
                            library=setup.library)
            final_plain = result["final"][plain_node]
            final_other = result["final"][plain_other]
            band = SETTLE * setup.vdd
            rail = setup.vdd if polarity > 0 else 0.0
            flipped = (abs(final_plain - rail) < band
                       and abs(final_other - (setup.vdd - rail)) < band)
            log.info("strike %s: hardened %s, plain %s", case,
                     "flipped" if result["flipped"] else "held",
                     "flipped" if flipped else "held")
            hard_flips += int(result["flipped"])
            plain_flips += int(flipped)
    return [("plain_flips", plain_flips), ("hard_flips", hard_flips),
            ("plain_fc", plain), ("charge_fc", charge)]


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="qcrit.py", description="Critical charge of bit cells.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--header")
    common.add_argument("--netlist")
    common.add_argument("--include", action="append", default=[],
                        help="further netlist, may repeat")
    common.add_argument("--dir")
    common.add_argument("--vdd")
    common.add_argument("--temp")
    common.add_argument("--wire", help="wire capacitance scale")
    common.add_argument("--rise", default="50f")
    common.add_argument("--decay", default="5p")
    common.add_argument("--window", default="1n")
    common.add_argument("--qmin", default=str(QMIN_FC), help="fC")
    common.add_argument("--qmax", default=str(QMAX_FC), help="fC")
    common.add_argument("--tolerance", type=float,
                        help="bracket width over Qcrit")
    common.add_argument("--fixture", help="SPICE fragment with the cell")
    common.add_argument("--nodes", help="storage nodes, as q,qb")
    common.add_argument("--jobs", type=int, default=JOBS)
    common.add_argument("--library", default=LIBRARY)
    commands = parser.add_subparsers(dest="command", required=True)

    ratio = commands.add_parser("ratio", parents=[common])
    ratio.add_argument("--hard", default="duiret_cell")
    ratio.add_argument("--plain", default="plain_cell")

    one = commands.add_parser("search", parents=[common])
    one.add_argument("--cell")

    hit = commands.add_parser("strike", parents=[common])
    hit.add_argument("--plain", default="plain_cell")
    hit.add_argument("--hard", default="duiret_cell")
    hit.add_argument("--core", help="core netlist, if not in --netlist")
    hit.add_argument("--factor", default="1.26")

    inversion = commands.add_parser("inversion", parents=[common])
    inversion.add_argument("--cell", default="duiret_cell")
    inversion.add_argument("--low", default="0.5")
    inversion.add_argument("--high", default="1.32")
    inversion.add_argument("--steps", type=int, default=SUPPLY_STEPS)
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["worker"] and len(argv) == 2:
        return worker_main(argv[1])

    options = arguments(argv)
    handler = logging.StreamHandler(sys.stderr)
    handler.setLevel(logging.INFO)
    log.addHandler(handler)
    log.setLevel(logging.INFO)
    try:
        setup = Setup(options)
        setup.folder.mkdir(parents=True, exist_ok=True)
        record = logging.FileHandler(setup.folder / "qcrit.log", mode="w")
        log.addHandler(record)
        log.info("qcrit %s: header %s, netlist %s, %.4g V, %s C, wire %.4g",
                 options.command, setup.header, setup.netlist, setup.vdd,
                 setup.temperature, setup.wire)
        run = {"ratio": run_ratio, "search": run_search,
               "strike": run_strike,
               "inversion": run_inversion}[options.command]
        figures = run(setup, options)
    except QcritError as error:
        log.error("qcrit failed: %s", error)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.info("ngspice workers: %.1f s CPU", usage.ru_utime + usage.ru_stime)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
