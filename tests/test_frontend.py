import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import frontend  # noqa: E402
from kokring.driver import prbs7  # noqa: E402
from kokring.frontend import (boost_figures, driver_pwl, eye_fold, ir_spread,  # noqa: E402
                              settle_time, worst_headroom)

UI = 125e-12


def nrz(bits, amplitude, edge, delay, offset=0.0, step=1e-12, tail=2e-9):
    """Linear-edge NRZ whose edges are centred on delay + k*UI."""
    time = np.arange(0.0, delay + len(bits) * UI + tail, step)
    points = np.array([[float(t), float(v)] for t, v in
                       zip(*[iter(driver_pwl(bits, amplitude, -amplitude, delay=delay,
                                             edge=edge, idle=0.0).split())] * 2)])
    return time, np.interp(time, points[:, 0], points[:, 1]) + offset


# PRBS AND DRIVER

def test_driver_edges_sit_on_bit_boundaries():
    text = driver_pwl([1, 0, 0, 1], 0.2, -0.2, edge=20e-12, delay=100e-12, idle=0.0)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0
    assert times[3:5] == pytest.approx([215e-12, 235e-12])
    assert levels[3:5] == [0.2, -0.2]
    assert times[5:7] == pytest.approx([465e-12, 485e-12])
    assert levels[5:7] == [-0.2, 0.2]


def test_driver_rejects_empty_and_short_idle():
    with pytest.raises(ValueError):
        driver_pwl([], 1, 0)
    with pytest.raises(ValueError):
        driver_pwl([1, 0], 1, 0, delay=5e-12, idle=0.5)


# BOOST

def peaked(freq):
    return 0.5 + 1.5 * np.exp(-((freq - 5e9) / 2e9) ** 2)


def test_boost_of_a_known_peak():
    freq = np.logspace(7, 10.5, 701)
    figures = boost_figures(freq, peaked(freq))
    expected = 20 * np.log10(peaked(np.array(4e9)) / peaked(np.array(1e7)))
    assert figures["boost_db"] == pytest.approx(expected, abs=0.05)
    assert figures["peak_ghz"] == pytest.approx(5.0, rel=0.02)
    assert figures["dc_gain"] == pytest.approx(0.5, rel=0.01)


def test_boost_sign_of_a_falling_response():
    freq = np.logspace(7, 10.5, 701)
    figures = boost_figures(freq, 1 / np.sqrt(1 + (freq / 2e9) ** 2))
    assert figures["boost_db"] == pytest.approx(-10 * np.log10(5), abs=0.05)
    assert figures["peak_ghz"] < 0.1


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(7, 9, 50), np.ones(50)),               # stops short of 4 GHz
    (np.logspace(10.5, 7, 50), np.ones(50)),            # decreasing sweep
    (np.logspace(7, 10.5, 50), np.zeros(50)),           # no signal
    (np.logspace(7, 10.5, 50), np.full(50, np.nan)),    # garbled
    (np.logspace(7, 10.5, 50), np.ones(49)),            # lengths differ
])
def test_boost_rejects_bad_sweeps(freq, gain):
    with pytest.raises(ValueError):
        boost_figures(freq, gain)


# EYE

def test_eye_height_width_and_latency():
    bits = prbs7(32 + 127)
    time, volts = nrz(bits, 0.1, 50e-12, delay=300e-12, offset=0.05)
    eye = eye_fold(time, volts, bits)
    assert eye["height"] == pytest.approx(0.2, abs=0.002)
    assert eye["amplitude"] == pytest.approx(0.2, abs=0.002)
    # zeros cross the zero threshold a quarter edge inside each boundary
    assert eye["width_ui"] == pytest.approx(1 - 25e-12 / UI, abs=0.02)


def test_eye_width_narrows_with_slower_edges():
    bits = prbs7(32 + 127)
    fast = eye_fold(*nrz(bits, 0.1, 20e-12, 200e-12, offset=0.05), bits)
    slow = eye_fold(*nrz(bits, 0.1, 80e-12, 200e-12, offset=0.05), bits)
    assert slow["width_ui"] == pytest.approx(fast["width_ui"] - 30e-12 / UI, abs=0.02)


def test_eye_of_inverted_data_is_closed():
    bits = prbs7(32 + 127)
    time, volts = nrz(bits, 0.1, 20e-12, 200e-12)
    eye = eye_fold(time, -volts, bits)
    assert eye["height"] == 0.0 and eye["width_ui"] == 0.0


def test_eye_rejects_garbled_input():
    bits = prbs7(32 + 127)
    time, volts = nrz(bits, 0.1, 20e-12, 200e-12)
    with pytest.raises(ValueError):
        eye_fold(time, np.where(time > 5e-9, np.nan, volts), bits)
    with pytest.raises(ValueError):
        eye_fold(time[:1000], volts[:1000], bits)
    with pytest.raises(ValueError):
        eye_fold(time, volts, [1] * len(bits))
    with pytest.raises(ValueError):
        eye_fold(time, volts, [2] + bits[1:])


# BIAS AND HEADROOM

def test_ir_spread_picks_the_worst_in_either_order():
    lines = {"tt": (40e-6, 1.0), "ss_hot": (35e-6, 1.2), "ff_hot": (45e-6, 0.8)}
    assert ir_spread(lines) == pytest.approx(10.0)
    assert ir_spread(dict(reversed(list(lines.items())))) == pytest.approx(10.0)
    assert ir_spread({"tt": (40e-6, 1.0), "ss_cold": (40e-6 / 1.2, 1.2)}) == pytest.approx(0.0)


def test_ir_spread_needs_tt():
    with pytest.raises(ValueError):
        ir_spread({"ss_hot": (35e-6, 1.2)})


def test_worst_headroom_in_either_order():
    margins = {"tail_p": 40.0, "pair_p": 120.0, "tail_n": 38.0}
    assert worst_headroom(margins) == (38.0, "tail_n")
    assert worst_headroom(dict(reversed(list(margins.items())))) == (38.0, "tail_n")
    with pytest.raises(ValueError):
        worst_headroom({})


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 100001)
    volts = 0.4 * (1 - np.exp(-time / 10e-9))
    assert settle_time(time, volts, 0.4, 0.02) == pytest.approx(10e-9 * np.log(50), rel=0.01)
    with pytest.raises(ValueError):
        settle_time(time, 0.4 * time / time[-1], 0.8, 0.02)


# ONE CHEAP OPERATING POINT ON THE KIT

def test_ctle_does_not_invert():
    up = frontend.ctle_dc_transfer("tt", 0.05)
    down = frontend.ctle_dc_transfer("tt", -0.05)
    assert up > 0.02 and down < -0.02
    assert up == pytest.approx(-down, rel=0.05)
