#!/usr/bin/env python3
"""Input-referred memory of the comparator after a full-scale decision, from the decision bench's log."""

import os
import re
import sys
from pathlib import Path

# Latch edges of the decision bench and what precedes each
AFTER_NEGATIVE_FULL_SCALE = 2  # +1 mV
SMALL_NEGATIVE = 3  # -0.9 mV after a small decision
SMALL_POSITIVE = 4  # +1 mV after a small decision
AFTER_POSITIVE_FULL_SCALE = 6  # -0.9 mV
EDGES = (AFTER_NEGATIVE_FULL_SCALE, SMALL_NEGATIVE, SMALL_POSITIVE, AFTER_POSITIVE_FULL_SCALE)

# The two small decisions must straddle zero by more than this to give a gain
LEAST_SPAN_MV = 0.5

LINE = re.compile(r"^memory sample: edge (\d+) output_mv (\S+) plates_mv (\S+)\s*$")


class DecisionMemoryError(Exception):
    pass


def read_samples(text):
    """{edge: (preamplifier output in mV, plate difference in mV)} from the bench's sample lines."""
    samples = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        edge = int(match.group(1))
        try:
            values = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise DecisionMemoryError(f"unreadable sample in '{line.strip()}'") from None
        if any(value != value or abs(value) == float("inf") for value in values):
            raise DecisionMemoryError(f"edge {edge} sample is not a number")
        if edge in samples:
            raise DecisionMemoryError(f"edge {edge} sampled twice")
        samples[edge] = values
    missing = [edge for edge in EDGES if edge not in samples]
    if missing:
        raise DecisionMemoryError(f"no sample at edges {missing}")
    return samples


def memory(samples):
    """(gain, memory after the negative full scale, after the positive one), memories in mV at the input.

    Each output is referred to its own plates (output over gain, less the plate voltage), and
    the memory is the paired decisions' difference in that, after the full-scale one less after
    the small one.
    """
    out_low, vin_low = samples[SMALL_NEGATIVE]
    out_high, vin_high = samples[SMALL_POSITIVE]
    if vin_high - vin_low < LEAST_SPAN_MV:
        raise DecisionMemoryError(f"small decisions at {vin_low} and {vin_high} mV do not straddle zero")
    gain = (out_high - out_low) / (vin_high - vin_low)
    if gain <= 0:
        raise DecisionMemoryError(f"preamplifier gain {gain:.3f} is not positive")

    def referred(edge):
        output, plates = samples[edge]
        return output / gain - plates

    after_negative = referred(AFTER_NEGATIVE_FULL_SCALE) - referred(SMALL_POSITIVE)
    after_positive = referred(AFTER_POSITIVE_FULL_SCALE) - referred(SMALL_NEGATIVE)
    return gain, after_negative, after_positive


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("usage: decision_memory.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        gain, after_negative, after_positive = memory(read_samples(path.read_text()))
    except (OSError, DecisionMemoryError) as problem:
        print(f"decision_memory: {path}: {problem}", file=sys.stderr)
        return 1
    print(f"preamp_gain = {gain:.4f}")
    print(f"memory_after_negative_mv = {after_negative:.4f}")
    print(f"memory_after_positive_mv = {after_positive:.4f}")
    print(f"memory_mv = {max(abs(after_negative), abs(after_positive)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
