"""Model of haifuse's threshold error and misread probability at one corner.

Each figure printed here comes from the model. Its inputs come from block runs that it makes
itself through the sign-off header and netlist of the corner, one at a time, because
sign-off runs its benches on every core; it reads no other bench's results. The nominal
threshold error is the sum of one term for each line of the systematic split of the
threshold, the misread probability is the Gaussian tail of the margin that a marginal fuse
keeps after the worst bounce, over the noise of X - XR, or 1 where a supply edge around LAT
holds the latch's decision past the capture or leaves DOUT wrong there, and the agreement row
compares the nominal error with the transistors' trip point from the threshold bench's search.
"""

import concurrent.futures
import math
import os
import pathlib
import sys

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

# noise: the memories store and compare 50 ns apart, so what lies below 1 MHz is in both
# halves and cancels; the sampled parts are integrated to 100 GHz, past every node's own pole
NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 1e11
NOISE_PARTS = ("stored", "hold", "compare")
REFERENCE_RESISTORS = ("xbias.xr3", "xbias.xr6")
NOISE_DEVICES_LISTED = 8

# latch devices that set its input offset, (W, L) in um; kit mismatch in mV um
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2
LATCH_INPUT_PMOS = (4.0, 0.5)
HOLD_DIODE_PMOS = (12.0, 0.5)
HOLD_MIRROR_NMOS = (8.0, 2.0)
LATCH_MISMATCH_SEEDS = [11, 12, 13, 14, 15, 16]
LATCH_SEED_SPAN_UA = 1.5

WORKERS = 1
CELLS_INCLUDE = ".include $ROOT/benches/fixture_cells.inc"


# nominal threshold error, one term a line, % of Rref

def column_wire_pct(rref_ohm):
    """The wire between the sensed fuse pin and the fuse body is outside the loop."""
    return -WIRE_OHM / rref_ohm * 100


def s2i_pct(residual_pct):
    """A main pair that holds r% more than it stored, against the replica, trips at r% less
    resistance."""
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


# random terms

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


spread = bounce_transfer.spread


# noise of X - XR

def band_power(frequencies, densities, low, high):
    """Integral of a density squared (unit squared per hertz) over [low, high], by trapezoids."""
    # a relative tolerance, so that a limit computed in floating point keeps its own point
    points = [(f, d) for f, d in zip(frequencies, densities) if low * (1 - 1e-9) <= f <= high * (1 + 1e-9)]
    if len(points) < 2:
        raise ValueError(f"fewer than two points between {low:g} and {high:g} Hz")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if f1 <= f0:
            raise ValueError("frequencies must rise")
        power += (f1 - f0) * (d0 * d0 + d1 * d1) / 2
    return power


def band_rms(frequencies, densities, low, high):
    return math.sqrt(band_power(frequencies, densities, low, high))


def read_raw(path):
    """Vectors of the one real plot of an ngspice ASCII raw file, by name; of a name that
    appears twice, the first."""
    lines = pathlib.Path(path).read_text().split("\n")
    counts = {}
    names = []
    values = None
    for index, line in enumerate(lines):
        key, _, rest = line.partition(":")
        if key in ("No. Variables", "No. Points"):
            counts[key] = int(rest)
        elif key == "Variables" and "No. Variables" in counts:
            for entry in lines[index + 1:index + 1 + counts["No. Variables"]]:
                fields = entry.split("\t")
                if len(fields) != 4:
                    raise ValueError(f"{path}: garbled variable line {entry!r}")
                names.append(fields[2])
        elif key == "Values":
            values = [float(entry.split("\t")[-1]) for entry in lines[index + 1:] if entry.strip()]
            break
    if values is None or len(counts) != 2 or len(names) != counts["No. Variables"]:
        raise ValueError(f"{path}: no ASCII raw plot")
    width, points = counts["No. Variables"], counts["No. Points"]
    if len(values) != width * points or points < 2:
        raise ValueError(f"{path}: {len(values)} values for {points} points of {width} vectors")
    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name, values[column::width])
    return vectors


def device_label(generator):
    """The device instance of a noise generator: n.xsense.xmf.nsg13_lv_pmos -> xsense.xmf, the
    kit's inner device dropped; a bench element keeps its own name."""
    parts = generator.split(".")
    if len(parts) == 1:
        return generator
    if parts[0] == "n" and len(parts) > 2:
        return ".".join(parts[1:-1])
    return ".".join(parts[1:])


