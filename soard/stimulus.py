"""Clock, reset, SEQ and code sources of the whole-DAC benches.

Run ``python -m soard.stimulus`` to write benches/stimulus/*.inc. The post
scripts import the same sequences, so the deck and its measurement agree
on every edge.
"""

import pathlib
import sys

from soard import sequence

PERIOD = 20e-9
RISE_DELAY = 5e-9
EDGE = 100e-12
CODE_LEAD = 5e-9
RESET_CYCLES = 2
READ_DELAY = 18e-9
BITS = 10
FULL_SCALE = 2**BITS - 1

RAMP_CODES = [round(k * FULL_SCALE / 63) for k in range(64)]
# Full scale is held three cycles so that the step from 0 has settled before the two
# cycles whose clock edges the feedthrough figure reads. After the step and its return
# to 511, SEQ goes high with the third 511 and the 511-to-512 step repeats, now turning
# on the sequence's own unary cell, in the same run and package.
STEP_CODES = [0, FULL_SCALE, FULL_SCALE, FULL_SCALE, 511, 511, 512, 512, 511, 511, 511, 512, 512]
SEQUENCE_FROM = 10
SEQUENCE_STEP = 11
# The code registered after the last one, inside the last hold's feedthrough window, as
# 511 follows the first 512 hold
STEP_FOLLOWING = 511

# The power bench alternates 0 and full scale, and averages over four whole cycles from
# the rising edge that registers the second change, in each of which the code changes. The
# first code is reset's own, and the first change starts from the reset state of the
# decoder's registers, so the window keeps clear of it. A window from that change read the
# decoder 2 % low, but four-cycle windows of one 245 ns run at tt differed by up to 2.4 %
# among themselves, from where the time points fell on the decoder's current spikes, so
# that 2 % is not shown to be the reset state. A window of ten cycles from the first
# code's edge, which takes one cycle without a change, read VDDD 4 % and VDDDRV 10 % low.
POWER_CODES = [0, FULL_SCALE, 0, FULL_SCALE, 0, FULL_SCALE]
POWER_AVERAGE_CYCLES = 4


def power_window():
    """Start and end of the power bench's average: whole cycles from the second change."""
    start = rising_edge(code_cycles(POWER_CODES)[2])
    return start, start + POWER_AVERAGE_CYCLES * PERIOD

# Reset release of a full-ramp segment, half way to the first rising edge
SEGMENT_RELEASE = RISE_DELAY / 2

# Codes held for two cycles in the step bench with SEQ low, at which the clock feedthrough is read
FEEDTHROUGH_CODES = (512, FULL_SCALE)

# Time points forced after each measured change of the step bench. Without
# them, an 800 ps maximum step leaves the settling tail so sparse at
# ss_1v62_m40 that interpolating the band exit adds about 0.12 ns.
GRID_PITCH = 100e-12
GRID_SPAN = 5e-9
FEEDTHROUGH_SPAN = 2e-9


def rising_edge(cycle):
    """Rising clock edge at the CLK pin that registers the code of a cycle."""
    return RISE_DELAY + cycle * PERIOD


def update_edge(cycle):
    """Falling clock edge at the CLK pin at which the cell latches take the cycle's code."""
    return rising_edge(cycle) + PERIOD / 2


def code_cycles(codes):
    """Cycle numbers of a code sequence that follows the reset cycles."""
    return [RESET_CYCLES + index for index in range(len(codes))]


def stop_time(codes):
    """Simulation end: the read point of the last code plus one edge."""
    return update_edge(code_cycles(codes)[-1]) + READ_DELAY + 2e-9


def bit_waveform(codes, bit, held=False):
    """PWL points of one CODE bit; each code is applied CODE_LEAD before its rising edge.

    A held bit starts at the first code's level rather than at 0.
    """
    level = (codes[0] >> bit) & 1 if held else 0
    points = [(0.0, level)]
    for cycle, code in zip(code_cycles(codes), codes):
        value = (code >> bit) & 1
        if value != level:
            start = rising_edge(cycle) - CODE_LEAD
            points.append((start, level))
            points.append((start + EDGE, value))
            level = value
    return points


