"""Plots of doc/datasheet.rst, written to doc/plots/ by make datasheet.

The threshold plot reads a sign-off run of signoff/haifuse.toml (--run), the bounce plot the
bounce run's CORNER.csv files (--bounce), and the waveform and loop-gain plots come from two
short runs of benches/datasheet.toml at tt that this script starts into build/datasheet/.
Each plot names the commit checked out in the tree that holds its data, with changes when
the cells, the layout scripts or the bench fixtures differ from it there.
"""

import argparse
import csv
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
LIMIT_PCT = 2.5
STRETCH_PCT = 1.5
BOUNCE_HEADER = ["window", "polarity", "edge_ns", "shift_pct"]
WINDOWS = ("phf", "lat")
POLARITIES = ("rise", "fall")
LAYOUT_CELLS = ("haifuse_sense", "haifuse_latch", "haifuse_clamp", "haifuse_select")
READ_RATIOS = ("1.05", "0.95")
READ_NODES = ["v(phc)", "v(phf)", "v(lat)", "v(xdut.x)", "v(xdut.xr)", "v(dout)"]
DPI = 100


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


# threshold mismatch run

def threshold_errors(run_folder):
    folder = pathlib.Path(run_folder) / "spec" / "threshold"
    if not folder.is_dir():
        raise FileNotFoundError(f"no threshold runs in {folder}")

    samples = {}
    for sample_folder in sorted(folder.iterdir()):
        match = re.fullmatch(r"(\w+)_sample_(\d+)", sample_folder.name)
        if not match:
            continue
        log = sample_folder / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log} is missing")
        found = re.findall(r"^error_pct\s*=\s*(\S+)\s*$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} error_pct lines, expected one")
        corner, sample = match.group(1), int(match.group(2))
        samples.setdefault(corner, {})[sample] = number(found[0], log)

    errors = {}
    for corner in CORNERS:
        by_sample = samples.get(corner)
        if not by_sample:
            raise FileNotFoundError(f"no {corner} samples in {folder}")
        if sorted(by_sample) != list(range(1, len(by_sample) + 1)):
            raise ValueError(f"{folder}: {corner} samples are not numbered 1 to {len(by_sample)}")
        if len(by_sample) < 2:
            raise ValueError(f"{folder}: one {corner} sample gives no spread")
        errors[corner] = [by_sample[sample] for sample in sorted(by_sample)]
    return errors


def spread(values):
    # sample standard deviation, as the sign-off's 3sigma statistic takes it
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


# ngspice wrdata tables (wr_singlescale, wr_vecnames)

def read_wrdata(path, names):
    path = pathlib.Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")
    header = lines[0]
    for name in names:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
    columns = {name: [] for name in header}
    for row_number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {row_number} has {len(row)} columns, not {len(header)}")
        for name, text in zip(header, row):
            columns[name].append(number(text, f"{path} line {row_number}"))
    return columns


def loop_margin(frequency, gain_db, phase_deg):
    # first fall of the gain through 0 dB, interpolated in log frequency
    for index in range(1, len(frequency)):
        if gain_db[index - 1] >= 0 > gain_db[index]:
            low, high = index - 1, index
            break
    else:
        raise ValueError("the loop gain does not fall through 0 dB")
    fraction = gain_db[low] / (gain_db[low] - gain_db[high])
    log_ugf = math.log10(frequency[low]) + fraction * (math.log10(frequency[high]) - math.log10(frequency[low]))
    phase = phase_deg[low] + fraction * (phase_deg[high] - phase_deg[low])
    return 10 ** log_ugf, 180 + phase


# bounce run

