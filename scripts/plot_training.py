#!/usr/bin/env python3
"""Training trace of the slice on its model: band search, centring, vctrl and phase to lock."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from kokring import model  # noqa: E402

STATES = ["IDLE", "BAND", "CENTRE", "TRACK", "LOCKED", "FAIL"]


def read_trace(path):
    """Columns time_ns, state, band, cen, vctrl_v, phase_ui, freq_error_pct."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 7 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} is not a training trace")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=model.TYPICAL_CASE,
                        help="model parameter set (JSON), the committed tt set by default")
    parser.add_argument("--trace", type=Path, help="an existing trace instead of a new run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "training_tt.png")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if args.trace is None:
        params = model.load_case(args.params)
        figures = model.train(params, ROOT / "build" / "plots" / "training")
        args.trace = Path(figures["trace"])
    table = read_trace(args.trace)
    time_us = table[:, 0] / 1e3

    fig, axes = plt.subplots(4, 1, figsize=(7, 7.5), sharex=True)
    axes[0].step(time_us, table[:, 1], where="post", color="k")
    axes[0].set_yticks(range(len(STATES)))
    axes[0].set_yticklabels(STATES, fontsize=7)
    axes[0].set_ylabel("state")
    codes = axes[0].twinx()
    codes.step(time_us, table[:, 2], where="post", color="tab:blue", label="band")
    codes.step(time_us, table[:, 3], where="post", color="tab:orange", label="centring code")
    codes.set_ylabel("code")
    codes.legend(loc="lower right", fontsize=7)

    axes[1].plot(time_us, table[:, 4], color="tab:green")
    axes[1].set_ylabel("vctrl (V)")
    axes[2].plot(time_us, table[:, 6], color="tab:red")
    axes[2].set_ylabel("frequency error (%)")
    axes[2].set_ylim(-8, 8)
    axes[3].plot(time_us, table[:, 5], color="tab:purple")
    axes[3].set_ylabel("phase (UI)")
    axes[3].set_ylim(-0.55, 0.55)
    axes[3].set_xlabel("time from start (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.suptitle(f"bring-up on the model, parameters {args.params.name}", fontsize=9)
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
