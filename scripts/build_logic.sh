#!/bin/bash
# Build the cosim logic for d_cosim
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 OUT.vvp [-P name=value ...]" >&2
  exit 2
fi

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$1"
shift

# Collect parameter overrides
overrides=()
while [ $# -gt 0 ]; do
  case "$1" in
    -P)
      [ $# -ge 2 ] || { echo "error: -P needs name=value" >&2; exit 2; }
      overrides+=("-Pzq_cosim.$2")
      shift 2
      ;;
    -P*)
      overrides+=("-Pzq_cosim.${1#-P}")
      shift
      ;;
    *)
      echo "error: unknown argument $1" >&2
      exit 2
      ;;
  esac
done

# Compile the wrapper first so its timescale covers every module
echo "build_logic: compiling $out ${overrides[*]:-}"
mkdir -p "$(dirname "$out")"
iverilog -g2012 -s zq_cosim -o "$out" "${overrides[@]}" \
  "$root/benches/lib/zq_cosim.sv" "$root"/rtl/*.sv
echo "build_logic: wrote $out"
