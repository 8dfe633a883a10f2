#!/usr/bin/env python3
# Flow report reader against known reports
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import zqflow  # noqa: E402

import known  # noqa: E402
from known import check, finish  # noqa: E402


def fails(name, action):
    known.fails(name, action, zqflow.FlowError)


def path_block(group, slack, corner=None):
    verdict = "VIOLATED" if slack < 0 else "MET"
    corner_line = f"Corner: {corner}\n" if corner else ""
    return f"""Startpoint: decode/phase_reg[3] (rising edge-triggered flip-flop clocked by ref)
Endpoint: filter/word_reg[7] (rising edge-triggered flip-flop clocked by ref)
Path Group: {group}
Path Type: max
{corner_line}
  Delay    Time   Description
---------------------------------------------------------
  0.000    0.000   clock ref (rise edge)
  4.812    4.812   data arrival time
---------------------------------------------------------
          {slack:7.3f}   slack ({verdict})

"""


def report(slacks, design="cells 5234\ncell_area_um2 81234.5\ndie_area_um2 250000.0\n"):
    """A report in the form that flow/slack.tcl writes, two path groups a section."""
    text = ""
    for check_name in zqflow.CHECKS:
        for corner in zqflow.CORNERS:
            text += f"== {check_name} {corner}\n"
            worst = slacks[(check_name, corner)]
            text += path_block("ref", worst + 0.5, corner) + path_block("tap4", worst, corner)
    return text + "== design\n" + design


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


SLACKS = {("setup", "slow"): 0.412, ("setup", "fast"): 2.105,
          ("hold", "slow"): 0.231, ("hold", "fast"): 0.074}

with tempfile.TemporaryDirectory() as folder:
    # Known report
    print("slack report", flush=True)
    figures = zqflow.read_slack(write(folder, "known.rpt", report(SLACKS)))
    check("setup is the slow corner's worst group", figures["setup_slack_ns"] == 0.412, str(figures))
    check("hold is the fast corner's worst group", figures["hold_slack_ns"] == 0.074)
    check("each corner kept", figures["setup_slack_fast_ns"] == 2.105 and figures["hold_slack_slow_ns"] == 0.231)
    check("design size", figures["cells"] == 5234 and figures["cell_area_um2"] == 81234.5)

    # Report that OpenROAD wrote for two kit flops and an inverter on a 0.3 ns clock, with a design section
    # added by hand
    opensta = (Path(__file__).resolve().parents[2] / "tests/cases/flow_slack.rpt").read_text()
    figures = zqflow.read_slack(write(folder, "opensta.rpt", opensta))
    check("OpenSTA report read", figures["setup_slack_slow_ns"] == -0.181 and figures["hold_slack_slow_ns"] == 0.147
          and figures["setup_slack_fast_ns"] == 0.098 and figures["hold_slack_fast_ns"] == 0.121, str(figures))
    check("OpenSTA report worst corners", figures["setup_slack_ns"] == -0.181 and figures["hold_slack_ns"] == 0.121)

    # Unequal corners in both orders
    print("worst corner in both orders", flush=True)
    swapped = {(c, "slow" if k == "fast" else "fast"): v for (c, k), v in SLACKS.items()}
    figures = zqflow.read_slack(write(folder, "swapped.rpt", report(swapped)))
    check("setup worst at fast", figures["setup_slack_ns"] == 0.412 and figures["setup_slack_fast_ns"] == 0.412)
    check("hold worst at slow", figures["hold_slack_ns"] == 0.074 and figures["hold_slack_slow_ns"] == 0.074)
    negative = dict(SLACKS)
    negative[("setup", "fast")] = -0.250
    negative[("hold", "slow")] = -0.031
    figures = zqflow.read_slack(write(folder, "negative.rpt", report(negative)))
    check("negative setup kept with its sign", figures["setup_slack_ns"] == -0.250, str(figures))
    check("negative hold kept with its sign", figures["hold_slack_ns"] == -0.031)

    # Missing and garbled reports
    print("missing and garbled reports", flush=True)
    fails("missing report fails", lambda: zqflow.read_slack(Path(folder) / "none.rpt"))
    fails("empty report fails", lambda: zqflow.read_slack(write(folder, "empty.rpt", "")))
    text = report(SLACKS)
    cut = text.split("== hold fast")[0]
    fails("missing section fails", lambda: zqflow.read_slack(write(folder, "cut.rpt", cut)))
    nopath = text.replace(path_block("ref", 0.574, "fast") + path_block("tap4", 0.074, "fast"), "No paths found.\n")
    check("fixture has the fast hold section", nopath != text)
    fails("section without paths fails", lambda: zqflow.read_slack(write(folder, "nopath.rpt", nopath)))
    wrong = text.replace("0.412   slack (MET)", "0.412   slack (VIOLATED)")
    check("fixture has the slow setup path", wrong != text)
    fails("slack against its verdict fails", lambda: zqflow.read_slack(write(folder, "wrong.rpt", wrong)))
    rounded = text.replace("0.412   slack (MET)", "-0.000   slack (VIOLATED)")
    figures = zqflow.read_slack(write(folder, "rounded.rpt", rounded))
    check("violated slack printed as zero stays negative", figures["setup_slack_ns"] == -0.001, str(figures))
    crossed = text.replace("== setup slow\n" + path_block("ref", 0.912, "slow"),
                           "== setup slow\n" + path_block("ref", 0.912, "fast"))
    check("fixture has the slow setup group", crossed != text)
    fails("path of the other corner fails", lambda: zqflow.read_slack(write(folder, "crossed.rpt", crossed)))
    twice = text + "== setup slow\n" + path_block("ref", 1.0)
    fails("repeated section fails", lambda: zqflow.read_slack(write(folder, "twice.rpt", twice)))
    fails("missing cell count fails",
          lambda: zqflow.read_slack(write(folder, "nocells.rpt", report(SLACKS, "cell_area_um2 1.0\ndie_area_um2 2.0\n"))))
    fails("garbled design line fails",
          lambda: zqflow.read_slack(write(folder, "garbled.rpt", report(SLACKS, "cells many\n"))))

    # Router report against its log
    print("router report", flush=True)
    drc = "".join(f"violation type: Short\n\tsrcs: net{n} net{n + 1}\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
                  for n in range(3))
    log = "[INFO DRT-0199]   Number of violations = 41.\n[INFO DRT-0199]   Number of violations = 3.\n"
    count = zqflow.read_violations(write(folder, "drc.rpt", drc), write(folder, "route.log", log))
    check("three violations", count == 3, str(count))
    clean = zqflow.read_violations(write(folder, "clean.rpt", ""),
                                   write(folder, "clean.log", log.replace("= 3.", "= 0.")))
    check("clean route", clean == 0, str(clean))
    fails("missing router report fails",
          lambda: zqflow.read_violations(Path(folder) / "none.rpt", Path(folder) / "route.log"))
    fails("missing router log fails",
          lambda: zqflow.read_violations(Path(folder) / "drc.rpt", Path(folder) / "none.log"))
    fails("log without a count fails",
          lambda: zqflow.read_violations(Path(folder) / "drc.rpt", write(folder, "bare.log", "routing\n")))
    fails("report against its log fails",
          lambda: zqflow.read_violations(Path(folder) / "clean.rpt", Path(folder) / "route.log"))

finish()
