import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from kokring import detector  # noqa: E402


def characteristic(delays, zero, slope, left, right, saturated):
    """Linear through zero, bending to a flat level beyond left/right."""
    x = np.asarray(delays) - zero
    y = slope * x
    y = np.where(x > right, slope * right + 0.5 * (saturated - slope * right)
                 * (1 - np.exp(-(x - right))), y)
    y = np.where(x < -left, -slope * left - 0.5 * (saturated - slope * left)
                 * (1 - np.exp(x + left)), y)
    return np.clip(y, -saturated, saturated)


DELAYS = np.arange(-30.0, 30.01, 0.5)


# LINEAR REGION

def test_symmetric_region():
    y = np.clip(20.0 * (DELAYS - 2.0), -190.0, 190.0)
    fit = detector.linear_region(DELAYS, y)
    assert fit["zero"] == pytest.approx(2.0, abs=1e-6)
    assert fit["slope"] == pytest.approx(20.0, rel=1e-3)
    assert fit["saturated"] == pytest.approx(190.0)
    # knees at +/-9.5 ps; 19 mV of deviation is passed 0.95 ps beyond them
    assert fit["left"] == pytest.approx(10.0, abs=0.01)
    assert fit["right"] == pytest.approx(10.0, abs=0.01)
    assert fit["region"] == pytest.approx(10.0, abs=0.01)


def test_factor_two_in_slope_is_seen():
    y = np.clip(40.0 * DELAYS, -190.0, 190.0)
    fit = detector.linear_region(DELAYS, y)
    assert fit["slope"] == pytest.approx(40.0, rel=1e-3)
    assert fit["region"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("left, right", [(4.0, 9.0), (9.0, 4.0)])
def test_unequal_sides_in_both_orders(left, right):
    y = characteristic(DELAYS, 0.0, 10.0, left, right, 150.0)
    fit = detector.linear_region(DELAYS, y)
    assert fit["region"] == pytest.approx(min(fit["left"], fit["right"]))
    assert min(left, right) <= fit["region"] <= min(left, right) + 2.5
    assert (fit["left"] < fit["right"]) == (left < right)


def test_swapped_sign_raises():
    y = np.clip(20.0 * DELAYS, -200.0, 200.0)
    with pytest.raises(ValueError):
        detector.linear_region(DELAYS, -y)


def test_sweep_without_saturation_raises():
    y = 5.0 * DELAYS + 200.0
    with pytest.raises(ValueError):
        detector.linear_region(DELAYS, y)


@pytest.mark.parametrize("delays, outputs", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    (DELAYS, np.where(DELAYS > 0, np.nan, -1.0)),
    (DELAYS, ["a"] * DELAYS.size),
    (DELAYS[::-1], np.clip(DELAYS, -1, 1)),
])
def test_missing_or_garbled_input_raises(delays, outputs):
    with pytest.raises(ValueError):
        detector.linear_region(delays, outputs)


def test_zero_crossing_interpolates():
    assert detector.zero_crossing([0, 1, 2, 3], [-3, -1, 1, 3]) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        detector.zero_crossing([0, 1, 2, 3], [1, 2, 3, 4])


# AVERAGES

def test_window_average_uneven_grid():
    t = np.array([0.0, 0.1, 0.5, 1.0, 2.0])
    v = 3.0 * t
    assert detector.window_average(t, v, 0.0, 2.0) == pytest.approx(3.0)
    assert detector.window_average(t, v, 0.5, 1.5) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        detector.window_average(t, v, 1.0, 3.0)
    with pytest.raises(ValueError):
        detector.window_average(t[::-1], v, 0.5, 1.0)


def test_per_edge_averages_pairs_and_sorts():
    ui = detector.UI
    t = np.linspace(0, 10 * ui, 2001)
    level = np.floor(t / ui)          # output equals the UI index
    edges = np.arange(1, 7) * ui
    delays = np.array([3.0, 2.5, 2.0, 1.5, 1.0, 0.5])
    d, y = detector.per_edge_averages(t, level, edges, delays, latency=0.0)
    assert np.allclose(d, [0.75, 1.75, 2.75])
    assert np.allclose(y, [5.5, 3.5, 1.5], atol=0.01)


def test_sweep_arrays_in_si_units():
    arrays = detector.sweep_arrays([-2.0, 0.5, 3.0], [-40.0, 5.0, 60.0], [-18.0, 2.0, 19.0])
    assert arrays["pd_sweep_phase_s"] == pytest.approx([-2e-12, 0.5e-12, 3e-12])
    assert arrays["pd_sweep_output_v"] == pytest.approx([-0.04, 0.005, 0.06])
    assert arrays["pd_sweep_current_a"] == pytest.approx([-18e-6, 2e-6, 19e-6])
    assert all(isinstance(value, list) for value in arrays.values())


