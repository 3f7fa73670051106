"""Soard datasheet"""

import argparse
import csv
import json
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time
import tomllib

import numpy as np

from soard import benchpost, measure, stimulus, sweeps

CONFIGS = (pathlib.Path("signoff/soard.toml"), pathlib.Path("signoff/cs_array.toml"))
MAIN_CONFIG = CONFIGS[0]
OUT = pathlib.Path("doc/datasheet.md")
PLOTS = pathlib.Path("doc")
LAYOUT_PNG = pathlib.Path("doc/cs_array_layout.png")
WAKE_DIR = pathlib.Path("build/datasheet/wake")
WAKE_CONFIG = pathlib.Path("build/datasheet/wake.toml")
WAKE_DECK = "benches/wake.sp"
MODEL_DIR = pathlib.Path("build/model")
FULLRAMP = pathlib.Path("build/fullramp/fullramp.csv")
CROSSINGS = pathlib.Path("doc/crossings.rst")
CROSSINGS_TABLE = "Full-scale output V(1023) at the crossings"
README = pathlib.Path("README.md")
PENDING = pathlib.Path("signoff/pending")

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["sample", "code", "inl_lsb", "dnl_lsb"]
FULLRAMP_HEADER = ["code", "volts", "dnl_lsb", "inl_lsb", "segment"]
WAKE_FIGURES = ("wake_us", "wake_vbp_us", "full_ma", "lsb_na", "gm_ms", "vbp_band_uv", "vbp_v",
                "settled_lsb", "tail_lsb", "stop_us", "iref_on_us", "tran_points", "tran_iterations", "tran_cpu_s")
# A tenth of the 0.5 LSB band, so that the band exit does not move with the end point.
SETTLED_LSB = 0.05
NOMINAL_FS_V = 0.5
FIGURE_SIZE = (8, 5)
FIGURE_DPI = 100
PLOT_NAMES = {
    "model": "datasheet_model_linearity.png",
    "ramp": "datasheet_coarse_ramp.png",
    "fullramp": "datasheet_full_ramp.png",
    "step": "datasheet_step.png",
    "wake": "datasheet_wake.png",
    "sequence": "datasheet_sequence.png",
}
SEQUENCE_FIGURES = ("tolerance_linear_low", "tolerance_linear_high", "gradient_ratio_linear",
                    "tolerance_symmetric_low", "tolerance_symmetric_high", "gradient_ratio_symmetric")
# linear gradient of the plot of worst INL against angle, in % per 100 um
SEQUENCE_GRADIENT = 0.5
# rows of the step bench whose figures hold only under its clock, devices and substrate
STEP_CONDITION_ROWS = ("settling", "glitch", "feedthrough", "settling_sequence", "glitch_sequence",
                       "feedthrough_sequence")
STEP_CONDITIONS = (
    "The step bench drives CLK with 100 ps edges through 50 Ω, runs nominal devices and takes the array's "
    "substrate at the testbench ground, as the extraction ties it, and its settling, glitch and feedthrough "
    "figures hold under those conditions only. Against the testbench ground the feedthrough row fails at "
    "ff_1v98_105 with CLK from a kit clock buffer, on mismatch samples, or with the substrate on die-side VSSA. "
    "With a kit clock buffer on CLK at ff_1v98_105 that reading leaves the ±0.5 LSB band again at each later "
    "rising clock edge, so the step bench's settling figure, the worse of the two readings, reads 30.1 ns there. "
    "The specification's settling is that of the output across its load, OUTP against die-side VSSA, which "
    "settles in 1.94 ns in the same run and stays in the band (one run on a copy of commit 1d91300, "
    "doc/failures/clock-buffer-feedthrough.rst).")


class DatasheetError(Exception):
    pass


class Missing:
    """What the datasheet lacks, each with its reason."""

    def __init__(self):
        self.items = []

    def add(self, what, why):
        self.items.append((what, why))
        print(f"missing: {what}: {why}", file=sys.stderr, flush=True)
        return f"Missing: {why}."


# read the configurations

