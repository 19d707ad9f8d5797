import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import alignment, measure  # noqa: E402

PS = 1e-12
UI = 125 * PS
STEP = 0.25 * PS


def ring(period, count=20):
    rises = period * np.arange(count)
    c90 = period / 4 + period / 2 * np.arange(2 * count)
    return rises, c90


# FREE-RUNNING RING

def test_free_period_known():
    rises, _ = ring(252e-12)
    assert alignment.free_period(rises, 1e-9) == pytest.approx(252e-12)


def test_free_period_needs_periods_before_the_data():
    rises, _ = ring(250e-12)
    with pytest.raises(alignment.AlignmentError):
        alignment.free_period(rises, 0.6e-9)


@pytest.mark.parametrize("bad", [[], [0.0, np.nan, 1e-10, 2e-10, 3e-10], [[0.0, 1.0]]])
def test_free_period_garbled(bad):
    with pytest.raises(alignment.AlignmentError):
        alignment.free_period(bad, 1.0)


def test_frequency_moved_back_to_the_handed_vctrl():
    # measured 4.01 GHz with vctrl held 2 mV above the handed value
    found = alignment.frequency_at(1 / 4.01e9, 0.352, 0.350, 2.5e9)
    assert found == pytest.approx(4.01e9 - 5e6)
    below = alignment.frequency_at(1 / 4.01e9, 0.348, 0.350, 2.5e9)
    assert below == pytest.approx(4.01e9 + 5e6)


@pytest.mark.parametrize("period, kvco", [(0.0, 2.5e9), (-250e-12, 2.5e9), (np.nan, 2.5e9),
                                          (250e-12, 0.0), (250e-12, -1e9), (250e-12, "x")])
def test_frequency_rejects_garbled(period, kvco):
    with pytest.raises(alignment.AlignmentError):
        alignment.frequency_at(period, 0.35, 0.35, kvco)


# C90 CROSSING

def test_c90_crossing_known():
    # stage 2 crosses a quarter period after p0 - n0, then 40 ps through the buffer
    assert alignment.c90_crossing(0.0, 250 * PS, 40 * PS) == pytest.approx(102.5 * PS)
    assert alignment.c90_crossing(30 * PS, 250 * PS, 40 * PS) == pytest.approx(72.5 * PS)
    assert alignment.c90_crossing(0.0, 250 * PS, 70 * PS) == pytest.approx(7.5 * PS)


def test_c90_crossing_later_snapshot_crosses_earlier():
    early = alignment.c90_crossing(10 * PS, 250 * PS, 30 * PS)
    late = alignment.c90_crossing(-10 * PS, 250 * PS, 30 * PS)
    assert late - early == pytest.approx(20 * PS)


@pytest.mark.parametrize("args", [(0.0, 0.0, 30e-12), (0.0, -250e-12, 30e-12),
                                  (np.nan, 250e-12, 30e-12), (0.0, 250e-12, None)])
def test_c90_crossing_rejects_garbled(args):
    with pytest.raises(alignment.AlignmentError):
        alignment.c90_crossing(*args)


# FIRST EDGE

def rc_pulse(delay, tau, record=4e-9):
    """One-UI pulse response of a pure delay and one pole, as a sampled record."""
    times = np.arange(0.0, record, STEP)

    def step(t):
        return np.where(t > delay, 1 - np.exp(-(t - delay) / tau), 0.0)

    return 0.0, STEP, step(times) - step(times - UI)


def test_step_response_of_a_rectangle():
    times = np.arange(0.0, 2e-9, STEP)
    pulse = ((times >= 200 * PS) & (times < 200 * PS + UI)).astype(float)
    found = alignment.step_response(0.0, STEP, pulse, UI, np.array([100, 250, 900]) * PS)
    assert found == pytest.approx([0.0, 1.0, 1.0])


