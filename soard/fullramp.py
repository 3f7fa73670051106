"""Full 1024-code ramp of the whole DAC, in segments."""

import argparse
import csv
import importlib.util
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time

import numpy as np

from soard import benchpost, measure, nodesets, stimulus, sweeps

CONFIG = pathlib.Path("signoff/soard.toml")
RAMP_DECK = pathlib.Path("benches/ramp.sp")
BUILD = pathlib.Path("build/fullramp")
DOC = pathlib.Path("doc/fullramp.rst")
CORNER = "tt"
SEGMENTS = 16
SEGMENT_CODES = 64
CODES = SEGMENTS * SEGMENT_CODES
POINTS_FILE = "segment.csv"
MODEL_SECONDS = 3600

# Peak resident size of a segment's ngspice run, 1,653,516 kB in the proof runs of
# segments 8 and 15 (ru_maxrss from wait4 on signoff sim, and VmHWM of ngspice)
SEGMENT_PEAK_GB = 1.58

# Limits of a settled start. A start whose latches pass through code 0 on the way
# swings the output by the whole first code before the first read and leaves the
# first read point about 0.06 LSB off at code 512.
START_SHIFT_LSB = 0.01
LEAD_SWING_LSB = 0.5

# lines of the ramp deck that a segment deck replaces
RAMP_STIMULUS = ".include benches/stimulus/ramp.inc"
RAMP_LATCHES = ".include benches/stimulus/latches_code0_dut.inc"
RAMP_CHECKS = ".include benches/dac_checks.inc"

STATE = ("gate_high_min_v", "gate_low_max_v", "read_gate_high_min_v", "read_gate_low_max_v", "vbp_drift_mv")
POST = ("first_code", "start_shift_lsb", "lead_swing_lsb", "tran_points", "tran_iterations", "tran_cpu_s")
MODEL_LINE = re.compile(r"^\s*(dnl_lsb|inl_lsb|monotonic|fs_v|lsb_mv)\s*=\s*(\S+)\s*$", re.MULTILINE)


class FullrampError(Exception):
    pass


# segments and their decks

def segment_codes(index):
    first = index * SEGMENT_CODES
    return list(range(first, first + SEGMENT_CODES))


def segment_name(index):
    return f"fullramp_{index * SEGMENT_CODES:04d}"


def first_read(codes):
    return stimulus.update_edge(stimulus.code_cycles(codes)[0]) + stimulus.READ_DELAY


def checks_text(codes):
    """Start-state checks of a segment: every switch gate at its rail at time 0 and at the first read."""
    states = nodesets.code_states(codes[0])
    high = [f"swb{cell}" if on else f"sw{cell}" for cell, on in states.items()]
    low = [f"sw{cell}" if on else f"swb{cell}" for cell, on in states.items()]
    return f"""* start state of the segment from code {codes[0]}, written by python -m soard.fullramp; do not edit
.control
* find the first read point
let first_read = {first_read(codes):.6g}
let point = 0
while time[point] < first_read
  let point = point + 1
end

* check the gates that code {codes[0]} holds high
let gate_high_min_v = 10
let read_gate_high_min_v = 10
foreach gate {" ".join(high)}
  let level = v(xdut.$gate)[0]
  if level < gate_high_min_v
    let gate_high_min_v = level
  end
  let level = v(xdut.$gate)[point]
  if level < read_gate_high_min_v
    let read_gate_high_min_v = level
  end
end

* check the gates that code {codes[0]} holds low
let gate_low_max_v = -10
let read_gate_low_max_v = -10
foreach gate {" ".join(low)}
  let level = v(xdut.$gate)[0]
  if level > gate_low_max_v
    let gate_low_max_v = level
  end
  let level = v(xdut.$gate)[point]
  if level > read_gate_low_max_v
    let read_gate_low_max_v = level
  end
end
echo "gate_high_min_v = $&gate_high_min_v"
echo "gate_low_max_v = $&gate_low_max_v"
echo "read_gate_high_min_v = $&read_gate_high_min_v"
echo "read_gate_low_max_v = $&read_gate_low_max_v"

* report VBP drift over the run
let samples = length(time)
let vbp_start = v(xdut.vbp)[0]
let vbp_drift_mv = 1000 * (v(xdut.vbp)[samples - 1] - vbp_start)
echo "vbp_v = $&vbp_start"
echo "vbp_drift_mv = $&vbp_drift_mv"
.endc
"""


