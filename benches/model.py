#!/usr/bin/env python3
"""model: block benches at the corner, the real-number model over -70 to +5 dBm, and its agreement with the
whole circuit at five levels.

With --records it runs the block benches at several carrier frequencies and the model only, and writes the
transfer curve and the frequency response into doc/records (make targets, outside CI).
"""
import math
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import model_decks as decks
import model_fit as fit
import wholecircuit as wc

ROOT = wc.ROOT
CARRIER_HZ = 2.4e9
RECORD_FREQUENCIES_HZ = [0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.4e9, 3.0e9]
SWEEP_LEVELS = list(range(-70, 6))
AGREE_LEVELS = [-50, -40, -30, -20, -10]
TOP_LEVEL = 0
RECORD_LEVEL = -30
SEED = 1
FOLD_TOLERANCE_A = 2e-6


# block benches

def operating_point(head, netlist, workdir):
    """Ramp of the blocks that the later decks start from."""
    state = "blocks.ic"
    text = wc.run(decks.ramp_deck(head, netlist, state), "ramp", workdir)
    print(f"blocks settled at {wc.figure(text, 'settled_at_s') * 1e6:.2f} us")
    return (workdir / state).read_text()


def output_amplifier(head, netlist, workdir, state_text):
    """R_F at every slope code, V_REF and the zero current from all of them, ladder current at every intercept code,
    temperature term and output pole."""
    text = wc.run(decks.outamp_deck(head, netlist, state_text), "outamp", workdir)
    codes = range(fit.CODES)
    ptat = wc.figure(text, "ptat_a")
    bandgap = wc.figure(text, "bandgap_a")
    pole = wc.figure(text, "pole_hz")
    params, check = fit.amplifier_parameters(
        [wc.figure(text, f"slp_{code:02d}_vout_low") for code in codes],
        [wc.figure(text, f"slp_{code:02d}_vout_high") for code in codes],
        [wc.figure(text, f"icp_{code:02d}_vout") for code in codes],
        decks.INJECT_LOW_A, decks.INJECT_HIGH_A, decks.INJECT_ICP_A, ptat, bandgap, pole)
    vref = params["vref_v"]
    rf = [params[f"rf_ohm_{code:02d}"] for code in codes]
    temp = params["temp_a"]

    print(f"output amplifier: V_REF {vref:.5f} V (reference node {wc.figure(text, 'vref_node_v'):.5f} V), "
          f"R_F {rf[0]:.1f} / {rf[32]:.1f} / {rf[63]:.1f} ohm at SLP 0 / 32 / 63")
    print(f"output amplifier: summing-node current {check['zero_a'] * 1e6:.3f} uA from the slope codes, "
          f"{check['zero_icp32_a'] * 1e6:.3f} uA at ICP 32, line residual {check['residual_v'] * 1e3:.3f} mV")
    print(f"output amplifier: ladder {params['ladder_a_01'] * 1e6:.3f} uA at ICP 1, "
          f"{params['ladder_a_32'] * 1e6:.2f} uA at 32, {params['ladder_a_63'] * 1e6:.2f} uA at 63")
    print(f"output amplifier: PTAT {ptat * 1e6:.3f} uA, bandgap {bandgap * 1e6:.3f} uA, temperature term "
          f"{temp * 1e6:.3f} uA, pole {pole / 1e6:.2f} MHz")
    return params


