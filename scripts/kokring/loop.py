"""Benches of the summer, the phase-offset DAC and the loop filter."""

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import mismatch, sim

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
VCTRL_POINTS = (0.20, 0.35, 0.50)
CML_SWING = 0.30                     # single-ended I*R of the detector outputs
DAC_CODES = 31
CELLS = ["summer", "offset_dac", "loop_filter"]
RING_HZ = 4e9
KVCO_DEFAULT = 2.4e9                 # Hz/V, where no ring table was run
SIGMA_ONE_FIN = 15e-3                # threshold sigma of a one-fin device
DELVT_STEP = 5e-3                    # threshold shift for the offset sensitivities
LOOP_DRAWS = 32                      # seeded dies of the summer, FD mux and DAC
LOOP_MIN_DRAWS = 30
MISMATCH_CELLS = ("summer", "fd_mux", "offset_dac")
GAIN_STEP_MV = 1.0

BIAS = """Ibias 0 vbn {40u/res_scale}
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4
"""


# MEASUREMENTS

def _series(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, values


def crossing_time(time, values, level, after=None, rising=True):
    """First time after `after` at which values cross level in the given direction."""
    time, values = _series(time, values)
    start = time[0] if after is None else after
    above = values > level
    if rising:
        hits = np.where(~above[:-1] & above[1:] & (time[1:] > start))[0]
    else:
        hits = np.where(above[:-1] & ~above[1:] & (time[1:] > start))[0]
    if hits.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = hits[0]
    frac = (level - values[k]) / (values[k + 1] - values[k])
    return float(max(time[k] + frac * (time[k + 1] - time[k]), start))


def response_time(time, current, edge, stop=None, fraction=0.9, min_step=1e-7):
    """Time from an input edge until the output has made `fraction` of its step.

    The step runs from the value at the edge to the value at `stop` (the end by
    default), so the caller cuts the record before the next input edge.
    """
    time, current = _series(time, current)
    stop = time[-1] if stop is None else stop
    if not time[0] <= edge < stop <= time[-1]:
        raise ValueError("edge and stop must lie inside the record, edge first")
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    start_value = float(np.interp(edge, time, current))
    end_value = float(np.interp(stop, time, current))
    step = end_value - start_value
    if abs(step) < min_step:
        raise ValueError(f"no step in the output ({step:g})")
    level = start_value + fraction * step
    window = time <= stop
    return crossing_time(time[window], current[window], level, edge, step > 0) - edge


def settling_time(time, values, target, tolerance, start):
    """Time from start after which values stay within tolerance of target."""
    time, values = _series(time, values)
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the record")
    outside = np.abs(values - target) > tolerance
    if outside[-1]:
        raise ValueError("the record ends outside the band")
    later = np.where(outside & (time >= start))[0]
    if later.size == 0:
        return 0.0
    k = later[-1]
    return float(time[k + 1] - start)


def mean_delay(time, values, edge, before, stop):
    """Delay (s) of a step response from an input edge, as the area between
    the final value and the normalised response.

    The step runs from the value at `before` (ahead of the edge, with the output
    still settled) to the value at `stop`. For a first-order lag this is its
    time constant, and a pure delay adds to it, so it is the single lag that
    keeps the low-frequency phase of the response.
    """
    time, values = _series(time, values)
    if not time[0] <= before < edge < stop <= time[-1]:
        raise ValueError("before, edge and stop must lie inside the record in that order")
    start_value = float(np.interp(before, time, values))
    end_value = float(np.interp(stop, time, values))
    step = end_value - start_value
    if abs(step) < 1e-12 or abs(step) < 1e-3 * float(np.max(np.abs(values))):
        raise ValueError(f"no step in the output ({step:g})")
    inside = (time > before) & (time < stop)
    grid = np.concatenate(([before], time[inside], [stop]))
    remaining = 1.0 - (np.interp(grid, time, values) - start_value) / step
    area = float(np.sum(0.5 * (remaining[1:] + remaining[:-1]) * np.diff(grid)))
    return area - (edge - before)


def dac_linearity(codes, currents):
    """Transfer figures of a signed DAC sweep.

    codes are signed integers covering every value from -full to +full (code 0
    may appear twice, once for each sign, and is then averaged). Returns the
    endpoint LSB, both full-scale currents, the worst INL and DNL in LSB and
    whether the transfer rises at every step.
    """
    codes = np.asarray(codes)
    currents = np.asarray(currents, dtype=float)
    if codes.ndim != 1 or codes.shape != currents.shape or codes.size < 3:
        raise ValueError("codes and currents must be 1-D arrays of equal length >= 3")
    if not np.all(np.isfinite(currents)):
        raise ValueError("non-finite current")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be integers")
    levels = np.arange(codes.min(), codes.max() + 1)
    if levels.size < 3 or set(levels) != set(codes.tolist()):
        raise ValueError("codes must cover a contiguous range")
    mean = np.array([currents[codes == level].mean() for level in levels])
    lsb = (mean[-1] - mean[0]) / (levels[-1] - levels[0])
    if lsb == 0:
        raise ValueError("flat transfer")
    ideal = mean[0] + lsb * (levels - levels[0])
    inl = (mean - ideal) / lsb
    dnl = np.diff(mean) / lsb - 1.0
    return {"lsb": float(lsb),
            "full_scale_pos": float(mean[-1]),
            "full_scale_neg": float(mean[0]),
            "inl_lsb": float(np.max(np.abs(inl))),
            "dnl_lsb": float(np.max(np.abs(dnl))),
            "monotonic": bool(np.all(np.diff(mean) * np.sign(lsb) > 0))}


def headroom(devices):
    """Smallest |Vds| - |Vdsat| over devices, given as name -> (vds, vdsat).

    Returns the margin in volts and the name of the device that sets it.
    """
    if not devices:
        raise ValueError("no devices")
    worst_name, worst = None, math.inf
    for name, pair in devices.items():
        vds, vdsat = (float(value) for value in pair)
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise ValueError(f"non-finite operating point for {name}")
        margin = abs(vds) - abs(vdsat)
        if margin < worst:
            worst_name, worst = name, margin
    return worst, worst_name


def summer_split(currents):
    """PD and FD weights of the summer from its six input states.

    currents maps (pd, fd) with pd in +1/-1 and fd in +1/0/-1 to the output
    current. Returns the PD current (half the swing with the FD at zero), the
    FD current (half the swing with the PD positive) and the offset with the FD
    at zero, which is what a balanced FD adds.
    """
    needed = [(pd, fd) for pd in (1, -1) for fd in (1, 0, -1)]
    missing = [key for key in needed if key not in currents]
    if missing:
        raise ValueError(f"missing input states {missing}")
    value = {key: float(currents[key]) for key in needed}
    if not all(math.isfinite(v) for v in value.values()):
        raise ValueError("non-finite current")
    return {"pd": (value[(1, 0)] - value[(-1, 0)]) / 2,
            "fd": (value[(1, 1)] - value[(1, -1)]) / 2,
            "zero": (value[(1, 0)] + value[(-1, 0)]) / 2}


def pd_saturation(positive, negative):
    """Saturated PD current of the summer from its outputs at the positive and
    negative saturated PD input: the smaller magnitude of the two, so that an
    offset in the summer never flatters the PD's reach."""
    positive, negative = float(positive), float(negative)
    if not (math.isfinite(positive) and math.isfinite(negative)):
        raise ValueError("non-finite current")
    if positive <= 0 or negative >= 0:
        raise ValueError(f"PD currents {positive:g} and {negative:g} do not have "
                         "the signs of a positive and a negative input")
    return min(positive, -negative)


def pd_gain(slope_mv_per_ps, summer_gain_ua_per_mv, saturated_ua, saturated_mv):
    """PD gain (uA/ps) seen by the filter: the PD slope times the summer gain,
    capped at the saturated current spread over the PD's linear region
    (saturated_mv / slope_mv_per_ps), which is all the saturation allows."""
    values = [float(v) for v in (slope_mv_per_ps, summer_gain_ua_per_mv,
                                 saturated_ua, saturated_mv)]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"PD gain needs positive finite inputs, got {values}")
    slope, gain, current, saturated = values
    return min(slope * gain, current * slope / saturated)


