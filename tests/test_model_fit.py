import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import model_fit as fit  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
LEVELS = list(range(-70, 6))


def straight(level, slope=0.02, intercept=-80.0):
    return slope * (level - intercept)


class Range(unittest.TestCase):
    def test_straight_line_spans_everything(self):
        values = {level: straight(level) for level in LEVELS}
        self.assertEqual(fit.range_db(values, LEVELS), (75, -70, 5))

    def test_slope_of_the_line_is_its_own(self):
        values = {level: straight(level, slope=0.018) for level in LEVELS}
        slope, errors = fit.conformance(values)
        self.assertAlmostEqual(slope, 0.018)
        self.assertAlmostEqual(max(abs(error) for error in errors.values()), 0.0)

    def test_known_bend_at_the_top(self):
        # above -10 dBm the slope halves: the error is -(L + 10) / 2 dB, so -8 dBm is the last level within 1 dB
        values = {level: straight(level) if level <= -10 else straight(-10) + 0.01 * (level + 10) for level in LEVELS}
        span, low, high = fit.range_db(values, LEVELS)
        self.assertEqual((low, high), (-70, -8))
        self.assertEqual(span, 62)
        _, errors = fit.conformance(values)
        self.assertAlmostEqual(errors[-7], -1.5)

    def test_known_bend_at_the_bottom(self):
        # a floor of 0.4 V: 0.02 (L + 80) = 0.4 at -60 dBm, and 1 dB above the line at -61.06 dBm
        values = {level: max(straight(level), 0.4) for level in LEVELS}
        self.assertEqual(fit.range_db(values, LEVELS)[1:], (-61, 5))

    def test_widest_of_two_spans_in_both_orders(self):
        low_glitch = {level: straight(level) + (0.05 if level == -50 else 0.0) for level in LEVELS}
        self.assertEqual(fit.range_db(low_glitch, LEVELS), (54, -49, 5))
        high_glitch = {level: straight(level) + (0.05 if level == -10 else 0.0) for level in LEVELS}
        self.assertEqual(fit.range_db(high_glitch, LEVELS), (59, -70, -11))

    def test_just_inside_and_outside_either_sign(self):
        for offset in (0.0199, -0.0199):
            values = {level: straight(level) + (offset if level == 0 else 0.0) for level in LEVELS}
            self.assertEqual(fit.range_db(values, LEVELS)[0], 75)
        for offset in (0.0201, -0.0201):
            values = {level: straight(level) + (offset if level == 0 else 0.0) for level in LEVELS}
            self.assertEqual(fit.range_db(values, LEVELS), (69, -70, -1))

    def test_missing_level_fails(self):
        values = {level: straight(level) for level in LEVELS if level != -33}
        with self.assertRaises(ValueError):
            fit.range_db(values, LEVELS)

    def test_levels_with_a_gap_fail(self):
        values = {level: straight(level) for level in LEVELS}
        with self.assertRaises(ValueError):
            fit.range_db(values, [level for level in LEVELS if level != -33])

    def test_falling_line_fails(self):
        values = {level: -straight(level) for level in LEVELS}
        with self.assertRaises(ValueError):
            fit.range_db(values, LEVELS)


class Agreement(unittest.TestCase):
    LEVELS = [-50, -40, -30, -20, -10]

    def test_worst_in_both_orders(self):
        transistors = {level: straight(level) for level in self.LEVELS}
        model = dict(transistors)
        model[-50] += 0.004
        model[-10] -= 0.007
        self.assertEqual(fit.agreement_mv(model, transistors, self.LEVELS)[1], -10)
        self.assertAlmostEqual(fit.agreement_mv(model, transistors, self.LEVELS)[0], 7.0)
        model[-50] += 0.006
        self.assertEqual(fit.agreement_mv(model, transistors, self.LEVELS)[1], -50)
        self.assertAlmostEqual(fit.agreement_mv(model, transistors, self.LEVELS)[0], 10.0)

    def test_sign_does_not_matter(self):
        transistors = {level: 1.0 for level in self.LEVELS}
        model = {**transistors, -30: 0.995}
        self.assertAlmostEqual(fit.agreement_mv(model, transistors, self.LEVELS)[0], 5.0)
        self.assertAlmostEqual(fit.agreement_mv(transistors, model, self.LEVELS)[0], 5.0)

    def test_missing_level_fails(self):
        transistors = {level: 1.0 for level in self.LEVELS if level != -20}
        with self.assertRaises(ValueError):
            fit.agreement_mv({level: 1.0 for level in self.LEVELS}, transistors, self.LEVELS)

    def test_not_a_number_fails(self):
        transistors = {level: 1.0 for level in self.LEVELS}
        with self.assertRaises(ValueError):
            fit.agreement_mv({**transistors, -40: float("nan")}, transistors, self.LEVELS)


