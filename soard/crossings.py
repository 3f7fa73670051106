"""Crossing runs outside sign-off"""

import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

CONFIG = Path("build/crossings.toml")
OUT = Path("build/crossings")

# each block's shortest bench
BENCHES = ["headroom", "fullscale", "zout", "driver", "noise"]

# the skew corners press only the bias split and the driver crossing
SKEW_BENCHES = ["headroom", "driver"]

# name, process, VDDA, temperature, res and cap, benches
# The coarse ramp holds the model's agreement where the cascodes bend the top of the ramp,
# and the step holds the package at the two crossings of the supply and temperature ends.
CORNERS = [
    ("ss_1v62_105", "ss", 1.62, 105, "high", BENCHES + ["ramp", "step"]),
    ("ff_1v62_m40", "ff", 1.62, -40, "low", BENCHES + ["ramp", "step"]),
    ("ff_1v62_105", "ff", 1.62, 105, "high", BENCHES + ["ramp"]),
    ("ff_1v98_m40", "ff", 1.98, -40, "low", ["driver"]),
    ("ff_1v80_27_res_high", "ff", 1.8, 27, "high", BENCHES),
    ("ss_1v80_27_res_low", "ss", 1.8, 27, "low", BENCHES),
    ("sf_1v62_m40", "sf", 1.62, -40, None, SKEW_BENCHES),
    ("fs_1v62_m40", "fs", 1.62, -40, None, SKEW_BENCHES),
]


# write the configuration with the crossing corners
def write_config():
    lines = ['# Crossing corners for soard, written by soard/crossings.py', '',
             'include = "signoff/soard.toml"']
    for name, process, vdd, temp, rc, benches in CORNERS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"',
                  f"vdd = {vdd}", f"temp = {temp}"]
        if rc:
            lines += [f'res = "{rc}"', f'cap = "{rc}"']
        lines.append(f"params = {{vddd = {vdd}}}")
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")
    print(f"wrote {CONFIG} with {len(CORNERS)} corners", flush=True)


# run one corner's benches into their own folder
def run_corner(signoff, jobs, name, vdd, temp, benches):
    out = Path("build/signoff") / f"crossings.{name}"
    print(f"running {' '.join(benches)} at {name}", flush=True)
    # Pin vdd and temp to the corner's own, because rows with at = {...} would move them.
    command = [signoff, "sim", "-j", str(jobs), str(CONFIG), *benches, "--corner", name,
               "--samples", "0", "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--out", str(out)]
    log = OUT / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    print(f"  {name} ended with exit {done.returncode}, log in {log}", flush=True)
    return out / "spec" / "table.md"


# read the rows of signoff's table
def read_table(path):
    rows = []
    if not path.exists():
        return rows
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            rows.append(cells)
    return rows


# write the configuration, run each corner and list the misses
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    parser.add_argument("--only", help="corner names, with commas between them")
    parser.add_argument("--parallel", type=int, default=1, help="corners run at once, each with --jobs")
    parser.add_argument("--write-only", action="store_true", help="write the configuration and stop")
    args = parser.parse_args()
    signoff = os.environ.get("SIGNOFF", "signoff")
    write_config()
    if args.write_only:
        return 0
    OUT.mkdir(parents=True, exist_ok=True)
    chosen = set(args.only.split(",")) if args.only else None
    chosen_corners = [corner for corner in CORNERS if not chosen or corner[0] in chosen]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.parallel)) as pool:
        tables = list(pool.map(lambda corner: run_corner(signoff, args.jobs, corner[0], corner[2], corner[3], corner[5]),
                               chosen_corners))
    summary = OUT / "summary.csv"
    with open(summary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "row", "limit", "value", "unit", "status"])
        for corner, table in zip(chosen_corners, tables):
            for row, limit, worst, unit, where, least, greatest, status in read_table(table):
                writer.writerow([corner[0], row, limit, worst, unit, status])
    missed = [line for line in summary.read_text().splitlines() if "missed" in line or "no value" in line]
    print(f"wrote {summary}, with {len(missed)} rows missed or without a value", flush=True)
    for line in missed:
        print(f"  {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
