"""Block-bench decks of the model bench: operating point, output amplifier, chain and detectors."""
import math
import re

import wholecircuit as wc

ROOT = wc.ROOT
RAMP_S = 0.3e-6
SETTLE_TOLERANCE_V = 0.1e-3

# injected summing-node currents of the output amplifier bench
INJECT_LOW_A = 100e-6
INJECT_HIGH_A = 200e-6
INJECT_ICP_A = 150e-6

# fold transfer: a detector difference split half into each fold node
FOLD_STEP_A = 200e-6

# Chain carrier levels for the stage limits and the detector laws, and the window each level is read over. The run
# starts with no carrier for the detectors' currents at rest.
CHAIN_LEVELS_DBM = [None, -50, -45, -40, -35, -30, -25, -20, -15, -10, -5, 0, 5]
CHAIN_LEVEL_S = 20e-9
CHAIN_SETTLE_S = 12e-9
READ_CYCLES = 10
DETECTORS = ["dtop", "d0", "d1", "d2", "d3", "d4", "d5"]

# envelope steps, well clear of the window read at the end of the level before
STEP_DELAY_S = 1e-9
STEP_EDGE_S = 0.15e-9

STAGE_INPUTS = [("xchain.in1", "xchain.acg")] + [(f"xchain.i{k}p", f"xchain.i{k}n") for k in range(2, 7)]
TAP = ("xchain.top", "xchain.acg")


def header_param(head, name):
    """A .param value of the corner's header, as a number."""
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", head, re.M)
    if len(values) != 1:
        raise wc.BenchError(f"the header sets {name} {len(values)} times")
    return float(values[0])


def bits(code):
    if not 0 <= code < 64:
        raise ValueError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def code_pins(head, slp, icp):
    """Slope pins from 1.2 V logic through 1 kohm, intercept pins at the level shifters' VCC levels."""
    vdd = header_param(head, "vdd")
    vdd_dig = header_param(head, "vdd_dig")
    lines = []
    for index, value in zip(range(5, -1, -1), bits(slp)):
        lines += [f"vslp{index} slp{index}_s 0 {value * vdd_dig:g}", f"rslp{index} slp{index}_s slp{index} 1k"]
    for index, value in zip(range(5, -1, -1), bits(icp)):
        lines.append(f"vicp{index} icp{index} 0 {value * vdd:g}")
    return "\n".join(lines)


def alter_codes(head, slp=None, icp=None):
    vdd = header_param(head, "vdd")
    vdd_dig = header_param(head, "vdd_dig")
    lines = []
    if slp is not None:
        lines += [f"alter vslp{index} dc = {value * vdd_dig:g}" for index, value in zip(range(5, -1, -1), bits(slp))]
    if icp is not None:
        lines += [f"alter vicp{index} dc = {value * vdd:g}" for index, value in zip(range(5, -1, -1), bits(icp))]
    return "\n".join(lines)


SUM_PINS = "slp5 slp4 slp3 slp2 slp1 slp0 icp5 icp4 icp3 icp2 icp1 icp0"


def bias_part(supply="{vdd}"):
    """Bias block on EN at VCC, as the level shifter delivers it."""
    return f"""vcc vcc 0 {supply}
ven en 0 {supply}
xbias en vstg ipdiv ibgdet ibgoa iptoa iboa ibea ibcmp vcc 0 bias
xmbc ibcmp ibcmp 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
cwire_vstg vstg 0 100f"""


def chain_part(sum_v, biasn_v=None):
    """The chain with its summing node held; the replica loop sets BIASN unless biasn_v holds it."""
    if biasn_v is None:
        loop = "xrep biasn ipdiv ibea en vcc 0 replica"
    else:
        # The loop is far slower than the carrier, so a held BIASN is what the chain sees at RF.
        loop = (f"vbiasn biasn 0 {biasn_v:.7g}\n"
                "rdiv vcc ipdiv 3k\n"
                "xmea ibea ibea 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u")
    return f"""{loop}
xchain rfin sum biasn vstg ibgdet vcc 0 chain
cwire_biasn biasn 0 50f
vsum sum 0 {sum_v:.7g}
vrf rf 0 dc 0 ac 1
rsrc rf rfin 50"""


