import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring.measure import (MeasureError, align_bits, bit_errors,  # noqa: E402
                             clock_jitter_pp, crossings, edge_phase_split, half_period_skew,
                             energy_pj_per_bit, eye,
                             phase_errors, resample, sample_bits, settle_error,
                             time_interval_error, words_to_bits)

PS = 1e-12
UI = 125 * PS


# SYNTHETIC SIGNALS

def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def time_grid(t_stop, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(t_stop / PS)) * PS
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def ramp_nrz(t, levels, centre, rise, jitter=None, unit=UI):
    """Bit levels joined by linear ramps of the given rise centred on the
    boundaries (plus jitter), bit k centred at centre + k*unit."""
    levels = np.asarray(levels, dtype=float)
    jitter = np.zeros(levels.size) if jitter is None else jitter
    v = np.full(t.size, levels[0])
    for k in np.flatnonzero(np.diff(levels)) + 1:
        edge = centre + (k - 0.5) * unit + jitter[k]
        v += (levels[k] - levels[k - 1]) * np.clip((t - edge + rise / 2) / rise, 0, 1)
    return v


def cosine_nrz(t, bits, centre, amplitude):
    """NRZ whose transitions are raised-cosine steps lasting one whole UI,
    so the level reaches the rail only at the bit centre next to a change."""
    levels = amplitude * (2 * np.asarray(bits, dtype=float) - 1)
    v = np.full(t.size, levels[0])
    for k in np.flatnonzero(np.diff(levels)) + 1:
        x = np.clip((t - (centre + (k - 0.5) * UI)) / UI, -0.5, 0.5)
        v += (levels[k] - levels[k - 1]) * 0.5 * (1 + np.sin(np.pi * x))
    return v


BITS = prbs7(254)
CENTRE = 200 * PS
T = time_grid(CENTRE + 256 * UI)


def jittered():
    jitter = np.random.default_rng(2).uniform(-6, 6, BITS.size) * PS
    changes = np.flatnonzero(np.diff(BITS)) + 1
    jitter[changes[20]] = 10 * PS
    jitter[changes[60]] = -7 * PS
    return jitter


# CROSSINGS AND RESAMPLING

def sine(t, frequency=1e9, amplitude=0.3):
    return amplitude * np.sin(2 * np.pi * frequency * t)


def test_crossings_of_sine_by_direction():
    t = time_grid(10.2e-9)
    v = sine(t)
    rising = crossings(t, v, direction=+1)
    falling = crossings(t, v, direction=-1)
    both = crossings(t, v)
    np.testing.assert_allclose(rising, np.arange(1, 11) * 1e-9, atol=0.01 * PS)
    np.testing.assert_allclose(falling, (np.arange(0, 10) + 0.5) * 1e-9, atol=0.01 * PS)
    np.testing.assert_allclose(both, np.sort(np.concatenate((rising, falling))))


def test_crossings_at_a_level():
    t = time_grid(3.2e-9)
    rising = crossings(t, sine(t), level=0.15, direction=+1)
    np.testing.assert_allclose(rising, np.arange(4) * 1e-9 + 1e-9 / 12, atol=0.05 * PS)


def test_hysteresis_ignores_chatter():
    t = time_grid(5.2e-9)
    v = sine(t) + 0.01 * np.sin(2 * np.pi * 100e9 * t)
    assert crossings(t, v, direction=+1).size > 5
    rising = crossings(t, v, direction=+1, hysteresis=0.05)
    falling = crossings(t, v, direction=-1, hysteresis=0.05)
    assert rising.size == 5 and falling.size == 5
    np.testing.assert_allclose(rising, np.arange(1, 6) * 1e-9, atol=6 * PS)
    np.testing.assert_allclose(falling, (np.arange(5) + 0.5) * 1e-9, atol=6 * PS)


def test_hysteresis_reports_the_last_pass_through_level():
    corners = np.array([0, 10, 20, 25, 35, 50, 60, 65, 75, 90]) * PS
    values = [-0.1, -0.1, 0.01, -0.01, 0.1, 0.1, -0.01, 0.01, -0.1, -0.1]
    t = np.union1d(time_grid(90 * PS), corners)
    v = np.interp(t, corners, values)
    np.testing.assert_allclose(crossings(t, v) / PS,
                               [19.0909, 22.5, 25.9091, 59.0909, 62.5, 65.9091], atol=1e-4)
    np.testing.assert_allclose(crossings(t, v, hysteresis=0.05) / PS, [25.9091, 65.9091],
                               atol=1e-4)


