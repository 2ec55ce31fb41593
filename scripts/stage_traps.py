#!/usr/bin/env python3
"""Trap weight of every stage of ring_alln and ring_allp, from a 10 mV step on one DUT gate at a time."""

import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cmos_traps import TrapsError, read_periods  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RINGS = ("alln", "allp")
STAGES = 5
STEP_V = 0.01
PERIODS = 6

# Stage k's DUT drains node k and takes node k-1 on its gate, node 5 being the trap pair.
DRAINS = ("n1", "n2", "n3", "n4", "trap_drive")
GATES = ("trap_gate", "n1", "n2", "n3", "n4")

# Run length of the unstepped run, enough for eight tap rises of ring_allp at ss_cold (51 MHz) with
# margin. The stepped runs stop one period after the last rise that this run measured.
FIRST_RUN_NS = 200

DECK = """stage_traps: trap weight of every stage of the ALL rings, one DUT gate stepped at a time
.include {header}
.include {netlist}
.include {gated}
.include {root}/benches/wire_load.inc
.param {steps}

* rings, each DUT gate behind its own step source, each trap pair joined as in the core
xalln en_alln tap_alln trap_alln trap_alln VDD VSS ring_alln_gates
xallp en_allp tap_allp trap_allp trap_allp VDD VSS ring_allp_gates
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xalln.sync_master)=0 v(xalln.en_sync)=0 v(xallp.sync_master)=0 v(xallp.en_sync)=0

* each tap into a selector of its own that selects it, the other inputs where idle rings leave them
xselector_alln tap_alln VDD VSS sel_on sel_off sel_off selected_alln VDD VSS selector
xselector_allp VSS tap_allp VSS sel_off sel_on sel_off selected_allp VDD VSS selector

* wires to the selector and beyond, as in the core
xwires_alln tap_alln VSS VSS selected_alln VSS VSS wire_load
xwires_allp VSS tap_allp VSS selected_allp VSS VSS wire_load

vdd VDD 0 {{vdd}}
vss VSS 0 0

* controls through kit buffers, both rings enabled at 2 ns
vsel_on sel_on_src 0 {{vdd}}
vsel_off sel_off_src 0 0
ven en_src 0 pwl(0 0 2n 0 2.1n {{vdd}})
xbsel_on sel_on sel_on_src VDD VSS sg13g2_buf_1
xbsel_off sel_off sel_off_src VDD VSS sg13g2_buf_1
xben_alln en_alln en_src VDD VSS sg13g2_buf_1
xben_allp en_allp en_src VDD VSS sg13g2_buf_1
.option trtol=1

.control
set num_threads=1
set numdgt=12
save v(VDD) v(tap_alln) v(tap_allp)
set name = none
let stop = {first_run}e-9
{measure}
let stop = stop_next
foreach step 1 2 3 4 5
  set name = stage{{$step}}
  alterparam step_alln_{{$step}} = {step_v}
  alterparam step_allp_{{$step}} = {step_v}
{measure}
  alterparam step_alln_{{$step}} = 0
  alterparam step_allp_{{$step}} = 0
end
quit 0
.endc
.end
"""

# Both taps are timed at VDD/2 over the same rises, the second to the eighth.
MEASURE = """  reset
  tran 5p $&stop 0 50p
  let half = v(VDD)[0] / 2
  let stop_next = 0
  foreach ring alln allp
    let first = -1
    let last = -1
    meas tran first when v(tap_{{$ring}})=$&half rise=2
    meas tran last when v(tap_{{$ring}})=$&half rise={last_rise}
    if first le 0 | last le first
      echo "error: ring_{{$ring}} gave fewer than {last_rise} tap rises with {{$name}} stepped"
      quit 1
    end
    let period = (last - first) / {periods}
    print period > {{$ring}}/period_{{$name}}.txt
    if last + period gt stop_next
      let stop_next = last + period
    end
  end"""