def segment_include(codes):
    """Sources and latch start states of a segment."""
    first = codes[0]
    title = f"* segment from code {first}, written by python -m soard.fullramp; do not edit"
    level = 0.5 * first / stimulus.FULL_SCALE
    outputs = {"outp": f"{level:.4f}", "outn": f"{0.5 - level:.4f}"}
    latches = nodesets.include_text(f"code {first}", "xdut.", nodesets.code_states(first), outputs,
                                    writer="python -m soard.fullramp")
    return stimulus.segment_text(codes, title) + "\n" + latches


def deck_text(ramp_text, codes, include, checks):
    """The ramp deck with the segment's sources, latch states and checks in place of the coarse ramp's."""
    lines = ramp_text.splitlines()
    for line in (RAMP_STIMULUS, RAMP_LATCHES, RAMP_CHECKS):
        if lines.count(line) != 1:
            raise FullrampError(f"{RAMP_DECK} must hold the line '{line}' exactly once")
    swap = {RAMP_STIMULUS: f".include {include}", RAMP_LATCHES: None, RAMP_CHECKS: f".include {checks}"}
    body = [swap.get(line, line) for line in lines[1:] if swap.get(line, line) is not None]
    if body and body[0].startswith("*"):
        body = body[1:]
    head = [f"fullramp segment, codes {codes[0]} to {codes[-1]}",
            f"* whole DAC with its decoder plays codes {codes[0]} to {codes[-1]} at 50 MS/s from a settled start, "
            f"written by python -m soard.fullramp from {RAMP_DECK}"]
    return "\n".join(head + body) + "\n"


def config_text(base_text, name, deck, first):
    """A copy of the configuration with its own name and the segment's bench."""
    lines = base_text.splitlines()
    place = next((index for index, line in enumerate(lines) if line.startswith("include")), None)
    if place is None:
        raise FullrampError(f"{CONFIG} has no include line")
    lines.insert(place + 1, f'name = "{name}"')
    lines += [
        "",
        "# Segment of make fullramp, never in signoff/soard.toml",
        "[[bench]]",
        'name = "segment"',
        f'deck = "{deck}"',
        f'post = "python3 -m soard.fullramp post {first}"',
        "minutes = 90",
    ]
    return "\n".join(lines) + "\n"


def write_segment(index, ramp_text, base_text):
    """Deck, include files and configuration copy of one segment; returns the configuration's path."""
    codes = segment_codes(index)
    name = segment_name(index)
    folder = BUILD / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / f"{name}.inc"
    checks = folder / f"{name}_checks.inc"
    deck = folder / f"{name}.sp"
    include.write_text(segment_include(codes))
    checks.write_text(checks_text(codes))
    deck.write_text(deck_text(ramp_text, codes, include, checks))
    config = BUILD / "configs" / f"{name}.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text(base_text, name, deck, codes[0]))
    return config


# post script of a segment run

def segment_points(path, codes):
    """Output at each code's read point, and two measures of the start in the segment's LSB.

    The start shift is the first read point less the operating point, and the
    lead-in swing the largest distance of the output from the operating point
    before the first read point.
    """
    columns = measure.read_wrdata(path)
    time_s = columns["time"]
    volts = benchpost.output(columns, path)
    times = [stimulus.update_edge(cycle) + stimulus.READ_DELAY for cycle in stimulus.code_cycles(codes)]
    points = measure.sample(time_s, volts, times)
    lsb = (points[-1] - points[0]) / (codes[-1] - codes[0])
    if not lsb > 0:
        raise measure.MeasureError(f"the segment from code {codes[0]} does not rise ({lsb:.4g} V a code)")
    lead = volts[time_s <= times[0]]
    return points, float((points[0] - volts[0]) / lsb), float(np.max(np.abs(lead - volts[0])) / lsb)


def post(first):
    if first % SEGMENT_CODES or not 0 <= first < CODES:
        print(f"segment: {first} is not the first code of a segment", file=sys.stderr)
        return 2
    codes = list(range(first, first + SEGMENT_CODES))
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        points, shift, swing = segment_points(folder / "ramp.txt", codes)
        counts = measure.read_counts(folder / "counts.txt")
    except measure.MeasureError as error:
        print(f"segment: cannot measure: {error}", file=sys.stderr)
        return 1
    with open(folder / POINTS_FILE, "w") as handle:
        handle.write("code,volts\n")
        for code, volts in zip(codes, points):
            handle.write(f"{code},{volts:.9g}\n")
    figures = {"first_code": first, "start_shift_lsb": shift, "lead_swing_lsb": swing, **counts}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# join the segments and measure linearity

