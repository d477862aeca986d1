#!/usr/bin/env python3
"""noise: .noise of the chain at its settled operating point, referred to the 50 ohm source (an estimate)."""
import re

import wholecircuit as wc


def body():
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    head = wc.header(head_path)

    state, _ = wc.settle(head, netlist, workdir, "settle")

    # The settled state seeds the operating point; Newton from scratch fails at the fast corner.
    nodeset = re.sub(r"^\.ic ", ".nodeset ", (workdir / state).read_text(), flags=re.M)
    (workdir / "settle.nodeset").write_text(nodeset)
    deck = f"""* noise: output noise at the last detector's input over the chain's gain
{head}
.option method=gear
.include {netlist}
{wc.circuit()}
{wc.pins(32, 32)}
vcc vcc 0 {{vdd}}
vdd12 vdd12 0 {{vdd_dig}}
.include settle.nodeset

.control
op
if v(xdut.biasn) < 1.0
  echo "Error: no valid operating point"
  quit 1
end
noise v(xdut.xchain.i6p, xdut.xchain.i6n) vrf dec 20 10meg 20g
setplot noise2
set vn_out = "$&onoise_total"
ac lin 1 2.4g 2.4g
let gain = abs(v(xdut.xchain.i6p) - v(xdut.xchain.i6n))
let gain_db = db(gain)
echo "chain_gain_db = $&gain_db"
let vn_src = $vn_out / gain
* available power of a source EMF into a matched load, as a sine of equal power
let floor_dbm = db(vn_src / sqrt(4*50*1e-3))
echo "floor_dbm = $&floor_dbm"
.endc
.end
"""
    text = wc.run(deck, "noise", workdir)
    print(f"chain_gain_db = {wc.figure(text, 'chain_gain_db'):.3f}")
    print(f"floor_dbm = {wc.figure(text, 'floor_dbm'):.3f}")
    print("note: the noise floor is a .noise estimate, output noise from 10 MHz to 20 GHz over the gain at 2.4 GHz")


if __name__ == "__main__":
    wc.main(body)
