import math
import re

from meas.waveform import MeasurementError, finite

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
COLUMNS = ("internal", "switching", "leakage", "total")

ROW = re.compile(rf"^({'|'.join(GROUPS)})\s+(.*)$")
CLOCK = re.compile(r"^clock (\w+) period_ns (\S+) cells (\d+) power_w (\S+) load_f (\S+)$")
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)$")
CELLS = re.compile(r"^cells (\d+)$")

# OpenSTA warns where the dump's clock differs from the clock's period by over 10%, or never toggles
CLOCK_WARNING = re.compile(r"vcd period .* differs from SDC clock period|has no vcd transitions")


def number(text, what):
    value = finite(text, what)
    if value < 0:
        raise MeasurementError(f"{what} is {value}")
    return value


def power_row(name, fields):
    # four powers in watts, then the group's share
    parts = fields.split()
    if len(parts) != 5 or not parts[4].endswith("%"):
        raise MeasurementError(f"unreadable {name} row: {fields!r}")
    row = {column: number(text, f"{name} {column} power") for column, text in zip(COLUMNS, parts)}
    parts_sum = row["internal"] + row["switching"] + row["leakage"]
    if not math.isclose(parts_sum, row["total"], rel_tol=1e-3, abs_tol=1e-9):
        raise MeasurementError(f"{name} row does not add up: {fields!r}")
    return row


def read_report(text, clocks):
    # the power script's output: activity annotation, report_power, a line a clock and the cell count
    groups, clock_rows, unannotated, cells = {}, {}, None, None
    for line in text.splitlines():
        line = line.strip()
        if CLOCK_WARNING.search(line):
            raise MeasurementError(f"the activity's clock does not match: {line}")
        row, clock = ROW.match(line), CLOCK.match(line)
        if row:
            if row.group(1) in groups:
                raise MeasurementError(f"two {row.group(1)} rows in the power report")
            groups[row.group(1)] = power_row(row.group(1), row.group(2))
        elif clock:
            clock_rows[clock.group(1)] = {
                "period_ns": number(clock.group(2), f"{clock.group(1)} period"),
                "cells": int(clock.group(3)),
                "power_w": number(clock.group(4), f"{clock.group(1)} power"),
                "load_f": number(clock.group(5), f"{clock.group(1)} load"),
            }
        elif UNANNOTATED.match(line):
            unannotated = int(UNANNOTATED.match(line).group(1))
        elif CELLS.match(line):
            cells = int(CELLS.match(line).group(1))

    missing = [name for name in GROUPS if name not in groups]
    if missing:
        raise MeasurementError(f"no power report, or one without {', '.join(missing)}")
    grouped = sum(groups[name]["total"] for name in GROUPS[:-1])
    if not math.isclose(grouped, groups["Total"]["total"], rel_tol=1e-3, abs_tol=1e-9):
        raise MeasurementError("the power report's groups do not add up to its total")
    if unannotated is None:
        raise MeasurementError("no activity annotation in the power report")
    if unannotated:
        raise MeasurementError(f"{unannotated} pins have no activity from the run")
    absent = [name for name in clocks if name not in clock_rows]
    if absent:
        raise MeasurementError(f"no clock line for {', '.join(absent)}")
    for name, period in clocks.items():
        if not math.isclose(clock_rows[name]["period_ns"], period, rel_tol=1e-6):
            raise MeasurementError(f"clock {name} ran at {clock_rows[name]['period_ns']} ns, not {period}")
    if not cells:
        raise MeasurementError("no cell count in the power report")
    return {"groups": groups, "clocks": clock_rows, "cells": cells}


def logic_power(report, voltage):
    # the report's total plus each clock net charged from its port once a period, in mW
    if not voltage > 0:
        raise MeasurementError(f"supply of {voltage} V")
    nets = {name: row["load_f"] * voltage ** 2 / (row["period_ns"] * 1e-9) * 1e3
            for name, row in report["clocks"].items()}
    groups = report["groups"]
    return {
        "total_mw": groups["Total"]["total"] * 1e3 + sum(nets.values()),
        "sequential_mw": groups["Sequential"]["total"] * 1e3,
        "combinational_mw": groups["Combinational"]["total"] * 1e3,
        "leakage_mw": groups["Total"]["leakage"] * 1e3,
        "clock_nets_mw": sum(nets.values()),
        "nets_mw": nets,
        "domains_mw": {name: row["power_w"] * 1e3 for name, row in report["clocks"].items()},
        "domain_cells": {name: row["cells"] for name, row in report["clocks"].items()},
        "cells": report["cells"],
    }
