#!/usr/bin/env python3
"""FD bench: the detector and summer pulling a 3% and 6% frequency error towards the
data rate at one corner, printed as signoff figures."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kokring import detector, ring, sim


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    args = parser.parse_args()
    corner = sim.current_corner(args.corner)
    sim.export_corner(corner)

    # the band nearest 4 GHz and the gain there from single ring points, not the table
    drive = ring.drive_near(None, tag="fd_drive", with_gain=True)
    kvco = drive["gain_hz_per_v"]
    figures = detector.fd_pull(None, drive, kvco)
    figures["ring_gain_mhz_per_v"] = kvco / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    cpu = sim.cpu_seconds()
    print(f"cpu_min = {cpu / 60:.6g}", flush=True)


if __name__ == "__main__":
    main()
