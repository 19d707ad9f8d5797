"""Hold leak of the detector latches and tail headroom of the detector cells."""

import math
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from kokring import sim
else:
    from . import sim

# latch instances of the detector by kind; regen is the worst of the full-regeneration ones
KINDS = {"pd": ("xpda", "xpdb"), "epd": ("xepda", "xepdb"), "qpd": ("xqpda", "xqpdb"),
         "qpol": ("xqpla", "xqplb"), "fd": ("xfdm", "xfds")}
REGEN = ("epd", "qpd", "qpol")
DETECTOR_CELLS = ["det_latch", "pd_latch", "det_mux", "det_buf", "phase_sum", "pol_mult", "fd_mux"]
CELLS = DETECTOR_CELLS + ["data_shift", "bias"]
LATCHES = ("det_latch", "pd_latch")
TRACK_DEVICE = "Nckp"    # the clock device under the sample pair

DATA_SWING = 0.0625      # V a side at the CTLE output, as the detector bench drives its pins
SOURCE_OHMS = 300.0
EDGE = 30e-12
STATE = 1.0e-9           # each input state is held this long, far beyond the longest run
AVERAGE = 0.3e-9         # averaged at the end of each state


class LatchError(RuntimeError):
    pass


# NETLIST

def subckt_body(text, cell):
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\.ends", text)
    if body is None:
        raise LatchError(f"no subcircuit {cell}")
    return body.group(1).split(), body.group(2)


def instances(text, parent="detector"):
    """Subcircuit instances of the parent: name -> (cell, nets)."""
    _ports, body = subckt_body(text, parent)
    found = {}
    for line in re.sub(r"\n\+", " ", body).splitlines():
        parts = line.split("$")[0].split()
        if not parts or not parts[0].lower().startswith("x"):
            continue
        nets = [p for p in parts[1:] if "=" not in p]
        found[parts[0].lower()] = (nets[-1], nets[:-1])
    return found


def latch_kinds(text):
    """Kind of every latch instance of the detector. A latch that no kind
    names, or a named latch that is missing, fails."""
    found = {name for name, (cell, _nets) in instances(text).items() if cell in LATCHES}
    named = {name for names in KINDS.values() for name in names}
    if found - named:
        raise LatchError(f"detector latches of no kind: {sorted(found - named)}")
    if named - found:
        raise LatchError(f"detector lacks the latches {sorted(named - found)}")
    return {name: kind for kind, names in KINDS.items() for name in names}


TAILS = ("Ntail", "Ntp", "Ntn")     # Ntp and Ntn: one tail a side of a degenerated pair


def tail_drains(text, cell):
    """(device, drain net) of each tail of the cell, empty for a cell without one."""
    _ports, body = subckt_body(text, cell)
    found = []
    for line in body.splitlines():
        parts = line.split()
        if parts and parts[0] in TAILS:
            found.append((parts[0], parts[1]))
    return found


# FIGURES

def hold_leak(states):
    """Per-kind and worst off-side share (%) of the tail in hold.

    states holds one dict per input state, each mapping a latch instance to
    (clock drive v(ckp)-v(ckn) in V, tracking clock device current, tail
    current). A latch holds where its drive is negative. Each latch must hold
    in at least one state, and its figure is its largest share there."""
    worst = {}
    for state in states:
        for name, (drive, track, tail) in state.items():
            if not all(isinstance(v, (int, float)) and math.isfinite(v)
                       for v in (drive, track, tail)):
                raise LatchError(f"{name}: non-finite operating point")
            if tail <= 0:
                raise LatchError(f"{name}: the tail carries no current")
            if drive < 0:
                share = 100.0 * abs(track) / tail
                worst[name] = max(worst.get(name, 0.0), share)
    names = {name for state in states for name in state}
    if not names:
        raise LatchError("no latch in the states")
    if names - worst.keys():
        raise LatchError(f"latches that never hold: {sorted(names - worst.keys())}")
    return worst


def kind_figures(per_latch, kinds=KINDS):
    """latch_hold_leak_<kind>_pct for every kind, the full-regeneration worst,
    and latch_hold_leak_pct with the kind that sets it."""
    figures = {}
    for kind, names in kinds.items():
        missing = [n for n in names if n not in per_latch]
        if missing:
            raise LatchError(f"no hold figure for {missing}")
        figures[kind] = max(per_latch[n] for n in names)
    figures["regen"] = max(figures[k] for k in REGEN if k in figures)
    worst = max(figures, key=figures.get)
    result = {f"latch_hold_leak_{kind}_pct": value for kind, value in figures.items()}
    result["latch_hold_leak_pct"] = figures[worst]
    result["latch_hold_leak_kind"] = worst
    return result


