import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import loop  # noqa: E402


# RESPONSE TIME

def first_order(tau, edge=100e-12, stop=1e-9, start=-20e-6, end=20e-6):
    time = np.linspace(0, stop, 4001)
    value = np.where(time < edge, start,
                     end + (start - end) * np.exp(-(time - edge) / tau))
    return time, value


def test_response_time_of_first_order_step():
    time, current = first_order(20e-12)
    result = loop.response_time(time, current, 100e-12)
    assert result == pytest.approx(20e-12 * np.log(10), rel=0.01)


def test_response_time_catches_doubled_tau():
    time, current = first_order(40e-12)
    assert loop.response_time(time, current, 100e-12) > 1.8 * 20e-12 * np.log(10)


def test_response_time_falling_step():
    time, current = first_order(20e-12, start=20e-6, end=-20e-6)
    result = loop.response_time(time, current, 100e-12)
    assert result == pytest.approx(20e-12 * np.log(10), rel=0.01)


def test_response_time_counts_from_the_edge():
    time, current = first_order(20e-12, edge=300e-12)
    result = loop.response_time(time, current, 300e-12)
    assert result == pytest.approx(20e-12 * np.log(10), rel=0.01)


def test_response_time_stop_cuts_next_edge():
    time, current = first_order(10e-12)
    current = np.where(time > 600e-12, -20e-6, current)
    result = loop.response_time(time, current, 100e-12, stop=500e-12)
    assert result == pytest.approx(10e-12 * np.log(10), rel=0.02)


def test_response_time_without_step_raises():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        loop.response_time(time, np.full_like(time, 5e-6), 100e-12)


@pytest.mark.parametrize("bad", [
    lambda t, v: (t[:-1], v),
    lambda t, v: (t, np.where(t > 5e-10, np.nan, v)),
    lambda t, v: (t[::-1], v),
    lambda t, v: ([], []),
])
def test_response_time_garbled_input_raises(bad):
    time, current = first_order(20e-12)
    time, current = bad(time, current)
    with pytest.raises(ValueError):
        loop.response_time(time, current, 100e-12)


def test_response_time_edge_outside_record_raises():
    time, current = first_order(20e-12)
    with pytest.raises(ValueError):
        loop.response_time(time, current, 2e-9)


# CROSSINGS

