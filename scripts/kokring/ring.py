"""Ring oscillator benches: band table, centring, gain, start-up snapshot, supply current,
stack headroom, phase noise and the check of the table against the slice."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import sim

CELLS = ["ring_cell", "centre_dac", "phase_buf", "bias", "rx_term", "ctle", "data_shift",
         "det_buf", "phase_sum", "det_latch", "pd_latch", "samp_latch", "cml2cmos"]
SLICE_CELLS = CELLS + ["det_mux", "pol_mult", "fd_mux", "summer", "offset_dac"]
SUPPLY_CELLS = ["ring_cell", "centre_dac", "phase_buf", "bias"]
BENCH_CURRENT = 50e-6
NODES = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]
# Varactor gates of every stage. Their coupling capacitors hold the gate a swing-dependent
# amount off its bias, so a start that leaves them at the bias skews the ring's two halves
# for a few ns.
GATES = [f"xs{k}.{gate}" for k in range(4) for gate in ("ghp", "ghn", "gmp", "gmn", "glp", "gln")]
BANDS = 16                     # a range; band codes 16 to 31 are the low range's 0 to 15
LOW_RANGE = 16
CODES = 32
CEN_MID = 16
VCTRL_MID = 0.35
VCTRL_SWEEP = (0.20, 0.30, 0.35, 0.40, 0.50)
CEN_SWEEP = (0, 8, 15, 16, 17, 24, 31)
F_TARGET = 4e9

# LOADS OF THE SUPPLY BENCH
# Each detector phase drives the data pairs of two det_latch cells and s0 the clock pairs
# of five samp_latch cells and a cml2cmos input. The bench lumps each group into one pair
# of the same flavour and fin count on its own tail, with the drains where the cells hold
# them: the detector pairs into their load resistors and the sampler clock pairs into a
# stand-in for the upper pairs' sources.
LOADS = {
    "c": {"model": "nmos_slvt", "fins": 120, "tail_fins": 14, "rload": 575},
    "s": {"model": "nmos_rvt", "fins": 360, "tail_fins": 120, "rload": 0},
}
UPPER_SOURCE_DROP = 0.34
CONVERTER_FINS = 12


def _load_lines():
    lines = [f"Vxs xs 0 {{vdd-{UPPER_SOURCE_DROP}}}"]
    for phase in ["c0", "c45", "c90", "c135", "s0"]:
        load = LOADS["s" if phase == "s0" else "c"]
        nf = load["fins"] // 4
        for side, other in (("p", "n"), ("n", "p")):
            drain = f"l{phase}{other}" if load["rload"] else "xs"
            lines.append(f"Nl{phase}{side} {drain} {phase}{side} t{phase} 0 {load['model']} "
                         f"l=20n nfin=4 nf={nf}")
            if load["rload"]:
                lines.append(f"Rl{phase}{other} vdd l{phase}{other} {{{load['rload']}*res_scale}}")
        lines.append(f"Nt{phase} t{phase} vbn 0 0 nmos_lvt l=20n nfin=4 nf={load['tail_fins'] // 4}")
    lines += [f"Nconvp cvm s0p cvt 0 nmos_slvt l=20n nfin=4 nf={CONVERTER_FINS // 4}",
              f"Nconvn cva s0n cvt 0 nmos_slvt l=20n nfin=4 nf={CONVERTER_FINS // 4}",
              "Rconv cvt 0 {1.5k*res_scale}", "Vconv cvm 0 {vdd-0.25}", "Vconva cva 0 {vdd-0.25}"]
    return lines


# Start-up phases: stage k lags by 45k degrees, with the amplitude of each side
# close to the settled one, which falls as the band code raises the auxiliary share.
# The start common mode must sit on the running one, because the varactor coupling
# capacitors hold any error and pull the frequency with their 1.5 ns time constant (0.9%
# over 6 ns at ss_cold from a start 24 mV low). The sweep decks therefore take it from the
# balanced operating point of each point; START_DROP is the guess of the decks that don't.
START_DROP = 0.17


def start_amplitude(band):
    return 0.11 - 0.004 * (band % BANDS)

T_SETTLE = 0.4e-9
T_STOP = 1.5e-9
T_STEP = 4e-12
# The low range reaches down to about 2.3 GHz at ss_cold, too few periods for the window above,
# and its top bands settle slowly, so its points run longer.
LOW_SETTLE = 1e-9
LOW_STOP = 3e-9

# INTEGRATION
# The simulated ring frequency depends on the integration method and step limit: at tt,
# band 6, gear runs 0.29% slower at a 4 ps limit than at 2 ps and 0.37% slower than at 1 ps,
# and trapezoidal 0.10% slower at 4 ps than at 1 ps. The table therefore runs with the
# lane's method and first step limit, so that it gives the frequency of the ring in the lane.
METHOD = "gear"
MAX_STEP = 4e-12
# Node shunt, relative tolerance and step limit of each try. With the samplers and loads
# around the ring, gear stops on a time step at a few bands, which a tighter tolerance or
# stronger shunts cure. The stops fall on edges of the clock converter xcmosclk; the log
# names ibias only because it is the first node checked. The 10 nS shunts slow the ring by
# 0.05% at tt, the tolerance moves it by under 0.01%. At ff_hot the top band stops at every
# shunt at a 4 ps limit, and runs at 2 ps, which moves the frequency by up to 0.37% (the lane
# retries the same way).
TRIES = ((1e10, 1e-3, MAX_STEP), (1e10, 1e-4, MAX_STEP), (1e9, 1e-4, MAX_STEP),
         (1e8, 1e-4, MAX_STEP), (1e9, 1e-4, 2e-12), (1e9, 1e-4, 1e-12))


class RingError(ValueError):
    pass


# DECK

def _bits(prefix, code, width):
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


def _band_bits(band):
    """Range pin and band pins of a band code, 16 to 31 being the low range."""
    if not 0 <= int(band) < 2 * BANDS:
        raise RingError(f"band code {band} lies outside 0 to {2 * BANDS - 1}")
    return {"range": int(band) // BANDS, **_bits("b", int(band) % BANDS, 4)}


def _start_swings(band):
    swings = {}
    for k in range(4):
        swing = start_amplitude(band) * np.cos(np.pi / 4 * k)
        swings[f"p{k}"] = swing
        swings[f"n{k}"] = -swing
    return swings


def _start_values(vdd, band):
    return {node: vdd - START_DROP + swing for node, swing in _start_swings(band).items()}


def _start_ic(prefix="xring."):
    """Initial conditions on the stage outputs, about the common mode ic_cm, taken
    from parameters so that a sweep can change them between runs."""
    return ".ic " + " ".join(f"v({prefix}{n})={{ic_cm+ic_{n}}}" for n in NODES)


def _start_common_mode(prefix="xring."):
    """Control lines that set ic_cm to the mean of the stage outputs at the balanced
    operating point, which is also their mean with the ring running (each load carries
    half the cell current on average)."""
    mean = " + ".join(f"v({prefix}{n})" for n in NODES)
    return ["op", f"let ring_cm = ({mean}) / {len(NODES)}",
            "echo start_cm = $&ring_cm", "alterparam ic_cm = $&ring_cm", "reset"]


def _params(vdd, band, cen, vctrl):
    values = {"ctl_vctrl": vctrl, "ic_cm": vdd - START_DROP}
    for name, bit in {**_band_bits(band), **_bits("cen", cen, 5)}.items():
        values[f"ctl_{name}"] = vdd * bit
    for node, swing in _start_swings(band).items():
        values[f"ic_{node}"] = swing
    return values


SLICE = "spice/kokringcdr_rx.sp"
SLICE_LEVELS = ("spice/detector.sp", "spice/ring.sp")
SLICE_DROPS = ("xdeser", "xfilter")
SLICE_CONTROLS = ("dac_s", "dac4", "dac3", "dac2", "dac1", "dac0", "fd_en")


def slice_lines(text, drop=SLICE_DROPS):
    """Instance lines of the kokringcdr_rx subcircuit in text, continuation lines joined,
    without the dropped instances and with vss on ground."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?ms)^\.subckt\s+kokringcdr_rx\b[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise RingError("no kokringcdr_rx subcircuit")
    lines, names = [], set()
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names.add(words[0].lower())
        if words[0].lower() in drop:
            continue
        lines.append(" ".join("0" if word == "vss" else word for word in words))
    missing = {"xring", *drop} - names
    if missing:
        raise RingError(f"the slice has no instance {', '.join(sorted(missing))}")
    return lines


# Instances of the slice kept in the table's fixture: the ring, its bias, the samplers and
# clock converter on s0, and the front end at rest, which sets the samplers' data level and
# the detector's data pins.
FIXTURE_KEEP = ("xbias", "xterm", "xctle", "xshift", "xring", "xevenm", "xevens", "xoddm",
                "xodds", "xoddr", "xcmosclk")
# A capacitor stands in for the clock pins of the five deserialiser flops on ck. Bare, ck
# swings within one 4 ps step at ff_cold, and the converter's Newton iteration then fails at
# every smaller step as well.
CLOCK_PIN_LOAD = 1.7e-15      # F at tt, 1.6 to 1.9 fF over the corners

