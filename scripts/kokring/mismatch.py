"""Input offsets of the latches that make decisions, from seeded threshold draws.

Every device of a drawn latch gets its own threshold shift (BSIM-CMG delvtrand), a
normal draw with a sigma of 15 mV over the square root of its fin count (nfin times
nf). Each draw has a fixed seed with a readable name, so the same draw is the same die
at every corner.

Each draw's input offset is found at speed: the clock runs at its 4 GHz rate from its
real driver cell, and the differential input at the pins that the latch decides on is
moved in clock windows, each step chosen from the previous window's reading. The
binary latches are searched on their decisions and the PD latch on its mean held
output.
"""

import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from kokring import detector, latch, sim
else:
    from . import detector, latch, sim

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

# the PD latch: a bisection on its mean held output
PD_STEP_FIRST = 128e-3         # V, first step, for a reach of 256 mV
PD_STEPS = 10
# The last step sets the bracket, 0.25 mV, far below the tens of mV that the draws give.
PD_RESOLUTION = PD_STEP_FIRST * 0.5 ** (PD_STEPS - 1)
PD_WINDOW_CYCLES = 2           # a settling hold, then the hold that is read
PD_SIGN_V = 1e-6               # mean held output that counts as a whole sign
PD_APPLY = 20e-12              # step and reset pulses after each read window
PD_RESET_TAU = 1e-12
PD_RAMP = 2e-12
DECK_COPIES = 16               # copies in one deck; more run in further decks, one after another
SLOPE_CYCLES = 4               # summed-phase cycles read after the lead
SLOPE_HALF_SPAN = 2e-12        # central difference about each crossing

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
    """A 64-bit seed from a readable draw name, the first 8 bytes of its sha256 read
    little-endian."""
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
    try:
        ports, body = latch.subckt_body(cell_text, cell)
    except latch.LatchError as error:
        raise MismatchError(str(error)) from error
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
    cell_devices = list(cell_devices)
    if not isinstance(name, str) or not name:
        raise MismatchError("a draw needs a name")
    if not cell_devices or not all(float(fins) >= 1 for _device, fins in cell_devices):
        raise MismatchError(f"draw {name}: no devices, or one without fins")
    rng = np.random.default_rng(seed_of(name))
    return {device: float(rng.standard_normal()) * sigma_one_fin / math.sqrt(fins)
            for device, fins in cell_devices}


def drawn_cell(cell_text, cell, new_name, shifts):
    """A copy of the cell under a new name with each device's delvtrand set."""
    if not all(math.isfinite(float(shift)) for shift in shifts.values()):
        raise MismatchError(f"non-finite threshold shift in {cell}")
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


def _param_text(params):
    return " ".join(f"{key}={value:g}" for key, value in params.items())


