#!/usr/bin/env python3
"""idd: VCC current with no input and at 0 dBm, codes at 32."""
import wholecircuit as wc


def body():
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    head = wc.header(head_path)

    # the settled ramp is a transient too, so its last 50 ns give the idle current
    state, settled = wc.settle(head, netlist, workdir, "settle")
    idle = settled["idd"]

    control = f"""meas tran ifull avg i(vcc) from={wc.READ_FROM_S:.4g} to={wc.LEVEL_S:.4g}
let full_ma = -ifull * 1000
echo "idd_0dbm_ma = $&full_ma"
"""
    text = wc.run(wc.rf_deck(head, netlist, state, [0], control=control, title="supply current at 0 dBm"),
                  "carrier", workdir)
    full = wc.figure(text, "idd_0dbm_ma")
    print(f"idd_idle_ma = {idle:.4f}")
    print(f"idd_0dbm_ma = {full:.4f}")
    print(f"vout_0dbm_v = {wc.readings(text, [0])[0]:.4f}")
    print(f"idd_ma = {max(idle, full):.4f}")


if __name__ == "__main__":
    wc.main(body)
