import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.netlist import count_devices  # noqa: E402

# every leaf under the perlite level, the fine bank whole; the loop bench prints its own deck's count
LEAVES = ["coil", "dco_core", "band_bank", "varactor_unit", "dco_buffer", "divider", "ref_path", "tdc", "bias",
          "out_gate", "decap", "fine_bank", "dco", "perlite"]


def main():
    text = "".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n" for name in LEAVES)
    print(f"perlite level devices, fine bank whole: {count_devices(text, 'perlite')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
