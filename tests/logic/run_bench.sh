#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${1:-$root/build/logic}"
bench="${2:?bench name, such as tb_rutile_sar}"
mkdir -p "$out"

iverilog -g2012 -o "$out/$bench.vvp" "$root/tests/logic/$bench.sv" "$root/rtl/rutile_sar.sv"
(cd "$out" && vvp -n "$bench.vvp") > "$out/$bench.log"

grep -E '^FAIL' "$out/$bench.log" || true
summary="$(grep -E "^$bench: [0-9]+ passed, [0-9]+ failed$" "$out/$bench.log" || true)"
if [ -z "$summary" ]; then
  echo "$bench: no summary, the simulation did not finish" >&2
  exit 1
fi
echo "$summary"
[[ "$summary" == *" 0 failed" ]]
