import pytest

from benches import readout


def test_parse_known_figures():
    text = "noise line\ndone_ns = 3.05e+03\nq0 = 1.19\nother = 4\n"
    assert readout.parse_figures(text, ["done_ns", "q0"]) == {"done_ns": 3050.0, "q0": 1.19}


def test_parse_missing_fails():
    with pytest.raises(ValueError, match="q1"):
        readout.parse_figures("q0 = 1\n", ["q0", "q1"])


def test_parse_garbled_fails():
    with pytest.raises(ValueError):
        readout.parse_figures("q0 = 1.2.3\n", ["q0"])
    with pytest.raises(ValueError):
        readout.parse_figures("q0 = nan\n", ["q0"])


def test_parse_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        readout.parse_figures("q0 = 1\nq0 = 0\n", ["q0"])


def test_expected_word_polarity():
    assert readout.expected_bits([0.5, 0.95, 1.05, 3.0]) == [0, 0, 1, 1]


def test_pattern_holds_every_value_and_hard_orders():
    pattern = readout.PATTERN
    assert len(pattern) == 16
    for ratio in (0.5, 0.95, 1.05, 3.0):
        assert pattern.count(ratio) == 4
    pairs = list(zip(pattern, pattern[1:]))
    assert (3.0, 0.95) in pairs
    assert (0.5, 1.05) in pairs


def test_word_from_levels():
    assert readout.word_from_levels([1.2, 0.01, 1.1], 1.2) == [1, 0, 1]
    with pytest.raises(ValueError, match="q1"):
        readout.word_from_levels([1.2, 0.6], 1.2)


def test_bit_errors_counts_each_order():
    expected = [0, 0, 1, 1]
    assert readout.bit_errors([0, 0, 1, 1], expected) == 0
    assert readout.bit_errors([1, 1, 0, 0], expected) == 4
    assert readout.bit_errors([0, 1, 1, 1], expected) == 1
    with pytest.raises(ValueError):
        readout.bit_errors([0, 0, 1], expected)


def test_cycles_known_answer():
    period = 50e-9
    start = 125e-9
    # done rises 61 edges after start, a few ns after the edge
    assert readout.cycles(start + 61 * period + 3e-9, start, period) == 61
    assert readout.cycles(start + 30 * period + 3e-9, start, period) == 30
    with pytest.raises(ValueError):
        readout.cycles(start - period, start, period)


def test_aggressor_edges_alternate():
    edges = readout.aggressor_edges(10e-9, 16e-9, 50e-9)
    assert [polarity for _, polarity in edges] == ["fall", "rise", "fall"]
    assert edges[1][0] - edges[0][0] == pytest.approx(16e-9)
    assert edges[0][0] == pytest.approx(10.25e-9)


def test_closest_edge_either_side():
    edges = [(100e-9, "fall"), (200e-9, "rise")]
    assert readout.closest_edge(edges, [103e-9]) == pytest.approx(3e-9)
    assert readout.closest_edge(edges, [197e-9, 150e-9]) == pytest.approx(3e-9)
    assert readout.closest_edge(list(reversed(edges)), [150e-9, 197e-9]) == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        readout.closest_edge([], [1e-9])


def test_low_throughout_known_windows():
    # low from 10.5 to 110 ns and from 210.5 to 310 ns
    windows = [(20e-9, 100e-9), (20e-9, 115e-9), (120e-9, 200e-9), (215e-9, 300e-9), (0, 5e-9)]
    assert readout.low_throughout(10e-9, 100e-9, windows) == [0, 3]


def test_low_throughout_bad_input_fails():
    with pytest.raises(ValueError, match="ends before"):
        readout.low_throughout(0, 100e-9, [(50e-9, 40e-9)])
    with pytest.raises(ValueError, match="half period"):
        readout.low_throughout(0, 0.4e-9, [(1e-9, 2e-9)])


def test_edge_after_lands_in_every_bit_from_the_lead():
    # a 150 ns bit, a 75 ns half period: the edge at 827 ns repeats each 150 ns from 227 ns
    assert readout.edge_after(827e-9, 75e-9) == pytest.approx(227e-9)
    assert readout.edge_after(827e-9, 25e-9) == pytest.approx(127e-9)
    assert readout.edge_after(827e-9, 75e-9, lead_s=300e-9) == pytest.approx(377e-9)
    with pytest.raises(ValueError):
        readout.edge_after(50e-9, 75e-9)
    with pytest.raises(ValueError):
        readout.edge_after(827e-9, 0.0)


def test_fall_offset_is_signed_and_takes_only_vdd_down_edges():
    edges = readout.aggressor_edges(100e-9, 75e-9, 1e-6)
    # VDD-down edges begin at 100, 250, 400 ns; a VDD-up edge begins at 175 ns
    assert readout.fall_offset(edges, 250.8e-9) == pytest.approx(-0.8e-9)
    assert readout.fall_offset(edges, 249.5e-9) == pytest.approx(0.5e-9)
    assert readout.fall_offset(edges, 176e-9) == pytest.approx(74e-9)
    assert readout.fall_offset(list(reversed(edges)), 250.8e-9) == pytest.approx(-0.8e-9)
    with pytest.raises(ValueError):
        readout.fall_offset([(1e-9, "rise")], 0.0)
