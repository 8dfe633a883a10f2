#!/usr/bin/env bash
# Sign off every configuration
set -u

# The first configuration runs in the foreground and prints as it goes. The others are short, so they run
# beside it, each into its own log, which is printed once it ends.
first="$1"
shift
JOBS=16
mkdir -p build/signoff-logs
pids=()
for config in "$@"; do
  name=$(basename "$config" .toml)
  echo "== signoff run $config (beside $first, log in build/signoff-logs/$name.log)"
  signoff run "$config" > "build/signoff-logs/$name.log" 2>&1 &
  pids+=("$!")
done

# Sixteen jobs on the eight cores. signoff hands out the quadrature's 33 runs ahead of the loop, and with
# eight jobs they held the loop's start back until 22 minutes into the clean-clone CI run of 2bf9e9d, while
# the loop's gain and settling runs are the longest chain of the sign-off.
echo "== signoff run -j $JOBS $first"
signoff run -j "$JOBS" "$first"
status=$?

i=0
for config in "$@"; do
  name=$(basename "$config" .toml)
  wait "${pids[$i]}"
  rc=$?
  echo "== signoff run $config (exit $rc)"
  cat "build/signoff-logs/$name.log"
  [ "$rc" -eq 0 ] || status=1
  i=$((i + 1))
done

echo "== signoff/pending"
cat signoff/pending
exit "$status"
