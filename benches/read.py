"""Read bench: a 16-bit read with the sequencer in d_cosim, quiet or under supply bounce.

Runs two ngspice processes in $SIGNOFF_DIR, because d_cosim runs once per process:
the first measures Rref at this corner and sample, the second reads fuses scaled to it.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readout  # noqa: E402
import spice_run  # noqa: E402

PERIOD = 50e-9
START_EDGE = 100e-9      # rising edge that samples start, from fixture_sequencer.inc
FIRST_BIT = START_EDGE + 12 * PERIOD
BIT = 150e-9
STOP = 3.4e-6

# aggressor: 100 mV p-p on VDD and 50 mV p-p on VSS at the die; edges 16.01 ns apart
# land on every 2 ns of the bit for each polarity within the 16 bits
BOUNCE = {"bounce_vdd": 0.1, "bounce_vss": 0.05, "bounce_half": 16.01e-9, "bounce_delay": 3.3e-9}
# a second read with a slow aggressor, whose low level holds from before PHF opens to after
# the decision in 11 of the 16 bits, both 3 Rref bits among them
BOUNCE_SLOW = {"bounce_vdd": 0.1, "bounce_vss": 0.05, "bounce_half": 225.3e-9, "bounce_delay": 165e-9}
COMPARE = (70e-9, 135e-9)
# LAT rises on the clock's falling edge 125 ns into each bit and crosses vdd/2 at the pin
# 2.3 ns after it, through the bridges of the co-simulation (127.32 to 127.38 ns measured by
# the deck's lat_ns at slow). Aggressors whose VDD-down edge begins EDGE_TO_LAT from that
# crossing in every bit, from before the first bit: at slow, with the latch as first drawn, the
# one-bits read 0 for edges beginning 1.0 to 0.5 ns before the crossing, while the hold was
# still closing on X and XR. A half period of 75 ns (one period a bit), and one of 25 ns (one a
# clock period) with a 1.05 Rref fuse in bit 0. The bench fails if an edge misses its place by
# more than EDGE_TOLERANCE.
LAT_IN_BIT = 127.35e-9
EDGE_TO_LAT = -0.8e-9
EDGE_TOLERANCE = 0.15e-9
LAT_EDGE_RUNS = {
    "lat75": (75e-9, readout.PATTERN),
    "lat25": (25e-9, [1.05] + readout.PATTERN[1:]),
}
QUIET = {"bounce_vdd": 0.0, "bounce_vss": 0.0, "bounce_half": 100e-9, "bounce_delay": 0.0}

# restart: reset in bit 3 of the first read, start again on the rising edge at 1.3 us
RERUN_AT = 1.2125e-6
RERUN_EDGE = 1.3e-6
RERUN_STOP = 4.4e-6

RREF_DECK = """haifuse reference resistor
.include {header}
.include {netlist}
xbias vdd 0 vref sns snsr en aout aoutr vbf reftop 0 reptop 0 0 0 haifuse_bias
vdd vdd 0 {{vdd}}
ven en 0 0
vref vref 0 0.2
vsns sns 0 0.2
vsnsr snsr 0 0.2
vtop reftop 0 0.2
.control
op
let rref = 0.2 / -i(vtop)
echo "rref_ohm = $&rref"
.endc
.end
"""

READ_CONTROL = """
.control
save v(done) v(vdd) v(vss) v(lat) {saves} i(vidd)
{stop_at_done}
tran 0.5n {stop}
meas tran done_at when v(done)=0.5 rise=1
meas tran idd avg i(vidd) from={start} to=$&done_at
{measures}
let idd_ua = idd * 1e6
let done_ns = done_at * 1e9
echo "done_ns = $&done_ns"
echo "idd_ua = $&idd_ua"
meas tran vdd_max max v(vdd) from={first}
meas tran vdd_min min v(vdd) from={first}
meas tran vss_max max v(vss) from={first}
meas tran vss_min min v(vss) from={first}
let vdd_bounce_mv = (vdd_max - vdd_min) * 1e3
let vss_bounce_mv = (vss_max - vss_min) * 1e3
let vdd_end = v(vdd)[length(v(vdd)) - 1]
echo "vdd_bounce_mv = $&vdd_bounce_mv"
echo "vss_bounce_mv = $&vss_bounce_mv"
echo "vdd_end = $&vdd_end"
.endc
.end
"""


def read_deck(root, header, netlist, rref, aggressor, vdd, rerun_at=None, to_done=True,
              pattern=readout.PATTERN):
    """The read deck, which stops once DONE is nearly high unless to_done is false.

    Q15 changes on the same clock edge as DONE and through the same bridge, so the word can
    be read there.
    """
    lines = ["haifuse 16-bit read", f".include {header}", f".include {netlist}"]
    lines.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in aggressor.items()))
    lines.append(".param " + " ".join(f"rf{k}={ratio * rref:.6g}"
                                      for k, ratio in enumerate(pattern)))
    for fixture in ("fixture_supply.inc", "fixture_column.inc", "fixture_dut.inc",
                    "fixture_sequencer.inc"):
        text = (root / "benches" / fixture).read_text()
        lines.append(text.replace("$ROOT", str(root)))
    lines.append("cdoutwire dout vss 10f")
    if rerun_at is not None:
        # after the fixture, whose own default would otherwise win
        lines.append(f".param seq_rerun_at={rerun_at:.6g}")
    saves = " ".join(f"v(q{k})" for k in range(16))
    measures = "\n".join(f"let q{k}_v = v(q{k})[length(v(q{k})) - 1]\necho \"q{k}_v = $&q{k}_v\""
                         for k in range(16))
    # LAT of bit 0 at the pin, against the board's ground as the sequencer drives it
    measures += (f"\nmeas tran lat_at when v(lat)={vdd / 2:.6g} rise=1 from={FIRST_BIT:.6g}"
                 "\nlet lat_ns = lat_at * 1e9\necho \"lat_ns = $&lat_ns\"")
    stop_at_done = f"stop when v(done) > {0.95 * vdd:.6g}" if to_done else ""
    lines.append(READ_CONTROL.format(saves=saves, stop=STOP if rerun_at is None else RERUN_STOP,
                                     stop_at_done=stop_at_done, start=START_EDGE,
                                     first=FIRST_BIT, measures=measures))
    return "\n".join(lines)


def critical_instants(slot):
    """Clock instants of one slot in every bit at 0.95 or 1.05 Rref."""
    return [FIRST_BIT + k * BIT + slot * BIT / 6
            for k, ratio in enumerate(readout.PATTERN) if ratio in (0.95, 1.05)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bounce", action="store_true")
    parser.add_argument("--lat-edge", action="store_true",
                        help="reads under aggressors whose VDD-down edge comes 0.8 ns before LAT crosses half the supply")
    parser.add_argument("--restart", action="store_true",
                        help="reset the sequencer in the middle of the read and start it again")
    options = parser.parse_args()

    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    text, _ = spice_run.run(RREF_DECK.format(header=header, netlist=netlist), folder, "rref")
    rref = readout.parse_figures(text, ["rref_ohm"])["rref_ohm"]

    patterns = {}
    if options.bounce:
        runs = {"read": BOUNCE, "read_slow": BOUNCE_SLOW}
    elif options.lat_edge:
        runs = {}
        for name, (half, pattern) in LAT_EDGE_RUNS.items():
            delay = readout.edge_after(FIRST_BIT + LAT_IN_BIT + EDGE_TO_LAT, half)
            runs[name] = {"bounce_vdd": 0.1, "bounce_vss": 0.05, "bounce_half": half,
                          "bounce_delay": delay}
            patterns[name] = pattern
    else:
        runs = {"read": QUIET}
    rerun_at = RERUN_AT if options.restart else None
    names = ["done_ns", "idd_ua", "vdd_bounce_mv", "vss_bounce_mv", "vdd_end", "lat_ns"]
    names += [f"q{k}_v" for k in range(16)]
    results = {}
    for name, aggressor in runs.items():
        # the square aggressor's run prints the bounce from the first bit to its end
        to_done = not (options.bounce and name == "read")
        pattern = patterns.get(name, readout.PATTERN)
        text, retried = spice_run.run(read_deck(root, header, netlist, rref, aggressor, vdd, rerun_at,
                                                to_done, pattern), folder, name)
        figures = readout.parse_figures(text, names)
        bits = readout.word_from_levels([figures[f"q{k}_v"] for k in range(16)], figures["vdd_end"])
        results[name] = (figures, bits, retried)

    errors = {name: readout.bit_errors(bits, readout.expected_bits(patterns.get(name, readout.PATTERN)))
              for name, (_, bits, _) in results.items()}
    if options.lat_edge:
        print(f"rref_ohm = {rref:.2f}")
        print(f"retries = {sum(retried is not None for _, _, retried in results.values())}")
        for name, (figures, bits, _) in results.items():
            half = runs[name]["bounce_half"]
            edges = readout.aggressor_edges(runs[name]["bounce_delay"], half, STOP)
            offset = readout.fall_offset(edges, figures["lat_ns"] * 1e-9)
            if abs(offset - EDGE_TO_LAT) > EDGE_TOLERANCE:
                raise SystemExit(f"{name}: the VDD-down edge begins {offset * 1e9:+.2f} ns from LAT, "
                                 f"not {EDGE_TO_LAT * 1e9:.2f} ns")
            print(f"{name}_bit_errors = {errors[name]}")
            print(f"{name}_edge_to_lat_ns = {offset * 1e9:+.2f}")
            print(f"{name}_vdd_bounce_mv = {figures['vdd_bounce_mv']:.1f}")
            expected = "".join(str(bit) for bit in reversed(readout.expected_bits(patterns[name])))
            print(f"{name}: word {''.join(str(bit) for bit in reversed(bits))} (bit 15 first), "
                  f"expected {expected}", file=sys.stderr)
        return

    figures, bits, _ = results["read"]
    word = "".join(str(bit) for bit in reversed(bits))
    print(f"rref_ohm = {rref:.2f}")
    print(f"retries = {sum(retried is not None for _, _, retried in results.values())}")
    print(f"word = {int(word, 2)}")
    print(f"bit_errors = {sum(errors.values())}")
    if options.bounce:
        print(f"square_bit_errors = {errors['read']}")
        print(f"slow_bit_errors = {errors['read_slow']}")
        edges = readout.aggressor_edges(BOUNCE["bounce_delay"], BOUNCE["bounce_half"], STOP)
        print(f"vdd_bounce_mv = {figures['vdd_bounce_mv']:.1f}")
        print(f"vss_bounce_mv = {figures['vss_bounce_mv']:.1f}")
        for slot, name in ((3, "phf_open"), (4, "switch"), (5, "lat")):
            closest = readout.closest_edge(edges, critical_instants(slot))
            print(f"edge_to_{name}_ns = {closest * 1e9:.2f}")
        windows = [(FIRST_BIT + k * BIT + COMPARE[0], FIRST_BIT + k * BIT + COMPARE[1]) for k in range(16)]
        low = readout.low_throughout(BOUNCE_SLOW["bounce_delay"], BOUNCE_SLOW["bounce_half"], windows)
        print(f"slow_low_compares = {len(low)}")
    elif options.restart:
        print(f"cycles = {readout.cycles(figures['done_ns'] * 1e-9, RERUN_EDGE, PERIOD)}")
    else:
        print(f"cycles = {readout.cycles(figures['done_ns'] * 1e-9, START_EDGE, PERIOD)}")
        print(f"idd_mean_ua = {figures['idd_ua']:.1f}")
    for name, (_, bits, _) in results.items():
        word = "".join(str(bit) for bit in reversed(bits))
        print(f"{name}: word {word} (bit 15 first), expected "
              f"{''.join(str(bit) for bit in reversed(readout.expected_bits()))}", file=sys.stderr)


if __name__ == "__main__":
    main()
