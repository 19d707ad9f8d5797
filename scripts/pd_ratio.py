#!/usr/bin/env python3
"""PD linear region against the latches' regeneration ratio at the slow corners."""

import argparse
import sys
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kokring import detector, sim

CORNERS = ("ss_hot", "ss_cold")
DOC = sim.ROOT / "doc" / "pd_ratio.md"
GENERATOR = "scripts/pd_ratio.py (make pd-ratio)"


def rows(corner, regions):
    lines = []
    for ratio, fit in regions.items():
        mark = " (design)" if ratio == detector.DESIGN_RATIO else ""
        if isinstance(fit, str):
            lines.append(f"| {corner} | {ratio:g}{mark} | failed: {fit} | | | | |")
            continue
        lines.append(f"| {corner} | {ratio:g}{mark} | {fit['region']:.1f} | "
                     f"{fit['left']:.1f} / {fit['right']:.1f} | {fit['zero']:+.1f} | "
                     f"{fit['slope']:.2f} | {fit['saturated']:.0f} |")
    return lines


def document(tables, failures):
    text = [
        "# PD regeneration ratio",
        "",
        "The PD latches regenerate in hold with a cross-coupled pair whose fins are a "
        f"ratio of the sample pair's, {detector.DESIGN_RATIO:g} in the design. We sweep "
        "the ratio at the slow corners on the detector's own "
        "testbench: the ideal data source of the specification's condition (0.25 Vppd, "
        "30 ps edges, alternating data), ring phases from phase_buf cells and the real "
        "summer as the load (schematic).",
        "",
        f"Every figure below was written by {GENERATOR}. The linear region is the smaller "
        "of the two sides over which the PD output stays within 10% of the saturated "
        "output from a line fitted about its zero. The design ratio takes a 0.25 ps step "
        "over +/-38 ps and the other ratios a 0.5 ps step over +/-28 ps.",
        "",
        "| corner | ratio | linear region (ps) | left / right (ps) | zero at the pins (ps) "
        "| slope (mV/ps) | saturated (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for lines in tables:
        text += lines
    if failures:
        text += ["", "## Failed runs", ""]
        text += [f"- {corner}: {error}" for corner, error in failures]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    tables, failures = [], []
    for corner in args.corners:
        try:
            regions = detector.ratio_regions(corner)
        except Exception as error:
            traceback.print_exc()
            failures.append((corner, f"{type(error).__name__}: {error}"))
            continue
        tables.append(rows(corner, regions))
        for ratio, fit in regions.items():
            if isinstance(fit, str):
                failures.append((corner, f"ratio {ratio:g}: {fit}"))
            else:
                print(f"{corner} pd_linear_ratio{ratio:g}_ps = {fit['region']:.4g}")
    DOC.write_text(document(tables, failures))
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
