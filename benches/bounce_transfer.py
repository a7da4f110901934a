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

# window after LAT: edges from 2 ns before LAT rises, while the hold lets go, on to the decision,
# in 0.5 ns steps up to 2 ns after LAT and 1 ns steps from there. Each fuse and polarity stops
# after the first edge that begins more than DECISION_REACH_NS after its own run's decision,
# because a latch that has regenerated holds its state through a supply step.
DECISION_FINE_NS = [-2.0 + 0.5 * step for step in range(9)]
DECISION_COARSE_NS = [3.0 + step for step in range(8)] + [12.0, 15.0]
DECISION_REACH_NS = 0.5
OPEN_RATIO = 500.0
# DOUT at the capture, as a fraction of the die supply, as the reads take it
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8
DECISION_KINDS = ("quiet", "level", "edge")
SIGNS = {0: "quiet", 1: "fall", -1: "rise"}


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


def through(text, root, header, netlist):
    """A deck's text through the header and netlist, integrating by the header's method."""
    deck = search.build(text, root, header, netlist)
    return spice_run.with_method(deck, spice_run.current_method(deck))


def build(edges, golden, root, header, netlist, known=None, dout_each=True):
    return through(deck_text(edges, golden, known, dout_each), root, header, netlist)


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


# window after LAT

def decision_grid():
    """Edge starts of the window after LAT, ns after LAT rises."""
    return DECISION_FINE_NS + DECISION_COARSE_NS


def decision_fuses(quiet_pct, margin_pct):
    """(ratio, expected DOUT) of the fuses margin_pct below and above the quiet trip point, and
    of the open fuse."""
    if margin_pct <= 0:
        raise ValueError("the margin must be positive")
    trip = 1 + quiet_pct / 100
    return [(trip - margin_pct / 100, 0), (trip + margin_pct / 100, 1), (OPEN_RATIO, 1)]


def decision_preamble(fuses, grid_ns, reach_ns=DECISION_REACH_NS):
    """The .control block that sets the fuses and edges for benches/decision_edges.inc."""
    if not fuses or not grid_ns:
        raise ValueError("the window needs fuses and edge positions")
    if any(later <= earlier for earlier, later in zip(grid_ns, grid_ns[1:])):
        raise ValueError("edge positions must rise")
    ratios = [f"{ratio:.6g}" for ratio, _ in fuses]
    afters = [f"{after * 1e-9:.6g}" for after in grid_ns]
    # one spare entry, because ngspice takes a one-entry vector for a scalar
    return "\n".join([
        ".control",
        f"let fuses = {len(fuses)}",
        "compose fuse_ratio values " + " ".join(ratios + ratios[-1:]),
        f"let edges = {len(grid_ns)}",
        "compose edge_after values " + " ".join(f"({after})" for after in afters + afters[-1:]),
        f"let reach = {reach_ns * 1e-9:.6g}",
        spice_run.GEAR_LINE.rstrip("\n"),
        ".endc",
    ])


def decision_deck_text(fuses, grid_ns, reach_ns=DECISION_REACH_NS):
    return "\n".join([
        "haifuse latch decision under single supply edges around LAT",
        ".include $ROOT/benches/fixture_twobit.inc",
        decision_preamble(fuses, grid_ns, reach_ns),
        ".include $ROOT/benches/decision_edges.inc",
        ".end",
        "",
    ])


