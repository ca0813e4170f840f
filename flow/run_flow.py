#!/usr/bin/env python3
"""OpenROAD flow of tamseq: runs the stock flow and prints its slack, routing, area and power."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SOURCES = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "tamseq"
MAX_CORES = 2
CORNERS = ("slow", "fast")
TYPICAL_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise FlowError("FLOW_HOME is unset; it must name the OpenROAD flow's folder")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={home} holds no flow Makefile")
    return Path(home)


def run_make(home, log):
    cores = min(os.cpu_count() or 1, MAX_CORES)
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_SOURCES / 'config.mk'}",
               f"FLOW_HOME={home}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=home, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow stopped (make exit {}); last lines of {}:\n{}".format(
            status, log, "\n".join(tail)))


def parse_figures(text):
    """Figures of final_figures.tcl, keyed by (name, corner); the corner is "" for others."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        try:
            if len(fields) == 3:
                figures[(fields[0], fields[1])] = float(fields[2])
            elif len(fields) == 2:
                figures[(fields[0], "")] = float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"unparsed line in the final figures: {line!r}") from None
    for name in ("unrouted_nets", "cell_area_um2"):
        if (name, "") not in figures:
            raise FlowError(f"the final figures lack {name}")
    return figures


def worst(figures, name, corners=CORNERS):
    missing = [corner for corner in corners if (name, corner) not in figures]
    if missing:
        raise FlowError(f"no {name} for {', '.join(missing)} in the final figures")
    return min(figures[(name, corner)] for corner in corners)


def parse_violations(text):
    # the detailed router's count after its last iteration
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


def parse_power(text):
    """Total power in uW, from report_power after a VCD that must annotate every pin."""
    unannotated = re.search(r"^unannotated\s+(\d+)$", text, re.M)
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$", text, re.M)
    if not unannotated or not total:
        raise FlowError("no activity annotation or total power in the power report")
    if int(unannotated.group(1)) != 0:
        raise FlowError(f"{unannotated.group(1)} pins have no activity from the VCD")
    return float(total.group(1)) * 1e6


def count_clock_gates(netlist):
    """The kit's clock gates in the routed netlist; the flow maps none if OPENROAD_CLKGATE is undefined."""
    gates = len(re.findall(r"^\s*sg13g2_lgcp_1\s", netlist, re.M))
    if gates == 0:
        raise FlowError("the routed netlist holds no sg13g2_lgcp_1, so every register runs on the free clock")
    return gates


def read_file(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text(errors="replace")


def gate_level_run(home, results):
    """Logic bench on the routed netlist; returns its failures and the normal frame's VCD."""
    cells = home / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"
    program = WORK / "gate_tb.vvp"
    vcd = WORK / "normal_frame.vcd"
    sources = [results / "6_final.v", cells, ROOT / "tb" / "tamseq_model.sv", ROOT / "tb" / "tamseq_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FlowError("the routed netlist does not compile in Icarus:\n" + compiled.stderr[-3000:])
    run = subprocess.run(["vvp", "-n", str(program), f"+vcd={vcd}"], capture_output=True, text=True)
    found = re.findall(r"^failures = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1 or not vcd.is_file():
        raise FlowError("the logic bench did not finish on the routed netlist:\n" + run.stdout[-3000:])
    return int(found[0]), vcd


def typical_power(home, results, vcd):
    environment = dict(os.environ, RESULTS=str(results), ACTIVITY_VCD=str(vcd),
                       TYPICAL_LIB=str(home / "platforms" / PLATFORM / "lib" / TYPICAL_LIB))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_SOURCES / "power.tcl")],
                         capture_output=True, text=True, env=environment)
    (WORK / "power.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"the power run failed; see {WORK / 'power.log'}")
    return parse_power(run.stdout)


def main():
    home = flow_home()
    WORK.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / stale, ignore_errors=True)

    run_make(home, WORK / "flow.log")

    base = Path(PLATFORM) / DESIGN / "base"
    figures = parse_figures(read_file(WORK / "reports" / base / "6_tamseq_figures.rpt"))
    setup = worst(figures, "setup_slack")
    hold = worst(figures, "hold_slack")
    violations = parse_violations(read_file(WORK / "logs" / base / "5_2_route.log"))
    violations += int(figures[("unrouted_nets", "")])

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    clock_gates = count_clock_gates(read_file(results / "6_final.v"))
    gate_failures, vcd = gate_level_run(home, results)
    power = typical_power(home, results, vcd)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[('setup_slack', corner)]:.3f}")
        print(f"hold_slack_{corner}_ns = {figures[('hold_slack', corner)]:.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {figures[('cell_area_um2', '')]:.1f}")
    print(f"power_uw = {power:.1f}")
    print(f"clock_gates = {clock_gates}")
    print(f"gate_level_failures = {gate_failures}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
