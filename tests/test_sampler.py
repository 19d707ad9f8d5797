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


# CLOCK FROM THE PHASE BUFFER

DRIVE = {"amplitude_v": 0.073, "common_v": 0.50, "source_ohms": 1200.0}


def sine_of(line):
    """Offset, amplitude, frequency and phase (degrees) of a sin() source line."""
    values = line.split("sin(")[1].rstrip(")").split()
    offset, amplitude, frequency, _, _, phase = (float(v) for v in values)
    return offset, amplitude, frequency, phase


@pytest.mark.parametrize("rise", [0.0, 30e-12, 180e-12, 260e-12])
def test_clock_lines_cross_rising_at_rise(rise):
    lines = sampler.clock_lines(DRIVE, rise).splitlines()
    offset_p, amplitude_p, frequency, phase = sine_of(lines[0])
    offset_n, amplitude_n, _, _ = sine_of(lines[1])
    assert (offset_p, offset_n) == (0.5, 0.5)
    assert amplitude_p == pytest.approx(0.073) and amplitude_n == pytest.approx(-0.073)
    assert frequency == pytest.approx(4e9)
    t = np.arange(0, 1e-9, 0.1e-12)
    diff = 2 * amplitude_p * np.sin(2 * np.pi * frequency * t + np.radians(phase))
    edges = sampler.falling_edges(t, -diff, 0.0)
    assert edges.size >= 3
    offset = ((edges - rise) / 250e-12 + 0.5) % 1 - 0.5
    assert np.abs(offset).max() < 1e-3
    assert "1200.00" in lines[2] and "phase_buf lower=1" in lines[4]


def test_clock_lines_garbled_drive_raises():
    with pytest.raises(ValueError):
        sampler.clock_lines({"amplitude_v": 0.07, "common_v": 0.5}, 0.0)
    with pytest.raises(ValueError):
        sampler.clock_lines(dict(DRIVE, amplitude_v=float("nan")), 0.0)
    with pytest.raises(ValueError):
        sampler.clock_lines(dict(DRIVE, source_ohms=-1.0), 0.0)


def test_rise_delay_known_shift():
    t = np.arange(0, 2e-9, 0.5e-12)
    source = np.sin(2 * np.pi * 4e9 * t)
    late = np.sin(2 * np.pi * 4e9 * (t - 60e-12))
    assert sampler.rise_delay(t, source, late) == pytest.approx(60e-12, abs=0.1e-12)
    # an inverted clock is half a period away, not the same edge
    assert sampler.rise_delay(t, source, -late) == pytest.approx(185e-12, abs=0.1e-12)


def test_rise_delay_raises_on_dead_or_drifting_clock():
    t = np.arange(0, 2e-9, 0.5e-12)
    source = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(ValueError):
        sampler.rise_delay(t, source, 1e-3 * np.ones_like(t))
    drifting = np.sin(2 * np.pi * 4.4e9 * t)
    with pytest.raises(ValueError):
        sampler.rise_delay(t, source, drifting)


def test_clock_phase_of_shifted_clock():
    t = np.arange(0, 12e-9, 1e-12)
    centre = sampler.FIRST_EDGE + 0.5 * sampler.UI
    for shift in (0.0, 0.1, -0.2):
        clock = np.sin(2 * np.pi * 4e9 * (t - centre - shift * sampler.UI))
        assert sampler.clock_phase(t, clock, settle=8) == pytest.approx(shift, abs=2e-3)
    with pytest.raises(ValueError):
        sampler.clock_phase(t, np.ones_like(t), settle=8)


def test_stack_headroom_rejects_garbled_clock_levels():
    corner = sampler.sim.Corner("tt", "tt", 0.7, 25.0)
    with pytest.raises(ValueError):
        sampler.stack_headroom(corner, {"s0_high_v": 0.55})
    with pytest.raises(ValueError):
        sampler.stack_headroom(corner, {"s0_high_v": 0.28, "s0_low_v": 0.55})
    with pytest.raises(ValueError):
        sampler.stack_headroom(corner, {"s0_high_v": float("nan"), "s0_low_v": 0.28})


