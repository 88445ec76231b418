import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import codefit  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "codefit.py"
LSB = codefit.LSB_V


def log(inputs, codes):
    lines = [f"vin_{n} = {v:.6e}" for n, v in enumerate(inputs, 1)]
    lines += [f"code_{n} = {c}" for n, c in enumerate(codes, 1)]
    return "\n".join(lines) + "\n"


class CodeFit(unittest.TestCase):
    inputs = [0.0371, -0.0529, 0.912, -0.893, 0.4517, -0.2873, 0.6631, -0.6122]

    def ideal(self, gain=1.0, shift=0.0):
        return [int(512 + shift + gain * v / LSB // 1) for v in self.inputs]

    def test_ideal_converter(self):
        gain, offset, error = codefit.fit(self.inputs, self.ideal())
        self.assertAlmostEqual(gain, 1.0, delta=0.005)
        self.assertLess(error, 1.0)

    def test_one_code_off(self):
        codes = self.ideal()
        codes[0] += 3
        _, _, error = codefit.fit(self.inputs, codes)
        self.assertGreater(error, 2.0)
        self.assertLess(error, 3.0)

    def test_gain_error_absorbed(self):
        gain, _, error = codefit.fit(self.inputs, self.ideal(gain=1.04))
        self.assertAlmostEqual(gain, 1.04, delta=0.005)
        self.assertLess(error, 1.0)

    def test_half_gain_is_held_to_guard(self):
        gain, _, error = codefit.fit(self.inputs, self.ideal(gain=0.5))
        self.assertEqual(gain, codefit.GAIN_LOW)
        self.assertGreater(error, 50)

    def test_inverted_converter_fails(self):
        gain, _, error = codefit.fit(self.inputs, self.ideal(gain=-1.0))
        self.assertEqual(gain, codefit.GAIN_LOW)
        self.assertGreater(error, 400)

    def test_dead_converter_fails(self):
        gain, _, error = codefit.fit(self.inputs, [512] * len(self.inputs))
        self.assertEqual(gain, codefit.GAIN_LOW)
        self.assertGreater(error, 300)

    def test_worst_found_in_either_order(self):
        codes = self.ideal()
        first = list(codes)
        first[1] += 4
        first[5] -= 2
        last = list(codes)
        last[1] -= 2
        last[5] += 4
        self.assertAlmostEqual(codefit.fit(self.inputs, first)[2], codefit.fit(self.inputs, last)[2], delta=0.6)
        self.assertGreater(codefit.fit(self.inputs, first)[2], 3.0)

    def test_offset_reported(self):
        gain, offset, _ = codefit.fit(self.inputs, self.ideal(shift=7))
        self.assertAlmostEqual(offset - 512, 6.5, delta=0.6)

    def figures(self, text):
        done = self.run_script(text)
        self.assertEqual(done.returncode, 0, done.stderr)
        return {name: float(value) for name, value in
                (line.split(" = ") for line in done.stdout.splitlines())}

    def test_ideal_offset_error_is_zero(self):
        figures = self.figures(log(self.inputs, self.ideal()))
        self.assertAlmostEqual(figures["fit_offset_codes"], -0.5, delta=0.25)
        self.assertLess(figures["fit_offset_error_codes"], 0.25)

    def test_offset_error_sign_and_size(self):
        high = self.figures(log(self.inputs, self.ideal(shift=2)))
        low = self.figures(log(self.inputs, self.ideal(shift=-2)))
        self.assertAlmostEqual(high["fit_offset_signed_codes"], 2.0, delta=0.25)
        self.assertAlmostEqual(low["fit_offset_signed_codes"], -2.0, delta=0.25)
        self.assertAlmostEqual(high["fit_offset_error_codes"], 2.0, delta=0.25)
        self.assertAlmostEqual(low["fit_offset_error_codes"], 2.0, delta=0.25)

    def test_offset_error_garbled_input_fails(self):
        text = log(self.inputs, self.ideal(shift=2)).replace("vin_4 = ", "vin_4 = x")
        done = self.run_script(text)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("fit_offset_error_codes", done.stdout)

    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(text)
            return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)

    def test_script_prints_figure(self):
        done = self.run_script("noise\n" + log(self.inputs, self.ideal()))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"max_error_lsb = 0\.\d+")

    def test_missing_code_fails(self):
        text = log(self.inputs, self.ideal()).replace("code_3 = ", "codex_3 = ")
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_garbled_value_fails(self):
        text = log(self.inputs, self.ideal()).replace("code_2 = ", "code_2 = nan")
        self.assertNotEqual(self.run_script(text).returncode, 0)

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT), "/nonexistent/run.log"], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_empty_log_fails(self):
        self.assertNotEqual(self.run_script("").returncode, 0)

    def test_code_out_of_range_fails(self):
        codes = self.ideal()
        codes[2] = 1024
        with self.assertRaises(codefit.FitError):
            codefit.read_points(log(self.inputs, codes))


if __name__ == "__main__":
    unittest.main()
