"""Bounce sweep: a run of bits under a square aggressor of one half period, its delay stepped
over one period, outside CI.

The bits use the sequencer's slot timing from PWL sources, one column each, after the
operating point with the reference selected in the coarse phase. Every bit is read on DOUT at
its capture, 2 ns before the next bit starts.
"""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readout  # noqa: E402
import search  # noqa: E402
import spice_run  # noqa: E402

BIT_NS = 150.0
EDGE_NS = 0.5
# marginal bits before and after a 3 Rref and an open fuse (500 Rref, about 1 MOhm)
PATTERN = [0.5, 0.95, 1.05, 3.0, 0.95, 1.05, 500.0, 0.95, 1.05]
DELAYS = 8


def pwl(levels):
    """PWL text for a logic line from [(time_ns, high)] that starts at 0 ns; edges take EDGE_NS."""
    if not levels or levels[0][0] != 0:
        raise ValueError("a line must start at 0 ns")
    points = [(0.0, levels[0][1])]
    for time, high in levels[1:]:
        if high == points[-1][1]:
            continue
        if time < points[-1][0]:
            raise ValueError(f"edge at {time} ns comes before the one at {points[-1][0]} ns")
        points += [(time, points[-1][1]), (time + EDGE_NS, high)]
    return "pwl(" + " ".join(f"{time:g}n {'{vdd}' if high else '0'}" for time, high in points) + ")"


def phases(bits):
    """Levels of PHC, PHF, LAT, SELREF and SEL0..SEL(bits-1) over a run of bits."""
    lines = {"phc": [(0, True)], "phf": [(0, False)], "lat": [(0, False)], "selref": [(0, True)]}
    for column in range(bits):
        lines[f"sel{column}"] = [(0, False)]
    for k in range(bits):
        start = k * BIT_NS
        lines["phc"] += [(start, True), (start + 50, False)]
        lines["phf"] += [(start + 50, True), (start + 75, False)]
        lines["lat"] += [(start + 75, False), (start + 125, True)]
        lines["selref"] += [(start, True), (start + 100, False)]
        lines[f"sel{k}"] += [(start + 100, True), (start + BIT_NS, False)]
    return lines


