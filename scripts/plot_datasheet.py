#!/usr/bin/env python3
"""Datasheet plots: ring frequency over supply and temperature, trap sensitivity at each corner,
and the window counts of the extremes bench."""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RINGS = ("alln", "allp", "single")
CORNERS = ("tt", "ss_cold", "ff_hot")
TRACE_WINDOWS = 1000
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(Exception):
    pass


def figures(path):
    """name = number lines of a bench log."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found.setdefault(match.group(1), float(match.group(2)))
                except ValueError:
                    raise PlotError(f"{path}: {line.strip()!r} is not a number") from None
    return found


def sweep(folder, name):
    """Sorted (value, figures) of a signoff sweep folder such as rings/tt_vdd_1.08."""
    points = []
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such folder")
    for entry in os.listdir(folder):
        match = re.fullmatch(rf"\w+?_{name}_(-?[0-9.]+)", entry)
        if match:
            points.append((float(match.group(1)), figures(os.path.join(folder, entry, "run.log"))))
    if len(points) < 2:
        raise PlotError(f"{folder}: fewer than two {name} points")
    return sorted(points)


def frequency(args):
    supply = sweep(args.supply, "vdd")
    temperature = sweep(args.temperature, "temp")
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for ring in RINGS:
        key = f"{ring}_mhz"
        left.plot([v for v, _ in supply], [f[key] for _, f in supply], "o-", label=f"ring_{ring}")
        right.plot([t for t, _ in temperature], [f[key] for _, f in temperature], "o-", label=f"ring_{ring}")
    left.set_xlabel("VDD (V), 27 C")
    right.set_xlabel("temperature (C), 1.2 V")
    left.set_ylabel("frequency at the tap (MHz)")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    right.legend(fontsize=8)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


def sensitivity(args):
    trap = {corner: figures(os.path.join(args.trap, corner, "run.log")) for corner in CORNERS}
    model = {corner: figures(os.path.join(args.model, corner, "command.log")) for corner in CORNERS}
    figure, axis = plt.subplots(figsize=(6, 3.4))
    width = 0.25
    for offset, ring in enumerate(RINGS):
        # percent per 10 mV; ring_single's is the trap bench's own 10 mV step
        if ring == "single":
            values = [trap[c]["sensitivity_pct"] for c in CORNERS]
        else:
            values = [10 * model[c][f"{ring}_percent_per_mv"] for c in CORNERS]
        axis.bar([i + (offset - 1) * width for i in range(len(CORNERS))], values, width, label=f"ring_{ring}")
    axis.axhline(0.1, color="black", linewidth=0.8, linestyle="--", label="ring_single limit")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("slow-down for 10 mV (%)")
    axis.legend(fontsize=8)
    axis.grid(True, axis="y", alpha=0.3)
    axis.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


def extremes(args):
    if not os.path.isfile(args.windows):
        raise PlotError(f"{args.windows}: no such file")
    with open(args.windows) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "count" not in rows[0]:
        raise PlotError(f"{args.windows}: no count column")
    try:
        counts = [int(row["count"]) for row in rows]
    except ValueError:
        raise PlotError(f"{args.windows}: a count is not a number") from None
    highest, lowest = max(counts), min(counts)
    figure, (trace, histogram) = plt.subplots(1, 2, figsize=(8, 3.2), gridspec_kw={"width_ratios": [3, 1]},
                                              sharey=True)
    shown = counts[:TRACE_WINDOWS]
    trace.plot(range(1, len(shown) + 1), shown, linewidth=0.6)
    trace.set_xlabel(f"window, the first {len(shown)} (each 50 us, 50.14 us apart)")
    trace.set_ylabel("count")
    histogram.hist(counts, bins=range(lowest, highest + 2), orientation="horizontal")
    histogram.set_xlabel(f"windows of {len(counts)}")
    for axis in (trace, histogram):
        axis.grid(True, alpha=0.3)
    ratio = 100 * (highest - lowest) / highest
    figure.suptitle(f"{args.title}\nNmax {highest}, Nmin {lowest}, Delta F over Fmax {ratio:.3f}%", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    plot = sub.add_parser("frequency", help="rings bench sweeps of supply and temperature")
    plot.add_argument("supply")
    plot.add_argument("temperature")
    plot.set_defaults(run=frequency)
    plot = sub.add_parser("sensitivity", help="trap bench and model bench run folders, one a corner")
    plot.add_argument("trap")
    plot.add_argument("model")
    plot.set_defaults(run=sensitivity)
    plot = sub.add_parser("extremes", help="window record of the extremes bench")
    plot.add_argument("windows")
    plot.set_defaults(run=extremes)
    for plot in sub.choices.values():
        plot.add_argument("output")
        plot.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (PlotError, KeyError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
