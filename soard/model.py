"""Soard model of static errors, bias disturbance, settling and noise."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from soard import measure, nodesets, sequence, stimulus, timing

CELLS = 36
UNARY = 31
BITS = 10
FULL_SCALE = 2**BITS - 1
CELL_WEIGHTS = [32] * UNARY + [1, 2, 4, 8, 16]

# output levels of the sweep, past the largest full scale of any corner (0.591 V)
# The gradient tolerance search raises full scale by its gradient, to 0.6003 V at
# ss_1v62_m40 against a 0.6 V top, so the sweep goes on to 0.7 V.
SWEEP_STEP = 0.02
SWEEP_TOP = 0.7
LEVELS = tuple(round(index * SWEEP_STEP, 6) for index in range(round(SWEEP_TOP / SWEEP_STEP) + 1))

# output levels of the CS node quadratic in the recovery term
RECOVERY_LEVELS = (0.0, 0.3, 0.6)

# output level of the AC runs
AC_LEVEL = 0.15

# The output is swept by a transient that moves it one SWEEP_STEP a second, with a PWL corner
# at every level so that a time point falls on each. In its HSPICE-compatible mode, which
# the kit's models need, ngspice solves every point of a DC sweep from the start: the
# block deck spent 5.7 of its 9 s in the 31-point sweep (489 iterations), against 0.8 s
# (294 iterations) for this transient. The slowest node, IREF behind its 10 Mohm and
# 1 pF, has a 10 us time constant, which lags 20 mV a second by 0.2 uV, and in one
# seeded deck at tt the CS nodes came within 0.53 mV of the DC sweep, about the 0.52 mV
# spread that two DC sweeps of the same deck give with and without their node sets, and the
# currents within 1e-6 of it.
SWEEP_SECONDS_PER_STEP = 1.0
SWEEP_TOLERANCE_S = 1e-6

# frequencies of the block deck's AC runs
VBP_FIT_HZ = 1e6
VBP_CHECK_HZ = 4e6

# The first-order fit of VBP must predict its VBP_CHECK_HZ point within this share of
# it. Block runs departed by 8.9, 7.0 and 9.1 % at tt, ss_1v62_m40 and ff_1v98_105 (7.5
# to 9.5 % at the crossings), and a time constant twice the true one departs by 23 %.
VBP_CHECK_TOLERANCE = 0.15
CAP_HZ = 100e6
# One AC run of the output move gives all three: a linear sweep from VBP_FIT_HZ in steps
# of VBP_CHECK_HZ - VBP_FIT_HZ lands on each, and saves two operating points of the three
# (0.4 s each in a 4.6 s block run), where the 34 points add nothing that shows.
OUTPUT_AC_FILE = "ac_output.txt"
GM_HZ = 1.0
CS_HZ = 10e6

# noise band and the output level at which the cells' noise is taken
NOISE_BAND = (1e3, 250e6)
NOISE_POINTS = 10
NOISE_LEVEL = 0.5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# top level with the estimated wire loads of OUTP and the CS nodes
TOP_LEVEL = pathlib.Path(__file__).resolve().parent.parent / "spice" / "soard.spice"
WIRE_LINE = re.compile(r"^C\w*\s+(OUTP|CS(\d+))\s+\S+\s+([0-9.]+(?:e[+-]?\d+)?)([fpn]?)\s*$", re.IGNORECASE)
WIRE_UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class ModelError(ValueError):
    pass


# block deck

def cell_ports():
    return " ".join(f"CS{cell}" for cell in range(CELLS))


def sweep_seconds():
    """Length of the transient that sweeps the output over LEVELS."""
    return (len(LEVELS) - 1) * SWEEP_SECONDS_PER_STEP


def sweep_corners():
    """Time and voltage pairs of VOUT's PWL: one corner at each level."""
    return " ".join(f"{index * SWEEP_SECONDS_PER_STEP:g} {level:g}" for index, level in enumerate(LEVELS))


def output_ac_points():
    """Points of the linear AC sweep from VBP_FIT_HZ to CAP_HZ that lands on VBP_CHECK_HZ."""
    points = (CAP_HZ - VBP_FIT_HZ) / (VBP_CHECK_HZ - VBP_FIT_HZ) + 1
    if abs(points - round(points)) > 1e-9:
        raise ModelError(f"a linear AC sweep from {VBP_FIT_HZ:g} Hz through {VBP_CHECK_HZ:g} Hz misses {CAP_HZ:g} Hz")
    return round(points)


def at_frequency(columns, hertz, path):
    """The row of an AC file at one frequency, which must appear once."""
    rows = np.flatnonzero(np.abs(columns["sweep"] - hertz) <= 1e-9 * hertz)
    if rows.size != 1:
        raise ModelError(f"{path} has {rows.size} rows at {hertz:g} Hz, not one")
    return {name: values[int(rows[0])] for name, values in columns.items()}


def at_levels(columns, levels, path):
    """The rows of a sweep file at the given output levels, from the time scale of the transient.

    Each level must have exactly one time point on its PWL corner.
    """
    times = columns["sweep"]
    picked = []
    for level in levels:
        when = level / SWEEP_STEP * SWEEP_SECONDS_PER_STEP
        rows = np.flatnonzero(np.abs(times - when) <= SWEEP_TOLERANCE_S)
        if rows.size != 1:
            raise ModelError(f"{path} has {rows.size} time points at the output level {level:g} V (t = {when:g} s), not one")
        picked.append(int(rows[0]))
    return {name: values[picked] for name, values in columns.items()}