def loop_dynamics(kpd, kvco, ring_hz, rz, cz, cr):
    """Natural frequency (Hz) and damping of the loop from the PD gain kpd
    (A/s), the ring gain kvco (Hz/V), the ring frequency (Hz) and the filter.

    The timing error obeys dt/dt = (kvco / ring_hz) V with V = Z(s) kpd t, and
    Z(s) = (1 + s rz cz) / (s (cz + cr) (1 + s rz cs)) with cs = cz cr / (cz + cr).
    The complex pair of the third-order roots gives fn and damping. With no
    complex pair, the two slowest real roots a and b are read as (s + a)(s + b).
    """
    values = [float(v) for v in (kpd, kvco, ring_hz, rz, cz, cr)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError("non-finite loop parameter")
    kpd, kvco, ring_hz, rz, cz, cr = values
    if min(kpd, kvco, ring_hz, rz, cz) <= 0 or cr < 0:
        raise ValueError(f"loop parameters must be positive, got {values}")
    ctotal = cz + cr
    cs = cz * cr / ctotal
    gain = kpd * kvco

    # Roots in units of the second-order natural frequency, which keeps the
    # coefficients near one.
    scale = math.sqrt(gain / (ring_hz * ctotal))
    coefficients = [ring_hz * ctotal * rz * cs * scale ** 3, ring_hz * ctotal * scale ** 2,
                    gain * rz * cz * scale, gain]
    roots = np.roots(coefficients) * scale
    if np.any(roots.real >= 0):
        raise ValueError(f"unstable loop, roots {roots}")
    pair = roots[np.abs(roots.imag) > 1e-9 * np.abs(roots)]
    if pair.size:
        pole = pair[0]
        return abs(pole) / (2 * math.pi), -pole.real / abs(pole)
    slow = np.sort(-roots.real)[:2]
    a, b = float(slow[0]), float(slow[1])
    return math.sqrt(a * b) / (2 * math.pi), (a + b) / (2 * math.sqrt(a * b))


def phase_margin(kpd, kvco, ring_hz, rz, cz, cr, lag_s=0.0, delay=False):
    """Phase margin (degrees) and crossover frequency (Hz) of the open loop
    kpd (kvco / ring_hz) Z(s) H(s) / s, with Z(s) as in loop_dynamics and H(s)
    the summer's lag, a pole 1 / (1 + s lag_s) or with delay a pure delay."""
    values = [float(v) for v in (kpd, kvco, ring_hz, rz, cz, cr, lag_s)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError("non-finite loop parameter")
    kpd, kvco, ring_hz, rz, cz, cr, lag_s = values
    if min(kpd, kvco, ring_hz, rz, cz) <= 0 or cr < 0 or lag_s < 0:
        raise ValueError(f"loop parameters must be positive, got {values}")
    ctotal = cz + cr
    cs = cz * cr / ctotal
    gain = kpd * kvco / (ring_hz * ctotal)

    def magnitude(w):
        pole = 1.0 if delay else math.hypot(1.0, w * lag_s)
        return (gain * math.hypot(1.0, w * rz * cz)
                / (w * w * math.hypot(1.0, w * rz * cs) * pole))

    # |L| falls monotonically, so bisect on log frequency
    low, high = 1.0, 1e13
    if not magnitude(low) > 1.0 > magnitude(high):
        raise ValueError("no gain crossover between 1 rad/s and 1e13 rad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1.0 else (low, middle)
    w = math.sqrt(low * high)
    lag = w * lag_s if delay else math.atan(w * lag_s)
    margin = math.atan(w * rz * cz) - math.atan(w * rz * cs) - lag
    return math.degrees(margin), w / (2 * math.pi)


TRAFFIC_KEYS = ("pd_fixed_phase_s", "pd_fixed_current_a", "pd_fixed_slope_ua_per_ps",
                "pd_fixed_reach_pos_ua", "pd_fixed_reach_neg_ua")


def traffic_curve(pd):
    """Slope (uA/ps) and reach each way (uA, both positive) of the detector's
    fixed-phase PD curve in PRBS7 traffic."""
    if not isinstance(pd, dict):
        raise ValueError("the detector figures must be a dict")
    missing = [key for key in TRAFFIC_KEYS if key not in pd]
    if missing:
        raise ValueError(f"the detector figures lack {missing}")
    phase = np.asarray(pd["pd_fixed_phase_s"], dtype=float)
    current = np.asarray(pd["pd_fixed_current_a"], dtype=float)
    if phase.ndim != 1 or phase.shape != current.shape or phase.size < 3:
        raise ValueError("the fixed-phase curve needs matching phases and currents")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite point in the fixed-phase curve")
    if np.any(np.diff(phase) <= 0):
        raise ValueError("the fixed-phase curve's phases must rise")
    slope, positive, negative = (float(pd[key]) for key in TRAFFIC_KEYS[2:])
    if not all(math.isfinite(v) and v > 0 for v in (slope, positive, negative)):
        raise ValueError(f"traffic slope and reaches must be positive, got "
                         f"{slope:g}, {positive:g}, {negative:g}")
    return {"slope_ua_per_ps": slope, "reach_pos_ua": positive, "reach_neg_ua": negative}


def dac_reach_ratio(dac_full_ua, reach_pos_ua, reach_neg_ua, offset_sigma_ua, sigmas=3.0):
    """DAC full scale over what the PD can answer in traffic: the weaker side's
    reach less sigmas times the summer's offset current. Returns the ratio,
    the weaker reach and the usable current (uA)."""
    values = [float(v) for v in (dac_full_ua, reach_pos_ua, reach_neg_ua, offset_sigma_ua)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError("non-finite input")
    full, positive, negative, sigma = values
    if full <= 0 or positive <= 0 or negative <= 0 or sigma < 0:
        raise ValueError(f"DAC scale and reaches must be positive, got {values}")
    weaker = min(positive, negative)
    usable = weaker - sigmas * sigma
    if usable <= 0:
        raise ValueError(f"the weaker PD reach {weaker:.3g} uA is within {sigmas:g} sigma "
                         f"of the summer offset ({sigma:.3g} uA), so no code has a lock point")
    return full / usable, weaker, usable


def _level_crossing(phase, current, level, zero, side):
    """Phase at which the curve first meets level walking from zero to one side
    (-1 below it, +1 above it), by linear interpolation, or None."""
    order = np.flatnonzero(phase < zero)[::-1] if side < 0 else np.flatnonzero(phase > zero)
    previous = (zero, 0.0)
    for k in order:
        here = (phase[k], current[k])
        if (here[1] - level) * (previous[1] - level) <= 0 and here[1] != previous[1]:
            return previous[0] + (level - previous[1]) * (here[0] - previous[0]) / (here[1] - previous[1])
        previous = here
    return None


def dac_phase_reach(phase_s, current_a, zero_s, full_pos_ua, full_neg_ua, ring_hz=RING_HZ):
    """Moves of the lock point (UI, both positive) at the DAC's two end codes on the
    fixed-phase PD curve in traffic (phase c90 minus data, summer current into vctrl).
    The loop locks where the PD's current cancels the DAC's, so the sourcing end code
    (full_pos_ua > 0) moves the lock point below the zero and the sinking one
    (full_neg_ua < 0) above it. Returns the sourcing move, the sinking move and the
    smaller. A side on which the curve never meets the DAC's current has no lock point
    and raises."""
    phase = np.asarray(phase_s, dtype=float)
    current = np.asarray(current_a, dtype=float) * 1e6
    values = [float(v) for v in (zero_s, full_pos_ua, full_neg_ua, ring_hz)]
    if phase.ndim != 1 or phase.shape != current.shape or phase.size < 3:
        raise ValueError("the fixed-phase curve needs matching phases and currents")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(current))
            and all(math.isfinite(v) for v in values)):
        raise ValueError("non-finite input to the DAC's phase reach")
    if np.any(np.diff(phase) <= 0):
        raise ValueError("the fixed-phase curve's phases must rise")
    zero, source, sink, ring = values
    if source <= 0 or sink >= 0 or ring <= 0:
        raise ValueError(f"the DAC must source at its positive end and sink at its negative "
                         f"end, got {source:g} and {sink:g} uA")
    if not phase[0] < zero < phase[-1]:
        raise ValueError("the zero lies outside the fixed-phase curve")
    unit = 1 / (2 * ring)
    low = _level_crossing(phase, current, -source, zero, -1)
    high = _level_crossing(phase, current, -sink, zero, +1)
    if low is None or high is None:
        raise ValueError(f"the PD curve in traffic never answers the DAC's "
                         f"{'sourcing' if low is None else 'sinking'} end code, so it has "
                         "no lock point")
    moves = ((zero - low) / unit, (high - zero) / unit)
    return moves[0], moves[1], min(moves)


def step_percent(current_ua, rz, kvco, ring_hz):
    """Proportional step of the ring frequency (%): I x Rz x kvco / f."""
    values = [float(v) for v in (current_ua, rz, kvco, ring_hz)]
    if not all(math.isfinite(v) for v in values) or min(values[1:]) <= 0:
        raise ValueError(f"bad proportional-step input {values}")
    return abs(values[0]) * 1e-6 * values[1] * values[2] / values[3] * 100


def static_phase_ui(current_ua, pd_gain_ua_per_ps, ring_hz=RING_HZ):
    """Static phase offset (UI) that a current into vctrl sets against the PD gain."""
    current, gain, ring = float(current_ua), float(pd_gain_ua_per_ps), float(ring_hz)
    if not all(math.isfinite(v) for v in (current, gain, ring)) or gain <= 0 or ring <= 0:
        raise ValueError("a phase in UI needs a finite current and a positive PD gain")
    unit_ps = 1e12 / (2 * ring)
    return abs(current) / (gain * unit_ps)


def lsb_in_ui(lsb_ua, pd_gain_ua_per_ps, ring_hz=RING_HZ):
    """Static phase offset (UI) that one DAC LSB sets against the PD gain."""
    return static_phase_ui(lsb_ua, pd_gain_ua_per_ps, ring_hz)


SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1.0)


def subckt_lines(text, cell):
    """Lines of one subcircuit in a netlist text, .subckt and .ends included."""
    lines, inside = [], False
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt" and len(head) > 1 and head[1] == cell:
            inside = True
        if inside:
            lines.append(line)
            if head and head[0].lower() == ".ends":
                return lines
    raise ValueError(f"no complete subcircuit {cell}")


def filter_values(text):
    """Rz (ohm), Cz and Cr (F) of the loop_filter cell before corner scaling."""
    found = {}
    for line in subckt_lines(text, "loop_filter"):
        match = re.match(r"(?i)^(Rz|Cz|Cr)\s+\S+\s+\S+\s+\{([^*}]+)\*(res|cap)_scale\}",
                         line.strip())
        if match:
            found[match.group(1).lower()] = spice_number(match.group(2))
    missing = {"rz", "cz", "cr"} - found.keys()
    if missing:
        raise ValueError(f"loop filter lacks {sorted(missing)}")
    return found["rz"], found["cz"], found["cr"]


def summer_input_values(text):
    """Resistor a side (ohm) and differential capacitor (F) of the summer's PD
    input filter before corner scaling."""
    found = {}
    for line in subckt_lines(text, "summer"):
        match = re.match(r"(?i)^(Rinp|Rinn|Cin)\s+\S+\s+\S+\s+\{([^*}]+)\*(res|cap)_scale\}",
                         line.strip())
        if match:
            found[match.group(1).lower()] = spice_number(match.group(2))
    missing = {"rinp", "rinn", "cin"} - found.keys()
    if missing:
        raise ValueError(f"summer input filter lacks {sorted(missing)}")
    if found["rinp"] != found["rinn"]:
        raise ValueError("the summer's input resistors differ")
    return found["rinp"], found["cin"]


def filter_scaled(corner, text=None):
    """Rz (ohm), Cz and Cr (F) of the loop_filter cell at the corner's
    res_scale and cap_scale."""
    if isinstance(corner, str):
        corner = sim.current_corner(corner)
    rz, cz, cr = filter_values(sim.netlist_text(["loop_filter"]) if text is None else text)
    return {"rz_ohm": rz * corner.res_scale, "cz_f": cz * corner.cap_scale,
            "cr_f": cr * corner.cap_scale}


# MISMATCH

def shifted_cell(text, cell, device, shift, name):
    """The subcircuit renamed to name, with delvtrand=shift on one device."""
    return mismatch.drawn_cell(text, cell, name, {device: shift})


def offset_sigma(plus, minus, fins, step=DELVT_STEP, sigma_one=SIGMA_ONE_FIN):
    """RSS offset sigma of an output over threshold mismatch.

    plus and minus map each device to the output with its threshold shifted by
    +step and -step, fins maps it to its fin count. Returns the sigma and the
    contribution of each device, in the unit of the output.
    """
    if not fins:
        raise ValueError("no devices")
    if set(plus) != set(fins) or set(minus) != set(fins):
        raise ValueError("every device needs a shift of each sign")
    if not step > 0:
        raise ValueError("step must be positive")
    parts = {}
    for device, count in fins.items():
        high, low = float(plus[device]), float(minus[device])
        if not (math.isfinite(high) and math.isfinite(low)):
            raise ValueError(f"non-finite output for {device}")
        if count < 1:
            raise ValueError(f"{device} has {count} fins")
        parts[device] = (high - low) / (2 * step) * sigma_one / math.sqrt(count)
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


# SEEDED DRAWS

def loop_draws(text, count=LOOP_DRAWS, cells=MISMATCH_CELLS):
    """Seeded draws d00, d01, ... as label -> cell -> device -> shift (V).

    Each cell of draw k is seeded from "loop/drawKK/cell", so a die is the
    same at every corner and a change to one cell leaves the others' draws.
    """
    if int(count) < 1:
        raise ValueError("no draws")
    devices = {cell: mismatch.devices(text, cell) for cell in cells}
    return {f"d{index:02d}": {cell: mismatch.draw(f"loop/draw{index:02d}/{cell}", devices[cell])
                              for cell in cells}
            for index in range(int(count))}


def offset_spread(currents, labels, sigmas=3.0):
    """Mean, sample sigma and |mean| + sigmas x sigma of the drawn currents.

    currents maps draw labels to values; every label in labels needs a finite
    one, and other entries (a nominal die) are left out.
    """
    labels = list(labels)
    if len(labels) < 2 or len(set(labels)) != len(labels):
        raise ValueError("the spread needs two distinct draws or more")
    missing = [label for label in labels if label not in currents]
    if missing:
        raise ValueError(f"no current for draws {missing}")
    try:
        values = np.array([float(currents[label]) for label in labels])
    except (TypeError, ValueError) as error:
        raise ValueError(f"drawn current is not numeric: {error}") from error
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite drawn current")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "spread": abs(mean) + sigmas * sigma,
            "count": len(labels)}