RAILS = {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vbgm": "vbgm"}


def instance_names(text, parent="detector"):
    _ports, body = latch.subckt_body(text, parent)
    names = []
    for line in re.sub(r"\n\+", " ", body).splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            names.append(words[0].lower())
    return names


def port_nets(text, cell, nets, wanted=("dp", "dn", "ckp", "ckn", "qp", "qn")):
    """Nets on the named ports of a cell's instance."""
    ports = [word for word in latch.subckt_body(text, cell)[0] if "=" not in word]
    if len(ports) != len(nets):
        raise MismatchError(f"{cell} has {len(ports)} ports, its instance {len(nets)} nets")
    found = dict(zip(ports, nets))
    missing = [port for port in wanted if port not in found]
    if missing:
        raise MismatchError(f"{cell} lacks the ports {missing}")
    return found


def phase_drivers(text, kind):
    """Instances of the detector between the ring phases and the latch pair's phase
    input: those on the phase nets, and those on any inner net that they use."""
    plan = DETECTOR_KINDS[kind]
    ports = {word for word in latch.subckt_body(text, "detector")[0] if "=" not in word}
    nets_a, cell, _params = instance(text, plan["latches"][0])
    pins = port_nets(text, cell, nets_a)
    todo, seen, found = [pins["dp"], pins["dn"]], set(), []
    while todo:
        net = todo.pop()
        if net in seen or net in ports:
            continue
        seen.add(net)
        for name in instance_names(text):
            if name in plan["latches"] or name in found:
                continue
            nets, _cell, _params = instance(text, name)
            if net in nets:
                found.append(name)
                todo += nets
    return found


def _mapped(name, nets, cell, params, mapping):
    missing = [net for net in nets if net not in mapping]
    if missing:
        raise MismatchError(f"{name}: no deck net for {missing}")
    return f"{name} {' '.join(mapping[net] for net in nets)} {cell} {_param_text(params)}".rstrip()


def detector_cells(kind, text=None):
    """Leaf cells that the kind's decks take, read from the detector's instances."""
    plan = DETECTOR_KINDS[kind]
    if text is None:
        text = (sim.ROOT / "spice" / "detector.sp").read_text()
        text += "\n" + sim.netlist_text([instance(text, plan["latches"][0])[1]])
    names = [*plan["latches"], plan["buffer"], plan["mux"], *phase_drivers(text, kind)]
    cells = {instance(text, name)[1] for name in names}
    return sorted(cells) + ["data_shift", "bias", "phase_buf"]


def _detector_plan(text, kind):
    plan = DETECTOR_KINDS[kind]
    (nets_a, cell, params_a), (nets_b, cell_b, params_b) = \
        (instance(text, name) for name in plan["latches"])
    pins_a, pins_b = port_nets(text, cell, nets_a), port_nets(text, cell_b, nets_b)
    if cell_b != cell or params_a != params_b or \
            (pins_a["dp"], pins_a["dn"]) != (pins_b["dp"], pins_b["dn"]):
        raise MismatchError(f"{kind}: the pair is not two like latches on one input")
    buffer = instance(text, plan["buffer"])
    ports = [word for word in latch.subckt_body(text, "detector")[0] if "=" not in word]
    data = [net for net in buffer[0] if net in ports and net not in RAILS]
    return {"cell": cell, "params": params_a, "latches": ((nets_a, pins_a), (nets_b, pins_b)),
            "buffer": buffer, "mux": instance(text, plan["mux"]), "data": data,
            "phase": (pins_a["dp"], pins_a["dn"]), "ports": ports}


def _deck_supplies(corner, kind):
    data_p, data_n = _alternating(corner.vdd, PERIOD / 2, _run_stop(kind))
    return [f"Vdd vdd 0 {corner.vdd:g}", "Ibias bsup ibias_in 50u",
            f"Vbias bsup 0 {corner.vdd:g}", "xbias ibias_in vbn vbgm bsup 0 bias",
            "Cbn vbn 0 1p", "Cbgm vbgm 0 1p",
            f"Vctp ctsp 0 PWL({data_p})", f"Vctn ctsn 0 PWL({data_n})"]


def _data_lines(group, data, mapping):
    mapping.update({data[0]: f"dp{group}", data[1]: f"dn{group}"})
    return [f"Rctp{group} ctsp ctp{group} {DATA_SOURCE_OHMS:g}",
            f"Rctn{group} ctsn ctn{group} {DATA_SOURCE_OHMS:g}",
            f"xshift{group} ctp{group} ctn{group} dp{group} dn{group} vdd 0 data_shift"]


def detector_copies(corner, drive, text, kind, copies, group=4, label=None, drawer=draw,
                    first=0):
    """A detector latch pair as the detector uses it, once a copy: the data through the
    data shifter (one for every group buffers, as in the detector), the pair's own
    buffer, both latches drawn, and the pair's mux as their load, each copied from its
    instance line. Each latch takes its phase input on its own, from the Thevenin source
    of the phase's real driver: the ring stage for a ring phase, else the stages that
    drive it, whose common mode a matched copy in the deck sets. Copy c is die first+c."""
    plan = _detector_plan(text, kind)
    label = label or kind
    phase_p, phase_n = plan["phase"]
    ring = _drive_values(drive)
    lines = _deck_supplies(corner, kind)
    if phase_p in plan["ports"]:
        phase_cm, phase_ohms = f"{ring['common_v']:.5f}", ring["source_ohms"]
    else:
        drivers = phase_drivers(text, kind)
        if not drivers:
            raise MismatchError(f"{kind}: nothing drives {phase_p}")
        mapping = {**RAILS, **{net: "rcm" for net in plan["ports"] if net not in RAILS},
                   phase_p: "gp", phase_n: "gn"}
        conductance = 0.0
        for name in drivers:
            nets, cell, params = instance(text, name)
            mapping.update({net: f"g_{net}" for net in nets if net not in mapping})
            lines.append(_mapped(name, nets, cell, params, mapping))
            if phase_p in nets:
                conductance += 1 / (driver_ohms(text, cell, params) * corner.res_scale)
        lines += [f"Vrcm rcm 0 {ring['common_v']:.5f}", "Bgcm gcm 0 V=(v(gp)+v(gn))/2"]
        phase_cm, phase_ohms = "v(gcm)", 1 / conductance
    cells, records = [], []
    cell = plan["cell"]
    cell_devices = devices(text, cell, plan["params"])
    buffer_nets, buffer_cell, buffer_params = plan["buffer"]
    mux_nets, mux_cell, mux_params = plan["mux"]
    data_map = {}
    for c in range(copies):
        die = first + c
        g = c // group
        if c % group == 0:
            lines += _data_lines(g, plan["data"], data_map)
        inner = lambda net, c=c: f"{net}_{c}"
        mapping = dict(RAILS, **data_map)
        for nets in [buffer_nets, mux_nets] + [nets for nets, _pins in plan["latches"]]:
            mapping.update({net: inner(net) for net in nets if net not in mapping})
        lines.append(_mapped(f"xbuf{c}", buffer_nets, buffer_cell, buffer_params, mapping))
        for side, (nets, pins) in zip("ab", plan["latches"]):
            tag = f"{side}{c}"
            draw_name = f"{label}/die{die:02d}/{side}"
            new = f"{cell}_{kind}{tag}"
            cells.append(drawn_cell(text, cell, new, drawer(draw_name, cell_devices)))
            own = dict(mapping, **{phase_p: f"d{tag}p", phase_n: f"d{tag}n"})
            lines.append(_mapped(f"x{kind}{tag}", nets, new, plan["params"], own))
            records.append(_record(tag, side, (f"d{tag}p", f"d{tag}n"), phase_cm, phase_ohms,
                                   (mapping[pins["qp"]], mapping[pins["qn"]]),
                                   f"v({mapping[pins['ckp']]},{mapping[pins['ckn']]})",
                                   draw_name))
        lines.append(_mapped(f"xmux{c}", mux_nets, mux_cell, mux_params, mapping))
    return cells, lines, records


def phase_deck(corner, drive, text, kind="pd", crossing=100e-12):
    """The latch pair undrawn as the detector places it, its phase from the ring stage's
    sines through the phase buffers and the detector's own summing stages, for the slope
    of the phase at the latch input. Returns the deck lines and the phase nets."""
    plan = _detector_plan(text, kind)
    phase_p, phase_n = plan["phase"]
    lines = _deck_supplies(corner, kind) + [f"Vfeed vfeed 0 {corner.vdd:g}"]
    lines += detector.ring_sources(_drive_values(drive), 1 / PERIOD, crossing).splitlines()
    mapping = {**RAILS, **{net: net for net in plan["ports"]
                           if re.fullmatch(r"c\d+[pn]", net)}}
    lines += _data_lines(0, plan["data"], mapping)
    names = [*phase_drivers(text, kind), *DETECTOR_KINDS[kind]["latches"],
             DETECTOR_KINDS[kind]["buffer"], DETECTOR_KINDS[kind]["mux"]]
    for name in names:
        nets, cell, params = instance(text, name)
        mapping.update({net: net for net in nets if net not in mapping})
        lines.append(_mapped(name, nets, cell, params, mapping))
    return lines, (phase_p, phase_n)


def crossing_slope(time, signal, after=0.0, half_span=SLOPE_HALF_SPAN):
    """Mean |dV/dt| (V/s) of a signal at its rising and at its falling zero crossings
    after a time, each by a central difference over +-half_span, and the smaller."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size != signal.size or time.size < 4 or \
            not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MismatchError("the phase trace is missing or garbled")
    if np.any(np.diff(time) <= 0):
        raise MismatchError("the phase trace's time does not rise")
    crossings = detector.zero_crossings(time, signal)
    keep = (crossings > after + half_span) & (crossings < time[-1] - half_span)
    crossings = crossings[keep]
    slopes = (np.interp(crossings + half_span, time, signal) -
              np.interp(crossings - half_span, time, signal)) / (2 * half_span)
    rising, falling = slopes[slopes > 0], -slopes[slopes < 0]
    if rising.size < 2 or falling.size < 2:
        raise MismatchError(f"the phase crosses zero {rising.size} times rising and "
                            f"{falling.size} falling, two of each are needed")
    up, down = float(np.mean(rising)), float(np.mean(falling))
    return {"rising": up, "falling": down, "slope": min(up, down)}


def level_shift(time, signal, level, after=0.0):
    """Time (s) from the signal's zero crossings to where it stands at +level or -level,
    read along each edge: the mean over the rising and over the falling crossings for
    each sign of level, the largest of the four. A level that an edge never reaches
    before the next zero crossing fails."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size != signal.size or time.size < 4 or \
            not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MismatchError("the phase trace is missing or garbled")
    level = abs(float(level))
    if not math.isfinite(level):
        raise MismatchError(f"level {level!r} is not finite")
    worst = 0.0
    for trace in (signal, -signal):
        for target in (level, -level):
            zeros = detector.zero_crossings(time, trace, 1)
            levels = detector.zero_crossings(time, trace - target)
            every = detector.zero_crossings(time, trace)
            shifts = []
            for zero in zeros[zeros > after]:
                if target > 0:
                    later, fence = levels[levels >= zero], every[every > zero + 1e-13]
                    if not later.size or (fence.size and later[0] > fence[0]):
                        continue
                    shifts.append(later[0] - zero)
                else:
                    earlier, fence = levels[levels <= zero], every[every < zero - 1e-13]
                    if not earlier.size or (fence.size and earlier[-1] < fence[-1]):
                        continue
                    shifts.append(zero - earlier[-1])
            if len(shifts) < 2:
                raise MismatchError(f"the phase edges do not reach {target * 1e3:.1f} mV "
                                    "between their zero crossings")
            worst = max(worst, float(np.mean(shifts)))
    return worst


def phase_slope(kind, corner, drive, folder):
    """Slope (V/s) of the latch pair's differential phase input at its zero crossings,
    the smaller of rising and falling, from the phase deck, as crossing_slope gives it,
    with shift_of(level), the level_shift of that trace."""
    text = _detector_text(kind)
    lines, (phase_p, phase_n) = phase_deck(corner, drive, text, kind)
    stop = (LEAD_CYCLES + SLOPE_CYCLES) * PERIOD
    time, columns = _run(folder, corner, lines, stop, [f"v({phase_p},{phase_n})"],
                         f"* {kind} phase slope", detector_cells(kind), (1e-12,))
    after = LEAD_CYCLES * PERIOD
    found = crossing_slope(time, columns[:, 0], after)
    found["shift_of"] = lambda level: level_shift(time, columns[:, 0], level, after)
    return found


# SERVOS

def binary_steps():
    return [STEP_FIRST * STEP_RATIO ** n for n in range(UPDATES)]


def _run_stop(kind):
    cycles = PD_WINDOW_CYCLES * (PD_STEPS + 1) if kind == "pd" else 4 * UPDATES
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


def pd_steps():
    return [PD_STEP_FIRST * 0.5 ** n for n in range(PD_STEPS)]


def pd_read_centres(first_mid):
    """Mid-hold instants of the read windows, after one settling hold each."""
    return [first_mid + (PD_WINDOW_CYCLES * (k + 1) - 1) * PERIOD for k in range(PD_STEPS + 1)]


def _pulses(pulses, ramp=2e-12):
    """PWL of (begin, end, value) pulses, each ramped over ramp at both ends so that its
    integral is value times (end - begin)."""
    points = [(0.0, 0.0)]
    for begin, end, value in sorted(pulses):
        points += [(begin, 0.0), (begin + ramp, value), (end, value), (end + ramp, 0.0)]
    return _pwl(points)


def pd_servo(records, mids):
    """A bisection a latch on its mean held output. In each read window an integrator
    takes the held output over the hold, as its mean; a pulse after the window steps the
    input against that mean's sign by the window's step, and a second pulse clears the
    integrator. The input starts at zero and the steps halve."""
    steps = pd_steps()
    lines = []
    for group, first in mids.items():
        centres = pd_read_centres(first)
        reads, applies, resets = [], [], []
        for k, middle in enumerate(centres):
            reads.append((middle - PERIOD / 2, middle + PERIOD / 2, 1.0))
            if k == PD_STEPS:
                break
            begin = middle + PERIOD / 2 + 2 * PD_RAMP
            applies.append((begin, begin + PD_APPLY, steps[k] * SERVO_CAP / PD_APPLY))
            begin += PD_APPLY + 2 * PD_RAMP
            resets.append((begin, begin + PD_APPLY, SERVO_CAP / PD_RESET_TAU))
        lines += [f"Vrd{group} rd{group} 0 PWL({_pulses(reads, PD_RAMP)})",
                  f"Vap{group} ap{group} 0 PWL({_pulses(applies, PD_RAMP)})",
                  f"Vrs{group} rs{group} 0 PWL({_pulses(resets, PD_RAMP)})"]
    saves = []
    for r in records:
        tag, g = r["tag"], r["group"]
        lines += _sources(r, f"v(x{tag})")
        gate = f"0.5*(1+tanh(-{r['drive']}/{GATE_V:g}))"
        held = f"(v({r['outputs'][0]})-v({r['outputs'][1]}))"
        lines += [f"Ca{tag} a{tag} 0 {SERVO_CAP:g}", f"Ra{tag} a{tag} 0 1e12",
                  f"Ba{tag} a{tag} 0 I=v(rs{g})*v(a{tag})-v(rd{g})*{gate}*{held}*"
                  f"{SERVO_CAP / (PERIOD / 2):.6e}",
                  f"Cx{tag} x{tag} 0 {SERVO_CAP:g}", f"Rx{tag} x{tag} 0 1e12",
                  f"Bx{tag} x{tag} 0 I=v(ap{g})*tanh(v(a{tag})/{PD_SIGN_V:g})",
                  # Both integrators hang on 1e12 ohm alone at DC, so an operating point
                  # found by gmin stepping may leave them anywhere within ngspice's current
                  # tolerance: 0.145 mV on one ss_hot die. They start from zero.
                  f".ic v(x{tag})=0 v(a{tag})=0"]
        saves += [f"v(x{tag})", f"v(a{tag})"]
    return lines, saves


def pd_balance(inputs, readings):
    """Balance point (V) of a PD latch from its bisection, and the bracket (V) that holds
    it: inputs are the input and readings the mean held output of each read window.
    Every step must be the one that the deck's rule gives on its reading, the readings
    must change sign, and those of each sign must lie on their own side. The zero is
    interpolated between the nearest readings of either sign."""
    inputs, readings = np.asarray(inputs, float), np.asarray(readings, float)
    count = PD_STEPS + 1
    if inputs.shape != (count,) or readings.shape != (count,) or \
            not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(readings)):
        raise MismatchError(f"PD bisection: {inputs.size} inputs and {readings.size} "
                            f"readings, {count} finite ones of each are needed")
    # The servo's input can creep by tens of uV before the first step (0.036 mV for one
    # die at ff_cold); the zero is read between the windows' own inputs, so a start within
    # half the resolution of zero leaves the bracket as it is.
    if abs(inputs[0]) > 0.5 * PD_RESOLUTION:
        raise MismatchError(f"PD bisection starts at {inputs[0] * 1e3:.3f} mV, not zero")
    for k, step in enumerate(pd_steps()):
        planned = -step * math.tanh(readings[k] / PD_SIGN_V)
        taken = inputs[k + 1] - inputs[k]
        if abs(taken - planned) > 0.1 * step:
            raise MismatchError(f"PD bisection step {k} took {taken * 1e3:.3f} mV where its "
                                f"reading plans {planned * 1e3:.3f} mV")
    if np.any(readings == 0):
        return float(inputs[np.argmax(readings == 0)]), 0.0
    low, high = readings < 0, readings > 0
    if not low.any() or not high.any():
        sign = "positive" if high.any() else "negative"
        raise MismatchError(f"the mean held output stays {sign} from "
                            f"{inputs.min() * 1e3:.2f} to {inputs.max() * 1e3:.2f} mV: "
                            "no balance point in reach")
    below = int(np.flatnonzero(low)[np.argmax(inputs[low])])
    above = int(np.flatnonzero(high)[np.argmin(inputs[high])])
    if inputs[below] >= inputs[above]:
        raise MismatchError("the mean held output does not rise with the input")
    width = float(inputs[above] - inputs[below])
    if width > 1.5 * PD_RESOLUTION:
        raise MismatchError(f"PD bracket {width * 1e3:.3f} mV is wider than the resolution")
    zero = inputs[below] - readings[below] * width / (readings[above] - readings[below])
    return float(zero), width