def measured_changes(codes):
    """Indices of the step codes whose changes the step bench measures: into 512, and back
    into 511 where the codes return there."""
    up = codes.index(512)
    back = [index for index in range(up + 1, len(codes)) if codes[index] == 511 and codes[index - 1] == 512]
    return (up, back[0]) if back else (up,)


def held_index(codes, code):
    """Index of the last two cycles of the first run in which the sequence holds a code."""
    for index in range(len(codes) - 1):
        if codes[index] == code and codes[index + 1] == code:
            while index + 2 < len(codes) and codes[index + 2] == code:
                index += 1
            return index
    raise ValueError(f"code {code} is never held for two cycles")


def hold_edges(codes, index):
    """Clock edges at the CLK pin while the code of codes[index] is held: the rising and
    falling edges of its second cycle and the rising edge that registers the next code."""
    second = code_cycles(codes)[index + 1]
    return [rising_edge(second), update_edge(second), rising_edge(second + 1)]


def step_changes(codes=STEP_CODES):
    """Indices of the step bench's measured changes: into 512 and back into 511 with SEQ
    low, then into 512 with SEQ high."""
    return (*measured_changes(codes), SEQUENCE_STEP)


def step_holds(codes=STEP_CODES):
    """Indices of the step bench's held codes whose clock edges the feedthrough reads."""
    return (*(held_index(codes, code) for code in FEEDTHROUGH_CODES), SEQUENCE_STEP)


def time_grid(codes, changes, holds):
    """Breakpoints every GRID_PITCH over GRID_SPAN from each measured update edge, and over
    FEEDTHROUGH_SPAN from each clock edge of a held code."""
    cycles = code_cycles(codes)
    times = []
    for index in changes:
        edge = update_edge(cycles[index])
        times.extend(edge + k * GRID_PITCH for k in range(round(GRID_SPAN / GRID_PITCH) + 1))
    for index in holds:
        for edge in hold_edges(codes, index):
            times.extend(edge + k * GRID_PITCH for k in range(round(FEEDTHROUGH_SPAN / GRID_PITCH) + 1))
    return sorted(times)


# The driver bench forces a time point every DRIVER_PITCH over each change, from before
# the falling clock edge to past the slowest switch crossing (about 0.65 ns after it),
# and the deck takes a 50 ps maximum step between them.
DRIVER_EDGES = (12e-9, 32e-9)
DRIVER_WINDOW = (-0.1e-9, 2.4e-9)
DRIVER_PITCH = 5e-12


def driver_grid_text():
    """Time points of the driver bench over its two changes, as a PWL source of its own."""
    times = []
    for edge in DRIVER_EDGES:
        start, stop = edge + DRIVER_WINDOW[0], edge + DRIVER_WINDOW[1]
        times.extend(start + k * DRIVER_PITCH for k in range(round((stop - start) / DRIVER_PITCH) + 1))
    grid = " ".join(f"{time:.6g} 0" for time in times)
    return ("* driver bench time grid, written by python -m soard.stimulus; do not edit\n"
            f"VGRID grid 0 PWL(0 0 {grid})\nRGRID grid 0 1k\n")


def pwl(points):
    return " ".join(f"{time:.6g} {{{level}*vddd}}" for time, level in points)


def source_lines(title, codes, release, held, sequence=False, following=None, sequence_from=None):
    """Clock, reset, SEQ and code sources, with the reset released at the given time.

    A following code is applied and registered after the last one, but the run stops
    at its update edge, so it is never read. SEQ is high for the whole run, or from the
    code at sequence_from on.
    """
    played = codes if following is None else codes + [following]
    if sequence_from is None:
        seq_lines = [f"* sequence mode {'high' if sequence else 'low'} for the whole run, through 50 ohm",
                     f"VSEQSRC seq_source 0 {{{int(sequence)}*vddd}}"]
    else:
        change = rising_edge(code_cycles(codes)[sequence_from]) - CODE_LEAD
        seq_lines = [f"* sequence mode high from code {sequence_from} on, through 50 ohm",
                     f"VSEQSRC seq_source 0 PWL({pwl([(0.0, 0), (change, 0), (change + EDGE, 1)])})"]
    lines = [
        title,
        f".param tstop={stop_time(codes):.6g}",
        "",
        "* clock and reset through 50 ohm",
        f"VCLKSRC clk_source 0 PULSE(0 {{vddd}} {RISE_DELAY:.6g} {EDGE:.6g} {EDGE:.6g} "
        f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "RCLK clk_source CLK 50",
        f"VRSTSRC rst_source 0 PWL(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vddd}})",
        "RRST rst_source RST_N 50",
        "",
        *seq_lines,
        "RSEQ seq_source SEQ 50",
        "",
        "* code bits through 50 ohm",
    ]
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"VCODE{bit} code_source{bit} 0 PWL({pwl(bit_waveform(played, bit, held))})")
        lines.append(f"RCODE{bit} code_source{bit} CODE{bit} 50")
    return lines


