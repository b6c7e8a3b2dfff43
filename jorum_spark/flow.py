"""Trim controller through the stock flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "trim_ctrl" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "trim_ctrl" / "base"
LOGS = WORK / "logs" / "sky130hd" / "trim_ctrl" / "base"
LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CONFIG = ROOT / "flow" / "config.mk"
CORES = "2"

STAGE = re.compile(r"/scripts/flow\.sh (\S+) |/scripts/synth\.sh \S+/(\w+)\.tcl|\| tee \S+/logs/\S+/(\w+)\.log$")
FIGURES = {
    "setup": re.compile(r"^worst slack max (\S+)$"),
    "hold": re.compile(r"^worst slack min (\S+)$"),
    "max_slew": re.compile(r"^max slew violation count (\S+)$"),
    "max_capacitance": re.compile(r"^max capacitance violation count (\S+)$"),
    "max_fanout": re.compile(r"^max fanout violation count (\S+)$"),
    "antenna": re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$"),
}
SLACKS = ("setup", "hold")
LIBERTY = re.compile(r"^export (SLOW|FAST)_LIB_FILES = \$\(SC_LIB_DIR\)/(\S+\.lib)$", re.MULTILINE)


class FlowError(Exception):
    pass


def parse_corner(text):
    """Figures of one corner's report, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        for name, pattern in FIGURES.items():
            match = pattern.match(line.strip())
            if not match:
                continue
            if name in found:
                raise FlowError(f"the report prints {name} twice")
            found[name] = match.group(1)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowError(f"the report has no {', '.join(missing)}")

    figures = {}
    for name, value in found.items():
        if name in SLACKS:
            try:
                figures[name] = float(value)
            except ValueError:
                raise FlowError(f"{name} slack {value!r} is not a number") from None
            if not math.isfinite(figures[name]):
                raise FlowError(f"{name} slack is {value}, so no path was timed")
        else:
            if not value.isdigit():
                raise FlowError(f"{name} count {value!r} is not a whole number")
            figures[name] = int(value)
    return figures


def corner_libraries(text):
    """Liberty file of each corner, as the flow's configuration names it."""
    found = {}
    for corner, name in LIBERTY.findall(text):
        if corner.lower() in found:
            raise FlowError(f"the configuration names the {corner.lower()} library twice")
        found[corner.lower()] = name
    if sorted(found) != ["fast", "slow"]:
        raise FlowError("the configuration must name one slow and one fast library")
    return found


def worst(corners):
    """Least slack and most violations of each kind over the corners."""
    if not corners:
        raise FlowError("no corner was reported")
    figures = {}
    for name in FIGURES:
        values = [corner[name] for corner in corners.values()]
        figures[name] = min(values) if name in SLACKS else max(values)
    return figures


def route_errors(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route metrics give no violation count ({value!r})")
    return value


def drc_items(text):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not a report database ({error})") from None
    if database.tag != "report-database":
        raise FlowError(f"the DRC report is a {database.tag}, not a report database")
    items = database.find("items")
    if items is None:
        raise FlowError("the DRC report has no items section")
    return len(items.findall("item"))


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error.strerror})") from None


def drc_deck(flow_home):
    # Copy the platform's DRC deck into the build folder with one thread
    # The deck asks for four threads, more than the two cores that the flow may use.
    source = Path(flow_home) / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    text, count = re.subn(r"^threads\(\d+\)$", "threads(1)", read(source), flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"{source} sets its thread count {count} times, not once")
    deck = WORK / "drc" / "sky130hd.lydrc"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    return deck


def run_flow(flow_home):
    deck = drc_deck(flow_home)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", f"KLAYOUT_DRC_FILE={deck}", "finish", "drc"]
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home), NUM_CORES=CORES)
    log = WORK / "make.log"
    print(f"flow: running the stock flow from {flow_home}, log in {log.relative_to(ROOT)}", flush=True)
    with open(log, "w") as output:
        output.write(" ".join(command) + "\n")
        output.flush()
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            match = STAGE.search(line)
            if match:
                print(f"flow: step {next(name for name in match.groups() if name)}", flush=True)
        status = process.wait()
    if status != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with status {status}\n{tail}")


def report_corner(corner, library):
    environment = dict(os.environ, FLOW_LIBERTY=str(library), FLOW_RESULTS=str(RESULTS),
                       FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"))
    command = ["openroad", "-no_init", "-threads", CORES, "-exit", str(ROOT / "flow" / "report.tcl")]
    report = WORK / f"timing_{corner}.rpt"
    print(f"flow: timing the routed block at {corner} ({library.name})", flush=True)
    with open(report, "w") as output:
        status = subprocess.run(command, cwd=WORK, env=environment, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = read(report)
    if status != 0:
        raise FlowError(f"openroad stopped with status {status} at {corner}, see {report}")
    return parse_corner(text)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not flow_home or not pdk_root:
            raise FlowError("FLOW_HOME and PDK_ROOT must both be set")
        for tool in ("make", "openroad", "yosys", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the PATH")

        libraries = corner_libraries(read(CONFIG))

        # Start from an empty work folder so that no earlier result is read
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        run_flow(flow_home)

        # Time each corner in a session of its own
        corners = {}
        for corner, name in libraries.items():
            corners[corner] = report_corner(corner, Path(pdk_root) / LIBRARY / name)
            print(f"flow: {corner} setup slack {corners[corner]['setup']:.4f} ns, "
                  f"hold slack {corners[corner]['hold']:.4f} ns", flush=True)
        figures = worst(corners)

        # Count what the route checks left
        router = route_errors(read(LOGS / "5_2_route.json"))
        drc = drc_items(read(REPORTS / "6_drc.lyrdb"))
        antenna = figures["antenna"]
        electrical = figures["max_slew"] + figures["max_capacitance"] + figures["max_fanout"]
        print(f"flow: detailed route {router}, antenna {antenna}, electrical {electrical} "
              f"(slew {figures['max_slew']}, capacitance {figures['max_capacitance']}, "
              f"fanout {figures['max_fanout']}), KLayout DRC {drc}", flush=True)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {figures['setup']:.4f}")
    print(f"hold_slack_ns = {figures['hold']:.4f}")
    print(f"route_violations = {router + antenna + electrical + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
