# ==============================================================================
# clkgen_flow.py  clock generator through ORFS, with its timing figures
# ==============================================================================

# The flow works in $SIGNOFF_DIR/flow under signoff and in build/flow
# otherwise. Every path is taken from this file's place in the project.

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "clkgen" / "config.mk"
TIMING = ROOT / "flow" / "clkgen" / "timing.tcl"
RTL = ROOT / "rtl" / "eupslew_clkgen.sv"

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
NICKNAME = "clkgen"

# ------------------------------------------------------------------------------
# Expected endpoints
# ------------------------------------------------------------------------------

# Eight endpoints carry a bound. Each of the four phase outputs has a maximum
# delay from clk and rst_n. Each delay chain ends at the feedback pin of a NOR
# gate, whose arc to the output is disabled, and has a minimum and a maximum
# delay. sleep and sleep_b have a maximum delay from the flip-flop's clock and
# from rst_n, and sleep a minimum one from rst_n. A missing endpoint means a
# path that OpenSTA left untimed.
PHASES = ["phi_rst", "phi_rst_b", "phi_int", "phi_int_b"]
FEEDBACK = ["xrst_nor/B", "xint_nor/B"]
SLEEP = ["sleep", "sleep_b"]
EXPECTED = {
    "max": set(PHASES + FEEDBACK + SLEEP),
    "min": set(FEEDBACK + ["sleep"]),
}
CORNERS = ["slow", "fast"]
GAP_ENDPOINT = "xrst_nor/B"
LOOP_ARCS = {"xrst_nor B Y", "xint_nor B Y"}

# OpenSTA warns of the internal start and end points of the delay chains.
KNOWN_WARNINGS = {"STA-1551", "STA-1554"}

# Cells that the flow may add around the design's own
PHYSICAL = re.compile(r"^sg13g2_(fill_\d+|antennanp)$")

# Slack above this is the infinite slack of an unconstrained path.
INFINITE_NS = 1e6


class FlowError(Exception):
    """A failed step, a missing or unreadable report, or a figure out of form."""


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "flow"
    return ROOT / "build" / "flow"