def subcircuit(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise TrapsError(f"no subcircuit {name}" if not lines else f"subcircuit {name} has no .ends")


def gated_netlist(text, ring):
    """ring_RING as RING_gates, with a step source in series with every DUT gate, from a schematic
    or an extracted netlist. A trap raises the threshold's magnitude, so an nMOS gate sees its net
    less the step and a pMOS gate its net plus the step. Returns the subcircuit and the DUT of
    each stage."""
    model = "sg13_lv_nmos" if ring == "alln" else "sg13_lv_pmos"
    found = {}
    lines = []
    for line in subcircuit(text, f"ring_{ring}"):
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            lines.append(line.replace(f"ring_{ring}", f"ring_{ring}_gates", 1))
            continue
        if len(words) < 6 or words[5] != model or (words[1], words[2]) not in zip(DRAINS, GATES):
            lines.append(line)
            continue
        name, drain, gate = words[0], words[1], words[2]
        stage = DRAINS.index(drain) + 1
        if stage in found:
            raise TrapsError(f"ring_{ring} has two DUTs on stage {stage}, {found[stage]} and {name}")
        found[stage] = name
        inner = f"{gate}_stage{stage}"
        if ring == "alln":
            lines.append(f"vstage{stage} {gate} {inner} {{step_{ring}_{stage}}}")
        else:
            lines.append(f"vstage{stage} {inner} {gate} {{step_{ring}_{stage}}}")
        lines.append(" ".join([name, drain, inner] + words[3:]))
    missing = [stage for stage in range(1, STAGES + 1) if stage not in found]
    if missing:
        raise TrapsError(f"ring_{ring} has no DUT on stage {', '.join(map(str, missing))}")
    return "\n".join(lines) + "\n", [found[stage] for stage in range(1, STAGES + 1)]


def deck(header, netlist, gated):
    steps = " ".join(f"step_{ring}_{stage}=0" for ring in RINGS for stage in range(1, STAGES + 1))
    measure = MEASURE.format(last_rise=PERIODS + 2, periods=PERIODS)
    return DECK.format(header=header, netlist=netlist, gated=gated, root=ROOT, steps=steps,
                       first_run=FIRST_RUN_NS, step_v=STEP_V, measure=measure)


def weights(periods):
    """Each stage's signed weight, 100 (F0 - F) / F0 for the step, so a stage that slows its ring
    reads positive."""
    if "none" not in periods:
        raise TrapsError("no period without a step")
    result = []
    for stage in range(1, STAGES + 1):
        if f"stage{stage}" not in periods:
            raise TrapsError(f"no period with stage {stage} stepped")
        result.append(100 * (1 - periods["none"] / periods[f"stage{stage}"]))
    return result


def deviations(values):
    """Each weight's deviation from the ring's mean, in percent of the mean."""
    mean = sum(values) / len(values)
    if mean <= 0:
        raise TrapsError(f"the stages' mean weight is {mean:.4g}%, not a slow-down")
    return [100 * (value - mean) / mean for value in values]


def worst(values):
    """The deviation furthest from zero, with its sign."""
    return max(values, key=abs)


def bench(folder, header, netlist, environment):
    text = Path(netlist).read_text()
    gated = folder / "rings_gates.spice"
    gated.write_text("".join(gated_netlist(text, ring)[0] for ring in RINGS))
    for ring in RINGS:
        (folder / ring).mkdir(exist_ok=True)
        for old in (folder / ring).glob("period_*.txt"):
            old.unlink()
    (folder / "stage_traps.sp").write_text(deck(header, netlist, gated))
    with open(folder / "stage_traps.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "stage_traps.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise TrapsError(f"ngspice failed on stage_traps.sp (status {status}), see stage_traps.log")

    names = [(f"stage{stage}",) for stage in range(1, STAGES + 1)]
    worst_both = 0
    for ring in RINGS:
        periods = read_periods(folder / ring, names)
        ring_weights = weights(periods)
        ring_deviations = deviations(ring_weights)
        print(f"* ring_{ring}, slow-down for {STEP_V * 1000:g} mV on each stage's DUT gate")
        print(f"{ring}_mhz = {1e-6 / periods['none']:.6g}")
        for stage, weight in enumerate(ring_weights, start=1):
            print(f"{ring}_stage{stage}_pct = {weight:.5f}")
        print(f"{ring}_highest_deviation_pct = {max(ring_deviations):.3f}")
        print(f"{ring}_lowest_deviation_pct = {min(ring_deviations):.3f}")
        ring_worst = abs(worst(ring_deviations))
        print(f"{ring}_worst_deviation_pct = {ring_worst:.3f}")
        worst_both = max(worst_both, ring_worst)
    print("* every stage's weight from its ring's mean, worst stage of both rings")
    print(f"worst_deviation_pct = {worst_both:.3f}")


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def sample_figures(log):
    """The figures that one run of the bench printed, by name."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise TrapsError(f"{log}: unreadable figure line '{line.strip()}'") from None
    return figures


def spread(folder):
    """Each stage's weight over the mismatch samples of a run, from each sample folder's
    command.log: rows of ring, stage, mean, sigma, lowest and highest, and for each ring the
    lowest and highest deviation from its mean over the samples and the mean of each sample's
    worst deviation."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if len(logs) < 2:
        raise TrapsError(f"{folder}: {len(logs)} sample runs, not a spread")
    samples = [sample_figures(log) for log in logs]
    rows, worst_rows = [], []
    for ring in RINGS:
        per_stage = [[] for _ in range(STAGES)]
        extremes = []
        for log, figures in zip(logs, samples):
            try:
                values = [figures[f"{ring}_stage{stage}_pct"] for stage in range(1, STAGES + 1)]
            except KeyError as missing:
                raise TrapsError(f"{log}: no figure {missing}") from None
            for stage, value in enumerate(values):
                per_stage[stage].append(value)
            ring_deviations = deviations(values)
            extremes.append((min(ring_deviations), max(ring_deviations)))
        for stage, values in enumerate(per_stage, start=1):
            rows.append((ring, stage, statistics.mean(values), statistics.stdev(values), min(values), max(values)))
        worst_rows.append((ring, min(low for low, _ in extremes), max(high for _, high in extremes),
                           statistics.mean(abs(worst(pair)) for pair in extremes)))
    return len(logs), rows, worst_rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["bench", "spread"])
    parser.add_argument("runs", nargs="?", help="with spread: the bench's folder of a run with samples, spec/stage_traps")
    args = parser.parse_args(argv)

    try:
        if args.what == "spread":
            if not args.runs:
                raise TrapsError("spread needs the folder of a run with samples")
            count, rows, worst_rows = spread(args.runs)
            print(f"| ring | stage | mean of {count} samples | sigma | lowest | highest |")
            print("|---|---|---|---|---|---|")
            for ring, stage, mean, sigma, low, high in rows:
                print(f"| ring_{ring} | {stage} | {mean:.3f}% | {sigma:.3f}% | {low:.3f}% | {high:.3f}% |")
            print()
            print("| ring | lowest deviation from the ring's mean | highest | mean of each sample's worst |")
            print("|---|---|---|---|")
            for ring, low, high, typical in worst_rows:
                print(f"| ring_{ring} | {low:+.1f}% | {high:+.1f}% | {typical:.1f}% |")
            return 0

        environment = dict(os.environ)
        for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not environment.get(variable):
                raise TrapsError(f"{variable} is not set; the bench runs under signoff")
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        environment["PDK"] = "ihp-sg13g2"
        folder = Path(environment["SIGNOFF_DIR"])
        shutil.copy(Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        bench(folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment)
    except (TrapsError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
