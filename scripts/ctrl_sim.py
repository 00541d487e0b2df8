#!/usr/bin/env python3
"""Self-checking testbench and reset test of ctrl around the real-number model, in Icarus."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["model/picoamp.sv", "rtl/ctrl.sv", "tests/ctrl/ctrl_tb.sv"]
PARAMS = "model/params/tt.params"
FIGURES = ("failures", "unknown_outputs")
TIME_LIMIT = 600


class SimulationError(Exception):
    pass


def read_figures(output):
    """The testbench's closing counts; any other line holding ' = ' is refused."""
    figures = {}
    for line in output.splitlines():
        if " = " not in line:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if not match or match.group(1) not in FIGURES:
            raise SimulationError(f"unexpected line from the testbench: {line.strip()!r}")
        if match.group(1) in figures:
            raise SimulationError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"the testbench printed no {', '.join(missing)}; did it finish?")
    if "$finish called" not in output:
        raise SimulationError("the testbench did not reach its $finish")
    return figures


def simulate(folder, params):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "ctrl_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, *SOURCES], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    if not os.path.isfile(os.path.join(ROOT, params)):
        raise SimulationError(f"{params}: no such parameter file")
    try:
        run = subprocess.run(["vvp", "-n", image, f"+params={params}"], cwd=ROOT, capture_output=True,
                             text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the testbench ran past {TIME_LIMIT} s") from None
    output = run.stdout + run.stderr
    with open(os.path.join(folder, "ctrl_tb.log"), "w") as handle:
        handle.write(output)
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode}:\n{output.strip()}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "ctrl_sim")))
    parser.add_argument("--params", default=PARAMS, help="model parameter file, from the project's root")
    args = parser.parse_args(argv)
    try:
        output = simulate(args.dir, args.params)
        figures = read_figures(output)
    except SimulationError as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
