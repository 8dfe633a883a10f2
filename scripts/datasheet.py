#!/usr/bin/env python3
# Datasheet from a sign-off run
import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# Source of a figure, by bench and the start of its name, first match wins. The fine stage is extracted in
# every bench of the models configuration, the other blocks are schematics with estimated wire loads.
SOURCES = [
    ("blocks", "tdc_", "extracted layout (fine stage), schematic (flash, PFD)"),
    ("blocks", "analog_power", "schematic, extracted layout (fine stage)"),
    ("blocks", "logic_", "synthesised logic on kit cells, OpenSTA"),
    ("blocks", "power_mw", "schematic, extracted layout (fine stage), synthesised logic"),
    ("blocks", "", "schematic"),
    ("tdc", "tdc_release_schematic", "schematic"),
    ("tdc", "", "extracted layout (fine stage), schematic (flash, PFD)"),
    ("model", "tdc_", "extracted layout (fine stage), schematic (flash, PFD)"),
    ("model", "", "model fed by the corner's benches"),
    ("loop", "gain_dco", "schematic"),
    ("loop", "gain_", "extracted layout (fine stage), schematic (flash, PFD)"),
    ("loop", "cycles_", "extracted layout (fine stage), schematic (other blocks)"),
    ("loop", "step_", "extracted layout (fine stage), behavioural oscillator, against the model"),
    ("loop", "", "extracted layout (fine stage), behavioural oscillator"),
    ("quadrature", "", "schematic"),
    ("logic", "", "RTL and model"),
    ("flow", "", "routed logic"),
    ("fine", "", "extracted layout"),
]

# Figures behind the rows: bench, printed name, label with unit
FIGURES = [
    ("blocks", "dco_c0_f0_ghz", "DCO band 0, fine 0 (GHz)"),
    ("blocks", "dco_c31_f64_ghz", "DCO band 31, fine 64 (GHz)"),
    ("blocks", "dco_band_step_mhz", "DCO band step near 5.0 GHz (MHz)"),
    ("blocks", "dco_fine_unit_mhz", "DCO fine unit, band nearest 5.0 GHz (MHz)"),
    ("blocks", "dco_power_mw", "DCO power (mW)"),
    ("blocks", "coil_q", "Coil Q"),
    ("blocks", "div2_div_power_mw", "CML divider power (mW)"),
    ("blocks", "div2_buf4_power_mw", "Four buffers with their lanes (mW)"),
    ("blocks", "buffer_delay_ps", "Buffer delay (ps)"),
    ("blocks", "buffer_push_fs_per_mv", "Buffer delay pushing (fs/mV)"),
    ("blocks", "div16_ck2q_ps", "TSPC clock to output (ps)"),
    ("blocks", "retime_ck2q_ps", "Retiming clock to output (ps)"),
    ("blocks", "retime_step_ps", "Retiming second edge minus first (ps)"),
    ("blocks", "flash_tap_ps", "Flash tap (ps)"),
    ("blocks", "flash_reset_start_ps", "Flash reset start after the falling reference edge (ps)"),
    ("blocks", "flash_reset_end_ps", "Flash reset end before the next reference edge (ps)"),
    ("blocks", "tdc_power_mw", "TDC power, 6 conversions near the lock point (mW)"),
    ("blocks", "analog_power_mw", "Analog power at lock (mW)"),
    ("tdc", "tdc_lsb_ps", "TDC LSB of the fitted line (ps)"),
    ("tdc", "tdc_offset_ps", "TDC offset of the fitted line (ps)"),
    ("tdc", "tdc_inl_ps", "TDC INL on 8-word averages (ps)"),
    ("tdc", "tdc_settle_margin_ps", "TDC settle margin, least over the ramp (ps)"),
    ("tdc", "tdc_latch_hold_ps", "Hold at the channel code latches, least (ps)"),
    ("tdc", "tdc_longest_equal_run", "Longest run of equal TDC words"),
    ("tdc", "tdc_release_ns", "Fine stage release (ns)"),
    ("tdc", "tdc_release_schematic_ns", "Fine stage release, its schematic (ns)"),
    ("tdc", "tdc_power_mw", "TDC power over the ramp (mW)"),
    ("model", "loop_gain_fit", "Loop gain fitted to the closed-loop transfer, against the design"),
    ("model", "rj_quantization_ps", "Random jitter, TDC quantization (ps rms)"),
    ("model", "rj_tdc_thermal_ps", "Random jitter, TDC thermal (ps rms)"),
    ("model", "rj_dco_ps", "Random jitter, DCO (ps rms)"),
    ("model", "rj_reference_ps", "Random jitter, reference with an assumed -150 dBc/Hz floor (ps rms)"),
    ("model", "rj_divbuf_ps", "Random jitter, divider and buffer (ps rms)"),
    ("model", "rj_retime_ps", "Random jitter, retiming (ps rms)"),
    ("model", "sj_44mhz_per_v_ps_pp", "Supply-induced jitter with the pushing at 44 MHz/V (ps pp)"),
    ("model", "tone_fref2_dbc", "Tone of the DCO phase at fref/2 (dBc)"),
    ("model", "locked_wander_ps_pp", "Wander over 128 locked cycles (ps pp)"),
    ("model", "locked_tone_dbc", "Largest locked tone (dBc at 2.5 GHz)"),
    ("model", "tdc_line_lsb_ps", "Measured TDC, fitted LSB (ps)"),
    ("model", "tdc_fit_code_match_pct", "Measured TDC, words the fit reproduces (%)"),
    ("loop", "gain_tdc_lsb_ps", "TDC LSB that the gain normalization sets (ps)"),
    ("loop", "gain_dco_unit_mhz", "DCO fine unit that the gain normalization sets (MHz)"),
    ("loop", "settle_shift_cycle", "Settling run, cycle of the gear shift (-1 for none)"),
    ("loop", "settle_worst_avg_ps", "Settling run, worst 16-sample average in the hold (ps)"),
    ("loop", "settle_held", "Settling run, held"),
    ("loop", "locked_wander_ps_pp", "Settling run, wander over the 128-cycle hold (ps pp)"),
    ("loop", "locked_tone_dbc", "Settling run, largest tone over the hold (dBc at 2.5 GHz)"),
    ("loop", "cycles_edges_min", "Whole transistor deck, fewest divided edges in a reference cycle"),
    ("loop", "cycles_correction_units", "Whole transistor deck, mean tuning word change (fine units)"),
    ("logic", "cases", "Logic bench cases"),
    ("logic", "listed_misses", "Logic bench listed misses"),
]

