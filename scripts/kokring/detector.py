"""Detector benches: PD characteristic, FD pull and supply current."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from kokring import ring, sim
    from kokring.driver import prbs7
else:
    from . import ring, sim
    from .driver import prbs7

CELLS = ["det_latch", "det_mux", "det_buf", "pol_mult", "fd_mux", "data_shift"]
SLICE_CELLS = ["phase_buf", "summer"]   # the cells that feed and load the detector
BIAS = "bias"
UI = 125e-12
RING_HZ = 4e9
DRIVE_KEYS = ("amplitude_v", "common_v", "source_ohms")
SUMMER_VCTRL = 0.35
DATA_SWING = 0.0625     # V per side, 0.25 Vppd differential
DATA_EDGE = 30e-12      # linear ramp, 0 to 100%
SOURCE_OHMS = 300.0
SETTLE = 1e-9
RATIOS = (0.2, 0.3, 0.4)
DESIGN_RATIO = 0.3
FD_OFFSETS = {"p3": 0.03, "p6": 0.06, "m3": -0.03, "m6": -0.06}

# Trial copies of the cells can be benched from another folder into another area.
SPICE_DIR = sim.ROOT / "spice"
AREA = "detector"


# MEASUREMENT ARITHMETIC

def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def window_average(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal
    between the simulator's own (uneven) time points."""
    times = _finite_array(times, "times")
    values = _finite_array(values, "values")
    if times.size != values.size or times.size < 2:
        raise ValueError("times and values must match and hold two points or more")
    if np.any(np.diff(times) < 0):
        raise ValueError("times must not decrease")
    slack = 1e-6 * (stop - start)     # wrdata rounds the last time point
    if not (times[0] - slack <= start < stop <= times[-1] + slack):
        raise ValueError(f"window {start:g}..{stop:g} lies outside the waveform")
    start, stop = max(start, times[0]), min(stop, times[-1])
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    level = np.interp(grid, times, values)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def zero_crossing(delays, outputs):
    """Delay at which a rising characteristic crosses zero, by linear
    interpolation next to the sign change closest to the sweep's centre."""
    delays = _finite_array(delays, "delays")
    outputs = _finite_array(outputs, "outputs")
    if delays.size != outputs.size or delays.size < 3:
        raise ValueError("delays and outputs must match and hold three points or more")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays must increase")
    rising = np.nonzero((outputs[:-1] <= 0) & (outputs[1:] > 0))[0]
    if rising.size == 0:
        raise ValueError("the characteristic never rises through zero")
    centre = 0.5 * (delays[0] + delays[-1])
    k = rising[np.argmin(np.abs(delays[rising] - centre))]
    x0, x1, y0, y1 = delays[k], delays[k + 1], outputs[k], outputs[k + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def linear_region(delays, outputs, central=2.0, tolerance=0.10, ends=3):
    """Fit a line through the points within +/-central of the zero crossing
    and walk outward while every point stays within tolerance of the fit.

    "Within 10%" is judged against the saturated output: a point passes when
    its deviation from the fit is at most tolerance times the saturated level,
    taken as the mean magnitude of the `ends` outermost points on each side.
    Returns the zero crossing, slope, saturated level, and the left and right
    extents measured from the zero crossing to the last passing point.
    A falling characteristic (the wrong sign) raises."""
    delays = _finite_array(delays, "delays")
    outputs = _finite_array(outputs, "outputs")
    if delays.size < 2 * ends + 3:
        raise ValueError("too few points for a fit and the saturated level")
    zero = zero_crossing(delays, outputs)
    near = np.abs(delays - zero) <= central
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than three points inside the central window")
    slope, intercept = np.polyfit(delays[near], outputs[near], 1)
    if slope <= 0:
        raise ValueError("the characteristic falls through its zero (sign swapped)")
    low = outputs[:ends].mean()
    high = outputs[-ends:].mean()
    if not (low < 0 < high):
        raise ValueError("the sweep does not reach both saturated sides")
    saturated = 0.5 * (abs(low) + high)
    passing = np.abs(outputs - (slope * delays + intercept)) <= tolerance * saturated

    right = 0.0
    for k in np.nonzero(delays > zero)[0]:
        if not passing[k]:
            break
        right = delays[k] - zero
    left = 0.0
    for k in np.nonzero(delays < zero)[0][::-1]:
        if not passing[k]:
            break
        left = zero - delays[k]
    return {"zero": zero, "slope": float(slope), "saturated": float(saturated),
            "left": float(left), "right": float(right),
            "region": float(min(left, right))}


def per_edge_averages(times, values, edges, delays, latency=20e-12):
    """Average of the output over each UI that follows a data edge (shifted
    by the detector latency), combined in pairs so that every point holds
    one even and one odd boundary. Returns the pair delays and averages."""
    edges = _finite_array(edges, "edges")
    delays = _finite_array(delays, "delays")
    if edges.size != delays.size or edges.size < 4:
        raise ValueError("edges and delays must match and hold four points or more")
    level = [window_average(times, values, edge + latency, edge + latency + UI)
             for edge in edges]
    pairs = edges.size // 2
    level = np.asarray(level[:2 * pairs]).reshape(pairs, 2).mean(axis=1)
    delay = delays[:2 * pairs].reshape(pairs, 2).mean(axis=1)
    order = np.argsort(delay)
    return delay[order], level[order]


def walk_averages(times, values, edges, delays, window, step):
    """Time averages of the output over windows of `window` seconds, one every
    `step` seconds from the first edge to the last, against the delay at each
    window's centre. The delay walks linearly with time in a sweep, so it is
    taken from a line fitted through the delays at the edges. Returns the
    delays (rising) and the averages."""
    edges = _finite_array(edges, "edges")
    delays = _finite_array(delays, "delays")
    if edges.size != delays.size or edges.size < 4:
        raise ValueError("edges and delays must match and hold four points or more")
    if not (math.isfinite(window) and math.isfinite(step) and window > 0 and step > 0):
        raise ValueError("window and step must be positive")
    if edges[-1] - edges[0] < window:
        raise ValueError("the edges span less than one window")
    slope, intercept = np.polyfit(edges, delays, 1)
    starts = np.arange(edges[0], edges[-1] - window + 0.5 * step, step)
    level = [window_average(times, values, start, start + window) for start in starts]
    delay = slope * (starts + window / 2) + intercept
    order = np.argsort(delay)
    return delay[order], np.asarray(level)[order]


def sweep_arrays(delay_ps, output_mv, summer_ua):
    """The PD sweep in SI units as plain lists: phase (s, c90 crossing minus
    data edge at the pins, strictly rising), PD output (V) and summer output
    current into vctrl (A)."""
    delay = _finite_array(delay_ps, "delays")
    output = _finite_array(output_mv, "PD outputs")
    summer = _finite_array(summer_ua, "summer currents")
    if not delay.size == output.size == summer.size or delay.size < 3:
        raise ValueError("the sweep arrays must match and hold three points or more")
    if np.any(np.diff(delay) <= 0):
        raise ValueError("the sweep phases must rise")
    return {"pd_sweep_phase_s": (delay * 1e-12).tolist(),
            "pd_sweep_output_v": (output * 1e-3).tolist(),
            "pd_sweep_current_a": (summer * 1e-6).tolist()}


def beat_period(offset):
    """Time in which the ring slips half its period against the data."""
    if offset == 0:
        raise ValueError("no beat at zero offset")
    return UI / abs(offset)


# STIMULUS

def data_sources(corner, bits, start):
    """Lower-level data through the source resistance; bit k's leading edge
    is centred at start + k*UI."""
    common = corner.vdd - 0.25
    times, levels = [0.0], [-1.0 if bits[0] == 0 else 1.0]
    previous = levels[0]
    for k, bit in enumerate(bits):
        level = 1.0 if bit else -1.0
        if level != previous:
            centre = start + k * UI
            times += [centre - DATA_EDGE / 2, centre + DATA_EDGE / 2]
            levels += [previous, level]
            previous = level
    times.append(start + len(bits) * UI)
    levels.append(previous)
    pwl_p = " ".join(f"{t:.6e} {common + DATA_SWING * v:.5f}" for t, v in zip(times, levels))
    pwl_n = " ".join(f"{t:.6e} {common - DATA_SWING * v:.5f}" for t, v in zip(times, levels))
    return (f"Vdatap dsp 0 PWL({pwl_p})\nVdatan dsn 0 PWL({pwl_n})\n"
            f"Rdatap dsp dp {SOURCE_OHMS:g}\nRdatan dsn dn {SOURCE_OHMS:g}\n")


def edge_times(bits, start):
    previous = bits[0]
    edges = []
    for k, bit in enumerate(bits):
        if k and bit != previous:
            edges.append(start + k * UI)
        previous = bit
    return np.asarray(edges)


def check_drive(drive):
    """The ring stage drive as floats: amplitude and common mode (V) and
    source resistance (ohm) of one stage output."""
    if not isinstance(drive, dict):
        raise ValueError("the ring stage drive must be a dict")
    try:
        values = {key: float(drive[key]) for key in DRIVE_KEYS}
    except KeyError as error:
        raise ValueError(f"the ring stage drive lacks {error}") from error
    except (TypeError, ValueError) as error:
        raise ValueError(f"the ring stage drive is not numeric: {error}") from error
    if not all(math.isfinite(v) and v > 0 for v in values.values()):
        raise ValueError(f"the ring stage drive must be finite and positive: {values}")
    if values["amplitude_v"] >= values["common_v"]:
        raise ValueError("the ring stage swings below ground")
    return values


def ring_sources(drive, frequency, crossing):
    """Ring stage outputs feeding four phase_buf cells; the stage that makes
    c90 rises through zero at `crossing` and stage k lags stage 0 by k
    eighths of the period. The buffers add their own delay."""
    drive = check_drive(drive)
    lines = []
    for k, name in enumerate(("c0", "c45", "c90", "c135")):
        phase = math.degrees(-2 * math.pi * frequency * crossing + (2 - k) * math.pi / 4)
        for side, extra in (("p", 0.0), ("n", 180.0)):
            lines.append(f"V{name}{side} {name}{side}_s 0 SIN({drive['common_v']:.5f} "
                         f"{drive['amplitude_v']:.5f} {frequency:.6e} 0 0 {phase + extra:.4f})")
            lines.append(f"R{name}{side} {name}{side}_s {name}{side}_r {drive['source_ohms']:g}")
        lines.append(f"xb{name} {name}p_r {name}n_r {name}p {name}n vbn vfeed 0 phase_buf")
    return "\n".join(lines) + "\n"


def zero_crossings(times, signal):
    """Times at which a sampled signal changes sign, by linear interpolation."""
    times = _finite_array(times, "times")
    signal = _finite_array(signal, "signal")
    if times.size != signal.size or times.size < 2:
        raise ValueError("times and signal must match and hold two points or more")
    positive = signal > 0
    k = np.nonzero(positive[:-1] != positive[1:])[0]
    return times[k] - signal[k] * (times[k + 1] - times[k]) / (signal[k + 1] - signal[k])


def pin_delays(times, data, clock, edges):
    """For each source edge, the delay from the data zero crossing nearest
    it to the c90 zero crossing nearest that, both at the detector pins.
    Positive when c90 crosses after the data (a late ring)."""
    edges = _finite_array(edges, "edges")
    data_cross = zero_crossings(times, data)
    clock_cross = zero_crossings(times, clock)
    if data_cross.size == 0 or clock_cross.size == 0:
        raise ValueError("no zero crossings at the detector pins")
    delays = []
    for edge in edges:
        d = data_cross[np.argmin(np.abs(data_cross - edge))]
        if abs(d - edge) > UI / 2:
            raise ValueError(f"no data crossing at the pins near the edge at {edge:.4e} s")
        delays.append(clock_cross[np.argmin(np.abs(clock_cross - d))] - d)
    return np.asarray(delays)


def feed_delay(times, clock, frequency, crossing, start):
    """Delay of the c90 zero crossings at the pins after those of the ring
    stage that feeds them, folded into one half period."""
    half = 0.5 / frequency
    arrivals = zero_crossings(times, clock)
    arrivals = arrivals[arrivals >= start]
    if arrivals.size < 4:
        raise ValueError("too few c90 crossings at the pins")
    # fold about the first arrival so that no delay straddles the wrap
    lag = np.mod(arrivals - crossing, half)
    reference = lag[0]
    lag = reference + np.mod(lag - reference + half / 2, half) - half / 2
    if np.ptp(lag) > 0.1 * half:
        raise ValueError(f"c90 at the pins wanders by {np.ptp(lag) * 1e12:.1f} ps")
    return float(np.mod(np.mean(lag), half))


def _summer():
    # the real summer as the load, with its vctrl held mid-range
    return (f"Vsumctrl sumctrl 0 {SUMMER_VCTRL:g}\n"
            "xsummer pdp pdn fdp fdn sumctrl vbn vfeed 0 summer\n")


def deck(corner, bits, frequency, crossing, stop, drive, ratio=DESIGN_RATIO, extra="",
         enable_until=None, step=5e-12, fd_enabled=True):
    enable = f"{corner.vdd:g}" if fd_enabled else "0"
    if enable_until is None:
        en_source = f"Ven fd_en 0 {enable}\n"
    else:
        en_source = (f"Ven fd_en 0 PWL(0 {enable} {enable_until:.6e} {enable} "
                     f"{enable_until + 20e-12:.6e} 0)\n")
    body = [
        _includes(),
        f"Vdd vdd 0 {corner.vdd:g}",
        # the phase buffers and the summer draw from their own supply, so idd is the detector's
        f"Vfeed vfeed 0 {corner.vdd:g}",
        # the bias block itself, because the PD's regeneration rests on its constant-gm line
        "Ibias bsup ibias_in 50u",
        f"Vbias bsup 0 {corner.vdd:g}",
        "xbias ibias_in vbn vbgm bsup 0 bias",
        "Cbn vbn 0 1p",
        "Cbgm vbgm 0 1p",
        en_source,
        data_sources(corner, bits, SETTLE),
        ring_sources(drive, frequency, crossing),
        f"xdet dp dn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn "
        f"vbn vbgm vdd 0 detector ratio={ratio} {extra}",
        _summer(),
        # gear, because the long PD sweep at ff_cold stops on a too-small time step with
        # trapezoidal integration
        ".options method=gear",
        f".tran {step:g} {stop:.6e}",
        ".control",
        "run",
        "wrdata out.txt v(pdp)-v(pdn) v(fdp)-v(fdn) i(vdd) v(dp)-v(dn) v(c90p)-v(c90n) i(vsumctrl)",
        f"meas tran idd avg i(vdd) from={SETTLE:.4e} to={stop:.6e}",
        "echo \"idd_ma = $&idd\"",
        ".endc",
    ]
    return "\n".join(body)


def _includes(names=("detector",)):
    lines = [f".include {SPICE_DIR / name}.sp" for name in names]
    if SPICE_DIR != sim.ROOT / "spice":
        lines += [f".include {SPICE_DIR / name}.sp" for name in CELLS]
        lines += [f".include {sim.ROOT / 'spice' / name}.sp" for name in SLICE_CELLS + [BIAS]]
    return "\n".join(lines)


def _cells():
    return CELLS + SLICE_CELLS + [BIAS] if SPICE_DIR == sim.ROOT / "spice" else []


RETRY_STEPS = (2e-12, 1e-12)


def _run(tag, corner, text):
    folder = sim.run_dir(f"{AREA}/{corner.name}/{tag}")
    steps = iter(RETRY_STEPS)
    while True:
        try:
            log = sim.run(folder, corner, text, title="* detector bench", cells=_cells())
            break
        except sim.SimError:
            # The bias pin can stop the transient on a time step with the slice's summer and
            # phase buffers in the deck, so the run is repeated at a smaller step limit.
            log = (folder / "ngspice.log").read_text() if (folder / "ngspice.log").exists() else ""
            step = next(steps, None)
            if step is None or "timestep too small" not in log.lower():
                raise
            print(f"{tag}: time step too small, rerun at {step * 1e12:g} ps", file=sys.stderr)
            text = re.sub(r"(?m)^\.tran \S+", f".tran {step:g}", text)
    times, columns = sim.read_table(folder / "out.txt")
    current = -sim.figures(log, ["idd_ma"])["idd_ma"] * 1e3
    return times, columns, current


def _cpu_seconds():
    t = os.times()
    return t.children_user + t.children_system


# BENCHES

SWEEP_PS = 38.0         # the far end stays inside the 62.5 ps at which delays wrap
SWEEP_CENTRE_PS = 8.0   # lock lies near here at every corner
SWEEP_STEP_PS = 0.25    # drift of the delay per UI
RATIO_STEP_PS = 0.5     # coarser drift and a narrower sweep for the other ratios
RATIO_SWEEP_PS = 28.0
SWEEP_LEAD = 24         # edges let go by while the detector settles
PRBS_WINDOW = 8         # UI averaged a point in the PRBS7 sweep, 2 ps of walk


def stage_drive(corner_name=None):
    """Ring stage drive measured on the loaded ring at the corner."""
    return ring.stage_drive(ring.table(corner_name, tag="detector_drive"))


FEED_BITS = 16


def _feed_run(corner, drive):
    """Delays (s) from the sources to the detector pins: c90 from its ring
    stage and the data from its source edges, alternating data."""
    bits = [k % 2 for k in range(FEED_BITS)]
    stop = SETTLE + FEED_BITS * UI
    text = deck(corner, bits, RING_HZ, SETTLE, stop, drive)
    times, columns, _ = _run("feed", corner, text)
    edges = edge_times(bits, SETTLE)
    arrivals = zero_crossings(times, columns[:, 3])
    data = [arrivals[np.argmin(np.abs(arrivals - edge))] - edge for edge in edges]
    if max(abs(d) for d in data) > UI / 2:
        raise sim.SimError("data crossings at the pins do not follow the source edges")
    return {"clock": feed_delay(times, columns[:, 4], RING_HZ, SETTLE, SETTLE),
            "data": float(np.mean(data))}


def _lag(feed):
    # c90 at the pins minus the data at the pins, for a c90 stage crossing on a source edge
    return feed["clock"] - feed["data"]


def _walk_run(tag, corner, drive, feed, ratio, bits, step_ps, span_ps):
    """One transient whose slow frequency offset walks the delay at the pins down
    through SWEEP_CENTRE_PS +/- span_ps at step_ps a UI, with the given bits. Returns
    the waveforms, the detector current, and the source edges inside the sweep with
    their delays at the pins (ps)."""
    frequency = RING_HZ * (1 + step_ps * 1e-12 / UI)
    first_edge = SETTLE + UI
    # the first edge of the sweep window sees the latest ring at the pins
    latest = first_edge + (SWEEP_CENTRE_PS + span_ps + SWEEP_LEAD * step_ps) * 1e-12
    stop = SETTLE + len(bits) * UI
    # fd_en low, as in lock, so the summer current is the PD's alone
    text = deck(corner, bits, frequency, latest - _lag(feed), stop, drive, ratio=ratio,
                fd_enabled=False)
    times, columns, current = _run(tag, corner, text)
    edges = edge_times(bits, SETTLE)
    edges = edges[edges + UI + 20e-12 < stop]
    delays = pin_delays(times, columns[:, 3], columns[:, 4], edges) * 1e12
    keep = np.abs(delays - SWEEP_CENTRE_PS) <= span_ps
    return times, columns, current, edges[keep], delays[keep]


def _sweep_count(step_ps, span_ps):
    return int(round(2 * span_ps / step_ps)) + SWEEP_LEAD + 8


def _sweep_run(corner, drive, feed, ratio, step_ps=SWEEP_STEP_PS, span_ps=SWEEP_PS):
    """The sweep with alternating data: PD output (mV) and summer current (uA)
    averaged over the UI after each edge, against the delay at the pins (ps)."""
    bits = [k % 2 for k in range(_sweep_count(step_ps, span_ps))]
    times, columns, current, edges, delays = _walk_run(
        f"pd_ratio{ratio:g}", corner, drive, feed, ratio, bits, step_ps, span_ps)
    delay, level = per_edge_averages(times, columns[:, 0] * 1e3, edges, delays)
    # summer output into vctrl, positive when it sources current
    _, summer = per_edge_averages(times, columns[:, 5] * 1e6, edges, delays)
    return delay, level, current, summer


def _prbs_sweep_run(corner, drive, feed, ratio=DESIGN_RATIO, step_ps=SWEEP_STEP_PS,
                    span_ps=SWEEP_PS):
    """The design sweep with PRBS7 data instead of alternating data: the mean
    summer current (uA) over PRBS_WINDOW UI against the delay at the pins (ps).
    This is the characteristic that the loop sees in traffic, where a PD latch
    holds its level through runs of up to seven bits."""
    bits = prbs7(_sweep_count(step_ps, span_ps))
    times, columns, _, edges, delays = _walk_run(
        f"pd_prbs_ratio{ratio:g}", corner, drive, feed, ratio, bits, step_ps, span_ps)
    return walk_averages(times, columns[:, 5] * 1e6, edges, delays, PRBS_WINDOW * UI, UI)


def pd_linear(corner_name=None, drive=None, ratios=RATIOS, feed=None):
    """PD characteristic per regeneration ratio: linear region (ps), lock
    delay at the pins (ps), slope (mV/ps) and saturated output (mV) at the
    design ratio, with the design ratio's sweep itself as lists (sweep_arrays)."""
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    if feed is None:
        feed = _feed_run(corner, drive)
    # the other ratios only need the region, so they take a coarser sweep
    jobs = [(r, SWEEP_STEP_PS, SWEEP_PS) if r == DESIGN_RATIO
            else (r, RATIO_STEP_PS, RATIO_SWEEP_PS) for r in ratios]
    with ThreadPoolExecutor(max_workers=2) as pool:
        prbs = pool.submit(_prbs_sweep_run, corner, drive, feed)
        runs = dict(zip(ratios, pool.map(lambda job: _sweep_run(corner, drive, feed, *job),
                                         jobs)))
        prbs_delay, prbs_summer = prbs.result()
    result = {"feed_delay_ps": feed["clock"] * 1e12, "data_pin_delay_ps": feed["data"] * 1e12}
    for ratio, (delay, level, current, summer) in runs.items():
        try:
            fit = linear_region(delay, level)
        except ValueError as error:
            if ratio == DESIGN_RATIO:
                raise
            print(f"ratio {ratio:g}: {error}", file=sys.stderr)
            result[f"pd_linear_ratio{ratio:g}_ps"] = float("nan")
            continue
        result[f"pd_linear_ratio{ratio:g}_ps"] = fit["region"]
        if ratio == DESIGN_RATIO:
            result.update(pd_linear_ps=fit["region"], pd_linear_left_ps=fit["left"],
                          pd_linear_right_ps=fit["right"], pd_lock_delay_pins_ps=fit["zero"],
                          pd_slope_mv_per_ps=fit["slope"], pd_saturated_mv=fit["saturated"],
                          detector_idd_ma=current)
            # the loop's own PD gain, taken at the summer output around its zero
            loop_fit = linear_region(delay, summer)
            result.update(pd_current_slope_ua_per_ps=loop_fit["slope"],
                          pd_current_saturated_ua=loop_fit["saturated"],
                          pd_current_lock_delay_ps=loop_fit["zero"])
            result.update(sweep_arrays(delay, level, summer))
            # the same sweep in PRBS7 traffic, which the model takes
            prbs_fit = linear_region(prbs_delay, prbs_summer)
            result.update(pd_prbs_current_slope_ua_per_ps=prbs_fit["slope"],
                          pd_prbs_current_saturated_ua=prbs_fit["saturated"],
                          pd_prbs_current_lock_delay_ps=prbs_fit["zero"],
                          pd_prbs_sweep_phase_s=(prbs_delay * 1e-12).tolist(),
                          pd_prbs_sweep_current_a=(prbs_summer * 1e-6).tolist())
            np.savetxt(sim.run_dir(f"{AREA}/{corner.name}") / "pd_characteristic.txt",
                       np.column_stack([delay, level, summer]),
                       header="delay_ps pd_mv summer_ua")
    if "pd_linear_ps" not in result:
        raise sim.SimError("the design ratio was not among the swept ratios")
    return result


FD_BEATS = 2


def _fd_run(corner, drive, name, offset):
    frequency = RING_HZ * (1 + offset)
    span = FD_BEATS * beat_period(offset)
    count = int(math.ceil(span / UI)) + 16
    bits = prbs7(count)
    stop = SETTLE + count * UI
    enable_until = None
    if name == "p6":
        enable_until = stop
        stop += 1.0e-9
    text = deck(corner, bits, frequency, SETTLE + UI / 2, stop, drive,
                enable_until=enable_until)
    times, columns, _ = _run(f"fd_{name}", corner, text)
    start = SETTLE + 8 * UI
    out = {f"fd_dc_{name}_mv": window_average(times, columns[:, 1] * 1e3, start, start + span),
           f"pd_dc_{name}_mv": window_average(times, columns[:, 0] * 1e3, start, start + span)}
    if enable_until is not None:
        out["fd_disabled_mv"] = window_average(times, columns[:, 1] * 1e3,
                                               enable_until + 0.2e-9, stop)
    return out


LOCK_BITS = 48


def _lock_run(corner, drive, feed):
    """Data edges on the c90 crossings at the pins, with the ring at 4 GHz."""
    count = LOCK_BITS + 16
    bits = prbs7(count)
    stop = SETTLE + count * UI
    edges = edge_times(bits, SETTLE)
    text = deck(corner, bits, RING_HZ, SETTLE - _lag(feed), stop, drive)
    times, columns, current = _run("lock", corner, text)
    start, end = SETTLE + 8 * UI, SETTLE + (8 + LOCK_BITS) * UI
    inside = (times >= start) & (times <= end)
    pd = columns[:, 0] * 1e3
    skew = pin_delays(times, columns[:, 3], columns[:, 4],
                      edges[(edges > start) & (edges < end)])
    return {"fd_dc_lock_mv": window_average(times, columns[:, 1] * 1e3, start, end),
            "pd_lock_mv": window_average(times, pd, start, end),
            "pd_lock_pp_mv": float(pd[inside].max() - pd[inside].min()),
            "pin_skew_ps": float(np.mean(skew) * 1e12), "detector_idd_lock_ma": current}


def fd_dc(corner_name=None, drive=None, feed=None):
    """FD average (mV) at +/-3% and +/-6% and at lock, with the PD at lock."""
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    if feed is None:
        feed = _feed_run(corner, drive)
    jobs = list(FD_OFFSETS.items()) + [("lock", None)]

    def work(job):
        name, offset = job
        if name == "lock":
            return _lock_run(corner, drive, feed)
        return _fd_run(corner, drive, name, offset)

    result = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for part in pool.map(work, jobs):
            result.update(part)
    return result


# STACK HEADROOM

STACKED = {
    "det_latch": ("Ntail", "Nckp", "Nckn", "Nckm", "Nsp", "Nsn", "Nrp", "Nrn"),
    "det_mux": ("Ntail", "Nsa", "Nsb", "Nap", "Nan", "Nbp", "Nbn"),
    "det_buf": ("Ntail", "Nip", "Nin"),
    "pol_mult": ("Ntail", "Npp", "Npn", "Nxp", "Nxn", "Nwp", "Nwn"),
    "fd_mux": ("Ntail", "Nqp", "Nqn", "Ndis", "Nfp", "Nfn", "Nzp", "Nzn"),
}

# instance, cell, ports, parameters, held outputs (high side first)
# The PD latches take the data buffer's swing, the others the data itself. The quadrature
# buffers take the polarity product from qmult in turn, as in the detector.
STATES = [
    ("pdtrack", "det_latch", "uh ul lh ll pdtq1 pdtq2 vbgm vdd 0", "ratio=0.3 ntail=4 rdeg=1100", None),
    ("pdhold", "det_latch", "uh ul ll lh pdhq1 pdhq2 vbgm vdd 0", "ratio=0.3 ntail=4 rdeg=1100",
     ("pdhq1", "pdhq2")),
    ("pdzero", "det_latch", "uc uc lh ll pdzq1 pdzq2 vbgm vdd 0", "ratio=0.3 ntail=4 rdeg=1100", None),
    ("track", "det_latch", "uh ul dh dl trq1 trq2 vbgm vdd 0", "ratio=1.5", None),
    ("hold", "det_latch", "uh ul dl dh hoq1 hoq2 vbgm vdd 0", "ratio=1.5", ("hoq1", "hoq2")),
    ("mux", "det_mux", "uh ul ul uh lh ll mxy1 mxy2 vbn vdd 0", "", None),
    ("lowmux", "det_mux", "uh ul ul uh dh dl lmy1 lmy2 vbn vdd 0", "drop=540 rload=770", None),
    ("pdbuf", "det_buf", "dh dl pby1 pby2 vbn vdd 0", "drop=100 rload=1800 pair_fingers=24",
     None),
    ("c90buf", "det_buf", "uh ul c9y1 c9y2 vbn vdd 0",
     "rload=760 pair_fingers=12 tail_fingers=6", None),
    ("qqbuf", "det_buf", "qmy1 qmy2 qby1 qby2 vbn vdd 0", "drop=300 rload=1540 pair_fingers=4",
     None),
    ("qdbuf", "det_buf", "qby1 qby2 qdy1 qdy2 vbn vdd 0", "drop=300 rload=1540 pair_fingers=8",
     None),
    ("mult", "pol_mult", "uh ul lh ll muy1 muy2 vbn vdd 0", "", None),
    ("qmult", "pol_mult", "uh ul lh ll qmy1 qmy2 vbn vdd 0", "drop=470 rload=1000", None),
    ("fdpass", "fd_mux", "uh ul lh ll uh ul vdd fpy1 fpy2 vbn vdd 0", "", None),
    ("fdzero", "fd_mux", "uh ul ll lh uh ul vdd fzy1 fzy2 vbn vdd 0", "", None),
]


def device_terminals(text, cell):
    """Drain and source nets of the listed devices of one subcircuit."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if body is None:
        raise sim.SimError(f"no subcircuit {cell}")
    found = {}
    for line in body.group(1).splitlines():
        parts = line.split()
        if parts and parts[0] in STACKED[cell]:
            found[parts[0]] = (parts[1], parts[3])
    missing = set(STACKED[cell]) - set(found)
    if missing:
        raise sim.SimError(f"{cell} lacks {sorted(missing)}")
    return found


def instance_parameters(text, instance):
    """Parameters of one instance line of a netlist, as a dict of strings."""
    for line in text.splitlines():
        parts = line.split("$")[0].split()
        if parts and parts[0].lower() == instance.lower():
            return dict(part.split("=", 1) for part in parts[1:] if "=" in part)
    raise sim.SimError(f"no instance {instance}")


def headroom_margin(rows, share=0.2):
    """Smallest Vds - Vdsat (V) over the devices that carry at least `share`
    of their tail current; rows are (label, vds, vdsat, ids, tail_ids).
    Returns the margin and the label of the device that sets it."""
    worst = None
    for label, vds, vdsat, ids, tail in rows:
        values = (vds, vdsat, ids, tail)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise ValueError(f"{label}: non-finite operating point")
        if tail <= 0:
            raise ValueError(f"{label}: the tail carries no current")
        if abs(ids) < share * tail:
            continue
        margin = vds - vdsat
        if worst is None or margin < worst[0]:
            worst = (margin, label)
    if worst is None:
        raise ValueError("no conducting device in the table")
    return worst


def worst_device(rows, label):
    """Vds and current of the device that sets the margin, its share of the
    tail current and the margin of the tail under it (V, A)."""
    table = {row[0]: row for row in rows}
    tail_label = label.split(".")[0] + ".Ntail"
    if label not in table or tail_label not in table:
        raise ValueError(f"no rows for {label} and its tail")
    _label, vds, _vdsat, ids, tail = table[label]
    _tail, tail_vds, tail_vdsat, _ids, _current = table[tail_label]
    return {"vds": vds, "ids": ids, "share": ids / tail, "tail_margin": tail_vds - tail_vdsat}


def stack_headroom(corner_name=None):
    """Smallest Vds - Vdsat (mV) of the conducting tails, select or clock
    pairs and input pairs of every detector cell, at an operating point in
    each state of the cell, with the Vds and current of the device that sets
    it and the margin of its tail; the per-device table goes to headroom.txt."""
    corner = sim.current_corner(corner_name)
    if _cells():
        text = sim.netlist_text(CELLS)
    else:
        text = "\n".join((SPICE_DIR / f"{cell}.sp").read_text() for cell in CELLS)
    upper, lower = corner.vdd - 0.15, corner.vdd - 0.25
    levels = {"uh": upper + 0.15, "ul": upper - 0.15, "dh": lower + DATA_SWING,
              "dl": lower - DATA_SWING, "lh": lower + 0.1, "ll": lower - 0.1, "uc": upper}
    lines = [_includes(()), f"Vdd vdd 0 {corner.vdd:g}", "Ibias vdd ibias_in 50u",
             "xbias ibias_in vbn vbgm vdd 0 bias"]
    lines += [f"V{net} {net} 0 {value:.5f}" for net, value in levels.items()]
    nodeset, probes = [], []
    for name, cell, ports, params, held in STATES:
        lines.append(f"x{name} {ports} {cell} {params}")
        if held:
            nodeset += [f"v({held[0]})={corner.vdd:.4f}", f"v({held[1]})={corner.vdd - 0.3:.4f}"]
        port_names = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)", text).group(1).split()
        nets = dict(zip(port_names, ports.split()))
        for device, (drain, source) in device_terminals(text, cell).items():
            path = f"x{name}.{device}".lower()
            node = {}
            for end, net in (("d", drain), ("s", source)):
                outer = nets.get(net, None)
                node[end] = ("0" if outer == "0" else f"v({outer})") if outer \
                    else f"v(x{name}.{net})"
            probes.append((f"{name}.{device}", path, node["d"], node["s"]))
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    lines += [".control", "op"]
    for k, (label, path, drain, source) in enumerate(probes):
        lines.append(f"let hv{k} = {drain} - {source}")
        lines.append(f"let hs{k} = @n.{path}[vdssat]")
        lines.append(f"let hi{k} = @n.{path}[ids]")
        lines.append(f"echo \"hv{k} = $&hv{k}\"\necho \"hs{k} = $&hs{k}\"\necho \"hi{k} = $&hi{k}\"")
    lines.append(".endc")
    folder = sim.run_dir(f"{AREA}/{corner.name}/headroom")
    log = sim.run(folder, corner, "\n".join(lines), title="* detector stack headroom",
                  cells=_cells())
    values = sim.figures(log, [f"h{kind}{k}" for k in range(len(probes)) for kind in "vsi"])
    tails = {label.split(".")[0]: abs(values[f"hi{k}"])
             for k, (label, *_rest) in enumerate(probes) if label.endswith(".Ntail")}
    rows = [(label, values[f"hv{k}"], values[f"hs{k}"], abs(values[f"hi{k}"]),
             tails[label.split(".")[0]]) for k, (label, *_rest) in enumerate(probes)]
    with open(folder / "headroom.txt", "w") as handle:
        handle.write("device vds_mv vdsat_mv margin_mv ids_ua\n")
        for label, vds, vdsat, ids, _tail in rows:
            handle.write(f"{label} {vds * 1e3:.1f} {vdsat * 1e3:.1f} "
                         f"{(vds - vdsat) * 1e3:.1f} {ids * 1e6:.1f}\n")
    margin, label = headroom_margin(rows)
    worst = worst_device(rows, label)
    print(f"stack headroom set by {label}, carrying {100 * worst['share']:.0f}% of its tail",
          file=sys.stderr)
    return {"stack_headroom_mv": margin * 1e3, "detector_worst_vds_mv": worst["vds"] * 1e3,
            "detector_worst_ids_ua": worst["ids"] * 1e6,
            "detector_worst_tail_margin_mv": worst["tail_margin"] * 1e3}


def design_bench(corner_name=None, drive=None):
    """The PD sweep at the design ratio and the FD figures alone, without the
    other ratios and the headroom run, with the CPU seconds it took."""
    before = _cpu_seconds()
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    feed = _feed_run(corner, drive)
    result = pd_linear(corner_name, drive, ratios=(DESIGN_RATIO,), feed=feed)
    result.update(fd_dc(corner_name, drive, feed=feed))
    result["detector_cpu_s"] = _cpu_seconds() - before
    return result


def bench(corner_name=None, drive=None):
    """Every detector figure at one corner, with the CPU seconds it took. The
    ring stage drive is measured on the loaded ring when none is given."""
    before = _cpu_seconds()
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    feed = _feed_run(corner, drive)
    result = pd_linear(corner_name, drive, feed=feed)
    result.update(fd_dc(corner_name, drive, feed=feed))
    result.update(stack_headroom(corner_name))
    result["detector_cpu_s"] = _cpu_seconds() - before
    return result


if __name__ == "__main__":
    for key, value in bench(sys.argv[1] if len(sys.argv) > 1 else None).items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.4g}")
