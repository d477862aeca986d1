"""Arithmetic of the model bench: block-bench fits, the parameter file, the model's own equations and its figures."""
import math

import trimcalc

STAGES = 5
CODES = 64
MODEL_SAMPLES = 64
NO_CARRIER_DBM = -200.0
KNEE_REACH = 0.5

SCALARS = (
    ["freq_hz", "input_gain", "tap_gain"]
    + [f"stage{k}_gain" for k in range(1, STAGES + 1)]
    + [f"stage{k}_limit_v" for k in range(1, STAGES + 1)]
    + ["det_top_id_a", "det_top_knee_v", "det0_id_a", "det0_knee_v", "det_id_a", "det_knee_v",
       "fold_gain", "standing_a", "vref_v", "fixed_a", "temp_a", "feedback_c_f", "noise_v"]
)
TABLES = ("rf_ohm", "ladder_a")
PARAMETER_NAMES = SCALARS + [f"{table}_{code:02d}" for table in TABLES for code in range(CODES)]


def emf_peak(dbm):
    """Peak EMF of a 50 ohm source whose available power is dbm; -200 dBm or less is no carrier."""
    if dbm <= NO_CARRIER_DBM:
        return 0.0
    return 2 * math.sqrt(0.1 * 10 ** (dbm / 10))


# cycle averages

def cycle_phases(samples):
    """Carrier phases of one cycle, half a step off zero."""
    return [2 * math.pi * (n + 0.5) / samples for n in range(samples)]


def quarter_phases(samples):
    """The model's carrier phases: a quarter cycle holds the whole average, since the chain is odd and the
    detectors even."""
    return [0.5 * math.pi * (n + 0.5) / samples for n in range(samples)]


def tanh2(wave, knee):
    """Average of tanh^2(v / knee) over one cycle of samples."""
    if knee <= 0:
        raise ValueError("the knee must be positive")
    return sum(math.tanh(value / knee) ** 2 for value in wave) / len(wave)


def stage_fundamental(limit, gain, amplitude, samples=256):
    """Amplitude at the carrier of limit tanh(gain x / limit) for x = amplitude sin(phase)."""
    if limit <= 0:
        raise ValueError("the limit must be positive")
    total = 0.0
    for phase in cycle_phases(samples):
        total += limit * math.tanh(gain * amplitude * math.sin(phase) / limit) * math.sin(phase)
    return 2 * total / samples


# fits

def minimize(function, low, high, tolerance=1e-7):
    """Golden-section search of a function with one minimum between low and high."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c = b - ratio * (b - a)
    d = a + ratio * (b - a)
    fc, fd = function(c), function(d)
    while abs(b - a) > tolerance * (abs(a) + abs(b)):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def check_points(xs, ys, least=3):
    if len(xs) != len(ys) or len(xs) < least:
        raise ValueError(f"a fit needs at least {least} pairs of points, got {len(xs)} and {len(ys)}")
    for value in list(xs) + list(ys):
        if not math.isfinite(value):
            raise ValueError("a fit point is not a number")


def sine_wave(amplitude, samples=256):
    """One cycle of a sine of the given amplitude."""
    return [amplitude * math.sin(phase) for phase in cycle_phases(samples)]


def chain_waves(stage_input, params, samples=256):
    """One cycle at the output of each stage, as the model's stages give it for a sine of the given amplitude at
    cell 1's input."""
    wave = sine_wave(stage_input, samples)
    waves = []
    for k in range(1, STAGES + 1):
        limit = params[f"stage{k}_limit_v"]
        wave = [limit * math.tanh(params[f"stage{k}_gain"] * value / limit) for value in wave]
        waves.append(wave)
    return waves


class KneeUnresolved(ValueError):
    """The detector never left its square-law region, so its data fix only I_D over the knee squared."""


