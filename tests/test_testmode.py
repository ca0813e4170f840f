import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import testmode  # noqa: E402

PIXEL = """.subckt pixel DATA RAMP SENSE KICK WR WRB SEL SELB AZ AZB EM ARMB ANODE VDD VSS
XC_c P X cap_cmim w=6u l=6u m=1
XC_k KICK X cap_cmim w=1.14u l=1.15u m=1
XM_in Y X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
.ends
"""


def test_mim_side_inverts_mim_capacitance():
    assert testmode.mim_ff(6) == pytest.approx(54.96)
    assert testmode.mim_side(testmode.mim_ff(3.25)) == pytest.approx(3.25)
    assert testmode.mim_side(2 * testmode.mim_ff(4)) != pytest.approx(8)


def test_variant_resizes_only_the_coupling_capacitor():
    variant = testmode.pixel_variant(PIXEL, "pixel_outlier", 3.1)
    assert variant.startswith(".subckt pixel_outlier ")
    assert "XC_c P X cap_cmim w=3.100u l=3.100u" in variant
    assert "XC_k KICK X cap_cmim w=1.14u l=1.15u" in variant
    assert testmode.coupling_side(PIXEL) == 6


def test_missing_coupling_capacitor_fails():
    broken = PIXEL.replace("XC_c P X", "XC_c P Z")
    with pytest.raises(testmode.BenchError):
        testmode.coupling_side(broken)
    with pytest.raises(testmode.BenchError):
        testmode.pixel_variant(broken, "pixel_near", 4)


def test_kick_plate_is_read_from_the_pixel():
    assert testmode.mim_plate(PIXEL, "KICK", "X") == (1.14, 1.15)
    with pytest.raises(testmode.BenchError):
        testmode.mim_plate(PIXEL.replace("XC_k KICK X", "XC_k KICK Z"), "KICK", "X")


def test_subcircuit_is_found_or_fails():
    netlist = "* cells\n" + PIXEL + ".subckt other A\n.ends\n"
    assert testmode.subcircuit(netlist, "pixel").startswith(".subckt pixel ")
    with pytest.raises(testmode.BenchError):
        testmode.subcircuit(netlist, "lshv")


def test_offsets_are_early_positive_against_the_median():
    widths = [20e-6] * 14 + [15.8e-6, 18.6e-6]
    offsets = testmode.offsets_pct(widths, range(14))
    assert offsets[14] == pytest.approx(10.5)
    assert offsets[15] == pytest.approx(3.5)
    assert offsets[0] == pytest.approx(0)


@pytest.mark.parametrize("order", [(10.5, 3.5), (3.5, 10.5)])
def test_misflagged_counts_both_kinds_in_either_order(order):
    offsets = [0.0] * 14 + list(order)
    right = [False] * 14 + [value >= 10 for value in order]
    assert testmode.misflagged(offsets, right) == 0
    wrong = [False] * 14 + [value < 10 for value in order]
    assert testmode.misflagged(offsets, wrong) == 2
    one_false = [True] + right[1:]
    assert testmode.misflagged(offsets, one_false) == 1


def test_pixels_without_an_edge_count_as_far_off():
    assert testmode.first_width([]) == 0.0
    assert testmode.first_width([float("inf")]) == float("inf")
    assert testmode.first_width([3e-6, 1e-6]) == 3e-6
    widths = [20e-6] * 14 + [float("inf"), 0.0]
    offsets = testmode.offsets_pct(widths, range(14))
    assert offsets[14] == float("-inf")
    assert offsets[15] == pytest.approx(50.0)
    assert testmode.misflagged(offsets, [False] * 16) == 2


EXTRACTED_PIXEL = """.subckt pixel DATA RAMP SENSE KICK WR WRB SEL SELB AZ AZB EM ARMB ANODE VDD VSS
X10 KICK x cap_cmim l=1.15u w=1.14u
X16 p x cap_cmim l=6u w=6u
.ends
"""


def extracted_array(rows=16):
    lines = [".subckt pixel_array DATA RAMP KICK " + " ".join(f"WR{row}" for row in range(rows))]
    for row in range(rows):
        lines.append(f"X{2 * row} KICK x_pixel{row}_x cap_cmim l=1.15u w=1.14u")
        lines.append(f"X{2 * row + 1} x_pixel{row}_p x_pixel{row}_x cap_cmim l=6u w=6u")
        lines.append(f"X{100 + row} VSS x_pixel{row}_x x_pixel{row}_y VSS sg13_hv_nmos w=0.3u l=10u")
        lines.append(f"X{200 + row} VDD x_pixel{row}_x x_pixel{row}_y VDD sg13_hv_pmos w=0.3u l=7u")
    return "\n".join(lines + [".ends"]) + "\n"


def test_extracted_pixel_reads_either_order():
    assert testmode.coupling_side(EXTRACTED_PIXEL) == 6
    variant = testmode.pixel_variant(EXTRACTED_PIXEL, "pixel_near", 4.25)
    assert "X16 p x cap_cmim w=4.250u l=4.250u" in variant
    assert "X10 KICK x cap_cmim l=1.15u w=1.14u" in variant


