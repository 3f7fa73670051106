"""Switch timing of a unary change."""

import dataclasses
import pathlib
import subprocess
import sys

import numpy as np

from soard import measure, nodesets, stimulus

TOP = pathlib.Path("spice/soard.spice")

# the unary cell that the 511 to 512 step turns on, and the code held around it
CELL = 15
HELD_CODE = 512
CELLS = 36

# Four changes, away from OUTP and back at the cell's own current, then again with a
# bench sink taking part of it. The two currents give each direction's delay and
# charge as a line in the cell current, for the smaller cells that change with it.
CHANGES = ((0, False, False), (1, True, False), (2, False, True), (3, True, True))
SINK = 24e-6
SINK_RAMP = 1e-9
DATA_DELAY = 1e-9
WINDOW = 9e-9
AVERAGE = 1e-9

# Largest time step and charge tolerance, from a study at the three corners against
# 50 ps (25 ps at ss_1v62_m40) and 1e-16 C: settling within 0.02 ns and glitch within
# 0.011 pV*s, in about half the time points. ngspice's default charge tolerance of
# 10 fC lets the handover of a few uA go by in steps that move its charge by 0.1 fC.
MAX_STEP = 100e-12
CHGTOL = 1e-15
RELTOL = 1e-4


class TimingError(ValueError):
    pass


# deck

def top_lines(path=TOP):
    """Instance lines of the soard subcircuit, split into words."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TimingError(f"cannot read the top level {path}: {error.strerror}") from error
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "soard":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if words[0].startswith("+"):
                raise TimingError(f"{path} continues a line; the timing deck reads one instance a line")
            lines.append(words)
    if not lines:
        raise TimingError(f"{path} holds no soard subcircuit")
    return lines


def branch_of(lines, cell):
    """Clock node of a cell's latch_driver."""
    for words in lines:
        if words[0].upper() == f"XLD{cell}":
            return words[2]
    raise TimingError(f"the top level has no latch_driver XLD{cell}")


def held_gates(on):
    """Gate rails of a held switch pair: the on switch's gate sits on the drivers' ground."""
    return ("VSSDRV", "VDDDRV") if on else ("VDDDRV", "VSSDRV")


def reduced_top(lines, cell, states):
    """soard's array, bias, load, clock tree and wire loads, with the latch_drivers of one branch only.

    The other latch_drivers of the branch hold their data on a rail, and the cells on the
    other branches keep their switch pairs with the gates held on the drivers' rails, so
    the array carries its own currents and CS loads. The other clock branches keep their
    buffers and wire loads without latches, since a branch's load reaches the root only
    through its buffer's input.
    """
    branch = branch_of(lines, cell)
    latched = {int(words[0][3:]) for words in lines if words[0].upper().startswith("XLD") and words[2] == branch}
    kept = []
    for words in lines:
        name = words[0].upper()
        if name.startswith(("XDEC", "XBUF")):
            continue
        if name.startswith("XLD"):
            index = int(name[3:])
            if index not in latched:
                continue
            if index != cell:
                words = [words[0], "VDDD" if states[index] else "VSSD"] + words[2:]
        elif name.startswith("XSP"):
            index = int(name[3:])
            if index not in latched:
                words = words[:2] + list(held_gates(states[index])) + words[4:]
            elif index == cell:
                words = words[:4] + ["OUTP_CELL", "OUTN_CELL"] + words[6:]
        elif name.startswith("CWD"):
            if int(name[3:]) != cell:
                continue
        kept.append(words)
    return kept, branch, sorted(latched)


def data_source():
    """D of the cell under test, flipped after the registering edge of each change."""
    edge = stimulus.EDGE
    level = 1
    points = [(0.0, level)]
    for cycle, to_outp, _ in CHANGES:
        start = stimulus.rising_edge(cycle) + DATA_DELAY
        level = int(to_outp)
        points += [(start, 1 - level), (start + edge, level)]
    return "VDATA data_source 0 PWL(" + " ".join(f"{time:.6g} {{{level}*vddd}}" for time, level in points) + ")"


def sink_source(cell):
    """Bench sink on the cell's CS node, ramped in between the second and third change."""
    start = stimulus.update_edge(CHANGES[1][0]) + WINDOW
    return f"ISINK CS{cell} 0 PWL(0 0 {start:.6g} 0 {start + SINK_RAMP:.6g} {SINK:.6g})"


