"""Jitter budget of the slice: bathtub, loop jitter transfer and jitter tolerance."""

import math

import numpy as np

UI = 125e-12
RJ_UI = 0.01
BER = 1e-12
BINS_PER_UI = 2000          # grid of the deterministic distributions
WINDOW_POINTS = 801         # crossing search across one UI
PATTERN_BITS = 12           # strongest cursors enumerated, the rest taken statistically
LINEAR_REGION_S = 2e-12     # PD fit about its zero for the loop gain


class BudgetError(ValueError):
    pass


# CHECKS

def _number(value, name, positive=False, non_negative=False):
    if isinstance(value, bool):
        raise BudgetError(f"{name} is not a number")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value):
        raise BudgetError(f"{name} is not finite")
    if positive and value <= 0:
        raise BudgetError(f"{name} must be positive, got {value:g}")
    if non_negative and value < 0:
        raise BudgetError(f"{name} must not be negative, got {value:g}")
    return value


def _vector(values, name, minimum=1):
    if values is None or isinstance(values, (str, bytes, dict)):
        raise BudgetError(f"{name} must be a sequence of numbers")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise BudgetError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < minimum:
        raise BudgetError(f"{name} must hold {minimum} values or more")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"{name} holds non-finite values")
    return array


# GAUSSIAN TAILS

_erfc = np.vectorize(math.erfc, otypes=[float])


def q_function(x):
    """Upper tail of the standard normal distribution."""
    return 0.5 * _erfc(np.asarray(x, dtype=float) / math.sqrt(2.0))


def q_inverse(probability):
    """x at which q_function(x) equals probability (0 < p < 0.5)."""
    probability = _number(probability, "probability", positive=True)
    if probability >= 0.5:
        raise BudgetError("the tail probability must lie below 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if q_function(middle) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# LOOP

def _loop_values(kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz):
    values = {"kpd_a_per_ui": kpd_a_per_ui, "kvco_hz_per_v": kvco_hz_per_v, "rz": rz,
              "cz": cz, "ring_hz": ring_hz}
    checked = {key: _number(value, key, positive=True) for key, value in values.items()}
    checked["cr"] = _number(cr, "cr", non_negative=True)
    return checked


def open_loop(f, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz):
    """Open-loop phase gain G(j 2 pi f) of the linearised loop.

    The timing error obeys dt/dt = (kvco / ring_hz) V, with V = Z(s) kpd t and
    Z(s) = (1 + s rz cz) / (s (cz + cr) (1 + s rz cs)), cs = cz cr / (cz + cr),
    as in the loop's natural frequency and damping. One UI is half the ring
    period, so kpd in A/s is kpd_a_per_ui times 2 ring_hz."""
    v = _loop_values(kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz)
    f = _vector(np.atleast_1d(f), "f")
    if np.any(f <= 0):
        raise BudgetError("frequencies must be positive")
    s = 2j * math.pi * f
    ctotal = v["cz"] + v["cr"]
    cs = v["cz"] * v["cr"] / ctotal
    impedance = (1 + s * v["rz"] * v["cz"]) / (s * ctotal * (1 + s * v["rz"] * cs))
    kpd = v["kpd_a_per_ui"] * 2 * v["ring_hz"]
    return kpd * v["kvco_hz_per_v"] * impedance / (v["ring_hz"] * s)


def loop_transfer(f, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz):
    """Closed-loop phase transfer H(f) from the data to the recovered clock
    (complex, one value per frequency in Hz)."""
    gain = open_loop(f, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz)
    return gain / (1 + gain)


def error_transfer(f, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz):
    """1 - H(f), the share of a phase disturbance that the loop leaves."""
    return 1 / (1 + open_loop(f, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz))


def ring_jitter_ui(kappa_s_per_sqrt_s, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz,
                   points=4000):
    """RMS timing error (UI) of the recovered clock against the data that the
    ring's own phase noise leaves through the loop.

    A free-running ring whose timing variance grows as kappa^2 t has the
    one-sided timing spectrum kappa^2 / (2 pi^2 f^2) (s^2/Hz), so that
    L(f) = kappa^2 ring_hz^2 / f^2. That spectrum times |1 - H(f)|^2 is
    integrated over all frequencies, above 1e4 loop bandwidths in closed form
    with |1 - H| = 1."""
    kappa = _number(kappa_s_per_sqrt_s, "kappa_s_per_sqrt_s", non_negative=True)
    v = _loop_values(kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz)
    if kappa == 0:
        return 0.0
    # proportional-path bandwidth, the scale of the loop
    scale = v["kpd_a_per_ui"] * 2 * v["kvco_hz_per_v"] * v["rz"] / (2 * math.pi)
    low, high = scale * 1e-5, scale * 1e4
    f = np.geomspace(low, high, points)
    density = kappa ** 2 / (2 * math.pi ** 2 * f ** 2)
    remaining = np.abs(error_transfer(f, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz))
    integrand = density * remaining ** 2
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(f)))
    variance += kappa ** 2 / (2 * math.pi ** 2 * high)
    return math.sqrt(variance) * 2 * v["ring_hz"]


