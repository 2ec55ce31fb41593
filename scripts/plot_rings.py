#!/usr/bin/env python3
"""Plot each ring's resistive node and tap from the rings bench's waveform files."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, read_wrdata  # noqa: E402

RINGS = [
    ("ring_alln", "node 3"),
    ("ring_allp", "node 3"),
    ("ring_single", "node x"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the rings bench's run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--from-ns", type=float, default=20.0)
    parser.add_argument("--to-ns", type=float, default=60.0)
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(len(RINGS), 1, figsize=(7, 6), sharex=True)
    for axis, (ring, node) in zip(axes, RINGS):
        try:
            time, supply, resistive, tap = read_wrdata(os.path.join(args.runs, f"{ring}.dat"), 4)
        except WaveformError as problem:
            print(f"error: {problem}", file=sys.stderr)
            return 1
        kept = [i for i, t in enumerate(time) if args.from_ns <= t * 1e9 <= args.to_ns]
        nanoseconds = [time[i] * 1e9 for i in kept]
        axis.plot(nanoseconds, [resistive[i] for i in kept], label=f"{node} (resistor-loaded)")
        axis.plot(nanoseconds, [tap[i] for i in kept], label="tap")
        axis.set_ylabel("V")
        axis.set_title(ring, fontsize=10)
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
