#!/usr/bin/env python3
# Datasheet plots from a sign-off run
import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import CORNERS, DatasheetError, parse_figures, read, run_commit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREF_MHZ = 156.25
SOURCES = ["quantization", "tdc_thermal", "dco", "reference", "divbuf", "retime"]
SOURCE_LABELS = {"quantization": "TDC quantization", "tdc_thermal": "TDC thermal", "dco": "DCO",
                 "reference": "reference (assumed)", "divbuf": "divider and buffer", "retime": "retiming"}
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
TRACE_COLUMNS = 14
SETTLE_COLUMNS = 9
DPI = 80


def band_runs(folder):
    """Frequency at both fine codes of every DCO band run in a blocks bench folder."""
    bands = {}
    for run in sorted(folder.glob("dco_band*")):
        params = dict(PARAM.findall(read(run / "deck.sp")))
        figures = parse_figures(read(run / "ngspice.log"))
        try:
            band = int(params["coarse"])
            codes = (int(params["fineon"]), int(params["fineon2"]))
        except (KeyError, ValueError):
            raise DatasheetError(f"{run}/deck.sp lacks its coarse or fine codes") from None
        if "dco_f_ghz" not in figures or "dco_f2_ghz" not in figures:
            raise DatasheetError(f"{run}/ngspice.log lacks dco_f_ghz or dco_f2_ghz")
        bands[band] = (codes, (figures["dco_f_ghz"], figures["dco_f2_ghz"]))
    if len(bands) < 2:
        raise DatasheetError(f"fewer than two DCO band runs in {folder}")
    return bands


def read_columns(path, columns):
    return number_rows(read(path).splitlines(), columns, path)


def number_rows(lines, columns, origin):
    """Rows of numbers from a whitespace table, comment lines skipped, each of exactly the given width."""
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise DatasheetError(f"{origin}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{origin}: line {number} is garbled") from None
    if not rows:
        raise DatasheetError(f"{origin}: no rows")
    return rows


def read_spectrum(path):
    return read_spectrum_text(read(path), path)


def read_spectrum_text(text, origin="spectrum"):
    """Bands and their phase noise by source from zq_model rows --spectrum."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != ["low_hz", "high_hz"] + SOURCES:
        raise DatasheetError(f"{origin}: header is not low_hz high_hz {' '.join(SOURCES)}")
    return number_rows(lines[1:], 2 + len(SOURCES), origin)


def band_jitter_ps(rows, column, carrier_hz):
    """Jitter in ps rms that a column of band-mean phase noise integrates to."""
    total = 0.0
    for row in rows:
        level = row[2 + column]
        if not math.isnan(level):
            total += 2 * 10 ** (level / 10) * (row[1] - row[0]) / (2 * math.pi * carrier_hz) ** 2
    return math.sqrt(total) * 1e12


def pyplot():
    """Matplotlib on its file backend, imported only to draw, so the readers above test without it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def save(figure, path):
    from PIL import Image

    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)

    # reduce to a palette to keep the picture small
    with Image.open(path) as picture:
        small = picture.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)
    size = path.stat().st_size
    print(f"plots: wrote {path}, {size // 1024} kB", flush=True)
    if size > 100 * 1024:
        raise DatasheetError(f"{path} is {size // 1024} kB, over 100 kB")


