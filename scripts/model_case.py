#!/usr/bin/env python3
"""Write the model's parameter set at one corner, fitted from fresh block bench runs."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from kokring import fit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases" / "model_tt.json")
    args = parser.parse_args()
    fit.write_case(args.out, args.corner)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
