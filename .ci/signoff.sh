#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

status=0

# the drawn band bank and its extraction, which the chip's benches simulate
make --no-print-directory extracted || exit 1

for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  log="build/signoff-$name.log"
  mkdir -p build
  signoff run "$config" 2>&1 | tee "$log"
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) status=1 ;;
  esac
  python3 benches/walltime.py "build/signoff/$name" || status=1
done

python3 benches/devices.py || status=1

echo
echo "signoff/pending:"
cat signoff/pending
exit $status
