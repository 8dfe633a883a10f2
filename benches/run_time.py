#!/usr/bin/env python3
# Run time of a deck bench
import os
import re
import sys
from pathlib import Path

PATTERNS = {"cpu_s": r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)",
            "wall_s": r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)"}


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        print(f"run_time: no {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    for name, pattern in PATTERNS.items():
        m = re.search(pattern, text, re.M)
        if not m:
            print(f"run_time: {log} gives no {name}", file=sys.stderr)
            return 1
        print(f"{name} = {float(m.group(1)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
