"""Whole-DAC sweeps outside sign-off."""

import argparse
import csv
import math
import os
import pathlib
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import time
import tomllib

from soard import crossings

CONFIG = pathlib.Path("signoff/soard.toml")
BUILD = pathlib.Path("build/sweeps")
DOC = pathlib.Path("doc")
CORNERS = ("ss_1v62_m40", "ff_1v98_105")
RUN_MEMORY_GB = 2.0
POLL_SECONDS = 2
REPORT_SECONDS = 60

STATE = ("gate_high_min_v", "gate_low_max_v", "vbp_drift_mv")
COST = ("tran_points", "tran_iterations", "tran_cpu_s")
AGREEMENT = ("model_diff_lsb", "static_diff_lsb", "model_inl64_lsb")
FIGURES = {
    "ramp": ("inl64_lsb", "fs_v") + AGREEMENT + COST + STATE,
    "step": ("settle_ns", "glitch_pvs", "settle_down_ns", "glitch_down_pvs") + COST + STATE,
    "driver": ("overlap_up_ps", "overlap_down_ps", "cs_step_mv", "cross_v"),
}
FIGURES["driver_fine"] = FIGURES["driver"]
OPTIONAL = {"settle_down_ns", "glitch_down_pvs"}
SAMPLED = (
    ("ramp", "inl64_lsb", "ramp_corners", "mismatch_ramp_inl"),
    ("step", "settle_ns", "settling", "mismatch_settling"),
    ("step", "glitch_pvs", "glitch", "mismatch_glitch"),
)
AGREE_SEEDS = 3
AGREE_TITLE = "Model against the DAC"
DRIVER_TITLE = "Driver under mismatch"
DRIVER_CORNERS = ("ff_1v98_105", "ff_1v98_m40", "ss_1v62_m40", "sf_1v62_m40")
DRIVER_FAST = ("ff_1v98_105", "ff_1v98_m40")
DRIVER_SLOW = ("ss_1v62_m40", "sf_1v62_m40")
STEP_CORNERS = ("tt", "ff_1v98_m40", "ff_1v98_105")
COARSE_TRAN = "tran 1p 40n 0 50p"
FINE_TRAN = "tran 1p 40n 0 2.5p"
STEP_TOLERANCE_PS = 1.0
SIGMAS = 3.7
OVERLAPS = ("overlap_up_ps", "overlap_down_ps")
DRIVER_SAMPLED = (
    ("driver", "overlap_up_ps", "driver_overlap", "mismatch_driver_overlap"),
    ("driver", "overlap_down_ps", "driver_overlap_down", "mismatch_driver_overlap_down"),
    ("driver", "cs_step_mv", "driver_cs_step", "mismatch_driver_cs_step"),
)
LABELS = {
    "inl64_lsb": "INL over 64 codes (LSB)",
    "fs_v": "Full scale, V(1023) (V)",
    "settle_ns": "Settling of 511 to 512 (ns)",
    "glitch_pvs": "Glitch of 511 to 512 (pV*s)",
    "settle_down_ns": "Settling of 512 to 511 (ns)",
    "glitch_down_pvs": "Glitch of 512 to 511 (pV*s)",
    "model_diff_lsb": "Model against the DAC, largest INL difference (LSB)",
    "static_diff_lsb": "Static model against the DAC, largest INL difference (LSB)",
    "model_inl64_lsb": "Model's INL over 64 codes (LSB)",
    "tran_points": "Time points",
    "tran_iterations": "Iterations",
    "tran_cpu_s": "CPU (s)",
    "gate_high_min_v": "Lowest off-gate level (V)",
    "gate_low_max_v": "Highest on-gate level (V)",
    "vbp_drift_mv": "VBP drift (mV)",
    "overlap_up_ps": "Overlap, OUTN to OUTP (ps)",
    "overlap_down_ps": "Overlap, OUTP to OUTN (ps)",
    "cs_step_mv": "CS movement (mV)",
}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)


class SweepError(Exception):
    pass


# read the figures of one run

