"""Trip-point shift of one bit under single supply edges, in % of Rref.

A window is the stretch before an event of the bit: PHF opening (the fine sample) or LAT
rising. An edge of either polarity is placed at offsets before the event. The grid is read on
the latch input (X against XR at the strobe, over the quiet slope), and the worst grid point
of each window and polarity is refined by a golden-section search on the same estimate, with
the trip point searched on DOUT at the refined position as a check. Shifts are against the
quiet bit of the same sample. The shift is taken from the latch input, because a DOUT search
also carries the latch's own balance and, near it, the odd decision of the wrong sign.
"""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readout  # noqa: E402
import search  # noqa: E402
import spice_run  # noqa: E402

# events of a bit from its start, as in benches/fixture_twobit.inc (slot 3 and slot 5)
EVENTS_NS = {"phf": 75.0, "lat": 125.0}
POLARITIES = {"fall": 1, "rise": -1}
# the window before PHF opens is swept over 15 ns in 2 ns steps; the one before LAT as well,
# and on from there back to PHF opening in 4 ns steps, since the plan's budget for it runs
# from the fine sample to LAT. A refinement over +-2 ns reaches half way to each neighbour.
WINDOW_NS = {"phf": 15.0, "lat": 50.0}
FINE_GRID_NS = 15.0
GRID_STEP_NS = 2.0
COARSE_STEP_NS = 4.0
REFINE_SPAN_NS = 2.0
RESOLUTION_NS = 0.1
BRACKET = 0.001
PART_HEADER = "window,polarity,edge_ns,shift_pct,estimate_pct,refined"
MISMATCH_SEEDS = [31, 32, 33]
TABLE = pathlib.Path(__file__).resolve().parent.parent / "model" / "bounce_worst.toml"


def preamble(edges, golden, known=None, dout_each=True, bracket=BRACKET, resolution_ns=RESOLUTION_NS):
    """The .control block that sets the edges for benches/edge_search.inc.

    edges is a list of (window, polarity, before_ns), empty for the quiet bit alone. With
    golden, it holds exactly two entries of one window and polarity, the ends of the span
    that is searched. known is (slope, estimate, quiet_pct) of an earlier quiet run. The block
    takes gear, which build changes to the header's method.
    """
    if golden and (len(edges) != 2 or len({edge[:2] for edge in edges}) != 1):
        raise ValueError("a golden search takes the two ends of one window and polarity")
    if known is None and edges:
        raise ValueError("edges need the quiet run's slope and estimate")
    if len({polarity for _, polarity, _ in edges}) > 1:
        raise ValueError("the edges of one deck share one polarity")
    befores = [f"{before * 1e-9:.6g}" for _, _, before in edges] or ["0"]
    events = [f"{EVENTS_NS[window] * 1e-9:.6g}" for window, _, _ in edges] or ["0"]
    signs = [str(POLARITIES[polarity]) for _, polarity, _ in edges] or ["0"]
    slope, estimate, quiet = known or (0, 0, 0)

    # one spare entry, because ngspice takes a one-entry vector for a scalar
    lines = [
        ".control",
        f"let known = {0 if known is None else 1}",
        f"let known_slope = {slope!r}",
        f"let known_estimate = {estimate!r}",
        f"let known_quiet = {quiet!r}",
        f"let edges = {len(edges)}",
        f"let golden = {1 if golden else 0}",
        f"let dout_each = {1 if dout_each else 0}",
        f"let bracket = {bracket}",
        f"let resolution = {resolution_ns * 1e-9:.6g}",
        spice_run.GEAR_LINE.rstrip("\n"),
        "compose edge_before values " + " ".join(befores + befores[-1:]),
        "compose edge_event values " + " ".join(events + events[-1:]),
        "compose edge_sign values " + " ".join(f"({sign})" for sign in signs + signs[-1:]),
        ".endc",
    ]
    return "\n".join(lines)


