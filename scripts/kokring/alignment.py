"""Start of the transistor lane near lock: predicted c90 and first-edge times, and the
free-running ring frequency."""

import numpy as np

from . import measure


class AlignmentError(ValueError):
    pass


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise AlignmentError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise AlignmentError(f"{name} is not finite")
    if positive and number <= 0:
        raise AlignmentError(f"{name} must be positive, got {number:g}")
    return number


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AlignmentError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise AlignmentError(f"{name} must be a 1-D array of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise AlignmentError(f"{name} holds non-finite values")
    return array


# FREE-RUNNING RING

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


def frequency_at(period, vctrl_mean, vctrl_target, kvco):
    """Ring frequency (Hz) at vctrl_target from a free-running period measured with
    vctrl at vctrl_mean. Before the first data edge the detector's static output
    holds vctrl off the filter capacitor, so the measured frequency is moved back
    along the ring's gain."""
    period = _finite("period", period, positive=True)
    kvco = _finite("kvco", kvco, positive=True)
    shift = _finite("vctrl_mean", vctrl_mean) - _finite("vctrl_target", vctrl_target)
    return 1 / period - kvco * shift


# PREDICTED START

def c90_crossing(offset_s, period_s, feed_s):
    """Time (s) of the first c90 zero crossing at the detector pins after time zero,
    for a ring started from a snapshot taken offset_s after a rising p0-n0 crossing
    and running at period_s. The c90 stage lags stage 0 by a quarter period, and
    feed_s is the delay from that stage to the pins through phase_buf. Crossings
    of both directions follow every half period."""
    offset_s = _finite("offset_s", offset_s)
    period_s = _finite("period_s", period_s, positive=True)
    feed_s = _finite("feed_s", feed_s)
    return float(np.mod(-offset_s + period_s / 4 + feed_s, period_s / 2))


def step_response(t0_s, dt_s, pulse, ui, times):
    """Response to a unit step at time zero, from the one-UI pulse response sampled
    at t0_s + k*dt_s, at the given times. The pulse is taken as zero outside its
    record, so the record must reach the pulse's settled end."""
    t0_s = _finite("t0_s", t0_s)
    dt_s = _finite("dt_s", dt_s, positive=True)
    ui = _finite("ui", ui, positive=True)
    pulse = _array("pulse", pulse, 2)
    times = _array("times", times)
    grid = t0_s + dt_s * np.arange(pulse.size)
    count = int(np.ceil((times.max() - t0_s) / ui)) + 1
    total = np.zeros(times.size)
    for index in range(max(count, 0)):
        total += np.interp(times - index * ui, grid, pulse, left=0.0, right=0.0)
    return total


def step_latency(t0_s, dt_s, pulse, ui):
    """Time (s) at which the step response first reaches half of its peak."""
    dt_s = _finite("dt_s", dt_s, positive=True)
    pulse = _array("pulse", pulse, 2)
    times = _finite("t0_s", t0_s) + dt_s * np.arange(pulse.size)
    step = step_response(t0_s, dt_s, pulse, ui, times)
    peak = step.max()
    if peak <= 0:
        raise AlignmentError("the pulse response never rises")
    crossing = measure.crossings(times, step, peak / 2, +1)
    if crossing.size == 0:
        raise AlignmentError("the step response never reaches half its peak")
    return float(crossing[0])


def edge_arrival(t0_s, dt_s, pulse, ui, step_times, step_sizes, which):
    """Zero-crossing time (s) at the sampler input that the driver step step_times[which]
    makes, by superposing the step response over every step sent from rest.

    The steps are the driver's level changes (the first from its rest level), with
    sizes in the pulse's units, so that the crossing carries the intersymbol
    interference of the bits before it. It is searched within half a UI of the
    step's own latency, and exactly one crossing in the step's direction must lie
    there."""
    ui = _finite("ui", ui, positive=True)
    step_times = _array("step_times", step_times)
    step_sizes = _array("step_sizes", step_sizes)
    if step_sizes.size != step_times.size:
        raise AlignmentError("step_times and step_sizes differ in length")
    if not isinstance(which, (int, np.integer)) or not 0 <= which < step_times.size:
        raise AlignmentError(f"no step {which!r}")
    if step_sizes[which] == 0:
        raise AlignmentError("the chosen step has no size")
    latency = step_latency(t0_s, dt_s, pulse, ui)
    centre = step_times[which] + latency
    times = np.arange(centre - ui, centre + ui, _finite("dt_s", dt_s, positive=True) / 4)
    wave = np.zeros(times.size)
    for at, size in zip(step_times, step_sizes):
        if size:
            wave += size * step_response(t0_s, dt_s, pulse, ui, times - at)
    found = measure.crossings(times, wave, 0.0, int(np.sign(step_sizes[which])))
    found = found[np.abs(found - centre) <= ui / 2]
    if found.size != 1:
        raise AlignmentError(f"{found.size} crossings within half a UI of the step's latency")
    return float(found[0])


def transition_arrivals(t0_s, dt_s, pulse, ui, bits, start, edges):
    """Predicted zero-crossing times (s) at the sampler input of every transition of
    bits, driven from rest with the first bit at start and the transitions at edges
    (the driver's own times, jitter included). Each crossing takes the steps within
    the pulse record's span before it, and the older ones, which have settled, as
    one step from rest to the level they left."""
    ui = _finite("ui", ui, positive=True)
    dt_s = _finite("dt_s", dt_s, positive=True)
    pulse = _array("pulse", pulse, 2)
    bits = _array("bits", bits, 2)
    if not np.all((bits == 0) | (bits == 1)):
        raise AlignmentError("bits hold values other than 0 and 1")
    levels = np.where(bits == 1, 1.0, -1.0)
    changes = np.flatnonzero(np.diff(levels)) + 1
    edges = _array("edges", edges, 0)
    if edges.size != changes.size:
        raise AlignmentError(f"{changes.size} transitions in the bits but {edges.size} edges")
    span = (int(np.ceil((_finite("t0_s", t0_s) + pulse.size * dt_s) / ui)) + 1) * ui

    # step 0 leaves the rest level, step k + 1 is transition k
    times = np.concatenate([[_finite("start", start)], edges])
    sizes = np.concatenate([[levels[0]], levels[changes] - levels[changes - 1]])
    arrivals = []
    for step in range(1, times.size):
        first = step
        while first > 0 and times[step] - times[first - 1] < span:
            first -= 1
        stop = min(step + 4, times.size)
        use_times, use_sizes, which = times[first:stop], sizes[first:stop], step - first
        if first > 0:
            settled = levels[changes[first - 1] - 1]
            use_times = np.concatenate([[times[first] - span], use_times])
            use_sizes = np.concatenate([[settled], use_sizes])
            which += 1
        arrivals.append(edge_arrival(t0_s, dt_s, pulse, ui, use_times, use_sizes, which))
    return np.asarray(arrivals)


def start_shift(c90_s, half_period_s, edge_s, lock_ui, ui):
    """Delay (s, at least zero and under one half period) to add to the driver so that
    a data edge now arriving at edge_s meets a c90 crossing lock_ui after it. The
    c90 crossings fall at c90_s plus whole half periods, and the phase is the c90
    crossing minus the data edge, as in measure.phase_errors."""
    c90_s = _finite("c90_s", c90_s)
    half = _finite("half_period_s", half_period_s, positive=True)
    edge_s = _finite("edge_s", edge_s)
    lock_ui = _finite("lock_ui", lock_ui)
    ui = _finite("ui", ui, positive=True)
    if abs(lock_ui) >= 0.5:
        raise AlignmentError(f"lock phase {lock_ui:g} UI lies beyond half a UI")
    target = c90_s - lock_ui * ui
    return float(np.mod(target - edge_s, half))


def phase_difference(phase_ui, reference_ui):
    """phase_ui minus reference_ui (UI), wrapped into [-0.5, 0.5), because the c90
    crossings of both directions repeat every UI."""
    difference = _finite("phase_ui", phase_ui) - _finite("reference_ui", reference_ui)
    return float(np.mod(difference + 0.5, 1.0) - 0.5)