def test_step_latency_of_a_pole():
    t0, dt, pulse = rc_pulse(180 * PS, 20 * PS)
    expected = 180 * PS + 20 * PS * np.log(2.0)
    assert alignment.step_latency(t0, dt, pulse, UI) == pytest.approx(expected, abs=0.1 * PS)


def test_edge_arrival_carries_the_bits_before_it():
    delay, tau = 180 * PS, 40 * PS
    t0, dt, pulse = rc_pulse(delay, tau)
    b0, b1 = 200 * PS, 325 * PS
    # from rest to +1 at b0, then to -1 at b1
    found = alignment.edge_arrival(t0, dt, pulse, UI, [b0, b1], [1.0, -2.0], 1)
    ratio = np.exp(-(b1 - b0) / tau)
    expected = b1 + delay + tau * np.log(2 - ratio)
    assert found == pytest.approx(expected, abs=0.1 * PS)
    # the first bit has not reached its level, so the edge crosses early
    settled = b1 + delay + tau * np.log(2.0)
    assert found < settled - 0.5 * PS


def test_edge_arrival_of_a_rising_edge():
    delay, tau = 180 * PS, 30 * PS
    t0, dt, pulse = rc_pulse(delay, tau)
    b0, b1 = 200 * PS, 325 * PS
    found = alignment.edge_arrival(t0, dt, pulse, UI, [b0, b1], [-1.0, 2.0], 1)
    ratio = np.exp(-(b1 - b0) / tau)
    assert found == pytest.approx(b1 + delay + tau * np.log(2 - ratio), abs=0.1 * PS)


def test_edge_arrival_with_a_swapped_step_sign_raises():
    t0, dt, pulse = rc_pulse(180 * PS, 30 * PS)
    with pytest.raises(alignment.AlignmentError):
        alignment.edge_arrival(t0, dt, pulse, UI, [200 * PS, 450 * PS], [1.0, 2.0], 1)


@pytest.mark.parametrize("change", ["sizes", "which", "nan", "flat", "zero"])
def test_edge_arrival_rejects_garbled(change):
    t0, dt, pulse = rc_pulse(180 * PS, 30 * PS)
    times, sizes, which = [200 * PS, 450 * PS], [1.0, -2.0], 1
    if change == "sizes":
        sizes = [1.0]
    elif change == "which":
        which = 2
    elif change == "nan":
        pulse = pulse.copy()
        pulse[10] = np.nan
    elif change == "flat":
        pulse = np.zeros_like(pulse)
    else:
        sizes = [1.0, 0.0]
    with pytest.raises(alignment.AlignmentError):
        alignment.edge_arrival(t0, dt, pulse, UI, times, sizes, which)


# DRIVER SHIFT

def test_shift_puts_the_edge_on_the_lock_phase():
    c90, edge = 40 * PS, 700 * PS
    shift = alignment.start_shift(c90, UI, edge, -0.022, UI)
    assert 0 <= shift < UI
    arrival = edge + shift
    crossing = c90 + np.round((arrival - c90) / UI) * UI
    assert (crossing - arrival) / UI == pytest.approx(-0.022)


@pytest.mark.parametrize("lock", [0.1, -0.1])
def test_shift_sign_of_the_lock_phase(lock):
    c90, edge = 0.0, 10 * UI
    shift = alignment.start_shift(c90, UI, edge, lock, UI)
    assert shift == pytest.approx(np.mod(-lock, 1.0) * UI)


def test_shift_on_a_slow_model_ring():
    half = 126 * PS
    shift = alignment.start_shift(10 * PS, half, 1000 * PS, 0.05, UI)
    arrival = 1000 * PS + shift
    assert 0 <= shift < half
    assert np.mod(10 * PS - arrival, half) == pytest.approx(0.05 * UI)


@pytest.mark.parametrize("args", [(0.0, 0.0, 1e-9, 0.0, UI), (0.0, UI, 1e-9, 0.6, UI),
                                  (0.0, UI, np.nan, 0.0, UI), (0.0, UI, 1e-9, 0.0, -UI)])