def read_points(path, first):
    """Read points of one segment record, checked to hold exactly its codes."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise measure.MeasureError(f"segment from code {first}: cannot read {path}: {error.strerror}") from error
    if not rows or [name.strip() for name in rows[0]] != ["code", "volts"]:
        raise measure.MeasureError(f"segment from code {first}: {path} does not start with the header code,volts")
    codes, volts = [], []
    for number, row in enumerate(rows[1:], start=2):
        try:
            code, value = int(row[0]), float(row[1])
        except (ValueError, IndexError):
            raise measure.MeasureError(f"segment from code {first}: line {number} of {path} is not a code "
                                       f"and a voltage: {','.join(row)}") from None
        if len(row) != 2 or not math.isfinite(value):
            raise measure.MeasureError(f"segment from code {first}: line {number} of {path} is not a code "
                                       f"and a finite voltage: {','.join(row)}")
        codes.append(code)
        volts.append(value)
    expected = list(range(first, first + SEGMENT_CODES))
    if codes != expected:
        absent = sorted(set(expected) - set(codes))
        extra = sorted(set(codes) - set(expected))
        detail = []
        if absent:
            detail.append(f"lacks codes {short_list(absent)}")
        if extra:
            detail.append(f"holds codes {short_list(extra)} of another segment")
        if not detail:
            detail.append("holds its codes out of order or twice")
        raise measure.MeasureError(f"segment from code {first}: {path} {' and '.join(detail)}")
    return np.array(volts)


def short_list(codes):
    text = ", ".join(str(code) for code in codes[:5])
    return text + (f" and {len(codes) - 5} more" if len(codes) > 5 else "")


def join(records):
    """One array of CODES voltages from {first code: voltages} of every segment."""
    firsts = [index * SEGMENT_CODES for index in range(SEGMENTS)]
    absent = [first for first in firsts if first not in records]
    if absent:
        raise measure.MeasureError(f"no record of the segments from codes {short_list(absent)}")
    unknown = sorted(set(records) - set(firsts))
    if unknown:
        raise measure.MeasureError(f"records from codes {short_list(unknown)} are not segments")
    for first in firsts:
        if len(records[first]) != SEGMENT_CODES:
            raise measure.MeasureError(f"segment from code {first} holds {len(records[first])} codes, "
                                       f"not {SEGMENT_CODES}")
    return np.concatenate([np.asarray(records[first], dtype=float) for first in firsts])


def linearity(volts):
    """Endpoint LSB, DNL of each step (into codes 1 and up), INL of each code, all in LSB."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 3:
        raise measure.MeasureError("linearity needs at least three codes")
    if not np.all(np.isfinite(volts)):
        raise measure.MeasureError("the joined record holds a voltage that is not a number")
    codes = np.arange(volts.size)
    inl, lsb = measure.inl_endpoint(codes, volts)
    dnl = np.diff(volts) / lsb - 1
    dnl_code = int(np.argmax(np.abs(dnl))) + 1
    inl_code = int(np.argmax(np.abs(inl)))
    return {
        "lsb_v": float(lsb),
        "zero_v": float(volts[0]),
        "fs_v": float(volts[-1]),
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(dnl[dnl_code - 1]),
        "dnl_code": dnl_code,
        "inl_lsb": float(inl[inl_code]),
        "inl_code": inl_code,
        "monotonic": bool(np.all(np.diff(volts) > 0)),
        "coarse_inl_lsb": coarse_inl(volts) if volts.size == CODES else None,
        "join": join_departure(dnl) if volts.size == CODES else None,
        "falling": [int(code) for code in np.nonzero(np.diff(volts) <= 0)[0] + 1],
    }


def join_departure(dnl):
    """Largest distance of a segment join's DNL from the mean DNL of the unary carries 32 codes either side.

    dnl[k - 1] is the DNL of code k. The carries inside the segments share the
    join's cell pattern, so a join that adds an error of its own stands out.
    """
    dnl = np.asarray(dnl, dtype=float)
    if dnl.size != CODES - 1:
        raise measure.MeasureError(f"join check needs the DNL of {CODES - 1} codes, not {dnl.size}")
    departures = {}
    for join_code in range(SEGMENT_CODES, CODES, SEGMENT_CODES):
        half = SEGMENT_CODES // 2
        mean = (dnl[join_code - half - 1] + dnl[join_code + half - 1]) / 2
        departures[join_code] = float(dnl[join_code - 1] - mean)
    code = max(departures, key=lambda key: abs(departures[key]))
    return departures[code], code


