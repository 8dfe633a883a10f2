#!/usr/bin/env python3
# zarquad TDC ramp bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import zqbench as zb  # noqa: E402


def run():
    corner = zb.corner_from_arguments("The TDC ramp at one corner")
    with zb.Bench("tdc", corner, slots=1) as bench:
        folder = zb.run_folder(corner, "tdc_transfer")
        figures = bench.script(["bash", "benches/tdc_transfer.sh", "--corner", corner, "--out", folder],
                               "tdc_transfer.sh", rank=zb.RANK_LONG)

    # the script's own cpu_s is the ramp deck's, which the bench's total includes
    required = ["tdc_inband_ps", "tdc_resolution_mhz", "tdc_inband_bins", "tdc_settle_margin_ps", "tdc_lsb_ps",
                "tdc_offset_ps", "tdc_power_mw", "tdc_conversions", "cpu_s"]
    missing = [name for name in required if name not in figures]
    if missing:
        raise zb.BenchError(f"tdc_transfer.sh printed no {', '.join(missing)}, see {folder}")
    figures["tdc_ramp_cpu_s"] = figures.pop("cpu_s")
    bench.figures.update(figures)
    bench.report()


if __name__ == "__main__":
    zb.main("tdc", run)
