import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


class Values(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "values.csv"
        path.write_text(text)
        return path

    def test_rows_by_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "row,where,value,unit,netlist\n"
                                      "offset_trimmed,tt/1,0.4,mV,configured\n"
                                      "offset_trimmed,ss_cold/2,-1.5,mV,configured\n"
                                      "sndr,ff_hot,57.5,dB,configured\n")
            rows = datasheet.read_values(path)
        self.assertEqual(rows["offset_trimmed"], [("tt", 0.4), ("ss_cold", -1.5)])
        self.assertEqual(rows["sndr"], [("ff_hot", 57.5)])

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "row,where,value,unit,netlist\nsndr,tt,fifty,dB,configured\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(path)

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(Path("/nonexistent/values.csv"))

    def test_empty_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "row,where,value,unit,netlist\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(path)

    def test_records_keep_the_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "row,where,value,unit,netlist\n"
                                      "offset_trimmed,tt sample 1,0.4,mV,schematic\n"
                                      "offset_trimmed,ss_cold sample 2,1.5,mV,schematic\n")
            rows = datasheet.read_records(path)
        self.assertEqual(rows["offset_trimmed"], [("tt sample 1", 0.4), ("ss_cold sample 2", 1.5)])


class TrimmedOffset(unittest.TestCase):
    def test_largest_named_and_doubled_in_either_order(self):
        records = [("tt sample 1", 0.41), ("ff_hot sample 5", 1.09), ("ss_cold sample 2", 0.74)]
        for order in (records, records[::-1]):
            text = datasheet.trimmed_offset(order)
            self.assertIn("3 samples of the offset bench, over 3 corners", text)
            self.assertIn("every trimmed offset was within 2 mV, the largest 1.09 mV at ff_hot sample 5", text)
            self.assertIn("within 2.18 mV.", text)

    def test_a_sample_over_the_limit_is_told(self):
        text = datasheet.trimmed_offset([("tt sample 1", 0.5), ("ss_cold sample 5", 3.3), ("ss_cold sample 6", 0.2)])
        self.assertIn("2 trimmed to within 2 mV, and ss_cold sample 5 was left at 3.30 mV", text)
        self.assertNotIn("every", text)
        self.assertIn("within 6.60 mV.", text)

    def test_no_sample_fails(self):
        for records in (None, []):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.trimmed_offset(records)


class Spread(unittest.TestCase):
    def test_typical_is_worst_magnitude_at_tt_in_either_order(self):
        for values in ([("tt", 0.3), ("tt", -1.2), ("ss_cold", 1.9)], [("ss_cold", 1.9), ("tt", -1.2), ("tt", 0.3)]):
            self.assertEqual(datasheet.spread(values), (-1.2, -1.2, 1.9))

    def test_no_typical_corner(self):
        self.assertEqual(datasheet.spread([("ss_cold", 2.0), ("ff_hot", 1.0)]), (1.0, None, 2.0))


class Tables(unittest.TestCase):
    def test_reads_two_columns_after_names(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim.txt"
            path.write_text("code trip_mv\n0 -44.1\n63 43.0\n")
            self.assertEqual(datasheet.read_table(path), [[0.0, -44.1], [63.0, 43.0]])

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim.txt"
            path.write_text("code trip_mv\n0 -44.1\n1 n/a\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_table(path)

    def test_short_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trim.txt"
            path.write_text("0 -44.1\n1\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_table(path)


class Report(unittest.TestCase):
    def test_missing_report_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError) as caught:
                datasheet.read_report(folder)
            self.assertIn("make test", str(caught.exception))

    def test_report_without_verdict_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "report.json").write_text(json.dumps({"figures": {}}))
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_report(folder)

    def test_figure_takes_last_value(self):
        self.assertEqual(datasheet.figure("fit_gain = 1.02\nfit_gain = 1.031\n", "fit_gain"), 1.031)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.figure("fit_gain = nan\n", "fit_gain")


class MonteCarlo(unittest.TestCase):
    def write(self, folder, seed, text):
        run = Path(folder) / "spec" / "offset" / f"tt_untrimmed_loop_1_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)

    def log(self, before, code, after):
        return (f"done_clocks = 54\ntrim_code = {code}\nvos_signed_mv = {after}\n"
                f"vos_untrimmed_mv = {before}\n")

    def test_rows_of_make_mc_in_seed_order(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 10, self.log(-7.5, 36, 0.31))
            self.write(folder, 2, self.log(4.25, 29, -0.12))
            rows = datasheet.read_mc(folder)
        self.assertEqual(rows, [(2, 4.25, 29, -0.12, 54), (10, -7.5, 36, 0.31, 54)])

    def test_no_run_gives_none(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "offset_1.log").write_text(self.log(1.0, 32, 0.1))
            self.assertIsNone(datasheet.read_mc(folder))

    def test_run_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, 1, self.log(1.0, 32, 0.1))
            self.write(folder, 2, "offset bench: a loop fell out of step with DVALID, no figure printed\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_mc(folder)


if __name__ == "__main__":
    unittest.main()
