"""Routes jinreq_logic through the stock OpenROAD flow and times it at the slow and fast corners."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "jinreq_logic.sdc"
DESIGN = "jinreq_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
# the corner of the printed power
POWER_CORNER = "slow"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def one_number(text, label):
    """The number after 'label =' on exactly one line."""
    found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of '{label} =' where one was expected")
    if not re.fullmatch(NUMBER, found[0]):
        raise FlowError(f"'{label} = {found[0]}' is not a number")
    return float(found[0])


def corner_slacks(text):
    """Worst setup and hold slack of one corner's timing log, in ns; a warning voids the log."""
    warnings = re.findall(r"^(?:Warning|Error|\[WARNING|\[ERROR).*$", text, re.M)
    if warnings:
        raise FlowError("the timing run warned: " + warnings[0])
    return one_number(text, "setup slack"), one_number(text, "hold slack")


def worst(by_corner):
    """The smallest value of a {corner: value} map, and its corner."""
    if not by_corner:
        raise FlowError("no corner was timed")
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


def route_violations(report, log):
    """Detailed-route DRC count: the report's entries, which the route log's last count must match."""
    if report is None:
        raise FlowError("the detailed route wrote no DRC report")
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    if entries == 0 and report.strip():
        raise FlowError("the DRC report holds text but no violation entry")
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the DRC report lists {entries} violations, the route log {counts[-1]}")
    return entries


def corner_power_w(report, corner):
    """Total power in W of one corner, from the power tables of the flow's final report."""
    headers = list(re.finditer(r"^\S+ report_power\s*$", report, re.M))
    if not headers:
        raise FlowError("the final report has no power section")
    section = report[headers[-1].end():]
    end = re.search(r"^={10,}", section, re.M)
    section = section[:end.start()] if end else section
    start = re.search(rf"^Corner: {re.escape(corner)}\s*$", section, re.M)
    if not start:
        raise FlowError(f"the power section has no table for corner {corner}")
    table = section[start.end():]
    following = re.search(r"^Corner: ", table, re.M)
    table = table[:following.start()] if following else table
    totals = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", table, re.M)
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} Total rows in the power table of corner {corner}")
    return float(totals[0][3])


def cell_count(metrics):
    """Standard cells of the finished layout, from the flow's final metrics."""
    key = "finish__design__instance__count__stdcell"
    if key not in metrics:
        raise FlowError(f"the final metrics have no {key}")
    return int(metrics[key])


def run(command, log, cwd, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {done.returncode}; the end of {log}:\n"
                        + "\n".join(tail))


def read(path):
    return path.read_text(errors="replace") if path.is_file() else None


def main(argv):
    if len(argv) > 1:
        out = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise FlowError("give a run folder, or run under signoff with SIGNOFF_DIR set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    # the flow, from an empty work folder
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}"]
    run(make + ["finish"], out / "flow.log", work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name}")

    # each corner alone on the routed layout
    setup, hold = {}, {}
    for corner in CORNERS:
        query = out / f"liberty_{corner}.log"
        run(make + [f"print-{corner.upper()}_LIB_FILES"], query, work, env)
        libraries = re.findall(r"^\S+_LIB_FILES: (.+)$", query.read_text(), re.M)
        if len(libraries) != 1 or len(libraries[0].split()) != 1:
            raise FlowError(f"no single Liberty file for corner {corner}")
        corner_env = dict(env, LOGIC_LIBERTY=libraries[0].strip(), LOGIC_SDC_FILE=str(SDC),
                          LOGIC_ODB=str(results / "6_final.odb"),
                          LOGIC_SPEF=str(results / "6_final.spef"))
        log = out / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
             str(FLOW / "sta.tcl")], log, work, corner_env)
        setup[corner], hold[corner] = corner_slacks(log.read_text())

    violations = route_violations(read(reports / "5_route_drc.rpt"),
                                  read(logs / "5_2_route.log") or "")
    final_report = read(reports / "6_finish.rpt")
    if final_report is None:
        raise FlowError("the flow wrote no final report")
    power_uw = corner_power_w(final_report, POWER_CORNER) * 1e6
    metrics_text = read(logs / "6_report.json")
    if metrics_text is None:
        raise FlowError("the flow wrote no final metrics")
    cells = cell_count(json.loads(metrics_text))

    print(f"setup_slack_ns = {worst(setup)[0]:.3f}")
    print(f"hold_slack_ns = {worst(hold)[0]:.3f}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"cells = {cells}")
    print(f"power_uw = {power_uw:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FlowError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
