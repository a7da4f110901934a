import pytest

from benches import bounce_sweep


def test_phases_follow_the_two_bit_fixture():
    lines = bounce_sweep.phases(2)
    assert bounce_sweep.pwl(lines["phf"]) == (
        "pwl(0n 0 50n 0 50.5n {vdd} 75n {vdd} 75.5n 0 200n 0 200.5n {vdd} 225n {vdd} 225.5n 0)")
    assert bounce_sweep.pwl(lines["lat"]) == (
        "pwl(0n 0 125n 0 125.5n {vdd} 225n {vdd} 225.5n 0 275n 0 275.5n {vdd})")
    assert bounce_sweep.pwl(lines["sel1"]) == "pwl(0n 0 250n 0 250.5n {vdd} 300n {vdd} 300.5n 0)"
    assert set(lines) == {"phc", "phf", "lat", "selref", "sel0", "sel1"}


def test_pwl_needs_a_start_and_ordered_edges():
    with pytest.raises(ValueError, match="start at 0"):
        bounce_sweep.pwl([(5, True)])
    with pytest.raises(ValueError, match="comes before"):
        bounce_sweep.pwl([(0, False), (100, True), (50, False)])


def test_misreads_known_answer():
    pattern = [0.95, 3.0]
    text = "bit 0 0 0\nbit 0 1 1\nbit 1 0 1\nbit 1 1 0\n"
    assert bounce_sweep.misreads(text, pattern, 2) == [(1, 0, 1), (1, 1, 0)]


@pytest.mark.parametrize("text, message", [
    ("bit 0 0 0\nbit 0 1 1\nbit 1 0 0\n", "not reported"),
    ("bit 0 0 0\nbit 0 1 1\nbit 1 0 0\nbit 1 1 1 7\n", "garbled"),
    ("bit 0 0 0\nbit 0 0 0\nbit 0 1 1\nbit 1 0 0\nbit 1 1 1\n", "twice"),
])
def test_misreads_bad_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        bounce_sweep.misreads(text, [0.95, 3.0], 2)
