#!/usr/bin/env python3
"""Test-mode bench: size two pixels' coupling capacitors as outliers, then run one test frame."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pulses
import timing

ROOT = Path(__file__).resolve().parents[1]
FULL_SCALE = pulses.FULL_SCALE
TEST_CODE = 128
OUTLIER_ROW = 5
NEAR_ROW = 10
LATE_ROW = 12
OUTLIER_TARGET_PCT = 10.5
NEAR_TARGET_PCT = 3.5
FLAG_LIMIT_PCT = 10.0
PASS_LIMIT_PCT = 4.0
TRIM_TOLERANCE_PCT = 0.1
TRIM_RUNS = 4
BENCH_LOAD = "0.3p"
FRAME_START = timing.FRAME_START

# Column power is averaged over the span in which tamseq strobes the comparator every cycle
# while the ramp runs, and the test frame stops a microsecond after the late scan.
STROBE_START = timing.STROBE_START
STROBE_STOP = timing.STROBE_STOP
RUN_END = STROBE_STOP + 1e-6

# With the default 5 ns the slow test frame stopped with "timestep too small" as the outlier's latch
# cleared (failure note "Whole-column frame stopped with timestep too small").
MAX_STEP = 4e-9

# cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of edge
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04


class BenchError(Exception):
    pass


def mim_ff(side, length=None):
    length = side if length is None else length
    return MIM_AREA_FF * side * length + MIM_EDGE_FF * 2 * (side + length)


def mim_side(capacitance_ff):
    # inverse of mim_ff for a square plate
    a, b = MIM_AREA_FF, 4 * MIM_EDGE_FF
    return (-b + math.sqrt(b * b + 4 * a * capacitance_ff)) / (2 * a)


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


COUPLING_LINE = r"^(X\S*\s+P\s+X\s+cap_cmim)((?:\s+[wl]=[\d.]+u){2})"


def mim_plate(pixel_text, top, bottom):
    """Width and length in um of the pixel's cap_cmim from net top to net bottom."""
    pattern = rf"^X\S*\s+{top}\s+{bottom}\s+cap_cmim((?:\s+[wl]=[\d.]+u){{2}})"
    match = re.search(pattern, pixel_text, re.M | re.I)
    if not match:
        raise BenchError(f"no cap_cmim from {top} to {bottom} in the pixel")
    size = dict(re.findall(r"([wl])=([\d.]+)u", match.group(1).lower()))
    if set(size) != {"w", "l"}:
        raise BenchError(f"the cap_cmim from {top} to {bottom} needs w and l")
    return float(size["w"]), float(size["l"])


def coupling_side(pixel_text):
    width, length = mim_plate(pixel_text, "P", "X")
    if abs(width - length) > 1e-9:
        raise BenchError("the coupling capacitor is not square")
    return width


def pixel_variant(pixel_text, name, side):
    """The pixel with its coupling capacitor drawn side x side um, as subcircuit name."""
    renamed = re.sub(r"^\.subckt\s+pixel\b", f".subckt {name}", pixel_text, count=1, flags=re.M | re.I)
    resized, count = re.subn(COUPLING_LINE, rf"\g<1> w={side:.3f}u l={side:.3f}u", renamed, flags=re.M | re.I)
    if count != 1:
        raise BenchError("the coupling capacitor could not be resized")
    return resized


# the first inverter's NMOS: drain or source on Y, gate on X, the other end and bulk on VSS
INVERTER_NMOS = r"^X\S*\s+(?:{y}\s+{x}\s+VSS|VSS\s+{x}\s+{y})\s+VSS\s+sg13_hv_nmos\b[^\n]*\n"


def without_inverter_nmos(text, x, y):
    """text less the NMOS of the first inverter from x to y, which must be there exactly once."""
    pattern = INVERTER_NMOS.format(x=re.escape(x), y=re.escape(y))
    stripped, count = re.subn(pattern, "", text, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"no single first-inverter NMOS from {x} to {y}")
    return stripped


