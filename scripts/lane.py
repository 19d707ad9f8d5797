#!/usr/bin/env python3
"""Transistor lane: driver, channel and the whole kokringcdr_rx slice at one corner."""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

from kokring import alignment, driver, measure, ring, sim

UI = 125e-12
SETTLE_BITS = 32
CHECK_BITS = 127
TAIL_BITS = 16                # deserialiser and word latency
BIAS_CURRENT = 50e-6
JITTER_UI = 0.01
DRIVER_SEED = 7
PRBS_SEED = 0x5A
START = 1.2e-9                # ring runs free from its initial conditions until here
FREE_FROM = 0.3e-9            # start-up from the snapshot is over by here
KVCO_GUESS = 2.4e9            # Hz/V, for reruns with --codes only
# Step limit, relative tolerance and node shunt of each try. ff_cold can stop on a time step
# at 4 ps. At ff_hot the operating point at the default tolerance can settle on a point that
# draws megaamperes, after which the transient stops on a time step, and at ff_cold the
# tighter tolerance finds no operating point unless the node shunts are stronger.
SETTINGS = ((4e-12, 1e-3, 1e10), (2e-12, 1e-3, 1e10), (4e-12, 1e-4, 1e9), (2e-12, 1e-4, 1e9),
            (1e-12, 1e-4, 1e9))