# DETECTOR LOAD
# The detector's own buffers and latches that the ring phases and the data pins drive, taken
# from its netlist. Its muxes, multipliers and FD stages hang off latch outputs, not off the
# ring, and are left out to keep the table's runs short.
DETECTOR = "spice/detector.sp"
LOAD_CELLS = {"det_buf": 2, "phase_sum": 2, "det_latch": 2, "pd_latch": 2}  # input nodes ahead of the other ports
BUFFER_CELLS = ("det_buf", "phase_sum")


def detector_load_lines(text):
    """Instance lines of the detector's buffers and latch cells whose inputs are a
    detector port or the output of such a buffer, wired to the fixture's nets: ports on
    the slice's own names (dp, dn on dsp, dsn; vss on ground), inner nets prefixed,
    and the subcircuit's default parameters written in."""
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("*")]
    heads = [words for words in lines if words[0].lower() == ".subckt"
             and words[1] == "detector"]
    if len(heads) != 1:
        raise RingError("no detector subcircuit in the detector netlist")
    head = heads[0]
    ports = [word for word in head[2:] if "=" not in word]
    defaults = dict(word.split("=", 1) for word in head[2:] if "=" in word)
    rename = {port: port for port in ports}
    rename.update(dp="dsp", dn="dsn", vss="0")
    body = lines[lines.index(head) + 1:]
    ends = next((k for k, words in enumerate(body) if words[0].lower() == ".ends"), None)
    if ends is None:
        raise RingError("the detector subcircuit has no .ends")
    body = body[:ends]

    def node(name):
        return rename.get(name, f"xdet_{name}")

    reached = {"dp", "dn", "c0p", "c0n", "c45p", "c45n", "c90p", "c90n", "c135p", "c135n"}
    kept, cells, pending = [], set(), [words for words in body if words[0].lower().startswith("x")]
    while True:
        found = False
        for words in list(pending):
            nets = [word for word in words[1:] if "=" not in word]
            cell = nets[-1]
            if cell not in LOAD_CELLS or not set(nets[:LOAD_CELLS[cell]]) <= reached:
                continue
            if cell in BUFFER_CELLS:
                reached.update(nets[2:4])
            params = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    value = re.sub(r"\{(\w+)\}", lambda m: defaults[m.group(1)], value)
                    params.append(f"{key}={value}")
            kept.append(" ".join([f"xdet_{words[0][1:]}"] + [node(net) for net in nets[:-1]]
                                 + [cell] + params))
            cells.add(cell)
            pending.remove(words)
            found = True
        if not found:
            break
    if not cells & {"det_latch", "pd_latch"}:
        raise RingError("the detector netlist gives the ring no latch load")
    return kept


def _controls():
    lines = ["Vdd vdd 0 {vdd}",
             f"Ibench vdd ibias {BENCH_CURRENT:g}",
             "Vctrl vctrl 0 {ctl_vctrl}"]
    for name in ["range", "b3", "b2", "b1", "b0", "cen4", "cen3", "cen2", "cen1", "cen0"]:
        lines.append(f"V{name} {name} 0 {{ctl_{name}}}")
    return lines


def kept_lines(text, keep=FIXTURE_KEEP):
    """Instance lines of the slice named in keep, in the slice's order, vss on ground."""
    lines = [line for line in slice_lines(text, drop=())
             if line.split()[0].lower() in keep]
    missing = set(keep) - {line.split()[0].lower() for line in lines}
    if missing:
        raise RingError(f"the slice has no instance {', '.join(sorted(missing))}")
    return lines


def _fixture(setting=TRIES[0]):
    """The ring on the slice's bias block, loaded as in the slice: samplers and clock
    converter on s0 as cells, the detector by its stand-in, with vctrl, the band and
    centring codes held by sources. The pads see only the termination, as in the lane
    before its first bit."""
    lines = [sim.level_includes("spice/ring.sp").strip()] + _controls()
    lines += kept_lines((sim.ROOT / SLICE).read_text())
    lines.append(f"Cck ck 0 {CLOCK_PIN_LOAD:g}")
    lines += detector_load_lines((sim.ROOT / DETECTOR).read_text())
    # KLU gives the same frequencies to 1e-7 here at about 16% less CPU
    lines.append(f".options klu method={METHOD} rshunt={setting[0]:g} reltol={setting[1]:g}")
    return "\n".join(lines)


def _slice_fixture(setting=TRIES[0]):
    """The slice around its ring, less the deserialiser and the loop filter, with vctrl,
    the band and centring codes held by sources and the DAC and FD off. vctrl is a source
    because the slice's filter holds it to under 0.1 mV of ripple with the ring running."""
    lines = [sim.level_includes(*SLICE_LEVELS).strip()] + _controls()
    lines += [f"V{name} {name} 0 0" for name in SLICE_CONTROLS]
    lines += slice_lines((sim.ROOT / SLICE).read_text())
    lines.append(f".options method={METHOD} rshunt={setting[0]:g} reltol={setting[1]:g}")
    return "\n".join(lines)


def _sweep_deck(corner, points, tstop=T_STOP, saves=("v(xring.p0)", "v(xring.n0)"),
                setting=TRIES[0], whole=False):
    """One deck that reruns the transient for each (band, cen, vctrl) point, the
    controls and start values being parameters changed with alterparam and reset."""
    first = _params(corner.vdd, *points[0])
    params = [".param " + " ".join(f"{k}={v:.6g}" for k, v in first.items())]
    control = [".control"]
    for index, point in enumerate(points):
        if index:
            control += [f"alterparam {k}={v:.6g}"
                        for k, v in _params(corner.vdd, *point).items()]
            control.append("reset")
        control += _start_common_mode()
        control.append("save " + " ".join(saves))
        control.append(f"tran 1p {tstop:g} 0 {setting[2]:g}")
        control.append(f"wrdata point{index}.txt " + " ".join(saves))
        control.append("destroy all")
    control.append(".endc")
    fixture = _slice_fixture(setting) if whole else _fixture(setting)
    return "\n".join(params + [fixture, _start_ic()] + control)


def _point_waves(folder, corner, points, saves, tstop=T_STOP, title="* ring sweep",
                 whole=False, first=0):
    """(time, saved columns, setting) of every point, in the table's fixture or with whole
    set in the slice's, starting at setting first of TRIES. Points whose transient stops on
    a time step run again at the next setting."""
    waves = {}
    for attempt, setting in enumerate(TRIES[first:], first):
        todo = [index for index in range(len(points)) if index not in waves]
        if not todo:
            break
        where = Path(folder) if attempt == 0 else Path(folder) / f"try{attempt}"
        where.mkdir(parents=True, exist_ok=True)
        for old in where.glob("point*.txt"):
            old.unlink()
        deck = _sweep_deck(corner, [points[index] for index in todo], tstop, saves, setting,
                           whole)
        try:
            sim.run(where, corner, deck, title=title, cells=SLICE_CELLS if whole else CELLS)
        except sim.SimError:
            log = where / "ngspice.log"
            if not log.exists() or "timestep too small" not in log.read_text().lower():
                raise
        for position, index in enumerate(todo):
            try:
                t, y = sim.read_table(where / f"point{position}.txt")
            except sim.SimError:
                continue
            if t[-1] >= 0.99 * tstop and y.shape[1] == len(saves):
                waves[index] = (t, y, setting)
    missing = [points[index] for index in range(len(points)) if index not in waves]
    if missing:
        raise RingError(f"points {missing} stop on a time step at every setting")
    return [waves[index] for index in range(len(points))]


# MEASUREMENT

