import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from kokring import alignment  # noqa: E402

UI = 125e-12


def ring(period, count=20):
    rises = period * np.arange(count)
    c90 = period / 4 + period / 2 * np.arange(2 * count)
    return rises, c90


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


def test_on_frequency_shift_puts_edge_on_lock_phase():
    rises, c90 = ring(250e-12)
    edge = c90[6] - 0.3 * UI                 # clock crossing 0.3 UI after the edge
    result = alignment.plan(rises, c90, edge, UI, 2.5e9, 0.1)
    assert result["dvctrl"] == pytest.approx(0.0, abs=1e-12)
    assert result["phase_ui"] == pytest.approx(0.3)
    assert result["shift"] == pytest.approx(0.2 * UI)


def test_slow_ring_gets_positive_step_and_stretched_phase():
    rises, c90 = ring(252e-12)
    edge = c90[8] + 0.1 * UI
    result = alignment.plan(rises, c90, edge, UI, 2.5e9, 0.0)
    expected = (1 / 250e-12 - 1 / 252e-12) / 2.5e9
    assert result["dvctrl"] == pytest.approx(expected)
    assert result["dvctrl"] > 0
    crossing = c90[8] * 250 / 252
    assert result["phase_ui"] == pytest.approx((crossing - edge) / UI)


def test_fast_ring_gets_negative_step():
    rises, c90 = ring(248e-12)
    result = alignment.plan(rises, c90, c90[8], UI, 2.5e9, 0.0)
    assert result["dvctrl"] < 0


def test_bad_gain_raises():
    rises, c90 = ring(250e-12)
    for kvco in (0.0, -1e9, np.nan):
        with pytest.raises(alignment.AlignmentError):
            alignment.plan(rises, c90, c90[6], UI, kvco, 0.0)


def test_static_step_moves_capacitor_and_free_period():
    rises, c90 = ring(250e-12)
    step, kvco = 3e-3, 2.5e9
    edge = c90[8]
    result = alignment.plan(rises, c90, edge, UI, kvco, 0.0, step_v=step)
    assert result["dvctrl"] == pytest.approx(step)
    rerun = 1 / (1 / 250e-12 + kvco * step)
    assert result["phase_ui"] == pytest.approx((c90[8] * rerun / 250e-12 - edge) / UI)
    opposite = alignment.plan(rises, c90, edge, UI, kvco, 0.0, step_v=-step)
    assert opposite["dvctrl"] == pytest.approx(-step)
    assert opposite["phase_ui"] > 0 > result["phase_ui"]
