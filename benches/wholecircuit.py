"""Whole-circuit runs: supply ramp to a settled state, then the carrier in a second transient.

The ramp runs with gear integration at 1 ns steps, since trapezoidal integration stops in the start-up and a .op
of the whole circuit fails at the fast corner. Its last state is written with wrnodev, and the carrier run starts
from it through .ic with trapezoidal integration at 30 ps.
"""
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimcalc  # noqa: E402
import vce_probes  # noqa: E402

SOURCES = sorted(str(path) for path in (ROOT / "spice").glob("*.sp"))
TOP_NETS = ("rfin vout en slp5 slp4 slp3 slp2 slp1 slp0 icp5 icp4 icp3 icp2 icp1 icp0 "
            "cmp_ref cmp_clk cmp_out vcc vdd12 0")

CARRIER_HZ = 2.4e9
RAMP_S = 0.3e-6
# At 5 ns the ramp stopped now and then in the bias core or the copy cell, whose npn13G2 start from zero current and
# can turn their self-heating node NaN; which one did so moved with every change of the netlist.
HOLD_STEP_S = 1e-9
SETTLE_WINDOW_S = 200e-9
SETTLE_TOLERANCE_V = 0.3e-3
DISABLED_TOLERANCE_V = 1.0
SETTLE_CHECK_S = 100e-9
SETTLE_FIRST_S = 0.9e-6
SETTLE_LIMIT_S = 3e-6

# a reading averages the last 30 ns of its 100 ns level, 144 cycles of the 4.8 GHz ripple
LEVEL_S = 100e-9
ENVELOPE_EDGE_S = 0.5e-9
READ_FROM_S = 70e-9

# carrier runs above this temperature integrate with gear at 10 ps
HOT_C = 60


def circuit(icp_pins=True):
    """The top level with its bench harness; the trim search drives the ICP pins itself."""
    files = ["spice/chain.sp", "spice/replica.sp", "spice/bosun_top.sp", "benches/top_pins.inc"]
    if icp_pins:
        files.append("benches/icp_pins.inc")
    return "\n".join(f".include {ROOT}/{name}" for name in files)


class BenchError(Exception):
    pass


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None


def header(path, temp=None, vdd=None, vdd_dig=None):
    """The corner's header, optionally at another temperature and supply."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not any(line.lower().startswith(".lib") for line in lines):
        raise BenchError(f"{path} holds no model library")
    out = []
    for line in lines:
        if temp is not None and line.startswith(".temp"):
            line = f".temp {temp}"
        elif vdd is not None and re.match(r"\.param\s+vdd\s*=", line):
            line = f".param vdd={vdd}"
        elif vdd_dig is not None and re.match(r"\.param\s+vdd_dig\s*=", line):
            line = f".param vdd_dig={vdd_dig}"
        out.append(line)
    return "\n".join(out)


def spice_init(workdir):
    """The kit's start-up file beside the decks, one thread a run."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise BenchError(f"no {kit}")
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + kit.read_text())


def run(deck_text, name, workdir):
    """Run one deck; any simulator error, stop or non-zero exit fails the bench."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, check=False,
                                env=dict(os.environ, PDK="ihp-sg13g2"))
    text = log.read_text()
    print(f"ngspice {name}: exit {result.returncode}, log {log}")
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*error", line, re.I) or "too small" in line or "aborted" in line
              or re.match(r"\s*meas.* failed", line)]
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited {result.returncode}" + (f": {errors[0]}" if errors else ""))
    if errors:
        raise BenchError(f"ngspice {name}: {errors[0]}")
    return text


def amplitude(dbm):
    """Peak EMF of a 50 ohm source whose available power is dbm."""
    return 2 * (0.1 * 10 ** (dbm / 10)) ** 0.5


def envelope_steps(values, level_s, delay_s=0.0, edge_s=ENVELOPE_EDGE_S):
    """B-source expression of a stepped envelope, one value a slot, each step delay_s into its slot."""
    terms = [f"{values[0]:.6g}"]
    for index in range(1, len(values)):
        change = values[index] - values[index - 1]
        if change:
            terms.append(f"{change:.6g} * (0.5 + 0.5 * tanh((time - {index * level_s + delay_s:.6g}) / {edge_s:.3g}))")
    return " + ".join(terms)


def carrier(levels, level_s=LEVEL_S):
    """Carrier with one level a slot from time 0; None is no carrier.

    The envelope is a sum of smooth steps in a B-source, so it sets no breakpoints; each PWL corner would cost a
    first-order step and a run of short ones.
    """
    values = [0.0 if level is None else amplitude(level) for level in levels]
    envelope = envelope_steps(values, level_s)
    # The harness holds rf at 0 V behind its 50 ohm, so the source EMF enters as its Norton current.
    return (f"benv env 0 v = {envelope}\n"
            f"brf 0 rfin i = v(env) * sin({2 * 3.141592653589793 * CARRIER_HZ:.10g} * time) / 50")


def pins(slp, icp, en=None, clock=True):
    """Code pins, EN and the comparator strobe held low; supplies are the caller's."""
    lines = [f".param slp={slp} icp={icp} rf_amp=0"]
    lines.append("ven en_s 0 {vdd_dig}" if en is None else f"ven en_s 0 {en}")
    if clock:
        lines += ["vclk clk_s 0 0", "rclk clk_s cmp_clk 1k"]
    return "\n".join(lines)


