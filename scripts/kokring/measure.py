from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _vector(name, values, minimum=1):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds non-finite values")
    return array


def _time(name, values, minimum=2):
    array = _vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, minimum=2, name="v"):
    t = _time("t", t, minimum)
    v = _vector(name, v, minimum)
    if v.size != t.size:
        raise MeasureError(f"t has {t.size} points but {name} has {v.size}")
    return t, v


def _number(name, value, positive=False):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number:g}")
    return number


def _window(t, t_start, t_stop):
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError(f"empty window [{t_start:g}, {t_stop:g}]")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window [{t_start:g}, {t_stop:g}] lies outside the record "
                           f"[{t[0]:g}, {t[-1]:g}]")
    return t_start, t_stop


def _bits(name, values, minimum=1):
    array = _vector(name, values, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _count(name, value, minimum):
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        raise MeasureError(f"{name} must be a whole number, got {value!r}") from None
    if whole != value or whole < minimum:
        raise MeasureError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return whole


def _direction(direction):
    if direction not in (-1, 0, 1):
        raise MeasureError(f"direction must be +1, -1 or 0, got {direction!r}")
    return int(direction)


# WAVEFORMS

def crossings(t, v, level=0.0, direction=0, hysteresis=0.0):
    """Times (s) at which v crosses level, linearly interpolated between samples.

    direction is +1 for rising, -1 for falling and 0 for both. With a
    hysteresis band h (V) a crossing counts only once v has gone from below
    level - h/2 to above level + h/2 (or the reverse), and its time is that of
    the last pass through level before the band was left, so chatter inside
    the band is ignored. A waveform that never crosses gives an empty array,
    so callers that need crossings must check the count.
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    hysteresis = _number("hysteresis", hysteresis)
    direction = _direction(direction)
    if hysteresis < 0:
        raise MeasureError(f"hysteresis must not be negative, got {hysteresis:g}")

    # raw passes through level
    above = v >= level
    raw_up = np.flatnonzero(~above[:-1] & above[1:])
    raw_down = np.flatnonzero(above[:-1] & ~above[1:])

    # Schmitt state, +1 above the band, -1 below, carried through the band
    if hysteresis > 0:
        mark = np.where(v >= level + hysteresis / 2, 1,
                        np.where(v <= level - hysteresis / 2, -1, 0))
    else:
        mark = np.where(above, 1, -1)
    known = np.flatnonzero(mark)
    if known.size == 0:
        return np.empty(0)
    state = mark[known]
    change = np.flatnonzero(np.diff(state)) + 1
    entered = known[change]
    rising = state[change] > 0

    # last pass through level before each change of state
    segments = np.empty(entered.size, dtype=int)
    for passes, select in ((raw_up, rising), (raw_down, ~rising)):
        where = np.searchsorted(passes, entered[select], side="left") - 1
        segments[select] = passes[where]

    keep = np.ones(entered.size, dtype=bool)
    if direction > 0:
        keep = rising
    elif direction < 0:
        keep = ~rising
    segments = segments[keep]
    t0, t1 = t[segments], t[segments + 1]
    v0, v1 = v[segments], v[segments + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def resample(t, v, step, t_start=None, t_stop=None):
    """Linear resampling onto a uniform grid of the given step (s).

    v may be one signal (N) or several columns (N, k) as read from wrdata.
    The grid runs from t_start (default the first sample) in whole steps up to
    t_stop (default the last sample). Returns (grid, values).
    """
    t = _time("t", t)
    if v is None:
        raise MeasureError("v is missing")
    try:
        values = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("v is not numeric") from None
    if values.ndim not in (1, 2) or values.shape[0] != t.size:
        raise MeasureError(f"v of shape {values.shape} does not match t of {t.size} points")
    if not np.all(np.isfinite(values)):
        raise MeasureError("v holds non-finite values")
    step = _number("step", step, positive=True)
    t_start, t_stop = _window(t, t[0] if t_start is None else t_start,
                              t[-1] if t_stop is None else t_stop)

    count = int(np.floor((t_stop - t_start) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise MeasureError(f"step {step:g} leaves fewer than two points in the window")
    grid = t_start + step * np.arange(count)
    if values.ndim == 1:
        return grid, np.interp(grid, t, values)
    return grid, np.column_stack([np.interp(grid, t, column) for column in values.T])


# EYE

class Eye(NamedTuple):
    height_mv: float   # best over phases of min(ones) - max(zeros)
    phase_ui: float    # sampling phase of that height, from the reference bit centre
    width_ui: float    # UI minus the peak-to-peak spread of the zero crossings
    edge_ui: float     # mean crossing time against the nominal bit boundary
    crossings: int     # zero crossings in the window


def eye(t, v, ui, t_start, t_stop, phases=64, bits=None, first_bit_centre=None):
    """Eye opening of a differential waveform v (V) over [t_start, t_stop].

    The reference centre of bit n is t_ref + n*ui, where t_ref is
    first_bit_centre when the bits are given and t_start otherwise. Samples
    are taken at t_ref + (n + p)*ui for each of the phases p = -0.5 + j/phases
    (UI) and every n whose sample falls in the window.

    height_mv is the largest over p of min(upper) - max(lower), in mV. With
    bits given, bits[n] sorts each sample into upper (1) or lower (0), so an
    eye that is closed at every phase gives zero or a negative height (the
    depth of the overlap). Without bits the sign of the sample sorts it.
    The height then cannot go below zero, and a closed eye reads as a small
    positive height, so limit checks must pass the bits.

    width_ui is 1 UI minus the peak-to-peak spread of the 0 V crossings. With
    bits given, each crossing is referred to the nearest boundary at which
    the bits change, nominally t_ref + (n + 0.5)*ui, without folding, so a
    closed eye gives zero or a negative width. A transition inside the window
    that has no crossing of its own also closes the eye and caps the width at
    zero. Without bits the crossings are folded modulo the UI around their
    circular mean, so the width cannot go below zero either.

    edge_ui is the mean crossing time against the nominal boundary. With bits
    it shows how far first_bit_centre is from the true centre of the data.
    Ties between phases go to the earliest phase.
    """
    t, v = _waveform(t, v)
    ui = _number("ui", ui, positive=True)
    t_start, t_stop = _window(t, t_start, t_stop)
    if (t_stop - t_start) < 2 * ui:
        raise MeasureError(f"window of {(t_stop - t_start) / ui:.2f} UI is shorter than 2 UI")
    phases = _count("phases", phases, 2)
    if (bits is None) != (first_bit_centre is None):
        raise MeasureError("bits and first_bit_centre must be given together")
    if bits is not None:
        bits = _bits("bits", bits, 2)
        t_ref = _number("first_bit_centre", first_bit_centre)
    else:
        t_ref = t_start

    # samples on the phase grid
    offsets = -0.5 + np.arange(phases) / phases
    first = int(np.floor((t_start - t_ref) / ui - 0.5))
    last = int(np.ceil((t_stop - t_ref) / ui + 0.5))
    index = np.arange(first, last + 1)
    times = t_ref + (index[None, :] + offsets[:, None]) * ui
    inside = (times >= t_start) & (times <= t_stop)
    samples = np.interp(times, t, v)

    # sort into upper and lower
    if bits is not None:
        used = index[np.any(inside, axis=0)]
        if used[0] < 0 or used[-1] >= bits.size:
            raise MeasureError(f"bits cover bit centres 0..{bits.size - 1} but the window "
                               f"needs {used[0]}..{used[-1]}")
        label = np.zeros(index.size, dtype=bool)
        valid = (index >= 0) & (index < bits.size)
        label[valid] = bits[index[valid]] == 1
        upper = inside & label[None, :]
    else:
        upper = inside & (samples > 0)
    lower = inside & ~upper
    if not np.all(np.any(upper, axis=1)) or not np.all(np.any(lower, axis=1)):
        raise MeasureError("the window holds no ones or no zeros at some phase")
    heights = (np.where(upper, samples, np.inf).min(axis=1)
               - np.where(lower, samples, -np.inf).max(axis=1))
    best = int(np.argmax(heights))

    # zero crossings
    edges = crossings(t, v, 0.0, 0)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} zero crossings in the window, need at least 2")
    if bits is not None:
        width, edge = _width_known(edges, bits, t_ref, ui, t_start, t_stop)
    else:
        width, edge = _width_folded(edges, t_ref, ui)

    return Eye(float(heights[best] * 1e3), float(offsets[best]), float(width),
               float(edge), int(edges.size))


def _width_known(edges, bits, t_ref, ui, t_start, t_stop):
    changes = np.flatnonzero(np.diff(bits))
    if changes.size < 2:
        raise MeasureError("the bits hold fewer than two transitions")
    boundaries = t_ref + (changes + 0.5) * ui

    # nearest real transition, earlier one on a tie
    after = np.clip(np.searchsorted(boundaries, edges), 1, boundaries.size - 1)
    before = after - 1
    nearest = np.where(edges - boundaries[before] <= boundaries[after] - edges,
                       before, after)
    deviation = (edges - boundaries[nearest]) / ui
    width = 1.0 - (deviation.max() - deviation.min())

    # a transition with no crossing of its own means the eye never opened there
    checked = np.flatnonzero((boundaries >= t_start + ui / 2)
                             & (boundaries <= t_stop - ui / 2))
    if np.setdiff1d(checked, nearest).size:
        width = min(width, 0.0)
    return width, deviation.mean()


def _width_folded(edges, t_ref, ui):
    phase = np.mod((edges - t_ref) / ui - 0.5, 1.0)
    angle = 2 * np.pi * phase
    centre = np.arctan2(np.sin(angle).sum(), np.cos(angle).sum()) / (2 * np.pi)
    deviation = np.mod(phase - centre + 0.5, 1.0) - 0.5
    edge = np.mod(centre + deviation.mean() + 0.5, 1.0) - 0.5
    return 1.0 - (deviation.max() - deviation.min()), edge


def align_bits(t, v, ui, bits, t_start, t_stop, max_errors=0):
    """Centre time (s) of bits[0] as seen in the waveform v, for eye().

    The bit centres in [t_start, t_stop] are placed half a UI after the
    mean zero crossing, the signs there are read as bits, and the sent bits
    are searched for the position that matches them with the fewest errors
    (the earliest position on a tie, so a PRBS matches one period early
    rather than late). More than max_errors mismatches there raises, because
    the eye would then be labelled against the wrong data.
    """
    t, v = _waveform(t, v)
    ui = _number("ui", ui, positive=True)
    bits = _bits("bits", bits, 2)
    max_errors = _count("max_errors", max_errors, 0)
    edge = eye(t, v, ui, t_start, t_stop).edge_ui

    first = int(np.ceil(-edge))
    last = int(np.floor((t_stop - t_start) / ui - edge))
    centres = t_start + (np.arange(first, last + 1) + edge) * ui
    decided = (np.interp(centres, t, v) > 0).astype(np.int8)
    if decided.size > bits.size:
        raise MeasureError(f"the window holds {decided.size} bits but only {bits.size} were sent")

    counts = [int(np.count_nonzero(bits[shift:shift + decided.size] != decided))
              for shift in range(bits.size - decided.size + 1)]
    shift = int(np.argmin(counts))
    if counts[shift] > max_errors:
        raise MeasureError(f"the waveform matches the bits with {counts[shift]} errors at best")
    return float(centres[0] - shift * ui)


# CLOCK AND PHASE

def time_interval_error(crossing_times, period, t_start, t_stop):
    """Time interval error (s) of one-direction clock crossings in [t_start, t_stop].

    The k-th crossing in the window is compared with an ideal clock
    t0 + k*period whose phase t0 is the mean fit, so the result has zero
    mean. Every interval must lie between 0.75 and 1.25 periods, because a
    missing or extra crossing (crossings of both directions, or a period off
    by a factor of 2) would otherwise shift every later error by a large
    part of a period.
    """
    times = _time("crossing_times", crossing_times, 1)
    period = _number("period", period, positive=True)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError(f"empty window [{t_start:g}, {t_stop:g}]")
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size < 2:
        raise MeasureError(f"{times.size} clock crossings in the window, need at least 2")
    intervals = np.diff(times) / period
    odd = np.flatnonzero((intervals < 0.75) | (intervals > 1.25))
    if odd.size:
        k = odd[0]
        raise MeasureError(f"clock interval of {intervals[k]:.3f} periods after "
                           f"t = {times[k]:g} s (missing or extra crossing, or wrong period)")
    error = times - period * np.arange(times.size)
    return error - error.mean()


def clock_jitter_pp(crossing_times, period, t_start, t_stop, ui):
    """Peak-to-peak time interval error (UI) of the clock crossings in the window.

    Pass crossings of one direction only. The ideal clock has exactly the
    given period and the mean-fit phase, so a frequency error shows as a
    ramp and counts in full.
    """
    ui = _number("ui", ui, positive=True)
    error = time_interval_error(crossing_times, period, t_start, t_stop)
    return float((error.max() - error.min()) / ui)


def phase_errors(data_edges, clock_crossings, ui):
    """Signed offset (UI) from each data edge to the nearest clock crossing.

    The offset is clock crossing minus data edge, so it is positive when the
    clock is late (its nearest crossing comes after the edge), the same sign
    as the PD output. Crossings of both directions count. On an exact tie the
    earlier crossing is taken. Every data edge must lie within the span of
    the clock crossings, because an edge beyond the last crossing has only a
    one-sided neighbour.
    """
    edges = _time("data_edges", data_edges, 1)
    clock = _time("clock_crossings", clock_crossings, 2)
    ui = _number("ui", ui, positive=True)
    if edges[0] < clock[0] or edges[-1] > clock[-1]:
        raise MeasureError(f"data edges [{edges[0]:g}, {edges[-1]:g}] reach outside the "
                           f"clock crossings [{clock[0]:g}, {clock[-1]:g}]")
    return (clock[_nearest(edges, clock)] - edges) / ui


def _nearest(edges, clock):
    """Index of the clock crossing nearest each edge, the earlier one on a tie."""
    after = np.clip(np.searchsorted(clock, edges), 1, clock.size - 1)
    take_early = -(clock[after - 1] - edges) <= clock[after] - edges
    return np.where(take_early, after - 1, after)


def edge_phase_split(data_edges, rising, falling, ui):
    """Mean offsets (UI) of the data edges whose nearest clock crossing rises and
    of those whose nearest crossing falls, and their difference (rising minus
    falling).

    At half rate the two kinds of crossing of c90 meet the even and the odd bit
    boundaries, so the difference is the even/odd skew of the lock point.
    Offsets are clock minus data, as in phase_errors. Both kinds must be met
    by at least one edge.
    """
    edges = _time("data_edges", data_edges, 1)
    up = _time("rising", rising, 1)
    down = _time("falling", falling, 1)
    clock = np.concatenate([up, down])
    kind = np.concatenate([np.ones(up.size, dtype=bool), np.zeros(down.size, dtype=bool)])
    order = np.argsort(clock)
    clock, kind = clock[order], kind[order]
    if np.any(np.diff(clock) <= 0):
        raise MeasureError("rising and falling crossings coincide")
    offsets = phase_errors(edges, clock, ui)
    on_rising = kind[_nearest(edges, clock)]
    if on_rising.all() or not on_rising.any():
        raise MeasureError("the edges meet only one kind of clock crossing")
    mean_rising = float(offsets[on_rising].mean())
    mean_falling = float(offsets[~on_rising].mean())
    return {"rising_ui": mean_rising, "falling_ui": mean_falling,
            "difference_ui": mean_rising - mean_falling,
            "rising_count": int(on_rising.sum()), "falling_count": int((~on_rising).sum())}


def half_period_skew(rising, falling, t_start, t_stop):
    """Mean time (s) from each rising crossing to the next falling one, less half
    the mean period of the rising crossings, over [t_start, t_stop]. Zero for a
    clock whose two halves are equal."""
    up = _time("rising", rising, 2)
    down = _time("falling", falling, 1)
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    up = up[(up >= t_start) & (up <= t_stop)]
    if up.size < 3:
        raise MeasureError(f"{up.size} rising crossings in the window, need at least 3")
    period = float(np.mean(np.diff(up)))
    after = np.searchsorted(down, up[:-1], side="right")
    if np.any(after >= down.size):
        raise MeasureError("a rising crossing has no falling crossing after it")
    high = down[after] - up[:-1]
    if np.any(high >= period):
        raise MeasureError("falling crossings missing between rising ones")
    return float(np.mean(high) - period / 2)


def settle_error(offsets_times, offsets, t_settle_end, window, t_check_end):
    """Phase left to settle (UI) at the end of the settling bits.

    The mean offset of the last window transitions at or before t_settle_end
    minus the mean offset of the transitions in (t_settle_end, t_check_end],
    as an absolute value. Offsets come from phase_errors, their times are the
    data edges.
    """
    times = _time("offsets_times", offsets_times, 1)
    values = _vector("offsets", offsets, 1)
    if values.size != times.size:
        raise MeasureError(f"offsets_times has {times.size} values but offsets has {values.size}")
    t_settle_end = _number("t_settle_end", t_settle_end)
    t_check_end = _number("t_check_end", t_check_end)
    if t_check_end <= t_settle_end:
        raise MeasureError("t_check_end must come after t_settle_end")
    window = _count("window", window, 1)

    settling = values[times <= t_settle_end]
    checked = values[(times > t_settle_end) & (times <= t_check_end)]
    if settling.size < window:
        raise MeasureError(f"{settling.size} transitions before t_settle_end, need {window}")
    if checked.size == 0:
        raise MeasureError("no transitions in (t_settle_end, t_check_end]")
    return float(abs(settling[-window:].mean() - checked.mean()))


# BITS

def sample_bits(t, signals, clock_t, clock_v, threshold, edge=1, delay=0.0, *,
                vdd, t_start=None, t_stop=None, low=0.3, high=0.7):
    """Logic values (0 or 1) of CMOS signals at the edges of a clock.

    signals is one signal (N) or several columns (N, k) on the time base t.
    The sample times are the crossings of clock_v through threshold in the
    given direction (+1 rising, -1 falling), plus delay (s), that fall in
    [t_start, t_stop] (default the record of t). Returns an int array
    (samples, k) with the columns in the order given. A sample between
    low*vdd and high*vdd raises, because it would hide a metastable or dead
    output.
    """
    t = _time("t", t)
    if signals is None:
        raise MeasureError("signals are missing")
    try:
        values = np.asarray(signals, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("signals are not numeric") from None
    if values.ndim == 1:
        values = values[:, None]
    if values.ndim != 2 or values.shape[0] != t.size or values.shape[1] == 0:
        raise MeasureError(f"signals of shape {np.shape(signals)} do not match "
                           f"t of {t.size} points")
    if not np.all(np.isfinite(values)):
        raise MeasureError("signals hold non-finite values")
    vdd = _number("vdd", vdd, positive=True)
    threshold = _number("threshold", threshold)
    delay = _number("delay", delay)
    if edge not in (1, -1):
        raise MeasureError(f"edge must be +1 or -1, got {edge!r}")
    if not 0 <= low < high <= 1:
        raise MeasureError(f"need 0 <= low < high <= 1, got {low}, {high}")
    t_start, t_stop = _window(t, t[0] if t_start is None else t_start,
                              t[-1] if t_stop is None else t_stop)

    times = crossings(clock_t, clock_v, threshold, edge) + delay
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size == 0:
        raise MeasureError("no clock edge in the window")
    sampled = np.column_stack([np.interp(times, t, column) for column in values.T])

    doubtful = np.argwhere((sampled > low * vdd) & (sampled < high * vdd))
    if doubtful.size:
        row, column = doubtful[0]
        raise MeasureError(f"signal {column} reads {sampled[row, column]:.3f} V at "
                           f"t = {times[row]:g} s, neither high nor low")
    return (sampled > threshold).astype(int)


def words_to_bits(words, order):
    """Serial bit stream from parallel words (rows), earliest bit first.

    order lists the column indices in the order the bits were received, so
    [3, 2, 1, 0] sends column 3 first. It must name every column once.
    """
    if words is None:
        raise MeasureError("words are missing")
    try:
        array = np.asarray(words, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("words are not numeric") from None
    if array.ndim != 2 or array.size == 0:
        raise MeasureError(f"words must be a non-empty 2D array, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError("words hold values other than 0 and 1")
    order = list(order)
    if sorted(order) != list(range(array.shape[1])):
        raise MeasureError(f"order {order} is not a permutation of the {array.shape[1]} columns")
    return array[:, order].astype(int).reshape(-1)


def bit_errors(sent, received, max_latency, min_checked):
    """Errors of received against sent at the latency that fits best.

    received[k + latency] is compared with sent[k]. Every latency from 0 to
    max_latency is scored over the same first n bits, n = len(received) -
    max_latency capped at len(sent), and the fewest errors wins, the smaller
    latency on a tie. The errors are then counted over the whole overlap at
    that latency. Returns (errors, bits_checked, latency). Raises when n is
    below min_checked.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    max_latency = _count("max_latency", max_latency, 0)
    min_checked = _count("min_checked", min_checked, 1)

    scored = min(sent.size, received.size - max_latency)
    if scored < min_checked:
        raise MeasureError(f"only {max(scored, 0)} bits can be compared at every latency, "
                           f"need {min_checked}")
    counts = [int(np.count_nonzero(sent[:scored] != received[latency:latency + scored]))
              for latency in range(max_latency + 1)]
    latency = int(np.argmin(counts))

    checked = min(sent.size, received.size - latency)
    errors = int(np.count_nonzero(sent[:checked] != received[latency:latency + checked]))
    return errors, checked, latency


# ENERGY

def window_mean(t, v, t_start, t_stop, name="v"):
    """Time average of v over [t_start, t_stop] by the trapezoid rule on the
    simulator's own steps, with the window ends interpolated."""
    t, v = _waveform(t, v, name=name)
    t_start, t_stop = _window(t, t_start, t_stop)
    inner = (t > t_start) & (t < t_stop)
    grid = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.interp(grid, t, v)
    area = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return float(area / (t_stop - t_start))


def energy_pj_per_bit(t, i_supply, vdd, bitrate, t_start, t_stop, i_extra=0.0):
    """Energy per bit (pJ) from the supply current over [t_start, t_stop].

    i_supply (A) is positive when drawn from the supply. ngspice reports the
    current of a voltage source flowing into its positive node, so pass
    -i(vdd). i_extra (A) is a bias current drawn from the same vdd, such as
    the bench bias. A mean supply current of zero or below raises, because
    it points to a sign slip or a dead supply.
    """
    vdd = _number("vdd", vdd, positive=True)
    bitrate = _number("bitrate", bitrate, positive=True)
    i_extra = _number("i_extra", i_extra)
    if i_extra < 0:
        raise MeasureError(f"i_extra must not be negative, got {i_extra:g}")
    current = window_mean(t, i_supply, t_start, t_stop, name="i_supply")
    if current <= 0:
        raise MeasureError(f"mean supply current {current:g} A is not positive "
                           "(sign slip or dead supply)")
    return (current + i_extra) * vdd / bitrate * 1e12


# LANE AGAINST THE MODEL

def edge_window_mean(edge_times, offsets, t_start, t_stop):
    """Mean offset (UI) of the data edges in (t_start, t_stop], the offsets from
    phase_errors and their times the data edges."""
    times = _time("edge_times", edge_times, 1)
    values = _vector("offsets", offsets, 1)
    if values.size != times.size:
        raise MeasureError(f"edge_times has {times.size} values but offsets has {values.size}")
    t_start = _number("t_start", t_start)
    t_stop = _number("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError(f"empty window [{t_start:g}, {t_stop:g}]")
    inside = (times > t_start) & (times <= t_stop)
    if not np.any(inside):
        raise MeasureError(f"no data edge in ({t_start:g}, {t_stop:g}]")
    return float(values[inside].mean())


def error_pct(value, reference, positive=False):
    """Signed error (%) of value against reference, 100 * (value - reference) /
    |reference|. A zero reference raises, and so does one at or below zero when
    positive is set, because a closed eye gives no scale to compare with."""
    value = _number("value", value)
    reference = _number("reference", reference)
    if reference == 0 or (positive and reference < 0):
        raise MeasureError(f"reference {reference:g} gives no scale for an error")
    return 100 * (value - reference) / abs(reference)


def pull_in_time(edge_times, offsets, target, tolerance, window, hold):
    """Time (s) from the first data edge to the last one at which the phase lies more
    than tolerance (UI) from target, zero when none does.

    The phase at an edge is the mean offset over it and the window - 1 edges before
    it (fewer at the start), as the model's pull-in scenario takes it, which takes
    out part of the pattern's own spread of edge times. Fewer than hold edges after
    the last one outside means the phase has not been seen to stay, and raises.
    """
    times = _time("edge_times", edge_times, 2)
    values = _vector("offsets", offsets, 2)
    if values.size != times.size:
        raise MeasureError(f"edge_times has {times.size} values but offsets has {values.size}")
    target = _number("target", target)
    tolerance = _number("tolerance", tolerance, positive=True)
    window = _count("window", window, 1)
    hold = _count("hold", hold, 1)

    running = np.concatenate(([0.0], np.cumsum(values)))
    index = np.arange(values.size)
    first = np.maximum(index + 1 - window, 0)
    means = (running[index + 1] - running[first]) / (index + 1 - first)
    outside = np.flatnonzero(np.abs(means - target) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if values.size - 1 - last < hold:
        raise MeasureError(f"the phase is within {tolerance:g} UI of {target:g} UI for only "
                           f"{values.size - 1 - last} edges at the end of the record")
    return float(times[last] - times[0])
