import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "spectrum.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import spectrum  # noqa: E402

COUNT = 64
CYCLES = 31


def record(harmonics):
    """Coherent sine of 0.891 V peak plus harmonics given as {order: dBc}."""
    n = np.arange(COUNT)
    amplitude = 0.891
    samples = amplitude * np.sin(2 * np.pi * CYCLES * n / COUNT + 0.3)
    for order, level in harmonics.items():
        samples += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * CYCLES * n / COUNT + 1.1)
    return samples


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


class AnalyseTest(unittest.TestCase):
    def test_third_harmonic_at_minus_60(self):
        hd3, sndr, sfdr = spectrum.analyse(record({3: -60.0}))
        self.assertAlmostEqual(hd3, -60.0, delta=0.1)
        self.assertAlmostEqual(sndr, 60.0, delta=0.1)
        self.assertAlmostEqual(sfdr, 60.0, delta=0.1)

    def test_pure_sine(self):
        hd3, sndr, sfdr = spectrum.analyse(record({}))
        self.assertLess(hd3, -200.0)
        self.assertGreater(sndr, 200.0)
        self.assertGreater(sfdr, 200.0)

    def test_half_harmonic_is_6_db_lower(self):
        full = spectrum.analyse(record({3: -60.0}))[0]
        half = spectrum.analyse(record({3: -60.0 - 20 * np.log10(2)}))[0]
        self.assertAlmostEqual(full - half, 6.02, delta=0.05)

    def test_other_harmonics_leave_hd3_alone(self):
        hd3, sndr, sfdr = spectrum.analyse(record({3: -70.0, 5: -65.0}))
        self.assertAlmostEqual(hd3, -70.0, delta=0.1)
        self.assertAlmostEqual(sfdr, 65.0, delta=0.1)
        self.assertAlmostEqual(sndr, -10 * np.log10(10 ** -7.0 + 10 ** -6.5), delta=0.1)

    def test_largest_spur_in_both_orders(self):
        self.assertAlmostEqual(spectrum.analyse(record({2: -62.0, 3: -75.0}))[2], 62.0, delta=0.1)
        self.assertAlmostEqual(spectrum.analyse(record({2: -75.0, 3: -62.0}))[2], 62.0, delta=0.1)

    def test_offset_is_ignored(self):
        hd3 = spectrum.analyse(record({3: -60.0}) + 0.9)[0]
        self.assertAlmostEqual(hd3, -60.0, delta=0.1)


class CommandTest(unittest.TestCase):
    def run_script(self, *arguments, directory=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if directory:
            environment["SIGNOFF_DIR"] = directory
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True,
                              text=True, env=environment)

    def write(self, directory, text):
        path = os.path.join(directory, spectrum.HELD_FILE)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_file_written_like_wrdata(self):
        with tempfile.TemporaryDirectory() as directory:
            lines = [f" {k:.8e}  {value:.8e} " for k, value in enumerate(record({3: -60.0}))]
            self.write(directory, "\n".join(lines) + "\n")
            result = self.run_script(directory=directory)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["hd3_dbc"], -60.0, delta=0.1)

    def test_path_argument(self):
        with tempfile.TemporaryDirectory() as directory:
            path = self.write(directory, "\n".join(f"{value:.9f}" for value in record({3: -66.0})))
            result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["hd3_dbc"], -66.0, delta=0.1)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            result = self.run_script(directory=directory)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("hd3_dbc", result.stdout)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            text = "\n".join(f"{k} {value:.6f}" for k, value in enumerate(record({})))
            path = self.write(directory, text.replace("\n20 ", "\n20 x", 1))
            result = self.run_script(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("hd3_dbc", result.stdout)

    def test_short_file_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            path = self.write(directory, "0 0.1\n1 0.2\n")
            result = self.run_script(path)
        self.assertNotEqual(result.returncode, 0)

    def test_no_input_named_fails(self):
        result = self.run_script()
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