def jitter_tolerance(freq_hz, margin_ui, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr, ring_hz,
                     slew_s_per_s=None):
    """Sinusoidal jitter (UIpp) whose peak, seen through |1 - H(f)|, equals
    the horizontal margin: 2 margin / |1 - H|, an estimate on the linearised
    loop. With slew_s_per_s, the fastest rate at which the loop moves the
    clock's timing, the estimate is capped where the jitter outruns it: the
    amplitude that the slew still follows plus twice the margin."""
    margin = max(_number(margin_ui, "margin_ui"), 0.0)
    remaining = np.abs(error_transfer(freq_hz, kpd_a_per_ui, kvco_hz_per_v, rz, cz, cr,
                                      ring_hz))
    tolerance = 2 * margin / remaining
    if slew_s_per_s is not None:
        slew = _number(slew_s_per_s, "slew_s_per_s", positive=True)
        ui = 1 / (2 * float(ring_hz))
        followed = slew / (math.pi * np.atleast_1d(np.asarray(freq_hz, dtype=float)) * ui)
        tolerance = np.minimum(tolerance, followed + 2 * margin)
    return float(tolerance[0]) if np.ndim(freq_hz) == 0 else tolerance


def proportional_slew(pd_saturated_a, rz, kvco_hz_per_v, ring_hz):
    """Timing slew (s/s) of the ring from the saturated PD current through Rz."""
    values = [_number(value, name, positive=True) for value, name in
              ((pd_saturated_a, "pd_saturated_a"), (rz, "rz"),
               (kvco_hz_per_v, "kvco_hz_per_v"), (ring_hz, "ring_hz"))]
    current, resistance, gain, ring = values
    return current * resistance * gain / ring


# PULSE-RESPONSE EYE

def _deposit(grid_size, centre, positions, weights):
    """Weights at fractional bin positions, each split between its two
    neighbouring bins so that the mean is kept."""
    mass = np.zeros(grid_size)
    index = np.asarray(positions, dtype=float) + centre
    lower = np.floor(index).astype(int)
    fraction = index - lower
    if lower.min() < 0 or lower.max() + 1 >= grid_size:
        raise BudgetError("a distribution reaches beyond its grid")
    np.add.at(mass, lower, weights * (1 - fraction))
    np.add.at(mass, lower + 1, weights * fraction)
    return mass


def _first_crossing(times, values, level, near):
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise BudgetError("the pulse response has no rising transition through the threshold")
    k = index[np.argmin(np.abs(times[index] - near))]
    return times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])


