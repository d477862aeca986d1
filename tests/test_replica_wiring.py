"""The replica bench places the loop's blocks itself; its wiring must stay that of spice/replica.sp."""
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("xdivider", "xcopy", "xea")

# bench nets that stand for replica nets: the copy's input behind the reversal switches, the EA output behind
# the hold switch, and the bench's ground
BENCH_NETS = {"cinp": "innp", "cinn": "innn", "biasn_ea": "biasn", "0": "gnd"}


def instances(text, names, subckt=None):
    found = {}
    inside = subckt is None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
        elif head == ".ends":
            inside = subckt is None
        elif inside and head in names:
            if head in found:
                raise ValueError(f"{head} placed twice")
            found[head] = words[1:]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not found: {', '.join(missing)}")
    return found


def differences(replica_text, bench_text):
    replica = instances(replica_text, BLOCKS, subckt="replica")
    bench = instances(bench_text, BLOCKS)
    wrong = []
    for name in BLOCKS:
        renamed = [BENCH_NETS.get(net, net) for net in bench[name]]
        if renamed != replica[name]:
            wrong.append(f"{name}: bench {' '.join(bench[name])}, replica {' '.join(replica[name])}")
    return wrong


REPLICA = """.subckt replica biasn ipdiv ibea en vcc gnd
xdivider outp outn innp innn ipdiv vcc gnd divider
xcopy innp innn copyp copyn biasn vcc gnd copy_cell
xea outp outn copyn copyp biasn ibea en vcc gnd ea
.ends replica
"""

BENCH = """xdivider outp outn innp innn ipdiv vcc 0 divider
xcopy cinp cinn copyp copyn biasn vcc 0 copy_cell
xea outp outn copyn copyp biasn_ea ibea en vcc 0 ea
"""


class ReplicaWiring(unittest.TestCase):
    def test_project_files_agree(self):
        replica = (ROOT / "spice" / "replica.sp").read_text()
        bench = (ROOT / "benches" / "replica.sp").read_text()
        self.assertEqual(differences(replica, bench), [])

    def test_same_wiring(self):
        self.assertEqual(differences(REPLICA, BENCH), [])

    def test_swapped_feedback(self):
        bench = BENCH.replace("copyn copyp biasn_ea", "copyp copyn biasn_ea")
        self.assertEqual(len(differences(REPLICA, bench)), 1)
        replica = REPLICA.replace("copyn copyp biasn", "copyp copyn biasn")
        self.assertEqual(len(differences(replica, BENCH)), 1)

    def test_swapped_copy_input(self):
        bench = BENCH.replace("xcopy cinp cinn", "xcopy cinn cinp")
        self.assertIn("xcopy", differences(REPLICA, bench)[0])

    def test_missing_block(self):
        with self.assertRaises(ValueError):
            differences(REPLICA, BENCH.replace("xea ", "* xea "))
        with self.assertRaises(ValueError):
            differences(REPLICA.replace(".subckt replica", ".subckt other"), BENCH)


if __name__ == "__main__":
    unittest.main()
