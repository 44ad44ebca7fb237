#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py : flow bench, routed logic's slack and route violations
# ----------------------------------------------------------------------------

import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
LAUNCH_CORNERS = ("slow", "typical", "fast")
DESIGN = "ihp-sg13g2/phy_byte/base"
LAUNCH_FILE = ROOT / "flow/launch.json"
LAUNCH_PORTS = ["write_valid"] + [f"write_data[{bit}]" for bit in range(8)]
DATA_BITS = 64

# every report section that the timing script writes, in order
SECTIONS = ("checks", "setup", "hold", "worst", "launch", "end")

# clocks that must end a timed path at both corners, or the SDC lost them
TIMED_CLOCKS = ("wclk", "clk", "rclk0")


class ReportError(RuntimeError):
    """A flow report is missing or can't be read."""


def read_report(path, may_be_empty=False):
    """A report's text; only the router's violation list is empty when clean."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip() and not may_be_empty:
        raise ReportError(f"{path} is empty")
    return text


# ============================================================================
# Timing report
# ============================================================================

def split_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        found = re.match(r"^==== (\w+)\s*$", line)
        if found:
            name = found[1]
            if name in sections:
                raise ReportError(f"section {name} appears twice")
            sections[name] = []
        elif name:
            sections[name].append(line)
    missing = [title for title in SECTIONS if title not in sections]
    if missing:
        raise ReportError(f"timing report lacks its sections {', '.join(missing)}")
    if list(sections) != list(SECTIONS):
        raise ReportError(f"timing report's sections are out of order: {', '.join(sections)}")
    return {title: "\n".join(lines) for title, lines in sections.items()}


def path_slacks(section, title):
    """Slack of every path in a report_checks section, in ns."""
    slacks = [float(value) for value in
              re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", section, re.M)]
    if not slacks:
        raise ReportError(f"the {title} section holds no path")
    for clock in TIMED_CLOCKS:
        if not re.search(rf"clocked by {clock}\)", section):
            raise ReportError(f"no {title} path is clocked by {clock}")
    return slacks


def worst_slack(text, side):
    """The worst slack that OpenSTA printed, side max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {side} (-?\d+(?:\.\d+)?)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return float(found[0])


def parse_timing(text):
    """Setup and hold worst slack in ns from the timing script's report."""
    sections = split_sections(text)
    result = {}
    for title, side in (("setup", "max"), ("hold", "min")):
        worst_path = min(path_slacks(sections[title], title))
        worst = worst_slack(sections["worst"], side)
        # the reported paths include the worst, so the two must agree
        if abs(worst_path - worst) > 1e-3:
            raise ReportError(f"{title}: worst path slack {worst_path} disagrees with "
                              f"the worst slack {worst}")
        result[title] = worst
    return result


# ============================================================================
# Launch of the write ports
# ============================================================================

def parse_launch(text):
    """Arrival in ns after the rising wclk port edge of every write port, by port, side and edge.

    Returns {port: {"max": {"rise": t, "fall": t}, "min": {...}}} for write_valid,
    gate_en and all 64 bits of write_data.
    """
    arrivals = {}
    for line in split_sections(text)["launch"].splitlines():
        if not line.strip():
            continue
        found = re.match(r"^(write_valid|gate_en|write_data\[(\d+)\]) (max|min) (rise|fall) "
                         r"(-?\d+\.\d+)$",
                         line.strip())
        if not found:
            raise ReportError(f"unread launch line: {line.strip()}")
        port, side, edge = found[1], found[3], found[4]
        if edge in arrivals.get(port, {}).get(side, {}):
            raise ReportError(f"launch of {port} {side} {edge} given twice")
        arrivals.setdefault(port, {}).setdefault(side, {})[edge] = float(found[5])
    ports = ["write_valid", "gate_en"] + [f"write_data[{bit}]" for bit in range(DATA_BITS)]
    for port in ports:
        for side in ("max", "min"):
            if set(arrivals.get(port, {}).get(side, {})) != {"rise", "fall"}:
                raise ReportError(f"launch section lacks {port} {side}")
    if set(arrivals) != set(ports):
        raise ReportError("launch section holds ports other than the write ports")
    for port, sides in arrivals.items():
        for edge in ("rise", "fall"):
            if sides["min"][edge] > sides["max"][edge]:
                raise ReportError(f"{port}: earliest {edge} after the latest")
    return arrivals


def launch_table(by_corner, liberty):
    """The lane's launch file: late and early arrivals of write_valid and pin 0's write_data."""
    return {
        "generated": "benches/flow.py writes this file in the flow bench's run folder, and "
                     "make launch copies it to flow/launch.json",
        "unit": "ns after the rising wclk edge at the port, routed block on its own "
                "parasitics, 5% derate",
        "liberty": {corner: liberty[corner] for corner in LAUNCH_CORNERS},
        "late": {corner: {port: by_corner[corner][port]["max"] for port in LAUNCH_PORTS}
                 for corner in LAUNCH_CORNERS},
        "early": {corner: {port: by_corner[corner][port]["min"] for port in LAUNCH_PORTS}
                  for corner in LAUNCH_CORNERS},
    }


def launch_difference_ps(committed, measured):
    """Largest difference between two launch tables in ps; their entries must match."""
    largest = 0.0
    for side in ("late", "early"):
        for corner in LAUNCH_CORNERS:
            for port in LAUNCH_PORTS:
                for edge in ("rise", "fall"):
                    try:
                        old = float(committed[side][corner][port][edge])
                        new = float(measured[side][corner][port][edge])
                    except (KeyError, TypeError, ValueError):
                        raise ReportError(f"launch table lacks {side} {corner} {port} "
                                          f"{edge}") from None
                    largest = max(largest, 1e3 * abs(old - new))
    return largest


