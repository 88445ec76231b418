#!/usr/bin/env python3
"""Table of the offset bench over a fixed-seed mismatch set (make mc)."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("vos_signed_mv", "trim_code", "done_clocks")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


def read_run(text):
    """The figures of one offset run, each from its last 'name = number' line."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
        if not values:
            raise RunError(f"no {name}")
        found[name] = float(values[-1])
    return found


def untrimmed(residual_mv, code, step_mv):
    """Offset before trim: the residual plus the correction of the code reached.

    Code c corrects (c - 31.5) steps once CAL is low, since the six groups steer
    63 units between the two outputs.
    """
    return residual_mv + (code - 31.5) * step_mv


def table(folder, seeds, step_mv):
    rows, worst = [], None
    for seed in range(1, seeds + 1):
        path = Path(folder) / f"offset_{seed}.log"
        try:
            run = read_run(path.read_text())
        except (OSError, RunError) as problem:
            raise RunError(f"seed {seed}: {problem}") from None
        residual, code = run["vos_signed_mv"], int(run["trim_code"])
        rows.append((seed, untrimmed(residual, code, step_mv), code, residual, int(run["done_clocks"])))
        if worst is None or abs(residual) > abs(worst[3]):
            worst = rows[-1]
    return rows, worst


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("seeds", type=int)
    parser.add_argument("--step-mv", type=float, default=1.77, help="trim step at the corner, 1.77 mV at tt")
    options = parser.parse_args(argv[1:])
    try:
        rows, worst = table(options.folder, options.seeds, options.step_mv)
    except RunError as problem:
        print(f"mc_table: {problem}", file=sys.stderr)
        return 1
    print(f"{'seed':>4}  {'untrimmed mV (est.)':>19}  {'trim code':>9}  {'trimmed mV':>10}  {'DONE clocks':>11}")
    for seed, before, code, after, clocks in rows:
        print(f"{seed:>4}  {before:>19.2f}  {code:>9}  {after:>10.3f}  {clocks:>11}")
    print(f"worst trimmed offset {abs(worst[3]):.3f} mV at seed {worst[0]}; "
          f"{sum(abs(row[3]) <= 2.0 for row in rows)} of {len(rows)} within 2 mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