def worst_spread(spreads):
    """The lock condition whose spread is largest, and its figures."""
    if not spreads:
        raise ValueError("no lock conditions")
    return max(spreads.items(), key=lambda item: item[1]["spread"])


def quadrature_buffers(path=None):
    """Parameters of the two quadrature buffers as the detector places them."""
    text = Path(path or sim.ROOT / "spice" / "detector.sp").read_text()
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() in ("xqqbuf", "xqdbuf"):
            if words[-1 - sum("=" in word for word in words)] != "det_buf":
                raise ValueError(f"{words[0]} is not a det_buf")
            found[words[0].lower()] = " ".join(word for word in words if "=" in word)
    if set(found) != {"xqqbuf", "xqdbuf"}:
        raise ValueError("the detector lacks its quadrature buffers")
    return found["xqqbuf"], found["xqdbuf"]


# Lock conditions: the held FD state either way, and code zero with either sign bit.
FD_STATES = {"state_pos": 1, "state_neg": -1}
DAC_SIGNS = {"s0": 0, "s1": 1}
SELECT_LOCK_MAX_V = -0.2             # qdp - qdn that turns the zero pair on


def _checked_op(folder, corner, body, names, cells, transient=False):
    log = sim.run(folder, corner, "\n".join(body), cells=cells)
    # A transient operating point stops short of DC on the high-impedance nodes, which
    # moved the summer currents by a few nA against source stepping.
    if not transient and "Transient op started" in log:
        raise sim.SimError(f"the operating point in {folder} needed a transient")
    return sim.figures(log, names)


def _draw_copies(text, draws, cells):
    copies = []
    for label, drawn in draws.items():
        if not re.fullmatch(r"[a-z0-9]+", label):
            raise ValueError(f"draw label {label!r} is not a plain name")
        if set(drawn) != set(MISMATCH_CELLS):
            raise ValueError(f"draw {label} must give every cell of {MISMATCH_CELLS}")
        copies += [mismatch.drawn_cell(text, cell, f"{cell}_{label}", drawn[cell])
                   for cell in cells]
    return copies


