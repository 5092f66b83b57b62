import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.netlist import count_devices  # noqa: E402

# the loop bench's transistor deck holds every leaf under the perlite level
LEAVES = ["coil", "dco_core", "band_bank", "varactor_unit", "dco_buffer", "divider", "ref_path", "tdc", "bias",
          "out_gate", "fine_bank", "dco", "perlite"]


def main():
    text = "".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n" for name in LEAVES)
    print(f"loop deck devices: {count_devices(text, 'perlite')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
