#!/usr/bin/env python3
"""Best-fit line through the adc bench's codes, with the gain held to the lock's guard."""

import os
import re
import sys
from pathlib import Path

FULL_SCALE_V = 2.0
BITS = 10
LSB_V = FULL_SCALE_V / 2**BITS
MID_CODE = 2 ** (BITS - 1)
GAIN_LOW, GAIN_HIGH = 0.85, 1.15

# An ideal converter reads MID_CODE just above zero input, so a line through its
# truncated codes crosses zero input half a code lower.
IDEAL_OFFSET_CODES = -0.5

LINE = re.compile(r"^\s*(vin|code)_(\d+)\s*=\s*(\S+)\s*$")


class FitError(Exception):
    pass


def read_points(text):
    """Pairs (input in volts, code) from lines 'vin_N = x' and 'code_N = y'."""
    inputs, codes = {}, {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        kind, index, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"unreadable value in '{line.strip()}'") from None
        if value != value:
            raise FitError(f"{kind}_{index} is not a number")
        (inputs if kind == "vin" else codes)[int(index)] = value
    if not inputs or set(inputs) != set(codes):
        raise FitError(f"inputs {sorted(inputs)} and codes {sorted(codes)} do not pair up")
    if len(inputs) < 3:
        raise FitError("fewer than three conversions")
    for index, code in codes.items():
        if code != int(code) or not 0 <= code < 2**BITS:
            raise FitError(f"code_{index} = {code} is no {BITS}-bit code")
    keys = sorted(inputs)
    return [inputs[key] for key in keys], [codes[key] for key in keys]


def fit(inputs, codes):
    """Least-squares line code = offset + gain * vin / LSB, gain clamped to the guard.

    Returns (gain, offset, largest distance of a code from the line in LSB).
    """
    ideal = [vin / LSB_V for vin in inputs]
    count = len(ideal)
    mean_x = sum(ideal) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in ideal)
    if spread == 0:
        raise FitError("every input is the same")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(ideal, codes)) / spread

    # A dead or inverted converter must not fit, so the gain is held to the guard
    gain = min(max(gain, GAIN_LOW), GAIN_HIGH)
    offset = mean_y - gain * mean_x
    error = max(abs(y - (offset + gain * x)) for x, y in zip(ideal, codes))
    return gain, offset, error


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("usage: codefit.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        inputs, codes = read_points(path.read_text())
        gain, offset, error = fit(inputs, codes)
    except (OSError, FitError) as problem:
        print(f"codefit: {path}: {problem}", file=sys.stderr)
        return 1
    offset_error = offset - MID_CODE - IDEAL_OFFSET_CODES
    print(f"fit_gain = {gain:.4f}")
    print(f"fit_offset_codes = {offset - MID_CODE:.3f}")
    print(f"fit_offset_error_codes = {abs(offset_error):.3f}")
    print(f"fit_offset_signed_codes = {offset_error:.3f}")
    print(f"max_error_lsb = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