def _summer_fd_currents(corner, text, draws, pd_common_v, vctrl, folder):
    """Current (uA) of each die's summer behind its FD mux, per FD state."""
    qqbuf, qdbuf = quadrature_buffers()
    middle = _levels(corner, 0)[0]
    product = corner.vdd - 0.25
    body = [BIAS, f"Vdd vdd 0 {corner.vdd:g}", f"Vpd pd 0 {pd_common_v:.9g}",
            f"Vmid mid 0 {middle:g}", f"Ven en 0 {corner.vdd:g}",
            f"Vqlp qlp 0 {product - 0.1:g}", f"Vqln qln 0 {product + 0.1:g}",
            f"xqqbuf qlp qln qap qan vbn vdd 0 det_buf {qqbuf}",
            f"xqdbuf qap qan qdp qdn vbn vdd 0 det_buf {qdbuf}",
            f"Vfp fp 0 {corner.vdd:g}", f"Vfn fn 0 {corner.vdd:g}"]
    for label in draws:
        body += [f"Xfd_{label} mid mid qdp qdn fp fn en fdp_{label} fdn_{label} vbn vdd 0 "
                 f"fd_mux_{label}",
                 f"Xsum_{label} pd pd fdp_{label} fdn_{label} out_{label} vbn vdd 0 "
                 f"summer_{label}",
                 f"Vout_{label} out_{label} 0 {vctrl:g}"]
    body += _draw_copies(text, draws, ("summer", "fd_mux"))
    # Gmin stepping fails on these decks after a long search and source stepping
    # converges, so source stepping follows a failed first iteration at once.
    body += [".control", "optran 1 0 1 100n 10u 0"]
    names = []
    for state, sign in FD_STATES.items():
        high, low = _levels(corner, sign)
        body += [f"alter vfp dc={high:g}", f"alter vfn dc={low:g}", "op",
                 "let select = v(qdp) - v(qdn)", f'echo "select_{state}_v = $&select"']
        names.append(f"select_{state}_v")
        for label in draws:
            body += [f"let out = 1e6*i(vout_{label})", f'echo "fd_{label}_{state}_ua = $&out"']
            names.append(f"fd_{label}_{state}_ua")
    body.append(".endc")
    values = _checked_op(folder, corner, body, names, ["summer", "fd_mux", "det_buf"])
    for state in FD_STATES:
        select = values[f"select_{state}_v"]
        if not select < SELECT_LOCK_MAX_V:
            raise sim.SimError(f"the quadrature select is {select:.3f} V at {state}, "
                               "so the zero pair does not carry the FD tail")
    return {state: {label: values[f"fd_{label}_{state}_ua"] for label in draws}
            for state in FD_STATES}


DAC_SHUNTS = (1e13, 1e11)           # ohm a node, the second only where the first stops


def _dac_zero_currents(corner, text, draws, vctrl, folder):
    """Current (uA) of each die's DAC at code zero, per sign bit."""
    body = [BIAS, f"Vdd vdd 0 {corner.vdd:g}", _dac_sources(corner, "", 0, 0)]
    for label in draws:
        body += [f"Xdac_{label} {_dac_pins('')} out_{label} vbn vdd 0 offset_dac_{label}",
                 f"Vout_{label} out_{label} 0 {vctrl:g}"]
    # With every bank off the stacks float on pA of leakage. Source stepping failed
    # and the transient stopped on its time step for some dies at tt, so every node
    # has a 10 Tohm shunt, which moves the code-zero current by about 3 pA. At
    # ss_cold and ff_cold only the transient operating point converges, and it is
    # taken here because its few pA of error sit on a code-zero current of 12 nA at
    # most (ff_hot).
    body += _draw_copies(text, draws, ("offset_dac",))
    control = [".control", "optran 1 0 1 100n 10u 0"]
    names = []
    for name, sign in DAC_SIGNS.items():
        control += [f"alter vs dc={corner.vdd * sign:g}", "op"]
        for label in draws:
            control += [f"let out = 1e6*i(vout_{label})",
                        f'echo "dac_{label}_{name}_ua = $&out"']
            names.append(f"dac_{label}_{name}_ua")
    control.append(".endc")
    # Die d31 at ss_cold stops on its time step at vbn with 10 Tohm shunts and converges
    # with 100 Gohm, whose few pA per node still sit far under the uA of offset current.
    for shunt in DAC_SHUNTS:
        try:
            values = _checked_op(folder, corner, body + [f".options rshunt={shunt:g}"] + control,
                                 names, ["offset_dac"], transient=True)
            break
        except sim.SimError as error:
            if "timestep too small" not in str(error).lower() or shunt == DAC_SHUNTS[-1]:
                raise
    return {name: {label: values[f"dac_{label}_{name}_ua"] for label in draws}
            for name in DAC_SIGNS}


def loop_offset_currents(corner, draws, pd_common_v, vctrl=0.35, tag="loop_offset"):
    """Static current (uA, into vctrl) of every die at lock, as condition ->
    label -> current, with draws as loop_draws gives them.

    The die's summer sits behind its FD mux with the PD input balanced at
    pd_common_v, fd_en set and the quadrature product low through the
    detector's two buffers (nominal, shared), so the zero pair carries the FD
    tail. Its DAC at code zero sits on a vctrl source of its own in a deck of
    its own, because vctrl is held and the two do not interact.
    """
    if not draws:
        raise ValueError("no draws")
    text = sim.netlist_text(list(MISMATCH_CELLS))
    folder = sim.run_dir(f"loop/{tag}_{corner.name}")
    summer = _summer_fd_currents(corner, text, draws, pd_common_v, vctrl, folder / "summer")
    labels = list(draws)
    dac = {name: {} for name in DAC_SIGNS}
    for label in labels:
        part = _dac_zero_currents(corner, text, {label: draws[label]}, vctrl,
                                  folder / f"dac_{label}")
        for name in DAC_SIGNS:
            dac[name].update(part[name])
    currents = {f"{state}_{name}": {label: summer[state][label] + dac[name][label]
                                    for label in labels}
                for state in FD_STATES for name in DAC_SIGNS}
    with open(folder / "offsets.txt", "w") as handle:
        columns = [f"summer_{state}" for state in FD_STATES] + \
                  [f"dac_{name}" for name in DAC_SIGNS]
        handle.write("draw " + " ".join(f"{column}_ua" for column in columns) + "\n")
        for label in labels:
            row = [summer[state][label] for state in FD_STATES] + \
                  [dac[name][label] for name in DAC_SIGNS]
            handle.write(label + "".join(f" {value:.6g}" for value in row) + "\n")
    return currents


def pd_die_phases(results, slope_v_per_s, labels, ring_hz=RING_HZ):
    """Lock-phase shift (UI) of each die's PD latches from run_kind's draws: the mean of
    the die's two latch offsets (pd/dieKK/a and b, die KK for label dKK) over the summed
    phase's slope (V/s). A die without both balance points fails."""
    slope = float(slope_v_per_s)
    if not math.isfinite(slope) or slope <= 0:
        raise ValueError(f"summed phase slope {slope_v_per_s!r} V/s is not positive")
    offsets = {}
    for name, offset, _bracket, _settled in results:
        match = re.fullmatch(r"pd/die(\d+)/([ab])", name)
        if match is None:
            raise ValueError(f"PD draw name {name!r} is not pd/dieKK/a or b")
        offsets.setdefault(f"d{int(match.group(1)):02d}", {})[match.group(2)] = offset
    unit_s = 1 / (2 * float(ring_hz))
    phases, failed = {}, []
    for label in labels:
        pair = offsets.get(label, {})
        values = [pair.get(side) for side in "ab"]
        if any(value is None or not math.isfinite(value) for value in values):
            failed.append(label)
            continue
        phases[label] = (values[0] + values[1]) / 2 / slope / unit_s
    if failed:
        raise ValueError(f"PD latch draws without a balance point on dies {failed}")
    return phases


def combined_spread(currents, labels, pd_phases, pd_gain_ua_per_ps, ring_hz=RING_HZ):
    """|mean| + 3 sigma (UI) of each die's summer phase (its current over the PD gain) plus
    its PD latch phase, at the worst lock condition. The two parts' relative sign is not
    fixed by their decks, so both are taken and the larger kept. Returns the spread's
    figures with the condition and sign that set it."""
    gain = float(pd_gain_ua_per_ps)
    if not math.isfinite(gain) or gain <= 0:
        raise ValueError("a phase needs a positive PD gain")
    unit_ps = 1e12 / (2 * float(ring_hz))
    worst = None
    for condition, values in currents.items():
        missing = [label for label in labels if label not in values or label not in pd_phases]
        if missing:
            raise ValueError(f"no summer current or PD phase for dies {missing}")
        for sign in (1, -1):
            total = {label: float(values[label]) / (gain * unit_ps) + sign * pd_phases[label]
                     for label in labels}
            spread = offset_spread(total, labels)
            if worst is None or spread["spread"] > worst["spread"]:
                worst = dict(spread, condition=condition, sign=sign)
    return worst


def pd_latch_draws(corner, drive, labels, tag="loop_pd"):
    """The PD latch draws of every die (run_kind's list) and the summed phase's slope,
    from the mismatch bench's PD draws of the same names, run here because benches share
    no results."""
    results = mismatch.run_kind("pd", corner, drive, dies=len(labels), tag=tag)
    slope = mismatch.phase_slope("pd", corner, drive,
                                 sim.run_dir(f"mismatch/{corner.name}/{tag}") / "phase")
    return results, slope


