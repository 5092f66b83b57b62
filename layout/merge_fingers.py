import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.netlist import merge_fingers  # noqa: E402


def main():
    source, target = map(Path, sys.argv[1:3])
    text = merge_fingers(source.read_text())
    target.write_text(f"* {source.name} with each transistor's fingers merged into one device with m, "
                      f"written by layout/merge_fingers.py\n" + text)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
