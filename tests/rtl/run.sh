#!/bin/bash
# Logic tests in Icarus and Verilator lint
set -uo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$root/build/rtl"
mkdir -p "$work"
cd "$root"

passed=0
failed=0
missed=0

pass() { passed=$((passed + 1)); echo "PASS $1"; }
fail() { failed=$((failed + 1)); echo "FAIL $1${2:+: $2}"; }

# Run every self-checking bench against the whole RTL
for bench in tests/rtl/*_tb.sv; do
  name="$(basename "$bench" .sv)"
  echo "run.sh: compiling $name"
  if ! iverilog -g2012 -I tests/rtl -s "$name" -o "$work/$name.vvp" "$bench" rtl/*.sv > "$work/$name.compile.log" 2>&1; then
    sed 's/^/  /' "$work/$name.compile.log"
    fail "$name" "compile error"
    continue
  fi

  echo "run.sh: running $name"
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1
  status=$?
  grep -E '^(PASS|FAIL|MISS)' "$work/$name.log" | sed "s/^/  $name: /"
  missed=$((missed + $(grep -c '^MISS' "$work/$name.log")))
  bench_passed=$(grep -c '^PASS' "$work/$name.log")
  bench_failed=$(grep -c '^FAIL' "$work/$name.log")

  # A bench without PASS or FAIL lines counts once, by its exit status and its messages
  if [ "$bench_passed" -eq 0 ] && [ "$bench_failed" -eq 0 ]; then
    if [ $status -eq 0 ] && ! grep -qiE 'fail|error|fatal' "$work/$name.log"; then
      pass "$name"
    else
      tail -5 "$work/$name.log" | sed 's/^/  /'
      fail "$name" "exit status $status"
    fi
  else
    passed=$((passed + bench_passed))
    failed=$((failed + bench_failed))
    [ $status -eq 0 ] || fail "$name" "exit status $status"
  fi
done

# Lint the synthesisable RTL
echo "run.sh: verilator lint"
if ! command -v verilator > /dev/null; then
  fail lint "verilator not found"
elif verilator --lint-only -Wall --top-module zq_top rtl/*.sv > "$work/lint.log" 2>&1; then
  pass lint
else
  grep -E '^%' "$work/lint.log" | head -20 | sed 's/^/  /'
  fail lint
fi

# Build the cosim image the loop decks load
echo "run.sh: cosim build"
if scripts/build_logic.sh "$work/zq_cosim.vvp" > "$work/cosim.log" 2>&1; then
  pass cosim_build
else
  sed 's/^/  /' "$work/cosim.log"
  fail cosim_build
fi

echo "$passed passed, $failed failed, $missed listed misses"
[ "$failed" -eq 0 ]
