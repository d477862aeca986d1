#!/usr/bin/env python3
"""enable: EN rising with the carrier applied, time until VOUT stays within 20 mV (1 dB) of its final value."""
import os

import wholecircuit as wc

EN_AT_S = 20e-9
RUN_S = 1.2e-6
BAND_V = 0.02
FLAT_V = 0.002


def enable_control(run_s=RUN_S):
    """Final value over the last 50 ns, drift against 250 ns earlier, and the last time outside the band."""
    return f"""meas tran vfinal avg v(vout) from={run_s - 50e-9:.4g} to={run_s:.4g}
meas tran vearly avg v(vout) from={run_s - 300e-9:.4g} to={run_s - 250e-9:.4g}
meas tran ten when v(en)=0.6 rise=1
let outside = abs(v(vout) - vfinal) gt {BAND_V}
let tlast = vecmax(time * outside)
let settle_ns = (tlast - ten) * 1e9
let drift_mv = abs(vfinal - vearly) * 1000
echo "vout_final_v = $&vfinal"
echo "drift_mv = $&drift_mv"
echo "settle_ns = $&settle_ns"
"""


def judge(log_text):
    """Settling time in ns; a VOUT still drifting at the end of the run voids it."""
    drift = wc.figure(log_text, "drift_mv")
    settle_ns = wc.figure(log_text, "settle_ns")
    if drift > FLAT_V * 1000:
        raise wc.BenchError(f"VOUT still drifts {drift:.2f} mV over the last 300 ns, so the run is too short "
                            "to judge settling")
    if settle_ns < 0:
        raise wc.BenchError(f"settling time {settle_ns:.1f} ns lies before the EN edge")
    return settle_ns, drift


def body():
    head_path, netlist, workdir = wc.environment()
    level = float(os.environ.get("SIGNOFF_PIN_DBM", "nan"))
    if level != level:
        raise wc.BenchError("SIGNOFF_PIN_DBM is not set; the row gives the input level")
    wc.spice_init(workdir)
    head = wc.header(head_path)

    state, settled = wc.settle(head, netlist, workdir, "settle", enabled=False)
    print(f"vce_ramp_off_v = {settled['ramp_vce']:.4f}")

    edge = f"pwl(0 0 {EN_AT_S:.3g} 0 {EN_AT_S + 0.2e-9:.4g} {{vdd_dig}})"
    deck = wc.rf_deck(head, netlist, state, [level], level_s=RUN_S, read=False, en=edge, save="v(en)",
                      control=enable_control(), title=f"enable at {level:g} dBm")
    text = wc.run(deck, "carrier", workdir)

    settle_ns, drift = judge(text)
    print(f"vout_final_v = {wc.figure(text, 'vout_final_v'):.4f}")
    print(f"drift_mv = {drift:.3f}")
    print(f"settle_ns = {settle_ns:.1f}")
    print(f"vce_max_v = {wc.figure(text, 'vce_max_v'):.4f}")


if __name__ == "__main__":
    wc.main(body)
