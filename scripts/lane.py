#!/usr/bin/env python3
"""Transistor lane: driver, channel and the whole kokringcdr_rx slice at one corner,
started from the model's codes and lock phase and compared with the model."""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from kokring import alignment, detector, driver, fit, frontend, measure, model, ring, sim

UI = 125e-12
RING_HZ = 4e9
SETTLE_BITS = 32
CHECK_BITS = 127
TAIL_BITS = 16                # deserialiser and word latency
DAC_SETTLE_BITS = 48          # the loop moves the phase before the DAC window opens
DAC_CODE = 31
DAC_SIGN = 1                  # the DAC sources current, so the ring locks early
PULLIN_BITS = 128
PULLIN_OFFSET_UI = 0.15
PULLIN_TOLERANCE_UI = 0.05
PULLIN_WINDOW = 4             # trailing edges averaged, here and in the model's pull-in
PULLIN_HOLD = 16              # edges that must follow the last one outside
START_TOLERANCE_UI = 0.05
WAVE_MARGIN_BITS = 4          # the model's waveform reaches past the checked bits
BIAS_CURRENT = 50e-6
JITTER_UI = 0.01
DRIVER_SEED = 7
PRBS_SEED = 0x5A
EARLIEST_START = 0.2e-9       # driver start before the shift onto the lock phase
FREE_FROM = 0.3e-9            # start-up from the snapshot is over by here
FREE_STOP = 1.6e-9
CONTROL_EDGE = 20e-12
# Step limit, relative tolerance and node shunt of each try. ff_cold can stop on a time step
# at 4 ps. At ff_hot the operating point at the default tolerance can settle on a point that
# draws megaamperes, after which the transient stops on a time step, and at ff_cold the
# tighter tolerance finds no operating point unless the node shunts are stronger.
SETTINGS = ((4e-12, 1e-3, 1e10), (2e-12, 1e-3, 1e10), (4e-12, 1e-4, 1e9), (2e-12, 1e-4, 1e9),
            (1e-12, 1e-4, 1e9))
SUPPLY_LIMIT = 1.0            # A, far above the slice's few tens of mA
EDGE_BAND = 0.02              # V, hysteresis against the balanced start
LEVELS = ["rx_term", "ctle", "data_shift", "det_latch", "pd_latch", "det_mux", "det_buf", "phase_sum", "pol_mult",
          "fd_mux", "summer", "offset_dac", "loop_filter", "ring_cell",
          "centre_dac", "phase_buf", "samp_latch", "cml2cmos", "deser_1to4",
          "bias"]
PROBES = {
    "eye": "v(xrx.ctp)-v(xrx.ctn)",
    "data": "v(xrx.dsp)-v(xrx.dsn)",
    "c90": "v(xrx.c90p)-v(xrx.c90n)",
    "s0": "v(xrx.s0p)-v(xrx.s0n)",
    "vctrl": "v(xrx.vctrl)",
    "cap": "v(xrx.xfilter.cap)",
    "clk2g": "v(clk2g)",
    "dout0": "v(dout0)",
    "dout1": "v(dout1)",
    "dout2": "v(dout2)",
    "dout3": "v(dout3)",
    "supply": "supply",
}
DAC_PINS = ["dac4", "dac3", "dac2", "dac1", "dac0"]
# A consistent stored word on the deserialiser's inner nets (every flop holding zero, the
# divider low).
# The flops have no reset, and left free they can send the operating point away from the
# ring snapshot's start, which at ss_cold with doubled wire loads failed at every setting.
DESER_START = {"half": 0, "even1n": 1, "even2": 0, "even2n": 1, "odd1n": 1,
               "odd2": 0, "odd2n": 1}


class LaneError(RuntimeError):
    pass


def segments(check_bits=CHECK_BITS, dac_settle_bits=DAC_SETTLE_BITS, dac=True):
    """Bit boundaries of the lane run: the checked bits, the DAC step after the
    deserialiser's tail, and the DAC window. A window (a, b) holds the data edges at
    the boundaries k with a < k <= b, and the bits run two past the last window.
    Without the DAC segment the run ends two bits after the deserialiser's tail."""
    check = (SETTLE_BITS, SETTLE_BITS + check_bits)
    step = check[1] + TAIL_BITS
    if not dac:
        return {"check": check, "dac_step": None, "dac_window": None, "count": step + 2}
    window = (step + dac_settle_bits, step + dac_settle_bits + check_bits)
    return {"check": check, "dac_step": step, "dac_window": window, "count": window[1] + 2}


def bits_sent(count):
    return driver.prbs7(count, PRBS_SEED)


def code_bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# DECK