def device_densities(vectors):
    """(frequencies, {device: output noise density}) of a noise plot.

    A generator onoise_NAME_SOURCE whose NAME is itself a generator is one source of that
    device and is left out. The devices must add up to onoise_spectrum within 1%.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise ValueError("not a noise plot")
    generators = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_")}
    generators.discard("spectrum")
    totals = [name for name in generators
              if not any(name[:cut] in generators for cut in range(len(name)) if name[cut] == "_")]
    powers = {}
    for name in totals:
        label = device_label(name)
        squares = [d * d for d in vectors["onoise_" + name]]
        powers[label] = [a + b for a, b in zip(powers.get(label, [0.0] * len(squares)), squares)]
    for index, total in enumerate(vectors["onoise_spectrum"]):
        summed = sum(power[index] for power in powers.values())
        if abs(summed - total * total) > 0.01 * total * total:
            raise ValueError(f"devices add up to {math.sqrt(summed):g}, the total is {total:g}")
    return vectors["frequency"], {label: [math.sqrt(p) for p in power] for label, power in powers.items()}


def noise_parts(stored, hold, compare, gm_s, impedance_ohm, transimpedance, integration_s):
    """Noise power of X - XR at the strobe in V^2, by part and device.

    stored, hold and compare are (frequencies, {device: density}) of the fine gates' difference
    in the fine phase, and of X - XR with the hold engaged and with it open. The stored part
    is the gates' noise over the whole band, which their switch and capacitor limit, times the
    fine memory's gm; the hold's sampled noise stays on X - XR when the hold opens; the
    compare part is the short-circuit current (X - XR over impedance_ohm, a list over the
    compare plot's frequencies) in the band of an integration over integration_s. Currents
    reach the strobe through transimpedance (V at the strobe per A into X).
    """
    if integration_s <= 0 or gm_s <= 0 or transimpedance <= 0:
        raise ValueError("integration, gm and transimpedance must be positive")
    compare_frequencies, compare_densities = compare
    if len(impedance_ohm) != len(compare_frequencies):
        raise ValueError("impedance and compare noise have different frequencies")
    parts = {"stored": {}, "hold": {}, "compare": {}}
    frequencies, densities = stored
    for device, density in densities.items():
        parts["stored"][device] = band_power(frequencies, density, NOISE_LOW_HZ, NOISE_HIGH_HZ) * (gm_s * transimpedance) ** 2
    frequencies, densities = hold
    for device, density in densities.items():
        parts["hold"][device] = band_power(frequencies, density, NOISE_LOW_HZ, NOISE_HIGH_HZ)
    for device, density in compare_densities.items():
        current = [d / z for d, z in zip(density, impedance_ohm)]
        parts["compare"][device] = (band_power(compare_frequencies, current, NOISE_LOW_HZ, 1 / (2 * integration_s))
                                    * transimpedance ** 2)
    return parts


def noise_pct(power_v2, slope_v):
    """rms of a power at the latch input in % of Rref, through the slope of X - XR per unit of
    fuse resistance over Rref."""
    if slope_v == 0:
        raise ValueError("no slope")
    return math.sqrt(power_v2) / abs(slope_v) * 100


def largest_devices(parts, count):
    """[(device, power summed over the parts, {part: power})], largest first."""
    devices = {}
    for part, powers in parts.items():
        for device, power in powers.items():
            devices.setdefault(device, {})[part] = power
    ranked = sorted(devices.items(), key=lambda item: -sum(item[1].values()))
    return [(device, sum(shares.values()), shares) for device, shares in ranked[:count]]


def block_label(device):
    """The block that holds a device: its instance path less the device, bench elements under
    "bench"; an extracted cell's devices are renumbered, so its fingers are told apart only
    by block."""
    return device.rpartition(".")[0] or "bench"


def by_block(parts):
    """The parts' powers summed by block."""
    return {part: _summed(powers, block_label) for part, powers in parts.items()}


def _summed(powers, label):
    summed = {}
    for device, power in powers.items():
        summed[label(device)] = summed.get(label(device), 0) + power
    return summed


def reference_noise(parts, resistors=REFERENCE_RESISTORS):
    """Power of the reference resistors summed over the parts; rppd silent in .noise, or a
    resistor missing from the stored part, raises, since the figure would then miss them."""
    missing = [name for name in resistors if parts["stored"].get(name, 0) <= 0]
    if missing:
        raise ValueError("no noise from rppd " + ", ".join(missing))
    return sum(parts[part].get(name, 0) for part in parts for name in resistors)


# bounce and misread

def bounce_pct(window_shifts):
    """Worst magnitude of each window, summed, since one bit can take an edge in each."""
    if not window_shifts or any(not shifts for shifts in window_shifts.values()):
        raise ValueError("a window without shifts")
    return sum(max(abs(shift) for shift in shifts) for shifts in window_shifts.values())


def bounce_with_mismatch_pct(nominal_pct, spread_pct):
    """The nominal sample's summed shift plus three sigma of its spread over mismatch."""
    if spread_pct < 0:
        raise ValueError("a spread is never negative")
    return nominal_pct + 3 * spread_pct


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

mismatch_header = bounce_transfer.mismatch_header


def seed_deck(text, balance_ua):
    """The latch deck for a mismatch sample: its bisection over +-LATCH_SEED_SPAN_UA about
    the nominal sample's balance, one run fewer for the half span, and no slope runs."""
    low = (balance_ua - LATCH_SEED_SPAN_UA) * 1e-6
    high = (balance_ua + LATCH_SEED_SPAN_UA) * 1e-6
    changes = [("let low = -3e-6\nlet high = 3e-6\nlet slope_runs = 2\n",
                f"let low = {low:.6g}\nlet high = {high:.6g}\nlet slope_runs = 0\n"),
               ("let bisections = 8\n", "let bisections = 7\n"),
               ("if (high lt 2.9e-6) and (low gt -2.9e-6)\n",
                f"if (high lt {high - 0.1e-6:.6g}) and (low gt {low + 0.1e-6:.6g})\n")]
    for old, new in changes:
        if text.count(old) != 1:
            raise ValueError(f"the latch deck has no single {old.strip()!r}")
        text = text.replace(old, new)
    return text


class Runner:
    """Decks through the sign-off header and netlist, each in its own folder."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist

    def text(self, path):
        # the sign-off netlist carries every cell, so a bench's own schematic includes go
        return (ROOT / path).read_text().replace(CELLS_INCLUDE, "* cells from the sign-off netlist")

    def deck(self, path, header=None, text=None):
        deck = search.build(text or self.text(path), ROOT, header or self.header, self.netlist)
        return spice_run.with_method(deck, spice_run.current_method(deck))

    def run(self, name, text):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        output, _ = spice_run.run(text, folder, name)
        return output, folder

    def figures(self, name, path, names, header=None, text=None):
        output, _ = self.run(name, self.deck(path, header, text))
        return readout.parse_figures(output, names)


def read_columns(path, count):
    """Rows of count numbers from an ngspice wrdata file."""
    rows = []
    for line in pathlib.Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count:
            raise ValueError(f"{path}: garbled line {line!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: empty")
    return rows


def read_table(path):
    """Two columns (frequency, value) of an ngspice wrdata file."""
    rows = read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def noise_run(runner):
    """Device densities of the three phases, the fine memories' gm and the impedance of X - XR."""
    output, folder = runner.run("noise", runner.deck("model/noise.sp"))
    readout.parse_figures(output, ["noise_files", "fine_x_v", "held_x_v", "open_x_v"])
    plots = {part: device_densities(read_raw(folder / f"{name}_noise.raw"))
             for part, name in [("stored", "fine"), ("hold", "hold"), ("compare", "compare")]}
    gm_rows = read_columns(folder / "fine_gm.txt", 4)
    gm_s = (gm_rows[0][1] + gm_rows[0][3]) / 2
    frequencies, impedance = read_table(folder / "compare_impedance.txt")
    if len(frequencies) != len(plots["compare"][0]) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(frequencies, plots["compare"][0])):
        raise ValueError("noise and impedance frequencies differ")
    return plots, gm_s, impedance