def test_shift_rejects_garbled(args):
    with pytest.raises(alignment.AlignmentError):
        alignment.start_shift(*args)


def test_phase_difference_wraps():
    assert alignment.phase_difference(0.03, -0.02) == pytest.approx(0.05)
    assert alignment.phase_difference(-0.02, 0.03) == pytest.approx(-0.05)
    assert alignment.phase_difference(0.45, -0.45) == pytest.approx(-0.1)
    with pytest.raises(alignment.AlignmentError):
        alignment.phase_difference(np.nan, 0.0)


# EVERY TRANSITION

def brute_arrivals(pulse, bits, start, edges, ui=UI):
    """Crossings of the whole superposed waveform near each transition."""
    t0, dt, values = pulse
    grid = t0 + dt * np.arange(values.size)
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    changes = np.flatnonzero(np.diff(levels)) + 1
    times = np.concatenate([[start], edges])
    sizes = np.concatenate([[levels[0]], levels[changes] - levels[changes - 1]])
    clock = np.arange(0.0, times[-1] + 2e-9, STEP / 2)
    wave = np.zeros(clock.size)
    for at, size in zip(times, sizes):
        step = sum(np.interp(clock - at - m * ui, grid, values, left=0.0, right=0.0)
                   for m in range(int((clock[-1] - at) / ui) + 2))
        wave += size * step
    crossings = measure.crossings(clock, wave, 0.0, 0)
    latency = alignment.step_latency(t0, dt, values, ui)
    return np.array([crossings[np.argmin(np.abs(crossings - edge - latency))]
                     for edge in edges])


def test_every_transition_matches_the_whole_waveform():
    pulse = rc_pulse(180 * PS, 40 * PS, record=1.5e-9)
    bits = [1, 1, 0, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1]
    start = 200 * PS
    changes = np.flatnonzero(np.diff(bits)) + 1
    rng = np.random.default_rng(3)
    edges = start + changes * UI + rng.normal(0.0, 1.25 * PS, changes.size)
    found = alignment.transition_arrivals(*pulse, UI, bits, start, edges)
    assert found == pytest.approx(brute_arrivals(pulse, bits, start, edges), abs=0.1 * PS)
    # the pattern spreads the crossings, and each one moves with its own edge only
    latency = found - edges
    assert np.ptp(latency) > 1 * PS
    shifted = edges.copy()
    shifted[4] += 2 * PS
    moved = alignment.transition_arrivals(*pulse, UI, bits, start, shifted)
    assert moved[4] - found[4] == pytest.approx(2 * PS, abs=0.05 * PS)
    assert moved[:4] == pytest.approx(found[:4], abs=1e-15)


def test_transitions_after_a_long_run_fold_the_old_steps():
    pulse = rc_pulse(180 * PS, 40 * PS, record=0.8e-9)
    bits = [0, 1] * 3 + [1] * 20 + [0, 1, 0]
    start = 100 * PS
    changes = np.flatnonzero(np.diff(bits)) + 1
    edges = start + changes * UI
    found = alignment.transition_arrivals(*pulse, UI, bits, start, edges)
    assert found == pytest.approx(brute_arrivals(pulse, bits, start, edges), abs=0.1 * PS)


@pytest.mark.parametrize("change", ["count", "bits", "nan"])
def test_transition_arrivals_reject_garbled(change):
    pulse = rc_pulse(180 * PS, 40 * PS, record=1e-9)
    bits, start = [1, 0, 1, 1, 0], 100 * PS
    edges = start + np.array([1, 2, 4]) * UI
    if change == "count":
        edges = edges[:2]
    elif change == "bits":
        bits = [1, 0, 2, 1, 0]
    else:
        edges = edges.copy()
        edges[1] = np.nan
    with pytest.raises(alignment.AlignmentError):
        alignment.transition_arrivals(*pulse, UI, bits, start, edges)