def include_text(name, codes, sequence=False):
    """The source lines of one bench, as ngspice text."""
    title = f"* {name} stimulus, written by python -m soard.stimulus; do not edit"
    step = name == "step"
    lines = source_lines(title, codes, RESET_CYCLES * PERIOD - CODE_LEAD, held=False, sequence=sequence,
                         following=STEP_FOLLOWING if step else None,
                         sequence_from=SEQUENCE_FROM if step else None)
    if step:
        grid = " ".join(f"{time:.6g} 0" for time in time_grid(codes, step_changes(codes), step_holds(codes)))
        lines += [
            "",
            "* time points over the measured changes, on a node of its own",
            f"VGRID grid 0 PWL(0 0 {grid})",
            "RGRID grid 0 1k",
        ]
    return "\n".join(lines) + "\n"


def segment_text(codes, title):
    """Source lines of a full-ramp segment, which starts with its latches at its first code."""
    # Release the reset before the first rising edge and hold the first code from
    # time 0. The latches then take that code on every falling edge up to the
    # segment's own cycles, where the coarse ramp's reset would hand them code 0.
    return "\n".join(source_lines(title, codes, SEGMENT_RELEASE, held=True)) + "\n"


def sequence_checks_text(codes, order, index=SEQUENCE_STEP):
    """Checks of the step with SEQ high: the OUTP gate of the cell that the order turns on
    into 512, and of the cell that the row-column order would turn on, at 512's read point."""
    if codes[index] != 512:
        raise ValueError(f"code {index} of the step is {codes[index]}, not 512")
    step = (512 >> 5) - 1
    cell, row_cell = order[step], step
    if cell == row_cell:
        raise ValueError(f"the order turns on cell {cell} into 512, as the row-column order does")
    read = update_edge(code_cycles(codes)[index]) + READ_DELAY
    return f"""* {SEQUENCE_CHECKS} checks, written by python -m soard.stimulus from rtl/soard_sequence.txt; do not edit
.control
* find the read point of the first 512 with SEQ high
let read_time = {read:.6g}
let point = 0
while time[point] < read_time
  let point = point + 1
end

* check that step {step} turned on cell {cell} and left cell {row_cell} off
let new_cell_gate_v = v(xdut.sw{cell})[point]
let row_cell_gate_v = v(xdut.sw{row_cell})[point]
echo "new_cell_gate_v = $&new_cell_gate_v"
echo "row_cell_gate_v = $&row_cell_gate_v"
.endc
"""


# Benches by name, with their codes and the level of SEQ
BENCHES = {
    "ramp": (RAMP_CODES, False),
    "step": (STEP_CODES, False),
    "power": (POWER_CODES, False),
    "ramp_sequence": (RAMP_CODES, True),
}
SEQUENCE_CHECKS = "step_sequence"


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else "benches/stimulus")
    folder.mkdir(parents=True, exist_ok=True)
    for name, (codes, high) in BENCHES.items():
        path = folder / f"{name}.inc"
        path.write_text(include_text(name, codes, high))
        mode = f"SEQ high from code {SEQUENCE_FROM}" if name == "step" else f"SEQ {'high' if high else 'low'}"
        print(f"wrote {path}: {len(codes)} codes, {mode}, "
              f"stop at {stop_time(codes) * 1e9:.1f} ns")

    path = folder / "driver_grid.inc"
    path.write_text(driver_grid_text())
    print(f"wrote {path}")

    # write the step's gate checks with SEQ high from the committed order
    codes, _ = BENCHES["step"]
    path = folder / f"{SEQUENCE_CHECKS}_checks.inc"
    path.write_text(sequence_checks_text(codes, sequence.read_order()))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
