"""Crossing runs outside the sign-off corners."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"

# corner, what it crosses, conditions passed to signoff sim
CROSSINGS = [
    ("ss_cold", "ss at -40 C with typical resistors and capacitors", []),
    ("ff_hot", "ff at 85 C with typical resistors and capacitors, weak field", ["--at", "coil_peak=3.5"]),
    ("ss_cold_passives_low", "ss at -40 C with resistors and capacitors low", []),
    ("ff_hot_passives_high", "ff at 85 C with resistors and capacitors high", []),
]

# each block's shortest benches, with the mismatch samples they run here
BENCHES = [
    ("rectifier", "rectifier", []),
    ("bias_reference", "bias", []),
    ("regulator", "reg_dc", []),
    ("regulator", "psrr", []),
    ("regulator", "loop", []),
    ("regulator", "startup", []),
    ("clock_comparator", "clock", ["--samples", "0"]),
    ("modulator", "mod", []),
]
FIELD_BENCHES = {"rectifier", "clock", "mod"}
# "bench corner: figures", or "bench corner mismatch: figures" over the samples
SUMMARY = re.compile(r"^(\S+) (\S+)( mismatch)?: (.*)$", re.M)


def run(corner, conditions, bench, extra, out):
    """One signoff sim of bench at corner, as (exit code, output, table rows)."""
    folder = out / corner / bench
    # one core a run, so that --jobs bounds the cores in use
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1", *extra]
    if bench in FIELD_BENCHES:
        command += conditions
    print(f"crossings: {bench} at {corner}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = folder / "spec" / "table.md"
    rows = []
    if table.exists():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8:
                rows.append(cells)
    print(f"crossings: {bench} at {corner} ended with exit {done.returncode}", flush=True)
    return done.returncode, done.stdout + done.stderr, rows


def figures(output, bench, corner):
    """The figure ranges that signoff sim printed for bench at corner."""
    for found in SUMMARY.finditer(output):
        if found.group(1) == bench and found.group(2) == corner:
            return f"over the mismatch samples, {found.group(4)}" if found.group(3) else found.group(4)
    return ""


def report(results):
    """doc/crossings.rst from the results, in the order of CROSSINGS and BENCHES."""
    lines = [
        "Crossings",
        "=========",
        "",
        ".. This file is written by scripts/crossings.py (make crossings). Do not edit it by hand.",
        "",
        "These runs take each block's benches to the crossings of process, temperature and passives",
        "that the field and temperature ranges allow but the three sign-off corners do not reach. They",
        "run outside CI with ``make crossings``, through ``signoff sim`` on the corners of",
        "benches/crossings.toml, on the schematic. Each status below is the one that ``signoff sim``",
        "printed for the row. The clock bench runs its nominal sample only, so its mismatch row is not",
        "judged here and its printed figures are listed instead.",
        "",
    ]
    for corner, about, conditions in CROSSINGS:
        title = f"{corner}: {about}"
        lines += [title, "-" * len(title), ""]
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Bench", "     - Row", "     - Limit", "     - Worst", "     - Status"]
        printed = []
        for block, bench, extra in BENCHES:
            code, output, rows = results[(corner, bench)]
            if code != 0:
                last = [line for line in output.splitlines() if line.strip()][-1:] or ["no output"]
                lines += [f"   * - {bench}", "     - every row", "     - ", "     - ",
                          f"     - run failed (exit {code}): {last[0]}"]
                continue
            for row, limit, worst, unit, where, least, greatest, status in rows:
                lines += [f"   * - {bench}", f"     - {row}", f"     - {limit} {unit}".rstrip(),
                          f"     - {worst} {unit}".rstrip(), f"     - {status}"]
            summary = figures(output, bench, corner)
            if summary:
                printed.append(f"- {bench}: {summary}")
            if not rows and not summary:
                lines += [f"   * - {bench}", "     - every row", "     - ", "     - ",
                          "     - no row judged and no figure printed"]
        lines += ["", "Figures printed:", "", *printed, ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    parser.add_argument("--out", default="build/crossings", help="run folders")
    parser.add_argument("--report", default="doc/crossings.rst", help="file to write")
    options = parser.parse_args()
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = (ROOT / options.out).resolve()

    # run every bench at every crossing
    work = [(corner, conditions, bench, extra) for corner, _, conditions in CROSSINGS for _, bench, extra in BENCHES]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        done = pool.map(lambda item: run(*item, out), work)
        results = {(corner, bench): result for (corner, _, bench, _), result in zip(work, done)}

    # write the report, failures too
    (ROOT / options.report).write_text(report(results))
    failed = sorted(f"{bench} at {corner}" for (corner, bench), (code, _, _) in results.items() if code != 0)
    print(f"crossings: wrote {options.report}", flush=True)
    if failed:
        print("crossings: runs that failed: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