def test_extracted_kick_plate_reads_either_order():
    assert testmode.mim_plate(EXTRACTED_PIXEL, "KICK", "X") == (1.14, 1.15)


def test_extracted_array_resizes_only_its_two_rows():
    sides = {"outlier": 3.2, "near": 4.4}
    text, variants = testmode.resized_array(extracted_array(), EXTRACTED_PIXEL, sides)
    assert variants == ""
    assert text.startswith(".subckt pixel_array_test ")
    assert f"x_pixel{testmode.OUTLIER_ROW}_p x_pixel{testmode.OUTLIER_ROW}_x cap_cmim w=3.200u l=3.200u" in text
    assert f"x_pixel{testmode.NEAR_ROW}_p x_pixel{testmode.NEAR_ROW}_x cap_cmim w=4.400u l=4.400u" in text
    assert text.count("cap_cmim l=6u w=6u") == 14
    assert text.count("sg13_hv_nmos") == 15
    assert f"x_pixel{testmode.LATE_ROW}_x x_pixel{testmode.LATE_ROW}_y VSS sg13_hv_nmos" not in text
    assert f"x_pixel{testmode.LATE_ROW}_x x_pixel{testmode.LATE_ROW}_y VDD sg13_hv_pmos" in text


def test_schematic_array_takes_pixel_variants():
    array = ".subckt pixel_array DATA\n" + "\n".join(
        f"X_pixel{row} DATA WR{row} WRB{row} pixel" for row in range(16)) + "\n.ends\n"
    text, variants = testmode.resized_array(array, PIXEL, {"outlier": 3.2, "near": 4.4})
    assert f"X_pixel{testmode.OUTLIER_ROW} DATA WR{testmode.OUTLIER_ROW} WRB{testmode.OUTLIER_ROW} pixel_outlier" in text
    assert ".subckt pixel_near " in variants and ".subckt pixel_outlier " in variants
    assert f"X_pixel{testmode.LATE_ROW} DATA WR{testmode.LATE_ROW} WRB{testmode.LATE_ROW} pixel_late" in text
    late = testmode.subcircuit(variants, "pixel_late")
    assert "sg13_hv_nmos" not in late and "XC_c P X cap_cmim w=6u" in late


def test_array_without_the_row_fails():
    with pytest.raises(testmode.BenchError):
        testmode.resized_array(extracted_array(rows=5), EXTRACTED_PIXEL, {"outlier": 3.2, "near": 4.4})


def test_late_pixel_loses_only_its_inverter_nmos():
    pixel = PIXEL.replace(".ends", "XM_ip Y X VDD VDD sg13_hv_pmos w=0.3u l=7u m=1\n"
                          "XM_ne CLR ARMB VSS VSS sg13_hv_nmos w=0.3u l=0.45u m=1\n.ends")
    late = testmode.late_variant(pixel, "pixel_late")
    assert late.startswith(".subckt pixel_late ")
    assert "XM_in" not in late
    assert "XM_ip Y X VDD" in late and "XM_ne CLR ARMB VSS" in late
    stripped = testmode.without_inverter_nmos(EXTRACTED_INVERTER, "x", "y")
    assert "X27" not in stripped and "X29" in stripped and "X30" in stripped
    swapped = "X28 y x VSS VSS sg13_hv_nmos w=0.3u l=10u\n"
    assert testmode.without_inverter_nmos(swapped, "x", "y") == ""


EXTRACTED_INVERTER = """X27 VSS x y VSS sg13_hv_nmos w=0.3u l=10u
X29 VSS ARMB clr VSS sg13_hv_nmos w=0.3u l=0.45u
X30 y x VDD VDD sg13_hv_pmos w=0.3u l=7u
"""


def test_missing_or_doubled_inverter_nmos_fails():
    with pytest.raises(testmode.BenchError):
        testmode.late_variant(PIXEL.replace("XM_in Y X VSS", "XM_in Y Z VSS"), "pixel_late")
    with pytest.raises(testmode.BenchError):
        testmode.without_inverter_nmos(EXTRACTED_INVERTER + EXTRACTED_INVERTER, "x", "y")


@pytest.mark.parametrize("order", [(20.10e-6, 19.96e-6), (19.96e-6, 20.10e-6)])
def test_spread_takes_the_widest_and_narrowest_nominal_rows(order):
    widths = [20e-6] * 16
    widths[3], widths[7] = order
    widths[5], widths[12] = 15.8e-6, float("inf")
    nominal = [row for row in range(16) if row not in (5, 12)]
    assert testmode.spread_pct(widths, nominal) == pytest.approx(0.35)
    assert testmode.spread_pct([20e-6] * 16, nominal) == 0


def test_spread_without_complete_pulses_fails():
    widths = [20e-6] * 15 + [float("inf")]
    with pytest.raises(testmode.BenchError):
        testmode.spread_pct(widths, range(16))
    with pytest.raises(testmode.BenchError):
        testmode.spread_pct([0.0] + widths[1:15], range(15))
    with pytest.raises(testmode.BenchError):
        testmode.spread_pct(widths, [0])
