#!/usr/bin/env python3
"""Mismatch bench: input offsets of the deciding latches from seeded draws at one corner,
printed as signoff figures."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kokring import mismatch, ring, sim


UI_PS = 125.0


def figures(results, slope=None):
    """Printed figures from the draws of every kind: name -> [(draw, offset V or None,
    hysteresis or bracket V, settled)]. A binary draw that did not settle ends at the edge
    of its search and enters at its last input, so its count is printed. A PD draw with no
    balance point has no offset, is left out and counted, and fails the bench. slope is the
    PD latch's phase slope (crossing_slope's dict), which turns its offsets into a phase."""
    printed, failed = {}, 0
    for kind in mismatch.KINDS:
        if kind not in results:
            raise mismatch.MismatchError(f"no draws of {kind}")
        draws = results[kind]
        found = [draw for draw in draws if draw[1] is not None]
        spreads = [spread for _name, _offset, spread, _s in found if spread is not None]
        if kind == "pd":
            failed = len(draws) - len(found)
            printed["pd_unbalanced_draws"] = failed
            if spreads:
                printed["pd_bracket_max_mv"] = 1e3 * max(spreads)
        else:
            printed[f"{kind}_unsettled_draws"] = sum(1 for *_rest, settled in draws
                                                     if not settled)
        stats = mismatch.statistics(offset for _name, offset, _h, _s in found)
        printed[f"{kind}_offset_3sigma_mv"] = 1e3 * stats["three_sigma"]
        printed[f"{kind}_offset_sigma_mv"] = 1e3 * stats["sigma"]
        printed[f"{kind}_offset_mean_mv"] = 1e3 * stats["mean"]
        printed[f"{kind}_offset_worst_mv"] = 1e3 * stats["worst"]
        printed[f"{kind}_draws"] = stats["count"]
        if kind != "pd" and spreads:
            printed[f"{kind}_hysteresis_max_mv"] = 1e3 * max(spreads)
    if slope is not None:
        volts_per_ps = pd_slope_v_per_ps(slope)
        printed["pd_phase_slope_rising_mv_per_ps"] = 1e-9 * slope["rising"]
        printed["pd_phase_slope_falling_mv_per_ps"] = 1e-9 * slope["falling"]
        phase_ps = 1e-3 * printed["pd_offset_3sigma_mv"] / volts_per_ps
        printed["pd_latch_phase_offset_3sigma_ps"] = phase_ps
        printed["pd_latch_phase_offset_3sigma_ui"] = phase_ps / UI_PS
        # The summed phase is not a straight edge, so the same offset is also read along it.
        if "shift_of" in slope:
            along_ps = 1e12 * slope["shift_of"](1e-3 * printed["pd_offset_3sigma_mv"])
            printed["pd_latch_phase_offset_along_3sigma_ps"] = along_ps
            printed["pd_latch_phase_offset_along_3sigma_ui"] = along_ps / UI_PS
    detector = {kind: printed[f"{kind}_offset_3sigma_mv"] for kind in ("pd", "regen")}
    printed["detector_offset_3sigma_mv"] = max(detector.values())
    printed["detector_draws"] = min(printed["pd_draws"], printed["regen_draws"])
    return printed, max(detector, key=detector.get), failed


def pd_slope_v_per_ps(slope):
    try:
        value = 1e-12 * float(slope["slope"])
    except (KeyError, TypeError, ValueError) as error:
        raise mismatch.MismatchError(f"phase slope garbled: {error}") from error
    if not math.isfinite(value) or value <= 0:
        raise mismatch.MismatchError(f"phase slope {value!r} V/ps is not positive")
    return value


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    corner = sim.current_corner(args.corner)
    sim.export_corner(corner)

    drive = ring.drive_near(None, tag="mismatch_drive")
    print(f"ring_band = {drive['band']}", flush=True)
    results = {}
    for kind in mismatch.KINDS:
        results[kind] = mismatch.run_kind(kind, corner, drive)
    base = sim.run_dir(f"mismatch/{corner.name}")
    slope = mismatch.phase_slope("pd", corner, drive, base / "pd_phase")
    printed, worst, failed = figures(results, slope)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"detector offset set by the {worst} latch", file=sys.stderr)
    print(f"cpu_min = {sim.cpu_seconds() / 60:.6g}", flush=True)
    if failed:
        print(f"{failed} PD draws have no balance point in reach", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