def make_command(work, *targets):
    return ["make", "-f", str(FLOW_HOME / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_HOME={FLOW_HOME}", *targets]


def flow_environment():
    environment = dict(os.environ)
    # Yosys's abc hangs where TMPDIR is long, and the job server of a calling
    # make must not reach the flow's own.
    environment["TMPDIR"] = "/tmp"
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def flow_variables(work, names):
    command = make_command(work, *[f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=ROOT, env=flow_environment(),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make print failed:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {' '.join(missing)}")
    return values


def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / NICKNAME, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / "flow.log"

    start = time.monotonic()
    before = os.times()
    with open(log_path, "w") as log:
        result = subprocess.run(make_command(work), cwd=ROOT, env=flow_environment(),
                                stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)

    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"flow failed (exit {result.returncode}), see {log_path}:\n"
                        + "\n".join(tail))
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU, log in {log_path}")


# ------------------------------------------------------------------------------
# Routing and antenna reports
# ------------------------------------------------------------------------------

DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs|comment|bbox|congestion information)\b")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def routing_violations(reports, logs):
    drc_path = reports / "5_route_drc.rpt"
    drc = 0
    for number, line in enumerate(read_text(drc_path).splitlines(), 1):
        if DRC_ENTRY.match(line):
            drc += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise FlowError(f"{drc_path}:{number}: cannot parse: {line!r}")

    route_log = read_text(logs / "5_2_route.log")
    drt_counts = DRT_COUNT.findall(route_log)
    antenna_counts = ANTENNA_COUNT.findall(route_log)
    if not drt_counts:
        raise FlowError("5_2_route.log has no count of routing violations")
    if not antenna_counts:
        raise FlowError("5_2_route.log has no count of antenna violations")
    if int(drt_counts[-1]) != drc:
        raise FlowError(f"5_route_drc.rpt lists {drc} violations, "
                        f"the router counted {drt_counts[-1]}")

    # The last antenna count is that of the check which wrote the report.
    antenna = int(antenna_counts[-1])
    antenna_path = reports / "drt_antennas.log"
    antenna_listed = bool(read_text(antenna_path).strip())
    if antenna_listed != (antenna > 0):
        raise FlowError(f"{antenna_path} disagrees with the count of {antenna} "
                        "antenna violations in 5_2_route.log")
    return drc, antenna


# ------------------------------------------------------------------------------
# Timing of the routed database
# ------------------------------------------------------------------------------

PATH_LINE = re.compile(r"^path (slow|fast) (max|min) (\S+) (\S+)$")
DISABLED_LINE = re.compile(r"^disabled (\S+) (\S+) (\S+) (.+)$")
INSTANCE_LINE = re.compile(r"^instance (\S+) (\S+) (\d+)$")
DIE_LINE = re.compile(r"^die (\S+) (\S+)$")
MESSAGE_LINE = re.compile(r"^\[(WARNING|ERROR|INFO) ([A-Z]+-\d+)\]")


def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"slack {text!r} at {where} is not a number") from None
    if not math.isfinite(value) or abs(value) >= INFINITE_NS:
        raise FlowError(f"slack {text} at {where} is infinite, so the path is unconstrained")
    return value


def run_timing(variables):
    environment = flow_environment()
    environment.update(
        CLKGEN_SLOW_LIB=variables["SLOW_LIB_FILES"],
        CLKGEN_FAST_LIB=variables["FAST_LIB_FILES"],
        CLKGEN_RESULTS=variables["RESULTS_DIR"],
        CLKGEN_SDC=variables["SDC_FILE"],
    )
    for name in ("6_final.odb", "6_final.spef"):
        if not (Path(variables["RESULTS_DIR"]) / name).is_file():
            raise FlowError(f"the flow left no {name}")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(TIMING)]
    result = subprocess.run(command, cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise FlowError(f"timing run failed (exit {result.returncode}):\n{output}")
    return output.splitlines()


def parse_timing(lines):
    slacks = {}
    disabled = []
    instances = {}
    die = None
    done = False
    for line in lines:
        if not line.strip():
            continue
        if match := PATH_LINE.match(line):
            corner, min_max, endpoint, text = match.groups()
            key = (corner, min_max, endpoint)
            if key in slacks:
                raise FlowError(f"endpoint {endpoint} listed twice at {corner} {min_max}")
            slacks[key] = slack_value(text, f"{endpoint} ({corner}, {min_max})")
        elif match := DISABLED_LINE.match(line):
            disabled.append(match.groups())
        elif match := INSTANCE_LINE.match(line):
            name, master, open_pins = match.groups()
            instances[name] = (master, int(open_pins))
        elif match := DIE_LINE.match(line):
            die = (float(match.group(1)), float(match.group(2)))
        elif line == "done":
            done = True
        elif match := MESSAGE_LINE.match(line):
            kind, code = match.groups()
            if kind == "INFO":
                continue
            if kind == "WARNING" and code in KNOWN_WARNINGS:
                continue
            raise FlowError(f"timing run: {line}")
        else:
            raise FlowError(f"timing run: cannot parse: {line!r}")
    if not done or die is None:
        raise FlowError("timing run stopped before its end")
    return slacks, disabled, instances, die


def check_endpoints(slacks):
    for corner in CORNERS:
        for min_max, expected in EXPECTED.items():
            found = {endpoint for (c, m, endpoint) in slacks if (c, m) == (corner, min_max)}
            if found != expected:
                missing = ", ".join(sorted(expected - found)) or "none"
                extra = ", ".join(sorted(found - expected)) or "none"
                raise FlowError(
                    f"{len(found)} {min_max}-delay endpoints at the {corner} corner, "
                    f"expected {len(expected)} (missing: {missing}; unexpected: {extra})")


def check_loop(disabled):
    # OpenSTA levelizes without the SDC and flags one arc of the loop on its
    # own. That arc must be one the SDC disables too.
    constraint = set()
    for cell, source, target, reasons in disabled:
        arc = f"{cell} {source} {target}"
        if "constraint" in reasons:
            constraint.add(arc)
        if "loop" in reasons and arc not in LOOP_ARCS:
            raise FlowError(f"OpenSTA cut the loop at {arc}, which the SDC does not disable")
    if not LOOP_ARCS <= constraint:
        missing = ", ".join(sorted(LOOP_ARCS - constraint))
        raise FlowError(f"feedback arcs not disabled by the SDC: {missing}")


def design_instances():
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\w+)\s*\(", re.MULTILINE)
    instances = {name: master for master, name in pattern.findall(RTL.read_text())}
    if not instances:
        raise FlowError(f"no cell instance found in {RTL}")
    return instances


def check_instances(instances):
    drawn = design_instances()
    logic = {name: master for name, (master, _) in instances.items()
             if not PHYSICAL.match(master)}
    if logic != drawn:
        changes = sorted(set(logic.items()) ^ set(drawn.items()))
        raise FlowError("the routed netlist differs from the RTL in: "
                        + ", ".join(f"{name} ({master})" for name, master in changes))
    unpowered = sorted(name for name, (_, open_pins) in instances.items() if open_pins)
    if unpowered:
        raise FlowError("open supply pins on: " + ", ".join(unpowered))
    return len(logic)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    work = work_home()
    run_flow(work)
    variables = flow_variables(
        work, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR",
               "REPORTS_DIR", "LOG_DIR", "SDC_FILE"])

    drc, antenna = routing_violations(Path(variables["REPORTS_DIR"]),
                                      Path(variables["LOG_DIR"]))
    slacks, disabled, instances, die = parse_timing(run_timing(variables))
    check_endpoints(slacks)
    check_loop(disabled)
    cells = check_instances(instances)

    setup = min(value for (_, min_max, _), value in slacks.items() if min_max == "max")
    hold = min(value for (_, min_max, _), value in slacks.items() if min_max == "min")
    gap = slacks[("fast", "min", GAP_ENDPOINT)]
    endpoints = len({endpoint for (_, _, endpoint) in slacks})

    print(f"{cells} cells, die {die[0]:g} x {die[1]:g} um, "
          f"{drc} routing and {antenna} antenna violations")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"gap_slack_ns = {gap:.4f}")
    print(f"endpoints = {endpoints}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"clkgen_flow: {error}", file=sys.stderr)
        sys.exit(1)
