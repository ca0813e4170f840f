import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_flow = load("flow/run_flow.py", "run_flow")
logic = load("tb/logic.py", "logic")

FIGURES = """setup_slack slow 12.5904
hold_slack slow 0.3611
setup_slack fast 13.1144
hold_slack fast 0.1467
unrouted_nets 0
cell_area_um2 10737.6
"""

POWER = """Annotated 2168 pin activities.
vcd          2168
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.51e-04   2.01e-06   5.30e-08   1.54e-04  59.0%
Total                  2.21e-04   3.88e-05   1.38e-07   2.60e-04 100.0%
                          85.0%      14.9%       0.1%
"""


def test_worst_slack_is_the_lower_corner_in_either_order():
    figures = run_flow.parse_figures(FIGURES)
    assert run_flow.worst(figures, "setup_slack") == pytest.approx(12.5904)
    assert run_flow.worst(figures, "hold_slack") == pytest.approx(0.1467)
    swapped = FIGURES.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    figures = run_flow.parse_figures(swapped)
    assert run_flow.worst(figures, "setup_slack") == pytest.approx(12.5904)
    assert run_flow.worst(figures, "hold_slack") == pytest.approx(0.1467)


def test_negative_slack_is_kept():
    figures = run_flow.parse_figures(FIGURES.replace("hold_slack fast 0.1467", "hold_slack fast -0.2"))
    assert run_flow.worst(figures, "hold_slack") == pytest.approx(-0.2)


def test_missing_corner_or_garbled_figures_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst(run_flow.parse_figures(FIGURES.replace("hold_slack fast 0.1467\n", "")), "hold_slack")
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_figures(FIGURES.replace("0.3611", "nothing"))
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_figures(FIGURES.replace("unrouted_nets 0\n", ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_figures(FIGURES + "setup_slack slow 1 extra\n")


def test_router_violations_are_the_last_count():
    log = "Number of violations = 32.\nNumber of violations = 3.\n"
    assert run_flow.parse_violations(log) == 3
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_violations("Completing 100% with 0 violations.\n")


def test_power_in_microwatts_needs_every_pin_annotated():
    assert run_flow.parse_power(POWER) == pytest.approx(260.0)
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_power(POWER.replace("unannotated     0", "unannotated    12"))
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_power(POWER.replace("100.0%", ""))


def test_testbench_count_is_read_once():
    assert logic.count("checks = 304330\nfailures = 0\n", "failures") == 0
    assert logic.count("failures = 17\n", "failures") == 17
    with pytest.raises(logic.BenchError):
        logic.count("checks = 304330\n", "failures")
    with pytest.raises(logic.BenchError):
        logic.count("failures = 0\nfailures = 3\n", "failures")


def test_clock_gates_are_counted_and_none_fails():
    netlist = """ sg13g2_lgcp_1 count_gate.latch (.GCLK(count_clk),
 sg13g2_dfrbpq_1 sub_0 (.CLK(count_clk),
 sg13g2_lgcp_1 row_gate.latch (.GCLK(row_clk),
"""
    assert run_flow.count_clock_gates(netlist) == 2
    with pytest.raises(run_flow.FlowError):
        run_flow.count_clock_gates(netlist.replace("lgcp", "dlhq"))
