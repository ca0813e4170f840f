#!/usr/bin/env python3
"""Model bench: block runs give the column model's parameters, then model against transistors at code 128."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import pulses  # noqa: E402
import timing  # noqa: E402
from testmode import spiceinit  # noqa: E402
from model import extraction, parameters, transfer  # noqa: E402

COMPARE_CODE = 128
WRITE_CODES = (1, 128, 255)
LEAKAGE_TEMP = 70
BENCH_LOAD = "0.3p"
BOLTZMANN = 1.380649e-23

# Each write deck holds its ramp this far below the data, so Y sits at VDD while the X-plate gain
# is fitted over the first part of the ramp, and the trip comes a few microseconds later.
WRITE_HEADROOM = 0.25
GAIN_WINDOW = (0.03, 0.13)

# The sampled noise counts from the frame rate up: the auto-zero takes out slower noise of the
# inverter, and a flat tail of the kit's series resistances sits above 10 GHz.
NOISE_BAND = (1 / pulses.FULL_SCALE, 10e9)
RESISTOR_NOISE_SPAN = (0.8, 1.25)


class BenchError(Exception):
    pass


def bench_setting(part, pattern, name):
    text = (ROOT / "benches" / "parts" / part).read_text()
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        raise BenchError(f"no {name} in benches/parts/{part}")
    return extraction.spice_number(match.group(1))


def bench_ramp_slope():
    return bench_setting("pedestal.spice", r"^\.param\s+ramp_slope\s*=\s*(\S+)", "ramp_slope")


def bench_references():
    return tuple(bench_setting("supplies.spice", rf"^V{name}\s+\S+\s+0\s+(\S+)\s*$", f"V{name}")
                 for name in ("REFL", "REFH"))


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small|"
                                           r"no such vector|not available or has zero length",
                                           output, re.M | re.I):
        raise BenchError(f"ngspice failed on {deck}, see {name}.log")
    return output


def measured(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise BenchError(f"no {name} in the simulation output")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no table {path}")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise BenchError(f"{path}: malformed table")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in names}


def crossing(time, voltage, level, rising):
    """First interpolated crossing of level in the given direction."""
    above = voltage > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for index in changes:
        if above[index + 1] == rising:
            fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")


def deck_head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


SUPPLIES = f".include {ROOT}/benches/parts/supplies.spice\n"

BIAS = "X_bias ibias nbias_data nbias_ramp vdd 0 biasgen\n"


def bits(hold, edge):
    """dac8's code bits and their complements, stepping from code 0 to 255, one code every hold."""
    lines = []
    for bit in range(8):
        level = [((code >> bit) & 1) for code in range(parameters.CODES)]
        points = [(0.0, level[0])]
        for code in range(1, parameters.CODES):
            if level[code] != level[code - 1]:
                points += [(code * hold, level[code - 1]), (code * hold + edge, level[code])]
        for name, inverted in ((f"bit{bit}", False), (f"bar{bit}", True)):
            pairs = [f"{time:.6g} {'{vdd}' if value != inverted else '0'}" for time, value in points]
            body = "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))
            lines.append(f"V_{name} {name}_source 0 pwl(\n+ {body})")
        lines.append(f"R_bit{bit} bit{bit}_source b{bit} 50")
        lines.append(f"R_bar{bit} bar{bit}_source bb{bit} 50")
    return "\n".join(lines) + "\n"


DAC = ("X_dac vrefh vrefl b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 dac_out vdd 0 dac8\n"
       "X_colbuf dac_out data nbias_data vdd 0 colbuf\n"
       "X_data_line data 0 cap_cmim w=8u l=8u\n")

RAMP_PATH = ("X_rampbuf ramp_in ramp nbias_ramp vdd 0 rampbuf\n"
             "X_ramp_line ramp 0 cap_cmim w=11u l=11u\n")


# The code steps once a microsecond, which colbuf settles to far below an LSB even after the
# mid-scale carry, and each level is read just before the next step. A DC sweep of the code left the
# unselected tree nodes with no path to a supply, and Newton on the kit's OSDI devices ran VDD to
# NaN at one code (failure note "Operating point without the node shunt").
CODE_HOLD = 1e-6
CODE_EDGE = 2e-9
CODE_READ = 0.95