def block_deck(header, netlist, noise=True):
    """The model's block deck: bias_gen and cs_array with every cell steered to a held output."""
    lines = [
        "model blocks",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* every supply and ground through 1 ohm, as in the DAC benches",
        "VDDA_SOURCE vdda_source 0 {vdd}",
        "RVDDA vdda_source VDDA 1",
        "VDDD_SOURCE vddd_source 0 {vddd}",
        "RVDDD vddd_source VDDD 1",
        "RVSSD VSSD 0 1",
        "RVSSA_BIAS VSSA_BIAS 0 1",
        "RVSSA_LOAD VSSA_LOAD 0 1",
        "",
        "* reference current with its source impedance",
        "IREF_SOURCE 0 IREF 10u",
        "RIREF IREF 0 10meg",
        "CIREF IREF 0 1p",
        "",
        "* array first, so a seeded run draws the same mismatch as soard",
        f"XARRAY VDDA VBP VBC {cell_ports()} cs_array",
        "XBIAS VDDA VSSA_BIAS IREF VBP_BIAS VBC bias_gen",
        "VBP_TEST VBP_BIAS VBP DC 0 AC 0",
        "",
        "* every cell steered to OUT through its own sense source",
    ]
    for cell in range(CELLS):
        lines.append(f"XSP{cell} CS{cell} VSSD VDDD OUT{cell} DUMP VDDA steer_pair")
        lines.append(f"VSENSE{cell} OUT{cell} OUT 0")
        lines.append(f"ICS{cell} 0 CS{cell} DC 0 AC 0")
    lines += [
        f"VOUT OUT 0 DC 0 AC 0 PWL({sweep_corners()})",
        "VDUMP DUMP 0 DC 0.25",
        "",
        "* output load and 2 pF column, sensed apart",
        "XLOAD LOADP LOADN VSSA_LOAD load",
        "XCOLUMN LOADP VSSA_LOAD sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47",
        "VLOAD_SENSE LOADP OUT 0",
        "VLOADN LOADN 0 0",
        "",
        "* short-circuit noise current into OUT, as a voltage across 1 ohm",
        "HNOISE NOISE_OUT 0 VOUT 1",
        "",
        ".nodeset v(vbp)={vdd-1.3} v(vbp_bias)={vdd-1.3} v(vbc)={vdd-1.35}",
    ]
    lines += [f".nodeset v(cs{cell})=0.7" for cell in range(CELLS)]
    sense = " ".join(f"i(vsense{cell})" for cell in range(CELLS))
    cs = " ".join(f"v(cs{cell})" for cell in range(CELLS))
    # KLU solves the seeded runs' deck in 2.1 s against SPARSE's 3.6 s, with the same
    # results to 1 nV, but ngspice has no noise analysis with KLU, so a run with the noise
    # keeps SPARSE.
    lines += [
        ".options itl1=1000" + ("" if noise else " klu"),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* cell currents and CS nodes over the output range, by a transient slow enough to be static",
        f"tran {SWEEP_SECONDS_PER_STEP:g} {sweep_seconds():g} 0 {SWEEP_SECONDS_PER_STEP:g}",
        f"wrdata dc.txt {sense} i(vload_sense) v(vssa_load) v(vbp) v(vbc)",
        f"wrdata cs.txt {cs}",
        "",
        "* VBP's and the CS nodes' answer to a move of the output, and the output capacitance, at mid-range",
        f"alter @vout[dc] = {AC_LEVEL:g}",
        "alter @vout[acmag] = 1",
        f"ac lin {output_ac_points()} {VBP_FIT_HZ:g} {CAP_HZ:g}",
        f"wrdata {OUTPUT_AC_FILE} v(vbp) {cs} {sense} i(vload_sense)",
        "",
        "* cell transconductance to VBP",
        "alter @vout[acmag] = 0",
        "alter @vbp_test[acmag] = 1",
        f"ac lin 1 {GM_HZ:g} {GM_HZ:g}",
        f"wrdata ac_gm.txt {sense}",
        "",
        "* impedance of every CS node, each driven by its own current",
        "alter @vbp_test[acmag] = 0",
    ]
    lines += [f"alter @ics{cell}[acmag] = 1" for cell in range(CELLS)]
    lines += [
        f"ac lin 1 {CS_HZ:g} {CS_HZ:g}",
        f"wrdata ac_cs.txt {cs}",
    ]
    if noise:
        lines += [
            "",
            "* noise current with every cell on at full scale",
            f"alter @vout[dc] = {NOISE_LEVEL:g}",
            f"noise v(noise_out) VOUT dec {NOISE_POINTS} {NOISE_BAND[0]:g} {4 * NOISE_BAND[1]:g}",
            "setplot previous",
            "wrdata noise.txt onoise_spectrum",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# block results

def read_columns(path):
    """Columns of a wrdata file by name; complex columns come as two equal names, real then imaginary."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read block results {path}: {error.strerror}") from error
    if len(lines) < 2:
        raise ModelError(f"block results {path} hold no data row")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ModelError(f"block results {path} have a line that is not numbers: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ModelError(f"block results {path} have rows that do not fit their header")
    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    columns["sweep"] = rows[:, 0]
    return columns


def column(columns, name, path):
    if name not in columns:
        raise ModelError(f"block results {path} have no column {name}")
    return columns[name]


@dataclasses.dataclass
class Blocks:
    """What the model takes from the block runs at one corner and seed."""

    levels: np.ndarray        # output voltages of the sweep
    currents: np.ndarray      # cell currents into the output, levels by cells
    load_currents: np.ndarray  # current into the load at each level
    load_ground: np.ndarray   # the load's ground pin at each level, above node 0 by its 1 ohm
    cs_volts: np.ndarray      # CS node voltages, levels by cells
    vbp: float
    vbc: float
    vbp_fit: complex          # VBP per volt of output with every cell on it, at VBP_FIT_HZ
    cs_fit: np.ndarray        # each CS node per volt of that output, at VBP_FIT_HZ
    vbp_check: complex        # the same two at VBP_CHECK_HZ
    cs_check: np.ndarray
    cell_admittance: np.ndarray  # output admittance of each cell at CAP_HZ
    load_admittance: complex  # load and column admittance at CAP_HZ
    gm: np.ndarray            # rise of each cell current per volt fall of VBP
    cs_impedance: np.ndarray  # impedance of each CS node at CS_HZ
    noise_hertz: np.ndarray   # frequencies of the noise run
    noise_current: np.ndarray  # short-circuit noise current density into the output, A/sqrt(Hz)


def read_blocks(folder, noise=True):
    folder = pathlib.Path(folder)
    path = folder / "dc.txt"
    dc = at_levels(read_columns(path), LEVELS, path)
    currents = np.column_stack([column(dc, f"i(vsense{cell})", path) for cell in range(CELLS)])
    cs_path = folder / "cs.txt"
    cs_dc = at_levels(read_columns(cs_path), LEVELS, cs_path)
    cs_volts = np.column_stack([column(cs_dc, f"v(cs{cell})", cs_path) for cell in range(CELLS)])
    output_path = folder / OUTPUT_AC_FILE
    output = read_columns(output_path)
    fit = at_frequency(output, VBP_FIT_HZ, output_path)
    check = at_frequency(output, VBP_CHECK_HZ, output_path)
    cap = at_frequency(output, CAP_HZ, output_path)
    gm = read_columns(folder / "ac_gm.txt")
    cs = read_columns(folder / "ac_cs.txt")
    spectrum = read_columns(folder / "noise.txt") if noise else None
    return Blocks(
        levels=np.array(LEVELS),
        currents=currents,
        load_currents=-column(dc, "i(vload_sense)", path),
        load_ground=column(dc, "v(vssa_load)", path),
        cs_volts=cs_volts,
        vbp=float(column(dc, "v(vbp)", path)[0]),
        vbc=float(column(dc, "v(vbc)", path)[0]),
        vbp_fit=complex(column(fit, "v(vbp)", output_path)),
        cs_fit=np.array([complex(column(fit, f"v(cs{cell})", output_path)) for cell in range(CELLS)]),
        vbp_check=complex(column(check, "v(vbp)", output_path)),
        cs_check=np.array([complex(column(check, f"v(cs{cell})", output_path)) for cell in range(CELLS)]),
        cell_admittance=np.array([complex(column(cap, f"i(vsense{cell})", output_path)) for cell in range(CELLS)]),
        load_admittance=complex(column(cap, "i(vload_sense)", output_path)),
        gm=np.array([float(np.real(column(gm, f"i(vsense{cell})", folder / "ac_gm.txt")[0])) for cell in range(CELLS)]),
        cs_impedance=np.array([complex(column(cs, f"v(cs{cell})", folder / "ac_cs.txt")[0]) for cell in range(CELLS)]),
        noise_hertz=spectrum["sweep"] if noise else None,
        noise_current=column(spectrum, "onoise_spectrum", folder / "noise.txt") if noise else None,
    )


def run_blocks(folder, header, netlist, noise=None):
    """Write and run the block deck in a folder; return its results."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "blocks.sp"
    # Seeded runs leave the noise out, because mismatch does not move it and it costs a fifth of the run.
    if noise is None:
        noise = not seeded(header)
    deck.write_text(block_deck(header, netlist, noise))
    print(f"model: running the block deck in {folder}", file=sys.stderr)
    with open(folder / "blocks.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}); see {folder / 'blocks.log'}")
    return read_blocks(folder, noise)


def seeded(header):
    """True for a header that switches the kit's mismatch on."""
    return re.search(r"^\.param\s+mc_mm_switch\s*=\s*1\b", pathlib.Path(header).read_text(),
                     re.IGNORECASE | re.MULTILINE) is not None


# cell and load parameters

@dataclasses.dataclass
class Cells:
    """Each cell's current into an output, swept over the output range, and the load."""

    current: np.ndarray     # I_j at 0 V
    levels: np.ndarray      # output voltages of the sweep
    drop: np.ndarray        # dI_j, the fall of I_j from 0 V to each level, levels by cells
    gm: np.ndarray          # rise of I_j per volt fall of VBP
    load: float             # R_L
    capacitance: float      # output node to ground: load, column and every switch drain
    cs_sweep: np.ndarray    # CS node voltage with the on switch at each level, levels by cells
    cs_curve: np.ndarray    # quadratic through the sweep's points at RECOVERY_LEVELS, coefficients by cell
    cs_capacitance: np.ndarray
    cs_conductance: np.ndarray  # conductance into the CS node through its on switch
    wire_output: float = 0.0    # top-level wiring on OUTP, which the block deck lacks
    wire_cs: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(CELLS))  # and on each CS node


