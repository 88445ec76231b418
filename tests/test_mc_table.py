import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mc_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "mc_table.py"


def run_log(residual, code, clocks=54):
    return f"tdone = 5.9e-07\ndone_clocks = {clocks}\ntrim_code = {code}\nvos_signed_mv = {residual}\nvos_mv = {abs(residual)}\n"


class McTable(unittest.TestCase):
    def test_untrimmed_from_code(self):
        self.assertAlmostEqual(mc_table.untrimmed(0.2, 41, 1.5), 0.2 + 9.5 * 1.5)
        self.assertAlmostEqual(mc_table.untrimmed(-0.3, 20, 1.5), -0.3 - 11.5 * 1.5)

    def test_reads_last_value(self):
        run = mc_table.read_run(run_log(0.5, 33) + "vos_signed_mv = -0.25\n")
        self.assertEqual(run["vos_signed_mv"], -0.25)
        self.assertEqual(run["trim_code"], 33)

    def write(self, folder, residuals):
        for seed, residual in enumerate(residuals, 1):
            (Path(folder) / f"offset_{seed}.log").write_text(run_log(residual, 30 + seed))

    def test_worst_in_either_order(self):
        for residuals in ([0.4, -1.7, 0.9], [0.9, 0.4, -1.7][::-1]):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, residuals)
                _, worst = mc_table.table(folder, 3, 1.5)
                self.assertEqual(worst[3], -1.7)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [0.1, 0.2])
            done = subprocess.run([sys.executable, str(SCRIPT), folder, "3"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "offset_1.log").write_text("vos_signed_mv = failed\ntrim_code = 32\ndone_clocks = 54\n")
            with self.assertRaises(mc_table.RunError):
                mc_table.table(folder, 1, 1.5)

    def test_script_prints_table(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [0.4, -2.5])
            done = subprocess.run([sys.executable, str(SCRIPT), folder, "2"], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("1 of 2 within 2 mV", done.stdout)


if __name__ == "__main__":
    unittest.main()
