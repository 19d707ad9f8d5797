#!/usr/bin/env python3
"""Mismatch bench: input offsets of the deciding latches from seeded draws at one corner,
printed as signoff figures."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kokring import mismatch, ring, sim


def figures(results):
    """Printed figures from the draws of every kind: name -> [(draw, offset V,
    hysteresis V or None, settled)]. A draw that did not settle has no balance point
    in the servo's reach; it enters at its last input, so the figures are then lower
    bounds, and its count is printed."""
    printed = {}
    for kind in mismatch.KINDS:
        if kind not in results:
            raise mismatch.MismatchError(f"no draws of {kind}")
        draws = results[kind]
        printed[f"{kind}_unsettled_draws"] = sum(1 for *_rest, settled in draws if not settled)
        stats = mismatch.statistics(offset for _name, offset, _h, _s in draws)
        printed[f"{kind}_offset_3sigma_mv"] = 1e3 * stats["three_sigma"]
        printed[f"{kind}_offset_sigma_mv"] = 1e3 * stats["sigma"]
        printed[f"{kind}_offset_mean_mv"] = 1e3 * stats["mean"]
        printed[f"{kind}_offset_worst_mv"] = 1e3 * stats["worst"]
        printed[f"{kind}_draws"] = stats["count"]
        hysteresis = [h for _name, _offset, h, _s in draws if h is not None]
        if hysteresis:
            printed[f"{kind}_hysteresis_max_mv"] = 1e3 * max(hysteresis)
    detector = {kind: printed[f"{kind}_offset_3sigma_mv"] for kind in ("pd", "regen")}
    printed["detector_offset_3sigma_mv"] = max(detector.values())
    printed["detector_draws"] = min(printed["pd_draws"], printed["regen_draws"])
    return printed, max(detector, key=detector.get)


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
    printed, worst = figures(results)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}", flush=True)
    print(f"detector offset set by the {worst} latch", file=sys.stderr)
    print(f"cpu_min = {sim.cpu_seconds() / 60:.6g}", flush=True)


if __name__ == "__main__":
    main()