def load_config(path, root=pathlib.Path(".")):
    """Rows, corners, benches and cells of a configuration and the files it includes."""
    try:
        data = tomllib.loads((root / path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read configuration {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"configuration {path} is not valid TOML: {error}") from error
    config = {"name": data.get("name", path.stem), "path": path, "rows": [], "corners": [], "benches": {},
              "cells": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(pathlib.Path(include), root)
        config["rows"] += inner["rows"]
        config["corners"] += inner["corners"]
        config["benches"].update(inner["benches"])
        config["cells"].update(inner["cells"])
    for row in data.get("spec", []):
        config["rows"].append(dict(row, file=str(path)))
    config["corners"] += data.get("corner", [])
    config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
    config["cells"].update({cell["name"]: cell for cell in data.get("cell", [])})
    return config


def read_pending(path):
    reasons = {}
    if not path.exists():
        return reasons
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key:
            reasons[key] = reason.strip()
    return reasons


# read signoff's tables

def split_row(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0].strip() or cells[-1].strip():
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """Rows of signoff's spec/table.md, each a dict keyed by the table's header."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}; run signoff run first or give --tables") from error
    if len(lines) < 2 or split_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not begin with signoff's header | {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path} line 2 is not the header's rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_row(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} line {number} has no {len(TABLE_HEADER)} cells: {line.strip()[:80]}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_values(path):
    """signoff's spec/values.csv as {row: [(where, value, unit, netlist)]}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != VALUES_HEADER:
                raise DatasheetError(f"{path} does not begin with signoff's header {','.join(VALUES_HEADER)}")
            values = {}
            for number, line in enumerate(reader, start=2):
                if len(line) != len(VALUES_HEADER):
                    raise DatasheetError(f"{path} line {number} has {len(line)} fields, not {len(VALUES_HEADER)}")
                row, where, value, unit, netlist = line
                number_value = parse_number(value, f"{path} line {number}")
                values.setdefault(row, []).append((where, number_value, unit, netlist))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}; run signoff run first or give --tables") from error
    return values


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def parse_limit(text, where):
    """(min, max) from signoff's limit words, for example 'at least 98, at most 102'."""
    low = high = None
    for part in text.split(", "):
        words = part.split()
        if words[:2] == ["at", "least"] and len(words) == 3:
            low = parse_number(words[2], where)
        elif words[:2] == ["at", "most"] and len(words) == 3:
            high = parse_number(words[2], where)
        else:
            raise DatasheetError(f"{where}: cannot read the limit '{text}'")
    return low, high


# judge the figures of a row

def margin(value, low, high):
    """Distance of a value inside its limits (negative outside)."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(values, low, high):
    """The value closest to a limit, or furthest outside it."""
    if not values:
        raise DatasheetError("no values to pick the worst from")
    return min(values, key=lambda value: margin(value, low, high))


def corner_of(where):
    return where.split()[0]


def deck_cells(deck, root, seen=None):
    """Subcircuit names instantiated by a deck and the files it includes from the project."""
    seen = set() if seen is None else seen
    path = root / deck
    if path in seen or not path.exists():
        return set()
    seen.add(path)
    names = set()
    lines = path.read_text(errors="replace").splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            names |= deck_cells(words[1].strip("\"'"), root, seen)
        elif words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes:
                names.add(nodes[-1].lower())
    return names


def bench_cells(bench, root):
    """Cells that a bench simulates: those its deck instantiates, or a command's cell list."""
    if bench.get("deck"):
        return deck_cells(bench["deck"], root)
    listed = bench.get("cell", [])
    return {name.lower() for name in ([listed] if isinstance(listed, str) else listed)}


def source_of(row, netlists, config, root):
    """Where the figures of a row come from, in words."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if not netlists:
        return ""
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"configured"}:
        command = config["benches"].get(bench, {}).get("command", "")
        return f"own command ({command})" if command else "own command"
    if netlists == {"schematic"}:
        used = bench_cells(config["benches"].get(bench, {}), root)
        drawn = sorted(name for name, cell in config["cells"].items() if cell.get("layout"))
        extracted = [name for name in drawn if name.lower() in used]
        if extracted:
            return f"extracted {', '.join(extracted)}, other blocks schematic"
        return "schematic"
    return ", ".join(sorted(netlists))


def build_rows(config, table, values, pending=None, root=pathlib.Path(".")):
    """Join table.md and values.csv on the configuration's rows: one entry per row."""
    pending = pending or {}
    by_about = {}
    for row in config["rows"]:
        by_about.setdefault(row.get("about", row["name"]), row)
    corners = [corner["name"] for corner in config["corners"]]
    entries, seen = [], set()
    for line in table:
        row = by_about.get(line["Row"])
        where = f"{config['name']} table, row '{line['Row'][:60]}'"
        if row is None:
            raise DatasheetError(f"{where}: no row of {config['path']} has this text")
        seen.add(row["name"])
        low, high = parse_limit(line["Limit"], where)
        if (low, high) != (row.get("min"), row.get("max")):
            raise DatasheetError(f"{where}: limit '{line['Limit']}' differs from {config['path']} "
                                 f"(min {row.get('min')}, max {row.get('max')})")
        found = values.get(row["name"], [])
        status = line["Status"]
        if found and status.startswith("not measured"):
            raise DatasheetError(f"{where}: the table says not measured, but values.csv holds {len(found)} values")
        if not found and not status.startswith("not measured"):
            raise DatasheetError(f"{where}: the table says '{status}', but values.csv holds no value of {row['name']}")
        per_corner, counts = {}, {}
        for corner in corners:
            chosen = [value for place, value, _, _ in found if corner_of(place) == corner]
            if chosen:
                per_corner[corner] = worst(chosen, low, high)
                counts[corner] = len(chosen)
        unknown = {corner_of(place) for place, _, _, _ in found} - set(corners)
        if unknown:
            raise DatasheetError(f"{where}: values.csv names corners that {config['path']} lacks: {', '.join(sorted(unknown))}")
        overall = worst([value for _, value, _, _ in found], low, high) if found else None
        if overall is not None:
            table_worst = parse_number(line["Worst"], where)
            if not math.isclose(overall, table_worst, rel_tol=1e-3, abs_tol=1e-15):
                raise DatasheetError(f"{where}: the table's worst {line['Worst']} differs from the worst of values.csv, {overall:.6g}")
        entries.append({
            "name": row["name"],
            "about": line["Row"],
            "unit": line["Unit"],
            "min": low,
            "max": high,
            "bench": row["figure"].split(".")[0],
            "file": row["file"],
            "corners": per_corner,
            "counts": counts,
            "margin": margin(overall, low, high) if overall is not None else None,
            "status": status,
            "stretch": bool(row.get("stretch")),
            "source": source_of(row, {netlist for _, _, _, netlist in found}, config, root),
            "pending": pending.get(f"{config['name']}:spec:{row['name']}", ""),
        })
    absent = [row["name"] for row in config["rows"] if row["name"] not in seen]
    if absent:
        raise DatasheetError(f"{config['name']} table lacks rows of {config['path']}: {', '.join(absent)}; "
                             "was it made by another version of the configuration?")
    return entries


def read_tables(config, tables, pending=None, root=pathlib.Path(".")):
    spec = tables / config["name"] / "spec"
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    print(f"read {spec}/table.md ({len(table)} rows) and values.csv", flush=True)
    return build_rows(config, table, values, pending, root)


# read the other records

def read_figures(folder, names):
    """Named figures from a run folder's run.log and post.log, or a command's command.log, with the problems found."""
    text = ""
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            text += path.read_text(errors="replace") + "\n"
    if not text.strip():
        return {}, [f"no run.log, post.log or command.log in {folder}"]
    values, problems = sweeps.pick(sweeps.parse_figures(text), names)
    return values, problems


def check_wake(figures):
    """Reasons that a wake-up run cannot be used."""
    problems = []
    for name in ("settled_lsb", "tail_lsb"):
        if name in figures and abs(figures[name]) > SETTLED_LSB:
            problems.append(f"{name} is {figures[name]:.3g}, over {SETTLED_LSB} LSB, so the run did not settle")
    if "wake_us" in figures and not figures["wake_us"] > 0:
        problems.append(f"wake_us is {figures['wake_us']:.3g}, so the current never left its band")
    if "stop_us" in figures and "wake_us" in figures and figures["wake_us"] > figures["stop_us"] / 2:
        problems.append(f"wake_us {figures['wake_us']:.3g} is over half the {figures['stop_us']:.3g} us run")
    return problems


def read_list_table(path, title):
    """Rows of the reStructuredText list-table whose title begins with the given words."""
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.startswith(".. list-table::") and line.split("::", 1)[1].strip().startswith(title)), None)
    if start is None:
        raise DatasheetError(f"{path} has no list-table '{title}'")
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif not line.strip() or line.startswith("   :"):
            continue
        else:
            break
    if len(rows) < 2:
        raise DatasheetError(f"{path}: list-table '{title}' holds no rows")
    return rows


