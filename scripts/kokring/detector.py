"""Detector benches: PD characteristic, FD pull and supply current."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from kokring import channel, driver, ring, sim
    from kokring.driver import prbs7
else:
    from . import channel, driver, ring, sim
    from .driver import prbs7

CELLS = ["det_latch", "pd_latch", "det_mux", "det_buf", "phase_sum", "pol_mult", "fd_mux"]
SLICE_CELLS = ["phase_buf", "summer", "rx_term", "ctle", "data_shift"]  # feed and load it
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


def fixed_point(times, data, clock, pd, summer, start, stop):
    """Phase at the pins (s), mean PD output (V) and mean summer current (A) of
    one fixed-phase run over [start, stop]. The phase is the mean over the data
    crossings at the pins inside the window of the nearest c90 crossing less
    the data crossing."""
    crossings = zero_crossings(times, data)
    inside = crossings[(crossings >= start) & (crossings < stop)]
    if inside.size < 2:
        raise ValueError("fewer than two data crossings at the pins inside the window")
    if np.any(np.diff(inside) < UI / 2):
        raise ValueError("data crossings at the pins closer than half a UI")
    delays = pin_delays(times, data, clock, inside)
    # a phase near the wrap splits between both ends of the half period
    if np.ptp(delays) > UI / 2:
        raise ValueError(f"the phase at the pins spreads over {np.ptp(delays) * 1e12:.1f} ps")
    return (float(np.mean(delays)), window_average(times, pd, start, stop),
            window_average(times, summer, start, stop))


FIT_PS = 3.0    # half width of the slope fit about the zero


def fixed_curve(phases_s, currents_a, voltages_v, fit_ps=FIT_PS):
    """The fixed-phase PD curve, sorted by phase, with its zero (ps), slope
    about the zero (uA/ps) and reach on each side (uA, both positive)."""
    phase = _finite_array(phases_s, "fixed phases")
    current = _finite_array(currents_a, "fixed currents")
    voltage = _finite_array(voltages_v, "fixed PD outputs")
    if not phase.size == current.size == voltage.size:
        raise ValueError("the fixed-phase arrays must match")
    order = np.argsort(phase)
    phase, current, voltage = phase[order], current[order], voltage[order]
    if np.any(np.diff(phase) <= 0):
        raise ValueError("two fixed-phase points sit at one phase")
    ps, ua = phase * 1e12, current * 1e6
    zero = zero_crossing(ps, ua)
    near = np.abs(ps - zero) <= fit_ps
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than three points within {fit_ps:g} ps of the zero")
    slope = float(np.polyfit(ps[near], ua[near], 1)[0])
    if slope <= 0:
        raise ValueError("the fixed-phase curve falls through its zero")
    reach_pos, reach_neg = float(ua.max()), float(-ua.min())
    if reach_pos <= 0 or reach_neg <= 0:
        raise ValueError("the fixed-phase curve does not reach both signs")
    rising = np.count_nonzero((ua[:-1] <= 0) & (ua[1:] > 0))
    return {"pd_fixed_phase_s": phase.tolist(), "pd_fixed_current_a": current.tolist(),
            "pd_fixed_voltage_v": voltage.tolist(), "pd_fixed_zero_ps": zero,
            "pd_fixed_slope_ua_per_ps": slope, "pd_fixed_reach_pos_ua": reach_pos,
            "pd_fixed_reach_neg_ua": reach_neg, "pd_fixed_rising_zeros": int(rising)}


def bracket_zero(phases_ps, currents):
    """Zero of a few fixed-phase points by interpolation across the first
    rising sign change, or None when no pair of neighbours brackets one."""
    phase = _finite_array(phases_ps, "phases")
    current = _finite_array(currents, "currents")
    if phase.size != current.size or phase.size < 2:
        raise ValueError("phases and currents must match and hold two points or more")
    order = np.argsort(phase)
    phase, current = phase[order], current[order]
    rising = np.nonzero((current[:-1] <= 0) & (current[1:] > 0))[0]
    if rising.size == 0:
        return None
    k = rising[0]
    return float(phase[k] - current[k] * (phase[k + 1] - phase[k]) / (current[k + 1] - current[k]))


def next_phase(phases_ps, currents, step_ps=8.0, limit_ps=20.0):
    """Where to place the next point of a zero search that has not bracketed
    the zero yet: beyond the zero that the two points nearest it project, by
    2 ps, and at least step_ps and at most limit_ps past the outermost point."""
    phase = _finite_array(phases_ps, "phases")
    current = _finite_array(currents, "currents")
    if phase.size != current.size or phase.size < 2:
        raise ValueError("phases and currents must match and hold two points or more")
    if np.all(current > 0) == np.all(current <= 0):
        raise ValueError("the points already bracket a zero")
    order = np.argsort(phase)
    phase, current = phase[order], current[order]
    below = bool(np.all(current > 0))     # zero below the lowest point
    pair = slice(0, 2) if below else slice(-2, None)
    slope = np.polyfit(phase[pair], current[pair], 1)[0]
    edge = phase[0] if below else phase[-1]
    reach = step_ps
    if slope > 0:
        reach = abs(current[0 if below else -1] / slope) + 2.0
    reach = float(np.clip(reach, step_ps, limit_ps))
    return edge - reach if below else edge + reach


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


DRIVER_START = 100e-12


def traffic_sources(bits, start=DRIVER_START):
    """The bench driver's data through pads, channel and the front end onto the
    detector's data pins; bit k leaves the driver at start + k*UI. The front end
    draws from the slice supply, so idd stays the detector's."""
    drive = driver.driver_text(bits, UI, start, nodes=("txp", "txn"))
    return "\n".join([
        sim.level_includes("bench/channel.sp").strip(),
        drive.text.strip(),
        channel.link_text(source=("txp", "txn"), sink=("padp", "padn")).strip(),
        "xterm padp padn vfeed 0 rx_term",
        "xctle padp padn ctp ctn vbn vfeed 0 ctle",
        "xshift ctp ctn dp dn vfeed 0 data_shift"]) + "\n"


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


