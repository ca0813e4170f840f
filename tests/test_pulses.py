import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pulses  # noqa: E402

VDD = 3.3


def trapezoid(time, start, width, edge=2e-9, high=VDD):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return high * (rise - fall)


def write_frame(path, widths, step=5e-9, stop=45e-6, start=1e-6):
    time = np.arange(0, stop, step)
    columns = [time] + [trapezoid(time, start, width) for width in widths]
    names = ["time"] + [f"v(anode{row})" for row in range(len(widths))]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_known_width():
    time = np.arange(0, 30e-6, 10e-9)
    voltage = trapezoid(time, 2e-6, 19.921875e-6, edge=20e-9)
    assert pulses.pulses(time, voltage, VDD / 2) == pytest.approx([19.921875e-6], abs=1e-10)


def test_low_pulse_is_not_a_high_pulse():
    time = np.arange(0, 30e-6, 10e-9)
    voltage = VDD - trapezoid(time, 2e-6, 10e-6)
    with pytest.raises(pulses.MeasurementError):
        pulses.pulses(time, voltage, VDD / 2)


def test_two_pulses_are_counted():
    time = np.arange(0, 30e-6, 10e-9)
    voltage = trapezoid(time, 2e-6, 3e-6) + trapezoid(time, 10e-6, 4e-6)
    assert pulses.pulses(time, voltage, VDD / 2) == pytest.approx([3e-6, 4e-6], abs=1e-10)
    assert not pulses.pixel_ok(32, [3e-6, 4e-6])


def test_ideal_width_law():
    assert pulses.ideal_width(128) == pytest.approx(127.5 * 156.25e-9)
    assert pulses.ideal_width(1) == pytest.approx(78.125e-9)
    assert pulses.ideal_width(0) == 0


def test_pixel_tolerance_edges():
    ideal = pulses.ideal_width(128)
    assert pulses.pixel_ok(128, [ideal + 0.79e-6])
    assert not pulses.pixel_ok(128, [ideal + 0.81e-6])
    assert not pulses.pixel_ok(128, [ideal * 2])
    assert not pulses.pixel_ok(128, [])
    assert pulses.pixel_ok(0, [])
    assert not pulses.pixel_ok(0, [5e-6])


@pytest.mark.parametrize("order", [(127, 200), (200, 127)])
def test_inl_takes_the_worst_in_either_order(order):
    codes = [1, 255, *order]
    widths = {code: pulses.ideal_width(code) for code in codes}
    widths[order[0]] += 0.2e-6
    widths[order[1]] -= 0.6e-6
    inl = pulses.inl_pct(codes, [[widths[code]] for code in codes])
    assert inl == pytest.approx(100 * 0.6e-6 / 40e-6, rel=1e-6)


def test_inl_needs_its_end_codes():
    with pytest.raises(pulses.MeasurementError):
        pulses.inl_pct([1, 128], [[1e-7], [2e-5]])


def test_inl_line_through_other_end_codes():
    # Codes 2 and 253 on a line 0.1 us long, code 100 0.3 us off it: the line through codes 2
    # and 253 leaves 0.3 us at code 100, where a line through 1 and 255 would not exist.
    codes = [2, 253, 100]
    widths = {code: pulses.ideal_width(code) + 0.1e-6 for code in codes}
    widths[100] += 0.3e-6
    inl = pulses.inl_pct(codes, [[widths[code]] for code in codes], 2, 253)
    assert inl == pytest.approx(100 * 0.3e-6 / 40e-6, rel=1e-6)
    with pytest.raises(pulses.MeasurementError):
        pulses.inl_pct(codes, [[widths[code]] for code in codes])


@pytest.mark.parametrize("seed", [1, 2, 3, 17])
def test_seeded_image_holds_its_cases(seed):
    import images

    codes = images.image_codes(seed)
    assert len(codes) == 16 and all(0 <= code <= 255 for code in codes)
    assert codes.count(0) == 1 and codes.count(255) == 1
    assert abs(codes.index(0) - codes.index(255)) == 1
    assert 1 in codes or 2 in codes
    assert images.image_codes(seed) == codes


