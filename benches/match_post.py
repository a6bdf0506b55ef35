#!/usr/bin/env python3
"""Tree against direct match figures"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bleta.finder import LABELS, METRICS, CurveError  # noqa: E402
from bleta.match import evaluate, figures  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="SRRV or WWTV of the named cells through the tree and directly")
    parser.add_argument("--metric", required=True, choices=METRICS)
    parser.add_argument("--label", default="schematic", choices=LABELS)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args()

    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("error: SIGNOFF_VDD is not set to a number and --vdd is not given", file=sys.stderr)
            return 2

    # Report each sweep on stderr so stdout holds only figures
    def progress(text):
        print(text, file=sys.stderr, flush=True)

    try:
        report = evaluate(args.folder, args.metric, vdd, args.label, progress=progress)
    except (CurveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in figures(report):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
