import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402

STRING = ROOT / "tests" / "cases" / "layout" / "string.sp"


class Numbers(unittest.TestCase):
    def test_suffixes_in_um(self):
        self.assertAlmostEqual(core.spice_number("4.58u"), 4.58)
        self.assertAlmostEqual(core.spice_number("580n"), 0.58)
        self.assertAlmostEqual(core.spice_number("2m"), 2000.0)
        self.assertAlmostEqual(core.spice_number("3e-1u"), 0.3)
        self.assertAlmostEqual(core.spice_number("-1.5u"), -1.5)
        self.assertAlmostEqual(core.spice_number("4e-6"), 4.0)

    def test_garbled_fails(self):
        for bad in ("4.5.8u", "u", "", "1,5u", "four", "4.58q", "4.58um", "."):
            with self.assertRaises(ValueError):
                core.spice_number(bad)


class Netlist(unittest.TestCase):
    def test_reads_one_subckt(self):
        ports, devices = core.read_subckt("string", STRING)
        self.assertEqual(ports, ["top", "bottom", "tap", "gnd"])
        self.assertEqual(list(devices), ["xrleft1", "xrleft2", "xrright1", "xrright2", "xq1"])
        self.assertEqual(devices["xrleft2"], (["left_mid", "tap", "gnd"], "rppd", {"w": "4u", "l": "4.58u"}))
        self.assertEqual(devices["xq1"][1], "npn13G2")
        self.assertEqual(core.sizes(devices["xrleft1"][2], "w", "l"), {"w": "4.0u", "l": "4.58u"})

    def test_missing_subckt_fails(self):
        with self.assertRaises(ValueError):
            core.read_subckt("divider", STRING)

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            core.read_subckt("string", STRING.with_name("none.sp"))


class Rows(unittest.TestCase):
    def setUp(self):
        _, self.devices = core.read_subckt("string", STRING)
        self.resistors = {name: device for name, device in self.devices.items() if device[1] == "rppd"}

    def test_series_neighbours_share_a_side(self):
        chains, used = core.series_chains(self.resistors, ["left", "right"])
        self.assertEqual(chains, [["xrleft1", "xrleft2"], ["xrright1", "xrright2"]])
        self.assertEqual(used, set(self.resistors))
        row = core.orient(self.resistors, chains)
        self.assertEqual(row, [("xrleft1", "top", "left_mid"), ("xrleft2", "tap", "left_mid"),
                               ("xrright1", "tap", "right_mid"), ("xrright2", "bottom", "right_mid")])

    def test_first_side_top(self):
        chains, _ = core.series_chains(self.resistors, ["left"])
        row = core.orient(self.resistors, chains, first_side="top")
        self.assertEqual(row, [("xrleft1", "left_mid", "top"), ("xrleft2", "left_mid", "tap")])

    def test_reversed_chain_starts_at_its_far_end(self):
        chains, _ = core.series_chains(self.resistors, ["left"])
        row = core.orient(self.resistors, [chains[0][::-1]])
        self.assertEqual(row, [("xrleft2", "tap", "left_mid"), ("xrleft1", "top", "left_mid")])

    def test_node_on_both_sides_fails(self):
        devices = dict(self.resistors)
        devices["xrthird1"] = (["top", "turn", "gnd"], "rppd", {})
        devices["xrthird2"] = (["turn", "left_mid", "gnd"], "rppd", {})
        chains, _ = core.series_chains(devices, ["left", "third"])
        with self.assertRaises(ValueError):
            core.orient(devices, chains)

    def test_branch_not_in_series_fails(self):
        devices = dict(self.resistors)
        devices["xrleft2"] = (["other", "tap", "gnd"], "rppd", {})
        with self.assertRaises(ValueError):
            core.series_chains(devices, ["left"])

    def test_unknown_branch_fails(self):
        with self.assertRaises(ValueError):
            core.series_chains(self.resistors, ["middle"])


if __name__ == "__main__":
    unittest.main()