def data_deck(folder, header, netlist):
    """dac8 into colbuf at every code, from one transient that steps the code."""
    deck = deck_head("data levels of dac8 and colbuf at every code", header, netlist) + SUPPLIES + BIAS
    deck += bits(CODE_HOLD, CODE_EDGE) + DAC + RAMP_PATH
    deck += f""".control
set num_threads=1
save v(dac_out) v(data)
tran 10n {parameters.CODES * CODE_HOLD:.6g}
set wr_singlescale
set wr_vecnames
wrdata data_levels.txt v(dac_out) v(data)
.endc
.end
"""
    run_deck(folder, "data", deck)
    table = read_table(folder / "data_levels.txt", ["time", "v(dac_out)", "v(data)"])
    read_at = (np.arange(parameters.CODES) + CODE_READ) * CODE_HOLD
    if table["time"][-1] < read_at[-1]:
        raise BenchError(f"the data steps ended at {table['time'][-1]:.4g} s")
    return (np.interp(read_at, table["time"], table["v(dac_out)"]),
            np.interp(read_at, table["time"], table["v(data)"]))


def ramp_deck(folder, header, netlist):
    """rampbuf on the bench ramp into the ramp line: start, lag and slope over emission."""
    em_rise = timing.FRAME_START + timing.EM_START
    em_fall = timing.FRAME_START + timing.EM_STOP
    write_time = timing.FRAME_START + timing.AZ_TIME
    deck = deck_head("ramp buffer on the bench ramp", header, netlist) + SUPPLIES + BIAS
    deck += "V_data_in data_in 0 1.4\nX_colbuf data_in data nbias_data vdd 0 colbuf\n" + RAMP_PATH
    deck += "R_plate ramp plate 5k\nX_plate plate 0 cap_cmim w=6u l=6u\n"
    deck += f""".control
set num_threads=1
save v(ramp_source) v(ramp)
tran 20n {em_fall:.6g}
meas tran ramp_start find v(ramp_source) at={em_rise:.6g}
meas tran ramp_write find v(ramp) at={write_time:.6g}
print ramp_start ramp_write
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(ramp_source) v(ramp)
.endc
.end
"""
    output = run_deck(folder, "ramp", deck)
    table = read_table(folder / "ramp.txt", ["time", "v(ramp)"])
    time = table["time"] - em_rise
    window = (time > 1e-6) & (time < timing.EM_STOP - timing.EM_START - 0.5e-6)
    if window.sum() < 10:
        raise BenchError("too few ramp points over emission")
    slope, intercept = np.polyfit(time[window], table["v(ramp)"][window], 1)
    residual = table["v(ramp)"][window] - (intercept + slope * time[window])
    start = measured(output, "ramp_start")
    return {"ramp_start_v": start, "ramp_slope_v_per_s": float(slope), "ramp_lag_v": start - float(intercept),
            "ramp_write_v": measured(output, "ramp_write")}, float(np.max(np.abs(residual)))


def plate_deck(folder, header, netlist, pixel):
    """Kit capacitance of the coupling and kick plates at this corner."""
    coupling, kick = pixel.coupling, pixel.kick
    deck = deck_head("coupling and kick plates at 1 MHz", header, netlist)
    deck += (f"V_coupling coupling 0 dc 0 ac 1\n"
             f"X_coupling coupling 0 cap_cmim w={coupling.width_um}u l={coupling.length_um}u\n")
    deck += f"V_kick kick 0 dc 0 ac 1\nX_kick kick 0 cap_cmim w={kick.width_um}u l={kick.length_um}u\n"
    deck += """.control
set num_threads=1
ac lin 1 1meg 1meg
let coupling_f = abs(i(V_coupling)) / (2 * pi * 1e6)
let kick_f = abs(i(V_kick)) / (2 * pi * 1e6)
print coupling_f kick_f
.endc
.end
"""
    output = run_deck(folder, "plates", deck)
    return measured(output, "coupling_f"), measured(output, "kick_f")


def row_drivers(suffix):
    """Row 0's shifters and line drivers for one pixel, from the shared logic sources."""
    lines = []
    for name in ("wr", "az", "em", "arm"):
        lines.append(f"R_{name}{suffix} {name}_source {name}_logic{suffix} 2k")
    lines.append(f"X_shift_wr{suffix} wr_logic{suffix} wr{suffix} wrb{suffix} vddl vdd 0 lshv")
    for name in ("az", "em", "arm"):
        lines.append(f"X_shift_{name}{suffix} {name}_logic{suffix} {name}_shifted{suffix} {name}b_shifted{suffix}"
                     f" vddl vdd 0 lshv")
        lines.append(f"X_drive_{name}{suffix} {name}_shifted{suffix} {name}b_shifted{suffix} {name}{suffix}"
                     f" {name}b{suffix} vdd 0 rowdrv")
    return "\n".join(lines) + "\n"