def record_title(path):
    try:
        lines = path.read_text().splitlines()
    except OSError:
        return str(path)
    return f'"{lines[0].strip()}"' if lines and lines[0].strip() else str(path)


def read_crossings(path):
    """[(corner, bench, volts)] from the crossings' record."""
    rows = read_list_table(path, CROSSINGS_TABLE)
    if rows[0] != ["Corner", "Bench", "V(1023) (V)"]:
        raise DatasheetError(f"{path}: list-table '{CROSSINGS_TABLE}' has the header {rows[0]}")
    found = []
    for row in rows[1:]:
        if len(row) != 3:
            raise DatasheetError(f"{path}: list-table '{CROSSINGS_TABLE}' has a row of {len(row)} cells")
        found.append((row[0], row[1], parse_number(row[2], f"{path}, crossing {row[0]}")))
    return found


def read_columns(path, header):
    """A CSV file with exactly the given header, as a dict of column arrays."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        first = next(reader, None)
        if first != header:
            raise DatasheetError(f"{path} does not begin with the header {','.join(header)}")
        rows = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(header):
                raise DatasheetError(f"{path} line {number} has {len(line)} fields, not {len(header)}")
            rows.append([parse_number(value, f"{path} line {number}") for value in line])
    if not rows:
        raise DatasheetError(f"{path} holds no data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(header)}


def check_codes(codes, where):
    if not np.array_equal(codes, np.arange(codes.size)):
        raise DatasheetError(f"{where}: codes do not run 0, 1, 2 ... without a gap")


def read_model(path):
    """{sample: (codes, inl, dnl)} from a model curve file; sample 0 is the nominal run."""
    columns = read_columns(path, MODEL_HEADER)
    samples = {}
    for sample in np.unique(columns["sample"]):
        if sample != int(sample) or sample < 0:
            raise DatasheetError(f"{path}: sample {sample:g} is not a whole number of 0 or more")
        chosen = columns["sample"] == sample
        codes = columns["code"][chosen]
        check_codes(codes, f"{path}, sample {int(sample)}")
        samples[int(sample)] = (codes, columns["inl_lsb"][chosen], columns["dnl_lsb"][chosen])
    if 0 not in samples:
        raise DatasheetError(f"{path} has no sample 0 (the nominal run)")
    if sorted(samples) != list(range(len(samples))):
        raise DatasheetError(f"{path}: samples do not run 0, 1, 2 ... without a gap")
    sizes = {len(curve[0]) for curve in samples.values()}
    if len(sizes) != 1:
        raise DatasheetError(f"{path}: samples hold different numbers of codes")
    return samples


def read_fullramp(path):
    """The full ramp's joined record; code 0 has no DNL, so its field is empty."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != FULLRAMP_HEADER:
            raise DatasheetError(f"{path} does not begin with the header {','.join(FULLRAMP_HEADER)}")
        rows = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(FULLRAMP_HEADER):
                raise DatasheetError(f"{path} line {number} has {len(line)} fields, not {len(FULLRAMP_HEADER)}")
            first_dnl = number == 2 and line[2] == ""
            rows.append([math.nan if first_dnl and index == 2 else parse_number(value, f"{path} line {number}")
                         for index, value in enumerate(line)])
    if not rows:
        raise DatasheetError(f"{path} holds no data")
    data = np.array(rows)
    columns = {name: data[:, index] for index, name in enumerate(FULLRAMP_HEADER)}
    check_codes(columns["code"], str(path))
    return columns


def step_trace(path):
    """Time from the 511-to-512 update edge (ns) and output error (LSB) of a step run."""
    columns = measure.read_wrdata(path)
    time_s, volts = columns["time"], benchpost.output(columns, path)
    codes = stimulus.STEP_CODES
    points = benchpost.read_points(codes, time_s, volts)
    lsb = (points[codes.index(stimulus.FULL_SCALE)] - points[codes.index(0)]) / stimulus.FULL_SCALE
    if not lsb > 0:
        raise measure.MeasureError(f"{path}: the LSB from codes 0 and {stimulus.FULL_SCALE} is {lsb:.4g} V")
    up, _ = stimulus.measured_changes(codes)
    cycles = stimulus.code_cycles(codes)
    edge = stimulus.update_edge(cycles[up])
    final = float(measure.sample(time_s, volts, stimulus.update_edge(cycles[up + 1]) + stimulus.READ_DELAY)[0])
    window = (time_s >= edge - 2e-9) & (time_s <= edge + 15e-9)
    settle, _ = benchpost.transition(time_s, volts, codes, up, lsb)
    return (time_s[window] - edge) * 1e9, (volts[window] - final) / lsb, settle * 1e9


# run the wake-up bench

def git_commit(root=pathlib.Path(".")):
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def write_wake_config(path=WAKE_CONFIG):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(
        "# Bias wake-up bench of make datasheet, written by soard/datasheet.py; never a CI bench\n"
        f'include = "{MAIN_CONFIG}"\n'
        'name = "soard_wake"\n\n'
        "[[bench]]\n"
        'name = "wake"\n'
        f'deck = "{WAKE_DECK}"\n'
        'post = "python3 -m soard.benchpost wake"\n'
    )
    print(f"wrote {path}", flush=True)
    return path


