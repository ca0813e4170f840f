"""Named parameters of the column model, each with its unit, as the model bench writes them."""

import json
import math
from pathlib import Path

CODES = 256

# name: (unit, shape), shape being "scalar", "codes" (one value a code), "list" or "lines"
SCHEMA = {
    "vdd_v": ("V", "scalar"),
    "kick_step_v": ("V", "scalar"),
    "ramp_start_v": ("V", "scalar"),
    "ramp_slope_v_per_s": ("V/s", "scalar"),
    "ramp_lag_v": ("V", "scalar"),
    "ramp_write_v": ("V", "scalar"),
    "data_level_v": ("V", "codes"),
    "coupling_cap_f": ("F", "scalar"),
    "kick_cap_f": ("F", "scalar"),
    "line_cap_f": ("F", "lines"),
    "write_data_v": ("V", "list"),
    "switch_charge_c": ("C", "list"),
    "trip_residue_v": ("V", "list"),
    "anode_delay_s": ("s", "scalar"),
    "hold_s": ("s", "scalar"),
    "leakage_a": ("A", "scalar"),
    "noise_sigma_v": ("V", "scalar"),
}

POSITIVE = {"vdd_v", "kick_step_v", "ramp_slope_v_per_s", "coupling_cap_f", "kick_cap_f", "hold_s"}


class ParameterError(Exception):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {name}: {value!r} is not a finite number")
    return float(value)


def check(raw):
    """Validated parameters as plain values, from {name: {"value": ..., "unit": ...}}."""
    if not isinstance(raw, dict):
        raise ParameterError("parameters must be a table of named entries")
    values = {}
    for name, (unit, shape) in SCHEMA.items():
        if name not in raw:
            raise ParameterError(f"parameter {name} ({unit}) is missing")
        entry = raw[name]
        if not isinstance(entry, dict) or "value" not in entry or "unit" not in entry:
            raise ParameterError(f"parameter {name} needs a value and a unit")
        if entry["unit"] != unit:
            raise ParameterError(f"parameter {name} is in {entry['unit']!r}, expected {unit!r}")
        value = entry["value"]
        if shape == "scalar":
            values[name] = _number(name, value)
            if name in POSITIVE and values[name] <= 0:
                raise ParameterError(f"parameter {name} must be positive, got {values[name]}")
        elif shape == "lines":
            if not isinstance(value, dict):
                raise ParameterError(f"parameter {name} must map line names to values")
            values[name] = {str(line).upper(): _number(f"{name}.{line}", item) for line, item in value.items()}
        else:
            if not isinstance(value, list) or not value:
                raise ParameterError(f"parameter {name} must be a list of numbers")
            values[name] = [_number(f"{name}[{index}]", item) for index, item in enumerate(value)]
            if shape == "codes" and len(values[name]) != CODES:
                raise ParameterError(f"parameter {name} needs {CODES} values, got {len(values[name])}")
    unknown = sorted(set(raw) - set(SCHEMA))
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    lengths = {len(values[name]) for name in ("write_data_v", "switch_charge_c", "trip_residue_v")}
    if len(lengths) != 1:
        raise ParameterError("write_data_v, switch_charge_c and trip_residue_v need one value per write")
    if any(later <= earlier for earlier, later in zip(values["write_data_v"], values["write_data_v"][1:])):
        raise ParameterError("write_data_v must rise")
    return values


def entries(values):
    """The {name: {"value", "unit"}} form of plain values, checked."""
    raw = {name: {"value": values[name], "unit": unit} for name, (unit, _) in SCHEMA.items() if name in values}
    raw.update({name: {"value": value, "unit": "?"} for name, value in values.items() if name not in SCHEMA})
    check(raw)
    return raw


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return check(raw.get("parameters") if isinstance(raw, dict) else raw)


def save(path, values, corner=None):
    document = {"corner": corner, "parameters": entries(values)}
    Path(path).write_text(json.dumps(document, indent=1) + "\n")
