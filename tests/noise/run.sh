#!/bin/bash
# Known answers of the noise measurements
set -u
cd "$(dirname "$0")"
fail=0

# check one deck's ratio against 1 within 2 %
check() {
  local deck=$1 name=$2
  echo "running $deck"
  local value
  value=$(ngspice -b "$deck" 2>&1 | sed -n "s/^$name = \([-+0-9.eE]*\)\$/\1/p")
  if [ -z "$value" ]; then
    echo "FAIL $deck: no $name"
    fail=1
  elif python3 -c "import sys; sys.exit(0 if abs(float('$value') - 1) < 0.02 else 1)"; then
    echo "pass $deck: $name = $value"
  else
    echo "FAIL $deck: $name = $value, expected 1"
    fail=1
  fi
}

check ktc.sp ktc_ratio
check sense.sp sense_ratio
exit $fail
