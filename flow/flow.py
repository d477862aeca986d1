#!/usr/bin/env python3
"""trim_sar through the stock OpenROAD flow on ihp-sg13g2, then slack and DRC figures."""

import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile

FLOW_SOURCE = pathlib.Path(__file__).resolve().parent
CONFIG = FLOW_SOURCE / "config.mk"
SDC = FLOW_SOURCE / "trim_sar.sdc"
CORNERS = ("slow", "fast")
THREADS = 2
DESIGN = "trim_sar"
PLATFORM = "ihp-sg13g2"

REPORT_TCL = """\
define_corners {corners}
{liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
{spef}
puts "constraints [expr {{[check_setup -verbose] ? "complete" : "incomplete"}}]"
foreach corner {{{corners}}} {{
  puts "corner $corner"
  puts "worst slack max [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts "worst slack min [format %.4f [sta::worst_slack -min -scene $corner]]"
  report_checks -path_delay min_max -scenes $corner -digits 4
}}
"""


class FlowError(Exception):
    pass


# report parsing

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def corner_slacks(text, corners=CORNERS):
    # A port that the SDC misnames only warns, and its constraint is lost, so warnings fail too.
    if re.search(r"^\[WARNING STA-", text, re.MULTILINE):
        raise FlowError("the timing step warned")
    if not re.search(r"^constraints complete$", text, re.MULTILINE):
        raise FlowError("check_setup found unconstrained ports or endpoints")

    slacks = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("corner "):
            corner = line.split()[1]
            if corner in slacks:
                raise FlowError(f"corner {corner} reported twice")
            slacks[corner] = {}
            continue
        match = SLACK_LINE.match(line)
        if not match:
            if line.startswith("worst slack"):
                raise FlowError(f"unreadable slack line: {line}")
            continue
        if corner is None:
            raise FlowError("slack before any corner")
        check = "setup" if match.group(1) == "max" else "hold"
        if check in slacks[corner]:
            raise FlowError(f"{check} slack of {corner} reported twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack value: {line}") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path behind: {line}")
        slacks[corner][check] = value

    for corner in corners:
        for check in ("setup", "hold"):
            if check not in slacks.get(corner, {}):
                raise FlowError(f"no {check} slack for corner {corner}")
    return slacks


def worst(slacks, check, corners=CORNERS):
    return min(slacks[corner][check] for corner in corners)


DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRC_COUNT = re.compile(r"Number of violations = (\d+)\.?$")


def drc_violations(report_text, log_text):
    # The router's last count in its log must agree with the entries of its report.
    counts = [line.strip() for line in log_text.splitlines() if "Number of violations" in line]
    if not counts:
        raise FlowError("detailed-route log has no violation count")
    match = DRC_COUNT.search(counts[-1])
    if not match:
        raise FlowError(f"unreadable violation count: {counts[-1]}")
    logged = int(match.group(1))
    listed = len(DRC_ENTRY.findall(report_text))
    if listed != logged:
        raise FlowError(f"detailed-route report lists {listed} violations, its log {logged}")
    return logged


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# run

def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {log}")


def make_variable(name, make, env, cwd):
    result = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, env=env, cwd=cwd)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}:"):
            value = line.split(":", 1)[1].split()
            if value:
                return value
    raise FlowError(f"the flow does not define {name}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the flow")

    if os.environ.get("SIGNOFF_DIR"):
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
    else:
        run_dir = pathlib.Path(tempfile.mkdtemp(prefix="trim_sar_flow."))
    work = run_dir / "orfs"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # Tools get the run folder as their home, so nothing is read from or written to the caller's.
    env = dict(os.environ, HOME=str(run_dir), NUM_CORES=str(THREADS))
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    make = ["make", "-f", str(pathlib.Path(flow_home, "Makefile")), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    # flow through the final report
    # The flow resumes from whatever results it finds, so a kept run folder starts afresh.
    print(f"run folder {run_dir}")
    shutil.rmtree(work, ignore_errors=True)
    run(make + ["finish"], run_dir / "flow.log", env, run_dir)

    # own timing on the final database
    liberty = []
    for corner in CORNERS:
        for path in make_variable(f"{corner.upper()}_LIB_FILES", make, env, run_dir):
            liberty.append(f"read_liberty -corner {corner} {path}")
    spef = results / "6_final.spef"
    for path in (results / "6_final.odb", spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    script = run_dir / "timing.tcl"
    script.write_text(REPORT_TCL.format(
        corners=" ".join(CORNERS), liberty="\n".join(liberty), odb=results / "6_final.odb", sdc=SDC,
        spef="\n".join(f"read_spef -corner {corner} {spef}" for corner in CORNERS)))
    timing_log = run_dir / "timing.log"
    openroad = make_variable("OPENROAD_EXE", make, env, run_dir)[0]
    run([openroad, "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(script)],
        timing_log, env, run_dir)

    slacks = corner_slacks(read(timing_log))
    violations = drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"drc_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as failure:
        print(f"flow: {failure}")
        sys.exit(1)