def run_wake(corners, out=WAKE_DIR):
    """signoff sim of the wake bench at the corners, one run at a time; returns its record."""
    config = write_wake_config()
    command = ["signoff", "sim", str(config), "wake", "--corner", ",".join(corners), "-j", "1", "--out", str(out)]
    log = out.parent / "wake.log"
    print(f"started {shlex.join(command)}", flush=True)
    began = reported = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        time.sleep(2)
        if time.monotonic() - reported >= 60:
            reported = time.monotonic()
            done = sum((out / "spec" / "wake" / corner / "post.log").exists() for corner in corners)
            print(f"{(reported - began) / 60:5.1f} min: {done} of {len(corners)} wake-up runs done", flush=True)
    record = {
        "command": shlex.join(command),
        "commit": git_commit(),
        "exit": os.waitstatus_to_exitcode(status),
        "wall_s": round(time.monotonic() - began, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "max_rss_mb": round(usage.ru_maxrss / 1024),
    }
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"finished the wake-up runs: exit {record['exit']}, {record['wall_s']:.0f} s wall, "
          f"{record['cpu_s']:.0f} CPU-s, log in {log}", flush=True)
    return record


def read_wake(folder, corners):
    """({corner: figures}, {corner: problems}, run record) of the wake-up runs in a folder."""
    try:
        record = json.loads((folder / "record.json").read_text())
    except (OSError, ValueError):
        record = None
    figures, problems = {}, {}
    for corner in corners:
        values, found = read_figures(folder / "spec" / "wake" / corner, WAKE_FIGURES)
        found += check_wake(values)
        if found:
            problems[corner] = found
        else:
            figures[corner] = values
    return figures, problems, record


# draw the plots

def new_figure(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=FIGURE_DPI, squeeze=False, **options)
    return figure, axes


def save(figure, path):
    from matplotlib import pyplot
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    pyplot.close(figure)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB", flush=True)


COLORS = {0: "tab:blue", 1: "tab:orange", 2: "tab:green"}


def plot_model(curves, path):
    figure, axes = new_figure(2, len(curves), sharex=True)
    for column, (corner, samples) in enumerate(curves.items()):
        for row, (index, label) in enumerate(((1, "INL (LSB)"), (2, "DNL (LSB)"))):
            axis = axes[row][column]
            for sample, curve in samples.items():
                if sample:
                    axis.plot(curve[0], curve[index], color="0.75", linewidth=0.5)
            axis.plot(samples[0][0], samples[0][index], color=COLORS[column % 3], linewidth=0.8)
            axis.grid(alpha=0.3)
            if column == 0:
                axis.set_ylabel(label)
            if row == 0:
                axis.set_title(corner, fontsize=9)
            else:
                axis.set_xlabel("Code")
    save(figure, path)


def plot_sequence(curves, gradient, path):
    figure, axes = new_figure()
    axis = axes[0][0]
    for (mode, (angles, worst)), color in zip(curves.items(), ("tab:blue", "tab:orange")):
        axis.plot(angles, worst, color=color, linewidth=1.0, label=f"SEQ {mode}")
    axis.set_xlabel("Gradient angle from the array's x axis (degrees)")
    axis.set_ylabel(f"Worst |INL| at {gradient:g} % per 100 µm (LSB)")
    axis.set_xlim(0, 360)
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, path)


def plot_ramp(traces, path):
    figure, axes = new_figure(2, 1)
    for index, (corner, (codes, volts, inl)) in enumerate(traces.items()):
        axes[0][0].plot(codes, volts, color=COLORS[index], marker=".", linewidth=0.7, label=corner)
        axes[1][0].plot(codes, inl, color=COLORS[index], marker=".", linewidth=0.7, label=corner)
    axes[0][0].set_xlabel("Code")
    axes[0][0].set_ylabel("OUTP at the read point (V)")
    axes[1][0].set_xlabel("Code")
    axes[1][0].set_ylabel("INL (LSB)")
    for axis in (axes[0][0], axes[1][0]):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, path)


def plot_fullramp(columns, path):
    figure, axes = new_figure(2, 1, sharex=True)
    axes[0][0].plot(columns["code"], columns["volts"], linewidth=0.8)
    axes[0][0].set_ylabel("OUTP (V)")
    axes[1][0].plot(columns["code"], columns["inl_lsb"], linewidth=0.7, label="INL")
    axes[1][0].plot(columns["code"], columns["dnl_lsb"], linewidth=0.5, label="DNL")
    axes[1][0].set_ylabel("Error (LSB)")
    axes[1][0].set_xlabel("Code")
    axes[1][0].legend(fontsize=8)
    for axis in (axes[0][0], axes[1][0]):
        axis.grid(alpha=0.3)
    save(figure, path)


