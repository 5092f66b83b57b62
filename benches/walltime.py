import re
import sys
from pathlib import Path

# a command bench prints its own and its children's cpu; a deck is one ngspice, whose accounting is in its log
COMMAND_CPU = re.compile(r"^core_minutes = ([0-9.]+)\s*$", re.MULTILINE)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+)", re.MULTILINE)


def core_minutes(text):
    found = COMMAND_CPU.findall(text)
    if found:
        return float(found[-1])
    found = DECK_CPU.findall(text)
    if found:
        return max(float(value) for value in found) / 60.0
    return None


def runs(folder):
    # one row a bench run: bench, corner or sample, wall seconds from command line to last output, log,
    # and the seconds from the first run's start to this one's; a planted fault's runs are named
    # FAULT/BENCH
    rows = []
    commands = sorted(Path(folder).glob("spec/*/*/*.cmd")) + sorted(Path(folder).glob("faults/*/run/spec/*/*/*.cmd"))
    for command in commands:
        log = command.with_suffix("")
        if not log.exists():
            raise FileNotFoundError(f"no log beside {command}")
        bench = command.parent.parent.name
        if command.parts[-5] == "run" and command.parts[-7] == "faults":
            bench = f"{command.parts[-6]}/{bench}"
        started = command.stat().st_mtime
        rows.append([bench, command.parent.name, log.stat().st_mtime - started, log, started])
    first = min((row[4] for row in rows), default=0.0)
    return [(bench, run, seconds, log, started - first) for bench, run, seconds, log, started in rows]


def main():
    folder = Path(sys.argv[1])
    rows = runs(folder)
    if not rows:
        print(f"no bench runs under {folder}")
        return 1
    status, benches = 0, {}
    print(f"{'bench':<12} {'run':<12} {'start min':>9} {'wall s':>8} {'core min':>9}")
    for bench, run, seconds, log, started in rows:
        text = log.read_text(errors="replace")
        cpu = core_minutes(text)
        if cpu is None:
            status = 1
        else:
            benches[bench] = benches.get(bench, 0.0) + cpu
        cores = "not printed" if cpu is None else f"{cpu:9.1f}"
        print(f"{bench:<12} {run:<12} {started / 60:9.1f} {seconds:8.0f} {cores:>9}")
        if bench == "loop":
            for deck in ("settle", "transistor"):
                found = re.search(rf"^{deck}_devices = (\d+)", text, re.MULTILINE)
                print(f"{'':<12} {deck} deck devices: {found.group(1) if found else 'not printed'}")
    for bench, cpu in benches.items():
        print(f"core minutes of {bench}: {cpu:.1f}")
    print(f"core minutes in all: {sum(benches.values()):.1f}{'' if status == 0 else ', some runs printed none'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
