#!/usr/bin/env python3
"""convergence: the -30 dBm reading at codes 32 under each integration method and step against a fine reference."""
import wholecircuit as wc

LEVELS = [-40, -30]
# Trapezoidal at 10 ps is the reference; where it stops (hot runs), gear at 5 ps takes its place.
REFERENCES = [("trap", "10p"), ("gear", "5p")]
CASES = [("trap", "30p"), ("gear", "10p"), ("gear", "30p")]
TOLERANCE_MV = 2.0


def name_of(method, step):
    return f"{method}_{step}"


def errors_mv(values, reference):
    """Each run's -30 dBm reading against the reference's, in mV; a stopped run (None) stays None."""
    if values.get(reference) is None:
        raise wc.BenchError(f"no reading from the reference {reference}")
    base = values[reference]
    return {name: None if value is None else (value - base) * 1000 for name, value in values.items()}


def reading(head, netlist, workdir, state, method, step):
    """The -30 dBm reading of one method and step, or None where ngspice stops the run."""
    name = name_of(method, step)
    try:
        text = wc.run(wc.rf_deck(head, netlist, state, LEVELS, numerics=(method, step), title=name), name, workdir)
    except wc.BenchError as stop:
        print(f"{name}: stopped ({stop})")
        return None
    return wc.readings(text, LEVELS)[-30]


def body():
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    head = wc.header(head_path)
    state, _ = wc.settle(head, netlist, workdir, "settle")

    values = {}
    reference = None
    for method, step in REFERENCES:
        name = name_of(method, step)
        values[name] = reading(head, netlist, workdir, state, method, step)
        if values[name] is not None:
            reference = name
            break
    if reference is None:
        raise wc.BenchError("no reference run reached its end")
    for method, step in CASES:
        values[name_of(method, step)] = reading(head, netlist, workdir, state, method, step)

    used = name_of(*wc.rf_numerics(head, LEVELS))
    errors = errors_mv(values, reference)
    print(f"reference: {reference}, used here: {used}")
    for name, error_mv in errors.items():
        if error_mv is None:
            continue
        verdict = "within" if abs(error_mv) <= TOLERANCE_MV else "outside"
        print(f"{name}: {values[name]:.4f} V, {error_mv:+.2f} mV, {verdict} {TOLERANCE_MV:g} mV")
        print(f"{name}_error_mv = {error_mv:.3f}")
    if errors.get(used) is None:
        raise wc.BenchError(f"the method used here, {used}, did not run to its end")
    print(f"used_error_mv = {errors[used]:.3f}")


if __name__ == "__main__":
    wc.main(body)