def wire_loads(path=TOP_LEVEL):
    """Estimated wire capacitance on OUTP and on each CS node, from the top level's plain capacitors."""
    output, cs = 0.0, np.zeros(CELLS)
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the top level {path}: {error.strerror}") from error
    for line in lines:
        match = WIRE_LINE.match(line.strip())
        if not match:
            continue
        farads = float(match.group(3)) * WIRE_UNITS[match.group(4).lower()]
        if match.group(2) is None:
            output += farads
        elif int(match.group(2)) < CELLS:
            cs[int(match.group(2))] += farads
    return output, cs


def fit_cells(blocks):
    """I_j(V) = I_j - dI_j(V), with dI_j tabulated at every level of the sweep from 0 V."""
    levels = blocks.levels
    if levels.size < 3 or levels[0] != 0 or not np.all(np.diff(levels) > 0):
        raise ModelError(f"the cell sweep must rise from 0 V over three levels or more, not {levels}")
    loads = (levels[1:] - blocks.load_ground[1:]) / blocks.load_currents[1:]
    if not np.all(loads > 0):
        raise ModelError(f"the load draws no current from a positive output (R = {loads} ohm)")
    # admittances into the load and the cells, from the sense currents that flow out of them
    omega = 2 * math.pi * CAP_HZ
    admittance = -blocks.load_admittance - blocks.cell_admittance.sum()
    cs_admittance = 1 / blocks.cs_impedance
    if not np.all(cs_admittance.real > 0) or not np.all(cs_admittance.imag > 0):
        raise ModelError("a CS node impedance is not a conductance in parallel with a capacitance")
    recovery = [int(np.argmin(np.abs(levels - level))) for level in RECOVERY_LEVELS]
    wire_output, wire_cs = wire_loads()
    return Cells(
        wire_output=wire_output,
        wire_cs=wire_cs,
        levels=levels.copy(),
        cs_sweep=blocks.cs_volts.copy(),
        cs_curve=np.polyfit(levels[recovery], blocks.cs_volts[recovery], 2),
        cs_capacitance=cs_admittance.imag / (2 * math.pi * CS_HZ),
        cs_conductance=cs_admittance.real,
        current=blocks.currents[0].copy(),
        drop=blocks.currents[0] - blocks.currents,
        gm=blocks.gm.copy(),
        load=float(loads[-1]),
        capacitance=float(admittance.imag / omega),
    )


def swept(cells, volts):
    """dI_j and the output conductance -dI_j/dV of every cell at each output voltage, voltages by cells.

    Between two levels each drop follows the cubic through both with the table's
    slopes there, so a quadratic drop comes back exactly. An output past the sweep
    is refused rather than extrapolated.
    """
    levels, table = cells.levels, cells.drop
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    outside = (volts < levels[0] - 1e-9) | (volts > levels[-1] + 1e-9)
    if np.any(outside):
        raise ModelError(f"an output of {volts[outside][0]:.4g} V lies outside the sweep, "
                         f"{levels[0]:g} to {levels[-1]:g} V")
    slopes = np.gradient(table, levels, axis=0, edge_order=2)

    # interval of each voltage and its position in it
    index = np.clip(np.searchsorted(levels, volts, side="right") - 1, 0, levels.size - 2)
    width = (levels[index + 1] - levels[index])[:, None]
    t = (volts - levels[index])[:, None] / width
    low, high = table[index], table[index + 1]
    slope_low, slope_high = slopes[index], slopes[index + 1]

    # cubic Hermite value and slope
    drop = ((2 * t**3 - 3 * t**2 + 1) * low + (t**3 - 2 * t**2 + t) * width * slope_low
            + (3 * t**2 - 2 * t**3) * high + (t**3 - t**2) * width * slope_high)
    conductance = ((6 * t**2 - 6 * t) * (low - high) / width + (3 * t**2 - 4 * t + 1) * slope_low
                   + (3 * t**2 - 2 * t) * slope_high)
    return drop, conductance


# static output

def cell_states(codes, order=None):
    """On-state of every cell, codes by cells, with the unary cells in the given order."""
    states = [nodesets.code_states(code, order) for code in codes]
    return np.array([[state[cell] for cell in range(CELLS)] for state in states], dtype=float)