def stop_time():
    return stimulus.update_edge(CHANGES[-1][0]) + WINDOW + stimulus.EDGE


def deck(header, netlist, cell=CELL, top=TOP, max_step=MAX_STEP):
    lines = top_lines(top)
    states = nodesets.code_states(HELD_CODE)
    if not states[cell]:
        raise TimingError(f"cell {cell} is off at code {HELD_CODE}")
    kept, branch, latched = reduced_top(lines, cell, states)
    text = [
        "model timing: clock tree, one branch of latch_drivers, a unary change",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* every supply and ground through 1 ohm",
        "VDDA_SOURCE vdda_source 0 {vdd}",
        "RVDDA vdda_source VDDA 1",
        "RVSSA VSSA 0 1",
        "VDDD_SOURCE vddd_source 0 {vddd}",
        "RVDDD vddd_source VDDD 1",
        "RVSSD VSSD 0 1",
        "VDDDRV_SOURCE vdddrv_source 0 {vddd}",
        "RVDDDRV vdddrv_source VDDDRV 1",
        "RVSSDRV VSSDRV 0 1",
        "",
        "* reference current with its source impedance",
        "IREF_SOURCE 0 IREF 10u",
        "RIREF IREF 0 10meg",
        "CIREF IREF 0 1p",
        "",
        f"* soard without its decoder, latch_drivers on {branch} only",
    ]
    text += [" ".join(words) for words in kept]
    text += [
        "",
        "* cell under test through its own sense sources",
        "VSENSEP OUTP_CELL OUTP 0",
        "VSENSEN OUTN_CELL OUTN 0",
        sink_source(cell),
        "",
        "* 2 pF column load on chip, kit MIM capacitor to die-side VSSA",
        "XCOLUMN OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
        "",
        "* clock and data through 50 ohm",
        f"VCLKSRC clk_source 0 PULSE(0 {{vddd}} {stimulus.RISE_DELAY:.6g} {stimulus.EDGE:.6g} "
        f"{stimulus.EDGE:.6g} {stimulus.PERIOD / 2 - stimulus.EDGE:.6g} {stimulus.PERIOD:.6g})",
        "RCLK clk_source CLK 50",
        data_source(),
        f"RDATA data_source DB{cell} 50",
        "",
        "* latches and switch gates of the branch, bias, CS nodes and outputs",
        ".nodeset v(vbp)={vdd-1.3} v(vbc)={vdd-1.35}",
    ]
    for index in latched:
        text += nodesets.lines_for("", f"xld{index}", (f"sw{index}", f"swb{index}"), states[index])
    text += [f".nodeset v(cs{index})=0.8" for index in range(CELLS)]
    text += [".nodeset v(outp)=0.25 v(outn)=0.25", ""]
    text += [
        f".options reltol={RELTOL:g} chgtol={CHGTOL:g} itl1=1000",
        f".save v(clk) v(outp) v(vssa) i(vsensep) v(sw{cell}) v(swb{cell})",
        f".tran 10p {stop_time():.6g} 0 {max_step:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "rusage traniter tranpoints rejected totiter trantime > counts.txt",
        "set wr_singlescale",
        "set wr_vecnames",
        "let outp_die = v(outp) - v(vssa)",
        f"wrdata timing.txt v(clk) v(sw{cell}) v(swb{cell}) i(vsensep) outp_die",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"


# measurement

@dataclasses.dataclass
class Change:
    """One switch change of the cell under test, from the update edge at the CLK pin."""

    delay: float    # edge to the crossing of the two switch gates
    charge: float   # charge into OUTP beyond the ideal current step at the crossing
    step: float     # change of the cell's current into OUTP
    output: float   # move of OUTP over the window


@dataclasses.dataclass
class Direction:
    """Changes in one direction at the cell's own current and at a reduced one."""

    full: Change
    reduced: Change

    def at(self, current, capacitance):
        """Delay and charge of a change of a cell with the given current, on the line through both runs.

        OUTP moved during each run, so the charge that the pair's own output capacitance
        took is given back; the output time constant already holds it.
        """
        points = [(abs(change.step), change.delay, change.charge + capacitance * change.output)
                  for change in (self.full, self.reduced)]
        (full, delay_full, charge_full), (reduced, delay_reduced, charge_reduced) = points
        fraction = (current - reduced) / (full - reduced)
        return (delay_reduced + fraction * (delay_full - delay_reduced),
                charge_reduced + fraction * (charge_full - charge_reduced))


@dataclasses.dataclass
class Timing:
    on: Direction    # the cell moves to OUTP
    off: Direction   # the cell moves to OUTN
    counts: dict


def mean_over(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.trapezoid(v, t) / (stop - start))


def crossing(time, difference, start, stop, falling):
    """First time in a window at which a waveform crosses zero in the given direction."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    for first, second in zip(inside[:-1], inside[1:]):
        a, b = difference[first], difference[second]
        if (a > 0 >= b) if falling else (a < 0 <= b):
            return float(time[first] + a / (a - b) * (time[second] - time[first]))
    return None


def change(columns, cell, edge, to_outp):
    """Delay and charge of the change after one update edge."""
    time = columns["time"]
    stop = edge + WINDOW
    if time[0] > edge - AVERAGE or time[-1] < stop:
        raise measure.MeasureError(f"the timing run covers {time[0]:.4g} to {time[-1]:.4g} s, "
                                   f"not the change at {edge:.4g} s")

    # the clock pin must fall through its mid-level at the edge
    clock = columns["v(clk)"]
    middle = (clock.max() + clock.min()) / 2
    clock = crossing(time, clock - middle, edge, edge + 4 * stimulus.EDGE, falling=True)
    if clock is None:
        raise measure.MeasureError(f"CLK does not fall at the update edge {edge:.4g} s")

    # SW falls below SWB when the cell moves to OUTP
    gates = columns[f"v(sw{cell})"] - columns[f"v(swb{cell})"]
    cross = crossing(time, gates, edge, stop, falling=to_outp)
    if cross is None:
        raise measure.MeasureError(f"the switch gates of cell {cell} do not cross "
                                   f"{'towards OUTP' if to_outp else 'towards OUTN'} after {edge:.4g} s")
    if crossing(time, gates, edge, stop, falling=not to_outp) is not None:
        raise measure.MeasureError(f"the switch gates of cell {cell} cross back after {edge:.4g} s")

    current = columns["i(vsensep)"]
    before = mean_over(time, current, edge - AVERAGE, edge)
    after = mean_over(time, current, stop - AVERAGE, stop)
    step = after - before
    if (step <= 0) if to_outp else (step >= 0):
        raise measure.MeasureError(f"the cell's current into OUTP moves by {step:.4g} A, "
                                   f"the wrong way for a change {'to' if to_outp else 'away from'} OUTP")
    total = mean_over(time, current, edge, stop) * WINDOW
    charge = total - before * (cross - edge) - after * (stop - cross)
    output = float(np.interp(stop, time, columns["outp_die"]) - np.interp(edge, time, columns["outp_die"]))
    return Change(delay=cross - edge, charge=charge, step=step, output=output)


def columns_of(path, cell):
    columns = measure.read_wrdata(path)
    for name in ("v(clk)", f"v(sw{cell})", f"v(swb{cell})", "i(vsensep)", "outp_die"):
        if name not in columns:
            raise measure.MeasureError(f"{path} has no {name} column")
    return columns


def read_timing(folder, cell=CELL):
    """The four changes of the cell from a timing run's waveform, and the run's counts."""
    folder = pathlib.Path(folder)
    columns = columns_of(folder / "timing.txt", cell)
    changes = {(to_outp, reduced): change(columns, cell, stimulus.update_edge(cycle), to_outp)
               for cycle, to_outp, reduced in CHANGES}
    for to_outp in (True, False):
        full, reduced = changes[(to_outp, False)], changes[(to_outp, True)]
        if not abs(reduced.step) < 0.9 * abs(full.step):
            raise measure.MeasureError(f"the sink left the cell's current at {abs(reduced.step):.4g} A "
                                       f"against {abs(full.step):.4g} A without it")
    return Timing(
        on=Direction(changes[(True, False)], changes[(True, True)]),
        off=Direction(changes[(False, False)], changes[(False, True)]),
        counts=measure.read_counts(folder / "counts.txt"),
    )


def run(folder, header, netlist, cell=CELL, max_step=MAX_STEP):
    """Write and run the timing deck in a folder; return its changes."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "timing.sp"
    path.write_text(deck(header, netlist, cell, max_step=max_step))
    print(f"timing: running {path}", file=sys.stderr)
    with open(folder / "timing.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise TimingError(f"ngspice failed on {path} (exit {result.returncode}); see {folder / 'timing.log'}")
    return read_timing(folder, cell)
