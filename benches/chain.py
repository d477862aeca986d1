#!/usr/bin/env python3
"""chain: the whole circuit read at 2.4 GHz from -50 to 0 dBm in 10 dB steps, codes at 32, then at +5 and +10 dBm.

With --low it reads -60 and -50 dBm instead, a record outside CI (make block-chainlow).
"""
import sys

import wholecircuit as wc

LEVELS = [-50, -40, -30, -20, -10, 0]
STEP_LEVELS = [-50, -40, -30, -20, -10]
LOW_LEVELS = [-60, -50]

# The largest input is +10 dBm. Trapezoidal integration at 30 ps stops there, so this short run uses gear at 10 ps.
TOP_LEVELS = [5, 10]
TOP_NUMERICS = ("gear", "10p")
INPUT_DEVICES = ("xdut.xchain.xa1", "xdut.xchain.xd0", "xdut.xchain.xdtop")


def step_deviation(values, levels=STEP_LEVELS, step_v=0.2):
    """Worst deviation of a 10 dB step of VOUT from 200 mV, in percent."""
    steps = [values[high] - values[low] for low, high in zip(levels, levels[1:])]
    return max(abs(step - step_v) / step_v * 100 for step in steps)


def top_rise(values, levels=(0, *TOP_LEVELS)):
    """Smallest rise of VOUT from one level to the next, in mV; negative where the output folds back."""
    if len(levels) < 2:
        raise ValueError("a rise needs two levels")
    return min((values[high] - values[low]) * 1000 for low, high in zip(levels, levels[1:]))


def top_run(head, netlist, state, workdir):
    """+5 and +10 dBm from the settled state; returns the log and the run's CPU seconds."""
    saves, probes = wc.junction_blocks(INPUT_DEVICES)
    before = wc.cpu_seconds()
    deck = wc.rf_deck(head, netlist, state, TOP_LEVELS, title="chain readings at the largest inputs",
                      before=saves, control=probes, numerics=TOP_NUMERICS)
    text = wc.run(deck, "top", workdir)
    return text, wc.cpu_seconds() - before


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
        print(f"vce_max_v = {wc.figure(text, 'vce_max_v'):.4f}")
        return
    print(f"step_dev_pct = {step_deviation(values):.3f}")
    print(f"vce_max_v = {wc.figure(text, 'vce_max_v'):.4f}")

    top_text, top_cpu = top_run(head, netlist, state, workdir)
    top = wc.readings(top_text, TOP_LEVELS)
    for level in TOP_LEVELS:
        print(f"reading at +{level} dBm: {top[level]:.4f} V")
    print(f"top_rise_mv = {top_rise({0: values[0], **top}):.2f}")
    print(f"top_vce_max_v = {wc.figure(top_text, 'vce_max_v'):.4f}")
    print(f"top_vbc_max_v = {wc.figure(top_text, 'vbc_max_v'):.4f}")
    print(f"top_cpu_s = {top_cpu:.1f}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments not in ([], ["--low"]):
        sys.exit(f"usage: chain.py [--low], not {' '.join(arguments)}")
    wc.main(lambda: body(low=arguments == ["--low"]))
