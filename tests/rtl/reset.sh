#!/bin/bash
# Reset test of the whole logic
set -uo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$root/build/rtl"
mkdir -p "$work"
cd "$root"

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "reset.sh: $tool not found" >&2
    exit 2
  fi
done

# Compile the bench with every module
echo "reset.sh: compiling zq_top_reset"
if ! iverilog -g2012 -s zq_top_reset -o "$work/zq_top_reset.vvp" tests/rtl/zq_top_reset.sv rtl/*.sv \
    > "$work/zq_top_reset.compile.log" 2>&1; then
  sed 's/^/  /' "$work/zq_top_reset.compile.log" >&2
  echo "reset.sh: compile error" >&2
  exit 1
fi

# Run it and pass on its figure
echo "reset.sh: running zq_top_reset"
vvp -n "$work/zq_top_reset.vvp" | tee "$work/zq_top_reset.log"
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ] || ! grep -qE '^reset_unknowns = [0-9]+$' "$work/zq_top_reset.log"; then
  echo "reset.sh: the bench did not finish (exit status $status)" >&2
  exit 1
fi