def test_flat_waveform_has_no_crossings():
    t = time_grid(1e-9)
    assert crossings(t, np.full(t.size, 0.2)).size == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, -1.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, -1.0]),
    (None, [0.0, 1.0]),
    (["a", "b"], [0.0, 1.0]),
])
def test_crossings_reject_garbled_input(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v)


def test_crossings_reject_bad_direction():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [-1.0, 1.0], direction=2)


def test_resample_is_uniform_and_exact_on_a_ramp():
    t = time_grid(100 * PS)
    grid, values = resample(t, np.column_stack((3 * t, -t)), 1 * PS)
    assert np.allclose(np.diff(grid), 1 * PS)
    np.testing.assert_allclose(values[:, 0], 3 * grid)
    np.testing.assert_allclose(values[:, 1], -grid)


@pytest.mark.parametrize("step", [0.0, -1 * PS, np.nan, 1e-6])
def test_resample_rejects_bad_step(step):
    t = time_grid(100 * PS)
    with pytest.raises(MeasureError):
        resample(t, t, step)


# EYE

def test_eye_of_jittered_nrz_with_bits():
    result = eye(T, ramp_nrz(T, 0.2 * (2 * BITS - 1), CENTRE, 30 * PS, jittered()),
                 UI, CENTRE + 5 * UI, CENTRE + 200 * UI, bits=BITS, first_bit_centre=CENTRE)
    assert result.height_mv == pytest.approx(400, abs=0.01)
    assert abs(result.phase_ui) <= 0.3
    assert result.width_ui == pytest.approx(1 - 17 / 125, abs=1e-4)


def test_eye_of_jittered_nrz_by_sign_with_wrap_around():
    v = ramp_nrz(T, 0.2 * (2 * BITS - 1), CENTRE, 30 * PS, jittered())
    centred = eye(T, v, UI, CENTRE + 5 * UI, CENTRE + 200 * UI)
    assert centred.height_mv == pytest.approx(400, abs=0.01)
    assert centred.width_ui == pytest.approx(1 - 17 / 125, abs=1e-4)

    # reference on the boundaries, so the crossings fold across the UI edge
    folded = eye(T, v, UI, CENTRE + 5.5 * UI, CENTRE + 200 * UI)
    assert folded.width_ui == pytest.approx(1 - 17 / 125, abs=1e-4)
    assert abs(folded.edge_ui) == pytest.approx(0.5, abs=0.05)
    assert abs(folded.phase_ui) >= 0.2


@pytest.mark.parametrize("shift", [12, -12, 5])
def test_eye_finds_best_phase_on_either_side(shift):
    delta = shift / 64
    v = cosine_nrz(T, BITS, CENTRE + delta * UI, 0.15)
    result = eye(T, v, UI, CENTRE + 5 * UI, CENTRE + 200 * UI,
                 bits=BITS, first_bit_centre=CENTRE)
    assert result.phase_ui == pytest.approx(delta)
    assert result.height_mv == pytest.approx(300, abs=0.2)
    assert result.edge_ui == pytest.approx(delta, abs=1e-3)
    assert result.width_ui == pytest.approx(1.0, abs=1e-3)


def test_eye_height_between_grid_phases():
    v = cosine_nrz(T, BITS, CENTRE + 0.1 * UI, 0.15)
    result = eye(T, v, UI, CENTRE + 5 * UI, CENTRE + 200 * UI, phases=8,
                 bits=BITS, first_bit_centre=CENTRE)
    assert result.phase_ui == 0.125
    assert result.height_mv == pytest.approx(300 * np.cos(np.pi * 0.025), abs=0.2)


def test_closed_eye_gives_negative_height_and_no_width():
    # A post-cursor of 0.3 V against a cursor of 0.2 V closes the flat part
    # to -200 mV. The last phase reaches 0.40 into the ramp to the next bit,
    # where the weights are 0.24 (cursor), 0.18 and 0.08, which is -39 mV.
    levels = 0.2 * (2 * BITS - 1) + 0.3 * (2 * np.roll(BITS, 1) - 1)
    result = eye(T, ramp_nrz(T, levels, CENTRE, 20 * PS), UI, CENTRE + 5 * UI,
                 CENTRE + 200 * UI, bits=BITS, first_bit_centre=CENTRE)
    fraction = (31 / 64 - 0.5 + 0.08) / 0.16
    assert result.phase_ui == 31 / 64
    assert result.height_mv == pytest.approx(-200 + 400 * fraction, abs=0.01)
    assert result.height_mv < 0
    assert result.width_ui <= 0


