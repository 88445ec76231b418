import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import decision_memory  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "decision_memory.py"


def comparator(gain, offset_mv, memory_mv):
    """Samples of a preamplifier with the given gain and input offset, whose outputs after a
    full-scale decision carry memory_mv[edge] more at the input; plates unequal in each pair."""
    plates = {2: 1.024, 3: -0.9065, 4: 0.9993, 6: -0.9307}
    return {edge: (gain * (vin + offset_mv + memory_mv.get(edge, 0.0)), vin) for edge, vin in plates.items()}


def log(samples):
    lines = ["top-plate difference before each latch edge (mV): -979.5 1.07 -0.91 1.0 981.5 -0.97"]
    lines += [f"memory sample: edge {edge} output_mv {out:.6f} plates_mv {vin:.6f}"
              for edge, (out, vin) in sorted(samples.items())]
    return "\n".join(lines) + "\n"


class DecisionMemory(unittest.TestCase):

    def test_no_memory(self):
        gain, negative, positive = decision_memory.memory(comparator(4.3, 0.2, {}))
        self.assertAlmostEqual(gain, 4.3, places=6)
        self.assertAlmostEqual(negative, 0.0, places=6)
        self.assertAlmostEqual(positive, 0.0, places=6)

    def test_known_memory_each_side(self):
        gain, negative, positive = decision_memory.memory(comparator(4.0, -0.3, {2: -0.4, 6: 0.15}))
        self.assertAlmostEqual(gain, 4.0, places=6)
        self.assertAlmostEqual(negative, -0.4, places=6)
        self.assertAlmostEqual(positive, 0.15, places=6)

    def test_output_is_referred_to_own_plates(self):
        # Equal outputs on plates 0.025 mV apart are a memory of 0.025 mV at the input
        samples = comparator(4.0, 0.0, {})
        samples[2] = (samples[4][0], 1.024)
        samples[4] = (samples[4][0], 0.999)
        _, negative, _ = decision_memory.memory(samples)
        self.assertAlmostEqual(negative, -0.025, places=6)

    def test_worst_side_in_both_orders(self):
        for memories, worst in (({2: -0.4, 6: 0.15}, 0.4), ({2: 0.15, 6: -0.4}, 0.4),
                                ({2: 0.1, 6: 0.3}, 0.3), ({2: 0.3, 6: 0.1}, 0.3)):
            with self.subTest(memories=memories):
                printed = self.run_script(log(comparator(4.2, 0.5, memories)))
                self.assertEqual(printed.returncode, 0, printed.stderr)
                self.assertIn(f"memory_mv = {worst:.4f}", printed.stdout)

    def test_swapped_small_decisions_fail(self):
        samples = comparator(4.0, 0.0, {})
        samples[3], samples[4] = samples[4], samples[3]
        with self.assertRaises(decision_memory.DecisionMemoryError):
            decision_memory.memory(samples)

    def test_inverted_gain_fails(self):
        samples = {edge: (-out, vin) for edge, (out, vin) in comparator(4.0, 0.0, {}).items()}
        with self.assertRaises(decision_memory.DecisionMemoryError):
            decision_memory.memory(samples)

    def test_missing_sample_fails(self):
        text = "\n".join(line for line in log(comparator(4.0, 0.0, {})).splitlines() if "edge 6" not in line)
        printed = self.run_script(text)
        self.assertNotEqual(printed.returncode, 0)
        self.assertNotIn("memory_mv", printed.stdout)

    def test_garbled_sample_fails(self):
        text = log(comparator(4.0, 0.0, {})).replace("plates_mv 0.999300", "plates_mv nan")
        printed = self.run_script(text)
        self.assertNotEqual(printed.returncode, 0)
        self.assertNotIn("memory_mv", printed.stdout)

    def test_missing_log_fails(self):
        printed = subprocess.run([sys.executable, str(SCRIPT), "/nonexistent/run.log"],
                                 capture_output=True, text=True)
        self.assertNotEqual(printed.returncode, 0)
        self.assertNotIn("memory_mv", printed.stdout)

    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(text)
            return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


if __name__ == "__main__":
    unittest.main()
