"""Read bench: a 16-bit read with the sequencer in d_cosim, quiet or under supply bounce.

Runs two ngspice processes in $SIGNOFF_DIR, because d_cosim runs once per process:
the first measures Rref at this corner and sample, the second reads fuses scaled to it.
"""

import argparse
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readout  # noqa: E402

PERIOD = 50e-9
START_EDGE = 100e-9      # rising edge that samples start, from fixture_sequencer.inc
FIRST_BIT = START_EDGE + 12 * PERIOD
BIT = 150e-9
STOP = 3.2e-6

# aggressor: 100 mV p-p on VDD and 50 mV p-p on VSS at the die; edges 16.01 ns apart
# land on every 2 ns of the bit for each polarity within the 16 bits
BOUNCE = {"bounce_vdd": 0.1, "bounce_vss": 0.05, "bounce_half": 16.01e-9, "bounce_delay": 3.3e-9}
QUIET = {"bounce_vdd": 0.0, "bounce_vss": 0.0, "bounce_half": 100e-9, "bounce_delay": 0.0}

RREF_DECK = """haifuse reference resistor
.include {header}
.include {netlist}
xbias vdd 0 vref sns en aout vbf reftop 0 0 haifuse_bias
vdd vdd 0 {{vdd}}
ven en 0 0
vref vref 0 0.2
vsns sns 0 0.2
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
save v(done) v(vdd) v(vss) {saves} i(vidd)
tran 0.1n {stop}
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


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Timestep too small" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def read_deck(root, header, netlist, rref, aggressor):
    lines = ["haifuse 16-bit read", f".include {header}", f".include {netlist}"]
    lines.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in aggressor.items()))
    lines.append(".param " + " ".join(f"rf{k}={ratio * rref:.6g}"
                                      for k, ratio in enumerate(readout.PATTERN)))
    for fixture in ("fixture_supply.inc", "fixture_column.inc", "fixture_dut.inc",
                    "fixture_sequencer.inc"):
        text = (root / "benches" / fixture).read_text()
        lines.append(text.replace("$ROOT", str(root)))
    lines.append("cdoutwire dout vss 10f")
    saves = " ".join(f"v(q{k})" for k in range(16))
    measures = "\n".join(f"let q{k}_v = v(q{k})[length(v(q{k})) - 1]\necho \"q{k}_v = $&q{k}_v\""
                         for k in range(16))
    lines.append(READ_CONTROL.format(saves=saves, stop=STOP, start=START_EDGE,
                                     first=FIRST_BIT, measures=measures))
    return "\n".join(lines)


def critical_instants(slot):
    """Clock instants of one slot in every bit at 0.95 or 1.05 Rref."""
    return [FIRST_BIT + k * BIT + slot * BIT / 6
            for k, ratio in enumerate(readout.PATTERN) if ratio in (0.95, 1.05)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bounce", action="store_true")
    options = parser.parse_args()

    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    text = run_ngspice(RREF_DECK.format(header=header, netlist=netlist), folder, "rref")
    rref = readout.parse_figures(text, ["rref_ohm"])["rref_ohm"]

    aggressor = BOUNCE if options.bounce else QUIET
    text = run_ngspice(read_deck(root, header, netlist, rref, aggressor), folder, "read")
    names = ["done_ns", "idd_ua", "vdd_bounce_mv", "vss_bounce_mv", "vdd_end"]
    names += [f"q{k}_v" for k in range(16)]
    figures = readout.parse_figures(text, names)

    bits = readout.word_from_levels([figures[f"q{k}_v"] for k in range(16)], figures["vdd_end"])
    errors = readout.bit_errors(bits, readout.expected_bits())
    word = "".join(str(bit) for bit in reversed(bits))

    print(f"rref_ohm = {rref:.2f}")
    print(f"word = {int(word, 2)}")
    print(f"bit_errors = {errors}")
    if options.bounce:
        edges = readout.aggressor_edges(aggressor["bounce_delay"], aggressor["bounce_half"], STOP)
        print(f"vdd_bounce_mv = {figures['vdd_bounce_mv']:.1f}")
        print(f"vss_bounce_mv = {figures['vss_bounce_mv']:.1f}")
        for slot, name in ((3, "phf_open"), (4, "switch"), (5, "lat")):
            closest = readout.closest_edge(edges, critical_instants(slot))
            print(f"edge_to_{name}_ns = {closest * 1e9:.2f}")
    else:
        print(f"cycles = {readout.cycles(figures['done_ns'] * 1e-9, START_EDGE, PERIOD)}")
        print(f"idd_mean_ua = {figures['idd_ua']:.1f}")
    print(f"read word {word} (bit 15 first), expected "
          f"{''.join(str(bit) for bit in reversed(readout.expected_bits()))}", file=sys.stderr)


if __name__ == "__main__":
    main()