def plot_step(traces, path):
    figure, axes = new_figure()
    axis = axes[0][0]
    for index, (corner, (time_ns, error, settle)) in enumerate(traces.items()):
        axis.plot(time_ns, error, color=COLORS[index], linewidth=0.8, label=f"{corner}, settles in {settle:.2f} ns")
    for level in (-0.5, 0.5):
        axis.axhline(level, color="0.4", linestyle="--", linewidth=0.7)
    axis.set_xlabel("Time from the update edge (ns)")
    axis.set_ylabel("OUTP less its final level (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def plot_wake(traces, path):
    figure, axes = new_figure()
    axis = axes[0][0]
    for index, (corner, (time_us, error, wake_us, _)) in enumerate(traces.items()):
        axis.semilogy(time_us, np.maximum(error, 1e-2), color=COLORS[index], linewidth=0.8,
                      label=f"{corner}, {wake_us:.2f} µs")
    axis.axhline(0.5, color="0.4", linestyle="--", linewidth=0.7)
    axis.set_xlabel("Time from IREF switching on (µs)")
    axis.set_ylabel("Full-scale current error (LSB)")
    axis.set_ylim(1e-2, 2e3)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def wake_trace(folder, figures):
    columns = measure.read_wrdata(folder / "wake.txt")
    if "full_a" not in columns:
        raise measure.MeasureError(f"{folder}/wake.txt has no full_a column")
    final = columns["full_a"][-1]
    if not final > 0:
        raise measure.MeasureError(f"{folder}/wake.txt ends at a full-scale current of {final:.4g} A")
    lsb = final / stimulus.FULL_SCALE
    start = figures["iref_on_us"] * 1e-6
    after = columns["time"] >= start
    time_us = (columns["time"][after] - start) * 1e6
    current = columns["full_a"][after]
    conducting = np.nonzero(current >= 0.1 * final)[0]
    if conducting.size == 0:
        raise measure.MeasureError(f"{folder}/wake.txt never reaches 10 % of its final current")
    return time_us, np.abs(current - final) / lsb, figures["wake_us"], float(time_us[conducting[0]])


# write the datasheet

def number(value, digits=4):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    return f"{value:.{digits - 1}e}"


def limit_text(entry):
    unit = f" {entry['unit']}" if entry["unit"] else ""
    low, high = entry["min"], entry["max"]
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"≤ {number(high)}{unit}"
    return f"≥ {number(low)}{unit}"


def status_text(entry):
    status = entry["status"].replace(" on the schematic", "")
    if status.startswith("not measured") and entry["pending"]:
        status += f" ({entry['pending']})"
    return status


def cell(text):
    return str(text).replace("|", "\\|")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def rows_table(entries, corners, bench_of):
    header = ["Row", "Limit"] + corners + ["Margin", "Status", "Source", "Bench"]
    body = []
    for entry in entries:
        values = []
        for corner in corners:
            value = entry["corners"].get(corner)
            if value is None:
                values.append("")
            elif entry["counts"].get(corner, 1) > 1:
                values.append(f"{number(value)} ({entry['counts'][corner]} values)")
            else:
                values.append(number(value))
        about = entry["about"]
        if entry["bench"] == "step" and entry["name"] in STEP_CONDITION_ROWS:
            about += ", under the step bench's conditions (Midscale step, below)"
        body.append([about, limit_text(entry)] + values + [number(entry["margin"]), status_text(entry),
                                                                     entry["source"], bench_of(entry)])
    return markdown_table(header, body)


def pins_table(readme):
    """The Pins table of the README."""
    lines = readme.read_text().splitlines()
    try:
        start = lines.index("## Pins")
    except ValueError:
        raise DatasheetError(f"{readme} has no '## Pins' section") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(line)
    if len(table) < 3:
        raise DatasheetError(f"{readme}: the Pins section holds no table")
    return "\n".join(table) + "\n"


def image(path, alt, page):
    return f"![{alt}]({os.path.relpath(path, page.parent)})\n"


class Inputs:
    def __init__(self, args):
        self.tables = pathlib.Path(args.tables)
        self.run = args.run or f"the last `signoff run` of each configuration, whose tables are in {self.tables}"
        self.wake = pathlib.Path(args.wake)
        self.model = pathlib.Path(args.model)
        self.fullramp = pathlib.Path(args.fullramp)
        self.crossings = pathlib.Path(args.crossings)
        self.out = pathlib.Path(args.out)
        self.plots = pathlib.Path(args.plots)


def plot_path(inputs, key):
    return inputs.plots / PLOT_NAMES[key]


def drop_stale(path):
    if path.exists():
        path.unlink()
        print(f"removed the stale {path}", flush=True)


def write_datasheet(inputs, missing):
    pending = read_pending(PENDING)
    configs = [load_config(path) for path in CONFIGS]
    main = configs[0]
    corners = [corner["name"] for corner in main["corners"]]
    entries = {config["name"]: read_tables(config, inputs.tables, pending) for config in configs}
    text = []

    # title and origin
    text.append("# Soard datasheet\n")
    text.append(
        f"_Generated by `make datasheet` (soard/datasheet.py). The sign-off figures come from {inputs.run} "
        f"(`signoff run {CONFIGS[0]}` and `signoff run {CONFIGS[1]}`). The wake-up figures come from the "
        "runs named in their section. Edit the generator and run the target again, not this file._\n"
    )

    # description
    text.append(
        "Soard is a 10-bit, 50 MS/s segmented current-steering DAC for SKY130. It generates the reference ramp "
        "for the column single-slope ADCs of a CMOS image sensor. It steers 1.0 mA full scale into an on-chip "
        "500 Ω res_high_po load with 2 pF of column load, so the ramp spans 0 to 0.5 V and one LSB is 977.5 nA, "
        "about 0.49 mV at the output. The five MSBs drive 31 unary cells of 32 LSB through a thermometer decoder, "
        "and the five LSBs drive binary cells. Every PMOS steering pair has its own latch and a driver whose two "
        "outputs cross near ground, so the cell's common-source node keeps its current path through each change.\n"
    )
    text.append("## Using the DAC\n")
    text.append(
        "You supply 10 µA into IREF and a 50 MHz clock on CLK. CODE[9:0] is registered on the rising edge of CLK, "
        "and OUTP moves to the new level on the following falling edge. To draw a ramp, you step CODE up by one "
        "code a clock from 0 to 1023. The column comparators compare each pixel level with OUTP, and the code at "
        "which a comparator flips is the pixel's value. OUTN carries the complementary current into an equal "
        "dump load. Hold RST_N low to clear the register to code 0. After IREF is switched on, wait for the "
        "wake-up time given below before the first conversion.\n"
    )
    text.append(
        "The full scale is untrimmed. The res_high_po load sets the output swing, so you set the ADC's gain "
        "from the full-scale output in the table below rather than from the nominal 0.5 V.\n"
    )

    # pins and corners
    text.append("## Pins\n")
    text.append(pins_table(README))
    text.append("## Operating corners\n")
    text.append("Every sign-off row holds at the three corners below unless the row names fewer. "
                "VDDD and VDDDRV follow VDDA at each corner. Every supply and ground pin meets the "
                "testbench through its own 1 Ω, and in the step bench also through 1 nH of bond wire.\n")
    corner_rows = []
    for corner in main["corners"]:
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']} V",
                            f"{corner['params'].get('vddd', corner['vdd'])} V" if corner.get("params") else "",
                            f"{corner['temp']} C", corner.get("res", "nominal")])
    text.append(markdown_table(["Corner", "Process", "VDDA", "VDDD", "Temperature", "Res and cap"], corner_rows))

    # full-scale output
    text.append("## Full-scale output\n")
    text.append(full_scale_section(inputs, corners, missing))

    # wake-up
    text.append("## Wake-up time\n")
    text.append(wake_section(inputs, corners, missing))

    # sign-off rows
    text.append("## Sign-off figures\n")
    text.append(
        "Each table below lists every row of one configuration with the worst figure at each corner and the "
        "smallest margin to the limit over every corner, supply, temperature and seed that the row covers. "
        "The Bench column names the bench of that configuration's `signoff run` that made the figure. "
        "A blank corner is one at which the row does not run. Where a row spans several supplies, temperatures "
        "or seeds at a corner, the cell gives the worst and how many values it covers.\n"
    )
    text.append(
        "signoff's own table calls the rows of the whole DAC \"met on the schematic\", because bias_gen, the "
        "steering pairs, the latches and the load have no layout. Every analog bench of signoff/soard.toml "
        "instantiates cs_array, which that configuration gives its layout, so every one of them simulates the "
        "extracted current-source array (capacitance only) with the other blocks as schematics, and the "
        "Source column says so.\n"
    )
    for config in configs:
        rows = entries[config["name"]]
        groups = {}
        for entry in rows:
            groups.setdefault(entry["file"], []).append(entry)
        for file, group in groups.items():
            kind = "Project rows" if file == str(config["path"]) else "Specification rows"
            text.append(f"### {kind} of {config['path']}\n")
            text.append(rows_table(group, corners, lambda entry: entry["bench"]))

    # linearity plots
    text.append("## Linearity\n")
    text.append(model_section(inputs, corners, pending, missing))
    text.append(fullramp_section(inputs, pending, missing))
    text.append(ramp_section(inputs, corners, missing))

    # switching sequence
    text.append("## Switching sequence\n")
    text.append(sequence_section(inputs, corners, missing))

    # dynamic plots
    text.append("## Midscale step\n")
    text.append(step_section(inputs, corners, missing))

    # layout
    text.append("## Layout\n")
    text.append(layout_section(inputs, missing))

    # what is missing
    text.append("## Missing\n")
    if missing.items:
        text.append("The following figures and plots are missing from this datasheet:\n")
        text.append("\n".join(f"- {what}: {why}." for what, why in missing.items) + "\n")
    else:
        text.append("Every figure and plot of this datasheet was made.\n")

    inputs.out.parent.mkdir(parents=True, exist_ok=True)
    inputs.out.write_text("\n\n".join(piece.strip("\n") for piece in text) + "\n")
    print(f"wrote {inputs.out}", flush=True)


