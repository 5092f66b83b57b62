import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dco_tune import window_mean  # noqa: E402
from meas.pulses import pulse_widths, shortest_pulse
from meas.spice import SimulationError, cells, header, print_core_minutes, read_wrdata, run, workdir
from meas.waveform import MeasurementError

PERIOD = 250e-12
EDGE = 50e-12
COLUMNS = ["clk_p", "clk_n", "vdd", "igate", "por"]

# rst_n sweep step: 10 ps keeps the bench under 8 minutes a corner on one core;
# OUTBUF_RESET_STEP_PS=2 gives the 2 ps sweep, about five times longer
RESET_STEP = float(os.environ.get("OUTBUF_RESET_STEP_PS", "10")) * 1e-12

# rst_n release in the ramp cases, after por from the bias block has fallen
RAMP_RELEASE = 3.4e-6

# maximum steps: the phase sweeps keep 2 ps, since a runt pulse at slow and -40 C
# moves by 5% of a period at 5 ps; in the ramps the shortest pulse is the steady
# duty, which moves by under 0.3% of a period at 10 ps
SWEEP_STEP = 2e-12
RAMP_STEP = 10e-12

# clk and clkb come from inverters like the buffer's output stage, ratioed for an
# even duty at typical, with the divider and the wire as load
CLOCKS = """
vclock_in clock_in 0 pulse(0 {vdd} 0 30p 30p 95p 250p)
vclockb_in clockb_in 0 pulse({vdd} 0 0 30p 30p 95p 250p)
rclock_in clock_in clock_gate 200
rclockb_in clockb_in clockb_gate 200
xclock_p clkb clock_gate vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=2.61p ad=2.61p ps=18.58u pd=18.58u
xclock_n clkb clock_gate 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xclockb_p clk clockb_gate vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2 as=2.61p ad=2.61p ps=18.58u pd=18.58u
xclockb_n clk clockb_gate 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cclock_load clk 0 20f
cclockb_load clkb 0 20f
"""

GATE = """
vgate_supply vdd vdd_gate 0
xgate clk clkb gate_en rst_n por clk_p clk_n vdd_gate 0 out_gate
cload_p clk_p 0 200f
cload_n clk_n 0 200f
"""


def pwl(name, node, events, start):
    # events are (time, level); each change gets a 50 ps edge through 500 ohm
    points = [(0.0, start)]
    level = start
    for time, target in events:
        if target != level:
            points += [(time, level), (time + EDGE, target)]
            level = target
    text = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"v{name} {name}_source 0 pwl({text})\nr{name} {name}_source {node} 500\n"


def deck(title, sources, stop, supply="vsupply vdd 0 {vdd}", extra="", start="", step=SWEEP_STEP):
    return "\n".join([
        title,
        header(),
        cells(["out_gate", "bias"]),
        supply,
        CLOCKS,
        GATE,
        sources,
        extra,
        ".options method=trap",
        ".control",
        f"tran 1p {stop:.6e} 0 {step:.0e} {start}",
        "wrdata waves.txt v(clk_p) v(clk_n) v(vdd) i(vgate_supply) v(por)",
        ".endc",
        ".end",
    ])


def enable_case(vdd):
    # gate_en toggles every 10 periods plus 17/64 of a period, so rises and falls
    # each land on 32 phases of clk
    count = 64
    start = 4e-9
    interval = 10 * PERIOD + PERIOD * 17 / 64
    events = [(start + k * interval, vdd if k % 2 == 0 else 0.0) for k in range(count)]
    sources = pwl("gate_en", "gate_en", events, 0.0)
    sources += pwl("por", "por", [(1e-9, 0.0)], vdd)
    sources += f"vrst_n rst_n 0 {vdd}\n"
    stop = start + count * interval + 4e-9
    return deck("out_gate enable at every phase", sources, stop), count // 2, (1.5e-9, stop)


def reset_case(vdd):
    # rst_n low for 8 periods, stepping its phase against clk each time
    count = int(round(PERIOD / RESET_STEP))
    start = 6e-9
    interval = 16 * PERIOD + RESET_STEP
    events = []
    for k in range(count):
        events += [(start + k * interval, 0.0), (start + k * interval + 8 * PERIOD, vdd)]
    sources = pwl("rst_n", "rst_n", events, vdd)
    sources += pwl("por", "por", [(1e-9, 0.0)], vdd)
    sources += pwl("gate_en", "gate_en", [(1.5e-9, vdd)], 0.0)
    stop = start + count * interval + 3e-9
    return deck("out_gate reset swept over a clk period", sources, stop), count, (1.5e-9, stop)


