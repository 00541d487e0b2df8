#!/usr/bin/env python3
"""Datasheet plots from the data that the transient benches write with wrdata.

    python3 scripts/plot_datasheet.py square RUN_FOLDER PNG    (gain100: +-3 nA square wave)
    python3 scripts/plot_datasheet.py step RUN_FOLDER PNG      (step: 0 to 3 nA)
    python3 scripts/plot_datasheet.py wake RUN_FOLDER PNG      (wake: PD release at 3 nA)
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PLOTS = {
    "square": ("gain.dat", ["out", "vcm"], "+-3 nA square wave, 100 MOhm"),
    "step": ("step.dat", ["out", "vo", "idd"], "0 to 3 nA step, 100 MOhm"),
    "wake": ("wake.dat", ["out", "vcm", "ready"], "PD release at 9 us, 3 nA, 100 MOhm"),
}


def plot(kind, folder, png, label):
    name, columns, title = PLOTS[kind]
    time, wave = measure.read_wrdata(os.path.join(folder, name), columns)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    # VCM's pin dips by tens of millivolts for a few nanoseconds as the T2 switches return their
    # charge through the bench's 1 kOhm source, so OUT is drawn against VCM's mean
    if "vcm" in wave:
        reference = measure.window_mean(time, wave["vcm"], time[0], time[-1])
        label_out = "OUT - mean of VCM"
    else:
        reference = 0.9
        label_out = "OUT - 0.9 V"
    axes.plot(1e6 * time, 1e3 * (wave["out"] - reference), linewidth=0.8, label=label_out)
    if kind == "step":
        axes.plot(1e6 * time, 1e3 * (wave["vo"] - 0.9), linewidth=0.6, label="VO - 0.9 V")
    if kind == "wake":
        axes.plot(1e6 * time, 100 * wave["ready"], linewidth=0.8, label="READY (x100 mV/V)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mV")
    axes.set_title(f"{title}; {label}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("folder", help="the bench's run folder")
    parser.add_argument("png")
    parser.add_argument("--label", default="transistors, core extracted, tt")
    args = parser.parse_args(argv)
    try:
        plot(args.kind, args.folder, args.png, args.label)
    except measure.MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
