#!/usr/bin/env python3
# Datasheet readers against known answers
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from known import check, close, fails, finish  # noqa: E402

import datasheet as ds  # noqa: E402
import plots  # noqa: E402

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, lowest band | at most 4.9 | 4.8261 | GHz | ff | 4.4113 | 4.8261 | met on the schematic |
| reference spur from the TDC and DCO benches | at most -45 |  | dBc |  |  |  | not measured (stretch) |
"""

VALUES = """\
row,where,value,unit,netlist
dco_low,tt,4.62626,GHz,schematic
dco_low,ss,4.4113,GHz,schematic
quadrature,"tt, 3sigma of 30 samples",12.17,deg,schematic
quadrature,"tt, 3sigma of 30 samples",-1.13,deg,schematic
"""

# Table rows by their header
print("table.md", flush=True)
rows = ds.parse_table(TABLE)
check("two rows read", len(rows) == 2, str(len(rows)))
check("worst and where kept", rows[0]["Worst"] == "4.8261" and rows[0]["Where"] == "ff")
check("empty worst kept empty", rows[1]["Worst"] == "" and rows[1]["Status"] == "not measured (stretch)")
fails("missing column fails", lambda: ds.parse_table(TABLE.replace("| Unit ", "", 1)), ds.DatasheetError)
fails("short line fails", lambda: ds.parse_table(TABLE + "| x | at most 1 | 2 |\n"), ds.DatasheetError)
fails("garbled worst fails", lambda: ds.parse_table(TABLE.replace("4.8261 | GHz", "4.8x61 | GHz")),
      ds.DatasheetError)
fails("line outside the table fails", lambda: ds.parse_table(TABLE + "stray text\n"), ds.DatasheetError)
fails("header alone fails", lambda: ds.parse_table("\n".join(TABLE.splitlines()[:2])), ds.DatasheetError)
fails("empty table fails", lambda: ds.parse_table(""), ds.DatasheetError)

# Values with quoted where
print("values.csv", flush=True)
values = ds.parse_values(VALUES)
check("four values read", len(values) == 4)
check("value is a number", values[1]["value"] == 4.4113 and values[1]["where"] == "ss")
check("quoted where kept whole", values[2]["where"] == "tt, 3sigma of 30 samples")
fails("missing column fails", lambda: ds.parse_values(VALUES.replace(",netlist", "", 1)), ds.DatasheetError)
fails("short line fails", lambda: ds.parse_values(VALUES + "dco_low,ff,4.8\n"), ds.DatasheetError)
fails("garbled value fails", lambda: ds.parse_values(VALUES.replace("4.4113", "4.4.113")), ds.DatasheetError)
fails("nan value fails", lambda: ds.parse_values(VALUES.replace("4.4113", "nan")), ds.DatasheetError)
fails("empty file fails", lambda: ds.parse_values(""), ds.DatasheetError)

check("sampled range in its corner", ds.spread(values, "tt") == "-1.13 to 12.17 (3sigma of 30 samples)",
      ds.spread(values, "tt"))
check("no sampled range elsewhere", ds.spread(values, "ss") == "")

# Printed figures, the last of a name
print("printed figures", flush=True)
figures = ds.parse_figures("# blocks tt: running\nrj_ps = 0.6\nlocked = 1\nrj_ps = 0.7\nnote = text\n")
check("figures read", figures == {"rj_ps": 0.7, "locked": 1.0}, str(figures))

check("numbers as printed", [ds.number_text(v) for v in (4.62626, 3.0, -0.0815, None, float("nan"))]
      == ["4.626", "3", "-0.0815", "none", "nan"])

# Status and source words
print("status and source", flush=True)
check("met", ds.status_word("met on the schematic") == "met")
check("missed", ds.status_word("missed on the schematic") == "missed")
check("stretch kept", ds.status_word("met on the schematic (stretch)") == "met (stretch)")
check("not measured", ds.status_word("not measured") == "not measured")
fails("unknown status fails", lambda: ds.status_word("passed"), ds.DatasheetError)
check("blocks TDC power is extracted", ds.source_of("blocks", "tdc_power_mw").startswith("extracted layout"))
check("blocks DCO is schematic", ds.source_of("blocks", "dco_fmin_ghz") == "schematic")
check("model row is model", ds.source_of("model", "rj_ps").startswith("model"))
check("drawn stage is extracted", ds.source_of("fine", "jitter_ps") == "extracted layout")
fails("unknown bench fails", lambda: ds.source_of("lanes", "eye_ps"), ds.DatasheetError)
check("every listed figure has a source", all(ds.source_of(b, n) for b, n, _ in ds.FIGURES + ds.FINE_FIGURES))

# Missing run folders
print("missing inputs", flush=True)
with tempfile.TemporaryDirectory() as folder:
    empty = Path(folder)
    fails("run without report.json fails", lambda: ds.run_commit(empty / "zarquad"), ds.DatasheetError)
    fails("generate on an empty folder fails", lambda: ds.generate(empty), ds.DatasheetError)

# A run inside a checkout, its commit checked against the input hashes
print("run commit and rows", flush=True)
LIMITS = """[[spec]]
name = "dco_low"
figure = "blocks.dco_fmin_ghz"
max = 4.90
about = "DCO lowest frequency, lowest band"

