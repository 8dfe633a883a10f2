#!/bin/bash
# TDC transfer from the ramp bench
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
corner="${CORNER:-tt}"
out=""
params=()
while [ $# -gt 0 ]; do
  case "$1" in
    --corner) corner="$2"; shift 2 ;;
    --out) out="$2"; shift 2 ;;
    --param) params+=(--param "$2"); shift 2 ;;
    *) echo "tdc_transfer: unknown argument $1" >&2; exit 2 ;;
  esac
done
[ -n "$out" ] || out="$root/build/run/$corner/zq_tdc"

# Ramp step for 128 conversions across the corner's flash range, unless given
if ! printf '%s\n' "${params[@]:-}" | grep -q '^step='; then
  case "$corner" in
    ss) params+=(--param step=12.5p) ;;
    ff) params+=(--param step=7.5p) ;;
  esac
fi
bin="$root/build/bin"
for tool in zq_sample zq_interval zq_margin zq_fit zq_spectrum; do
  [ -x "$bin/$tool" ] || { echo "tdc_transfer: $bin/$tool missing, run make -C meas" >&2; exit 1; }
done

# Conversions dropped at the start while both channels settle from their power-up state
skip=4

# Simulate the ramp
echo "tdc_transfer: simulating zq_tdc at $corner into $out" >&2
mkdir -p "$out"
python3 "$root/scripts/zqspice.py" "$root/benches/zq_tdc.sp" --corner "$corner" --out "$out" "${params[@]}" \
  > "$out/figures.txt"
for name in tdc_power_mw cpu_s conversions; do
  grep -q "^$name = " "$out/figures.txt" || { echo "tdc_transfer: no $name in $out/figures.txt" >&2; exit 1; }
done
power=$(awk '$1 == "tdc_power_mw" {print $3}' "$out/figures.txt")
cpu=$(awk '$1 == "cpu_s" {print $3}' "$out/figures.txt")
conversions=$(awk '$1 == "conversions" {print $3}' "$out/figures.txt")

# Take the bits at each falling reference edge
echo "tdc_transfer: sampling the outputs" >&2
signals=()
for i in $(seq 0 15); do signals+=("v(therm$i)"); done
signals+=("v(qa0)" "v(qa1)" "v(qb0)" "v(qb1)")
"$bin/zq_sample" "$out/tdc.txt" --clock "v(ref)" --fall "${signals[@]}" > "$out/samples.txt"

# Time from each conversion's last code change to the sampling edge
echo "tdc_transfer: settle margins" >&2
"$bin/zq_margin" "$out/tdc.txt" --clock "v(ref)" "${signals[@]}" | awk 'NF == 2' > "$out/margins.txt"

# Decode them with the RTL
echo "tdc_transfer: decoding with rtl/zq_tdc_decode.sv" >&2
iverilog -g2012 -s zq_tdc_decode_bench -o "$out/decode.vvp" \
  "$root/benches/lib/zq_tdc_decode_bench.sv" "$root/rtl/zq_tdc_decode.sv"
vvp -n "$out/decode.vvp" +in="$out/samples.txt" +out="$out/words.txt" >&2

# True intervals, one for each reference edge, paired with the words that the same edges produced
echo "tdc_transfer: pairing words with intervals" >&2
"$bin/zq_interval" "$out/tdc.txt" --start "v(ref)" --stop "v(fb)" | awk 'NF == 1' > "$out/intervals.txt"
paste -d' ' "$out/words.txt" "$out/intervals.txt" <(awk '{print $2}' "$out/margins.txt") \
  | awk -v skip="$skip" 'NR > skip && NF == 4 && $2 == 0 && $3 < 3200' > "$out/conversions.txt"
awk '{print $1, $3}' "$out/conversions.txt" > "$out/pairs.txt"
pairs=$(wc -l < "$out/pairs.txt")
[ "$pairs" -ge 16 ] || { echo "tdc_transfer: only $pairs unsaturated conversions" >&2; exit 1; }

# Least settle margin over the unsaturated conversions, and the interval where it falls
read -r margin margin_at < <(sort -g -k4 "$out/conversions.txt" | awk 'NR == 1 {print $4, $3}')

# Gain, offset and the raw residual
"$bin/zq_fit" "$out/pairs.txt" > "$out/fit.txt"
gain=$(awk '$1 == "gain" {print $3}' "$out/fit.txt")
offset=$(awk '$1 == "offset" {print $3}' "$out/fit.txt")

# INL on averages of 8 words, which removes most of the shaped quantization error
awk '{w += $1; t += $2; n++} n == 8 {print w / 8, t / 8; w = 0; t = 0; n = 0}' "$out/pairs.txt" > "$out/averages.txt"
"$bin/zq_fit" "$out/averages.txt" > "$out/fit_averages.txt"
inl=$(awk '$1 == "max_abs_residual" {print $3}' "$out/fit_averages.txt")

# Word error in ps after gain normalization, and its content up to 2 MHz
awk -v g="$gain" -v o="$offset" '{print g * $1 + o - $2}' "$out/pairs.txt" > "$out/error.txt"
"$bin/zq_spectrum" "$out/error.txt" --fs 156.25e6 --band 2e6 > "$out/spectrum.txt"
inband=$(awk '$1 == "inband_rms" {print $3}' "$out/spectrum.txt")
resolution=$(awk '$1 == "resolution_hz" {print $3}' "$out/spectrum.txt")

# Figures: the word has 32 steps across the 16 taps, and the lock code is the word at 120 ps
awk -v g="$gain" -v o="$offset" -v inl="$inl" -v ib="$inband" -v res="$resolution" -v p="$power" \
    -v cpu="$cpu" -v n="$conversions" -v m="$pairs" -v sm="$margin" -v sa="$margin_at" 'BEGIN {
  printf "tdc_lsb_ps = %.3f\n", g
  printf "tdc_offset_ps = %.2f\n", o
  printf "tdc_range_ps = %.1f\n", 32 * g
  printf "tdc_lock_code = %d\n", int((120 - o) / g + (120 > o ? 0.5 : -0.5))
  printf "tdc_inl_ps = %.2f\n", inl
  printf "tdc_inband_ps = %.3f\n", ib
  printf "tdc_resolution_mhz = %.3f\n", res / 1e6
  printf "tdc_settle_margin_ps = %.1f\n", sm
  printf "tdc_settle_worst_interval_ps = %.1f\n", sa
  printf "tdc_power_mw = %.3f\n", p
  printf "tdc_pairs = %d\n", m
  printf "cpu_s = %.1f\n", cpu
  printf "cpu_s_per_conversion = %.2f\n", cpu / n
}'
