"""Input offsets of the latches that make decisions, from seeded threshold draws.

Every device of a drawn latch gets its own threshold shift (BSIM-CMG delvtrand), a
normal draw with a sigma of 15 mV over the square root of its fin count (nfin times
nf). Each draw has a fixed seed with a readable name, so the same draw is the same die
at every corner.

A draw's input offset is found by a servo at speed: the clock runs at its 4 GHz rate
from its real driver cell, and an integrator moves the differential input at the pins
that the latch decides on against the sign of each held decision, with a step that
shrinks geometrically from cycle to cycle. The input settles where the decisions
split evenly, which is the offset; the mean input over the last cycles is the figure.
"""

import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from kokring import latch, sim
else:
    from . import latch, sim

SIGMA_ONE_FIN = 0.015          # V, threshold sigma of one fin
DRAWS = 30                     # draws a kind
PERIOD = 250e-12               # the clock at speed, 4 GHz for 8 GBd
EDGE = 30e-12
LEAD_CYCLES = 2                # clock and bias settle before the servo starts
# A run that stops on its time step is repeated at the next step. The sampler copies stop
# at 4 ps at tt, late in the run, so they start at 2 ps.
MAX_STEPS = {"sampler": (2e-12, 1e-12), "pd": (4e-12, 2e-12, 1e-12),
             "regen": (4e-12, 2e-12, 1e-12)}
SERVO_CAP = 1e-12

# binary latches: presets and two successive-approximation servos
PRESET_V = 0.040               # beyond the servo reach, so the preset decision is certain
STEP_FIRST = 16e-3             # V, first step of each servo
STEP_RATIO = 0.5               # a binary search, because the presets fix every decision's history
UPDATES = 8                    # steps of each servo, 32 mV of reach, 0.125 mV last
DECISION_V = 1e-3              # held output that counts as a whole decision
GATE_V = 0.05                  # clock drive that opens the hold gate
HALF_HOLD = PERIOD / 4         # a decision is integrated over the first half of its hold

# the PD latch: a linear servo on its mean held output
PD_CYCLES = 24
PD_GAIN = 1.0 / 9              # V of input a cycle per V of mean held output
PD_READ = 4                    # last sampling instants averaged for the figure
PD_SETTLED_V = 0.05e-3         # spread allowed over them

SAMPLER_SOURCE_OHMS = 300.0    # the sampler benches' CTLE stand-in
DATA_SWING = 0.0625            # V a side at the CTLE output, as the detector benches drive it
DATA_SOURCE_OHMS = 300.0

# The kinds: the sampler's master latch (the one that decides the data), the PD latch,
# and the full-regeneration latch as the EPD uses it (the QPD, QPOL and FD latches are the
# same variant).
KINDS = ("sampler", "pd", "regen")
DETECTOR_KINDS = {"pd": {"latches": ("xpda", "xpdb"), "buffer": "xpdbuf", "mux": "xpdm"},
                  "regen": {"latches": ("xepda", "xepdb"), "buffer": "xepbuf", "mux": "xepdm"}}


class MismatchError(RuntimeError):
    pass


# DRAWS

def seed_of(name):
    """A 64-bit seed from a readable draw name."""
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def _evaluate(value, params):
    """A device size: a number, or a {expression} of the cell's parameters."""
    text = value.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        result = eval(text, {"__builtins__": {}}, {"floor": math.floor, **params})
    except Exception as error:
        raise MismatchError(f"size {value!r} does not evaluate: {error}") from error
    if not isinstance(result, (int, float)) or not math.isfinite(result) or result <= 0:
        raise MismatchError(f"size {value!r} gives {result!r}")
    return float(result)


