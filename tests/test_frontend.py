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


# PULSE RESPONSE

def gaussian_pulse(t, centre, height=0.1, width=40e-12):
    return height * np.exp(-0.5 * ((t - centre) / width) ** 2)


def pulse_runs(height=0.1, bit_start=2e-9, cursor=230e-12):
    t = np.arange(0, 4.5e-9, 0.5e-12)
    zero = np.full_like(t, -0.15)
    one = zero + 2 * gaussian_pulse(t, bit_start + cursor, height)
    return t, one, zero


def test_symbol_response_is_half_the_difference_about_the_cursor():
    t, one, zero = pulse_runs()
    found = frontend.symbol_response(t, one, zero, 2e-9)
    dt = frontend.PULSE_DT
    assert found["cursor_s"] == pytest.approx(230e-12, abs=dt / 4)
    assert found["t0_s"] == pytest.approx(np.floor((230e-12 - 2 * UI) / dt) * dt)
    assert found["t0_s"] <= found["cursor_s"] - 2 * UI
    assert len(found["v"]) * dt >= 14 * UI
    times = 2e-9 + found["t0_s"] + dt * np.arange(len(found["v"]))
    assert np.asarray(found["v"]) == pytest.approx(gaussian_pulse(times, 2e-9 + 230e-12),
                                                   abs=1e-5)
    doubled = frontend.symbol_response(*pulse_runs(height=0.2), 2e-9)
    assert max(doubled["v"]) == pytest.approx(2 * max(found["v"]), rel=1e-6)


def test_symbol_response_raises_on_swapped_short_or_garbled_runs():
    t, one, zero = pulse_runs()
    with pytest.raises(frontend.PulseError, match="positive"):
        frontend.symbol_response(t, zero, one, 2e-9)
    with pytest.raises(frontend.PulseError, match="cover"):
        frontend.symbol_response(t[t < 3e-9], one[t < 3e-9], zero[t < 3e-9], 2e-9)
    with pytest.raises(frontend.PulseError):
        frontend.symbol_response(t, np.where(t > 3e-9, np.nan, one), zero, 2e-9)
    with pytest.raises(frontend.PulseError):
        frontend.symbol_response(t, one[:-1], zero, 2e-9)
    with pytest.raises(frontend.PulseError):
        frontend.symbol_response(t, one, zero, 2e-9, dt=UI / 8)


def test_stage_delay_cancels_an_offset_of_either_wave():
    t = np.arange(0, 3e-9, 0.25e-12)
    upstream = -0.15 + 2 * gaussian_pulse(t, 1.2e-9, 0.15, 60e-12)
    for offset in (0.0, 0.02, -0.02):
        downstream = 0.7 * (-0.15 + 2 * gaussian_pulse(t - 18e-12, 1.2e-9, 0.15, 60e-12)) + offset
        assert frontend.stage_delay(t, upstream, downstream, 1e-9) == pytest.approx(
            18e-12, abs=0.3e-12)
    late = -0.15 + 2 * gaussian_pulse(t - 36e-12, 1.2e-9, 0.15, 60e-12)
    assert frontend.stage_delay(t, upstream, late, 1e-9) == pytest.approx(36e-12, abs=0.3e-12)


def test_stage_delay_raises_without_matching_crossings():
    t = np.arange(0, 3e-9, 0.25e-12)
    upstream = -0.15 + 2 * gaussian_pulse(t, 1.2e-9, 0.15, 60e-12)
    with pytest.raises(frontend.PulseError):
        frontend.stage_delay(t, upstream, np.full_like(t, -0.1), 1e-9)
    with pytest.raises(frontend.PulseError):
        frontend.stage_delay(t, upstream, upstream, 2e-9)
    with pytest.raises(frontend.PulseError):
        frontend.stage_delay(t, upstream, -upstream, 1e-9)


def test_superpose_rebuilds_nrz_from_a_one_ui_pulse():
    dt = UI / 32
    pulse = {"t0_s": 0.0, "dt_s": dt, "v": [0.1] * 32 + [0.0] * 4}
    bits = [1, 0, 0, 1, 1]
    times = 50e-12 + (np.arange(5) + 0.5) * UI
    found = frontend.superpose(bits, pulse, times, 50e-12)
    assert found == pytest.approx([0.1, -0.1, -0.1, 0.1, 0.1])
    inverted = frontend.superpose([1 - b for b in bits], pulse, times, 50e-12)
    assert inverted == pytest.approx(-found)
    with pytest.raises(frontend.PulseError):
        frontend.superpose(bits, {"t0_s": 0.0, "v": [0.1, 0.1]}, times, 0.0)
    with pytest.raises(frontend.PulseError):
        frontend.superpose([0, 2], pulse, times, 0.0)
    with pytest.raises(frontend.PulseError):
        frontend.superpose(bits, dict(pulse, v=[0.1, float("nan")]), times, 0.0)


def test_eye_at_takes_worst_one_and_zero():
    bits = [0, 1, 0, 1, 1, 0]
    wave_t = np.arange(0, 1e-9, 0.5e-12)
    levels = np.array([-0.10, 0.12, -0.08, 0.09, 0.15, -0.11])
    wave = np.interp(wave_t, (np.arange(6) + 0.5) * UI, levels)
    assert frontend.eye_at(wave_t, wave, bits, 0.0, UI / 2, 1) == pytest.approx(0.09 + 0.08)
    with pytest.raises(frontend.PulseError):
        frontend.eye_at(wave_t, wave, [1] * 6, 0.0, UI / 2, 1)


