"""Stock OpenROAD flow for ccii_mode on sky130hd, and its figures from the flow's reports."""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
STAGE = pathlib.Path("sky130hd", "ccii_mode", "base")
SOURCES = [ROOT / "rtl" / "ccii_mode.sv", ROOT / "flow" / "config.mk",
           ROOT / "flow" / "ccii_mode.sdc", ROOT / "flow" / "unrouted.tcl"]
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def folders(work):
    return {kind: work / kind / STAGE for kind in ("results", "reports", "logs")}


def run_flow(work, log):
    """The flow up to the routed CDL, output in log; returns the wall-clock seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    cdl = folders(work)["results"] / "6_final.cdl"
    # 6_final.cdl reads 6_final.sdc without depending on it, so finish must come first
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish", str(cdl)]
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with log.open("w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ReportError(f"the flow stopped with exit status {status}, see {log}")
    return time.monotonic() - start


def section(text, title):
    """Body of the report section headed '<stage> <title>'."""
    match = re.search(rf"^=+\n\S+ {re.escape(title)}\n-+\n(.*?)(?=^=+$|\Z)", text, re.M | re.S)
    if not match:
        raise ReportError(f"no section '{title}'")
    return match.group(1)


def path_slack(body, title):
    """Slack and corner of the one path that a report_checks section shows."""
    slacks = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.M)
    corners = re.findall(r"^Corner: (\S+)\s*$", body, re.M)
    if len(slacks) != 1 or len(corners) != 1:
        raise ReportError(f"section '{title}' has no single path with its slack and corner")
    if corners[0] not in CORNERS:
        raise ReportError(f"section '{title}' is timed at corner {corners[0]}")
    return float(slacks[0]), corners[0]


def read_slacks(text):
    """Worst setup and hold slack over the flow's corners, from 6_finish.rpt."""
    setup = "report_checks -path_delay max"
    hold = "report_checks -path_delay min"
    return path_slack(section(text, setup), setup), path_slack(section(text, hold), hold)


def metric(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"no figure {key}")
    return value


def read_route(data):
    """Routing DRC errors and nets that break the antenna rule, from 5_2_route.json."""
    return (metric(data, "detailedroute__route__drc_errors"),
            metric(data, "detailedroute__antenna__violating__nets"))


def read_unrouted(text):
    match = re.fullmatch(r"unrouted nets (\d+)\s*", text)
    if not match:
        raise ReportError("the unrouted-net report is not readable")
    return int(match.group(1))


def check_corners(log):
    """The final report must have timed both corners."""
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} ", log, re.M):
            raise ReportError(f"the final report did not read the {corner} corner")


def check_fresh(work):
    cdl = folders(work)["results"] / "6_final.cdl"
    if not cdl.is_file():
        raise ReportError(f"{cdl} is missing: run make netlist")
    for source in SOURCES:
        if source.stat().st_mtime > cdl.stat().st_mtime:
            raise ReportError(f"{source.name} is newer than the flow's results: run make netlist")


def figures(work):
    paths = folders(work)
    check_corners((paths["logs"] / "6_report.log").read_text())
    (setup, setup_corner), (hold, hold_corner) = read_slacks((paths["reports"] / "6_finish.rpt").read_text())
    drc, antenna = read_route(json.loads((paths["logs"] / "5_2_route.json").read_text()))
    unrouted = read_unrouted((paths["reports"] / "5_route_unrouted.rpt").read_text())
    return {
        "setup_corner": setup_corner, "hold_corner": hold_corner,
        "setup_slack_ns": setup, "hold_slack_ns": hold,
        "drc": drc, "antenna": antenna, "unrouted": unrouted,
        "violations": drc + antenna + unrouted,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run, which must be newer than the sources")
    arguments = parser.parse_args()

    if arguments.reports_only:
        check_fresh(WORK)
    else:
        seconds = run_flow(WORK, ROOT / "build" / "flow.log")
        print(f"flow run time {seconds:.0f} s")

    found = figures(WORK)
    print(f"worst setup path at the {found['setup_corner']} corner, worst hold path at the {found['hold_corner']} corner")
    print(f"routing DRC {found['drc']}, antenna {found['antenna']}, unrouted {found['unrouted']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"violations = {found['violations']}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