def deck(pattern, rref, half_s, delays):
    """The sweep deck: fixtures, sources of the run of bits and the control loop over delays."""
    bits = len(pattern)
    lines = ["haifuse bounce sweep",
             f".param bounce_vdd=0.1 bounce_vss=0.05 bounce_half={half_s:.6g} bounce_delay=0",
             ".param " + " ".join(f"rf{k}={(pattern[k] if k < bits else 1.0) * rref:.6g}" for k in range(16)),
             ".include $ROOT/benches/fixture_supply.inc",
             ".include $ROOT/benches/fixture_column.inc",
             ".include $ROOT/benches/fixture_dut.inc",
             "ven enin 0 {vdd}", "ren enin en 1k"]
    for name, levels in phases(bits).items():
        lines.append(f"v{name} {name}in 0 {pwl(levels)}")
        lines.append(f"r{name} {name}in {name} 1k")
    for column in range(bits, 16):
        lines.append(f"rsel{column} sel{column} 0 1k")
    lines.append("cdout dout 0 10f")
    stop = bits * BIT_NS
    captures = " ".join(f"{k * BIT_NS + 148:g}n" for k in range(bits))
    step = 2 * half_s / delays
    lines += [".control",
              "save v(dout) v(vdd) v(vss)",
              f"let step = {step:.6g}",
              "let delay = 0",
              "let run = 0",
              f"while run lt {delays}",
              "  alterparam bounce_delay = $&delay",
              "  reset",
              f"  tran 0.5n {stop:g}n",
              # a collapsed time step ends the run early; it is run once more by trap
              "  let last = length(time) - 1",
              f"  if time[last] lt {stop - 0.001:g}n",
              "    echo \"retry: time step collapsed in run $&run, run again by trap\"",
              # reset reads the header's options again, so the method is set after it
              "    reset",
              "    option method=trap",
              f"    tran 0.5n {stop:g}n",
              "    let last = length(time) - 1",
              f"    if time[last] lt {stop - 0.001:g}n",
              "      echo \"error: time step collapsed by both methods in run $&run\"",
              "      quit 1",
              "    end",
              "  end",
              "  let dieswing = v(vdd) - v(vss)",
              "  let bit = 0",
              f"  foreach capture {captures}",
              "    meas tran level find v(dout) at=$capture",
              "    meas tran die find dieswing at=$capture",
              "    meas tran floor find v(vss) at=$capture",
              "    let reads = (level - floor) gt die / 2",
              "    echo \"bit $&run $&bit $&reads\"",
              "    let bit = bit + 1",
              "  end",
              "  meas tran vdd_high max v(vdd) from=150n",
              "  meas tran vdd_low min v(vdd) from=150n",
              "  let swing_mv = (vdd_high - vdd_low) * 1e3",
              "  echo \"swing $&run $&swing_mv\"",
              "  let delay = delay + step",
              "  let run = run + 1",
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def misreads(text, pattern, delays):
    """[(run, bit, read)] for every bit that read wrong; each run must report every bit once."""
    seen = {}
    for line in text.split("\n"):
        words = line.split()
        if words[:1] != ["bit"]:
            continue
        if len(words) != 4:
            raise ValueError(f"garbled bit line: {line!r}")
        run, bit, reads = int(float(words[1])), int(float(words[2])), float(words[3])
        if (run, bit) in seen:
            raise ValueError(f"bit {bit} of run {run} reported twice")
        seen[(run, bit)] = int(reads)
    missing = [(run, bit) for run in range(delays) for bit in range(len(pattern)) if (run, bit) not in seen]
    if missing:
        raise ValueError(f"{len(missing)} bits not reported, the first run {missing[0][0]} bit {missing[0][1]}")
    expected = readout.expected_bits(pattern)
    return [(run, bit, read) for (run, bit), read in sorted(seen.items()) if read != expected[bit]]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("half_ns", type=float, help="aggressor half period")
    options = parser.parse_args()

    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    text, _ = spice_run.run(search.build("haifuse reference\n" + read_rref_body(), root, header, netlist),
                            folder, "rref")
    rref = readout.parse_figures(text, ["rref_ohm"])["rref_ohm"]
    half = options.half_ns * 1e-9
    text, retried = spice_run.run(search.build(deck(PATTERN, rref, half, DELAYS), root, header, netlist),
                                  folder, "sweep")
    wrong = misreads(text, PATTERN, DELAYS)
    step_ns = 2 * options.half_ns / DELAYS
    for run, bit, read in wrong:
        print(f"misread: bit {bit} at {PATTERN[bit]:g} Rref read {read}, aggressor delayed by "
              f"{run * step_ns:.2f} ns, half period {options.half_ns:g} ns", file=sys.stderr)
    print(f"rref_ohm = {rref:.2f}")
    print(f"reads = {DELAYS * len(PATTERN)}")
    print(f"bit_errors = {len(wrong)}")
    print(f"retries = {len(spice_run.DECK_RETRY.findall(text)) + (retried is not None)}")


def read_rref_body():
    """A deck body that measures Rref as the loop holds it, with the reference selected."""
    return """.param bounce_vdd=0 bounce_vss=0 bounce_half=100n bounce_delay=0
.param rf0=2k rf1=2k rf2=2k rf3=2k rf4=2k rf5=2k rf6=2k rf7=2k
.param rf8=2k rf9=2k rf10=2k rf11=2k rf12=2k rf13=2k rf14=2k rf15=2k
.include $ROOT/benches/fixture_supply.inc
.include $ROOT/benches/fixture_column.inc
.include $ROOT/benches/fixture_dut.inc
ven enin 0 {vdd}
ren enin en 1k
vphc phcin 0 {vdd}
rphc phcin phc 1k
vselref selrefin 0 {vdd}
rselref selrefin selref 1k
rphf phf 0 1k
rlat lat 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
.include $ROOT/benches/fixture_idle.inc
.control
op
let rref = (v(xdut.reftop) - v(rrtn)) / i(vrrtn)
echo "rref_ohm = $&rref"
.endc
.end
"""


if __name__ == "__main__":
    main()