def tail_margins(states):
    """Smallest Vds - Vdsat (V) of every tail over the states, and the
    device with the state that sets it; states map a label to (vds, vdsat)."""
    worst = None
    for index, state in enumerate(states):
        for label, (vds, vdsat) in state.items():
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (vds, vdsat)):
                raise LatchError(f"{label}: non-finite operating point")
            margin = vds - vdsat
            if worst is None or margin < worst[0]:
                worst = (margin, f"{label} in state {index}")
    if worst is None:
        raise LatchError("no tail in the states")
    return worst


# TAILS OF THE OTHER BLOCKS

# current-source devices (lower-case instance name last) in the stack tables of the other
# blocks; a centre DAC stack is represented by its drain device
TAIL_NAMES = {
    "ring": re.compile(r"\.(ntm\d?|nta\d|nat|nbt|ntail|nb4|nu\d4)$"),
    "loop": re.compile(r"\.(ntpre|ntpd|ntfd|nref|npa\d|nna\d)$"),
    "sampler": re.compile(r"_ntail$"),
}


def block_tails(block, margins):
    """Smallest margin (mV) over the tail devices of a block's stack table
    (name -> margin in mV), with the device. A table without a tail fails."""
    pattern = TAIL_NAMES[block]
    tails = {name: value for name, value in margins.items() if pattern.search(name.lower())}
    if not tails:
        raise LatchError(f"no tail device in the {block} table")
    for name, value in tails.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LatchError(f"{name}: non-finite margin")
    name = min(tails, key=tails.get)
    return float(tails[name]), name


def worst_tail(blocks):
    """Smallest tail margin (mV) over blocks given as name -> (margin, device)."""
    if not blocks:
        raise LatchError("no block tails")
    block = min(blocks, key=lambda key: blocks[key][0])
    margin, device = blocks[block]
    return float(margin), f"{block} {device}"


# BENCH

def _node(net, ports):
    # detector pins keep their names in the bench
    return f"v({net})" if net in ports else f"v(xdet.{net})"


def state_plan():
    """Input states in order: data sign and c45 sign, each held STATE seconds.
    Both signs of the data put each clock-by-data latch in hold once, and both
    signs of c45 flip the quadrature product, which clocks the FD latches."""
    return [(+1, +1), (-1, +1), (+1, -1), (-1, -1)]


def _pwl(levels, start):
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        t = start + k * STATE
        if k and level != levels[k - 1]:
            points += [(t - EDGE / 2, levels[k - 1]), (t + EDGE / 2, level)]
    points.append((start + len(levels) * STATE, levels[-1]))
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