@pytest.mark.parametrize("delay, output, summer", [
    ([-2.0, 0.5, 0.5], [-40.0, 5.0, 60.0], [-18.0, 2.0, 19.0]),
    ([3.0, 0.5, -2.0], [-40.0, 5.0, 60.0], [-18.0, 2.0, 19.0]),
    ([-2.0, 0.5, 3.0], [-40.0, 5.0], [-18.0, 2.0, 19.0]),
    ([-2.0, 0.5, 3.0], [-40.0, 5.0, 60.0], [-18.0, float("nan"), 19.0]),
    ([-2.0, 3.0], [-40.0, 60.0], [-18.0, 19.0]),
])
def test_sweep_arrays_garbled_raise(delay, output, summer):
    with pytest.raises(ValueError):
        detector.sweep_arrays(delay, output, summer)


def test_beat_period():
    assert detector.beat_period(0.03) == pytest.approx(detector.UI / 0.03)
    assert detector.beat_period(-0.06) == pytest.approx(detector.UI / 0.06)
    with pytest.raises(ValueError):
        detector.beat_period(0.0)


# STACK HEADROOM

def test_headroom_margin_picks_smallest_conducting():
    rows = [("a.Ntail", 0.20, 0.17, 200e-6, 200e-6),
            ("a.Nckp", 0.10, 0.12, 190e-6, 200e-6),
            ("a.Nckn", 0.01, 0.15, 10e-6, 200e-6)]    # off, so ignored
    margin, label = detector.headroom_margin(rows)
    assert margin == pytest.approx(-0.02)
    assert label == "a.Nckp"


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_margin_unequal_in_both_orders(order):
    rows = [("x.Nsp", 0.30, 0.10, 100e-6, 100e-6), ("y.Nsp", 0.15, 0.10, 100e-6, 100e-6)]
    margin, label = detector.headroom_margin(rows[::order])
    assert margin == pytest.approx(0.05)
    assert label == "y.Nsp"


@pytest.mark.parametrize("rows", [
    [],
    [("a.Ntail", float("nan"), 0.1, 1e-4, 1e-4)],
    [("a.Ntail", 0.2, 0.1, 1e-4, 0.0)],
    [("a.Nckn", 0.2, 0.1, 1e-7, 1e-4)],
    [("a.Ntail", "0.2", 0.1, 1e-4, 1e-4)],
])
def test_headroom_margin_bad_table_raises(rows):
    with pytest.raises(ValueError):
        detector.headroom_margin(rows)


CELL_TEXT = """.subckt det_latch dp dn ckp ckn qp qn ibias vdd vss ratio=0.3
Nsp qn dp s vss nmos_slvt l=20n nfin=4 nf=15  $ comment
Nsn qp dn s vss nmos_slvt l=20n nfin=4 nf=15
Nrp qn qp r vss nmos_slvt l=20n nfin=2 nf=9
Nrn qp qn rn vss nmos_slvt l=20n nfin=2 nf=9
Nckp s ckp t vss nmos_slvt l=20n nfin=4 nf=16
Nckn r ckn t vss nmos_slvt l=20n nfin=4 nf=8
Nckm rn ckn t vss nmos_slvt l=20n nfin=4 nf=8
Ntail t ibias vss vss nmos_lvt l=20n nfin=4 nf=7
.ends det_latch
"""


def test_device_terminals_reads_drain_and_source():
    found = detector.device_terminals(CELL_TEXT, "det_latch")
    assert found["Nsp"] == ("qn", "s")
    assert found["Nrn"] == ("qp", "rn")
    assert found["Nckm"] == ("rn", "t")
    assert found["Ntail"] == ("t", "vss")


def test_device_terminals_missing_device_or_cell_raises():
    with pytest.raises(detector.sim.SimError):
        detector.device_terminals(CELL_TEXT.replace("Nrn", "Xrn"), "det_latch")
    with pytest.raises(detector.sim.SimError):
        detector.device_terminals(CELL_TEXT, "det_mux")


# SWEEP SET-UP

@pytest.mark.parametrize("step", [detector.SWEEP_STEP_PS, detector.RATIO_STEP_PS])
def test_sweep_step_leaves_three_points_in_the_central_window(step):
    # per_edge_averages pairs two edges, so points lie two steps apart
    delays = np.arange(-10.0, 10.01, 2 * step) + 0.37
    y = np.clip(10.0 * delays, -80.0, 80.0)
    fit = detector.linear_region(delays, y)
    assert fit["slope"] == pytest.approx(10.0, rel=1e-6)


def test_coarse_sweep_is_refused():
    delays = np.arange(-10.0, 10.01, 2.0) + 0.37
    with pytest.raises(ValueError):
        detector.linear_region(delays, np.clip(10.0 * delays, -80.0, 80.0))


# RING STAGE DRIVE

DRIVE = {"amplitude_v": 0.08, "common_v": 0.5, "source_ohms": 1200.0}


def test_check_drive_returns_floats():
    drive = detector.check_drive({**DRIVE, "frequency_hz": 4e9, "source_ohms": "1000"})
    assert drive == {"amplitude_v": 0.08, "common_v": 0.5, "source_ohms": 1000.0}


