"""Figures of the whole-DAC ramp, step and power benches, from the waveforms they write.

Run as ``python -m soard.benchpost ramp``, ``... step`` or ``... power`` after the deck,
with SIGNOFF_DIR set to the run folder (the deck writes ramp.txt, step.txt or power.txt
there).
"""

import os
import pathlib
import sys

import numpy as np

from soard import measure, stimulus


def output(columns, path, names=("outp_die", "v(outp)", "outp")):
    """OUTP as the deck wrote it: against die-side VSSA (outp_die) where the deck gives it."""
    for name in names:
        if name in columns:
            return columns[name]
    raise measure.MeasureError(f"{path} has no {names[0]} column")


def read_points(codes, time, volts):
    """Output at the read point of each code of a sequence."""
    times = [stimulus.update_edge(cycle) + stimulus.READ_DELAY for cycle in stimulus.code_cycles(codes)]
    return measure.sample(time, volts, times)


def ramp_figures(path):
    columns = measure.read_wrdata(path)
    time, volts = columns["time"], output(columns, path)
    points = read_points(stimulus.RAMP_CODES, time, volts)
    inl, lsb = measure.inl_endpoint(stimulus.RAMP_CODES, points)
    steps = np.diff(points)
    return {
        "inl64_lsb": abs(measure.worst(inl)),
        "inl64_signed_lsb": measure.worst(inl),
        "fs_v": float(points[-1]),
        "zero_v": float(points[0]),
        "lsb_mv": lsb * 1e3,
        "min_step_lsb": float(steps.min() / lsb),
    }, points, inl


def transition(time, volts, codes, first_index, lsb):
    """Settling and glitch of the change into codes[first_index], held two cycles."""
    cycles = stimulus.code_cycles(codes)
    if codes[first_index + 1] != codes[first_index]:
        raise measure.MeasureError("a step code must be held for two cycles")
    edge = stimulus.update_edge(cycles[first_index])
    final = float(measure.sample(time, volts, stimulus.update_edge(cycles[first_index + 1]) + stimulus.READ_DELAY)[0])
    window = volts[(time >= edge) & (time <= edge + 2 * stimulus.PERIOD)]
    window_time = time[(time >= edge) & (time <= edge + 2 * stimulus.PERIOD)]
    settle = measure.settle_time(window_time, window, edge, final, 0.5 * lsb)
    glitch = measure.glitch_area(time, volts, edge, edge + stimulus.PERIOD, final)
    return settle, glitch


def feedthrough(time, volts, codes, index, lsb):
    """Largest excursion from the held level around the clock edges while codes[index] is
    held, in LSB with its sign. The held level is the read point of the second cycle."""
    cycles = stimulus.code_cycles(codes)
    edges = stimulus.hold_edges(codes, index)
    held = float(measure.sample(time, volts, stimulus.update_edge(cycles[index + 1]) + stimulus.READ_DELAY)[0])
    start = edges[0] - FEEDTHROUGH_LEAD
    stop = stimulus.update_edge(cycles[index + 1]) + stimulus.READ_DELAY
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"the waveform holds no samples around the held code {codes[index]}")
    return measure.worst(volts[inside] - held) / lsb


# The feedthrough window opens this long before the first clock edge of the hold, when the
# change into the held code has long settled.
FEEDTHROUGH_LEAD = 1e-9


def step_figures(path, codes=stimulus.STEP_CODES):
    """Figures of OUTP against die-side VSSA and against the bench's ground; the rows take
    the worse of the two."""
    columns = measure.read_wrdata(path)
    die = step_output(columns["time"], output(columns, path, ("outp_die",)), codes)
    board = step_output(columns["time"], output(columns, path, ("outp_board",)), codes)
    figures = {name: (worse(die[name], board[name]) if name in WORSE else die[name]) for name in die}
    for name in WORSE:
        figures[f"die_{name}"], figures[f"board_{name}"] = die[name], board[name]
    figures["ring_late_mv"] = ringing(columns, path, codes) * 1e3
    return figures


# figures that the package step also reads against the bench's ground
WORSE = ("settle_ns", "glitch_pvs", "settle_down_ns", "glitch_down_pvs", "feedthrough_lsb",
         "feedthrough_512_lsb", "feedthrough_1023_lsb", "settle_sequence_ns", "glitch_sequence_pvs",
         "feedthrough_sequence_lsb")


def worse(die, board):
    """The larger magnitude of two readings, with its sign."""
    return die if abs(die) >= abs(board) else board


# die-side supply and ground pins, behind their bond wires
RAILS = ("v(vdda)", "v(vssa)", "v(vddd)", "v(vssd)", "v(vdddrv)", "v(vssdrv)")
RING_AFTER = 5e-9