def bounce_quiet(runner):
    deck = bounce_transfer.build([], False, ROOT, runner.header, runner.netlist)
    output, _ = runner.run("bounce_quiet", deck)
    return bounce_transfer.quiet_run(output)


def bounce_run(runner, known, window, polarity, before_ns):
    return bounce_transfer.refine(known, window, polarity, before_ns, f"bounce_{window}_{polarity}",
                                  ROOT, runner.folder, runner.header, runner.netlist)


def after_lat_run(runner, known):
    folder = runner.folder / "after_lat"
    folder.mkdir(parents=True, exist_ok=True)
    return bounce_transfer.decision_window(known, THRESHOLD_PLACED_PCT, "after_lat", ROOT, folder,
                                           runner.header, runner.netlist)


def window_worst(entries):
    """(shift, where) of the largest magnitude among (shift, where) entries."""
    if not entries:
        raise ValueError("a window without shifts")
    return max(entries, key=lambda entry: abs(entry[0]))


def decision_margin(rows, capture_ns):
    """Least time from a run's decision to the capture, ns."""
    if not rows:
        raise ValueError("no runs")
    return min(capture_ns - bounce_transfer.decided_at(row, capture_ns) for row in rows)


def after_lat_report(fuses, capture_ns, rows):
    """(lines to print, shifts) of the window after LAT. A run that misreads gives the lines
    of a misread probability of 1, with its fuse and edge, and no shifts."""
    edges = [row for row in rows if row["kind"] == "edge"]
    lines = [f"model: window after LAT, {len(edges)} edges and {len(rows) - len(edges)} runs without one, "
             f"capture {capture_ns:.1f} ns"]
    found = bounce_transfer.misreads(rows, fuses, capture_ns)
    for row, reason in found:
        lines.append(f"model: misread after LAT, {bounce_transfer.describe(row, fuses)}: {reason}")
    if found:
        row, reason = found[0]
        lines.append(f"model: misread probability 1, {bounce_transfer.describe(row, fuses)}: {reason}")
        lines.append("misread_log10 = 0")
        return lines, None
    latest = bounce_transfer.latest_decision(rows)
    quiet = max(row["decision_ns"] for row in rows if row["kind"] == "quiet")
    lines += [f"after_lat_decision_ns = {latest['decision_ns']:.3f}",
              f"after_lat_margin_ns = {decision_margin(rows, capture_ns):.3f}",
              f"after_lat_quiet_decision_ns = {quiet:.3f}",
              f"model: latest decision after LAT with {bounce_transfer.describe(latest, fuses)}"]
    return lines, bounce_transfer.decision_shifts(rows, fuses)


