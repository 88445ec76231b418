#!/usr/bin/env python3
"""Phase margin and crossover of a loop from a double-injection probe table."""

import os
import sys

import numpy as np

PROBE_FILE = "loop_probe.txt"
COLUMNS = 7


class LoopError(Exception):
    pass


def read_probe(path):
    """Frequency, return and gate voltages of the voltage run, probe current of the current run."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            # wrdata heads the table with the vector names
            if number == 1 and not rows:
                continue
            raise LoopError(f"{path}:{number}: not a number: {line.strip()}")
        if len(row) != COLUMNS:
            raise LoopError(f"{path}:{number}: {len(row)} columns, expected {COLUMNS}")
        rows.append(row)

    table = np.array(rows)
    if len(table) < 2:
        raise LoopError(f"{path}: {len(table)} frequencies, need at least 2")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: values are not all finite")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies are not positive and rising")
    return_voltage = table[:, 1] + 1j * table[:, 2]
    gate_voltage = table[:, 3] + 1j * table[:, 4]
    probe_current = table[:, 5] + 1j * table[:, 6]
    return frequency, return_voltage, gate_voltage, probe_current


def loop_gain(return_voltage, gate_voltage, probe_current):
    """Loop gain by Tian's double injection, positive for negative feedback.

    The 0 V source runs from the return node to the gate node (its + end on the gate), the
    1 A source injects into the return node, and the probe current is ngspice's branch
    current of the 0 V source in the current run.
    """
    if np.any(gate_voltage == 0) or np.any(probe_current == 0):
        raise LoopError("the probe saw no signal on the gate side")
    voltage_ratio = -return_voltage / gate_voltage
    gate_current = -probe_current
    current_ratio = (1.0 - gate_current) / gate_current
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees, for a single crossing from above."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero at some frequency")
    level = np.log10(magnitude)
    above = level >= 0.0
    if not above[0]:
        raise LoopError(f"loop gain {magnitude[0]:.3g} is under unity at the first frequency")
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        raise LoopError("the loop gain never crosses unity")
    if len(changes) > 1:
        crossings = ", ".join(f"{frequency[index]:.3g}" for index in changes)
        raise LoopError(f"the loop gain crosses unity {len(changes)} times, near {crossings} Hz")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90.0:
        raise LoopError(f"phase {phase[0]:.1f} degrees at the first frequency: no negative feedback there")

    index = changes[0]
    share = level[index] / (level[index] - level[index + 1])
    low, high = np.log10(frequency[index]), np.log10(frequency[index + 1])
    crossover = 10 ** (low + share * (high - low))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return crossover, 180.0 + crossing_phase, 20.0 * level[0]


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], PROBE_FILE)
    else:
        print("usage: loop_gain.py PROBE_TABLE (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        frequency, *probe = read_probe(path)
        crossover, phase_margin, low_gain = margin(frequency, loop_gain(*probe))
    except LoopError as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    print(f"loop_gain_db = {low_gain:.2f}")
    print(f"crossover_hz = {crossover:.5g}")
    print(f"phase_margin_deg = {phase_margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