def read_bounce_csv(path):
    path = pathlib.Path(path)
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != BOUNCE_HEADER:
        raise ValueError(f"{path}: header is not {','.join(BOUNCE_HEADER)}")

    points = []
    for row_number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        where = f"{path} line {row_number}"
        if len(row) != len(BOUNCE_HEADER):
            raise ValueError(f"{where}: {len(row)} fields")
        window, polarity = row[0].strip(), row[1].strip()
        if window not in WINDOWS:
            raise ValueError(f"{where}: window {window!r}")
        if polarity not in POLARITIES:
            raise ValueError(f"{where}: polarity {polarity!r}")
        points.append((window, polarity, number(row[2], where), number(row[3], where)))
    if not points:
        raise ValueError(f"{path}: no rows")
    return points


def bounce_series(points, where="bounce run"):
    series = {}
    for window, polarity, edge_ns, shift_pct in points:
        series.setdefault((window, polarity), {})
        if edge_ns in series[(window, polarity)]:
            raise ValueError(f"{where}: {window} {polarity} at {edge_ns} ns appears twice")
        series[(window, polarity)][edge_ns] = shift_pct
    return {key: sorted(values.items()) for key, values in series.items()}


def bounce_runs(folder):
    folder = pathlib.Path(folder)
    files = {path.stem: path for path in sorted(folder.glob("*.csv"))} if folder.is_dir() else {}
    if not files:
        raise FileNotFoundError(f"no bounce run: {folder} holds no CORNER.csv")
    order = [corner for corner in CORNERS if corner in files] + sorted(set(files) - set(CORNERS))
    return {corner: bounce_series(read_bounce_csv(files[corner]), files[corner]) for corner in order}


# provenance

def tree_commit(folder):
    folder = pathlib.Path(folder).resolve()
    while not folder.is_dir():
        folder = folder.parent
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        return f"tree {folder.name}"
    commit = f"commit {result.stdout.strip()}"
    changed = subprocess.run(["git", "-C", str(folder), "diff", "--quiet", "HEAD", "--",
                              ":(top)spice", ":(top)layout", ":(top,glob)benches/fixture_*"])
    return commit + " with changes" if changed.returncode else commit


def recorded_commit(folder):
    """The tree that a run outside CI was made on, as make bounce-transfer records it in
    FOLDER/commit: the short hash, and 'changed' where spice/, layout/ or benches/ differed."""
    path = pathlib.Path(folder) / "commit"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the run does not say which tree it was made on")
    words = path.read_text().split()
    if not words or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]) or set(words[1:]) - {"changed"}:
        raise ValueError(f"{path}: garbled commit record {' '.join(words)!r}")
    return f"commit {words[0]}" + (" with changes" if words[1:] else "")


# simulations

def simulate(bench, folder):
    out = folder / bench
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", "benches/datasheet.toml", bench, "--corner", "tt", "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)
    return out / "spec" / bench / "tt"


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    matplotlib.pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return matplotlib.pyplot


def save(figure, path, colors=256):
    # a palette keeps every picture under 100 kB
    from io import BytesIO

    from PIL import Image

    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    image = Image.open(buffer).convert("RGB").quantize(colors=colors)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def plot_threshold(plt, run_folder, out):
    errors = threshold_errors(run_folder)
    figure, axes = plt.subplots(figsize=(6, 4))
    for position, corner in enumerate(CORNERS):
        values = errors[corner]
        offsets = [position - 0.25 + 0.4 * index / (len(values) - 1) for index in range(len(values))]
        axes.plot(offsets, values, "o", markersize=3, label=f"{corner}, {len(values)} samples")
        mean, sigma, low, high = spread(values)
        axes.errorbar(position + 0.3, mean, yerr=3 * sigma, fmt="_", color="black", capsize=4)
        axes.annotate(f"{low:+.2f}\n{high:+.2f}", (position + 0.34, mean), va="center", fontsize=7)
        print(f"threshold {corner}: {len(values)} samples, mean {mean:+.3f}%, sigma {sigma:.3f}%, "
              f"mean - 3 sigma {low:+.3f}%, mean + 3 sigma {high:+.3f}%")

    for sign in (-1, 1):
        axes.axhline(sign * LIMIT_PCT, color="tab:red", label=f"limit ±{LIMIT_PCT}%" if sign > 0 else None)
        axes.axhline(sign * STRETCH_PCT, color="tab:red", linestyle="--",
                     label=f"stretch ±{STRETCH_PCT}%" if sign > 0 else None)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.3)
    axes.set_ylim(-3, 3)
    axes.set_ylabel("threshold error (% of Rref)")
    axes.set_title(f"Threshold error of the mismatch samples, bar mean ± 3 sigma\n"
                   f"sign-off run of {tree_commit(run_folder)}, drawn cells extracted")
    axes.legend(loc="lower left", ncol=3, fontsize=7)
    figure.tight_layout()
    save(figure, out / "threshold_error.png")
    plt.close(figure)


