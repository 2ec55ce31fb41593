#!/usr/bin/env python3
"""Write the wire_load subcircuit from the extracted core less its extracted leaves."""
import argparse
import os
import sys

# core net: the leaf ports on it, as (cell, port)
NETS = {
    "tap_alln": [("ring_alln", "tap"), ("selector", "in_alln")],
    "tap_allp": [("ring_allp", "tap"), ("selector", "in_allp")],
    "tap_single": [("ring_single", "tap"), ("selector", "in_single")],
    "selected": [("selector", "out"), ("slicer", "in")],
    "sliced": [("slicer", "sliced")],
}


def net_capacitance(path):
    """Total capacitance on each net of an extracted netlist, every coupling counted to ground."""
    total = {}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C"):
                continue
            if len(fields) < 4:
                raise ValueError(f"{path}: unreadable capacitor line: {line.strip()}")
            value = float(fields[3])
            for net in fields[1:3]:
                total[net] = total.get(net, 0.0) + value
    if not total:
        raise ValueError(f"{path}: no capacitor found")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="folder of signoff extract's netlists")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the run that made the netlists, for the header")
    args = parser.parse_args()

    try:
        core = net_capacitance(os.path.join(args.extracted, "homtrap_core.spice"))
        leaves = {cell: net_capacitance(os.path.join(args.extracted, cell + ".spice"))
                  for cell in {cell for ports in NETS.values() for cell, _ in ports}}
        wires = {}
        for net, ports in NETS.items():
            wires[net] = core[net] - sum(leaves[cell][port] for cell, port in ports)
    except (OSError, ValueError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    lines = [
        "* wires between the blocks of homtrap_core, from the extracted core less its extracted leaves",
        f"* written by scripts/wire_load.py from {args.run}",
        ".subckt wire_load " + " ".join(NETS) + " VSS",
    ]
    for net, farads in wires.items():
        if farads <= 0:
            print(f"error: {net} has {farads * 1e15:.3f} fF of wire, not a load", file=sys.stderr)
            return 1
        lines.append(f"cw_{net} {net} VSS {farads * 1e15:.2f}f")
    lines.append(".ends")
    with open(args.output, "w") as output:
        output.write("\n".join(lines) + "\n")
    for line in lines[3:-1]:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
