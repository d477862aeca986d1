#!/usr/bin/env python3
"""convergence: the -30 dBm reading at codes 32 under each integration method and step against trapezoidal at 10 ps."""
import wholecircuit as wc

LEVELS = [-40, -30]
CASES = [("trap", "10p"), ("trap", "30p"), ("gear", "10p"), ("gear", "30p")]
TOLERANCE_MV = 2.0


def body():
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    head = wc.header(head_path)
    state, _ = wc.settle(head, netlist, workdir, "settle")

    values = {}
    for method, step in CASES:
        name = f"{method}_{step}"
        text = wc.run(wc.rf_deck(head, netlist, state, LEVELS, numerics=(method, step), title=name), name, workdir)
        values[name] = wc.readings(text, LEVELS)[-30]
    reference = values["trap_10p"]
    for name, value in values.items():
        error_mv = (value - reference) * 1000
        verdict = "within" if abs(error_mv) <= TOLERANCE_MV else "outside"
        print(f"{name}: {value:.4f} V, {error_mv:+.2f} mV, {verdict} {TOLERANCE_MV:g} mV")
        print(f"{name}_error_mv = {error_mv:.3f}")


if __name__ == "__main__":
    wc.main(body)