def deck(corner, codes, snapshot, delay, tstop, bits, setting, dac=None):
    """dac is (time, code, sign): the DAC pins step from code zero at that time."""
    max_step, reltol, shunt = setting
    band, cen, vctrl = codes
    vdd = corner.vdd
    text, edges = driver.spice(bits, UI, delay, JITTER_UI, DRIVER_SEED,
                               ("txp", "txn"))
    lines = ["* SUPPLY AND CONTROLS",
             f"vsupply vdd 0 {vdd:g}",
             f"ibench vdd ibias {BIAS_CURRENT:g}"]
    names = ["range"] + [f"b{index}" for index in reversed(range(4))]
    names += [f"cen{index}" for index in reversed(range(5))]
    levels = code_bits(band, 5) + code_bits(cen, 5)
    for name, level in zip(names, levels):
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    steps = dict.fromkeys(["dac_s"] + DAC_PINS, 0)
    if dac is not None:
        at, code, sign = dac
        steps.update(zip(["dac_s"] + DAC_PINS, [int(bool(sign))] + code_bits(int(code), 5)))
    for name, level in steps.items():
        if level:
            lines.append(f"v{name} {name} 0 PWL(0 0 {at:.6e} 0 {at + CONTROL_EDGE:.6e} "
                         f"{vdd:g})")
        else:
            lines.append(f"v{name} {name} 0 0")
    for name in ["hold", "fd_en"]:
        lines.append(f"v{name} {name} 0 0")
    lines += ["", "* DRIVER, PADS AND CHANNEL", text,
              "xpadtp txp 0 pad", "xpadtn txn 0 pad",
              "xchannel txp txn padp padn channel",
              "xpadrp padp 0 pad", "xpadrn padn 0 pad",
              "", "* SLICE",
              "xrx padp padn ibias range b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0 dac_s dac4 dac3 "
              "dac2 dac1 dac0 hold fd_en dout3 dout2 dout1 dout0 clk2g vdd 0 kokringcdr_rx",
              "", "* START AT THE MODEL'S LOCK",
              f".ic v(xrx.xfilter.cap)={vctrl:.5f} v(xrx.vctrl)={vctrl:.5f}"]
    lines += [f".ic v(xrx.xring.{node})={value:.5f}" for node, value in snapshot.items()]
    lines += [f".ic v(xrx.xdeser.{node})={level * vdd:g}" for node, level in DESER_START.items()]
    # The hold inverter's output, high while hold is low. Left free, the operating point
    # at the first two settings put the inner drain node of the inverter's pmos at -6 kV
    # at tt with doubled wire loads, with the supply drawing 6 MA.
    lines.append(f".ic v(xrx.xfilter.holdb)={vdd:g}")
    # The kit flops of the deserialiser stall the operating point without a shunt on every node,
    # and trapezoidal integration stops on the bias pin at ff_cold. KLU takes the same time
    # points as the Sparse solver, puts the s0 crossings within 0.001 ps of its own, and
    # costs 30% less CPU (6 ns of the ff_cold lane at 2 ps).
    lines += ["", f".options klu rshunt={shunt:g} method=gear reltol={reltol:g}",
              f".tran 1p {tstop:.4g} 0 {max_step:g}",
              ".control", "run", "let supply = -i(vsupply)",
              "wrdata lane.txt " + " ".join(PROBES.values()),
              ".endc"]
    includes = sim.level_includes("bench/channel.sp", "spice/detector.sp",
                                  "spice/ring.sp", "spice/kokringcdr_rx.sp")
    return includes + "\n".join(lines), edges


def simulate(corner, folder, codes, snapshot, delay, tstop, bits, settings=SETTINGS, dac=None,
             retune=None):
    """Run the lane deck, again at the next setting where one stops on a time step.
    With retune, a setting whose step limit is not the ring table's starts from the codes
    that retune(setting, codes) gives. Returns the setting and the codes that ran too, so
    that a later run can start from them."""
    tuned = {}
    for setting in settings:
        run_codes = codes
        if retune is not None and setting[0] != ring.MAX_STEP:
            if setting[0] not in tuned:
                tuned[setting[0]] = retune(setting, codes)
            run_codes = tuned[setting[0]]
        body, edges = deck(corner, run_codes, snapshot, delay, tstop, bits, setting, dac)
        try:
            sim.run(folder, corner, body, title="* kokringcdr lane", cells=LEVELS)
        except sim.SimError:
            log = (Path(folder) / "ngspice.log").read_text()
            if setting == settings[-1] or "Timestep too small" not in log:
                raise
            print(f"time step failure at a {setting[0]:g} s limit, reltol {setting[1]:g} "
                  f"and rshunt {setting[2]:g} in {folder}, rerun", file=sys.stderr)
            continue
        time, columns = sim.read_table(Path(folder) / "lane.txt")
        if columns.shape[1] != len(PROBES):
            raise sim.SimError(f"lane.txt has {columns.shape[1]} signals, not {len(PROBES)}")
        wave = dict(zip(PROBES, columns.T))
        peak = float(np.max(np.abs(wave["supply"])))
        if peak > SUPPLY_LIMIT:
            if setting == settings[-1]:
                raise sim.SimError(f"supply current reaches {peak:.3g} A in {folder}, "
                                   "a false operating point")
            print(f"supply current reaches {peak:.3g} A in {folder}, rerun", file=sys.stderr)
            continue
        return time, wave, edges, setting, run_codes
    raise sim.SimError("no setting left")


# START