def outamp_part(head, slp=32, icp=32, inject_a=INJECT_ICP_A):
    """The output amplifier with its load, on the bias block's lines; a current source stands in for the chain."""
    return f"""vmpt iptoa iptoa_o 0
vmbg ibgoa ibgoa_o 0
xout osum vout {SUM_PINS} ibgoa_o iptoa_o iboa en vcc 0 outamp
iinj osum 0 dc {inject_a:g} ac 1
cwire_osum osum 0 30f
rload vout 0 10k
cload vout 0 10p
{code_pins(head, slp, icp)}"""


def nodeset(state_text, keep):
    """The state's node voltages as .nodeset lines, for the nodes this deck holds."""
    lines = []
    for line in state_text.splitlines():
        match = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line)
        if match and keep(match.group(1)):
            lines.append(f".nodeset v({match.group(1)}) = {match.group(2)}")
    if not lines:
        raise wc.BenchError("the operating-point state holds none of this deck's nodes")
    return "\n".join(lines)


def initial(state_text, keep):
    """The state's node voltages as .ic lines, for the nodes this deck holds."""
    return nodeset(state_text, keep).replace(".nodeset ", ".ic ")


def settle_loop(state, watched):
    """Hold at 1 ns steps until every watched node moved less than 0.1 mV over 200 ns, then write the state."""
    return f"""save {' '.join(f'v({node})' for node in watched)}
{wc.hold_loop(watched, SETTLE_TOLERANCE_V)}let settled_at = time[length(time) - 1]
if settled < 1
  echo "Error: the block operating point still moves at $&settled_at s"
  quit 1
end
echo "settled_at_s = $&settled_at"
wrnodev {state}"""


def ramp_deck(head, netlist, state):
    """Bias block, replica loop, chain and output amplifier ramped from 0 V to their operating point.

    A plain .op of these blocks fails at the fast corner (npn13G2 self-heating), so every later deck starts from
    the state that this ramp writes.
    """
    supply = f"pwl(0 0 {RAMP_S:.3g} {{vdd}})"
    return f"""* model bench: blocks ramped to their operating point
{head}
.option method=gear
.include {netlist}
.include {ROOT}/spice/chain.sp
.include {ROOT}/spice/replica.sp
{bias_part(supply)}
{chain_part(1.0)}
{outamp_part(head)}

.control
{settle_loop(state, ["biasn", "vout", "osum"])}
.endc
.end
"""


OUTAMP_NODES = {"vcc", "en", "vstg", "ipdiv", "ibgdet", "ibgoa", "iptoa", "iboa", "ibea", "ibcmp", "iptoa_o", "ibgoa_o",
                "osum", "vout"} | {f"{pin}{index}{side}" for pin in ("slp", "icp") for index in range(6)
                                   for side in ("", "_s")}
CHAIN_NODES = {"vcc", "en", "vstg", "ipdiv", "ibgdet", "ibgoa", "iptoa", "iboa", "ibea", "ibcmp", "biasn", "sum",
               "rfin", "rf"}


def outamp_keep(node):
    return node.startswith(("xbias.", "xout.")) or node in OUTAMP_NODES


