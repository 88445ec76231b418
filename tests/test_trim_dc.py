import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_dc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "trim_dc.py"

EXTRACTED = """* comparator, extracted
.subckt comparator INP INN COMP LCLK SAMPLE CAL T5 T4 T3 T2 T1 T0 NBIAS NTRIM VCASC VDD VSS
X0 outn INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.4 as=0.6 ps=4.8 w=2.13 l=0.35
X13 xtrim_xgroup4_s VCASC xtrim_xgroup4_units VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.5
X7 VSS NTRIM xtrim_xgroup5_units VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=16
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=16
X156 xtrim_xgroup5_s VCASC
+ xtrim_xgroup5_units VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.5
Cw126 VCASC VSS 2.67e-15
.ends comparator
.subckt bias IBIAS NBIAS NTRIM VCASC VDD VSS
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xcascode_diode VCASC VCASC foot VSS sky130_fd_pr__nfet_01v8 W=0.42 L=9
.ends bias
"""

HIERARCHICAL = """.subckt trimdac_cascode D VCASC S VSS
xcascode D VCASC S VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5
.ends trimdac_cascode
.subckt trimdac_unit D NTRIM VSS
xsink D NTRIM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
.ends trimdac_unit
.subckt trimdac OUTP OUTN NTRIM VCASC VSS
xcascode s VCASC units VSS trimdac_cascode
xunits units NTRIM VSS trimdac_unit
.ends trimdac
.subckt comparator INP INN COMP LCLK SAMPLE CAL T5 T4 T3 T2 T1 T0 NBIAS NTRIM VCASC VDD VSS
xtrim outp outn NTRIM VCASC VSS trimdac
.ends comparator
"""

INSTANCE = ["inp", "inn", "comp", "lclk", "sample", "cal", "t5", "t4", "t3", "t2", "t1", "t0",
            "nbias", "ntrim", "vcasc", "vdd", "0"]


def sweep_text(inputs, columns):
    """wrdata text: each vector beside its own copy of the scale."""
    return "".join(" ".join(f"{x:e} {column[row]:e}" for column in columns) + "\n"
                   for row, x in enumerate(inputs))


def write(text, name="code_0.txt"):
    path = Path(tempfile.mkdtemp()) / name
    path.write_text(text)
    return path


class Netlist(unittest.TestCase):
    def found(self, text):
        cells = trim_dc.subcircuits(text)
        return trim_dc.devices(cells, "comparator", INSTANCE, "xcomp")

    def test_cascodes_by_gate_net(self):
        cascodes = trim_dc.gated(self.found(EXTRACTED), "vcasc")
        self.assertEqual([device[0] for device in cascodes],
                         ["@m.xcomp.x13.msky130_fd_pr__nfet_01v8", "@m.xcomp.x156.msky130_fd_pr__nfet_01v8"])
        self.assertEqual(cascodes[1][2:], ("xcomp.xtrim_xgroup5_s", "vcasc", "xcomp.xtrim_xgroup5_units"))

    def test_units_skip_dummies_and_other_cells(self):
        units = trim_dc.gated(self.found(EXTRACTED), "ntrim")
        self.assertEqual(len(units), 1)
        self.assertEqual(units[0][2], "0")
        self.assertEqual(units[0][4], "xcomp.xtrim_xgroup5_units")

    def test_schematic_hierarchy(self):
        found = self.found(HIERARCHICAL)
        cascodes = trim_dc.gated(found, "vcasc")
        self.assertEqual(cascodes[0][0], "@m.xcomp.xtrim.xcascode.xcascode.msky130_fd_pr__nfet_01v8")
        self.assertEqual(cascodes[0][2], "xcomp.xtrim.s")
        self.assertEqual(cascodes[0][4], "xcomp.xtrim.units")
        units = trim_dc.gated(found, "ntrim")
        self.assertEqual(units[0][2], "xcomp.xtrim.units")

    def test_no_cascode_fails(self):
        text = EXTRACTED.replace("VCASC xtrim", "NBIAS xtrim").replace("VCASC\n+", "NBIAS\n+")
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.gated(self.found(text), "vcasc")

    def test_missing_cell_fails(self):
        with self.assertRaises(trim_dc.BenchError):
            self.found(EXTRACTED.replace(".subckt comparator", ".subckt other"))

    def test_port_count_fails(self):
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.devices(trim_dc.subcircuits(EXTRACTED), "comparator", INSTANCE[:-1], "xcomp")

    def test_deck_instance(self):
        nets, cell = trim_dc.instance_nets((ROOT / trim_dc.DECK).read_text(), "xcomp")
        self.assertEqual(cell, "comparator")
        self.assertEqual(nets, INSTANCE)