[[spec]]
name = "reference_spur"
figure = "model.ref_spur_dbc"
max = -45
stretch = true
about = "reference spur from the TDC and DCO benches"
"""
GIT_IDENTITY = {"GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@localhost",
                "GIT_COMMITTER_NAME": "test", "GIT_COMMITTER_EMAIL": "test@localhost"}


def make_checkout(base):
    import hashlib
    import os
    import subprocess

    environment = {**os.environ, **GIT_IDENTITY}
    (base / "signoff").mkdir()
    (base / "signoff/zarquad.limits.toml").write_text(LIMITS)
    (base / "cell.spice").write_text("* cell\n")
    for command in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "fixture"]):
        subprocess.run(["git", "-C", str(base), *command], check=True, env=environment)
    run = base / "build/signoff/zarquad"
    (run / "spec/blocks/tt").mkdir(parents=True)
    digest = hashlib.sha256(b"* cell\n").hexdigest()
    (run / "report.json").write_text('{"verdict": "OPEN", "inputs": {"cell.spice": "%s", "build/x.gds": "0"}}' % digest)
    (run / "spec/table.md").write_text(TABLE)
    (run / "spec/values.csv").write_text(VALUES)
    (run / "spec/blocks/tt/command.log").write_text("dco_c0_f0_ghz = 4.62626\n")
    return run


with tempfile.TemporaryDirectory() as folder:
    run = make_checkout(Path(folder))
    commit, checkout, checked, verdict = ds.run_commit(run)
    check("commit of the checkout", len(commit) == 40 and checked == 1 and verdict == "OPEN",
          f"{commit[:7]}, {checked} checked")
    models = ds.Configuration(run, "zarquad", checkout, commit)
    spec_rows = models.spec_rows()
    check("corner values in their columns", spec_rows[0][1:4] == ["4.626", "4.411", ""], str(spec_rows[0][1:4]))
    check("worst with its corner", spec_rows[0][5] == "4.8261 at ff" and spec_rows[0][6] == "met")
    check("unmeasured row printed", spec_rows[1][5] == "none" and spec_rows[1][6] == "not measured (stretch)")
    check("stretch limit marked", spec_rows[1][4] == "at most -45, stretch")
    check("printed figure read", models.figures("blocks", "tt")["dco_c0_f0_ghz"] == 4.62626)
    fails("missing bench log fails", lambda: models.figures("blocks", "ss"), ds.DatasheetError)

    # an unmeasured row with values and a judged row without any
    models.values.append({"row": "reference_spur", "where": "tt", "value": -50.0, "unit": "dBc", "netlist": ""})
    fails("values on an unmeasured row fail", models.spec_rows, ds.DatasheetError)
    models.values = [v for v in models.values if v["row"] != "dco_low" and v["row"] != "reference_spur"]
    fails("judged row without values fails", models.spec_rows, ds.DatasheetError)
    models.values = ds.parse_values(VALUES)
    models.table.append(dict(models.table[0], Row="a row not in the limits"))
    fails("row outside the limits fails", models.spec_rows, ds.DatasheetError)

    # a changed input is not a run of the commit
    (run / "report.json").write_text('{"inputs": {"cell.spice": "%s"}}' % ("0" * 64))
    fails("changed input fails", lambda: ds.run_commit(run), ds.DatasheetError)
    (run / "report.json").write_text('{"inputs": {"build/x.gds": "0"}}')
    fails("no source input fails", lambda: ds.run_commit(run), ds.DatasheetError)
    (run / "report.json").write_text('{"inputs": ')
    fails("garbled report fails", lambda: ds.run_commit(run), ds.DatasheetError)

# Phase noise bands: -100 dBc/Hz over 1 MHz at 2.5 GHz is 0.9003 ps
print("spectrum", flush=True)
SPECTRUM = ("# phase noise\nlow_hz high_hz " + " ".join(plots.SOURCES) + "\n"
            "1e6 2e6 -100 -110 nan -120 -130 -140\n")
bands = plots.read_spectrum_text(SPECTRUM)
expected = math.sqrt(2e-10 * 1e6) / (2 * math.pi * 2.5e9) * 1e12
check("known band integrates", close(plots.band_jitter_ps(bands, 0, 2.5e9), expected, 1e-6),
      f"{plots.band_jitter_ps(bands, 0, 2.5e9):.4f} against {expected:.4f} ps")
check("10 dB lower is a third", close(plots.band_jitter_ps(bands, 1, 2.5e9), expected / math.sqrt(10), 1e-6))
check("nan band adds nothing", plots.band_jitter_ps(bands, 2, 2.5e9) == 0)
fails("wrong header fails", lambda: plots.read_spectrum_text(SPECTRUM.replace("dco", "vco")), ds.DatasheetError)
fails("garbled band fails", lambda: plots.read_spectrum_text(SPECTRUM.replace("-120", "-12o")), ds.DatasheetError)
fails("short band fails", lambda: plots.read_spectrum_text(SPECTRUM.replace(" -140", "")), ds.DatasheetError)

# DCO band runs in both orders of folder name
print("band runs", flush=True)
with tempfile.TemporaryDirectory() as folder:
    blocks = Path(folder)
    for band, low, high in [(31, 5.33, 5.41), (4, 4.70, 4.75)]:
        run = blocks / f"dco_band{band}"
        run.mkdir()
        (run / "deck.sp").write_text(f".param coarse={band}\n.param fineon=0\n.param fineon2=64\n")
        (run / "ngspice.log").write_text(f"dco_f_ghz = {low}\ndco_f2_ghz = {high}\n")
    found = plots.band_runs(blocks)
    check("bands by their deck's code", sorted(found) == [4, 31], str(sorted(found)))
    check("fine codes and frequencies in order", found[4] == ((0, 64), (4.70, 4.75)), str(found[4]))
    (blocks / "dco_band4" / "ngspice.log").write_text("dco_f_ghz = 4.70\n")
    fails("missing second frequency fails", lambda: plots.band_runs(blocks), ds.DatasheetError)
    (blocks / "dco_band4" / "ngspice.log").unlink()
    fails("missing log fails", lambda: plots.band_runs(blocks), ds.DatasheetError)
    fails("no band runs fails", lambda: plots.band_runs(blocks / "none"), ds.DatasheetError)

finish()
