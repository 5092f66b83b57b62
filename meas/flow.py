import json
import re

from meas.waveform import MeasurementError, finite as number

CHECKS = {"max": "max_delay/setup", "min": "min_delay/hold"}
CLOCKS = ("ckr", "div8", "div32", "refb")

GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (.+)$")
ENDPOINT = re.compile(r"^(\S+)(?: \(\S+\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$")
TABLE = re.compile(r"^(Required|Endpoint|-+$)")
DESIGN = re.compile(r"^design (\w+) (\S+)$")
VIOLATION = re.compile(r"^violation type: (.+)$")
SOURCES = re.compile(r"^srcs:( \S+)*$")
BOX = re.compile(r"^bbox = \((\S+), (\S+)\) - \((\S+), (\S+)\) on Layer (\S+)$")
DESIGN_FIELDS = ("cells", "flops", "die_area_um2", "core_area_um2", "cell_area_um2")


def read_groups(text):
    # report_checks -group_path_count 1 -format end: each path group's worst endpoint, setup and hold
    groups = {"max": {}, "min": {}}
    check, name = None, None
    for line in text.splitlines():
        line = line.strip()
        header = GROUP.match(line)
        if header:
            if name is not None:
                raise MeasurementError(f"no endpoint under {check} group {name}")
            check = "max" if header.group(1) == CHECKS["max"] else "min"
            name = header.group(2)
            if name in groups[check]:
                raise MeasurementError(f"two {header.group(1)} groups {name}")
            continue
        if name is None or not line or TABLE.match(line):
            continue
        row = ENDPOINT.match(line)
        if not row:
            raise MeasurementError(f"unread line under {check} group {name}: {line!r}")
        required, actual, slack = (number(row.group(k), f"{name} {check} figure") for k in (2, 3, 4))

        # the row must add up and agree with its verdict, to the report's rounding
        expected = required - actual if check == "max" else actual - required
        if abs(expected - slack) > 0.011:
            raise MeasurementError(f"{check} row of group {name} does not add up: {line!r}")
        if (slack < 0) != (row.group(5) == "VIOLATED"):
            raise MeasurementError(f"{check} row of group {name} has slack {slack} and says {row.group(5)}")
        groups[check][name] = {"endpoint": row.group(1), "slack_ns": slack}
        name = None
    if name is not None:
        raise MeasurementError(f"no endpoint under {check} group {name}")
    return groups


def worst_slack(text):
    # worst setup and hold slack over every path group; each clock must have a group of both kinds
    groups = read_groups(text)
    for check in ("max", "min"):
        missing = [clock for clock in CLOCKS if clock not in groups[check]]
        if missing:
            raise MeasurementError(f"no {CHECKS[check]} group for {', '.join(missing)}")
    result = {}
    for check, key in (("max", "setup"), ("min", "hold")):
        name = min(groups[check], key=lambda group: groups[check][group]["slack_ns"])
        result[f"{key}_ns"] = groups[check][name]["slack_ns"]
        result[f"{key}_group"] = name
        result[f"{key}_endpoint"] = groups[check][name]["endpoint"]
    return result


def read_design(text):
    # the timing script's own lines on the final database: counts and areas
    values = {}
    for line in text.splitlines():
        match = DESIGN.match(line.strip())
        if not match:
            continue
        field = match.group(1)
        if field not in DESIGN_FIELDS:
            raise MeasurementError(f"unknown design line: {line!r}")
        if field in values:
            raise MeasurementError(f"two design {field} lines")
        value = number(match.group(2), field)
        if value <= 0:
            raise MeasurementError(f"design {field} is {value}")
        values[field] = int(value) if field in ("cells", "flops") else value
    missing = [field for field in DESIGN_FIELDS if field not in values]
    if missing:
        raise MeasurementError(f"no design {', '.join(missing)}")
    return values


def read_drc(text):
    # the detailed router's violation report: a type line, its sources and its box on a layer
    entries = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        violation, box = VIOLATION.match(line), BOX.match(line)
        if violation:
            if entries and "layer" not in entries[-1]:
                raise MeasurementError(f"violation {entries[-1]['type']!r} has no box")
            entries.append({"type": violation.group(1)})
        elif entries and SOURCES.match(line):
            continue
        elif entries and box and "layer" not in entries[-1]:
            for k in range(1, 5):
                number(box.group(k), "violation box")
            entries[-1]["layer"] = box.group(5)
        else:
            raise MeasurementError(f"unread line in the violation report: {line!r}")
    if entries and "layer" not in entries[-1]:
        raise MeasurementError(f"violation {entries[-1]['type']!r} has no box")
    return entries


def route_violations(metrics_text, report_text):
    # the router's own count from its metrics, checked against the entries of its violation report
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as exc:
        raise MeasurementError(f"unreadable route metrics: {exc}") from exc
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasurementError(f"no {key} in the route metrics")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError(f"{key} is {count!r}")
    entries = read_drc(report_text)
    if len(entries) != count:
        raise MeasurementError(f"the route metrics give {count} violations and the report lists {len(entries)}")
    return entries