# ============================================================================
# Derate, from the constraints as the timer held them
# ============================================================================

def parse_derate(sdc_text):
    """Least early and late derate, in percent, applied to cells and nets."""
    factors = {"early": [], "late": []}
    scopes = set()
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        side = "early" if "-early" in words else "late" if "-late" in words else None
        if side is None:
            raise ReportError(f"derate without -early or -late: {line}")
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"derate without a factor: {line}") from None
        if len(words) > 3 and not words[-2].startswith("-"):
            raise ReportError(f"derate on named objects only: {line}")
        factors[side].append(factor)
        kinds = [word for word in words if word in ("-cell_delay", "-net_delay", "-cell_check")]
        scopes.update(kinds or ["-cell_delay", "-net_delay"])
    if not factors["early"] or not factors["late"]:
        raise ReportError("the constraints hold no early and late derate")
    if not {"-cell_delay", "-net_delay"} <= scopes:
        raise ReportError("the derate does not cover both cells and nets")
    early = min(100 * (1 - factor) for factor in factors["early"])
    late = min(100 * (factor - 1) for factor in factors["late"])
    return min(early, late)


# ============================================================================
# Detailed-route violations
# ============================================================================

def parse_route(log_text, drc_text):
    """Violations left by the detailed router; its log and its report must agree."""
    if "Complete detail routing" not in log_text:
        raise ReportError("the detailed-route log does not reach the end of routing")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise ReportError("the detailed-route log holds no violation count")
    logged = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != logged:
        raise ReportError(f"the route report lists {listed} violations, its log {logged}")
    return logged


# ============================================================================
# Flow run
# ============================================================================

def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow-bench")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def run_flow(work, threads):
    environment = dict(os.environ, FLOW_THREADS=str(threads))
    with open(work.parent / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        tail = (work.parent / "flow.log").read_text(errors="replace")[-3000:]
        raise ReportError(f"the flow stopped with status {done.returncode}:\n{tail}")


def design_figures(text):
    """Cells, fill cells, registers, cell area and utilisation from a timing report's head."""
    counts = {}
    for name in ("cells", "fill", "registers"):
        found = re.search(rf"^{name} (\d+)$", text, re.M)
        if not found:
            raise ReportError(f"the timing report lacks the design's size ({name} count)")
        counts[name] = int(found[1])
    area = re.search(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization", text, re.M)
    if not area:
        raise ReportError("the timing report lacks the design's size")
    if counts["fill"] > counts["cells"] or counts["registers"] > counts["cells"] - counts["fill"]:
        raise ReportError("the timing report's cell counts do not add up")
    return {"cells": counts["cells"] - counts["fill"], "fill": counts["fill"],
            "registers": counts["registers"], "area": float(area[1]), "utilisation": float(area[2])}


def main():
    folder = run_folder()
    work = folder / "orfs"
    # four threads at most: six took 2,909 CPU seconds in CI against 2,523 with four, for 41 s
    # less wall time
    threads = int(os.environ.get("FLOW_THREADS", min(4, len(os.sched_getaffinity(0)))))
    start = time.monotonic()
    run_flow(work, threads)
    wall = time.monotonic() - start

    results = {}
    for corner in CORNERS:
        results[corner] = parse_timing(read_report(work / f"timing_{corner}.rpt"))
        results[corner]["derate"] = parse_derate(read_report(work / f"timing_{corner}.sdc"))

    # launch of the write ports at three corners, against the lane's committed file
    launch, liberty = {}, {}
    for corner in LAUNCH_CORNERS:
        text = read_report(work / f"timing_{corner}.rpt")
        launch[corner] = parse_launch(text)
        found = re.search(r"^liberty (\S+)$", text, re.M)
        if not found:
            raise ReportError(f"timing_{corner}.rpt names no liberty")
        liberty[corner] = found[1]
    table = launch_table(launch, liberty)
    (folder / "launch.json").write_text(json.dumps(table, indent=1) + "\n")
    try:
        committed = json.loads(read_report(LAUNCH_FILE))
    except ValueError:
        raise ReportError(f"{LAUNCH_FILE.relative_to(ROOT)} is not JSON") from None
    launch_error = launch_difference_ps(committed, table)
    violations = parse_route(read_report(work / "logs" / DESIGN / "5_2_route.log"),
                             read_report(work / "reports" / DESIGN / "5_route_drc.rpt", may_be_empty=True))
    design = design_figures(read_report(work / "timing_slow.rpt"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {design['cells']} cells besides {design['fill']} fill, "
          f"{design['registers']} registers, {design['area']:.0f} um2 of cells, "
          f"utilisation {design['utilisation']:.0f}%, {threads} threads")
    print(f"cells = {design['cells']}")
    print(f"registers = {design['registers']}")
    print(f"cell_area_um2 = {design['area']:.0f}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {results[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {results[corner]['hold']:.4f}")
    print(f"derate_pct = {min(results[corner]['derate'] for corner in CORNERS):.2f}")
    print(f"launch_file_error_ps = {launch_error:.1f}")
    for corner in LAUNCH_CORNERS:
        for name, ports in (("write_valid", ["write_valid"]), ("gate_en", ["gate_en"]),
                            ("write_data", [f"write_data[{bit}]" for bit in range(DATA_BITS)])):
            times = [launch[corner][port][side][edge] for port in ports
                     for side in ("max", "min") for edge in ("rise", "fall")]
            print(f"{name}_launch_{corner}_earliest_ns = {min(times):.4f}")
            print(f"{name}_launch_{corner}_latest_ns = {max(times):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
