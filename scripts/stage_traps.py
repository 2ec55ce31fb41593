#!/usr/bin/env python3
"""Trap sensitivity of every stage of ring_alln and ring_allp, from 10 mV steps on one DUT gate at a time."""

import argparse
import re
import sys
from pathlib import Path

from cmos_traps import TrapsError, read_periods

ROOT = Path(__file__).resolve().parent.parent
RINGS = ("alln", "allp")
DUT = re.compile(r"^(xd(\d)) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$")
STAGES = 5
STEP_V = 0.01
PERIODS = 6

CONFIG = """include = "signoff/homtrap.limits.toml"

[spice]
options = "reltol=1e-4 method=gear"

[[cell]]
name = "ring_alln_gates"
schematic = "{folder}/ring_alln_gates.spice"
bench = "stage_traps_alln"
reason = "a test copy of ring_alln with a source on every DUT gate"

[[cell]]
name = "ring_allp_gates"
schematic = "{folder}/ring_allp_gates.spice"
bench = "stage_traps_allp"
reason = "a test copy of ring_allp with a source on every DUT gate"

[[cell]]
name = "ring_single"
schematic = "analog/ring_single.spice"
bench = "stage_traps_alln"
reason = "the third ring of the chain, disabled"

[[cell]]
name = "selector"
schematic = "analog/selector.spice"
bench = "stage_traps_alln"
reason = "the load of the taps"

[[cell]]
name = "slicer"
schematic = "analog/slicer.spice"
bench = "stage_traps_alln"
reason = "the load of the selector"

[[bench]]
name = "stage_traps_alln"
deck = "{folder}/stage_traps_alln.sp"

[[bench]]
name = "stage_traps_allp"
deck = "{folder}/stage_traps_allp.sp"
"""

MEASURE = """  reset
  tran 5p 150n 0 50p
  let half = v(VDD)[0] / 2
  let first = -1
  let last = -1
  meas tran first when v(tap_{ring})=$&half rise=2
  meas tran last when v(tap_{ring})=$&half rise={last_rise}
  if first le 0 | last le first
    echo "error: ring_{ring} gave fewer than {last_rise} tap rises with $device stepped"
    quit 1
  end
  let period = (last - first) / {periods}
  print period > period_{{$device}}.txt
"""


def gated_netlist(text, ring):
    """The ring with a step source in series with every DUT gate, as a subcircuit
    RING_gates. A trap raises the threshold's magnitude, so an nMOS gate sees its
    net less the step and a pMOS gate its net plus the step."""
    stages, lines = {}, []
    for line in text.splitlines():
        line = line.replace(f".subckt ring_{ring} ", f".subckt ring_{ring}_gates ")
        match = DUT.match(line.split(";")[0].rstrip())
        if not match:
            lines.append(line)
            continue
        name, stage, drain, gate, source, bulk, model, sizes = match.groups()
        stages[int(stage)] = (name, model[-4:], gate)
        inner = f"{gate}_{name}"
        if model.endswith("nmos"):
            lines.append(f"v{name} {gate} {inner} {{step_{ring}_{name}}}")
        else:
            lines.append(f"v{name} {inner} {gate} {{step_{ring}_{name}}}")
        lines.append(f"{name} {drain} {inner} {source} {bulk} {model} {sizes}")
    if f".subckt ring_{ring}_gates " not in "\n".join(lines):
        raise TrapsError(f"no subcircuit ring_{ring}")
    if sorted(stages) != list(range(1, STAGES + 1)):
        raise TrapsError(f"ring_{ring} has DUTs {sorted(stages)}, not xd1 to xd{STAGES}")
    if stages[1][2] != "trap_gate":
        raise TrapsError(f"the trap pair of ring_{ring} is not on its stage 1")
    return "\n".join(lines) + "\n", [stages[k] for k in range(1, STAGES + 1)]


