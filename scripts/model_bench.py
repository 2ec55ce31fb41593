#!/usr/bin/env python3
"""Model bench: ring parameters from the transistor chain, then the model against the chain at 20 mV."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, crossings, half_supply, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RINGS = {"alln": 0, "allp": 1, "single": 2}
STEPS_MV = (0, 10, 20)
IDLE_TAP = {"alln": "VSS", "allp": "VDD", "single": "VSS"}

# Enable source at mid-ramp in the deck below. The start delay is measured from here,
# and benches/model_check.sv raises the model's enable at the same time.
ENABLE_S = 4.05e-9

# Run length from the enable: six periods or more at the slowest corner (ring_allp at ss_cold).
# The bench runs at the signed-off corners only, not in the crossings.
RUN_NS = {"alln": 110, "allp": 120, "single": 50}

# The chain of the core for one ring: the other selector inputs sit where the disabled rings'
# taps idle (ring_allp's high, the others low). Traps raise the DUT's threshold, so gate = drive - dv in the
# nMOS rings and gate = drive + dv in ring_allp.
DECK = """model bench: ring_{name} chain at 0, 10 and 20 mV between its trap ports
.include {header}
.include {netlist}
.include {root}/benches/wire_load.inc
.param dv=0

xring en tap drive gate VDD VSS ring_{name}
* the stop flip-flop and ring at rest, as the logic leaves them between windows
.ic v(xring.sync_master)=0 v(xring.en_sync)=0
vtrap {trap_nodes} {{dv}}

xselector {selector_inputs} slicer_in VDD VSS selector
xslicer slicer_in clear count_clk sliced VDD VSS slicer
xwires {selector_inputs_taps} slicer_in sliced VSS wire_load
xcounter bit0 bit0_b count_clk bit0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

vdd VDD 0 {{vdd}}
vss VSS 0 0

* selected first, then clear released, then enabled, through kit buffers
vsel sel_src 0 pwl(0 0 1n 0 1.1n {{vdd}})
ven en_src 0 pwl(0 0 4n 0 4.1n {{vdd}})
vclear clear_src 0 pwl(0 {{vdd}} 3n {{vdd}} 3.1n 0)
xbsel sel sel_src VDD VSS sg13g2_buf_1
xben en en_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(count_clk) v(tap)
foreach mv {steps}
  alterparam dv = $mv
  reset
  tran 5p {stop_ns}n 0 50p
  wrdata chain_{name}_{{$mv}}v.dat v(VDD) v(count_clk) v(tap)
