#!/usr/bin/env python3
"""Trap sensitivity of every device of a single-DUT ring, from 10 mV steps on one gate at a time."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*?)\s*(;.*)?$")
STEP_V = 0.01

# each ring's trap bench, and how it places the trap step between the ring's trap ports
RINGS = {
    "ring_single": ("benches/trap.sp", "vtrap drive gate {dv}"),
    "ring_single_p": ("benches/trap_p.sp", "vtrap gate drive {dv}"),
}

CONFIG = """include = "signoff/homtrap.limits.toml"

[spice]
options = "reltol=1e-4 method=gear"

[[cell]]
name = "{ring}_gates"
schematic = ["{folder}/{ring}_gates.spice", "analog/stop_sync.spice"]
bench = "cmos_traps"
reason = "a test copy of {ring} with a source on every gate"

[[cell]]
name = "selector"
schematic = "analog/selector.spice"
bench = "cmos_traps"
reason = "the load of the tap"

[[cell]]
name = "slicer"
schematic = "analog/slicer.spice"
bench = "cmos_traps"
reason = "the load of the selector"

[[bench]]
name = "cmos_traps"
deck = "{folder}/cmos_traps.sp"
"""

MEASURE = """  reset
  run
  let half = v(mid)[0]
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(tap)=$&half rise=2
  meas tran tlast when v(tap)=$&half rise=42
  if tfirst < 0 | tlast < tfirst
    echo "error: no frequency with {$device} stepped"
    quit 1
  end
  let period = (tlast - tfirst) / 40
  print period > period_{$device}.txt
"""


class TrapsError(Exception):
    pass


def gated_netlist(text, ring="ring_single"):
    """The ring with a step source in series with every MOS gate. A trap
    raises the threshold's magnitude, so an nMOS gate sees its net less the
    step and a pMOS gate its net plus the step."""
    devices, lines = [], []
    for line in text.splitlines():
        line = line.replace(f".subckt {ring} ", f".subckt {ring}_gates ")
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, sizes, _ = match.groups()
        width = float(re.search(r"\bw=([\d.]+)u", sizes).group(1))
        length = float(re.search(r"\bl=([\d.]+)u", sizes).group(1))
        devices.append((name, model[-4:], width, length))
        inner = f"{gate}_{name}"
        if model.endswith("nmos"):
            lines.append(f"v{name} {gate} {inner} {{step_{name}}}")
        else:
            lines.append(f"v{name} {inner} {gate} {{step_{name}}}")
        lines.append(f"{name} {drain} {inner} {source} {bulk} {model} {sizes}")
    if not any(device[0] == "xdut" for device in devices):
        raise TrapsError(f"{ring} has no device xdut")
    return "\n".join(lines) + "\n", devices


def deck(trap_bench, devices, ring="ring_single"):
    body = trap_bench.split(".control")[0]
    body = body.replace(body.splitlines()[0], f"cmos_traps: period of {ring} with one gate stepped at a time")
    body = body.replace(f"xring en tap drive gate VDD VSS {ring}\n{RINGS[ring][1]}",
                        f"xring en tap drive drive VDD VSS {ring}_gates")
    body = body.replace(".param dv=0", ".param " + " ".join(f"step_{d[0]}=0" for d in devices))
    if f"{ring}_gates" not in body:
        raise TrapsError(f"the trap bench no longer instantiates {ring} as expected")
    names = " ".join(d[0] for d in devices)
    return (body + ".control\nsave v(tap) v(mid)\nset device = none\n" + MEASURE
            + f"foreach device {names}\n  alterparam step_$device = {STEP_V}\n"
            + MEASURE + "  alterparam step_$device = 0\nend\n.endc\n\n.end\n")


def table(periods, devices):
    """Rows of device, kind, W, L, area over the DUT's, % slow-down per 10 mV,
    and that figure scaled by the square root of the area ratio."""
    if "none" not in periods:
        raise TrapsError("no period without a step")
    sizes = {d[0]: d for d in devices}
    dut_area = sizes["xdut"][2] * sizes["xdut"][3]
    rows = []
    for name, kind, width, length in devices:
        if name not in periods:
            raise TrapsError(f"no period with {name} stepped")
        ratio = width * length / dut_area
        slowdown = 100 * (periods[name] - periods["none"]) / periods["none"]
        rows.append((name, kind, width, length, ratio, slowdown, slowdown / math.sqrt(ratio)))
    return rows


def read_periods(folder, devices):
    periods = {}
    for name in ["none"] + [d[0] for d in devices]:
        path = Path(folder) / f"period_{name}.txt"
        if not path.is_file():
            raise TrapsError(f"{path}: no such file")
        found = re.search(r"period\s*=\s*(\S+)", path.read_text())
        try:
            periods[name] = float(found.group(1))
        except (AttributeError, ValueError):
            raise TrapsError(f"{path}: no period") from None
        if periods[name] <= 0:
            raise TrapsError(f"{path}: period {periods[name]} is not positive")
    return periods


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["write", "table"])
    parser.add_argument("folder", help="where the copy, the deck and the configuration go")
    parser.add_argument("--runs", help="with table: the run folder of the bench")
    parser.add_argument("--ring", choices=sorted(RINGS), default="ring_single")
    args = parser.parse_args(argv)

    try:
        ring = args.ring
        netlist, devices = gated_netlist((ROOT / f"analog/{ring}.spice").read_text(), ring)
        if args.what == "write":
            folder = Path(args.folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{ring}_gates.spice").write_text(netlist)
            (folder / "cmos_traps.sp").write_text(deck((ROOT / RINGS[ring][0]).read_text(), devices, ring))
            (folder / "cmos_traps.toml").write_text(CONFIG.format(folder=args.folder, ring=ring))
            return 0
        print("| device | kind | W/L (um) | area over DUT | % per 10 mV | area-scaled |")
        print("|---|---|---|---|---|---|")
        for name, kind, width, length, ratio, slowdown, scaled in table(read_periods(args.runs, devices), devices):
            print(f"| {name} | {kind} | {width:g}/{length:g} | {ratio:.1f} | {slowdown:.3f} | {scaled:.3f} |")
    except TrapsError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