def crossing_distribution(pulse_v, pulse_dt_s, ui_s=UI, threshold_v=0.0,
                          pattern_bits=PATTERN_BITS):
    """Distribution of the data crossing times at the threshold, from the
    response to symbol +1 with random symbols of +/-1 (half the difference
    between a lone one and all zeros, as the model takes it).

    Statistical ISI: the pattern_bits cursors that move the crossing most are
    enumerated, every pattern solved for its own crossing on the waveform, and
    the weaker cursors are added as independent shifts through the slope of
    the transition. Rising and falling edges count equally, which matters
    only with a threshold offset. Returns the bin width (s), the probability of each bin with
    the bins centred on the mean crossing, and the rms and peak-to-peak of the
    crossing times (s)."""
    pulse = _vector(pulse_v, "pulse_v", 8)
    step = _number(pulse_dt_s, "pulse_dt_s", positive=True)
    ui = _number(ui_s, "ui_s", positive=True)
    threshold = _number(threshold_v, "threshold_v")
    if pulse.size * step < 2 * ui:
        raise BudgetError("the pulse response is shorter than two UI")
    if step > ui / 8:
        raise BudgetError("the pulse response is sampled too coarsely")
    peak = pulse.max()
    if not peak > 0 or -pulse.min() > peak:
        raise BudgetError("the pulse response has no positive main cursor")
    if abs(threshold) >= peak:
        raise BudgetError("the threshold lies outside the eye")

    times = np.arange(pulse.size) * step

    def shape(t):
        return np.interp(t, times, pulse, left=0.0, right=0.0)

    # nominal crossing of an isolated rising transition
    high = np.nonzero(pulse >= peak / 2)[0]
    centre = 0.5 * (times[high[0]] + times[high[-1]])
    probe = np.linspace(centre - 1.5 * ui, centre + 0.5 * ui, 4 * WINDOW_POINTS)
    nominal = _first_crossing(probe, shape(probe) - shape(probe + ui), threshold,
                              centre - ui / 2)
    window = np.linspace(nominal - ui / 2, nominal + ui / 2, WINDOW_POINTS)
    own = shape(window) - shape(window + ui)

    # cursors of the other bits over the window, bit k centred k UI after the new bit
    first = int(math.floor((window[0] - times[-1]) / ui)) - 1
    last = int(math.ceil((window[-1] - times[0]) / ui)) + 1
    others = [k for k in range(first, last + 1) if k not in (-1, 0)]
    cursors = np.array([shape(window - k * ui) for k in others])
    reach = np.abs(cursors).max(axis=1)
    order = np.argsort(reach)[::-1]
    keep = [i for i in order[:pattern_bits] if reach[i] > 0]
    weak = [i for i in order[pattern_bits:] if reach[i] > 0]

    # every pattern of the strong cursors; a falling edge through the threshold
    # is a rising one through its negative
    count = len(keep)
    patterns = 1 - 2 * ((np.arange(2 ** count)[:, None] >> np.arange(count)) & 1)
    waves = own + patterns @ cursors[keep] if count else own[None, :]
    crossings = []
    for level in sorted({threshold, -threshold}):
        for wave in waves - level:
            up = np.nonzero((wave[:-1] <= 0) & (wave[1:] > 0))[0]
            if up.size == 0:
                # above through the window or never rising in it: the crossing sits at an end
                crossings.append(window[0] if wave[-1] > 0 else window[-1])
                continue
            k = up[-1]
            crossings.append(window[k] - wave[k] * (window[k + 1] - window[k])
                             / (wave[k + 1] - wave[k]))
    crossings = np.asarray(crossings)

    # weak cursors as shifts through the slope at the nominal crossing
    slope = float(np.interp(nominal, window, np.gradient(own, window)))
    if not slope > 0:
        raise BudgetError("the transition has no rising slope at its crossing")
    shifts = np.array([float(np.interp(nominal, window, cursors[i])) / slope for i in weak])

    bin_width = ui / BINS_PER_UI
    mean = crossings.mean()
    spread = np.abs(crossings - mean).max() + np.sum(np.abs(shifts)) + 2 * bin_width
    half = int(math.ceil(spread / bin_width)) + 2
    mass = _deposit(2 * half + 1, half, (crossings - mean) / bin_width,
                    np.full(crossings.size, 1.0 / crossings.size))
    for shift in shifts / bin_width:
        width = int(math.ceil(abs(shift))) + 1
        kernel = _deposit(2 * width + 1, width, [shift, -shift], np.array([0.5, 0.5]))
        mass = np.convolve(mass, kernel, mode="same")
    return _summary(mass, half, bin_width, patterns=int(2 ** count), weak_cursors=len(weak))


def _summary(mass, centre, bin_width, **extra):
    grid = (np.arange(mass.size) - centre) * bin_width
    mean = float(np.sum(grid * mass))
    rms = math.sqrt(max(float(np.sum((grid - mean) ** 2 * mass)), 0.0))
    occupied = grid[mass > 1e-15]
    result = {"bin_s": bin_width, "centre_bin": centre, "mass": mass, "mean_s": mean,
              "rms_s": rms, "pp_s": float(occupied.max() - occupied.min())}
    result.update(extra)
    return result


# BATHTUB