# Figures behind the drawn fine stage's own row
FINE_FIGURES = [
    ("fine", "jitter_cells_ps", "Thermal jitter of one conversion, cells (ps rms)"),
    ("fine", "jitter_drivers_ps", "Thermal jitter of one conversion, arm and en drivers (ps rms)"),
    ("fine", "jitter_precharge_ps", "Thermal jitter of one conversion, precharge kT/C (ps rms)"),
    ("fine", "x_discharge_ps", "Discharge time of an x cell to its trip (ps)"),
    ("fine", "x_cap_pf", "Capacitance of an x cell node, from its bias current and slope (pF)"),
]

DESIGN = """\
zarquad is the receive clock IP of a four-lane 10 Gb/s serial receiver on IHP SG13G2 at 1.2 V. It is an
all-digital PLL that multiplies a 156.25 MHz reference by 32 to a 5.0 GHz LC DCO and hands four quadrature phases
at 2.5 GHz to the lanes' samplers. Its phase detector is a two-step TDC, a flash of inverter taps followed by an
error-feedback noise-shaping fine stage, and its loop filter is a pipelined PI filter in SystemVerilog with an
acquisition and a tracking gear."""


class DatasheetError(Exception):
    pass


def parse_table(text, origin="table.md"):
    """Rows of a sign-off table.md as dictionaries keyed by its header."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{origin}: no table")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{origin}: line {number} is not a table line: {line}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(lines[0], 1)
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{origin}: header {header}, expected {TABLE_COLUMNS}")
    rule = cells(lines[1], 2)
    if len(rule) != len(TABLE_COLUMNS) or not all(re.fullmatch(r":?-+:?", cell) for cell in rule):
        raise DatasheetError(f"{origin}: line 2 is not the header rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line, number)
        if len(fields) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{origin}: line {number} has {len(fields)} cells, expected {len(TABLE_COLUMNS)}")
        row = dict(zip(TABLE_COLUMNS, fields))
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{origin}: line {number} lacks its row or status")
        for key in ("Worst", "Least", "Greatest"):
            if row[key]:
                number_of(row[key], f"{origin}: line {number}, {key}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{origin}: the table has no rows")
    return rows


def parse_values(text, origin="values.csv"):
    """Values of a sign-off values.csv, each with its row, where, value, unit and netlist."""
    reader = csv.reader(io.StringIO(text))
    try:
        header = next(reader)
    except StopIteration:
        raise DatasheetError(f"{origin}: empty") from None
    if header != VALUE_COLUMNS:
        raise DatasheetError(f"{origin}: header {header}, expected {VALUE_COLUMNS}")
    values = []
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{origin}: line {number} has {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        entry = dict(zip(VALUE_COLUMNS, fields))
        if not entry["row"] or not entry["where"]:
            raise DatasheetError(f"{origin}: line {number} lacks its row or where")
        entry["value"] = number_of(entry["value"], f"{origin}: line {number}")
        values.append(entry)
    return values


def parse_figures(text):
    """Figures that a bench printed as name = number, the last of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def number_of(text, origin):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{origin}: {text!r} is not a number") from None
    if value != value:
        raise DatasheetError(f"{origin}: not a number")
    return value


