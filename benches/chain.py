#!/usr/bin/env python3
"""chain: the whole circuit read at 2.4 GHz from -50 to 0 dBm in 10 dB steps, codes at 32.

With --low it reads -60 and -50 dBm instead, a record outside CI (make block-chainlow).
"""
import sys

import wholecircuit as wc

LEVELS = [-50, -40, -30, -20, -10, 0]
STEP_LEVELS = [-50, -40, -30, -20, -10]
LOW_LEVELS = [-60, -50]


def step_deviation(values, levels=STEP_LEVELS, step_v=0.2):
    """Worst deviation of a 10 dB step of VOUT from 200 mV, in percent."""
    steps = [values[high] - values[low] for low, high in zip(levels, levels[1:])]
    return max(abs(step - step_v) / step_v * 100 for step in steps)


def body(low=False):
    levels = LOW_LEVELS if low else LEVELS
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    head = wc.header(head_path)

    state, settled = wc.settle(head, netlist, workdir, "settle")
    print(f"no-input reading: {settled['vout']:.4f} V")

    text = wc.run(wc.rf_deck(head, netlist, state, levels, title="chain readings"), "carrier", workdir)
    values = wc.readings(text, levels)
    for level in levels:
        print(f"reading at {level} dBm: {values[level]:.4f} V")
    if low:
        print(f"step_low_pct = {step_deviation(values, LOW_LEVELS):.3f}")
    else:
        print(f"step_dev_pct = {step_deviation(values):.3f}")
    print(f"vce_max_v = {wc.figure(text, 'vce_max_v'):.4f}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments not in ([], ["--low"]):
        sys.exit(f"usage: chain.py [--low], not {' '.join(arguments)}")
    wc.main(lambda: body(low=arguments == ["--low"]))
