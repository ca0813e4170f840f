import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import extraction, parameters, transfer  # noqa: E402
from model.parameters import ParameterError  # noqa: E402
import model_bench  # noqa: E402

NS = 1e-9
LSB_V = 4.6875e-3
SLOPE = 30e3
COUPLING = 54.96e-15
KICK = 2.15e-15
# 1.2 V x 2.15 / 54.96 = 46.943 mV, so the ramp starts half an LSB above code 0 less that
PEDESTAL = 1.2 * KICK / COUPLING
START = 0.8 + LSB_V / 2 - PEDESTAL


def ideal_values(**changes):
    values = {
        "vdd_v": 3.3,
        "kick_step_v": 1.2,
        "ramp_start_v": START,
        "ramp_slope_v_per_s": SLOPE,
        "ramp_lag_v": 0.0,
        "ramp_write_v": 0.74,
        "data_level_v": [0.8 + code * LSB_V for code in range(256)],
        "coupling_cap_f": COUPLING,
        "kick_cap_f": KICK,
        "line_cap_f": {},
        "write_data_v": [0.8, 2.0],
        "switch_charge_c": [0.0, 0.0],
        "trip_residue_v": [0.0, 0.0],
        "anode_delay_s": 0.0,
        "hold_s": 16.12e-6,
        "leakage_a": 0.0,
        "noise_sigma_v": 0.0,
    }
    values.update(changes)
    return values


def width(code, **changes):
    return transfer.pulse_width(ideal_values(**changes), code)


# Equations against worked cases

@pytest.mark.parametrize("code", [1, 2, 128, 255])
def test_ideal_pixel_gives_the_ideal_width(code):
    # Trip at Vdata - pedestal = 0.8 + k LSB - pedestal; the ramp starts at 0.8 + LSB/2 - pedestal,
    # so t = (k - 0.5) x 4.6875 mV / 30 mV/us = (k - 0.5) x 156.25 ns. Code 128: 19.921875 us.
    assert width(code) == pytest.approx((code - 0.5) * 156.25 * NS, abs=1e-3 * NS)
    assert width(0) == 0


def test_ramp_lag_makes_the_pulse_longer():
    # 3 mV of lag is 3 / 30 mV/us = 100 ns later
    assert width(128, ramp_lag_v=3e-3) - width(128) == pytest.approx(100 * NS, rel=1e-6)


def test_positive_switch_charge_makes_the_pulse_shorter():
    # +0.5 fC raises X, so the trip comes 0.5 fC / 54.96 fF = 9.0975 mV early: -303.25 ns
    values = {"switch_charge_c": [0.5e-15, 0.5e-15]}
    assert width(128, **values) - width(128) == pytest.approx(-303.251 * NS, rel=1e-4)


def test_switch_charge_is_interpolated_over_the_data_level():
    # 0 fC at 0.8 V and 1 fC at 2.0 V give 0.5 fC at code 128 (1.4 V)
    values = ideal_values(switch_charge_c=[0.0, 1e-15])
    assert transfer.switch_charge(values, 1.4) == pytest.approx(0.5e-15)


def test_falling_row_line_makes_the_pulse_longer_and_rising_one_shorter():
    # WR falls by 3.3 V through 0.5 fF: -1.65 fC on X, 30.022 mV later, 1000.73 ns
    lengthened = width(128, line_cap_f={"WR": 0.5e-15}) - width(128)
    assert lengthened == pytest.approx(1000.73 * NS, rel=1e-4)
    assert width(128, line_cap_f={"WRB": 0.5e-15}) - width(128) == pytest.approx(-lengthened, rel=1e-9)
    assert width(128, line_cap_f={"WR": 0.5e-15, "WRB": 0.5e-15}) == pytest.approx(width(128), abs=1e-15)


def test_every_swing_line_has_its_own_sign():
    # lines that fall lengthen the pulse, lines that rise shorten it, static lines do nothing
    for line, sign in (("ARMB", +1), ("AZ", +1), ("AZB", -1), ("EM", -1), ("ANODE", -1), ("SELB", 0)):
        moved = width(128, line_cap_f={line: 0.1e-15}) - width(128)
        assert np.sign(round(moved / NS, 6)) == sign, line


def test_data_line_step_couples_with_its_own_level():
    # The data line goes from code 128 (1.4 V) to code 0 (0.8 V): -0.6 V x 1 fF = -0.6 fC,
    # so 10.917 mV later, 363.9 ns
    moved = width(128, line_cap_f={"DATA": 1e-15}) - width(128)
    assert moved == pytest.approx(363.90 * NS, rel=1e-4)


def test_ramp_coupling_divides_with_the_coupling_capacitor():
    # (54.96 x 1.4 + 1 x 0.74 - 2.15 x 1.2) / 55.96 = 1.3421015 V against 1.3530568 V ideal:
    # 10.9553 mV early, -365.18 ns
    moved = width(128, line_cap_f={"RAMP": 1e-15}) - width(128)
    assert moved == pytest.approx(-365.18 * NS, rel=1e-4)