# PULSE FIXTURE

FIXTURE_SLICE = """.subckt kokringcdr_rx padp padn ibias vdd vss
xbias ibias vbn vbgm vdd vss bias
xctle padp padn ctp ctn vbn vdd vss ctle
xshift ctp ctn dsp dsn vdd vss data_shift
xdet dsp dsn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn vbn vbgm vdd vss
+ detector
xevenm ctp ctn s0n s0p evmp evmn vbn vdd vss samp_latch
.ends
"""

FIXTURE_DETECTOR = """.subckt detector dp dn c0p c0n c45p c45n c90p c90n c135p c135n vdd vss
xepda c0p c0n dp dn epap epan vbgm vdd vss det_latch ratio=1.5
xc90buf c90p c90n pc90p pc90n vbn vdd vss det_buf rload=600
xqpdm qpbp qpbn qpap qpan dp dn quap quan vbn vdd vss det_mux
.ends detector
"""

KEEP = ("xbias", "xctle", "xshift", "xevenm")


def test_fixture_text_takes_the_cells_on_the_data():
    text = frontend.fixture_text(FIXTURE_SLICE, FIXTURE_DETECTOR, keep=KEEP)
    lines = text.splitlines()
    assert lines[0] == ".subckt pulse_rx padp padn ibias p0 n0 p1 n1 p3 n3 vdd vss"
    assert lines[-1] == ".ends pulse_rx"
    assert "xevenm ctp ctn s0n s0p evmp evmn vbn vdd vss samp_latch" in lines
    assert "xepda c0p c0n dsp dsn epap epan vbgm vdd vss det_latch ratio=1.5" in lines
    assert "xqpdm qpbp qpbn qpap qpan dsp dsn quap quan vbn vdd vss det_mux" in lines
    assert "xb0 p0 n0 c0p c0n vbn vdd vss phase_buf" in lines
    assert "xbs0 p0 n0 s0p s0n vbn vdd vss phase_buf lower=1" in lines
    assert not any(line.startswith(("xdet ", "xc90buf", "xb45", "xb135")) for line in lines)


def test_fixture_text_raises_on_missing_cells_or_phases():
    with pytest.raises(frontend.PulseError, match="xoddm"):
        frontend.fixture_text(FIXTURE_SLICE, FIXTURE_DETECTOR, keep=KEEP + ("xoddm",))
    with pytest.raises(frontend.PulseError, match="c90"):
        frontend.fixture_text(FIXTURE_SLICE, FIXTURE_DETECTOR.replace(
            "xepda c0p c0n", "xepda c90p c90n"), keep=KEEP)
    with pytest.raises(frontend.PulseError, match="data"):
        frontend.fixture_text(FIXTURE_SLICE, FIXTURE_DETECTOR.replace(" dp dn ", " ap an "),
                              keep=KEEP)
    with pytest.raises(frontend.PulseError):
        frontend.fixture_text(FIXTURE_SLICE, "* nothing", keep=KEEP)


def test_fixture_text_of_the_slice_keeps_every_detector_data_pin():
    root = Path(__file__).resolve().parents[1] / "spice"
    text = frontend.fixture_text((root / "kokringcdr_rx.sp").read_text(),
                                 (root / "detector.sp").read_text())
    lines = text.splitlines()
    on_data = [line for line in lines if " dsp dsn " in line or " dsn dsp " in line]
    assert len(on_data) == 5  # the four data buffers and data_shift
    # the latches take the buffered data, so no ring phase reaches the fixture
    for phase in ("c0", "c45", "c135"):
        assert not any(line.startswith(f"xb{phase[1:]} ") for line in lines)


def sine(line, t):
    words = line.replace("SIN(", "").replace(")", "").split()
    offset, amplitude, frequency, _, _, phase = (float(word) for word in words[3:])
    return offset + amplitude * np.sin(2 * np.pi * frequency * t + np.radians(phase))


def test_ring_sources_lag_by_stage_and_start_at_the_top():
    frequency = 4.1e9
    period = 1 / frequency
    for advance in (0.0, 7e-12, -11e-12):
        lines = {line.split()[1]: line
                 for line in frontend.ring_sources(frequency, 0.09, 0.53, advance)}
        assert sorted(lines) == ["n0", "n1", "n3", "p0", "p1", "p3"]
        assert sine(lines["p0"], -advance) == pytest.approx(0.62, abs=1e-4)
        assert sine(lines["n0"], -advance) == pytest.approx(0.44, abs=1e-4)
        assert sine(lines["p1"], -advance + period / 8) == pytest.approx(0.62, abs=1e-4)
        assert sine(lines["p3"], -advance + 3 * period / 8) == pytest.approx(0.62, abs=1e-4)
        assert sine(lines["p3"], -advance) < 0.53
    with pytest.raises(frontend.PulseError):
        frontend.ring_sources(0.0, 0.09, 0.53)
    with pytest.raises(frontend.PulseError):
        frontend.ring_sources(4e9, -0.09, 0.53)
    with pytest.raises(frontend.PulseError):
        frontend.ring_sources(4e9, 0.09, 0.53, float("nan"))
