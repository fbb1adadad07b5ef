#!/usr/bin/env python3
"""Plot OUT and the flying-capacitor plates of one staircase run."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from crestmeas import MeasureError
from crestmeas.rawfile import read_raw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="run folder holding staircase.raw")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    try:
        waves = read_raw(str(Path(args.run_dir) / "staircase.raw"))
        time_us = waves.time * 1e6
        traces = [("OUT", waves["out"]), ("VP3", waves["xdut.vp3"]), ("VP2", waves["xdut.vp2"]),
                  ("VN3", waves["xdut.vn3"]), ("VN2", waves["xdut.vn2"])]
    except MeasureError as error:
        print(f"plot_staircase: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(7.5, 3.6), dpi=100)
    for label, values in traces:
        axis.plot(time_us, values, linewidth=1.0 if label == "OUT" else 0.7, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"crest-ladder staircase, {Path(args.run_dir).name}, 5 pF + 1 kOhm, 50 kHz")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8, ncol=5)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