def output_volts(cells, states):
    """V = R_L sum(I_j - dI_j(V)) over the cells that are on, by fixed-point steps."""
    total_current = states @ cells.current
    volts = np.minimum(cells.load * total_current, cells.levels[-1])
    for _ in range(50):
        drop, _ = swept(cells, volts)
        updated = cells.load * (total_current - np.sum(states * drop, axis=1))
        if np.max(np.abs(updated - volts)) < 1e-12:
            return updated
        volts = updated
    raise ModelError("the output equation did not converge in 50 steps")


def linearity(codes, volts):
    """INL by endpoint fit and DNL, both in LSB of the endpoint slope."""
    inl, lsb = measure.inl_endpoint(codes, volts)
    steps = np.diff(np.asarray(codes, dtype=float))
    dnl = np.diff(np.asarray(volts, dtype=float)) / lsb / steps - 1
    return inl, dnl, lsb


# bias disturbance

def cs_shares(blocks):
    """Each cell's share of the array's current, the weight of its CS node in the CS sum."""
    current = blocks.currents[0]
    return current / current.sum()


def vbp_answer(blocks, vbp, cs):
    """VBP per volt of the CS sum, from one AC point of VBP and of every CS node."""
    return vbp / (cs_shares(blocks) @ cs)


def vbp_response(blocks):
    """High-frequency VBP move per volt of the CS sum, and VBP's time constant.

    VBP answers a move X of the CS sum as a X s tau / (1 + s tau), since each
    source's gate-drain capacitance, behind its cascode, injects charge into a
    node held by the reference diodes. The fit takes the point at VBP_FIT_HZ and
    must predict the point at VBP_CHECK_HZ within VBP_CHECK_TOLERANCE.
    """
    answer = vbp_answer(blocks, blocks.vbp_fit, blocks.cs_fit)
    inverse = 1 / answer
    if not (inverse.real > 0 and inverse.imag < 0):
        raise ModelError(f"VBP's answer {answer:.4g} at {VBP_FIT_HZ:g} Hz is not a first-order high-pass")
    gain = 1 / inverse.real
    tau = -inverse.real / (2 * math.pi * VBP_FIT_HZ * inverse.imag)
    departure = vbp_departure(blocks, gain, tau)
    if departure > VBP_CHECK_TOLERANCE:
        raise ModelError(f"the first-order fit of VBP misses its {VBP_CHECK_HZ:g} Hz point by {departure:.1%}, "
                         f"more than {VBP_CHECK_TOLERANCE:.0%}")
    return gain, tau


def vbp_departure(blocks, gain, tau):
    """Distance of the fit's prediction at VBP_CHECK_HZ from the simulated point, over that point."""
    answer = vbp_answer(blocks, blocks.vbp_check, blocks.cs_check)
    return abs(first_order_vbp(gain, tau, VBP_CHECK_HZ) - answer) / abs(answer)


def first_order_vbp(gain, tau, hertz):
    s_tau = 2j * math.pi * hertz * tau
    return gain * s_tau / (1 + s_tau)


# coarse ramp with the bias disturbance

TIME_STEP = 20e-12


def ramp_timing(codes):
    """Switch times, read times and the time grid of a ramp played at 50 MS/s."""
    cycles = stimulus.code_cycles(codes)
    # The switches change at the update edge here. Their delay, under 1.3 ns at the CI
    # corners, moves the read points 18 ns later by under 0.01 LSB there. At 1.62 V and
    # 105 C the output settles at up to 4.7 ns near full scale, so the delay counts there.
    switches = np.array([stimulus.update_edge(cycle) for cycle in cycles])
    reads = np.array([stimulus.update_edge(cycle) + stimulus.READ_DELAY for cycle in cycles])
    time = np.arange(0, reads[-1] + TIME_STEP, TIME_STEP)
    return switches, reads, time


def output_time_constants(cells, states, volts):
    """Time constant of an output held by the cells that are on, one for each state.

    Each on cell's CS node follows the output at the slope s_j of its sweep, so
    its capacitance adds s_j C_CS,j to the output's: tau = R_L (C_out + sum(s_j C_CS,j)).
    The switch nears its linear region at the top of the range, where s_j rises
    from about 0.1 towards 1.
    """
    slopes = np.gradient(cells.cs_sweep, cells.levels, axis=0, edge_order=2)
    following = np.column_stack([np.interp(volts, cells.levels, slopes[:, cell]) for cell in range(CELLS)])
    cs_capacitance = cells.cs_capacitance + cells.wire_cs
    return cells.load * (cells.capacitance + cells.wire_output + np.sum(states * following * cs_capacitance, axis=1))


def settle(time, switches, target, taus):
    """A node that follows a target waveform with the time constant of the state in force, from a settled start.

    taus holds one time constant per state, the start state first.
    """
    state = np.searchsorted(switches, time, side="right")
    decay = np.exp(-np.diff(time, prepend=time[0]) / taus[state])
    wave = np.empty_like(time)
    value = target[0]
    for index in range(time.size):
        value = target[index] + (value - target[index]) * decay[index]
        wave[index] = value
    return wave


def ramp_waves(cells, blocks, codes, order=None):
    """Output, CS sum and VBP waveforms of a ramp, on the grid of ramp_timing.

    Both outputs move to each code's static level after the switches change, from
    the reset state, code 0, each with the time constant of the cells on it. Every
    CS node sits at its swept level for the output that its switch conducts to, so
    the CS sum X = sum(w_j V_CS,j) carries the switch's own curve, which steepens
    as the output nears full scale. VBP answers X through vbp_response.
    """
    states = np.vstack([cell_states([0]), cell_states(codes, order)])
    outp = output_volts(cells, states)
    outn = output_volts(cells, 1 - states)
    switches, reads, time = ramp_timing(codes)

    # state in force at each time, and the output waveforms
    state = np.searchsorted(switches, time, side="right")
    level_p = settle(time, switches, outp[state], output_time_constants(cells, states, outp))
    level_n = settle(time, switches, outn[state], output_time_constants(cells, 1 - states, outn))

    # CS sum, each on cell at its OUTP level and each off cell at its OUTN level
    shares = cs_shares(blocks)
    cs_sum = np.zeros_like(time)
    for cell in range(CELLS):
        on = states[state, cell] > 0.5
        level = np.where(on, level_p, level_n)
        cs_sum += shares[cell] * np.interp(level, cells.levels, cells.cs_sweep[:, cell])

    # VBP = gain (X - X low-passed by tau), from a settled start
    gain, tau = vbp_response(blocks)
    decay = math.exp(-TIME_STEP / tau)
    lowpass = np.empty_like(cs_sum)
    value = cs_sum[0]
    for index, sample in enumerate(cs_sum):
        value = sample + (value - sample) * decay
        lowpass[index] = value
    return time, level_p, cs_sum, gain * (cs_sum - lowpass)


