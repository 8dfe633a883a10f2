#!/usr/bin/env python3
# Run time figures of a deck bench against known answers
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from known import check, finish  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[2] / "benches/run_time.py"


def run(log_text):
    with tempfile.TemporaryDirectory() as folder:
        if log_text is not None:
            (Path(folder) / "run.log").write_text(log_text)
        proc = subprocess.run([sys.executable, str(SCRIPT)], env=dict(os.environ, SIGNOFF_DIR=folder),
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        return proc.returncode, proc.stdout


# both times from an ngspice rusage tail, CPU and wall kept apart
code, out = run("qerr_deg = 1.5\nTotal elapsed time (seconds) = 62.104 \nTotal analysis time (seconds) = 61.5\n")
check("both times read", code == 0 and "cpu_s = 61.5\n" in out and "wall_s = 62.104\n" in out, out)

# a log without one of them, or no log, must fail
code, out = run("Total analysis time (seconds) = 61.5\n")
check("no elapsed time fails", code != 0, out)
code, out = run("Total elapsed time (seconds) = 62.1\n")
check("no analysis time fails", code != 0, out)
code, out = run(None)
check("no log fails", code != 0, out)

finish()