def crossings(t, y, rising=True):
    """Times at which y crosses zero (linear interpolation), rising or falling."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise RingError("waveform needs matching time and value arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise RingError("waveform has non-finite samples")
    if rising:
        index = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    else:
        index = np.where((y[:-1] > 0) & (y[1:] <= 0))[0]
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 - y0 * (t1 - t0) / (y1 - y0)


def frequency(t, y, t_settle=T_SETTLE, min_periods=2):
    """Mean frequency from rising zero crossings after t_settle; raises if the ring
    has not run for min_periods whole periods there or the periods disagree."""
    edges = crossings(t, y)
    edges = edges[edges >= t_settle]
    if edges.size < min_periods + 1:
        raise RingError(f"only {edges.size} rising crossings after {t_settle:g} s")
    periods = np.diff(edges)
    if periods.max() > 1.02 * periods.min():
        raise RingError("periods vary by more than 2%, the ring has not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _run_points(folder, corner, points, saves=None, settle=T_SETTLE, **kwargs):
    """The figures of point_figures for every point, with the setting it ran at. Raises,
    naming the point, where one has not settled or dies out."""
    saves = saves or TABLE_SAVES
    figures = []
    for point, (t, y, setting) in zip(points, _point_waves(folder, corner, points, saves,
                                                            **kwargs)):
        try:
            found = point_figures(t, {_node(s): y[:, i] for i, s in enumerate(saves)}, settle)
        except RingError as error:
            band, cen, vctrl = point
            raise RingError(f"band {band}, code {cen}, vctrl {vctrl:g}: {error}") from error
        figures.append({**found, "setting": setting})
    return figures


def _run_split(folder, corner, points, saves=None, **kwargs):
    """Points in two decks run side by side, two ngspice processes at most."""
    half = (len(points) + 1) // 2
    parts = [points[:half], points[half:]]
    with sim.pool(2) as pool:
        jobs = [pool.submit(_run_points, Path(folder) / f"part{i}", corner, part, saves,
                            **kwargs)
                for i, part in enumerate(parts) if part]
        return [f for job in jobs for f in job.result()]


def _node(save):
    """Node name of a save vector, v(xring.p2) giving p2 and v(c0p) giving c0p."""
    match = re.fullmatch(r"v\((?:xring\.)?(\w+)\)", save)
    if not match:
        raise RingError(f"cannot name the node of {save}")
    return match.group(1)


# BUFFERED PHASES

PHASES = ("c0", "c45", "c90", "c135", "s0")
TABLE_SAVES = (("v(xring.p0)", "v(xring.n0)", "v(xring.p2)", "v(xring.n2)")
               + tuple(f"v({phase}{side})" for phase in PHASES for side in "pn"))


def _cycles(t, diff, t_settle):
    """Index ranges of the whole periods of diff after t_settle, between rising crossings."""
    t = np.asarray(t, dtype=float)
    edges = crossings(t, diff)
    edges = edges[edges >= t_settle]
    if edges.size < 3:
        raise RingError(f"only {edges.size} rising crossings after {t_settle:g} s")
    bounds = np.searchsorted(t, edges)
    return list(zip(bounds[:-1], bounds[1:]))


# A band without the gain to oscillate still rings down from its start for a few ns, with
# periods steady enough to pass the frequency check, so a point must also hold its swing.
# Running bands hold it within 1%, and the weakest normal band at ss_hot loses 8% as it settles.
SUSTAIN_MIN = 0.8


def sustained(t, diff, t_settle=T_SETTLE, ratio=SUSTAIN_MIN):
    """Ratio of the peak-to-peak of diff over its last whole period after t_settle to that
    over its first; raises where it falls under ratio, the ring dying out."""
    diff = np.asarray(diff, dtype=float)
    cycles = _cycles(t, diff, t_settle)
    first, last = (float(np.ptp(diff[a:b])) for a, b in (cycles[0], cycles[-1]))
    if first <= 0 or last < ratio * first:
        raise RingError(f"the ring dies out: its swing falls from {first:.4f} to {last:.4f} V "
                        f"over {len(cycles)} periods")
    return last / first


def swing_pp(t, diff, t_settle=T_SETTLE):
    """Smallest peak-to-peak of diff over its whole periods after t_settle (V)."""
    diff = np.asarray(diff, dtype=float)
    return float(min(np.ptp(diff[a:b]) for a, b in _cycles(t, diff, t_settle)))


def levels(t, wave, diff, t_settle=T_SETTLE):
    """Mean high and low of a single-ended wave over the whole periods of diff."""
    wave = np.asarray(wave, dtype=float)
    if wave.shape != np.shape(diff) or not np.all(np.isfinite(wave)):
        raise RingError("single-ended wave garbled")
    cycles = _cycles(t, diff, t_settle)
    high = np.mean([wave[a:b].max() for a, b in cycles])
    low = np.mean([wave[a:b].min() for a, b in cycles])
    return float(high), float(low)


def rise_time(t, diff, t_settle=T_SETTLE, low=0.2, high=0.8):
    """Mean 20-80% rise time (s) of diff over its rising edges after t_settle, the
    levels taken from the settled minimum and maximum."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)
    cycles = _cycles(t, diff, t_settle)
    top = np.mean([diff[a:b].max() for a, b in cycles])
    bottom = np.mean([diff[a:b].min() for a, b in cycles])
    if top <= bottom:
        raise RingError("flat waveform has no rise time")
    start = crossings(t, diff - (bottom + low * (top - bottom)))
    stop = crossings(t, diff - (bottom + high * (top - bottom)))
    start = start[start >= t_settle]
    rises = []
    for first, second in zip(start[:-1], start[1:]):
        inside = stop[(stop > first) & (stop < second)]
        if inside.size:
            rises.append(inside[0] - first)
    if not rises:
        raise RingError("no whole rising edge after settling")
    return float(np.mean(rises))


def crossing_slew(t, diff, t_settle=T_SETTLE):
    """Mean magnitude (V/s) of the slope of diff at its zero crossings after t_settle,
    rising and falling alike."""
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)
    crossings(t, diff)
    index = np.where(np.sign(diff[:-1]) * np.sign(diff[1:]) < 0)[0]
    index = index[t[index] >= t_settle]
    if index.size < 4:
        raise RingError(f"only {index.size} zero crossings after {t_settle:g} s")
    steps = np.diff(t)[index]
    if np.any(steps <= 0):
        raise RingError("time does not rise")
    return float(np.mean(np.abs(diff[index + 1] - diff[index]) / steps))


def edge_delay(t, source, target, source_rising, target_rising, t_settle=T_SETTLE):
    """Mean time (s) from each zero crossing of source in the given direction after
    t_settle to the next crossing of target in its given direction."""
    starts = crossings(t, source, rising=source_rising)
    stops = crossings(t, target, rising=target_rising)
    starts = starts[starts >= t_settle]
    delays = [stops[stops > start][0] - start for start in starts if np.any(stops > start)]
    if len(delays) < 2:
        raise RingError(f"only {len(delays)} target crossings follow the source after "
                        f"{t_settle:g} s")
    return float(np.mean(delays))


def point_figures(t, waves, t_settle=T_SETTLE):
    """Ring frequency, buffered phase swings (Vppd) and the stage and phase levels
    of one run, from the waves of TABLE_SAVES keyed by node name.

    The stage slew is that of p2 - n2 at its crossings. c90_to_s0_rise_s runs from each
    falling crossing of c90 to the next rising one of s0 (the even sampler's clock edge),
    and c90_to_s0_fall_s from each rising crossing of c90 to the next falling one of s0
    (the odd sampler's), both at the buffer outputs, which are the detector and sampler
    clock pins in the slice."""
    missing = [_node(s) for s in TABLE_SAVES if _node(s) not in waves]
    if missing:
        raise RingError(f"point needs {', '.join(missing)}")
    w = {name: np.asarray(wave, dtype=float) for name, wave in waves.items()}
    stage = w["p2"] - w["n2"]
    c90, s0 = w["c90p"] - w["c90n"], w["s0p"] - w["s0n"]
    sustained(t, w["p0"] - w["n0"], t_settle)
    stage_high, stage_low = levels(t, w["p2"], stage, t_settle)
    cycles = _cycles(t, stage, t_settle)
    common = np.mean([np.mean(w["p2"][a:b] + w["n2"][a:b]) / 2 for a, b in cycles])
    phase_high, phase_low = levels(t, w["c90p"], c90, t_settle)
    s0_high, s0_low = levels(t, w["s0p"], s0, t_settle)
    return {
        "freq": frequency(t, w["p0"] - w["n0"], t_settle),
        "swing": {p: swing_pp(t, w[f"{p}p"] - w[f"{p}n"], t_settle) for p in PHASES},
        "amplitude_v": (stage_high - stage_low) / 2,
        "common_v": float(common),
        "phase_high_v": phase_high, "phase_low_v": phase_low,
        "s0_high_v": s0_high, "s0_low_v": s0_low,
        "c90_rise_ps": 1e12 * rise_time(t, c90, t_settle),
        "s0_rise_ps": 1e12 * rise_time(t, s0, t_settle),
        "stage_slew_v_per_s": crossing_slew(t, stage, t_settle),
        "c90_to_s0_rise_s": edge_delay(t, c90, s0, False, True, t_settle),
        "c90_to_s0_fall_s": edge_delay(t, c90, s0, True, False, t_settle),
    }


def weakest_phase(points):
    """(swing, phase, point) of the smallest buffered swing over a list of points,
    each a dict holding band, cen, vctrl and swing {phase: Vppd}."""
    worst = None
    for point in points:
        try:
            swings = {p: float(point["swing"][p]) for p in PHASES}
            where = (int(point["band"]), int(point["cen"]), float(point["vctrl"]))
        except (KeyError, TypeError, ValueError) as error:
            raise RingError(f"garbled phase swing point: {error}") from error
        for phase, swing in swings.items():
            if not np.isfinite(swing) or swing < 0:
                raise RingError(f"bad swing {swing} for {phase}")
            if worst is None or swing < worst[0]:
                worst = (swing, phase, where)
    if worst is None:
        raise RingError("no phase swing points")
    return worst


def load_ohms(res_scale, path=None):
    """ring_cell load resistance at a corner's res_scale, read from the cell."""
    path = Path(path or sim.ROOT / "spice" / "ring_cell.sp")
    match = re.search(r"(?m)^R1\s+vdd\s+outp\s+\{([0-9.eE+-]+)\*res_scale\}", path.read_text())
    if not match:
        raise RingError(f"no load resistor R1 in {path}")
    return float(match.group(1)) * float(res_scale)