def ramp_points(cells, blocks, codes, with_vbp=True, order=None):
    """Output at the read point of each code of a ramp played at 50 MS/s.

    VBP moves every on cell's current by its gm, and a cell that turns on
    recovers its CS node from its OUTN level to its OUTP level. The output
    follows its static level and these currents through its time constant.
    """
    states = np.vstack([cell_states([0]), cell_states(codes, order)])
    outp = output_volts(cells, states)
    outn = output_volts(cells, 1 - states)
    if not with_vbp:
        return outp[1:]
    switches, reads, _ = ramp_timing(codes)
    time, _, _, vbp = ramp_waves(cells, blocks, codes, order)
    state = np.searchsorted(switches, time, side="right")

    # each on cell's current moves by -gm dVBP
    _, conductance = swept(cells, outp)
    resistance = cells.load / (1 + cells.load * np.sum(states * conductance, axis=1))
    current = -(states @ cells.gm)[state] * vbp

    # a cell that moves to OUTP brings its CS node to the OUTP level through its switch
    for index, switch in enumerate(switches, start=1):
        turned_on = np.flatnonzero((states[index] > 0.5) & (states[index - 1] < 0.5))
        start = cs_volts(cells, outn[index - 1])
        offset = np.maximum(start, outp[index]) - cs_volts(cells, outp[index])
        after = time >= switch
        for cell in turned_on:
            current[after] += cs_recovery(cells, cell, offset[cell], time[after] - switch)

        # A CS node below OUTP is charged from OUTP through the switch, which then conducts
        # backwards with OUTP as its source and lifts the node within a few steps of the grid.
        # That charge leaves OUTP at the switch, so it goes into the first step.
        lifted = np.maximum(outp[index] - start, 0) * (cells.cs_capacitance + cells.wire_cs)
        current[int(np.argmax(after))] -= lifted[turned_on].sum() / TIME_STEP

    # output through its time constant
    target = outp[state] + resistance[state] * current
    wave = settle(time, switches, target, output_time_constants(cells, states, outp))
    return np.interp(reads, time, wave)


def cs_volts(cells, output):
    """CS node voltage of every cell with its on switch at an output voltage, on the quadratic of cs_curve."""
    return np.polyval(cells.cs_curve, output)


def cs_recovery(cells, cell, offset, elapsed):
    """Switch current above the cell current, a time after the CS node starts an offset from its level.

    A CS node below its level rises while the switch current is I exp(x), with x
    the offset over I / g_s, so C dV/dt = I (1 - exp(x)) and
    x - ln|exp(x) - 1| = const + t / tau with tau = C / g_s. The node rises at up
    to I / C, so a small cell lags for many tau. A node above its level drives its
    switch out of weak inversion, so it falls at the small-signal tau.
    """
    current = cells.current[cell]
    tau = cells.cs_capacitance[cell] / cells.cs_conductance[cell]
    elapsed = np.asarray(elapsed, dtype=float)
    if offset >= 0:
        return offset * cells.cs_capacitance[cell] / tau * np.exp(-elapsed / tau)
    start = math.exp(offset * cells.cs_conductance[cell] / current)
    exponent = math.log(start / (1 - start)) + elapsed / tau
    return -current / (np.exp(np.minimum(exponent, 700)) + 1)


# output noise

def output_noise(cells, blocks):
    """RMS output noise over the band: the cells' and load's noise current into R_L parallel C_out.

    ngspice gives no noise for a clocked circuit, so this is the full-scale state held still.
    """
    hertz, current = blocks.noise_hertz, blocks.noise_current
    if hertz.size < 10 or hertz[0] > NOISE_BAND[0] * 1.01 or hertz[-1] < NOISE_BAND[1] * 0.99:
        raise ModelError(f"the noise run covers {hertz[0]:g} to {hertz[-1]:g} Hz, not the band")
    band = np.geomspace(NOISE_BAND[0], NOISE_BAND[1], 2000)
    current = np.exp(np.interp(np.log(band), np.log(hertz), np.log(current)))
    tau_out = cells.load * cells.capacitance
    density = (current * cells.load) ** 2 / (1 + (2 * math.pi * band * tau_out) ** 2)
    return math.sqrt(np.trapezoid(density, band))


# settling and glitch of a transition

def transition(cells, blocks, switching, first, second):
    """Settling to 0.5 LSB and glitch area of a change between two codes, from the update edge.

    Each cell that changes moves its current at the delay of its direction and puts
    that direction's charge into the output beyond its step, both read from the timing
    run on the line in the cell current. Counted from the first change at t0, a cell
    that changes later adds -dI (t - t0) to the charge Q, and the output answers the
    step dV and Q with its time constant: the error is -dV up to t0 and
    (Q / C - dV) exp(-(t - t0) / tau) after it.
    """
    codes = list(range(FULL_SCALE + 1))
    volts = output_volts(cells, cell_states(codes))
    lsb = (volts[-1] - volts[0]) / FULL_SCALE
    step = volts[second] - volts[first]
    before, after = cell_states([first, second])
    pair = -blocks.cell_admittance[timing.CELL].imag / (2 * math.pi * CAP_HZ)

    # delay, charge and current step of every cell that changes
    changes = []
    for cell in np.flatnonzero(before != after):
        direction = switching.on if after[cell] else switching.off
        delay, charge = direction.at(cells.current[cell], pair)
        changes.append((delay, charge, (after[cell] - before[cell]) * cells.current[cell]))
    if not changes:
        return 0.0, 0.0
    start = min(delay for delay, _, _ in changes)
    charge = sum(charge - current * (delay - start) for delay, charge, current in changes)

    # output error after the first change
    tau_out = cells.load * cells.capacitance
    error = charge / cells.capacitance - step
    band = 0.5 * lsb
    if abs(error) > band:
        settle = start + tau_out * math.log(abs(error) / band)
    else:
        settle = start if abs(step) > band else 0.0
    glitch = abs(step) * start + abs(error) * tau_out
    return settle, glitch


# gradients across the array

# tolerances are the gradients at which the worst INL over 1024 codes reaches this bound
GRADIENT_INL = 0.5
ANGLES = np.radians(np.arange(0, 360, 5))
GRADIENT_SEARCH = (0.0, 20.0)
GRADIENT_RESOLUTION = 1e-4


@dataclasses.dataclass
class Gradient:
    """A current gradient across the array, about its centre.

    linear is g in % of the element current per 100 um along the angle (degrees
    from x, the array's columns counted left to right; y points up the rows);
    symmetric is q in % per (100 um)^2 of distance from the centre.
    """

    linear: float = 0.0
    angle: float = 0.0
    symmetric: float = 0.0


