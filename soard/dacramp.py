"""Coarse ramp of the whole DAC, kept for every bench that reads it."""

import fcntl
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from soard import benchpost, measure, stimulus

RAMP_DECK = pathlib.Path("benches/ramp.sp")
RECORDS = pathlib.Path("build/ramp_records")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STATE = ("gate_high_min_v", "gate_low_max_v", "vbp_v", "vbp_drift_mv")


class RampError(ValueError):
    pass


def inline(path, root):
    """Deck text with the project's own includes written in, and $ROOT resolved."""
    lines = []
    for line in (root / path).read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match and (root / match.group(1)).is_file():
            lines.append(f"* {line.strip()}")
            lines.append(inline(pathlib.Path(match.group(1)), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def deck_body(root):
    """The ramp deck without its title line, to follow a corner's header and netlist."""
    return inline(RAMP_DECK, root).split("\n", 1)[1]


def record_key(body, header, netlist, root):
    """Hash of every input of the run, so that a record is reused only for the same run.

    The ramp and agree benches list the same cells, so their netlists differ only in comments.
    The project's root is written back as $ROOT, so that a copy of the project (a planted
    fault's) finds the records it copied with the build.
    """
    digest = hashlib.sha256()
    for part in (body, header.read_text(), netlist.read_text()):
        digest.update(significant(part).replace(str(root), "$ROOT").encode())
    digest.update((root / "build/rtl/soard_cosim.so").read_bytes())
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    digest.update(version.stdout.encode())
    return digest.hexdigest()[:32]


def significant(text):
    """Netlist text without comment lines, which name the bench that wrote it."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def log_figures(text):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def simulate(folder, header, netlist, body):
    """Run the ramp deck in a folder and measure it."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ramp.sp"
    deck.write_text(f"coarse ramp\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n")
    print(f"ramp: running the whole DAC in {folder}", file=sys.stderr, flush=True)
    with open(folder / "ramp.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RampError(f"ngspice failed on {deck} (exit {result.returncode}); see {folder / 'ramp.log'}")
    printed = log_figures((folder / "ramp.log").read_text(errors="replace"))
    missing = [name for name in STATE if name not in printed]
    if missing:
        raise RampError(f"the ramp in {folder} printed no {', '.join(missing)}")
    try:
        figures, points, _ = benchpost.ramp_figures(folder / "ramp.txt")
        figures.update(measure.read_counts(folder / "counts.txt"))
    except measure.MeasureError as error:
        raise RampError(str(error)) from error
    figures.update({name: printed[name] for name in STATE})
    return [float(value) for value in points], figures


def run(folder, header, netlist, root):
    """Read points and figures of the coarse ramp, and whether they came from a kept record."""
    body = deck_body(root)
    key = record_key(body, header, netlist, root)
    records = root / RECORDS
    records.mkdir(parents=True, exist_ok=True)
    record = records / f"{key}.json"

    # Hold the record's lock while simulating, so a second run of the same ramp waits and reuses it.
    with open(records / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record.exists():
            try:
                kept = json.loads(record.read_text())
                points, figures = np.array(kept["points"], dtype=float), dict(kept["figures"])
            except (ValueError, KeyError, TypeError) as error:
                raise RampError(f"the kept record {record} is unreadable ({error}); delete it to rerun") from error
            if points.shape != (len(stimulus.RAMP_CODES),):
                raise RampError(f"the kept record {record} holds {points.size} read points, not {len(stimulus.RAMP_CODES)}")
            print(f"ramp: taken from the kept record {record}", file=sys.stderr, flush=True)
            return points, figures, True
        points, figures = simulate(folder, header, netlist, body)
        record.write_text(json.dumps({"points": points, "figures": figures}))
        return np.array(points), figures, False


def write_points(path, points):
    inl, _ = measure.inl_endpoint(stimulus.RAMP_CODES, points)
    with open(path, "w") as handle:
        handle.write("code,volts,inl_lsb\n")
        for code, volts, error in zip(stimulus.RAMP_CODES, points, inl):
            handle.write(f"{code},{volts:.9g},{error:.5f}\n")


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"ramp: {', '.join(missing)} not set; run this through signoff as a command bench", file=sys.stderr)
        return 1
    folder, header, netlist = (pathlib.Path(os.environ[name]) for name in names)
    try:
        points, figures, kept = run(folder, header, netlist, pathlib.Path.cwd())
        write_points(folder / "ramp_points.csv", points)
    except (RampError, measure.MeasureError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    figures["ramp_kept"] = int(kept)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
