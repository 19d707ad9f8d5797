#!/usr/bin/env python3
"""Block benches of kokringcdr at one corner, printed as signoff figures."""

import argparse
import json
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kokring import (budget, channel, detector, fit, frontend, latch, loop, mismatch, model,
                     ring, sampler, sim)

# Figures that the limits name keep their names, the rest carry their bench's prefix.
OWN_NAMES = {"channel_loss_db", "channel_pulse_error_pct", "pd_linear_ps", "band_margin",
             "stack_headroom_mv", "fd_dc_p3_mv", "fd_dc_p6_mv", "fd_dc_m3_mv",
             "fd_dc_m6_mv", "fd_dc_lock_mv", "fd_opposite_3pct", "fd_opposite_6pct",
             "fd_lock_abs_mv", "phase_swing_min_vppd", "pd_current_sat_ua",
             "dac_full_scale_ua", "dac_to_pd_ratio", "dac_lsb_ui", "loop_fn_mhz",
             "loop_damping", "pd_current_slope_ua_per_ps", "pd_fixed_zero_ps",
             "pd_fixed_slope_ua_per_ps", "pd_fixed_reach_pos_ua", "pd_fixed_reach_neg_ua",
             "pd_fixed_rising_zeros", "pd_fixed_zero_alternating_ps", "pd_fixed_zero_prbs31_ps",
             "pd_fixed_cpu_s", "pd_zero_pattern_spread_ps",
             "loop_phase_margin_deg", "latch_hold_leak_pct",
             "tail_headroom_mv", "sampling_centre_offset_ui", "phase_sum_error_ps",
             "dac_phase_reach_ui"}


def numeric(figures, prefix):
    printed = {}
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        key = name if name in OWN_NAMES or name.startswith(prefix) else f"{prefix}{name}"
        printed[key.replace(".", "p")] = float(value)
    return printed