def gradient_factors(positions, gradient):
    """Each cell's current over its own: the mean of 1 + g (x cos a + y sin a) + q r^2 over its elements."""
    factors = np.empty(CELLS)
    angle = math.radians(gradient.angle)
    for cell in range(CELLS):
        x = positions[cell][:, 0] / sequence.LENGTH
        y = positions[cell][:, 1] / sequence.LENGTH
        along = x * math.cos(angle) + y * math.sin(angle)
        factors[cell] = np.mean(1 + gradient.linear / 100 * along + gradient.symmetric / 100 * (x ** 2 + y ** 2))
    return factors


def with_gradient(cells, positions, gradient):
    return dataclasses.replace(cells, current=cells.current * gradient_factors(positions, gradient))


def threshold_shift(cells, positions, volts, angle):
    """Cells under a linear threshold gradient of volts per 100 um applied to every element.

    A pfet_01v8 element whose delvto rises by dV conducts gm dV more, with gm the
    cell's own from its block run shared equally by its elements. The reference
    stack's elements move VBP by their mean shift, weighted by their W/L, and every
    cell answers that through its gm too.
    """
    angle = math.radians(angle)

    def shifts(cell):
        x = positions[cell][:, 0] / sequence.LENGTH
        y = positions[cell][:, 1] / sequence.LENGTH
        return volts * (x * math.cos(angle) + y * math.sin(angle))

    reference = positions["ref"]
    vbp_shift = float(np.average(shifts("ref"), weights=reference[:, 2]))
    moved = np.array([cells.gm[cell] * (np.mean(shifts(cell)) - vbp_shift) for cell in range(CELLS)])
    return dataclasses.replace(cells, current=cells.current + moved)


def static_inl(cells, states):
    """INL and DNL over all 1024 codes from their cell states, without the bias disturbance."""
    inl, dnl, _ = linearity(list(range(FULL_SCALE + 1)), output_volts(cells, states))
    return inl, dnl


def worst_linear(cells, positions, states, linear):
    """Worst |INL| over every angle for a linear gradient of the given size."""
    return max(float(np.max(np.abs(static_inl(with_gradient(cells, positions, Gradient(linear, math.degrees(angle))),
                                              states)[0])))
               for angle in ANGLES)


def worst_symmetric(cells, positions, states, symmetric):
    """Worst |INL| for a symmetric gradient of either sign."""
    return max(float(np.max(np.abs(static_inl(with_gradient(cells, positions, Gradient(symmetric=sign * symmetric)),
                                              states)[0])))
               for sign in (1, -1))


def tolerance(worst):
    """Largest gradient at which worst(gradient) stays within GRADIENT_INL, by bisection; 0 when none does."""
    low, high = GRADIENT_SEARCH
    if worst(low) > GRADIENT_INL:
        return 0.0
    if worst(high) <= GRADIENT_INL:
        raise ModelError(f"the INL stays within {GRADIENT_INL} LSB up to a gradient of {high}, past the search")
    while high - low > GRADIENT_RESOLUTION:
        middle = (low + high) / 2
        if worst(middle) <= GRADIENT_INL:
            low = middle
        else:
            high = middle
    return low


def gradient_figures(cells, positions, order):
    """Each mode's linear and symmetric tolerance, and their ratios of SEQ high to SEQ low."""
    values = {}
    codes = list(range(FULL_SCALE + 1))
    for mode, mode_order in (("low", None), ("high", order)):
        states = cell_states(codes, mode_order)
        values[f"tolerance_linear_{mode}"] = tolerance(lambda size: worst_linear(cells, positions, states, size))
        values[f"tolerance_symmetric_{mode}"] = tolerance(lambda size: worst_symmetric(cells, positions, states, size))
    for kind in ("linear", "symmetric"):
        low = values[f"tolerance_{kind}_low"]
        values[f"gradient_ratio_{kind}"] = values[f"tolerance_{kind}_high"] / low if low > 0 else math.inf
    return values


# summary of one corner and seed

def figures(cells, blocks, switching=None):
    codes = list(range(FULL_SCALE + 1))
    volts = output_volts(cells, cell_states(codes))
    inl, dnl, lsb = linearity(codes, volts)
    coarse = stimulus.RAMP_CODES
    coarse_inl, _, _ = linearity(coarse, volts[coarse])
    gain, tau = vbp_response(blocks)
    noise = output_noise(cells, blocks) if blocks.noise_hertz is not None else None
    conductance = float(swept(cells, 0.5)[1][0, 0])
    zout = 1 / conductance if conductance > 0 else math.inf
    values = {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "monotonic": int(np.all(np.diff(volts) > 0)),
        "inl64_lsb": float(np.max(np.abs(coarse_inl))),
        "fs_v": float(volts[-1]),
        "lsb_mv": lsb * 1e3,
        "load_ohm": cells.load,
        "zout_mohm": zout * 1e-6,
        "tau_out_ns": cells.load * cells.capacitance * 1e9,
        "vbp_v": blocks.vbp,
        "vbc_v": blocks.vbc,
        "vbp_tau_ns": tau * 1e9,
        "vbp_kick_uv": gain * 1e6,
    }
    if switching is not None:
        settle, glitch = transition(cells, blocks, switching, 511, 512)
        values.update({
            "delay_on_ns": switching.on.full.delay * 1e9,
            "delay_off_ns": switching.off.full.delay * 1e9,
            "charge_on_fc": switching.on.full.charge * 1e15,
            "charge_off_fc": switching.off.full.charge * 1e15,
            "settle_ns": settle * 1e9,
            "glitch_pvs": glitch * 1e12,
            "timing_points": switching.counts["tran_points"],
            "timing_iterations": switching.counts["tran_iterations"],
            "timing_cpu_s": switching.counts["tran_cpu_s"],
        })
    if noise is not None:
        values.update({"noise_uv": noise * 1e6, "noise_lsb": noise / lsb})
    return values, volts, inl, dnl


def write_codes(path, volts, inl, dnl):
    with open(path, "w") as handle:
        handle.write("code,volts,inl_lsb,dnl_lsb\n")
        for code in range(len(volts)):
            step = dnl[code - 1] if code else 0.0
            handle.write(f"{code},{volts[code]:.9g},{inl[code]:.6f},{step:.6f}\n")


