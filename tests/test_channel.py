import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import channel  # noqa: E402
from kokring.channel import ChannelError  # noqa: E402

TAU = 30e-12
UI = 125e-12
RAMP = 25e-12
START = 50e-12


def lowpass_pulse(t):
    """First-order low-pass answer to the trapezoid, from its ramp response."""
    def ramp_response(x):
        x = np.maximum(x, 0.0)
        return x - TAU * (1.0 - np.exp(-x / TAU))
    end = START + UI
    return (ramp_response(t - START) - ramp_response(t - START - RAMP)
            - ramp_response(t - end) + ramp_response(t - end - RAMP)) / RAMP


@pytest.fixture
def lowpass():
    f = np.arange(0, 300e9 + 1, 10e6)
    transfer = 1.0 / (1.0 + 2j * np.pi * f * TAU)
    spectrum = channel.trapezoid_spectrum(f, 1.0, UI, RAMP, START)
    t = np.arange(0, 2e-9, 0.5e-12)
    return f, transfer, spectrum, t


# KNOWN ANSWERS

def test_lowpass_pulse_matches_analytic(lowpass):
    f, transfer, spectrum, t = lowpass
    response = channel.response_from_transfer(f, transfer, spectrum, t)
    assert channel.pulse_gap_percent(response, lowpass_pulse(t)) < 0.3
    assert t[np.argmax(response)] == pytest.approx(t[np.argmax(lowpass_pulse(t))], abs=1e-12)
    assert START + UI < t[np.argmax(response)] < START + UI + RAMP


def test_spectrum_matches_numerical_transform():
    t = np.arange(0, 400e-12, 0.01e-12)
    wave = channel.trapezoid(t, 0.7, UI, RAMP, START)
    for f in (0.0, 3e9, 11e9):
        numeric = np.trapezoid(wave * np.exp(-2j * np.pi * f * t), t)
        exact = channel.trapezoid_spectrum(f, 0.7, UI, RAMP, START)
        assert abs(numeric - exact) < 1e-4 * 0.7 * UI


def test_trapezoid_half_points():
    t = np.array([START + RAMP / 2, START + UI + RAMP / 2, START + RAMP])
    assert np.allclose(channel.trapezoid(t, 2.0, UI, RAMP, START), [1.0, 1.0, 2.0])


def test_factor_two_and_time_shift_are_caught(lowpass):
    f, transfer, spectrum, t = lowpass
    exact = lowpass_pulse(t)
    doubled = channel.response_from_transfer(f, 2 * transfer, spectrum, t)
    assert channel.pulse_gap_percent(doubled, exact) == pytest.approx(100, abs=1)
    late = channel.response_from_transfer(
        f, transfer * np.exp(-2j * np.pi * f * 10e-12), spectrum, t)
    assert channel.pulse_gap_percent(late, exact) > 5


def test_gap_is_relative_to_reference_and_sign_blind():
    reference = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert channel.pulse_gap_percent(2 * reference, reference) == pytest.approx(100)
    assert channel.pulse_gap_percent(reference, 2 * reference) == pytest.approx(50)
    high = reference + np.array([0, 0.1, 0, 0, 0])
    low = reference - np.array([0, 0, 0, 0.2, 0])
    assert channel.pulse_gap_percent(high, reference) == pytest.approx(10)
    assert channel.pulse_gap_percent(low, reference) == pytest.approx(20)
    both = reference + np.array([0, 0.1, 0, -0.2, 0])
    assert channel.pulse_gap_percent(both, reference) == pytest.approx(20)
    both = reference + np.array([0, -0.2, 0, 0.1, 0])
    assert channel.pulse_gap_percent(both, reference) == pytest.approx(20)


def test_loss_at_grid_point():
    f = np.arange(0, 8e9 + 1, 1e9)
    s21 = np.linspace(1.0, 0.2, f.size).astype(complex)
    s21[4] = 0.5j
    assert channel.loss_db(f, s21, 4e9) == pytest.approx(6.0206, abs=1e-3)
    assert channel.loss_db(f, s21, 8e9) == pytest.approx(13.979, abs=1e-3)


def test_link_order():
    lines = channel.link_text(("a", "b"), ("c", "d"), ground="vss").splitlines()
    assert "Xch a b c d channel" in lines
    assert "Xch_padsp a vss pad" in lines and "Xch_padrn d vss pad" in lines


# BAD INPUTS

def test_bad_frequency_grids_raise(lowpass):
    f, transfer, spectrum, t = lowpass
    with pytest.raises(ChannelError):
        channel.response_from_transfer(f + 10e6, transfer, spectrum, t)
    uneven = f.copy()
    uneven[5] += 1e6
    with pytest.raises(ChannelError):
        channel.response_from_transfer(uneven, transfer, spectrum, t)
    with pytest.raises(ChannelError):
        channel.response_from_transfer(f[:-1], transfer, spectrum, t)
    broken = transfer.copy()
    broken[10] = np.nan
    with pytest.raises(ChannelError):
        channel.response_from_transfer(f, broken, spectrum, t)
    with pytest.raises(ChannelError):
        channel.response_from_transfer(f, transfer, spectrum, np.array([0, 200e-9]))
    with pytest.raises(ChannelError):
        channel.response_from_transfer([], [], [], t)


def test_bad_responses_raise():
    with pytest.raises(ChannelError):
        channel.pulse_gap_percent([1, 2, 3], [1, 2])
    with pytest.raises(ChannelError):
        channel.pulse_gap_percent([1, 2], [0, 0])
    with pytest.raises(ChannelError):
        channel.pulse_gap_percent([1, np.inf], [1, 2])
    with pytest.raises(ChannelError):
        channel.pulse_gap_percent(["a", "b"], [1, 2])


def test_bad_loss_inputs_raise():
    f = np.arange(0, 8e9 + 1, 1e9)
    with pytest.raises(ChannelError):
        channel.loss_db(f, np.ones(f.size), 4.5e9)
    with pytest.raises(ChannelError):
        channel.loss_db(f, np.zeros(f.size), 4e9)
    with pytest.raises(ChannelError):
        channel.loss_db(f, np.ones(3), 4e9)


def test_bad_pulse_raises():
    with pytest.raises(ChannelError):
        channel.trapezoid_spectrum([1e9], 1.0, 20e-12, 25e-12, 0)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(ChannelError):
        channel.read_ac(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ChannelError):
        channel.read_tran(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1e9 oops 0\n")
    with pytest.raises(ChannelError):
        channel.read_ac(garbled)
    real = tmp_path / "real.txt"
    real.write_text("0 1\n1e9 0.5\n")
    with pytest.raises(ChannelError):
        channel.read_ac(real)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1\n2e-12 0.5\n1e-12 0.4\n")
    with pytest.raises(ChannelError):
        channel.read_tran(backwards)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1 0\n1e9 nan 0\n")
    with pytest.raises(ChannelError):
        channel.read_ac(nan)


def test_analyse_needs_both_files(tmp_path):
    (tmp_path / "ac.txt").write_text("0 0.5 0\n25e6 0.5 0\n")
    with pytest.raises(ChannelError):
        channel.analyse(tmp_path)
