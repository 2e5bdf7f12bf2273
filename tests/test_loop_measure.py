"""Known answers for the loop bench's modulus sampling and counting."""

import numpy as np
import pytest

from benches import edges, loop

INPUT_PERIOD = 8e-9 / 13.93


def divider_run(moduli, step=2e-12):
    """Input clock, divider edges and modulus bits of a divider that takes each value one edge late."""
    clock_edges = np.cumsum(np.full(int(sum(moduli)) + 40, INPUT_PERIOD))
    index = np.cumsum(moduli) + 20
    divided = clock_edges[index]
    time = np.arange(0, clock_edges[-1], step)
    clock = 1.2 * ((((time % INPUT_PERIOD) / INPUT_PERIOD) < 0.5) ^ 1)
    # the value for interval n is written 0.5 ns after edge n-2
    written = np.concatenate([[0.0], divided[:-2] + 0.5e-9])
    bits = {}
    for bit in range(5):
        levels = np.array([(modulus >> bit) & 1 for modulus in moduli[1:]])
        bits[f"v(m{bit})"] = 1.2 * levels[np.searchsorted(written, time, side="right") - 1]
    wave = {"time": time, "v(xts.clk_div)": clock, **bits}
    return wave, divided


def test_moduli_follow_latency():
    print("loop: modulus in force one edge before the interval it sets")
    moduli = [14, 13, 15, 12, 14, 14, 13, 15, 16, 12, 14]
    wave, divided = divider_run(moduli)
    commanded = loop.cycle_moduli(wave, divided, 0.6)
    assert list(commanded[1:]) == moduli[2:]


def test_counts_match_moduli():
    print("loop: counted input edges between divider edges")
    moduli = [14, 13, 15, 12, 14, 16, 13]
    wave, divided = divider_run(moduli)
    counted = loop.counted_moduli(wave, divided, 0.6)
    assert list(counted) == moduli[1:]


def test_count_is_not_half():
    print("loop: counting both clock edges would double the count")
    moduli = [14, 14, 14, 14]
    wave, divided = divider_run(moduli)
    both = edges.rising_edges(wave["time"], wave["v(xts.clk_div)"], 0.6)
    both = np.sort(np.concatenate([both, edges.rising_edges(wave["time"], 1.2 - wave["v(xts.clk_div)"], 0.6)]))
    assert np.count_nonzero((both > divided[0]) & (both <= divided[1])) == 28
    assert list(loop.counted_moduli(wave, divided, 0.6)) == [14, 14, 14]
