import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mc_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "mc_table.py"


def run_log(before, code, after, clocks=54):
    return (f"tdone = 1.75e-06\ndone_clocks = {clocks}\ntrim_code = {code}\n"
            f"vos_signed_mv = {after}\nvos_mv = {abs(after)}\nvos_untrimmed_mv = {before}\n")


class McTable(unittest.TestCase):
    def test_reads_measured_figures(self):
        run = mc_table.read_run(run_log(-14.25, 40, 0.8))
        self.assertEqual(run["vos_untrimmed_mv"], -14.25)
        self.assertEqual(run["vos_signed_mv"], 0.8)
        self.assertEqual(run["trim_code"], 40)

    def test_reads_last_value(self):
        run = mc_table.read_run(run_log(3.0, 33, 0.5) + "vos_signed_mv = -0.25\n")
        self.assertEqual(run["vos_signed_mv"], -0.25)

    def write(self, folder, rows):
        for seed, (before, after) in enumerate(rows, 1):
            (Path(folder) / f"offset_{seed}.log").write_text(run_log(before, 30 + seed, after))

    def test_worst_in_either_order(self):
        for rows in ([(5.0, 0.4), (-9.0, -1.7), (2.0, 0.9)], [(2.0, 0.9), (-9.0, -1.7), (5.0, 0.4)]):
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, rows)
                table = [mc_table.read_seed(folder, seed) for seed in (1, 2, 3)]
                self.assertIn("worst after trim 1.700 mV at seed 2", mc_table.summary(table)[2])

    def test_spread_and_codes(self):
        rows = [(1, 2.0, 35, 0.1, 54), (2, -2.0, 28, -0.2, 54)]
        lines = mc_table.summary(rows)
        self.assertIn("mean 0.00 mV, sigma 2.83 mV, from -2.00 to 2.00 mV", lines[0])
        self.assertEqual(lines[1], "trim codes from 28 to 35")

    def test_miss_is_listed(self):
        rows = [(1, 2.0, 35, 0.1, 54), (2, -20.0, 20, -2.5, 54)]
        lines = mc_table.summary(rows)
        self.assertIn("1 of 2 within 2 mV", lines[2])
        self.assertEqual(lines[3], "seeds above 2 mV after trim: 2")
        self.assertTrue(mc_table.format_row(rows[1]).endswith("above 2 mV"))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [(1.0, 0.1), (2.0, 0.2)])
            done = subprocess.run([sys.executable, str(SCRIPT), folder, "3"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "offset_1.log").write_text(run_log(1.0, 32, 0.2).replace("vos_signed_mv = 0.2", "vos_signed_mv = failed"))
            with self.assertRaises(mc_table.RunError):
                mc_table.read_seed(folder, 1)

    def test_script_without_folder_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_run_without_untrimmed_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "offset_1.log").write_text("done_clocks = 54\ntrim_code = 32\nvos_signed_mv = 0.2\n")
            with self.assertRaises(mc_table.RunError):
                mc_table.read_seed(folder, 1)

    def test_script_prints_row_and_table(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [(6.0, 0.4), (-30.0, -2.5)])
            done = subprocess.run([sys.executable, str(SCRIPT), folder, "2", "--row"], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stdout.split()[:4], ["2", "-30.00", "32", "-2.500"])
            done = subprocess.run([sys.executable, str(SCRIPT), folder, "2"], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("1 of 2 within 2 mV", done.stdout)


if __name__ == "__main__":
    unittest.main()