def por_case(vdd):
    # por released with the enable already high, at 16 phases of clk; por is raised
    # again only while the gate is off, because its clear is asynchronous
    count = 16
    start = 2e-9
    interval = 20 * PERIOD + PERIOD / count
    gate, por = [], []
    for k in range(count):
        begin = start + k * interval
        gate += [(begin, vdd), (begin + 12 * PERIOD, 0.0)]
        por += [(begin + 4 * PERIOD, 0.0), (begin + 18 * PERIOD, vdd)]
    sources = pwl("gate_en", "gate_en", gate, 0.0)
    sources += pwl("por", "por", por, vdd)
    sources += f"vrst_n rst_n 0 {vdd}\n"
    stop = start + count * interval + 2e-9
    return deck("out_gate por release at every phase", sources, stop), count, (1.5e-9, stop)


def ramp_case(vdd, state):
    # supply from 0.3 V to vdd in 50 ns with the latches forced open or shut;
    # por comes from the bias block, which holds it 1.5 to 3.1 us once the supply is up,
    # so rst_n rises only at 3.4 us
    level = 0.3 if state else 0.0
    supply = f"vsupply vdd 0 pwl(0 0.3 50n {vdd})"
    extra = "\n".join([
        "xbias vb_tail iref por vdd 0 bias",
        "xiref_load iref iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        f".ic v(xgate.en_p)={level} v(xgate.en_n)={level} v(xgate.lp_fb)={0.3 - level} "
        f"v(xgate.ln_fb)={0.3 - level} v(xgate.f1_qb)={0.3 - level} v(xgate.sync2)={0.3 - level} "
        f"v(xgate.sync3)={0.3 - level}",
    ])
    release = RAMP_RELEASE
    stop = release + 25e-9
    sources = pwl("rst_n", "rst_n", [(release, vdd)], 0.0)
    sources += pwl("gate_en", "gate_en", [(release + 10e-9 + PERIOD * 0.37, vdd)], 0.0)
    text = deck(f"out_gate supply ramp, latches at {int(state)}", sources, stop, supply, extra, "uic", RAMP_STEP)
    return text, 1, (0.0, stop)


def bursts(time, value, level, window):
    # runs of output pulses separated by a gap of more than three periods
    inside = (time >= window[0]) & (time <= window[1])
    highs, lows = pulse_widths(time[inside], value[inside], level)
    return int(np.count_nonzero(lows > 3 * PERIOD))


def main():
    folder = workdir("/tmp/outbuf_bench")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    worst = None
    power = None

    cases = [
        ("enable", enable_case(vdd)),
        ("reset", reset_case(vdd)),
        ("por", por_case(vdd)),
        ("ramp_open", ramp_case(vdd, 1)),
        ("ramp_shut", ramp_case(vdd, 0)),
    ]
    for name, (text, events, window) in cases:
        case_folder = folder / name
        run(text, case_folder, name)
        wave = read_wrdata(case_folder / "waves.txt", COLUMNS)
        time = wave["time"]
        final = wave["vdd"][-1]
        level = 0.5 * final
        inside = (time >= window[0]) & (time <= window[1])
        outputs = {"clk_p": wave["clk_p"][inside], "clk_n": wave["clk_n"][inside]}
        share, output, kind = shortest_pulse(time[inside], outputs, level, PERIOD)
        if name.startswith("ramp") and np.interp(RAMP_RELEASE, time, wave["por"]) > 0.1 * final:
            raise MeasurementError(f"{name}: por still high when rst_n is released")

        # every case must really gate the clock on and off as often as it was told
        for output_name in ("clk_p", "clk_n"):
            gaps = bursts(time, wave[output_name], level, window)
            if name.startswith("ramp"):
                if pulse_widths(time[inside], wave[output_name][inside], level)[0].size < 20:
                    raise MeasurementError(f"{name}: {output_name} never starts after the ramp")
            elif gaps < events - 1:
                raise MeasurementError(f"{name}: {output_name} gated {gaps} times, expected {events}")

        print(f"{name}_min_pulse_pct = {100 * share:.1f}")
        if worst is None or share < worst[0]:
            worst = (share, f"{name} {output} {kind}")

        if name == "reset":
            # time-weighted, since the steps are uneven
            power = window_mean(time, wave["igate"], 3e-9, 5.5e-9) * final

    print(f"worst pulse: {worst[1]}", file=sys.stderr)
    print(f"min_pulse_pct = {100 * worst[0]:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print_core_minutes()