def outamp_deck(head, netlist, state_text):
    """Output amplifier transfer: R_F at every slope code, the summing-node current at every intercept code, the
    bias currents of the temperature term, and the pole from the summing node to VOUT."""
    lines = []
    for slp in range(64):
        lines += [alter_codes(head, slp=slp, icp=32)]
        for name, current in (("low", INJECT_LOW_A), ("high", INJECT_HIGH_A)):
            lines += [f"alter iinj dc = {current:g}", "op", "let reading = v(vout)",
                      f'echo "slp_{slp:02d}_vout_{name} = $&reading"', "destroy all"]
    lines += [alter_codes(head, slp=32), f"alter iinj dc = {INJECT_ICP_A:g}"]
    for icp in range(64):
        lines += [alter_codes(head, icp=icp), "op", "let vout_icp = v(vout)",
                  f'echo "icp_{icp:02d}_vout = $&vout_icp"', "destroy all"]
    sweeps = "\n".join(lines)
    return f"""* model bench: output amplifier transfer at every code
{head}
.include {netlist}
{bias_part()}
xmdet ibgdet ibgdet 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
rdiv vcc ipdiv 3k
xmea ibea ibea 0 0 sg13_hv_nmos w=2u l=2u as=0.76p ad=0.76p ps=4.76u pd=4.76u
{outamp_part(head)}
{nodeset(state_text, outamp_keep)}

.control
op
let offset = abs(v(osum) - v(xout.xcore.vref))
if offset > 5m
  echo "Error: the output amplifier's summing node is $&offset V off V_REF"
  quit 1
end
let ptat = i(vmpt)
let bandgap = i(vmbg)
let vref_node = v(xout.xcore.vref)
echo "ptat_a = $&ptat"
echo "bandgap_a = $&bandgap"
echo "vref_node_v = $&vref_node"
ac dec 40 100k 2g
let zt = mag(v(vout))
let zlow = zt[0]
let zcorner = zlow / sqrt(2)
meas ac pole_hz when zt = zcorner fall = 1
echo "transimpedance_ohm = $&zlow"
echo "pole_hz = $&pole_hz"
destroy all
{sweeps}
.endc
.end
"""


def chain_keep(node):
    return node.startswith(("xbias.", "xrep.", "xchain.")) or node in CHAIN_NODES


def chain_small_deck(head, netlist, state_text, sum_v, frequencies, state_out):
    """Chain at its operating point: DC state, fold transfer, small-signal gains at each frequency, and .noise."""
    gains = []
    for index, frequency in enumerate(frequencies):
        gains.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        gains.append(f"let g = mag(v(xchain.in1) - v(xchain.acg))")
        gains.append(f'echo "f{index}_input_gain = $&g"')
        gains.append(f"let g = mag(v(xchain.top) - v(xchain.acg))")
        gains.append(f'echo "f{index}_tap_gain = $&g"')
        for k in range(1, 6):
            (ip, inn), (op, on) = STAGE_INPUTS[k - 1], STAGE_INPUTS[k]
            gains.append(f"let g = mag(v({op}) - v({on})) / mag(v({ip}) - v({inn}))")
            gains.append(f'echo "f{index}_stage{k}_gain = $&g"')
        gains.append(f"let g = mag(v(xchain.i6p) - v(xchain.i6n))")
        gains.append(f'echo "f{index}_chain_gain = $&g"')
        gains.append("destroy all")
    dc_nodes = ["biasn", "vstg", "ibgdet", "xchain.fa", "xchain.fb", "xchain.in1", "xchain.acg", "xchain.top",
                "xchain.i2p", "xchain.i2n", "xchain.m2"]
    dc_echo = "\n".join(f'let node = v({node})\necho "dc_{node.replace("xchain.", "")} = $&node"'
                        for node in dc_nodes)
    return f"""* model bench: chain gains, fold transfer and noise at the operating point
{head}
.include {netlist}
.include {ROOT}/spice/chain.sp
.include {ROOT}/spice/replica.sp
{bias_part()}
{chain_part(sum_v)}
ifa xchain.fa 0 dc 0
ifb xchain.fb 0 dc 0
{nodeset(state_text, chain_keep)}

.control
op
if v(biasn) < 1.0
  echo "Error: no valid operating point, BIASN $&v(biasn) V"
  quit 1
end
{dc_echo}
let standing = -i(vsum)
echo "standing_a = $&standing"
wrnodev {state_out}

* fold transfer: half the step pulled from the I1+I2 node, half pushed into the I3 node
alter ifa dc = {FOLD_STEP_A / 2:g}
alter ifb dc = {-FOLD_STEP_A / 2:g}
op
let folded = -i(vsum)
echo "folded_a = $&folded"
alter ifa dc = {FOLD_STEP_A / 4:g}
alter ifb dc = {-FOLD_STEP_A / 4:g}
op
let folded_half = -i(vsum)
echo "folded_half_a = $&folded_half"
alter ifa dc = 0
alter ifb dc = 0
destroy all

{chr(10).join(gains)}

noise v(xchain.i6p, xchain.i6n) vrf dec 20 10meg 20g
setplot noise2
let noise_out = onoise_total
echo "noise_out_v = $&noise_out"
.endc
.end
"""


