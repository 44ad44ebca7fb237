# ----------------------------------------------------------------------------
# test_flow_reports.py : flow bench's slack, derate and route parsing
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches.flow import (LAUNCH_PORTS, ReportError, design_figures, launch_difference_ps,
                          launch_table, parse_derate, parse_launch, parse_route, parse_timing,
                          read_report)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def timing_text():
    return (CASES / "timing_known.rpt").read_text()


def path_block(group, slack, side="max", launch="clk", capture="clk"):
    return (f"Startpoint: a (rising edge-triggered flip-flop clocked by {launch})\n"
            f"Endpoint: b (rising edge-triggered flip-flop clocked by {capture})\n"
            f"Path Group: {group}\nPath Type: {side}\n\n"
            f"{slack:12.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


def report(setup, hold):
    """A timing report with the given (group, slack) paths, in the order given."""
    text = "corner slow\n==== checks\n==== setup\n"
    text += "".join(path_block(group, slack, "max", group, group) for group, slack in setup)
    text += "==== hold\n"
    text += "".join(path_block(group, slack, "min", group, group) for group, slack in hold)
    text += (f"==== worst\nworst slack max {min(s for _, s in setup):.4f}\n"
             f"worst slack min {min(s for _, s in hold):.4f}\n==== launch\n==== end\n")
    return text


# ============================================================================
# Timing report
# ============================================================================

def test_known_report():
    slacks = parse_timing(timing_text())
    assert slacks["setup"] == pytest.approx(-0.25)
    assert slacks["hold"] == pytest.approx(0.06)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    setup = [("wclk", 0.9), ("clk", 0.3), ("rclk0", 1.7)][::order]
    hold = [("wclk", 0.2), ("clk", 0.45), ("rclk0", 0.08)][::order]
    slacks = parse_timing(report(setup, hold))
    assert slacks["setup"] == pytest.approx(0.3)
    assert slacks["hold"] == pytest.approx(0.08)


def test_setup_and_hold_kept_apart():
    slacks = parse_timing(report([("wclk", 2.0), ("clk", 1.0), ("rclk0", 3.0)],
                                 [("wclk", 0.5), ("clk", 0.25), ("rclk0", 0.75)]))
    assert (slacks["setup"], slacks["hold"]) == (pytest.approx(1.0), pytest.approx(0.25))


def test_worst_line_that_disagrees_fails():
    text = timing_text().replace("worst slack max -0.2500", "worst slack max -0.5000")
    with pytest.raises(ReportError, match="disagrees"):
        parse_timing(text)


def test_truncated_report_fails():
    text = timing_text()
    with pytest.raises(ReportError, match="sections"):
        parse_timing(text[:text.index("==== worst")])


def test_section_without_paths_fails():
    text = timing_text()
    hold = text.index("==== hold")
    worst = text.index("==== worst")
    with pytest.raises(ReportError, match="no path"):
        parse_timing(text[:hold] + "==== hold\n" + text[worst:])


def test_lost_clock_fails():
    with pytest.raises(ReportError, match="clocked by clk"):
        parse_timing(timing_text().replace("clocked by clk)", "clocked by wclk)"))


def test_garbled_slack_is_no_path():
    text = timing_text().replace("0.1100   slack (MET)", "0.11OO   slack (MET)")
    text = text.replace("0.0600   slack (MET)", "n/a   slack (MET)").replace("0.3000   slack", "slack")
    with pytest.raises(ReportError):
        parse_timing(text)


def test_design_size_known():
    text = ("corner slow\ncells 39601\nfill 2100\nregisters 1203\n"
            "Design area 568154 um^2 52% utilization.\n==== checks\n")
    assert design_figures(text) == {"cells": 37501, "fill": 2100, "registers": 1203,
                                    "area": 568154.0, "utilisation": 52.0}


def test_design_counts_that_do_not_add_up_fail():
    text = "cells 900\nfill 100\nregisters 850\nDesign area 100 um^2 50% utilization.\n"
    with pytest.raises(ReportError, match="add up"):
        design_figures(text)


def test_design_without_register_count_fails():
    text = "cells 900\nfill 100\nDesign area 100 um^2 50% utilization.\n"
    with pytest.raises(ReportError, match="registers count"):
        design_figures(text)


def test_design_size_missing_fails():
    with pytest.raises(ReportError, match="size"):
        design_figures(timing_text())


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        read_report(tmp_path / "timing_slow.rpt")
    (tmp_path / "timing_fast.rpt").write_text("\n")
    with pytest.raises(ReportError, match="empty"):
        read_report(tmp_path / "timing_fast.rpt")


# ============================================================================
# Launch of the write ports
# ============================================================================

PORTS = ["write_valid", "gate_en"] + [f"write_data[{bit}]" for bit in range(64)]


def launch_lines(skip=None, extra=""):
    lines = []
    for index, port in enumerate(PORTS):
        for side, base in (("max", 1.3), ("min", 1.2)):
            for edge, step in (("rise", 0.0), ("fall", -0.01)):
                if (port, side, edge) != skip:
                    lines.append(f"{port} {side} {edge} {base + 0.001 * index + step:.4f}")
    return ("corner typical\n==== checks\n==== setup\n==== hold\n==== worst\n==== launch\n"
            + "\n".join(lines) + "\n" + extra + "==== end\n")


def test_launch_known():
    arrivals = parse_launch(launch_lines())
    assert arrivals["write_valid"]["max"] == {"rise": pytest.approx(1.3),
                                              "fall": pytest.approx(1.29)}
    assert arrivals["write_data[63]"]["min"]["rise"] == pytest.approx(1.2 + 0.001 * 65)
    assert len(arrivals) == 66


@pytest.mark.parametrize("skip, extra, message", [
    (("write_data[5]", "min", "fall"), "", "lacks write_data\\[5\\] min"),
    (None, "write_valid max rise 1.9000\n", "twice"),
    (None, "write_data[2] max rise none\n", "unread"),
    (None, "user_read_valid max rise 1.0000\n", "unread"),
])
def test_launch_section_missing_or_garbled_fails(skip, extra, message):
    with pytest.raises(ReportError, match=message):
        parse_launch(launch_lines(skip, extra))


def test_launch_earliest_after_latest_fails():
    text = launch_lines().replace("write_valid min rise 1.2000", "write_valid min rise 1.4000")
    with pytest.raises(ReportError, match="earliest"):
        parse_launch(text)


def tables():
    by_corner = {corner: parse_launch(launch_lines()) for corner in ("slow", "typical", "fast")}
    liberty = {corner: f"{corner}.lib" for corner in by_corner}
    return launch_table(by_corner, liberty)


def test_launch_table_takes_late_and_early_of_the_lane_ports():
    table = tables()
    assert set(table["late"]["slow"]) == set(LAUNCH_PORTS)
    assert "gate_en" not in table["late"]["slow"]
    assert table["late"]["fast"]["write_valid"]["rise"] == pytest.approx(1.3)
    assert table["early"]["fast"]["write_valid"]["rise"] == pytest.approx(1.2)


@pytest.mark.parametrize("shift_ns, expected_ps", [(0.003, 3.0), (-0.0125, 12.5)])
def test_launch_difference_in_both_directions(shift_ns, expected_ps):
    committed = tables()
    measured = tables()
    measured["late"]["typical"]["write_data[4]"]["fall"] += shift_ns
    assert launch_difference_ps(committed, measured) == pytest.approx(expected_ps)
    assert launch_difference_ps(measured, committed) == pytest.approx(expected_ps)


def test_launch_difference_of_a_table_without_an_entry_fails():
    committed = tables()
    del committed["early"]["slow"]["write_valid"]
    with pytest.raises(ReportError, match="lacks"):
        launch_difference_ps(committed, tables())


# ============================================================================
# Derate
# ============================================================================

def test_derate_known():
    assert parse_derate((CASES / "timing_known.sdc").read_text()) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, expected", [(0.95, 1.03, 3.0), (0.98, 1.05, 2.0)])
def test_derate_least_of_early_and_late(early, late, expected):
    text = f"set_timing_derate -early {early:.4f}\nset_timing_derate -late {late:.4f}\n"
    assert parse_derate(text) == pytest.approx(expected)


def test_derate_on_nets_only_fails():
    text = "set_timing_derate -net_delay -early 0.9500\nset_timing_derate -net_delay -late 1.0500\n"
    with pytest.raises(ReportError, match="cells and nets"):
        parse_derate(text)


def test_no_derate_fails():
    with pytest.raises(ReportError, match="no early and late"):
        parse_derate("create_clock -name wclk -period 5.0000 [get_ports {wclk}]\n")


# ============================================================================
# Route violations
# ============================================================================

def route_log(counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for step, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {step}th optimization iteration.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = ("  violation type: Short\n    srcs: net:a net:b \n"
             "    bbox = ( 10.2, 20.4 ) - ( 10.6, 20.8 ) on Layer Metal2\n")
    return entry * count


def test_route_known():
    assert parse_route(route_log([2711, 140, 3]), drc_report(3)) == 3


def test_route_clean():
    assert parse_route(route_log([2711, 12, 0]), "") == 0


def test_clean_route_report_is_empty(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    text = read_report(tmp_path / "5_route_drc.rpt", may_be_empty=True)
    assert parse_route(route_log([15729, 345, 0]), text) == 0
    with pytest.raises(ReportError, match="missing"):
        read_report(tmp_path / "absent.rpt", may_be_empty=True)


def test_route_report_and_log_disagree_fails():
    with pytest.raises(ReportError, match="lists 2"):
        parse_route(route_log([40, 3]), drc_report(2))


def test_route_unfinished_fails():
    with pytest.raises(ReportError, match="end of routing"):
        parse_route(route_log([2711]).replace("Complete detail routing", "Start detail routing"), "")


def test_route_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        parse_route("[INFO DRT-0198] Complete detail routing.\n", "")