DRIVE_KEYS = ("amplitude_v", "common_v", "source_ohms", "frequency_hz", "phase_high_v",
              "phase_low_v", "s0_high_v", "s0_low_v", "c90_rise_ps", "s0_rise_ps",
              "stage_slew_v_per_s", "c90_to_s0_rise_s", "c90_to_s0_fall_s")


# TABLE

def _sweep_figures(corner, chosen, band_figures, known, codes, vctrls):
    """Stage drive of the chosen band's point, and the centring and vctrl sweeps at that
    band from known (figures by point)."""
    drive = {key: float(band_figures[key]) for key in DRIVE_KEYS if key in band_figures}
    drive["source_ohms"] = load_ohms(corner.res_scale)
    drive["frequency_hz"] = float(band_figures["freq"])
    return (drive, {int(c): float(known[(chosen, c, VCTRL_MID)]["freq"]) for c in codes},
            {float(v): float(known[(chosen, CEN_MID, v)]["freq"]) for v in vctrls})


def table(corner_name=None, codes=CEN_SWEEP, vctrls=VCTRL_SWEEP, tag="table",
          f_target=F_TARGET, every_range=False):
    """Loaded ring frequency over bands, centring codes and vctrl at one corner.

    Bands run at the middle code and vctrl 0.35 V, the low range's (low_band_freq, band
    codes 16 to 31) only where the band search would go on into it (see needs_low_range)
    or with every_range. Codes and vctrl run at the band nearest f_target in the range
    that the search keeps, vctrl at the middle code. Frequencies in Hz, CPU time in s.
    Every point also gives the settled swing of the five buffered phases (phase_points),
    and the band point nearest f_target gives the stage drive (see stage_drive)."""
    corner = sim.current_corner(corner_name)
    start = time.process_time()
    folder = sim.run_dir(f"ring/{tag}_{corner.name}")
    child = _child_cpu()

    band_points = [(band, CEN_MID, VCTRL_MID) for band in range(BANDS)]
    band_figures = _run_split(folder / "bands", corner, band_points, TABLE_SAVES)
    band_freq = [f["freq"] for f in band_figures]
    low_freq = []
    searched = band_freq
    if every_range or needs_low_range(band_freq, f_target):
        low_points = [(LOW_RANGE + band, CEN_MID, VCTRL_MID) for band in range(BANDS)]
        low_figures = _run_split(folder / "low_bands", corner, low_points, TABLE_SAVES,
                                 settle=LOW_SETTLE, tstop=LOW_STOP)
        low_freq = [f["freq"] for f in low_figures]
        band_points += low_points
        band_figures += low_figures
        if needs_low_range(band_freq, f_target):
            searched = low_freq
    offset = LOW_RANGE if searched is low_freq else 0
    chosen = offset + int(np.argmin(np.abs(np.log(np.asarray(searched) / f_target))))

    # the middle code at the middle vctrl is the band point already run
    known = {(chosen, CEN_MID, VCTRL_MID): band_figures[chosen]}
    points = [(chosen, code, VCTRL_MID) for code in codes] + [(chosen, CEN_MID, v) for v in vctrls]
    fresh = [p for p in dict.fromkeys(points) if p not in known]
    known.update(zip(fresh, _run_split(folder / "trim", corner, fresh, TABLE_SAVES)))

    # The sweeps are read as ratios to their middle point, so every point of them must run
    # at one setting: at ff_cold a middle point that fell to the next setting alone moved
    # every ratio by about 0.34%.
    sweep = list(known)
    latest = max(TRIES.index(tuple(known[p]["setting"])) for p in sweep)
    if any(TRIES.index(tuple(known[p]["setting"])) != latest for p in sweep):
        known.update(zip(sweep, _run_split(folder / "trim_even", corner, sweep, TABLE_SAVES,
                                           first=latest)))
    every = dict(zip(band_points, band_figures))
    every.update(known)

    drive, cen_freq, vctrl_freq = _sweep_figures(corner, chosen, band_figures[chosen], known,
                                                 codes, vctrls)
    result = {
        "corner": corner.name,
        "cen_mid": CEN_MID,
        "vctrl_mid": VCTRL_MID,
        "band_freq": [float(f) for f in band_freq],
        "low_band_freq": [float(f) for f in low_freq],
        "sweep_band": chosen,
        "cen_freq": cen_freq,
        "vctrl_freq": vctrl_freq,
        "phase_points": [{"band": b, "cen": c, "vctrl": v, "swing": dict(f["swing"])}
                         for (b, c, v), f in every.items()],
        "retried_points": [{"band": b, "cen": c, "vctrl": v, "rshunt_ohm": f["setting"][0],
                            "reltol": f["setting"][1], "max_step_s": f["setting"][2]}
                           for (b, c, v), f in every.items() if f["setting"] != TRIES[0]],
        "drive": drive,
        "method": METHOD,
        "max_step_s": MAX_STEP,
    }
    result["cpu_s"] = time.process_time() - start + _child_cpu() - child
    return result


def start_lag(t, diff, frequency_hz, t_settle=T_SETTLE):
    """Mean time (s) by which the rising zero crossings of diff after t_settle lag those
    of a cosine of the given frequency at its top at time 0, within half a period."""
    if not (np.isfinite(frequency_hz) and frequency_hz > 0):
        raise RingError("start lag needs a positive frequency")
    edges = crossings(t, diff)
    edges = edges[edges >= t_settle]
    if edges.size < 2:
        raise RingError(f"only {edges.size} rising crossings after {t_settle:g} s")
    period = 1 / frequency_hz
    offset = edges - 0.75 * period
    return float(np.mean(offset - np.round(offset / period) * period))


def nearest_band(frequency_of, bands=BANDS, f_target=F_TARGET, guess=None):
    """Band whose frequency (from frequency_of(band), rising with the band) lies nearest
    f_target in ratio; returns the band and the frequencies found. With a guess the
    search walks from it until two neighbouring bands bracket f_target, else it bisects."""
    found = {}

    def freq(band):
        if band not in found:
            value = float(frequency_of(band))
            if not (np.isfinite(value) and value > 0):
                raise RingError(f"band {band} gives no frequency")
            found[band] = value
        return found[band]

    if guess is not None:
        band = min(max(int(guess), 0), bands - 1)
        step = 1 if freq(band) <= f_target else -1
        while 0 <= band + step < bands and (freq(band + step) <= f_target) == (step > 0):
            band += step
        if not 0 <= band + step < bands:
            return band, found
        low, high = sorted((band, band + step))
    else:
        low, high = 0, bands - 1
        if freq(low) >= f_target:
            return low, found
        if freq(high) <= f_target:
            return high, found
        while high - low > 1:
            middle = (low + high) // 2
            if freq(middle) <= f_target:
                low = middle
            else:
                high = middle
    band = low if f_target / freq(low) <= freq(high) / f_target else high
    return band, found


DRIVE_GUESS = 6                # the band nearest 4 GHz at the locked corners lies at 5 to 7


def drive_near(corner_name=None, f_target=F_TARGET, tag="drive", with_gain=False):
    """Stage drive (the keys of stage_drive) at the band nearest f_target, middle code
    and vctrl, from single ring points instead of the whole table. with_gain adds the
    ring gain (Hz/V, key gain_hz_per_v) between the vctrl points that gain() takes."""
    corner = sim.current_corner(corner_name)
    points = {}

    def frequency_of(band):
        points[band] = point(corner_name, band, CEN_MID, VCTRL_MID, tag=f"{tag}_band{band}")
        return points[band]["freq"]

    band, _found = nearest_band(frequency_of, f_target=f_target, guess=DRIVE_GUESS)
    if band not in points:
        frequency_of(band)
    drive = {key: float(points[band][key]) for key in DRIVE_KEYS if key in points[band]}
    drive["source_ohms"] = load_ohms(corner.res_scale)
    drive["frequency_hz"] = float(points[band]["freq"])
    drive["band"] = band
    if with_gain:
        volts = sorted(VCTRL_SWEEP)
        index = volts.index(VCTRL_MID)
        low, high = volts[max(index - 1, 0)], volts[min(index + 1, len(volts) - 1)]
        freq = {v: point(corner_name, band, CEN_MID, v, tag=f"{tag}_vctrl{v:g}")["freq"]
                for v in (low, high)}
        drive["gain_hz_per_v"] = (freq[high] - freq[low]) / (high - low)
    return drive


