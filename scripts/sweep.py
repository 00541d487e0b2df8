#!/usr/bin/env python3
"""Sweeps of the real-number model over T1 duty, clock frequency and input current, per corner."""

import argparse
import concurrent.futures
import csv
import math
import os
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from model_bench import NAMEPLATE, ModelError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FULL_SCALE = {0: 3e-9, 1: 0.3e-9}
RANGE_NAMES = {0: "100 MOhm", 1: "1 GOhm"}

# OUT is averaged over the last 50 whole cycles, after 100 cycles of settling from the release on
# 100 MOhm and 200 on 1 GOhm, whose sampled loop pole is near 0.89; the 50 cycles before them must
# agree within SETTLED of full scale
SETTLE_CYCLES = {0: 100, 1: 200}
AVERAGE_CYCLES = 50
SETTLED = 1e-4


class SweepError(Exception):
    pass


def params_files(folder):
    paths = {corner: os.path.join(folder, corner, "model.params") for corner in CORNERS}
    missing = [path for path in paths.values() if not os.path.isfile(path)]
    if missing:
        raise SweepError("missing model parameters (written by the characterisation bench): " + ", ".join(missing))
    return paths


class Runner:
    def __init__(self, work, jobs):
        self.work = work
        self.jobs = jobs
        os.makedirs(work, exist_ok=True)
        self.vvp = model_bench.build(os.path.join(work, "picoamp_bench.vvp"))
        self.count = 0
        self.lock = threading.Lock()

    def steady(self, params, current, range_select=0, period=10e-6, duty=0.5):
        """A point's figures, or its failure as text; a failed point is kept, never dropped."""
        with self.lock:
            self.count += 1
            trace = os.path.join(self.work, f"trace_{self.count}.txt")
        try:
            result = model_bench.steady_state(self.vvp, params, trace, current, SETTLE_CYCLES[range_select],
                                              AVERAGE_CYCLES, period=period, duty=duty, range_select=range_select)
        except ModelError as error:
            return {"failure": str(error).splitlines()[0]}
        finally:
            if os.path.exists(trace):
                os.remove(trace)
        full_scale = NAMEPLATE[range_select] * FULL_SCALE[range_select]
        result["settled"] = abs(result["out"] - result["out_before"]) <= SETTLED * full_scale
        return result

    def map(self, tasks):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(lambda task: self.steady(*task[0], **task[1]), tasks))


def status(*points):
    failures = [point["failure"] for point in points if "failure" in point]
    if failures:
        return "failed: " + failures[0]
    notes = []
    if any(point["clipped"] for point in points):
        notes.append("clipped")
    if not all(point["settled"] for point in points):
        notes.append("not settled")
    return " and ".join(notes) if notes else "ok"


def value(point, name, scale=1.0):
    return point[name] * scale if "failure" not in point else math.nan


def flag(*points, name):
    if any("failure" in point for point in points):
        return ""
    return "yes" if any(point[name] for point in points) else "no"


def settled_flag(*points):
    if any("failure" in point for point in points):
        return ""
    return "yes" if all(point["settled"] for point in points) else "no"


def vo_extremes(*points):
    good = [point for point in points if "failure" not in point]
    if len(good) != len(points):
        return math.nan, math.nan
    return min(point["vo_min"] for point in good), max(point["vo_max"] for point in good)


# transimpedance from a run at the current and one at zero, so that the offset drops out

def transimpedance(loaded, idle, current):
    if "failure" in loaded or "failure" in idle:
        return math.nan
    return (loaded["out"] - idle["out"]) / current


DUTIES = tuple(np.round(np.arange(0.10, 0.6001, 0.05), 2))
FREQUENCIES = (50e3, 62.5e3, 75e3, 87.5e3, 100e3, 125e3, 150e3, 175e3, 200e3)