@pytest.mark.parametrize("drive", [
    None,
    {"amplitude_v": 0.08, "common_v": 0.5},
    {**DRIVE, "amplitude_v": float("nan")},
    {**DRIVE, "source_ohms": 0.0},
    {**DRIVE, "common_v": "high"},
    {**DRIVE, "amplitude_v": 0.6},
])
def test_check_drive_bad_input_raises(drive):
    with pytest.raises(ValueError):
        detector.check_drive(drive)


def _sine_sources(text):
    """Amplitude, frequency and phase (deg) of each SIN source, by node."""
    found = {}
    for line in text.splitlines():
        if "SIN(" in line:
            fields = line.split("SIN(")[1].rstrip(")").split()
            found[line.split()[1][:-2]] = (float(fields[1]), float(fields[2]), float(fields[5]))
    return found


def test_ring_sources_place_c90_and_the_lag():
    crossing = 1.03e-9
    text = detector.ring_sources(DRIVE, 4e9, crossing)
    sines = _sine_sources(text)
    assert set(sines) == {f"c{k}{side}" for k in (0, 45, 90, 135) for side in "pn"}
    assert all(amplitude == pytest.approx(0.08) for amplitude, _f, _p in sines.values())
    assert "SIN(0.50000 0.08000" in text

    def differential(name, t):
        a, f, phase_p = sines[f"{name}p"]
        _a, _f, phase_n = sines[f"{name}n"]
        return (a * np.sin(2 * np.pi * f * t + np.radians(phase_p))
                - a * np.sin(2 * np.pi * f * t + np.radians(phase_n)))

    assert differential("c90", crossing) == pytest.approx(0.0, abs=1e-6)
    assert differential("c90", crossing + 5e-12) > 0.0
    # c45 lags c0 by an eighth of the period
    eighth = 1 / 4e9 / 8
    t = np.linspace(0, 1e-9, 7)
    assert np.allclose(differential("c45", t + eighth), differential("c0", t), atol=1e-9)
    assert "Rc90p c90p_s c90p_r 1200" in text
    assert text.count("phase_buf") == 4


# PIN DELAYS

def test_zero_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 4001)
    found = detector.zero_crossings(t, np.sin(2 * np.pi * 4e9 * (t - 10e-12)))
    expected = 10e-12 + np.arange(found.size) * 125e-12
    assert np.allclose(found, expected, atol=0.05e-12)


def test_zero_crossings_by_direction():
    t = np.linspace(0, 1e-9, 4001)
    wave = np.sin(2 * np.pi * 4e9 * (t - 10e-12))
    rising = detector.zero_crossings(t, wave, 1)
    falling = detector.zero_crossings(t, wave, -1)
    assert np.allclose(rising, 10e-12 + np.arange(rising.size) * 250e-12, atol=0.05e-12)
    assert np.allclose(falling, 135e-12 + np.arange(falling.size) * 250e-12, atol=0.05e-12)
    assert np.allclose(np.sort(np.concatenate([rising, falling])), detector.zero_crossings(t, wave))
    with pytest.raises(ValueError):
        detector.zero_crossings(t, wave, 2)


@pytest.mark.parametrize("lag_ps", [6.0, -9.0])
def test_pin_delays_sign_and_size(lag_ps):
    t = np.linspace(0, 2e-9, 20001)
    edges = np.array([0.5e-9, 0.625e-9, 1.0e-9])
    data = np.ones_like(t)
    for k, edge in enumerate(edges):
        data = np.where(t >= edge + 2e-12, (-1.0) ** (k + 1), data)
    clock = np.sin(2 * np.pi * 4e9 * (t - lag_ps * 1e-12))
    delays = detector.pin_delays(t, data, clock, edges)
    assert np.allclose(delays * 1e12, lag_ps - 2.0, atol=0.1)


def test_pin_delays_without_data_edge_raises():
    t = np.linspace(0, 2e-9, 2001)
    data = np.where(t > 0.5e-9, 1.0, -1.0)
    clock = np.sin(2 * np.pi * 4e9 * t)
    with pytest.raises(ValueError):
        detector.pin_delays(t, data, clock, [1.5e-9])
    with pytest.raises(ValueError):
        detector.pin_delays(t, np.ones_like(t), clock, [0.5e-9])


@pytest.mark.parametrize("lag_ps", [4.0, 37.0, 121.0])
def test_feed_delay_folds_into_a_half_period(lag_ps):
    t = np.linspace(0, 3e-9, 30001)
    crossing = 0.2e-9
    clock = np.sin(2 * np.pi * 4e9 * (t - crossing - lag_ps * 1e-12))
    clock += 0.02 * np.sin(2 * np.pi * 16e9 * t)
    delay = detector.feed_delay(t, clock, 4e9, crossing, 0.5e-9)
    assert delay * 1e12 == pytest.approx(lag_ps, abs=0.5)