def measure(corner, name, every=True):
    """Every block bench in turn; a bench that fails is reported and fails the run.
    The ring runs first, because the detector and sampler benches take its phases
    and the loop figures take its gain and the detector's characteristic. With every
    false only the ring's drive and the PD sweep run, the benches judged at doubled wire
    loads."""
    failed, margins, found, tails = [], {}, {}, {}

    def bench(label, prefix, function):
        start = sim.cpu_seconds()
        try:
            figures = numeric(function(), prefix)
        except Exception:
            traceback.print_exc()
            failed.append(label)
            return
        figures[f"blocks_part_{label}_cpu_min"] = (sim.cpu_seconds() - start) / 60
        for key, value in figures.items():
            print(f"{key} = {value:.6g}", flush=True)

    def ring_figures():
        table = ring.table(name)
        summary = ring.summary(table)
        summary["band_margin"] = ring.band_margin(table)
        summary["bracket_freq_ghz"] = ring.band_frequencies(table)[summary["bracket_band"]] / 1e9
        found["ring_table"] = table
        found["drive"] = ring.stage_drive(table)
        found["kvco"] = ring.gain(table)
        headroom = ring.stack_headroom(name)
        margins["ring"] = headroom["headroom_mv"]
        tails["ring"] = latch.block_tails("ring", {device: 1e3 * value
                                                   for point in headroom["points"]
                                                   for device, value in point["margins"].items()})
        summary.update({f"drive_{key}": value for key, value in found["drive"].items()})
        return summary

    def frontend_figures():
        figures = {}
        figures.update(frontend.ctle_ac(name))
        figures.update(frontend.operating_point(name))
        figures.update(frontend.bias_lines(name))
        margins["ctle"] = figures["stack_headroom_mv"]
        figures.pop("stack_headroom_mv")
        tails["ctle"] = (figures.pop("tail_headroom_mv"), "xctle tail")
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

    def latch_figures():
        figures = latch.measure(name, drive=found["drive"])
        tails["detector"] = (figures.pop("detector_tail_headroom_mv"),
                             figures.pop("detector_tail_device"))
        return figures

    def loop_figures():
        figures = {}
        figures.update(loop.summer_currents(corner))
        figures.update(loop.summer_step(corner))
        found["loop"] = figures
        figures.update(loop.loop_figures(corner, found["pd"], kvco_hz_per_v=found["kvco"],
                                         summer_tau_ps=figures["summer_tau_ps"],
                                         drive=found["drive"]))
        if figures.get("loop_pd_unbalanced_dies"):
            failed.append("loop_pd_draws")
        operating = loop.stack_operating(corner)
        margins["loop"] = 1e3 * loop.headroom(operating)[0]
        tails["loop"] = latch.block_tails("loop", {device: 1e3 * (abs(vds) - abs(vdsat))
                                                   for device, (vds, vdsat)
                                                   in operating.items()})
        return figures

    def sampler_figures():
        # The sampler chain itself runs in the lane at every corner.
        table = {}
        margins["sampler"] = sampler.stack_headroom(corner, found["drive"], margins=table)
        tails["sampler"] = latch.block_tails("sampler", table)
        found["sampling"] = sampler.sampling_instants(corner, found["drive"])
        return {f"sampling_{key}": value for key, value in found["sampling"].items()}

    def model_figures():
        inputs = fit.model_inputs(corner, found["drive"], known=found)
        params = fit.parameters(inputs, corner)
        folder = sim.run_dir("model")
        model.write_params(params, folder / "params.txt")
        offsets, draws_s = None, sim.cpu_seconds()
        if corner.process == "ss":
            offsets = {**slow_sampler_draws(corner, found["drive"]),
                       "phase_ui": found["loop"].get("loop_phase_offset_3sigma_ui")}
        draws_s = sim.cpu_seconds() - draws_s
        figures = model_rows(params, inputs, folder, offsets)
        figures.update({f"model_fit_{label}_cpu_min": seconds / 60
                        for label, seconds in inputs["cpu_parts_s"].items()})
        if offsets is not None:
            figures["model_sampler_draws_cpu_min"] = draws_s / 60
        return figures

    def pd_figures():
        return detector.pd_linear(name, found["drive"], fixed=False)

    def drive_figures():
        # single ring points at the band nearest 4 GHz give the PD sweep its phases
        found["drive"] = ring.drive_near(name, tag="drive")
        return {f"drive_{key}": value for key, value in found["drive"].items()}

    if not every:
        bench("ring", "ring_", drive_figures)
        bench("detector", "detector_", pd_figures)
        return failed

    bench("channel", "channel_", lambda: channel.measure(name))
    bench("frontend", "frontend_", frontend_figures)
    bench("ring", "ring_", ring_figures)
    bench("detector", "detector_", detector_figures)
    bench("latch", "latch_", latch_figures)
    bench("loop", "loop_", loop_figures)
    bench("sampler", "sampler_", sampler_figures)
    bench("model", "model_", model_figures)
    (sim.run_dir("blocks") / "found.json").write_text(json.dumps(found, default=float))
    (sim.run_dir("blocks") / "run_cpu.json").write_text(json.dumps(sim.RUN_CPU, indent=1))
    for block, margin in margins.items():
        print(f"headroom_{block}_mv = {margin:.6g}")
    wanted = {"ctle", "detector", "ring", "loop", "sampler"}
    if wanted <= margins.keys():
        print(f"stack_headroom_mv = {min(margins.values()):.6g}")
    else:
        failed.append("stack_headroom")
    if wanted <= tails.keys():
        margin, device = latch.worst_tail(tails)
        print(f"tail_headroom_mv = {margin:.6g}")
        print(f"tail headroom set by {device}", file=sys.stderr)
    else:
        failed.append("tail_headroom")
    return failed


SAMPLING_BITS = 4096
JTOL_HZ = 20e6


def slow_sampler_draws(corner, drive):
    """What the bathtub takes from the sampler at a slow corner: the draws of this corner
    as (even, odd) offsets a die and their |mean| + 3 sigma."""
    draws = mismatch.run_kind("sampler", corner, drive, tag="model_sampler")
    dies = {}
    for name, offset, _hysteresis, _settled in draws:
        die, latch_name = name.rsplit("/", 1)
        dies.setdefault(die, {})[latch_name] = offset
    pairs = [(die["evenm"], die["oddm"]) for die in dies.values()]
    stats = mismatch.statistics(offset for _name, offset, _h, _s in draws)
    return {"draws": pairs, "sampler_3sigma_v": stats["three_sigma"]}


