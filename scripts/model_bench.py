"""Runs the real-number model of picoamp in Icarus through model/picoamp_bench.sv and reads its trace."""

import os
import subprocess

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = [os.path.join(ROOT, "model", "picoamp.sv"), os.path.join(ROOT, "model", "picoamp_bench.sv")]

NAMEPLATE = {0: 100e6, 1: 1e9}


class ModelError(Exception):
    pass


def build(vvp):
    os.makedirs(os.path.dirname(os.path.abspath(vvp)), exist_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp, *SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


class Run:
    """One simulation: the trace rows and the figures that the bench prints at its end."""

    def __init__(self, rows, figures, period):
        self.rows = rows
        self.figures = figures
        self.period = period

    def times(self, kind):
        return np.array([row[1] for row in self.rows if row[0] == kind])

    def column(self, kind, name):
        index = {"vo": 2, "out": 3, "ui": 4, "lost": 5, "clipped": 6, "biasok": 7, "over": 8}[name]
        return np.array([row[index] for row in self.rows if row[0] == kind])

    def out_at(self, moment):
        value = self.rows[0][3]
        for row in self.rows:
            if row[1] > moment:
                break
            value = row[3]
        return value

    def mean_out(self, start, stop):
        """Time-weighted mean of OUT - VCM over [start, stop]; OUT is constant between its changes."""
        if not stop > start:
            raise ModelError(f"empty window {start:g} to {stop:g} s")
        changes = [(row[1], row[3]) for row in self.rows]
        total = 0.0
        moment = start
        value = self.out_at(start)
        for time, level in changes:
            if time <= start:
                continue
            if time >= stop:
                break
            total += value * (time - moment)
            moment, value = time, level
        total += value * (stop - moment)
        return total / (stop - start)

    def cycle_means(self, cycles):
        """Mean OUT - VCM over each of the last whole cycles, rising edge to rising edge."""
        rises = self.times("rise")
        if len(rises) < cycles + 1:
            raise ModelError(f"only {len(rises)} rising edges, {cycles + 1} needed")
        edges = rises[-cycles - 1:]
        return np.array([self.mean_out(edges[index], edges[index + 1]) for index in range(cycles)])


def read_trace(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no trace (did the simulation run?)")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 9:
                raise ModelError(f"{path}:{number}: expected 9 fields, read {line.strip()!r}")
            try:
                rows.append((fields[0], float(fields[1]), float(fields[2]), float(fields[3]), float(fields[4]),
                             *(int(field) for field in fields[5:])))
            except ValueError:
                raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows or rows[-1][0] != "end":
        raise ModelError(f"{path}: the trace has no end row")
    values = np.array([row[1:5] for row in rows])
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{path}: holds nan or inf")
    return rows


def run(vvp, params, trace, **plusargs):
    """Runs the bench with +name=value for each keyword; raises ModelError on any failure."""
    arguments = ["vvp", "-n", vvp, f"+params={params}", f"+trace={trace}"]
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    if os.path.exists(trace):
        os.remove(trace)
    result = subprocess.run(arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        reasons = [line.split(": ", 2)[-1] for line in output.splitlines() if "FATAL" in line or "ERROR" in line]
        reason = reasons[0] if reasons else "no message"
        raise ModelError(f"vvp exited with {result.returncode}: {reason}\n{output.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and line.startswith(("model ", "window ")):
            figures[fields[0]] = float(fields[1])
    return Run(read_trace(trace), figures, float(plusargs.get("period", 10e-6)))


def steady_state(vvp, params, trace, current, settle, average, period=10e-6, duty=0.5, range_select=0):
    """OUT - VCM averaged over `average` whole cycles after `settle` cycles from the release.

    Returns the mean, the mean of the `average` cycles before it (to judge settling), VO's extremes
    and whether VO clipped within the averaged cycles.
    """
    start = period
    release = start + period
    window = release + settle * period
    stop = window + average * period + 0.5 * period
    result = run(vvp, params, trace, period=period, duty=duty, current=current, range=range_select,
                 clock_start=start, window=window, stop=stop)
    means = result.cycle_means(2 * average)
    return {
        "out": float(np.mean(means[average:])),
        "out_before": float(np.mean(means[:average])),
        "vo_min": result.figures["window vo_min"],
        "vo_max": result.figures["window vo_max"],
        "clipped": bool(result.figures["window clipped"]),
        "x": result.figures["model x"],
        "r_feq": result.figures["model r_feq"],
        "period": result.figures["model period"],
        "t1": result.figures["model t1"],
    }