def test_pulse_that_never_crosses_closes_the_eye():
    bits = np.array([0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0] * 4)
    levels = 0.2 * (2 * bits - 1)
    levels[5] = -0.05
    t = time_grid(CENTRE + 60 * UI)
    result = eye(t, ramp_nrz(t, levels, CENTRE, 20 * PS), UI, CENTRE + 2 * UI,
                 CENTRE + 50 * UI, bits=bits, first_bit_centre=CENTRE)
    # open at a raised threshold, so the height stays positive
    assert result.height_mv == pytest.approx(150, abs=0.01)
    assert result.width_ui <= 0


def test_noise_closed_eye_is_negative_only_with_bits():
    noise = np.random.default_rng(3).normal(0, 0.2, BITS.size)
    v = ramp_nrz(T, 0.05 * (2 * BITS - 1) + noise, CENTRE, 20 * PS)
    known = eye(T, v, UI, CENTRE + 5 * UI, CENTRE + 200 * UI,
                bits=BITS, first_bit_centre=CENTRE)
    by_sign = eye(T, v, UI, CENTRE + 5 * UI, CENTRE + 200 * UI)
    assert known.height_mv < -100
    assert known.width_ui <= 0
    assert by_sign.height_mv >= 0


def test_eye_rejects_garbled_input():
    v = ramp_nrz(T, 0.2 * (2 * BITS - 1), CENTRE, 30 * PS)
    with pytest.raises(MeasureError):
        eye(T, v, UI, CENTRE, CENTRE + 300 * UI, bits=BITS, first_bit_centre=CENTRE)
    with pytest.raises(MeasureError):
        eye(T, v, UI, CENTRE, CENTRE + 1.5 * UI)
    with pytest.raises(MeasureError):
        eye(T, v, UI, CENTRE, CENTRE + 100 * UI, bits=BITS)
    with pytest.raises(MeasureError):
        eye(T, v, UI, CENTRE, CENTRE + 100 * UI, bits=BITS[:50], first_bit_centre=CENTRE)
    with pytest.raises(MeasureError):
        eye(T, v, UI, CENTRE, CENTRE + 100 * UI, bits=2 * BITS, first_bit_centre=CENTRE)
    with pytest.raises(MeasureError):
        eye(T, np.full(T.size, 0.2), UI, CENTRE, CENTRE + 100 * UI)
    with pytest.raises(MeasureError):
        eye(T, v[:-1], UI, CENTRE, CENTRE + 100 * UI)
    with pytest.raises(MeasureError):
        eye(T, v, 0.0, CENTRE, CENTRE + 100 * UI)


@pytest.mark.parametrize("skew", [37, -50])
def test_align_bits_finds_the_first_centre(skew):
    v = ramp_nrz(T, 0.2 * (2 * BITS - 1), CENTRE + skew * PS, 30 * PS)
    centre = align_bits(T, v, UI, BITS, CENTRE + 5 * UI, CENTRE + 200 * UI)
    assert centre == pytest.approx(CENTRE + skew * PS, abs=0.01 * PS)


def test_align_bits_counts_the_bits_already_gone():
    v = ramp_nrz(T, 0.2 * (2 * BITS[3:] - 1), CENTRE, 30 * PS)
    centre = align_bits(T, v, UI, BITS, CENTRE + 5 * UI, CENTRE + 200 * UI)
    assert centre == pytest.approx(CENTRE - 3 * UI, abs=0.01 * PS)
    result = eye(T, v, UI, CENTRE + 5 * UI, CENTRE + 200 * UI, bits=BITS, first_bit_centre=centre)
    assert result.height_mv == pytest.approx(400, abs=0.01)


def test_align_bits_rejects_other_data():
    v = ramp_nrz(T, 0.2 * (1 - 2 * BITS), CENTRE, 30 * PS)
    with pytest.raises(MeasureError):
        align_bits(T, v, UI, BITS, CENTRE + 5 * UI, CENTRE + 200 * UI)
    with pytest.raises(MeasureError):
        align_bits(T, v, UI, BITS[:100], CENTRE + 5 * UI, CENTRE + 200 * UI)


# CLOCK JITTER

PERIOD = 2 * UI


def test_sinusoidal_phase_error_gives_twice_its_amplitude():
    k = np.arange(64)
    edges = 1e-9 + k * PERIOD + 5 * PS * np.sin(2 * np.pi * k / 16)
    assert clock_jitter_pp(edges, PERIOD, 0, 1e-6, UI) == pytest.approx(0.08, abs=1e-9)


