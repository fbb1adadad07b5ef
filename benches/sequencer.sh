#!/usr/bin/env bash
# sequencer bench: the self-checking testbench at 12 and 4 MHz, then the reset test
set -euo pipefail

run_dir="${SIGNOFF_DIR:-${1:-}}"
if [ -z "$run_dir" ]; then
  echo "usage: bash benches/sequencer.sh RUN_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$run_dir"
run_dir="$(cd "$run_dir" && pwd)"
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "sequencer: $tool is not installed" >&2; exit 1; }
done

# the testbench comes first so that its timescale covers the sources after it
bench=benches/sequencer_tb.sv
reset_bench=benches/sequencer_reset_tb.sv
rtl=rtl/crest_ladder_seq.sv
model=model/crest_ladder_model.sv
for file in "$bench" "$reset_bench" "$rtl" "$model"; do
  test -f "$file" || { echo "sequencer: $file is missing" >&2; exit 1; }
done

# the one figure line a log must hold, or nothing
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
    echo "sequencer: $log does not hold exactly one '$name' line" >&2
    return 1
  fi
  printf '%s\n' "${lines##* = }"
}

failures=0
for clock_hz in 12000000 4000000; do
  image="$run_dir/sequencer_tb_$clock_hz.vvp"
  log="$run_dir/sequencer_tb_$clock_hz.log"
  iverilog -g2012 -Wall -s sequencer_tb -P "sequencer_tb.CLOCK_HZ=$clock_hz" \
    -o "$image" "$bench" "$rtl" "$model" >"$run_dir/compile_$clock_hz.log" 2>&1 \
    || { cat "$run_dir/compile_$clock_hz.log" >&2; echo "sequencer: compile failed at $clock_hz Hz" >&2; exit 1; }
  vvp -n "$image" >"$log" 2>&1 \
    || { tail -n 20 "$log" >&2; echo "sequencer: run failed at $clock_hz Hz" >&2; exit 1; }
  count=$(figure failures "$log") || exit 1
  grep -E '^miss ' "$log" | head -n 20 | sed "s/^/$clock_hz Hz: /" || true
  echo "sequencer_tb at $clock_hz Hz: $count failures"
  failures=$((failures + count))
done

image="$run_dir/sequencer_reset_tb.vvp"
log="$run_dir/sequencer_reset_tb.log"
iverilog -g2012 -Wall -s sequencer_reset_tb -o "$image" "$reset_bench" "$rtl" \
  >"$run_dir/compile_reset.log" 2>&1 \
  || { cat "$run_dir/compile_reset.log" >&2; echo "sequencer: reset test compile failed" >&2; exit 1; }
vvp -n "$image" >"$log" 2>&1 \
  || { tail -n 20 "$log" >&2; echo "sequencer: reset test run failed" >&2; exit 1; }
unknown=$(figure unknown_outputs "$log") || exit 1
grep -E '^unknown: ' "$log" || true

echo "failures = $failures"
echo "unknown_outputs = $unknown"