def parse_figures(text):
    """Every 'name = value' line; a value that is not a finite number is kept as None."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        figures[match.group(1)] = value
    return figures


def parse_seed(deck_text):
    match = SEED_LINE.search(deck_text)
    if not match:
        raise SweepError("the deck sets no seed")
    return int(match.group(1))


def pick(figures, names):
    """Values of the named figures, and the reasons that any required one cannot be used."""
    values, problems = {}, []
    for name in names:
        if name not in figures:
            if name not in OPTIONAL:
                problems.append(f"{name} not printed")
            continue
        if figures[name] is None:
            problems.append(f"{name} not a number")
            continue
        values[name] = figures[name]
    return values, problems


class Run:
    def __init__(self, bench, corner, netlist, folder, seed=None):
        self.bench, self.corner, self.netlist, self.folder = bench, corner, netlist, folder
        self.seed = seed
        self.figures, self.values, self.problems = {}, {}, []

    @property
    def label(self):
        where = self.corner if self.seed is None else f"{self.corner} seed {self.seed}"
        return f"{self.bench} {where}, {self.netlist}"

    def read(self):
        """Figures from the run folder: a deck's run.log and post.log, or a command's command.log."""
        if not self.folder.is_dir():
            self.problems.append("no run folder")
            return self
        text = ""
        for name in ("run.log", "post.log", "command.log"):
            path = self.folder / name
            if path.exists():
                text += path.read_text(errors="replace") + "\n"
        if not text.strip():
            self.problems.append("no run log")
            return self
        self.figures = parse_figures(text)
        self.values, problems = pick(self.figures, FIGURES[self.bench])
        self.problems += problems
        return self


# sum up over seeds

def summary(values):
    """Worst (largest), its key, mean and sample sigma of a {key: value} map."""
    if not values:
        raise SweepError("no values")
    key = max(values, key=lambda name: values[name])
    numbers = list(values.values())
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else None
    return {"worst": values[key], "worst_key": key, "mean": statistics.fmean(numbers), "sigma": sigma,
            "count": len(numbers)}


# look up the rows' limits

def load_rows(path):
    """Spec rows of a configuration and the files it includes."""
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += load_rows(pathlib.Path(include))
    return rows


def limits_for(rows, bench, corner):
    """{figure: [(row, min, max)]} for the rows that hold at this corner, without 'at' or samples."""
    found = {}
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench or row.get("at") or row.get("samples") or row.get("stretch"):
            continue
        if corner not in row.get("corners", [corner]):
            continue
        found.setdefault(figure, []).append((row["name"], row.get("min"), row.get("max")))
    return found


def misses(value, limits):
    return [name for name, low, high in limits if (low is not None and value < low) or (high is not None and value > high)]


# size the pool and run signoff

def pool_size(requested, run_gb=RUN_MEMORY_GB):
    """Workers: the request, the cores, six, and what 80 % of the free memory holds at run_gb a run."""
    available_kb = 0
    with open("/proc/meminfo") as handle:
        for line in handle:
            if line.startswith("MemAvailable:"):
                available_kb = int(line.split()[1])
    by_memory = int(0.8 * available_kb / (run_gb * 1024 * 1024))
    return max(1, min(requested, os.cpu_count() or 1, 6, by_memory))


class Invocation:
    def __init__(self, name, benches, corners, jobs, config=CONFIG, schematic=False, samples=None, folder=None):
        self.name, self.benches, self.corners, self.jobs = name, benches, corners, jobs
        self.config, self.schematic, self.samples = config, schematic, samples
        self.folder = folder or BUILD
        self.out = self.folder / name
        self.netlist = "schematic" if schematic else "extracted"
        self.returncode, self.wall_s, self.cpu_s, self.peak_gb = None, None, None, None

    @property
    def command(self):
        words = ["signoff", "sim", str(self.config), *self.benches, "--corner", ",".join(self.corners)]
        if self.schematic:
            words.append("--schematic")
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        return words + ["-j", str(self.jobs), "--out", str(self.out)]

    @property
    def expected(self):
        folders = list(self.corners)
        if self.samples:
            folders += [f"{corner}_sample_{index}" for corner in self.corners for index in range(1, self.samples + 1)]
        return [self.out / "spec" / bench / folder for bench in self.benches for folder in folders]

    def done(self):
        return sum(finished(folder) for folder in self.expected)

    def start(self):
        # clear the last run's folders, so that a run that writes nothing cannot pass on old figures
        shutil.rmtree(self.out, ignore_errors=True)
        self.log = self.folder / f"{self.name}.log"
        self.log.parent.mkdir(parents=True, exist_ok=True)
        self.began = time.monotonic()
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(self.command, stdout=handle, stderr=subprocess.STDOUT)
        print(f"started {self.name}: {shlex.join(self.command)}", flush=True)

    def poll(self):
        """True once the command has ended; its exit code, wall time and CPU time are then set."""
        if self.returncode is not None:
            return True
        # Reap with wait4, not Popen.poll, so that the CPU time of signoff and its ngspice runs is kept.
        pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
        if pid == 0:
            return False
        self.returncode = os.waitstatus_to_exitcode(status)
        self.process.returncode = self.returncode
        self.wall_s = time.monotonic() - self.began
        self.cpu_s = usage.ru_utime + usage.ru_stime
        # ru_maxrss of a reaped child covers its own reaped children too, so this is
        # the largest process of the command, the ngspice run
        self.peak_gb = usage.ru_maxrss / 1024**2
        print(f"finished {self.name}: exit {self.returncode}, {self.wall_s / 60:.1f} min wall, "
              f"{self.cpu_s / 60:.1f} min CPU", flush=True)
        return True


def finished(folder):
    """True once a deck's post script has run, or a command has printed a figure."""
    if (folder / "post.log").exists():
        return True
    log = folder / "command.log"
    return log.exists() and any(FIGURE_LINE.match(line) for line in log.read_text(errors="replace").splitlines())