class ModelLog(unittest.TestCase):
    def test_known_log(self):
        values = fit.model_readings((CASES / "sweep.log").read_text(), [-30, -29, -28])
        self.assertEqual(values, {-30: 1.0, -29: 1.02, -28: 1.04})

    def test_missing_level_fails(self):
        with self.assertRaises(ValueError):
            fit.model_readings((CASES / "sweep.log").read_text(), [-31, -30])

    def test_garbled_value_fails(self):
        for bad in ("1.0.2", "nan", "x", "inf"):
            with self.assertRaises(ValueError):
                fit.model_readings(f"model at -30 dBm: {bad} V\n", [-30])

    def test_repeated_level_fails(self):
        with self.assertRaises(ValueError):
            fit.model_readings("model at -30 dBm: 1.0 V\nmodel at -30 dBm: 1.1 V\n", [-30])


class Fits(unittest.TestCase):
    def test_detector_on_sines(self):
        amplitudes = [0.003 * 1.6 ** n for n in range(12)]
        waves = [fit.sine_wave(a) for a in amplitudes]
        currents = [40e-6 * fit.tanh2(wave, 0.11) for wave in waves]
        id_a, knee, residual = fit.fit_detector(waves, currents)
        self.assertAlmostEqual(id_a / 40e-6, 1.0, places=4)
        self.assertAlmostEqual(knee / 0.11, 1.0, places=4)
        self.assertLess(residual, 1e-11)

    def test_detector_on_limited_waves(self):
        stages = {f"stage{k}_gain": 3.0 + 0.05 * k for k in range(1, 6)}
        stages.update({f"stage{k}_limit_v": 0.2 for k in range(1, 6)})
        waves = [wave for a in (0.001, 0.01, 0.1) for wave in fit.chain_waves(a, stages)]
        currents = [36e-6 * fit.tanh2(wave, 0.09) for wave in waves]
        id_a, knee, _ = fit.fit_detector(waves, currents)
        self.assertAlmostEqual(id_a / 36e-6, 1.0, places=4)
        self.assertAlmostEqual(knee / 0.09, 1.0, places=4)

    def test_square_law_only_leaves_the_knee_open(self):
        # a few mV with 0.1 % of measurement scatter say nothing about the knee
        waves = [fit.sine_wave(a) for a in (0.001, 0.002, 0.004, 0.008)]
        currents = [40e-6 * fit.tanh2(wave, 0.11) * (1 + 1e-3 * (-1) ** n) for n, wave in enumerate(waves)]
        with self.assertRaises(fit.KneeUnresolved):
            fit.fit_detector(waves, currents)
        id_a, knee, _ = fit.fit_detector(waves, currents, knee=0.11)
        self.assertAlmostEqual(id_a / 40e-6, 1.0, places=2)
        self.assertEqual(knee, 0.11)

    def test_square_law_of_a_sine(self):
        # tanh^2 of a small sine averages to (a / knee)^2 / 2
        self.assertAlmostEqual(fit.tanh2(fit.sine_wave(1e-4), 0.1) / 5e-7, 1.0, places=5)

    def test_undriven_detector_fails(self):
        with self.assertRaises(ValueError):
            fit.fit_detector([fit.sine_wave(0.0)] * 4, [0.0] * 4)
        with self.assertRaises(ValueError):
            fit.fit_detector([fit.sine_wave(0.1)] * 2, [1e-6] * 2)

    def test_limit(self):
        inputs = [0.001, 0.01, 0.03, 0.1, 0.3, 1.0]
        outputs = [fit.stage_fundamental(0.21, 3.2, x) for x in inputs]
        limit, residual = fit.fit_limit(3.2, inputs, outputs)
        self.assertAlmostEqual(limit / 0.21, 1.0, places=4)
        self.assertLess(residual, 1e-8)

    def test_linear_stage_leaves_the_limit_open(self):
        inputs = [0.001, 0.003, 0.01, 0.03]
        outputs = [fit.stage_fundamental(0.21, 3.2, x) for x in inputs]
        with self.assertRaises(fit.LimitUnresolved):
            fit.fit_limit(3.2, inputs, outputs)

    def test_hard_limit_fundamental(self):
        # a hard-limited sine is a square wave, whose fundamental is 4 / pi of its height
        self.assertAlmostEqual(fit.stage_fundamental(0.2, 1e4, 1.0, samples=4096) / (0.8 / math.pi), 1.0, places=3)
        self.assertAlmostEqual(fit.stage_fundamental(0.2, 3.0, 1e-5) / 3e-5, 1.0, places=6)

    def test_chain_waves_gain(self):
        stages = {f"stage{k}_gain": 2.0 for k in range(1, 6)}
        stages.update({f"stage{k}_limit_v": 1.0 for k in range(1, 6)})
        waves = fit.chain_waves(1e-6, stages)
        self.assertAlmostEqual(max(waves[4]) / max(waves[0]), 16.0, places=6)

    def test_line(self):
        slope, intercept = fit.line_fit([1.0, 2.0, 4.0], [3.0, 5.0, 9.0])
        self.assertAlmostEqual(slope, 2.0)
        self.assertAlmostEqual(intercept, 1.0)
        with self.assertRaises(ValueError):
            fit.line_fit([1.0, 1.0], [2.0, 3.0])