def deck_text(edges, golden, known=None, dout_each=True):
    return "\n".join([
        "haifuse trip point under single supply edges",
        ".include $ROOT/benches/fixture_twobit.inc",
        preamble(edges, golden, known, dout_each),
        ".include $ROOT/benches/edge_search.inc",
        ".end",
        "",
    ])


def quiet_run(text):
    """(slope, estimate, quiet_pct) of a quiet run; each must be printed once."""
    figures = readout.parse_figures(text, ["quiet_slope", "quiet_estimate", "quiet_pct"])
    if figures["quiet_slope"] == 0:
        raise ValueError("the latch input does not move with the fuse")
    return figures["quiet_slope"], figures["quiet_estimate"], figures["quiet_pct"]


def parse(text):
    """quiet_pct, quiet_estimate_pct and the list of (before_ns, event_ns, sign, estimate_pct,
    trip_pct), in the order printed; trip_pct is None for an edge read on the estimate alone.

    Every edge line must parse; a missing quiet trip or estimate, or an edge without a DOUT
    bracket, raises.
    """
    quiet = quiet_estimate = None
    edges = []
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == ["quiet_pct", "="]:
            quiet = float(words[2])
        elif words[:2] == ["quiet_estimate_pct", "="]:
            quiet_estimate = float(words[2])
        elif words[:1] == ["edge"]:
            if len(words) != 7:
                raise ValueError(f"garbled edge line: {line!r}")
            edges.append(tuple(float(word) for word in words[2:]))
        elif words[:1] == ["estimate"] and words[1:2] != ["at"]:
            if len(words) != 6:
                raise ValueError(f"garbled estimate line: {line!r}")
            edges.append(tuple(float(word) for word in words[2:]) + (None,))
        elif line.startswith("no DOUT bracket"):
            raise ValueError(line.strip())
    if quiet is None or quiet_estimate is None:
        raise ValueError("no quiet trip point or estimate in the output")
    return quiet, quiet_estimate, edges


def shifts(text, window, polarity):
    """Rows of (window, polarity, before_ns, estimate shift, shift) from one run's output; the
    estimate's shift is against the quiet estimate and DOUT's against the quiet trip point,
    and the shift is None where DOUT was not searched."""
    quiet, quiet_estimate, edges = parse(text)
    event = EVENTS_NS[window]
    sign = POLARITIES[polarity]
    rows = []
    for before, event_ns, edge_sign, estimate, trip in edges:
        if abs(event_ns - event) > 1e-3 or int(edge_sign) != sign:
            raise ValueError(f"edge at {event_ns} ns, sign {edge_sign} is not of {window} {polarity}")
        rows.append((window, polarity, before, estimate - quiet_estimate, None if trip is None else trip - quiet))
    return quiet, rows


def worst(rows, column=4):
    """The row with the largest magnitude in column (4: DOUT shift, 3: estimate)."""
    if not rows:
        raise ValueError("no shifts")
    if any(row[column] is None for row in rows):
        raise ValueError("a row without that shift")
    return max(rows, key=lambda row: abs(row[column]))


