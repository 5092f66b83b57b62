import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import bank, spice  # noqa: E402

CELLS = ["band_bank"]


def code_bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(bank.BITS)}


def measure(folder, code):
    log = spice.run_deck("bank.sp", folder / f"code{code}", "bank", CELLS,
                         {"code.sp": spice.parameters(code_bits(code))}, timeout=300)
    return bank.admittance(log)


def main():
    folder = spice.workdir("/tmp/bank_bench")
    folder.mkdir(parents=True, exist_ok=True)

    resistances, capacitances = {}, {}
    for code in range(bank.CODES):
        conductance, susceptance = measure(folder, code)
        resistances[code] = bank.parallel_resistance(conductance)
        capacitances[code] = bank.capacitance(susceptance)

    code, lowest = bank.worst(resistances)
    bits, between = bank.steps(capacitances)
    print(f"rp_min_kohm = {lowest / 1e3:.3f}")
    print(f"rp_min_code = {code}")
    print(f"rp_code0_kohm = {resistances[0] / 1e3:.3f}")
    print(f"rp_code31_kohm = {resistances[bank.CODES - 1] / 1e3:.3f}")
    print(f"c_code0_ff = {capacitances[0] * 1e15:.3f}")
    print(f"c_range_ff = {(capacitances[bank.CODES - 1] - capacitances[0]) * 1e15:.3f}")
    for bit, weight in enumerate(bits):
        print(f"c_bit{bit}_ff = {weight * 1e15:.3f}")
    print(f"c_step_ff = {(capacitances[bank.CODES - 1] - capacitances[0]) / (bank.CODES - 1) * 1e15:.3f}")
    print(f"c_step_min_ff = {min(between) * 1e15:.3f}")
    print(f"c_step_max_ff = {max(between) * 1e15:.3f}")
    spice.print_core_minutes()


if __name__ == "__main__":
    main()
