import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bounce_transfer  # noqa: E402
import haifuse_model as model  # noqa: E402
import search  # noqa: E402
import spice_run  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

needs_ngspice = pytest.mark.usefixtures("ngspice")


# probability

def test_tail_at_six_sigma():
    # 0.5 erfc(6 / sqrt 2) = 9.866e-10
    assert model.log10_tail(6.0) == pytest.approx(math.log10(9.8659e-10), abs=1e-4)


def test_tail_is_continuous_where_the_series_takes_over():
    exact = math.log10(0.5 * math.erfc(30.0 / math.sqrt(2)))
    assert model.log10_tail(30.0) == pytest.approx(exact, abs=1e-4)
    assert model.log10_tail(29.99) == pytest.approx(exact + 0.01 * 30 / math.log(10), abs=2e-3)
    assert -400 < model.log10_tail(40.0) < exact


def test_misread_from_margin_over_noise():
    # 2.5% margin less 1% of bounce over 0.25% of noise is 6 sigma
    assert model.misread_log10(1.0, 0.25) == pytest.approx(math.log10(9.8659e-10), abs=1e-4)


def test_misread_with_bounce_beyond_the_margin_is_likely():
    assert model.misread_log10(3.5, 0.25) > -0.5


def test_misread_needs_noise():
    with pytest.raises(ValueError):
        model.misread_log10(1.0, 0.0)


def test_quadrature_of_three_terms():
    assert model.quadrature(3.0, 4.0, 12.0) == pytest.approx(13.0)


# nominal terms

def test_wire_term():
    assert model.column_wire_pct(2000.0) == pytest.approx(-0.25)


def test_signs_of_the_current_terms():
    assert model.s2i_pct(0.3) == pytest.approx(-0.3)
    assert model.reset_kick_pct(0.1, 0.3) == pytest.approx(-0.2)
    assert model.latch_pct(0.5, 100.0) == pytest.approx(0.5)
    assert model.settling_pct(20.0) == pytest.approx(0.01)
    assert model.leakage_pct(80.0, 75.0, 100.0) == pytest.approx(0.005)


def test_nominal_is_the_sum():
    assert model.nominal_pct({"a": 0.25, "b": -0.1, "c": 0.05}) == pytest.approx(0.2)


def test_latch_offset_from_sizes():
    # input pair 2.2 mV, each hold level 1.33 mV, the two levels' difference 1.87 mV
    assert model.latch_offset_mv() == pytest.approx(2.890, abs=0.002)


def test_spread():
    assert model.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.29099, abs=1e-5)
    with pytest.raises(ValueError):
        model.spread([1.0])


# noise

def decade_points(low, high, per_decade=20):
    count = round(math.log10(high / low) * per_decade)
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def test_band_rms_of_a_flat_density():
    frequencies = decade_points(1e6, 1e10)
    rms = model.band_rms(frequencies, [1e-8] * len(frequencies), 1e6, 1e10)
    assert rms == pytest.approx(1e-8 * math.sqrt(1e10 - 1e6), rel=1e-6)


def test_band_rms_needs_points_in_the_band():
    with pytest.raises(ValueError):
        model.band_rms([1e6, 2e6], [1.0, 1.0], 1e9, 1e10)


