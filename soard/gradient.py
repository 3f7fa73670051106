"""Threshold gradient on the whole DAC against the model"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

from soard import benchpost, dacramp, measure, model, sequence, stimulus

CONFIG = pathlib.Path("build/gradient/gradient.toml")
OUT = pathlib.Path("build/gradient")
RECORD = pathlib.Path("doc/gradient.rst")
DECKS = {"low": pathlib.Path("benches/ramp.sp"), "high": pathlib.Path("benches/ramp_sequence.sp")}
CELL_NAMES = ["cs_array", "bias_gen", "steer_pair", "latch_driver", "load"]

# The row-column order gives about 1 LSB of INL over the 64 coarse codes at this
# gradient and angle (0.99 LSB in the model at tt on the extracted array's block
# runs), so both orders stay in the range where the model's first-order terms hold.
THRESHOLD_MV = 0.5
ANGLE = 60.0
AGREEMENT = 0.2

DELVTO_LINE = re.compile(r"^\s*@m\.xdut\.xarray\.(xs\w+)\.msky130_fd_pr__pfet_01v8\[delvto\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


class GradientError(ValueError):
    pass


# deck

def device(cell, index):
    name = f"xsr{index}" if cell == "ref" else f"xs{cell}_{index}"
    return f"@m.xdut.xarray.{name}.msky130_fd_pr__pfet_01v8[delvto]"


def shifts(volts, angle):
    """delvto shift of every element's device, by its position across the array."""
    radians = math.radians(angle)
    return {device(cell, index): volts * (x * math.cos(radians) + y * math.sin(radians)) / sequence.LENGTH
            for cell, index, x, y, _, _ in sequence.elements()}


def alter_lines(moves):
    """Control lines that add each shift to the delvto that the kit gave the device, and print both."""
    lines = ["* add the gradient to each element's own delvto, which carries the corner"]
    for name in moves:
        lines.append(f"print {name}")
    for step, (name, shift) in enumerate(moves.items()):
        lines.append(f"let delvto{step} = {name} + {shift:.6e}")
        lines.append(f"alter {name} = $&delvto{step}")
    lines.append("echo gradient: altered")
    for name in moves:
        lines.append(f"print {name}")
    return lines


def deck_text(header, netlist, mode, moves, root):
    body = dacramp.inline(DECKS[mode], root).split("\n", 1)[1].splitlines()
    runs = [index for index, line in enumerate(body) if line.strip().lower() == "run"]
    if len(runs) != 1:
        raise GradientError(f"{DECKS[mode]} has {len(runs)} 'run' lines, not one")
    body[runs[0]:runs[0]] = alter_lines(moves)
    return f"coarse ramp under a threshold gradient\n.include \"{header}\"\n.include \"{netlist}\"\n" + "\n".join(body) + "\n"


def read_delvto(log, moves):
    """Check that every device ended at its kit value plus its shift; return the largest kit value."""
    before, after = {}, {}
    target = before
    for line in log.splitlines():
        if line.strip() == "gradient: altered":
            target = after
            continue
        match = DELVTO_LINE.match(line)
        if match:
            target[match.group(1).lower()] = float(match.group(2))
    names = {name.split(".")[3]: shift for name, shift in moves.items()}
    missing = [name for name in names if name not in before or name not in after]
    if missing:
        raise GradientError(f"the log has no delvto before and after for {len(missing)} devices, {missing[:3]} first")
    wrong = [name for name, shift in names.items() if abs(after[name] - before[name] - shift) > 1e-9]
    if wrong:
        raise GradientError(f"{len(wrong)} devices did not take their gradient, {wrong[0]} first")
    return max(abs(value) for value in before.values())


# bench