def zero_crossings(times, signal, direction=0):
    """Times at which a sampled signal changes sign, by linear interpolation: the rising
    ones for direction +1, the falling ones for -1, both for 0."""
    times = _finite_array(times, "times")
    signal = _finite_array(signal, "signal")
    if times.size != signal.size or times.size < 2:
        raise ValueError("times and signal must match and hold two points or more")
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction!r}")
    positive = signal > 0
    k = np.nonzero(positive[:-1] != positive[1:])[0]
    if direction:
        k = k[positive[k + 1] == (direction > 0)]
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
         enable_until=None, step=5e-12, fd_enabled=True, data=None, probes=(), before=()):
    """The detector between its data source (the ideal source by default, or the
    text given as data) and the real summer, with ring phases from phase_buf cells.
    probes are written after the usual columns, and before holds control lines
    that run ahead of the transient."""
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
        # the bias block itself, so that vbn and vbgm move with the corner as in the slice
        "Ibias bsup ibias_in 50u",
        f"Vbias bsup 0 {corner.vdd:g}",
        "xbias ibias_in vbn vbgm bsup 0 bias",
        "Cbn vbn 0 1p",
        "Cbgm vbgm 0 1p",
        en_source,
        data_sources(corner, bits, SETTLE) if data is None else data,
        ring_sources(drive, frequency, crossing),
        f"xdet dp dn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn "
        f"vbn vbgm vdd 0 detector ratio={ratio} {extra}",
        _summer(),
        # gear, because the long PD sweep at ff_cold stops on a too-small time step with
        # trapezoidal integration
        ".options method=gear",
        f".tran {step:g} {stop:.6e}",
        ".control",
        *before,
        "run",
        " ".join(["wrdata out.txt v(pdp)-v(pdn) v(fdp)-v(fdn) i(vdd) v(dp)-v(dn) v(c90p)-v(c90n)",
                  "i(vsumctrl)", *probes]),
        f"meas tran idd avg i(vdd) from={SETTLE:.4e} to={stop:.6e}",
        "echo \"idd_ma = $&idd\"",
        "rusage time",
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


# Where a run stops on a time step it runs again, first at its own step limit with a charge
# tolerance ten times under ngspice's 1e-14 C, then at 2 and 1 ps with the default. At tt the
# fixed-phase point at +36 ps stopped on the bias pin at 4.17 ns at 5 ps, and ran through at
# 5 ps with the tighter tolerance in 24 CPU seconds where the 2 ps rerun takes about 50
# (deck of the clean-clone run on e66c8e0, outside CI).
RETRIES = ((None, "chgtol=1e-15"), (2e-12, ""), (1e-12, ""))
# Runs come from several threads, so a semaphore keeps two ngspice processes at most.
SLOTS = sim.slots(2)
RUN_SECONDS = {}        # CPU seconds of each run with its retries, by corner and tag, none where kept


def _run(tag, corner, text):
    folder = sim.run_dir(f"{AREA}/{corner.name}/{tag}")
    spent_before = sim.RUN_CPU.get(str(folder), 0.0)
    retries = iter(RETRIES)
    first = text
    while True:
        try:
            with SLOTS:
                log = sim.run(folder, corner, text, title="* detector bench", cells=_cells())
            break
        except sim.SimError:
            # The bias pin can stop the transient on a time step with the slice's summer and
            # phase buffers in the deck, so the run is repeated (RETRIES).
            log = (folder / "ngspice.log").read_text() if (folder / "ngspice.log").exists() else ""
            retry = next(retries, None)
            if retry is None or "timestep too small" not in log.lower():
                raise
            text = retry_deck(first, *retry)
            limit = re.search(r"(?m)^\.tran (\S+)", text).group(1)
            print(f"{tag}: time step too small, rerun at {float(limit) * 1e12:g} ps"
                  f"{' with ' + retry[1] if retry[1] else ''}", file=sys.stderr)
    times, columns = sim.read_table(folder / "out.txt")
    current = -sim.figures(log, ["idd_ma"])["idd_ma"] * 1e3
    RUN_SECONDS[f"{corner.name}/{tag}"] = sim.run_cpu(folder) - spent_before
    return times, columns, current


def retry_deck(text, step, options):
    """The deck with its .tran step (the step limit, as no limit is given) replaced where
    step is not None, and options added to its .options line."""
    if step is not None:
        text, count = re.subn(r"(?m)^\.tran \S+", f".tran {step:g}", text)
        if count != 1:
            raise ValueError("the deck holds no single .tran line")
    if options:
        text, count = re.subn(r"(?m)^(\.options .*)$", lambda m: f"{m.group(1)} {options}", text)
        if count != 1:
            raise ValueError("the deck holds no single .options line")
    return text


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


