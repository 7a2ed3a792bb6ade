import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "channel_logic.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "channel_logic" / "base"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 30
DRC_MINUTES = 5
TIMING_MINUTES = 3


class FlowError(Exception):
    pass


# REPORT READERS

def read_number(text, label):
    """The number after 'label:' on the one line that carries it."""
    found = re.findall(rf"^{re.escape(label)}:[ \t]*(\S+)[ \t]*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one line '{label}:', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"'{label}' is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"'{label}' is {found[0]}")
    return value


def read_count(text, label):
    value = read_number(text, label)
    if value < 0 or value != int(value):
        raise FlowError(f"'{label}' is not a count: {value}")
    return int(value)


def read_worst_slack(text, side):
    """OpenSTA's worst slack of one side (max for setup, min for hold), in the report's unit."""
    found = re.findall(rf"^worst slack {side}[ \t]+(\S+)[ \t]*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} is not a number: {found[0]}") from None
    # OpenSTA prints INF when no path is constrained.
    if not math.isfinite(value):
        raise FlowError(f"worst slack {side} is {found[0]}: no constrained path")
    return value


def read_timing_session(text):
    """Setup and hold slack in ns and antenna nets from one corner's openroad session."""
    unit = read_number(text, "time unit in ns")
    if abs(unit - 1.0) > 1e-6:
        raise FlowError(f"the session's time unit is {unit} ns, not 1 ns")
    if read_count(text, "routed") != 1:
        raise FlowError("the final database is not fully routed")
    return {
        "setup": read_worst_slack(text, "max"),
        "hold": read_worst_slack(text, "min"),
        "antenna": read_count(text, "antenna nets"),
    }


def worst_of(values):
    values = list(values)
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


def read_route_violations(log_text, report_text):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    final = int(counts[-1])
    listed = len(re.findall(r"^violation type:", report_text, re.M))
    if listed != final:
        raise FlowError(f"the route log ends with {final} violations but the DRC report lists {listed}")
    return final


def read_layout_drc(text):
    """Markers in the flow's KLayout DRC database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC database can't be read: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or not len(categories) or items is None:
        raise FlowError("the DRC database has no rules or no item list")
    return len(items.findall("item"))


def read_corner_libraries(text, corners):
    """The one Liberty file that the flow read for each corner."""
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)[ \t]*$", text, re.M):
        libraries.setdefault(corner, set()).add(path)
    if set(libraries) != set(corners):
        raise FlowError(f"the flow read corners {sorted(libraries)}, not {sorted(corners)}")
    for corner, paths in libraries.items():
        if len(paths) != 1:
            raise FlowError(f"the flow read {len(paths)} libraries for corner {corner}")
    return {corner: libraries[corner].pop() for corner in corners}


# RUNS

def run(command, log, minutes, cwd, env):
    """Runs a command in its own process group, with its output in log."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} did not finish within {minutes} minutes, see {log}") from None
    if code:
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    env = dict(os.environ)
    env.setdefault("TMPDIR", "/tmp")
    env["WORK_HOME"] = str(WORK)

    # FLOW
    # Every run starts from an empty folder, so no result of an earlier run can stand in.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    run(make, WORK / "flow.log", FLOW_MINUTES, WORK, env)
    run(make + ["drc"], WORK / "drc.log", DRC_MINUTES, WORK, env)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    results = WORK / "results" / STAGE
    logs = WORK / "logs" / STAGE
    reports = WORK / "reports" / STAGE
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")
    try:
        route_log = (logs / "5_2_route.log").read_text()
        route_report = (reports / "5_route_drc.rpt").read_text()
    except OSError as error:
        raise FlowError(f"a route report is missing: {error}") from None
    route_violations = read_route_violations(route_log, route_report)
    try:
        layout_violations = read_layout_drc((reports / "6_drc.lyrdb").read_text())
    except OSError as error:
        raise FlowError(f"the DRC database is missing: {error}") from None
    try:
        libraries = read_corner_libraries((logs / "6_report.log").read_text(), CORNERS)
    except OSError as error:
        raise FlowError(f"the final report's log is missing: {error}") from None

    # TIMING, ONE CORNER A SESSION
    timing = {}
    sta = WORK / "sta"
    sta.mkdir()
    for corner in CORNERS:
        session = dict(env)
        session.update({
            "FLOW_LIBERTY": libraries[corner],
            "FLOW_ODB": str(odb),
            "FLOW_SDC": str(SDC),
            "FLOW_RCX_RULES": str(Path(flow_home) / "platforms" / "sky130hd" / "rcx_patterns.rules"),
            "FLOW_SPEF": str(sta / f"{corner}.spef"),
            "FLOW_REPORT": str(sta / corner),
        })
        log = sta / f"{corner}.log"
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING_SCRIPT)],
            log, TIMING_MINUTES, sta, session)
        timing[corner] = read_timing_session(log.read_text())

    # FIGURES
    antenna = max(timing[corner]["antenna"] for corner in CORNERS)
    for corner in CORNERS:
        print(f"{corner}: setup {timing[corner]['setup']:.4f} ns, hold {timing[corner]['hold']:.4f} ns, "
              f"antenna nets {timing[corner]['antenna']}", file=sys.stderr)
    print(f"route violations {route_violations}, layout DRC markers {layout_violations}, antenna nets {antenna}",
          file=sys.stderr)
    print(f"flow and DRC: {wall:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)
    print(f"violations = {route_violations + layout_violations + antenna}")
    print(f"setup_slack_ns = {worst_of(timing[c]['setup'] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {worst_of(timing[c]['hold'] for c in CORNERS):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