def grid(window):
    """Edge offsets of a window, ns before its event: 1, 3 ... 15, then 19, 23 ... inside it."""
    points = [1.0 + GRID_STEP_NS * step for step in range(int((FINE_GRID_NS - 1.0) // GRID_STEP_NS) + 1)]
    while points[-1] + COARSE_STEP_NS < WINDOW_NS[window]:
        points.append(points[-1] + COARSE_STEP_NS)
    return points


def span(before_ns, window):
    """The refined span around a grid point, inside the window."""
    return [max(0.0, before_ns - REFINE_SPAN_NS), min(WINDOW_NS[window], before_ns + REFINE_SPAN_NS)]


def window_sum(shifts_by_key):
    """Worst magnitude before PHF plus worst before LAT, from {(window, polarity): shift}."""
    windows = {}
    for (window, _), shift in shifts_by_key.items():
        windows.setdefault(window, []).append(abs(shift))
    if sorted(windows) != sorted(EVENTS_NS):
        raise ValueError("both windows are needed")
    return sum(max(values) for values in windows.values())


def spread(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise ValueError("a spread needs two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    lines = []
    changed = 0
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".lib"] and len(words) == 3 and re.search(r"corner(MOSlv|MOShv|RES|CAP|HBT)\.lib$", words[1]):
            line = f".lib {words[1]} {words[2]}_mismatch"
            changed += 1
        elif words[:1] == [".option"] and "seed=" in line:
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    if changed == 0:
        raise ValueError("the header names no kit section that has a mismatch variant")
    if not any(f"seed={seed}" in line for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def build(edges, golden, root, header, netlist, known=None, dout_each=True):
    """The deck through the header and netlist, integrating by the header's method."""
    deck = search.build(deck_text(edges, golden, known, dout_each), root, header, netlist)
    return spice_run.with_method(deck, spice_run.current_method(deck))


def run(edges, golden, name, root, folder, header, netlist, known=None, dout_each=True):
    text, _ = spice_run.run(build(edges, golden, root, header, netlist, known, dout_each), folder, name)
    return text


def refine(known, window, polarity, before_ns, name, root, folder, header, netlist):
    """The refined row around a grid position: golden search on the estimate, DOUT there."""
    ends = [(window, polarity, before) for before in span(before_ns, window)]
    _, rows = shifts(run(ends, True, name, root, folder, header, netlist, known), window, polarity)
    if len(rows) != 1 or rows[0][4] is None:
        raise ValueError(f"{name}: the refinement printed no DOUT trip point")
    return rows[0]


def part_lines(rows, refined):
    """Lines of a part file; a row without a DOUT search leaves shift_pct empty."""
    lines = []
    for row in rows:
        shift = "" if row[4] is None else f"{row[4]:.4f}"
        lines.append(f"{row[0]},{row[1]},{row[2]:.3f},{shift},{row[3]:.4f},{1 if refined else 0}")
    return lines


def read_part(path):
    """Rows of a part file: (window, polarity, before_ns, shift_pct or None, estimate_pct, refined)."""
    lines = pathlib.Path(path).read_text().split("\n")
    if lines[0] != PART_HEADER:
        raise ValueError(f"{path}: header is not {PART_HEADER}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 6 or fields[0] not in EVENTS_NS or fields[1] not in POLARITIES or fields[5] not in ("0", "1"):
            raise ValueError(f"{path}: garbled line {line!r}")
        refined = fields[5] == "1"
        if refined and not fields[3]:
            raise ValueError(f"{path}: refined line without a DOUT shift {line!r}")
        shift = float(fields[3]) if fields[3] else None
        rows.append((fields[0], fields[1], float(fields[2]), shift, float(fields[4]), refined))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def refined_shifts(rows, where):
    """{(window, polarity): latch-input shift} of the refined rows, each window and polarity once."""
    found = {}
    for window, polarity, _, _, estimate, refined in rows:
        if refined:
            if (window, polarity) in found:
                raise ValueError(f"{where}: {window} {polarity} refined twice")
            found[(window, polarity)] = estimate
    missing = [f"{w} {p}" for w in EVENTS_NS for p in POLARITIES if (w, p) not in found]
    if missing:
        raise ValueError(f"{where}: no refined point for " + ", ".join(missing))
    return found


def collect(parts, out, mismatch=None):
    """Merge part files CORNER.WINDOW.POLARITY.csv into out/CORNER.csv (the latch-input shift
    of every point), and write the table that the model refines around: the worst grid
    positions of each corner, the summed shift of its refined points, and with mismatch, a
    folder of CORNER.seedN.csv, the spread of the summed shift over those samples."""
    corners = {}
    for path in sorted(pathlib.Path(parts).glob("*.csv")):
        corner = path.name.split(".")[0]
        corners.setdefault(corner, []).extend(read_part(path))
    if not corners:
        raise ValueError(f"{parts} holds no part files")
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = ["# worst grid positions, ns before the event, read on the latch input, and the spread of",
             "# the summed bounce over seeded samples; generated by make bounce-transfer",
             "# (benches/bounce_transfer.py collect), do not edit"]
    sums = {}
    for corner, rows in sorted(corners.items()):
        lines = ["window,polarity,edge_ns,shift_pct"]
        seen = set()
        for window, polarity, before, shift, estimate, refined in sorted(rows, key=lambda row: not row[5]):
            if (window, polarity, before) not in seen:
                seen.add((window, polarity, before))
                lines.append(f"{window},{polarity},{before:.3f},{estimate:.4f}")
        (out / f"{corner}.csv").write_text("\n".join(lines) + "\n")
        table += ["", f"[{corner}]"]
        for window in EVENTS_NS:
            for polarity in POLARITIES:
                points = [row for row in rows if row[:2] == (window, polarity) and not row[5]]
                if not points:
                    raise ValueError(f"{corner}: no grid for {window} {polarity}")
                table.append(f"{window}_{polarity} = {max(points, key=lambda row: abs(row[4]))[2]:.1f}")
        sums[corner] = window_sum(refined_shifts(rows, corner))
        table.append(f"bounce_pct = {sums[corner]:.4f}")
    if mismatch is not None:
        samples = {}
        for path in sorted(pathlib.Path(mismatch).glob("*.csv")):
            corner, seed = path.name.split(".")[:2]
            samples.setdefault(corner, {})[seed] = window_sum(refined_shifts(read_part(path), path))
        if len(samples) != 1:
            raise ValueError(f"{mismatch} must hold samples of exactly one corner")
        (corner, values), = samples.items()
        seeds = sorted(values, key=lambda seed: int(seed.removeprefix("seed")))
        table += ["", "[mismatch]", f'corner = "{corner}"',
                  "seeds = [" + ", ".join(seed.removeprefix("seed") for seed in seeds) + "]",
                  "bounce_pct = [" + ", ".join(f"{values[seed]:.4f}" for seed in seeds) + "]",
                  f"spread_pct = {spread([values[seed] for seed in seeds]):.4f}"]
    return "\n".join(table) + "\n"


def worst_corner(path=TABLE):
    """The corner of the table with the largest summed bounce."""
    table = tomllib.loads(pathlib.Path(path).read_text())
    corners = {name: entry["bounce_pct"] for name, entry in table.items() if name != "mismatch"}
    if not corners:
        raise ValueError(f"{path} holds no corner")
    return max(corners, key=corners.get)


def positions(corner, path=TABLE):
    """Grid positions of the worst shift for each window and polarity at the corner."""
    table = tomllib.loads(pathlib.Path(path).read_text())
    if corner not in table:
        raise ValueError(f"{path} has no corner {corner}")
    points = table[corner]
    wanted = [(window, polarity) for window in EVENTS_NS for polarity in POLARITIES]
    missing = [f"{w}_{p}" for w, p in wanted if f"{w}_{p}" not in points]
    if missing:
        raise ValueError(f"{path} [{corner}] lacks " + ", ".join(missing))
    return {(w, p): float(points[f"{w}_{p}"]) for w, p in wanted}


def mismatch_spread(path=TABLE):
    """(corner, spread_pct) of the seeded samples in the table."""
    table = tomllib.loads(pathlib.Path(path).read_text())
    entry = table.get("mismatch")
    if entry is None or "spread_pct" not in entry or "corner" not in entry:
        raise ValueError(f"{path} has no mismatch spread")
    if len(entry.get("seeds", [])) < 3:
        raise ValueError(f"{path}: the spread needs at least three samples")
    return entry["corner"], float(entry["spread_pct"])


def sweep(window, polarity, options, root, folder, header, netlist):
    """Quiet run, the grid on the estimate in one run, and the refinement of its worst point."""
    known = quiet_run(run([], False, "quiet", root, folder, header, netlist))
    edges = [(window, polarity, before) for before in options.grid or grid(window)]
    _, rows = shifts(run(edges, False, "grid", root, folder, header, netlist, known, dout_each=False),
                     window, polarity)
    if len(rows) != len(edges):
        raise ValueError(f"{len(rows)} grid points printed of {len(edges)}")
    worst_grid = worst(rows, 3)
    refined = [] if options.no_refine else [
        refine(known, window, polarity, worst_grid[2], "refine", root, folder, header, netlist)]

    for row in rows + refined:
        dout = "" if row[4] is None else f", DOUT {row[4]:+.3f}%"
        print(f"edge {row[0]} {row[1]} {row[2]:.2f} ns before: estimate {row[3]:+.3f}%{dout}")
    print(f"quiet_pct = {known[2]:.6g}")
    print(f"grid_worst_before_ns = {worst_grid[2]:.6g}")
    print(f"grid_worst_estimate_pct = {worst_grid[3]:.6g}")
    if refined:
        print(f"worst_before_ns = {refined[0][2]:.6g}")
        print(f"worst_pct = {refined[0][3]:.6g}")
        print(f"worst_dout_pct = {refined[0][4]:.6g}")
    if options.parts:
        part = pathlib.Path(options.parts) / f"{os.environ['SIGNOFF_CORNER']}.{window}.{polarity}.csv"
        part.parent.mkdir(parents=True, exist_ok=True)
        part.write_text("\n".join([PART_HEADER] + part_lines(rows, False) + part_lines(refined, True)) + "\n")


def sample(seed, options, root, folder, header, netlist):
    """One seeded sample: its own quiet run and the four refinements around the table's
    positions of the corner."""
    corner = os.environ["SIGNOFF_CORNER"]
    sample_header = folder / f"header_seed{seed}.spice"
    sample_header.write_text(mismatch_header(pathlib.Path(header).read_text(), seed))
    known = quiet_run(run([], False, "quiet", root, folder, str(sample_header), netlist))
    rows = []
    for (window, polarity), before in positions(corner, options.table or TABLE).items():
        rows.append(refine(known, window, polarity, before, f"refine_{window}_{polarity}",
                           root, folder, str(sample_header), netlist))
        print(f"edge {window} {polarity} {rows[-1][2]:.2f} ns before: estimate {rows[-1][3]:+.3f}%, "
              f"DOUT {rows[-1][4]:+.3f}%")
    print(f"quiet_pct = {known[2]:.6g}")
    print(f"bounce_pct = {window_sum({row[:2]: row[3] for row in rows}):.6g}")
    if options.parts:
        part = pathlib.Path(options.parts) / f"{corner}.seed{seed}.csv"
        part.parent.mkdir(parents=True, exist_ok=True)
        part.write_text("\n".join([PART_HEADER] + part_lines(rows, True)) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("window", choices=sorted(EVENTS_NS) + ["collect", "sample", "worst-corner"])
    parser.add_argument("polarity", nargs="?", help="fall or rise; with sample, the seed")
    parser.add_argument("--parts", help="folder of part files")
    parser.add_argument("--mismatch", help="with collect: folder of the seeded samples' part files")
    parser.add_argument("--out", help="with collect: folder for CORNER.csv")
    parser.add_argument("--table", help="the worst-position table (default model/bounce_worst.toml)")
    parser.add_argument("--grid", type=float, nargs="+", help="edge offsets, ns before the event (default: the window's grid)")
    parser.add_argument("--no-refine", action="store_true", help="the grid alone")
    options = parser.parse_args()

    if options.window == "collect":
        text = collect(options.parts, options.out, options.mismatch)
        pathlib.Path(options.table or TABLE).write_text(text)
        return
    if options.window == "worst-corner":
        print(worst_corner(options.table or TABLE))
        return

    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if options.window == "sample":
        sample(int(options.polarity), options, root, folder, header, netlist)
    elif options.polarity in POLARITIES:
        sweep(options.window, options.polarity, options, root, folder, header, netlist)
    else:
        parser.error("a window takes fall or rise")


if __name__ == "__main__":
    main()
