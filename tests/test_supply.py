import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import supply  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "supply.py"


class Edges(unittest.TestCase):
    def test_rising_then_falling(self):
        times = [0, 1e-9, 2e-9, 3e-9, 4e-9]
        values = [0, 0, 1.8, 1.8, 0]
        start, found = supply.edges(times, values, 0.9)
        self.assertEqual(start, 0)
        self.assertEqual([level for _, level in found], [1, 0])
        self.assertAlmostEqual(found[0][0], 1.5e-9, delta=1e-15)
        self.assertAlmostEqual(found[1][0], 3.5e-9, delta=1e-15)

    def test_starting_high(self):
        start, found = supply.edges([0, 1e-9, 2e-9], [1.8, 1.8, 0.0], 0.9)
        self.assertEqual(start, 1)
        self.assertEqual(found[0][1], 0)

    def test_interpolation_not_halved(self):
        _, found = supply.edges([0, 4e-9], [0, 1.8], 0.45)
        self.assertAlmostEqual(found[0][0], 1e-9, delta=1e-15)

    def test_pwl_levels(self):
        text = supply.pwl("vx", "x", 0, [(2e-9, 1), (7e-9, 0)], 1.8)
        self.assertIn("1.975000e-09 0", text)
        self.assertIn("2.025000e-09 1.8", text)
        self.assertIn("7.025000e-09 0", text)

    def test_too_short(self):
        with self.assertRaises(supply.BenchError):
            supply.edges([0], [0], 0.9)


class Replay(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "replay.txt"
        path.write_text(text)
        return path

    def test_two_vectors(self):
        rows = [(0, 0, 1.8), (1e-9, 1.8, 1.8), (2e-9, 1.8, 0), (3e-9, 0, 0)]
        path = self.write("".join(f" {t:e} {a:e} {t:e} {b:e}\n" for t, a, b in rows))
        text = supply.replay(path, 1.8)
        self.assertIn("vclkl clkl 0 pwl(", text)
        self.assertIn("vcomp comp 0 pwl(", text)
        clock = text.split("vcomp")[0]
        self.assertIn("5.250000e-10 1.8", clock)

    def test_garbled_fails(self):
        with self.assertRaises(supply.BenchError):
            supply.replay(self.write(" 0 0 0 x\n 1 1 1 1\n"), 1.8)

    def test_wrong_columns_fail(self):
        with self.assertRaises(supply.BenchError):
            supply.replay(self.write(" 0 0 0\n 1 1 1\n"), 1.8)

    def test_missing_fails(self):
        with self.assertRaises(supply.BenchError):
            supply.replay(Path("/nonexistent/replay.txt"), 1.8)


class Command(unittest.TestCase):
    def test_needs_environment(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