def sweep_duty(runner, paths, duties=DUTIES):
    current = FULL_SCALE[0]
    tasks, keys = [], []
    for corner, params in paths.items():
        for duty in duties:
            for level in (current, 0.0):
                tasks.append(((params, level), {"duty": duty}))
            keys.append((corner, duty))
    points = runner.map(tasks)
    rows = []
    for index, (corner, duty) in enumerate(keys):
        loaded, idle = points[2 * index], points[2 * index + 1]
        resistance = transimpedance(loaded, idle, current)
        low, high = vo_extremes(loaded, idle)
        rows.append({
            "corner": corner, "duty": duty, "current_na": current * 1e9,
            "out_mv": value(loaded, "out", 1e3), "offset_mv": value(idle, "out", 1e3),
            "tz_mohm": resistance / 1e6, "error_pct": 100 * (resistance / NAMEPLATE[0] - 1),
            "vo_min_v": low, "vo_max_v": high, "clipped": flag(loaded, idle, name="clipped"),
            "settled": settled_flag(loaded, idle), "status": status(loaded, idle),
        })
    return rows


def sweep_fs(runner, paths, frequencies=FREQUENCIES):
    tasks, keys = [], []
    for corner, params in paths.items():
        for frequency in frequencies:
            # the current follows fs so that the nameplate output stays at full scale
            current = FULL_SCALE[0] * frequency / 100e3
            for level in (current, 0.0):
                tasks.append(((params, level), {"period": 1 / frequency}))
            keys.append((corner, frequency, current))
    points = runner.map(tasks)
    rows = []
    for index, (corner, frequency, current) in enumerate(keys):
        loaded, idle = points[2 * index], points[2 * index + 1]
        resistance = transimpedance(loaded, idle, current)
        feq = value(loaded, "r_feq")
        scaled = NAMEPLATE[0] * 100e3 / frequency
        low, high = vo_extremes(loaded, idle)
        rows.append({
            "corner": corner, "fs_khz": frequency / 1e3, "current_na": current * 1e9,
            "out_mv": value(loaded, "out", 1e3), "offset_mv": value(idle, "out", 1e3),
            "tz_mohm": resistance / 1e6, "r_feq_mohm": feq / 1e6,
            "error_feq_pct": 100 * (resistance / feq - 1),
            "nameplate_scaled_mohm": scaled / 1e6, "error_nameplate_pct": 100 * (resistance / scaled - 1),
            "vo_min_v": low, "vo_max_v": high, "clipped": flag(loaded, idle, name="clipped"),
            "settled": settled_flag(loaded, idle), "status": status(loaded, idle),
        })
    return rows


def line_deviation(currents, outputs):
    """Deviation from the best-fit and the end-point lines, in % of the fitted full-scale output."""
    good = np.isfinite(outputs)
    fit = np.full(len(currents), math.nan)
    endpoint = np.full(len(currents), math.nan)
    slope = math.nan
    if np.count_nonzero(good) >= 2:
        slope, intercept = np.polyfit(currents[good], outputs[good], 1)
        fit = 100 * (outputs - (slope * currents + intercept)) / (slope * np.max(np.abs(currents)))
    if good[0] and good[-1]:
        end_slope = (outputs[-1] - outputs[0]) / (currents[-1] - currents[0])
        end_intercept = outputs[0] - end_slope * currents[0]
        endpoint = 100 * (outputs - (end_slope * currents + end_intercept)) / (end_slope * np.max(np.abs(currents)))
    return slope, fit, endpoint


def worst(deviation):
    if not np.all(np.isfinite(deviation)):
        return math.nan
    return float(np.max(np.abs(deviation)))


def sweep_linearity(runner, paths, steps=6):
    tasks, keys = [], []
    for corner, params in paths.items():
        for range_select in (0, 1):
            for current in FULL_SCALE[range_select] * np.arange(-steps, steps + 1) / steps:
                tasks.append(((params, float(current)), {"range_select": range_select}))
                keys.append((corner, range_select, float(current)))
    points = runner.map(tasks)
    rows = []
    for corner in paths:
        for range_select in (0, 1):
            group = [index for index, key in enumerate(keys) if key[0] == corner and key[1] == range_select]
            currents = np.array([keys[index][2] for index in group])
            outputs = np.array([value(points[index], "out") for index in group])
            slope, fit, endpoint = line_deviation(currents, outputs)
            for position, index in enumerate(group):
                point = points[index]
                rows.append({
                    "corner": corner, "range": RANGE_NAMES[range_select], "current_na": currents[position] * 1e9,
                    "current_pct_fs": 100 * currents[position] / FULL_SCALE[range_select],
                    "out_mv": outputs[position] * 1e3, "fit_mohm": slope / 1e6,
                    "fit_dev_pct_fs": fit[position], "endpoint_dev_pct_fs": endpoint[position],
                    "max_fit_dev_pct_fs": worst(fit), "max_endpoint_dev_pct_fs": worst(endpoint),
                    "vo_min_v": value(point, "vo_min"), "vo_max_v": value(point, "vo_max"),
                    "clipped": flag(point, name="clipped"), "settled": settled_flag(point), "status": status(point),
                })
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{item:.6g}" if isinstance(item, float) else item) for name, item in row.items()})


