import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import convergence  # noqa: E402
import wholecircuit as wc  # noqa: E402


class Errors(unittest.TestCase):
    def test_known_answer_and_sign(self):
        errors = convergence.errors_mv({"trap_10p": 1.0100, "gear_10p": 1.0086, "trap_30p": 1.0112}, "trap_10p")
        self.assertAlmostEqual(errors["gear_10p"], -1.4, places=6)
        self.assertAlmostEqual(errors["trap_30p"], 1.2, places=6)
        self.assertEqual(errors["trap_10p"], 0)

    def test_stopped_run_stays_stopped(self):
        errors = convergence.errors_mv({"trap_10p": None, "gear_5p": 1.0, "gear_10p": 0.998}, "gear_5p")
        self.assertIsNone(errors["trap_10p"])
        self.assertAlmostEqual(errors["gear_10p"], -2.0, places=6)

    def test_missing_or_stopped_reference_fails(self):
        for values in ({"gear_10p": 1.0}, {"trap_10p": None, "gear_10p": 1.0}):
            with self.assertRaises(wc.BenchError):
                convergence.errors_mv(values, "trap_10p")


if __name__ == "__main__":
    unittest.main()