def test_jitter_of_a_modulated_clock_waveform():
    t = time_grid(16.2e-9)
    phase = 2 * np.pi * 4e9 * t + 2 * np.pi * 4e9 * 5 * PS * np.sin(2 * np.pi * 250e6 * t)
    edges = crossings(t, 0.3 * np.sin(phase), direction=+1)
    assert clock_jitter_pp(edges, PERIOD, 0.1e-9, 16e-9, UI) == pytest.approx(0.08, abs=0.002)


@pytest.mark.parametrize("step", [6, -6])
def test_step_phase_error(step):
    edges = np.arange(60) * PERIOD
    edges[30:] += step * PS
    assert clock_jitter_pp(edges, PERIOD, -1, 1, UI) == pytest.approx(6 / 125)


@pytest.mark.parametrize("early, late", [(-4, 7), (-7, 4)])
def test_unequal_excursions_in_either_order(early, late):
    edges = np.arange(40) * PERIOD
    edges[10] += early * PS
    edges[25] += late * PS
    assert clock_jitter_pp(edges, PERIOD, -1, 1, UI) == pytest.approx(11 / 125)
    error = time_interval_error(edges, PERIOD, -1, 1)
    assert error.mean() == pytest.approx(0, abs=1e-18)


def test_frequency_error_counts_as_a_ramp():
    edges = np.arange(41) * PERIOD * 1.001
    assert clock_jitter_pp(edges, PERIOD, -1, 1, UI) == pytest.approx(40 * 0.25 / 125)


def test_jitter_window_excludes_outside_crossings():
    edges = np.arange(80) * PERIOD
    edges[:10] += 30 * PS
    edges[50] += 3 * PS
    assert clock_jitter_pp(edges, PERIOD, 12 * PERIOD, 70 * PERIOD, UI) == pytest.approx(3 / 125)


def test_jitter_rejects_garbled_clock():
    edges = np.arange(40) * PERIOD
    with pytest.raises(MeasureError):
        clock_jitter_pp(edges, 2 * PERIOD, -1, 1, UI)
    with pytest.raises(MeasureError):
        clock_jitter_pp(np.sort(np.concatenate((edges, edges[:-1] + UI))), PERIOD, -1, 1, UI)
    with pytest.raises(MeasureError):
        clock_jitter_pp(np.delete(edges, 20), PERIOD, -1, 1, UI)
    with pytest.raises(MeasureError):
        clock_jitter_pp(edges, PERIOD, 100, 200, UI)
    with pytest.raises(MeasureError):
        clock_jitter_pp(edges[::-1], PERIOD, -1, 1, UI)
    with pytest.raises(MeasureError):
        clock_jitter_pp([], PERIOD, -1, 1, UI)


# PHASE ERROR

CLOCK = np.arange(41) * UI + 10 * PS


def test_late_clock_gives_positive_offset():
    edges = np.arange(1, 40) * UI
    np.testing.assert_allclose(phase_errors(edges, CLOCK, UI), 0.08)
    np.testing.assert_allclose(phase_errors(edges + 20 * PS, CLOCK, UI), -0.08)


def test_offset_picks_the_nearest_crossing_either_side():
    edges = np.array([3 * UI + 80 * PS, 7 * UI - 40 * PS, 9 * UI + 35 * PS])
    np.testing.assert_allclose(phase_errors(edges, CLOCK, UI),
                               [55 / 125, 50 / 125, -25 / 125])


def test_offset_tie_takes_the_earlier_crossing():
    assert phase_errors([1.5], [0.0, 1.0, 2.0, 3.0], 1.0)[0] == -0.5


def test_phase_errors_reject_garbled_input():
    with pytest.raises(MeasureError):
        phase_errors([0.0], CLOCK, UI)
    with pytest.raises(MeasureError):
        phase_errors([], CLOCK, UI)
    with pytest.raises(MeasureError):
        phase_errors([UI, np.nan], CLOCK, UI)
    with pytest.raises(MeasureError):
        phase_errors([2 * UI, UI], CLOCK, UI)
    with pytest.raises(MeasureError):
        phase_errors([2 * UI], CLOCK[::-1], UI)


