"""Model of haifuse's threshold error and misread probability at one corner.

Each figure printed here comes from the model. Its inputs come from block runs that it makes
itself through the sign-off header and netlist of the corner; it reads no other bench's
results. The nominal threshold error is the sum of one term for each line of the systematic
split of the threshold, the misread probability is the Gaussian tail of the margin that a
marginal fuse keeps after the worst bounce, over the noise, and the agreement row compares
the nominal error with the transistors' trip point from the threshold bench's search.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bounce_transfer  # noqa: E402
import readout  # noqa: E402
import search  # noqa: E402
import spice_run  # noqa: E402

# the benches' fuse array and bias, and the specification's misread case
WIRE_OHM = 5.0
VREF_V = 0.2
FUSE_LOW = 0.95
FUSE_HIGH = 1.05
THRESHOLD_PLACED_PCT = 2.5

# noise: the memories sample what lies above the spacing of store and compare (50 ns), and
# the latch integrates the compare-phase current for about 2 ns before it regenerates
NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 1e10
LATCH_INTEGRATION_S = 2e-9

# latch devices that set its input offset, (W, L) in um; kit mismatch in mV um
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2
LATCH_INPUT_PMOS = (4.0, 0.5)
HOLD_DIODE_PMOS = (12.0, 0.5)
HOLD_MIRROR_NMOS = (8.0, 2.0)
LATCH_MISMATCH_SEEDS = [11, 12, 13, 14, 15, 16]

WORKERS = 4
CELLS_INCLUDE = ".include $ROOT/benches/fixture_cells.inc"


# nominal threshold error, one term a line, % of Rref

def column_wire_pct(rref_ohm):
    """The wire between the sensed fuse pin and the fuse body is outside the loop."""
    return -WIRE_OHM / rref_ohm * 100


def s2i_pct(residual_pct):
    """A memory that holds r% more than it stored trips at r% less resistance."""
    return -residual_pct


def reset_kick_pct(residual_first_pct, residual_later_pct):
    """The latch's reset as PHF opens moves the stored current of every bit after bit 0."""
    return -(residual_later_pct - residual_first_pct)


def latch_pct(offset_ua, istored_ua):
    """Current into X that the latch needs to read 1, against the stored current."""
    return offset_ua / istored_ua * 100


def settling_pct(sns_at_lat_uv):
    """SNS still above its final level at LAT draws more fuse current than the settled loop."""
    return sns_at_lat_uv * 1e-6 / VREF_V * 100


def leakage_pct(reference_off_na, column_off_na, iref_ua):
    """The reference's off select leaks in the compare half, the column's in the stored one."""
    return (reference_off_na - column_off_na) * 1e-3 / iref_ua * 100


def nominal_pct(terms):
    return sum(terms.values())


# random and noise terms

def quadrature(*terms):
    return math.sqrt(sum(term * term for term in terms))


def pelgrom_mv(avt_mv_um, size):
    width, length = size
    return avt_mv_um / math.sqrt(width * length)


def latch_offset_mv():
    """Input-referred sigma of the latch from its input pair and its two hold levels.

    Each hold level is a diode pair fed by a mirror pair; the mirror's error is taken into
    the level one to one, which holds for equal gm over current.
    """
    input_pair = math.sqrt(2) * pelgrom_mv(AVT_PMOS_MV_UM, LATCH_INPUT_PMOS)
    level = quadrature(pelgrom_mv(AVT_PMOS_MV_UM, HOLD_DIODE_PMOS),
                       pelgrom_mv(AVT_NMOS_MV_UM, HOLD_MIRROR_NMOS))
    return quadrature(input_pair, math.sqrt(2) * level)


def latch_offset_pct(offset_mv, mv_per_ua, istored_ua):
    return offset_mv / mv_per_ua / istored_ua * 100


