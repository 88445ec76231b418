#!/usr/bin/env python3
"""Third harmonic, SNDR and SFDR of a coherently sampled sine."""

import os
import sys

import numpy as np

HELD_FILE = "tracking_held.txt"
FLOOR = 1e-30


class SpectrumError(Exception):
    pass


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error}") from error

    values = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            # A single line of vector names may head the file
            if number == 1 and not values:
                continue
            raise SpectrumError(f"{path}:{number}: not a number: {line.strip()}")
        values.append(row[-1])

    samples = np.array(values)
    if len(samples) < 8:
        raise SpectrumError(f"{path}: {len(samples)} samples, need at least 8")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError(f"{path}: samples are not all finite")
    return samples


def analyse(samples):
    """Return hd3_dbc, sndr_db and sfdr_db of a coherent record (no window)."""
    count = len(samples)
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        # The Nyquist bin holds its whole power once, the others half of it
        power[-1] /= 2.0

    fundamental = int(np.argmax(power[1:])) + 1
    signal = power[fundamental]
    if signal <= 0.0:
        raise SpectrumError("no signal in the record")

    third = (3 * fundamental) % count
    if third > count // 2:
        third = count - third
    others = power.copy()
    others[fundamental] = 0.0

    hd3 = power[third] if third not in (0, fundamental) else 0.0
    hd3_dbc = 10.0 * np.log10(max(hd3, FLOOR * signal) / signal)
    sndr_db = 10.0 * np.log10(signal / max(np.sum(others), FLOOR * signal))
    sfdr_db = 10.0 * np.log10(signal / max(np.max(others), FLOOR * signal))
    return hd3_dbc, sndr_db, sfdr_db


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], HELD_FILE)
    else:
        print("usage: spectrum.py HELD_SAMPLES_FILE (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        hd3_dbc, sndr_db, sfdr_db = analyse(read_samples(path))
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"hd3_dbc = {hd3_dbc:.2f}")
    print(f"sndr_db = {sndr_db:.2f}")
    print(f"sfdr_db = {sfdr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