def hold_loop(watched, tolerance_v, step_s=HOLD_STEP_S):
    """Control lines that run the transient in 100 ns pieces from 0.9 us until every watched node has moved less
    than tolerance_v over 200 ns, or 3 us have passed; settled is then 1 or 0, and moved the largest movement."""
    checks = []
    for index, node in enumerate(watched):
        name = "moved" if index == 0 else f"moved{index}"
        checks += [f"  let vwin = v({node}) * window + v({node})[length(time) - 1] * (1 - window)",
                   f"  let {name} = vecmax(vwin) - vecmin(vwin)"]
        if index:
            checks += [f"  if {name} > moved", f"    let moved = {name}", "  end"]
    lines = "\n".join(checks)
    return f"""let check_at = {SETTLE_FIRST_S:.4g}
stop when time > $&check_at
tran {step_s:.3g} {SETTLE_LIMIT_S:.4g} 0 {step_s:.3g}
let settled = 0
let passes = 0
while passes < 30
  let now = time[length(time) - 1]
  let window = (time ge (now - {SETTLE_WINDOW_S:.4g}))
{lines}
  if moved < {tolerance_v:.4g}
    let settled = 1
    break
  end
  if now > {SETTLE_LIMIT_S * 0.999:.4g}
    break
  end
  let check_at = now + {SETTLE_CHECK_S:.4g}
  delete all
  stop when time > $&check_at
  resume
  let passes = passes + 1
end
"""


def settle_control(state, saves="", probes="", step_s=HOLD_STEP_S, tolerance_v=SETTLE_TOLERANCE_V):
    """Hold at 1 ns steps, checking every 100 ns whether VOUT moved less than 0.3 mV over 200 ns."""
    return f"""{saves}
save v(vout) i(vcc) v(xdut.biasn) v(xdut.vstg) v(vcc)
{hold_loop(["vout"], tolerance_v, step_s)}let last = length(time) - 1
let settled_at = time[last]
echo "settle time: $&settled_at s, VOUT moved $&moved V over the last 200 ns"
if settled < 1
  echo "Error: VOUT still moving $&moved V over 200 ns at $&settled_at s"
  quit 1
end
let idle_from = settled_at - 50n
meas tran idle_current avg i(vcc) from=$&idle_from to=$&settled_at
let idle_ma = -idle_current * 1000
let vout_end = v(vout)[last]
let biasn_end = v(xdut.biasn)[last]
let headroom_end = v(vcc)[last] - v(xdut.vstg)[last]
echo "settled vout: $&vout_end V"
echo "settled biasn: $&biasn_end V"
echo "settled vstg below vcc: $&headroom_end V"
echo "settled idd: $&idle_ma mA"
wrnodev {state}
{probes}
"""


def settle_deck(head, netlist, slp=32, icp=32, en=None, state="state.ic", step_s=HOLD_STEP_S,
                tolerance_v=SETTLE_TOLERANCE_V):
    """Supplies ramped from 0 V, held until VOUT moves less than 0.3 mV over 200 ns, state written."""
    ramp = f"{RAMP_S:.3g}"
    return f"""* supply ramp and hold to a settled state, slp {slp}, icp {icp}
{head}
.option method=gear
.include {netlist}
{circuit()}
{pins(slp, icp, en)}
vcc vcc 0 pwl(0 0 {ramp} {{vdd}})
vdd12 vdd12 0 pwl(0 0 {ramp} {{vdd_dig}})

.control
{settle_control(state, *vce_blocks(), step_s=step_s, tolerance_v=tolerance_v)}
echo "ramp_vce_max_v = $vce_peak"
echo "ramp_vce_at: $vce_where"
.endc
.end
"""