SUPPLY_LIMIT = 1.0            # A, far above the slice's few tens of mA
EDGE_BAND = 0.02              # V, hysteresis against the balanced start
LEVELS = ["rx_term", "ctle", "data_shift", "det_latch", "det_mux", "det_buf", "pol_mult",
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


def bits_sent():
    total = SETTLE_BITS + CHECK_BITS + TAIL_BITS
    return driver.prbs7(total, PRBS_SEED)


def code_bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def deck(corner, codes, snapshot, delay, tstop, bits, setting):
    max_step, reltol, shunt = setting
    band, cen, vctrl = codes
    vdd = corner.vdd
    text, edges = driver.spice(bits, UI, delay, JITTER_UI, DRIVER_SEED,
                               ("txp", "txn"))
    lines = ["* SUPPLY AND CONTROLS",
             f"vsupply vdd 0 {vdd:g}",
             f"ibench vdd ibias {BIAS_CURRENT:g}"]
    names = [f"b{index}" for index in reversed(range(4))]
    names += [f"cen{index}" for index in reversed(range(5))]
    levels = code_bits(band, 4) + code_bits(cen, 5)
    for name, level in zip(names, levels):
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    for name in ["dac_s", "dac4", "dac3", "dac2", "dac1", "dac0", "hold", "fd_en"]:
        lines.append(f"v{name} {name} 0 0")
    lines += ["", "* DRIVER, PADS AND CHANNEL", text,
              "xpadtp txp 0 pad", "xpadtn txn 0 pad",
              "xchannel txp txn padp padn channel",
              "xpadrp padp 0 pad", "xpadrn padn 0 pad",
              "", "* SLICE",
              "xrx padp padn ibias b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0 dac_s dac4 dac3 "
              "dac2 dac1 dac0 hold fd_en dout3 dout2 dout1 dout0 clk2g vdd 0 kokringcdr_rx",
              "", "* START NEAR LOCK",
              f".ic v(xrx.xfilter.cap)={vctrl:.5f} v(xrx.vctrl)={vctrl:.5f}"]
    lines += [f".ic v(xrx.xring.{node})={value:.5f}" for node, value in snapshot.items()]
    # The kit flops of the deserialiser stall the operating point without a shunt on every node,
    # and trapezoidal integration stops on the bias pin at ff_cold.
    lines += ["", f".options rshunt={shunt:g} method=gear reltol={reltol:g}",
              f".tran 1p {tstop:.4g} 0 {max_step:g}",
              ".control", "run", "let supply = -i(vsupply)",
              "wrdata lane.txt " + " ".join(PROBES.values()),
              ".endc"]
    includes = sim.level_includes("bench/channel.sp", "spice/detector.sp",
                                  "spice/ring.sp", "spice/kokringcdr_rx.sp")
    return includes + "\n".join(lines), edges


def simulate(corner, folder, codes, snapshot, delay, tstop, bits, settings=SETTINGS):
    """Run the lane deck, again at the next setting where one stops on a time step.
    Returns the setting that ran too, so that a later run can start from it."""
    for setting in settings:
        body, edges = deck(corner, codes, snapshot, delay, tstop, bits, setting)
        try:
            sim.run(folder, corner, body, title="* kokringcdr lane", cells=LEVELS)
        except sim.SimError:
            log = (Path(folder) / "ngspice.log").read_text()
            if setting == settings[-1] or "Timestep too small" not in log:
                raise
            print(f"time step failure at a {setting[0]:g} s limit, reltol {setting[1]:g} "
                  f"and rshunt {setting[2]:g}, rerun", file=sys.stderr)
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
            print(f"supply current reaches {peak:.3g} A, rerun", file=sys.stderr)
            continue
        return time, wave, edges, setting
    raise sim.SimError("no setting left")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--codes", help="band,centre,vctrl instead of the ring table, for reruns")
    args = parser.parse_args()
    corner = sim.current_corner(args.corner, args.wire_scale)
    tag = f"{corner.name}_wire{corner.wire_scale:g}"
    bits = bits_sent()

    # RING TABLE AND CODES
    name = None if os.environ.get("SIGNOFF_CORNER") else corner.name
    if args.codes:
        band, cen, vctrl = args.codes.split(",")
        codes, kvco = (int(band), int(cen), float(vctrl)), KVCO_GUESS
    else:
        table = ring.table(name)
        codes, kvco = ring.nearest(table, 1 / (2 * UI)), ring.gain(table)
    snapshot = ring.snapshot(name, *codes)["volts"]
    print(f"band = {codes[0]}")
    print(f"centre_code = {codes[1]}")
    print(f"vctrl_table_v = {codes[2]:.4f}")

    # ALIGNMENT RUN
    # The ring runs free until the first data edge, which gives its period in the
    # slice and the phase that edge meets. vctrl is then retuned onto 4 GHz and the
    # driver shifted so that the first edge arrives on the lock phase.
    probe_stop = START + CHANNEL_DELAY + FRONT_END_DELAY + 6 * UI
    time, wave, edges, setting = simulate(corner, sim.run_dir(f"lane/{tag}/align"), codes,
                                           snapshot, START, probe_stop, bits)
    data_edges = measure.crossings(time, wave["data"], 0.0, 0, EDGE_BAND)
    data_edges = data_edges[data_edges > edges[0] + CHANNEL_DELAY - UI / 2]
    if len(data_edges) == 0:
        raise sim.SimError("no data edge reached the detector in the alignment run")
    step = measure.window_mean(time, wave["vctrl"] - wave["cap"], FREE_FROM, data_edges[0])
    rises = measure.crossings(time, wave["s0"], 0.0, +1)
    start = alignment.plan(rises[rises > FREE_FROM],
                           measure.crossings(time, wave["c90"], 0.0, 0),
                           data_edges[0], UI, kvco, LOCK_OFFSET_UI.get(corner.name, 0.0),
                           step)
    codes = (codes[0], codes[1], codes[2] + start["dvctrl"])
    delay = START + start["shift"]
    print(f"ring_free_error_pct = {100 * (2 * UI / start['period'] - 1):.4g}")
    print(f"vctrl_start_v = {codes[2]:.4f}")

    # LANE RUN
    folder = sim.run_dir(f"lane/{tag}/run")
    tstop = delay + len(bits) * UI + CHANNEL_DELAY + FRONT_END_DELAY
    time, wave, edges, _ = simulate(corner, folder, codes, snapshot, delay, tstop, bits,
                                    SETTINGS[SETTINGS.index(setting):])
    report(corner, time, wave, edges, bits, delay, folder)


def report(corner, time, wave, edges, bits, delay, folder):
    """The lane's figures over the checked bits."""
    settle_end = delay + SETTLE_BITS * UI
    check_end = settle_end + CHECK_BITS * UI
    latency = CHANNEL_DELAY + FRONT_END_DELAY

    # EYE AT THE SAMPLER INPUT
    eye_start, eye_stop = settle_end + latency, check_end + latency
    centre = measure.align_bits(time, wave["eye"], UI, bits, eye_start, eye_stop,
                                max_errors=CHECK_BITS)
    first = int(round((centre - (delay + 0.5 * UI)) / UI))
    opening = measure.eye(time, wave["eye"], UI, eye_start, eye_stop,
                          bits=bits, first_bit_centre=centre)

    # RECOVERED CLOCK
    rises = measure.crossings(time, wave["s0"], 0.0, +1)
    jitter = measure.clock_jitter_pp(rises, 2 * UI, eye_start, eye_stop, UI)
    data_edges = measure.crossings(time, wave["data"], 0.0, 0, EDGE_BAND)
    c90 = measure.crossings(time, wave["c90"], 0.0, 0)
    data_edges = data_edges[data_edges > edges[0] + CHANNEL_DELAY - UI / 2]
    inside = data_edges[(data_edges > c90[0]) & (data_edges < c90[-1])]
    offsets = measure.phase_errors(inside, c90, UI)
    settle = measure.settle_error(inside, offsets, settle_end + latency, SETTLE_WINDOW,
                                  check_end + latency)
    in_check = inside > settle_end + latency
    c90_rising = measure.crossings(time, wave["c90"], 0.0, +1)
    c90_falling = measure.crossings(time, wave["c90"], 0.0, -1)
    split = measure.edge_phase_split(inside[in_check], c90_rising, c90_falling, UI)
    mean_phase = float(np.mean(offsets[in_check]))
    c90_skew = measure.half_period_skew(c90_rising, c90_falling, eye_start, eye_stop)

    # BITS AT THE DESERIALISER
    samples = measure.sample_bits(time, np.column_stack(
        [wave[f"dout{index}"] for index in range(4)]), time, wave["clk2g"],
        corner.vdd / 2, edge=SAMPLE_EDGE, vdd=corner.vdd, t_start=settle_end)
    received = measure.words_to_bits(samples, BIT_ORDER)
    errors, checked, word_latency = measure.bit_errors(
        bits[SETTLE_BITS:SETTLE_BITS + CHECK_BITS], received, len(received) - CHECK_BITS,
        CHECK_BITS)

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
    return figures


# c90 crossing minus data edge at which the transistor loop settles (the mean over the
# checked bits of the lane at each corner with the nominal wire load; ff_cold's from its
# detector bench); it stands in for the model's lock phase until the model exists
LOCK_OFFSET_UI = {"tt": -0.022, "ss_hot": -0.018, "ss_cold": -0.066, "ff_hot": 0.035,
                  "ff_cold": -0.02}
CHANNEL_DELAY = 190e-12
FRONT_END_DELAY = 30e-12
SETTLE_WINDOW = 6
SAMPLE_EDGE = -1
BIT_ORDER = [0, 1, 2, 3]


if __name__ == "__main__":
    main()
