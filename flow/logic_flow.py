import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "logic_flow"
TOOLS = ["make", "yosys", "openroad", "klayout"]
CORNERS = ["slow", "fast"]
CODE_PORTS = [f"code[{bit}]" for bit in range(5)]


def stop(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def metrics(name):
    path = WORK / "logs" / "ihp-sg13g2" / "dialtune_cal" / "base" / name
    if not path.is_file():
        stop(f"no {path.name} from the flow")
    return json.loads(path.read_text())


def metric(table, key):
    if key not in table:
        stop(f"the flow reported no {key}")
    return float(table[key])


def report_values(report, pattern):
    """Values of the report lines that match pattern, keyed by the line's other groups."""
    if not report.is_file():
        stop(f"no {report.name} from the flow")
    values = {}
    for line in report.read_text().splitlines():
        found = re.fullmatch(pattern, line.strip())
        if found:
            values[found.groups()[:-1]] = float(found.groups()[-1])
    return values


def corner_slack(report):
    slack = report_values(report, r"corner (\w+) (setup|hold) worst slack (\S+)")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                stop(f"no {check} slack for the {corner} corner in {report.name}")
    return slack


def output_arrival(report):
    arrival = report_values(report, r"corner (\w+) (max|min) arrival (\S+) (\S+)")
    for corner in CORNERS:
        for port in ["sample", *CODE_PORTS]:
            for min_max in ("max", "min"):
                if (corner, min_max, port) not in arrival:
                    stop(f"no {min_max} arrival at {port} for the {corner} corner in {report.name}")
    return arrival


def main():
    # TOOLS
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        stop("FLOW_HOME does not hold the OpenROAD flow")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            stop(f"{tool} not found")

    # FLOW
    # Old reports are removed first, so that a failed step can never leave figures from an earlier run.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    cores = os.environ.get("LOGIC_FLOW_CORES", "2")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={cores}", "finish"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = (WORK / "flow.log").read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        stop(f"the flow failed with status {result.returncode}, log in {WORK / 'flow.log'}")

    # ROUTING
    reports = WORK / "reports" / "ihp-sg13g2" / "dialtune_cal" / "base"
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        stop("no detailed routing DRC report")
    drc_listed = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type"))
    route = metrics("5_2_route.json")
    drc_errors = metric(route, "detailedroute__route__drc_errors")
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets")
    if drc_listed != drc_errors:
        stop(f"{drc_listed} violations listed against {drc_errors:g} counted by the router")

    # SLACK
    final = metrics("6_report.json")
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")
    slack = corner_slack(reports / "6_corner_slack.rpt")
    for check, worst in (("setup", setup), ("hold", hold)):
        per_corner = min(slack[corner, check] for corner in CORNERS)
        if abs(per_corner - worst) > 0.001:
            stop(f"worst {check} slack {worst} differs from the corners' {per_corner}")

    # CLOCK TO OUTPUT
    # The latest arrival at the slow corner and the earliest at the fast corner bound the window in which the
    # detector sees sample and the bank sees the code.
    arrival = output_arrival(reports / "6_output_arrival.rpt")
    sample_slow = arrival["slow", "max", "sample"]
    sample_fast = arrival["fast", "min", "sample"]
    code_slow = max(arrival["slow", "max", port] for port in CODE_PORTS)
    code_fast = min(arrival["fast", "min", port] for port in CODE_PORTS)

    print(f"route_violations = {drc_errors + antenna_nets:g}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner, 'setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner, 'hold']:.4f}")
    print(f"sample_c2q_slow_ns = {sample_slow:.4f}")
    print(f"sample_c2q_fast_ns = {sample_fast:.4f}")
    print(f"code_c2q_slow_ns = {code_slow:.4f}")
    print(f"code_c2q_fast_ns = {code_fast:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