def test_edge_split_separates_rising_and_falling_crossings():
    rising = np.arange(0, 40, 2) * UI
    falling = np.arange(1, 40, 2) * UI + 10 * PS
    edges = np.arange(2, 38) * UI - 5 * PS
    split = edge_phase_split(edges, rising, falling, UI)
    assert split["rising_ui"] == pytest.approx(5 / 125)
    assert split["falling_ui"] == pytest.approx(15 / 125)
    assert split["difference_ui"] == pytest.approx(-10 / 125)
    assert split["rising_count"] == 18 and split["falling_count"] == 18
    swapped = edge_phase_split(edges, falling, rising, UI)
    assert swapped["difference_ui"] == pytest.approx(+10 / 125)


def test_edge_split_rejects_one_kind_and_garbled_input():
    rising = np.arange(0, 40, 2) * UI
    falling = np.arange(1, 40, 2) * UI
    with pytest.raises(MeasureError):
        edge_phase_split(np.arange(2, 38, 2) * UI, rising, falling, UI)
    with pytest.raises(MeasureError):
        edge_phase_split(np.arange(2, 38) * UI, rising, [], UI)
    with pytest.raises(MeasureError):
        edge_phase_split(np.arange(2, 38) * UI, rising, rising, UI)
    with pytest.raises(MeasureError):
        edge_phase_split([3 * UI, np.nan], rising, falling, UI)


def test_half_period_skew_known_and_swapped():
    rising = np.arange(20) * 2 * UI
    falling = rising + UI + 3 * PS
    assert half_period_skew(rising, falling, 0, 40 * UI) == pytest.approx(3 * PS)
    assert half_period_skew(falling, rising + 2 * UI, 0, 40 * UI) == pytest.approx(-3 * PS)
    assert half_period_skew(rising, rising + UI, 0, 40 * UI) == pytest.approx(0, abs=1e-18)


def test_half_period_skew_rejects_missing_crossings():
    rising = np.arange(20) * 2 * UI
    with pytest.raises(MeasureError):
        half_period_skew(rising, rising[:3] + UI, 0, 40 * UI)
    with pytest.raises(MeasureError):
        half_period_skew(rising, [], 0, 40 * UI)
    with pytest.raises(MeasureError):
        half_period_skew(rising[:2], rising[:2] + UI, 0, 40 * UI)
    with pytest.raises(MeasureError):
        half_period_skew(rising, rising + UI, 0, np.nan)


def settle_case(before, after):
    times = np.arange(60) * UI
    offsets = np.full(60, 0.3)
    offsets[20:30] = before
    offsets[30:] = after
    return times, offsets


@pytest.mark.parametrize("before, after", [(0.1, 0.02), (0.02, 0.1)])
def test_settle_error_uses_the_last_transitions(before, after):
    times, offsets = settle_case(before, after)
    assert settle_error(times, offsets, 29 * UI, 5, 59 * UI) == pytest.approx(0.08)


def test_settle_error_rejects_short_records():
    times, offsets = settle_case(0.1, 0.02)
    with pytest.raises(MeasureError):
        settle_error(times, offsets, 29 * UI, 31, 59 * UI)
    with pytest.raises(MeasureError):
        settle_error(times, offsets, 59 * UI, 5, 70 * UI)
    with pytest.raises(MeasureError):
        settle_error(times, offsets[:-1], 29 * UI, 5, 59 * UI)
    with pytest.raises(MeasureError):
        settle_error(times, offsets, 29 * UI, 0, 59 * UI)


# SAMPLING AND WORDS

VDD = 0.7
WORD = 500 * PS


def cmos_case(words):
    """Clock rising at k*WORD + 300 ps and falling at k*WORD + 50 ps, word k
    valid from k*WORD + 100 ps to the next change (word 0 from the start)."""
    t = time_grid(len(words) * WORD + 200 * PS)
    clock = ramp_nrz(t, VDD * ((np.arange(2 * len(words) + 2) + 1) % 2), -75 * PS, 20 * PS,
                     unit=WORD / 2)
    signals = np.column_stack([ramp_nrz(t, VDD * np.asarray(words)[:, column],
                                        350 * PS, 20 * PS, unit=WORD)
                               for column in range(np.shape(words)[1])])
    return t, clock, signals


def test_cmos_clock_edges_as_built():
    t, clock, _ = cmos_case(np.zeros((8, 1)))
    np.testing.assert_allclose(crossings(t, clock, VDD / 2, +1)[:3],
                               np.arange(3) * WORD + 300 * PS, atol=0.01 * PS)
    np.testing.assert_allclose(crossings(t, clock, VDD / 2, -1)[:3],
                               np.arange(3) * WORD + 50 * PS, atol=0.01 * PS)