def plot_tuning(spec, out):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        bands = band_runs(spec / "blocks" / corner)
        print(f"plots: {corner} has {len(bands)} DCO band runs", flush=True)
        colours = plt.cm.viridis([i / 31 for i in range(32)])
        for band, (codes, frequencies) in sorted(bands.items()):
            axis.plot(codes, frequencies, "o-", color=colours[band], markersize=3, linewidth=1)
            if band in (min(bands), max(bands)):
                axis.annotate(f"band {band}", (codes[1], frequencies[1]), fontsize=7, xytext=(-40, 5),
                              textcoords="offset points")
        middle = sorted(bands)[1:-1]
        axis.annotate(f"bands {middle[0]} to {middle[-1]}", (0, 5.25), fontsize=7)
        axis.axhspan(4.90, 5.10, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("fine code (units on)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    save(figure, out)


def plot_lock(spec, model, params, corner, work, out):
    # run one cold start of the model with its trace
    command = [str(model), "case", "--params", str(params), "--variant", "cold", "--trace", "1",
               "--after-lock", "300"]
    print(f"plots: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"zq_model case failed: {result.stderr.strip()[-300:]}")
    trace_path = work / "cold_trace.txt"
    trace_path.write_text(result.stdout)
    trace = [row for row in read_columns_lenient(trace_path) if len(row) == TRACE_COLUMNS]
    figures = parse_figures(result.stdout)
    if not trace or "lock_us" not in figures:
        raise DatasheetError("zq_model case printed no trace or no lock_us")

    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.2))
    time_us = [row[0] / FREF_MHZ for row in trace]
    codes = [row[5] * 64 + row[6] for row in trace]
    axes[0][0].plot(time_us, codes, linewidth=0.8)
    axes[0][0].axvline(figures["lock_us"], color="k", linestyle=":", linewidth=0.8)
    axes[0][0].set_ylabel("band x 64 + fine code")
    axes[0][0].set_title(f"model, cold start at {corner}")
    intervals = [(t, row[1]) for t, row in zip(time_us, trace) if not math.isnan(row[1])]
    axes[1][0].plot([t for t, _ in intervals], [v for _, v in intervals], ".", markersize=1)
    axes[1][0].axvline(figures["lock_us"], color="k", linestyle=":", linewidth=0.8)
    axes[1][0].set_ylim(0, 1200)
    axes[1][0].set_ylabel("reference to fb edge (ps)")
    axes[1][0].set_xlabel("time from reset release (us)")

    # settling runs on transistors, word and phase error by corner
    for corner_name in CORNERS:
        folder = spec / "loop" / corner_name
        lsb = parse_figures(read(folder / "command.log")).get("gain_tdc_lsb_ps")
        if lsb is None:
            raise DatasheetError(f"{folder}/command.log lacks gain_tdc_lsb_ps")
        settle = read_columns(folder / "loop_settle" / "logic_trace.txt", SETTLE_COLUMNS)
        cycles = [row[0] for row in settle]
        axes[0][1].plot(cycles, [row[6] for row in settle], linewidth=0.8, label=corner_name)
        axes[1][1].plot(cycles, [row[1] * lsb for row in settle], linewidth=0.8, label=corner_name)
    axes[0][1].set_ylabel("tuning word (fine units)")
    axes[0][1].set_title("transistors, settling run")
    axes[0][1].legend(fontsize=7)
    axes[1][1].set_ylabel("TDC phase error (ps)")
    axes[1][1].set_xlabel("reference cycle")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    save(figure, out)
    return figures["lock_us"]


def read_columns_lenient(path):
    """Numeric rows of a model trace, whose stdout also carries name = value lines."""
    rows = []
    for line in read(path).splitlines():
        fields = line.split()
        if not fields or not re.fullmatch(r"\d+", fields[0]):
            continue
        try:
            rows.append([float(field) for field in fields[:-1]] + [int(fields[-1], 16)])
        except ValueError:
            raise DatasheetError(f"{path}: garbled trace line {line}") from None
    return rows


def plot_noise(model, params, corner, work, out):
    spectrum_path = work / "spectrum.txt"
    command = [str(model), "rows", "--params", str(params), "--spectrum", str(spectrum_path)]
    print(f"plots: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"zq_model rows failed: {result.stderr.strip()[-300:]}")
    figures = parse_figures(result.stdout)
    rows = read_spectrum(spectrum_path)

    # check each source's bands against the rows' own figure
    carrier = 2.5e9
    for column, source in enumerate(SOURCES):
        printed = figures.get(f"rj_{source}_ps")
        integrated = band_jitter_ps(rows, column, carrier)
        print(f"plots: {source} {integrated:.4f} ps from the bands, {printed} ps printed", flush=True)
        if printed is None or abs(integrated - printed) > 0.01 * printed:
            raise DatasheetError(f"the {source} bands give {integrated:.4f} ps against {printed} ps printed")

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(9, 3.6))
    centres = [math.sqrt(row[0] * row[1]) for row in rows]
    for column, source in enumerate(SOURCES):
        points = [(f, row[2 + column]) for f, row in zip(centres, rows) if not math.isnan(row[2 + column])]
        axis.semilogx([f for f, _ in points], [v for _, v in points], linewidth=1,
                      label=f"{SOURCE_LABELS[source]}, {figures[f'rj_{source}_ps']:.3f} ps")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise at 2.5 GHz (dBc/Hz)")
    axis.set_title(f"model estimate at {corner}, {figures['rj_ps']:.3f} ps rms from 10 kHz to 40 MHz")
    axis.set_ylim(-170, -95)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(figure, out)
    return figures["rj_ps"]


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run")
    parser.add_argument("--run", default=ROOT / "build/signoff", type=Path)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--model", default=ROOT / "build/bin/zq_model", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/img", type=Path)
    args = parser.parse_args()

    try:
        run = args.run.resolve()
        commit, _, _, _ = run_commit(run / "zarquad")
        short = commit[:7]
        print(f"plots: sign-off run of {short} in {run}", flush=True)
        spec = run / "zarquad" / "spec"
        params = spec / "model" / args.corner / "model" / "params.txt"
        if not params.is_file():
            raise DatasheetError(f"no model parameter file {params}")
        if not args.model.is_file():
            raise DatasheetError(f"no {args.model}: run make model-bin first")
        work = ROOT / "build" / "datasheet" / args.corner
        work.mkdir(parents=True, exist_ok=True)
        args.out.mkdir(parents=True, exist_ok=True)
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True).stdout.strip() or "unknown"
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "model", "rtl", "meas"],
                                 capture_output=True, text=True).stdout.strip()
        if changed:
            head += " with uncommitted changes"
        model_note = f"`zq_model` built at {head} with the parameter file of the run's `model` bench at {args.corner}"

        # draw each plot and its caption
        captions = {}
        plot_tuning(spec, args.out / "dco_tuning.png")
        captions["dco_tuning.png"] = (
            f"Frequency at the two fine codes of each band run of the `blocks` bench (schematic), at tt, ss and "
            f"ff, in the sign-off run of {short}. The grey band is 4.90 to 5.10 GHz.")
        lock_us = plot_lock(spec, args.model, params, args.corner, work, args.out / "lock_transient.png")
        captions["lock_transient.png"] = (
            f"Left, one cold start (`zq_model case --variant cold --trace 1`) of {model_note}, locked at "
            f"{lock_us:.2f} us (dotted). Right, the tuning word and TDC phase error of the `loop` bench's settling "
            f"run (extracted fine stage, behavioural oscillator) at tt, ss and ff in the sign-off run of {short}.")
        rj_ps = plot_noise(args.model, params, args.corner, work, args.out / "phase_noise.png")
        captions["phase_noise.png"] = (
            f"Phase noise by source from `zq_model rows --spectrum` of {model_note} in the sign-off run of "
            f"{short}, {rj_ps:.3f} ps rms in all. Each line is the mean over bands of about a tenth of a decade. The "
            f"device lines are estimates from `.noise` of each block at its bias points and the simulated "
            f"sensitivities, and the quantization line comes from the model's own locked records.")
        (args.out / "plots.json").write_text(json.dumps({"commit": commit, "corner": args.corner,
                                                         "captions": captions}, indent=1) + "\n")
        print(f"plots: wrote {args.out / 'plots.json'}", flush=True)
    except DatasheetError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