def phase_levels(corner, drive=None):
    """High and low level of a buffered ring phase (V)."""
    if drive is None:
        return corner.vdd, corner.vdd - 0.3
    try:
        high, low = float(drive["phase_high_v"]), float(drive["phase_low_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise LatchError(f"phase levels garbled: {error}") from error
    if not (math.isfinite(high) and math.isfinite(low) and 0 < low < high):
        raise LatchError(f"phase levels {high}, {low} out of order")
    return high, low


def deck(corner, text, drive=None):
    """The detector with the real data_shift in front, its ring phases held at
    the buffered levels, stepped through the states of state_plan. Returns the
    deck body and the probe names."""
    plan = state_plan()
    start = 0.2e-9
    high, low = phase_levels(corner, drive)
    middle = corner.vdd - 0.15
    data = [sign for sign, _c45 in plan]
    c45 = [sign for _data, sign in plan]
    # zero differential at the operating point, so the coupling caps start balanced
    data_p = _pwl([middle] + [middle + DATA_SWING * s for s in data], start - STATE)
    data_n = _pwl([middle] + [middle - DATA_SWING * s for s in data], start - STATE)
    c45_p = _pwl([high] + [high if s > 0 else low for s in c45], start - STATE)
    c45_n = _pwl([low] + [low if s > 0 else high for s in c45], start - STATE)
    lines = [f"Vdd vdd 0 {corner.vdd:g}", "Ibias bsup ibias_in 50u",
             f"Vbias bsup 0 {corner.vdd:g}", "xbias ibias_in vbn vbgm bsup 0 bias",
             "Cbn vbn 0 1p", "Cbgm vbgm 0 1p", f"Ven fd_en 0 {corner.vdd:g}",
             f"Vctp ctsp 0 PWL({data_p})", f"Vctn ctsn 0 PWL({data_n})",
             f"Rctp ctsp ctp {SOURCE_OHMS:g}", f"Rctn ctsn ctn {SOURCE_OHMS:g}",
             "xshift ctp ctn dp dn vdd 0 data_shift"]
    fixed = {"c0": +1, "c90": +1, "c135": +1}
    for name, sign in fixed.items():
        lines += [f"V{name}p {name}p 0 {high if sign > 0 else low:.5f}",
                  f"V{name}n {name}n 0 {low if sign > 0 else high:.5f}"]
    lines += [f"Vc45p c45p 0 PWL({c45_p})", f"Vc45n c45n 0 PWL({c45_n})",
              "xdet dp dn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn "
              "vbn vbgm vdd 0 detector",
              "Rpdp pdp 0 1e9", "Rfdp fdp 0 1e9", "Rpdn pdn 0 1e9", "Rfdn fdn 0 1e9"]

    kinds = latch_kinds(text)
    parts = instances(text)
    top, _body = subckt_body(text, "detector")
    probes = []
    for name in sorted(kinds):
        cell, nets = parts[name]
        ports, _body = subckt_body(text, cell)
        pins = dict(zip(ports, nets))
        probes.append(("drive", name, f"{_node(pins['ckp'], top)}-{_node(pins['ckn'], top)}"))
        probes.append(("track", name, f"@n.xdet.{name}.{TRACK_DEVICE.lower()}[ids]"))
    for name, (cell, nets) in sorted(parts.items()):
        for device, drain in tail_drains(text, cell):
            # a cell's single Ntail goes by the instance name, the latches' hold leak reads it
            key = name if device == "Ntail" else f"{name}.{device}"
            probes.append(("tail", key, f"@n.xdet.{name}.{device.lower()}[ids]"))
            probes.append(("vds", key, f"v(xdet.{name}.{drain})"))
            probes.append(("vdsat", key, f"@n.xdet.{name}.{device.lower()}[vdssat]"))
    saves = [p[2] for p in probes if p[2].startswith("@")]
    stop = start + len(plan) * STATE
    lines += [".options method=gear", ".save " + " ".join(saves) + " all",
              f".tran 2p {stop:.6e}", ".control", "run"]
    for k, (_what, _name, expression) in enumerate(probes):
        lines.append(f"let p{k} = {expression}")
    for index in range(len(plan)):
        end = start + (index + 1) * STATE - 5e-12
        for k in range(len(probes)):
            lines += [f"meas tran s{index}p{k} avg p{k} from={end - AVERAGE:.5e} to={end:.5e}",
                      f'echo "s{index}p{k} = $&s{index}p{k}"']
    lines.append(".endc")
    return "\n".join(lines), probes, len(plan)


def measure(corner_name=None, drive=None, tag="latch"):
    """Hold leak of every detector latch kind and the tail headroom of every
    detector cell, from one transient through the input states."""
    corner = sim.current_corner(corner_name)
    text = sim.netlist_text(CELLS) + "\n" + (sim.ROOT / "spice" / "detector.sp").read_text()
    body, probes, count = deck(corner, text, drive)
    body = f".include {sim.ROOT / 'spice' / 'detector.sp'}\n" + body
    folder = sim.run_dir(f"latch/{corner.name}/{tag}")
    log = sim.run(folder, corner, body, title="* detector latch hold", cells=CELLS)
    names = [f"s{i}p{k}" for i in range(count) for k in range(len(probes))]
    values = sim.figures(log, names)
    leak_states, tail_states = [], []
    for index in range(count):
        got = {(what, name): values[f"s{index}p{k}"]
               for k, (what, name, _e) in enumerate(probes)}
        tails = {name: abs(v) for (what, name), v in got.items() if what == "tail"}
        leak_states.append({name: (v, got[("track", name)], tails[name])
                            for (what, name), v in got.items() if what == "drive"})
        tail_states.append({(name if "." in name else f"{name}.Ntail"):
                            (got[("vds", name)], got[("vdsat", name)])
                            for (what, name) in got if what == "vds"})
    per_latch = hold_leak(leak_states)
    result = kind_figures(per_latch)
    margin, device = tail_margins(tail_states)
    result["detector_tail_headroom_mv"] = margin * 1e3
    result["detector_tail_device"] = device
    drives = {name: min(abs(state[name][0]) for state in leak_states) for name in per_latch}
    result.update({f"latch_drive_{kind}_mv": 1e3 * min(drives[n] for n in names)
                   for kind, names in KINDS.items()})
    with open(folder / "latches.txt", "w") as handle:
        handle.write("latch hold_leak_pct smallest_drive_mv\n")
        for name in sorted(per_latch):
            handle.write(f"{name} {per_latch[name]:.2f} {1e3 * drives[name]:.1f}\n")
        handle.write("tail state vds_mv vdsat_mv\n")
        for index, state in enumerate(tail_states):
            for label, (vds, vdsat) in sorted(state.items()):
                handle.write(f"{label} {index} {vds * 1e3:.1f} {vdsat * 1e3:.1f}\n")
    print(f"latch hold leak set by {result['latch_hold_leak_kind']}, tail headroom by {device}",
          file=sys.stderr)
    return result


if __name__ == "__main__":
    for key, value in measure(sys.argv[1] if len(sys.argv) > 1 else None).items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
