#!/usr/bin/env python3
"""Write benches/array_load.inc from the extracted array: each control line's capacitance from the
array_capacitance run, and each wire between leaves from the extracted array less its extracted leaves."""
import argparse
import os
import re
import sys

from wire_load import net_capacitance

ROWS = [("ring_alln", "row_tree_8", "in_alln", 0, 8), ("ring_allp", "row_tree_8", "in_allp", 8, 8),
        ("ring_single", "row_tree_24", "in_single", 16, 24), ("ring_single_p", "row_tree_24", "in_single_p", 40, 24)]
LINES = ["power", "run", "clear"] + [f"row{r}" for r in range(4)] + [f"column{k}" for k in range(24)]


def wires():
    """Each array net between leaves, with the leaf ports on it, as (cell, port)."""
    nets = {}
    for r, (ring, tree, mux_input, first, count) in enumerate(ROWS):
        for k in range(count):
            n = first + k
            nets[f"tap{n}"] = [(ring, "tap"), ("tile_gate", "tap")]
            nets[f"en{n}"] = [(ring, "en"), ("tile_gate", "en")]
            nets[f"gated{n}"] = [("tile_gate", "gated"), (tree, f"in{k}")]
        nets[f"row_out{r}"] = [(tree, "out"), ("array_mux", mux_input)]
    nets["selected"] = [("array_mux", "out"), ("slicer", "in")]
    nets["count_clk"] = [("slicer", "count_clk")]
    return nets


def line_capacitance(path):
    """The array_capacitance run's figures, c_<line>_ff and c_vdda_pf, from its log."""
    figures = {}
    pattern = re.compile(r"^(c_\w+_(?:ff|pf)) = (\S+)$")
    with open(path) as log:
        for line in log:
            match = pattern.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    wanted = [f"c_{line}_ff" for line in LINES] + ["c_vdda_pf"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise ValueError(f"{path}: no figure for {', '.join(missing)}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="folder of signoff extract's netlists: homtrap_array and its leaves")
    parser.add_argument("capacitance", help="run.log of the array_capacitance bench")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the runs that made the inputs, for the header")
    args = parser.parse_args()

    nets = wires()
    try:
        figures = line_capacitance(args.capacitance)
        array = net_capacitance(os.path.join(args.extracted, "homtrap_array.spice"))
        leaves = {cell: net_capacitance(os.path.join(args.extracted, cell + ".spice"))
                  for cell in {cell for ports in nets.values() for cell, _ in ports}}
        wire = {}
        for net, ports in nets.items():
            if net not in array:
                raise ValueError(f"homtrap_array.spice: no net {net}")
            for cell, port in ports:
                if port not in leaves[cell]:
                    raise ValueError(f"{cell}.spice: no net {port}")
            wire[net] = array[net] - sum(leaves[cell][port] for cell, port in ports)
    except (OSError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    # A wire of a micron or two can come out a little below zero, because a leaf's edge sees other
    # shapes beside it in the array than alone. Within 1% of its net it is taken as no wire.
    for net, farads in wire.items():
        if array[net] <= 0 or farads < -0.01 * array[net]:
            print(f"error: {net} has {farads * 1e15:.3f} fF of wire against {array[net] * 1e15:.3f} fF on the net, "
                  "not a load", file=sys.stderr)
            return 1
        if farads <= 0:
            print(f"note: {net} has {farads * 1e15:.3f} fF of wire against {array[net] * 1e15:.2f} fF on the net, "
                  "taken as none")
            wire[net] = 0.0

    lines = [
        "* capacitances that the extracted array puts on the leaves a bench composes",
        f"* written by scripts/array_load.py from {args.run}",
        "",
        "* VDDA to everything behind the header: wires, idle rings, tile gates and trees",
        f".param c_vdda = {figures['c_vdda_pf']:.3f}p",
        "",
        "* control lines, each its wire and every input on it, the composed tile's own input too",
    ]
    lines += [f".param c_{line} = {figures[f'c_{line}_ff']:.2f}f" for line in LINES]
    lines += ["", "* wires alone between leaves, each less the leaves' own capacitance on it"]
    for _, _, _, first, count in ROWS:
        for n in range(first, first + count):
            lines.append(f".param w_tap{n} = {wire[f'tap{n}'] * 1e15:.2f}f w_en{n} = {wire[f'en{n}'] * 1e15:.2f}f "
                         f"w_gated{n} = {wire[f'gated{n}'] * 1e15:.2f}f")
    lines += [f".param w_row_out{r} = {wire[f'row_out{r}'] * 1e15:.2f}f" for r in range(len(ROWS))]
    lines.append(f".param w_selected = {wire['selected'] * 1e15:.2f}f")
    lines.append(f".param w_count_clk = {wire['count_clk'] * 1e15:.2f}f")
    with open(args.output, "w") as output:
        output.write("\n".join(lines) + "\n")
    print(f"wrote {args.output}: c_vdda {figures['c_vdda_pf']:.3f} pF, "
          f"largest gated wire {max(wire[f'gated{n}'] for n in range(64)) * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