def _params(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def devices(cell_text, cell, instance_params=None):
    """Transistors of a cell in netlist order: (name, fins). The fin count is nfin
    times nf, with the cell's defaults overridden by the instance's parameters."""
    ports, body = latch.subckt_body(cell_text, cell)
    defaults = {k: _evaluate(v, {}) for k, v in _params(ports).items()}
    params = dict(defaults)
    for key, value in (instance_params or {}).items():
        params[key.lower()] = _evaluate(str(value), defaults)
    found = []
    for line in body.splitlines():
        words = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if not words or words[0][0].lower() not in "nm":
            continue
        sizes = _params(words)
        nfin = _evaluate(sizes.get("nfin", "1"), params)
        nf = _evaluate(sizes.get("nf", "1"), params)
        found.append((words[0], nfin * nf))
    if not found:
        raise MismatchError(f"{cell} has no transistor")
    return found


def draw(name, cell_devices, sigma_one_fin=SIGMA_ONE_FIN):
    """Threshold shifts (V) of one draw: device name -> shift."""
    rng = np.random.default_rng(seed_of(name))
    return {device: float(rng.standard_normal()) * sigma_one_fin / math.sqrt(fins)
            for device, fins in cell_devices}


def drawn_cell(cell_text, cell, new_name, shifts):
    """A copy of the cell under a new name with each device's delvtrand set."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\.ends[^\n]*", cell_text)
    if match is None:
        raise MismatchError(f"no subcircuit {cell}")
    lines, seen = [], set()
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0] in shifts:
            mark = re.search(r"[;$]", line)
            code, comment = (line[:mark.start()], line[mark.start():]) if mark else (line, "")
            line = f"{code.rstrip()} delvtrand={shifts[words[0]]:.6e}"
            if comment:
                line += f" {comment}"
            seen.add(words[0])
        lines.append(line)
    if seen != set(shifts):
        raise MismatchError(f"{cell} lacks the drawn devices {sorted(set(shifts) - seen)}")
    return f".subckt {new_name}{match.group(1)}\n" + "\n".join(lines) + f"\n.ends {new_name}\n"


def statistics(offsets):
    """Mean, sigma (sample) and |mean| + 3 sigma of a kind's offsets (V)."""
    values = np.asarray(list(offsets), float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError(f"{values.size} draws, or a non-finite one")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "three_sigma": abs(mean) + 3 * sigma,
            "worst": float(np.max(np.abs(values))), "count": int(values.size)}


# NETLIST OF THE DETECTOR

def instance(text, name, parent="detector"):
    """One instance of the parent: (nets, cell, params), its {expressions} resolved
    against the parent's defaults."""
    ports, body = latch.subckt_body(text, parent)
    defaults = {k: _evaluate(v, {}) for k, v in _params(ports).items()}
    for line in re.sub(r"\n\+", " ", body).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower() == name:
            nets = [w for w in words[1:] if "=" not in w]
            params = {k: _evaluate(v, defaults) for k, v in _params(words[1:]).items()}
            return nets[:-1], nets[-1], params
    raise MismatchError(f"{parent} has no instance {name}")


def _param_text(params):
    return " ".join(f"{key}={value:g}" for key, value in params.items())


# output resistance of a buffer cell without res_scale, from its parameters
DRIVER_OHMS = {"det_buf": "rload", "phase_sum": "rload/weight"}


def driver_ohms(text, cell, instance_params):
    """Output resistance (ohm, before res_scale) of one buffer instance."""
    if cell not in DRIVER_OHMS:
        raise MismatchError(f"{cell} is not a buffer cell")
    ports, _body = latch.subckt_body(text, cell)
    params = {}
    for key, value in _params(ports).items():
        try:
            params[key] = _evaluate(value, {})
        except MismatchError:
            continue        # a zero default (cload=0) is no size
    params.update({key.lower(): float(value) for key, value in instance_params.items()})
    return _evaluate(DRIVER_OHMS[cell], params)


def detector_drivers(text, nets):
    """Buffer instances of the detector whose outputs are the given nets."""
    found = []
    _ports, body = latch.subckt_body(text, "detector")
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name = words[0].lower()
        instance_nets, cell, _params_found = instance(text, name)
        if cell in DRIVER_OHMS and tuple(instance_nets[2:4]) == tuple(nets):
            found.append(name)
    return found




# DECKS
# A deck holds copies of the cell as the slice uses it. Each deciding latch is a record:
# its tag, clock group (a or b, the two clock polarities), input pins, the Thevenin
# source of its real driver, output nodes and clock drive at its own pins.

def _record(tag, group, pins, source_cm, source_ohms, outputs, drive, draw_name):
    return {"tag": tag, "group": group, "pins": pins, "cm": source_cm, "ohms": source_ohms,
            "outputs": outputs, "drive": drive, "draw": draw_name}


def _alternating(vdd, first_edge, stop):
    """Alternating data at 8 GBd about the detector benches' CTLE level. It starts
    balanced, so that the data shifter's coupling capacitors start at their mean."""
    middle = vdd - 0.15
    points_p, points_n = [(0.0, middle)], [(0.0, middle)]
    level, t, before = +1, first_edge, 0
    while t < stop:
        for points, sign in ((points_p, +1), (points_n, -1)):
            points += [(t - EDGE / 2, middle + sign * before * DATA_SWING),
                       (t + EDGE / 2, middle + sign * level * DATA_SWING)]
        before, level, t = level, -level, t + PERIOD / 2
    text = lambda points: " ".join(f"{a:.6e} {b:.5f}" for a, b in points)
    return text(points_p), text(points_n)


def _drive_values(drive):
    try:
        values = {key: float(drive[key]) for key in ("amplitude_v", "common_v", "source_ohms")}
    except (KeyError, TypeError, ValueError) as error:
        raise MismatchError(f"stage drive garbled: {error}") from error
    if not all(math.isfinite(v) and v > 0 for v in values.values()):
        raise MismatchError("stage drive needs a finite positive amplitude, common mode and source")
    return values


def sampler_copies(corner, drive, cell_text, copies, label="sampler", drawer=draw):
    """The sampler as it sits in the slice, once a copy: a phase_buf (lower=1) from sines
    of the ring stage through its source resistance, the five samp_latch, all drawn, and
    the clock converter. The even and odd masters decide the data, and each takes the
    CTLE stand-in of the sampler benches (300 ohm, 3 fF) on its own."""
    ring = _drive_values(drive)
    cm = f"{corner.vdd - 0.13:.5f}"
    lines = [f"Vdd vdd 0 {corner.vdd:g}", "Ibias bsup ibias_in 50u",
             f"Vbias bsup 0 {corner.vdd:g}", "xbias ibias_in vbn vbgm bsup 0 bias",
             f"Vclockp clocksp 0 sin({ring['common_v']:.5f} {ring['amplitude_v']:.5f} {1 / PERIOD:g})",
             f"Vclockn clocksn 0 sin({ring['common_v']:.5f} {-ring['amplitude_v']:.5f} {1 / PERIOD:g})"]
    chain = (("evenm", "dp", "dn", "s0n", "s0p", "evmp", "evmn"),
             ("evens", "evmp", "evmn", "s0p", "s0n", "evp", "evn"),
             ("oddm", "dop", "don", "s0p", "s0n", "odmp", "odmn"),
             ("odds", "odmp", "odmn", "s0n", "s0p", "odsp", "odsn"),
             ("oddr", "odsp", "odsn", "s0p", "s0n", "odp", "odn"))
    cell_devices = devices(cell_text, "samp_latch")
    cells, records = [], []
    for c in range(copies):
        n = lambda net: f"{net}{c}"
        lines += [f"Rclp{c} clocksp ringp{c} {ring['source_ohms']:.2f}",
                  f"Rcln{c} clocksn ringn{c} {ring['source_ohms']:.2f}",
                  f"xclock{c} ringp{c} ringn{c} s0p{c} s0n{c} vbn vdd 0 phase_buf lower=1",
                  f"xck{c} s0p{c} s0n{c} ck{c} vdd 0 cml2cmos"]
        for name, dp, dn, ckp, ckn, qp, qn in chain:
            draw_name = f"{label}/die{c:02d}/{name}"
            new = f"samp_latch_{name}{c:02d}"
            cells.append(drawn_cell(cell_text, "samp_latch", new,
                                    drawer(draw_name, cell_devices)))
            lines.append(f"x{name}{c} {n(dp)} {n(dn)} {n(ckp)} {n(ckn)} {n(qp)} {n(qn)} "
                         f"vbn vdd 0 {new}")
            if name.endswith("m"):
                lines += [f"C{n(dp)} {n(dp)} 0 3f", f"C{n(dn)} {n(dn)} 0 3f"]
                records.append(_record(f"{name[0]}{c}", "a" if name == "evenm" else "b",
                                       (n(dp), n(dn)), cm, SAMPLER_SOURCE_OHMS,
                                       (n(qp), n(qn)), f"v({n(ckp)},{n(ckn)})", draw_name))
    return cells, lines, records


def detector_copies(corner, drive, text, kind, copies, group=4, label=None, drawer=draw):
    """A detector latch pair as the detector uses it, once a copy: the data through the
    data shifter (one for every group buffers, as in the detector), the pair's own
    det_buf, both latches drawn, and the pair's mux as their load. Each latch takes its
    phase input on its own, from the Thevenin source of the phase's real driver: the
    ring stage for a ring phase, else the buffer stages that drive it, whose common mode
    a matched copy in the deck sets."""
    plan = DETECTOR_KINDS[kind]
    label = label or kind
    nets_a, cell, params_a = instance(text, plan["latches"][0])
    nets_b, _cell, params_b = instance(text, plan["latches"][1])
    if cell != "det_latch" or params_a != params_b or nets_a[:2] != nets_b[:2]:
        raise MismatchError(f"{kind}: the pair is not two like det_latch on one input")
    _nets, buf_cell, buf_params = instance(text, plan["buffer"])
    _nets, mux_cell, mux_params = instance(text, plan["mux"])
    bias_net = nets_a[6]
    phase_p, phase_n = nets_a[0], nets_a[1]
    ports, _body = latch.subckt_body(text, "detector")
    ring = _drive_values(drive)
    stop = _run_stop(kind)
    data_p, data_n = _alternating(corner.vdd, PERIOD / 2, stop)
    lines = [f"Vdd vdd 0 {corner.vdd:g}", "Ibias bsup ibias_in 50u",
             f"Vbias bsup 0 {corner.vdd:g}", "xbias ibias_in vbn vbgm bsup 0 bias",
             "Cbn vbn 0 1p", "Cbgm vbgm 0 1p",
             f"Vctp ctsp 0 PWL({data_p})", f"Vctn ctsn 0 PWL({data_n})"]
    if phase_p in ports:
        phase_cm, phase_ohms = f"{ring['common_v']:.5f}", ring["source_ohms"]
    else:
        drivers = detector_drivers(text, (phase_p, phase_n))
        if not drivers:
            raise MismatchError(f"{kind}: no buffer drives {phase_p}")
        conductance = 0.0
        for name in drivers:
            _nets, driver_cell, params = instance(text, name)
            lines.append(f"x{name} rcm rcm gp gn vbn vdd 0 {driver_cell} {_param_text(params)}")
            conductance += 1 / (driver_ohms(text, driver_cell, params) * corner.res_scale)
        lines += [f"Vrcm rcm 0 {ring['common_v']:.5f}", "Bgcm gcm 0 V=(v(gp)+v(gn))/2"]
        phase_cm, phase_ohms = "v(gcm)", 1 / conductance
    cells, records = [], []
    cell_devices = devices(text, "det_latch", params_a)
    for c in range(copies):
        g = c // group
        if c % group == 0:
            lines += [f"Rctp{g} ctsp ctp{g} {DATA_SOURCE_OHMS:g}",
                      f"Rctn{g} ctsn ctn{g} {DATA_SOURCE_OHMS:g}",
                      f"xshift{g} ctp{g} ctn{g} dp{g} dn{g} vdd 0 data_shift"]
        lines.append(f"xbuf{c} dp{g} dn{g} ckp{c} ckn{c} vbn vdd 0 {buf_cell} "
                     f"{_param_text(buf_params)}")
        for side, (ckp, ckn) in (("a", ("ckp", "ckn")), ("b", ("ckn", "ckp"))):
            tag = f"{side}{c}"
            draw_name = f"{label}/die{c:02d}/{side}"
            new = f"det_latch_{kind}{tag}"
            cells.append(drawn_cell(text, "det_latch", new, drawer(draw_name, cell_devices)))
            lines.append(f"x{kind}{tag} d{tag}p d{tag}n {ckp}{c} {ckn}{c} q{tag}p q{tag}n "
                         f"{bias_net} vdd 0 {new} {_param_text(params_a)}")
            records.append(_record(tag, side, (f"d{tag}p", f"d{tag}n"), phase_cm, phase_ohms,
                                   (f"q{tag}p", f"q{tag}n"), f"v({ckp}{c},{ckn}{c})",
                                   draw_name))
        lines.append(f"xmux{c} qb{c}p qb{c}n qa{c}p qa{c}n ckp{c} ckn{c} y{c}p y{c}n vbn vdd 0 "
                     f"{mux_cell} {_param_text(mux_params)}")
    return cells, lines, records


# SERVOS

def binary_steps():
    return [STEP_FIRST * STEP_RATIO ** n for n in range(UPDATES)]


def _run_stop(kind):
    cycles = PD_CYCLES if kind == "pd" else 4 * UPDATES
    return (LEAD_CYCLES + cycles + 3) * PERIOD


def sampling_instants(time, drive, after=0.0):
    """Instants where the clock drive falls through zero into hold, interpolated."""
    time, drive = np.asarray(time, float), np.asarray(drive, float)
    falls = np.where((drive[:-1] > 0) & (drive[1:] <= 0))[0]
    instants = time[falls] - drive[falls] * (time[falls + 1] - time[falls]) / \
        (drive[falls + 1] - drive[falls])
    return instants[instants > after]


def mid_hold(time, drive, after):
    """First instant halfway through a hold after the given time, from the clock drive:
    the midpoint of a fall into hold and the next rise out of it."""
    falls = sampling_instants(time, drive, after)
    rises = sampling_instants(time, -np.asarray(drive, float), after)
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            return (fall + later[0]) / 2
    raise MismatchError("the clock drive shows no whole hold")


def _pwl(points):
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def _windows(value_of, first_mid, count, share=1.0, ramp=2e-12):
    """PWL of a value over clock windows k = 0..count-1, window k ending at first_mid
    plus k periods; the value holds over the last share of each window and is zero
    elsewhere, before the first window and after the last."""
    points = [(0.0, 0.0)]
    for k in range(count):
        end = first_mid + k * PERIOD
        begin = end - share * PERIOD
        value = value_of(k)
        if share < 1.0:
            points += [(begin, 0.0), (begin + ramp, value), (end, value), (end + ramp, 0.0)]
        else:
            points += [(begin, points[-1][1]), (begin + ramp, value)]
    if share >= 1.0:
        end = first_mid + (count - 1) * PERIOD
        points += [(end, points[-1][1]), (end + ramp, 0.0)]
    return _pwl(points)


def binary_servo(records, mids):
    """Presets and two servos a latch. Windows run in fours: a high preset, the test
    after it, a low preset and the test after that. The latch keeps part of its last
    decision at speed, so each servo finds the threshold after one known decision, and
    the offset is their midpoint."""
    count = 4 * UPDATES
    steps = binary_steps()
    lines = []
    for group, first in mids.items():
        preset = {0: PRESET_V, 2: -PRESET_V}
        lines += [f"Vpp{group} pp{group} 0 PWL({_windows(lambda k: preset.get(k % 4, 0.0), first, count)})",
                  f"Vsd{group} sd{group} 0 PWL({_windows(lambda k: float(k % 4 == 1), first, count)})",
                  f"Vsu{group} su{group} 0 PWL({_windows(lambda k: float(k % 4 == 3), first, count)})"]
        for servo, role in (("d", 1), ("u", 3)):
            gain = lambda k, role=role: (steps[k // 4] * SERVO_CAP / HALF_HOLD
                                         if k % 4 == role else 0.0)
            lines.append(f"Vk{servo}{group} k{servo}{group} 0 PWL({_windows(gain, first, count, 0.5)})")
    saves = []
    for r in records:
        tag, g = r["tag"], r["group"]
        diff = f"(v(pp{g})+v(sd{g})*v(x{tag}d)+v(su{g})*v(x{tag}u))"
        lines += _sources(r, diff)
        gate = f"0.5*(1+tanh(-{r['drive']}/{GATE_V:g}))"
        decision = f"tanh((v({r['outputs'][0]})-v({r['outputs'][1]}))/{DECISION_V:g})"
        for servo in ("d", "u"):
            node = f"x{tag}{servo}"
            lines += [f"C{node} {node} 0 {SERVO_CAP:g}", f"R{node} {node} 0 1e12",
                      f"B{node} {node} 0 I=v(k{servo}{g})*{gate}*{decision}"]
            saves.append(f"v({node})")
    return lines, saves


def pd_servo(records, start):
    """A linear servo a latch on its held output, which the PD passes on in proportion
    to the sampled phase; the input settles where the mean held output is zero."""
    gain = PD_GAIN * SERVO_CAP / (PERIOD / 2)
    lines = [f"Vkpd kpd 0 PWL(0 0 {start:.6e} 0 {start + 2e-12:.6e} {gain:.6e})"]
    saves = []
    for r in records:
        tag = r["tag"]
        lines += _sources(r, f"v(x{tag})")
        gate = f"0.5*(1+tanh(-{r['drive']}/{GATE_V:g}))"
        lines += [f"Cx{tag} x{tag} 0 {SERVO_CAP:g}", f"Rx{tag} x{tag} 0 1e12",
                  f"Bx{tag} x{tag} 0 I=v(kpd)*{gate}*(v({r['outputs'][0]})-v({r['outputs'][1]}))"]
        saves += [f"v(x{tag})", r["drive"]]
    return lines, saves


def _sources(record, diff):
    tag, (pin_p, pin_n) = record["tag"], record["pins"]
    return [f"Bd{tag}p ds{tag}p 0 V={record['cm']}+{diff}/2",
            f"Bd{tag}n ds{tag}n 0 V={record['cm']}-{diff}/2",
            f"Rd{tag}p ds{tag}p {pin_p} {record['ohms']:.2f}",
            f"Rd{tag}n ds{tag}n {pin_n} {record['ohms']:.2f}"]


def binary_offset(trace_d, trace_u):
    """Offset and hysteresis (V) from the two servo traces, each read at the end of
    every update, and whether both ended inside their reach. The first step must have
    the planned size within a factor of 2."""
    reach = sum(binary_steps())
    ends, inside = [], True
    for name, trace in (("d", trace_d), ("u", trace_u)):
        trace = np.asarray(trace, float)
        if trace.size != UPDATES + 1 or not np.all(np.isfinite(trace)):
            raise MismatchError(f"servo {name}: {trace.size} readings for {UPDATES} updates")
        first = abs(trace[1] - trace[0])
        if not 0.5 * STEP_FIRST < first < 2 * STEP_FIRST:
            raise MismatchError(f"servo {name}: first step {first * 1e3:.2f} mV, "
                                f"planned {STEP_FIRST * 1e3:.1f}")
        inside = inside and abs(trace[-1]) < 0.95 * reach
        ends.append(float(trace[-1]))
    low_threshold, high_threshold = ends
    return (low_threshold + high_threshold) / 2, (high_threshold - low_threshold) / 2, inside


def pd_offset(readings):
    """Offset (V) from the PD servo read at its sampling instants, and whether the last
    PD_READ readings lie within PD_SETTLED_V."""
    readings = np.asarray(readings, float)
    if readings.size < PD_READ or not np.all(np.isfinite(readings)):
        raise MismatchError(f"PD servo: {readings.size} readings")
    tail = readings[-PD_READ:]
    return float(np.mean(tail)), bool(np.ptp(tail) <= PD_SETTLED_V)


# RUNS

SAMPLER_CELLS = ["samp_latch", "phase_buf", "cml2cmos", "bias"]
DETECTOR_CELLS = ["det_latch", "det_buf", "phase_sum", "det_mux", "data_shift", "bias"]


def _copies(kind, corner, drive, copies, drawer=draw):
    if kind == "sampler":
        cells = SAMPLER_CELLS
        return cells, sampler_copies(corner, drive, sim.netlist_text(cells), copies,
                                     drawer=drawer)
    cells = DETECTOR_CELLS
    text = sim.netlist_text(cells) + "\n" + (sim.ROOT / "spice" / "detector.sp").read_text()
    return cells, detector_copies(corner, drive, text, kind, copies, drawer=drawer)


def _control(stop, saves, max_step):
    return [f".tran 1p {stop:.6e} 0 {max_step:.1e}", ".options method=gear",
            ".control", "run", f"wrdata servo.txt {' '.join(saves)}", ".endc"]


def _run(folder, corner, lines, stop, saves, title, cells, steps):
    """One run with the time-step ladder; returns the servo table."""
    for index, step in enumerate(steps):
        try:
            sim.run(folder, corner, "\n".join(lines + _control(stop, saves, step)),
                    title=title, cells=cells)
            break
        except sim.SimError:
            log = folder / "ngspice.log"
            if index == len(steps) - 1 or not log.exists() or \
                    "timestep too small" not in log.read_text().lower():
                raise
    return sim.read_table(folder / "servo.txt")


def clock_timing(kind, corner, drive, folder):
    """First mid-hold instant of each clock group after the lead, from one undrawn-input
    copy with its inputs balanced."""
    cells, (drawn, lines, records) = _copies(kind, corner, drive, 1)
    start = LEAD_CYCLES * PERIOD
    lines = drawn + lines + [line for r in records for line in _sources(r, "0")]
    time, columns = _run(folder, corner, lines, start + 2 * PERIOD,
                         [r["drive"] for r in records], f"* {kind} clock timing", cells,
                         MAX_STEPS[kind])
    return {r["group"]: mid_hold(time, columns[:, index], start)
            for index, r in enumerate(records)}


def run_kind(kind, corner, drive, draws=DRAWS, tag=None, drawer=draw):
    """Every draw of one kind at the corner: a list of (draw name, offset V,
    hysteresis V or None, settled). drawer(name, devices) gives a draw's shifts."""
    if kind not in KINDS:
        raise MismatchError(f"no latch kind {kind!r}")
    if draws < 2:
        raise MismatchError("a kind needs at least two draws")
    base = sim.run_dir(f"mismatch/{corner.name}/{tag or kind}")
    mids = clock_timing(kind, corner, drive, base / "timing")
    copies = -(-draws // 2)
    cells, (drawn, lines, records) = _copies(kind, corner, drive, copies, drawer)
    records = records[:draws]
    start = LEAD_CYCLES * PERIOD
    if kind == "pd":
        servo, saves = pd_servo(records, start)
    else:
        servo, saves = binary_servo(records, mids)
    stop = _run_stop(kind)
    time, columns = _run(base / "draws", corner, drawn + lines + servo, stop, saves,
                         f"* {kind} latch offsets, seeded draws", cells, MAX_STEPS[kind])
    if columns.shape[1] != len(saves):
        raise MismatchError(f"{kind}: {columns.shape[1]} servo columns for {len(saves)}")
    results = []
    for index, r in enumerate(records):
        if kind == "pd":
            x, drive_trace = columns[:, 2 * index], columns[:, 2 * index + 1]
            instants = sampling_instants(time, drive_trace, start)
            offset, settled = pd_offset(np.interp(instants, time, x))
            results.append((r["draw"], offset, None, settled))
            continue
        group_first = mids[r["group"]]
        reads = group_first - PERIOD + PERIOD * np.array([4 * n + 1 for n in range(UPDATES + 1)])
        reads_u = reads + 2 * PERIOD
        trace_d = np.interp(reads - PERIOD / 8, time, columns[:, 2 * index])
        trace_u = np.interp(reads_u - PERIOD / 8, time, columns[:, 2 * index + 1])
        offset, hysteresis, settled = binary_offset(trace_d, trace_u)
        results.append((r["draw"], offset, hysteresis, settled))
    with open(base / "offsets.txt", "w") as handle:
        handle.write("draw offset_mv hysteresis_mv settled\n")
        for name, offset, hysteresis, settled in results:
            h = "-" if hysteresis is None else f"{hysteresis * 1e3:.3f}"
            handle.write(f"{name} {offset * 1e3:.3f} {h} {int(settled)}\n")
    return results