def full_scale_section(inputs, corners, missing):
    rows, volts = [], []
    for corner in corners:
        folder = inputs.tables / "soard" / "spec" / "ramp" / corner
        figures, problems = read_figures(folder, ("fs_v",))
        if problems:
            rows.append([corner, "ramp", missing.add(f"full-scale output at {corner}", "; ".join(problems)), ""])
        else:
            volts.append(figures["fs_v"])
            rows.append([corner, "ramp", f"{figures['fs_v']:.3f}", f"{100 * (figures['fs_v'] / NOMINAL_FS_V - 1):+.1f} %"])
    try:
        crossings = read_crossings(inputs.crossings)
    except (OSError, DatasheetError) as error:
        crossings = []
        rows.append(["crossings", "", missing.add("full-scale output at the crossings", str(error)), ""])
    for corner, bench, value in crossings:
        volts.append(value)
        rows.append([corner, bench, f"{value:.3f}", f"{100 * (value / NOMINAL_FS_V - 1):+.1f} %"])
    record = record_title(inputs.crossings)
    text = (
        "OUTP at code 1023 sets the span of the ramp, and one LSB at the output is that span over 1023. "
        f"The three sign-off corners come from the coarse-ramp runs of {inputs.run}, at the read point of code "
        "1023. The crossings combine ends of process, supply, temperature and resistor corner that the sign-off "
        f"corners leave out. Their figures come from the record {record} (`make crossings`), from the fullscale "
        "bench's operating point at code 1023 or from the coarse ramp, as the Bench column says. Every run "
        "simulates the extracted cs_array with the other blocks as schematics.\n\n"
    )
    if volts:
        low, high = min(volts), max(volts)
        text += (f"Over these runs the full scale spans {low:.3f} to {high:.3f} V, "
                 f"{100 * (low / NOMINAL_FS_V - 1):+.0f} % to {100 * (high / NOMINAL_FS_V - 1):+.0f} % of the "
                 "nominal 0.5 V. The full-scale current holds within the fs_ratio row below, so the spread "
                 "comes from the untrimmed res_high_po load.\n\n")
    text += markdown_table(["Corner", "Bench", "V(1023) (V)", "Against 0.5 V"], rows)
    return text