def chain_small_signal(head, netlist, workdir, state_text, sum_v, frequencies):
    """DC state, standing current, fold transfer, gains at each frequency and the input noise."""
    op_state = "chain_op.ic"
    deck = decks.chain_small_deck(head, netlist, state_text, sum_v, frequencies, op_state)
    text = wc.run(deck, "chain_small", workdir)
    dc = {name: wc.figure(text, f"dc_{name}") for name in
          ("biasn", "vstg", "ibgdet", "fa", "fb", "in1", "acg", "top", "i2p", "i2n", "m2")}
    standing = wc.figure(text, "standing_a")
    folded = wc.figure(text, "folded_a")
    folded_half = wc.figure(text, "folded_half_a")
    fold_gain = (folded - standing) / decks.FOLD_STEP_A
    half_gain = (folded_half - standing) / (decks.FOLD_STEP_A / 2)
    noise_out = wc.figure(text, "noise_out_v")
    per_frequency = []
    for index, frequency in enumerate(frequencies):
        gains = {name: wc.figure(text, f"f{index}_{name}") for name in
                 ["input_gain", "tap_gain", "chain_gain"] + [f"stage{k}_gain" for k in range(1, 6)]}
        gains["noise_v"] = noise_out / gains.pop("chain_gain")
        per_frequency.append(gains)
    print(f"chain: BIASN {dc['biasn']:.4f} V, fold nodes {dc['fa']:.4f} / {dc['fb']:.4f} V, "
          f"standing current {standing * 1e6:.3f} uA")
    print(f"chain: fold gain {fold_gain:.4f} at {decks.FOLD_STEP_A * 1e6:.0f} uA, {half_gain:.4f} at half of it")
    for frequency, gains in zip(frequencies, per_frequency):
        stages = " ".join(f"{20 * math.log10(gains[f'stage{k}_gain']):.3f}" for k in range(1, 6))
        print(f"chain at {frequency / 1e9:.2f} GHz: input {gains['input_gain']:.4f}, tap {gains['tap_gain']:.4f}, "
              f"stage gains {stages} dB, input noise {gains['noise_v'] * 1e6:.1f} uV rms (.noise estimate)")
    return dc, dict(standing_a=standing, fold_gain=fold_gain), per_frequency, (workdir / op_state).read_text()


