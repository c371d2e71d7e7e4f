import pytest

from model import flow_reports as fr

# DETAILED ROUTE
ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 4 violations.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_route_violations_take_the_last_pass():
    assert fr.route_violations(ROUTE_LOG, "") == 0
    assert fr.route_violations(ROUTE_LOG.replace("= 0.", "= 3."), "violation type: Short\n") == 3


def test_route_violations_must_agree_with_the_drc_report():
    with pytest.raises(fr.ReportError, match="lists some"):
        fr.route_violations(ROUTE_LOG, "violation type: Short\n")
    with pytest.raises(fr.ReportError, match="is empty"):
        fr.route_violations(ROUTE_LOG.replace("= 0.", "= 2."), "\n")


def test_route_log_without_a_count_fails():
    with pytest.raises(fr.ReportError, match="no count"):
        fr.route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n", "")
    with pytest.raises(fr.ReportError, match="no count"):
        fr.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")


# ANTENNAS
def test_antenna_counts():
    log = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert fr.antenna_violations(log) == (3, 5)
    clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert fr.antenna_violations(clean) == (0, 0)


def test_antenna_check_missing_doubled_or_inconsistent_fails():
    with pytest.raises(fr.ReportError, match="no pin"):
        fr.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(fr.ReportError, match="no net or pin"):
        fr.antenna_violations("read_db final.odb\n")
    with pytest.raises(fr.ReportError, match="more than one"):
        fr.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n" * 2)
    with pytest.raises(fr.ReportError, match="0 nets but 2 pins"):
        fr.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")


# TIMING
SETUP = """max_delay/setup group asynchronous

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
lock.ones[1]$_DFF_PN0_/RESET_B (sky130_fd_sc_hd__dfrtp_2)   11.26    8.46    2.80 (MET)

max_delay/setup group ref_clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
filter.code[5]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)    9.71   20.11  -10.40 (VIOLATED)
filter.code[4]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)    9.71    9.50    0.21 (MET)
code[3] (output)    4.00    3.00    1.00 (MET)
"""

HOLD = """min_delay/hold group ref_clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
seq.state[0]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)    0.40    0.52    0.12 (MET)
track.step[3]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)    0.40    0.35   -0.05 (VIOLATED)
"""


def test_endpoint_tables_give_the_worst_slack_and_the_failing_count():
    setup = fr.endpoint_slacks(SETUP, "setup")
    assert len(setup) == 4 and setup[0] == ("asynchronous", "lock.ones[1]$_DFF_PN0_/RESET_B", 2.80)
    assert fr.worst(setup) == (-10.40, 1)
    hold = fr.endpoint_slacks(HOLD, "hold")
    assert fr.worst(hold) == (-0.05, 1)


def test_worst_is_found_in_either_order():
    slacks = [("a", "x", 0.30), ("a", "y", -0.20)]
    assert fr.worst(slacks) == fr.worst(slacks[::-1]) == (-0.20, 1)


def test_a_swapped_column_or_sign_fails():
    # Required and actual swapped in a setup line
    with pytest.raises(fr.ReportError, match="against required"):
        fr.endpoint_slacks(SETUP.replace("9.71    9.50    0.21", "9.50    9.71    0.21"), "setup")
    # A hold table read as setup
    with pytest.raises(fr.ReportError, match="hold group in a setup"):
        fr.endpoint_slacks(HOLD, "setup")
    with pytest.raises(fr.ReportError, match="marked MET"):
        fr.endpoint_slacks(HOLD.replace("-0.05 (VIOLATED)", "-0.05 (MET)"), "hold")


def test_garbled_or_empty_tables_fail():
    with pytest.raises(fr.ReportError, match="line 6"):
        fr.endpoint_slacks(SETUP.replace("2.80 (MET)", "2.80"), "setup")
    with pytest.raises(fr.ReportError, match="no endpoint"):
        fr.endpoint_slacks("", "setup")
    with pytest.raises(fr.ReportError, match="unknown check"):
        fr.endpoint_slacks(SETUP, "both")


def test_worst_slack_lines_and_their_agreement_with_the_table():
    stated = fr.worst_slacks("worst slack max -10.4000\nworst slack min -0.0500\n")
    assert stated == {"max": -10.4, "min": -0.05}
    assert fr.checked_worst(fr.endpoint_slacks(SETUP, "setup"), stated["max"]) == (-10.40, 1)
    with pytest.raises(fr.ReportError, match="not the reported"):
        fr.checked_worst(fr.endpoint_slacks(SETUP, "setup"), 0.21)
    with pytest.raises(fr.ReportError, match="no setup or no hold"):
        fr.worst_slacks("worst slack max 0.2\n")
    with pytest.raises(fr.ReportError, match="not one worst slack"):
        fr.worst_slacks("worst slack max 0.2\nworst slack max 0.3\nworst slack min 0.1\n")


# MOVE STEP
STEP = """max_delay/setup group div_clk

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
ratio[0] (output)                       3.00    1.34    1.66 (MET)
ratio[1] (output)                       3.00    2.45    0.55 (MET)
"""


def test_ratio_step_gives_the_latest_arrival_in_either_order():
    assert fr.ratio_step(STEP) == (2.45, 0.55)
    lines = STEP.splitlines()
    assert fr.ratio_step("\n".join(lines[:-2] + lines[-2:][::-1])) == (2.45, 0.55)
    late = STEP.replace("3.00    2.45    0.55 (MET)", "3.00    3.20   -0.20 (VIOLATED)")
    assert fr.ratio_step(late) == (3.20, -0.20)


