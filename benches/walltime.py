import re
import sys
from pathlib import Path


def runs(folder):
    # one row a bench run: bench, corner or sample, wall seconds from command line to last output
    rows = []
    for command in sorted(Path(folder).glob("spec/*/*/*.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise FileNotFoundError(f"no log beside {command}")
        rows.append((command.parent.parent.name, command.parent.name, log.stat().st_mtime - command.stat().st_mtime, log))
    return rows


def main():
    folder = Path(sys.argv[1])
    rows = runs(folder)
    if not rows:
        print(f"no bench runs under {folder}")
        return 1
    print(f"{'bench':<12} {'run':<12} {'wall s':>8}")
    for bench, run, seconds, log in rows:
        print(f"{bench:<12} {run:<12} {seconds:8.0f}")
        if bench == "loop":
            text = log.read_text()
            for deck in ("settle", "transistor"):
                found = re.search(rf"^{deck}_devices = (\d+)", text, re.MULTILINE)
                print(f"{'':<12} {deck} deck devices: {found.group(1) if found else 'not printed'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