def _edge_points(phase, ber, level):
    """Phases left and right of the bathtub's floor at which it rises through
    level, by interpolation of log BER between grid points. A floor above
    level gives the floor's phase for both."""
    floor = int(np.argmin(ber))
    if ber[floor] > level:
        return float(phase[floor]), float(phase[floor]), True
    logs = np.log(np.maximum(ber, 1e-300))
    target = math.log(level)

    def search(indices):
        previous = floor
        for index in indices:
            if ber[index] > level:
                fraction = (target - logs[previous]) / (logs[index] - logs[previous])
                return float(phase[previous] + fraction * (phase[index] - phase[previous]))
            previous = index
        raise BudgetError("the bathtub does not rise to the BER inside its grid")

    return search(range(floor - 1, -1, -1)), search(range(floor + 1, phase.size)), False


def bathtub(*, pulse_v, pulse_dt_s, sample_even_s, sample_odd_s, instants_s,
            kappa_s_per_sqrt_s, kpd_a_per_ui, kvco_hz_per_v, rz_ohm, cz_f, cr_f,
            ui_s=UI, rj_ui=RJ_UI, threshold_v=0.0, ber=BER):
    """Horizontal bathtub at the sampler input and the margin of each sampler.

    The crossing distribution of the pulse-response eye (statistical ISI, see
    crossing_distribution) is convolved with the recovered clock's sampling
    instants (s, any mean, which is removed), and then with two Gaussians: the
    data's random jitter (rj_ui rms) and the ring's phase noise left by the
    loop (ring_jitter_ui, from kappa and the loop's PD gain, ring gain, Rz, Cz
    and Cr). The BER at a phase is the chance that the left crossing lies
    after it plus the chance that the right crossing lies before it, without
    a transition-density factor.

    Phases are taken from the mean left crossing, so the ideal eye centre
    sits at half a UI. sample_even_s and sample_odd_s are the samplers' mean
    sampling instants from that centre (s). Returns margins and widths in UI."""
    ui = _number(ui_s, "ui_s", positive=True)
    rj = _number(rj_ui, "rj_ui", positive=True)
    level = _number(ber, "ber", positive=True)
    if level >= 0.5:
        raise BudgetError("ber must lie below 0.5")
    offsets = {"even": _number(sample_even_s, "sample_even_s"),
               "odd": _number(sample_odd_s, "sample_odd_s")}
    for name, offset in offsets.items():
        if abs(offset) >= ui / 2:
            raise BudgetError(f"the {name} sampler sits {offset:g} s from the eye centre, "
                              "outside the UI")
    instants = _vector(instants_s, "instants_s")
    ring_ui = ring_jitter_ui(kappa_s_per_sqrt_s, kpd_a_per_ui, kvco_hz_per_v, rz_ohm, cz_f,
                             cr_f, 1 / (2 * ui))
    sigma = math.hypot(rj, ring_ui) * ui

    # deterministic part: crossings less the sampling instant
    crossing = crossing_distribution(pulse_v, pulse_dt_s, ui, threshold_v)
    bin_width = crossing["bin_s"]
    spread = instants - instants.mean()
    reach = int(math.ceil(np.abs(spread).max() / bin_width)) + 2
    clock = _deposit(2 * reach + 1, reach, -spread / bin_width,
                     np.full(spread.size, 1.0 / spread.size))
    mass = np.convolve(crossing["mass"], clock)
    centre = crossing["centre_bin"] + reach

    # tails of each edge on a phase grid across the UI
    bins = int(round(ui / bin_width))
    phase_bins = np.arange(-centre, bins + mass.size - centre)
    offsets_bins = np.arange(mass.size) - centre
    after_left = phase_bins[:, None] - offsets_bins[None, :]
    before_right = bins + offsets_bins[None, :] - phase_bins[:, None]
    first = min(after_left.min(), before_right.min())
    last = max(after_left.max(), before_right.max())
    tail = q_function(np.arange(first, last + 1) * bin_width / sigma)
    curve = tail[after_left - first] @ mass + tail[before_right - first] @ mass
    phase = phase_bins * bin_width
    low, high, closed = _edge_points(phase, curve, level)

    result = {"margin_ui": None, "worse": None, "closed": closed,
              "width_ui": (high - low) / ui, "left_edge_ui": low / ui, "right_edge_ui": high / ui,
              "rj_ui": rj, "ring_ui": ring_ui, "random_ui": sigma / ui,
              "clock_rms_ui": float(spread.std()) / ui,
              "clock_pp_ui": float(np.ptp(spread)) / ui,
              "isi_rms_ui": crossing["rms_s"] / ui, "isi_pp_ui": crossing["pp_s"] / ui,
              "q": q_inverse(level), "phase_ui": phase / ui, "ber": curve}
    for name, offset in offsets.items():
        position = ui / 2 + offset
        result[f"{name}_left_ui"] = (position - low) / ui
        result[f"{name}_right_ui"] = (high - position) / ui
        result[f"{name}_margin_ui"] = min(position - low, high - position) / ui
    worse = min(offsets, key=lambda name: result[f"{name}_margin_ui"])
    result.update(worse=worse, margin_ui=result[f"{worse}_margin_ui"])
    largest, each = sampling_centre(low, high, offsets, ui)
    result["sampling_centre_offset_ui"] = largest
    result.update({f"{name}_centre_offset_ui": value for name, value in each.items()})
    return result


