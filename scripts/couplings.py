#!/usr/bin/env python3
"""Drawn couplings onto the core's floating nodes, read from the C-only extraction.

    signoff extract signoff/core.toml core
    python3 scripts/couplings.py build/extracted/core.spice
"""
import argparse
import re
import sys

CLOCKS = ["P1", "P1B", "P2", "P2B"]
FLOATING = ["c1a", "c1b", "b"]
PAIRS = [("c1a", "t3"), ("c1a", "r"), ("b", "t3"), ("b", "VO"), ("b", "r"), ("c1a", "c1b")]
SCALE = {"": 1.0, "f": 1e-15, "ff": 1e-15, "p": 1e-12, "pf": 1e-12, "a": 1e-18, "af": 1e-18, "n": 1e-9, "nf": 1e-9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(Exception):
    pass


def capacitances(path):
    """Total capacitance between each pair of nets, from the C elements of a netlist, in farads."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CouplingError(f"{path}: {error.strerror}") from None
    total = {}
    subcircuits = 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            subcircuits += 1
        if not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise CouplingError(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()!r}")
        match = VALUE.match(fields[3])
        if not match or match.group(2).lower() not in SCALE:
            raise CouplingError(f"{path}:{number}: not a capacitance: {fields[3]!r}")
        key = frozenset((fields[1], fields[2]))
        total[key] = total.get(key, 0.0) + float(match.group(1)) * SCALE[match.group(2).lower()]
    if subcircuits == 0:
        raise CouplingError(f"{path}: no subcircuit, so not an extracted netlist")
    return total


def net(name, prefix):
    return name if name in ("VO", "IN", "VSS", "VDD") or name in CLOCKS else prefix + name


def report(path, prefix="xnet_"):
    total = capacitances(path)

    def between(first, second):
        return total.get(frozenset((net(first, prefix), net(second, prefix))), 0.0) * 1e15

    for node in FLOATING:
        if not any(net(node, prefix) in key for key in total):
            raise CouplingError(f"{path}: no capacitance names the net {net(node, prefix)}")
    rows = []
    for node in FLOATING:
        for clock in CLOCKS:
            rows.append((f"{clock}_{node}_ff", between(clock, node)))
        for clock in ("P1", "P2"):
            rows.append((f"{clock}_pair_{node}_ff", between(clock, node) - between(clock + "B", node)))
    for first, second in PAIRS:
        rows.append((f"{first}_{second}_ff", between(first, second)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--prefix", default="xnet_", help="flattened name of the feedback network's nets")
    args = parser.parse_args(argv)
    try:
        rows = report(args.netlist, args.prefix)
    except CouplingError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
