#!/usr/bin/env python3
# zarquad logic flow bench
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import zqflow  # noqa: E402

WORK = ROOT / "build/flow"
RUN = WORK / "results/ihp-sg13g2/zq_top/base"
REPORTS = WORK / "reports/ihp-sg13g2/zq_top/base"
LOGS = WORK / "logs/ihp-sg13g2/zq_top/base"
CORES = "2"


def log(message):
    print(f"# {message}", file=sys.stderr, flush=True)


def main():
    started = time.monotonic()
    start = time.process_time()

    # Run the flow through routing and the timing script
    log(f"flow: running flow/run.sh in {WORK}")
    environment = dict(os.environ, FLOW_WORK=str(WORK), NUM_CORES=CORES)
    WORK.parent.mkdir(parents=True, exist_ok=True)
    with open(WORK.parent / "flow.log", "w") as sink:
        proc = subprocess.run(["bash", str(ROOT / "flow/run.sh")], env=environment, stdout=sink,
                              stderr=subprocess.STDOUT)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    if proc.returncode != 0:
        raise zqflow.FlowError(f"flow/run.sh exited with {proc.returncode}, see build/flow.log")
    log(f"flow: finished after {time.monotonic() - started:.0f} s")

    # Read the reports
    figures = zqflow.read_slack(REPORTS / "zq_slack.rpt")
    violations = zqflow.read_violations(REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.log")

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {violations}")
    for corner in zqflow.CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.3f}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.0f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except zqflow.FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
