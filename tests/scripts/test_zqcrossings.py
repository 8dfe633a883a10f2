#!/usr/bin/env python3
# Crossing verdicts against known answers
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import zqbench as zb  # noqa: E402
import zqcrossings as zc  # noqa: E402

from known import check, fails, finish  # noqa: E402

# Oscillator at the ss figures of the block bench: every row holds
dco = {"dco_fmin_ghz": 4.413, "dco_fmax_ghz": 5.208, "dco_overlap_pct": 118, "dco_vstress_v": 1.296,
       "dco_push_mhz_per_v": 15.0}
verdict, failed = zc.judge("dco", dco)
check("oscillator passes", verdict == "pass" and not failed, f"{verdict} {failed}")

# Top band short of 5.10 GHz misses dco_high alone
verdict, failed = zc.judge("dco", {**dco, "dco_fmax_ghz": 5.05})
check("oscillator misses its top", verdict == "misses" and len(failed) == 1 and "dco_fmax_ghz" in failed[0],
      f"{verdict} {failed}")

# Bottom band above 4.90 GHz, and an uncovered window
verdict, failed = zc.judge("dco", {**dco, "dco_fmin_ghz": 4.95, "dco_overlap_pct": -100.0})
check("oscillator misses bottom and overlap", verdict == "misses" and len(failed) == 2, f"{verdict} {failed}")

# A missing figure fails the block, whatever its kind
missing = dict(dco)
del missing["dco_push_mhz_per_v"]
verdict, failed = zc.judge("dco", missing)
check("missing figure fails", verdict == "fails" and "missing" in failed[0], f"{verdict} {failed}")
verdict, _ = zc.judge("dco", {**dco, "dco_vstress_v": float("nan")})
check("garbled figure fails", verdict == "fails", verdict)

# A run that failed fails its block even with figures
verdict, failed = zc.judge("dco", dco, "ngspice failed")
check("failed run fails", verdict == "fails" and "run failed" in failed[0], f"{verdict} {failed}")

# Divider: range short of the window stops it, the I/Q error alone misses, either order of the two
div2 = {"fin_min_ghz": 4.0, "fin_max_ghz": 5.7, "iq_err_deg": 0.0005}
check("divider passes", zc.judge("div2", div2)[0] == "pass")
check("divider short of 5.10 GHz fails", zc.judge("div2", {**div2, "fin_max_ghz": 5.0})[0] == "fails")
check("divider above 4.90 GHz fails", zc.judge("div2", {**div2, "fin_min_ghz": 5.0})[0] == "fails")
check("divider I/Q error misses", zc.judge("div2", {**div2, "iq_err_deg": 3.0})[0] == "misses")
check("fail outranks miss", zc.judge("div2", {**div2, "iq_err_deg": 3.0, "fin_max_ghz": 5.0})[0] == "fails")

# Buffer: duty cycle bounds both ways, pushing by magnitude, and the open delay budget named
buffer = {"rise_ps": 40, "fall_ps": 35, "duty_pct": 50, "delay_ps": 90, "push_fs_per_mv": -150}
check("buffer passes", zc.judge("buffer", buffer)[0] == "pass")
check("duty 39 % fails", zc.judge("buffer", {**buffer, "duty_pct": 39})[0] == "fails")
check("duty 61 % fails", zc.judge("buffer", {**buffer, "duty_pct": 61})[0] == "fails")
check("pushing -250 fs/mV misses", zc.judge("buffer", {**buffer, "push_fs_per_mv": -250})[0] == "misses")
verdict, failed = zc.judge("buffer", {**buffer, "delay_ps": 254})
check("delay 254 ps misses as open", verdict == "misses" and "review_phase_buffer_budget" in failed[0],
      f"{verdict} {failed}")

# Fine stage: a release past the reference period is a missed release
fine = {"fine_release_ns": 1.864, "fine_g_delay_min_ns": 0.2}
check("fine stage passes", zc.judge("fine", fine)[0] == "pass")
check("fine stage late release fails", zc.judge("fine", {**fine, "fine_release_ns": 7.9})[0] == "fails")

# Thermometer counts over rising intervals, the same counts reversed, and a count that stalls below the top
rising = zc.count_rises([0, 1, 3, 5, 8, 10, 12, 14, 16, 16])
check("rising counts", rising == {"tdc_count_falls": 0, "tdc_count_stalls": 0, "tdc_count_first": 0,
                                  "tdc_count_last": 16}, f"{rising}")
falling = zc.count_rises([16, 16, 14, 12, 10, 8, 5, 3, 1, 0])
check("reversed counts", falling["tdc_count_falls"] == 8 and falling["tdc_count_first"] == 16, f"{falling}")
stalled = zc.count_rises([0, 1, 3, 3, 5, 6, 8, 9, 11, 12])
check("stalled count", stalled["tdc_count_stalls"] == 1 and stalled["tdc_count_falls"] == 0, f"{stalled}")
tdc = {"tdc_conversions": 10, **rising}
check("TDC converting passes", zc.judge("tdc", tdc)[0] == "pass")
check("reversed TDC fails", zc.judge("tdc", {"tdc_conversions": 10, **falling})[0] == "fails")
check("stalled TDC fails", zc.judge("tdc", {"tdc_conversions": 10, **stalled})[0] == "fails")
check("short TDC run fails", zc.judge("tdc", {**tdc, "tdc_conversions": 6})[0] == "fails")
fails("no counts", lambda: zc.count_rises([]), zb.BenchError)
fails("unknown block", lambda: zc.judge("mixer", {}), KeyError)

# Every crossing names a kit corner of each kind
for name, settings in zc.CROSSINGS.items():
    check(f"{name} settings", settings["process"] in ("ss", "ff") and settings["passives"] in ("wcs", "bcs")
          and 1.14 <= settings["vdd"] <= 1.26 and -40 <= settings["temp"] <= 125, f"{settings}")

# Header of a crossing: MOS and diodes from the process, resistors and capacitors from the passives
header = zc.zqspice.header_text("ss", temp=-40, vdd=1.14, process="ff", passives="bcs")
for line in ("mos_ff", "dio_ff", "res_bcs", "cap_bcs", ".temp -40", "vdd=1.14"):
    check(f"header holds {line}", line in header)
check("header drops the corner's own", "mos_ss" not in header and "wcs" not in header)
plain = zc.zqspice.header_text("ss")
check("plain ss header", "mos_ss" in plain and "res_wcs" in plain and ".temp 125" in plain)

finish()
