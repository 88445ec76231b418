import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "loop_gain.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import loop_gain  # noqa: E402

FREQUENCY = np.logspace(0, 9, 9 * 40 + 1)


def two_pole(frequency, dc_gain=100.0, first_pole=1e4, second_pole=2e6):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def probe_table(frequency, gain):
    """What the probe reads around a transconductor whose return ratio is gain.

    The return node has admittance return_admittance and the gate node gate_admittance, both
    loading the loop, so the voltage ratio alone is not the loop gain.
    """
    s = 2j * np.pi * frequency
    return_admittance = 2e-6 + s * 1e-12
    gate_admittance = 1e-7 + s * 5e-12
    rows = []
    for index, point in enumerate(frequency):
        transconductance = gain[index] * (return_admittance[index] + gate_admittance[index])
        # unknowns: return voltage, gate voltage, current from the return node to the gate node
        matrix = np.array([
            [return_admittance[index], transconductance, 1.0],
            [0.0, gate_admittance[index], -1.0],
            [-1.0, 1.0, 0.0],
        ], dtype=complex)
        voltage_run = np.linalg.solve(matrix, np.array([0, 0, 1], dtype=complex))
        current_run = np.linalg.solve(matrix, np.array([1, 0, 0], dtype=complex))
        branch = -current_run[2]  # ngspice's branch current flows from the + end, the gate
        rows.append([point, voltage_run[0].real, voltage_run[0].imag, voltage_run[1].real,
                     voltage_run[1].imag, branch.real, branch.imag])
    return rows


def write_table(folder, rows, header=True):
    path = os.path.join(folder, "loop_probe.txt")
    with open(path, "w") as handle:
        if header:
            handle.write(" frequency return_real return_imag gate_real gate_imag probe_real probe_imag\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run_script(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


class LoopGainTest(unittest.TestCase):
    def test_two_pole_loop(self):
        # |T| = 1 solved by bisection on the exact expression
        low, high = 1e4, 1e8
        for _ in range(200):
            middle = np.sqrt(low * high)
            low, high = (middle, high) if abs(two_pole(np.array([middle]))[0]) > 1 else (low, middle)
        crossover = low
        expected_margin = 180 - np.degrees(np.arctan(crossover / 1e4) + np.arctan(crossover / 2e6))

        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, probe_table(FREQUENCY, two_pole(FREQUENCY)))
            done = run_script(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        values = figures(done.stdout)
        self.assertAlmostEqual(values["crossover_hz"] / crossover, 1.0, delta=0.01)
        self.assertAlmostEqual(values["phase_margin_deg"], expected_margin, delta=0.3)
        self.assertAlmostEqual(values["loop_gain_db"], 40.0, delta=0.05)

    def test_ratio_alone_is_not_the_loop_gain(self):
        rows = np.array(probe_table(FREQUENCY, two_pole(FREQUENCY)))
        return_voltage = rows[:, 1] + 1j * rows[:, 2]
        gate_voltage = rows[:, 3] + 1j * rows[:, 4]
        current = rows[:, 5] + 1j * rows[:, 6]
        gain = loop_gain.loop_gain(return_voltage, gate_voltage, current)
        np.testing.assert_allclose(gain, two_pole(FREQUENCY), rtol=1e-6)
        self.assertGreater(np.max(np.abs(-return_voltage / gate_voltage / two_pole(FREQUENCY) - 1)), 0.5)
        swapped = loop_gain.loop_gain(return_voltage, gate_voltage, -current)
        self.assertGreater(np.max(np.abs(swapped / two_pole(FREQUENCY) - 1)), 0.5)

    def test_two_crossings_fail(self):
        # A resonance at 50 MHz lifts the gain back over unity above the first crossing
        s = 2j * np.pi * FREQUENCY / (2 * np.pi * 5e7)
        gain = two_pole(FREQUENCY) + 0.04 / (1 + 0.01 * s + s ** 2)
        with self.assertRaisesRegex(loop_gain.LoopError, "crosses unity 3 times"):
            loop_gain.margin(FREQUENCY, gain)

    def test_no_crossing_fails(self):
        with self.assertRaisesRegex(loop_gain.LoopError, "never crosses"):
            loop_gain.margin(FREQUENCY, two_pole(FREQUENCY, second_pole=1e12) + 2.0)
        with self.assertRaisesRegex(loop_gain.LoopError, "under unity"):
            loop_gain.margin(FREQUENCY, two_pole(FREQUENCY, dc_gain=0.5))

    def test_positive_feedback_fails(self):
        with self.assertRaisesRegex(loop_gain.LoopError, "no negative feedback"):
            loop_gain.margin(FREQUENCY, -two_pole(FREQUENCY))

    def test_garbled_table_fails_without_figures(self):
        rows = probe_table(FREQUENCY[:50], two_pole(FREQUENCY[:50]))
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, rows)
            with open(path, "a") as handle:
                handle.write("1e9 nan\n")
            done = run_script(path)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(done.stdout, "")

            with open(path, "w") as handle:
                handle.write("frequency return_real\n1 2 3\n")
            self.assertNotEqual(run_script(path).returncode, 0)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run_script(os.path.join(folder, "loop_probe.txt"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