def source_of(bench, name):
    for source_bench, prefix, source in SOURCES:
        if source_bench == bench and name.startswith(prefix):
            return source
    raise DatasheetError(f"no source is known for {bench}.{name}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def git(checkout, *arguments, binary=False):
    result = subprocess.run(["git", "-C", str(checkout), *arguments], capture_output=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {checkout}: {result.stderr.decode().strip()}")
    return result.stdout if binary else result.stdout.decode().strip()


def run_commit(configuration):
    """Commit of a sign-off run: the HEAD of the checkout that holds the run, checked against every input hash
    that the run's report.json records, so a run of changed sources is refused."""
    report_path = configuration / "report.json"
    try:
        report = json.loads(read(report_path))
        inputs = report["inputs"]
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{report_path}: no inputs recorded") from None
    checkout = Path(git(configuration, "rev-parse", "--show-toplevel"))
    commit = git(checkout, "rev-parse", "HEAD")
    checked = 0
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        content = git(checkout, "show", f"{commit}:{path}", binary=True)
        if hashlib.sha256(content).hexdigest() != digest:
            raise DatasheetError(f"{path} in the run differs from commit {commit[:7]}: not a run of that commit")
        checked += 1
    if checked == 0:
        raise DatasheetError(f"{report_path}: no source input to check the commit against")
    return commit, checkout, checked, report.get("verdict", "none")


def load_limits(checkout, commit, name):
    text = git(checkout, "show", f"{commit}:signoff/{name}.limits.toml")
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"signoff/{name}.limits.toml at {commit[:7]}: {error}") from None
    return {spec["about"]: spec for spec in limits.get("spec", [])}


def number_text(value):
    if value is None:
        return "none"
    if math.isfinite(value) and value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def status_word(status):
    for word in ("not measured", "missed", "met"):
        if status.startswith(word):
            return word + (" (stretch)" if "stretch" in status else "")
    raise DatasheetError(f"unknown status {status!r}")


class Configuration:
    def __init__(self, folder, name, checkout, commit):
        self.folder = folder
        self.name = name
        spec = folder / "spec"
        self.table = parse_table(read(spec / "table.md"), str(spec / "table.md"))
        self.values = parse_values(read(spec / "values.csv"), str(spec / "values.csv"))
        self.limits = load_limits(checkout, commit, name)
        self.logs = {}

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            self.logs[key] = parse_figures(read(self.folder / "spec" / bench / corner / "command.log"))
        return self.logs[key]

    def spec_rows(self):
        rows = []
        for row in self.table:
            spec = self.limits.get(row["Row"])
            if spec is None:
                raise DatasheetError(f"{self.name}: row {row['Row']!r} is not in the locked limits")
            bench, figure = spec["figure"].split(".", 1)
            values = [v for v in self.values if v["row"] == spec["name"]]
            by_corner = {v["where"]: v["value"] for v in values if v["where"] in CORNERS}
            status = status_word(row["Status"])
            if status.startswith("not measured") and values:
                raise DatasheetError(f"{self.name}: {spec['name']} has values but is not measured")
            if not status.startswith("not measured") and not values:
                raise DatasheetError(f"{self.name}: {spec['name']} is judged but has no value")
            worst = f"{row['Worst']} at {row['Where']}" if row["Worst"] else "none"
            unit = f" ({row['Unit']})" if row["Unit"] else ""
            cells = [f"{row['Row']}{unit}"]
            cells += [number_text(by_corner[c]) if c in by_corner else spread(values, c) for c in CORNERS]
            cells += [row["Limit"] + (", stretch" if spec.get("stretch") else ""), worst, status,
                      f"{source_of(bench, figure)}, `{bench}`"]
            rows.append(cells)
        return rows


def spread(values, corner):
    """Range of a statistic over samples at a corner, where its place reads "tt, 3sigma of 30 samples"."""
    sampled = [v for v in values if v["where"].startswith(corner + ", ")]
    if not sampled:
        return ""
    numbers = [v["value"] for v in sampled]
    return f"{number_text(min(numbers))} to {number_text(max(numbers))} ({sampled[0]['where'][len(corner) + 2:]})"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def figure_rows(configuration, figures):
    rows = []
    for bench, name, label in figures:
        corners = ["tt"] if bench == "logic" else CORNERS
        values = [number_text(configuration.figures(bench, corner).get(name)) for corner in corners]
        values += [""] * (len(CORNERS) - len(values))
        rows.append([label] + values + [source_of(bench, name), f"`{bench}`, `{name}`"])
    return rows


def plots(commit):
    images = [
        ("dco_tuning.png", "DCO tuning curves"),
        ("lock_transient.png", "Lock transient"),
        ("phase_noise.png", "Phase noise by source"),
    ]
    index_path = ROOT / "doc/img/plots.json"
    try:
        index = json.loads(read(index_path))
        captions = index["captions"]
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{index_path} is garbled: draw the plots again") from None
    if index.get("commit") != commit:
        raise DatasheetError(f"the plots are of {str(index.get('commit'))[:7]}, not of the run of {commit[:7]}: "
                             "draw them again with scripts/plots.py")
    parts = []
    for file, title in images:
        if not (ROOT / "doc/img" / file).is_file() or file not in captions:
            raise DatasheetError(f"no plot doc/img/{file} or no caption for it: draw the plots again")
        parts.append(f"### {title}\n\n![{title}](img/{file})\n\n{captions[file]}")

    # the layout picture keeps its own commit
    layout = "doc/img/zq_tdc_fine_layout.png"
    if not (ROOT / layout).is_file():
        raise DatasheetError(f"no {layout}")
    drawn = git(ROOT, "log", "-1", "--format=%h", "--", layout) or "an uncommitted change"
    parts.append("### Fine stage layout\n\n![Layout of the fine stage](img/zq_tdc_fine_layout.png)\n\n"
                 f"The drawn fine stage as `scripts/layout_png.py` pictured it from `build/layout/zq_tdc_fine.gds` "
                 f"(`make layout-draw`), in the picture committed at {drawn}.")
    return "\n\n".join(parts)


def generate(run):
    models_folder = run / "zarquad"
    fine_folder = run / "zq_tdc_fine"
    commit, checkout, checked, verdict = run_commit(models_folder)
    fine_commit, _, _, fine_verdict = run_commit(fine_folder)
    if fine_commit != commit:
        raise DatasheetError(f"{fine_folder} is of {fine_commit[:7]}, {models_folder} of {commit[:7]}")
    models = Configuration(models_folder, "zarquad", checkout, commit)
    fine = Configuration(fine_folder, "zq_tdc_fine", checkout, commit)
    short = commit[:7]
    header = ["Row", "tt", "ss", "ff", "Limit", "Worst", "Status", "Source, bench"]

    sections = [
        f"*Generated by `scripts/datasheet.py` from the sign-off run of commit {short}. "
        "Edit the script, not this file.*",
        "# zarquad datasheet",
        DESIGN,
        "## Sources",
        f"Every figure comes from the sign-off run of commit {commit}, whose verdict was {verdict} for "
        f"`signoff/zarquad.toml` and {fine_verdict} for `signoff/zq_tdc_fine.toml`. The commit is read with git "
        f"from the checkout that holds the run folder and is checked against the {checked} input hashes in the "
        "run's `report.json`. A figure's source is the model, a schematic or an extracted layout. The TDC's fine "
        "stage is its drawn layout, extracted, in every bench, and the other blocks are schematics with estimated "
        "wire loads. The model rows come from the event-driven model fed by the figures of that corner's benches.",
        "## Specification",
        "The status is the one that `signoff` gave the row, and the worst value is the one it judged. An empty "
        "corner was not run for that row.",
        table(header, models.spec_rows()),
        "The pushing and supply-jitter rows are for code inputs driven by kit buffers on the IP's own vdd, so "
        "that the code levels move with it. Code inputs from a separate, quiet supply give a higher DCO pushing, "
        "which is not measured.",
        "The random jitter rows are the model's estimate from `.noise` of each block at its bias points and the "
        "simulated sensitivities, because ngspice has no periodic noise analysis and its devices are silent in "
        "transient. They do not contain the wander of the transistor settling run, which is given with the "
        "`loop` figures below.",
        "## Drawn fine stage",
        "The drawn fine stage signs off on its own in `signoff/zq_tdc_fine.toml`.",
        table(header, fine.spec_rows()),
        table(["Figure", "tt", "ss", "ff", "Source", "Bench, figure"], figure_rows(fine, FINE_FIGURES)),
        "## Figures behind the rows",
        "Each bench prints these figures beside its rows. \"none\" marks a figure that the bench did not print "
        "at that corner.",
        table(["Figure", "tt", "ss", "ff", "Source", "Bench, figure"], figure_rows(models, FIGURES)),
        "## Plots",
        plots(commit),
        "## Regenerating",
        "You regenerate this file and its plots from a sign-off output folder with `make datasheet RUN=folder`, "
        "where the folder holds `zarquad/` and `zq_tdc_fine/` (the default is `build/signoff`).",
    ]
    return "\n\n".join(sections) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run")
    parser.add_argument("--run", default=ROOT / "build/signoff", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/datasheet.md", type=Path)
    args = parser.parse_args()
    print(f"datasheet: reading {args.run}", flush=True)
    try:
        text = generate(args.run.resolve())
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    args.out.write_text(text)
    print(f"datasheet: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
