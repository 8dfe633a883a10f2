#!/usr/bin/env python3
# zarquad TDC ramp bench
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import zqbench as zb  # noqa: E402
import zqspice  # noqa: E402

FINE_DECK = zb.ROOT / "benches/zq_tdc_fine.sp"
FINE_SCHEMATIC = zb.ROOT / "analog/zq_tdc_fine.spice"
FINE_FIGURES = ["fine_release_ns", "fine_g_delay_min_ns", "fine_g_delay_max_ns"]


def fine_stage(bench, corner, netlist, name):
    """The fine stage's own deck on one netlist; its release and select delay."""
    folder = zb.run_folder(corner, name)
    with bench.slot(zb.RANK_OTHER, name):
        ok, figures, _ = zqspice.run(FINE_DECK, corner, folder, {}, netlist=netlist)
    if not ok:
        raise zb.BenchError(f"{name}: ngspice failed, see {folder / 'ngspice.log'}")
    missing = [name for name in FINE_FIGURES if name not in figures]
    if missing:
        raise zb.BenchError(f"{name}: no figure {', '.join(missing)}, see {folder / 'ngspice.log'}")
    return figures


def run():
    corner = zb.corner_from_arguments("The TDC ramp at one corner")
    with zb.Bench("tdc", corner, slots=2) as bench:
        # Run the ramp niced, so that the loop's settling chain keeps its core once it has started.
        folder = zb.run_folder(corner, "tdc_transfer")
        ramp = bench.submit(bench.script, ["nice", "-n", str(zb.SIDE_NICENESS), "bash", "benches/tdc_transfer.sh",
                                           "--corner", corner, "--out", folder], "tdc_transfer.sh",
                            rank=zb.RANK_LONG)

        # Release of the stage that the ramp runs, then of its schematic, beside the ramp. After it, they were
        # among the last runs of the clean-clone CI run of 240c805. Outside signoff both are the schematic.
        if not os.environ.get("SIGNOFF_NETLIST"):
            zb.log("tdc: no SIGNOFF_NETLIST, so the release is the schematic's twice")
        drawn = fine_stage(bench, corner, None, "tdc_fine_release")
        schematic = fine_stage(bench, corner, FINE_SCHEMATIC, "tdc_fine_release_schematic")
        figures = bench.wait([ramp])[0]

        # the script's own cpu_s is the ramp deck's, which the bench's total includes
        required = ["tdc_inband_ps", "tdc_resolution_mhz", "tdc_inband_bins", "tdc_settle_margin_ps", "tdc_lsb_ps",
                    "tdc_offset_ps", "tdc_power_mw", "tdc_conversions", "cpu_s", "tdc_settle_margin_codes_ps",
                    "tdc_latch_hold_ps", "tdc_longest_equal_run"]
        missing = [name for name in required if name not in figures]
        if missing:
            raise zb.BenchError(f"tdc_transfer.sh printed no {', '.join(missing)}, see {folder}")
        figures["tdc_ramp_cpu_s"] = figures.pop("cpu_s")
        bench.figures.update(figures)

        bench.figures["tdc_release_ns"] = drawn["fine_release_ns"]
        bench.figures["tdc_release_schematic_ns"] = schematic["fine_release_ns"]
        bench.figures["tdc_g_delay_min_ns"] = drawn["fine_g_delay_min_ns"]
        bench.figures["tdc_g_delay_max_ns"] = drawn["fine_g_delay_max_ns"]
        bench.report()


if __name__ == "__main__":
    zb.main("tdc", run)
