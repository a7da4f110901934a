"""Trip-point shift of one bit under single supply edges, in % of Rref.

A window is the stretch before an event of the bit: PHF opening (the fine sample) or LAT
rising. An edge of either polarity is placed at offsets before the event, and the shift is
the trip point with the edge less the quiet one, both searched on DOUT in the same run.
"""

import argparse
import os
import pathlib
import sys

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


def preamble(edges, golden, known=None, bracket=BRACKET, resolution_ns=RESOLUTION_NS):
    """The .control block that sets the edges for benches/edge_search.inc.

    edges is a list of (window, polarity, before_ns), empty for the quiet bit alone. With
    golden, it holds exactly two entries of one window and polarity, the ends of the span
    that is searched. known is (slope, estimate, quiet_pct) of an earlier quiet run.
    """
    if golden and (len(edges) != 2 or len({edge[:2] for edge in edges}) != 1):
        raise ValueError("a golden search takes the two ends of one window and polarity")
    if known is None and edges:
        raise ValueError("edges need the quiet run's slope and estimate")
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
        f"let bracket = {bracket}",
        f"let resolution = {resolution_ns * 1e-9:.6g}",
        "compose edge_before values " + " ".join(befores + befores[-1:]),
        "compose edge_event values " + " ".join(events + events[-1:]),
        "compose edge_sign values " + " ".join(f"({sign})" for sign in signs + signs[-1:]),
        ".endc",
    ]
    return "\n".join(lines)