def _sweep_count(step_ps, span_ps):
    return int(round(2 * span_ps / step_ps)) + SWEEP_LEAD + 8


def _sweep_run(corner, drive, feed, ratio, step_ps=SWEEP_STEP_PS, span_ps=SWEEP_PS):
    """One transient with alternating data whose slow frequency offset walks the
    delay at the pins down through SWEEP_CENTRE_PS +/- span_ps at step_ps a UI. Returns
    the PD output (mV) and summer current (uA) averaged over the UI after each edge
    against the delay at the pins (ps), and the detector current."""
    bits = [k % 2 for k in range(_sweep_count(step_ps, span_ps))]
    frequency = RING_HZ * (1 + step_ps * 1e-12 / UI)
    first_edge = SETTLE + UI
    # the first edge of the sweep window sees the latest ring at the pins
    latest = first_edge + (SWEEP_CENTRE_PS + span_ps + SWEEP_LEAD * step_ps) * 1e-12
    stop = SETTLE + len(bits) * UI
    # fd_en low, as in lock, so the summer current is the PD's alone
    text = deck(corner, bits, frequency, latest - _lag(feed), stop, drive, ratio=ratio,
                fd_enabled=False)
    times, columns, current = _run(f"pd_ratio{ratio:g}", corner, text)
    edges = edge_times(bits, SETTLE)
    edges = edges[edges + UI + 20e-12 < stop]
    delays = pin_delays(times, columns[:, 3], columns[:, 4], edges) * 1e12
    keep = np.abs(delays - SWEEP_CENTRE_PS) <= span_ps
    delay, level = per_edge_averages(times, columns[:, 0] * 1e3, edges[keep], delays[keep])
    # summer output into vctrl, positive when it sources current
    _, summer = per_edge_averages(times, columns[:, 5] * 1e6, edges[keep], delays[keep])
    return delay, level, current, summer


def pd_linear(corner_name=None, drive=None, feed=None, patterns=True, fixed=True):
    """PD characteristic at the design ratio from the ideal source: linear region
    (ps), lock delay at the pins (ps), slope (mV/ps) and saturated output (mV), the
    summer current's slope about its zero, and the sweep itself as lists
    (sweep_arrays). The fixed-phase curve in traffic (pd_fixed) runs alongside unless
    fixed is false."""
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    if feed is None:
        feed = _feed_run(corner, drive)
    if fixed:
        with sim.pool(2) as pool:
            sweep = pool.submit(_sweep_run, corner, drive, feed, DESIGN_RATIO)
            curve = pool.submit(pd_fixed, corner, drive, feed, patterns)
            delay, level, current, summer = sweep.result()
            result = curve.result()
    else:
        delay, level, current, summer = _sweep_run(corner, drive, feed, DESIGN_RATIO)
        result = {}
    fit = linear_region(delay, level)
    result.update(feed_delay_ps=feed["clock"] * 1e12, data_pin_delay_ps=feed["data"] * 1e12,
                  pd_linear_ps=fit["region"], pd_linear_left_ps=fit["left"],
                  pd_linear_right_ps=fit["right"], pd_lock_delay_pins_ps=fit["zero"],
                  pd_slope_mv_per_ps=fit["slope"], pd_saturated_mv=fit["saturated"],
                  detector_idd_ma=current)
    # the summer current's slope with alternating data from the ideal source
    loop_fit = linear_region(delay, summer)
    result.update(pd_current_slope_ua_per_ps=loop_fit["slope"],
                  pd_current_saturated_ua=loop_fit["saturated"],
                  pd_current_lock_delay_ps=loop_fit["zero"])
    result.update(sweep_arrays(delay, level, summer))
    np.savetxt(sim.run_dir(f"{AREA}/{corner.name}") / "pd_characteristic.txt",
               np.column_stack([delay, level, summer]), header="delay_ps pd_mv summer_ua")
    return result


def ratio_regions(corner_name=None, drive=None, ratios=RATIOS):
    """PD linear region per regeneration ratio from the ideal source, as the fit of
    linear_region, or the error text where a sweep cannot be fitted. The other
    ratios only need the region, so they take a coarser and narrower sweep."""
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    feed = _feed_run(corner, drive)
    jobs = [(r, SWEEP_STEP_PS, SWEEP_PS) if r == DESIGN_RATIO
            else (r, RATIO_STEP_PS, RATIO_SWEEP_PS) for r in ratios]
    with sim.pool(2) as pool:
        runs = list(pool.map(lambda job: _sweep_run(corner, drive, feed, *job), jobs))
    regions = {}
    for ratio, (delay, level, _current, _summer) in zip(ratios, runs):
        try:
            regions[ratio] = linear_region(delay, level)
        except ValueError as error:
            regions[ratio] = str(error)
    return regions


# FIXED-PHASE CURVE IN TRAFFIC