end
quit 0
.endc
.end
"""


def selector_ports(name):
    """Selector inputs and select pins with the ring's tap and sel in its place, and the
    wire-load nodes of the taps."""
    inputs = ["tap" if ring == name else IDLE_TAP[ring] for ring in RINGS]
    selects = ["sel" if ring == name else "VSS" for ring in RINGS]
    wires = ["tap" if ring == name else "VSS" for ring in RINGS]
    return " ".join(inputs + selects), " ".join(wires)


class BenchError(Exception):
    pass


def edges_after_enable(path):
    """count_clk edges (both directions, one a ring period) and the tap's rises after the enable,
    in seconds, and the end of the run."""
    time, supply, clock, tap = read_wrdata(path, 4)
    mid = half_supply(supply)
    edges = [t for t in crossings(time, clock, mid, 0) if t > ENABLE_S]
    rises = [t for t in crossings(time, tap, mid, +1) if t > ENABLE_S]
    return edges, time[-1], rises


def common_frequencies(edge_lists, even=False):
    """Frequency of each list over the same number of periods, timed from its second edge, and that
    number. The first period after the enable is longer than the rest, and runs of different
    frequency hold different numbers of edges, so timing each over all of its own edges makes the
    start weigh differently in each. count_clk edges alternate rise and fall, which the toggle drives
    tens of ps apart, so for those (even) the count is made even and every window starts and ends on
    the same direction."""
    periods = min(len(edges) for edges in edge_lists) - 2
    if even:
        periods -= periods % 2
    if periods < 2:
        raise BenchError(f"only {periods} periods common to the runs after the first")
    return [periods / (edges[1 + periods] - edges[1]) for edges in edge_lists], periods


def run_chain(name, folder, environment):
    """The ring's chain at every step, and the edges of each run."""
    deck = folder / f"chain_{name}.sp"
    selector_inputs, taps = selector_ports(name)
    deck.write_text(DECK.format(
        name=name, header=environment["SIGNOFF_HEADER"],
        trap_nodes="gate drive" if name == "allp" else "drive gate",
        selector_inputs=selector_inputs, selector_inputs_taps=taps,
        netlist=environment["SIGNOFF_NETLIST"],
        root=ROOT, steps=" ".join(f"{mv / 1000:g}" for mv in STEPS_MV),
        stop_ns=RUN_NS[name] + 4))
    with open(folder / f"chain_{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        raise BenchError(f"ngspice failed on chain_{name}.sp (status {status}), see chain_{name}.log")
    return {mv: edges_after_enable(folder / f"chain_{name}_{mv / 1000:g}v.dat") for mv in STEPS_MV}


def run_model(name, folder, mhz, start_ns, percent_per_mv, trap_mv, end_ns):
    arguments = [f"+ring={RINGS[name]}", f"+mhz={mhz:.9g}", f"+start_ns={start_ns:.9g}",
                 f"+percent_per_mv={percent_per_mv:.9g}", f"+trap_mv={trap_mv:g}", f"+end_ns={end_ns:.9g}"]
    result = subprocess.run(["vvp", "-n", str(folder / "model_check.vvp"), *arguments], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model run failed: {result.stdout}{result.stderr}")
    edges = []
    for line in result.stdout.splitlines():
        if line.startswith("edge "):
            edges.append(float(line.split()[1]) * 1e-9)
    return edges


def compile_model(folder):
    command = ["iverilog", "-g2012", "-o", str(folder / "model_check.vvp"),
               str(ROOT / "rtl/homtrap_model.sv"), str(ROOT / "benches/model_check.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")


def ring_parameters(runs):
    """Frequency and signed trap sensitivity at the ring's tap, from the 0 and 10 mV runs over the same
    number of tap periods, and the start delay from the enable to the first count_clk edge."""
    free_edges, _, free_rises = runs[0]
    if not free_edges:
        raise BenchError("no count_clk edge after the enable")
    (free_hz, step_hz), _ = common_frequencies([free_rises, runs[10][2]])
    return {"mhz": free_hz / 1e6, "start_ns": (free_edges[0] - ENABLE_S) * 1e9,
            "percent_per_mv": 100 * (free_hz - step_hz) / free_hz / 10}


def compare(name, runs, model_edges):
    """Model against transistors at 20 mV, and the shift from 0 to 20 mV in each, with all four runs
    timed over the same number of count_clk periods inside the transistor window."""
    stop = runs[0][1]
    edge_lists = [[t for t in edges if t <= stop]
                  for edges in (runs[0][0], runs[20][0], model_edges[0], model_edges[20])]
    (free_hz, check_hz, model_free_hz, model_check_hz), periods = common_frequencies(edge_lists, even=True)

    transistor_shift = (free_hz - check_hz) / free_hz
    model_shift = (model_free_hz - model_check_hz) / model_free_hz
    if transistor_shift == 0:
        raise BenchError(f"ring_{name}: 20 mV does not move the transistors' frequency")
    return {"periods": periods,
            "transistor_shift_pct": 100 * transistor_shift, "model_shift_pct": 100 * model_shift,
            "freq_error_pct": 100 * abs(model_check_hz - check_hz) / check_hz,
            "shift_error_pct": 100 * abs(model_shift - transistor_shift) / abs(transistor_shift)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rings", default=",".join(RINGS), help="comma list of rings")
    args = parser.parse_args(argv)

    environment = dict(os.environ)
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(variable):
            print(f"error: {variable} is not set; the bench runs under signoff", file=sys.stderr)
            return 1
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    folder = Path(environment["SIGNOFF_DIR"])
    spiceinit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")

    try:
        compile_model(folder)
        names = args.rings.split(",")
        for name in names:
            if name not in RINGS:
                raise BenchError(f"unknown ring {name}")

        # One chain at a time, because signoff counts a bench as one core.
        for name in names:
            runs = run_chain(name, folder, environment)
            stop = runs[0][1]
            parameters = ring_parameters(runs)
            print(f"* ring_{name}: parameters from the chain at 0 and 10 mV, check case 20 mV")
            for key in ("mhz", "start_ns", "percent_per_mv"):
                print(f"{name}_{key} = {parameters[key]:.6g}", flush=True)
            model_edges = {
                mv: run_model(name, folder, parameters["mhz"], parameters["start_ns"],
                              parameters["percent_per_mv"], mv, stop * 1e9)
                for mv in (0, 20)}
            figures = compare(name, runs, model_edges)
            for key in ("periods", "transistor_shift_pct", "model_shift_pct"):
                print(f"{name}_{key} = {figures[key]:.6g}")
            print(f"freq_error_pct = {figures['freq_error_pct']:.4f}")
            print(f"shift_error_pct = {figures['shift_error_pct']:.4f}")
    except (BenchError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
