import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
import enable  # noqa: E402
import trim  # noqa: E402
import trimcalc  # noqa: E402
import wholecircuit as wc  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ngspice(deck_text):
    """Run a small deck in a scratch folder; returns the exit code, the log and the folder."""
    folder = pathlib.Path(tempfile.mkdtemp())
    (folder / "deck.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr, folder


class Amplitude(unittest.TestCase):
    def test_known_levels(self):
        # 0 dBm available from 50 ohm is 0.316 V peak across the load, twice that as EMF
        self.assertAlmostEqual(wc.amplitude(0), 0.6325, places=4)
        self.assertAlmostEqual(wc.amplitude(-30), 0.02, places=5)
        self.assertAlmostEqual(wc.amplitude(-10) / wc.amplitude(-30), 10.0, places=6)

    def test_envelope_steps_up_and_down(self):
        text = wc.carrier([-40, -20, None])
        self.assertIn(f"{wc.amplitude(-40):.6g} + ", text)
        self.assertIn(f"{wc.amplitude(-20) - wc.amplitude(-40):.6g} * (0.5 + 0.5 * tanh((time - 1e-07)", text)
        self.assertIn(f"{-wc.amplitude(-20):.6g} * (0.5 + 0.5 * tanh((time - 2e-07)", text)
        self.assertIn("/ 50", text)


class Numerics(unittest.TestCase):
    LIB = "/kit/models/"

    def head(self, hbt, temp):
        return (f".lib {self.LIB}cornerMOShv.lib mos_ff\n.lib {self.LIB}cornerHBT.lib {hbt}\n"
                f".temp {temp}\n.param vdd=3.6\n")

    def test_trapezoidal_except_hot_or_strong(self):
        self.assertEqual(wc.rf_numerics(self.head("hbt_typ", 27)), ("trap", "30p"))
        self.assertEqual(wc.rf_numerics(self.head("hbt_wcs", -40)), ("trap", "30p"))
        self.assertEqual(wc.rf_numerics(self.head("hbt_bcs", 27)), ("trap", "30p"))
        self.assertEqual(wc.rf_numerics(self.head("hbt_bcs", 85)), ("gear", "10p"))
        self.assertEqual(wc.rf_numerics(self.head("hbt_typ", 85)), ("gear", "10p"))
        self.assertEqual(wc.rf_numerics(self.head("hbt_wcs", 60)), ("trap", "30p"))

    def test_levels_above_0_dbm_use_gear(self):
        head = self.head("hbt_typ", 27)
        self.assertEqual(wc.rf_numerics(head, [-50, None, 0]), ("trap", "30p"))
        self.assertEqual(wc.rf_numerics(head, [0, 5]), ("gear", "10p"))
        self.assertEqual(wc.rf_numerics(head, [10, -30]), ("gear", "10p"))

    def test_missing_or_repeated_temperature_fails(self):
        for head in (self.head("hbt_bcs", 85).replace(".temp 85\n", ""),
                     self.head("hbt_bcs", 85) + ".temp 27\n"):
            with self.assertRaises(wc.BenchError):
                wc.rf_numerics(head)


class Figure(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(wc.figure("x\nsettle_ns = 412.5\n", "settle_ns"), 412.5)

    def test_missing_repeated_or_garbled_fails(self):
        for text in ("", "settle_ns = 1\nsettle_ns = 2\n", "settle_ns = fast\n", "settle_ns = nan\n"):
            with self.assertRaises(wc.BenchError):
                wc.figure(text, "settle_ns")


class SettledValues(unittest.TestCase):
    GOOD = ("settled vout: 0.3748 V\nsettled biasn: 1.957 V\nsettled vstg below vcc: 0.3459 V\n"
            "settled idd: 8.31 mA\n")

    def test_known_log(self):
        values = wc.settled_values(self.GOOD)
        self.assertEqual(values["idd"], 8.31)
        self.assertEqual(values["biasn"], 1.957)

    def test_missing_or_garbled_fails(self):
        for text in ("", self.GOOD.replace("settled idd: 8.31 mA\n", ""),
                     self.GOOD.replace("8.31", "8.x1"), self.GOOD + "settled vout: 0.4 V\n"):
            with self.assertRaises(wc.BenchError):
                wc.settled_values(text)

    def test_bias_off_its_point_fails_only_when_enabled(self):
        off = self.GOOD.replace("1.957", "0.002")
        with self.assertRaises(wc.BenchError):
            wc.settled_values(off)
        self.assertEqual(wc.settled_values(off, enabled=False)["biasn"], 0.002)


class StepDeviation(unittest.TestCase):
    def test_known_answer(self):
        values = {-50: 0.6, -40: 0.8, -30: 1.0, -20: 1.2, -10: 1.4}
        self.assertAlmostEqual(chain.step_deviation(values), 0.0)
        values[-20] = 1.22
        # steps of 220 and 180 mV: 10 % either way
        self.assertAlmostEqual(chain.step_deviation(values), 10.0)

    def test_worst_step_in_both_orders(self):
        low_first = {-50: 0.6, -40: 0.83, -30: 1.03, -20: 1.23, -10: 1.43}
        high_first = {-50: 0.6, -40: 0.8, -30: 1.0, -20: 1.2, -10: 1.43}
        self.assertAlmostEqual(chain.step_deviation(low_first), 15.0)
        self.assertAlmostEqual(chain.step_deviation(high_first), 15.0)

    def test_missing_level_fails(self):
        with self.assertRaises(KeyError):
            chain.step_deviation({-50: 0.6, -40: 0.8})


class EnableJudge(unittest.TestCase):
    def test_settled_run(self):
        self.assertEqual(enable.judge("drift_mv = 0.4\nsettle_ns = 512\n"), (512.0, 0.4))

    def test_drifting_run_fails(self):
        with self.assertRaises(wc.BenchError):
            enable.judge("drift_mv = 2.5\nsettle_ns = 512\n")

    def test_missing_figure_fails(self):
        with self.assertRaises(wc.BenchError):
            enable.judge("drift_mv = 0.4\n")


class EnableMeasure(unittest.TestCase):
    """The enable bench's measurement on a VOUT of known shape."""

    def measure(self, start_v):
        # EN at 20 ns; VOUT jumps to start_v and walks in a straight line to 1.0 V at 520 ns
        deck = f"""* enable measure test
ven en 0 pwl(0 0 20n 0 20.2n 1.2)
vout vout 0 pwl(0 0 20n 0 20.2n {start_v} 520n 1.0 1.2u 1.0)
.control
tran 1n 1.2u
{enable.enable_control(1.2e-6)}
.endc
.end
"""
        code, log, folder = ngspice(deck)
        shutil.rmtree(folder)
        self.assertEqual(code, 0, log)
        return enable.judge(log)

    def test_known_settling_from_above_and_below(self):
        # inside 20 mV of 1.0 V once 0.18 of the 0.2 V walk is done: 470 ns, EN crossed 0.6 V at 20.1 ns
        for start in (1.2, 0.8):
            settle_ns, drift = self.measure(start)
            self.assertAlmostEqual(settle_ns, 450.0, delta=2.0)
            self.assertLess(drift, 0.01)


class SettleLoop(unittest.TestCase):
    """The supply-ramp hold loop on a VOUT of known shape."""

    CIRCUIT = """.subckt fake vcc
vbiasn biasn 0 1.6
bvstg vstg 0 v = v(vcc) - 0.35
.ends
vcc vcc 0 3.3
rload vcc 0 1k
xdut vcc fake
"""

    def run_loop(self, vout_line):
        deck = f"* settle loop test\n{self.CIRCUIT}{vout_line}\n.control\n{wc.settle_control('state.ic')}.endc\n.end\n"
        code, log, folder = ngspice(deck)
        state = (folder / "state.ic").is_file()
        shutil.rmtree(folder)
        return code, log, state

    def test_exponential_settles_at_the_known_check(self):
        # 0.1 V decaying with 200 ns: the move over 200 ns falls below 0.3 mV between 1.2 and 1.3 us
        code, log, state = self.run_loop("bvout vout 0 v = 1.0 + 0.1 * exp(-time / 200n)")
        self.assertEqual(code, 0, log)
        self.assertTrue(state)
        values = wc.settled_values(log)
        self.assertAlmostEqual(values["idd"], 3.3, delta=0.01)
        self.assertAlmostEqual(values["vstg below vcc"], 0.35, delta=0.001)
        line = next(line for line in log.splitlines() if line.startswith("settle time:"))
        settled_at = float(line.split()[2])
        self.assertGreater(settled_at, 1.2e-6)
        self.assertLess(settled_at, 1.32e-6)

    def test_drifting_output_fails(self):
        code, log, state = self.run_loop("bvout vout 0 v = 1.0 + 2e4 * time")
        self.assertNotEqual(code, 0)
        self.assertIn("still moving", log)
        self.assertFalse(state)


class HoldLoopNodes(unittest.TestCase):
    """The hold loop with several watched nodes waits for the slowest of them, in either order."""

    def settled_at(self, first, second):
        deck = f"""* hold loop test
bfast fast 0 v = 1.0 + 0.1 * exp(-time / 20n)
bslow slow 0 v = 1.0 + 0.1 * exp(-time / 200n)
.control
save v(fast) v(slow)
{wc.hold_loop([first, second], 0.3e-3)}let at = time[length(time) - 1]
echo "settled = $&settled"
echo "at = $&at"
.endc
.end
"""
        code, log, folder = ngspice(deck)
        shutil.rmtree(folder)
        self.assertEqual(code, 0, log)
        self.assertEqual(wc.figure(log, "settled"), 1.0)
        return wc.figure(log, "at")

    def test_slowest_node_decides(self):
        # the 200 ns node settles between 1.2 and 1.3 us, the 20 ns one at the first check
        for order in (("fast", "slow"), ("slow", "fast")):
            at = self.settled_at(*order)
            self.assertGreater(at, 1.2e-6)
            self.assertLess(at, 1.32e-6)

class SearchMeasure(unittest.TestCase):
    """The trim bench's strobe report on comparator inputs and answers of known shape."""

    def test_each_strobe_against_its_answer(self):
        # strobes rise at 100 + 150 k ns; CMP_REF sits 5 mV below VOUT except during the second strobe
        deck = f"""* search measure test
vclk cmp_clk 0 pulse(0 1.2 100n 0.2n 0.2n 50n 150n)
vout vout 0 1.0
vref cmp_ref 0 pwl(0 0.995 150n 0.995 150.2n 1.005 300n 1.005 300.2n 0.995 1.2u 0.995)
vcmp cmp_out 0 pwl(0 0 120n 0 120.2n 1.2 270n 1.2 270.2n 0 420n 0 420.2n 1.2 1.2u 1.2)
v5 icp5_s 0 1.2
v4 icp4_s 0 0
v3 icp3_s 0 1.2
v2 icp2_s 0 0
v1 icp1_s 0 0
v0 icp0_s 0 1.2
vdone done 0 1.2
.control
tran 1n {trim.SAR_STOP_S}
{trim.sar_control()}
.endc
.end
"""
        code, log, folder = ngspice(deck)
        shutil.rmtree(folder)
        self.assertEqual(code, 0, log)
        self.assertIn("decision 1: vout - cmp_ref = 5 mV, cmp_out 1", log)
        self.assertIn("decision 2: vout - cmp_ref = -5 mV, cmp_out 0", log)
        self.assertIn("decision 6: vout - cmp_ref = 5 mV, cmp_out 1", log)
        self.assertEqual(trimcalc.search_result(log), 41)


if __name__ == "__main__":
    unittest.main()