def run_all(invocations):
    """Start every command at once and report progress until all have ended."""
    for invocation in invocations:
        invocation.start()
    began = reported = time.monotonic()
    while not all([invocation.poll() for invocation in invocations]):
        time.sleep(POLL_SECONDS)
        if time.monotonic() - reported >= REPORT_SECONDS:
            reported = time.monotonic()
            states = ", ".join(f"{i.name} {i.done()} of {len(i.expected)}" for i in invocations)
            print(f"{(reported - began) / 60:5.1f} min: runs done {states}", flush=True)


def runs_of(invocation):
    runs = []
    for folder in invocation.expected:
        bench, name = folder.parent.name, folder.name
        corner, _, index = name.partition("_sample_")
        run = Run(bench, corner, invocation.netlist, folder)
        if index:
            deck = folder / "run.sp" if (folder / "run.sp").exists() else folder / "header.spice"
            try:
                run.seed = parse_seed(deck.read_text())
            except (OSError, SweepError) as error:
                run.seed = int(index)
                run.problems.append(f"seed unknown ({error})")
        runs.append(run.read())
    return runs


def read_values(path):
    """signoff's spec/values.csv as {(row, where): value}."""
    with open(path, newline="") as handle:
        return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(handle)}


def check_against_values(runs, values):
    """Note each sampled figure that signoff's values.csv does not hold under the run's seed."""
    for run in runs:
        for bench, figure, _, name in SAMPLED:
            if bench != run.bench or figure not in run.values:
                continue
            recorded = values.get((name, f"{run.corner} sample {run.seed}"))
            if recorded is None:
                run.problems.append(f"values.csv has no {name} at sample {run.seed}")
            elif not math.isclose(recorded, run.values[figure], rel_tol=1e-5, abs_tol=1e-9):
                run.problems.append(f"values.csv holds {name} = {recorded:g}, the run log {run.values[figure]:g}")


# write the records

def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def cell(run, figure, limits):
    if figure in run.values:
        text = number(run.values[figure])
        over = misses(run.values[figure], limits.get(figure, []))
        return text + (f" (over the limit of {', '.join(over)})" if over else "")
    if figure in run.figures:
        return "failed, not a number"
    if run.figures and figure in OPTIONAL:
        return "not printed"
    return "failed"


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}".rstrip() for item in row[1:]]
    return "\n".join(lines) + "\n"


def generated_header(title, target, module_command):
    return (
        f"{title}\n{'=' * len(title)}\n\n"
        f".. This file is generated by soard/sweeps.py (``{module_command}``, run by ``make {target}``).\n"
        f"   Edit the generator and run the target again, not this file.\n\n"
    )


def invocation_table(invocations):
    rows = []
    for invocation in invocations:
        status = "ended" if invocation.returncode == 0 else f"exit {invocation.returncode}"
        rows.append([invocation.name, invocation.netlist, f"``{shlex.join(invocation.command)}``", status,
                     f"{invocation.wall_s / 60:.1f}", f"{invocation.cpu_s / 60:.1f}"])
    header = ["Run", "Array", "Command", "signoff sim", "Wall time (min)", "CPU time (min)"]
    return list_table("Commands", header, rows)


def failure_lines(runs, others=()):
    lines = [f"* {run.label} ({run.folder}): {'; '.join(run.problems)}." for run in runs if run.problems]
    lines += [f"* {other}." for other in others]
    return "\n".join(lines) + "\n" if lines else "Every run printed every figure that the tables need.\n"


def figure_tables(runs, rows, extra=None):
    text = ""
    for bench in ("ramp", "step"):
        chosen = [run for run in runs if run.bench == bench]
        if not chosen:
            continue
        limits = [limits_for(rows, bench, run.corner) for run in chosen]
        header = ["Figure"] + [f"{run.corner}, {run.netlist}" for run in chosen] + ([extra[0]] if extra else [])
        body = []
        for figure in FIGURES[bench]:
            line = [f"{LABELS[figure]}, ``{bench}.{figure}``"]
            line += [cell(run, figure, limit) for run, limit in zip(chosen, limits)]
            if extra:
                line.append(extra[1](chosen, figure))
            body.append(line)
        text += "\n" + list_table(f"{bench} bench", header, body)
    return text


def write(path, text):
    path.write_text(text)
    print(f"wrote {path}", flush=True)


# run the targets

def corners(jobs):
    invocation = Invocation("corners", ["ramp", "step"], list(CORNERS), jobs)
    run_all([invocation])
    runs = runs_of(invocation)
    rows = load_rows(CONFIG)
    text = generated_header("Whole-DAC runs at the corners", "corners", "python3 -m soard.sweeps corners")
    text += (
        "Soard's whole-DAC benches, the 64-code coarse ramp (``ramp``) and the 511-to-512 step (``step``), "
        "are run here at the two extreme corners on the extracted current-source array. "
        "CI runs the same benches in ``signoff run``, and this record keeps every figure that the benches print, "
        "with the time points and CPU time that each run cost.\n\n"
        "Every figure below comes from the one ``signoff sim`` command in the table of runs, on signoff/soard.toml, "
        "whose cs_array cell has its layout key, so the array is extracted (capacitance only) and the other blocks "
        "are schematics. A figure outside a row of the configuration names that row. "
        "You make the record again with ``make corners``.\n\n"
    )
    text += invocation_table([invocation])
    text += figure_tables(runs, rows)
    text += "\nFailures\n--------\n\n" + failure_lines(runs)
    write(DOC / "corners.rst", text)
    return invocation.returncode == 0 and not any(run.problems for run in runs)


