#!/usr/bin/env python3
"""Plots of the channel model: |S21| and the one-UI pulse response."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from kokring import channel  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures, data = channel.analyse(channel.simulate(args.corner))
    args.out.mkdir(parents=True, exist_ok=True)
    source = "from the channel model at the bench values"

    # INSERTION LOSS
    f, s21 = data["f"], data["s21"]
    shown = f <= 16e9
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(f[shown] / 1e9, 20 * np.log10(np.abs(s21[shown])), lw=1.2)
    loss = figures["channel_loss_db"]
    ax.plot([channel.LOSS_FREQUENCY / 1e9], [-loss], "o", color="C3")
    ax.annotate(f"{loss:.2f} dB at 4 GHz", (4, -loss), xytext=(6, -3),
                fontsize=8, arrowprops=dict(arrowstyle="->", lw=0.6))
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.set_xlim(0, 16)
    ax.grid(alpha=0.3)
    ax.set_title(f"|S21| between 50 ohm ports, pads excluded\n{source}", fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out / "channel_loss.png")
    plt.close(fig)

    # PULSE RESPONSE
    t = data["t"] * 1e12
    shown = t <= 1500
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(t[shown], 1e3 * data["simulated"][shown], lw=1.2, label="transient")
    ax.plot(t[shown], 1e3 * data["reference"][shown], "--", lw=1.0,
            label="IFFT of S21")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("far-end voltage (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    error = figures["channel_pulse_error_pct"]
    ax.set_title(f"1 V source, 125 ps pulse, 20 ps edges, largest gap {error:.2f}% of peak\n"
                 f"{source}", fontsize=8)
    fig.tight_layout()
    fig.savefig(args.out / "channel_pulse.png")
    plt.close(fig)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
