"""Figures of the read and bounce benches, taken from what ngspice printed."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# fuse values in units of the measured Rref, bit 0 first, and the word they must read as;
# a 0.95 bit follows a 3 bit twice and a 1.05 bit follows a 0.5 bit once
PATTERN = [0.5, 3.0, 0.95, 1.05, 0.95, 0.5, 1.05, 3.0,
           0.95, 1.05, 0.5, 3.0, 0.95, 0.5, 1.05, 3.0]


def expected_bits(pattern=PATTERN):
    """A fuse above Rref draws less than the stored current and reads as 1."""
    return [1 if ratio > 1.0 else 0 for ratio in pattern]


def parse_figures(text, names):
    """Return {name: value} for each name printed as 'name = number'.

    A name that is missing, printed twice or not a finite number raises ValueError.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return found


def word_from_levels(levels, vdd):
    """Bits from the q output voltages, bit 0 first; a level between 20% and 80% of vdd is an error."""
    bits = []
    for index, level in enumerate(levels):
        if level > 0.8 * vdd:
            bits.append(1)
        elif level < 0.2 * vdd:
            bits.append(0)
        else:
            raise ValueError(f"q{index} at {level:.3f} V is no logic level")
    return bits


def bit_errors(bits, expected):
    if len(bits) != len(expected):
        raise ValueError(f"{len(bits)} bits read, {len(expected)} expected")
    return sum(1 for got, want in zip(bits, expected) if got != want)


def cycles(done_s, start_edge_s, period_s):
    """Rising clock edges from the one that samples start to the one that raises done."""
    count = (done_s - start_edge_s) / period_s
    if count < 0.5:
        raise ValueError("done rose before start was sampled")
    return math.ceil(count - 0.5)


def aggressor_edges(delay_s, half_s, stop_s, edge_s=0.5e-9):
    """Mid-points of the aggressor's edges up to stop_s as (time, polarity).

    Polarity 'fall' is VDD falling while VSS rises.
    """
    edges = []
    time = delay_s + edge_s / 2
    polarity = "fall"
    while time < stop_s:
        edges.append((time, polarity))
        time += half_s
        polarity = "rise" if polarity == "fall" else "fall"
    return edges


def edge_after(instant_s, half_s, lead_s=100e-9):
    """Delay of an aggressor whose VDD-down edge begins at instant_s, as early as lead_s allows.

    The aggressor repeats every 2 half_s, so its edges land at the same place in every bit
    whose length is a multiple of that period, and its first edge comes at or after lead_s.
    """
    if half_s <= 0 or instant_s < lead_s:
        raise ValueError("no half period, or the instant lies before the lead")
    period = 2 * half_s
    return instant_s - math.floor((instant_s - lead_s) / period) * period


def fall_offset(edges, instant_s, edge_s=0.5e-9):
    """Signed time from instant_s to the beginning of the VDD-down edge that begins nearest it.

    edges are mid-points as aggressor_edges gives them.
    """
    offsets = [time - edge_s / 2 - instant_s for time, polarity in edges if polarity == "fall"]
    if not offsets:
        raise ValueError("no VDD-down edge")
    return min(offsets, key=abs)


def low_throughout(delay_s, half_s, windows, edge_s=0.5e-9):
    """Indices of the windows (start, end) that lie wholly in a low half of the aggressor.

    The supply is low from the end of each falling edge, delay_s + 2 k half_s + edge_s, to the
    next rising edge, delay_s + (2 k + 1) half_s.
    """
    if half_s <= edge_s:
        raise ValueError("half period shorter than an edge")
    inside = []
    for index, (start, end) in enumerate(windows):
        if end <= start:
            raise ValueError(f"window {index} ends before it starts")
        phase = (start - delay_s) % (2 * half_s)
        if start > delay_s and phase >= edge_s and phase + (end - start) <= half_s:
            inside.append(index)
    return inside


def closest_edge(edges, instants):
    """Smallest distance in seconds, either way, from any instant to any aggressor edge."""
    if not edges or not instants:
        raise ValueError("no edges or no instants")
    return min(abs(edge - instant) for edge, _ in edges for instant in instants)