def signoff_inputs():
    """The run folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run this through signoff as a command bench")
    return tuple(pathlib.Path(os.environ[name]) for name in names)


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def bench():
    """Model bench: block runs at the corner and seed, then the model over every code in both modes.

    The timing run and the gradient tolerances go with the nominal run of each
    corner only; a seeded sample prints neither.
    """
    folder, header, netlist = signoff_inputs()
    blocks = run_blocks(folder / "blocks", header, netlist)
    cells = fit_cells(blocks)
    nominal = not seeded(header)
    switching = timing.run(folder / "timing", header, netlist) if nominal else None
    values, volts, inl, dnl = figures(cells, blocks, switching)
    write_codes(folder / "codes.csv", volts, inl, dnl)

    # the same cells with the unary cells in the switching sequence
    order = sequence.read_order()
    inl_high, dnl_high = static_inl(cells, cell_states(list(range(FULL_SCALE + 1)), order))
    values["dnl_sequence_lsb"] = float(np.max(np.abs(dnl_high)))
    values["inl_sequence_lsb"] = float(np.max(np.abs(inl_high)))
    if nominal:
        values.update(gradient_figures(cells, sequence.cell_elements(), order))
    print_figures(values)


def agreement(cells, blocks, dac, path, order=None):
    """The model's coarse ramp against the DAC's read points, with both curves written to path."""
    codes = stimulus.RAMP_CODES
    dac_inl, _ = measure.inl_endpoint(codes, dac)
    model = ramp_points(cells, blocks, codes, order=order)
    model_inl, _, _ = linearity(codes, model)
    static_inl, _, _ = linearity(codes, ramp_points(cells, blocks, codes, with_vbp=False, order=order))

    with open(path, "w") as handle:
        handle.write("code,dac_volts,model_volts,dac_inl_lsb,model_inl_lsb,static_inl_lsb\n")
        for index, code in enumerate(codes):
            handle.write(f"{code},{dac[index]:.9g},{model[index]:.9g},{dac_inl[index]:.5f},"
                         f"{model_inl[index]:.5f},{static_inl[index]:.5f}\n")

    return {
        "model_diff_lsb": float(np.max(np.abs(model_inl - dac_inl))),
        "static_diff_lsb": float(np.max(np.abs(static_inl - dac_inl))),
        "model_inl64_lsb": float(np.max(np.abs(model_inl))),
    }


# model at the corners outside sign-off

CONFIG = pathlib.Path("signoff/soard.toml")
OUT = pathlib.Path("build/model")
RECORD = pathlib.Path("doc/model.rst")
CORNERS = ("tt", "ss_1v62_m40", "ff_1v98_105")
STATIC = ("dnl_lsb", "inl_lsb", "monotonic", "inl64_lsb", "fs_v", "lsb_mv", "zout_mohm", "tau_out_ns", "vbp_tau_ns")
NOMINAL = ("delay_on_ns", "delay_off_ns", "charge_on_fc", "charge_off_fc", "settle_ns", "glitch_pvs",
           "noise_uv", "noise_lsb")
SUMMARY = STATIC + NOMINAL
TIMING_COST = ("timing_points", "timing_iterations", "timing_cpu_s")
DAC_STEP = ("settle_ns", "glitch_pvs")


def invocation(name, corners, samples, jobs):
    from soard import sweeps

    run = sweeps.Invocation(name, ["model"], corners, jobs, config=CONFIG, samples=samples)
    run.out = OUT / name
    run.log = OUT / f"{name}.log"
    return run


def corner_folder(corner, sample=None):
    if sample is None:
        return OUT / "nominal" / "spec" / "model" / corner
    return OUT / "seeds" / "spec" / "model" / f"{corner}_sample_{sample}"


def simulate_nominal(corner):
    """Block runs of one corner through signoff sim, in a folder cleared first; returns the blocks folder."""
    out = OUT / "report"
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", str(CONFIG), "model", "--corner", corner, "--samples", "0", "--out", str(out)]
    print(f"model: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    folder = out / "spec" / "model" / corner
    if result.returncode != 0 or not (folder / "codes.csv").exists():
        raise ModelError(f"signoff sim of the model at {corner} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return folder / "blocks"


def coarse_codes(count):
    if not 3 <= count <= FULL_SCALE + 1:
        raise ModelError(f"--codes takes 3 to {FULL_SCALE + 1}, not {count}")
    return sorted({round(index * FULL_SCALE / (count - 1)) for index in range(count)})


def report(corner, count, mode="low", gradient=None):
    folder = simulate_nominal(corner)
    blocks = read_blocks(folder)
    cells = fit_cells(blocks)
    values, _, _, _ = figures(cells, blocks)
    order = sequence.read_order() if mode == "high" else None
    gradient = gradient or Gradient()
    moved = with_gradient(cells, sequence.cell_elements(), gradient)
    codes = list(range(FULL_SCALE + 1))
    volts = output_volts(moved, cell_states(codes, order))
    inl, dnl, _ = linearity(codes, volts)
    coarse = coarse_codes(count)
    coarse_inl, coarse_dnl, _ = linearity(coarse, volts[coarse])
    print(f"model at {corner}, extracted array, blocks from {folder}")
    print(f"SEQ {mode}, linear gradient {gradient.linear:g} % per 100 um at {gradient.angle:g} degrees, "
          f"symmetric {gradient.symmetric:g} % per (100 um)^2")
    print(f"at {len(coarse)} codes: INL {np.max(np.abs(coarse_inl)):.4f} LSB, DNL {np.max(np.abs(coarse_dnl)):.4f} LSB")
    print(f"over all {FULL_SCALE + 1} codes: INL {np.max(np.abs(inl)):.4f} LSB, DNL {np.max(np.abs(dnl)):.4f} LSB, "
          f"{'monotonic' if np.all(np.diff(volts) > 0) else 'not monotonic'}")
    print_figures(values)


def read_codes(path):
    """A codes.csv of the model bench as code, INL and DNL columns."""
    try:
        rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model's codes {path}: {error}") from error
    if rows.shape != (FULL_SCALE + 1, 4) or not np.array_equal(rows[:, 0], np.arange(FULL_SCALE + 1)):
        raise ModelError(f"{path} does not hold codes 0 to {FULL_SCALE} with volts, INL and DNL")
    return rows


def read_printed(folder, names=SUMMARY, logs=("command.log",)):
    from soard import sweeps

    paths = [folder / log for log in logs if (folder / log).exists()]
    if not paths:
        raise ModelError(f"no {' or '.join(logs)} in {folder}")
    text = "\n".join(path.read_text(errors="replace") for path in paths)
    values, problems = sweeps.pick(sweeps.parse_figures(text), names)
    if problems:
        raise ModelError(f"{', '.join(str(path) for path in paths)}: {'; '.join(problems)}")
    return values


def step_invocation(jobs):
    from soard import sweeps

    run = sweeps.Invocation("step", ["step"], CORNERS, jobs, config=CONFIG)
    run.out = OUT / "step"
    run.log = OUT / "step.log"
    return run


def sweep(jobs, seeds):
    """Model at the three corners, nominal and on fixed seeds, recorded in doc/model.rst."""
    from soard import sweeps

    OUT.mkdir(parents=True, exist_ok=True)
    runs = [invocation("nominal", CORNERS, 0, jobs), invocation("seeds", CORNERS, seeds, jobs), step_invocation(jobs)]
    for run in runs:
        sweeps.run_all([run])

    nominal, seeded, dac, failures = {}, {corner: {} for corner in CORNERS}, {}, []
    for corner in CORNERS:
        # the DAC's step at the same corner
        try:
            dac[corner] = read_printed(runs[2].out / "spec" / "step" / corner, DAC_STEP, ("run.log", "post.log"))
        except ModelError as error:
            failures.append(str(error))

        curves = []
        for sample in [None] + list(range(1, seeds + 1)):
            folder = corner_folder(corner, sample)
            try:
                values = read_printed(folder, SUMMARY + TIMING_COST if sample is None else STATIC)
                rows = read_codes(folder / "codes.csv")
            except ModelError as error:
                failures.append(str(error))
                continue
            if sample is None:
                nominal[corner] = values
            else:
                seeded[corner][sample] = values
            curves += [f"{sample or 0},{int(code)},{inl:.6f},{dnl:.6f}" for code, _, inl, dnl in rows]
        (OUT / f"{corner}.csv").write_text("sample,code,inl_lsb,dnl_lsb\n" + "\n".join(curves) + "\n")
        print(f"model: wrote {OUT / f'{corner}.csv'}", flush=True)

    RECORD.write_text(model_record(runs, nominal, seeded, dac, seeds, failures))
    print(f"model: wrote {RECORD}", flush=True)
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures or any(run.returncode != 0 for run in runs) else 0


def model_record(runs, nominal, seeded, dac, seeds, failures):
    from soard import sweeps

    text = sweeps.generated_header("Model at the corners", "model", "python -m soard.model sweep").replace(
        "soard/sweeps.py", "soard/model.py")
    text += (
        "The model takes each cell's current and output conductance, the load, VBP's answer to the CS nodes "
        "and the noise current from one block deck of bias_gen, the extracted cs_array, 36 steering pairs and "
        "the load, run through ``signoff sim`` at each corner. Every figure below comes from the model fed with "
        "the extracted array. DNL and INL are taken over all 1024 codes by endpoint fit. The noise is an "
        "estimate from a held full-scale state.\n\n"
        "Settling and glitch come from a timing run at each corner without mismatch. It holds the clock tree "
        "of soard from the CLK pin, the nine latch_drivers of one clock branch, the extracted array with its "
        "bias, the 36 steering pairs and the load with its 2 pF column capacitor, every supply and ground "
        f"through 1 ohm. Unary cell {timing.CELL}, the one that turns on from 511 to 512, leaves OUTP and "
        "comes back at its own current, then again with a bench sink taking part of its current. Each change "
        "gives the delay from the update edge at the CLK pin to the crossing of the two switch gates, and the "
        "charge that the cell puts into OUTP beyond an ideal step at that crossing. A line through the two "
        "currents gives the delay and charge of a change of any cell, so the five binary cells that leave OUTP "
        "at 511 to 512 add theirs. The output then answers the step and the sum of the charges with its time "
        "constant. The delay and charge in the table are those of the unary cell at its own current.\n\n"
    )
    header = ["Figure"] + list(CORNERS)
    rows = []
    for name in SUMMARY:
        rows.append([name] + [sweeps.number(nominal[corner][name]) if corner in nominal else "failed"
                              for corner in CORNERS])
    text += sweeps.list_table("Nominal model at each corner", header, rows) + "\n"

    # model against the DAC's step
    rows = []
    for corner in CORNERS:
        model_values, dac_values = nominal.get(corner, {}), dac.get(corner, {})
        rows.append([corner] + [sweeps.number(values[name]) if name in values else "failed"
                                for values, name in ((model_values, "settle_ns"), (dac_values, "settle_ns"),
                                                     (model_values, "glitch_pvs"), (dac_values, "glitch_pvs"))])
    text += sweeps.list_table("Settling and glitch of 511 to 512, model and DAC",
                              ["Corner", "Model settling (ns)", "DAC settling (ns)", "Model glitch (pV*s)",
                               "DAC glitch (pV*s)"], rows) + "\n"
    text += (
        "The DAC's figures come from the step bench on the whole DAC with the extracted array (run ``step`` "
        "below), and the model's from the nominal model runs (run ``nominal``). The limits are 15 ns of "
        "settling and 10 pV*s of glitch.\n\n"
    )
    rows = [[corner] + [sweeps.number(nominal[corner][name]) if corner in nominal else "failed"
                        for name in TIMING_COST] for corner in CORNERS]
    text += sweeps.list_table("Cost of the timing run", ["Corner", "Time points", "Iterations", "CPU (s)"],
                              rows) + "\n"

    rows = []
    for name in ("dnl_lsb", "inl_lsb", "inl64_lsb"):
        for label, pick in (("worst", max), ("mean", lambda values: sum(values) / len(values))):
            cells = []
            for corner in CORNERS:
                values = [entry[name] for entry in seeded[corner].values()]
                cells.append(sweeps.number(pick(values)) if values else "failed")
            rows.append([f"{name}, {label}"] + cells)
    rows.append(["monotonic seeds"] + [f"{sum(int(entry['monotonic']) for entry in seeded[corner].values())} of "
                                       f"{len(seeded[corner])}" for corner in CORNERS])
    text += sweeps.list_table(f"Model on seeds 1 to {seeds}", header, rows) + "\n"
    text += "The limits are 0.8 LSB of DNL, with the DAC monotonic, and 1.5 LSB of INL at every corner and seed.\n\n"
    text += "Runs\n----\n\n" + sweeps.invocation_table(runs) + "\n"
    if failures:
        text += "Failed runs\n-----------\n\n" + "\n".join(f"- {failure}" for failure in failures) + "\n"
    return text


def main(argv):
    if len(argv) > 1 and argv[1] == "sweep":
        parser = argparse.ArgumentParser(prog="python -m soard.model sweep")
        parser.add_argument("--jobs", type=int, default=1)
        parser.add_argument("--seeds", type=int, default=20)
        options = parser.parse_args(argv[2:])
        try:
            return sweep(options.jobs, options.seeds)
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
    if len(argv) > 1 and argv[1] == "bench":
        try:
            bench()
        except (ModelError, timing.TimingError, measure.MeasureError, sequence.SequenceError) as error:
            print(f"model {argv[1]}: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(prog="python -m soard.model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", type=int, default=64)
    parser.add_argument("--sequence", choices=("low", "high"), default="low", help="the SEQ pin")
    parser.add_argument("--gradient", type=float, default=0.0, help="linear gradient, %% of the element current per 100 um")
    parser.add_argument("--angle", type=float, default=0.0, help="its angle in degrees from the array's x axis")
    parser.add_argument("--symmetric", type=float, default=0.0, help="symmetric gradient, %% per (100 um)^2")
    options = parser.parse_args(argv[1:])
    try:
        report(options.corner, options.codes, options.sequence,
               Gradient(options.gradient, options.angle, options.symmetric))
    except (ModelError, measure.MeasureError, sequence.SequenceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