def decision_rows(text, fuse_count):
    """capture_ns and the runs of a decision deck's output, each a dict of kind, fuse, sign,
    after_ns, lat_ns, decision_ns (None where the latch had not decided by the capture),
    strobe_ns, input_mv and dout.

    A garbled line, a fuse or sign out of range, or output without the capture or without
    the deck's closing count raises.
    """
    capture = None
    complete = False
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == ["capture_ns", "="] and len(words) == 3:
            capture = float(words[2])
        elif words[:2] == ["transients", "="]:
            complete = True
        elif words[:1] and words[0] in DECISION_KINDS:
            if len(words) != 9:
                raise ValueError(f"garbled decision line: {line!r}")
            values = [float(word) for word in words[1:]]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"decision line with a figure that is no number: {line!r}")
            fuse, sign = int(values[0]), int(values[1])
            if fuse != values[0] or not 0 <= fuse < fuse_count or sign not in SIGNS or sign != values[1]:
                raise ValueError(f"decision line of no fuse or polarity: {line!r}")
            if (words[0] == "quiet") != (sign == 0):
                raise ValueError(f"decision line of the wrong polarity: {line!r}")
            decision = values[4]
            if decision < 0 and decision != -1:
                raise ValueError(f"decision line with a negative decision: {line!r}")
            rows.append({"kind": words[0], "fuse": fuse, "sign": sign, "after_ns": values[2],
                         "lat_ns": values[3], "decision_ns": None if decision == -1 else decision,
                         "strobe_ns": values[5], "input_mv": values[6], "dout": values[7]})
    if capture is None or not complete:
        raise ValueError("the decision deck did not finish")
    return capture, rows


def decided_at(row, capture_ns):
    """Absolute time of a run's decision, the capture where it had none."""
    return capture_ns if row["decision_ns"] is None else row["lat_ns"] + row["decision_ns"]


def check_coverage(rows, fuse_count, grid_ns, capture_ns, event_ns=EVENTS_NS["lat"],
                   reach_ns=DECISION_REACH_NS):
    """Raise unless every fuse was read quiet once, and for each polarity once at the level
    before the edge and then at the grid's positions in order, up to the grid's end or to the
    first edge that begins more than reach_ns after its own run's decision."""
    for fuse in range(fuse_count):
        quiet = [row for row in rows if row["fuse"] == fuse and row["kind"] == "quiet"]
        if len(quiet) != 1:
            raise ValueError(f"fuse {fuse} read quiet {len(quiet)} times")
        for sign in (1, -1):
            level = [row for row in rows if row["fuse"] == fuse and row["sign"] == sign and row["kind"] == "level"]
            edges = [row for row in rows if row["fuse"] == fuse and row["sign"] == sign and row["kind"] == "edge"]
            where = f"fuse {fuse}, {SIGNS[sign]}"
            if len(level) != 1:
                raise ValueError(f"{where}: {len(level)} runs at the level before the edge")
            afters = [row["after_ns"] for row in edges]
            if not afters or len(afters) > len(grid_ns) or any(abs(a - b) > 1e-6 for a, b in zip(afters, grid_ns)):
                raise ValueError(f"{where}: edges at {afters}, not the grid's positions in order")
            past = [event_ns + row["after_ns"] > decided_at(row, capture_ns) + reach_ns for row in edges]
            if any(past[:-1]) or (len(afters) < len(grid_ns) and not past[-1]):
                raise ValueError(f"{where}: the edges stop at {afters[-1]} ns, not after the first one "
                                 "past its run's decision")


def misreads(rows, fuses, capture_ns):
    """The runs whose latch decided after the capture, or whose DOUT at the capture was wrong
    or between the logic levels, as (row, reason)."""
    found = []
    for row in rows:
        expected = fuses[row["fuse"]][1]
        if row["decision_ns"] is None or row["lat_ns"] + row["decision_ns"] > capture_ns:
            found.append((row, "no decision before the capture"))
        elif LOGIC_LOW <= row["dout"] <= LOGIC_HIGH:
            found.append((row, f"DOUT at {row['dout']:.2f} of the supply"))
        elif (row["dout"] > LOGIC_HIGH) != bool(expected):
            found.append((row, f"DOUT reads {1 - expected}"))
    return found


def latest_decision(rows):
    """The run with the latest decision after LAT; each run must have one."""
    if not rows:
        raise ValueError("no runs")
    if any(row["decision_ns"] is None for row in rows):
        raise ValueError("a run without a decision")
    return max(rows, key=lambda row: row["decision_ns"])