def deck(chain, ring, devices):
    """A rings-bench deck for one ring, with the chain of the core and each ALL
    ring replaced by its gated copy, its trap ports joined."""
    index = RINGS.index(ring)
    body = chain
    for other in RINGS:
        instance = re.search(rf"^(x{other} \S+ \S+ (\S+) (\S+) VDD VSS) ring_{other}\n(vtrap_{other} .*)\n",
                             body, re.MULTILINE)
        if not instance:
            raise TrapsError(f"the chain no longer instantiates ring_{other} as expected")
        ports, drive, gate = instance.group(1), instance.group(2), instance.group(3)
        joined = ports.replace(f" {drive} {gate} ", f" {drive} {drive} ")
        body = body.replace(instance.group(0), f"{joined} ring_{other}_gates\n")
    steps = " ".join(f"step_{other}_{name}=0" for other in RINGS for name, _, _ in devices)
    names = " ".join(name for name, _, _ in devices)
    measure = MEASURE.format(ring=ring, last_rise=PERIODS + 2, periods=PERIODS)
    return (f"stage_traps: ring_{ring} period with a 10 mV trap step on one DUT gate at a time\n\n"
            f"* ring under test, and a step on every DUT gate of both ALL rings\n"
            f".param ring={index} dv=0 {steps}\n\n"
            "* the chain of the core, each ALL ring as its copy with a source on every DUT gate\n"
            ".include $ROOT/benches/wire_load.inc\n"
            + "\n".join(line for line in body.splitlines() if not line.startswith("* (the deck"))
            + "\n\n.option trtol=1\n\n"
            f".control\nsave v(VDD) v(tap_{ring})\nset device = none\n" + measure
            + f"foreach device {names}\n  alterparam step_{ring}_$device = {STEP_V}\n"
            + measure + f"  alterparam step_{ring}_$device = 0\nend\n.endc\n\n.end\n")


def table(periods, devices):
    """Rows of stage, DUT and signed sensitivity, 100 (F0 - F) / F0 for the step,
    so a ring that slows reads positive."""
    if "none" not in periods:
        raise TrapsError("no period without a step")
    rows = []
    for stage, (name, _, _) in enumerate(devices, start=1):
        if name not in periods:
            raise TrapsError(f"no period with {name} stepped")
        rows.append((stage, name, 100 * (1 - periods["none"] / periods[name])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["write", "table"])
    parser.add_argument("folder", help="where the copies, the decks and the configuration go")
    parser.add_argument("--runs", help="with table: the run folder of the benches, holding stage_traps_RING/tt")
    args = parser.parse_args(argv)

    try:
        gated = {ring: gated_netlist((ROOT / f"analog/ring_{ring}.spice").read_text(), ring) for ring in RINGS}
        if args.what == "write":
            folder = Path(args.folder)
            folder.mkdir(parents=True, exist_ok=True)
            chain = (ROOT / "benches/chain.inc").read_text()
            for ring, (netlist, devices) in gated.items():
                (folder / f"ring_{ring}_gates.spice").write_text(netlist)
                (folder / f"stage_traps_{ring}.sp").write_text(deck(chain, ring, devices))
            (folder / "stage_traps.toml").write_text(CONFIG.format(folder=args.folder))
            return 0
        if not args.runs:
            raise TrapsError("table needs --runs")
        print("Trap sensitivity of each stage for a 10 mV step, schematic rings at tt")
        print()
        print("| ring | stage | DUT | free-running | sensitivity |")
        print("|---|---|---|---|---|")
        for ring, (_, devices) in gated.items():
            periods = read_periods(Path(args.runs) / f"stage_traps_{ring}" / "tt", devices)
            mhz = 1e-6 / periods["none"]
            for stage, name, sensitivity in table(periods, devices):
                print(f"| ring_{ring} | {stage} | {name} | {mhz:.1f} MHz | {sensitivity:.3f}% |")
    except TrapsError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
