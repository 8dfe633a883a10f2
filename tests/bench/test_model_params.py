#!/usr/bin/env python3
# Known answers for the model bench's band choice and parameter file
import math
import sys
import types
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import model  # noqa: E402
import zqbench as zb  # noqa: E402

failures = 0


def check(ok, name, detail=""):
    global failures
    print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + detail}")
    failures += 0 if ok else 1


def fails(name, function, *args):
    try:
        function(*args)
        check(False, name, "no error")
    except zb.BenchError as error:
        check(True, name)
        return str(error)


def band(f0, f64):
    return {"dco_f_ghz": f0, "dco_f2_ghz": f64}


# Check the line through the end bands and the band nearest 5.0 GHz
print("test_model_params: band line")
mid, step = zb.band_line(band(4.60, 4.66), band(5.33, 5.39))
check(abs(mid - 4.63) < 1e-12 and abs(step - 0.73 / 31) < 1e-12, "line", f"{mid} {step}")
check(zb.nearest_band(mid, step) == 16, "nearest_16", str(zb.nearest_band(mid, step)))
check(zb.nearest_band(4.652, 0.0231) == 15, "nearest_15", str(zb.nearest_band(4.652, 0.0231)))
check(zb.nearest_band(5.2, 0.02) == 0, "nearest_clamped_low", str(zb.nearest_band(5.2, 0.02)))
check(zb.nearest_band(4.0, 0.02) == 31, "nearest_clamped_high", str(zb.nearest_band(4.0, 0.02)))
fails("falling_line_fails", zb.nearest_band, 5.4, -0.02)

# Check the pushing in both orders of the supply runs
print("test_model_params: pushing")
check(abs(zb.pushing(5.0, 5.0009) - 15.0) < 1e-6, "pushing_rising", str(zb.pushing(5.0, 5.0009)))
check(abs(zb.pushing(5.0009, 5.0) - 15.0) < 1e-6, "pushing_falling", str(zb.pushing(5.0009, 5.0)))

# Check the delay pushing from the two supply runs, with its sign in both orders
print("test_model_params: supply runs")
check(abs(model.delay_pushing(55.8, 51.0) + 80.0) < 1e-9, "delay_pushing_falling", str(model.delay_pushing(55.8, 51.0)))
check(abs(model.delay_pushing(51.0, 55.8) - 80.0) < 1e-9, "delay_pushing_rising", str(model.delay_pushing(51.0, 55.8)))
fails("delay_pushing_nan_fails", model.delay_pushing, math.nan, 51.0)
fails("delay_pushing_text_fails", model.delay_pushing, 55.8, "51.0")
fails("delay_pushing_zero_fails", model.delay_pushing, 0.0, 51.0)

# Check the TDC interval at the lock point: 86 + 2 x 72 - 90 ps, then its pushing from a faster line
flash = {"flash_start_path_ps": 86.0, "flash_tap_ps": 72.0, "flash_stop_path_ps": 90.0}
check(abs(model.lock_interval_ps(flash, 2.0) - 140.0) < 1e-9, "lock_interval", str(model.lock_interval_ps(flash, 2.0)))
faster = {"flash_start_path_ps": 85.4, "flash_tap_ps": 69.0, "flash_stop_path_ps": 89.4}
pushing = model.interval_pushing(flash, faster, 2.0)
check(abs(pushing + 100.0) < 1e-9, "interval_pushing", str(pushing))
check(abs(model.interval_pushing(faster, flash, 2.0) - 100.0) < 1e-9, "interval_pushing_swapped", "")
stop_only = dict(flash, flash_stop_path_ps=87.0)
check(abs(model.interval_pushing(flash, stop_only, 2.0) - 50.0) < 1e-9, "interval_pushing_stop_sign",
      str(model.interval_pushing(flash, stop_only, 2.0)))
fails("lock_interval_missing_fails", model.lock_interval_ps, {"flash_tap_ps": 72.0}, 2.0)
fails("lock_interval_tap_fails", model.lock_interval_ps, dict(flash, flash_tap_ps=7.2), 2.0)
fails("lock_interval_garbled_fails", model.lock_interval_ps, dict(flash, flash_stop_path_ps="90"), 2.0)