# SAMPLING INSTANTS

UI = sampler.UI


def test_sweep_pwl_places_both_edges_each_period():
    plus, minus, stop = sampler.sweep_pwl(500e-12, [-10e-12, 0.0, 10e-12], +1, 0.5, 0.25,
                                          lead=1)
    times = [float(t[:-1]) * 1e-12 for t in plus.split()[0::2]]
    values = [float(v) for v in plus.split()[1::2]]
    # lead period at the first offset, then the sweep; each edge is 30 ps long
    centres = [(a + b) / 2 for a, b in zip(times[1::2], times[2::2])]
    expected = [500e-12 + 2 * k * UI + half * UI + offset
                for k, offset in enumerate([-10e-12, -10e-12, 0.0, 10e-12]) for half in (0, 1)]
    assert centres == pytest.approx(expected, abs=1e-15)
    assert values[0] == pytest.approx(0.4375) and values[2] == pytest.approx(0.5625)
    assert stop == pytest.approx(500e-12 + 10 * UI)
    inverted, _, _ = sampler.sweep_pwl(500e-12, [0.0], -1, 0.5, 0.25, lead=1)
    assert float(inverted.split()[1]) == pytest.approx(0.5625)
    assert [float(v) for v in minus.split()[1::2]] == pytest.approx([1 - v for v in values])


def test_sweep_pwl_rejects_bad_polarity_and_overlap():
    with pytest.raises(ValueError):
        sampler.sweep_pwl(500e-12, [0.0], 0, 0.5, 0.25)
    with pytest.raises(ValueError):
        sampler.sweep_pwl(500e-12, [0.0, -120e-12], 1, 0.5, 0.25, lead=0)


def ideal_sweep(instant=3e-12, offsets=np.arange(-20e-12, 21e-12, 2e-12), polarity=1):
    """Clock, data and an ideal latch that takes the data instant after each rising
    clock crossing and holds it for half a period."""
    t = np.arange(0, (len(offsets) + 1) * 2 * UI, 0.25e-12)
    clock = np.sin(2 * np.pi * t / (2 * UI))
    data = np.full_like(t, -polarity * 0.125)
    latch = np.zeros_like(t)
    for k, offset in enumerate(offsets):
        rise = k * 2 * UI
        high = (t >= rise + offset) & (t < rise + UI + offset)
        data[high] = polarity * 0.125
        hold = (t >= rise) & (t < rise + UI)
        latch[hold] = 0.3 * (polarity if offset < instant else -polarity)
    return t, data, clock, latch


def test_edge_samples_and_flip_of_ideal_latch():
    offsets = np.arange(-20e-12, 21e-12, 2e-12)
    t, data, clock, latch = ideal_sweep(3e-12, offsets)
    pins, at_edge, decided = sampler.edge_samples(t, data, clock, latch, True, read_before=5e-12)
    # the clock's first rise is at zero and has no crossing before it, so sample k is
    # offset k + 1; a step edge on a 0.25 ps grid crosses within half a point
    assert pins.size == offsets.size - 1
    assert pins == pytest.approx(offsets[1:], abs=0.13e-12)
    assert at_edge[0] > 0 > at_edge[-1]
    assert sampler.flip_offset(pins, decided, +1) == pytest.approx(3e-12, abs=1.01e-12)
    # falling data edges: the new level after the edge is low
    t, data, clock, latch = ideal_sweep(-7e-12, offsets, polarity=-1)
    pins, _, decided = sampler.edge_samples(t, data, clock, latch, True, read_before=5e-12)
    assert sampler.flip_offset(pins, decided, -1) == pytest.approx(-7e-12, abs=1.01e-12)


def test_edge_samples_raise_on_garbled_waves():
    t, data, clock, latch = ideal_sweep()
    with pytest.raises(ValueError):
        sampler.edge_samples(t, data[:-1], clock, latch, True)
    with pytest.raises(ValueError):
        sampler.edge_samples(t, np.full_like(t, 0.1), clock, latch, True)
    with pytest.raises(ValueError):
        sampler.edge_samples(t, np.where(t > 1e-9, np.nan, data), clock, latch, True)