def test_sample_bits_on_each_edge_and_delay():
    words = np.random.default_rng(4).integers(0, 2, (12, 4))
    t, clock, signals = cmos_case(words)
    rising = sample_bits(t, signals, t, clock, VDD / 2, +1, vdd=VDD)
    np.testing.assert_array_equal(rising, words)
    falling = sample_bits(t, signals, t, clock, VDD / 2, -1, vdd=VDD)
    np.testing.assert_array_equal(falling, np.vstack((words[:1], words)))
    delayed = sample_bits(t, signals, t, clock, VDD / 2, +1, delay=350 * PS, vdd=VDD)
    np.testing.assert_array_equal(delayed, np.vstack((words[1:], words[-1:])))


def test_sample_in_a_transition_raises():
    words = np.array([[0], [1], [0], [1], [1], [0]])
    t, clock, signals = cmos_case(words)
    with pytest.raises(MeasureError, match="neither high nor low"):
        sample_bits(t, signals, t, clock, VDD / 2, +1, delay=300 * PS, vdd=VDD)


def test_dead_output_raises():
    words = np.zeros((6, 2))
    t, clock, signals = cmos_case(words)
    signals[:, 1] = VDD / 2
    with pytest.raises(MeasureError, match="signal 1"):
        sample_bits(t, signals, t, clock, VDD / 2, vdd=VDD)


def test_sample_bits_reject_garbled_input():
    t, clock, signals = cmos_case(np.zeros((6, 2)))
    with pytest.raises(MeasureError):
        sample_bits(t, signals[:-1], t, clock, VDD / 2, vdd=VDD)
    with pytest.raises(MeasureError):
        sample_bits(t, signals, t, np.zeros(t.size), VDD / 2, vdd=VDD)
    with pytest.raises(MeasureError):
        sample_bits(t, signals, t, clock, VDD / 2, edge=0, vdd=VDD)
    with pytest.raises(MeasureError):
        sample_bits(t, signals, t, clock, VDD / 2, vdd=VDD, t_stop=t[-1] + 1e-9)


@pytest.mark.parametrize("order, expected", [([0, 1, 2, 3], [1, 1, 0, 0, 0, 0, 0, 1]),
                                             ([3, 2, 1, 0], [0, 0, 1, 1, 1, 0, 0, 0])])
def test_words_to_bits_follows_the_order(order, expected):
    words = [[1, 1, 0, 0], [0, 0, 0, 1]]
    np.testing.assert_array_equal(words_to_bits(words, order), expected)


@pytest.mark.parametrize("words, order", [([[1, 0], [0, 1]], [0, 0]),
                                          ([[1, 0], [0, 1]], [0, 1, 2]),
                                          ([[1, 2], [0, 1]], [0, 1]),
                                          ([], [0]),
                                          ([1, 0, 1], [0])])
def test_words_to_bits_rejects_garbled_input(words, order):
    with pytest.raises(MeasureError):
        words_to_bits(words, order)


# BIT ERRORS

def test_prbs_with_latency_and_injected_errors():
    sent = prbs7(254)
    received = np.concatenate(([1, 0, 1, 1, 0], sent[:240]))
    received[[20, 77, 200]] ^= 1
    assert bit_errors(sent, received, 16, 127) == (3, 240, 5)


@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_stream_gives_many_errors(stuck):
    errors, checked, _ = bit_errors(prbs7(254), np.full(254, stuck), 16, 127)
    assert checked >= 127
    assert errors > 0.4 * checked


def test_inverted_stream_gives_many_errors():
    sent = prbs7(254)
    errors, checked, _ = bit_errors(sent, 1 - sent, 16, 127)
    assert errors > 0.4 * checked


def test_prbs_period_tie_takes_the_smaller_latency():
    sent = prbs7(254)
    received = np.concatenate(([0, 1, 1], sent[:250]))
    assert bit_errors(sent[:100], received, 140, 100) == (0, 100, 3)


def periodic_case():
    sent = np.array([1, 0, 0] * 30)
    return sent, np.concatenate(([1, 1], sent))


def test_equal_latencies_tie_to_the_smaller():
    sent, received = periodic_case()
    assert bit_errors(sent, received, 6, 50)[2] == 2


def test_unequal_latencies_in_either_order():
    sent, received = periodic_case()
    early_error = received.copy()
    early_error[3] ^= 1
    assert bit_errors(sent, early_error, 6, 50)[2] == 5
    late_error = received.copy()
    late_error[sent.size - 1] ^= 1
    assert bit_errors(sent, late_error, 6, 50)[2] == 2


