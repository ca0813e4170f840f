#!/usr/bin/env python3
"""Anode pulse widths of a simulated frame, as figures of the column benches."""

import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 40e-6
LSB_TIME = FULL_SCALE / 256
PIXEL_TOLERANCE = 0.02 * FULL_SCALE

# A code-0 anode counts as black while it stays below a tenth of VDD, well short of the
# OLED's turn-on
BLACK_SHARE = 0.1

# Row codes of the column bench, row 0 first. Full-scale steps both ways come first (0 to 255
# and 255 to 0), then the rows alternate between the halves of the DAC tree.
COLUMN_CODES = [0, 255, 0, 254, 1, 224, 32, 192, 64, 160, 96, 240, 16, 128, 127, 200]

# Row codes of the black-level bench: fourteen black rows, the most charge that the black write
# returns to the ramp line, around the two shortest lit codes
BLACK_CODES = [0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 2, 0, 0, 0]


class MeasurementError(Exception):
    pass


def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) < 2 or header[0] != "time":
        raise MeasurementError(f"{path}: the first line must name time and the vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name.lower(): data[:, column] for column, name in enumerate(header) if column}


def crossings(time, voltage, threshold):
    """Times of the rising and falling crossings of threshold, interpolated."""
    above = voltage > threshold
    changes = np.nonzero(above[1:] != above[:-1])[0]
    rises, falls = [], []
    for index in changes:
        fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        (rises if above[index + 1] else falls).append(moment)
    return rises, falls


def pulses(time, voltage, threshold):
    """Widths of the complete high pulses; a pulse still high at the end has no width."""
    rises, falls = crossings(time, voltage, threshold)
    widths = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            widths.append(later[0] - rise)
        else:
            widths.append(float("inf"))
    if falls and (not rises or falls[0] < rises[0]):
        raise MeasurementError("anode was high before the frame started")
    return widths


def ideal_width(code):
    return max(code - 0.5, 0.0) * LSB_TIME


def pixel_ok(code, widths):
    if code == 0:
        return len(widths) == 0 or (len(widths) == 1 and widths[0] <= PIXEL_TOLERANCE)
    return len(widths) == 1 and abs(widths[0] - ideal_width(code)) <= PIXEL_TOLERANCE


def inl_pct(codes, widths, low=1, high=255):
    """Worst distance from the line through codes low and high, in % of full scale."""
    single = {}
    for code, pixel_widths in zip(codes, widths):
        if code >= 1 and len(pixel_widths) == 1 and np.isfinite(pixel_widths[0]):
            single.setdefault(code, pixel_widths[0])
    if low not in single or high not in single:
        raise MeasurementError(f"codes {low} and {high} need one complete pulse each for the INL line")
    slope = (single[high] - single[low]) / (high - low)
    worst = max(abs(width - (single[low] + slope * (code - low))) for code, width in single.items())
    return 100 * worst / FULL_SCALE


def black_figures(codes, peaks, vdd):
    """Code-0 pixels whose anode stayed dark, and the highest code-0 anode in volts."""
    dark = [peak for code, peak in zip(codes, peaks) if code == 0]
    if not dark:
        raise MeasurementError("no code-0 row for the black level")
    return sum(peak < BLACK_SHARE * vdd for peak in dark), max(dark)


def anode_pulses(time, signals, rows, vdd):
    """Pulse widths and highest level of every anode."""
    widths, peaks = [], []
    for row in range(rows):
        name = f"v(anode{row})"
        if name not in signals:
            raise MeasurementError(f"no vector {name}")
        widths.append(pulses(time, signals[name], vdd / 2))
        peaks.append(float(np.max(signals[name])))
    return widths, peaks


def column_figures(time, signals, codes, vdd):
    widths, peaks = anode_pulses(time, signals, len(codes), vdd)
    black_pixels, black_peak = black_figures(codes, peaks, vdd)
    lit = [code for code in codes if code >= 1]
    figures = {
        "pixels_ok": sum(pixel_ok(code, pixel) for code, pixel in zip(codes, widths)),
        "pw_inl_pct": inl_pct(codes, widths, min(lit), max(lit)),
        "black_pixels": black_pixels,
        "black_peak_v": black_peak,
    }
    errors = [abs(pixel[0] - ideal_width(code)) for code, pixel in zip(codes, widths)
              if code >= 1 and len(pixel) == 1 and np.isfinite(pixel[0])]
    if errors:
        figures["worst_error_pct"] = 100 * max(errors) / FULL_SCALE
    return figures, widths


def black_stress_figures(time, signals, codes, vdd):
    """Dark code-0 rows, and lit rows with one pulse within 2% FS, of a frame cut after EM."""
    widths, peaks = anode_pulses(time, signals, len(codes), vdd)
    black_pixels, black_peak = black_figures(codes, peaks, vdd)
    lit = sum(pixel_ok(code, pixel) for code, pixel in zip(codes, widths) if code > 0)
    return {"black_pixels": black_pixels, "black_peak_v": black_peak, "lit_ok": lit}, widths


def main(arguments):
    from images import IMAGE_SEEDS, image_codes

    benches = {"column": (COLUMN_CODES, column_figures), "black": (BLACK_CODES, black_stress_figures)}
    if len(arguments) == 2 and arguments[0] == "image" and arguments[1] in IMAGE_SEEDS:
        codes, figures_of = image_codes(IMAGE_SEEDS[arguments[1]]), column_figures
    elif len(arguments) == 1 and arguments[0] in benches:
        codes, figures_of = benches[arguments[0]]
    else:
        print("usage: pulses.py column|black|image NAME", file=sys.stderr)
        return 2
    run_folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        time, signals = read_waveforms(run_folder / "anodes.txt")
        figures, widths = figures_of(time, signals, codes, vdd)
    except MeasurementError as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    for row, (code, pixel) in enumerate(zip(codes, widths)):
        shown = ", ".join(f"{width * 1e6:.3f} us" for width in pixel) or "no pulse"
        print(f"row {row} code {code}: {shown} (ideal {ideal_width(code) * 1e6:.3f} us)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