def test_column_frame_from_file(tmp_path):
    widths = [pulses.ideal_width(code) for code in pulses.COLUMN_CODES]
    widths[5] += 1.2e-6
    frame = tmp_path / "anodes.txt"
    write_frame(frame, [width if width > 0 else 1e-12 for width in widths])
    time, signals = pulses.read_waveforms(frame)
    figures, _ = pulses.column_figures(time, signals, pulses.COLUMN_CODES, VDD)
    assert figures["pixels_ok"] == 15
    assert figures["worst_error_pct"] == pytest.approx(3.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pulses.MeasurementError):
        pulses.read_waveforms(tmp_path / "anodes.txt")


def test_garbled_file_fails(tmp_path):
    frame = tmp_path / "anodes.txt"
    frame.write_text("time v(anode0)\n0 0\n1e-9 banana\n")
    with pytest.raises(pulses.MeasurementError):
        pulses.read_waveforms(frame)
    frame.write_text("time v(anode0)\n0 0\n1e-9\n")
    with pytest.raises(pulses.MeasurementError):
        pulses.read_waveforms(frame)


def test_missing_anode_fails(tmp_path):
    frame = tmp_path / "anodes.txt"
    write_frame(frame, [1e-6] * 3)
    time, signals = pulses.read_waveforms(frame)
    with pytest.raises(pulses.MeasurementError):
        pulses.column_figures(time, signals, pulses.COLUMN_CODES, VDD)


def test_black_level_counts_dark_code_zero_rows():
    codes = [0, 255, 0, 128]
    assert pulses.black_figures(codes, [0.02, 3.3, 0.05, 3.3], VDD) == (2, pytest.approx(0.05))
    assert pulses.black_figures(codes, [0.02, 3.3, 0.4, 3.3], VDD) == (1, pytest.approx(0.4))


@pytest.mark.parametrize("peaks", [(0.05, 3.2), (3.2, 0.05)])
def test_black_level_takes_the_brightest_in_either_order(peaks):
    dark, brightest = pulses.black_figures([0, 0, 255], [*peaks, 3.3], VDD)
    assert dark == 1
    assert brightest == pytest.approx(3.2)


def test_black_level_sees_a_short_glitch(tmp_path):
    widths = [pulses.ideal_width(code) or 1e-12 for code in pulses.COLUMN_CODES]
    widths[2] = 3e-9
    frame = tmp_path / "anodes.txt"
    write_frame(frame, widths, step=1e-9, stop=42e-6)
    time, signals = pulses.read_waveforms(frame)
    figures, _ = pulses.column_figures(time, signals, pulses.COLUMN_CODES, VDD)
    assert figures["black_pixels"] == 1
    assert figures["black_peak_v"] == pytest.approx(VDD)


def test_black_level_needs_a_code_zero_row():
    with pytest.raises(pulses.MeasurementError):
        pulses.black_figures([1, 255], [3.3, 3.3], VDD)


def test_black_stress_frame_from_file(tmp_path):
    widths = [pulses.ideal_width(code) or 1e-12 for code in pulses.BLACK_CODES]
    lit = [row for row, code in enumerate(pulses.BLACK_CODES) if code > 0]
    widths[lit[0]] = 0.0
    frame = tmp_path / "anodes.txt"
    write_frame(frame, widths, step=2e-9, stop=3e-6, start=1e-6)
    time, signals = pulses.read_waveforms(frame)
    figures, _ = pulses.black_stress_figures(time, signals, pulses.BLACK_CODES, VDD)
    assert figures["black_pixels"] == pulses.BLACK_CODES.count(0)
    assert figures["lit_ok"] == len(lit) - 1