def mismatch_figures(corner, pd_gain_ua_per_ps, pd_common_v=None, count=LOOP_DRAWS,
                     ring_hz=RING_HZ, vctrl=0.35, tag="loop_offset", drive=None):
    """Static phase offset at lock over the seeded dies: the offset current of each die's
    summer, FD mux and DAC against the PD gain (uA/ps), plus its PD latches' offset
    through the summed phase's slope, |mean| + 3 sigma at the worst lock condition. The
    parts are given on their own too. drive is the ring's stage drive. A die whose PD
    latch has no balance point leaves the phase offset out and is counted."""
    if isinstance(corner, str):
        corner = sim.current_corner(corner)
    count = int(count)
    if count < LOOP_MIN_DRAWS:
        raise ValueError(f"{count} draws, at least {LOOP_MIN_DRAWS} are needed")
    if drive is None:
        raise ValueError("the PD latch draws need the ring's stage drive")
    if pd_common_v is None:
        pd_common_v = pd_common_mode(corner)
    draws = loop_draws(sim.netlist_text(list(MISMATCH_CELLS)), count)
    labels = list(draws)
    draws["nominal"] = {cell: {} for cell in MISMATCH_CELLS}
    currents = loop_offset_currents(corner, draws, pd_common_v, vctrl, tag)
    spreads = {condition: offset_spread(values, labels)
               for condition, values in currents.items()}
    condition, worst = worst_spread(spreads)
    figures = {"loop_offset_current_3sigma_ua": worst["spread"],
               "loop_offset_mean_ua": worst["mean"],
               "loop_offset_sigma_ua": worst["sigma"],
               "loop_offset_nominal_ua": currents[condition]["nominal"],
               "loop_offset_draws": worst["count"],
               "loop_offset_condition": condition,
               "loop_phase_offset_summer_3sigma_ui": static_phase_ui(
                   worst["spread"], pd_gain_ua_per_ps, ring_hz)}
    results, slope = pd_latch_draws(corner, drive, labels)
    figures["loop_pd_phase_slope_mv_per_ps"] = 1e-9 * slope["slope"]
    unbalanced = sorted({name.split("/")[1] for name, offset, _b, _s in results if offset is None})
    figures["loop_pd_unbalanced_dies"] = len(unbalanced)
    if unbalanced:
        # No phase offset is printed, so its rows fail, and the bench fails on the count.
        print(f"PD latch draws without a balance point on {' '.join(unbalanced)}",
              file=sys.stderr)
        return figures
    pd_phases = pd_die_phases(results, slope["slope"], labels)
    pd_spread = offset_spread(pd_phases, labels)
    combined = combined_spread(currents, labels, pd_phases, pd_gain_ua_per_ps, ring_hz)
    figures.update({"loop_phase_offset_pd_3sigma_ui": pd_spread["spread"],
                    "loop_phase_offset_pd_mean_ui": pd_spread["mean"],
                    "loop_phase_offset_pd_sigma_ui": pd_spread["sigma"],
                    "loop_pd_dies": len(pd_phases),
                    "loop_phase_offset_3sigma_ui": combined["spread"],
                    "loop_phase_offset_mean_ui": combined["mean"],
                    "loop_phase_offset_sigma_ui": combined["sigma"],
                    "loop_phase_offset_condition": combined["condition"],
                    "loop_phase_offset_pd_sign": combined["sign"]})
    return figures


# BENCH HELPERS

def _levels(corner, sign):
    """CML input pair (p, n) for a positive, negative or balanced output."""
    high, low = corner.vdd, corner.vdd - CML_SWING
    middle = corner.vdd - CML_SWING / 2
    return {1: (high, low), -1: (low, high), 0: (middle, middle)}[sign]


def _dac_bits(corner, sign, code):
    bits = [(code >> k) & 1 for k in (4, 3, 2, 1, 0)]
    return [corner.vdd * sign] + [corner.vdd * bit for bit in bits]


def _dac_sources(corner, prefix, sign, code):
    pins = ["s", "d4", "d3", "d2", "d1", "d0"]
    return "".join(f"V{prefix}{pin} {prefix}{pin} 0 {level:g}\n"
                   for pin, level in zip(pins, _dac_bits(corner, sign, code)))


def _dac_pins(prefix):
    return " ".join(f"{prefix}{pin}" for pin in ["s", "d4", "d3", "d2", "d1", "d0"])


def _mv(volts):
    return int(round(volts * 1000))


def _sign_name(sign):
    return {1: "pos", 0: "zero", -1: "neg"}[sign]


# SUMMER

def summer_currents(corner, tag="summer_dc"):
    """Output current (uA, into vctrl) for every input state at each vctrl point."""
    pdp, pdn = _levels(corner, 1)
    body = [BIAS, f"Vdd vdd 0 {corner.vdd:g}",
            f"Vpdp pdp 0 {pdp:g}", f"Vpdn pdn 0 {pdn:g}",
            f"Vfdp fdp 0 {pdp:g}", f"Vfdn fdn 0 {pdn:g}",
            "Vout vctrl 0 0.35",
            "Xsum pdp pdn fdp fdn vctrl vbn vdd 0 summer",
            ".control"]
    names = []
    for vctrl in VCTRL_POINTS:
        body.append(f"alter vout dc={vctrl:g}")
        for pd in (1, -1):
            for fd in (1, 0, -1):
                p, n = _levels(corner, pd)
                fp, fn = _levels(corner, fd)
                name = f"summer_pd{_sign_name(pd)}_fd{_sign_name(fd)}_{_mv(vctrl)}mv_ua"
                names.append((name, vctrl, pd, fd))
                body += [f"alter vpdp dc={p:g}", f"alter vpdn dc={n:g}",
                         f"alter vfdp dc={fp:g}", f"alter vfdn dc={fn:g}",
                         "op", "let out = 1e6*i(vout)", f'echo "{name} = $&out"']
    fp, fn = _levels(corner, 0)
    body += ["alter vout dc=0.35", f"alter vfdp dc={fp:g}", f"alter vfdn dc={fn:g}",
             "op", "let supply = -1e6*i(vdd)", 'echo "summer_supply_ua = $&supply"',
             ".endc"]
    log = sim.run(sim.run_dir(f"loop/{tag}_{corner.name}"), corner, "\n".join(body),
                  cells=["summer"])
    values = sim.figures(log, [name for name, *_ in names] + ["summer_supply_ua"])
    figures = dict(values)
    for vctrl in VCTRL_POINTS:
        split = summer_split({(pd, fd): values[name] for name, v, pd, fd in names
                              if v == vctrl})
        for key, value in split.items():
            figures[f"summer_{key}_{_mv(vctrl)}mv_ua"] = value
    return figures


def summer_transfer(corner, common_v=None, points=61, tag="summer_transfer"):
    """Output current (uA) against the differential PD input (V) over +/-CML_SWING
    about common_v (the CML middle level by default), with the FD at zero and
    vctrl at 0.35 V, and the input (mV) at which the current first reaches 90%
    of its value at the positive end."""
    folder = sim.run_dir(f"loop/{tag}_{corner.name}")
    middle = _levels(corner, 0)[0]
    common = middle if common_v is None else float(common_v)
    points = int(points)
    if points < 5:
        raise ValueError("the transfer needs five points or more")
    body = f"""{BIAS}Vdd vdd 0 {corner.vdd:g}
Vpdp pdp 0 {common:g}
Vpdn pdn 0 {common:g}
Vout vctrl 0 0.35
Xsum pdp pdn mid mid vctrl vbn vdd 0 summer
Vmid mid 0 {middle:g}
.control
let step = 0
let points = {points}
while step < points
  let half = ({CML_SWING:g}/2)*(2*step/(points-1) - 1)
  alter vpdp dc=$&half+{common:g}
  alter vpdn dc=-$&half+{common:g}
  op
  let out = 1e6*i(vout)
  let diff = 2*half
  echo "point $&step $&diff $&out"
  let step = step + 1
end
.endc
"""
    log = sim.run(folder, corner, body, cells=["summer"])
    rows = [line.split()[2:4] for line in log.splitlines() if line.startswith("point ")]
    if len(rows) != points:
        raise sim.SimError(f"summer transfer gave {len(rows)} of {points} points")
    data = np.array(rows, dtype=float)
    drive, current = data[:, 0], data[:, 1]
    high = current[-1]
    if not high > 0:
        raise sim.SimError(f"summer gives {high:g} uA at the positive end")
    v90 = crossing_time(drive, current, 0.9 * high, rising=True)
    return drive, current, {"summer_pd_input_90pct_mv": v90 * 1e3}


STEP_SOURCE_OHM = 1e3                # PD output resistance a side in the step bench