def difference(chosen, figure):
    values = [run.values.get(figure) for run in chosen]
    if len(values) != 2 or None in values:
        return ""
    return number(values[0] - values[1])


def pex(jobs):
    extracted = Invocation("pex_extracted", ["ramp", "step"], ["tt"], max(1, (jobs + 1) // 2))
    schematic = Invocation("pex_schematic", ["ramp", "step"], ["tt"], max(1, jobs // 2), schematic=True)
    # share the pool between the two commands, or run them in turn when it holds one run
    if jobs > 1:
        run_all([extracted, schematic])
    else:
        run_all([extracted])
        run_all([schematic])
    runs = []
    for bench in ("ramp", "step"):
        for invocation in (extracted, schematic):
            runs += [run for run in runs_of(invocation) if run.bench == bench]
    rows = load_rows(CONFIG)
    text = generated_header("Extracted array against schematic", "pex", "python3 -m soard.sweeps pex")
    text += (
        "The coarse ramp and the 511-to-512 step run at tt twice, once on the extracted current-source array "
        "(capacitance only, as signoff/soard.toml sets it) and once on the array's schematic "
        "(``--schematic``). Every other block is a schematic in both runs, so the last column shows what the "
        "drawn array adds, as extracted less schematic. You make the record again with ``make pex``.\n\n"
    )
    text += invocation_table([extracted, schematic])
    text += figure_tables(runs, rows, extra=("Extracted less schematic", difference))
    text += "\nFailures\n--------\n\n" + failure_lines(runs)
    write(DOC / "pex.rst", text)
    return all(i.returncode == 0 for i in (extracted, schematic)) and not any(run.problems for run in runs)


def mismatch_config(seeds):
    """A copy of soard.toml with sampled rows on the whole-DAC figures, under the locked limits."""
    rows = {row["name"]: row for row in load_rows(CONFIG)}
    text = CONFIG.read_text()
    text += "\n# Sampled whole-DAC rows of make mismatch, never in signoff/soard.toml\n"
    for bench, figure, locked, name in SAMPLED:
        text += (
            f'\n[[spec]]\nname = "{name}"\nfigure = "{bench}.{figure}"\nmax = {rows[locked]["max"]}\n'
            f'unit = "{rows[locked]["unit"]}"\n'
            f'about = "{rows[locked]["about"]}, {seeds} seeds"\nsamples = {seeds}\ncorners = ["tt"]\n'
            f'reason = "mismatch is drawn at the typical corner"\n'
        )
    path = BUILD / "soard_mismatch.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}", flush=True)
    return path


def mismatch(jobs, seeds):
    config = mismatch_config(seeds)
    invocation = Invocation("mismatch", ["ramp", "step"], ["tt"], jobs, config=config, samples=seeds)
    run_all([invocation])
    runs = runs_of(invocation)

    # compare with signoff's own table of samples
    others = []
    try:
        check_against_values([run for run in runs if run.seed is not None],
                             read_values(invocation.out / "spec" / "values.csv"))
    except (OSError, KeyError, ValueError) as error:
        others.append(f"cannot read {invocation.out}/spec/values.csv ({error})")
    rows = load_rows(config)
    maxima = {row["name"]: row.get("max") for row in rows}
    limits = {figure: [(name, None, maxima[name])] for _, figure, _, name in SAMPLED}
    state = {bench: limits_for(rows, bench, "tt") for bench in ("ramp", "step")}
    seeds_seen = sorted({run.seed for run in runs if run.seed is not None})
    figures = [("ramp", "inl64_lsb"), ("step", "settle_ns"), ("step", "glitch_pvs"),
               ("step", "settle_down_ns"), ("step", "glitch_down_pvs")]
    columns = figures + [("ramp", "tran_cpu_s"), ("step", "tran_cpu_s")]

    def find(bench, seed):
        return next((run for run in runs if run.bench == bench and run.seed == seed), None)

    def entry(run, figure):
        if run is not None and run.figures and figure in OPTIONAL and figure not in run.figures:
            return "not printed"
        if run is None or figure not in run.values:
            return "failed"
        over = misses(run.values[figure], limits.get(figure, []))
        return number(run.values[figure]) + (" (over the limit)" if over else "")

    def start_state(seed):
        missed = []
        for bench in ("ramp", "step"):
            run = find(bench, seed)
            for figure in STATE:
                if run is None or figure not in run.values:
                    missed.append(f"{bench}.{figure} failed")
                else:
                    missed += misses(run.values[figure], state[bench].get(figure, []))
        return ", ".join(missed) if missed else "as required"

    # figures of each seed and of the run without mismatch
    header = ["Seed", "INL over 64 codes (LSB)", "Settling of 511 to 512 (ns)", "Glitch of 511 to 512 (pV*s)",
              "Settling of 512 to 511 (ns)", "Glitch of 512 to 511 (pV*s)", "Ramp CPU (s)", "Step CPU (s)",
              "Start state"]
    body = [[str(seed)] + [entry(find(bench, seed), figure) for bench, figure in columns] + [start_state(seed)]
            for seed in seeds_seen]

    # worst, mean and sigma over the seeds
    stats = {}
    for bench, figure in figures:
        found = {seed: find(bench, seed).values.get(figure) for seed in seeds_seen if find(bench, seed)}
        found = {seed: value for seed, value in found.items() if value is not None}
        stats[figure] = summary(found) if found else None
    for label, key in (("Worst", "worst"), ("Mean", "mean"), ("Sigma", "sigma")):
        line = [label]
        for _, figure in figures:
            result = stats[figure]
            if result is None:
                line.append("not printed" if figure in OPTIONAL else "failed")
            elif key == "worst":
                line.append(f"{number(result['worst'])} (seed {result['worst_key']})")
                if result["count"] < len(seeds_seen):
                    line[-1] += f", from {result['count']} of {len(seeds_seen)} seeds"
            else:
                line.append(number(result[key]) if result[key] is not None else "one seed only")
        body.append(line + ["", "", ""])
    body.append(["No mismatch"] + [entry(find(bench, None), figure) for bench, figure in columns] + [start_state(None)])

    text = generated_header("Whole-DAC runs with mismatch", "mismatch", f"python3 -m soard.sweeps mismatch --seeds {seeds}")
    text += (
        f"The coarse ramp and the step run at tt on {seeds} fixed seeds of the kit's mismatch models, "
        "on the extracted current-source array. Sample k of ``signoff sim --samples`` runs its deck with "
        "``.option seed=k``. The record reads each seed back from the run's deck and finds the same seed in "
        "signoff's spec/values.csv, so the seeds below are the ones the runs used. "
        "The run without mismatch that the same command makes stands in the last line. "
        "Sigma is the sample standard deviation over the seeds, as signoff prints it.\n\n"
        "The runs come from build/sweeps/soard_mismatch.toml, a copy of signoff/soard.toml that the target "
        "writes with three sampled rows under the limits of ramp_corners, settling and glitch. "
        "Sampled whole-DAC rows stay out of signoff/soard.toml, because CI's time budget does not hold them. "
        f"You make the record again with ``make mismatch SEEDS={seeds}``.\n\n"
    )
    text += invocation_table([invocation])
    text += "\n" + list_table("Figures by seed, tt, extracted array", header, body)
    if len(seeds_seen) != seeds:
        others.append(f"{seeds} samples ran on only {len(seeds_seen)} different seeds")
    driver_text, driver_ok, driver_runs = driver_seeds(jobs, seeds)
    text += driver_text
    text += agreement_section([run for run in runs if run.bench == "ramp"],
                              "The ramps are those of the table above.")
    text += "\nFailures\n--------\n\n" + failure_lines(runs + driver_runs, others)
    write(DOC / "mismatch.rst", text)
    ok = invocation.returncode == 0 and not others and not any(run.problems for run in runs)
    return ok and driver_ok and all(stats[figure] for _, figure in figures if figure not in OPTIONAL)


def agreement_section(runs, source):
    """The model against the DAC's coarse ramp at tt, run by run: a section of the mismatch record."""
    rows = {"nominal": {"model_diff_lsb": [("model_conductance", None, 0.05)]},
            "seeded": {"model_diff_lsb": [("model_agreement_seeded", None, 0.2)]}}
    header = ["Seed", "Model against DAC (LSB)", "Static model against DAC (LSB)", "DAC INL (LSB)",
              "Model INL (LSB)"]
    body = []
    for run in sorted(runs, key=lambda run: -1 if run.seed is None else run.seed):
        seed = "none" if run.seed is None else str(run.seed)
        limits = rows["nominal" if run.seed is None else "seeded"]
        body.append([seed] + [cell(run, figure, limits)
                              for figure in ("model_diff_lsb", "static_diff_lsb", "inl64_lsb", "model_inl64_lsb")])
    text = (
        f"\n{AGREE_TITLE}\n" + "-" * len(AGREE_TITLE) + "\n\n"
        "Each ramp run simulates the DAC's coarse ramp and the model's block deck at the same corner and seed, "
        "and compares the two INL curves over the 64 codes. cs_array is the first instance in soard and in the "
        "block deck, so both draw the same mismatch for the array. The limits are the project rows "
        "model_conductance (0.05 LSB, the run without mismatch) and model_agreement_seeded (0.2 LSB, "
        "every seed), which CI holds on the same ramp with SEQ high (the ramp_sequence bench). "
        f"{source}\n\n"
    )
    text += list_table("Model against the DAC by seed, tt, DAC on the extracted array", header, body)
    problems = [run for run in runs if run.problems]
    if problems:
        text += "\nFailed runs: " + " ".join(f"{run.label} ({'; '.join(run.problems)})." for run in problems) + "\n"
    return text


def replace_section(text, title, section):
    """The record with its section under title replaced, up to the next section heading."""
    lines = text.splitlines(keepends=True)
    heading = [index for index, line in enumerate(lines[:-1])
               if line.startswith(title) and set(lines[index + 1].strip()) == {"-"}]
    if len(heading) != 1:
        raise SweepError(f"the record holds {len(heading)} sections titled '{title}', not one")
    start = heading[0]
    end = next((index for index in range(start + 2, len(lines) - 1)
                if lines[index].strip() and set(lines[index + 1].strip()) == {"-"}
                and len(lines[index + 1].strip()) == len(lines[index].strip())), len(lines))
    return "".join(lines[:start]) + section.lstrip("\n") + "\n" + "".join(lines[end:])


def agreement(jobs, seeds):
    """The ramp at tt on seeds 1 to seeds alone, written into the agreement section of the mismatch record."""
    invocation = Invocation("mismatch_agreement", ["ramp"], ["tt"], jobs, samples=seeds)
    run_all([invocation])
    runs = runs_of(invocation)
    source = (
        f"These ramps come from their own run of ``python3 -m soard.sweeps agreement --seeds {seeds}`` on "
        "signoff/soard.toml, in the commands below, and not from the ramps of the tables above, which were "
        "not run again with them.\n\n" + invocation_table([invocation]).rstrip("\n")
    )
    section = agreement_section(runs, source)
    path = DOC / "mismatch.rst"
    try:
        text = replace_section(path.read_text(), AGREE_TITLE, section)
    except (OSError, SweepError) as error:
        # keep the record whole and leave the section beside the runs
        aside = invocation.out / "agreement.rst"
        aside.write_text(section)
        print(f"agreement: cannot place the section in {path} ({error}); it is in {aside}", file=sys.stderr)
        return False
    write(path, text)
    return invocation.returncode == 0 and not any(run.problems for run in runs)


# run the driver under mismatch

def source_commit():
    """The checked-out commit, noting design sources that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "benches", "spice", "signoff", "soard", "layout"],
                             capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + (" with uncommitted changes" if changed else "")


def config_corners(path):
    data = tomllib.loads(path.read_text())
    names = [corner["name"] for corner in data.get("corner", [])]
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        names += config_corners(pathlib.Path(include))
    return names


def crossing_corner(name):
    """The [[corner]] table of a crossing corner of soard/crossings.py."""
    for corner, process, vdd, temp, rc, _ in crossings.CORNERS:
        if corner != name:
            continue
        lines = ["[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if rc:
            lines += [f'res = "{rc}"', f'cap = "{rc}"']
        return "\n".join(lines + [f"params = {{vddd = {vdd}}}"]) + "\n"
    raise SweepError(f"corner {name} is in neither {CONFIG} nor soard/crossings.py")


def driver_config(seeds):
    """A configuration that includes soard.toml and adds the crossing corners, the fine-step deck and sampled rows."""
    deck = pathlib.Path("benches/driver.sp").read_text()
    if deck.count(COARSE_TRAN) != 1:
        raise SweepError(f"benches/driver.sp holds '{COARSE_TRAN}' {deck.count(COARSE_TRAN)} times, not once")
    BUILD.mkdir(parents=True, exist_ok=True)
    fine = BUILD / "driver_fine.sp"
    fine.write_text(deck.replace(COARSE_TRAN, FINE_TRAN))
    rows = {row["name"]: row for row in load_rows(CONFIG)}
    known = config_corners(CONFIG)
    text = f'# Driver runs of soard/sweeps.py, outside CI\n\ninclude = "{CONFIG}"\n'
    for name in dict.fromkeys(DRIVER_CORNERS + STEP_CORNERS):
        if name not in known:
            text += "\n" + crossing_corner(name)
    text += f'\n[[bench]]\nname = "driver_fine"\ndeck = "{fine}"\nminutes = 30\n'
    for bench, figure, locked, name in DRIVER_SAMPLED:
        bounds = "".join(f"{key} = {rows[locked][key]}\n" for key in ("min", "max") if key in rows[locked])
        text += (
            f'\n[[spec]]\nname = "{name}"\nfigure = "{bench}.{figure}"\n{bounds}'
            f'unit = "{rows[locked]["unit"]}"\n'
            f'about = "{rows[locked]["about"]}, {seeds} seeds"\nsamples = {seeds}\n'
        )
    path = BUILD / "soard_driver.toml"
    path.write_text(text)
    print(f"wrote {path}", flush=True)
    return path


def driver_margins(nominal, sigma, step_error, low, high, sigmas=SIGMAS):
    """Margins of a nominal overlap to the floor and to the ceiling, less the spread of the seeds."""
    spread = sigmas * sigma
    return {"spread": spread, "floor": nominal - spread - step_error - low, "ceiling": high - spread - nominal}


def step_errors(runs, corners=STEP_CORNERS):
    """{(corner, figure): (coarse, fine)} for the overlaps of the driver and driver_fine runs without mismatch."""
    pairs = {}
    for corner in corners:
        coarse = next((run for run in runs if run.bench == "driver" and run.corner == corner and run.seed is None), None)
        fine = next((run for run in runs if run.bench == "driver_fine" and run.corner == corner and run.seed is None), None)
        for figure in OVERLAPS:
            if coarse is None or fine is None or figure not in coarse.values or figure not in fine.values:
                pairs[(corner, figure)] = None
            else:
                pairs[(corner, figure)] = (coarse.values[figure], fine.values[figure])
    return pairs


def driver_seeds(jobs, seeds, command=None, corners=DRIVER_CORNERS):
    """The driver at two step sizes and on seeds 1 to seeds at the rule's corners: a record section and its status."""
    config = driver_config(seeds)
    check = Invocation("driver_step", ["driver", "driver_fine"], list(STEP_CORNERS), jobs, config=config, samples=0)
    sampled = Invocation("mismatch_driver", ["driver"], list(corners), jobs, config=config, samples=seeds)
    run_all([check])
    run_all([sampled])
    check_runs, seed_runs = runs_of(check), runs_of(sampled)
    rows = {row["name"]: row for row in load_rows(config)}
    low, high = rows["driver_overlap"].get("min"), rows["driver_overlap"].get("max")
    limits = {figure: [(locked, rows[locked].get("min"), rows[locked].get("max"))]
              for _, figure, locked, _ in DRIVER_SAMPLED}
    problems = []

    # compare the two maximum steps
    pairs = step_errors(check_runs)
    step_body = []
    for (corner, figure), pair in pairs.items():
        if pair is None:
            step_body.append([corner, LABELS[figure], "failed", "failed", ""])
            problems.append(f"no step comparison of {figure} at {corner}")
            continue
        error = abs(pair[0] - pair[1])
        over = error > STEP_TOLERANCE_PS
        if over:
            problems.append(f"{figure} at {corner} moves {error:.2f} ps between the two steps")
        step_body.append([corner, LABELS[figure], number(pair[0]), number(pair[1]),
                          number(pair[0] - pair[1]) + (f" (over {STEP_TOLERANCE_PS:g} ps)" if over else "")])
    errors = [abs(pair[0] - pair[1]) for pair in pairs.values() if pair is not None]
    step_error = max(errors) if len(errors) == len(pairs) else None

    # list every corner and seed
    header = ["Corner", "Seed", LABELS["overlap_up_ps"], LABELS["overlap_down_ps"], LABELS["cs_step_mv"],
              "Gate crossing (V)"]
    seed_body, stats_body, rule_body = [], [], []
    for corner in corners:
        chosen = sorted((run for run in seed_runs if run.corner == corner),
                        key=lambda run: -1 if run.seed is None else run.seed)
        for run in chosen:
            seed_body.append([corner, "none" if run.seed is None else str(run.seed)]
                             + [cell(run, figure, limits) for figure in FIGURES["driver"]])
            for figure, bounds in limits.items():
                if figure in run.values and misses(run.values[figure], bounds):
                    where = "nominal" if run.seed is None else f"seed {run.seed}"
                    problems.append(f"{figure} at {corner} {where} is outside its limit")
        nominal = next((run for run in chosen if run.seed is None), None)
        seeded = [run for run in chosen if run.seed is not None]
        if len(seeded) != seeds:
            problems.append(f"{corner} ran {len(seeded)} of {seeds} seeds")

        # sum up each figure over the seeds
        for figure in OVERLAPS + ("cs_step_mv",):
            found = {run.seed: run.values[figure] for run in seeded if figure in run.values}
            centre = nominal.values.get(figure) if nominal else None
            if len(found) < 2 or centre is None:
                stats_body.append([corner, LABELS[figure], number(centre) or "failed", "failed", "", "", ""])
                problems.append(f"{figure} at {corner} lacks its nominal run or two seeds")
                continue
            shortest, longest = min(found, key=found.get), max(found, key=found.get)
            result = summary(found)
            stats_body.append([corner, LABELS[figure], number(centre), f"{number(found[shortest])} (seed {shortest})",
                               f"{number(found[longest])} (seed {longest})", number(result["mean"]),
                               number(result["sigma"])])
            if figure not in OVERLAPS or step_error is None:
                continue

            # apply the rule at the fast and the slow points
            margins = driver_margins(centre, result["sigma"], step_error, low, high)
            judged = "floor" if corner in DRIVER_FAST else "ceiling"
            verdict = "holds" if margins[judged] >= 0 else "misses"
            if verdict == "misses":
                problems.append(f"{figure} at {corner} misses the {judged} by {-margins[judged]:.1f} ps")
            rule_body.append([corner, LABELS[figure], number(centre), number(result["sigma"]),
                              number(margins["spread"]), number(step_error), number(margins["floor"]),
                              number(margins["ceiling"]), f"{judged} {verdict}"])

    where = f"``{command}``" if command else "the commands below"
    title = DRIVER_TITLE
    text = (
        f"\n{title}\n" + "-" * len(title) + "\n\n"
        "Every latch_driver of the DAC draws its own mismatch, and the DAC holds 36 of them, so 20 seeds "
        "stand for 720 draws. The driver bench switches one unary cell at midscale and measures each change's "
        "overlap, the time for which both switches carry at least 25 % of the cell current, between the "
        "interpolated crossings of the two currents. "
        f"A driver must keep its nominal overlap at least {low:g} ps + {SIGMAS:g} sigma + the step error "
        f"at the fast points ({', '.join(DRIVER_FAST)}) and at most {high:g} ps - {SIGMAS:g} sigma at the "
        f"slow points ({', '.join(DRIVER_SLOW)}), with sigma from the seeds at that point. "
        f"The step error is the largest change of an overlap between the bench's own steps (5 ps over both "
        f"changes, 50 ps elsewhere) and a 2.5 ps maximum step throughout at "
        f"{', '.join(STEP_CORNERS)}, and it must stay within {STEP_TOLERANCE_PS:g} ps. The CS movement is held to "
        f"the {rows['driver_cs_step'].get('max'):g} mV of driver_cs_step on every seed.\n\n"
        f"These runs were made by {where} on commit {source_commit()}, through build/sweeps/soard_driver.toml, "
        "which includes signoff/soard.toml and adds the crossing corners of soard/crossings.py, the deck at the "
        "finer step (driver_fine) and the sampled rows. The array is extracted (capacitance only) and the "
        "latch_driver and steer_pair are schematics. "
        f"You make this section again with ``python3 -m soard.sweeps driver --seeds {seeds}``.\n\n"
    )
    text += invocation_table([check, sampled])
    text += "\n" + list_table("Overlap at two maximum steps, no mismatch",
                              ["Corner", "Figure", "5 ps grid", "2.5 ps step", "Difference"], step_body)
    text += "\n" + list_table(f"Driver figures over {seeds} seeds",
                              ["Corner", "Figure", "No mismatch", "Lowest", "Highest", "Mean", "Sigma"], stats_body)
    text += "\n" + list_table("Overlap rule, ps",
                              ["Corner", "Figure", "Nominal", "Sigma", f"{SIGMAS:g} sigma", "Step error",
                               f"Margin to {low:g} ps", f"Margin to {high:g} ps", "Judged"], rule_body)
    text += "\n" + list_table("Driver figures by corner and seed", header, seed_body)
    failed = [run for run in check_runs + seed_runs if run.problems]
    if failed or problems:
        text += "\nFailed: " + " ".join(f"{run.label} ({'; '.join(run.problems)})." for run in failed)
        text += " ".join(f"{problem}." for problem in problems) + "\n"
    left_out = [corner for corner in DRIVER_CORNERS if corner not in corners]
    if left_out:
        text += f"\nThe seeds were not run at {', '.join(left_out)} (``--corners``), so the record is incomplete.\n"
    ok = check.returncode == 0 and sampled.returncode == 0 and not failed and not problems and not left_out
    return text, ok, check_runs + seed_runs


def driver(jobs, seeds, corners=DRIVER_CORNERS):
    """The driver runs alone, written into their section of the mismatch record."""
    command = f"python3 -m soard.sweeps driver --seeds {seeds}"
    if tuple(corners) != DRIVER_CORNERS:
        command += f" --corners {','.join(corners)}"
    section, ok, _ = driver_seeds(jobs, seeds, command, corners)
    path = DOC / "mismatch.rst"
    try:
        text = replace_section(path.read_text(), DRIVER_TITLE, section)
    except (OSError, SweepError) as error:
        # keep the record whole and leave the section beside the runs
        aside = BUILD / "driver.rst"
        aside.write_text(section)
        print(f"driver: cannot place the section in {path} ({error}); it is in {aside}", file=sys.stderr)
        return False
    write(path, text)
    return ok

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m soard.sweeps", description="Whole-DAC sweeps outside sign-off")
    parser.add_argument("target", choices=("corners", "pex", "mismatch", "agreement", "driver"))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--corners", help="driver only: the seeded corners, with commas between them")
    args = parser.parse_args(argv)
    jobs = pool_size(args.jobs)
    print(f"{args.target}: at most {jobs} ngspice runs at once", flush=True)
    if args.target == "corners":
        ok = corners(jobs)
    elif args.target == "pex":
        ok = pex(jobs)
    elif args.target == "agreement":
        ok = agreement(jobs, args.seeds)
    elif args.target == "driver":
        seeded = tuple(args.corners.split(",")) if args.corners else DRIVER_CORNERS
        if any(corner not in DRIVER_CORNERS for corner in seeded):
            parser.error(f"--corners takes only {', '.join(DRIVER_CORNERS)}")
        ok = driver(jobs, args.seeds, seeded)
    else:
        ok = mismatch(jobs, args.seeds)
    if not ok:
        print(f"{args.target}: a run failed or a figure is missing; see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