def chain_large_signal(head, netlist, workdir, op_text, sum_v, biasn, frequency, gains, fold, tag):
    """Carrier amplitude at every stage input and each detector's current, level by level; the stage limits and
    the detector laws fitted to them."""
    deck = decks.chain_large_deck(head, netlist, op_text, sum_v, biasn, frequency)
    text = wc.run(deck, f"chain_large{tag}", workdir)
    levels = decks.CHAIN_LEVELS_DBM
    rows = range(1, len(levels))
    nodes = {index: [wc.figure(text, f"l{index}_node{k}") for k in range(1, 7)] for index in rows}
    taps = {index: wc.figure(text, f"l{index}_tap") for index in rows}
    rest = {name: wc.figure(text, f"l0_{name}_a") for name in decks.DETECTORS}
    current = {(index, name): wc.figure(text, f"l{index}_{name}_a") - rest[name]
               for index in rows for name in decks.DETECTORS}
    params = {}

    # stages
    unresolved = {}
    for k in range(1, 6):
        inputs = [nodes[index][k - 1] for index in rows]
        outputs = [nodes[index][k] for index in rows]
        try:
            limit, residual = fit.fit_limit(gains[f"stage{k}_gain"], inputs, outputs)
        except fit.LimitUnresolved as reason:
            unresolved[k] = reason
            continue
        params[f"stage{k}_limit_v"] = limit
        print(f"stage {k} at {frequency / 1e9:.2f} GHz: limit {limit * 1e3:.1f} mV, residual {residual * 1e3:.2f} mV "
              f"over {min(inputs) * 1e3:.1f} to {max(inputs) * 1e3:.1f} mV of input")
    # Every stage is the same cell on the same loads, so one that the levels never limit takes the others' mean.
    resolved = [params[f"stage{k}_limit_v"] for k in range(1, 6) if k not in unresolved]
    if not resolved:
        raise wc.BenchError("no stage was driven into its limit")
    for k, reason in unresolved.items():
        params[f"stage{k}_limit_v"] = sum(resolved) / len(resolved)
        print(f"note: stage {k} takes the mean limit of the others, {params[f'stage{k}_limit_v'] * 1e3:.1f} mV: "
              f"{reason}")

    # D0 and Dtop see the input network's sine. D1 to D5 see the stages' outputs, taken as the model's stages give
    # them from the measured input of cell 1: a sine of the same amplitude at each detector would be rounder than
    # the limited wave, and the law fitted to it puts a saturated detector about 10 % high.
    stages = dict(gains, **params)
    chain = {index: fit.chain_waves(nodes[index][0], stages) for index in rows}
    laws = {
        "det": ([chain[index][k - 1] for index in rows for k in range(1, 6)],
                [current[index, f"d{k}"] for index in rows for k in range(1, 6)]),
        "det0": ([fit.sine_wave(nodes[index][0]) for index in rows], [current[index, "d0"] for index in rows]),
        "det_top": ([fit.sine_wave(taps[index]) for index in rows], [current[index, "dtop"] for index in rows]),
    }
    for prefix, (waves, currents) in laws.items():
        try:
            id_a, knee, residual = fit.fit_detector(waves, currents)
        except fit.KneeUnresolved as unresolved:
            # The stages drive D1 to D5 into saturation at every corner, so their knee stands in for the same
            # cell's at the input when the input never drives it far enough.
            if prefix == "det":
                raise
            id_a, knee, residual = fit.fit_detector(waves, currents, knee=params["det_knee_v"])
            print(f"note: {prefix} takes the knee of D1 to D5: {unresolved}")
        params[f"{prefix}_id_a"] = id_a
        params[f"{prefix}_knee_v"] = knee
        print(f"detector law {prefix} at {frequency / 1e9:.2f} GHz: I_D {id_a * 1e6:.3f} uA, knee {knee * 1e3:.2f} mV, "
              f"residual {residual * 1e9:.1f} nA over {len(currents)} points, largest current "
              f"{max(currents) * 1e6:.2f} uA")

    # The chain's own summing-node current must be the fold of its detectors; the laws are printed beside it.
    for index in rows:
        emf = wc.amplitude(levels[index])
        laws_sum = (params["det0_id_a"] * fit.tanh2(fit.sine_wave(nodes[index][0]), params["det0_knee_v"])
                    + params["det_top_id_a"] * fit.tanh2(fit.sine_wave(taps[index]), params["det_top_knee_v"]))
        for wave in chain[index]:
            laws_sum += params["det_id_a"] * fit.tanh2(wave, params["det_knee_v"])
        measured = sum(current[index, name] for name in decks.DETECTORS)
        summing = wc.figure(text, f"l{index}_sum_a")
        folded = fold["standing_a"] + fold["fold_gain"] * measured
        print(f"chain at {levels[index]} dBm: input {nodes[index][0] / emf:.4f}, tap {taps[index] / emf:.4f} of the "
              f"source EMF; detectors {measured * 1e6:.2f} uA, the model's laws {laws_sum * 1e6:.2f} uA; summing "
              f"node {summing * 1e6:.2f} uA, fold of the detectors {folded * 1e6:.2f} uA")
        if abs(summing - folded) > FOLD_TOLERANCE_A + 0.01 * abs(summing):
            raise wc.BenchError(f"the chain's summing node departs from the fold of its detectors by "
                                f"{(summing - folded) * 1e6:.2f} uA at {levels[index]} dBm")
    return params


def block_parameters(head, netlist, workdir, frequencies):
    """Every model parameter at each frequency, from the block benches only."""
    state_text = operating_point(head, netlist, workdir)
    amplifier = output_amplifier(head, netlist, workdir, state_text)
    dc, fold, chain_gains, op_text = chain_small_signal(head, netlist, workdir, state_text, amplifier["vref_v"],
                                                        frequencies)
    result = {}
    for frequency, gains in zip(frequencies, chain_gains):
        tag = "" if len(frequencies) == 1 else f"_{frequency / 1e9:g}g".replace(".", "p")
        params = dict(amplifier)
        params.update(fold)
        params.update(gains)
        params["freq_hz"] = frequency
        params.update(chain_large_signal(head, netlist, workdir, op_text, amplifier["vref_v"], dc["biasn"], frequency,
                                         gains, fold, tag))
        result[frequency] = params
    return result


