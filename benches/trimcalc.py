"""Arithmetic of the trim bench: readings, the line through two of them, and the slope code."""
import math
import re

TARGET_SLOPE_MV_DB = 20.0
TARGET_INTERCEPT_DBM = -80.0
SLOPE_STEP = 0.0079
SLOPE_NOMINAL = 32
CODE_MAX = 63

def readings(log_text, levels, label="reading"):
    """VOUT in volts for each level that the log reports as 'LABEL at N dBm: V V'; every level asked for must be
    there, once."""
    pattern = re.compile(rf"^{re.escape(label)} at (-?\d+) dBm: (\S+) V\s*$")
    found = {}
    for line in log_text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        level = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable {label}: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"{label} is not a number: {line.strip()}")
        if level in found:
            raise ValueError(f"two {label}s at {level} dBm")
        found[level] = value
    missing = [level for level in levels if level not in found]
    if missing:
        raise ValueError(f"no {label} at {missing} dBm")
    return found


def line(vout_low, vout_high, low_dbm=-40.0, high_dbm=-20.0):
    """Slope in mV/dB and intercept error in dB of the line through two readings.

    The intercept is where that line crosses 0 V, so a slope error moves it too.
    """
    if high_dbm <= low_dbm:
        raise ValueError("the high level must lie above the low one")
    slope = (vout_high - vout_low) / (high_dbm - low_dbm) * 1e3
    if slope <= 0:
        raise ValueError(f"VOUT does not rise with input: {slope:.3f} mV/dB")
    intercept = low_dbm - vout_low * 1e3 / slope
    return slope, intercept - TARGET_INTERCEPT_DBM


def slope_code(slope_mv_db):
    """Slope code that brings the measured slope to 20 mV/dB, and whether it was clipped."""
    if not slope_mv_db > 0:
        raise ValueError(f"slope must be positive, got {slope_mv_db}")
    code = SLOPE_NOMINAL + round((TARGET_SLOPE_MV_DB / slope_mv_db - 1) / SLOPE_STEP)
    clipped = min(max(code, 0), CODE_MAX)
    return clipped, clipped != code


SEARCH_DONE = re.compile(r"^search done: (\S+)\s*$")
SEARCH_CODE = re.compile(r"^search code: (\S+)\s*$")


def search_result(log_text):
    """The intercept code the search ended on; the search must have finished."""
    done = code = None
    for line in log_text.splitlines():
        line = line.strip()
        if SEARCH_DONE.match(line):
            done = SEARCH_DONE.match(line).group(1)
        elif SEARCH_CODE.match(line):
            code = SEARCH_CODE.match(line).group(1)
    if done is None or code is None:
        raise ValueError("the search left no result in the log")
    if float(done) != 1:
        raise ValueError("the search did not finish")
    value = float(code)
    if value != int(value) or not 0 <= value <= CODE_MAX:
        raise ValueError(f"search code out of range: {code}")
    return int(value)
