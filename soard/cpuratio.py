"""CI CPU in coarse ramps"""

import argparse
import math
import pathlib
import re
import sys

from soard import measure

RUNS = pathlib.Path("build/signoff/soard")
RAMP_RUN = pathlib.Path("spec/ramp/tt")
LIMIT = 10.0
# bash writes the decimal point of its locale
TIMES_FIELD = re.compile(r"(\d+)m(\d+)(?:[.,](\d+))?s")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CpuError(ValueError):
    pass


def parse_times(text):
    """User plus system seconds from bash's times: the shell's line, then its children's."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise CpuError(f"expected two lines of user and system time from times, got {text.strip()[:80]!r}")
    total = 0.0
    for field in lines[0] + lines[1]:
        match = TIMES_FIELD.fullmatch(field)
        if not match:
            raise CpuError(f"cannot read the time '{field}' from times")
        total += 60 * int(match.group(1)) + float(f"{match.group(2)}.{match.group(3) or 0}")
    return total


def printed(folder):
    """The 'name = number' lines of a command bench's log."""
    path = folder / "command.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CpuError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def ramp_runs(folder):
    """Folders at or below a bench's run folder where the ramp deck ran (its ramp.txt and counts.txt)."""
    if not folder.is_dir():
        return []
    return sorted(path.parent for path in folder.rglob("counts.txt") if (path.parent / "ramp.txt").is_file())


def find_ramp_run(runs):
    """The ngspice run folder of the tt coarse ramp in a signoff run's folder.

    The ramp deck writes counts.txt and ramp.txt where it runs, which is the ramp bench's
    tt folder or a folder below it.
    """
    bench = runs / RAMP_RUN
    found = ramp_runs(bench)
    if len(found) != 1:
        where = ", ".join(str(path) for path in found) or "none"
        raise CpuError(f"expected one run of the ramp deck under {bench}, found {where}")
    return found[0]


def ramp_cpu_s(runs):
    """CPU seconds of the tt coarse ramp and the folder they come from."""
    folder = find_ramp_run(runs)
    try:
        counts = measure.read_counts(folder / "counts.txt")
    except measure.MeasureError as error:
        raise CpuError(str(error)) from error

    # Take Transient analysis time: it holds the device evaluations and the matrix solves of
    # every time point. It leaves out reading and expanding the kit's models and the initial
    # operating point, about a minute of a whole-DAC run, so the ratio errs high. No other
    # count of the ramp's run holds CPU time.
    seconds = counts["tran_cpu_s"]
    if not (math.isfinite(seconds) and seconds > 0):
        raise CpuError(f"the ramp's analysis time in {folder / 'counts.txt'} is {seconds}")

    # check the counts against what the ramp bench printed, where it printed them
    shown = printed(runs / RAMP_RUN).get("tran_cpu_s")
    if shown is not None and not math.isclose(shown, seconds, rel_tol=1e-5):
        raise CpuError(f"the ramp bench printed tran_cpu_s = {shown:g}, but {folder / 'counts.txt'} holds {seconds:g}")
    return seconds, folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m soard.cpuratio", description=__doc__)
    parser.add_argument("times", help="file holding the output of bash's times at the end of the run")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the signoff run of signoff/soard.toml")
    parser.add_argument("--limit", type=float, default=LIMIT)
    args = parser.parse_args(argv)
    try:
        total = parse_times(pathlib.Path(args.times).read_text())
        ramp, folder = ramp_cpu_s(pathlib.Path(args.runs))
    except (CpuError, OSError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    ratio = total / ramp
    print(f"== CPU: {total:.0f} s in all, {ramp:.0f} s in the tt coarse ramp ({folder}), "
          f"{ratio:.2f} ramps against at most {args.limit:g}")
    if ratio < 1:
        print("cpu: the run took less CPU than its own ramp, so the two figures are not of the same run",
              file=sys.stderr)
        return 1
    if ratio > args.limit:
        print(f"cpu: the run took {ratio:.2f} tt coarse ramps of CPU, over {args.limit:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