def wake_section(inputs, corners, missing):
    figures, problems, record = read_wake(inputs.wake, corners)
    text = (
        "The wake-up time runs from IREF switching on until the full-scale current is within 0.5 LSB of its "
        "settled value. It is measured in the testbench benches/wake.sp, which holds bias_gen, cs_array and the 36 "
        "steering pairs with every cell steered to OUTP as at code 1023, into the load and the 2 pF column. The "
        "switch gates sit at the rails where the latches hold them, so the CS nodes rise with the current to their "
        "full-scale level and load VBP through the cascodes as in the DAC. IREF steps from 0 to 10 µA with a "
        "10 ns edge through the same 10 MΩ and 1 pF as in the other testbenches. The LSB is the run's own settled "
        "full-scale current over 1023. The column for VBP repeats the measurement on VBP itself, with a band of "
        "0.5 LSB over the full-scale transconductance that a DC sweep of IREF by 1 % either side gives in the "
        "same run. The last column compares the end of the transient with that DC solution.\n\n"
    )
    if record:
        text += (f"The figures come from `{record['command']}` on {record['commit']} "
                 f"({record['wall_s']:.0f} s wall, {record['cpu_s']:.0f} CPU-s, {record['max_rss_mb']} MB for the "
                 "largest process). The run simulates the extracted cs_array (capacitance only) with bias_gen, the "
                 "steering pairs and the load as schematics. build/datasheet/wake.toml is a copy of "
                 f"{MAIN_CONFIG} that `make datasheet` writes with the wake bench added, so CI never runs it.\n\n")
    else:
        text += missing.add("wake-up run record", f"{inputs.wake}/record.json is not there, so the command is not known")
        text += "\n\n"
    traces, rows = {}, []
    for corner in corners:
        if corner not in problems:
            try:
                traces[corner] = wake_trace(inputs.wake / "spec" / "wake" / corner, figures[corner])
            except measure.MeasureError as error:
                problems[corner] = [str(error)]
        if corner in problems:
            rows.append([corner, missing.add(f"wake-up time at {corner}", "; ".join(problems[corner]))])
            continue
        values = figures[corner]
        rows.append([corner, f"{values['wake_us']:.2f}", f"{values['wake_vbp_us']:.2f}", f"{traces[corner][3]:.2f}",
                     f"{values['full_ma']:.4f}", f"{values['vbp_band_uv']:.1f}", f"{values['settled_lsb']:+.4f}",
                     f"{values['tran_points']:,.0f}, {values['tran_cpu_s']:.0f} s"])
    header = ["Corner", "Wake-up (µs)", "VBP in its band (µs)", "10 % of full scale (µs)", "Settled full scale (mA)",
              "VBP band (µV)", "End against DC (LSB)", "Time points, CPU"]
    text += markdown_table(header, [row + [""] * (len(header) - len(row)) for row in rows])
    path = plot_path(inputs, "wake")
    if not traces:
        drop_stale(path)
        return text + "\n" + missing.add("wake-up plot", "no wake-up run could be read") + "\n"
    plot_wake(traces, path)
    text += ("\nMost of the wake-up is the IREF node. The 10 µA charges the gates of the NMOS mirror and its "
             "seventeen sinks, and the array carries little current until IREF nears its final level. The current "
             "then settles exponentially as IREF does. The plot stops at 0.01 LSB, near the simulator's accuracy.\n\n")
    return text + image(path, "Full-scale current error after IREF switches on", inputs.out)


def sequence_curves(blocks_folder, gradient):
    """Worst INL over 1024 codes against the gradient's angle, in both modes, from one run's block results."""
    import numpy as np
    from soard import model, sequence

    blocks = model.read_blocks(blocks_folder)
    cells = model.fit_cells(blocks)
    positions = sequence.cell_elements()
    codes = list(range(model.FULL_SCALE + 1))
    angles = np.arange(0, 361, 2)
    curves = {}
    for mode, order in (("low", None), ("high", sequence.read_order())):
        states = model.cell_states(codes, order)
        worst = [float(np.max(np.abs(model.static_inl(
            model.with_gradient(cells, positions, model.Gradient(gradient, float(angle))), states)[0])))
            for angle in angles]
        curves[mode] = (angles, worst)
    return curves


def sequence_section(inputs, corners, missing):
    text = (
        "SEQ chooses the order in which the thermometer turns the 31 unary cells on. With SEQ low, cell k turns "
        "on at step k, in the row-column order of the drawn array, so a gradient across the array adds up along "
        "the ramp and bows the INL. With SEQ high, step k turns on the cell of a fixed order computed from the "
        "cells' positions in the layout, chosen so that linear gradients at any angle and a symmetric gradient "
        "about the array's centre cancel as the code rises. The binary cells and the timing are the same in both "
        "modes. SEQ is registered with CODE, and you hold it for a whole ramp. Use SEQ high unless you need the "
        "plain order, for example to locate a faulty cell. Without gradients both modes give the same figures.\n\n"
        "The tolerance of a mode is the largest gradient for which the model's worst INL over all codes stays "
        "within 0.5 LSB, over every angle for a linear gradient g (in % of the element current per 100 µm) and "
        "for either sign of a symmetric gradient q (in % per (100 µm)² from the centre). The figures come from "
        f"the model bench's nominal runs of {inputs.run}, each fed from its own block runs on the extracted "
        "array.\n\n"
    )
    rows = []
    for corner in corners:
        figures, problems = read_figures(inputs.tables / "soard" / "spec" / "model" / corner, SEQUENCE_FIGURES)
        if problems:
            rows.append([corner, missing.add(f"gradient tolerances at {corner}", "; ".join(problems))] + [""] * 5)
            continue
        rows.append([corner] + [f"{figures[name]:.3f}" if "tolerance" in name else f"{figures[name]:.2f}"
                                for name in SEQUENCE_FIGURES])
    text += markdown_table(["Corner", "g, SEQ low", "g, SEQ high", "Ratio", "q, SEQ low", "q, SEQ high", "Ratio"], rows)
    path = plot_path(inputs, "sequence")
    blocks = inputs.tables / "soard" / "spec" / "model" / "tt" / "blocks"
    from soard import model, sequence
    try:
        curves = sequence_curves(blocks, SEQUENCE_GRADIENT)
    except (model.ModelError, sequence.SequenceError, OSError) as error:
        drop_stale(path)
        return text + "\n" + missing.add("worst INL against gradient angle", str(error)) + "\n"
    plot_sequence(curves, SEQUENCE_GRADIENT, path)
    text += (f"\nThe plot gives the worst INL in each mode under a linear gradient of {SEQUENCE_GRADIENT:g} % per "
             f"100 µm at every angle, from the model fed with the block runs of the model bench at tt in the same "
             "run.\n\n")
    return text + image(path, "Worst INL against gradient angle in both modes", inputs.out)


def model_section(inputs, corners, pending, missing):
    path = plot_path(inputs, "model")
    curves, reasons = {}, []
    for corner in corners:
        source = inputs.model / f"{corner}.csv"
        if not source.exists():
            reasons.append(f"{source} is not there")
            continue
        try:
            curves[corner] = read_model(source)
        except (OSError, DatasheetError) as error:
            reasons.append(str(error))
    text = "### Model, every code\n\n"
    if reasons:
        drop_stale(path)
        why = "; ".join(reasons) + (f" (signoff/pending: {pending['make-model']})" if "make-model" in pending else "")
        return text + missing.add("INL and DNL of the model", why) + "\n\n"
    rows = []
    for corner, samples in curves.items():
        seeds = len(samples) - 1
        inl = max(float(np.max(np.abs(curve[1]))) for curve in samples.values())
        dnl = max(float(np.max(np.abs(curve[2]))) for curve in samples.values())
        rows.append([corner, str(len(samples[0][0])), str(seeds), f"{inl:.3f}", f"{dnl:.3f}"])
    plot_model(curves, path)
    text += ("INL and DNL of the model (make model) at each code, the nominal run in colour and each seed in "
             f"grey, from {inputs.model}/<corner>.csv. The worst is taken over the nominal run and every seed.\n\n")
    text += markdown_table(["Corner", "Codes", "Seeds", "Worst |INL| (LSB)", "Worst |DNL| (LSB)"], rows)
    return text + "\n" + image(path, "INL and DNL of the model", inputs.out) + "\n"


