import re
from collections import Counter

from meas.waveform import MeasurementError

KIT = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos)|rppd|rhigh|rsil|cap_cmim|cap_rfcmim)$", re.IGNORECASE)


def logical_lines(text):
    # continuation lines joined, comments and inline comments dropped
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance_model(fields):
    # the subcircuit or model name: the last field before the first parameter
    names = [f for f in fields[1:] if "=" not in f]
    if len(names) < 2:
        raise MeasurementError(f"unreadable instance: {' '.join(fields)}")
    return names[-1]


TOP = ".top"


def subcircuits(text):
    # bodies of every subcircuit, and the deck's own top level under TOP
    bodies, current = {TOP: []}, TOP
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = TOP
        elif keyword in (".control", ".endc"):
            current = None if keyword == ".control" else TOP
        elif current is not None and not keyword.startswith("."):
            bodies[current].append(fields)
    return bodies


def count_devices(text, top="perlite"):
    # primitive devices under one subcircuit, or under the deck's top level for top=None,
    # kit devices and R, C, L, M elements alike; sources and code models are not devices
    if top is None:
        # a deck's first line is its title
        text = text.split("\n", 1)[1] if "\n" in text else ""
    bodies = subcircuits(text)
    top = TOP if top is None else top
    if top not in bodies:
        raise MeasurementError(f"no subcircuit {top}")
    memo = {}

    def count(name, trail):
        if name in memo:
            return memo[name]
        if name in trail:
            raise MeasurementError(f"subcircuit {name} contains itself")
        total = Counter()
        for fields in bodies[name]:
            kind = fields[0][0].lower()
            if kind == "x":
                model = instance_model(fields).lower()
                if KIT.match(model):
                    total[model] += 1
                elif model in bodies:
                    total.update(count(model, trail | {name}))
                else:
                    raise MeasurementError(f"{name}: instance of unknown subcircuit {model}")
            elif kind in "rclm":
                total[kind] += 1
        memo[name] = total
        return total

    return sum(count(top.lower(), frozenset()).values())


UNIT = re.compile(r"^xunit(\d+)\s+outp\s+outn\s+fine(\d+)\s+vdd\s+vss\s+varactor_unit$", re.IGNORECASE)


def group_fine_bank(text, level, keep=()):
    # fine_bank with its static units as one varactor_group of each state at a thermometer level;
    # units in keep stay single, for a run whose code moves among them
    keep = set(keep)
    lines, seen, ended = [], [], False
    for raw in text.splitlines():
        found = UNIT.match(raw.strip())
        if found:
            index = int(found.group(1))
            if int(found.group(2)) != index:
                raise MeasurementError(f"unit {index} is driven by fine{found.group(2)}")
            seen.append(index)
            if index in keep:
                lines.append(raw)
            continue
        if raw.strip().lower().startswith(".ends"):
            if seen != list(range(len(seen))) or not seen:
                raise MeasurementError("the bank's units are not in thermometer order from unit 0")
            if not 0 <= level <= len(seen) or not keep <= set(seen):
                raise MeasurementError(f"level {level} or kept units outside a bank of {len(seen)}")
            on = sum(1 for k in seen if k < level and k not in keep)
            off = sum(1 for k in seen if k >= level and k not in keep)
            # mult=0 would leave a group's tune node floating, so an empty group is left out
            if on:
                lines.append(f"xgroup_on outp outn vdd vdd vss varactor_group units={on}")
            if off:
                lines.append(f"xgroup_off outp outn vss vdd vss varactor_group units={off}")
            ended = True
        lines.append(raw)
    if not ended:
        raise MeasurementError("the bank has no .ends")
    return "\n".join(lines) + "\n"


VARACTOR_CELLS = ("varactor_unit", "varactor_group")


def varactor_rfmode(text):
    # the rfmode of every MOS varactor (drain tied to source) in the varactor cells, which must agree
    bodies = subcircuits(text)
    modes = set()
    for cell in VARACTOR_CELLS:
        if cell not in bodies:
            raise MeasurementError(f"no subcircuit {cell}")
        for fields in bodies[cell]:
            if fields[0][0].lower() != "x" or not KIT.match(instance_model(fields)) or fields[1] != fields[3]:
                continue
            found = [f.split("=", 1)[1] for f in fields if f.lower().startswith("rfmode=")]
            if len(found) != 1:
                raise MeasurementError(f"{cell}: {fields[0]} sets no single rfmode")
            modes.add(found[0])
    if len(modes) != 1:
        raise MeasurementError(f"varactor cells disagree on rfmode: {sorted(modes) or 'no devices'}")
    return int(modes.pop())


MOSFET = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)

# junction sizes, the drain's and the source's
JUNCTION = ["ad", "pd", "as", "ps"]


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def merge_fingers(text):
    # fingers of one transistor, which an extraction lists one by one, as one device with m. Drain and
    # source swap from finger to finger, so a finger is known by its gate, bulk, size and the pair of its
    # other nets. The end fingers have other junction areas than the inner ones: the merged device takes
    # each net's total area and perimeter over m, so every junction keeps its whole capacitance.
    lines = logical_lines(text)
    if not any(line.split()[0].lower() == ".subckt" for line in lines):
        raise MeasurementError("no subcircuit in the extracted netlist")
    merged, groups = [], {}
    for line in lines:
        fields = line.split()
        if fields[0][0].lower() != "x" or not MOSFET.match(instance_model(fields)):
            merged.append(line)
            continue
        nets = [f for f in fields[1:] if "=" not in f][:-1]
        if len(nets) != 4:
            raise MeasurementError(f"a transistor with {len(nets)} nets: {line}")
        values = dict(f.lower().split("=", 1) for f in fields if "=" in f)
        if "m" in values:
            raise MeasurementError(f"a transistor that already has m: {line}")
        drain, gate, source, bulk = nets
        size = tuple(sorted((k, v) for k, v in values.items() if k not in JUNCTION))
        key = (instance_model(fields).lower(), gate, bulk, frozenset((drain, source)), size)
        if key not in groups:
            groups[key] = {"index": len(merged), "fields": fields, "drain": drain, "count": 0,
                           "sums": dict.fromkeys(JUNCTION, 0.0),
                           "junctions": set(values) & set(JUNCTION)}
            merged.append(line)
        group = groups[key]
        group["count"] += 1
        if set(values) & set(JUNCTION) != set(group["junctions"]):
            raise MeasurementError(f"fingers with different junction sizes given: {line}")
        for name in JUNCTION:
            if name not in values:
                continue
            # a finger whose drain is the group's source gives its drain junction to the source's sum
            target = name if drain == group["drain"] else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name]
            group["sums"][target] += spice_number(values[name])
    for group in groups.values():
        count = group["count"]
        if count == 1:
            continue
        fields = [f for f in group["fields"] if f.split("=")[0].lower() not in JUNCTION]
        junctions = [f"{name}={group['sums'][name] / count:.6g}" for name in JUNCTION
                     if name in group["junctions"]]
        merged[group["index"]] = " ".join(fields + junctions + [f"m={count}"])
    return "\n".join(merged) + "\n"
