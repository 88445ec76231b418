#!/usr/bin/env python3
"""Table of the offset bench over a fixed-seed mismatch set (make mc)."""

import argparse
import math
import re
import sys
import time
from pathlib import Path

FIGURES = ("vos_untrimmed_mv", "trim_code", "vos_signed_mv", "done_clocks")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LIMIT_MV = 2.0
HEADER = f"{'seed':>4}  {'before trim mV':>14}  {'trim code':>9}  {'after trim mV':>13}  {'DONE clocks':>11}"
BENCH = "offset"
NO_FIGURE = "no figure printed"
POLL_SECONDS = 5
POLL_LIMIT = 8640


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


def run_log(folder, seed):
    """The log of one sample in a signoff sim folder (spec/offset/CORNER..._sample_SEED/run.log)."""
    matches = sorted((Path(folder) / "spec" / BENCH).glob(f"*_sample_{seed}"))
    if len(matches) != 1:
        raise RunError(f"seed {seed}: {len(matches)} run folders in {Path(folder) / 'spec' / BENCH}")
    return matches[0] / "run.log"


def seeds_in(folder):
    """Seeds that have a run folder, in order."""
    found = []
    for path in (Path(folder) / "spec" / BENCH).glob("*_sample_*"):
        match = re.search(r"_sample_(\d+)$", path.name)
        if match:
            found.append(int(match[1]))
    return sorted(found)


def read_seed(folder, seed):
    """One row: (seed, offset before trim, trim code, offset after trim, DONE clocks)."""
    try:
        run = read_run(run_log(folder, seed).read_text())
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


def finished_line(folder, seed, final):
    """The line of a seed whose run has ended, or None while it may still be running."""
    try:
        return format_row(read_seed(folder, seed))
    except RunError:
        pass
    try:
        log = run_log(folder, seed)
        text = log.read_text()
    except (OSError, RunError):
        log, text = Path(folder) / "spec" / BENCH, ""
    if final or NO_FIGURE in text:
        return f"{seed:>4}  no figures, see {log}"
    return None


def follow(folder, seeds, status, poll_seconds=POLL_SECONDS, poll_limit=POLL_LIMIT, out=sys.stdout):
    """Print each seed's row as its run ends, until the status file of the whole run appears."""
    waiting = list(range(1, seeds + 1))
    for _ in range(poll_limit):
        final = Path(status).exists()
        for seed in list(waiting):
            line = finished_line(folder, seed, final)
            if line is not None:
                print(line, file=out, flush=True)
                waiting.remove(seed)
        if final or not waiting:
            return 0
        time.sleep(poll_seconds)
    print(f"mc_table: stopped after {poll_limit} polls with seeds {waiting} unfinished", file=sys.stderr)
    return 1


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="the --out folder of signoff sim")
    parser.add_argument("seeds", type=int, nargs="?", help="seeds 1 to SEEDS")
    parser.add_argument("--header", action="store_true", help="print the table's header alone")
    parser.add_argument("--follow", metavar="STATUS_FILE",
                        help="print each seed's row as its run ends, until STATUS_FILE exists")
    options = parser.parse_args(argv[1:])
    if options.header:
        print(HEADER)
        return 0
    if options.folder is None or options.seeds is None:
        parser.error("FOLDER and SEEDS are needed")
    if options.follow:
        return follow(options.folder, options.seeds, options.follow)
    try:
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