FIXED_LEAD = 16         # bits at the pins ahead of the averaged window
FIXED_TAIL = 12         # bits after it, more than the delay from the driver to the pins
PATTERN_BITS = {"prbs7": 127, "alternating": 64, "prbs31": 254}
PRBS31_SEED = 0x5EED1
# Wanted phases at the pins (ps): the coarse grid spans the curve out to where it
# saturates at every corner, and each round of fine points sits about the zero that the
# points before it give. The loop's gain is read within 2 ps of the zero, so the rounds
# place three points or more there.
COARSE_PS = (-42.0, -29.0, -18.0, -8.0, 2.0, 14.0, 36.0)
FINE_PS = ((-1.0, 1.0), (-0.6, 0.6))
PATTERN_START_PS = 3.0  # the first two points of a pattern, either side of the PRBS7 zero
PATTERN_POINTS = 4


def pattern_bits(pattern, count):
    if pattern == "prbs7":
        return prbs7(count)
    if pattern == "alternating":
        return [k % 2 for k in range(count)]
    if pattern == "prbs31":
        return driver.prbs31(count, PRBS31_SEED)
    raise ValueError(f"no pattern {pattern}")


def _traffic_delay(corner, drive):
    """Delay (s) of the data from the bench driver to the detector pins, folded
    into one UI, with alternating data."""
    bits = [k % 2 for k in range(FIXED_LEAD + FEED_BITS)]
    stop = DRIVER_START + len(bits) * UI
    text = deck(corner, bits, RING_HZ, SETTLE, stop, drive, fd_enabled=False,
                data=traffic_sources(bits))
    times, columns, _ = _run("traffic_feed", corner, text)
    return feed_delay(times, columns[:, 3], RING_HZ, DRIVER_START,
                      DRIVER_START + FIXED_LEAD * UI)


def _fixed_run(tag, corner, drive, lags, pattern, target_ps):
    """One transient with the ring at exactly RING_HZ and the data at exactly 8 GBd,
    the c90 crossings target_ps after the data edges at the pins; returns
    fixed_point over one whole pattern window."""
    clock_lag, data_lag = lags
    count = PATTERN_BITS[pattern]
    bits = pattern_bits(pattern, FIXED_LEAD + count + FIXED_TAIL)
    start = DRIVER_START + FIXED_LEAD * UI + data_lag      # a bit boundary at the pins
    stop = start + count * UI
    # fd_en low, as in lock, so the summer current is the PD's alone
    text = deck(corner, bits, RING_HZ, start + target_ps * 1e-12 - clock_lag, stop + 20e-12,
                drive, fd_enabled=False, data=traffic_sources(bits))
    times, columns, _ = _run(tag, corner, text)
    return fixed_point(times, columns[:, 3], columns[:, 4], columns[:, 0], columns[:, 5],
                       start, stop)


def _zero_search(run, pattern, centre_ps, offset_ps):
    """Zero (ps) of one pattern's curve from PATTERN_POINTS points at most, with the
    points' phases (ps), summer currents (A) and PD outputs (V): two points either
    side of centre_ps, then points placed by next_phase. offset_ps is the measured
    phase less the wanted one, expected from the last point."""
    phases, currents, outputs = [], [], []
    for k in range(PATTERN_POINTS):
        if k < 2:
            want = centre_ps + (-1 if k == 0 else 1) * PATTERN_START_PS
        else:
            want = next_phase(phases, currents)
        phase, output, current = run(f"fixed_{pattern}_{k}", pattern, want - offset_ps)
        offset_ps = phase * 1e12 - (want - offset_ps)
        phases.append(phase * 1e12)
        currents.append(current)
        outputs.append(output)
        zero = bracket_zero(phases, currents) if k else None
        if zero is not None:
            return zero, phases, currents, outputs
    raise sim.SimError(f"{pattern}: no zero bracketed by {PATTERN_POINTS} fixed-phase points "
                       f"at {', '.join(f'{p:.1f}' for p in phases)} ps")


def pd_fixed(corner, drive, feed, patterns=True):
    """The PD curve in traffic from fixed-phase points: the lane's own data (bench
    driver, pads, channel and front end) at the detector pins, the summer current
    and PD output averaged over one whole PRBS7 period a point (fixed_curve keys).
    With patterns, the zero with alternating data and a PRBS31 stretch too, and the
    spread of the three zeros (ps). The CPU seconds of these runs go to pd_fixed_cpu_s."""
    own = (f"{corner.name}/fixed_", f"{corner.name}/traffic_")
    for key in [key for key in RUN_SECONDS if key.startswith(own)]:
        del RUN_SECONDS[key]
    lags = (feed["clock"], _traffic_delay(corner, drive))

    def run(tag, pattern, target_ps):
        return _fixed_run(tag, corner, drive, lags, pattern, target_ps)

    def grid(targets, first):
        with sim.pool(2) as pool:
            return list(pool.map(lambda job: run(f"fixed_prbs7_{job[0]}", "prbs7", job[1]),
                                 enumerate(targets, first)))

    points, targets = grid(COARSE_PS, 0), list(COARSE_PS)
    for steps in FINE_PS:
        measured = np.array([point[0] for point in points]) * 1e12
        offset = float(np.mean(measured - np.array(targets)))
        order = np.argsort(measured)
        zero = zero_crossing(measured[order], np.array([point[2] for point in points])[order])
        wanted = [zero + step - offset for step in steps]
        points, targets = points + grid(wanted, len(points)), targets + wanted
    phase, voltage, current = (np.array(column) for column in zip(*points))
    result = fixed_curve(phase, current, voltage)
    result["traffic_pin_delay_ps"] = lags[1] * 1e12
    table = [np.column_stack([phase * 1e12, current * 1e6, voltage * 1e3])]
    names = ["prbs7"] * len(points)
    if patterns:
        zero = result["pd_fixed_zero_ps"]
        with sim.pool(2) as pool:
            searches = {pattern: pool.submit(_zero_search, run, pattern, zero, offset)
                        for pattern in ("alternating", "prbs31")}
            zeros = {"prbs7": zero}
            for pattern, search in searches.items():
                zeros[pattern], phases, currents, outputs = search.result()
                result[f"pd_fixed_zero_{pattern}_ps"] = zeros[pattern]
                table.append(np.column_stack([phases, np.array(currents) * 1e6,
                                              np.array(outputs) * 1e3]))
                names += [pattern] * len(phases)
        result["pd_zero_pattern_spread_ps"] = max(zeros.values()) - min(zeros.values())
    folder = sim.run_dir(f"{AREA}/{corner.name}")
    with open(folder / "pd_fixed.txt", "w") as handle:
        handle.write("pattern phase_ps summer_ua pd_mv\n")
        for name, row in zip(names, np.vstack(table)):
            handle.write(f"{name} {row[0]:.3f} {row[1]:.3f} {row[2]:.2f}\n")
    result["pd_fixed_cpu_s"] = sum(seconds for key, seconds in RUN_SECONDS.items()
                                   if key.startswith(own))
    return result


