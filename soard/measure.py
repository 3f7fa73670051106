"""Waveform measurements used by the benches."""

import re

import numpy as np


class MeasureError(ValueError):
    """A waveform or log that cannot give the asked figure."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array, the first column under "time".
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"waveform file {path} holds fewer than two samples")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"waveform file {path} has a line that is not numbers: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"waveform file {path} has rows of unequal length or a header that does not fit them")
    columns = {name: rows[:, index] for index, name in enumerate(names)}
    columns["time"] = rows[:, 0]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"waveform file {path} has time running backwards")
    return columns


def read_timing(log_path, key):
    """Read the bench's own timing line ``KEY name value name value ...`` from its log."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read log {log_path}: {error.strerror}") from error
    match = re.search(rf"^{re.escape(key)}((?:\s+\w+\s+\S+)+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"log {log_path} has no line starting with '{key}'")
    fields = match.group(1).split()
    timing = {}
    for name, value in zip(fields[0::2], fields[1::2]):
        try:
            timing[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"timing value '{value}' of {name} in {log_path} is not a number") from error
    return timing


COUNT_NAMES = {
    "Transient timepoints": "tran_points",
    "Transient iterations": "tran_iterations",
    "Rejected timepoints": "tran_rejected",
    "Total iterations": "total_iterations",
    "Transient analysis time": "tran_cpu_s",
}


def read_counts(path):
    """Time points, iterations and analysis time that ngspice's rusage wrote for a transient."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read run counts {path}: {error.strerror}") from error
    counts = {}
    for line in lines:
        label, _, value = line.partition("=")
        name = COUNT_NAMES.get(label.strip())
        if name is None:
            raise MeasureError(f"run counts {path} has an unknown line '{line}'")
        try:
            counts[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"run count '{value.strip()}' of {label.strip()} in {path} is not a number") from error
    missing = [name for name in COUNT_NAMES.values() if name not in counts]
    if missing:
        raise MeasureError(f"run counts {path} lack {', '.join(missing)}")
    return counts


def sample(time, volts, at):
    """Value of a waveform at the given times, interpolated linearly."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError(f"sample time outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(at, time, volts)


def inl_endpoint(codes, volts):
    """INL in LSB of each code against the line through the first and last code.

    The LSB is the endpoint slope, (V(last) - V(first)) / (last - first).
    """
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.size < 3:
        raise MeasureError("INL needs at least three codes with one voltage each")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("INL needs codes in rising order")
    lsb = (volts[-1] - volts[0]) / (codes[-1] - codes[0])
    if not lsb > 0:
        raise MeasureError(f"endpoint LSB is {lsb:.4g} V, so the output does not rise with the code")
    line = volts[0] + (codes - codes[0]) * lsb
    return (volts - line) / lsb, lsb


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def settle_time(time, volts, edge, final, band):
    """Time from the edge to the last exit of the waveform from final +- band.

    Returns 0 when the waveform never leaves the band after the edge.
    """
    if band <= 0:
        raise MeasureError("settling band must be positive")
    after = time >= edge
    if not np.any(after) or time[-1] <= edge:
        raise MeasureError("the waveform ends before the edge")
    t = time[after]
    error = np.abs(volts[after] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasureError("the waveform is still outside the band when it ends")
    # interpolate the exit between the last sample outside and the next one inside
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - edge)


def glitch_area(time, volts, start, stop, final):
    """Integral of |V - final| dt from start to stop, in V*s."""
    if stop <= start:
        raise MeasureError("glitch window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("glitch window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((np.interp([start], time, volts), volts[inside], np.interp([stop], time, volts)))
    error = np.abs(v - final)
    return float(np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(t)))
