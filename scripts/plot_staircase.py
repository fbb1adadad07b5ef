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

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 4.8), dpi=100)
    top.plot(time_us, traces[0][1], linewidth=1.0, color="black")
    top.set_ylabel("OUT (V)")
    top.set_title(f"crest-ladder staircase, {Path(args.run_dir).name}, 5 pF + 1 kOhm, 50 kHz")
    for label, values in traces[1:]:
        bottom.plot(time_us, values, linewidth=0.8, label=label)
    bottom.set_ylabel("plates (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
