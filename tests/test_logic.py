import contextlib
import io
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


class Summary(unittest.TestCase):
    def test_known_search_log(self):
        text = (CASES / "search.log").read_text()
        self.assertEqual(logic.summary(text, "failures"), 2)
        self.assertEqual(logic.summary(text, "checks"), 846)
        self.assertEqual(logic.summary(text, "cases"), 23)
        self.assertEqual(logic.summary(text, "searches"), 25)
        self.assertEqual(logic.summary(text, "exact"), 23)

    def test_known_reset_log(self):
        text = (CASES / "reset.log").read_text()
        self.assertEqual(logic.summary(text, "x_after_reset"), 2)
        self.assertEqual(logic.activity(text), (87, 7154))

    def test_missing_line_fails(self):
        text = (CASES / "search.log").read_text().replace("failures = 2\n", "")
        with self.assertRaises(logic.BenchError):
            logic.summary(text, "failures")
        with self.assertRaises(logic.BenchError):
            logic.summary("", "x_after_reset")

    def test_garbled_value_fails(self):
        for bad in ("", "x", "-1", "1.5", "2 3", "nan", "0x1"):
            with self.assertRaises(logic.BenchError, msg=bad):
                logic.summary(f"failures = {bad}\n", "failures")

    def test_repeated_line_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.summary("failures = 0\nfailures = 3\n", "failures")

    def test_other_names_are_not_taken(self):
        with self.assertRaises(logic.BenchError):
            logic.summary("gate_failures = 0\nwith SETTLE_CYCLES = 2\n", "failures")
        self.assertEqual(logic.summary("trim_sar with SETTLE_CYCLES = 2\nfailures = 7\n", "failures"), 7)

    def test_idle_reset_test_fails(self):
        known = "output bits unknown before reset: 8 of 8\n"
        for idle in ("searches 0, strobes 0, samples 7154", "searches 4, strobes 24, samples 0"):
            with self.assertRaises(logic.BenchError, msg=idle):
                logic.activity(f"{known}{idle}\nx_after_reset = 0\n")
        with self.assertRaises(logic.BenchError):
            logic.activity(f"{known}x_after_reset = 0\n")

    def test_outputs_known_before_reset_fail(self):
        # a test that starts from known outputs does not show that reset sets them
        for start in ("output bits unknown before reset: 0 of 8\n", "output bits unknown before reset: 7 of 8\n", ""):
            with self.assertRaises(logic.BenchError, msg=start):
                logic.activity(f"{start}searches 87, strobes 527, samples 7154\n")


class Bench(unittest.TestCase):
    def test_missing_model_fails(self):
        with tempfile.TemporaryDirectory() as name, \
                mock.patch.object(logic, "MODEL", pathlib.Path(name) / "bosun_model.sv"), \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": name}), \
                contextlib.redirect_stdout(io.StringIO()) as output:
            with self.assertRaises(SystemExit) as stop:
                logic.main()
        self.assertEqual(stop.exception.code, 1)
        self.assertNotIn("failures =", output.getvalue())
        self.assertNotIn("x_after_reset =", output.getvalue())


class ResetRun(unittest.TestCase):
    """The reset test on the RTL, and on a copy whose strobe is left out of the reset."""

    def run_reset(self, source, folder):
        vvp = logic.compile_bench(folder, "reset", "trim_sar_reset_tb", 2,
                                  [logic.TB / "trim_sar_reset_tb.sv", source])
        return logic.tool(["vvp", "-n", vvp], "reset.log", folder)

    def test_rtl_is_known_after_reset(self):
        with tempfile.TemporaryDirectory() as name:
            text = self.run_reset(logic.RTL, pathlib.Path(name))
        self.assertEqual(logic.summary(text, "x_after_reset"), 0)
        searches, samples = logic.activity(text)
        self.assertGreater(searches, 10)

    def test_strobe_left_out_of_reset_is_caught(self):
        source = logic.RTL.read_text()
        line = "            cmp_clk    <= 1'b0;\n"
        self.assertEqual(source.count(line), 1)
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            (folder / "trim_sar.sv").write_text(source.replace(line, ""))
            text = self.run_reset(folder / "trim_sar.sv", folder)
        self.assertGreater(logic.summary(text, "x_after_reset"), 0)


if __name__ == "__main__":
    unittest.main()
