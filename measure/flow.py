import math
import re

from measure import MeasureError

CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

VIOLATION = re.compile(r"violation type: \S.*")
VIOLATION_DETAIL = re.compile(r"\s+\S.*")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
LIBERTY = re.compile(r"read_liberty -corner (\S+) (\S+)")
DERATE_COMMAND = re.compile(r"set_timing_derate\s+-(early|late)\s+(\S+)")
ANNOTATION = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {text}")
    return value


def route_violations(report, log):
    # An empty report is the router's way of saying clean, so the count is only taken once the log agrees with it.
    count = 0
    for line in report.splitlines():
        if VIOLATION.fullmatch(line):
            count += 1
        elif line.strip() and not (count and VIOLATION_DETAIL.fullmatch(line)):
            raise MeasureError(f"unexpected line in the route report: {line!r}")

    if ROUTER_DONE not in log:
        raise MeasureError("the router's log does not say that detailed routing completed")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise MeasureError("the router's log gives no count of violations")
    if int(counts[-1]) != count:
        raise MeasureError(f"the route report lists {count} violations and the router's log {counts[-1]}")
    return count


def corner_libraries(log):
    libraries = {}
    for corner, path in LIBERTY.findall(log):
        libraries.setdefault(corner, []).append(path)
    if sorted(libraries) != sorted(CORNERS):
        raise MeasureError(f"the flow loaded Liberty for corners {sorted(libraries)}, not for {list(CORNERS)}")
    return libraries


def check_derate(sdc):
    derates = {}
    for kind, value in DERATE_COMMAND.findall(sdc):
        derates[kind] = number(value, f"the {kind} derate")
    for kind in DERATE:
        if kind not in derates:
            raise MeasureError(f"the constraints set no {kind} derate")
    if derates["early"] > DERATE["early"] + 1e-9 or derates["late"] < DERATE["late"] - 1e-9:
        raise MeasureError(f"the derates are {derates['early']} early and {derates['late']} late, "
                           f"short of {DERATE['early']} and {DERATE['late']}")


def corner_slacks(output):
    annotations = 0
    slacks = {}
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := ANNOTATION.fullmatch(line):
            if int(match.group(1)) != 0:
                raise MeasureError(f"the parasitics leave {match.group(1)} {match.group(2)} drivers")
            annotations += 1
        elif match := SLACK.fullmatch(line):
            slacks[match.group(1)] = number(match.group(2), f"worst {match.group(1)} slack")
        else:
            raise MeasureError(f"unexpected line from OpenSTA: {line!r}")
    if annotations != 2:
        raise MeasureError("OpenSTA did not report how the parasitics were annotated")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"OpenSTA gave no worst {kind} slack")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def worst_slacks(by_corner):
    if sorted(by_corner) != sorted(CORNERS):
        raise MeasureError(f"slack came from corners {sorted(by_corner)}, not from {list(CORNERS)}")
    return {
        "setup_slack_ns": min(slacks["setup"] for slacks in by_corner.values()),
        "hold_slack_ns": min(slacks["hold"] for slacks in by_corner.values()),
    }