def cycles_window(frequency, level_s, read_cycles, settle_s=CHAIN_SETTLE_S):
    """Length of each level and the span read at its end, both whole carrier periods; at low frequencies the
    level grows so that the read window still starts settle_s after the step."""
    period = 1 / frequency
    read_s = read_cycles * period
    length = max(level_s, read_s + settle_s)
    length = math.ceil(length / period - 1e-9) * period
    return length, read_s


def fundamental_lines(name, plus, minus, start, stop, frequency):
    """Control lines that echo the carrier amplitude of v(plus) - v(minus) between start and stop."""
    return f"""let x = v({plus}) - v({minus})
let xs = x * sin({2 * math.pi * frequency:.10g} * time)
let xc = x * cos({2 * math.pi * frequency:.10g} * time)
meas tran qs integ xs from={start:.6g} to={stop:.6g}
meas tran qc integ xc from={start:.6g} to={stop:.6g}
let amplitude = 2 / {stop - start:.6g} * sqrt(qs * qs + qc * qc)
echo "{name} = $&amplitude\""""


def detector_current(detector):
    """Control expression of a chain detector's (I1 + I2) - I3 from its devices' collector currents."""
    device = f"@q.xchain.x{detector}.xq{{}}.qnpn13g2[ic]"
    return " + ".join(device.format(name) for name in ("1", "2")) + " - " + " - ".join(
        device.format(name) for name in ("3a", "3b"))


def chain_large_deck(head, netlist, op_text, sum_v, biasn_v, frequency):
    """The chain with BIASN held and the carrier stepped through the levels: carrier amplitude at every stage input
    and the tap, and every detector's own current as its stage drives it."""
    level_s, read_s = cycles_window(frequency, CHAIN_LEVEL_S, READ_CYCLES)
    method, step = wc.rf_numerics(head)
    values = [0.0 if level is None else wc.amplitude(level) for level in CHAIN_LEVELS_DBM]
    envelope = wc.envelope_steps(values, level_s, STEP_DELAY_S, STEP_EDGE_S)
    reads = [f"let {name} = {detector_current(name)}" for name in DETECTORS]
    for index in range(len(CHAIN_LEVELS_DBM)):
        stop = (index + 1) * level_s
        start = stop - read_s
        reads.append(fundamental_lines(f"l{index}_tap", *TAP, start, stop, frequency))
        for k, (plus, minus) in enumerate(STAGE_INPUTS):
            reads.append(fundamental_lines(f"l{index}_node{k + 1}", plus, minus, start, stop, frequency))
        for name in DETECTORS:
            reads.append(f"meas tran current avg {name} from={start:.6g} to={stop:.6g}")
            reads.append(f'echo "l{index}_{name}_a = $&current"')
        reads.append(f"meas tran pulled avg i(vsum) from={start:.6g} to={stop:.6g}")
        reads.append(f'let pulled = -pulled\necho "l{index}_sum_a = $&pulled"')
    stop_s = len(CHAIN_LEVELS_DBM) * level_s
    saves = " ".join(f"v({node})" for pair in STAGE_INPUTS + [TAP] for node in pair)
    probes = " ".join(f"@q.xchain.x{name}.xq{device}.qnpn13g2[ic]" for name in DETECTORS
                      for device in ("1", "2", "3a", "3b"))

    def keep(node):
        return node.startswith(("xbias.", "xchain.")) or node in CHAIN_NODES - {"biasn", "sum"}

    return f"""* model bench: chain carrier amplitudes and detector currents, BIASN held
{head}
.option method={method}
.include {netlist}
.include {ROOT}/spice/chain.sp
{bias_part()}
{chain_part(sum_v, biasn_v)}
benv env 0 v = {envelope}
brf 0 rfin i = v(env) * sin({2 * math.pi * frequency:.10g} * time) / 50
{initial(op_text, keep)}

.control
save {saves} {probes} i(vsum)
tran {step} {stop_s:.6g} 0 {step}
if time[length(time) - 1] < {stop_s * 0.9999:.6g}
  echo "Error: the chain carrier run stopped early"
  quit 1
end
{chr(10).join(reads)}
.endc
.end
"""