def sampling_centre(low_s, high_s, offsets_s, ui_s=UI):
    """Largest distance (UI) of a sampler from the eye centre, with each
    sampler's signed distance. low_s and high_s are the bathtub's BER points
    from the mean left crossing, and offsets_s the samplers' instants from the
    ideal centre half a UI after it."""
    ui = _number(ui_s, "ui_s", positive=True)
    low, high = _number(low_s, "low_s"), _number(high_s, "high_s")
    if high < low:
        raise BudgetError("the eye's right edge lies before its left edge")
    if not offsets_s:
        raise BudgetError("no sampler offsets")
    # the eye centre is the midpoint of the two BER points, where a sampler's margin is largest
    centre = 0.5 * (low + high)
    each = {name: (ui / 2 + _number(offset, f"{name} offset") - centre) / ui
            for name, offset in offsets_s.items()}
    return max(abs(value) for value in each.values()), each


# FROM THE MODEL'S PARAMETERS

def eye_centre_offset(sample_s, lock_phase_s, det_delay_s, ui_s=UI):
    """A sampler's mean sampling instant from the ideal eye centre (s).

    sample_s is its instant from the c90 crossing at the detector pins,
    lock_phase_s the c90 crossing less the data edge there in lock, and
    det_delay_s the delay from the sampler input to the detector pins, so the
    instant lies sample_s + lock_phase_s + det_delay_s after the data
    crossing at the sampler input. Folded into half a UI either side."""
    ui = _number(ui_s, "ui_s", positive=True)
    after = sum(_number(value, name) for value, name in
                ((sample_s, "sample_s"), (lock_phase_s, "lock_phase_s"),
                 (det_delay_s, "det_delay_s")))
    return float(np.mod(after, ui) - ui / 2)


def pd_lock(phase_s, current_a, span_s=LINEAR_REGION_S):
    """Lock phase (s, where the summer current rises through zero, nearest
    the sweep's centre) and loop gain (A/s, a straight line through the
    points within span_s of it)."""
    phase = _vector(phase_s, "pd_phase_s", 3)
    current = _vector(current_a, "pd_current_a", 3)
    if phase.size != current.size or np.any(np.diff(phase) <= 0):
        raise BudgetError("the PD sweep must have rising phases, one current each")
    rising = np.nonzero((current[:-1] <= 0) & (current[1:] > 0))[0]
    if rising.size == 0:
        raise BudgetError("the PD current never rises through zero, so the loop has no lock point")
    k = rising[np.argmin(np.abs(phase[rising] - 0.5 * (phase[0] + phase[-1])))]
    zero = phase[k] - current[k] * (phase[k + 1] - phase[k]) / (current[k + 1] - current[k])
    near = np.abs(phase - zero) <= span_s
    if np.count_nonzero(near) < 3:
        raise BudgetError("fewer than three PD points about the lock phase")
    slope = float(np.polyfit(phase[near], current[near], 1)[0])
    return float(zero), slope


def ring_gain(params, ring_hz):
    """Ring gain (Hz/V) at the middle vctrl from its neighbouring sweep points."""
    volts = _vector(params["vctrl_points_v"], "vctrl_points_v", 2)
    ratio = _vector(params["vctrl_ratio"], "vctrl_ratio", 2)
    if volts.size != ratio.size or np.any(np.diff(volts) <= 0):
        raise BudgetError("the vctrl sweep must rise, one ratio each")
    index = int(np.argmin(np.abs(volts - _number(params["vctrl_mid_v"], "vctrl_mid_v"))))
    low, high = max(index - 1, 0), min(index + 1, volts.size - 1)
    return float((ratio[high] - ratio[low]) / (volts[high] - volts[low]) * ring_hz)


