"""Coarse ramp of the whole DAC and the model's agreement with it."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from soard import benchpost, measure, model, sequence, stimulus

# ramp deck by the level of SEQ
DECKS = {"low": pathlib.Path("benches/ramp.sp"), "high": pathlib.Path("benches/ramp_sequence.sp")}
RAMP_DECK = DECKS["low"]
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STATE = ("gate_high_min_v", "gate_low_max_v", "vbp_v", "vbp_drift_mv")

# start state that a ramp must show before the model is held to it
STATE_LIMITS = {"gate_high_min_v": (1.5, None), "gate_low_max_v": (-0.1, 0.1), "vbp_drift_mv": (-1.0, 1.0)}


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


def deck_body(root, deck=RAMP_DECK):
    """The ramp deck without its title line, to follow a corner's header and netlist."""
    return inline(deck, root).split("\n", 1)[1]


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


def simulate(folder, header, netlist, root, source=RAMP_DECK):
    """Run a ramp deck in a folder; return its read points and figures."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ramp.sp"
    deck.write_text(f"coarse ramp\n.include \"{header}\"\n.include \"{netlist}\"\n{deck_body(root, source)}\n")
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
    return points, figures


def check_state(values, where):
    """Refuse a DAC ramp that did not start with its latches and bias set."""
    for name, (low, high) in STATE_LIMITS.items():
        if name not in values:
            raise RampError(f"the DAC ramp in {where} printed no {name}")
        value = values[name]
        if (low is not None and value < low) or (high is not None and value > high):
            raise RampError(f"the DAC ramp in {where} started in the wrong state: {name} = {value:.4g}")


def write_points(path, points):
    inl, _ = measure.inl_endpoint(stimulus.RAMP_CODES, points)
    with open(path, "w") as handle:
        handle.write("code,volts,inl_lsb\n")
        for code, volts, error in zip(stimulus.RAMP_CODES, points, inl):
            handle.write(f"{code},{volts:.9g},{error:.5f}\n")


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m soard.dacramp", description=__doc__)
    parser.add_argument("--sequence", choices=sorted(DECKS), default="low",
                        help="level of SEQ: low plays benches/ramp.sp, high benches/ramp_sequence.sp")
    args = parser.parse_args(argv)
    source = DECKS[args.sequence]

    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"ramp: {', '.join(missing)} not set; run this through signoff as a command bench", file=sys.stderr)
        return 1
    folder, header, netlist = (pathlib.Path(os.environ[name]) for name in names)
    try:
        order = sequence.read_order() if args.sequence == "high" else None

        # run the model's block deck first, since it takes seconds and the ramp minutes
        blocks = model.run_blocks(folder / "blocks", header, netlist, noise=False)
        cells = model.fit_cells(blocks)
        points, figures = simulate(folder, header, netlist, pathlib.Path.cwd(), source)
        write_points(folder / "ramp_points.csv", points)
    except (RampError, sequence.SequenceError, model.ModelError, measure.MeasureError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print_figures(figures)

    # hold the model to this ramp only when the ramp started as it must
    try:
        check_state(figures, folder)
        agreement = model.agreement(cells, blocks, points, folder / "agree.csv", order=order)
    except (RampError, model.ModelError, measure.MeasureError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print_figures(agreement)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