def test_kick_capacitor_twice_as_large_doubles_the_pedestal():
    # another 46.943 mV of pedestal is 1564.78 ns early
    assert transfer.pedestal(ideal_values()) == pytest.approx(46.943e-3, rel=1e-4)
    assert width(128, kick_cap_f=2 * KICK) - width(128) == pytest.approx(-1564.78 * NS, rel=1e-4)


def test_residue_and_anode_delay_move_opposite_ways():
    # 3 mV of residue is 100 ns later; 10 ns of anode delay is 10 ns shorter
    assert width(128, trip_residue_v=[3e-3, 3e-3]) - width(128) == pytest.approx(100 * NS, rel=1e-6)
    assert width(128, anode_delay_s=10 * NS) - width(128) == pytest.approx(-10 * NS, rel=1e-6)


def test_leakage_into_x_shortens_the_pulse():
    # 1 pA over 54.96 fF is 18.195 V/s. From the write: 16.12 us x 18.195 = 0.29331 mV, then the
    # trip solves (597.656 mV - 0.29331 mV) / (30000 + 18.195) V/s = 19.90003 us, 21.85 ns short.
    assert width(128, leakage_a=1e-12) - width(128) == pytest.approx(-21.846 * NS, rel=1e-3)
    # 1 pA x 40 us / 54.96 fF = 0.72780 mV, 0.15527 LSB
    assert transfer.droop_lsb(ideal_values(leakage_a=1e-12)) == pytest.approx(0.15527, rel=1e-4)


# Linearity figures

def ideal_widths():
    return np.array([transfer.ideal_width(code) for code in range(256)])


def test_one_code_half_an_lsb_long():
    widths = ideal_widths()
    widths[100] += 78.125 * NS
    record = transfer.linearity(widths)
    # half an LSB is 78.125 ns of 40 us, 0.1953% FS
    assert record["inl_pct"] == pytest.approx(0.1953125)
    assert record["inl_lsb"][100] == pytest.approx(0.5)
    assert record["dnl_lsb"][100] == pytest.approx(0.5)
    assert record["dnl_lsb"][101] == pytest.approx(-0.5)
    assert record["worst_error_pct"] == pytest.approx(0.1953125)


