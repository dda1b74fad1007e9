#!/usr/bin/env bash
# Build the test-access register bench in Icarus and print its two figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tar}
mkdir -p "$out"

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null; then
    echo "tar_bench: $tool not found" >&2
    exit 1
  fi
done

# COMPILE
# The register sits in the macro's behavioural view, with typical-corner model parameters.
rm -f "$out/tb_bgr_tar.vvp" "$out/tb_bgr_tar.log"
iverilog -g2012 -Wall -s tb_bgr_tar -o "$out/tb_bgr_tar.vvp" \
  "$root/tests/cases/bgr_params_offset.sv" "$root/model/bgr_model.sv" "$root/rtl/bgr_tar.sv" \
  "$root/model/bgr_macro.sv" "$root/tests/tar/tb_bgr_tar.sv"

# RUN
# The bench stops itself on a hang, and the wall-clock limit catches the rest.
status=0
timeout 300 vvp -n "$out/tb_bgr_tar.vvp" >"$out/tb_bgr_tar.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 20 "$out/tb_bgr_tar.log" >&2
  echo "tar_bench: vvp exited with $status" >&2
  exit 1
fi

# FIGURES
failures=$(grep -E '^failures = [0-9]+$' "$out/tb_bgr_tar.log" || true)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$out/tb_bgr_tar.log" || true)
if [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] ||
   [ "$(printf '%s\n' "$unknown" | grep -c .)" -ne 1 ] ||
   ! grep -q '\$finish called' "$out/tb_bgr_tar.log"; then
  tail -n 20 "$out/tb_bgr_tar.log" >&2
  echo "tar_bench: the bench did not finish with its figures" >&2
  exit 1
fi

grep -E '^(FAIL|UNKNOWN) ' "$out/tb_bgr_tar.log" | head -n 20 >&2 || true
echo "$failures"
echo "$unknown"