def fullramp_section(inputs, pending, missing):
    path = plot_path(inputs, "fullramp")
    text = "### Full ramp on transistors, tt\n\n"
    if not inputs.fullramp.exists():
        drop_stale(path)
        why = f"{inputs.fullramp} is not there"
        why += f" (signoff/pending: {pending['make-fullramp']})" if "make-fullramp" in pending else ""
        return text + missing.add("full 1024-code ramp", why) + "\n\n"
    try:
        columns = read_fullramp(inputs.fullramp)
    except (OSError, DatasheetError) as error:
        drop_stale(path)
        return text + missing.add("full 1024-code ramp", str(error)) + "\n\n"
    plot_fullramp(columns, path)
    text += (f"The joined record of make fullramp ({inputs.fullramp}), {columns['code'].size} codes of the whole "
             f"DAC at tt. Worst |INL| {np.max(np.abs(columns['inl_lsb'])):.3f} LSB, worst |DNL| "
             f"{np.nanmax(np.abs(columns['dnl_lsb'])):.3f} LSB, from transistors on the extracted array. The model "
             "gives its own figures for the same corner in the record Full ramp over 1024 codes.\n\n")
    return text + image(path, "Full ramp, output and INL and DNL", inputs.out) + "\n"


def ramp_section(inputs, corners, missing):
    path = plot_path(inputs, "ramp")
    traces = {}
    for corner in corners:
        points = inputs.tables / "soard" / "spec" / "ramp" / corner / "ramp_points.csv"
        try:
            columns = read_columns(points, ["code", "volts", "inl_lsb"])
            if not np.array_equal(columns["code"], stimulus.RAMP_CODES):
                raise DatasheetError(f"{points} does not hold the 64 coarse codes")
        except (OSError, DatasheetError) as error:
            missing.add(f"coarse ramp at {corner}", str(error))
            continue
        traces[corner] = (columns["code"], columns["volts"], columns["inl_lsb"])
    text = "### Coarse ramp on transistors\n\n"
    if not traces:
        drop_stale(path)
        return text + "Missing: no coarse-ramp waveform could be read.\n\n"
    plot_ramp(traces, path)
    text += ("The 64-code coarse ramp of the whole DAC at 50 MS/s, from the ramp bench's read points of "
             f"{inputs.run} (ramp_points.csv of each corner), on the extracted cs_array with the other blocks as "
             "schematics. Each code is read 18 ns after its update edge, and the INL is taken against the line "
             "through codes 0 and 1023.\n\n")
    return text + image(path, "Coarse ramp and its INL", inputs.out) + "\n"


def step_section(inputs, corners, missing):
    path = plot_path(inputs, "step")
    traces = {}
    for corner in corners:
        wave = inputs.tables / "soard" / "spec" / "step" / corner / "step.txt"
        try:
            traces[corner] = step_trace(wave)
        except measure.MeasureError as error:
            missing.add(f"511-to-512 step at {corner}", str(error))
    if not traces:
        drop_stale(path)
        return "Missing: no step waveform could be read.\n\n"
    plot_step(traces, path)
    text = ("OUTP through the 511-to-512 change, from the step bench's waveforms of "
            f"{inputs.run} (step.txt of each corner), on the extracted cs_array with the other blocks as "
            "schematics. The dashed lines are the ±0.5 LSB settling band, and time counts from the falling CLK "
            "edge at the pin that updates the output. " + STEP_CONDITIONS + "\n\n")
    return text + image(path, "Output through the 511-to-512 step", inputs.out) + "\n"


def layout_section(inputs, missing):
    target = LAYOUT_PNG
    if not target.exists():
        return missing.add("layout plot", f"{target} is not there; make layout draws it") + "\n"
    return ("The plot shows the drawn current-source array from `make layout`: 255 elements of 4 LSB, the "
            "length-scaled 1 and 2 LSB sources, the reference stack and the dummy ring. "
            f"`signoff run {CONFIGS[1]}` checks its DRC and LVS and extracts it. The other blocks are not drawn.\n\n"
            + image(target, "cs_array layout", inputs.out))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m soard.datasheet", description="Write doc/datasheet.md")
    parser.add_argument("--tables", default="build/signoff", help="folder of the signoff runs (NAME/spec/table.md)")
    parser.add_argument("--run", help="words that name the signoff run of the tables")
    parser.add_argument("--wake", default=str(WAKE_DIR), help="folder of the wake-up runs")
    parser.add_argument("--skip-wake-runs", action="store_true", help="use the wake-up runs already in --wake")
    parser.add_argument("--model", default=str(MODEL_DIR))
    parser.add_argument("--fullramp", default=str(FULLRAMP))
    parser.add_argument("--crossings", default=str(CROSSINGS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--plots", default=str(PLOTS), help="folder of the PNG plots, beside the datasheet")
    args = parser.parse_args(argv)
    inputs = Inputs(args)
    missing = Missing()

    # run the wake-up bench unless told to reuse it
    if not args.skip_wake_runs:
        corners = [corner["name"] for corner in load_config(MAIN_CONFIG)["corners"]]
        record = run_wake(corners, inputs.wake)
        if record["exit"]:
            print(f"the wake-up runs ended with exit {record['exit']}; see {inputs.wake.parent}/wake.log",
                  file=sys.stderr)

    try:
        write_datasheet(inputs, missing)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    if missing.items:
        print(f"datasheet: {len(missing.items)} figures or plots are missing; see the Missing section of {inputs.out}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