# plots, about 600 x 400 pixels

def figure(panels=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, panels, figsize=(6, 4), dpi=100, squeeze=False)
    return plt, fig, axes[0]


def corner_curves(axis, rows, abscissa, ordinate):
    for number, corner in enumerate(CORNERS):
        chosen = [row for row in rows if row["corner"] == corner]
        if not chosen:
            continue
        xs = [row[abscissa] for row in chosen]
        ys = [row[ordinate] for row in chosen]
        axis.plot(xs, ys, color=f"C{number}", marker="o", markersize=3, label=corner)
        clipped = [(x, y) for x, y, row in zip(xs, ys, chosen) if row["clipped"] == "yes"]
        if clipped:
            axis.plot(*zip(*clipped), "x", color=f"C{number}", markersize=8)


def finish(plt, fig, axes, path, note):
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    fig.text(0.01, 0.01, note, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


NOTE = "real-number model; x marks a point where VO clipped"


def plot_duty(rows, path):
    plt, fig, axes = figure()
    corner_curves(axes[0], rows, "duty", "error_pct")
    axes[0].set_xlabel("T1 duty d = T1/Ts")
    axes[0].set_ylabel("transimpedance error against 100 MOhm (%)")
    axes[0].set_title("3 nA on 100 MOhm, 100 kHz", fontsize=9)
    finish(plt, fig, axes, path, NOTE)


def plot_fs(rows, path):
    plt, fig, axes = figure(2)
    corner_curves(axes[0], rows, "fs_khz", "error_feq_pct")
    corner_curves(axes[1], rows, "fs_khz", "error_nameplate_pct")
    axes[0].set_title("against 1/(x C1 fs)", fontsize=9)
    axes[1].set_title("against 100 MOhm x 100 kHz/fs", fontsize=9)
    for axis in axes:
        axis.set_xlabel("clock frequency fs (kHz)")
    axes[0].set_ylabel("transimpedance error (%)")
    finish(plt, fig, axes, path, NOTE + "; duty 0.5, 100 MOhm, current 3 nA x fs/100 kHz")


def plot_linearity(rows, path):
    plt, fig, axes = figure(2)
    for axis, name in zip(axes, RANGE_NAMES.values()):
        corner_curves(axis, [row for row in rows if row["range"] == name], "current_pct_fs", "fit_dev_pct_fs")
        axis.set_xlabel("input current (% of full scale)")
        axis.set_title(name, fontsize=9)
    axes[0].set_ylabel("deviation from best-fit line (% of full scale)")
    finish(plt, fig, axes, path, NOTE)


SWEEPS = {
    "duty": (sweep_duty, plot_duty),
    "fs": (sweep_fs, plot_fs),
    "linearity": (sweep_linearity, plot_linearity),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--params-dir", default="build/model", help="folder holding CORNER/model.params")
    parser.add_argument("--out", default="doc", help="folder for sweep_NAME.csv and .png")
    parser.add_argument("--work", default="build/sweep", help="folder for the compiled bench and traces")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        paths = params_files(args.params_dir)
        runner = Runner(args.work, args.jobs)
        run_sweep, plot = SWEEPS[args.sweep]
        rows = run_sweep(runner, paths)
    except (SweepError, ModelError) as error:
        print(f"sweep {args.sweep}: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    base = os.path.join(args.out, f"sweep_{args.sweep}")
    write_csv(base + ".csv", rows)
    plot(rows, base + ".png")
    failed = [row for row in rows if row["status"].startswith("failed")]
    print(f"sweep {args.sweep}: {len(rows)} points, {runner.count} runs, {len(failed)} failed, "
          f"{time.monotonic() - started:.1f} s; {base}.csv, {base}.png")
    for row in failed:
        print(f"  {row['corner']}: {row['status']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