# RUNS

SAMPLER_CELLS = ["samp_latch", "phase_buf", "cml2cmos", "bias"]


def _detector_text(kind):
    return sim.netlist_text(detector_cells(kind)) + "\n" + \
        (sim.ROOT / "spice" / "detector.sp").read_text()


def _copies(kind, corner, drive, copies, drawer=draw, first=0):
    if kind == "sampler":
        if first:
            raise MismatchError("sampler copies start at die 0")
        cells = SAMPLER_CELLS
        return cells, sampler_copies(corner, drive, sim.netlist_text(cells), copies,
                                     drawer=drawer)
    return detector_cells(kind), detector_copies(corner, drive, _detector_text(kind), kind,
                                                 copies, drawer=drawer, first=first)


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


def _read_draws(kind, records, mids, time, columns):
    """(draw, offset V or None, hysteresis or bracket V, settled) a record. A PD draw
    without a balance point keeps no offset, and its error is printed."""
    results = []
    for index, r in enumerate(records):
        first, second = columns[:, 2 * index], columns[:, 2 * index + 1]
        if kind == "pd":
            centres = np.array(pd_read_centres(mids[r["group"]]))
            try:
                offset, bracket = pd_balance(np.interp(centres, time, first),
                                             np.interp(centres + PERIOD / 2 + 1.5 * PD_RAMP,
                                                       time, second))
            except MismatchError as error:
                print(f"{r['draw']}: {error}", file=sys.stderr, flush=True)
                results.append((r["draw"], None, None, False))
                continue
            results.append((r["draw"], offset, bracket, True))
            continue
        group_first = mids[r["group"]]
        reads = group_first - PERIOD + PERIOD * np.array([4 * n + 1 for n in range(UPDATES + 1)])
        reads_u = reads + 2 * PERIOD
        trace_d = np.interp(reads - PERIOD / 8, time, first)
        trace_u = np.interp(reads_u - PERIOD / 8, time, second)
        offset, hysteresis, settled = binary_offset(trace_d, trace_u)
        results.append((r["draw"], offset, hysteresis, settled))
    return results