class Amplifier(unittest.TestCase):
    VREF = 1.0135
    ZERO = -115e-6
    STEP = 1.03e-6

    def readings(self):
        rf = [4140.0 * (1 + 0.0079 * code) for code in range(64)]
        low = [self.VREF + r * (100e-6 + self.ZERO) for r in rf]
        high = [self.VREF + r * (200e-6 + self.ZERO) for r in rf]
        ladder = [self.STEP * code for code in range(64)]
        icp = [self.VREF + rf[32] * (150e-6 + self.ZERO + ladder[32] - ladder[code]) for code in range(64)]
        return rf, low, high, icp

    def test_known_amplifier(self):
        rf, low, high, icp = self.readings()
        params, check = fit.amplifier_parameters(low, high, icp, 100e-6, 200e-6, 150e-6, 10.5e-6, 10e-6, 30e6)
        self.assertAlmostEqual(params["vref_v"], self.VREF, places=9)
        self.assertAlmostEqual(params["rf_ohm_63"], rf[63], places=6)
        self.assertAlmostEqual(params["ladder_a_63"], 63 * self.STEP, places=12)
        self.assertAlmostEqual(params["ladder_a_00"], 0.0, places=15)
        self.assertAlmostEqual(params["temp_a"], 1.5e-6, places=12)
        # VOUT at ICP 32 with no injected current is V_REF + R_F (I_zero), with I_zero = temp - fixed - ladder(32)
        zero = params["temp_a"] - params["fixed_a"] - params["ladder_a_32"]
        self.assertAlmostEqual(zero, self.ZERO, places=12)
        self.assertAlmostEqual(params["feedback_c_f"] * 2 * math.pi * 30e6 * rf[32], 1.0)
        self.assertLess(check["residual_v"], 1e-9)

    def test_falling_transfer_fails(self):
        _, low, high, icp = self.readings()
        with self.assertRaises(ValueError):
            fit.amplifier_parameters(high, low, icp, 100e-6, 200e-6, 150e-6, 10e-6, 10e-6, 30e6)

    def test_short_sweep_fails(self):
        _, low, high, icp = self.readings()
        with self.assertRaises(ValueError):
            fit.amplifier_parameters(low, high, icp[:-1], 100e-6, 200e-6, 150e-6, 10e-6, 10e-6, 30e6)


class ParameterFile(unittest.TestCase):
    def params(self):
        return fit.read_parameters(CASES / "params_tt.txt")

    def test_round_trip(self):
        params = self.params()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "params.txt"
            fit.write_parameters(path, params, ["test"])
            self.assertEqual(fit.read_parameters(path), params)

    def test_first_line_names_the_command(self):
        first = (CASES / "params_tt.txt").read_text().splitlines()[0]
        self.assertTrue(first.startswith("# written by python3 benches/model.py"), first)

    def test_missing_parameter_fails(self):
        params = self.params()
        del params["det0_knee_v"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                fit.write_parameters(pathlib.Path(folder) / "params.txt", params, [])

    def test_garbled_file_fails(self):
        text = (CASES / "params_tt.txt").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "params.txt"
            for bad in (text.replace("stage1_gain ", "stage1_gain x"), text + "stage1_gain 3\n",
                        text + "extra_name 1\n", text.replace("\nvref_v ", "\n# vref_v "),
                        text.replace("\nstage1_gain ", "\nstage1_gain nan\n# ")):
                path.write_text(bad)
                with self.assertRaises(ValueError):
                    fit.read_parameters(path)


if __name__ == "__main__":
    unittest.main()