def test_bit_errors_reject_too_few_or_garbled_bits():
    sent = prbs7(254)
    with pytest.raises(MeasureError):
        bit_errors(sent, sent[:130], 16, 127)
    with pytest.raises(MeasureError):
        bit_errors(sent, [], 16, 127)
    with pytest.raises(MeasureError):
        bit_errors(sent, 2 * sent, 16, 127)
    with pytest.raises(MeasureError):
        bit_errors(sent, np.where(sent > 0, np.nan, 0), 16, 127)
    with pytest.raises(MeasureError):
        bit_errors(sent, sent, -1, 127)


# ENERGY

def test_constant_current():
    t = time_grid(2e-9)
    current = np.full(t.size, 20e-3)
    assert energy_pj_per_bit(t, current, 0.7, 8e9, 0.1e-9, 1.9e-9) == pytest.approx(1.75)
    assert energy_pj_per_bit(t, current, 0.7, 8e9, 0.1e-9, 1.9e-9, i_extra=50e-6) == \
        pytest.approx(1.75 + 0.7 * 50e-6 / 8e9 * 1e12)


def test_pulsed_current_on_uneven_steps():
    t = time_grid(12e-9)
    current = ramp_nrz(t, np.where(np.arange(30) % 2, 30e-3, 10e-3), 0.25e-9, 1 * PS,
                       unit=500 * PS)
    # 10 and 30 mA for 500 ps each, so whole periods average to 20 mA
    assert energy_pj_per_bit(t, current, 0.7, 8e9, 0.3e-9, 10.3e-9) == pytest.approx(1.75, rel=1e-4)
    assert energy_pj_per_bit(t, current, 0.7, 8e9, 0.5e-9, 1.0e-9) == pytest.approx(2.625, rel=1e-3)


@pytest.mark.parametrize("current, start, stop", [(-20e-3, 0.1e-9, 1.9e-9),
                                                   (0.0, 0.1e-9, 1.9e-9),
                                                   (20e-3, 1.0e-9, 1.0e-9),
                                                   (20e-3, 0.1e-9, 3e-9)])
def test_energy_rejects_sign_slip_and_bad_window(current, start, stop):
    t = time_grid(2e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.full(t.size, current), 0.7, 8e9, start, stop)


