#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
out=build/unit
mkdir -p "$out"
passed=0
failed=0

# a testbench passes when it runs, says passed and reports no FAIL
judge() {
  name=$1
  shift
  if "$@" > "$out/$name.log" 2>&1 && grep -q "passed" "$out/$name.log" && ! grep -q "FAIL" "$out/$name.log"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
  fi
  echo "$name: $(grep -E "passed" "$out/$name.log" | tail -1)"
}

run() {
  name=$1
  shift
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    echo "$name: compile failed"
    cat "$out/$name.compile.log"
    failed=$((failed + 1))
    return
  fi
  judge "$name" vvp -n "$out/$name.vvp"
}

# the bench's reference source waits on $realtime, which Icarus cannot elaborate; it runs in Verilator,
# as it does in the loop bench
run_verilator() {
  name=$1
  shift
  if ! verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module "$name" -Mdir "$out/$name.obj" "$@" \
      > "$out/$name.compile.log" 2>&1; then
    echo "$name: compile failed"
    tail -20 "$out/$name.compile.log"
    failed=$((failed + 1))
    return
  fi
  judge "$name" "$out/$name.obj/V$name"
}

run tb_sigma_delta tb/unit/tb_sigma_delta.sv rtl/sigma_delta.sv
run tb_thermometer tb/unit/tb_thermometer.sv rtl/thermometer.sv
run tb_band_search tb/unit/tb_band_search.sv rtl/band_search.sv
run tb_lor_detect tb/unit/tb_lor_detect.sv rtl/lor_detect.sv rtl/sync2.sv
run tb_freq_monitor tb/unit/tb_freq_monitor.sv rtl/freq_monitor.sv rtl/clock_counter.sv rtl/gray_counter.sv rtl/sync2.sv rtl/reset_sync.sv
run tb_dco_watchdog tb/unit/tb_dco_watchdog.sv rtl/dco_watchdog.sv rtl/gray_counter.sv rtl/sync2.sv rtl/reset_sync.sv
run tb_register_block tb/unit/tb_register_block.sv rtl/register_block.sv rtl/sync2.sv
run tb_perlite_logic_track tb/unit/tb_perlite_logic.sv rtl/*.sv
run tb_perlite_logic_calibrate -Ptb_perlite_logic.TRACK=0 tb/unit/tb_perlite_logic.sv rtl/*.sv
run_verilator tb_reference_source tb/unit/tb_reference_source.sv benches/cosim/reference_source.v

echo "unit: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