def settle(head, netlist, workdir, name, enabled=True, **codes):
    """Run the ramp; returns the state file for the carrier run and the settled readings."""
    state = f"{name}.ic"
    if not enabled:
        # With EN low the output amplifier is off and VOUT only leaks, so the hold ends at its first check.
        codes["en"] = 0
        codes["tolerance_v"] = DISABLED_TOLERANCE_V
    text = run(settle_deck(head, netlist, state=state, **codes), name, workdir)
    values = settled_values(text, enabled)
    values["ramp_vce"] = figure(text, "ramp_vce_max_v")
    if not (workdir / state).is_file():
        raise BenchError(f"{name}: no state written")
    return state, values


SETTLED = re.compile(r"^settled (vout|biasn|vstg below vcc|idd): (\S+) (V|mA)\s*$")


def settled_values(log_text, enabled=True):
    """The settle run's readings; each must be there once and be a number."""
    found = {}
    for line in log_text.splitlines():
        match = SETTLED.match(line.strip())
        if not match:
            continue
        key = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable settle line: {line.strip()}") from None
        if value != value or key in found:
            raise BenchError(f"bad or repeated settle line: {line.strip()}")
        found[key] = value
    missing = {"vout", "biasn", "vstg below vcc", "idd"} - set(found)
    if missing:
        raise BenchError(f"settle run left no {', '.join(sorted(missing))}")
    if enabled and (found["biasn"] < 1.0 or abs(found["vstg below vcc"] - 0.35) > 0.03):
        raise BenchError(f"settled bias out of range: BIASN {found['biasn']:.3f} V, "
                         f"stage bias {found['vstg below vcc']:.3f} V below VCC")
    return found


def vce_blocks():
    """Save lines and probe lines for the VCE of every npn13G2 in the top level."""
    subckts = vce_probes.read_subckts(SOURCES)
    found = []
    ports = subckts["bosun_top"][0]
    nets = TOP_NETS.split()
    if len(ports) != len(nets):
        raise BenchError(f"bosun_top has {len(ports)} ports, the benches drive {len(nets)}")
    vce_probes.walk(subckts, "bosun_top", "xdut.", dict(zip(ports, nets)), found)
    saves, probes = vce_probes.blocks(found, "xdut", "bosun_top")
    return "\n".join(saves), "\n".join(probes)


def npn_terminals(subckts, cell, prefix, netmap, found):
    """(name, base, collector) of every npn13G2 below cell, in full hierarchical names."""
    for words in subckts[cell][1]:
        nets, child = vce_probes.instance_nets(words)

        def resolve(net):
            if net in netmap:
                return netmap[net]
            return "0" if net in ("0", "gnd!") else f"{prefix}{net}"

        if child == "npn13g2":
            found.append((f"{prefix}{words[0]}", resolve(nets[1]), resolve(nets[0])))
        elif child in subckts:
            child_ports = subckts[child][0]
            if len(child_ports) != len(nets):
                raise BenchError(f"{prefix}{words[0]} has {len(nets)} nets, {child} has {len(child_ports)} ports")
            npn_terminals(subckts, child, f"{prefix}{words[0]}.",
                          {port: resolve(net) for port, net in zip(child_ports, nets)}, found)


