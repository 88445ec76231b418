#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${1:-$root/build/logic}"
mkdir -p "$out"

iverilog -g2012 -o "$out/tb_reset.vvp" "$root/tests/logic/tb_reset.sv" "$root/rtl/rutile_sar.sv"
vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log"

# A run that prints no figure has failed
grep -E '^unknown_outputs = [0-9]+$' "$out/tb_reset.log"