def near_table(corner_name=None, f_target=F_TARGET, guess=DRIVE_GUESS, tag="near"):
    """The parts of table that a start at the codes nearest f_target reads: the bands from
    guess to the pair that brackets f_target at the middle code and vctrl, and the
    centring and vctrl sweeps at the nearer of them (sweep_band), with its stage drive.
    band_freq holds the bands run, in the order of bands. Every point is the table's own
    point, since a point's figures do not depend on the other points in its deck;
    band_point adds bands."""
    corner = sim.current_corner(corner_name)
    start = time.process_time()
    child = _child_cpu()
    found = {}

    def frequency_of(band):
        found[band] = band_point(corner_name, band, tag)
        return found[band]["freq"]

    chosen, _ = nearest_band(frequency_of, f_target=f_target, guess=guess)
    if chosen not in found:
        frequency_of(chosen)
    # The band search takes the low range there, which this table does not run.
    if chosen == 0 and found[0]["freq"] > f_target:
        raise RingError(f"normal band 0 runs at {found[0]['freq'] / 1e9:.4f} GHz, above the "
                        "target, so the band search would use the low range")
    known = {(chosen, CEN_MID, VCTRL_MID): found[chosen]}
    points = ([(chosen, code, VCTRL_MID) for code in CEN_SWEEP]
              + [(chosen, CEN_MID, v) for v in VCTRL_SWEEP])
    fresh = [p for p in dict.fromkeys(points) if p not in known]
    known.update(zip(fresh, _run_points(sim.run_dir(f"ring/{tag}_{corner.name}") / "trim",
                                        corner, fresh, TABLE_SAVES)))
    drive, cen_freq, vctrl_freq = _sweep_figures(corner, chosen, found[chosen], known,
                                                 CEN_SWEEP, VCTRL_SWEEP)
    bands = sorted(found)
    return {"corner": corner.name, "cen_mid": CEN_MID, "vctrl_mid": VCTRL_MID,
            "bands": bands, "band_freq": [float(found[b]["freq"]) for b in bands],
            "sweep_band": chosen, "cen_freq": cen_freq, "vctrl_freq": vctrl_freq,
            "drive": drive, "method": METHOD, "max_step_s": MAX_STEP,
            "cpu_s": time.process_time() - start + _child_cpu() - child}


def band_point(corner_name, band, tag="near"):
    """Figures of one band point of the table (middle code and vctrl)."""
    if not 0 <= int(band) < BANDS:
        raise RingError(f"no band {band}")
    return point(corner_name, int(band), CEN_MID, VCTRL_MID, tag=f"{tag}_band{int(band)}")


def point(corner_name, band, cen, vctrl, tag="point"):
    """The figures of point_figures at one band, code and vctrl in the table's fixture,
    with the node shunt and tolerance it ran at and the start lag of p0 - n0 (s)."""
    corner = sim.current_corner(corner_name)
    folder = sim.run_dir(f"ring/{tag}_{corner.name}")
    [(t, y, setting)] = _point_waves(folder, corner, [(int(band), int(cen), float(vctrl))],
                                     TABLE_SAVES)
    waves = {_node(save): y[:, index] for index, save in enumerate(TABLE_SAVES)}
    figures = point_figures(t, waves)
    lag = start_lag(t, waves["p0"] - waves["n0"], figures["freq"])
    return {**figures, "setting": list(setting), "lag_s": lag}


FIXTURE_LIMITS = {"freq_pct": 0.02, "delay_s": 0.3e-12, "swing_v": 0.010}


def fixture_agreement(lumped, whole, limits=FIXTURE_LIMITS):
    """Gaps of the table's fixture from the slice's at one point, from the figures of
    point_figures: frequency in percent, c90 to s0 rise and fall times (s) and the largest
    phase swing gap (V), each signed as lumped less whole, and whether all lie in limits."""
    try:
        freq = 100 * (float(lumped["freq"]) / float(whole["freq"]) - 1)
        rise = float(lumped["c90_to_s0_rise_s"]) - float(whole["c90_to_s0_rise_s"])
        fall = float(lumped["c90_to_s0_fall_s"]) - float(whole["c90_to_s0_fall_s"])
        swings = {p: float(lumped["swing"][p]) - float(whole["swing"][p]) for p in PHASES}
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise RingError(f"garbled fixture figures: {error}") from error
    values = [freq, rise, fall, *swings.values()]
    if not all(np.isfinite(v) for v in values) or float(whole["freq"]) <= 0:
        raise RingError("fixture figures are not finite")
    phase = max(swings, key=lambda name: abs(swings[name]))
    result = {"freq_pct": freq, "c90_to_s0_rise_s": rise, "c90_to_s0_fall_s": fall,
              "swing_v": swings[phase], "swing_phase": phase}
    result["within"] = bool(abs(freq) <= limits["freq_pct"]
                            and max(abs(rise), abs(fall)) <= limits["delay_s"]
                            and abs(swings[phase]) <= limits["swing_v"])
    return result


def fixture_check(corner_name, band, whole=None, tag="fixture_check"):
    """The table's fixture against the slice's at one band (the table's sweep band in
    sign-off), the middle code and vctrl 0.35 V. whole holds the slice fixture's figures
    of an earlier run, which are otherwise simulated here. CPU time in s."""
    corner = sim.current_corner(corner_name)
    folder = sim.run_dir(f"ring/{tag}_{corner.name}")
    child = _child_cpu()
    point = [(int(band), CEN_MID, VCTRL_MID)]
    [lumped] = _run_points(folder / "table", corner, point, TABLE_SAVES)
    lumped_cpu = _child_cpu() - child
    if whole is None:
        [whole] = _run_points(folder / "slice", corner, point, TABLE_SAVES, whole=True)
    return {**fixture_agreement(lumped, whole), "band": int(band),
            "lumped": {k: v for k, v in lumped.items() if k != "setting"},
            "whole": {k: v for k, v in whole.items() if k != "setting"},
            "lumped_cpu_s": lumped_cpu, "cpu_s": _child_cpu() - child}


def _child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def summary(tab, f_target=F_TARGET):
    """Figures of one table: spacing, bracketing band, margin, gain, centring step and
    the smallest buffered phase swing with the phase and point that set it."""
    _check_table(tab)
    freq = np.asarray(tab["band_freq"])
    steps = freq[1:] / freq[:-1] - 1
    band = bracket_band(tab, f_target)
    codes = sorted(tab["cen_freq"])
    cen = np.asarray([tab["cen_freq"][c] for c in codes])
    lsb = np.abs(np.diff(cen) / cen[:-1] / np.diff(codes))
    vmid = tab["vctrl_mid"]
    vctrl = sorted(tab["vctrl_freq"])
    fv = np.asarray([tab["vctrl_freq"][v] for v in vctrl])
    f_mid = tab["vctrl_freq"][vmid]
    if "phase_points" not in tab:
        raise RingError("ring table holds no buffered phase swings")
    swing, phase, (band_at, cen_at, vctrl_at) = weakest_phase(tab["phase_points"])
    print(f"phase swing minimum {swing:.4f} Vppd on {phase} at band {band_at} code {cen_at} "
          f"vctrl {vctrl_at:g}", file=sys.stderr)
    return {
        "band_step_max_pct": 100 * float(steps.max()),
        "band_step_min_pct": 100 * float(steps.min()),
        "bracket_band": band,
        "band_margin": band_margin(tab, f_target),
        "kvco_hz_per_v": gain(tab),
        "tune_low_pct": 100 * float(fv[0] / f_mid - 1),
        "tune_high_pct": 100 * float(fv[-1] / f_mid - 1),
        "cen_lsb_max_pct": 100 * float(lsb.max()),
        "cen_range_pct": 100 * float(cen.max() / cen.min() - 1),
        "cpu_s": float(tab.get("cpu_s", float("nan"))),
        "phase_swing_min_vppd": swing,
        "phase_swing_band": band_at,
        "phase_swing_cen": cen_at,
        "phase_swing_vctrl": vctrl_at,
        "phase_swing_phase": phase,
    }


def stage_drive(tab):
    """Ring stage output (p2/n2) and buffered phase figures at the band nearest 4 GHz,
    middle code and vctrl 0.35 V, for the detector and sampler benches to drive from."""
    try:
        drive = {key: float(tab["drive"][key]) for key in DRIVE_KEYS}
    except (KeyError, TypeError, ValueError) as error:
        raise RingError(f"ring table holds no stage drive: {error}") from error
    if not all(np.isfinite(v) for v in drive.values()):
        raise RingError("non-finite stage drive")
    if drive["amplitude_v"] <= 0 or drive["source_ohms"] <= 0 or drive["frequency_hz"] <= 0:
        raise RingError("stage drive needs a positive amplitude, source and frequency")
    return drive


# PURE FIGURES

