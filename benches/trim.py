#!/usr/bin/env python3
"""trim: the production trim at 27 C and 3.3 V on the corner's process, then readings at the corner."""
import wholecircuit as wc
import trimcalc

TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDD_DIG = 1.2
READ_LEVELS = [-40, -20]
SAR_LEVEL_DBM = -30
# Half an intercept step (0.16 dB at 20 mV/dB) below 1.000 V, so the search rounds instead of truncating.
SAR_REFERENCE_V = 1.000 - 0.0029
SAR_PERIOD_S = 50e-9
SAR_START_S = 120e-9
SAR_STOP_S = 1.06e-6
BITS = 6


def sar_parts():
    """trim_sar in Icarus through d_cosim, with the tester's clock, reset and start at 1.2 V."""
    period = SAR_PERIOD_S
    start = SAR_START_S
    return f"""* XSPICE lowers trtol to 1 wherever an A device is present, which nearly tripled the search's time points.
* xtrtol puts back the trtol of every other carrier run, whose readings the convergence record checks.
.option xtrtol=7
vclk clk_s 0 pulse(0 {{vdd_dig}} {period / 2:.4g} 200p 200p {period / 2 - 200e-12:.4g} {period:.4g})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 50n 0 50.2n {{vdd_dig}})
rrst rst_s rst_n 100
vstart start_s 0 pwl(0 0 {start:.4g} 0 {start + 0.2e-9:.4g} {{vdd_dig}} {start + 0.1e-6:.4g} {{vdd_dig}} {start + 0.1002e-6:.4g} 0)
rstart start_s start 100

* One threshold for both bridge levels: a band between them gives X on every edge, which Icarus counts twice.
aclk [clk rst_n start cmp_out] [dclk drst dstart dcmp] tologic
.model tologic adc_bridge in_low = {{0.5 * vdd_dig}} in_high = {{0.5 * vdd_dig}} rise_delay = 10p fall_delay = 10p
asar [dclk drst dstart dcmp] [dicp5 dicp4 dicp3 dicp2 dicp1 dicp0 dcmpclk ddone] sar
.model sar d_cosim simulation = "ivlng" sim_args = ["{wc.ROOT}/build/trim_sar_bench.vvp"] delay = 100p
adac [dicp5 dicp4 dicp3 dicp2 dicp1 dicp0 dcmpclk ddone] [icp5_s icp4_s icp3_s icp2_s icp1_s icp0_s clk_cmp_s done] tovolts
.model tovolts dac_bridge out_low = 0 out_high = {{vdd_dig}} out_undef = {{vdd_dig / 2}} t_rise = 200p t_fall = 200p

* the logic drives the pins through 1 kohm, as the tester's pins do
ricp5 icp5_s icp5 1k
ricp4 icp4_s icp4 1k
ricp3 icp3_s icp3 1k
ricp2 icp2_s icp2 1k
ricp1 icp1_s icp1 1k
ricp0 icp0_s icp0 1k
rcmpclk clk_cmp_s cmp_clk 1k"""


def sar_control():
    """Each strobe with VOUT minus CMP_REF and the comparator's answer, then the code found."""
    lines = ["let half = 0.6", "let above = v(vout) - v(cmp_ref)"]
    for strobe in range(1, BITS + 1):
        lines += [
            f"meas tran strobe{strobe} when v(cmp_clk)=0.6 rise={strobe}",
            f"meas tran sample{strobe} when v(cmp_clk)=0.6 fall={strobe}",
            f"meas tran over{strobe} find above at=strobe{strobe}",
            f"let before{strobe} = sample{strobe} - 1n",
            f"meas tran answer{strobe} find v(cmp_out) at=before{strobe}",
            f"let over{strobe}_mv = over{strobe} * 1000",
            f"let kept{strobe} = answer{strobe} gt half",
            f'echo "decision {strobe}: vout - cmp_ref = $&over{strobe}_mv mV, cmp_out $&kept{strobe}"',
        ]
    lines += [
        "let last = length(time) - 1",
        "let icp_found = 32 * (v(icp5_s)[last] gt half) + 16 * (v(icp4_s)[last] gt half) "
        "+ 8 * (v(icp3_s)[last] gt half)",
        "+ + 4 * (v(icp2_s)[last] gt half) + 2 * (v(icp1_s)[last] gt half) + (v(icp0_s)[last] gt half)",
        "let done_at_end = v(done)[last] gt half",
        'echo "search done: $&done_at_end"',
        'echo "search code: $&icp_found"',
        f"meas tran vout_end avg v(vout) from={SAR_STOP_S - 30e-9:.4g} to={SAR_STOP_S:.4g}",
        'echo "search vout: $&vout_end V"',
    ]
    return "\n".join(lines)


def body():
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    trim_head = wc.header(head_path, TRIM_TEMP, TRIM_VDD, TRIM_VDD_DIG)
    corner_head = wc.header(head_path)

    # step 1, both codes at 32, at 27 C and 3.3 V
    state, _ = wc.settle(trim_head, netlist, workdir, "trim_settle")
    text = wc.run(wc.rf_deck(trim_head, netlist, state, READ_LEVELS, title="trim step 1"), "step1", workdir)
    raw = wc.readings(text, READ_LEVELS)
    raw_slope, raw_error = trimcalc.line(raw[-40], raw[-20])
    print(f"untrimmed at 27 C, 3.3 V: slope {raw_slope:.3f} mV/dB")
    print(f"intercept_raw_db = {raw_error:.3f}")

    # step 2, slope code from the two readings
    slp, clipped = trimcalc.slope_code(raw_slope)
    print(f"slp_code = {slp}")
    if clipped:
        print("note: the slope code hit the end of its range")

    # The tester waits after the slope code change, since a cleared bit's switch gate charges through its pull-up
    # for about a microsecond, so the search starts from a state settled with the new code.
    if slp != 32:
        state, _ = wc.settle(trim_head, netlist, workdir, "slope_settle", slp=slp)

    # step 3, intercept search at -30 dBm against CMP_REF half a step below 1.000 V
    deck = wc.rf_deck(trim_head, netlist, state, [SAR_LEVEL_DBM], slp=slp, level_s=SAR_STOP_S, read=False,
                      extra=sar_parts(), before=f"alter vref dc = {SAR_REFERENCE_V}", control=sar_control(),
                      clock=False, icp_pins=False, save="v(cmp_out) v(cmp_ref) v(cmp_clk) v(done) "
                      "v(icp5_s) v(icp4_s) v(icp3_s) v(icp2_s) v(icp1_s) v(icp0_s)", title="trim search")
    text = wc.run(deck, "step3", workdir)
    for line in text.splitlines():
        if line.startswith(("decision ", "search vout")):
            print(line)
    icp = trimcalc.search_result(text)
    print(f"icp_code = {icp}")

    # readings at the corner with the codes held
    state, _ = wc.settle(corner_head, netlist, workdir, "corner_settle", slp=slp, icp=icp)
    text = wc.run(wc.rf_deck(corner_head, netlist, state, READ_LEVELS, slp=slp, icp=icp,
                             title="trimmed readings at the corner"), "corner", workdir)
    held = wc.readings(text, READ_LEVELS)
    slope, error = trimcalc.line(held[-40], held[-20])
    print(f"slope_mv_db = {slope:.4f}")
    print(f"intercept_err_db = {error:.4f}")


if __name__ == "__main__":
    wc.main(body)