def spread(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise ValueError("a spread needs two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def band_rms(frequencies, densities, low, high):
    """RMS of a density (unit per root hertz) over [low, high], trapezoids in frequency."""
    points = [(f, d) for f, d in zip(frequencies, densities) if low <= f <= high]
    if len(points) < 2:
        raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if f1 <= f0:
            raise ValueError("frequencies must rise")
        power += (f1 - f0) * (d0 * d0 + d1 * d1) / 2
    return math.sqrt(power)


def sampled_current_ua(frequencies, voltage_densities, impedances):
    """Noise current that the fine memory stores: the noise voltage of its diode node over
    the whole band, times the node's conductance at the low end of the band."""
    voltage = band_rms(frequencies, voltage_densities, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    return voltage / impedances[0] * 1e6


def integrated_current_ua(frequencies, voltage_densities, impedances):
    """Short-circuit noise current at X that the latch integrates in the compare phase."""
    currents = [v / z for v, z in zip(voltage_densities, impedances)]
    return band_rms(frequencies, currents, NOISE_LOW_HZ, 1 / (2 * LATCH_INTEGRATION_S)) * 1e6


# bounce and misread

def bounce_pct(window_shifts):
    """Worst magnitude of each window, summed, since one bit can take an edge in each."""
    if not window_shifts or any(not shifts for shifts in window_shifts.values()):
        raise ValueError("a window without shifts")
    return sum(max(abs(shift) for shift in shifts) for shifts in window_shifts.values())


def log10_tail(sigmas):
    """log10 of the Gaussian upper tail beyond sigmas, also where erfc underflows."""
    if sigmas < 30:
        return math.log10(0.5 * math.erfc(sigmas / math.sqrt(2)))
    # asymptotic series of the Mills ratio, exact to 1e-6 in the log beyond 30 sigma
    log_density = -sigmas * sigmas / 2 - 0.5 * math.log(2 * math.pi)
    series = 1 - 1 / sigmas ** 2 + 3 / sigmas ** 4
    return (log_density - math.log(sigmas) + math.log(series)) / math.log(10)


def misread_log10(bounce_shift_pct, sigma_pct):
    """Worse of a 0.95 Rref fuse under a threshold at -2.5% and a 1.05 Rref fuse under one
    at +2.5%, each losing the bounce shift from its margin."""
    if sigma_pct <= 0:
        raise ValueError("noise must be positive")
    margins = [(1 - FUSE_LOW) * 100 - THRESHOLD_PLACED_PCT - bounce_shift_pct,
               (FUSE_HIGH - 1) * 100 - THRESHOLD_PLACED_PCT - bounce_shift_pct]
    return max(log10_tail(margin / sigma_pct) for margin in margins)


# block runs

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


class Runner:
    """Decks through the sign-off header and netlist, each in its own folder."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist

    def deck(self, path, header=None):
        # the sign-off netlist carries every cell, so a bench's own schematic includes go
        text = (ROOT / path).read_text().replace(CELLS_INCLUDE, "* cells from the sign-off netlist")
        return search.build(text, ROOT, header or self.header, self.netlist)

    def run(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        output, _ = spice_run.run(text, folder, name)
        return output, folder

    def figures(self, name, path, names, header=None):
        output, _ = self.run(name, self.deck(path, header))
        return readout.parse_figures(output, names)


def read_table(path):
    """Two columns (frequency, value) of an ngspice wrdata file."""
    rows = []
    for line in pathlib.Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: garbled line {line!r}")
        rows.append((float(words[0]), float(words[1])))
    if not rows:
        raise ValueError(f"{path}: empty")
    return [row[0] for row in rows], [row[1] for row in rows]


def noise_run(runner):
    output, folder = runner.run("noise", runner.deck("model/noise.sp"))
    readout.parse_figures(output, ["noise_files"])
    fine_f, fine_v = read_table(folder / "fine_noise.txt")
    fine_fz, fine_z = read_table(folder / "fine_impedance.txt")
    compare_f, compare_v = read_table(folder / "compare_noise.txt")
    compare_fz, compare_z = read_table(folder / "compare_impedance.txt")
    if fine_f != fine_fz or compare_f != compare_fz:
        raise ValueError("noise and impedance frequencies differ")
    return (sampled_current_ua(fine_f, fine_v, fine_z),
            integrated_current_ua(compare_f, compare_v, compare_z))


def bounce_quiet(runner):
    text = bounce_transfer.deck_text([], False)
    output, _ = runner.run("bounce_quiet", search.build(text, ROOT, runner.header, runner.netlist))
    return bounce_transfer.quiet_run(output)


def bounce_run(runner, known, window, polarity, before_ns):
    ends = [(window, polarity, before) for before in bounce_transfer.span(before_ns, window)]
    text = bounce_transfer.deck_text(ends, True, known)
    output, _ = runner.run(f"bounce_{window}_{polarity}", search.build(text, ROOT, runner.header, runner.netlist))
    _, rows = bounce_transfer.shifts(output, window, polarity)
    return rows[0]


def worst_points(corner, path=ROOT / "model" / "bounce_worst.toml"):
    """Grid positions of the worst shift for each window and polarity at the corner."""
    table = tomllib.loads(pathlib.Path(path).read_text())
    if corner not in table:
        raise ValueError(f"{path} has no corner {corner}")
    points = table[corner]
    wanted = [(window, polarity) for window in bounce_transfer.EVENTS_NS for polarity in bounce_transfer.POLARITIES]
    missing = [f"{w}_{p}" for w, p in wanted if f"{w}_{p}" not in points]
    if missing:
        raise ValueError(f"{path} [{corner}] lacks " + ", ".join(missing))
    return {(w, p): float(points[f"{w}_{p}"]) for w, p in wanted}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_path = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    runner = Runner(folder, header_path, os.environ["SIGNOFF_NETLIST"])
    points = worst_points(corner)

    jobs = {
        "threshold": lambda: runner.figures("threshold", "benches/threshold.sp", ["error_pct"]),
        "latch": lambda: runner.figures("latch", "model/latch_offset.sp",
                                        ["rref_ohm", "istored_ua", "residual_pct", "offset_ua", "mv_per_ua"]),
        "kick": lambda: runner.figures("kick", "model/reset_kick.sp",
                                       ["residual_a_pct", "residual_after_0_pct", "residual_after_1_pct"]),
        "column": lambda: runner.figures("column", "benches/column.sp", ["sns_at_lat_signed_uv"]),
        "leakage": lambda: runner.figures("leakage", "model/leakage.sp",
                                          ["rref_ohm", "iref_ua", "column_off_na", "reference_off_na"]),
        "noise": lambda: noise_run(runner),
    }
    if corner == "tt":
        header_text = pathlib.Path(header_path).read_text()
        for seed in LATCH_MISMATCH_SEEDS:
            sample_header = folder / f"header_seed{seed}.spice"
            sample_header.write_text(mismatch_header(header_text, seed))
            jobs[f"latch_seed{seed}"] = (lambda h=str(sample_header), s=seed: runner.figures(
                f"latch_seed{s}", "model/latch_offset.sp", ["istored_ua", "offset_ua"], header=h))

    # the refinements need the quiet run's slope; a job that fails is reported, and the
    # figures that need it are not printed
    results, failed = {}, {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        quiet = pool.submit(bounce_quiet, runner)
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        try:
            known = quiet.result()
            for (window, polarity), before in points.items():
                futures[f"bounce_{window}_{polarity}"] = pool.submit(bounce_run, runner, known, window, polarity, before)
        except (RuntimeError, ValueError) as error:
            failed["bounce_quiet"] = error
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (RuntimeError, ValueError) as error:
                failed[name] = error
    for name, error in failed.items():
        print(f"model: run {name} failed: {error}")

    def have(*names):
        return all(name in results for name in names)

    if have("latch", "kick", "leakage", "column", "threshold"):
        latch = results["latch"]
        kick = results["kick"]
        leakage = results["leakage"]
        terms = {
            "wire": column_wire_pct(latch["rref_ohm"]),
            "s2i": s2i_pct(latch["residual_pct"]),
            "reset_kick": reset_kick_pct(kick["residual_a_pct"], kick["residual_after_0_pct"]),
            "latch": latch_pct(latch["offset_ua"], latch["istored_ua"]),
            "settling": settling_pct(results["column"]["sns_at_lat_signed_uv"]),
            "leakage": leakage_pct(leakage["reference_off_na"], leakage["column_off_na"], leakage["iref_ua"]),
        }
        nominal = nominal_pct(terms)
        measured = results["threshold"]["error_pct"]
        for name, value in terms.items():
            print(f"{name}_pct = {value:.4f}")
        print(f"nominal_pct = {nominal:.4f}")
        print(f"transistors_pct = {measured:.4f}")
        print(f"agreement_pct = {abs(nominal - measured):.4f}")
        offset_sigma = latch_offset_pct(latch_offset_mv(), latch["mv_per_ua"], latch["istored_ua"])
        print(f"latch_offset_sigma_pct = {offset_sigma:.4f}")
    else:
        print("model: no nominal threshold or agreement, a block run failed")

    seeds = [f"latch_seed{seed}" for seed in LATCH_MISMATCH_SEEDS]
    if corner == "tt" and have(*seeds):
        offsets = [results[name]["offset_ua"] / results[name]["istored_ua"] * 100 for name in seeds]
        print(f"latch_offset_sigma_run_pct = {spread(offsets):.4f}")

    noise_sigma = None
    if have("noise", "latch"):
        sampled_ua, compare_ua = results["noise"]
        noise_sigma = quadrature(sampled_ua, compare_ua) / results["latch"]["istored_ua"] * 100
        print(f"noise_sampled_ua = {sampled_ua:.5f}")
        print(f"noise_compare_ua = {compare_ua:.5f}")
        print(f"noise_sigma_pct = {noise_sigma:.5f}")

    bounces = [f"bounce_{window}_{polarity}" for window, polarity in points]
    if have(*bounces) and noise_sigma is not None:
        windows = {}
        for (window, polarity) in points:
            row = results[f"bounce_{window}_{polarity}"]
            windows.setdefault(window, []).append(row[4])
            print(f"model: bounce {window} {polarity} worst {row[4]:+.3f}% at {row[2]:.2f} ns before")
        bounce = bounce_pct(windows)
        for window, shifts in windows.items():
            print(f"bounce_{window}_pct = {max(abs(shift) for shift in shifts):.4f}")
        print(f"bounce_pct = {bounce:.4f}")
        print(f"misread_log10 = {misread_log10(bounce, noise_sigma):.4f}")
    else:
        print("model: no misread probability, a bounce or noise run failed")
    print("model: every figure above comes from the model, with its terms from block runs at the corner")


if __name__ == "__main__":
    main()