def model_rows(params, inputs, folder, offsets=None):
    """The model's rows at the corner: bring-up through the logic, lock from 6% fast
    and slow, pull-in from 0.15 UI, and the jitter budget. The lock runs keep going
    when an assertion fires, so that a loop that cannot lock prints its figure."""
    figures = {"model_fit_cpu_s": inputs["cpu_s"],
               "model_pulse_peak_v": inputs["pulse"]["peak_v"],
               "model_det_delay_ps": params["det_delay_s"] * 1e12,
               "model_sample_even_ps": params["sample_even_s"] * 1e12,
               "model_sample_odd_ps": params["sample_odd_s"] * 1e12}
    trained = model.train(params, folder, limit_ui=240000, allow_assertions=True)
    figures.update({"model_band": trained["band"], "model_cen": trained["cen"],
                    "model_vctrl_v": trained["vctrl_v"],
                    "model_lock_phase_ui": trained["lock_phase_ui"],
                    "model_locked_us": trained["locked_time_us"],
                    "model_fail_cause": trained["fail_cause"],
                    "model_train_assertions_failed": trained["model_assertions_failed"]})
    asserted = 0
    for offset, name in ((6, "fast"), (-6, "slow")):
        lock = model.lock_time(params, folder, offset, allow_assertions=True)
        settled = bool(lock["lock_settled"])
        run_us = LOCK_RUN_UI * params["ui_s"] * 1e6
        # A loop that never settles prints the whole run, which fails the row.
        figures[f"model_lock_{name}_us"] = lock["lock_time_us"] if settled else run_us
        figures[f"model_lock_{name}_settled"] = int(settled)
        figures[f"model_lock_{name}_start_pct"] = lock["start_error_pct"]
        figures[f"model_declared_lock_{name}_us"] = lock["declared_lock_us"]
        asserted += int(lock["model_assertions_failed"])
    figures["model_lock_assertions_failed"] = asserted

    band, cen, vctrl = int(trained["band"]), int(trained["cen"]), trained["vctrl_v"]
    pull = model.pull_in(params, folder, band, cen, vctrl, 0.15, trained["lock_phase_ui"])
    figures["model_pullin_ns"] = pull["pullin_ns"] if pull["pullin_settled"] else \
        PULLIN_RUN_UI * params["ui_s"] * 1e9

    sampled = model.sampling(params, folder, SAMPLING_BITS, band, cen, vctrl,
                             trained["lock_phase_ui"])
    instants = sampled["offsets_ui"] * params["ui_s"]
    kappa = inputs["phase_noise"]["kappa_s_per_sqrt_s"]
    tub = budget.from_parameters(params, instants, kappa)
    figures["model_margin_ui"] = tub["margin_ui"]
    if offsets is not None and offsets["phase_ui"] is None:
        # Without the loop's phase offset the margin is left out, so its rows fail.
        figures["model_margin_nominal_ui"] = figures.pop("model_margin_ui")
    elif offsets is not None:
        # the slow corners take the sampler's and the loop's 3-sigma offsets
        line = budget.offset_margins(params, instants, kappa, offsets["sampler_3sigma_v"],
                                     offsets["phase_ui"])
        margins, worst = budget.draw_margins(params, instants, kappa, offsets["draws"])
        figures.update({"model_margin_nominal_ui": tub["margin_ui"],
                        "model_margin_ui": line["margin_ui"],
                        "model_margin_sampler_offset_mv": 1e3 * offsets["sampler_3sigma_v"],
                        "model_margin_static_phase_ui": line["phase_offset_ui"],
                        "model_margin_worst_draw_ui": margins[worst],
                        "model_margin_dies": len(margins)})
    figures["sampling_centre_offset_ui"] = tub["sampling_centre_offset_ui"]
    for key, value in tub.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            figures[f"model_budget_{key}"] = value
    figures["model_ring_kappa_s_per_sqrt_s"] = kappa
    figures["model_sampling_rms_ui"] = sampled["sampling_rms_ui"]

    tolerance = model.jitter_tolerance(params, folder, JTOL_HZ, band=band, cen=cen,
                                       vctrl=vctrl, phase_ui=trained["lock_phase_ui"])
    figures["model_jtol_20mhz_uipp"] = tolerance["sj_tolerance_ui_pp"]
    figures["model_jtol_bracketed"] = int(tolerance["bracketed"])
    return figures


LOCK_RUN_UI = 40000
PULLIN_RUN_UI = 2048


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    parser.add_argument("--wire-scale", type=float)
    parser.add_argument("--every-bench", action="store_true",
                        help="run every bench at doubled wire loads too")
    args = parser.parse_args()
    corner = sim.current_corner(args.corner, args.wire_scale)
    sim.export_corner(corner)
    # Only pd_linear is judged at doubled wire loads.
    failed = measure(corner, None, every=corner.wire_scale == 1 or args.every_bench)
    cpu = sim.cpu_seconds()
    print(f"cpu_min = {cpu / 60:.6g}", flush=True)
    if failed:
        print(f"failed benches: {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