def bench(mode, volts, angle):
    """One ramp under the gradient and the model under the same gradient, as a signoff command bench."""
    folder, header, netlist = model.signoff_inputs()
    root = pathlib.Path.cwd()
    order = sequence.read_order() if mode == "high" else None
    positions = sequence.cell_elements()

    # block runs without the gradient, which the model turns into currents through each gm
    blocks = model.run_blocks(folder / "blocks", header, netlist, noise=False)
    cells = model.fit_cells(blocks)
    moved = model.threshold_shift(cells, positions, volts, angle)

    # the DAC's ramp with every element's delvto moved
    moves = shifts(volts, angle)
    deck = folder / "gradient.sp"
    deck.write_text(deck_text(header, netlist, mode, moves, root))
    print(f"gradient: running the whole DAC with SEQ {mode} in {folder}", file=sys.stderr, flush=True)
    with open(folder / "gradient.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "gradient.log").read_text(errors="replace")
    if result.returncode != 0:
        raise GradientError(f"ngspice failed on {deck} (exit {result.returncode}); see {folder / 'gradient.log'}")
    kit_delvto = read_delvto(text, moves)
    figures, points, dac_inl = benchpost.ramp_figures(folder / "ramp.txt")
    figures.update(measure.read_counts(folder / "counts.txt"))
    printed = dacramp.log_figures(text)
    state = {name: printed[name] for name in dacramp.STATE if name in printed}
    dacramp.check_state(state, folder)

    # the model's ramp under the same gradient, and without it
    codes = stimulus.RAMP_CODES
    model_points = model.ramp_points(moved, blocks, codes, order=order)
    model_inl, _, _ = model.linearity(codes, model_points)
    plain_inl, _, _ = model.linearity(codes, model.ramp_points(cells, blocks, codes, order=order))
    with open(folder / "gradient.csv", "w") as handle:
        handle.write("code,dac_volts,model_volts,dac_inl_lsb,model_inl_lsb,model_plain_inl_lsb\n")
        for index, code in enumerate(codes):
            handle.write(f"{code},{points[index]:.9g},{model_points[index]:.9g},{dac_inl[index]:.5f},"
                         f"{model_inl[index]:.5f},{plain_inl[index]:.5f}\n")
    values = {
        "dac_inl64_lsb": figures["inl64_lsb"],
        "model_inl64_lsb": float(np.max(np.abs(model_inl))),
        "model_plain_inl64_lsb": float(np.max(np.abs(plain_inl))),
        "model_diff_lsb": float(np.max(np.abs(model_inl - dac_inl))),
        "devices_moved": len(moves),
        "kit_delvto_max_mv": kit_delvto * 1e3,
        "lsb_mv": figures["lsb_mv"],
        **state,
        **{name: figures[name] for name in ("tran_points", "tran_iterations", "tran_cpu_s") if name in figures},
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


# runs and record

def write_config(volts, angle):
    lines = ["# Threshold-gradient ramps, written by python -m soard.gradient", "",
             'include = "signoff/soard.toml"']
    for mode in DECKS:
        lines += ["", "[[bench]]", f'name = "gradient_{mode}"',
                  f'command = "python3 -m soard.gradient bench --sequence {mode} --threshold {volts * 1e3:g} --angle {angle:g}"',
                  f"cell = {CELL_NAMES!r}".replace("'", '"'), "minutes = 90"]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


def read_run(folder):
    path = folder / "command.log"
    if not path.exists():
        return None, f"no {path}"
    values = dacramp.log_figures(path.read_text(errors="replace"))
    needed = ("dac_inl64_lsb", "model_inl64_lsb", "model_diff_lsb", "devices_moved")
    missing = [name for name in needed if name not in values]
    if missing:
        return values, f"{path} lacks {', '.join(missing)}"
    return values, None


def git_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if done.returncode != 0:
        return "an unknown commit (git failed)"
    return f"commit {done.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def record(results, failures, volts, angle, command, wall, commit):
    rows = []
    for mode in DECKS:
        values = results.get(mode) or {}

        def cell(name, digits=3):
            return f"{values[name]:.{digits}f}" if name in values else "none"
        rows.append(f"   * - {mode}\n     - {cell('dac_inl64_lsb')}\n     - {cell('model_inl64_lsb')}\n"
                    f"     - {cell('model_diff_lsb')}\n     - {cell('model_plain_inl64_lsb')}\n"
                    f"     - {values.get('tran_points', 0):.0f} / {values.get('tran_iterations', 0):.0f} / "
                    f"{values.get('tran_cpu_s', 0):.0f}")
    kit = ", ".join(f"{results[mode]['kit_delvto_max_mv']:.3g}" for mode in DECKS
                    if mode in results and "kit_delvto_max_mv" in results[mode]) or "none"
    reduction = ""
    if all(mode in results and {"dac_inl64_lsb", "model_inl64_lsb"} <= set(results[mode]) for mode in DECKS):
        dac = results["low"]["dac_inl64_lsb"] / results["high"]["dac_inl64_lsb"]
        predicted = results["low"]["model_inl64_lsb"] / results["high"]["model_inl64_lsb"]
        reduction = (f"The switching sequence cuts the DAC's INL over the 64 codes by {dac:.2f} times, "
                     f"where the model predicts {predicted:.2f} times.\n\n")
    text = f"""Threshold gradient on the whole DAC
===================================

A gradient across the current-source array adds to each element's threshold. This
record applies one to the whole DAC and compares the coarse ramp with the model under
the same gradient, in both switching orders.

Every element's pfet_01v8 (the 36 cells and the reference stack) gets
{volts * 1e3:g} mV per 100 µm of delvto along {angle:g} degrees from the array's x axis,
measured from the array's centre. The kit sets delvto itself, so the deck reads each
device's value and sets it to that value plus its shift, and the bench checks every
device's value afterwards. The run is at tt without mismatch on the array's schematic
(`signoff sim --schematic`), because extraction renumbers the devices. The model is fed
from block runs without the gradient in the same command and turns the gradient into
cell currents through each cell's transconductance, with the reference stack's mean
shift moving VBP.

Written by ``make gradient`` (``{command}``) on {commit}, {wall / 60:.0f} minutes of wall time.
The kit's own delvto of the moved devices read {kit} mV at most before the shift.

.. list-table:: INL over the 64 coarse codes at tt, schematic array (LSB)
   :header-rows: 1

   * - SEQ
     - DAC
     - Model with the gradient
     - Model against DAC
     - Model without the gradient
     - Time points / iterations / CPU-s
{chr(10).join(rows)}

{reduction}The model must agree with the DAC within {AGREEMENT} LSB in both modes.
"""
    misses = [f"SEQ {mode}: the model differs from the DAC by {results[mode]['model_diff_lsb']:.3f} LSB, over {AGREEMENT} LSB"
              for mode in DECKS if mode in results and results[mode].get("model_diff_lsb", 0) > AGREEMENT]
    if failures or misses:
        text += "\nFailed runs and misses\n----------------------\n\n" + "\n".join(f"- {line}" for line in failures + misses) + "\n"
    RECORD.write_text(text)
    print(f"gradient: wrote {RECORD}", flush=True)
    return not failures and not misses


def run(jobs, volts, angle):
    write_config(volts, angle)
    commit = git_commit()
    out = OUT / "runs"
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", str(CONFIG), *(f"gradient_{mode}" for mode in DECKS), "--corner", "tt",
               "--schematic", "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print(f"gradient: {' '.join(command)}", flush=True)
    began = time.monotonic()
    with open(OUT / "signoff.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(60)
            print(f"gradient: {(time.monotonic() - began) / 60:.0f} min", flush=True)
    wall = time.monotonic() - began
    results, failures = {}, []
    if process.returncode != 0:
        failures.append(f"signoff sim exited {process.returncode}; see {OUT / 'signoff.log'}")
    for mode in DECKS:
        values, problem = read_run(out / "spec" / f"gradient_{mode}" / "tt")
        if values:
            results[mode] = values
        if problem:
            failures.append(f"SEQ {mode}: {problem}")
    shown = " ".join(command).replace(str(out), "build/gradient/runs")
    return 0 if record(results, failures, volts, angle, shown, wall, commit) else 1


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m soard.gradient", description=__doc__)
    parser.add_argument("action", choices=("run", "bench"))
    parser.add_argument("--sequence", choices=tuple(DECKS), default="low")
    parser.add_argument("--threshold", type=float, default=THRESHOLD_MV, help="mV of delvto per 100 um")
    parser.add_argument("--angle", type=float, default=ANGLE, help="degrees from the array's x axis")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    options = parser.parse_args(argv[1:])
    try:
        if options.action == "bench":
            bench(options.sequence, options.threshold * 1e-3, options.angle)
            return 0
        return run(options.jobs, options.threshold * 1e-3, options.angle)
    except (GradientError, model.ModelError, measure.MeasureError, dacramp.RampError, sequence.SequenceError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