def test_read_table():
    frequencies, values = model.read_table(CASES / "table_good.txt")
    assert frequencies == [1e6, 1e7]
    assert values == [1e-8, 1e-8]


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_empty.txt", "table_absent.txt"])
def test_read_table_fails_on_bad_files(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        model.read_table(CASES / name)


def test_read_columns():
    rows = model.read_columns(CASES / "gm_good.txt", 4)
    assert rows[0] == [1e6, 1.2e-4, 1e6, 1.3e-4]
    with pytest.raises(ValueError):
        model.read_columns(CASES / "gm_garbled.txt", 4)
    with pytest.raises(ValueError):
        model.read_columns(CASES / "gm_good.txt", 2)


def test_raw_plot_by_device():
    frequencies, devices = model.device_densities(model.read_raw(CASES / "noise_good.raw"))
    assert frequencies == [1e6, 1e8, 1e10]
    # sources of a device are folded into it, a silent bench element stays at zero
    assert sorted(devices) == ["rpkgvdd", "xbias.xr3", "xsense.xmf"]
    assert devices["xsense.xmf"] == pytest.approx([3e-8] * 3)
    assert devices["xbias.xr3"] == pytest.approx([4e-8] * 3)


@pytest.mark.parametrize("name", ["noise_unbalanced.raw", "noise_garbled.raw", "table_good.txt", "absent.raw"])
def test_bad_raw_plots_fail(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        model.device_densities(model.read_raw(CASES / name))


def test_device_labels():
    assert model.device_label("n.xsense.xmf.nsg13_lv_pmos") == "xsense.xmf"
    assert model.device_label("n.xbias.xmain.xm2.nsg13_lv_pmos") == "xbias.xmain.xm2"
    assert model.device_label("rpkgvdd") == "rpkgvdd"


def flat(frequencies, density):
    return (frequencies, {"device": [density] * len(frequencies)})


def test_noise_parts_known_answers():
    wide = decade_points(1e6, 1e11)
    narrow = sorted(decade_points(1e6, 1e9) + [2.5e8])
    parts = model.noise_parts(flat(wide, 1e-8), flat(wide, 2e-8), flat(narrow, 1e-6),
                              gm_s=1e-4, impedance_ohm=[1e4] * len(narrow), transimpedance=2e4,
                              integration_s=2e-9)
    # gate noise times gm into the transimpedance; the hold's sampled voltage as it is
    assert parts["stored"]["device"] == pytest.approx((1e11 - 1e6) * 1e-16 * (1e-4 * 2e4) ** 2, rel=1e-6)
    assert parts["hold"]["device"] == pytest.approx((1e11 - 1e6) * 4e-16, rel=1e-6)
    # 1e-10 A per root hertz up to 1 / (2 x 2 ns)
    assert parts["compare"]["device"] == pytest.approx((2.5e8 - 1e6) * 1e-20 * 4e8, rel=1e-6)


def test_noise_parts_need_matching_impedance_and_a_window():
    wide = decade_points(1e6, 1e11)
    with pytest.raises(ValueError):
        model.noise_parts(flat(wide, 1e-8), flat(wide, 1e-8), flat(wide, 1e-8), 1e-4, [1e4] * 3, 1e4, 2e-9)
    with pytest.raises(ValueError):
        model.noise_parts(flat(wide, 1e-8), flat(wide, 1e-8), flat(wide, 1e-8), 1e-4, [1e4] * len(wide), 1e4, 0)


def test_noise_referred_through_the_slope():
    # 1.16 V per unit of fuse over Rref is 11.6 mV per %, so 2.9 mV rms is 0.25%
    assert model.noise_pct(2.9e-3 ** 2, 1.16) == pytest.approx(0.25)
    assert model.noise_pct(2.9e-3 ** 2, -1.16) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        model.noise_pct(1e-6, 0)


def test_largest_devices_in_either_order():
    parts = {"stored": {"a": 1.0, "b": 4.0}, "hold": {"a": 2.0}, "compare": {"b": 0.5, "c": 9.0}}
    assert [row[0] for row in model.largest_devices(parts, 2)] == ["c", "b"]
    reordered = {"compare": {"c": 9.0, "b": 0.5}, "hold": {"a": 2.0}, "stored": {"b": 4.0, "a": 1.0}}
    ranked = model.largest_devices(reordered, 3)
    assert [row[0] for row in ranked] == ["c", "b", "a"]
    assert ranked[1][1] == pytest.approx(4.5)
    assert ranked[1][2] == {"stored": 4.0, "compare": 0.5}


def test_noise_by_block():
    parts = {"stored": {"xsense.x26": 1.0, "xsense.x27": 2.0, "xbias.xmain.xm7": 4.0, "rpkgvdd": 0.5},
             "hold": {"xsense.x26": 1.0}, "compare": {}}
    blocks = model.by_block(parts)
    assert blocks["stored"] == {"xsense": 3.0, "xbias.xmain": 4.0, "bench": 0.5}
    assert blocks["hold"] == {"xsense": 1.0}
    assert [row[0] for row in model.largest_devices(blocks, 2)] == ["xsense", "xbias.xmain"]


def test_silent_rppd_fails():
    parts = {"stored": {"xbias.xr3": 1e-9, "xbias.xr6": 2e-9}, "hold": {"xbias.xr3": 1e-9}, "compare": {}}
    assert model.reference_noise(parts) == pytest.approx(4e-9)
    with pytest.raises(ValueError):
        model.reference_noise({"stored": {"xbias.xr3": 1e-9, "xbias.xr6": 0.0}, "hold": {}, "compare": {}})
    with pytest.raises(ValueError):
        model.reference_noise({"stored": {"xbias.xr3": 1e-9}, "hold": {}, "compare": {}})


# bounce

def test_bounce_sums_the_worst_of_each_window_in_either_order():
    assert model.bounce_pct({"phf": [1.0, -3.0], "lat": [0.5, -0.2]}) == pytest.approx(3.5)
    assert model.bounce_pct({"lat": [-0.2, 0.5], "phf": [-3.0, 1.0]}) == pytest.approx(3.5)


def test_bounce_needs_every_window():
    with pytest.raises(ValueError):
        model.bounce_pct({"phf": [1.0], "lat": []})


def test_bounce_adds_three_sigma_of_mismatch():
    assert model.bounce_with_mismatch_pct(0.5, 0.1) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        model.bounce_with_mismatch_pct(0.5, -0.1)


def test_estimates_without_dout():
    quiet, rows = bounce_transfer.shifts((CASES / "edge_output_estimates.txt").read_text(), "phf", "fall")
    assert quiet == pytest.approx(-0.2245)
    assert [row[2] for row in rows] == [1.0, 3.0, 5.0]
    assert rows[0][3] == pytest.approx(0.05)
    assert rows[1][4] is None
    assert bounce_transfer.worst(rows, 3)[2] == 5.0
    assert bounce_transfer.worst(list(reversed(rows)), 3)[2] == 5.0
    with pytest.raises(ValueError):
        bounce_transfer.worst(rows)


def test_shifts_from_an_edge_search():
    quiet, rows = bounce_transfer.shifts((CASES / "edge_output.txt").read_text(), "phf", "fall")
    assert quiet == pytest.approx(-0.375871)
    # the estimate against the quiet estimate, DOUT against the quiet trip point
    assert rows[0] == ("phf", "fall", 1.0, pytest.approx(5.047361), pytest.approx(4.847361))
    assert bounce_transfer.worst(rows)[2] == 1.0
    assert bounce_transfer.worst(list(reversed(rows)))[2] == 1.0


def test_shifts_need_the_quiet_estimate():
    text = (CASES / "edge_output.txt").read_text().replace("quiet_estimate_pct = -0.475871\n", "")
    with pytest.raises(ValueError):
        bounce_transfer.shifts(text, "phf", "fall")


def test_shifts_of_the_wrong_window_fail():
    with pytest.raises(ValueError):
        bounce_transfer.shifts((CASES / "edge_output.txt").read_text(), "lat", "fall")
    with pytest.raises(ValueError):
        bounce_transfer.shifts((CASES / "edge_output.txt").read_text(), "phf", "rise")


@pytest.mark.parametrize("name", ["edge_output_unbracketed.txt", "edge_output_no_quiet.txt",
                                  "edge_output_garbled.txt"])
def test_bad_edge_searches_fail(name):
    with pytest.raises(ValueError):
        bounce_transfer.shifts((CASES / name).read_text(), "phf", "fall")


def test_preamble_keeps_negative_signs_apart():
    text = bounce_transfer.preamble([("phf", "rise", 1.0), ("phf", "rise", 3.0)], False, (0.1, 1.0, 0.2))
    assert "compose edge_sign values (-1) (-1) (-1)" in text
    assert "compose edge_before values 1e-09 3e-09 3e-09" in text
    assert "let known = 1" in text
    assert "let dout_each = 1" in text
    assert "let dout_each = 0" in bounce_transfer.preamble([("lat", "fall", 1.0)], False, (0.1, 1.0, 0.2), False)


def test_edges_of_one_deck_share_a_polarity():
    with pytest.raises(ValueError):
        bounce_transfer.preamble([("lat", "rise", 1.0), ("lat", "fall", 3.0)], False, (0.1, 1.0, 0.2))


def test_edges_need_the_quiet_run():
    with pytest.raises(ValueError):
        bounce_transfer.preamble([("phf", "rise", 1.0)], False)
    assert "let known = 0" in bounce_transfer.preamble([], False)


def test_quiet_run():
    text = "quiet_slope = 0.35\nquiet_estimate = 0.998\nquiet_pct = -0.16\n"
    assert bounce_transfer.quiet_run(text) == (0.35, 0.998, -0.16)
    with pytest.raises(ValueError):
        bounce_transfer.quiet_run("quiet_slope = 0.35\nquiet_pct = -0.16\n")
    with pytest.raises(ValueError):
        bounce_transfer.quiet_run("quiet_slope = 0\nquiet_estimate = 1\nquiet_pct = 0\n")


def test_span_stays_in_the_window():
    assert bounce_transfer.span(1.0, "phf") == [0.0, 3.0]
    assert bounce_transfer.span(15.0, "phf") == [13.0, 15.0]
    assert bounce_transfer.span(7.0, "phf") == [5.0, 9.0]
    assert bounce_transfer.span(15.0, "lat") == [13.0, 17.0]
    assert bounce_transfer.span(49.0, "lat") == [47.0, 50.0]


def test_grid_steps_2_ns_over_15_ns_then_4_ns():
    assert bounce_transfer.grid("phf") == [1.0, 3.0, 5.0, 7.0, 9.0, 11.0, 13.0, 15.0]
    lat = bounce_transfer.grid("lat")
    assert lat[:8] == bounce_transfer.grid("phf")
    assert lat[8:] == [19.0, 23.0, 27.0, 31.0, 35.0, 39.0, 43.0, 47.0]


def test_golden_takes_two_ends_of_one_window():
    with pytest.raises(ValueError):
        bounce_transfer.preamble([("phf", "rise", 1.0), ("lat", "rise", 3.0)], True)


def test_collect_picks_the_worst_grid_point(tmp_path):
    table = bounce_transfer.collect(CASES / "parts", tmp_path)
    assert "phf_fall = 1.0" in table
    assert "phf_rise = 3.0" in table
    assert "lat_fall = 1.0" in table
    # refined latch input: 5.5 before PHF opens and 2.2 before LAT
    assert "bounce_pct = 7.7000" in table
    lines = (tmp_path / "tt.csv").read_text().split("\n")
    assert lines[0] == "window,polarity,edge_ns,shift_pct"
    assert "lat,rise,1.000,-2.0000" in lines
    assert len([line for line in lines if line.startswith("lat,rise,1.000")]) == 1


def test_collect_reads_the_grid_on_the_estimate(tmp_path):
    table = bounce_transfer.collect(CASES / "parts_estimate", tmp_path)
    for entry in ["phf_fall = 3.0", "phf_rise = 1.0", "lat_fall = 47.0", "lat_rise = 1.0", "bounce_pct = 0.5700"]:
        assert entry in table
    lines = (tmp_path / "slow.csv").read_text().split("\n")
    assert "phf,fall,3.000,0.2500" in lines
    assert "phf,fall,3.400,0.2600" in lines


def test_collect_takes_the_spread_of_the_samples(tmp_path):
    table = bounce_transfer.collect(CASES / "parts_estimate", tmp_path, CASES / "mismatch")
    (tmp_path / "table.toml").write_text(table)
    # summed shifts 0.50, 0.55 and 0.55
    assert "bounce_pct = [0.5000, 0.5500, 0.5500]" in table
    assert bounce_transfer.mismatch_spread(tmp_path / "table.toml") == ("fast", pytest.approx(0.0289, abs=1e-4))
    assert bounce_transfer.worst_corner(tmp_path / "table.toml") == "slow"


def test_collect_fails_on_samples_of_two_corners(tmp_path):
    with pytest.raises(ValueError):
        bounce_transfer.collect(CASES / "parts_estimate", tmp_path, CASES / "mismatch_two_corners")


def test_collect_fails_without_parts(tmp_path):
    with pytest.raises(ValueError):
        bounce_transfer.collect(tmp_path, tmp_path)


def test_part_without_dout_on_a_refined_line_fails(tmp_path):
    part = tmp_path / "tt.phf.fall.csv"
    part.write_text(bounce_transfer.PART_HEADER + "\nphf,fall,1.000,,0.2000,1\n")
    with pytest.raises(ValueError):
        bounce_transfer.read_part(part)


def test_window_sum_in_either_order():
    shifts = {("phf", "fall"): 0.3, ("phf", "rise"): -0.4, ("lat", "fall"): 0.1, ("lat", "rise"): -0.05}
    assert bounce_transfer.window_sum(shifts) == pytest.approx(0.5)
    assert bounce_transfer.window_sum(dict(reversed(list(shifts.items())))) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        bounce_transfer.window_sum({("phf", "fall"): 0.3})


def test_worst_points_need_every_window(tmp_path):
    with pytest.raises(ValueError):
        model.worst_points("tt", CASES / "worst_missing.toml")
    with pytest.raises(ValueError):
        model.worst_points("slow", CASES / "worst_missing.toml")


def test_worst_corner_and_spread_of_a_table():
    assert bounce_transfer.worst_corner(CASES / "table_with_mismatch.toml") == "slow"
    assert bounce_transfer.mismatch_spread(CASES / "table_with_mismatch.toml") == ("slow", 0.1)
    assert model.worst_points("tt", CASES / "table_with_mismatch.toml")[("lat", "rise")] == 1.0
    with pytest.raises(ValueError):
        bounce_transfer.mismatch_spread(CASES / "table_two_seeds.toml")
    with pytest.raises(ValueError):
        bounce_transfer.mismatch_spread(CASES / "worst_missing.toml")


def test_stored_table_is_complete():
    table = ROOT / "model" / "bounce_worst.toml"
    for corner in ["tt", "slow", "fast"]:
        assert len(model.worst_points(corner, table)) == 4
    assert bounce_transfer.mismatch_spread(table)[0] in ["tt", "slow", "fast"]


# headers

def test_mismatch_header():
    text = model.mismatch_header((CASES / "header_tt.spice").read_text(), 14)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerRES.lib res_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=14 method=gear" in text


def test_mismatch_header_needs_kit_sections():
    with pytest.raises(ValueError):
        model.mismatch_header(".option seed=1\n.temp 27\n", 3)


# latch deck of a mismatch sample

def test_seed_deck_centres_the_span_on_the_balance():
    text = model.seed_deck((ROOT / "model" / "latch_offset.sp").read_text(), 0.2)
    assert "let low = -1.3e-06\nlet high = 1.7e-06\nlet slope_runs = 0" in text
    assert "let bisections = 7\n" in text
    assert "if (high lt 1.6e-06) and (low gt -1.2e-06)" in text


def test_seed_deck_fails_on_another_deck():
    with pytest.raises(ValueError):
        model.seed_deck((ROOT / "model" / "noise.sp").read_text(), 0.2)


# edge search on the stand-in path

def toy_edges(tmp_path, name, edges, golden, known=None, circuit="", control=""):
    (tmp_path / "header.spice").write_text("* corner\n.option method=gear reltol=1e-4\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    text = bounce_transfer.deck_text(edges, golden, known).replace(
        ".include $ROOT/benches/fixture_twobit.inc", ".include $ROOT/tests/cases/model/toy_twobit.inc\n" + circuit)
    text = text.replace(".include $ROOT/benches/edge_search.inc",
                        f".control\n{control}\n.endc\n.include $ROOT/benches/edge_search.inc")
    deck = search.build(text, ROOT, str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    output, retried = spice_run.run(deck, tmp_path, name)
    assert retried is None
    return output


TOY_KNOWN = (1.2, 0.998, 0.0)


@needs_ngspice
def test_quiet_edge_search_on_the_stand_in(tmp_path):
    output = toy_edges(tmp_path, "quiet", [], False)
    slope, estimate, quiet = bounce_transfer.quiet_run(output)
    # 12 mV for 1% of Rref, balance at 0.998 and DOUT at 1.000 Rref
    assert slope == pytest.approx(1.2, rel=1e-3)
    assert estimate == pytest.approx(0.998, abs=1e-5)
    assert abs(quiet) <= 0.05
    assert "retried = 0" in output


@needs_ngspice
@pytest.mark.parametrize("polarity, sign", [("fall", 1), ("rise", -1)])
def test_golden_search_finds_the_known_worst_edge(tmp_path, polarity, sign):
    output = toy_edges(tmp_path, "golden", [("phf", polarity, 0.0), ("phf", polarity, 3.0)], True, TOY_KNOWN)
    _, rows = bounce_transfer.shifts(output, "phf", polarity)
    (_, _, before, estimate, dout), = rows
    # the peak is 1.2 ns before PHF opens, 40 mV of 12 mV a % less the ramp's smoothing
    assert before == pytest.approx(1.2, abs=0.1)
    assert sign * estimate == pytest.approx(3.25, abs=0.05)
    assert abs(dout - estimate) <= 0.1
    # nine golden-section runs and two DOUT runs, all continued from the shared run
    assert "transients = 11" in output
    assert "retried = 0" in output


@needs_ngspice
def test_collapsed_shared_run_is_rerun_in_the_deck(tmp_path):
    clean = toy_edges(tmp_path, "clean", [("phf", "fall", 0.0), ("phf", "fall", 3.0)], True, TOY_KNOWN)
    collapsed = toy_edges(tmp_path, "collapse", [("phf", "fall", 0.0), ("phf", "fall", 3.0)], True, TOY_KNOWN,
                          circuit=".param collapse_at=50n", control="alter rtriggerpath = 1")
    assert collapsed.count(spice_run.COLLAPSE) == 1
    assert spice_run.deck_retries(collapsed) == 1
    assert "run again by trap" in collapsed
    assert bounce_transfer.shifts(collapsed, "phf", "fall")[1][0][3] == pytest.approx(
        bounce_transfer.shifts(clean, "phf", "fall")[1][0][3], abs=0.01)


@needs_ngspice
def test_collapse_of_the_edge_search_by_both_methods_fails(tmp_path):
    with pytest.raises(RuntimeError, match="both methods"):
        toy_edges(tmp_path, "collapse", [("phf", "fall", 0.0), ("phf", "fall", 3.0)], True, TOY_KNOWN,
                  circuit=".param collapse_at=50n rtrigger=1")
    assert not list(tmp_path.glob("collapse_*.sp")), "the deck is never run again whole"


def test_build_takes_the_headers_method(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    for method, flag in [("gear", 1), ("trap", 0)]:
        (tmp_path / "header.spice").write_text(f"* corner\n.option seed=1 method={method}\n")
        deck = bounce_transfer.build([], False, ROOT, str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
        assert deck.count("let gear_first =") == 1
        assert f"let gear_first = {flag}\n" in deck


def test_with_method_sets_the_latch_decks_method():
    deck = model.search.build((ROOT / "model" / "latch_offset.sp").read_text(), ROOT, "h.spice", "n.spice")
    assert "let gear_first = 0\n" in spice_run.with_method(deck, "trap")
    assert "let gear_first = 1\n" in spice_run.with_method(deck, "gear")
    # ngspice integrates by trap where no option names a method
    assert "let gear_first = 0\n" in spice_run.with_method(deck, None)
    assert spice_run.with_method("t\nop\n", "trap") == "t\nop\n"
    with pytest.raises(ValueError):
        spice_run.with_method(deck + spice_run.GEAR_LINE, "gear")


@needs_ngspice
def test_error_current_is_set_again_after_snload(continued_runs):
    # the latch deck continues each trial from a run saved before the error current steps in,
    # and sets the step on the loaded circuit
    circuit = "step\nierror 0 a pwl(0 0 10n 0 10.5n 0)\nr1 a 0 1k\nc1 a 0 1p\n"
    alter = "alter @ierror[pwl] = [ 0 0 10n 0 10.5n {current} ]\n"
    figures = continued_runs(circuit, "9n", "30n", "20n",
                             [("positive", alter.format(current="1m")), ("negative", alter.format(current="-2m"))])
    assert figures["positive"] == pytest.approx(1.0, abs=1e-3)
    assert figures["negative"] == pytest.approx(-2.0, abs=1e-3)


@needs_ngspice
def test_golden_search_before_lat_continues_from_the_select(tmp_path):
    # edges after the select: every run continues from the one saved before the select, and
    # the stand-in sees no edge there
    output = toy_edges(tmp_path, "lat", [("lat", "rise", 0.0), ("lat", "rise", 3.0)], True, TOY_KNOWN)
    (_, _, before, estimate, dout), = bounce_transfer.shifts(output, "lat", "rise")[1]
    assert 0.0 <= before <= 3.0
    assert abs(estimate) < 0.01
    assert abs(dout) <= 0.1
    assert output.count("Snapshot saved") == 1
    assert "transients = 11" in output


# window after LAT

DECISION_FUSES = [(0.975, 0), (1.025, 1), (500.0, 1)]
DECISION_GRID = [-1.0, 0.0, 3.0]


def decision_case(replace=None):
    text = (CASES / "decision_output.txt").read_text()
    if replace:
        old, new = replace
        assert old in text
        text = text.replace(old, new)
    return bounce_transfer.decision_rows(text, 3)


def test_decision_grid_is_fine_near_lat_and_coarser_later():
    grid = bounce_transfer.decision_grid()
    assert grid[:9] == [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]
    assert grid[9:] == [3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0, 15.0]


def test_decision_fuses_sit_either_side_of_the_quiet_trip_point():
    fuses = bounce_transfer.decision_fuses(-0.2, 2.5)
    assert [expected for _, expected in fuses] == [0, 1, 1]
    assert fuses[0][0] == pytest.approx(0.973)
    assert fuses[1][0] == pytest.approx(1.023)
    assert fuses[2][0] == bounce_transfer.OPEN_RATIO
    with pytest.raises(ValueError):
        bounce_transfer.decision_fuses(-0.2, 0)


def test_decision_preamble():
    text = bounce_transfer.decision_preamble(DECISION_FUSES, [-2.0, -0.5, 1.0, 15.0])
    assert "compose fuse_ratio values 0.975 1.025 500 500" in text
    assert "compose edge_after values (-2e-09) (-5e-10) (1e-09) (1.5e-08) (1.5e-08)" in text
    assert "let edges = 4" in text
    assert "let fuses = 3" in text
    assert "let reach = 5e-10" in text
    assert text.count(spice_run.GEAR_LINE.strip()) == 1
    with pytest.raises(ValueError):
        bounce_transfer.decision_preamble(DECISION_FUSES, [1.0, -2.0])
    with pytest.raises(ValueError):
        bounce_transfer.decision_preamble([], [1.0])


def test_decision_rows():
    capture, rows = decision_case()
    assert capture == 148.0
    assert len(rows) == 27
    assert rows[0] == {"kind": "quiet", "fuse": 0, "sign": 0, "after_ns": 0.0, "lat_ns": 125.25, "decision_ns": 5.25,
                       "strobe_ns": 2.75, "input_mv": -30.0, "dout": 0.001}
    undecided = [row for row in rows if row["decision_ns"] is None]
    assert [(row["fuse"], row["sign"], row["after_ns"]) for row in undecided] == [(1, -1, 0.0)]


@pytest.mark.parametrize("replace", [
    ("edge 0 1 -1 125.25 5.4 2.75 -36 0.001", "edge 0 1 -1 125.25 5.4 2.75 -36"),
    ("edge 0 1 -1 125.25 5.4", "edge 3 1 -1 125.25 5.4"),
    ("edge 0 1 -1 125.25 5.4", "edge 0 2 -1 125.25 5.4"),
    ("quiet 1 0 0", "quiet 1 1 0"),
    ("edge 0 1 -1 125.25 5.4", "edge 0 1 -1 125.25 -2"),
    ("capture_ns = 148\n", ""),
    ("transients = 33\n", ""),
    ("edge 0 1 -1 125.25 5.4", "edge 0 1 -1 125.25 x"),
    ("edge 0 1 -1 125.25 5.4", "edge 0 1 -1 125.25 nan"),
])
def test_bad_decision_output_fails(replace):
    with pytest.raises(ValueError):
        decision_case(replace)


def test_decision_coverage():
    capture, rows = decision_case()
    bounce_transfer.check_coverage(rows, 3, DECISION_GRID, capture)
    # a missing level run, an edge out of order or a series cut short before its decision
    with pytest.raises(ValueError, match="level"):
        bounce_transfer.check_coverage([row for row in rows if row["kind"] != "level" or row["fuse"] != 1],
                                       3, DECISION_GRID, capture)
    with pytest.raises(ValueError, match="grid"):
        bounce_transfer.check_coverage(rows, 3, [-1.0, 1.0, 3.0], capture)
    cut = [row for row in rows if not (row["fuse"] == 2 and row["sign"] == 1 and row["after_ns"] == 3.0)]
    with pytest.raises(ValueError, match="stop"):
        bounce_transfer.check_coverage(cut, 3, DECISION_GRID, capture)
    with pytest.raises(ValueError, match="quiet"):
        bounce_transfer.check_coverage(rows[1:], 3, DECISION_GRID, capture)


def test_decision_series_may_stop_past_its_decision():
    capture, rows = decision_case()
    grid = [-1.0, 0.0, 3.0, 6.0]
    with pytest.raises(ValueError, match="stop"):
        bounce_transfer.check_coverage(rows, 3, grid, capture)
    # the open fuse's edge 3 ns after LAT begins 0.75 ns after a decision 2 ns after LAT
    fuse_open = [dict(row, fuse=0, decision_ns=2.0 if row["after_ns"] == 3.0 else row["decision_ns"])
                 for row in rows if row["fuse"] == 2]
    bounce_transfer.check_coverage(fuse_open, 1, grid, capture)
    # but the series must stop there
    further = fuse_open + [dict(row, after_ns=6.0) for row in fuse_open if row["after_ns"] == 3.0]
    with pytest.raises(ValueError, match="stop"):
        bounce_transfer.check_coverage(further, 1, grid, capture)


def test_misreads_of_the_decision_window():
    capture, rows = decision_case()
    found = bounce_transfer.misreads(rows, DECISION_FUSES, capture)
    assert [(row["fuse"], row["sign"], row["after_ns"], reason) for row, reason in found] == [
        (1, -1, 0.0, "no decision before the capture")]
    # a late decision, a level between the logic levels and a wrong level each count
    late = dict(rows[0], decision_ns=23.0)
    between = dict(rows[1], dout=0.5)
    wrong = dict(rows[2], dout=0.1)
    found = bounce_transfer.misreads([late, between, wrong, rows[3]], DECISION_FUSES, capture)
    assert [reason for _, reason in found] == ["no decision before the capture", "DOUT at 0.50 of the supply",
                                               "DOUT reads 0"]
    assert bounce_transfer.misreads([dict(rows[0], dout=0.9)], DECISION_FUSES, capture)[0][1] == "DOUT reads 1"


def test_latest_decision_in_either_order():
    capture, rows = decision_case()
    decided = [row for row in rows if row["decision_ns"] is not None]
    assert bounce_transfer.latest_decision(decided)["decision_ns"] == 7.2
    assert bounce_transfer.latest_decision(list(reversed(decided)))["decision_ns"] == 7.2
    with pytest.raises(ValueError):
        bounce_transfer.latest_decision(rows)
    # 148 ns less 125.25 + 7.2 ns
    assert model.decision_margin(decided, capture) == pytest.approx(15.55)
    assert model.decision_margin(list(reversed(decided)), capture) == pytest.approx(15.55)
    assert model.decision_margin(rows, capture) == pytest.approx(0.0)


def test_decision_shifts_on_the_latch_input():
    capture, rows = decision_case()
    # the zero of X - XR between the 0.975 and 1.025 Rref fuses, quiet at 1.000 Rref; an edge
    # from the strobe on and the open fuse are left out
    windows = bounce_transfer.decision_shifts(rows, DECISION_FUSES)
    shifts = {window: {(row["sign"], row["after_ns"]): shift for row, shift in values}
              for window, values in windows.items()}
    assert shifts["lat"] == pytest.approx({(1, -1.0): 0.5, (-1, -1.0): -0.25})
    assert shifts["after_lat"] == pytest.approx({(1, 0.0): 0.25, (-1, 0.0): -0.75})
    entries = [(shift, key) for key, shift in shifts["after_lat"].items()]
    assert model.window_worst(entries) == (pytest.approx(-0.75), (-1, 0.0))
    assert model.window_worst(list(reversed(entries))) == (pytest.approx(-0.75), (-1, 0.0))
    with pytest.raises(ValueError):
        model.window_worst([])


def test_decision_shift_ignores_a_change_of_slope():
    capture, rows = decision_case()
    # both latch inputs 20% larger under the edge: the zero stays at 1.000 Rref; both 6 mV
    # higher, 0.5% of Rref at 12 mV a %: it moves down by 0.5%
    quiet = [row for row in rows if row["kind"] == "quiet"]
    edge = [dict(row, kind="edge", sign=1, after_ns=0.5, input_mv=1.2 * row["input_mv"]) for row in quiet]
    raised = [dict(row, kind="edge", sign=-1, after_ns=0.5, input_mv=row["input_mv"] + 6) for row in quiet]
    windows = bounce_transfer.decision_shifts(quiet + edge + raised, DECISION_FUSES)
    assert [shift for _, shift in windows["after_lat"]] == pytest.approx([0.0, -0.5])


def test_decision_shifts_need_both_marginal_fuses():
    capture, rows = decision_case()
    with pytest.raises(ValueError, match="quiet"):
        bounce_transfer.decision_shifts([row for row in rows if row["kind"] != "quiet"], DECISION_FUSES)
    unpaired = [row for row in rows if not (row["fuse"] == 1 and row["after_ns"] == 0.0 and row["sign"] == 1)]
    with pytest.raises(ValueError, match="other fuse"):
        bounce_transfer.decision_shifts(unpaired, DECISION_FUSES)
    with pytest.raises(ValueError):
        bounce_transfer.decision_shifts(rows, DECISION_FUSES[:1] + DECISION_FUSES[2:])
    # a latch input that falls with the fuse has no crossing
    swapped = [dict(row, input_mv=-row["input_mv"]) if row["kind"] == "quiet" else row for row in rows]
    with pytest.raises(ValueError, match="rise"):
        bounce_transfer.decision_shifts(swapped, DECISION_FUSES)


def test_describe_names_the_fuse_and_the_edge():
    _, rows = decision_case()
    assert bounce_transfer.describe(rows[0], DECISION_FUSES) == "fuse 0.9750 Rref, quiet"
    assert bounce_transfer.describe(rows[3], DECISION_FUSES) == "fuse 0.9750 Rref, supply held before a fall edge"
    edge = [row for row in rows if row["fuse"] == 2 and row["sign"] == -1 and row["kind"] == "edge"][0]
    assert bounce_transfer.describe(edge, DECISION_FUSES) == "open fuse, rise edge -1.00 ns from LAT"
    assert bounce_transfer.describe(edge) == "rise edge -1.00 ns from LAT"


# decision window on the stand-in path

def toy_decision(tmp_path, name, grid, circuit="", control=""):
    (tmp_path / "header.spice").write_text("* corner\n.option method=gear reltol=1e-4\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    fuses = bounce_transfer.decision_fuses(0.0, 2.5)
    text = bounce_transfer.decision_deck_text(fuses, grid).replace(
        ".include $ROOT/benches/fixture_twobit.inc", ".include $ROOT/tests/cases/model/toy_decision.inc\n" + circuit)
    text = text.replace(".include $ROOT/benches/decision_edges.inc",
                        f".control\n{control}\n.endc\n.include $ROOT/benches/decision_edges.inc")
    deck = search.build(text, ROOT, str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    deck = spice_run.with_method(deck, spice_run.current_method(deck))
    output, retried = spice_run.run(deck, tmp_path, name)
    assert retried is None
    capture, rows = bounce_transfer.decision_rows(output, len(fuses))
    bounce_transfer.check_coverage(rows, len(fuses), grid, capture)
    return output, fuses, capture, rows


@needs_ngspice
def test_decision_window_on_the_stand_in(tmp_path):
    grid = bounce_transfer.decision_grid()
    output, fuses, capture, rows = toy_decision(tmp_path, "window", grid)
    assert capture == 148.0
    assert bounce_transfer.misreads(rows, fuses, capture) == []
    # quiet the latch decides at 130.7 ns, LAT crossing half the supply at 125.25 ns
    assert all(row["decision_ns"] == pytest.approx(5.45, abs=0.05) for row in rows if row["kind"] == "quiet")
    # VDD low at 129 ns holds it to 140.5 ns: a falling edge that has ended by then, or a
    # rising one that has not begun
    latest = bounce_transfer.latest_decision(rows)
    assert latest["decision_ns"] == pytest.approx(15.25, abs=0.05)
    assert model.decision_margin(rows, capture) == pytest.approx(7.5, abs=0.05)
    late = {(row["sign"], row["after_ns"]) for row in rows
            if row["kind"] == "edge" and row["fuse"] == 0 and row["decision_ns"] > 10}
    assert {after for sign, after in late if sign == 1} == {-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 3.0}
    assert {after for sign, after in late if sign == -1} == {4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0, 15.0}
    # the falling edges stop at 132 ns, the first more than 0.5 ns past a decision at 130.7 ns
    assert max(row["after_ns"] for row in rows if row["sign"] == 1) == 7.0
    # an edge between 124 ns and the strobe moves X - XR by 6 mV, 0.5% of Rref, against the
    # trip point's direction for VDD falling
    windows = bounce_transfer.decision_shifts(rows, fuses)
    fall = [shift for row, shift in windows["after_lat"] if row["sign"] == 1]
    rise = [shift for row, shift in windows["after_lat"] if row["sign"] == -1]
    assert max(fall) == pytest.approx(0.5, abs=0.02)
    assert min(rise) == pytest.approx(-0.5, abs=0.02)
    # the strobe comes 3 ns after LAT
    assert max(row["after_ns"] for row, _ in windows["after_lat"]) <= 3.0
    assert max(abs(shift) for _, shift in windows["lat"]) == pytest.approx(0.5, abs=0.02)
    assert "transients = 117" in output
    assert "retried = 0" in output
    assert output.count("Snapshot saved") == 9


@needs_ngspice
def test_decision_window_stops_past_the_decision(tmp_path):
    grid = bounce_transfer.decision_grid()
    output, fuses, capture, rows = toy_decision(tmp_path, "prompt", grid, circuit=".param late=130.2n")
    # every decision at 130.7 ns, so the edge at 132 ns is the first more than 0.5 ns past it
    assert max(row["after_ns"] for row in rows) == 7.0
    assert len([row for row in rows if row["kind"] == "edge"]) == 6 * 14
    assert "transients = 102" in output


@needs_ngspice
def test_decision_after_the_capture_is_a_misread(tmp_path):
    output, fuses, capture, rows = toy_decision(tmp_path, "late", [-1.0, 1.0, 5.0], circuit=".param late=150n")
    found = bounce_transfer.misreads(rows, fuses, capture)
    assert found
    assert all(reason == "no decision before the capture" for _, reason in found)
    assert {(row["sign"], row["after_ns"]) for row, _ in found if row["kind"] == "edge"} == {
        (1, -1.0), (1, 1.0), (-1, 5.0)}
    assert {(row["kind"], row["sign"]) for row, _ in found if row["kind"] != "edge"} == {("level", -1)}
    # the fuses that must read 1 read 0 at the capture
    assert all(row["dout"] < 0.2 for row, _ in found)


@needs_ngspice
def test_collapsed_run_of_the_decision_window_is_rerun(tmp_path):
    grid = [-1.0, 1.0]
    clean = toy_decision(tmp_path, "clean", grid)[3]
    output, _, _, collapsed = toy_decision(tmp_path, "collapse", grid, circuit=".param collapse_at=50n",
                                           control="alter rtriggerpath = 1")
    assert output.count(spice_run.COLLAPSE) == 1
    assert spice_run.deck_retries(output) == 1
    assert len(collapsed) == len(clean)
    for before, after in zip(clean, collapsed):
        assert after["input_mv"] == pytest.approx(before["input_mv"], abs=0.1)
        assert after["decision_ns"] == pytest.approx(before["decision_ns"], abs=0.05)


@needs_ngspice
def test_decision_window_collapsing_by_both_methods_fails(tmp_path):
    with pytest.raises(RuntimeError, match="both methods"):
        toy_decision(tmp_path, "collapse", [-1.0, 1.0], circuit=".param collapse_at=50n rtrigger=1")


def test_after_lat_report_of_a_misread():
    capture, rows = decision_case()
    lines, shifts = model.after_lat_report(DECISION_FUSES, capture, rows)
    assert shifts is None
    assert lines[-1] == "misread_log10 = 0"
    assert lines[-2] == ("model: misread probability 1, fuse 1.0250 Rref, rise edge +0.00 ns from LAT: "
                         "no decision before the capture")
    assert not [line for line in lines if line.startswith("after_lat_")]


def test_after_lat_report_of_a_window_read_right():
    capture, rows = decision_case()
    right = [row for row in rows if not (row["kind"] == "edge" and row["sign"] == -1 and row["after_ns"] == 0.0)]
    lines, shifts = model.after_lat_report(DECISION_FUSES, capture, right)
    assert "after_lat_decision_ns = 7.200" in lines
    assert "after_lat_margin_ns = 15.550" in lines
    assert "after_lat_quiet_decision_ns = 5.300" in lines
    assert not [line for line in lines if "misread" in line]
    assert [shift for _, shift in shifts["after_lat"]] == pytest.approx([0.25])