def _check_table(tab):
    try:
        freq = np.asarray(tab["band_freq"], dtype=float)
        cen = {int(k): float(v) for k, v in tab["cen_freq"].items()}
        vct = {float(k): float(v) for k, v in tab["vctrl_freq"].items()}
        vmid = float(tab["vctrl_mid"])
        int(tab["cen_mid"])
        int(tab["sweep_band"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise RingError(f"garbled ring table: {error}") from error
    if freq.ndim != 1 or freq.size < 2:
        raise RingError("band table needs at least two bands")
    values = np.concatenate([freq, list(cen.values()), list(vct.values())])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RingError("ring table holds a non-positive or non-finite frequency")
    if np.any(np.diff(freq) <= 0):
        raise RingError("band frequencies do not rise with the band code")
    try:
        low = np.asarray(tab.get("low_band_freq") or [], dtype=float)
    except (TypeError, ValueError) as error:
        raise RingError(f"garbled low range: {error}") from error
    if low.size:
        if low.shape != (BANDS,) or not np.all(np.isfinite(low)) or np.any(low <= 0):
            raise RingError(f"the low range needs {BANDS} positive frequencies")
        if np.any(np.diff(low) <= 0):
            raise RingError("low range frequencies do not rise with the band code")
    if vmid not in vct or len(vct) < 2:
        raise RingError("vctrl sweep must hold the middle point and one more")
    if len(cen) < 2:
        raise RingError("centring sweep needs at least two codes")


def band_frequencies(tab):
    """Band code -> frequency (Hz) at the middle code and vctrl, for every band measured."""
    found = {band: float(f) for band, f in enumerate(tab["band_freq"])}
    found.update({LOW_RANGE + band: float(f)
                  for band, f in enumerate(tab.get("low_band_freq") or [])})
    return found


def needs_low_range(band_freq, f_target=F_TARGET):
    """True where the band search goes on into the low range: normal band 0 runs above
    f_target, or it brackets f_target with band 1 and lies nearer in ratio, which would
    leave no band to spare below it."""
    freq = [float(f) for f in band_freq]
    if len(freq) < 2:
        raise RingError("band table needs at least two bands")
    if freq[0] > f_target:
        return True
    return freq[1] > f_target and f_target / freq[0] <= freq[1] / f_target


def _bracket(freq, f_target, name):
    freq = np.asarray(freq, dtype=float)
    below = np.where(freq <= f_target)[0]
    above = np.where(freq > f_target)[0]
    if below.size == 0 or above.size == 0:
        side = "above" if below.size == 0 else "below"
        raise RingError(f"no band brackets {f_target:g} Hz: every band of the {name} is "
                        f"{side} it")
    low, high = int(below[-1]), int(above[0])
    return low if f_target / freq[low] <= freq[high] / f_target else high


def bracket_band(tab, f_target=F_TARGET):
    """Band that the band search keeps at the middle code and vctrl: the nearer in ratio of
    the two adjacent bands that bracket f_target, in the normal range or, where
    needs_low_range, in the low range (codes 16 to 31). Raises when no pair brackets
    f_target in the range searched, or when the low range is needed and was not measured."""
    _check_table(tab)
    if not needs_low_range(tab["band_freq"], f_target):
        return _bracket(tab["band_freq"], f_target, "normal range")
    low = tab.get("low_band_freq") or []
    if not low:
        raise RingError("normal band 0 leaves the search to the low range, which was not "
                        "measured")
    return LOW_RANGE + _bracket(low, f_target, "low range")


def band_margin(tab, f_target=F_TARGET):
    """Spare bands on the nearer side of the bracketing band, within its own range."""
    band = bracket_band(tab, f_target) % BANDS
    return int(min(band, BANDS - 1 - band))


def gain(tab):
    """Ring gain at the middle vctrl, Hz/V, from the neighbouring sweep points."""
    _check_table(tab)
    points = sorted((float(v), float(f)) for v, f in tab["vctrl_freq"].items())
    volts = [v for v, _ in points]
    index = volts.index(float(tab["vctrl_mid"]))
    low = points[max(index - 1, 0)]
    high = points[min(index + 1, len(points) - 1)]
    return (high[1] - low[1]) / (high[0] - low[0])


# SNAPSHOT

def snapshot(corner_name, band, cen, vctrl, phase=0.0, tag="snapshot"):
    """Node voltages of p0..n3 with the running ring at a known phase.

    The instant is phase (a fraction of the period) after a rising zero crossing of
    p0 - n0 late in the run. Returns the voltages, the period and offset_s, the time
    after that crossing that the voltages belong to."""
    if not 0.0 <= phase < 1.0:
        raise RingError("phase must lie in [0, 1)")
    corner = sim.current_corner(corner_name)
    folder = sim.run_dir(f"ring/{tag}_{corner.name}")
    saves = tuple(f"v(xring.{n})" for n in NODES + GATES)
    [(t, y, _)] = _point_waves(folder, corner, [(band, cen, vctrl)], saves,
                               title="* ring snapshot")
    return snapshot_from(t, {n: y[:, i] for i, n in enumerate(NODES + GATES)}, phase,
                         nodes=NODES + GATES)


def snapshot_from(t, waves, phase=0.0, t_settle=T_SETTLE, nodes=NODES):
    """Pure part of snapshot: voltages of nodes (p0..n3 among them) at phase after the
    last full period's start."""
    nodes = list(dict.fromkeys(list(NODES) + list(nodes)))
    missing = [n for n in nodes if n not in waves]
    if missing:
        raise RingError(f"snapshot needs {', '.join(missing)}")
    t = np.asarray(t, dtype=float)
    diff = np.asarray(waves["p0"]) - np.asarray(waves["n0"])
    edges = crossings(t, diff)
    edges = edges[edges >= t_settle]
    if edges.size < 3:
        raise RingError("ring did not run long enough for a snapshot")
    period = float(np.mean(np.diff(edges)))
    at = edges[-2] + phase * period
    volts = {n: float(np.interp(at, t, waves[n])) for n in nodes}
    return {"volts": volts, "period_s": period, "offset_s": phase * period}


# SUPPLY CURRENT AND BUFFER LEVELS

def supply(corner_name=None, band=7, cen=CEN_MID, vctrl=VCTRL_MID, tag="supply"):
    """Supply current (A) of the ring cells, the centring DAC and the phase buffers
    (dummies included) from separate rails with the ring running, and the common
    mode and differential peak-to-peak swing (V) of c0 and s0 at the loads."""
    corner = sim.current_corner(corner_name)
    text = (sim.ROOT / "spice" / "ring.sp").read_text()
    match = re.search(r"(?ms)^\.subckt ring\b.*?\n(?!\+)(.*?)^\.ends", text)
    if not match:
        raise RingError("ring.sp holds no ring subcircuit")
    rails = {"ring_cell": "vddr", "centre_dac": "vddc", "phase_buf": "vddb"}
    lines = [".param " + " ".join(f"{k}={v:.6g}" for k, v in
                                  _params(corner.vdd, band, cen, vctrl).items()),
             "Vddr vddr 0 {vdd}", "Vddc vddc 0 {vdd}", "Vddb vddb 0 {vdd}",
             "Ibias vdd vbn {40u/res_scale}", "Vdd vdd 0 {vdd}",
             "Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=4", "Vctrl vctrl 0 {ctl_vctrl}"]
    for name in ["range", "b3", "b2", "b1", "b0", "cen4", "cen3", "cen2", "cen1", "cen0"]:
        lines.append(f"V{name} {name} 0 {{ctl_{name}}}")
    for line in match.group(1).splitlines():
        if line.startswith("+"):
            continue
        for cell, rail in rails.items():
            if re.search(rf"\b{cell}\b", line):
                line = line.replace(" vdd vss ", f" {rail} 0 ")
        lines.append(line)
    lines += _load_lines()
    lines.append(_start_ic(prefix=""))
    lines += [".control", *_start_common_mode(prefix=""),
              f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}"]
    names = []
    for rail in ["vddr", "vddc", "vddb"]:
        lines += [f"meas tran {rail}_i avg i({rail}) from={T_SETTLE:g}"]
        names.append(f"{rail}_i")
    for phase in ["c0", "s0"]:
        lines += [f"let {phase}d = v({phase}p) - v({phase}n)",
                  f"let {phase}c = (v({phase}p) + v({phase}n)) / 2",
                  f"meas tran {phase}_cm avg {phase}c from={T_SETTLE:g}",
                  f"meas tran {phase}_pp pp {phase}d from={T_SETTLE:g}"]
        names += [f"{phase}_cm", f"{phase}_pp"]
    lines += [f"echo {n} = $&{n}" for n in names] + [".endc"]
    log = sim.run(sim.run_dir(f"ring/{tag}_{corner.name}"), corner, "\n".join(lines),
                  title="* ring supply", cells=SUPPLY_CELLS)
    found = sim.figures(log, names)
    return {"ring_a": -found["vddr_i"], "centre_dac_a": -found["vddc_i"],
            "phase_buf_a": -found["vddb_i"],
            "c0_cm_v": found["c0_cm"], "c0_swing_vppd": found["c0_pp"],
            "s0_cm_v": found["s0_cm"], "s0_swing_vppd": found["s0_pp"]}


# STACK HEADROOM

# Tails, pairs and current sources whose Vds must stay above Vdsat. In the centring
# DAC only the top device of each series stack saturates, and the switches sit in triode.
STACKED = {
    "ring_cell": ["Nm1", "Nm2", "Na1", "Na2", "Ntm"]
                 + [f"N{side}{k}" for k in range(4) for side in ("ta", "tm")],
    "phase_buf": ["Nap", "Nan", "Nat", "Nbp", "Nbn", "Nbt", "Nip", "Nin", "Ntail"],
    "centre_dac": ["Nb4", "Nu04", "Nu14", "Nu24", "Nu34", "Nu44", "Npo"],
}
HEADROOM_POINTS = [(band, cen, VCTRL_MID) for band in (0, 7, 15) for cen in (0, 31)]
I_CONDUCTING = 0.5e-6


def _subckts(text):
    """Port lists and body lines of every subcircuit in a SPICE text."""
    text = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and not words[0].startswith("*"):
            found[name]["body"].append(words)
    return found


def stacked_devices(ring_text, cell_texts, top="xring", stacked=STACKED):
    """Stacked devices of the ring level with their drain and source as top-level
    node names, for the ring instance named top with its ports on same-named nets."""
    cells = {}
    for text in cell_texts:
        cells.update(_subckts(text))
    level = _subckts(ring_text).get("ring")
    if level is None:
        raise RingError("no ring subcircuit")
    outer = {port: ("0" if port == "vss" else port) for port in level["ports"]}
    devices = []
    for words in level["body"]:
        if not words[0].lower().startswith("x"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        cell = nets.pop()
        if cell not in stacked:
            continue
        if cell not in cells or len(cells[cell]["ports"]) != len(nets):
            raise RingError(f"instance {words[0]} does not match subcircuit {cell}")
        ports = {p: outer.get(n, f"{top}.{n}") for p, n in zip(cells[cell]["ports"], nets)}
        body = {w[0]: w for w in cells[cell]["body"]}
        for name in stacked[cell]:
            if name not in body:
                raise RingError(f"{cell} holds no device {name}")
            drain, source, model = body[name][1], body[name][3], body[name][5]
            node = lambda n: ports.get(n, f"{top}.{words[0].lower()}.{n}")
            devices.append({"name": f"n.{top}.{words[0]}.{name}".lower(),
                            "kind": model[0].lower(), "d": node(drain), "s": node(source)})
    if not devices:
        raise RingError("ring level instantiates no stacked device")
    return devices


def headroom_from(devices, volts, vdssat, ids, i_min=I_CONDUCTING):
    """Smallest Vds - Vdsat (V) over the conducting devices, with the device that
    sets it. Vds is taken source to drain for a pmos."""
    worst, margins = None, {}
    for device in devices:
        name = device["name"]
        try:
            vd, vs = float(volts[device["d"]]), float(volts[device["s"]])
            sat, current = float(vdssat[name]), float(ids[name])
        except KeyError as error:
            raise RingError(f"no operating point for {name}: {error}") from error
        values = [vd, vs, sat, current]
        if not np.all(np.isfinite(values)):
            raise RingError(f"non-finite operating point for {name}")
        if device["kind"] not in "np":
            raise RingError(f"unknown device kind for {name}")
        if abs(current) < i_min:
            continue
        vds = vd - vs if device["kind"] == "n" else vs - vd
        margin = vds - sat
        margins[name] = margin
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    if worst is None:
        raise RingError("no stacked device conducts")
    return {"headroom_v": worst[0], "device": worst[1], "margins": margins}


def _cell_minima(margins):
    """Smallest margin (mV) for each instance kind: ring stage, buffer, DAC."""
    kinds = {"xs": "ring_cell", "xb": "phase_buf", "xd": "phase_buf", "xc": "centre_dac"}
    minima = {}
    for name, margin in margins.items():
        kind = kinds.get(name.split(".")[2][:2], "other")
        minima[kind] = min(minima.get(kind, np.inf), 1e3 * margin)
    return minima


def stack_headroom(corner_name=None, points=HEADROOM_POINTS, tag="headroom"):
    """Smallest Vds - Vdsat (mV) over the ring cells, centring DAC and phase buffers
    at the ring's balanced DC point, over (band, cen, vctrl) points. The balanced point
    is the operating point that ngspice finds without initial conditions, every stage
    with equal inputs, so each pair device carries half its tail."""
    corner = sim.current_corner(corner_name)
    ring_text = (sim.ROOT / "spice" / "ring.sp").read_text()
    cell_texts = [(sim.ROOT / "spice" / f"{c}.sp").read_text() for c in STACKED]
    devices = stacked_devices(ring_text, cell_texts)
    nodes = sorted({d[t] for d in devices for t in "ds"} - {"0"})

    first = _params(corner.vdd, *points[0])
    lines = [".param " + " ".join(f"{k}={v:.6g}" for k, v in first.items()), _fixture(),
             ".control"]
    for index, point in enumerate(points):
        if index:
            lines += [f"alterparam {k}={v:.6g}"
                      for k, v in _params(corner.vdd, *point).items()]
            lines.append("reset")
        lines += ["op", f"echo point {index}"]
        lines += [f"print v({n})" for n in nodes]
        for device in devices:
            lines += [f"print @{device['name']}[vdssat]", f"print @{device['name']}[ids]"]
    lines.append(".endc")
    log = sim.run(sim.run_dir(f"ring/{tag}_{corner.name}"), corner, "\n".join(lines),
                  title="* ring headroom", cells=CELLS)

    parts = re.split(r"(?m)^point (\d+)\s*$", log)
    if len(parts) != 2 * len(points) + 1:
        raise RingError("headroom run printed the wrong number of points")
    result = {"corner": corner.name, "points": []}
    for index, point in enumerate(points):
        text = parts[2 + 2 * index]
        values = dict(re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text))
        volts = {n: values[f"v({n})"] for n in nodes if f"v({n})" in values}
        volts["0"] = 0.0
        sat = {d["name"]: values.get(f"@{d['name']}[vdssat]") for d in devices}
        current = {d["name"]: values.get(f"@{d['name']}[ids]") for d in devices}
        found = headroom_from(devices, volts, {k: v for k, v in sat.items() if v},
                              {k: v for k, v in current.items() if v})
        result["points"].append({"band": point[0], "cen": point[1], "vctrl": point[2],
                                 "headroom_mv": 1e3 * found["headroom_v"],
                                 "device": found["device"],
                                 "cells": _cell_minima(found["margins"]),
                                 "margins": found["margins"]})
    worst = min(result["points"], key=lambda p: p["headroom_mv"])
    result.update(headroom_mv=worst["headroom_mv"], device=worst["device"])
    return result


# PHASE NOISE

NOISE_CELLS = ["ring_cell", "centre_dac", "phase_buf", "bias"]
NOISE_SWEEP = (1e5, 2e11)          # Hz, the .noise sweep
NOISE_BAND = (1e7, 1e11)           # Hz, integrated into the voltage noise at a crossing
NOISE_POINTS = 20                  # a decade
CROSSINGS = 8                      # two a stage in each period of the four stages
OFFSET_HZ = 1e6


def integrated_noise(freq, density, band=NOISE_BAND):
    """RMS voltage (V) of a noise density (V/sqrt(Hz)) over band, the power density
    taken as a power of frequency between sweep points (straight in log-log)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 3:
        raise RingError("noise spectrum needs matching frequency and density arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise RingError("noise spectrum has non-finite points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(density < 0):
        raise RingError("noise spectrum needs rising positive frequencies and densities")
    low, high = float(band[0]), float(band[1])
    if not freq[0] <= low < high <= freq[-1]:
        raise RingError(f"band {low:g} to {high:g} Hz lies outside the sweep")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    floor = np.maximum(density, 1e-30)
    power = np.exp(2 * np.interp(np.log(grid), np.log(freq), np.log(floor)))
    ratio = grid[1:] / grid[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    area = np.where(flat, power[:-1] * grid[:-1] * np.log(ratio),
                    power[:-1] * grid[:-1] * (ratio ** np.where(flat, 0, slope + 1) - 1)
                    / np.where(flat, 1, slope + 1))
    return float(np.sqrt(np.sum(area)))


def ring_jitter(noise_rms_v, slew_v_per_s, ring_hz, f0=F_TARGET, offset_hz=OFFSET_HZ,
                crossings_per_period=CROSSINGS):
    """Free-running jitter of the ring from the voltage noise and slew at a crossing.

    Each crossing moves by the noise over the slew, the crossings of a period are taken
    as independent, and the period deviation grows as kappa * sqrt(t). For that random
    walk L(f) = f0^2 kappa^2 / f^2."""
    values = [noise_rms_v, slew_v_per_s, ring_hz, f0, offset_hz]
    if not all(np.isfinite(v) for v in values):
        raise RingError("jitter needs finite noise, slew and frequencies")
    if noise_rms_v < 0 or min(slew_v_per_s, ring_hz, f0, offset_hz) <= 0:
        raise RingError("jitter needs a non-negative noise and positive slew and frequencies")
    stage = noise_rms_v / slew_v_per_s
    period = np.sqrt(crossings_per_period) * stage
    kappa = period * np.sqrt(ring_hz)
    level = f0 ** 2 * kappa ** 2 / offset_hz ** 2
    return {"stage_jitter_s": float(stage), "period_jitter_s": float(period),
            "kappa_s_per_sqrt_s": float(kappa),
            "l_1mhz_dbc_hz": float(10 * np.log10(level)) if level > 0 else float("-inf")}


def _noise_deck(corner, band, cen, vctrl, common):
    """One ring_cell with its inputs held at the running ring's common mode, loaded by the
    next stage's main pair, the auxiliary pair two stages on and two phase buffers, on the
    slice's bias block and centring DAC with a fourth stage on the tail line."""
    values = {k: v for k, v in _params(corner.vdd, band, cen, vctrl).items()
              if not k.startswith("ic_")}
    lines = [".param " + " ".join(f"{k}={v:.6g}" for k, v in values.items()),
             "Vdd vdd 0 {vdd}",
             f"Ibench vdd ibias {BENCH_CURRENT:g}",
             "xbias ibias vbn vbgm vdd 0 bias",
             "Vctrl vctrl 0 {ctl_vctrl}"]
    for name in ["range", "b3", "b2", "b1", "b0", "cen4", "cen3", "cen2", "cen1", "cen0"]:
        lines.append(f"V{name} {name} 0 {{ctl_{name}}}")
    controls = "vctrl range b3 b2 b1 b0 rbias vdd 0 ring_cell"
    lines += ["xcen cen4 cen3 cen2 cen1 cen0 rbias vbn vdd 0 centre_dac",
              f"Vcm cm 0 {common:.5f}",
              "Vin inp cm 0 ac 1",
              f"xs0 inp cm cm cm outp outn {controls}",
              f"xs1 outp outn cm cm next_p next_n {controls}",
              f"xs2 cm cm outp outn aux_p aux_n {controls}",
              f"xs3 cm cm cm cm last_p last_n {controls}",
              "xb0 outp outn bufp bufn vbn vdd 0 phase_buf",
              "xd0 outp outn dump dumn vbn vdd 0 phase_buf",
              # KLU gives wrong .noise results, so the deck takes the Sparse solver
              ".options sparse",
              ".control",
              f"noise v(outp,outn) vin dec {NOISE_POINTS} {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}",
              "setplot noise1",
              "wrdata noise.txt onoise_spectrum",
              "setplot noise2",
              "print onoise_total",
              ".endc"]
    return "\n".join(lines)


def phase_noise(corner_name=None, tab=None, band_hz=NOISE_BAND, tag="noise"):
    """Free-running jitter of the ring from the .noise output of one delay cell.

    The cell runs at the band of the table nearest 4 GHz, the middle code and vctrl
    0.35 V, its inputs at the ring's common mode and its output loaded as in the ring
    (see _noise_deck). The differential output noise is integrated over band_hz and
    divided by the slew of a ring stage at its crossing, from the same table point,
    for the jitter of one crossing. Eight crossings a period are taken as independent.
    The density given is the white level at the bottom of the band, and the noise
    bandwidth the one that gives the integrated noise at that level.

    The estimate leaves out the cyclostationary weighting of the noise over the cycle
    and the upconversion of the flicker noise below band_hz (its corner lies near 1 MHz
    at tt), which adds a 1/f^3 region close to the carrier, so L(f) is a white-noise
    figure. Without tab a table is run.
    Returns kappa (s/sqrt(s)), L(1 MHz) at 4 GHz (dBc/Hz), the noise and slew used,
    the band, the stage and period jitter (s), and the CPU seconds of the .noise run."""
    corner = sim.current_corner(corner_name)
    tab = tab if tab is not None else table(corner_name, tag=f"{tag}_table")
    drive = stage_drive(tab)
    band, cen, vctrl = int(tab["sweep_band"]), int(tab["cen_mid"]), float(tab["vctrl_mid"])
    child = _child_cpu()
    folder = sim.run_dir(f"ring/{tag}_{corner.name}")
    (folder / "noise.txt").unlink(missing_ok=True)
    log = sim.run(folder, corner, _noise_deck(corner, band, cen, vctrl, drive["common_v"]),
                  title="* ring cell noise", cells=NOISE_CELLS)
    data = np.loadtxt(folder / "noise.txt", ndmin=2) if (folder / "noise.txt").exists() \
        else np.empty((0, 2))
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise RingError(f"no noise spectrum in {folder}")
    freq, density = data[:, 0], data[:, 1]
    total = sim.figures(log, ["onoise_total"])["onoise_total"]
    rms = integrated_noise(freq, density, band_hz)
    jitter = ring_jitter(rms, drive["stage_slew_v_per_s"], drive["frequency_hz"])
    plateau = float(np.interp(np.log(band_hz[0]), np.log(freq), density))
    return {**jitter,
            "noise_rms_v": rms,
            "noise_density_v_per_sqrt_hz": plateau,
            "noise_bandwidth_hz": rms ** 2 / plateau ** 2,
            "noise_density_4ghz_v_per_sqrt_hz": float(np.interp(np.log(F_TARGET),
                                                                np.log(freq), density)),
            "noise_total_sweep_v": float(total),
            "slew_v_per_s": drive["stage_slew_v_per_s"],
            "band_hz": [float(band_hz[0]), float(band_hz[1])],
            "ring_hz": drive["frequency_hz"],
            "band": band, "cen": cen, "vctrl": vctrl,
            "cpu_s": _child_cpu() - child}


# TABLE AGAINST THE SLICE

SLICE_LEVELS_RUN = ("bench/channel.sp", "spice/detector.sp", "spice/ring.sp", SLICE)


def slice_deck(corner, band, cen, vctrl, tstop=T_STOP):
    """The lane's deck with the driver idle: driver, pads, channel and the whole slice,
    the filter capacitor and vctrl started at vctrl, hold, the DAC and fd_en low, and the
    ring started as in the table."""
    from . import channel, driver
    vdd = corner.vdd
    lines = [sim.level_includes(*SLICE_LEVELS_RUN).strip(),
             f"vsupply vdd 0 {vdd:g}", f"ibench vdd ibias {BENCH_CURRENT:g}"]
    for name, bit in {**_band_bits(band), **_bits("cen", cen, 5)}.items():
        lines.append(f"v{name} {name} 0 {vdd * bit:g}")
    lines += [f"v{name} {name} 0 0" for name in SLICE_CONTROLS + ("hold",)]
    # the first bit comes after the run, so the line rests at its mid level throughout
    lines.append(driver.driver_text([0], start=2 * tstop, jitter_rms_ui=0.0,
                                    nodes=("txp", "txn")).text.strip())
    lines.append(channel.link_text(source=("txp", "txn"), sink=("padp", "padn")).strip())
    lines += ["xrx padp padn ibias range b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0 dac_s dac4 dac3 dac2 "
              "dac1 dac0 hold fd_en dout3 dout2 dout1 dout0 clk2g vdd 0 kokringcdr_rx",
              f".ic v(xrx.xfilter.cap)={vctrl:.5f} v(xrx.vctrl)={vctrl:.5f}"]
    lines += [f".ic v(xrx.xring.{node})={volts:.5f}"
              for node, volts in _start_values(vdd, band).items()]
    lines += [f".options rshunt={TRIES[0][0]:g} method={METHOD}",
              f".tran 1p {tstop:g} 0 {MAX_STEP:g}",
              ".control", "run",
              "wrdata slice.txt v(xrx.xring.p0) v(xrx.xring.n0) v(xrx.vctrl)",
              ".endc"]
    return "\n".join(lines)


def table_at(tab, band, cen, vctrl):
    """Table frequency (Hz) at a band and code of the table, scaled along the vctrl sweep
    to vctrl (interpolated linearly between sweep points)."""
    _check_table(tab)
    if int(band) == int(tab["sweep_band"]) and int(cen) in tab["cen_freq"]:
        base = float(tab["cen_freq"][int(cen)])
    elif int(cen) == int(tab["cen_mid"]) and int(band) in band_frequencies(tab):
        base = band_frequencies(tab)[int(band)]
    else:
        raise RingError(f"band {band} code {cen} is not a table point")
    points = sorted((float(v), float(f)) for v, f in tab["vctrl_freq"].items())
    volts = [v for v, _ in points]
    if not volts[0] <= vctrl <= volts[-1]:
        raise RingError(f"vctrl {vctrl:g} V lies outside the sweep")
    ratio = np.interp(vctrl, volts, [f for _, f in points]) / tab["vctrl_freq"][float(tab["vctrl_mid"])]
    return float(base * ratio)


def slice_check(corner_name=None, tab=None, tag="slice_check"):
    """Ring frequency in the whole slice against the table, at the table's band nearest
    4 GHz, the middle code and vctrl 0.35 V.

    The slice runs as the lane's deck with the driver idle over the table's own window
    and start. Its summer holds the static detector output across the filter resistor,
    so vctrl sits a few mV off the capacitor, and the table is read at the mean vctrl of
    the window. Frequencies in Hz, the residual in percent of the table, CPU in s."""
    corner = sim.current_corner(corner_name)
    tab = tab if tab is not None else table(corner_name, tag=f"{tag}_table")
    band, cen, vctrl = int(tab["sweep_band"]), int(tab["cen_mid"]), float(tab["vctrl_mid"])
    child = _child_cpu()
    folder = sim.run_dir(f"ring/{tag}_{corner.name}")
    sim.run(folder, corner, slice_deck(corner, band, cen, vctrl), title="* ring in the slice",
            cells=None)
    t, y = sim.read_table(folder / "slice.txt")
    if y.shape[1] != 3 or t[-1] < 0.99 * T_STOP:
        raise RingError(f"the slice run in {folder} is incomplete")
    frequency_hz = frequency(t, y[:, 0] - y[:, 1])
    window = t >= T_SETTLE
    held = float(np.trapezoid(y[window, 2], t[window]) / (t[window][-1] - t[window][0]))
    expected = table_at(tab, band, cen, held)
    return {"band": band, "cen": cen, "vctrl_start_v": vctrl, "vctrl_mean_v": held,
            "slice_hz": frequency_hz, "table_hz": expected,
            "table_point_hz": table_at(tab, band, cen, vctrl),
            "residual_pct": 100 * (frequency_hz / expected - 1),
            "cpu_s": _child_cpu() - child}
