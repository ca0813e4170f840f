"""Pulse width of every code from the model's parameters."""

import sys
from pathlib import Path

import numpy as np

from model.parameters import CODES, ParameterError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pulses  # noqa: E402

FULL_SCALE = pulses.FULL_SCALE
LSB_TIME = pulses.LSB_TIME
DATA_LSB_V = 1.2 / CODES

# Row lines and global lines step between the moment X is isolated and the trip. The ramp
# line and KICK are handled in the trip level itself.
SWING_STEPS = {"WR": -1, "WRB": +1, "AZ": -1, "AZB": +1, "EM": +1, "ARMB": -1, "ANODE": +1}
STATIC_LINES = {"SEL", "SELB", "SENSE"}


def ideal_width(code):
    return pulses.ideal_width(code)


def data_level(values, code):
    if not 0 <= code < CODES:
        raise ParameterError(f"code {code} is outside 0 to {CODES - 1}")
    return values["data_level_v"][code]


def switch_charge(values, data_v):
    """Charge the write's switches leave on X, interpolated over the data level (C)."""
    return float(np.interp(data_v, values["write_data_v"], values["switch_charge_c"]))


def trip_residue(values, data_v):
    """Ramp overdrive past the sampled trip point until the anode falls (V)."""
    return float(np.interp(data_v, values["write_data_v"], values["trip_residue_v"]))


def line_steps(values, data_v, data_line_v):
    steps = {line: sign * values["vdd_v"] for line, sign in SWING_STEPS.items()}
    steps.update({line: 0.0 for line in STATIC_LINES})
    steps["DATA"] = data_line_v - data_v
    return steps


def line_charge(values, data_v, data_line_v):
    """Charge that the lines' steps couple onto X through the extracted capacitors (C)."""
    steps = line_steps(values, data_v, data_line_v)
    total = 0.0
    for line, capacitance in values["line_cap_f"].items():
        if line == "RAMP":
            continue
        if line not in steps:
            raise ParameterError(f"line_cap_f names line {line}, which has no step in the frame")
        total += capacitance * steps[line]
    return total


def pedestal(values):
    return values["kick_cap_f"] * values["kick_step_v"] / values["coupling_cap_f"]


def trip_level(values, code, data_line_v=None):
    """Ramp level on the pixel's plate at the trip, before leakage (V).

    Charge on X is kept from the moment it is isolated to the trip, where X is back at its
    sampled trip point. The plate moves from the data level to the ramp, KICK by its step, each
    line by its own step, and the switches add their charge.
    """
    data_v = data_level(values, code)
    if data_line_v is None:
        data_line_v = data_level(values, 0)
    coupling = values["coupling_cap_f"]
    ramp_cap = values["line_cap_f"].get("RAMP", 0.0)
    charge = (coupling * data_v + ramp_cap * values["ramp_write_v"]
              - values["kick_cap_f"] * values["kick_step_v"]
              - line_charge(values, data_v, data_line_v)
              - switch_charge(values, data_v)
              + coupling * trip_residue(values, data_v))
    return charge / (coupling + ramp_cap)


def pulse_width(values, code, data_line_v=None):
    """Anode pulse of one code (s); code 0 is written black and gives none.

    The ramp reaches the pixel as ramp_start - lag + slope t from EM, and leakage moves the trip
    level by its charge from the write to the trip, so the trip time solves a linear equation.
    """
    if code == 0:
        return 0.0
    level = trip_level(values, code, data_line_v)
    total_cap = values["coupling_cap_f"] + values["line_cap_f"].get("RAMP", 0.0)
    leakage = values["leakage_a"] / total_cap
    start = values["ramp_start_v"] - values["ramp_lag_v"]
    trip_time = (level - leakage * values["hold_s"] - start) / (values["ramp_slope_v_per_s"] + leakage)
    return trip_time - values["anode_delay_s"]


def transfer(values):
    return np.array([pulse_width(values, code) for code in range(CODES)])


def linearity(widths):
    """INL against the line through codes 1 and 255, DNL and the worst error from the ideal."""
    widths = np.asarray(widths, dtype=float)
    if widths.shape != (CODES,) or not np.all(np.isfinite(widths)):
        raise ParameterError(f"a transfer needs {CODES} finite widths")
    codes = np.arange(CODES)
    lit = codes[1:]
    step = (widths[-1] - widths[1]) / (CODES - 2)
    if step <= 0:
        raise ParameterError("the transfer does not rise from code 1 to code 255")
    inl = np.zeros(CODES)
    inl[1:] = (widths[1:] - (widths[1] + step * (lit - 1))) / step
    dnl = np.zeros(CODES)
    dnl[2:] = np.diff(widths[1:]) / step - 1
    ideal = np.array([ideal_width(code) for code in codes])
    error_pct = 100 * (widths - ideal) / FULL_SCALE
    error_pct[0] = 0.0
    return {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "error_pct": error_pct,
        "inl_pct": float(np.max(np.abs(inl)) * step / FULL_SCALE * 100),
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "worst_error_pct": float(np.max(np.abs(error_pct[1:]))),
        "gain": float(step / LSB_TIME),
    }


def droop_lsb(values, time=FULL_SCALE):
    """Trip level moved by leakage over time, in data LSB."""
    return values["leakage_a"] * time / values["coupling_cap_f"] / DATA_LSB_V