def fit_detector(waves, currents, knee=None):
    """I_D and knee of I_D tanh^2(v / knee) averaged over each input wave, least squares in current.

    Each wave is one cycle of the detector's input as the model would give it, and each current the detector's
    (I1 + I2) - I3 less its value with no input. For a given knee the best I_D is linear, so only the knee is
    searched, unless it is given. Returns I_D, the knee and the rms residual.
    """
    check_points([max(wave, default=0.0) for wave in waves], currents)
    if max(max(wave, default=0.0) for wave in waves) <= 0:
        raise ValueError("the detector was never driven")

    def best(knee):
        shape = [tanh2(wave, knee) for wave in waves]
        norm = sum(value * value for value in shape)
        scale = sum(value * current for value, current in zip(shape, currents)) / norm
        error = sum((current - scale * value) ** 2 for value, current in zip(shape, currents))
        return scale, error

    if knee is None:
        knee = math.exp(minimize(lambda x: best(math.exp(x))[1], math.log(1e-3), math.log(10.0)))
        # Below half the knee, tanh^2 of a sine stays within about 11 % of the square law, too close to fix the knee.
        peak = max(max(wave) for wave in waves)
        if not (knee > 1.001e-3 and peak > KNEE_REACH * knee):
            raise KneeUnresolved(f"the detector was driven to {peak * 1e3:.1f} mV, too little to fix its knee "
                                 f"({knee * 1e3:.1f} mV)")
    scale, error = best(knee)
    return scale, knee, math.sqrt(error / len(waves))


class LimitUnresolved(ValueError):
    """The stage was never driven into its limit, so its data fix only the small-signal gain."""


def fit_limit(gain, inputs, outputs):
    """Limit A of A tanh(G x / A) whose carrier amplitude best matches the measured output amplitudes.

    The gain is the small-signal one; the points that compress decide the limit. Returns A and the rms residual.
    """
    check_points(inputs, outputs, least=1)
    if gain <= 0:
        raise ValueError("the stage gain must be positive")
    if max(outputs) <= 0:
        raise ValueError("the stage output was never measured")

    def error(log_limit):
        limit = math.exp(log_limit)
        return sum((stage_fundamental(limit, gain, x) - y) ** 2 for x, y in zip(inputs, outputs))

    limit = math.exp(minimize(error, math.log(1e-3), math.log(10.0)))
    # A stage whose linear output never reaches the limit compresses by a few percent at most.
    if not (limit > 1.001e-3 and gain * max(inputs) > limit):
        raise LimitUnresolved(f"the stage was driven to {gain * max(inputs) * 1e3:.1f} mV of linear output, too "
                              f"little to fix its limit ({limit * 1e3:.1f} mV)")
    return limit, math.sqrt(error(math.log(limit)) / len(inputs))


def line_fit(xs, ys):
    """Least-squares straight line: slope and value at x = 0."""
    check_points(xs, ys, least=2)
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("a line needs two different abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def amplifier_parameters(vout_low, vout_high, icp_vout, inject_low_a, inject_high_a, inject_icp_a, ptat_a,
                         bandgap_a, pole_hz):
    """Output-amplifier parameters from VOUT at two injected summing-node currents for every slope code, VOUT at
    every intercept code (slope code 32), the PTAT and bandgap currents of the temperature term, and the pole.

    VOUT with no injected current is V_REF + R_F I_zero at every slope code, so the line through those 64 points
    gives V_REF and I_zero. The ladder current is taken from intercept code 0, where every bit is off.
    """
    for values in (vout_low, vout_high, icp_vout):
        if len(values) != CODES:
            raise ValueError(f"the amplifier needs {CODES} readings a sweep, got {len(values)}")
        for value in values:
            if not math.isfinite(value):
                raise ValueError("an amplifier reading is not a number")
    if not inject_high_a > inject_low_a:
        raise ValueError("the high injected current must exceed the low one")
    rf = [(high - low) / (inject_high_a - inject_low_a) for low, high in zip(vout_low, vout_high)]
    if min(rf) <= 0:
        raise ValueError("VOUT does not rise with the summing-node current at some slope code")
    zero_vout = [low - r * inject_low_a for low, r in zip(vout_low, rf)]
    zero_a, vref = line_fit(rf, zero_vout)
    net = [(vout - vref) / rf[32] - inject_icp_a for vout in icp_vout]
    if not pole_hz > 0:
        raise ValueError("the output pole must be positive")
    temp = 3 * (ptat_a - bandgap_a)
    params = {f"rf_ohm_{code:02d}": rf[code] for code in range(CODES)}
    params.update({f"ladder_a_{code:02d}": net[0] - net[code] for code in range(CODES)})
    params.update(vref_v=vref, temp_a=temp, fixed_a=temp - net[0], feedback_c_f=1 / (2 * math.pi * pole_hz * rf[32]))
    residual = max(abs(v - (vref + r * zero_a)) for r, v in zip(rf, zero_vout))
    return params, dict(zero_a=zero_a, zero_icp32_a=net[32], residual_v=residual)


# the model's own equations, for tests and checks

