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


def test_beat_period():
    assert detector.beat_period(0.03) == pytest.approx(detector.UI / 0.03)
    assert detector.beat_period(-0.06) == pytest.approx(detector.UI / 0.06)
    with pytest.raises(ValueError):
        detector.beat_period(0.0)


# STIMULUS

def test_ring_delays_sign():
    edges = np.array([1e-9, 1.125e-9])
    late = detector.ring_delays(edges, 4e9, 1e-9 + 3e-12)
    assert np.allclose(late * 1e12, [3.0, 3.0])
    early = detector.ring_delays(edges, 4e9, 1e-9 - 5e-12)
    assert np.allclose(early * 1e12, [-5.0, -5.0])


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