def write_deck(folder, header, netlist, levels, slope, kick_level):
    """One pixel per data level, written as row 0 is, then a slow ramp through its trip with KICK
    held. Line couplings onto X are taken out, so X shows the switches' own charge.

    A second AZ pulse stands for the next row's write. It resets the node between the two AZ
    switches to Y, which sits at VDD by then, and that node's swing couples onto X.
    """
    start = timing.FRAME_START
    edge = timing.EDGE
    row, az, wr = timing.ROW_TIME, timing.AZ_TIME, timing.WR_TIME
    arm = start + 2 * row + 0.1e-6
    em = arm + 0.3e-6
    ramp = em + 0.2e-6
    rise = WRITE_HEADROOM + 0.05
    stop = ramp + rise / slope
    deck = deck_head("pixel writes with the line couplings of X taken out", header, netlist)
    deck += f".include {folder / 'pixel_write.spice'}\n.include {ROOT}/spice/rowdrv.spice\n"
    deck += f"""V_vdd vdd_source 0 {{vdd}}
R_vdd vdd_source vdd 50
C_vdd vdd 0 10n
V_vddl vddl_source 0 {{vddl}}
R_vddl vddl_source vddl 50
C_vddl vddl 0 10n
V_kick kick_source 0 {kick_level}
R_kick kick_source kick 50
V_wr wr_source 0 pwl(0 0 {start} 0 {start + edge} {{vddl}} {start + wr} {{vddl}} {start + wr + edge} 0)
V_az az_source 0 pwl(0 0 {start} 0 {start + edge} {{vddl}} {start + az} {{vddl}} {start + az + edge} 0
+ {start + row} 0 {start + row + edge} {{vddl}} {start + row + az} {{vddl}} {start + row + az + edge} 0)
V_em em_source 0 pwl(0 0 {em - edge} 0 {em} {{vddl}})
V_arm arm_source 0 pwl(0 0 {arm - edge} 0 {arm} {{vddl}})
"""
    saved = []
    for index, level in enumerate(levels):
        suffix = f"_{index}"
        hold = level - WRITE_HEADROOM
        deck += f"* pixel at {level:.5f} V\n" + row_drivers(suffix)
        deck += f"""V_data{suffix} data_source{suffix} 0 {level:.6f}
R_data{suffix} data_source{suffix} data{suffix} 50
C_data{suffix} data{suffix} 0 100f
V_ramp{suffix} ramp_source{suffix} 0 pwl(0 {hold:.6f} {ramp} {hold:.6f} {stop} {hold + rise:.6f})
R_ramp{suffix} ramp_source{suffix} ramp{suffix} 50
C_ramp{suffix} ramp{suffix} 0 200f
X_pixel{suffix} data{suffix} ramp{suffix} sense{suffix} kick wr{suffix} wrb{suffix} 0 vdd az{suffix} azb{suffix}
+ em{suffix} armb{suffix} anode{suffix} vdd 0 x{suffix} p{suffix} pixel_write
C_sense{suffix} sense{suffix} 0 100f
C_anode{suffix} anode{suffix} 0 {BENCH_LOAD}
"""
        saved += [f"v(x{suffix})", f"v(p{suffix})", f"v(anode{suffix})"]
    deck += f""".include {ROOT}/benches/parts/trip_options.spice
.control
set num_threads=1
save {' '.join(saved)}
tran 10n {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata writes.txt {' '.join(saved)}
.endc
.end
"""
    run_deck(folder, "writes", deck)
    table = read_table(folder / "writes.txt", ["time"] + saved)
    time = table["time"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    results = []
    for index, level in enumerate(levels):
        x, plate, anode = (table[f"v({name}_{index})"] for name in ("x", "p", "anode"))
        sampled = start + az - 10e-9
        trip_point = float(np.interp(sampled, time, x))
        data_v = float(np.interp(sampled, time, plate))
        hold = level - WRITE_HEADROOM
        window = (time > ramp) & (plate > hold + GAIN_WINDOW[0]) & (plate < hold + GAIN_WINDOW[1])
        if window.sum() < 5:
            raise BenchError(f"write {index}: too few points to fit the plate gain")
        gain, _ = np.polyfit(plate[window], x[window], 1)
        if not 0.2 < gain < 1:
            raise BenchError(f"write {index}: plate-to-X gain {gain:.3f} is out of range")

        # The falling anode kicks the plate through its own coupling, so the ramp is taken from
        # the line through the plate's points before the trip.
        ramp_slope, ramp_offset = np.polyfit(time[window], plate[window], 1)
        back = crossing(time[time > ramp], x[time > ramp], trip_point, rising=True)
        fall = crossing(time, anode, vdd / 2, rising=False)
        anode_rise = crossing(time, anode, vdd / 2, rising=True)
        if not em < anode_rise < back < fall:
            raise BenchError(f"write {index}: the anode did not rise at EM and fall after X came back")
        results.append({"data_v": data_v, "trip_point_v": trip_point, "gain": float(gain),
                        "injection_v": float(ramp_offset + ramp_slope * back - data_v),
                        "residue_v": float(ramp_slope * (fall - back)),
                        "anode_delay_s": anode_rise - em})
    return results


def leakage_deck(folder, header, netlist, level, plate, kick_level):
    """Current into X from the pixel at 70 C, X held at level, switches open as in emission."""
    deck = deck_head("storage-node leakage at 70 C", header, netlist)
    deck += f""".include {folder / 'pixel_probe.spice'}
.temp {LEAKAGE_TEMP}
V_vdd vdd 0 {{vdd}}
V_az az 0 pwl(0 {{vdd}} 0.5u {{vdd}} 0.501u 0)
V_azb azb 0 pwl(0 0 0.5u 0 0.501u {{vdd}})
V_x x 0 {level:.6f}
V_plate ramp 0 {plate:.6f}
V_kick kick 0 {kick_level}
V_data data 0 {plate:.6f}
X_pixel data ramp sense kick 0 vdd 0 vdd az azb vdd 0 anode vdd 0 x p pixel_probe
C_sense sense 0 100f
C_anode anode 0 {BENCH_LOAD}
.control
set num_threads=1
save i(V_x)
tran 10n 10u
meas tran leakage avg i(V_x) from=5u to=10u
print leakage
.endc
.end
"""
    return measured(run_deck(folder, "leakage", deck), "leakage")


def noise_deck(folder, header, netlist, gain, data_in, kick_level):
    """Noise of the trip level held by the write, from .noise with the pixel in auto-zero, and
    a check that an rppd resistor makes its thermal noise in the same run."""
    noise_header = folder / "header_noise.spice"
    text = Path(header).read_text()
    # KLU gives wrong .noise results, so this deck runs on the sparse solver.
    stripped, count = re.subn(r"(^\.option[^\n]*?)\s+klu\b", r"\1", text, flags=re.M | re.I)
    noise_header.write_text(stripped)
    low, high = NOISE_BAND
    deck = deck_head("noise of the sampling network in auto-zero", noise_header, netlist)
    deck += f""".include {folder / 'pixel_probe.spice'}
V_vdd vdd_source 0 {{vdd}}
R_vdd vdd_source vdd 50
C_vdd vdd 0 10n
I_bias 0 ibias 5u
{BIAS}X_ramp_diode nbias_ramp nbias_ramp 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1
V_in data_source 0 dc {data_in:.6f} ac 1
R_in data_source data_in 50
X_colbuf data_in data nbias_data vdd 0 colbuf
X_data_line data 0 cap_cmim w=8u l=8u
V_wr wr vdd 0
V_az az vdd 0
V_ramp ramp 0 0.74
V_kick kick 0 {kick_level}
X_pixel data ramp sense kick wr 0 0 vdd az 0 0 vdd anode vdd 0 x p pixel_probe
C_sense sense 0 100f
C_anode anode 0 {BENCH_LOAD}
* trip level that the held charge sets, in ramp volts
B_trip trip 0 v = v(x) / {gain:.6f} - v(p)
V_resistor resistor_base 0 dc 0 ac 1
X_resistor resistor_base resistor_top 0 rppd w=1u l=3.6u b=0
I_resistor 0 resistor_top 1u
.control
set num_threads=1
op
let resistor_ohm = v(resistor_top) / 1u
print resistor_ohm
noise v(trip) V_in dec 20 {low:.6g} {high:.6g}
setplot noise2
let trip_noise = onoise_total
print trip_noise
noise v(resistor_top) V_resistor dec 1 1meg 1meg
let resistor_noise = onoise_spectrum
print resistor_noise
.endc
.end
"""
    output = run_deck(folder, "noise", deck)
    resistor_ohm = measured(output, "resistor_ohm")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    expected = math.sqrt(4 * BOLTZMANN * temperature * resistor_ohm)
    ratio = measured(output, "resistor_noise") / expected
    if not RESISTOR_NOISE_SPAN[0] < ratio < RESISTOR_NOISE_SPAN[1]:
        raise BenchError(f"rppd noise is {ratio:.3f} of 4kTR, so .noise is not trusted")
    return measured(output, "trip_noise"), ratio


def transistor_deck(folder, header, netlist):
    """One extracted pixel at code 128 with dac8, both buffers and row 0's drivers."""
    end = timing.FRAME_START + timing.EM_STOP + 0.7e-6
    deck = deck_head(f"one pixel at code {COMPARE_CODE} on transistors", header, netlist) + SUPPLIES
    deck += f".include {ROOT}/benches/parts/row0.spice\n" + BIAS
    code_bits = " ".join("vdd" if COMPARE_CODE >> bit & 1 else "0" for bit in range(7, -1, -1))
    inverse_bits = " ".join("0" if COMPARE_CODE >> bit & 1 else "vdd" for bit in range(7, -1, -1))
    deck += f"X_dac vrefh vrefl {code_bits} {inverse_bits} dac_out vdd 0 dac8\n"
    deck += "X_colbuf dac_out data nbias_data vdd 0 colbuf\nX_data_line data 0 cap_cmim w=8u l=8u\n" + RAMP_PATH
    deck += f"""X_sense_line sense 0 cap_cmim w=5u l=5u
X_pixel data ramp sense kick wr wrb 0 vdd az azb em armb anode vdd 0 pixel
C_anode anode 0 {BENCH_LOAD}
V_half half 0 {{vdd/2}}
.include {ROOT}/benches/parts/trip_options.spice
.include {ROOT}/benches/parts/pixel_solver.spice
.control
set num_threads=1
save v(anode) v(half)
tran 20n {end:.6g}
meas tran t_on when v(anode)=v(half) rise=1
meas tran t_off when v(anode)=v(half) fall=1
let width = t_off - t_on
print width
.endc
.end
"""
    return measured(run_deck(folder, "transistors", deck), "width")


def block_parameters(folder, header, netlist):
    netlist_text = Path(netlist).read_text()
    pixel = extraction.read_pixel(netlist_text)
    (folder / "pixel_write.spice").write_text(
        extraction.without_line_couplings(netlist_text, "pixel", "pixel_write", pixel) + "\n")
    (folder / "pixel_probe.spice").write_text(
        extraction.with_probes(netlist_text, "pixel", "pixel_probe", pixel) + "\n")
    vdd = float(os.environ["SIGNOFF_VDD"])
    slope = bench_ramp_slope()
    low, high = bench_references()

    dac_levels, data_levels = data_deck(folder, header, netlist)
    ramp, ramp_residual = ramp_deck(folder, header, netlist)
    coupling_kit, kick_kit = plate_deck(folder, header, netlist, pixel)
    writes = write_deck(folder, header, netlist, [float(data_levels[code]) for code in WRITE_CODES], slope, low)

    middle = writes[WRITE_CODES.index(COMPARE_CODE)]
    held = middle["trip_point_v"] - middle["gain"] * (parameters.CODES * transfer.DATA_LSB_V / 2)
    leakage = leakage_deck(folder, header, netlist, held, float(data_levels[COMPARE_CODE]), high)
    noise_v, resistor_ratio = noise_deck(folder, header, netlist, middle["gain"], float(dac_levels[COMPARE_CODE]),
                                         low)

    lines = {line: value for line, value in pixel.couplings.items()
             if line not in extraction.QUIET_NETS and line != pixel.kick.top.upper()}
    values = {
        "vdd_v": vdd,
        "kick_step_v": high - low,
        **ramp,
        "data_level_v": [float(level) for level in data_levels],
        "coupling_cap_f": coupling_kit + pixel.inner.get(pixel.plate.lower(), 0.0),
        "kick_cap_f": kick_kit + pixel.line_cap(pixel.kick.top.upper()),
        "line_cap_f": lines,
        "write_data_v": [write["data_v"] for write in writes],
        "trip_residue_v": [write["residue_v"] for write in writes],
        "anode_delay_s": float(np.mean([write["anode_delay_s"] for write in writes])),
        "hold_s": timing.EM_START - timing.AZ_TIME,
        "leakage_a": leakage,
        "noise_sigma_v": noise_v,
    }
    values["switch_charge_c"] = [-values["coupling_cap_f"] * write["injection_v"] for write in writes]
    details = {"dac_levels": dac_levels, "ramp_residual_v": ramp_residual, "coupling_kit_f": coupling_kit,
               "kick_kit_f": kick_kit, "writes": writes, "held_v": held, "resistor_ratio": resistor_ratio,
               "temperature_k": float(os.environ["SIGNOFF_TEMP"]) + 273.15}
    return values, details


def report(values, details, transistor_width):
    model_width = transfer.pulse_width(values, COMPARE_CODE, values["data_level_v"][COMPARE_CODE])
    record = transfer.linearity(transfer.transfer(values))
    coupling = values["coupling_cap_f"]
    data_128 = values["data_level_v"][COMPARE_CODE]
    figures = {
        "ramp_start_v": values["ramp_start_v"],
        "ramp_slope_mv_per_us": values["ramp_slope_v_per_s"] * 1e-3,
        "ramp_lag_mv": values["ramp_lag_v"] * 1e3,
        "ramp_line_residual_mv": details["ramp_residual_v"] * 1e3,
        "data_code0_v": values["data_level_v"][0],
        "data_code128_v": data_128,
        "data_code255_v": values["data_level_v"][255],
        "colbuf_error_code128_mv": (data_128 - details["dac_levels"][COMPARE_CODE]) * 1e3,
        "coupling_cap_ff": coupling * 1e15,
        "kick_cap_ff": values["kick_cap_f"] * 1e15,
        "pedestal_mv": transfer.pedestal(values) * 1e3,
        "line_coupling_shift_mv": 0.0 - transfer.line_charge(values, data_128, data_128) / coupling * 1e3,
    }
    for code, write in zip(WRITE_CODES, details["writes"]):
        figures[f"switch_charge_code{code}_fc"] = -coupling * write["injection_v"] * 1e15
        figures[f"trip_residue_code{code}_mv"] = write["residue_v"] * 1e3
        figures[f"trip_point_code{code}_v"] = write["trip_point_v"]
        figures[f"plate_gain_code{code}"] = write["gain"]
    figures.update({
        "anode_delay_ns": values["anode_delay_s"] * 1e9,
        "leakage_level_v": details["held_v"],
        "leakage_70c_fa": values["leakage_a"] * 1e15,
        "droop_70c_lsb": transfer.droop_lsb(values),
        "noise_sigma_mv": values["noise_sigma_v"] * 1e3,
        "noise_sigma_pct": values["noise_sigma_v"] / values["ramp_slope_v_per_s"] / pulses.FULL_SCALE * 100,
        "ktc_reference_mv": math.sqrt(BOLTZMANN * details["temperature_k"] * coupling
                                      / details["writes"][WRITE_CODES.index(COMPARE_CODE)]["gain"]) / coupling * 1e3,
        "rppd_noise_ratio": details["resistor_ratio"],
        "model_pw_128_us": model_width * 1e6,
        "transistor_pw_128_us": transistor_width * 1e6,
        "pw_error_pct": abs(model_width - transistor_width) / pulses.FULL_SCALE * 100,
        "model_error_128_pct": (model_width - transfer.ideal_width(COMPARE_CODE)) / pulses.FULL_SCALE * 100,
        "inl_pct": record["inl_pct"],
        "dnl_lsb": record["dnl_max_lsb"],
        "worst_error_pct": record["worst_error_pct"],
    })
    return figures


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            print(f"model: {name} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    spiceinit(folder)
    try:
        values, details = block_parameters(folder, header, netlist)
        parameters.save(folder / "params.json", values, os.environ.get("SIGNOFF_CORNER"))
        transistor_width = transistor_deck(folder, header, netlist)
        figures = report(values, details, transistor_width)
    except (BenchError, extraction.NetlistError, parameters.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line, capacitance in sorted(values["line_cap_f"].items()):
        print(f"X to {line}: {capacitance * 1e15:.4f} fF")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