def plot_read(plt, sim_folder, out):
    run = simulate("read_waveforms", sim_folder)
    waves = {ratio: read_wrdata(run / f"read_{ratio}.txt", ["time"] + READ_NODES) for ratio in READ_RATIOS}
    first = waves[READ_RATIOS[0]]
    time_ns = {ratio: [t * 1e9 for t in waves[ratio]["time"]] for ratio in READ_RATIOS}
    start_ns, stop_ns = 140, 300

    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(6, 6), height_ratios=[1, 1, 1, 2.5, 1.5])
    for row, (node, name) in enumerate([("v(phc)", "PHC"), ("v(phf)", "PHF"), ("v(lat)", "LAT")]):
        axes[row].plot(time_ns[READ_RATIOS[0]], first[node], color="black", linewidth=1)
        axes[row].set_ylabel(f"{name} (V)")

    colors = {"1.05": "tab:blue", "0.95": "tab:orange"}
    levels = []
    for ratio in READ_RATIOS:
        axes[3].plot(time_ns[ratio], waves[ratio]["v(xdut.x)"], color=colors[ratio], label=f"X, {ratio} Rref")
        axes[4].plot(time_ns[ratio], waves[ratio]["v(dout)"], color=colors[ratio], label=f"{ratio} Rref")
        levels += [level for moment, level in zip(time_ns[ratio], waves[ratio]["v(xdut.x)"])
                   if moment > start_ns + 15]
    axes[3].plot(time_ns[READ_RATIOS[0]], first["v(xdut.xr)"], color="grey", linestyle=":",
                 label="XR, replica")
    margin = 0.1 * (max(levels) - min(levels))
    axes[3].set_ylim(min(levels) - margin, max(levels) + margin)
    axes[3].set_ylabel("X (V)")
    axes[3].legend(loc="lower left", fontsize=6)
    axes[4].set_ylabel("DOUT (V)")
    axes[4].legend(loc="center left", fontsize=6)
    axes[4].set_xlabel("time (ns), bit B from 150 ns, 25 ns slots")
    axes[4].set_xlim(start_ns, stop_ns)
    axes[4].set_xticks(range(150, stop_ns + 1, 25))
    axes[0].set_title(f"Bit B at 1.05 and 0.95 Rref after bit A at 0.5 Rref, tt\n"
                      f"{tree_commit(ROOT)}, drawn cells extracted")
    figure.tight_layout()
    save(figure, out / "read_waveforms.png")
    plt.close(figure)