def _step_deck(corner, folder):
    """Summer into the real filter and DAC, with the PD flipped twice. Each
    state lasts ten time constants of the ripple capacitor and R.

    The inductor pins vctrl at 0.35 V for the operating point, which an .ic
    on a node with no DC path did not do reliably, and then carries its
    starting current unchanged for the few ns of the run.
    """
    high, low = _levels(corner, 1)
    middle = _levels(corner, 0)[0]
    return f"""{BIAS}Vdd vdd 0 {corner.vdd:g}
Vpdp dpdp 0 pulse({low:g} {high:g} 200p 20p 20p 1.48n 4n)
Vpdn dpdn 0 pulse({high:g} {low:g} 200p 20p 20p 1.48n 4n)
Rpdp dpdp pdp {{{STEP_SOURCE_OHM:g}*res_scale}}
Rpdn dpdn pdn {{{STEP_SOURCE_OHM:g}*res_scale}}
Vfdp fdp 0 {middle:g}
Vfdn fdn 0 {middle:g}
Xsum pdp pdn fdp fdn sout vbn vdd 0 summer
Vmeter sout vctrl 0
{_dac_sources(corner, "dac", 0, 0)}Xdac {_dac_pins("dac")} vctrl vbn vdd 0 offset_dac
Vhold hold 0 0
Xfilter vctrl hold vdd 0 loop_filter
Vset set 0 0.35
Lset set vctrl 1m
.tran 0.5p 3.2n
.control
run
wrdata {folder}/step.txt v(pdp) v(pdn) i(vmeter) v(vctrl) v(xfilter.cap)
.endc
"""


STEP_LEAD = 100e-12                  # settled output ahead of each PD flip


def summer_step(corner, tag="summer_step"):
    """Response time (ps) of the summer to a PD flip each way, its lag as one
    time constant (ps, the mean delay of the two flips), and the proportional
    step I_pd x R (mV) seen across the filter resistor."""
    folder = sim.run_dir(f"loop/{tag}_{corner.name}")
    sim.run(folder, corner, _step_deck(corner, folder), cells=CELLS)
    time, columns = sim.read_table(folder / "step.txt")
    drive = columns[:, 0] - columns[:, 1]
    current = columns[:, 2]
    across = columns[:, 3] - columns[:, 4]
    rise_edge = crossing_time(time, drive, 0.0, after=150e-12, rising=True)
    fall_edge = crossing_time(time, drive, 0.0, after=rise_edge + 1e-9, rising=False)
    rise = response_time(time, current, rise_edge, stop=rise_edge + 1.2e-9)
    fall = response_time(time, current, fall_edge, stop=fall_edge + 1.2e-9)
    hold_high = (time > rise_edge + 1.3e-9) & (time < rise_edge + 1.45e-9)
    hold_low = (time > fall_edge + 1.3e-9) & (time < fall_edge + 1.45e-9)
    step = (across[hold_high].mean() - across[hold_low].mean()) / 2
    lags = [mean_delay(time, current, edge, edge - STEP_LEAD, edge + 1.2e-9)
            for edge in (rise_edge, fall_edge)]
    return {"summer_rise_ps": rise * 1e12, "summer_fall_ps": fall * 1e12,
            "summer_response_ps": max(rise, fall) * 1e12,
            "summer_tau_ps": float(np.mean(lags)) * 1e12,
            "loop_step_mv": float(step) * 1e3}


def pd_common_mode(corner, tag="pd_common"):
    """Common mode (V) of the PD output, pol_mult balanced on its inputs."""
    upper = corner.vdd - CML_SWING / 2
    lower = upper - 0.12
    body = f"""{BIAS}Vdd vdd 0 {corner.vdd:g}
Va a 0 {upper:g}
Vp p 0 {lower:g}
Xmult a a p p yp yn vbn vdd 0 pol_mult
.control
op
let common = (v(yp) + v(yn))/2
echo "pd_common_v = $&common"
.endc
"""
    log = sim.run(sim.run_dir(f"loop/{tag}_{corner.name}"), corner, body,
                  cells=["pol_mult"])
    return sim.figures(log, ["pd_common_v"])["pd_common_v"]


def summer_pd_points(corner, inputs_mv, pd_common_v, vctrl=0.35, tag="summer_pd"):
    """Output current (uA) at each differential PD input (mV) about the PD
    common mode, with the FD balanced at its own common mode."""
    if not inputs_mv:
        raise ValueError("no PD inputs")
    middle = _levels(corner, 0)[0]
    body = [BIAS, f"Vdd vdd 0 {corner.vdd:g}",
            f"Vpdp pdp 0 {pd_common_v:g}", f"Vpdn pdn 0 {pd_common_v:g}",
            f"Vfdp fdp 0 {middle:g}", f"Vfdn fdn 0 {middle:g}",
            f"Vout vctrl 0 {vctrl:g}",
            "Xsum pdp pdn fdp fdn vctrl vbn vdd 0 summer", ".control"]
    names = []
    for index, value in enumerate(inputs_mv):
        half = float(value) * 1e-3 / 2
        name = f"summer_point{index}_ua"
        names.append(name)
        body += [f"alter vpdp dc={pd_common_v + half:.9g}",
                 f"alter vpdn dc={pd_common_v - half:.9g}",
                 "op", "let out = 1e6*i(vout)", f'echo "{name} = $&out"']
    body.append(".endc")
    log = sim.run(sim.run_dir(f"loop/{tag}_{corner.name}"), corner, "\n".join(body),
                  cells=["summer"])
    values = sim.figures(log, names)
    return [values[name] for name in names]


def summer_offset(corner, pd_common_v, vctrl=0.35, step=DELVT_STEP, tag="summer_offset"):
    """Offset sigma (uA) of the summer output over threshold mismatch, with
    the contribution of each device.

    Every device gets its own pair of summer copies, one with its threshold
    raised by step and one with it lowered, all at the same balanced inputs in
    one operating point.
    """
    text = sim.netlist_text(["summer"])
    fins = dict(mismatch.devices(text, "summer"))
    middle = _levels(corner, 0)[0]
    body = [BIAS, f"Vdd vdd 0 {corner.vdd:g}",
            f"Vpd pd 0 {pd_common_v:g}", f"Vfd fd 0 {middle:g}"]
    copies, probes = [], {}
    for index, device in enumerate(fins):
        for sign, label in ((1, "plus"), (-1, "minus")):
            copy = f"{label}{index}"
            copies.append(shifted_cell(text, "summer", device, sign * step,
                                       f"summer_{copy}"))
            body += [f"Vout_{copy} out_{copy} 0 {vctrl:g}",
                     f"X{copy} pd pd fd fd out_{copy} vbn vdd 0 summer_{copy}"]
            probes[(device, label)] = copy
    body += copies + [".control", "op"]
    for copy in probes.values():
        body += [f"let out = 1e6*i(vout_{copy})",
                 f'echo "offset_{copy}_ua = $&out"']
    body.append(".endc")
    log = sim.run(sim.run_dir(f"loop/{tag}_{corner.name}"), corner, "\n".join(body),
                  cells=["summer"])
    values = sim.figures(log, [f"offset_{name}_ua" for name in probes.values()])
    plus = {device: values[f"offset_{probes[(device, 'plus')]}_ua"] for device in fins}
    minus = {device: values[f"offset_{probes[(device, 'minus')]}_ua"] for device in fins}
    return offset_sigma(plus, minus, fins, step)


# OFFSET DAC

DAC_STATES = [(sign, code) for sign in (1, 0) for code in range(DAC_CODES + 1)]
SOURCE_STEPPING = "optran 1 0 1 100n 10u 0"     # no gmin stepping ahead of source stepping


def dac_sweep_deck(corner, vctrl=0.35, states=None, control=()):
    """Deck body and printed names of one operating point a (sign, code) of states (every
    state by default), with control lines ahead of the first."""
    states = DAC_STATES if states is None else list(states)
    if not states:
        raise ValueError("no DAC states to sweep")
    body = [BIAS, f"Vdd vdd 0 {corner.vdd:g}", _dac_sources(corner, "", 1, 0),
            f"Vout vctrl 0 {vctrl:g}",
            f"Xdac {_dac_pins('')} vctrl vbn vdd 0 offset_dac", ".control", *control]
    names = []
    pins = ["vs", "vd4", "vd3", "vd2", "vd1", "vd0"]
    for sign, code in states:
        if sign not in (0, 1) or not 0 <= code <= DAC_CODES:
            raise ValueError(f"no DAC state s{sign} code {code}")
        name = f"dac_s{sign}_code{code}_ua"
        names.append(name)
        body += [f"alter {pin} dc={level:g}"
                 for pin, level in zip(pins, _dac_bits(corner, sign, code))]
        body += ["op", "let out = 1e6*i(vout)", f'echo "{name} = $&out"']
    body.append(".endc")
    return "\n".join(body), names