def run_kind(kind, corner, drive, draws=DRAWS, tag=None, drawer=draw, dies=None):
    """Every draw of one kind at the corner: a list of (draw name, offset V or None,
    hysteresis or PD bracket V or None, settled). drawer(name, devices) gives a draw's
    shifts. Detector kinds may take whole dies instead of draws, both latches of each,
    in decks of DECK_COPIES dies run one after another."""
    if kind not in KINDS:
        raise MismatchError(f"no latch kind {kind!r}")
    if dies is not None:
        if kind == "sampler" or int(dies) < 1:
            raise MismatchError(f"{kind}: whole dies are for detector kinds, one or more")
        draws = 2 * int(dies)
    if draws < 2:
        raise MismatchError("a kind needs at least two draws")
    base = sim.run_dir(f"mismatch/{corner.name}/{tag or kind}")
    mids = clock_timing(kind, corner, drive, base / "timing")
    copies = -(-draws // 2)
    per_deck = copies if kind == "sampler" else DECK_COPIES
    results = []
    for first in range(0, copies, per_deck):
        count = min(per_deck, copies - first)
        cells, (drawn, lines, records) = _copies(kind, corner, drive, count, drawer, first)
        records = records[:draws - 2 * first]
        if kind == "pd":
            servo, saves = pd_servo(records, mids)
        else:
            servo, saves = binary_servo(records, mids)
        folder = base / ("draws" if first == 0 else f"draws{first:02d}")
        time, columns = _run(folder, corner, drawn + lines + servo, _run_stop(kind), saves,
                             f"* {kind} latch offsets, seeded draws", cells, MAX_STEPS[kind])
        if columns.shape[1] != len(saves):
            raise MismatchError(f"{kind}: {columns.shape[1]} servo columns for {len(saves)}")
        results += _read_draws(kind, records, mids, time, columns)
    with open(base / "offsets.txt", "w") as handle:
        handle.write("draw offset_mv hysteresis_or_bracket_mv settled\n")
        for name, offset, spread, settled in results:
            value = "-" if offset is None else f"{offset * 1e3:.3f}"
            h = "-" if spread is None else f"{spread * 1e3:.3f}"
            handle.write(f"{name} {value} {h} {int(settled)}\n")
    return results