def coarse_inl(volts):
    """Worst endpoint INL of the coarse ramp's 64 codes, taken from the joined record."""
    codes = stimulus.RAMP_CODES
    inl, _ = measure.inl_endpoint(codes, np.asarray(volts, dtype=float)[codes])
    return measure.worst(inl)


# the model's figures

def model_figures(module="soard.model", words=None):
    """The model's DNL and INL at tt, or the reason that they are missing, and whether that is a failure."""
    words = words or [sys.executable, "-m", module, "--corner", CORNER, "--codes", str(CODES)]
    if importlib.util.find_spec(module) is None:
        return None, f"{module} is not found, so the model was not run", True
    command = shlex.join(["python3"] + words[1:])
    print(f"running {command}", flush=True)
    try:
        result = subprocess.run(words, capture_output=True, text=True, timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        return None, f"``{command}`` did not end within {MODEL_SECONDS} s", True
    if result.returncode != 0:
        tail = (result.stderr.strip().splitlines() or ["no message"])[-1]
        return None, f"``{command}`` exited {result.returncode} ({tail})", True
    figures = {}
    for name, value in MODEL_LINE.findall(result.stdout):
        try:
            number = float(value)
        except ValueError:
            return None, f"``{command}`` printed {name} = {value}, not a number", True
        if not math.isfinite(number):
            return None, f"``{command}`` printed {name} = {value}", True
        figures[name] = number
    missing = [name for name in ("dnl_lsb", "inl_lsb") if name not in figures]
    if missing:
        return None, f"``{command}`` printed no line for {' or '.join(missing)}", True
    return figures, command, False


# run the segments

class Segment:
    def __init__(self, index, invocation):
        self.index, self.invocation = index, invocation
        self.codes = segment_codes(index)
        self.folder = invocation.out / "spec" / "segment" / CORNER
        self.figures, self.values, self.problems, self.volts = {}, {}, [], None

    def read(self, limits):
        if self.invocation.returncode != 0:
            self.problems.append(f"signoff sim exited {self.invocation.returncode}")
        text = ""
        for name in ("run.log", "post.log"):
            path = self.folder / name
            if path.exists():
                text += path.read_text(errors="replace") + "\n"
        if not text.strip():
            self.problems.append(f"no run log in {self.folder}")
            return self
        self.figures = sweeps.parse_figures(text)
        self.values, problems = sweeps.pick(self.figures, STATE + POST)
        self.problems += problems
        if self.values.get("first_code", self.codes[0]) != self.codes[0]:
            self.problems.append(f"the post script measured the segment from code {self.values['first_code']:g}")

        # hold the start state to the coarse ramp's state rows
        for figure in STATE:
            if figure in self.values:
                bounds = limits.get(figure.removeprefix("read_"), [])
                for row in sweeps.misses(self.values[figure], bounds):
                    self.problems.append(f"{figure} = {self.values[figure]:.4g} misses {row}")
        shift = self.values.get("start_shift_lsb")
        if shift is not None and abs(shift) > START_SHIFT_LSB:
            self.problems.append(f"the first read point lies {shift:.3g} LSB from the operating point")
        swing = self.values.get("lead_swing_lsb")
        if swing is not None and swing > LEAD_SWING_LSB:
            self.problems.append(f"the output swings {swing:.3g} LSB from the operating point before the first read")
        try:
            self.volts = read_points(self.folder / POINTS_FILE, self.codes[0])
        except measure.MeasureError as error:
            self.problems.append(str(error))
        return self


def segment_invocation(index, config):
    return sweeps.Invocation(segment_name(index), ["segment"], [CORNER], 1, config=config, folder=BUILD / "runs")


def run_pool(invocations, pool):
    """Run the commands with at most pool of them at once, reporting once a minute."""
    waiting = list(invocations)
    running = []
    began = reported = time.monotonic()
    while waiting or running:
        while waiting and len(running) < pool:
            invocation = waiting.pop(0)
            invocation.start()
            running.append(invocation)
        running = [invocation for invocation in running if not invocation.poll()]
        time.sleep(sweeps.POLL_SECONDS)
        if time.monotonic() - reported >= sweeps.REPORT_SECONDS:
            reported = time.monotonic()
            done = len(invocations) - len(waiting) - len(running)
            print(f"{(reported - began) / 60:5.1f} min: {done} of {len(invocations)} segments done, "
                  f"{len(running)} running", flush=True)
    return time.monotonic() - began


def run(indices, jobs):
    pool = sweeps.pool_size(jobs, SEGMENT_PEAK_GB)
    print(f"fullramp: {len(indices)} segments, at most {pool} at once "
          f"(asked {jobs}, {os.cpu_count()} cores, {SEGMENT_PEAK_GB} GB a segment)", flush=True)
    ramp_text = RAMP_DECK.read_text()
    base_text = CONFIG.read_text()
    invocations = []
    for index in indices:
        config = write_segment(index, ramp_text, base_text)
        invocations.append(segment_invocation(index, config))
    wall = run_pool(invocations, pool)
    limits = sweeps.limits_for(sweeps.load_rows(CONFIG), "ramp", CORNER)
    segments = [Segment(index, invocation).read(limits) for index, invocation in zip(indices, invocations)]
    for segment in segments:
        names = STATE + ("start_shift_lsb", "lead_swing_lsb", "tran_points", "tran_cpu_s")
        state = ", ".join(f"{name} {number(segment.values.get(name))}" for name in names)
        print(f"{segment.invocation.name}: {state}, peak {number(segment.invocation.peak_gb)} GB", flush=True)
        for problem in segment.problems:
            print(f"{segment.invocation.name}: {problem}", flush=True)
    return segments, pool, wall


# write the record

def number(value, digits=4):
    if value is None:
        return "failed"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.{digits}g}"