@pytest.mark.parametrize("low, high", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_inl_is_found_in_either_order(low, high):
    widths = ideal_widths()
    widths[50] += low * 156.25 * NS
    widths[200] += high * 156.25 * NS
    assert transfer.linearity(widths)["inl_pct"] == pytest.approx(0.7 * 156.25 * NS / 40e-6 * 100)


def test_gain_error_is_no_inl():
    # 1% long everywhere: the line through codes 1 and 255 takes it, and code 255 is
    # 0.01 x 254.5 x 156.25 ns = 397.66 ns off, 0.99414% FS
    record = transfer.linearity(1.01 * ideal_widths())
    assert record["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert record["worst_error_pct"] == pytest.approx(0.994140625)
    assert record["gain"] == pytest.approx(1.01)


def test_transfer_of_the_ideal_pixel_is_linear():
    record = transfer.linearity(transfer.transfer(ideal_values()))
    assert record["inl_pct"] < 1e-9 and record["worst_error_pct"] < 1e-9


def test_broken_transfer_fails():
    with pytest.raises(ParameterError):
        transfer.linearity(ideal_widths()[:200])
    falling = ideal_widths()[::-1].copy()
    with pytest.raises(ParameterError):
        transfer.linearity(falling)


# Parameters

def test_parameters_round_trip(tmp_path):
    parameters.save(tmp_path / "params.json", ideal_values(), "tt")
    assert parameters.load(tmp_path / "params.json") == ideal_values()


@pytest.mark.parametrize("name", ["ramp_slope_v_per_s", "data_level_v", "leakage_a"])
def test_missing_parameter_is_named(tmp_path, name):
    raw = parameters.entries(ideal_values())
    del raw[name]
    with pytest.raises(ParameterError, match=name):
        parameters.check(raw)


@pytest.mark.parametrize("name, value, message", [
    ("ramp_slope_v_per_s", "30e3", "not a finite number"),
    ("ramp_slope_v_per_s", math.nan, "not a finite number"),
    ("ramp_slope_v_per_s", -30e3, "positive"),
    ("data_level_v", [0.8] * 255, "256 values"),
    ("line_cap_f", [1e-15], "map line names"),
    ("switch_charge_c", [0.0], "one value per write"),
    ("write_data_v", [2.0, 0.8], "must rise"),
])
def test_malformed_parameter_fails(name, value, message):
    raw = parameters.entries(ideal_values())
    raw[name]["value"] = value
    with pytest.raises(ParameterError, match=message):
        parameters.check(raw)


def test_wrong_unit_fails():
    raw = parameters.entries(ideal_values())
    raw["ramp_lag_v"]["unit"] = "mV"
    with pytest.raises(ParameterError, match="ramp_lag_v"):
        parameters.check(raw)


def test_unknown_line_fails():
    with pytest.raises(ParameterError, match="NOLINE"):
        width(128, line_cap_f={"NOLINE": 1e-15})


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        parameters.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{ramp")
    with pytest.raises(ParameterError, match="not JSON"):
        parameters.load(tmp_path / "garbled.json")
    (tmp_path / "bare.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(ParameterError):
        parameters.load(tmp_path / "bare.json")


# Pixel netlist

PIXEL = """* pixel
.subckt pixel DATA RAMP SENSE KICK WR WRB SEL SELB AZ AZB EM ARMB ANODE VDD VSS
X11 KICK x cap_cmim l=1.15u w=1.14u
X16 p x cap_cmim l=6u w=6u
X20 mid WRB x VDD sg13_hv_pmos w=0.6u l=0.4u
Cw1 WR x 4.8942e-16
Cw2 x WRB 0.29275f
Cw3 KICK x 3.3068e-16
Cw4 p x 1.88305e-15
Cw5 VSS x 1.09357e-14
Cw6 x WR 0.1f
Cw7 WR WRB 9.239e-16
Cw8 mid x 1.889e-16
.ends pixel
"""


def test_pixel_plates_and_couplings_are_read():
    pixel = extraction.read_pixel(PIXEL)
    assert (pixel.storage, pixel.plate) == ("x", "p")
    assert (pixel.coupling.width_um, pixel.kick.length_um) == (6.0, 1.15)
    assert pixel.kick.top == "KICK"
    # both node orders, and two capacitors to WR summed
    assert pixel.couplings["WR"] == pytest.approx(5.8942e-16)
    assert pixel.couplings["WRB"] == pytest.approx(2.9275e-16)
    assert "p" in pixel.inner and "mid" in pixel.inner and "WR" not in pixel.inner


def test_write_variant_drops_only_line_couplings():
    pixel = extraction.read_pixel(PIXEL)
    variant = extraction.without_line_couplings(PIXEL, "pixel", "pixel_write", pixel)
    assert variant.split("\n")[0].endswith("VDD VSS x p")
    kept = {line.split()[0] for line in variant.split("\n") if line.startswith("Cw")}
    assert kept == {"Cw4", "Cw5", "Cw7", "Cw8"}


def test_pixel_without_kick_capacitor_fails():
    with pytest.raises(extraction.NetlistError, match="kick"):
        extraction.read_pixel(PIXEL.replace("X11 KICK x", "X11 KICK z"))
    with pytest.raises(extraction.NetlistError):
        extraction.read_pixel(PIXEL.replace("cap_cmim", "resistor"))
    with pytest.raises(extraction.NetlistError):
        extraction.read_pixel(PIXEL, "pixel_array")


@pytest.mark.parametrize("text, value", [("2.65e-18", 2.65e-18), ("0.3u", 0.3e-6), ("1.2meg", 1.2e6),
                                         ("4f", 4e-15), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert extraction.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(extraction.NetlistError):
        extraction.spice_number("1.2.3f")


# Bench measurements

def test_crossing_finds_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 2.0, 2.0, 0.0])
    assert model_bench.crossing(time, voltage, 1.0, rising=True) == pytest.approx(0.5)
    assert model_bench.crossing(time, voltage, 1.5, rising=False) == pytest.approx(2.25)
    with pytest.raises(model_bench.BenchError):
        model_bench.crossing(time, voltage, 3.0, rising=True)


def test_table_is_read_or_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(x)\n 0 1.0\n 1e-6 1.5\n")
    table = model_bench.read_table(path, ["time", "v(x)"])
    assert table["v(x)"][1] == 1.5
    with pytest.raises(model_bench.BenchError, match="no column"):
        model_bench.read_table(path, ["v(p)"])
    path.write_text(" time v(x)\n 0 1.0\n 1e-6 nope\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path, ["time"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(tmp_path / "absent.txt", ["time"])


# Linearity scripts

sys.path.insert(0, str(ROOT / "scripts"))
import linearity  # noqa: E402
import plot_linearity  # noqa: E402


def test_column_points_are_read_from_a_column_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("row 0 code 0: no pulse (ideal 0.000 us)\n"
                   "row 1 code 255: 40.339 us (ideal 39.766 us)\n"
                   "row 13 code 128: 20.401 us (ideal 19.922 us)\npixels_ok = 16\n")
    assert plot_linearity.column_points(log) == [(255, 40.339), (128, 20.401)]
    log.write_text("pixels_ok = 16\n")
    with pytest.raises(ValueError):
        plot_linearity.column_points(log)


def test_bench_figures_need_every_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pw_error_pct = 0.118\ndroop_70c_lsb = 0.028\nnoise_sigma_pct = 0.036\n")
    assert linearity.bench_figures(log)["pw_error_pct"] == 0.118
    log.write_text("pw_error_pct = 0.118\nnoise_sigma_pct = 0.036\n")
    with pytest.raises(linearity.LinearityError, match="droop_70c_lsb"):
        linearity.bench_figures(log)
