#!/usr/bin/env python3
# ------------------------------------------------------------------
# run.py  OpenROAD flow of the calibration logic
# ------------------------------------------------------------------
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT        = pathlib.Path(__file__).resolve().parent.parent
CONFIG      = ROOT / "flow" / "config.mk"
ARRIVAL_TCL = pathlib.Path("/opt/signoff/sdc.tcl")
STAGE_PATH  = "sky130hd/jialna_cal/base"
NUM_CORES   = 2
TOOLS       = ("make", "yosys", "openroad", "klayout")

# Power is taken at the fast corner (ff_n40C_1v95), the higher supply
# of the two, with the flow's default switching activity.
POWER_CORNER = "fast"

NUMBER = r"\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# The per-corner report must agree with the flow's own worst slack.
AGREEMENT_NS = 0.01


class FlowError(Exception):
    pass


# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------
def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return pathlib.Path(signoff_dir).resolve() / "orfs"
    return ROOT / "build" / "flow"


def run_flow(home):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is unset")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    if not ARRIVAL_TCL.is_file():
        raise FlowError(f"{ARRIVAL_TCL}, which the SDC sources, is missing")

    # Stale results would be read as this run's.
    if home.exists():
        shutil.rmtree(home)
    home.mkdir(parents=True)

    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={home}",
               f"NUM_CORES={NUM_CORES}"]
    log_path = home / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=home, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make exited with {result.returncode}, see {log_path}")


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------
def read_text(path):
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None


def metric(metrics, key, path):
    value = metrics.get(key)
    if (not isinstance(value, (int, float)) or isinstance(value, bool)
            or not math.isfinite(value)):
        raise FlowError(f"{path} has no number under {key}")
    return value


def corner_slacks(path):
    """Worst slack of each '== CHECK CORNER' section, in ns."""
    slacks = {}
    section = None
    for line in read_text(path).splitlines():
        heading = re.match(r"== (setup|hold) (\w+)$", line)
        if heading:
            section = heading.groups()
            slacks[section] = []
            continue
        found = re.search(r"(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$", line)
        if found and section:
            slacks[section].append(float(found.group(1)))
    worst = {}
    for section, values in slacks.items():
        if not values:
            raise FlowError(f"{path} has no timed path under {' '.join(section)}")
        worst[section] = min(values)
    return worst


def total_power_w(path, corner):
    text = read_text(path)
    start = text.find("finish report_power")
    if start < 0:
        raise FlowError(f"{path} has no power section")
    sections = re.split(r"^Corner: (\w+)\n", text[start:], flags=re.MULTILINE)
    tables = dict(zip(sections[1::2], sections[2::2]))
    found = re.search(rf"^Total(?:\s+{NUMBER}){{3}}\s+({NUMBER})\s",
                      tables.get(corner, ""), re.MULTILINE)
    if not found:
        raise FlowError(f"{path} has no total power at corner {corner}")
    return float(found.group(1))


def figures(home):
    logs = home / "logs" / STAGE_PATH
    reports = home / "reports" / STAGE_PATH

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    violations = (metric(route, "detailedroute__route__drc_errors", route_path)
                  + metric(route, "detailedroute__antenna__violating__nets", route_path))

    slack_path = reports / "6_corners.rpt"
    slack = corner_slacks(slack_path)
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            if (check, corner) not in slack:
                raise FlowError(f"{slack_path} has no {check} section at {corner}")

    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    for check in ("setup", "hold"):
        flow_worst = metric(final, f"finish__timing__{check}__ws", final_path)
        corner_worst = min(slack[(check, "slow")], slack[(check, "fast")])
        if abs(flow_worst - corner_worst) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {corner_worst} ns by corner disagrees "
                            f"with the flow's {flow_worst} ns")

    cells = (metric(final, "finish__design__instance__count", final_path)
             - metric(final, "finish__design__instance__count__class:tap_cell", final_path))

    # Setup at the slow corner and hold at the fast one are the locked
    # rows' figures; the other two pairings are printed for rows of
    # their own, so that no negative slack at either corner goes unseen.
    return {
        "route_violations":    int(violations),
        "setup_slack_ns":      slack[("setup", "slow")],
        "hold_slack_ns":       slack[("hold", "fast")],
        "setup_slack_fast_ns": slack[("setup", "fast")],
        "hold_slack_slow_ns":  slack[("hold", "slow")],
        "logic_power_uw":   total_power_w(reports / "6_finish.rpt", POWER_CORNER) * 1e6,
        "cell_count":       int(cells),
        "core_area_um2":    metric(final, "finish__design__core__area", final_path),
    }


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main(argv):
    if len(argv) > 1:
        print(f"usage: python3 flow/run.py (it takes no argument; {argv[1]!r} was given)", file=sys.stderr)
        return 2
    home = work_home()
    try:
        run_flow(home)
        values = figures(home)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: routed layout in {home}, power at corner {POWER_CORNER}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