def junction_blocks(instances):
    """Save lines and probe lines for the largest forward base-collector voltage of the npn13G2 below the given
    instances of the top level (for example xdut.xchain.xa1), printed as vbc_max_v."""
    subckts = vce_probes.read_subckts(SOURCES)
    ports = subckts["bosun_top"][0]
    nets = TOP_NETS.split()
    if len(ports) != len(nets):
        raise BenchError(f"bosun_top has {len(ports)} ports, the benches drive {len(nets)}")
    found = []
    npn_terminals(subckts, "bosun_top", "xdut.", dict(zip(ports, nets)), found)
    chosen = [device for device in found if device[0].startswith(tuple(f"{name}." for name in instances))]
    missing = [name for name in instances if not any(device[0].startswith(f"{name}.") for device in chosen)]
    if missing:
        raise BenchError(f"no npn13G2 below {', '.join(missing)}")
    nodes = sorted({node for _, base, collector in chosen for node in (base, collector) if node != "0"})
    saves = [f"save {' '.join(vce_probes.node(n) for n in nodes[i:i + 6])}" for i in range(0, len(nodes), 6)]
    probes = ["let vbc_peak = -10", "set vbc_where = none"]
    for name, base, collector in chosen:
        probes += [f"let vbc_this = vecmax({vce_probes.node(base)} - {vce_probes.node(collector)})",
                   "if vbc_this > vbc_peak", "  let vbc_peak = vbc_this", f"  set vbc_where = {name}", "end"]
    probes += ['echo "vbc_max_v = $&vbc_peak"', 'echo "vbc_at: $vbc_where"']
    return "\n".join(saves), "\n".join(probes)


def readings_block(levels, level_s=LEVEL_S):
    """Control lines that print one averaged VOUT a level."""
    lines = []
    for index, level in enumerate(levels):
        if level is None:
            continue
        start = index * level_s + READ_FROM_S
        stop = (index + 1) * level_s
        lines.append(f"meas tran vread avg v(vout) from={start:.4g} to={stop:.4g}")
        lines.append(f'echo "reading at {level} dBm: $&vread V"')
    return "\n".join(lines)


def rf_numerics(head, levels=()):
    """Integration method and step of a carrier run under this header and these input levels.

    Trapezoidal integration at 30 ps reads within 2 mV of a 10 ps trapezoidal run. It stops with "timestep too
    small" in hot runs (bcs HBT models at 85 C on an npn13G2 self-heating NaN, typical models at 85 C and 2.7 V on
    D5's middle device) and at inputs above 0 dBm, whatever the step, damping or tolerance. Those runs use gear
    integration at 10 ps, checked against gear at 5 ps where no trapezoidal reference runs (RV-12, RV-27).
    """
    temps = re.findall(r"^\.temp\s+(\S+)", head, re.M)
    if len(temps) != 1:
        raise BenchError(f"the header sets the temperature {len(temps)} times")
    hot = float(temps[0]) > HOT_C
    strong = any(level is not None and level > 0 for level in levels)
    return ("gear", "10p") if hot or strong else ("trap", "30p")


def rf_deck(head, netlist, state, levels, slp=32, icp=32, level_s=LEVEL_S, read=True, extra="",
            before="", control="", stop_s=None, en=None, clock=True, icp_pins=True, save="",
            title="carrier run", numerics=None):
    """Carrier run from the settled state, levels stepped inside it; numerics overrides method and step."""
    stop = stop_s if stop_s is not None else len(levels) * level_s
    method, step = numerics or rf_numerics(head, levels)
    saves, probes = vce_blocks()
    return f"""* {title}
{head}
.option method={method}
.include {netlist}
{circuit(icp_pins)}
{pins(slp, icp, en, clock)}
{carrier(levels, level_s)}
vcc vcc 0 {{vdd}}
vdd12 vdd12 0 {{vdd_dig}}
.include {state}
{extra}

.control
{saves}
save v(vout) i(vcc) {save}
{before}
tran {step} {stop:.4g} 0 {step}
rusage time tranpoints traniter
if time[length(time) - 1] < {stop * 0.9999:.4g}
  echo "Error: the carrier run stopped early"
  quit 1
end
{readings_block(levels, level_s) if read else ""}
{control}
{probes}
echo "vce_max_v = $vce_peak"
echo "vce_at: $vce_where"
.endc
.end
"""


def readings(log_text, levels):
    """VOUT in volts for each level the log reports; every level asked for must be there, once."""
    return trimcalc.readings(log_text, levels)


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figure(log_text, name):
    """One 'name = number' line of a log; it must be there exactly once and be a number."""
    values = []
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise BenchError(f"unreadable {name}: {line.strip()}") from None
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name} in the log")
    if values[0] != values[0]:
        raise BenchError(f"{name} is not a number")
    return values[0]


def cpu_seconds():
    """CPU time of every simulation this bench ran."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(body):
    """Run a bench body and turn its failures into a non-zero exit with the reason."""
    try:
        body()
    except (BenchError, ValueError) as failure:
        print(f"Error: {failure}")
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.1f}")
