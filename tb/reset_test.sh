#!/usr/bin/env bash
# Usage: reset_test.sh OUTPUT_DIR [RTL_DIR]
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 OUTPUT_DIR [RTL_DIR]" >&2
  exit 2
fi

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
rtl="${2:-$here/../rtl}"

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "reset_test: $tool not found" >&2
    exit 3
  fi
done

mkdir -p "$1"
out="$(cd "$1" && pwd)"
rtl="$(cd "$rtl" && pwd)"
shopt -s nullglob
sources=("$rtl"/*.sv)
if [ ${#sources[@]} -eq 0 ]; then
  echo "reset_test: no sources in $rtl" >&2
  exit 4
fi

iverilog -g2012 -s reset_test -o "$out/reset_test.vvp" "$here/reset_test.sv" "${sources[@]}"

cd "$out"
vvp -n reset_test.vvp | tee reset_test.log
grep -Eq '^reset_unknown_outputs = [0-9]+$' reset_test.log