def crossing(low, high, ratios):
    """The fuse, against Rref, at which the latch input crosses zero, between two runs."""
    span = high["input_mv"] - low["input_mv"]
    if span <= 0:
        raise ValueError("the latch input does not rise with the fuse")
    return ratios[0] + (ratios[1] - ratios[0]) * -low["input_mv"] / span


def decision_shifts(rows, fuses, event_ns=EVENTS_NS["lat"]):
    """Trip-point shift of each edge on the latch input, as {window: [(row, shift_pct)]}.

    The trip point of a run is where X - XR at the strobe crosses zero between the two
    marginal fuses under the same edge, against that of the two read quiet, so a change of
    the slope alone (a strobe that the edge moves) shifts nothing. "lat" holds edges that
    begin before LAT rises, "after_lat" those from LAT up to the strobe; an edge from the
    strobe on does not reach the latch input. The row given is the lower fuse's.
    """
    marginal = sorted((index for index, (ratio, _) in enumerate(fuses) if ratio != OPEN_RATIO),
                      key=lambda index: fuses[index][0])
    if len(marginal) != 2:
        raise ValueError("the shift needs two marginal fuses")
    ratios = [fuses[index][0] for index in marginal]
    runs = [{(row["kind"], row["sign"], row["after_ns"]): row for row in rows if row["fuse"] == index}
            for index in marginal]
    if ("quiet", 0, 0.0) not in runs[0] or ("quiet", 0, 0.0) not in runs[1]:
        raise ValueError("a marginal fuse was not read quiet")
    quiet = crossing(runs[0][("quiet", 0, 0.0)], runs[1][("quiet", 0, 0.0)], ratios)

    def before_strobe(run):
        return event_ns + run["after_ns"] < run["lat_ns"] + run["strobe_ns"]

    edges = [key for key in runs[0].keys() | runs[1].keys() if key[0] == "edge"]
    windows = {"lat": [], "after_lat": []}
    for key in sorted(edges, key=lambda key: (-key[1], key[2])):
        pair = [run.get(key) for run in runs]
        if None in pair:
            if any(before_strobe(run) for run in pair if run is not None):
                raise ValueError(f"{describe(next(run for run in pair if run), fuses)} has no run of the other fuse")
            continue
        if before_strobe(pair[0]) and before_strobe(pair[1]):
            shift = (crossing(pair[0], pair[1], ratios) - quiet) * 100
            windows["lat" if key[2] < 0 else "after_lat"].append((pair[0], shift))
    return windows


def describe(row, fuses=None):
    """Words for the run of a row: its fuse, unless fuses is None, and its edge."""
    if row["kind"] == "quiet":
        edge = "quiet"
    elif row["kind"] == "level":
        edge = f"supply held before a {SIGNS[row['sign']]} edge"
    else:
        edge = f"{SIGNS[row['sign']]} edge {row['after_ns']:+.2f} ns from LAT"
    if fuses is None:
        return edge
    ratio = fuses[row["fuse"]][0]
    fuse = "open fuse" if ratio == OPEN_RATIO else f"fuse {ratio:.4f} Rref"
    return f"{fuse}, {edge}"


def decision_window(known, margin_pct, name, root, folder, header, netlist, grid_ns=None):
    """The window after LAT from the quiet run's (slope, estimate, quiet_pct): (fuses,
    capture_ns, rows), every run's coverage checked."""
    fuses = decision_fuses(known[2], margin_pct)
    grid_ns = grid_ns or decision_grid()
    deck = through(decision_deck_text(fuses, grid_ns), root, header, netlist)
    text, _ = spice_run.run(deck, folder, name)
    capture, rows = decision_rows(text, len(fuses))
    check_coverage(rows, len(fuses), grid_ns, capture)
    return fuses, capture, rows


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
