"""Start of the transistor lane near lock: ring frequency and first-edge phase."""

import numpy as np

from . import measure


class AlignmentError(ValueError):
    pass


def free_period(rises, before, min_periods=3):
    """Mean period of the free-running ring from its rising crossings before a time."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise AlignmentError("crossing times must be a finite 1-D array")
    rises = rises[rises < before]
    if rises.size < min_periods + 1:
        raise AlignmentError(f"only {max(rises.size - 1, 0)} ring periods before {before:g} s")
    steps = np.diff(rises)
    if np.any(steps <= 0):
        raise AlignmentError("crossing times do not increase")
    return float(np.mean(steps))


def plan(rises, c90, data_edge, ui, kvco, lock_offset_ui, step_v=0.0):
    """Filter-capacitor step and driver shift that put the ring on 1/(2 ui) and the
    first data edge on the lock phase.

    Before the first data edge the detector's output is static, and its current
    through the filter resistor holds vctrl step_v above the capacitor. In lock
    the average vctrl is the capacitor's voltage, so the capacitor moves by step_v
    plus the frequency error over the gain, while the free-running ring of the next
    run keeps the step and runs at 1/(2 ui) + kvco * step_v. Its crossing times
    stretch about zero, where the ring starts, by the ratio of the two periods.
    The shift (s) moves the driver later; the phase is the c90 crossing minus the
    data edge, in UI, as in measure.phase_errors.
    """
    if not (np.isfinite(kvco) and kvco > 0):
        raise AlignmentError("ring gain must be positive")
    if not (np.isfinite(ui) and ui > 0):
        raise AlignmentError("UI must be positive")
    if not np.isfinite(step_v):
        raise AlignmentError("step must be finite")
    target = 2 * ui
    period = free_period(rises, data_edge)
    rerun = 1 / (1 / target + kvco * step_v)
    c90 = np.asarray(c90, dtype=float) * rerun / period
    phase = measure.phase_errors(np.array([data_edge]), c90, ui)[0]
    return {"period": period,
            "dvctrl": step_v + (1 / target - 1 / period) / kvco,
            "phase_ui": float(phase),
            "shift": float((phase - lock_offset_ui) * ui)}