def worst_points(corner, path=bounce_transfer.TABLE):
    return bounce_transfer.positions(corner, path)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header_path = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    runner = Runner(folder, header_path, os.environ["SIGNOFF_NETLIST"])
    points = worst_points(corner)

    jobs = {
        "bounce_quiet": lambda: bounce_quiet(runner),
        "latch": lambda: runner.figures("latch", "model/latch_offset.sp",
                                        ["rref_ohm", "istored_ua", "residual_pct", "balance_ua", "offset_ua",
                                         "mv_per_ua", "integration_ns"]),
        "threshold": lambda: runner.figures("threshold", "benches/threshold.sp", ["error_pct"]),
        "kick": lambda: runner.figures("kick", "model/reset_kick.sp",
                                       ["residual_a_pct", "residual_after_0_pct", "residual_after_1_pct"]),
        "column": lambda: runner.figures("column", "benches/column.sp", ["sns_at_lat_signed_uv"]),
        "leakage": lambda: runner.figures("leakage", "model/leakage.sp",
                                          ["rref_ohm", "iref_ua", "column_off_na", "reference_off_na"]),
        "noise": lambda: noise_run(runner),
    }
    for (window, polarity), before in points.items():
        jobs[f"bounce_{window}_{polarity}"] = (lambda w=window, p=polarity, b=before: bounce_run(
            runner, results["bounce_quiet"], w, p, b))
    jobs["after_lat"] = lambda: after_lat_run(runner, results["bounce_quiet"])
    if corner == "tt":
        header_text = pathlib.Path(header_path).read_text()
        for seed in LATCH_MISMATCH_SEEDS:
            sample_header = folder / f"header_seed{seed}.spice"
            sample_header.write_text(mismatch_header(header_text, seed))
            jobs[f"latch_seed{seed}"] = (lambda h=str(sample_header), s=seed: runner.figures(
                f"latch_seed{s}", "model/latch_offset.sp", ["istored_ua", "offset_ua"], header=h,
                text=seed_deck(runner.text("model/latch_offset.sp"), results["latch"]["balance_ua"])))

    # one run at a time, in the order above, since the refinements need the quiet run and
    # the seeded samples the nominal balance; a job that fails is reported, and the figures
    # that need it are not printed
    results, failed = {}, {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for name, job in jobs.items():
            try:
                results[name] = pool.submit(job).result()
            except (RuntimeError, ValueError, KeyError, OSError) as error:
                failed[name] = error
    for name, error in failed.items():
        print(f"model: run {name} failed: {error!r}")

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
    if have("noise", "latch", "bounce_quiet"):
        plots, gm_s, impedance = results["noise"]
        latch = results["latch"]
        slope = results["bounce_quiet"][0]
        parts = noise_parts(plots["stored"], plots["hold"], plots["compare"], gm_s, impedance,
                            latch["mv_per_ua"] * 1e3, latch["integration_ns"] * 1e-9)
        print(f"noise_gm_us = {gm_s * 1e6:.3f}")
        print(f"noise_slope_mv_per_pct = {abs(slope) * 10:.4f}")
        for part in NOISE_PARTS:
            print(f"noise_{part}_pct = {noise_pct(sum(parts[part].values()), slope):.5f}")
        print(f"noise_rppd_pct = {noise_pct(reference_noise(parts), slope):.5f}")
        noise_sigma = noise_pct(sum(sum(powers.values()) for powers in parts.values()), slope)
        print(f"noise_sigma_pct = {noise_sigma:.5f}")
        for kind, grouped in [("device", parts), ("block", by_block(parts))]:
            for name, power, shares in largest_devices(grouped, NOISE_DEVICES_LISTED):
                split = ", ".join(f"{part} {noise_pct(shares.get(part, 0), slope):.4f}" for part in NOISE_PARTS)
                print(f"model: noise of {kind} {name}: {noise_pct(power, slope):.4f}% ({split})")

    try:
        mismatch_corner, mismatch_spread = bounce_transfer.mismatch_spread()
    except (ValueError, OSError) as error:
        print(f"model: {error}")
        mismatch_spread = None
    # window after LAT: a decision after the capture or a wrong DOUT there is a misread outright
    decision_shifts = None
    misread = False
    if have("after_lat"):
        lines, decision_shifts = after_lat_report(*results["after_lat"])
        print("\n".join(lines))
        misread = decision_shifts is None
    else:
        print("model: no window after LAT, its run failed")

    bounces = [f"bounce_{window}_{polarity}" for window, polarity in points]
    if have(*bounces) and decision_shifts is not None and noise_sigma is not None and mismatch_spread is not None:
        entries = {}
        for (window, polarity) in points:
            row = results[f"bounce_{window}_{polarity}"]
            entries.setdefault(window, []).append((row[3], f"refined, {polarity} {row[2]:.2f} ns before"))
            print(f"model: bounce {window} {polarity} worst {row[3]:+.3f}% at {row[2]:.2f} ns before "
                  f"(DOUT {row[4]:+.3f}%)")
        # the plan's second window runs from the fine sample through the latch's aperture, so
        # the decision window's edges before LAT and those from LAT to the strobe both join it
        for window, shifts in decision_shifts.items():
            for row, shift in shifts:
                entries["lat"].append((shift, f"marginal fuses, {bounce_transfer.describe(row)}"))
            if window == "after_lat" and shifts:
                print(f"bounce_after_lat_pct = {max(abs(shift) for _, shift in shifts):.4f}")
        windows = {window: [shift for shift, _ in values] for window, values in entries.items()}
        nominal_bounce = bounce_pct(windows)
        for window, values in entries.items():
            shift, where = window_worst(values)
            print(f"bounce_{window}_pct = {abs(shift):.4f}")
            print(f"model: bounce {window} worst {shift:+.3f}%, {where}")
        print(f"bounce_nominal_pct = {nominal_bounce:.4f}")
        print(f"bounce_mismatch_spread_pct = {mismatch_spread:.4f}")
        print(f"model: bounce spread over seeded samples at {mismatch_corner}, from model/bounce_worst.toml")
        bounce = bounce_with_mismatch_pct(nominal_bounce, mismatch_spread)
        print(f"bounce_pct = {bounce:.4f}")
        print(f"misread_log10 = {misread_log10(bounce, noise_sigma):.4f}")
    elif not misread:
        print("model: no misread probability, a bounce or noise run failed")
    print("model: every figure above comes from the model, with its terms from block runs at the corner;"
          " the noise is an estimate from .noise")


if __name__ == "__main__":
    main()