def test_flip_offset_in_either_order_and_swapped_edge_raises():
    offsets = np.arange(0, 10) * 0.5e-12
    decisions = np.where(offsets < 2.2e-12, 1.0, -1.0)
    assert sampler.flip_offset(offsets, decisions, +1) == pytest.approx(2.25e-12)
    assert sampler.flip_offset(offsets[::-1], decisions[::-1], +1) == pytest.approx(2.25e-12)
    with pytest.raises(ValueError, match="old level"):
        sampler.flip_offset(offsets, decisions, -1)
    with pytest.raises(ValueError):
        sampler.flip_offset(offsets, np.ones_like(offsets), +1)
    twice = decisions.copy()
    twice[-1] = 1.0
    with pytest.raises(ValueError):
        sampler.flip_offset(offsets, twice, +1)


def test_transition_width_of_ramps():
    offsets = np.arange(-50e-12, 51e-12, 1e-12)
    ramp = np.clip(offsets / 20e-12, -1, 1)        # 40 ps from end to end
    assert sampler.transition_width(offsets, ramp) == pytest.approx(32e-12, abs=0.1e-12)
    assert sampler.transition_width(offsets, -ramp) == pytest.approx(32e-12, abs=0.1e-12)
    wide = np.clip(offsets / 40e-12, -1, 1)
    assert sampler.transition_width(offsets, wide) == pytest.approx(64e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        sampler.transition_width(offsets, np.zeros_like(offsets))
    with pytest.raises(ValueError):
        sampler.transition_width(offsets[:52], ramp[:52])


def test_sampling_phase_adds_skew_and_moves_to_4ghz():
    drive = {"c90_to_s0_rise_s": 66e-12, "c90_to_s0_fall_s": 64e-12, "frequency_hz": 4e9}
    found = sampler.sampling_phase({"even_s": -3e-12, "odd_s": -2e-12}, drive, 18e-12)
    assert found["sample_even_s"] == pytest.approx(63e-12)
    assert found["sample_odd_s"] == pytest.approx(62e-12)
    assert found["ideal_s"] == pytest.approx(44.5e-12)
    assert found["eye_even_s"] == pytest.approx(81e-12)
    # a ring 2% slow has a quarter period 1.25 ps too long
    slow = dict(drive, frequency_hz=4e9 / 1.02)
    moved = sampler.sampling_phase({"even_s": -3e-12, "odd_s": -2e-12}, slow)
    assert moved["sample_even_s"] == pytest.approx(63e-12 - 1.25e-12)


def test_sampling_phase_raises_on_missing_or_garbled_input():
    drive = {"c90_to_s0_rise_s": 66e-12, "c90_to_s0_fall_s": 64e-12, "frequency_hz": 4e9}
    with pytest.raises(ValueError):
        sampler.sampling_phase({"even_s": 0.0}, drive)
    with pytest.raises(ValueError):
        sampler.sampling_phase({"even_s": 0.0, "odd_s": 0.0},
                               {k: v for k, v in drive.items() if k != "c90_to_s0_fall_s"})
    with pytest.raises(ValueError):
        sampler.sampling_phase({"even_s": float("nan"), "odd_s": 0.0}, drive)
    with pytest.raises(ValueError):
        sampler.sampling_phase({"even_s": 0.0, "odd_s": 0.0}, dict(drive, c90_to_s0_rise_s=200e-12))


def test_an_operating_point_inside_the_rails_passes():
    sampler.op_inside_supply({"tail": 0.247, "qp": 0.734, "vbn": 0.393, "low": -0.05}, 0.735)


@pytest.mark.parametrize("value", [-2.4e32, 2.4e16, 0.9, -0.2, float("nan")])
def test_an_operating_point_off_the_rails_fails(value):
    with pytest.raises(ValueError):
        sampler.op_inside_supply({"tail": 0.247, "qp": value}, 0.735)


def test_no_operating_point_fails():
    with pytest.raises(ValueError):
        sampler.op_inside_supply({}, 0.7)
