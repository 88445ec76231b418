import contextlib
import io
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


def write_log(folder, seed, text):
    run = Path(folder) / "spec" / "offset" / f"tt_untrimmed_loop_1_sample_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text(text)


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
            write_log(folder, seed, run_log(before, 30 + seed, after))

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
            write_log(folder, 1, run_log(1.0, 32, 0.2).replace("vos_signed_mv = 0.2", "vos_signed_mv = failed"))
            with self.assertRaises(mc_table.RunError):
                mc_table.read_seed(folder, 1)

    def test_script_without_folder_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_run_without_untrimmed_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, 1, "done_clocks = 54\ntrim_code = 32\nvos_signed_mv = 0.2\n")
            with self.assertRaises(mc_table.RunError):
                mc_table.read_seed(folder, 1)

    def test_two_folders_for_one_seed_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [(1.0, 0.1)])
            other = Path(folder) / "spec" / "offset" / "ss_cold_untrimmed_loop_1_sample_1"
            other.mkdir()
            (other / "run.log").write_text(run_log(2.0, 30, 0.3))
            with self.assertRaises(mc_table.RunError):
                mc_table.read_seed(folder, 1)

    def test_seeds_in_numeric_order(self):
        with tempfile.TemporaryDirectory() as folder:
            for seed in (10, 2, 1):
                write_log(folder, seed, run_log(1.0, 32, 0.1))
            self.assertEqual(mc_table.seeds_in(folder), [1, 2, 10])

    def follow(self, folder, seeds, status, poll_limit=3):
        out = io.StringIO()
        with contextlib.redirect_stderr(io.StringIO()):
            code = mc_table.follow(folder, seeds, status, poll_seconds=0, poll_limit=poll_limit, out=out)
        return code, out.getvalue().splitlines()

    def test_follow_prints_finished_seeds_and_misses_at_the_end(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [(6.0, 0.4)])
            write_log(folder, 3, "offset bench: a loop fell out of step, no figure printed\n")
            status = Path(folder) / "status"
            code, lines = self.follow(folder, 3, status)
            self.assertEqual(code, 1)
            self.assertEqual(lines[0].split()[:4], ["1", "6.00", "31", "0.400"])
            self.assertIn("3  no figures", lines[1])
            self.assertEqual(len(lines), 2)

            status.write_text("0\n")
            code, lines = self.follow(folder, 3, status)
            self.assertEqual(code, 0)
            self.assertIn("2  no figures", lines[1])

    def test_follow_stops_when_every_seed_is_done(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [(6.0, 0.4), (-30.0, -2.5)])
            code, lines = self.follow(folder, 2, Path(folder) / "status", poll_limit=1)
            self.assertEqual(code, 0)
            self.assertEqual(lines[1].split()[:4], ["2", "-30.00", "32", "-2.500"])
            self.assertTrue(lines[1].endswith("above 2 mV"))

    def test_script_prints_table(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, [(6.0, 0.4), (-30.0, -2.5)])
            done = subprocess.run([sys.executable, str(SCRIPT), folder, "2"], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stdout.splitlines()[2].split()[:4], ["2", "-30.00", "32", "-2.500"])
            self.assertIn("1 of 2 within 2 mV", done.stdout)


if __name__ == "__main__":
    unittest.main()