def test_ratio_step_of_another_endpoint_clock_or_an_empty_report_fails():
    with pytest.raises(fr.ReportError, match="code\\[0\\]"):
        fr.ratio_step(STEP.replace("ratio[0] (output)", "code[0] (output)"))
    with pytest.raises(fr.ReportError, match="group ref_clk"):
        fr.ratio_step(STEP.replace("group div_clk", "group ref_clk"))
    with pytest.raises(fr.ReportError, match="sky130"):
        fr.ratio_step(STEP.replace("ratio[0] (output)", "ratio[0] (sky130_fd_sc_hd__dfrtp_1)"))
    with pytest.raises(fr.ReportError, match="line 1"):
        fr.ratio_step("No paths found.\n")
    with pytest.raises(fr.ReportError, match="no endpoint"):
        fr.ratio_step("")


# DERATE
def test_derate_from_the_applied_constraints():
    sdc = "create_clock -name ref_clk -period 10.0000\nset_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert fr.derate_pct(sdc) == pytest.approx(5.0)
    # The smaller of early and late, and of cell and net, in either order
    split = ("set_timing_derate -early -cell_delay 0.9000\nset_timing_derate -early -net_delay 0.9700\n"
             "set_timing_derate -late 1.0800\n")
    assert fr.derate_pct(split) == pytest.approx(3.0)
    assert fr.derate_pct("\n".join(split.splitlines()[::-1])) == pytest.approx(3.0)


def test_a_missing_or_partial_derate_fails():
    with pytest.raises(fr.ReportError, match="early cell, early net"):
        fr.derate_pct("set_timing_derate -late 1.0500\n")
    with pytest.raises(fr.ReportError, match="late net"):
        fr.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n")
    with pytest.raises(fr.ReportError, match="one kind of path"):
        fr.derate_pct("set_timing_derate -early -data 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(fr.ReportError, match="unread"):
        fr.derate_pct("set_timing_derate -early 0.95 [get_cells x]\nset_timing_derate -late 1.05\n")


# OWN FIGURES
def test_figures_of_the_report_script():
    text = "read_db x.odb\nlogic_cells = 5938\nlogic_area_um2 = 47812.5\n"
    assert fr.figures(text, ("logic_cells", "logic_area_um2")) == {"logic_cells": 5938, "logic_area_um2": 47812.5}
    with pytest.raises(fr.ReportError, match="no logic_area_um2"):
        fr.figures("logic_cells = 5938\n", ("logic_cells", "logic_area_um2"))
    with pytest.raises(fr.ReportError, match="not a number"):
        fr.figures("logic_cells = many\n", ("logic_cells",))
    with pytest.raises(fr.ReportError, match="twice"):
        fr.figures("logic_cells = 1\nlogic_cells = 2\n", ("logic_cells",))


# POWER
POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-03 1.000000e-04 1.000000e-08 2.100010e-03  40.0%
Combinational        4.000000e-04 6.000000e-04 1.000000e-08 1.000010e-03  20.0%
Clock                1.500000e-03 1.000000e-03 0.000000e+00 2.500000e-03  40.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.900000e-03 1.700000e-03 2.000000e-08 5.600020e-03 100.0%
                            69.6%        30.4%         0.0%
"""


def test_total_power_of_the_report():
    assert fr.total_power(POWER) == pytest.approx(5.60002e-3)


def test_power_with_a_missing_group_or_a_wrong_total_fails():
    with pytest.raises(fr.ReportError, match="no Clock row"):
        fr.total_power("\n".join(line for line in POWER.splitlines() if not line.startswith("Clock")))
    with pytest.raises(fr.ReportError, match="sum"):
        fr.total_power(POWER.replace("2.500000e-03  40.0%", "5.000000e-03  40.0%"))
    with pytest.raises(fr.ReportError, match="internal, switching and leakage"):
        fr.total_power(POWER.replace("Total                3.900000e-03", "Total                7.800000e-03"))
    with pytest.raises(fr.ReportError, match="unread power row"):
        fr.total_power(POWER.replace("Pad                  0.000000e+00", "Pad                  nan-ish"))
    with pytest.raises(fr.ReportError, match="no Sequential"):
        fr.total_power("")


# PARASITICS
PARASITICS = """Found 3 unannotated drivers.
 clkload0/Y
 clkload12/X
 track.margin\\[7\\]$_DFF_PN0__1/HI
Found 0 partially unannotated drivers.
"""


def test_only_drivers_without_a_net_may_lack_parasitics():
    assert fr.unannotated_drivers(PARASITICS) == 3
    with pytest.raises(fr.ReportError, match="filter.code"):
        fr.unannotated_drivers(PARASITICS.replace("clkload0/Y", "filter.code[3]/Q"))
    with pytest.raises(fr.ReportError, match="partly"):
        fr.unannotated_drivers(PARASITICS.replace("Found 0 partially", "Found 2 partially"))
    with pytest.raises(fr.ReportError, match="counted but 2 listed"):
        fr.unannotated_drivers(PARASITICS.replace(" clkload0/Y\n", ""))
    with pytest.raises(fr.ReportError, match="no counts"):
        fr.unannotated_drivers("")