# the model in Icarus

def run_model(params_path, workdir, frequency, levels, name, slp=32, icp=32):
    """Compile and run the model's level sweep; any Icarus failure fails the bench."""
    build = workdir / f"{name}.vvp"
    step = levels[1] - levels[0] if len(levels) > 1 else 1
    if list(range(levels[0], levels[-1] + 1, step)) != list(levels):
        raise wc.BenchError("the model sweeps evenly spaced levels only")
    compile_command = ["iverilog", "-g2012", f'-DBOSUN_PARAMS="{params_path}"',
                       f"-Pbosun_sweep.FREQ_HZ={frequency:.6g}", f"-Pbosun_sweep.SEED={SEED}", "-o", str(build),
                       str(ROOT / "model/bosun_model.sv"), str(ROOT / "model/bosun_sweep.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True, check=False)
    if result.returncode != 0 or result.stderr.strip():
        raise wc.BenchError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:300]}")
    run_command = ["vvp", "-n", str(build), f"+first={levels[0]}", f"+last={levels[-1]}", f"+step={step}",
                   f"+slp={slp}", f"+icp={icp}"]
    result = subprocess.run(run_command, capture_output=True, text=True, check=False, cwd=workdir)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise wc.BenchError(f"the model run failed, log {workdir / name}.log")
    return fit.model_readings(result.stdout, levels)


def write_parameter_file(path, params, command, workdir):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    try:
        folder = workdir.resolve().relative_to(ROOT)
    except ValueError:
        folder = workdir
    fit.write_parameters(path, params, [
        f"written by {command} at corner {corner}, run folder {folder}",
        f"block benches at {params['freq_hz'] / 1e9:g} GHz; noise_v is a .noise estimate referred to the source EMF",
    ])


def print_parameters(params):
    for name in fit.SCALARS:
        print(f"parameter {name}: {params[name]:.6g}")


# whole circuit

def transistor_readings(head, netlist, workdir):
    """The whole circuit at the comparison levels and 0 dBm, codes at 32, as the chain bench reads it."""
    levels = AGREE_LEVELS + [TOP_LEVEL]
    state, settled = wc.settle(head, netlist, workdir, "settle")
    print(f"whole circuit, no-input reading: {settled['vout']:.4f} V")
    text = wc.run(wc.rf_deck(head, netlist, state, levels, title="model bench: whole-circuit readings"),
                  "carrier", workdir)
    return wc.readings(text, levels)


# bench modes

def body():
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    head = wc.header(head_path)

    # The whole circuit's readings run beside the block benches, since they take longer than all the rest and this
    # bench is also rerun on its own for a planted fault. Each ngspice run keeps one thread.
    with ThreadPoolExecutor(max_workers=1) as pool:
        whole_circuit = pool.submit(transistor_readings, head, netlist, workdir)
        try:
            params = block_parameters(head, netlist, workdir, [CARRIER_HZ])[CARRIER_HZ]
        finally:
            transistors = whole_circuit.result()

    params_path = workdir / "model_params.txt"
    write_parameter_file(params_path, params, "python3 benches/model.py", workdir)
    print_parameters(params)

    model = run_model(params_path, workdir, CARRIER_HZ, SWEEP_LEVELS, "model_sweep")
    slope, errors = fit.conformance(model)
    span, low, high = fit.range_db(model, SWEEP_LEVELS)
    for level in SWEEP_LEVELS:
        print(f"model at {level} dBm: {model[level]:.5f} V, conformance error {errors[level]:+.3f} dB")
    print(f"model slope {slope * 1e3:.3f} mV/dB between -40 and -20 dBm, within 1 dB from {low} to {high} dBm")
    print(f"note: the model's input noise is a seeded Gaussian term (SEED = {SEED}) sized by a .noise estimate")
    print(f"range_db = {span}")

    # The transistors are silent in a transient, so they are compared with the model's noiseless readings.
    quiet_path = workdir / "model_params_quiet.txt"
    write_parameter_file(quiet_path, dict(params, noise_v=0.0), "python3 benches/model.py, input noise off", workdir)
    levels = AGREE_LEVELS + [TOP_LEVEL]
    quiet = run_model(quiet_path, workdir, CARRIER_HZ, sorted(levels), "model_quiet")
    for level in levels:
        print(f"at {level} dBm: model {quiet[level]:.4f} V without noise ({model[level]:.4f} V with it), "
              f"transistors {transistors[level]:.4f} V, difference {(quiet[level] - transistors[level]) * 1e3:+.2f} mV")
    worst, where = fit.agreement_mv(quiet, transistors, AGREE_LEVELS)
    top, _ = fit.agreement_mv(quiet, transistors, [TOP_LEVEL])
    print(f"largest difference at {where} dBm")
    print(f"agree_mv = {worst:.3f}")
    print(f"agree_0dbm_mv = {top:.3f}")


