import math
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_fit as fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
MODEL = ROOT / "model" / "bosun_model.sv"
SWEEP = ROOT / "model" / "bosun_sweep.sv"


def exact_tanh2(amplitude, knee, points=20000):
    """Cycle average of tanh^2(amplitude sin / knee), fine enough to stand for the integral."""
    return sum(math.tanh(amplitude * math.sin(2 * math.pi * (n + 0.5) / points) / knee) ** 2
               for n in range(points)) / points


class IcarusCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        self.params = fit.read_parameters(CASES / "params_tt.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, params, name="params.txt"):
        path = self.path / name
        fit.write_parameters(path, params, ["test case"])
        return path

    def run_bench(self, params_path, sources, plusargs=(), frequency=None):
        build = self.path / "model.vvp"
        command = ["iverilog", "-g2012", f'-DBOSUN_PARAMS="{params_path}"', "-o", str(build)]
        if frequency is not None:
            command.append(f"-Pbosun_sweep.FREQ_HZ={frequency:g}")
        compiled = subprocess.run(command + [str(MODEL)] + [str(source) for source in sources],
                                  capture_output=True, text=True, check=False)
        self.assertEqual(compiled.returncode, 0, compiled.stderr)
        return subprocess.run(["vvp", "-n", str(build)] + list(plusargs), capture_output=True, text=True,
                              check=False, cwd=self.path)

    def sweep(self, params, levels, slp=32, icp=32):
        step = levels[1] - levels[0] if len(levels) > 1 else 1
        # levels of twelve output time constants, so the pole has settled to a few microvolts before the reading
        result = self.run_bench(self.write(params), [SWEEP], [f"+first={levels[0]}", f"+last={levels[-1]}",
                                                              f"+step={step}", f"+slp={slp}", f"+icp={icp}",
                                                              "+level_ns=60", "+average_ns=2"])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return fit.model_readings(result.stdout, levels)

    def quiet(self, **changes):
        return dict(self.params, noise_v=0.0, **changes)


class Equations(IcarusCase):
    def test_one_detector_against_the_integral(self):
        params = self.quiet(det_top_id_a=0.0, det_id_a=0.0, standing_a=2e-6, fold_gain=0.95)
        levels = [-30, -15, 0]
        values = self.sweep(params, levels)
        slope = 0.020
        for level in levels:
            amplitude = params["input_gain"] * fit.emf_peak(level)
            current = (params["standing_a"] + params["fold_gain"] * params["det0_id_a"]
                       * exact_tanh2(amplitude, params["det0_knee_v"]) - params["fixed_a"]
                       - params["ladder_a_32"] + params["temp_a"])
            exact = params["vref_v"] + params["rf_ohm_32"] * current
            # within 0.1 dB of the integral, and exactly the bench's own equations
            self.assertLess(abs(values[level] - exact), 0.1 * slope, level)
            self.assertAlmostEqual(values[level], fit.settled_vout(params, level), places=5)

    def test_whole_chain_samples_within_a_tenth_of_a_decibel(self):
        params = self.quiet()
        levels = list(range(-70, 6, 15))
        values = self.sweep(params, levels)
        for level in levels:
            fine = fit.settled_vout(params, level, samples=4096)
            self.assertLess(abs(values[level] - fine), 0.1 * 0.020, level)

    def test_known_rf_and_offset(self):
        params = self.quiet(det_top_id_a=0.0, det0_id_a=0.0, det_id_a=0.0, standing_a=10e-6, fixed_a=150e-6,
                            temp_a=1e-6, vref_v=1.0)
        params.update({f"rf_ohm_{code:02d}": 4000.0 + 50.0 * code for code in range(64)})
        params.update({f"ladder_a_{code:02d}": 1e-6 * code for code in range(64)})
        for slp, icp in ((32, 32), (0, 63), (63, 0)):
            value = self.sweep(params, [-30], slp=slp, icp=icp)[-30]
            expected = 1.0 + (4000.0 + 50.0 * slp) * (10e-6 - 150e-6 - 1e-6 * icp + 1e-6)
            self.assertAlmostEqual(value, expected, places=6)

    def test_no_carrier(self):
        params = self.quiet()
        values = self.sweep(params, [-201, -200])
        self.assertAlmostEqual(values[-200], values[-201], places=9)
        self.assertAlmostEqual(values[-200], fit.settled_vout(params, -200), places=6)


class OutputPole(IcarusCase):
    def test_step_follows_the_pole(self):
        params = self.quiet()
        result = self.run_bench(self.write(params), [CASES / "pole_tb.sv"])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        value = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
        low = fit.settled_vout(params, -40)
        high = fit.settled_vout(params, -20)
        self.assertAlmostEqual(value["start"], low, places=4)
        self.assertAlmostEqual(value["before"], low, places=4)
        self.assertAlmostEqual(value["settled"], high, places=4)

        # ten updates of 0.5 ns after the step
        tau_ns = params["rf_ohm_32"] * params["feedback_c_f"] * 1e9
        share = (value["after_5ns"] - low) / (high - low)
        self.assertAlmostEqual(share, 1 - math.exp(-5.0 / tau_ns), places=3)

        # a higher intercept code lowers VOUT by the ladder's current
        drop = params["rf_ohm_32"] * (params["ladder_a_40"] - params["ladder_a_32"])
        self.assertGreater(drop, 0)
        self.assertAlmostEqual(high - value["icp_40"], drop, places=4)


class BadParameters(IcarusCase):
    def fails(self, params_path):
        result = self.run_bench(params_path, [SWEEP], ["+first=-30", "+last=-30"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FATAL", result.stdout + result.stderr)
        self.assertNotIn("model at", result.stdout)

    def test_missing_file(self):
        self.fails(self.path / "none.txt")

    def test_missing_parameter(self):
        path = self.write(self.params)
        path.write_text(path.read_text().replace("\ndet0_knee_v ", "\n# det0_knee_v "))
        self.fails(path)

    def test_garbled_lines(self):
        text = self.write(self.params).read_text()
        for bad in ("stage1_gain 3.1x", "stage1_gain 1.2.3", "stage1_gain 3.1 2", "stage9_gain 3", "rf_ohm_+1 5000",
                    "stage1_gain 1e"):
            path = self.path / "bad.txt"
            name = bad.split()[0]
            kept = [line for line in text.splitlines() if not line.startswith(name + " ")]
            path.write_text("\n".join(kept + [bad]) + "\n")
            with self.subTest(bad=bad):
                self.fails(path)

    def test_repeated_parameter(self):
        path = self.write(self.params)
        path.write_text(path.read_text() + "vref_v 1.0\n")
        self.fails(path)

    def test_other_frequency(self):
        result = self.run_bench(self.write(self.params), [SWEEP], ["+first=-30", "+last=-30"], frequency=1e9)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("measured at", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