def test_energy_rejects_garbled_current():
    t = time_grid(2e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.full(t.size - 1, 20e-3), 0.7, 8e9, 0.1e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.full(t.size, np.nan), 0.7, 8e9, 0.1e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        energy_pj_per_bit(t, np.full(t.size, 20e-3), 0.7, 0.0, 0.1e-9, 1.9e-9)


# LANE AGAINST THE MODEL

from kokring.measure import edge_window_mean, error_pct, pull_in_time  # noqa: E402


def test_window_mean_takes_edges_after_start_up_to_stop():
    times = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * UI
    offsets = np.array([0.5, -0.1, -0.3, 0.2, 0.9])
    assert edge_window_mean(times, offsets, 1.0 * UI, 4.0 * UI) == pytest.approx(
        (-0.1 - 0.3 + 0.2) / 3)
    assert edge_window_mean(times, offsets, 3.0 * UI, 5.0 * UI) == pytest.approx(0.55)


def test_window_mean_of_an_offset_step():
    # code zero over the first ten edges, then the DAC moves the phase by -0.08 UI
    times = np.arange(1, 21) * UI
    offsets = np.where(times > 10 * UI, -0.1, -0.02)
    before = edge_window_mean(times, offsets, 0.0, 10 * UI)
    after = edge_window_mean(times, offsets, 10 * UI, 20 * UI)
    assert after - before == pytest.approx(-0.08)


@pytest.mark.parametrize("times, offsets, start, stop", [
    ([1e-10, 2e-10], [0.1, 0.2], 3e-10, 4e-10),
    ([1e-10, 2e-10], [0.1], 0.0, 3e-10),
    ([1e-10, 2e-10], [0.1, np.nan], 0.0, 3e-10),
    ([2e-10, 1e-10], [0.1, 0.2], 0.0, 3e-10),
    ([1e-10, 2e-10], [0.1, 0.2], 3e-10, 0.0),
    (None, [0.1], 0.0, 1.0),
    ([1e-10, 2e-10], "garbled", 0.0, 3e-10),
])
def test_window_mean_rejects_empty_or_garbled(times, offsets, start, stop):
    with pytest.raises(MeasureError):
        edge_window_mean(times, offsets, start, stop)


def test_error_pct_known_and_both_orders():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(90.0, 100.0) == pytest.approx(-10.0)
    assert error_pct(100.0, 110.0) == pytest.approx(-100 * 10 / 110)
    # negative offsets: the model less negative than the transistors reads positive
    assert error_pct(-0.08, -0.1) == pytest.approx(20.0)
    assert error_pct(-0.12, -0.1) == pytest.approx(-20.0)
    assert abs(error_pct(-0.08, -0.1)) == pytest.approx(abs(error_pct(-0.12, -0.1)))


@pytest.mark.parametrize("value, reference, positive", [
    (1.0, 0.0, False), (1.0, -5.0, True), (1.0, 0.0, True), (np.nan, 1.0, False),
    (1.0, np.inf, False), (None, 1.0, False), ("eye", 1.0, False)])
def test_error_pct_rejects_no_scale_or_garbled(value, reference, positive):
    with pytest.raises(MeasureError):
        error_pct(value, reference, positive)


def decay(start, tau, count=120, spacing=2 * UI, spread=0.0, target=0.0):
    times = 1e-9 + spacing * np.arange(count)
    offsets = target + start * np.exp(-(times - times[0]) / tau)
    offsets += spread * np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    return times, offsets


def last_outside(tau, start, spacing=2 * UI):
    """Time of the last edge of an exponential still outside 0.05 UI."""
    return np.floor(tau * np.log(abs(start) / 0.05) / spacing) * spacing


def test_pull_in_of_an_exponential():
    tau = 5e-9
    times, offsets = decay(0.15, tau)
    assert pull_in_time(times, offsets, 0.0, 0.05, 1, 4) == pytest.approx(last_outside(tau, 0.15))


@pytest.mark.parametrize("start", [0.15, -0.15])
def test_pull_in_from_either_side_about_a_lock_point(start):
    tau = 4e-9
    times, offsets = decay(start, tau, target=-0.02)
    found = pull_in_time(times, offsets, -0.02, 0.05, 1, 4)
    assert found == pytest.approx(last_outside(tau, start))


def test_pull_in_window_takes_out_the_pattern_spread():
    tau = 5e-9
    times, offsets = decay(0.15, tau, spread=0.04)
    single = pull_in_time(times, offsets, 0.0, 0.05, 1, 4)
    paired = pull_in_time(times, offsets, 0.0, 0.05, 2, 4)
    assert single > 2 * tau * np.log(3.0)
    # the trailing pair lags the exponential by half an edge spacing
    assert paired == pytest.approx(tau * np.log(3.0), abs=2 * UI)


def test_pull_in_window_is_trailing():
    # one late outlier: a window of three keeps it for two more edges
    times = np.arange(20) * 2 * UI
    offsets = np.zeros(20)
    offsets[5] = 0.3
    assert pull_in_time(times, offsets, 0.0, 0.05, 3, 4) == pytest.approx(times[7])
    assert pull_in_time(times, offsets, 0.0, 0.05, 1, 4) == pytest.approx(times[5])


def test_pull_in_inside_from_the_start_is_zero():
    times, offsets = decay(0.04, 5e-9)
    assert pull_in_time(times, offsets, 0.0, 0.05, 4, 4) == 0.0


def test_pull_in_against_the_wrong_target_raises():
    times, offsets = decay(0.15, 5e-9)
    with pytest.raises(MeasureError):
        pull_in_time(times, offsets, 0.2, 0.05, 1, 4)


def test_pull_in_needs_a_held_phase_at_the_end():
    times, offsets = decay(0.15, 5e-9)
    offsets[-3:] = 0.2
    with pytest.raises(MeasureError):
        pull_in_time(times, offsets, 0.0, 0.05, 1, 4)


@pytest.mark.parametrize("change", ["short", "nan", "length", "tolerance", "window", "hold"])
def test_pull_in_rejects_garbled_input(change):
    times, offsets = decay(0.15, 5e-9)
    tolerance, window, hold = 0.05, 1, 4
    if change == "short":
        times, offsets = times[:1], offsets[:1]
    elif change == "nan":
        offsets[5] = np.nan
    elif change == "length":
        offsets = offsets[:-1]
    elif change == "tolerance":
        tolerance = 0.0
    elif change == "window":
        window = 0
    else:
        hold = 0
    with pytest.raises(MeasureError):
        pull_in_time(times, offsets, 0.0, tolerance, window, hold)