class Crossing(unittest.TestCase):
    def test_rising_known_answer(self):
        trip, index, share = trim_dc.crossing([-0.02, -0.01, 0.0, 0.01], [-3.0, -1.0, 1.0, 3.0])
        self.assertAlmostEqual(trip, -0.005)
        self.assertEqual(index, 2)
        self.assertAlmostEqual(share, 0.5)

    def test_falling_and_unequal_steps(self):
        trip, _, _ = trim_dc.crossing([0.0, 0.01, 0.02], [0.4, 0.1, -0.2])
        self.assertAlmostEqual(trip, 0.01 + 0.01 / 3)

    def test_no_crossing_fails(self):
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.crossing([0.0, 0.01, 0.02], [0.1, 0.2, 0.3])

    def test_two_crossings_fail(self):
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.crossing([0.0, 0.01, 0.02, 0.03], [-0.1, 0.1, -0.1, 0.1])


class CodeSweep(unittest.TestCase):
    def setUp(self):
        self.inputs = [-0.06 + 0.005 * step for step in range(25)]

    def read(self, trip_v, cascodes, units):
        diff = [3.0 * (x - trip_v) for x in self.inputs]
        columns = [diff] + cascodes + units
        return trim_dc.code_sweep(write(sweep_text(self.inputs, columns)), len(cascodes), len(units))

    def test_margins_read_at_the_balance(self):
        cascode = [0.2 + x for x in self.inputs]
        unit = [0.1 - x for x in self.inputs]
        trip, cascodes, units = self.read(-0.0475, [cascode], [unit])
        self.assertAlmostEqual(trip, -0.0475)
        self.assertAlmostEqual(cascodes[0], 0.1525)
        self.assertAlmostEqual(units[0], 0.1475)

    def test_wrong_column_count_fails(self):
        path = write(sweep_text(self.inputs, [[x for x in self.inputs]] * 3))
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.code_sweep(path, 2, 1)

    def test_unreadable_value_fails(self):
        text = sweep_text(self.inputs, [[x - 0.01 for x in self.inputs], [0.2] * 25, [0.1] * 25])
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.code_sweep(write(text.replace("2.000000e-01", "nan", 1)), 1, 1)
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.code_sweep(write(text.replace("2.000000e-01", "x", 1)), 1, 1)

    def test_missing_file_fails(self):
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.code_sweep(Path(tempfile.mkdtemp()) / "code_0.txt", 1, 1)


class Figures(unittest.TestCase):
    def test_known_answer(self):
        figures = trim_dc.figures({0: -0.05, 32: 0.001, 63: 0.048}, [0.2, 0.08, 0.3], [0.15, 0.06],
                                  [[-0.05, -0.0502, -0.0504], [0.048, 0.0485, 0.049]])
        self.assertAlmostEqual(figures["range_low_mv"], 50.0)
        self.assertAlmostEqual(figures["range_high_mv"], 48.0)
        self.assertAlmostEqual(figures["cascode_margin_mv"], 80.0)
        self.assertAlmostEqual(figures["unit_margin_mv"], 60.0)
        self.assertAlmostEqual(figures["supply_shift_mv"], 1.0)

    def test_reversed_dac_reads_negative(self):
        figures = trim_dc.figures({0: 0.05, 63: -0.05}, [0.2], [0.1], [[0.05], [-0.05]])
        self.assertLess(figures["range_low_mv"], 0)
        self.assertLess(figures["range_high_mv"], 0)

    def test_least_margin_in_either_order(self):
        for margins in ([0.08, 0.12], [0.12, 0.08]):
            figures = trim_dc.figures({0: -0.05, 63: 0.05}, margins, [0.1], [[0.0], [0.0]])
            self.assertAlmostEqual(figures["cascode_margin_mv"], 80.0)

    def test_supply_shift_either_end(self):
        low = [-0.050, -0.049, -0.0505]
        high = [0.050, 0.0502, 0.0501]
        self.assertAlmostEqual(trim_dc.supply_shift([low, high]), 0.0015)
        self.assertAlmostEqual(trim_dc.supply_shift([high, low]), 0.0015)

    def test_supply_shift_needs_curves(self):
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.supply_shift([])
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.supply_shift([[0.05], []])


class SupplyTrips(unittest.TestCase):
    def paths(self, trips):
        inputs = [0.038 + 0.002 * step for step in range(13)]
        return [write(sweep_text(inputs, [[x - trip for x in inputs]]), f"supply_{index}.txt")
                for index, trip in enumerate(trips)]

    def test_one_trip_a_supply(self):
        trips = [0.05 + 0.0001 * index for index in range(19)]
        found = trim_dc.supply_trips(self.paths(trips))
        self.assertEqual(len(found), 19)
        self.assertAlmostEqual(found[0], 0.05)
        self.assertAlmostEqual(found[-1], 0.0518)

    def test_missing_supply_fails(self):
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.supply_trips(self.paths([0.05] * 18))

    def test_trip_outside_window_fails(self):
        with self.assertRaises(trim_dc.BenchError):
            trim_dc.supply_trips(self.paths([0.05] * 18 + [0.07]))


class Environment(unittest.TestCase):
    def test_without_environment(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotRegex(done.stdout, r"=\s*[-0-9]")


if __name__ == "__main__":
    unittest.main()