# The PRBS7 zero lay at -0.8 to +2.7 ps at the locked corners in the clean-clone run on
# 9634f4c; the search's first two points sit PATTERN_START_PS either side of this guess.
ZERO_GUESS_PS = 1.0


def pd_zero(corner_name=None, drive=None, centre_ps=ZERO_GUESS_PS):
    """The PD's zero in PRBS7 traffic alone (ps), from the fewest fixed-phase points that
    bracket it (_zero_search, four at most), with the feed delays: what a lane needs to
    start at lock where no row reads the model. Each point is a fixed-phase run over a
    whole PRBS7 period, as in pd_fixed."""
    before = _cpu_seconds()
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    feed = _feed_run(corner, drive)
    lags = (feed["clock"], _traffic_delay(corner, drive))

    def run(tag, pattern, target_ps):
        return _fixed_run(tag, corner, drive, lags, pattern, target_ps)

    zero, phases, currents, _ = _zero_search(run, "prbs7", centre_ps, 0.0)
    return {"feed_delay_ps": feed["clock"] * 1e12, "data_pin_delay_ps": feed["data"] * 1e12,
            "traffic_pin_delay_ps": lags[1] * 1e12, "pd_fixed_zero_ps": zero,
            "pd_zero_points_ps": [float(p) for p in phases],
            "pd_zero_points_ua": [float(c) * 1e6 for c in currents],
            "detector_cpu_s": _cpu_seconds() - before}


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
           f"pd_dc_{name}_mv": window_average(times, columns[:, 0] * 1e3, start, start + span),
           f"fd_summer_{name}_ua": window_average(times, columns[:, 5] * 1e6, start,
                                                  start + span)}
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
    with sim.pool(2) as pool:
        for part in pool.map(work, jobs):
            result.update(part)
    return result


def fd_offsets(steps):
    """The FD runs (name, offset) at +/- each step (%) of steps, which must be 3, 6 or
    both."""
    steps = tuple(steps)
    if not steps or len(set(steps)) != len(steps) or not set(steps) <= {3, 6}:
        raise ValueError(f"FD steps must be 3, 6 or both, not {steps!r}")
    return {name: offset for name, offset in FD_OFFSETS.items() if int(name[1:]) in steps}


def _fd_runs(corner, drive, pool, steps=(3, 6)):
    """The FD runs at +/- each step (%) on pool, their figures merged."""
    result = {}
    for part in pool.map(lambda job: _fd_run(corner, drive, *job), fd_offsets(steps).items()):
        result.update(part)
    return result


def pulls_to_rate(fast_ua, slow_ua, kvco_hz_per_v):
    """1 when the summer's mean current moves vctrl so that the ring slows with the ring
    fast and speeds up with it slow, else 0. A current into vctrl raises it."""
    values = [float(v) for v in (fast_ua, slow_ua, kvco_hz_per_v)]
    if not all(math.isfinite(v) for v in values) or values[2] == 0:
        raise ValueError(f"FD pull figures {values} are not usable")
    fast, slow, kvco = values
    return int(fast * kvco < 0 < slow * kvco)


def fd_pull(corner_name=None, drive=None, kvco_hz_per_v=None):
    """Summer current (uA) averaged over two beats with the ring 3% and 6% fast and
    slow, FD enabled, and whether it pulls the ring towards the data rate."""
    corner = sim.current_corner(corner_name)
    drive = check_drive(drive)
    with sim.pool(2) as pool:
        result = _fd_runs(corner, drive, pool)
    for step in (3, 6):
        result[f"fd_pull_{step}pct"] = pulls_to_rate(
            result[f"fd_summer_p{step}_ua"], result[f"fd_summer_m{step}_ua"], kvco_hz_per_v)
    return result


# PHASE SUM