def ringing(columns, path, codes):
    """Largest peak-to-peak swing of any die-side rail from RING_AFTER to 10 ns after each
    clock edge of the held codes: what the bond wires still ring when the next edge comes."""
    missing = [name for name in RAILS if name not in columns]
    if missing:
        raise measure.MeasureError(f"{path} has no {', '.join(missing)} column")
    time = columns["time"]
    swing = 0.0
    for index in stimulus.step_holds(codes):
        for edge in stimulus.hold_edges(codes, index):
            inside = (time >= edge + RING_AFTER) & (time <= edge + stimulus.PERIOD / 2)
            if np.count_nonzero(inside) < 2:
                raise measure.MeasureError(f"the waveform holds no samples {RING_AFTER * 1e9:g} ns after the edge at {edge * 1e9:.1f} ns")
            for name in RAILS:
                values = columns[name][inside]
                swing = max(swing, float(values.max() - values.min()))
    return swing


def step_output(time, volts, codes):
    """Settling, glitch and feedthrough of one reading of OUTP, with SEQ low and then high."""
    points = read_points(codes, time, volts)
    zero = points[codes.index(0)]
    full = points[stimulus.held_index(codes, stimulus.FULL_SCALE) + 1]
    lsb = (full - zero) / stimulus.FULL_SCALE
    if not lsb > 0:
        raise measure.MeasureError(f"LSB from codes 0 and {stimulus.FULL_SCALE} is {lsb:.4g} V")
    up, down, sequence_up = stimulus.step_changes(codes)
    settle_up, glitch_up = transition(time, volts, codes, up, lsb)
    settle_down, glitch_down = transition(time, volts, codes, down, lsb)
    settle_sequence, glitch_sequence = transition(time, volts, codes, sequence_up, lsb)
    through = {code: feedthrough(time, volts, codes, stimulus.held_index(codes, code), lsb)
               for code in stimulus.FEEDTHROUGH_CODES}
    return {
        "settle_ns": settle_up * 1e9,
        "glitch_pvs": glitch_up * 1e12,
        "settle_down_ns": settle_down * 1e9,
        "glitch_down_pvs": glitch_down * 1e12,
        "step_lsb": float((points[up] - points[up - 1]) / lsb),
        "lsb_mv": lsb * 1e3,
        "feedthrough_lsb": max(abs(value) for value in through.values()),
        **{f"feedthrough_{code}_lsb": value for code, value in through.items()},
        "settle_sequence_ns": settle_sequence * 1e9,
        "glitch_sequence_pvs": glitch_sequence * 1e12,
        "step_sequence_lsb": float((points[sequence_up] - points[sequence_up - 1]) / lsb),
        "feedthrough_sequence_lsb": abs(feedthrough(time, volts, codes, sequence_up, lsb)),
    }


# The power bench reads the cell decoder's outputs this long after the rising edge that
# registers each code, 5 ns before the next one.
DECODER_READ = 15e-9
DECODER_BITS = 36


def decoder_levels(code):
    """Levels of d[0] to d[35] for a code: 31 thermometer bits, then code[4:0]."""
    unary = [1 if code >> 5 > k else 0 for k in range(31)]
    return unary + [(code >> bit) & 1 for bit in range(5)]


def power_figures(path):
    """Lowest high and highest low level of the cell decoder's outputs over the power codes."""
    columns = measure.read_wrdata(path)
    time = columns["time"]
    outputs = []
    for bit in range(DECODER_BITS):
        for name in (f"v(dec_d{bit})", f"dec_d{bit}"):
            if name in columns:
                outputs.append(columns[name])
                break
        else:
            raise measure.MeasureError(f"{path} has no v(dec_d{bit}) column")
    codes = stimulus.POWER_CODES
    high, low = [], []
    for cycle, code in zip(stimulus.code_cycles(codes), codes):
        at = stimulus.rising_edge(cycle) + DECODER_READ
        for volts, level in zip(outputs, decoder_levels(code)):
            (high if level else low).append(float(measure.sample(time, volts, at)[0]))
    if not high or not low:
        raise measure.MeasureError("the power codes leave some decoder level unread")
    return {"decoder_high_min_v": min(high), "decoder_low_max_v": max(low)}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("ramp", "step", "power", "wake"):
        print("usage: python -m soard.benchpost ramp|step|power|wake", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{bench}.txt"
    try:
        if bench == "ramp":
            figures, points, inl = ramp_figures(path)
            with open(folder / "ramp_points.csv", "w") as handle:
                handle.write("code,volts,inl_lsb\n")
                for code, volts, error in zip(stimulus.RAMP_CODES, points, inl):
                    handle.write(f"{code},{volts:.9g},{error:.5f}\n")
        elif bench == "step":
            figures = step_figures(path)
        elif bench == "power":
            figures = power_figures(path)
        else:
            # the wake-up deck measures itself; only its counts are added
            figures = {}
        figures.update(measure.read_counts(folder / "counts.txt"))
    except measure.MeasureError as error:
        print(f"{bench}: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