# Check the retimed edge jitter: 1 pA/rtHz over 50 ps at 100 uA is 50 fs
print("test_model_params: retime jitter")
jitter = model.retime_jitter_fs(1.0, 100.0, 50.0)
check(abs(jitter - 1e15 * math.sqrt(1e-24 * 50e-12 / 2) / 100e-6) < 1e-9, "retime_jitter", str(jitter))
check(abs(model.retime_jitter_fs(2.0, 100.0, 50.0) / jitter - 2) < 1e-12, "retime_jitter_scales", "")
fails("retime_jitter_zero_current_fails", model.retime_jitter_fs, 1.0, 0.0, 50.0)

# Check the parameter file: order, source comment, and a value the model reads back
print("test_model_params: parameter file")
params = {"tdc_extra_ps": (1.5, "benches/zq_tdc.sp through zqtdcmodel.py"),
          "dco_fmin_ghz": (4.6264, "benches/zq_dco.sp (bands 0 and 31)")}
lines = model.parameter_text("tt", params).splitlines()
check(lines[1] == "dco_fmin_ghz = 4.6264  # benches/zq_dco.sp (bands 0 and 31)", "file_first_line", lines[1])
check(lines[2].startswith("tdc_extra_ps = 1.5  # "), "file_extra_last", lines[2])
fails("file_nan_fails", model.parameter_text, "tt", {"flash_tap_ps": (math.nan, "x")})

# Check that a parameter from two sources, a non-finite one and a missing one fail
print("test_model_params: parameter checks")
bench = types.SimpleNamespace(corner="tt", figures={})
made = model.Model(bench)
made.put("flash_tap_ps", 72.0, "benches/zq_tdc_flash.sp")
fails("duplicate_fails", made.put, "flash_tap_ps", 71.0, "elsewhere")
fails("infinite_fails", made.put, "tdc_noise_ps", math.inf, "benches/zq_tdc_noise.sp")
error = fails("missing_fails", made.write, Path("/nonexistent"))
check(error is not None and "dco_fmin_ghz" in error and "flash_tap_ps" not in error, "missing_names", str(error))

# Check what a measurement module may return
print("test_model_params: module figures")


class Runner:
    decks = ["benches/zq_tdc.sp"]


fake = types.SimpleNamespace(__name__="zqtdcmodel", __file__="scripts/zqtdcmodel.py")
made = model.Model(bench)
made.module(fake, lambda deck: {"tdc_offset_ps": 118.0, "tdc_span_ps": 300.0}, Runner(), prefix="tdc_",
            required=["tdc_offset_ps"])
check(made.params["tdc_offset_ps"] == (118.0, "benches/zq_tdc.sp through zqtdcmodel.py"), "module_source",
      str(made.params))
fails("module_prefix_fails", made.module, fake, lambda deck: {"offset_ps": 1.0}, Runner(), "tdc_", ())
fails("module_missing_fails", model.Model(bench).module, fake, lambda deck: {"tdc_span_ps": 1.0}, Runner(), "tdc_",
      ["tdc_offset_ps"])
fails("module_not_dict_fails", model.Model(bench).module, fake, lambda deck: 118.0, Runner(), "tdc_", ())
Runner.decks = []
fails("module_without_deck_fails", model.Model(bench).module, fake, lambda deck: {"tdc_offset_ps": 1.0}, Runner(),
      "tdc_", ())

# Check a script's output: figures pass, a garbled line fails
print("test_model_params: script output")
figures = zb.parse_figures("# comment\nrj_ps = 0.56\n\nlock_us = 1.58e+01\n", "rows")
check(figures == {"rj_ps": 0.56, "lock_us": 15.8}, "parse", str(figures))
fails("parse_garbled_fails", zb.parse_figures, "rj_ps = 0.56\nlock_us = soon\n", "rows")

print(f"test_model_params: {failures} failed")
sys.exit(1 if failures else 0)