def record_header(workdir, netlist):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                            text=True, check=False).stdout.strip() or "unknown"
    cells = "extracted" if "extracted by Magic" in pathlib.Path(netlist).read_text() else "schematic"
    try:
        folder = workdir.resolve().relative_to(ROOT)
    except ValueError:
        folder = workdir
    return (f"# python3 benches/model.py --records (signoff sim benches/blocks.toml modelrecords --corner {corner}), "
            f"commit {commit}, run folder {folder}; the model on block parameters of this corner, drawn cells "
            f"{cells}")


def records():
    head_path, netlist, workdir = wc.environment()
    wc.spice_init(workdir)
    head = wc.header(head_path)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise wc.BenchError("SIGNOFF_CORNER is not set; run through signoff")

    by_frequency = block_parameters(head, netlist, workdir, RECORD_FREQUENCIES_HZ)
    rows = []
    transfer = None
    for frequency, params in by_frequency.items():
        name = f"model_params_{frequency / 1e9:g}g".replace(".", "p")
        path = workdir / f"{name}.txt"
        write_parameter_file(path, params, "python3 benches/model.py --records", workdir)
        model = run_model(path, workdir, frequency, SWEEP_LEVELS, f"sweep_{name}")
        slope, errors = fit.conformance(model)
        span, low, high = fit.range_db(model, SWEEP_LEVELS)
        rows.append(f"{frequency / 1e9:g},{model[RECORD_LEVEL]:.5f},{slope * 1e3:.4f},{span},{low},{high}")
        print(f"model at {frequency / 1e9:.2f} GHz: {model[RECORD_LEVEL]:.4f} V at {RECORD_LEVEL} dBm, "
              f"slope {slope * 1e3:.3f} mV/dB, within 1 dB over {span} dB ({low} to {high} dBm)")
        if frequency == CARRIER_HZ:
            transfer = (model, errors, span)
    if transfer is None:
        raise wc.BenchError("the record frequencies leave out the carrier frequency")

    folder = ROOT / "doc/records"
    folder.mkdir(parents=True, exist_ok=True)
    model, errors, span = transfer
    header = record_header(workdir, netlist)
    lines = [header, "pin_dbm,vout_v,conformance_error_db"]
    lines += [f"{level},{model[level]:.5f},{errors[level]:.4f}" for level in SWEEP_LEVELS]
    (folder / f"model_transfer_{corner}.csv").write_text("\n".join(lines) + "\n")
    lines = [header, "freq_ghz,vout_at_minus30dbm_v,slope_mv_db,range_db,range_low_dbm,range_high_dbm"] + rows
    (folder / f"model_frequency_{corner}.csv").write_text("\n".join(lines) + "\n")
    print(f"records written: doc/records/model_transfer_{corner}.csv and doc/records/model_frequency_{corner}.csv")
    print(f"range_db = {span}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments not in ([], ["--records"]):
        sys.exit(f"usage: model.py [--records], not {' '.join(arguments)}")
    wc.main(records if arguments else body)