def late_variant(pixel_text, name):
    """The pixel without its first inverter's NMOS, as subcircuit name: Y never falls."""
    renamed = re.sub(r"^\.subckt\s+pixel\b", f".subckt {name}", pixel_text, count=1, flags=re.M | re.I)
    return without_inverter_nmos(renamed, "X", "Y")


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / model}" for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small",
                                           result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck}, see {name}.log")
    return result.stdout


def measured(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise BenchError(f"no {name} in the simulation output")
    return float(match.group(1))


def one_pixel_width(folder, header, netlist, variant, cell, run_name):
    deck = f"""one pixel of the column at code {TEST_CODE}, cell {cell}
.include {header}
.include {netlist}
{variant}
.include benches/parts/supplies.spice
.include benches/parts/row0.spice
.include benches/parts/trip_options.spice
.include benches/parts/pixel_solver.spice
X_bias ibias nbias_data nbias_ramp vdd 0 biasgen
V_data data_source 0 {{0.8 + {TEST_CODE} * 4.6875m}}
R_data data_source data_in 50
X_colbuf data_in data nbias_data vdd 0 colbuf
X_rampbuf ramp_in ramp nbias_ramp vdd 0 rampbuf
X_data_line data 0 cap_cmim w=8u l=8u
X_ramp_line ramp 0 cap_cmim w=11u l=11u
X_sense_line sense 0 cap_cmim w=5u l=5u
X_pixel data ramp sense kick wr wrb 0 vdd az azb em armb anode vdd 0 {cell}
C_anode anode 0 {BENCH_LOAD}
V_half half 0 {{vdd/2}}
.control
set num_threads=1
save v(anode) v(half)
tran 20n {FRAME_START + timing.EM_STOP + 0.7e-6:.6g}
meas tran t_on when v(anode)=v(half) rise=1
meas tran t_off when v(anode)=v(half) fall=1
let width = t_off - t_on
print width
.endc
.end
"""
    return measured(run_deck(folder, run_name, deck), "width")


def trim(folder, header, netlist, pixel_text):
    """Coupling-capacitor sides that put a pixel's edge the target share of FS early."""
    nominal_side = coupling_side(pixel_text)
    nominal = one_pixel_width(folder, header, netlist, "", "pixel", "trim_nominal")
    kick_ff = mim_ff(*mim_plate(pixel_text, "KICK", "X"))
    inverse_nominal = 1 / mim_ff(nominal_side)
    sides, offsets = {}, {}
    for label, target in (("outlier", OUTLIER_TARGET_PCT), ("near", NEAR_TARGET_PCT)):
        # the pedestal law 1.2 V x Ck/Cc' gives the first guess, then secant steps in 1/Cc'
        slope = kick_ff
        offset = None
        for attempt in range(TRIM_RUNS):
            inverse = inverse_nominal + target / 100 / slope
            side = round(mim_side(1 / inverse), 3)
            cell = f"pixel_{label}"
            variant = pixel_variant(pixel_text, cell, side)
            width = one_pixel_width(folder, header, netlist, variant, cell, f"trim_{label}_{attempt}")
            offset = 100 * (nominal - width) / FULL_SCALE
            if abs(offset - target) <= TRIM_TOLERANCE_PCT:
                break
            actual_inverse = 1 / mim_ff(side)
            if offset <= 0:
                raise BenchError(f"a smaller coupling capacitor did not move the {label} pixel early")
            slope = (offset / 100) / (actual_inverse - inverse_nominal)
        sides[label], offsets[label] = side, offset
    return sides, offsets


def resized_array(array_text, pixel_text, sides):
    """The pixel array as pixel_array_test, with the outlier and near rows' Cc resized and
    the late row's first inverter left without its NMOS.

    A schematic array holds pixel instances, which take pixel variants. An extracted array is
    flat, so the late row's device goes and the coupling capacitor between row k's P and X is
    resized in place.
    """
    text = re.sub(r"^\.subckt\s+pixel_array\b", ".subckt pixel_array_test", array_text.replace("\n+", " "),
                  count=1, flags=re.M | re.I)
    variants = []
    for row, label in ((OUTLIER_ROW, "outlier"), (NEAR_ROW, "near"), (LATE_ROW, "late")):
        pattern = rf"^(X\S*\s[^\n]*\bWR{row}\b[^\n]*\s)pixel\s*$"
        text, count = re.subn(pattern, rf"\g<1>pixel_{label}", text, flags=re.M | re.I)
        if count == 1:
            if label == "late":
                variants.append(late_variant(pixel_text, "pixel_late"))
            else:
                variants.append(pixel_variant(pixel_text, f"pixel_{label}", sides[label]))
            continue
        if label == "late":
            text = without_inverter_nmos(text, f"x_pixel{row}_x", f"x_pixel{row}_y")
            continue
        side = sides[label]
        plate = rf"^(X\S*\s+x_pixel{row}_p\s+x_pixel{row}_x\s+cap_cmim)\s+\S+\s+\S+"
        text, count = re.subn(plate, rf"\g<1> w={side:.3f}u l={side:.3f}u", text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"no single pixel or coupling capacitor on row {row} in the pixel array")
    return text, "\n".join(variants)


def test_column(folder, root, sides, pixel_text, netlist_text):
    array_text, variants = resized_array(subcircuit(netlist_text, "pixel_array"), pixel_text, sides)
    (folder / "pixel_array_test.spice").write_text(array_text + "\n" + variants + "\n")
    # the array comes from the netlist that the sign-off gives, so the top level's own copy goes
    top = (root / "spice" / "tamcolumn.spice").read_text().replace(".include spice/pixel_array.spice\n", "")
    top, count = re.subn(r"(^\+[^\n]*\s)pixel_array\s*$", r"\g<1>pixel_array_test", top, flags=re.M)
    if count != 1:
        raise BenchError("no single pixel_array instance in the top level")
    (folder / "tamcolumn_test.spice").write_text(top)

    rows = 16
    anodes = " ".join(f"anode{row}" for row in range(rows))
    flags = " ".join(f"flags{row}" for row in range(rows))
    loads = "\n".join(f"C_load{row} anode{row} 0 {BENCH_LOAD}" for row in range(rows))
    saved = " ".join(f"v(anode{row})" for row in range(rows))
    end = RUN_END
    deck = f"""whole column, one test frame with two resized pixels
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {folder / 'pixel_array_test.spice'}
.include {folder / 'tamcolumn_test.spice'}
.include benches/parts/column_bench.spice
.model tam_sequencer d_cosim simulation="ivlng" sim_args=["{root / 'build' / 'rtl' / 'tamseq_cosim.vvp'}"]
.include benches/parts/trip_options.spice
VTEST test_source 0 {{vddl}}
RTEST test_source test 50
VDATA data 0 0
XDUT vdd vddl 0 vrefh vrefl ramp_in ibias clk rst_n frame test data data data data data data data data
+ {anodes}
+ {flags} done tamcolumn
{loads}
.control
set num_threads=1
save v(power) v(done) {saved} {' '.join(f'v(flags{row})' for row in range(rows))}
tran 5n {end:.6g} 0 {MAX_STEP:.3g}
meas tran strobed_power avg v(power) from={STROBE_START:.6g} to={STROBE_STOP:.6g}
let column_uw = strobed_power*1e6
print column_uw
meas tran run_power avg v(power) from={FRAME_START:.6g} to={end:.6g}
let test_frame_uw = run_power*1e6
print test_frame_uw
let done_level = v(done)[length(v(done)) - 1]
print done_level
"""
    for row in range(rows):
        deck += f"let flag{row} = v(flags{row})[length(v(flags{row})) - 1]\nprint flag{row}\n"
    deck += f"""set wr_singlescale
set wr_vecnames
wrdata anodes.txt {saved}
.endc
.end
"""
    output = run_deck(folder, "test_frame", deck)
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    if measured(output, "done_level") < vddl / 2:
        raise BenchError("DONE never rose, so the scans did not finish")
    flagged = [measured(output, f"flag{row}") > vddl / 2 for row in range(rows)]
    time, signals = pulses.read_waveforms(folder / "anodes.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    widths = [first_width(pulses.pulses(time, signals[f"v(anode{row})"], vdd / 2)) for row in range(rows)]
    return widths, flagged, measured(output, "column_uw"), measured(output, "test_frame_uw")


def first_width(pixel):
    """Width of a pixel's first pulse: 0 if its anode never rose, inf if it never fell."""
    return pixel[0] if pixel else 0.0


def offsets_pct(widths, reference_rows):
    reference = sorted(widths[row] for row in reference_rows)
    middle = len(reference) // 2
    median = reference[middle] if len(reference) % 2 else (reference[middle - 1] + reference[middle]) / 2
    return [100 * (median - width) / FULL_SCALE for width in widths]


def spread_pct(widths, rows):
    """Largest minus smallest width of the given rows, in % FS."""
    chosen = [widths[row] for row in rows]
    if len(chosen) < 2:
        raise BenchError("the spread needs two or more nominal pixels")
    if not all(math.isfinite(width) and width > 0 for width in chosen):
        raise BenchError("a nominal pixel has no complete pulse, so the spread is not defined")
    return 100 * (max(chosen) - min(chosen)) / FULL_SCALE


def misflagged(offsets, flagged):
    """Pixels 10% FS or more off left unflagged, plus pixels within 4% FS flagged."""
    missed = sum(1 for offset, flag in zip(offsets, flagged) if abs(offset) >= FLAG_LIMIT_PCT and not flag)
    false = sum(1 for offset, flag in zip(offsets, flagged) if abs(offset) <= PASS_LIMIT_PCT and flag)
    return missed + false


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)
    try:
        netlist_text = Path(netlist).read_text()
        pixel_text = subcircuit(netlist_text, "pixel")
        sides, trim_offsets = trim(folder, header, netlist, pixel_text)
        widths, flagged, power, frame_power = test_column(folder, ROOT, sides, pixel_text, netlist_text)
    except (BenchError, pulses.MeasurementError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    nominal_rows = [row for row in range(len(widths)) if row not in (OUTLIER_ROW, NEAR_ROW, LATE_ROW)]
    offsets = offsets_pct(widths, nominal_rows)
    for row, (width, offset, flag) in enumerate(zip(widths, offsets, flagged)):
        shown = f"{width * 1e6:.3f} us" if math.isfinite(width) else "no falling edge"
        print(f"row {row}: {shown}, {offset:+.2f} % FS, {'flagged' if flag else 'passed'}")
    print(f"outlier_side_um = {sides['outlier']:.3f}")
    print(f"near_side_um = {sides['near']:.3f}")
    print(f"trim_outlier_pct = {trim_offsets['outlier']:.4f}")
    print(f"trim_near_pct = {trim_offsets['near']:.4f}")
    print(f"misflagged = {misflagged(offsets, flagged)}")
    print(f"outlier_off_pct = {offsets[OUTLIER_ROW]:.4f}")
    print(f"near_off_pct = {offsets[NEAR_ROW]:.4f}")
    print(f"late_flagged = {int(flagged[LATE_ROW])}")
    print(f"column_uw = {power:.4f}")
    print(f"test_frame_uw = {frame_power:.4f}")
    try:
        spread = spread_pct(widths, nominal_rows)
    except BenchError as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    print(f"nominal_spread_pct = {spread:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
