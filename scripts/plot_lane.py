#!/usr/bin/env python3
"""Eye at the sampler input and the settling trace of a transistor lane run."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kokring import sim
from lane import PROBES

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "bench" / "lane" / "tt_wire1" / "run"
    timing = json.loads((folder / "timing.json").read_text())
    time, columns = sim.read_table(folder / "lane.txt")
    wave = dict(zip(PROBES, columns.T))
    ui = timing["ui"]
    corner = timing["corner"]
    figures = timing["figures"]

    # EYE
    grid = np.arange(timing["eye_start"], timing["eye_stop"], 0.5e-12)
    eye = np.interp(grid, time, wave["eye"])
    phase = ((grid - timing["first_bit_centre"]) / ui + 1.0) % 2.0 - 1.0
    fig, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(phase, 1e3 * eye, ",", color="tab:blue", alpha=0.6)
    axis.set_xlabel("time from bit centre (UI)")
    axis.set_ylabel("CTLE output (mV differential)")
    axis.set_title(f"Sampler-input eye, transistor lane at {corner} (schematic)\n"
                   f"{int(figures['bits_checked'])} bits checked: height "
                   f"{figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI",
                   fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / f"eye_{corner}.png", dpi=110)

    # SETTLING
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    start = timing["delay"]
    top.plot(1e9 * (time - start), 1e3 * wave["vctrl"], color="tab:green")
    top.set_ylabel("vctrl (mV)")
    offsets = np.array(timing["offsets"])
    times = np.array(timing["offset_times"])
    bottom.plot(1e9 * (times - start), offsets, ".", color="tab:red", markersize=3)
    bottom.axvline(1e9 * (timing["settle_end"] - start), color="grey", linestyle="--")
    bottom.axhline(timing["lock_phase_model_ui"], color="tab:blue", linewidth=0.8,
                   label="model lock phase")

    # DAC SEGMENT
    first, last = (1e9 * (edge - start) for edge in timing["dac_window"])
    for axis in (top, bottom):
        axis.axvline(1e9 * (timing["dac_step"] - start), color="grey", linestyle=":")
    bottom.axvspan(first, last, color="tab:orange", alpha=0.15,
                   label=f"DAC window, offset {figures['dac_offset_ui']:+.3f} UI "
                         f"(model {figures['dac_offset_model_ui']:+.3f} UI)")
    bottom.legend(fontsize=7, loc="lower left")
    bottom.set_ylabel("c90 crossing minus data edge (UI)")
    bottom.set_xlabel("time from the first bit (ns)")
    top.set_title(f"Loop settling and DAC step, transistor lane at {corner} (schematic)",
                  fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / f"lane_trace_{corner}.png", dpi=110)


if __name__ == "__main__":
    main()