def detector_current(params, dbm, samples=MODEL_SAMPLES):
    """Summing-node current the detectors pull, averaged over one noiseless cycle."""
    emf = emf_peak(dbm)
    total = 0.0
    for phase in quarter_phases(samples):
        value = emf * math.sin(phase)
        stage = params["input_gain"] * value
        tap = params["tap_gain"] * value
        total += params["det_top_id_a"] * math.tanh(tap / params["det_top_knee_v"]) ** 2
        total += params["det0_id_a"] * math.tanh(stage / params["det0_knee_v"]) ** 2
        for k in range(1, STAGES + 1):
            limit = params[f"stage{k}_limit_v"]
            stage = limit * math.tanh(params[f"stage{k}_gain"] * stage / limit)
            total += params["det_id_a"] * math.tanh(stage / params["det_knee_v"]) ** 2
    return params["standing_a"] + params["fold_gain"] * total / samples


def settled_vout(params, dbm, slp=32, icp=32, samples=MODEL_SAMPLES):
    """VOUT after the output pole has settled, with no input noise."""
    current = (detector_current(params, dbm, samples) - params["fixed_a"] - params[f"ladder_a_{icp:02d}"]
               + params["temp_a"])
    return params["vref_v"] + params[f"rf_ohm_{slp:02d}"] * current


# parameter file

def write_parameters(path, params, comments):
    """Write every parameter once, 'name value' a line, after the comment lines."""
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing[:5])}")
    extra = sorted(set(params) - set(PARAMETER_NAMES))
    if extra:
        raise ValueError(f"unknown parameters {', '.join(extra[:5])}")
    lines = [f"# {line}" for line in comments]
    for name in PARAMETER_NAMES:
        value = float(params[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number")
        lines.append(f"{name} {value:.9g}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file as the model does: every name once, each a number."""
    params = {}
    with open(path) as source:
        for number, line in enumerate(source, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError(f"{path} line {number} is not a name and a number")
            name, text = fields
            if name not in PARAMETER_NAMES:
                raise ValueError(f"{path} line {number}: unknown parameter {name}")
            if name in params:
                raise ValueError(f"{path} line {number}: {name} given twice")
            params[name] = float(text)
            if not math.isfinite(params[name]):
                raise ValueError(f"{path} line {number}: {name} is not a number")
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing[:5])}")
    return params


# figures

def model_readings(log_text, levels):
    """VOUT of the model for each level asked for; each must be there once and be a number."""
    return trimcalc.readings(log_text, levels, label="model")


def conformance(values, low_dbm=-40, high_dbm=-20):
    """Slope in V/dB of the line through the readings at two levels, and every level's error from it in dB."""
    for level in (low_dbm, high_dbm):
        if level not in values:
            raise ValueError(f"no reading at {level} dBm for the conformance line")
    slope = (values[high_dbm] - values[low_dbm]) / (high_dbm - low_dbm)
    if not slope > 0:
        raise ValueError(f"VOUT does not rise from {low_dbm} to {high_dbm} dBm")
    errors = {level: (value - values[low_dbm]) / slope - (level - low_dbm) for level, value in values.items()}
    return slope, errors


def range_db(values, levels, limit_db=1.0):
    """Widest span of consecutive 1 dB levels whose conformance error stays within limit_db, and its ends."""
    levels = sorted(levels)
    if any(b - a != 1 for a, b in zip(levels, levels[1:])):
        raise ValueError("the levels must be consecutive in 1 dB steps")
    missing = [level for level in levels if level not in values]
    if missing:
        raise ValueError(f"no reading at {missing} dBm")
    _, errors = conformance(values)
    best = None
    start = None
    for level in levels + [None]:
        inside = level is not None and abs(errors[level]) <= limit_db
        if inside and start is None:
            start = level
        elif not inside and start is not None:
            end = previous
            if best is None or end - start > best[0]:
                best = (end - start, start, end)
            start = None
        previous = level
    if best is None:
        raise ValueError("no level lies within the conformance limit")
    return best


def agreement_mv(model, transistors, levels):
    """Largest |model - transistors| of VOUT in mV over the levels, and the level where it is."""
    worst = None
    for level in levels:
        if level not in model or level not in transistors:
            raise ValueError(f"no pair of readings at {level} dBm")
        difference = abs(model[level] - transistors[level]) * 1e3
        if not math.isfinite(difference):
            raise ValueError(f"reading at {level} dBm is not a number")
        if worst is None or difference > worst[0]:
            worst = (difference, level)
    if worst is None:
        raise ValueError("no levels to compare")
    return worst
