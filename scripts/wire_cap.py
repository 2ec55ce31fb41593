#!/usr/bin/env python3
"""Ring frequencies with every extracted capacitor scaled, because the kit's cap corners leave wires nominal."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FACTORS = (0.9, 1.0, 1.1)
RINGS = ("alln", "allp", "single")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpn]?)$", re.IGNORECASE)


class BenchError(Exception):
    pass


def scale_value(field, factor):
    match = VALUE.match(field)
    if not match:
        raise BenchError(f"capacitor value {field!r} is not a number")
    return f"{float(match.group(1)) * SUFFIX[match.group(2).lower()] * factor:.6g}"


def scale_capacitors(text, factor):
    """The netlist with each capacitor element's value times factor, and the number scaled."""
    lines = []
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "cC" and not line.startswith("*"):
            if len(fields) != 4:
                raise BenchError(f"unreadable capacitor line: {line.strip()}")
            fields[3] = scale_value(fields[3], factor)
            line = " ".join(fields)
            count += 1
        lines.append(line)
    if count == 0:
        raise BenchError("no capacitor to scale")
    return "\n".join(lines) + "\n", count


def rings_deck(header, netlist, wire_load):
    """The rings bench with the scaled netlist and wire load in place of its own includes."""
    lines = (ROOT / "benches/rings.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT/benches/wire_load.inc", str(wire_load))
    body = body.replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def read_frequencies(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(alln|allp|single)_mhz = ([-+0-9.e]+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [ring for ring in RINGS if ring not in found]
    if missing:
        raise BenchError(f"no frequency printed for {', '.join(missing)}")
    return found


def main():
    environment = dict(os.environ)
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(variable):
            print(f"error: {variable} is not set; the bench runs under signoff", file=sys.stderr)
            return 1
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    folder = Path(environment["SIGNOFF_DIR"])
    # one thread a run, as signoff sets in its own decks
    spiceinit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")

    try:
        netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
        wires = (ROOT / "benches/wire_load.inc").read_text()
        results = {}
        for factor in FACTORS:
            label = f"{round(factor * 100)}"
            scaled, count = scale_capacitors(netlist, factor)
            scaled_wires, _ = scale_capacitors(wires, factor)
            (folder / f"cells_{label}.spice").write_text(scaled)
            (folder / f"wire_load_{label}.inc").write_text(scaled_wires)
            deck = folder / f"rings_{label}.sp"
            deck.write_text(rings_deck(environment["SIGNOFF_HEADER"], folder / f"cells_{label}.spice",
                                       folder / f"wire_load_{label}.inc"))
            run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                 capture_output=True, text=True)
            (folder / f"rings_{label}.log").write_text(run.stdout + run.stderr)
            if run.returncode != 0:
                raise BenchError(f"ngspice failed on {deck.name} (status {run.returncode})")
            results[factor] = read_frequencies(run.stdout)
            print(f"* every extracted capacitor times {factor:g}, {count} of them")
            for ring in RINGS:
                print(f"{ring}_mhz_{label} = {results[factor][ring]:.6g}")

        for ring in RINGS:
            nominal = results[1.0][ring]
            for factor in (0.9, 1.1):
                change = 100 * (results[factor][ring] - nominal) / nominal
                print(f"{ring}_change_{round(factor * 100)}_pct = {change:.4g}")
    except (OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