def test_crossing_time_interpolates_and_picks_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 1.0, 1.0, -1.0, -1.0])
    assert loop.crossing_time(time, value, 0.0, rising=True) == pytest.approx(0.5)
    assert loop.crossing_time(time, value, 0.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        loop.crossing_time(time, value, 0.0, after=1.0, rising=True)


# SETTLING

def test_settling_time_of_exponential():
    time = np.linspace(0, 500e-9, 5001)
    value = 0.35 - 0.15 * np.exp(-time / 40e-9)
    result = loop.settling_time(time, value, 0.35, 5e-3, 0.0)
    assert result == pytest.approx(40e-9 * np.log(0.15 / 5e-3), rel=0.01)


def test_settling_time_sees_late_excursion():
    time = np.linspace(0, 500e-9, 5001)
    value = np.full_like(time, 0.35)
    value[(time > 300e-9) & (time < 310e-9)] = 0.40
    assert loop.settling_time(time, value, 0.35, 5e-3, 0.0) == pytest.approx(310e-9, abs=0.2e-9)


def test_settling_time_unsettled_raises():
    time = np.linspace(0, 100e-9, 101)
    value = 0.35 - 0.15 * np.exp(-time / 80e-9)
    with pytest.raises(ValueError):
        loop.settling_time(time, value, 0.35, 5e-3, 0.0)


# DAC LINEARITY

def ideal_sweep(lsb=0.52e-6):
    codes = list(range(-31, 32)) + [0]
    return np.array(codes), lsb * np.array(codes, dtype=float)


def test_dac_linearity_ideal():
    codes, currents = ideal_sweep()
    result = loop.dac_linearity(codes, currents)
    assert result["lsb"] == pytest.approx(0.52e-6)
    assert result["full_scale_pos"] == pytest.approx(31 * 0.52e-6)
    assert result["full_scale_neg"] == pytest.approx(-31 * 0.52e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"]


def test_dac_linearity_catches_doubled_lsb():
    codes, currents = ideal_sweep(1.04e-6)
    assert loop.dac_linearity(codes, currents)["lsb"] == pytest.approx(1.04e-6)


def test_dac_linearity_swapped_sign_reads_negative():
    codes, currents = ideal_sweep()
    result = loop.dac_linearity(codes, -currents)
    assert result["lsb"] == pytest.approx(-0.52e-6)
    assert result["monotonic"]


def test_dac_linearity_sign_gain_mismatch_gives_inl_at_zero():
    codes, currents = ideal_sweep()
    currents = np.where(codes > 0, 1.1 * currents, currents)
    # endpoints at -31 and +34.1 old LSB give a 1.05 LSB line through 1.55 at code 0
    assert loop.dac_linearity(codes, currents)["inl_lsb"] == pytest.approx(1.55 / 1.05, rel=0.01)


def test_dac_linearity_missing_msb_is_not_monotonic():
    codes, currents = ideal_sweep()
    magnitude = np.abs(codes)
    broken = np.sign(codes) * np.where(magnitude >= 16, magnitude - 16 + 12, magnitude)
    result = loop.dac_linearity(codes, 0.52e-6 * broken)
    assert not result["monotonic"]
    assert result["dnl_lsb"] > 1


@pytest.mark.parametrize("worst_code", [-20, 20])
def test_dac_linearity_finds_worst_either_side(worst_code):
    codes, currents = ideal_sweep()
    currents = currents.copy()
    currents[list(codes).index(worst_code)] += 0.5 * 0.52e-6
    currents[list(codes).index(-worst_code)] += 0.2 * 0.52e-6
    assert loop.dac_linearity(codes, currents)["inl_lsb"] == pytest.approx(0.5, rel=0.01)


def test_dac_linearity_gap_in_codes_raises():
    codes, currents = ideal_sweep()
    keep = codes != 7
    with pytest.raises(ValueError):
        loop.dac_linearity(codes[keep], currents[keep])


@pytest.mark.parametrize("bad", [
    lambda c, i: (c, i[:-1]),
    lambda c, i: (c, np.where(c == 3, np.nan, i)),
    lambda c, i: (c.astype(float) + 0.5, i),
    lambda c, i: (c[:2], i[:2]),
    lambda c, i: (c, np.zeros_like(i)),
])
def test_dac_linearity_garbled_input_raises(bad):
    codes, currents = ideal_sweep()
    codes, currents = bad(codes, currents)
    with pytest.raises(ValueError):
        loop.dac_linearity(codes, currents)


# HEADROOM

def test_headroom_picks_worst_in_either_order():
    first = {"tail": (0.30, 0.15), "pair": (-0.17, -0.09)}
    second = dict(reversed(list(first.items())))
    for devices in (first, second):
        margin, name = loop.headroom(devices)
        assert margin == pytest.approx(0.08)
        assert name == "pair"


def test_headroom_negative_when_in_triode():
    margin, name = loop.headroom({"tail": (0.05, 0.15)})
    assert margin == pytest.approx(-0.10)


@pytest.mark.parametrize("devices", [{}, {"tail": (float("nan"), 0.1)}, {"tail": (0.3,)}])
def test_headroom_garbled_input_raises(devices):
    with pytest.raises((ValueError, TypeError)):
        loop.headroom(devices)


# SUMMER SPLIT

def summer_states(pd=20e-6, fd=20e-6, offset=0.0):
    return {(p, f): p * pd + f * fd + offset for p in (1, -1) for f in (1, 0, -1)}


def test_summer_split_known_weights():
    result = loop.summer_split(summer_states(20e-6, 15e-6, 1e-6))
    assert result["pd"] == pytest.approx(20e-6)
    assert result["fd"] == pytest.approx(15e-6)
    assert result["zero"] == pytest.approx(1e-6)


def test_summer_split_swapped_pd_sign():
    result = loop.summer_split(summer_states(-20e-6))
    assert result["pd"] == pytest.approx(-20e-6)


def test_summer_split_missing_state_raises():
    states = summer_states()
    del states[(-1, 0)]
    with pytest.raises(ValueError):
        loop.summer_split(states)


def test_summer_split_nan_raises():
    states = summer_states()
    states[(1, 1)] = float("nan")
    with pytest.raises(ValueError):
        loop.summer_split(states)
