import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import sampler  # noqa: E402

VDD = 0.7
STEP = 1e-12


def word_waves(words, period=500e-12, skew=60e-12):
    """clk2g and dout waves for a list of 4-bit words, dout0 first in each word.

    dout changes skew after the clk2g rise, so the fall sits mid-word."""
    time = np.arange(0, (len(words) + 1) * period, STEP)
    clk2g = np.where((time % period) < period / 2, VDD, 0.0)
    douts = [np.zeros_like(time) for _ in range(4)]
    for index, word in enumerate(words):
        start = index * period + skew
        mask = (time >= start) & (time < start + period)
        for lane in range(4):
            douts[lane][mask] = VDD * word[lane]
    return time, clk2g, douts


# PRBS AND STIMULUS

def test_prbs7_period_and_balance():
    bits = sampler.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert "1" * 7 in "".join(map(str, bits)) and "0" * 7 not in "".join(map(str, bits[:127]))


def test_prbs7_zero_seed_raises():
    with pytest.raises(ValueError):
        sampler.prbs7(10, seed=0)


def test_data_pwl_levels_and_edges():
    plus, minus = sampler.data_pwl([0, 1, 1, 0], 0.5, 0.25)
    values_plus = [float(v) for v in plus.split()[1::2]]
    values_minus = [float(v) for v in minus.split()[1::2]]
    assert values_plus[0] == pytest.approx(0.4375)
    assert max(values_plus) == pytest.approx(0.5625)
    assert all(a + b == pytest.approx(1.0) for a, b in zip(values_plus, values_minus))
    times = [float(t[:-1]) for t in plus.split()[0::2]]
    assert times[1:3] == pytest.approx([200 + 125 - 15, 200 + 125 + 15])


# BIT RECOVERY

def test_falling_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([1.0, 1.0, 0.0, 1.0])
    assert sampler.falling_edges(time, wave, 0.25) == pytest.approx([1.75])


def test_recover_bits_order_and_read_edge():
    words = [(1, 0, 0, 0), (0, 1, 1, 0), (1, 1, 1, 0)]
    time, clk2g, douts = word_waves(words)
    times, bits = sampler.recover_bits(time, clk2g, douts, VDD)
    assert list(bits[:12]) == [1, 0, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0]
    assert times[:5] == pytest.approx([250e-12] * 4 + [750e-12], abs=2e-12)


def test_recover_bits_swapped_clock_edge_reads_other_word():
    words = [(1, 0, 0, 0), (0, 1, 1, 0), (1, 1, 1, 0)]
    time, clk2g, douts = word_waves(words, skew=310e-12)
    _, bits = sampler.recover_bits(time, clk2g, douts, VDD)
    assert list(bits[:8]) == [0, 0, 0, 0, 1, 0, 0, 0]


def test_recover_bits_garbled_raises():
    time, clk2g, douts = word_waves([(1, 0, 1, 0)])
    with pytest.raises(ValueError):
        sampler.recover_bits(time, clk2g, douts[:3], VDD)
    with pytest.raises(ValueError):
        sampler.recover_bits(time, clk2g, douts[:3] + [douts[3][:-5]], VDD)
    bad = douts[0].copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        sampler.recover_bits(time, clk2g, [bad] + douts[1:], VDD)
    with pytest.raises(ValueError):
        sampler.recover_bits(time, np.zeros_like(time), douts, VDD)
    with pytest.raises(ValueError):
        sampler.recover_bits(time[::-1], clk2g, douts, VDD)


# LATENCY SEARCH

def test_search_finds_known_latency():
    sent = np.array(sampler.prbs7(200))
    received = np.concatenate([np.zeros(9, int), sent])[:190]
    offset, errors, checked = sampler.search_latency(sent, received, 32, 127, range(-20, 20))
    assert (offset, errors, checked) == (-9, 0, 127)


def test_search_counts_errors():
    sent = np.array(sampler.prbs7(200))
    received = sent.copy()
    received[[40, 41, 100]] ^= 1
    received[10] ^= 1                    # in the settling bits, not counted
    assert sampler.search_latency(sent, received, 32, 127, [0]) == (0, 3, 127)


def test_search_unequal_candidates_both_orders():
    sent = np.array(sampler.prbs7(200))
    received = np.concatenate([np.zeros(5, int), sent])
    received[50] ^= 1
    assert sampler.search_latency(sent, received, 32, 127, [-5, -4])[:2] == (-5, 1)
    assert sampler.search_latency(sent, received, 32, 127, [-4, -5])[:2] == (-5, 1)


def test_search_bad_input_raises():
    sent = np.array(sampler.prbs7(200))
    with pytest.raises(ValueError):
        sampler.search_latency(sent, sent[:100], 32, 127, [0])
    with pytest.raises(ValueError):
        sampler.search_latency(sent, sent, 32, 127, [])
    with pytest.raises(ValueError):
        sampler.search_latency(sent, sent * 2, 32, 127, [0])
    with pytest.raises(ValueError):
        sampler.search_latency(sent[:100], sent, 32, 127, [0])


def test_causal_offsets_exclude_early_reads():
    centres = (np.arange(200) + 0.5) * 125e-12
    reads = np.repeat(np.arange(1, 60) * 500e-12, 4)
    offsets = sampler.causal_offsets(centres, reads, 32, 127, 64 * 125e-12)
    for offset in offsets:
        delay = reads[32 - offset:159 - offset] - centres[32:159]
        assert np.all(delay > 0)
    assert min(offsets) > -64 and max(offsets) <= 0
    with pytest.raises(ValueError):
        sampler.causal_offsets(centres, reads[:100], 32, 127, 64 * 125e-12)