def from_parameters(params, instants_s, kappa_s_per_sqrt_s, threshold_v=None,
                    phase_offset_s=0.0):
    """bathtub() from the model's fitted parameters, the model's sampling
    instants and the ring's kappa. The lock phase and the loop gain come from
    the PD characteristic, and the ring gain from the vctrl curve at the
    locked frequency. Also returns the loop figures that jitter_tolerance
    takes, with the slew from the smaller saturated end of the PD sweep.
    threshold_v replaces the model's sampler offset, and phase_offset_s moves
    both samplers late by a static phase offset of the loop."""
    try:
        ui = _number(params["ui_s"], "ui_s", positive=True)
        lock, slope = pd_lock(params["pd_phase_s"], params["pd_current_a"])
        ring_hz = 1 / (2 * ui)
        shift = _number(phase_offset_s, "phase_offset_s")
        offsets = {name: eye_centre_offset(params[f"sample_{name}_s"], lock,
                                           params["det_delay_s"], ui) + shift
                   for name in ("even", "odd")}
        threshold = params["sampler_offset_v"] if threshold_v is None else threshold_v
        arguments = dict(pulse_v=params["pulse_v"], pulse_dt_s=params["pulse_dt_s"],
                         rz_ohm=params["rz_ohm"], cz_f=params["cz_f"], cr_f=params["cr_f"],
                         rj_ui=params["rj_ui"], threshold_v=_number(threshold, "threshold_v"))
        kvco = ring_gain(params, ring_hz)
    except KeyError as error:
        raise BudgetError(f"model parameters lack {error}") from error
    result = bathtub(sample_even_s=offsets["even"], sample_odd_s=offsets["odd"],
                     instants_s=instants_s, kappa_s_per_sqrt_s=kappa_s_per_sqrt_s,
                     kpd_a_per_ui=slope * ui, kvco_hz_per_v=kvco, ui_s=ui, **arguments)
    current = _vector(params["pd_current_a"], "pd_current_a", 3)
    saturated = min(abs(current[0]), abs(current[-1]))
    result.update(lock_phase_s=lock, kpd_a_per_ui=slope * ui, kvco_hz_per_v=kvco,
                  threshold_v=float(threshold), phase_offset_s=shift,
                  ring_hz=ring_hz, sample_even_offset_s=offsets["even"],
                  sample_odd_offset_s=offsets["odd"],
                  slew_s_per_s=proportional_slew(saturated, params["rz_ohm"], kvco, ring_hz))
    return result


def offset_margins(params, instants_s, kappa_s_per_sqrt_s, sampler_offset_v, phase_offset_ui):
    """Margin with the samplers' threshold at +/- sampler_offset_v and both samplers moved
    by +/- phase_offset_ui, the worst of the four, with the signs that set it."""
    ui = _number(params.get("ui_s"), "ui_s", positive=True)
    threshold = _number(sampler_offset_v, "sampler_offset_v", non_negative=True)
    phase = _number(phase_offset_ui, "phase_offset_ui", non_negative=True)
    worst = None
    for volts in (threshold, -threshold):
        for shift in (phase, -phase):
            tub = from_parameters(params, instants_s, kappa_s_per_sqrt_s, threshold_v=volts,
                                  phase_offset_s=shift * ui)
            if worst is None or tub["margin_ui"] < worst[0]:
                worst = (tub["margin_ui"], volts, shift)
    return {"margin_ui": worst[0], "threshold_v": worst[1], "phase_offset_ui": worst[2]}


def draw_margins(params, instants_s, kappa_s_per_sqrt_s, draws):
    """Margin of every drawn die, each sampler at its own drawn threshold: draws holds
    (even offset V, odd offset V) a die. Returns the margins and the worst die's index."""
    if not draws:
        raise BudgetError("no sampler draws")
    margins = []
    for even, odd in draws:
        even_tub = from_parameters(params, instants_s, kappa_s_per_sqrt_s, threshold_v=even)
        odd_tub = from_parameters(params, instants_s, kappa_s_per_sqrt_s, threshold_v=odd)
        margins.append(min(even_tub["even_margin_ui"], odd_tub["odd_margin_ui"]))
    return margins, int(np.argmin(margins))