def pulse_record(response):
    """(t0_s, dt_s, v) of the pulse response at the sampler input, and the data delay
    (s) from there to the detector pins."""
    try:
        record = (float(response["t0_s"]), float(response["dt_s"]),
                  np.asarray(response["v"], dtype=float))
        det_delay = float(response["det_delay_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError(f"garbled pulse response: {error}") from error
    if not np.isfinite(det_delay) or abs(det_delay) >= UI:
        raise LaneError(f"data delay to the detector pins of {det_delay:g} s")
    return record, det_delay


RETUNE_LIMIT_V = 0.03      # a larger move says that the start is wrong, not the step


def retuned_vctrl(vctrl, period, vctrl_mean, kvco, ring_hz):
    """vctrl that puts the ring on ring_hz, from its free-running period when started at
    vctrl (vctrl_mean while it ran), moved along the ring's gain."""
    found = alignment.frequency_at(period, vctrl_mean, vctrl, kvco)
    move = (float(ring_hz) - found) / float(kvco)
    if not np.isfinite(move) or abs(move) > RETUNE_LIMIT_V:
        raise LaneError(f"the ring runs {found / 1e9:.4f} GHz at {vctrl:.4f} V, "
                        f"{move * 1e3:+.1f} mV of vctrl from {ring_hz / 1e9:.4f} GHz")
    return float(vctrl) + move


def lock_start(name, table, drive):
    """Start of a lane that no model row reads: the codes nearest 4 GHz at the middle vctrl
    and the vctrl that puts them on it, read from the ring table (or from the bands near
    4 GHz of ring.near_table, through nearest_codes) by the model's own functions, and
    the PD's zero in PRBS7 traffic as the lock phase, with the pulse
    response and the feed delays that place the first edge. The model locks within about
    0.001 UI of that zero (0.0025 against 0.0018 UI at tt in the clean-clone run on
    e66c8e0). Returns the inputs that the start reads and the CPU seconds of each part."""
    cpu = Cpu()
    curves = fit.ring_curves(table)
    curves["ui_s"] = UI
    if isinstance(curves["band_freq_hz"], dict):
        band, cen = nearest_codes(curves, lambda extra: ring.band_point(name, extra)["freq"])
        vctrl = model.vctrl_for(curves, band, cen)
    else:
        band, cen, vctrl = model.locked_start(curves)
    coded = cpu.seconds()
    zero = detector.pd_zero(name, drive)
    found = cpu.seconds()
    pulse = frontend.pulse_response(name)
    if not np.isfinite(zero["pd_fixed_zero_ps"]):
        raise LaneError("the PD's zero in traffic is not finite")
    return ({"codes": (int(band), int(cen), float(vctrl)),
             "lock_ui": zero["pd_fixed_zero_ps"] * 1e-12 / UI,
             "detector": zero, "pulse": pulse},
            {"ring_bands": coded, "detector": found - coded, "pulse": cpu.seconds() - found})


REACH_SLACK = 1e-12          # a band at the bound is run rather than judged by rounding


def nearest_codes(curves, band_frequency):
    """Band and centring code nearest the target at the middle vctrl, as model.codes_for
    finds them over every band, from the bands of curves (a dict by band), adding the
    next band down or up, from band_frequency(band), until no band beyond could come
    nearer. The bands rise with their code, so every band below the lowest one run stays
    under that band at its highest centring ratio, and every band above the highest one
    stays over that band at its lowest."""
    freq = curves["band_freq_hz"]
    target = model.target_hz(curves)
    vctrl = curves["vctrl_mid_v"]
    while True:
        bands = sorted(freq)
        band, cen = model.codes_for(curves, 1.0, vctrl, bands=bands)
        error = abs(math.log(model.ring_frequency(curves, band, cen, vctrl) / target))
        low, high = bands[0], bands[-1]
        ratios = [model.ring_frequency(curves, low, code, vctrl) / freq[low]
                  for code in range(model.CODES)]
        more = []
        if low > 0 and freq[low] * max(ratios) >= target * math.exp(-error) * (1 - REACH_SLACK):
            more.append(low - 1)
        if high < model.BANDS - 1 and \
                freq[high] * min(ratios) <= target * math.exp(error) * (1 + REACH_SLACK):
            more.append(high + 1)
        if not more:
            return band, cen
        for extra in more:
            value = float(band_frequency(extra))
            beyond = value < freq[low] if extra < low else value > freq[high]
            if not (np.isfinite(value) and value > 0 and beyond):
                raise LaneError(f"band {extra} runs at {value / 1e9:.4f} GHz, out of the "
                                "rise of the bands run")
            freq[extra] = value


def plan_start(bits, pulse, det_delay, c90_s, half_period_s, phase_ui, earliest=EARLIEST_START):
    """Driver start (s) that puts the first data edge at the detector pins phase_ui
    from a c90 crossing (c90 minus data), with the predicted edge time at that start."""
    drive = driver.driver_text(bits, UI, earliest, JITTER_UI, DRIVER_SEED, ("txp", "txn"))
    if drive.edges.size == 0:
        raise LaneError("the bits hold no transition")
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    changes = np.flatnonzero(np.diff(levels)) + 1
    # the first bit leaves the rest level, then each transition steps by twice the level
    count = min(changes.size, 4)
    times = np.concatenate([[earliest], drive.edges[:count]])
    sizes = np.concatenate([[levels[0]], levels[changes[:count]] - levels[changes[:count] - 1]])
    arrival = alignment.edge_arrival(*pulse, UI, times, sizes, 1) + det_delay
    shift = alignment.start_shift(c90_s, half_period_s, arrival, phase_ui, UI)
    return {"delay": earliest + shift, "edge": arrival + shift, "c90": c90_s,
            "latency": arrival - drive.edges[0]}


def data_path_arrivals(bits, pulse, det_delay, delay):
    """Predicted arrival (s) at the detector pins of every transition of bits sent by
    the lane's driver from delay on, and each one's nominal boundary (s)."""
    drive = driver.driver_text(bits, UI, delay, JITTER_UI, DRIVER_SEED, ("txp", "txn"))
    arrivals = alignment.transition_arrivals(*pulse, UI, bits, delay, drive.edges)
    return arrivals + det_delay, drive.ideal_edges


def pattern_free(edge_times, offsets, arrivals, nominal, latency_s):
    """Offsets (UI) with the data path's own delay of each edge taken out, which leaves
    the loop's phase. Each measured edge takes the nearest predicted arrival, which
    must lie within a quarter UI, and moves by that arrival's delay from its nominal
    boundary less latency_s."""
    edge_times = np.asarray(edge_times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if (edge_times.shape != offsets.shape or arrivals.shape != nominal.shape
            or arrivals.ndim != 1 or arrivals.size == 0):
        raise LaneError("edges, offsets and predicted arrivals do not match")
    nearest = np.argmin(np.abs(arrivals[None, :] - edge_times[:, None]), axis=1)
    if np.any(np.abs(arrivals[nearest] - edge_times) > UI / 4):
        raise LaneError("a data edge lies more than a quarter UI from every predicted one")
    return offsets + (arrivals[nearest] - nominal[nearest] - latency_s) / UI


def model_windows(windows, latency_s):
    """The model's step windows [start, stop) that hold the data edges at the bit
    boundaries k, a < k <= b, of each lane window (a, b). The model steps once a UI
    from the first bit's start at the driver, and handles an edge in the step in
    which it reaches the detector pins, latency_s after its boundary."""
    latency_s = float(latency_s)
    if not np.isfinite(latency_s) or latency_s < 0:
        raise LaneError(f"edge latency {latency_s:g} s")
    lag = int(np.floor(latency_s / UI))
    found = []
    for start, stop in windows:
        if int(start) != start or int(stop) != stop or stop <= start or start < 0:
            raise LaneError(f"window ({start}, {stop}) is not a span of bit boundaries")
        found.append((int(start) + 1 + lag, int(stop) + 1 + lag))
    return found


def feed_delay(inputs):
    """Delay (s) from the c90 ring stage to the c90 pins of the detector through
    phase_buf, from the detector bench among the model's inputs."""
    try:
        found = float(inputs["detector"]["feed_delay_ps"]) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError(f"the model's inputs hold no detector feed delay: {error}") from error
    if not np.isfinite(found):
        raise LaneError("the feed delay is not finite")
    return found


# MEASUREMENT

def clock_offsets(time, wave, first_edge):
    """Data edges at the detector pins from first_edge on, inside the c90 crossings,
    with their offsets (UI, c90 minus data) and the c90 crossings."""
    data_edges = measure.crossings(time, wave["data"], 0.0, 0, EDGE_BAND)
    c90 = measure.crossings(time, wave["c90"], 0.0, 0)
    data_edges = data_edges[data_edges > first_edge]
    inside = data_edges[(data_edges > c90[0]) & (data_edges < c90[-1])]
    if inside.size == 0:
        raise LaneError("no data edge reached the detector between c90 crossings")
    return inside, measure.phase_errors(inside, c90, UI), c90


def start_figures(inside, offsets, c90, plan, lock_ui):
    """First edge's phase against the lock phase, and how far its c90 crossing and
    its own arrival were from the prediction (UI)."""
    edge = inside[0]
    nearest = c90[np.argmin(np.abs(c90 - edge))]
    grid = plan["c90"] + np.round((nearest - plan["c90"]) / UI) * UI
    return {"start_phase_error_ui": alignment.phase_difference(offsets[0], lock_ui),
            "start_c90_error_ui": (nearest - grid) / UI,
            "start_edge_error_ui": (edge - plan["edge"]) / UI}


def model_window(centre, eye_start, eye_stop, model_centre):
    """The eye window on the model's waveform that covers the same bits at the same
    phase as [eye_start, eye_stop] on the transistors', given each one's centre of
    bits[0]."""
    values = [float(v) for v in (centre, eye_start, eye_stop, model_centre)]
    if not all(np.isfinite(values)) or values[2] <= values[1]:
        raise LaneError("eye window garbled")
    start = values[3] + values[1] - values[0]
    return start, start + values[2] - values[1]


def model_eye(wave_t, wave_v, bits, centre, eye_start, eye_stop):
    """Eye of the model's sampler-input waveform over the checked bits, by the
    transistor eye's own measure.eye call."""
    t = np.asarray(wave_t, dtype=float)
    v = np.asarray(wave_v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise LaneError("the model's waveform holds no record")
    model_centre = measure.align_bits(t, v, UI, bits, t[0] + UI, t[-1] - UI,
                                      max_errors=int(round((eye_stop - eye_start) / UI)))
    start, stop = model_window(centre, eye_start, eye_stop, model_centre)
    return measure.eye(t, v, UI, start, stop, bits=bits, first_bit_centre=model_centre)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--check-bits", type=int, default=CHECK_BITS,
                        help="checked bits and DAC window, fewer for short trial runs")
    parser.add_argument("--dac-settle-bits", type=int, default=DAC_SETTLE_BITS)
    parser.add_argument("--no-pullin", action="store_true", help="leave out the pull-in run")
    parser.add_argument("--dac-segment", action="store_true",
                        help="run the DAC segment at doubled wire loads too (with the model)")
    parser.add_argument("--model", action="store_true",
                        help="fit and run the model at doubled wire loads too")
    args = parser.parse_args()
    corner = sim.current_corner(args.corner, args.wire_scale)
    sim.export_corner(corner)
    tag = f"{corner.name}_wire{corner.wire_scale:g}"
    name = None
    check, dac_settle = args.check_bits, args.dac_settle_bits
    if check < 16 or dac_settle < 0:
        raise LaneError("need at least 16 checked bits and a non-negative DAC settle count")
    # No row judged at doubled wire loads reads the DAC segment, the pull-in, the free-running
    # ring or the model, so there the lane stops after the deserialiser's tail and starts
    # from lock_start instead of the model's fit.
    nominal_wires = corner.wire_scale == 1
    modelled = nominal_wires or args.model or args.dac_segment
    parts = segments(check, dac_settle, dac=nominal_wires or args.dac_segment)
    dac_run = parts["dac_window"] is not None
    bits = bits_sent(parts["count"])
    pullin_run = corner.name == "tt" and nominal_wires and not args.no_pullin
    pullin_bits = bits_sent(PULLIN_BITS)
    cpu = Cpu()

    # MODEL
    # Without the model the start reads the ring table at the bands near 4 GHz alone.
    table = ring.table(name) if modelled else ring.near_table(name)
    ring_table_s = cpu.seconds()
    drive = ring.stage_drive(table)
    kvco = ring.gain(table)
    params = None
    if modelled:
        # The model reads the FD's sign at 6%, and the blocks bench judges the FD at 3%.
        inputs = fit.model_inputs(corner, drive, known={"ring_table": table}, with_noise=False,
                                  fd_steps=(6,))
        params = fit.parameters(inputs, corner)
        spent = {"fit": cpu.seconds()}
        fit_spent = {"ring_table": ring_table_s, **inputs["cpu_parts_s"]}
        model_folder = sim.run_dir(f"lane/{tag}/model")
        trained = model.train(params, model_folder)
        spent["model"] = cpu.seconds() - spent["fit"]
        if trained["fail"]:
            raise LaneError(f"the model's bring-up failed at {corner.name}, cause "
                            f"{int(trained['fail_cause'])}")
        codes = (int(trained["band"]), int(trained["cen"]), float(trained["vctrl_v"]))
        lock = float(trained["lock_phase_ui"])
        ring_hz = RING_HZ * (1 + float(trained["freq_error_pct"]) / 100)
        started = (("band", codes[0]), ("centre_code", codes[1]), ("vctrl_model_v", codes[2]),
                   ("lock_phase_model_ui", lock),
                   ("model_locked_us", float(trained["locked_time_us"])))
    else:
        inputs, fit_spent = lock_start(name, table, drive)
        fit_spent["ring_table"] = ring_table_s
        spent = {"fit": cpu.seconds()}
        codes, lock, ring_hz = inputs["codes"], inputs["lock_ui"], RING_HZ
        started = (("band", codes[0]), ("centre_code", codes[1]),
                   ("lock_phase_start_ui", lock))
    for label, value in started:
        print(f"{label} = {value:.6g}", flush=True)

    # START
    # The ring starts from a snapshot at the handed codes and vctrl, the first data
    # edge's arrival is predicted from the pulse response, and the driver is shifted
    # so that the edge meets a c90 crossing at the lock phase.
    mark = cpu.seconds()
    snapshot = ring.snapshot(name, *codes)
    spent["snapshot"] = cpu.seconds() - mark
    pulse, det_delay = pulse_record(inputs.get("pulse"))
    period = 1 / ring_hz
    c90 = alignment.c90_crossing(snapshot["offset_s"], period, feed_delay(inputs))
    plan = plan_start(bits, pulse, det_delay, c90, period / 2, lock)
    print(f"driver_start_ps = {plan['delay'] * 1e12:.6g}", flush=True)

    # MODEL RUNS FROM THE SAME START
    latency = CHANNEL_DELAY + FRONT_END_DELAY
    pullin_model = None
    if modelled:
        mark = cpu.seconds()
        if dac_run:
            windows = [parts["check"], parts["dac_window"]]
            signed_code = DAC_CODE if DAC_SIGN else -DAC_CODE
            dac_from = parts["dac_step"] + int(round(latency / UI))
        else:
            windows, signed_code, dac_from = [parts["check"]], 0, parts["count"]
        segment = model.segment(
            params, model_folder, bits, model_windows(windows, plan["latency"]),
            signed_code, dac_from, band=codes[0], cen=codes[1], vctrl=codes[2], phase_ui=lock,
            wave=(SETTLE_BITS - WAVE_MARGIN_BITS, check + 2 * WAVE_MARGIN_BITS))
        if pullin_run:
            pullin_model = model.pull_in(params, model_folder, band=codes[0], cen=codes[1],
                                         vctrl=codes[2], offset_ui=PULLIN_OFFSET_UI,
                                         lock_phase_ui=lock, average_edges=PULLIN_WINDOW)
            if not pullin_model["pullin_settled"]:
                raise LaneError("the model's phase did not stay within the pull-in tolerance")
        spent["model"] += cpu.seconds() - mark

    # TRANSIENTS
    # Outside signoff the lane run and the free-running ring run side by side. The pull-in
    # run follows the lane run, because it starts from the lane's own settled phase.
    def at(boundary, start=plan["delay"]):
        return start + boundary * UI + latency

    if dac_run:
        dac = (at(parts["dac_step"]), DAC_CODE, DAC_SIGN)
        lane_stop = at(parts["dac_window"][1]) + UI
    else:
        dac, lane_stop = None, at(parts["count"] - 2) + UI
    first_change = int(np.flatnonzero(np.diff(bits))[0]) + 1

    folder, free_folder = sim.run_dir(f"lane/{tag}/run"), sim.run_dir(f"lane/{tag}/free")

    # The ring table and the snapshot run at the ring's own step limit, and the ring's
    # frequency at a vctrl moves with the step: at tt the lane deck at 1 ps settled 7 mV
    # below the table's vctrl and took about 100 bits to settle from it. A lane that drops
    # to a finer step first finds the vctrl that puts the ring on frequency at that step
    # from a free-running run there.
    retuned = {}

    def retune(setting, start):
        tune_folder = sim.run_dir(f"lane/{tag}/retune_{setting[0] * 1e12:g}ps")
        tune_time, tune_wave, *_ = simulate(corner, tune_folder, start, snapshot["volts"],
                                            plan["delay"], FREE_STOP, bits[:first_change],
                                            settings=(setting,))
        spent["retune"] = spent.get("retune", 0.0) + sim.run_cpu(tune_folder)
        rises = measure.crossings(tune_time, tune_wave["s0"], 0.0, +1)
        rises = rises[rises > FREE_FROM]
        vctrl = retuned_vctrl(start[2], alignment.free_period(rises, FREE_STOP),
                              measure.window_mean(tune_time, tune_wave["vctrl"], rises[0],
                                                  rises[-1]), kvco, ring_hz)
        retuned[setting[0]] = vctrl - start[2]
        print(f"vctrl retuned by {retuned[setting[0]] * 1e3:+.2f} mV for a "
              f"{setting[0] * 1e12:g} ps step limit", file=sys.stderr)
        return (start[0], start[1], vctrl)

    def lane_job():
        return simulate(corner, folder, codes, snapshot["volts"], plan["delay"], lane_stop,
                        bits, dac=dac, retune=retune)

    def free_job():
        return simulate(corner, free_folder, codes, snapshot["volts"], plan["delay"],
                        FREE_STOP, bits[:first_change])

    with sim.pool(2) as pool:
        lane_future = pool.submit(lane_job)
        free_future = pool.submit(free_job) if modelled else None
        time, wave, edges, setting, run_codes = lane_future.result()
        free = free_future.result() if modelled else None
    spent["run"] = sim.run_cpu(folder)
    timepoints = {"run": sim.data_rows((folder / "ngspice.log").read_text())}

    # LANE FIGURES
    figures, timing = report(corner, time, wave, edges, bits, plan["delay"], folder, check)
    inside, offsets, c90_crossings = clock_offsets(time, wave, edges[0] + CHANNEL_DELAY - UI / 2)
    extra = start_figures(inside, offsets, c90_crossings, plan, lock)
    extra["vctrl_start_v"] = run_codes[2]
    extra["vctrl_retune_mv"] = 1e3 * (run_codes[2] - codes[2])
    zero_code = measure.edge_window_mean(inside, offsets, *[at(b) for b in parts["check"]])
    extra["phase_offset_check_ui"] = zero_code
    model_phases = None

    if modelled:
        # FREE-RUNNING RING
        spent["free"] = sim.run_cpu(free_folder)
        timepoints["free"] = sim.data_rows((free_folder / "ngspice.log").read_text())
        free_time, free_wave = free[0], free[1]
        rises = measure.crossings(free_time, free_wave["s0"], 0.0, +1)
        rises = rises[rises > FREE_FROM]
        free_period = alignment.free_period(rises, FREE_STOP)
        vctrl_mean = measure.window_mean(free_time, free_wave["vctrl"], rises[0], rises[-1])
        ring_free = alignment.frequency_at(free_period, vctrl_mean, codes[2], kvco)
        ring_error = measure.error_pct(ring_free, ring_hz, positive=True)
        extra.update({"ring_freq_model_error_pct": abs(ring_error),
                      "ring_freq_model_error_signed_pct": ring_error,
                      "ring_free_error_pct": 100 * (2 * UI / free_period - 1),
                      "vctrl_free_step_mv": 1e3 * (vctrl_mean - codes[2])})

        # EYE AGAINST THE MODEL
        model_wave = np.asarray(segment["wave"], dtype=float)
        model_opening = model_eye(model_wave[:, 0], model_wave[:, 1], bits,
                                  timing["first_bit_centre"], timing["eye_start"],
                                  timing["eye_stop"])
        eye_error = measure.error_pct(model_opening.height_mv, figures["eye_height_mv"],
                                      positive=True)
        extra.update({"eye_height_model_mv": model_opening.height_mv,
                      "eye_height_model_error_pct": abs(eye_error),
                      "eye_height_model_error_signed_pct": eye_error})

        # LOCK PHASE AT CODE ZERO
        # Model and transistors run the same bits from the same start, so their means over
        # the checked bits hold the same edges and the same channel delays.
        model_phases = [float(v) for v in segment["phase_windows_ui"]]
        lock_error = alignment.phase_difference(model_phases[0], zero_code)
        extra.update({"phase_offset_model_ui": model_phases[0],
                      "lock_phase_model_error_ui": abs(lock_error),
                      "lock_phase_model_error_signed_ui": lock_error})

    # DAC SEGMENT
    dac_window = None
    if dac_run:
        dac_window = [at(boundary) for boundary in parts["dac_window"]]
        dac_offset = measure.edge_window_mean(inside, offsets, *dac_window) - zero_code
        dac_model = model_phases[1] - model_phases[0]
        dac_error = measure.error_pct(dac_model, dac_offset)
        extra.update({"dac_offset_ui": dac_offset, "dac_offset_model_ui": dac_model,
                      "dac_offset_model_error_pct": abs(dac_error),
                      "dac_offset_model_error_signed_pct": dac_error})
    for label, value in extra.items():
        print(f"{label} = {value:.6g}", flush=True)
    timing.update({"dac_step": dac[0] if dac_run else None, "dac_window": dac_window,
                   "lock_phase_model_ui": lock, "model_window_phase_ui": model_phases,
                   "figures": {**figures, **extra}})
    (folder / "timing.json").write_text(json.dumps(timing))

    # PULL-IN
    # Each data edge's own delay through the data path, predicted from the pulse
    # response, is taken out of its offset, because the pattern spreads the edges by
    # about 0.1 UI pp and a few edges' mean would otherwise leave the tolerance long
    # after the loop has pulled in. With those delays out, an offset reads as the
    # first edge's phase, which is what a start is planned on. The run starts
    # PULLIN_OFFSET_UI from the lane run's own mean over the checked bits, not from the
    # model's lock phase, and its lock phase is its own final one.
    if pullin_run:
        checked = (inside > at(parts["check"][0])) & (inside <= at(parts["check"][1]))
        settled = float(np.mean(pattern_free(
            inside[checked], offsets[checked],
            *data_path_arrivals(bits, pulse, det_delay, plan["delay"]), plan["latency"])))
        pullin_plan = plan_start(pullin_bits, pulse, det_delay, c90, period / 2,
                                 settled + PULLIN_OFFSET_UI)
        pull_folder = sim.run_dir(f"lane/{tag}/pullin")
        pull_time, pull_wave, pull_edges, *_ = simulate(
            corner, pull_folder, run_codes, snapshot["volts"], pullin_plan["delay"],
            at(PULLIN_BITS, pullin_plan["delay"]), pullin_bits,
            SETTINGS[SETTINGS.index(setting):])
        spent["pullin"] = sim.run_cpu(pull_folder)
        timepoints["pullin"] = sim.data_rows((pull_folder / "ngspice.log").read_text())
        pull_inside, pull_offsets, _ = clock_offsets(pull_time, pull_wave,
                                                     pull_edges[0] + CHANNEL_DELAY - UI / 2)
        pull_free = pattern_free(pull_inside, pull_offsets,
                                 *data_path_arrivals(pullin_bits, pulse, det_delay,
                                                     pullin_plan["delay"]),
                                 pullin_plan["latency"])
        final = float(np.mean(pull_free[-PULLIN_HOLD:]))
        pullin = measure.pull_in_time(pull_inside, pull_free, final, PULLIN_TOLERANCE_UI,
                                      PULLIN_WINDOW, PULLIN_HOLD)
        model_ns = float(pullin_model["pullin_ns"])
        pullin_error = measure.error_pct(model_ns, pullin * 1e9, positive=True)
        pull_start = alignment.phase_difference(pull_offsets[0], settled + PULLIN_OFFSET_UI)
        for label, value in (("pullin_settled_ui", settled),
                             ("pullin_start_error_ui", pull_start),
                             ("pullin_start_offset_ui", pull_free[0] - final),
                             ("pullin_ns", pullin * 1e9),
                             ("pullin_model_ns", model_ns),
                             ("pullin_model_error_pct", abs(pullin_error))):
            print(f"{label} = {value:.6g}", flush=True)

    # CPU OF THE PARTS
    # The transients' CPU is each ngspice run's own, retries included, so it holds while
    # runs go on side by side.
    lane_bits = parts["count"]
    figures_cpu = {f"lane_part_{label}_cpu_min": seconds / 60 for label, seconds in spent.items()}
    figures_cpu.update({f"lane_fit_{label}_cpu_min": seconds / 60
                        for label, seconds in fit_spent.items()})
    figures_cpu.update({f"lane_{label}_timepoints": count for label, count in timepoints.items()})
    figures_cpu["lane_run_bits"] = lane_bits
    figures_cpu["lane_run_cpu_s_per_bit"] = spent["run"] / lane_bits
    figures_cpu["lane_run_step_limit_ps"] = setting[0] * 1e12
    for label, value in figures_cpu.items():
        print(f"{label} = {value:.6g}", flush=True)
    (sim.run_dir(f"lane/{tag}") / "run_cpu.json").write_text(json.dumps(sim.RUN_CPU, indent=1))
    print(f"lane_cpu_s = {cpu.seconds():.6g}", flush=True)
    print(f"cpu_min = {cpu.seconds() / 60:.6g}", flush=True)
    if abs(extra["start_phase_error_ui"]) > START_TOLERANCE_UI:
        print(f"first data edge {extra['start_phase_error_ui']:+.3f} UI off the model's lock "
              "phase", file=sys.stderr)


def report(corner, time, wave, edges, bits, delay, folder, check_bits=CHECK_BITS):
    """The lane's figures over the checked bits."""
    settle_end = delay + SETTLE_BITS * UI
    check_end = settle_end + check_bits * UI
    latency = CHANNEL_DELAY + FRONT_END_DELAY

    # EYE AT THE SAMPLER INPUT
    eye_start, eye_stop = settle_end + latency, check_end + latency
    centre = measure.align_bits(time, wave["eye"], UI, bits, eye_start, eye_stop,
                                max_errors=check_bits)
    first = int(round((centre - (delay + 0.5 * UI)) / UI))
    opening = measure.eye(time, wave["eye"], UI, eye_start, eye_stop,
                          bits=bits, first_bit_centre=centre)

    # RECOVERED CLOCK
    rises = measure.crossings(time, wave["s0"], 0.0, +1)
    jitter = measure.clock_jitter_pp(rises, 2 * UI, eye_start, eye_stop, UI)
    inside, offsets, _ = clock_offsets(time, wave, edges[0] + CHANNEL_DELAY - UI / 2)
    settle = measure.settle_error(inside, offsets, settle_end + latency, SETTLE_WINDOW,
                                  check_end + latency)
    in_check = (inside > settle_end + latency) & (inside <= check_end + TAIL_BITS * UI + latency)
    c90_rising = measure.crossings(time, wave["c90"], 0.0, +1)
    c90_falling = measure.crossings(time, wave["c90"], 0.0, -1)
    split = measure.edge_phase_split(inside[in_check], c90_rising, c90_falling, UI)
    mean_phase = float(np.mean(offsets[in_check]))
    c90_skew = measure.half_period_skew(c90_rising, c90_falling, eye_start, eye_stop)

    # BITS AT THE DESERIALISER
    # read up to the tail of the checked bits only, so the DAC segment that follows
    # leaves the latency search as it was
    samples = measure.sample_bits(time, np.column_stack(
        [wave[f"dout{index}"] for index in range(4)]), time, wave["clk2g"],
        corner.vdd / 2, edge=SAMPLE_EDGE, vdd=corner.vdd, t_start=settle_end,
        t_stop=min(time[-1], check_end + TAIL_BITS * UI + latency))
    received = measure.words_to_bits(samples, BIT_ORDER)
    errors, checked, word_latency = measure.bit_errors(
        bits[SETTLE_BITS:SETTLE_BITS + check_bits], received, len(received) - check_bits,
        check_bits)

    # ENERGY
    energy = measure.energy_pj_per_bit(time, wave["supply"], corner.vdd, 1 / UI,
                                       eye_start, eye_stop, i_extra=BIAS_CURRENT)

    figures = {
        "errors": errors,
        "bits_checked": checked,
        "eye_height_mv": opening.height_mv,
        "eye_width_ui": opening.width_ui,
        "clock_jitter_pp_ui": jitter,
        "energy_pj_per_bit": energy,
        "settle_phase_error_ui": settle,
        "phase_offset_ui": mean_phase,
        "phase_offset_abs_ui": abs(mean_phase),
        "even_odd_phase_ui": split["difference_ui"],
        "c90_half_period_skew_ps": c90_skew * 1e12,
        "eye_first_bit": first,
        "word_latency_bits": word_latency,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    timing = {"corner": corner.name, "ui": UI, "delay": delay, "eye_start": eye_start,
              "eye_stop": eye_stop, "first_bit_centre": centre, "first_bit": first,
              "settle_end": settle_end + latency,
              "offset_times": inside.tolist(), "offsets": offsets.tolist()}
    (folder / "timing.json").write_text(json.dumps({**timing, "figures": figures}))
    return figures, timing


class Cpu:
    """CPU seconds of this process and its finished children since it was made."""

    def __init__(self):
        self.start = sim.cpu_seconds()

    def seconds(self):
        return sim.cpu_seconds() - self.start


CHANNEL_DELAY = 190e-12
FRONT_END_DELAY = 30e-12
SETTLE_WINDOW = 6
SAMPLE_EDGE = -1
BIT_ORDER = [0, 1, 2, 3]


if __name__ == "__main__":
    main()
