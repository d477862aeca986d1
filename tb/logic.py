#!/usr/bin/env python3
"""logic: trim_sar's search around the real-number model, and its reset test on the RTL and on gates."""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl" / "trim_sar.sv"
MODEL = ROOT / "model" / "bosun_model.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.txt"

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [PDK / "verilog" / "sg13g2_stdcell.v", PDK / "verilog" / "sg13g2_udp.v"]
LIBERTY = PDK / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

SEED = 1
SEEDED_CASES = 4
FIXED_CASES = 19
REPEATED_STARTS = 2
# The gate-level netlist is synthesized as the trim bench runs the logic.
GATE_SETTLE_CYCLES = 2
RESETS = [
    ("reset test, RTL at the default parameter", "rtl", 0),
    ("reset test, RTL with 2 settling cycles", "rtl", 2),
    (f"reset test, Yosys netlist in sg13g2 cells with {GATE_SETTLE_CYCLES} settling cycles", "gates", 0),
]


class BenchError(Exception):
    pass


def summary(text, name):
    """The value of the one line 'name = N' in a log, a count."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no '{name}' line in the log")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines in the log")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name}' reads '{value}', not a count")
    return int(value)


def activity(text):
    """Searches and samples of the reset test, which must start from unknown outputs and then run searches,
    so a test that proves nothing cannot pass."""
    match = re.search(r"^output bits unknown before reset: (\d+) of 8$", text, re.MULTILINE)
    if not match:
        raise BenchError("no line with the outputs before reset in the reset test's log")
    if int(match.group(1)) != 8:
        raise BenchError(f"only {match.group(1)} of 8 output bits were unknown before reset")
    match = re.search(r"^searches (\d+), strobes (\d+), samples (\d+)$", text, re.MULTILINE)
    if not match:
        raise BenchError("no activity line in the reset test's log")
    searches, strobes, samples = (int(group) for group in match.groups())
    if searches == 0 or strobes == 0 or samples == 0:
        raise BenchError(f"the reset test saw {searches} searches, {strobes} strobes and {samples} samples")
    return searches, samples


def workdir():
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    return pathlib.Path(tempfile.mkdtemp(prefix="logic_"))


def need(*paths):
    for path in paths:
        if not pathlib.Path(path).is_file():
            raise BenchError(f"{path} is missing")


def tool(command, log, folder):
    """Run one tool in the run folder with its output in a log. The log is not echoed, since Icarus
    prints 'sorry' lines for the cell models' timing paths that signoff could take for a failure.
    The bench's time limit is signoff's; the simulations end by cycle count."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} stopped with exit code {result.returncode}, see {folder / log}")
    return result.stdout


def compile_bench(folder, name, top, settle, sources):
    # trim_sar has no timescale of its own and takes the testbench's
    (folder / "timescale.v").write_text("`timescale 1ns / 1ps\n")
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", top]
    if settle:
        command += [f"-P{top}.SETTLE_CYCLES={settle}"]
    tool(command + [folder / "timescale.v"] + sources, f"{name}.compile.log", folder)
    return f"{name}.vvp"


def synthesize(folder):
    """trim_sar in sg13g2 cells from Yosys, for the reset test on gates."""
    need(LIBERTY, *CELL_MODELS)
    script = f"""read_slang {RTL} -G SETTLE_CYCLES={GATE_SETTLE_CYCLES}
hierarchy -top trim_sar
synth -top trim_sar -flatten
dfflibmap -liberty {LIBERTY}
abc -liberty {LIBERTY}
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty {LIBERTY}
write_verilog -noattr -noexpr trim_sar_gates.v
"""
    (folder / "trim_sar_gates.ys").write_text(script)
    tool(["yosys", "-q", "-l", "trim_sar_gates.log", "trim_sar_gates.ys"], "trim_sar_gates.out", folder)
    netlist = folder / "trim_sar_gates.v"
    if not netlist.is_file() or not re.search(r"^\s*sg13g2_dfrbp", netlist.read_text(), re.MULTILINE):
        raise BenchError(f"Yosys wrote no netlist with sg13g2 flip-flops, see {folder / 'trim_sar_gates.log'}")
    return netlist


def search_run(folder):
    sources = [TB / "trim_sar_tb.sv", RTL, MODEL]
    vvp = compile_bench(folder, "search", "trim_sar_tb", 0, sources)
    text = tool(["vvp", "-n", vvp, f"+seed={SEED}", f"+cases={SEEDED_CASES}"], "search.log", folder)
    for line in text.splitlines():
        if line.startswith(("FAILED ", "model at ")):
            print(line)
    failures = summary(text, "failures")
    checks = summary(text, "checks")
    cases = summary(text, "cases")
    searches = summary(text, "searches")
    exact = summary(text, "exact")
    if cases != FIXED_CASES + SEEDED_CASES or searches != cases + REPEATED_STARTS or checks == 0:
        raise BenchError(f"{cases} cases, {searches} searches and {checks} checks ran, see {folder / 'search.log'}")
    print(f"search at 20 MHz, 2 and the default settling cycles: {cases} cases, {searches} searches, "
          f"{checks} checks, {failures} failed, {exact} codes exact")
    return failures


def reset_run(folder, label, design, settle):
    name = f"reset_{design}_{settle or 'default'}"
    if design == "gates":
        sources = [TB / "trim_sar_reset_tb.sv", synthesize(folder)] + CELL_MODELS
    else:
        sources = [TB / "trim_sar_reset_tb.sv", RTL]
    vvp = compile_bench(folder, name, "trim_sar_reset_tb", settle, sources)
    text = tool(["vvp", "-n", vvp, f"+seed={SEED}"], f"{name}.log", folder)
    for line in text.splitlines():
        if line.startswith("unknown output at "):
            print(line)
    unknown = summary(text, "x_after_reset")
    searches, samples = activity(text)
    print(f"{label}: {unknown} output bits unknown in {samples} samples over {searches} searches")
    return unknown


def body():
    need(RTL, MODEL, MODEL_PARAMS, TB / "trim_sar_tb.sv", TB / "trim_sar_reset_tb.sv")
    folder = workdir()
    # the model reads its parameters from the run folder
    shutil.copyfile(MODEL_PARAMS, folder / "model_params.txt")

    failures = search_run(folder)
    unknown = sum(reset_run(folder, label, design, settle) for label, design, settle in RESETS)
    print(f"failures = {failures}")
    print(f"x_after_reset = {unknown}")


def main():
    try:
        body()
    except BenchError as failure:
        print(f"logic bench stopped: {failure}")
        sys.exit(1)


if __name__ == "__main__":
    main()