def test_feed_delay_needs_a_steady_clock():
    t = np.linspace(0, 3e-9, 30001)
    with pytest.raises(ValueError):
        detector.feed_delay(t, np.sin(2 * np.pi * 3e9 * t), 4e9, 0.0, 0.5e-9)
    with pytest.raises(ValueError):
        detector.feed_delay(t, np.ones_like(t), 4e9, 0.0, 0.5e-9)


# WORST DEVICE

ROWS = [("a.Ntail", 0.20, 0.15, 250e-6, 250e-6), ("a.Nip", 0.10, 0.20, 240e-6, 250e-6),
        ("b.Ntail", 0.17, 0.15, 200e-6, 200e-6), ("b.Nip", 0.30, 0.10, 200e-6, 200e-6)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_reads_its_own_tail(order):
    rows = ROWS[::order]
    margin, label = detector.headroom_margin(rows)
    assert label == "a.Nip"
    worst = detector.worst_device(rows, label)
    assert worst["vds"] == pytest.approx(0.10)
    assert worst["ids"] == pytest.approx(240e-6)
    assert worst["share"] == pytest.approx(0.96)
    assert worst["tail_margin"] == pytest.approx(0.05)


def test_worst_device_without_tail_raises():
    with pytest.raises(ValueError):
        detector.worst_device(ROWS[1:2], "a.Nip")


def test_buffer_states_match_the_detector():
    text = (detector.sim.ROOT / "spice" / "detector.sp").read_text()
    states = {name: params for name, cell, _ports, params, _held in detector.STATES
              if cell == "det_buf"}
    assert set(states) == {"pdbuf", "qqbuf", "qdbuf"}
    for name, params in states.items():
        expected = dict(part.split("=") for part in params.split())
        assert detector.instance_parameters(text, f"x{name}") == expected


def test_phase_sum_states_match_the_detector():
    text = (detector.sim.ROOT / "spice" / "detector.sp").read_text()
    states = {name: params for name, cell, _ports, params, _held in detector.STATES
              if cell == "phase_sum"}
    assert set(states) == {"c0sum", "c45sum", "c90sum", "c135sum"}
    for name, params in states.items():
        expected = dict(part.split("=") for part in params.split())
        assert detector.instance_parameters(text, f"x{name}") == expected


def test_worst_device_of_a_degenerated_pair_reads_its_own_side():
    rows = [("s.Ntp", 0.12, 0.10, 40e-6, 80e-6), ("s.Ntn", 0.30, 0.10, 40e-6, 80e-6),
            ("s.Nip", 0.05, 0.04, 70e-6, 80e-6), ("s.Nin", 0.40, 0.04, 10e-6, 80e-6)]
    for order in (1, -1):
        margin, label = detector.headroom_margin(rows[::order])
        assert label == "s.Nip"
        assert detector.worst_device(rows[::order], label)["tail_margin"] == pytest.approx(0.02)


def test_lower_level_states_match_the_detector():
    # the states whose cells take a drop resistor copy their instance's parameters too
    text = (detector.sim.ROOT / "spice" / "detector.sp").read_text()
    instances = {"qmult": "xqmult", "lowmux": "xepdm", "mult": "xpdmult"}
    states = {name: params for name, _cell, _ports, params, _held in detector.STATES
              if name in instances}
    assert set(states) == set(instances)
    for name, params in states.items():
        expected = dict(part.split("=") for part in params.split())
        assert detector.instance_parameters(text, instances[name]) == expected


def test_pd_latch_states_match_the_detector():
    text = (detector.sim.ROOT / "spice" / "detector.sp").read_text()
    head = next(line for line in text.splitlines() if line.startswith(".subckt detector"))
    defaults = dict(word.split("=") for word in head.split() if "=" in word)
    line = next(line for line in text.splitlines() if line.startswith("xpda "))
    words = line.split()
    assert words[7] == "vbn" and "pd_latch" in words
    states = [(name, cell, ports, params) for name, cell, ports, params, _held
              in detector.STATES if name.startswith("pd") and name != "pdbuf"]
    assert {name for name, *_rest in states} == {"pdtrack", "pdhold", "pdzero"}
    for _name, cell, ports, params in states:
        assert cell == "pd_latch"
        assert ports.split()[6] == "vbn"
        assert dict(part.split("=") for part in params.split()) == \
            {"ratio": defaults["ratio"], "rdeg": defaults["pdrdeg"]}


def test_instance_parameters_missing_instance_raises():
    with pytest.raises(detector.sim.SimError):
        detector.instance_parameters("xa a b cell drop=1\n", "xb")
    assert detector.instance_parameters("xa a b cell drop=1 $ note x=2\n", "xa") == {"drop": "1"}


# FIXED-PHASE CURVE

def _fixed(slope=0.8, zero=-4.5, low=-18.0, high=15.0):
    phase_ps = np.array([-42.0, -29.0, -18.0, -8.0, -5.5, -5.1, -3.9, -3.5, 2.0, 14.0, 36.0])
    current_ua = np.clip(slope * (phase_ps - zero), low, high)
    return phase_ps * 1e-12, current_ua * 1e-6, current_ua * 3e-3


def test_fixed_curve_known_zero_slope_and_reach():
    phase, current, voltage = _fixed()
    curve = detector.fixed_curve(phase[::-1], current[::-1], voltage[::-1])
    assert curve["pd_fixed_zero_ps"] == pytest.approx(-4.5)
    assert curve["pd_fixed_slope_ua_per_ps"] == pytest.approx(0.8)
    assert curve["pd_fixed_reach_pos_ua"] == pytest.approx(15.0)
    assert curve["pd_fixed_reach_neg_ua"] == pytest.approx(18.0)
    assert curve["pd_fixed_phase_s"] == pytest.approx(phase.tolist())
    assert curve["pd_fixed_current_a"] == pytest.approx(current.tolist())
    assert curve["pd_fixed_voltage_v"] == pytest.approx(voltage.tolist())
    assert curve["pd_fixed_rising_zeros"] == 1


def test_fixed_curve_doubled_slope_is_seen():
    phase, current, voltage = _fixed(slope=1.6)
    assert detector.fixed_curve(phase, current, voltage)["pd_fixed_slope_ua_per_ps"] == \
        pytest.approx(1.6)


@pytest.mark.parametrize("low, high", [(-18.0, 12.0), (-12.0, 18.0)])
def test_fixed_curve_unequal_reaches_in_both_orders(low, high):
    curve = detector.fixed_curve(*_fixed(low=low, high=high))
    assert curve["pd_fixed_reach_pos_ua"] == pytest.approx(high)
    assert curve["pd_fixed_reach_neg_ua"] == pytest.approx(-low)


def test_fixed_curve_swapped_sign_raises():
    phase, current, voltage = _fixed()
    with pytest.raises(ValueError):
        detector.fixed_curve(phase, -current, -voltage)


@pytest.mark.parametrize("change", [
    lambda a: a.update(current=a["current"][:-1]),
    lambda a: a.update(current=np.where(np.arange(11) == 4, np.nan, a["current"])),
    lambda a: a.update(phase=np.where(np.arange(11) == 5, a["phase"][4], a["phase"])),
    lambda a: a.update(phase=["a"] * 11),
    lambda a: a.update(phase=[], current=[], voltage=[]),
    lambda a: a.update(current=np.abs(a["current"])),
    lambda a: a.update(phase=a["phase"][[0, 1, 2, 3, 8, 9, 10]],
                       current=a["current"][[0, 1, 2, 3, 8, 9, 10]],
                       voltage=a["voltage"][[0, 1, 2, 3, 8, 9, 10]]),
])
def test_fixed_curve_garbled_raise(change):
    phase, current, voltage = _fixed()
    args = dict(phase=phase, current=current, voltage=voltage)
    change(args)
    with pytest.raises(ValueError):
        detector.fixed_curve(args["phase"], args["current"], args["voltage"])


def _window(phase_s, ui=detector.UI):
    """Alternating data crossing zero at every UI, a 4 GHz clock crossing phase_s
    later, a PD output of 3 mV and a summer current of -2 uA."""
    times = np.linspace(0, 40 * ui, 40001)
    data = np.sin(np.pi * times / ui - 0.3)
    clock = np.sin(np.pi * (times - phase_s) / ui - 0.3)
    return times, data, clock, np.full(times.size, 3e-3), np.full(times.size, -2e-6)


@pytest.mark.parametrize("phase", [-20e-12, 7e-12])
def test_fixed_point_reads_the_phase_and_the_means(phase):
    times, data, clock, pd, summer = _window(phase)
    got = detector.fixed_point(times, data, clock, pd, summer, 5 * detector.UI,
                               37 * detector.UI)
    assert got[0] == pytest.approx(phase, abs=0.05e-12)
    assert got[1] == pytest.approx(3e-3) and got[2] == pytest.approx(-2e-6)


def test_fixed_point_without_data_or_with_glitches_raises():
    times, data, clock, pd, summer = _window(5e-12)
    with pytest.raises(ValueError):
        detector.fixed_point(times, np.ones(times.size), clock, pd, summer, 0.0, 30e-9 / 8)
    glitch = data + 0.05 * np.sin(2 * np.pi * times / 4e-12)     # ringing through zero
    with pytest.raises(ValueError):
        detector.fixed_point(times, glitch, clock, pd, summer, 0.0, 39 * detector.UI)


def test_bracket_zero_and_next_phase():
    assert detector.bracket_zero([2.0, -4.0], [3.0, -1.0]) == pytest.approx(-2.5)
    assert detector.bracket_zero([0.0, 3.0], [1.0, 4.0]) is None
    assert detector.bracket_zero([0.0, 3.0], [1.0, -4.0]) is None    # falling only
    # 1 uA/ps projects the zero 2 ps below the lowest point; 2 ps more, at least 3
    assert detector.next_phase([0.0, 3.0], [2.0, 5.0], step_ps=3.0) == pytest.approx(-4.0)
    assert detector.next_phase([0.0, 3.0], [-5.0, -2.0], step_ps=3.0) == pytest.approx(7.0)
    assert detector.next_phase([0.0, 3.0], [5.0, 2.0]) == pytest.approx(-8.0)
    assert detector.next_phase([0.0, 3.0], [60.0, 63.0]) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        detector.next_phase([0.0, 3.0], [-1.0, 1.0])
    with pytest.raises(ValueError):
        detector.bracket_zero([0.0], [1.0])


def test_traffic_reaches_the_pins_through_the_front_end():
    text = detector.traffic_sources([0, 1, 1, 0])
    lines = [line.split() for line in text.splitlines() if line.strip()]
    cells = {words[-1]: words[1:-1] for words in lines if words[0].lower().startswith("x")}
    assert cells["data_shift"] == ["ctp", "ctn", "dp", "dn", "vfeed", "0"]
    assert cells["ctle"][:4] == ["padp", "padn", "ctp", "ctn"]
    assert cells["channel"] == ["txp", "txn", "padp", "padn"]
    assert any(word.endswith("channel.sp") for words in lines for word in words)
    with pytest.raises(ValueError):
        detector.traffic_sources([])


# FD PULL

def test_pull_towards_the_rate_with_a_rising_ring_gain():
    # a current into vctrl raises the ring, so a fast ring needs current out of vctrl
    assert detector.pulls_to_rate(-7.9, 3.5, 2.4e9) == 1
    assert detector.pulls_to_rate(3.5, -7.9, 2.4e9) == 0


def test_pull_follows_the_sign_of_the_ring_gain():
    assert detector.pulls_to_rate(3.5, -7.9, -2.4e9) == 1
    assert detector.pulls_to_rate(-7.9, 3.5, -2.4e9) == 0


def test_pull_the_same_way_at_both_errors_fails():
    assert detector.pulls_to_rate(-7.9, -3.5, 2.4e9) == 0
    assert detector.pulls_to_rate(7.9, 3.5, 2.4e9) == 0


def test_pull_with_garbled_figures_raises():
    with pytest.raises(ValueError):
        detector.pulls_to_rate(float("nan"), 3.5, 2.4e9)
    with pytest.raises(ValueError):
        detector.pulls_to_rate(-7.9, 3.5, 0.0)


# PHASE SUM

SUM_HZ = 4e9
SUM_TIMES = np.arange(0.0, 3e-9, 0.25e-12)
SUM_START = 0.3e-9
TWO = {0.0: 3.0, 45.0: 4.0}                          # c90 and c135
FOUR = {-90.0: -4.0, -45.0: 3.0, 0.0: 8.0, 45.0: 9.0}  # c0 swapped, c45, c90, c135


def sine(delay=0.0, angle=0.0, frequency=SUM_HZ):
    return np.sin(2 * np.pi * frequency * (SUM_TIMES - delay) - np.radians(angle))


def phase_runs(weights=TWO, delay=40e-12, shape=lambda x: x):
    c90 = sine()
    summed = sum(w * shape(sine(delay, angle)) for angle, w in weights.items())
    twin = sum(weights.values()) * shape(sine(delay))
    return (SUM_TIMES, c90, summed), (SUM_TIMES, c90, twin)


def test_ideal_sum_lag_known_values():
    assert detector.ideal_sum_lag({0: 1.0, 45: 1.0}, SUM_HZ) == pytest.approx(15.625e-12)
    two = np.arctan2(4 * np.sin(np.pi / 4), 3 + 4 * np.cos(np.pi / 4)) / (2 * np.pi * SUM_HZ)
    assert detector.ideal_sum_lag(TWO, SUM_HZ) == pytest.approx(two)
    assert detector.ideal_sum_lag(TWO, SUM_HZ) == pytest.approx(17.977e-12, abs=1e-15)
    # a late phase alone would cross on its own, 45 degrees on
    assert detector.ideal_sum_lag({0: 1e-9, 45: 1.0}, SUM_HZ) == pytest.approx(31.25e-12,
                                                                            abs=1e-16)
    # a swapped c0 is c180, a quarter period after c90
    assert detector.ideal_sum_lag({0: 1e-9, -90: -1.0}, SUM_HZ) == pytest.approx(62.5e-12,
                                                                             abs=1e-16)
    assert detector.ideal_sum_lag({0: 1.0, -45: 1.0}, SUM_HZ) == pytest.approx(-15.625e-12)


@pytest.mark.parametrize("weights", [{0: 1.0}, {0: 1.0, 45: float("nan")}, {0: 1.0, 180: 1.0},
                                     {0: "x", 45: 1.0}, None])
def test_ideal_sum_lag_bad_weights_raise(weights):
    with pytest.raises(ValueError):
        detector.ideal_sum_lag(weights, SUM_HZ)


@pytest.mark.parametrize("weights", [TWO, {0.0: 4.0, 45.0: 3.0}, FOUR])
def test_sum_of_sines_has_no_error(weights):
    summed, twin = phase_runs(weights)
    result = detector.phase_sum_error(summed, twin, weights, SUM_START)
    assert result["phase_sum_error_ps"] < 0.1
    assert result["phase_sum_delay_rise_ps"] == pytest.approx(40.0, abs=0.05)
    assert result["phase_sum_delay_fall_ps"] == pytest.approx(40.0, abs=0.05)
    assert result["phase_sum_freq_ghz"] == pytest.approx(4.0, rel=1e-4)
    ideal = detector.ideal_sum_lag(weights, SUM_HZ) * 1e12
    assert result["phase_sum_lag_rise_ps"] == pytest.approx(40.0 + ideal, abs=0.1)


def test_limited_sum_crosses_on_the_strong_phase():
    summed, twin = phase_runs(shape=lambda x: np.tanh(20 * x))
    result = detector.phase_sum_error(summed, twin, TWO, SUM_START)
    # the staircase crosses near c135, 31.25 ps after c90, not 18 ps
    assert result["phase_sum_error_ps"] > 10.0


def test_swapped_weights_are_seen():
    summed, twin = phase_runs(TWO)
    result = detector.phase_sum_error(summed, twin, {0.0: 4.0, 45.0: 3.0}, SUM_START)
    assert result["phase_sum_error_ps"] > 3.0


def test_a_phase_of_the_wrong_sign_is_seen():
    summed, twin = phase_runs(FOUR)
    result = detector.phase_sum_error(summed, twin, {**FOUR, -90.0: 4.0}, SUM_START)
    assert result["phase_sum_error_ps"] > 3.0


@pytest.mark.parametrize("rise_ps, fall_ps", [(2.0, -4.0), (-4.0, 2.0)])
def test_rising_and_falling_errors_are_kept_apart(rise_ps, fall_ps):
    summed, twin = phase_runs()
    times, c90, output = summed
    # shift the output's rising and falling crossings by different amounts
    rising = np.gradient(output) > 0
    shifted = np.where(rising, np.interp(times - rise_ps * 1e-12, times, output),
                       np.interp(times - fall_ps * 1e-12, times, output))
    result = detector.phase_sum_error((times, c90, shifted), twin, TWO, SUM_START)
    assert result["phase_sum_error_rise_ps"] == pytest.approx(rise_ps, abs=0.1)
    assert result["phase_sum_error_fall_ps"] == pytest.approx(fall_ps, abs=0.1)
    assert result["phase_sum_error_ps"] == pytest.approx(4.0, abs=0.1)


def test_inverted_output_is_caught():
    summed, twin = phase_runs()
    times, c90, output = summed
    result = detector.phase_sum_error((times, c90, -output), twin, TWO, SUM_START)
    assert result["phase_sum_error_ps"] > 100.0
    # an inverted twin gives a stage delay past half a period
    with pytest.raises(ValueError):
        detector.phase_sum_error(summed, (times, c90, -twin[2]), TWO, SUM_START)


def test_inverted_reference_is_caught():
    summed, twin = phase_runs()
    times, c90, output = summed
    with pytest.raises(ValueError):
        detector.phase_sum_error((times, -c90, output), (times, -c90, twin[2]), TWO, SUM_START)


def test_runs_at_different_frequencies_fail():
    summed, _twin = phase_runs()
    other = sine(frequency=2 * SUM_HZ)
    with pytest.raises(ValueError):
        detector.phase_sum_error(summed, (SUM_TIMES, other, 7 * sine(40e-12, 0, 2 * SUM_HZ)),
                                 TWO, SUM_START)


@pytest.mark.parametrize("change", ["empty", "nan", "short", "flat", "glitch", "weights",
                                    "missing"])
def test_missing_or_garbled_phase_runs_fail(change):
    summed, twin = phase_runs()
    times, c90, output = summed
    weights = TWO
    if change == "empty":
        summed = (np.array([]), np.array([]), np.array([]))
    elif change == "nan":
        output = output.copy()
        output[500] = np.nan
        summed = (times, c90, output)
    elif change == "short":
        summed = (times, c90, output[:-10])
    elif change == "flat":
        summed = (times, c90, np.full_like(output, 0.1))
    elif change == "glitch":
        output = output.copy()
        peak = np.argmax(output[2000:3000]) + 2000
        output[peak:peak + 8] = -1.0
        summed = (times, c90, output)
    elif change == "weights":
        weights = {0.0: 3.0}
    else:
        summed = (times, c90)
    with pytest.raises(ValueError):
        detector.phase_sum_error(summed, twin, weights, SUM_START)


def test_sum_stages_and_twin_of_the_detector():
    text = (detector.sim.ROOT / "spice" / "detector.sp").read_text()
    stages = detector.sum_stages(text)
    assert {cell for _name, cell, _phase, _sign in stages} == {"phase_sum"}
    assert {phase for _name, _cell, phase, _sign in stages} >= {"c90", "c135"}
    twin = detector.twin_netlist(text)
    for name, _cell, _phase, sign in stages:
        line = next(line for line in twin.splitlines() if line.lower().startswith(name + " "))
        assert line.split()[1:3] == (["c90p", "c90n"] if sign > 0 else ["c90n", "c90p"])
    assert not any(line.split()[1].startswith(("c0", "c45", "c135"))
                   for line in twin.splitlines()
                   if line.split() and line.split()[0].lower() in {s[0] for s in stages})


def test_sum_stages_read_phases_and_polarity():
    head = ".subckt detector c0p c0n c90p c90n c135p c135n vdd\n"
    early = "xa c90p c90n pc90p pc90n vbn vdd vss phase_sum weight=3\n"
    late = "xb c135p c135n pc90p pc90n vbn vdd vss phase_sum weight=4\n"
    swapped = "xc c0n c0p pc90p pc90n vbn vdd vss phase_sum weight=2\n"
    stages = detector.sum_stages(head + early + late + swapped + ".ends\n")
    assert stages == [("xa", "phase_sum", "c90", 1), ("xb", "phase_sum", "c135", 1),
                      ("xc", "phase_sum", "c0", -1)]
    twin = detector.twin_netlist(head + early + late + swapped + ".ends\n")
    assert "xb c90p c90n pc90p" in twin and "xc c90n c90p pc90p" in twin
    with pytest.raises(ValueError):
        detector.sum_stages(head + early + ".ends\n")
    with pytest.raises(ValueError):
        detector.sum_stages(head + early + late.replace("phase_sum", "other") + ".ends\n")
    with pytest.raises(ValueError):
        detector.sum_stages(head + early + late.replace("c135n", "c45n") + ".ends\n")
    with pytest.raises(ValueError):
        detector.twin_netlist(early + late)


RETRY_DECK = "* t\n.options method=gear\n.tran 5e-12 1.8e-08\n.control\nrun\n.endc\n"


def test_retry_deck_tightens_the_charge_tolerance_at_the_same_step():
    text = detector.retry_deck(RETRY_DECK, None, "chgtol=1e-15")
    assert ".options method=gear chgtol=1e-15\n" in text
    assert ".tran 5e-12 1.8e-08\n" in text


def test_retry_deck_sets_the_step_and_keeps_the_options():
    text = detector.retry_deck(RETRY_DECK, 2e-12, "")
    assert ".tran 2e-12 1.8e-08\n" in text
    assert ".options method=gear\n" in text


@pytest.mark.parametrize("deck", ["* t\n.options method=gear\n.control\n.endc\n",
                                  RETRY_DECK + ".tran 1p 2n\n"])
def test_retry_deck_without_one_tran_line_raises(deck):
    with pytest.raises(ValueError):
        detector.retry_deck(deck, 2e-12, "")


def test_retry_deck_without_options_line_raises():
    with pytest.raises(ValueError):
        detector.retry_deck("* t\n.tran 5e-12 1e-9\n", None, "chgtol=1e-15")


# FD RUNS OF THE MODEL'S FIT

def test_fd_offsets_by_step():
    assert detector.fd_offsets((3, 6)) == detector.FD_OFFSETS
    assert detector.fd_offsets((6,)) == {"p6": 0.06, "m6": -0.06}
    assert detector.fd_offsets([3]) == {"p3": 0.03, "m3": -0.03}


@pytest.mark.parametrize("steps", [(), (4,), (6, 6), (3, 6, 9)])
def test_fd_offsets_other_steps_raise(steps):
    with pytest.raises(ValueError):
        detector.fd_offsets(steps)


def test_model_bench_runs_the_fd_at_the_steps_asked(monkeypatch):
    ran = []
    monkeypatch.setattr(detector.sim, "current_corner", lambda name=None: "corner")
    monkeypatch.setattr(detector, "_feed_run", lambda corner, drive: {"clock": 5e-12,
                                                                     "data": 7e-12})
    monkeypatch.setattr(detector, "pd_fixed", lambda *args: {"pd_fixed_zero_ps": 1.0})

    def fd_run(corner, drive, name, offset):
        ran.append((name, offset))
        return {f"fd_dc_{name}_mv": 100.0 * offset}

    monkeypatch.setattr(detector, "_fd_run", fd_run)
    drive = {"amplitude_v": 0.08, "common_v": 0.5, "source_ohms": 1200.0}
    result = detector.model_bench(drive=drive, fd_steps=(6,))
    assert sorted(ran) == [("m6", -0.06), ("p6", 0.06)]
    assert result["fd_dc_p6_mv"] == pytest.approx(6.0) and "fd_dc_p3_mv" not in result
    ran.clear()
    detector.model_bench(drive=drive)
    assert sorted(name for name, _ in ran) == ["m3", "m6", "p3", "p6"]
    with pytest.raises(ValueError):
        detector.model_bench(drive=drive, fd_steps=(4,))