def plot_loop(plt, sim_folder, out):
    run = simulate("loop_gain", sim_folder)
    table = read_wrdata(run / "loop_gain.txt", ["frequency", "gain_db", "phase_deg"])
    ugf, margin = loop_margin(table["frequency"], table["gain_db"], table["phase_deg"])
    print(f"loop gain: unity gain at {ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg")

    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    gain.semilogx(table["frequency"], table["gain_db"], color="tab:blue")
    gain.axhline(0, color="black", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.semilogx(table["frequency"], table["phase_deg"], color="tab:blue")
    phase.axhline(-180, color="black", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.axvline(ugf, color="tab:red", linestyle="--", linewidth=0.8)
    phase.annotate(f"{ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg", (ugf, margin - 180),
                   xytext=(-8, -4), textcoords="offset points", ha="right", va="top")
    gain.set_title(f"Bias loop gain with the reference selected, tt\n"
                   f"{tree_commit(ROOT)}, drawn cells extracted")
    figure.tight_layout()
    save(figure, out / "loop_gain.png")
    plt.close(figure)


def plot_bounce(plt, bounce_folder, out):
    runs = bounce_runs(bounce_folder)
    figure, panels = plt.subplots(1, len(runs), sharey=True, figsize=(6, 4), squeeze=False)
    styles = {("phf", "rise"): ("tab:blue", "-"), ("phf", "fall"): ("tab:blue", "--"),
              ("lat", "rise"): ("tab:orange", "-"), ("lat", "fall"): ("tab:orange", "--")}
    for axes, (corner, series) in zip(panels[0], runs.items()):
        for key, (color, line) in styles.items():
            if key in series:
                edges, shifts = zip(*series[key])
                axes.plot(edges, shifts, color=color, linestyle=line, marker="o", markersize=2,
                          label=f"{key[0].upper()}, VDD {key[1]}")
        axes.set_title(corner)
        axes.set_xlabel("edge before PHF opens\nor LAT rises (ns)")
        axes.invert_xaxis()
    panels[0][0].set_ylabel("trip-point shift (% of Rref)")
    panels[0][0].legend(fontsize=6)
    figure.suptitle(f"Trip-point shift for one supply edge, bounce run of {recorded_commit(bounce_folder)}")
    figure.tight_layout()
    save(figure, out / "bounce_shift.png")
    plt.close(figure)


def plot_layout(plt, gds_folder, render_folder, out):
    import os

    import klayout.db as db
    import klayout.lay as lay

    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise FileNotFoundError(f"{properties} is missing")
    render_folder.mkdir(parents=True, exist_ok=True)

    figure, panels = plt.subplots(2, 2, figsize=(8, 6))
    for axes, cell in zip(panels.flat, LAYOUT_CELLS):
        gds = gds_folder / f"{cell}.gds"
        if not gds.is_file():
            raise FileNotFoundError(f"{gds} is missing, run make layout")
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.cell(cell).dbbox()

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(gds))
        view.load_layer_props(str(properties))
        view.max_hier()
        width = 500
        height = max(1, round(width * box.height() / box.width()))
        picture = render_folder / f"{cell}.png"
        view.save_image_with_options(str(picture), width, height, 0, 0, 0, box, False)

        axes.imshow(plt.imread(str(picture)), extent=(box.left, box.right, box.bottom, box.top))
        axes.set_title(f"{cell}, {box.width():.1f} x {box.height():.1f} um")
        axes.set_xlabel("um")
        axes.grid(False)
    figure.suptitle(f"Drawn cells, {tree_commit(gds_folder)}")
    figure.tight_layout()
    save(figure, out / "layout.png", colors=32)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plots", nargs="*", default=["threshold", "read", "loop", "bounce", "layout"],
                        help="threshold, read, loop, bounce, layout (default: all)")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "signoff" / "haifuse",
                        help="sign-off run folder of signoff/haifuse.toml")
    parser.add_argument("--bounce", type=pathlib.Path, default=ROOT / "build" / "bounce",
                        help="folder of the bounce run's CORNER.csv")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()

    known = {"threshold", "read", "loop", "bounce", "layout"}
    unknown = set(arguments.plots) - known
    if unknown:
        parser.error(f"unknown plot {', '.join(sorted(unknown))}")

    out = arguments.out.resolve()
    sim_folder = ROOT / "build" / "datasheet"
    plt = pyplot()
    try:
        if "threshold" in arguments.plots:
            plot_threshold(plt, arguments.run, out)
        if "bounce" in arguments.plots:
            plot_bounce(plt, arguments.bounce, out)
        if "layout" in arguments.plots:
            plot_layout(plt, ROOT / "build" / "gds", sim_folder / "layout", out)
        if "read" in arguments.plots:
            plot_read(plt, sim_folder, out)
        if "loop" in arguments.plots:
            plot_loop(plt, sim_folder, out)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