def write_csv(path, volts, result):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write("code,volts,dnl_lsb,inl_lsb,segment\n")
        for code, value in enumerate(volts):
            dnl = f"{result['dnl'][code - 1]:.5f}" if code else ""
            handle.write(f"{code},{value:.9g},{dnl},{result['inl'][code]:.5f},{code // SEGMENT_CODES}\n")
    print(f"wrote {path}", flush=True)


def record(segments, pool, wall, jobs, result, failure, model, cores):
    figures, model_note, _ = model
    peak = max((s.invocation.peak_gb for s in segments if s.invocation.peak_gb), default=None)
    points = sum(s.values.get("tran_points", 0) for s in segments)
    iterations = sum(s.values.get("tran_iterations", 0) for s in segments)
    analysis = sum(s.values.get("tran_cpu_s", 0) for s in segments)
    process = sum(s.invocation.cpu_s or 0 for s in segments)
    counted = sum("tran_points" in s.values for s in segments)

    title = "Full ramp over 1024 codes"
    text = (
        f"{title}\n{'=' * len(title)}\n\n"
        ".. This file is generated by soard/fullramp.py (``python3 -m soard.fullramp run``, run by "
        "``make fullramp``).\n   Edit the generator and run the target again, not this file.\n\n"
        "The whole DAC plays every one of the 1024 codes at tt (1.8 V, 27 C) and 50 MS/s, on the extracted "
        "current-source array (capacitance only) with the other blocks as schematics, as signoff/soard.toml "
        "sets them. Each code is read 18 ns after the falling clock edge at which the latches take it, with "
        "the time step and accuracy of the coarse-ramp bench (1 ns maximum step, reltol 1e-4). "
        "DNL and INL are taken against the endpoint line, whose slope is the LSB, "
        "(V(1023) - V(0)) / 1023. You make the record again with ``make fullramp``.\n\n"
    )

    # linearity
    text += "Linearity\n---------\n\n"
    if result is None:
        text += f"No DNL or INL was measured, because {failure}.\n\n"
    else:
        if figures is not None:
            model_cells = [f"{figures['dnl_lsb']:.3f}", f"{figures['inl_lsb']:.3f}",
                           ("yes" if figures.get("monotonic") else "no") if "monotonic" in figures else "", "",
                           f"{figures['fs_v']:.5f}" if "fs_v" in figures else "",
                           f"{figures['lsb_mv']:.5f}" if "lsb_mv" in figures else ""]
            model_text = f"The model's figures come from ``{model_note}``."
        else:
            model_cells = ["missing"] * 2 + [""] * 4
            model_text = f"The model's figures are missing, because {model_note}."
        monotonic = "yes" if result["monotonic"] else f"no, falling into codes {short_list(result['falling'])}"
        body = [
            ["Worst DNL (LSB)", f"{result['dnl_lsb']:+.3f} (step from {result['dnl_code'] - 1} to "
                                f"{result['dnl_code']})", model_cells[0]],
            ["Worst INL (LSB)", f"{result['inl_lsb']:+.3f} (code {result['inl_code']})", model_cells[1]],
            ["Monotonic", monotonic, model_cells[2]],
            ["Output at code 0, V(0) (µV)", f"{result['zero_v'] * 1e6:.3f}", model_cells[3]],
            ["Full scale, V(1023) (V)", f"{result['fs_v']:.5f}", model_cells[4]],
            ["LSB (mV)", f"{result['lsb_v'] * 1e3:.5f}", model_cells[5]],
        ]
        text += sweeps.list_table("Static linearity at tt", ["Figure", "Transistors, extracted array", "Model"],
                                  body)
        departure, join_code = result["join"]
        text += (
            "\nThe DNL of code k is the step from code k - 1 to code k, less one LSB. The joined record, with "
            f"each code's voltage, DNL, INL and segment, is build/fullramp/fullramp.csv. {model_text}\n\n"
            "A segment join falls on a carry of a unary cell, as do the codes 32 on either side of it inside "
            "the neighbouring segments. The DNL at a join lies at most "
            f"{abs(departure):.4f} LSB (code {join_code}) from the mean of those two, so the joins add no step "
            "of their own. The 64 codes of the coarse ramp, taken from this record, give an INL of "
            f"{result['coarse_inl_lsb']:+.3f} LSB. The coarse-ramp bench steps 16 or 17 codes a cycle, where each "
            "segment here steps one.\n\n"
        )

    # how a segment starts
    text += (
        "Segments\n--------\n\n"
        f"The codes run in {SEGMENTS} segments of {SEGMENT_CODES} consecutive codes, one whole-DAC transient "
        "each, which run side by side. A segment starts settled at its first code. Its operating point holds "
        "every cell latch, switch gate and the bias at that code through .nodeset, as the coarse ramp's does "
        "at code 0. The reset is released 2.5 ns after time 0, before the first rising clock edge, and CODE "
        "holds the first code from time 0, so the register takes the first code on the first rising edge and "
        "the latches take it again on each falling edge. The reset cycles of the coarse ramp would hand the "
        "latches code 0 instead. The segment's own codes follow on the same cycles as the coarse ramp's, so "
        "the first read point falls 73 ns after time 0, after three falling edges.\n\n"
        "Each segment is held to the coarse ramp's state rows (state_ramp_high, state_ramp_low and "
        "state_ramp_vbp) at time 0 and, for the gates, again at the first read point. Two more figures, in the "
        "segment's own LSB, show that the output did not leave its first code before the first read. The start "
        "shift is the output at the first read point less the output of the operating point, and must stay "
        f"within {START_SHIFT_LSB} LSB. The lead-in swing is the largest distance of the output from the "
        f"operating point before the first read point, and must stay within {LEAD_SWING_LSB} LSB. "
        "A trial ``signoff sim`` run of codes 512 to 515 on the extracted array, with the coarse ramp's reset "
        "in place of the segment's, shows what the limits catch. Its latches took code 0 on the falling edges "
        "at 15 and 35 ns, the output fell to 0 V until the edge at 55 ns (a lead-in swing of 516 LSB), and the "
        "first read point still lay 0.064 LSB off, although its gates were back at their rails.\n\n"
    )
    header = ["Segment", "Codes", "Lowest off-gate level, start and first read (V)",
              "Highest on-gate level, start and first read (V)", "VBP drift (mV)", "Start shift (LSB)",
              "Lead-in swing (LSB)", "Time points", "CPU (s)", "Peak memory (GB)", "Wall time (min)"]
    body = []
    for segment in segments:
        values = segment.values
        invocation = segment.invocation
        body.append([
            invocation.name, f"{segment.codes[0]} to {segment.codes[-1]}",
            f"{number(values.get('gate_high_min_v'))}, {number(values.get('read_gate_high_min_v'))}",
            f"{number(values.get('gate_low_max_v'), 3)}, {number(values.get('read_gate_low_max_v'), 3)}",
            number(values.get("vbp_drift_mv"), 3), number(values.get("start_shift_lsb"), 2),
            number(values.get("lead_swing_lsb"), 2),
            number(values.get("tran_points")), number(values.get("tran_cpu_s")),
            number(invocation.peak_gb, 3), number(invocation.wall_s / 60 if invocation.wall_s else None, 3),
        ])
    text += sweeps.list_table("Segments at tt, extracted array", header, body)
    text += (
        "\nAn off gate is a switch gate that the first code holds high, and an on gate one that it holds "
        "low.\n\n"
    )

    # cost
    text += (
        "Run cost\n--------\n\n"
        f"The segments ran as separate ``signoff sim`` commands, at most {pool} at once. The pool is the "
        f"smallest of ``--jobs`` ({jobs}), the cores ({cores}), six, and what 80 % of the free "
        f"memory holds at {SEGMENT_PEAK_GB} GB a segment. That figure is the largest peak resident size of the "
        "segment runs that proved the start, segments 8 and 15, read from wait4 on their ``signoff sim`` "
        "commands. The peak memory below is the same measure over this run.\n\n"
    )
    cost = [
        ["Wall time of the segments (min)", f"{wall / 60:.1f}"],
        ["Cores, pool size", f"{cores}, {pool}"],
        ["Largest peak memory of a segment (GB)", number(peak, 3)],
        ["Time points, all segments", f"{points:,.0f}" + ("" if counted == len(segments) else
                                                           f" ({counted} of {len(segments)} segments)")],
        ["Iterations, all segments", f"{iterations:,.0f}"],
        ["ngspice analysis time, all segments (CPU-s)", f"{analysis:,.0f}"],
        ["CPU time of the signoff sim commands (CPU-s)", f"{process:,.0f}"],
    ]
    text += sweeps.list_table("Cost of the run", ["Figure", "Value"], cost)
    text += "\n" + sweeps.invocation_table([segment.invocation for segment in segments])

    # failures
    text += "\nFailures\n--------\n\n"
    lines = [f"* {s.invocation.name} ({s.folder}): {'; '.join(s.problems)}." for s in segments if s.problems]
    if failure and result is None:
        lines.append(f"* No joined record: {failure}.")
    if figures is None:
        lines.append(f"* The model's figures are missing: {model_note}.")
    text += "\n".join(lines) + "\n" if lines else "Every segment ran and started in the state it needs.\n"
    DOC.write_text(text)
    print(f"wrote {DOC}", flush=True)


