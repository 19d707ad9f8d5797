#!/usr/bin/env python3
"""Block benches of kokringcdr at one corner, printed as signoff figures."""

import argparse
import os
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kokring import channel, detector, frontend, loop, ring, sampler, sim

# Figures that the limits name keep their names, the rest carry their bench's prefix.
OWN_NAMES = {"channel_loss_db", "channel_pulse_error_pct", "pd_linear_ps", "band_margin",
             "stack_headroom_mv", "fd_dc_p3_mv", "fd_dc_p6_mv", "fd_dc_m3_mv",
             "fd_dc_m6_mv", "fd_dc_lock_mv", "fd_opposite_3pct", "fd_opposite_6pct",
             "fd_lock_abs_mv", "phase_swing_min_vppd", "pd_current_sat_ua",
             "dac_full_scale_ua", "dac_to_pd_ratio", "dac_lsb_ui", "loop_fn_mhz",
             "loop_damping", "pd_current_slope_ua_per_ps"}


def numeric(figures, prefix):
    printed = {}
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        key = name if name in OWN_NAMES or name.startswith(prefix) else f"{prefix}{name}"
        printed[key.replace(".", "p")] = float(value)
    return printed


def measure(corner, name):
    """Every block bench in turn; a bench that fails is reported and fails the run.
    The ring runs first, because the detector and sampler benches take its phases
    and the loop figures take its gain and the detector's characteristic."""
    failed, margins, found = [], {}, {}

    def bench(label, prefix, function):
        try:
            figures = numeric(function(), prefix)
        except Exception:
            traceback.print_exc()
            failed.append(label)
            return
        for key, value in figures.items():
            print(f"{key} = {value:.6g}", flush=True)

    def ring_figures():
        table = ring.table(name)
        summary = ring.summary(table)
        summary["band_margin"] = ring.band_margin(table)
        summary["bracket_freq_ghz"] = table["band_freq"][summary["bracket_band"]] / 1e9
        found["drive"] = ring.stage_drive(table)
        found["kvco"] = ring.gain(table)
        margins["ring"] = ring.stack_headroom(name)["headroom_mv"]
        summary.update({f"drive_{key}": value for key, value in found["drive"].items()})
        return summary

    def frontend_figures():
        figures = {}
        figures.update(frontend.ctle_ac(name))
        figures.update(frontend.operating_point(name))
        figures.update(frontend.bias_lines(name))
        margins["ctle"] = figures["stack_headroom_mv"]
        figures.pop("stack_headroom_mv")
        return figures

    def detector_figures():
        figures = detector.bench(name, drive=found["drive"])
        found["pd"] = figures
        margins["detector"] = figures.pop("stack_headroom_mv")
        for step in (3, 6):
            fast, slow = figures[f"fd_dc_p{step}_mv"], figures[f"fd_dc_m{step}_mv"]
            figures[f"fd_opposite_{step}pct"] = int(fast * slow < 0)
        figures["fd_lock_abs_mv"] = abs(figures["fd_dc_lock_mv"])
        return figures

    def loop_figures():
        figures = {}
        figures.update(loop.summer_currents(corner))
        figures.update(loop.summer_step(corner))
        pd = found["pd"]
        figures.update(loop.loop_figures(corner, pd["pd_saturated_mv"],
                                         pd["pd_slope_mv_per_ps"],
                                         kvco_hz_per_v=found["kvco"],
                                         measured_gain_ua_per_ps=pd["pd_current_slope_ua_per_ps"]))
        margins["loop"] = loop.stack_headroom(corner)
        return figures

    def sampler_figures():
        # The sampler chain itself runs in the lane at every corner.
        margins["sampler"] = sampler.stack_headroom(corner, found["drive"])
        return {}

    bench("channel", "channel_", lambda: channel.measure(name))
    bench("frontend", "frontend_", frontend_figures)
    bench("ring", "ring_", ring_figures)
    bench("detector", "detector_", detector_figures)
    bench("loop", "loop_", loop_figures)
    bench("sampler", "sampler_", sampler_figures)
    for block, margin in margins.items():
        print(f"headroom_{block}_mv = {margin:.6g}")
    wanted = {"ctle", "detector", "ring", "loop", "sampler"}
    if wanted <= margins.keys():
        print(f"stack_headroom_mv = {min(margins.values()):.6g}")
    else:
        failed.append("stack_headroom")
    return failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    corner = sim.current_corner(args.corner)
    name = None if os.environ.get("SIGNOFF_CORNER") else corner.name
    failed = measure(corner, name)
    if failed:
        print(f"failed benches: {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