def transient_op(log):
    return "Transient op started" in log


def dac_currents(corner, vctrl=0.35, tag="dac_dc"):
    """Output current (uA, into vctrl) for every sign and code.

    Every operating point fails its first Newton iteration, and at tt a third of them
    fail gmin stepping after a long search, while source stepping converges on every
    one at tt, ss_hot and ff_hot. So a probe at the first code tries source stepping at
    once, and where it converges the sweep does too, about six times faster at tt, with
    the same currents to the sixth digit. At ss_cold and ff_cold most points fall to
    ngspice's transient operating point, whose end state depends on the steps that
    failed before it (up to 3e-4 of a code's current), so there, and wherever the
    source-stepping sweep needed it, the sweep runs with ngspice's whole sequence."""
    folder = sim.run_dir(f"loop/{tag}_{corner.name}")
    body, _ = dac_sweep_deck(corner, vctrl, DAC_STATES[:1], [SOURCE_STEPPING])
    if not transient_op(sim.run(folder / "probe", corner, body, cells=["offset_dac"])):
        body, names = dac_sweep_deck(corner, vctrl, control=[SOURCE_STEPPING])
        log = sim.run(folder / "source", corner, body, cells=["offset_dac"])
        if not transient_op(log):
            return sim.figures(log, names)
    body, names = dac_sweep_deck(corner, vctrl)
    log = sim.run(folder, corner, body, cells=["offset_dac"])
    return sim.figures(log, names)


def dac_transfer(raw):
    """Signed codes and currents (uA into vctrl) from the output of
    dac_currents: s = 1 gives the positive codes and s = 0 the negative ones,
    and code 0 appears once for each sign."""
    try:
        negative = [float(raw[f"dac_s0_code{k}_ua"]) for k in range(DAC_CODES, 0, -1)]
        positive = [float(raw[f"dac_s1_code{k}_ua"]) for k in range(1, DAC_CODES + 1)]
        zeros = [float(raw["dac_s0_code0_ua"]), float(raw["dac_s1_code0_ua"])]
    except KeyError as error:
        raise ValueError(f"DAC sweep lacks {error}") from error
    except (TypeError, ValueError) as error:
        raise ValueError(f"DAC sweep is not numeric: {error}") from error
    codes = list(range(-DAC_CODES, DAC_CODES + 1)) + [0]
    currents = negative + zeros[:1] + positive + zeros[1:]
    if not all(math.isfinite(value) for value in currents):
        raise ValueError("non-finite DAC current")
    return np.array(codes), np.array(currents)


def dac_figures(corner, raw=None):
    raw = dac_currents(corner) if raw is None else raw
    linearity = dac_linearity(*dac_transfer(raw))
    return {"dac_lsb_ua": linearity["lsb"],
            "dac_full_scale_pos_ua": linearity["full_scale_pos"],
            "dac_full_scale_neg_ua": linearity["full_scale_neg"],
            "dac_inl_lsb": linearity["inl_lsb"],
            "dac_dnl_lsb": linearity["dnl_lsb"],
            "dac_monotonic": float(linearity["monotonic"]),
            "dac_zero_ua": max(abs(raw["dac_s0_code0_ua"]), abs(raw["dac_s1_code0_ua"]))}


# LOOP FILTER

def filter_hold(corner, tag="filter_hold", tolerance=5e-3, stop=400e-9):
    """Time (ns) for hold to pull vctrl from 0.20 and 0.50 V to its held value,
    that value's error against vdd/2 (mV), and the leakage with hold low (uA)."""
    folder = sim.run_dir(f"loop/{tag}_{corner.name}")
    leak = "".join(f"Vleak{_mv(v)} vl{_mv(v)} 0 {v:g}\n"
                   f"Xleak{_mv(v)} vl{_mv(v)} 0 vdd 0 loop_filter\n" for v in VCTRL_POINTS)
    body = f"""Vdd vdd 0 {corner.vdd:g}
Vhold dhold 0 pwl(0 0 1n 0 1.05n {corner.vdd:g})
Rhold dhold hold 100
Xlow vlow hold vdd 0 loop_filter
Xhigh vhigh hold vdd 0 loop_filter
{leak}.ic v(vlow)=0.2 v(xlow.cap)=0.2 v(vhigh)=0.5 v(xhigh.cap)=0.5
.tran 10p {stop:g} 0 20p
.control
run
wrdata {folder}/hold.txt v(vlow) v(vhigh)
""" + "".join(f"meas tran leak{_mv(v)} find i(vleak{_mv(v)}) at={stop * 0.99:g}\n"
               f'let leakua = 1e6*leak{_mv(v)}\necho "filter_leak_{_mv(v)}mv_ua = $&leakua"\n'
               for v in VCTRL_POINTS) + ".endc\n"
    log = sim.run(folder, corner, body, cells=["loop_filter"])
    time, columns = sim.read_table(folder / "hold.txt")
    edge = 1.025e-9
    held = float(columns[-1].mean())
    figures = {"filter_settle_from_200mv_ns":
               settling_time(time, columns[:, 0], held, tolerance, edge) * 1e9,
               "filter_settle_from_500mv_ns":
               settling_time(time, columns[:, 1], held, tolerance, edge) * 1e9,
               "filter_held_error_mv": (held - corner.vdd / 2) * 1e3}
    leaks = sim.figures(log, [f"filter_leak_{_mv(v)}mv_ua" for v in VCTRL_POINTS])
    figures.update(leaks)
    figures["filter_leak_ua"] = max(abs(value) for value in leaks.values())
    return figures


def held_voltage(corner, tag="filter_held"):
    """vctrl (V) that the filter's hold switch sets, from an operating point
    with hold high."""
    body = f"""Vdd vdd 0 {corner.vdd:g}
Vhold hold 0 {corner.vdd:g}
Xfilter vctrl hold vdd 0 loop_filter
.control
op
let held = v(vctrl)
echo "filter_held_v = $&held"
.endc
"""
    log = sim.run(sim.run_dir(f"loop/{tag}_{corner.name}"), corner, body,
                  cells=["loop_filter"])
    return sim.figures(log, ["filter_held_v"])["filter_held_v"]


# HEADROOM

SUMMER_STACK = {"ntpre": ("tpre", "0"), "ntpd": ("tpd", "0"), "ntfd": ("tfd", "0"),
                "npre1": ("ym", "tpre"), "npre2": ("yp", "tpre"),
                "npd1": ("srca", "tpd"), "npd2": ("srcb", "tpd"),
                "nfd1": ("srca", "sf1"), "nfd2": ("srcb", "sf2"),
                "nps": ("vctrl", "rs"), "npf": ("snk", "rf"), "nns": ("vctrl", "ns")}


def _dac_stack(instance, sign):
    # the drain device of every enabled current-source stack; the lower one of
    # a stack works as the source end of one long device and is in triode by design
    devices = {"nref": ("vbp", "0")}
    for k in range(5):
        if sign:
            devices[f"npa{k}"] = ("vctrl", f"xp{k}")
        else:
            devices[f"nna{k}"] = ("vctrl", f"xn{k}")
    return {f"{instance}.{name}": nodes for name, nodes in devices.items()}


def stack_operating(corner, vctrl=0.35, tag="headroom"):
    """Vds and Vdsat (V) of the tails, pairs and mirror outputs of the summer
    and the current sources of the DAC, with both detector inputs balanced at
    their common mode and the DAC at code 31 of each sign."""
    middle = _levels(corner, 0)[0]
    body = [BIAS, f"Vdd vdd 0 {corner.vdd:g}",
            f"Vmid mid 0 {middle:g}",
            f"Vout vctrl 0 {vctrl:g}",
            "Xsum mid mid mid mid vctrl vbn vdd 0 summer",
            _dac_sources(corner, "up", 1, DAC_CODES),
            f"Xup {_dac_pins('up')} vctrl vbn vdd 0 offset_dac",
            _dac_sources(corner, "dn", 0, DAC_CODES),
            f"Xdn {_dac_pins('dn')} vctrl vbn vdd 0 offset_dac",
            ".control", "op"]
    devices = {f"xsum.{name}": nodes for name, nodes in SUMMER_STACK.items()}
    devices.update(_dac_stack("xup", 1))
    devices.update(_dac_stack("xdn", 0))
    probes = {}
    for index, (device, (drain, source)) in enumerate(devices.items()):
        prefix = device.rsplit(".", 1)[0]
        vd = "vctrl" if drain == "vctrl" else f"{prefix}.{drain}"
        vs = "0" if source == "0" else f"{prefix}.{source}"
        body += [f"let vds{index} = v({vd}) - v({vs})" if vs != "0" else f"let vds{index} = v({vd})",
                 f'echo "vds{index} = $&vds{index}"',
                 f"let sat{index} = @n.{device}[vdssat]",
                 f'echo "sat{index} = $&sat{index}"']
        probes[device] = index
    body.append(".endc")
    log = sim.run(sim.run_dir(f"loop/{tag}_{corner.name}"), corner, "\n".join(body),
                  cells=["summer", "offset_dac"])
    names = [f"{kind}{index}" for index in probes.values() for kind in ("vds", "sat")]
    values = sim.figures(log, names)
    return {device: (values[f"vds{index}"], values[f"sat{index}"])
            for device, index in probes.items()}