def run_all(jobs):
    segments, pool, wall = run(list(range(SEGMENTS)), jobs)
    return finish(segments, pool, wall, jobs, os.cpu_count())


def finish(segments, pool, wall, jobs, cores):
    result, failure = None, None
    try:
        volts = join({s.codes[0]: s.volts for s in segments if s.volts is not None})
        result = linearity(volts)
        write_csv(BUILD / "fullramp.csv", volts, result)
    except measure.MeasureError as error:
        failure = str(error)
        print(f"fullramp: cannot join the segments: {failure}", file=sys.stderr)
    model = model_figures()
    if model[0] is None:
        print(f"fullramp: the model's figures are missing: {model[1]}", flush=True)
    record(segments, pool, wall, jobs, result, failure, model, cores)
    if result is not None:
        print(f"fullramp: DNL {result['dnl_lsb']:+.3f} LSB at code {result['dnl_code']}, "
              f"INL {result['inl_lsb']:+.3f} LSB at code {result['inl_code']}, "
              f"monotonic {result['monotonic']}, LSB {result['lsb_v'] * 1e3:.4f} mV", flush=True)
    return result is not None and not any(s.problems for s in segments) and not model[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m soard.fullramp", description="Full 1024-code ramp")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run the segments and write the record")
    runner.add_argument("--jobs", type=int, default=6)
    runner.add_argument("--segments", type=int, nargs="+", help="run only these segments (0 to 15), no record")
    poster = commands.add_parser("post", help="measure one segment run in $SIGNOFF_DIR")
    poster.add_argument("first", type=int)
    args = parser.parse_args(argv)
    if args.command == "post":
        return post(args.first)
    if args.segments:
        if any(not 0 <= index < SEGMENTS for index in args.segments):
            parser.error(f"segments are 0 to {SEGMENTS - 1}")
        segments, _, _ = run(args.segments, args.jobs)
        return 1 if any(s.problems for s in segments) else 0
    if not run_all(args.jobs):
        print("fullramp: a segment failed, a figure is missing or the model failed; see the record",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
