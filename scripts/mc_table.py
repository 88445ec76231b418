#!/usr/bin/env python3
"""Table of the offset bench over a fixed-seed mismatch set (make mc)."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = ("vos_untrimmed_mv", "trim_code", "vos_signed_mv", "done_clocks")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LIMIT_MV = 2.0
HEADER = f"{'seed':>4}  {'before trim mV':>14}  {'trim code':>9}  {'after trim mV':>13}  {'DONE clocks':>11}"


class RunError(Exception):
    pass


def read_run(text):
    """The figures of one offset run, each from its last 'name = number' line."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise RunError(f"no {name}")
        if not re.fullmatch(NUMBER, values[-1]):
            raise RunError(f"{name} = {values[-1]} is not a number")
        found[name] = float(values[-1])
    return found


def read_seed(folder, seed):
    """One row: (seed, offset before trim, trim code, offset after trim, DONE clocks)."""
    path = Path(folder) / f"offset_{seed}.log"
    try:
        run = read_run(path.read_text())
    except (OSError, RunError) as problem:
        raise RunError(f"seed {seed}: {problem}") from None
    return (seed, run["vos_untrimmed_mv"], int(run["trim_code"]), run["vos_signed_mv"], int(run["done_clocks"]))


def format_row(row):
    seed, before, code, after, clocks = row
    mark = "" if abs(after) <= LIMIT_MV else "  above 2 mV"
    return f"{seed:>4}  {before:>14.2f}  {code:>9}  {after:>13.3f}  {clocks:>11}{mark}"


def summary(rows):
    """Lines on the spread before trim, the codes reached and the worst residual."""
    before = [row[1] for row in rows]
    mean = sum(before) / len(before)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in before) / max(len(before) - 1, 1))
    codes = [row[2] for row in rows]
    worst = max(rows, key=lambda row: abs(row[3]))
    misses = [row[0] for row in rows if abs(row[3]) > LIMIT_MV]
    lines = [
        f"before trim: mean {mean:.2f} mV, sigma {sigma:.2f} mV, from {min(before):.2f} to {max(before):.2f} mV",
        f"trim codes from {min(codes)} to {max(codes)}",
        f"worst after trim {abs(worst[3]):.3f} mV at seed {worst[0]}; "
        f"{len(rows) - len(misses)} of {len(rows)} within {LIMIT_MV:g} mV",
    ]
    if misses:
        lines.append("seeds above 2 mV after trim: " + " ".join(str(seed) for seed in misses))
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?")
    parser.add_argument("seeds", type=int, nargs="?", help="seeds 1 to SEEDS")
    parser.add_argument("--row", action="store_true", help="print the row of seed SEEDS alone")
    parser.add_argument("--header", action="store_true", help="print the table's header alone")
    options = parser.parse_args(argv[1:])
    if options.header:
        print(HEADER)
        return 0
    if options.folder is None or options.seeds is None:
        parser.error("FOLDER and SEEDS are needed")
    try:
        if options.row:
            print(format_row(read_seed(options.folder, options.seeds)), flush=True)
            return 0
        rows = [read_seed(options.folder, seed) for seed in range(1, options.seeds + 1)]
    except RunError as problem:
        print(f"mc_table: {problem}", file=sys.stderr)
        return 1
    print(HEADER)
    for row in rows:
        print(format_row(row))
    for line in summary(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
