import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import chain  # noqa: E402
import wholecircuit as wc  # noqa: E402
from test_wholecircuit import ngspice  # noqa: E402


class TopRise(unittest.TestCase):
    def test_fold_back_reads_negative(self):
        # the readings of the first circuit at tt: +5 dBm above 0 dBm, +10 dBm below +5 dBm
        self.assertAlmostEqual(chain.top_rise({0: 1.586, 5: 1.672, 10: 1.649}), -23.0, places=6)

    def test_smaller_step_in_both_orders(self):
        self.assertAlmostEqual(chain.top_rise({0: 1.60, 5: 1.63, 10: 1.71}), 30.0, places=6)
        self.assertAlmostEqual(chain.top_rise({0: 1.60, 5: 1.68, 10: 1.71}), 30.0, places=6)

    def test_missing_level_fails(self):
        with self.assertRaises(KeyError):
            chain.top_rise({0: 1.60, 10: 1.71})
        with self.assertRaises(ValueError):
            chain.top_rise({0: 1.60}, levels=(0,))


class InputJunctions(unittest.TestCase):
    def test_devices_on_the_input(self):
        saves, probes = wc.junction_blocks(chain.INPUT_DEVICES)
        # cell 1's pair, and three devices each in D0 and Dtop (the middle one as two instances)
        self.assertEqual(probes.count("let vbc_this"), 10)
        self.assertIn("vecmax(v(xdut.xchain.in1) - v(xdut.xchain.o1n))", probes)
        self.assertIn("vecmax(v(xdut.xchain.in0) - v(xdut.xchain.fa))", probes)
        self.assertIn("v(xdut.xchain.m0)", saves)

    def test_unknown_instance_fails(self):
        with self.assertRaises(wc.BenchError):
            wc.junction_blocks(("xdut.xchain.xa1", "xdut.xchain.xd9"))

    def deck(self, in1_peak, in0_peak):
        """Every probed node held at 0 V except the two bases, each a sine, and cell 1's collector at 0.2 V."""
        saves, probes = wc.junction_blocks(chain.INPUT_DEVICES)
        nodes = sorted({word[2:-1] for line in saves.splitlines() for word in line.split()[1:]})
        sources = []
        for index, node in enumerate(nodes):
            value = {"xdut.xchain.in1": f"sin(0 {in1_peak} 1g)", "xdut.xchain.in0": f"sin(0 {in0_peak} 1g)",
                     "xdut.xchain.o1n": "0.2"}.get(node, "0")
            sources.append(f"v{index} {node} 0 {value}")
        return "\n".join(["* base-collector probe", *sources, ".control", saves, "tran 10p 3n", probes,
                          ".endc", ".end", ""])

    def test_known_peak_and_where(self):
        for in1_peak, in0_peak, peak, where in ((0.9, 0.5, 0.7, "xdut.xchain.xa1.xq1"),
                                               (0.5, 0.9, 0.9, "xdut.xchain.xd0.xq1")):
            code, log, _ = ngspice(self.deck(in1_peak, in0_peak))
            self.assertEqual(code, 0, log)
            self.assertAlmostEqual(wc.figure(log, "vbc_max_v"), peak, delta=2e-3)
            self.assertIn(f"vbc_at: {where}", log)


if __name__ == "__main__":
    unittest.main()