SUM_OUTPUTS = ("pc90p", "pc90n")      # the PD latches' phase input
# ring phases by their lag after c90 (degrees)
SUM_PHASES = {"c0": -90.0, "c45": -45.0, "c90": 0.0, "c135": 45.0}
SUM_TAILS = {"det_buf": ("Ntail",), "phase_sum": ("Ntp", "Ntn")}
SUM_BITS = 16


def crossing_lags(times, reference, signal, start, rising=True):
    """For each crossing of the reference in the given direction after start, the
    delay to the signal's next crossing in the same direction. A signal that crosses
    more or less often than the reference fails, as does a reference with fewer
    than three crossings."""
    times = _finite_array(times, "times")
    reference = _finite_array(reference, "reference")
    signal = _finite_array(signal, "signal")
    if not times.size == reference.size == signal.size:
        raise ValueError("times, reference and signal must match")

    def edges(values):
        crossings = zero_crossings(times, values, 1 if rising else -1)
        return crossings[crossings >= start]

    marks, found = edges(reference), edges(signal)
    if marks.size < 3:
        raise ValueError("fewer than three reference crossings after the start")
    period = float(np.median(np.diff(marks)))
    lags = []
    for mark in marks[:-1]:
        inside = found[(found > mark) & (found <= mark + period)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} signal crossings in the period after "
                             f"{mark:.4e} s")
        lags.append(inside[0] - mark)
    return np.asarray(lags), period


def ideal_sum_lag(weights, frequency):
    """Zero crossing (s) of the sum of w*sin(wt - angle) over weights, given as
    {angle in degrees: w}, after that of sin(wt), within half a period either side.
    For two phases 45 degrees apart this is atan2(w135*sin(pi/4), w90 + w135*cos(pi/4))
    over 2*pi*f."""
    try:
        pairs = [(float(angle), float(weight)) for angle, weight in dict(weights).items()]
        frequency = float(frequency)
    except (TypeError, ValueError) as error:
        raise ValueError(f"weights must map angles to numbers: {error}") from error
    values = [v for pair in pairs for v in pair] + [frequency]
    if len(pairs) < 2 or not all(math.isfinite(v) for v in values) or frequency <= 0:
        raise ValueError(f"two finite weights or more and a positive frequency needed: {values}")
    sine = sum(w * math.sin(math.radians(angle)) for angle, w in pairs)
    cosine = sum(w * math.cos(math.radians(angle)) for angle, w in pairs)
    if math.hypot(sine, cosine) < 1e-6 * sum(abs(w) for _angle, w in pairs):
        raise ValueError("the weights cancel")
    return math.atan2(sine, cosine) / (2 * math.pi * frequency)


def phase_sum_error(summed, twin, weights, start):
    """Error (s) of the summed phase's zero crossings against those of the same
    weighted sum of sines (ideal_sum_lag). summed and twin are (times, c90, output)
    of the run with the ring phases and of the run with c90 on every stage; the
    twin's lags are the stages' own delay. Returns the rising and falling errors,
    the larger magnitude, the stage delays, the ideal lag and the frequency taken
    from the c90 crossings."""
    if len(summed) != 3 or len(twin) != 3:
        raise ValueError("summed and twin need times, c90 and output")
    result = {}
    for rising, edge in ((True, "rise"), (False, "fall")):
        lags, period = crossing_lags(*summed, start, rising)
        delays, twin_period = crossing_lags(*twin, start, rising)
        if abs(twin_period - period) > 0.01 * period:
            raise ValueError("the two runs do not share the ring frequency")
        if np.ptp(delays) > 0.1 * period or np.ptp(lags) > 0.1 * period:
            raise ValueError("the lags wander by more than a tenth of the period")
        ideal = ideal_sum_lag(weights, 1.0 / period)
        delay = float(np.mean(delays))
        if not 0 < delay < period / 2:
            raise ValueError(f"stage delay {delay * 1e12:.1f} ps outside half a period")
        error = float(np.mean(lags)) - delay - ideal
        error = (error + period / 2) % period - period / 2
        result[f"phase_sum_delay_{edge}_ps"] = delay * 1e12
        result[f"phase_sum_lag_{edge}_ps"] = float(np.mean(lags)) * 1e12
        result[f"phase_sum_error_{edge}_ps"] = error * 1e12
    result["phase_sum_ideal_ps"] = ideal * 1e12
    result["phase_sum_freq_ghz"] = 1e-9 / period
    result["phase_sum_error_ps"] = max(abs(result["phase_sum_error_rise_ps"]),
                                       abs(result["phase_sum_error_fall_ps"]))
    return result


def sum_stages(text):
    """The stages that drive the PD latches' phase input, as a list of (instance,
    cell, phase, sign), sign -1 for a stage whose inputs are swapped. Every stage
    must take a ring phase, and two phases or more must be summed."""
    found = re.search(r"(?ims)^\.subckt\s+detector\b[^\n]*\n(.*?)^\.ends", text)
    if found is None:
        raise ValueError("no detector subcircuit")
    stages = []
    for line in found.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) < 5 or tuple(nets[2:4]) != SUM_OUTPUTS:
            continue
        pins = tuple(nets[:2])
        match = [(phase, sign) for phase in SUM_PHASES for sign, pair in
                 ((+1, (f"{phase}p", f"{phase}n")), (-1, (f"{phase}n", f"{phase}p")))
                 if pins == pair]
        if not match or nets[-1] not in SUM_TAILS:
            raise ValueError(f"{words[0]} drives the phase input from {pins} as {nets[-1]}")
        stages.append((words[0].lower(), nets[-1], *match[0]))
    if len({phase for _name, _cell, phase, _sign in stages}) < 2:
        raise ValueError("fewer than two ring phases reach the phase input")
    return stages