def deck_text(edges, golden, known=None):
    return "\n".join([
        "haifuse trip point under single supply edges",
        ".include $ROOT/benches/fixture_twobit.inc",
        preamble(edges, golden, known),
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
    """quiet_pct and the list of (before_ns, event_ns, sign, estimate_pct, trip_pct).

    Every edge line must parse; a missing quiet trip or an edge without a DOUT bracket raises.
    """
    quiet = None
    edges = []
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == ["quiet_pct", "="]:
            quiet = float(words[2])
        elif words[:1] == ["edge"]:
            if len(words) != 7:
                raise ValueError(f"garbled edge line: {line!r}")
            edges.append(tuple(float(word) for word in words[2:]))
        elif line.startswith("no DOUT bracket"):
            raise ValueError(line.strip())
    if quiet is None:
        raise ValueError("no quiet trip point in the output")
    return quiet, edges


def shifts(text, window, polarity):
    """Rows of (window, polarity, before_ns, estimate shift, shift) from one run's output."""
    quiet, edges = parse(text)
    event = EVENTS_NS[window]
    sign = POLARITIES[polarity]
    rows = []
    for before, event_ns, edge_sign, estimate, trip in edges:
        if abs(event_ns - event) > 1e-3 or int(edge_sign) != sign:
            raise ValueError(f"edge at {event_ns} ns, sign {edge_sign} is not of {window} {polarity}")
        rows.append((window, polarity, before, estimate - quiet, trip - quiet))
    return quiet, rows


def worst(rows):
    """The row with the largest magnitude of shift."""
    if not rows:
        raise ValueError("no shifts")
    return max(rows, key=lambda row: abs(row[4]))


def grid(window):
    """Edge offsets of a window, ns before its event: 1, 3 ... 15, then 19, 23 ... inside it."""
    points = [1.0 + GRID_STEP_NS * step for step in range(int((FINE_GRID_NS - 1.0) // GRID_STEP_NS) + 1)]
    while points[-1] + COARSE_STEP_NS < WINDOW_NS[window]:
        points.append(points[-1] + COARSE_STEP_NS)
    return points


def span(before_ns, window):
    """The refined span around a grid point, inside the window."""
    return [max(0.0, before_ns - REFINE_SPAN_NS), min(WINDOW_NS[window], before_ns + REFINE_SPAN_NS)]


def run(edges, golden, name, root, folder, header, netlist, known=None):
    deck = search.build(deck_text(edges, golden, known), root, header, netlist)
    text, _ = spice_run.run(deck, folder, name)
    return text


def read_part(path):
    """Rows of a part file: (window, polarity, before_ns, shift_pct, estimate_pct, refined)."""
    lines = pathlib.Path(path).read_text().split("\n")
    if lines[0] != PART_HEADER:
        raise ValueError(f"{path}: header is not {PART_HEADER}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 6 or fields[0] not in EVENTS_NS or fields[1] not in POLARITIES:
            raise ValueError(f"{path}: garbled line {line!r}")
        rows.append((fields[0], fields[1], float(fields[2]), float(fields[3]), float(fields[4]), fields[5] == "1"))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def collect(parts, out):
    """Merge part files CORNER.WINDOW.POLARITY.csv into out/CORNER.csv and the grid's worst
    positions into the table that the model refines around."""
    corners = {}
    for path in sorted(pathlib.Path(parts).glob("*.csv")):
        corner = path.name.split(".")[0]
        corners.setdefault(corner, []).extend(read_part(path))
    if not corners:
        raise ValueError(f"{parts} holds no part files")
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = ["# grid positions of the worst trip-point shift, ns before the event; generated by",
             "# make bounce-transfer (benches/bounce_transfer.py), do not edit"]
    for corner, rows in sorted(corners.items()):
        lines = ["window,polarity,edge_ns,shift_pct"]
        seen = set()
        for window, polarity, before, shift, _, _ in rows:
            if (window, polarity, before) not in seen:
                seen.add((window, polarity, before))
                lines.append(f"{window},{polarity},{before:.3f},{shift:.4f}")
        (out / f"{corner}.csv").write_text("\n".join(lines) + "\n")
        table += ["", f"[{corner}]"]
        for window in EVENTS_NS:
            for polarity in POLARITIES:
                grid = [row for row in rows if row[:2] == (window, polarity) and not row[5]]
                if not grid:
                    raise ValueError(f"{corner}: no grid for {window} {polarity}")
                table.append(f"{window}_{polarity} = {max(grid, key=lambda row: abs(row[3]))[2]:.1f}")
    return "\n".join(table) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("window", choices=sorted(EVENTS_NS) + ["collect"])
    parser.add_argument("polarity", nargs="?", choices=sorted(POLARITIES))
    parser.add_argument("--parts", help="folder of part files, one for each corner, window and polarity")
    parser.add_argument("--out", help="with collect: folder for CORNER.csv")
    parser.add_argument("--table", help="with collect: the worst-position table to write")
    parser.add_argument("--grid", type=float, nargs="+", help="edge offsets, ns before the event (default: the window's grid)")
    parser.add_argument("--no-refine", action="store_true", help="the grid alone")
    options = parser.parse_args()

    if options.window == "collect":
        pathlib.Path(options.table).write_text(collect(options.parts, options.out))
        return

    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    window, polarity = options.window, options.polarity

    # quiet bit, each grid point in its own run, then a golden search around the worst; a
    # point whose run fails is reported and left out
    known = quiet_run(run([], False, "quiet", root, folder, header, netlist))
    quiet = known[2]
    rows = []
    for before in options.grid or grid(window):
        name = f"grid_{before:g}".replace(".", "p")
        try:
            text = run([(window, polarity, before)], False, name, root, folder, header, netlist, known)
            rows += shifts(text, window, polarity)[1]
        except (RuntimeError, ValueError) as error:
            print(f"edge {window} {polarity} {before:.2f} ns before: no figure ({error})")
    worst_grid = worst(rows)
    refined = []
    if not options.no_refine:
        ends = [(window, polarity, before) for before in span(worst_grid[2], window)]
        _, refined = shifts(run(ends, True, "refine", root, folder, header, netlist, known), window, polarity)

    for row in rows + refined:
        print(f"edge {row[0]} {row[1]} {row[2]:.2f} ns before: estimate {row[3]:+.3f}%, "
              f"DOUT {row[4]:+.3f}%")
    print(f"quiet_pct = {quiet:.6g}")
    print(f"grid_worst_before_ns = {worst_grid[2]:.6g}")
    print(f"grid_worst_pct = {worst_grid[4]:.6g}")
    if refined:
        print(f"worst_before_ns = {refined[0][2]:.6g}")
    print(f"worst_pct = {worst(rows + refined)[4]:.6g}")
    if options.parts:
        part = pathlib.Path(options.parts) / f"{os.environ['SIGNOFF_CORNER']}.{window}.{polarity}.csv"
        part.parent.mkdir(parents=True, exist_ok=True)
        lines = [PART_HEADER]
        lines += [f"{row[0]},{row[1]},{row[2]:.3f},{row[4]:.4f},{row[3]:.4f},0" for row in rows]
        lines += [f"{row[0]},{row[1]},{row[2]:.3f},{row[4]:.4f},{row[3]:.4f},1" for row in refined]
        part.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