def stack_headroom(corner):
    """Smallest Vds - Vdsat (mV) over the stacked devices of the summer and DAC."""
    if isinstance(corner, str):
        corner = sim.current_corner(corner)
    margin, _ = headroom(stack_operating(corner))
    return margin * 1e3


# ALL FIGURES

def loop_figures(corner, pd, pd_common_v=None, kvco_hz_per_v=KVCO_DEFAULT, ring_hz=RING_HZ,
                 summer_tau_ps=None, drive=None):
    """Summer reach, DAC scale, offset and loop dynamics against the figures of
    the detector bench (pd), at vctrl 0.35 V.

    pd_current_sat_ua is the smaller magnitude of the outputs at the positive
    and negative saturated PD input of the ideal-source sweep, and the
    proportional step takes the larger. The DAC's ratio, the loop dynamics and
    the DAC's LSB in UI take the fixed-phase PD curve in PRBS7 traffic, which is
    what the loop sees. dac_currents_ua holds the DAC sweep and the summer_pd_*
    lists its transfer about the PD common mode, for the model's fit. The
    loop_offset_* and loop_phase_offset_* figures come from the seeded dies of
    mismatch_figures against the same traffic gain, with the ring's stage drive (drive)
    for the PD latch draws.
    """
    if isinstance(corner, str):
        corner = sim.current_corner(corner)
    if not isinstance(pd, dict):
        raise ValueError("the detector figures must be a dict")
    traffic = traffic_curve(pd)
    for key in ("pd_saturated_mv", "pd_slope_mv_per_ps"):
        if key not in pd:
            raise ValueError(f"the detector figures lack {key}")
    if pd_common_v is None:
        pd_common_v = pd_common_mode(corner)
    saturated = float(pd["pd_saturated_mv"])
    if not (math.isfinite(saturated) and 0 < saturated < 1e3 * CML_SWING):
        raise ValueError(f"PD saturated output {pd['pd_saturated_mv']!r} mV out of range")
    full_mv = 1e3 * CML_SWING

    inputs = [saturated, -saturated, GAIN_STEP_MV, -GAIN_STEP_MV, full_mv, -full_mv]
    positive, negative, up, down, full_pos, full_neg = summer_pd_points(
        corner, inputs, pd_common_v)
    current = pd_saturation(positive, negative)
    full = pd_saturation(full_pos, full_neg)
    gain = (up - down) / (2 * GAIN_STEP_MV)
    estimate = pd_gain(float(pd["pd_slope_mv_per_ps"]), gain, current, saturated)
    kpd = traffic["slope_ua_per_ps"]
    levels, transfer, _ = summer_transfer(corner, common_v=pd_common_v, points=121,
                                         tag="summer_pd_transfer")

    dac_raw = dac_currents(corner)
    dac = dac_figures(corner, dac_raw)
    dac_full = max(abs(dac["dac_full_scale_pos_ua"]), abs(dac["dac_full_scale_neg_ua"]))
    sigma, _ = summer_offset(corner, pd_common_v)
    ratio, weaker, usable = dac_reach_ratio(dac_full, traffic["reach_pos_ua"],
                                            traffic["reach_neg_ua"], sigma)
    reach = dac_phase_reach(pd["pd_fixed_phase_s"], pd["pd_fixed_current_a"],
                            float(pd["pd_fixed_zero_ps"]) * 1e-12, dac["dac_full_scale_pos_ua"],
                            dac["dac_full_scale_neg_ua"], ring_hz)
    drawn = mismatch_figures(corner, kpd, pd_common_v, ring_hz=ring_hz, drive=drive)

    if summer_tau_ps is None:
        summer_tau_ps = summer_step(corner)["summer_tau_ps"]
    lag = float(summer_tau_ps) * 1e-12
    rz, cz, cr = filter_values(sim.netlist_text(["loop_filter"]))
    rz *= corner.res_scale
    cz *= corner.cap_scale
    cr *= corner.cap_scale
    fn, damping = loop_dynamics(kpd * 1e6, kvco_hz_per_v, ring_hz, rz, cz, cr)
    # The summer's lag is its input RC and the poles of its preamp and mirrors, so it
    # enters as one pole of the measured mean delay, which is the sum of their time
    # constants. A pure delay of the same mean gives the margin within a degree at
    # these crossovers, where the lag is a small fraction of a radian.
    margin, crossover = phase_margin(kpd * 1e6, kvco_hz_per_v, ring_hz, rz, cz, cr, lag)

    figures = {"pd_common_v": pd_common_v,
               "pd_current_sat_ua": current,
               "pd_current_full_ua": full,
               "pd_reach": current / full,
               "summer_zero_ua": (positive + negative) / 2,
               "summer_gain_ua_per_mv": gain,
               "pd_gain_ua_per_ps": kpd,
               "pd_gain_estimate_ua_per_ps": estimate,
               "pd_traffic_reach_pos_ua": traffic["reach_pos_ua"],
               "pd_traffic_reach_neg_ua": traffic["reach_neg_ua"],
               "pd_traffic_reach_weak_ua": weaker,
               "summer_offset_3sigma_ua": 3 * sigma,
               "pd_traffic_usable_ua": usable,
               "dac_full_scale_ua": dac_full,
               "dac_to_pd_ratio": ratio,
               "dac_full_scale_pos_ua": dac["dac_full_scale_pos_ua"],
               "dac_full_scale_neg_ua": dac["dac_full_scale_neg_ua"],
               "dac_phase_reach_pos_ui": reach[0],
               "dac_phase_reach_neg_ui": reach[1],
               "dac_phase_reach_ui": reach[2],
               "dac_lsb_ua": dac["dac_lsb_ua"],
               "dac_lsb_ui": lsb_in_ui(dac["dac_lsb_ua"], kpd, ring_hz),
               "dac_inl_lsb": dac["dac_inl_lsb"],
               "dac_dnl_lsb": dac["dac_dnl_lsb"],
               "dac_monotonic": dac["dac_monotonic"],
               "loop_kvco_hz_per_v": float(kvco_hz_per_v),
               "loop_fn_mhz": fn * 1e-6,
               "loop_damping": damping,
               "loop_summer_lag_ps": float(summer_tau_ps),
               "loop_phase_margin_deg": margin,
               "loop_crossover_mhz": crossover * 1e-6,
               "loop_step_pct": step_percent(max(positive, -negative), rz,
                                             kvco_hz_per_v, ring_hz),
               "summer_offset_sigma_ua": sigma,
               "summer_offset_ratio": sigma / current,
               "summer_pd_transfer_v": levels.tolist(),
               "summer_pd_transfer_a": (transfer * 1e-6).tolist(),
               "dac_currents_ua": dict(dac_raw)}
    figures.update(drawn)
    return figures


def characterise(corner_name=None):
    corner = sim.current_corner(corner_name)
    figures = {}
    figures.update(summer_currents(corner))
    figures.update(summer_transfer(corner)[2])
    figures.update(summer_step(corner))
    figures.update(dac_figures(corner))
    figures.update(filter_hold(corner))
    figures["stack_headroom_mv"] = stack_headroom(corner)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=["tt"])
    parser.add_argument("--found", type=Path,
                        help="found.json of a blocks run at the corner; adds the loop "
                             "figures from its detector figures and ring gain")
    parser.add_argument("--loop-only", action="store_true")
    args = parser.parse_args(argv)
    found = json.loads(args.found.read_text()) if args.found else None
    for name in args.corners:
        began = _cpu_seconds()
        figures = {} if args.loop_only else characterise(name)
        if found is not None:
            figures.update(loop_figures(name, found["pd"],
                                        kvco_hz_per_v=found.get("kvco", KVCO_DEFAULT),
                                        summer_tau_ps=found.get("loop", {}).get("summer_tau_ps"),
                                        drive=found.get("drive")))
        print(f"# corner {name}")
        for key, value in figures.items():
            if isinstance(value, (int, float)):
                print(f"{key} = {value:.6g}")
        print(f"# cpu {_cpu_seconds() - began:.1f} s")


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    main()