def twin_netlist(text):
    """The detector netlist with c90 on the inputs of every summing stage, in the
    stage's own polarity."""
    stages = {name: (phase, sign) for name, _cell, phase, sign in sum_stages(text)}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in stages:
            phase, sign = stages[words[0].lower()]
            pair = f"{phase}p {phase}n" if sign > 0 else f"{phase}n {phase}p"
            twin = "c90p c90n" if sign > 0 else "c90n c90p"
            line = re.sub(rf"\b{pair}\b", twin, line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def _sum_run(corner, drive, stages, twin):
    """One run of phase_sum: (times, c90, summed output) and the other ring phases at
    the pins, with the tail current of every stage (A) at the operating point."""
    tails = [(name, f"@n.xdet.{name}.{tail.lower()}[ids]")
             for name, cell, _phase, _sign in stages for tail in SUM_TAILS[cell]]
    before = ["op"]
    for k, (_name, probe) in enumerate(tails):
        before += [f"let tail{k} = {probe}", f'echo "tail{k} = $&tail{k}"']
    # The data stays low, so that no clock edge of the PD latches kicks back onto the sum
    # at a phase that differs between the two runs.
    bits = [0] * SUM_BITS
    stop = SETTLE + SUM_BITS * UI
    phases = [phase for phase in SUM_PHASES if phase != "c90"]
    text = deck(corner, bits, RING_HZ, SETTLE, stop, drive, fd_enabled=False,
                probes=[f"v(xdet.{SUM_OUTPUTS[0]})-v(xdet.{SUM_OUTPUTS[1]})"]
                + [f"v({phase}p)-v({phase}n)" for phase in phases], before=before)
    tag = "phase_twin" if twin else "phase_sum"
    folder = sim.run_dir(f"{AREA}/{corner.name}/{tag}")
    if twin:
        source = SPICE_DIR / "detector.sp"
        include = f".include {source}"
        if include not in text:
            raise sim.SimError("the deck does not include the detector")
        (folder / "detector_twin.sp").write_text(twin_netlist(source.read_text()))
        text = text.replace(include, f".include {folder / 'detector_twin.sp'}")
    times, columns, _current = _run(tag, corner, text)
    log = (folder / "ngspice.log").read_text()
    values = sim.figures(log, [f"tail{k}" for k in range(len(tails))])
    currents = {}
    for k, (name, _probe) in enumerate(tails):
        currents[name] = currents.get(name, 0.0) + abs(values[f"tail{k}"])
    others = {phase: columns[:, 7 + k] for k, phase in enumerate(phases)}
    return (times, columns[:, 4], columns[:, 6]), currents, others


def phase_sum(corner_name=None, drive=None):
    """phase_sum_error with the ring's phases from the stage drive. Each stage's weight
    is its tail current at the operating point, negative for swapped inputs, and the
    weights of one phase add up."""
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    stages = sum_stages((SPICE_DIR / "detector.sp").read_text())
    with sim.pool(2) as pool:
        runs = list(pool.map(lambda twin: _sum_run(corner, drive, stages, twin), (False, True)))
    (summed, currents, others), (twin, _currents, _others) = runs
    weights = {}
    for name, _cell, phase, sign in stages:
        weights[phase] = weights.get(phase, 0.0) + sign * currents[name]
    result = phase_sum_error(summed, twin, {SUM_PHASES[phase]: weight
                                            for phase, weight in weights.items()}, SETTLE)
    result.update({f"phase_sum_weight_{phase}_ua": weight * 1e6
                   for phase, weight in weights.items()})
    # the ring phases at the pins after c90, against the 45 degree steps the figure assumes
    for phase, signal in others.items():
        lags = [crossing_lags(summed[0], summed[1], signal, SETTLE, rising)[0].mean()
                for rising in (True, False)]
        period = 1e3 / result["phase_sum_freq_ghz"]
        lag = (float(np.mean(lags)) * 1e12 + period / 2) % period - period / 2
        result[f"phase_sum_{phase}_lag_ps"] = lag
    result["phase_sum_cpu_s"] = sum(RUN_SECONDS.get(f"{corner.name}/{tag}", 0.0)
                                    for tag in ("phase_sum", "phase_twin"))
    return result


# STACK HEADROOM

STACKED = {
    "det_latch": ("Ntail", "Nckp", "Nckn", "Nckm", "Nsp", "Nsn", "Nrp", "Nrn"),
    "pd_latch": ("Ntail", "Nckp", "Nckn", "Nckm", "Nsp", "Nsn", "Nrp", "Nrn"),
    "det_mux": ("Ntail", "Nsa", "Nsb", "Nap", "Nan", "Nbp", "Nbn"),
    "det_buf": ("Ntail", "Nip", "Nin"),
    "phase_sum": ("Ntp", "Ntn", "Nip", "Nin"),
    "pol_mult": ("Ntail", "Npp", "Npn", "Nxp", "Nxn", "Nwp", "Nwn"),
    "fd_mux": ("Ntail", "Nqp", "Nqn", "Ndis", "Nfp", "Nfn", "Nzp", "Nzn"),
}

# instance, cell, ports, parameters, held outputs (high side first)
# Every latch pair and mux takes its clock or select from its own data buffer, so the
# states take pdbuf's outputs (pby1 high). The PD latches take the summed phase from the
# phase_sum stages on their shared outputs, all steering one way, which gives the lowest
# output level. The quadrature buffers take the polarity product from qmult in turn, as in
# the detector.
STATES = [
    ("pdbuf", "det_buf", "dh dl pby1 pby2 vbn vdd 0", "drop=100 rload=1800 pair_fingers=24",
     None),
    ("c0sum", "phase_sum", "uh ul c9y1 c9y2 vbn vdd 0", "weight=2", None),
    ("c45sum", "phase_sum", "uh ul c9y1 c9y2 vbn vdd 0", "weight=10", None),
    ("c90sum", "phase_sum", "uh ul c9y1 c9y2 vbn vdd 0", "weight=12", None),
    ("c135sum", "phase_sum", "uh ul c9y1 c9y2 vbn vdd 0", "weight=7", None),
    ("pdtrack", "pd_latch", "c9y1 c9y2 pby1 pby2 pdtq1 pdtq2 vbn vdd 0",
     "ratio=0.3 rdeg=3000", None),
    ("pdhold", "pd_latch", "c9y1 c9y2 pby2 pby1 pdhq1 pdhq2 vbn vdd 0",
     "ratio=0.3 rdeg=3000", ("pdhq1", "pdhq2")),
    ("pdzero", "pd_latch", "uc uc pby1 pby2 pdzq1 pdzq2 vbn vdd 0",
     "ratio=0.3 rdeg=3000", None),
    ("track", "det_latch", "uh ul pby1 pby2 trq1 trq2 vbn vdd 0", "ratio=1.5", None),
    ("hold", "det_latch", "uh ul pby2 pby1 hoq1 hoq2 vbn vdd 0", "ratio=1.5", ("hoq1", "hoq2")),
    ("mux", "det_mux", "uh ul ul uh pby1 pby2 mxy1 mxy2 vbn vdd 0", "", None),
    ("lowmux", "det_mux", "uh ul ul uh pby1 pby2 lmy1 lmy2 vbn vdd 0", "drop=540 rload=770",
     None),
    ("qqbuf", "det_buf", "qmy1 qmy2 qby1 qby2 vbn vdd 0", "drop=300 rload=1540 pair_fingers=12",
     None),
    ("qdbuf", "det_buf", "qby1 qby2 qdy1 qdy2 vbn vdd 0", "drop=300 rload=1540 pair_fingers=16",
     None),
    ("mult", "pol_mult", "uh ul lh ll muy1 muy2 vbn vdd 0", "", None),
    ("qmult", "pol_mult", "uh ul lh ll qmy1 qmy2 vbn vdd 0", "drop=350 rload=1000", None),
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


TAIL_DEVICES = ("Ntail", "Ntp", "Ntn")     # Ntp and Ntn: one tail a side of a degenerated pair


def worst_device(rows, label):
    """Vds and current of the device that sets the margin, its share of the
    tail current and the margin of the tail under it (V, A). A pair device of
    a degenerated pair (Nip, Nin) sits on the tail of its own side (Ntp, Ntn)."""
    table = {row[0]: row for row in rows}
    instance, device = label.split(".", 1)
    candidates = [f"{instance}.Ntail", f"{instance}.Nt{device[-1]}"]
    tail_label = next((name for name in candidates if name in table), None)
    if label not in table or tail_label is None:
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
    tails = {}
    for k, (label, *_rest) in enumerate(probes):
        instance, device = label.split(".", 1)
        if device in TAIL_DEVICES:
            tails[instance] = tails.get(instance, 0.0) + abs(values[f"hi{k}"])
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


def model_bench(corner_name=None, drive=None, fd_steps=(3, 6)):
    """What the model's fit takes from the detector: the feed delays, the fixed-phase
    curve in traffic without its pattern zeros and the FD runs at +/- each of fd_steps
    (%), with the CPU seconds it took. The ideal-source sweep and the lock run serve rows
    of the blocks bench alone, so the lane's fit leaves them out."""
    before = _cpu_seconds()
    corner = sim.current_corner(corner_name)
    drive = check_drive(stage_drive(corner_name) if drive is None else drive)
    fd_offsets(fd_steps)
    feed = _feed_run(corner, drive)
    result = {"feed_delay_ps": feed["clock"] * 1e12, "data_pin_delay_ps": feed["data"] * 1e12}
    with sim.pool(3) as pool:
        curve = pool.submit(pd_fixed, corner, drive, feed, False)
        result.update(_fd_runs(corner, drive, pool, fd_steps))
        result.update(curve.result())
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
    result.update(phase_sum(corner_name, drive))
    result.update(stack_headroom(corner_name))
    result["detector_cpu_s"] = _cpu_seconds() - before
    return result


if __name__ == "__main__":
    for key, value in bench(sys.argv[1] if len(sys.argv) > 1 else None).items():
        if isinstance(value, (int, float)):
            print(f"{key} = {value:.4g}")
