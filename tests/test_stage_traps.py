import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stage_traps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
CHAIN = """* chain
xalln en0 tap_alln drive_alln gate_alln VDD VSS ring_alln
vtrap_alln drive_alln gate_alln {ring==0 ? dv : 0}
xallp en1 tap_allp drive_allp gate_allp VDD VSS ring_allp
vtrap_allp gate_allp drive_allp {ring==1 ? dv : 0}
xsingle en2 tap_single drive_single gate_single VDD VSS ring_single
"""


def small():
    with open(os.path.join(CASES, "ring_allp_small.spice")) as handle:
        return stage_traps.gated_netlist(handle.read(), "allp")


def test_step_raises_each_pmos_threshold():
    netlist, devices = small()
    assert [d[0] for d in devices] == ["xd1", "xd2", "xd3", "xd4", "xd5"]
    lines = netlist.splitlines()
    assert ".subckt ring_allp_gates en tap trap_drive trap_gate VDD VSS" in lines
    # a pMOS gate sits above its net, on stage 1 and on an inner stage alike
    assert "vxd1 trap_gate_xd1 trap_gate {step_allp_xd1}" in lines
    assert "vxd2 n1_xd2 n1 {step_allp_xd2}" in lines
    assert "xd2 n2 n1_xd2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u" in lines
    # the tap inverter keeps the real node
    assert "xtp tapb n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u" in lines


def test_step_lowers_each_nmos_gate():
    text = "\n".join([".subckt ring_alln en tap trap_drive trap_gate VDD VSS",
                      "xd1 n1 trap_gate s1 VSS sg13_lv_nmos w=0.15u l=0.13u"]
                     + [f"xd{k} n{k} n{k - 1} s{k} VSS sg13_lv_nmos w=0.15u l=0.13u" for k in range(2, 6)]
                     + [".ends"])
    netlist, _ = stage_traps.gated_netlist(text, "alln")
    assert "vxd3 n2 n2_xd3 {step_alln_xd3}" in netlist.splitlines()


def test_missing_stage_fails():
    text = open(os.path.join(CASES, "ring_allp_small.spice")).read().replace("xd4 ", "xq4 ")
    with pytest.raises(stage_traps.TrapsError, match="DUTs"):
        stage_traps.gated_netlist(text, "allp")


def test_wrong_ring_fails():
    with open(os.path.join(CASES, "ring_allp_small.spice")) as handle:
        with pytest.raises(stage_traps.TrapsError, match="ring_alln"):
            stage_traps.gated_netlist(handle.read(), "alln")


def test_deck_joins_trap_ports():
    _, devices = small()
    deck = stage_traps.deck(CHAIN, "allp", devices)
    assert "xallp en1 tap_allp drive_allp drive_allp VDD VSS ring_allp_gates" in deck
    assert "xalln en0 tap_alln drive_alln drive_alln VDD VSS ring_alln_gates" in deck
    assert "vtrap_allp" not in deck and "vtrap_alln" not in deck
    assert ".param ring=1 " in deck
    assert "alterparam step_allp_$device = 0.01" in deck


def test_changed_chain_fails():
    _, devices = small()
    with pytest.raises(stage_traps.TrapsError, match="ring_alln"):
        stage_traps.deck(CHAIN.replace("ring_alln\n", "ring_other\n"), "allp", devices)


def test_table_signed_known_answer():
    _, devices = small()
    # stage 2 slower by 1% in frequency, stage 4 faster by 0.5%
    periods = {"none": 10e-9, "xd1": 10e-9, "xd2": 10e-9 / 0.99, "xd3": 10e-9,
               "xd4": 10e-9 / 1.005, "xd5": 10e-9}
    rows = stage_traps.table(periods, devices)
    assert [row[0] for row in rows] == [1, 2, 3, 4, 5]
    assert rows[1][2] == pytest.approx(1.0)
    assert rows[3][2] == pytest.approx(-0.5)
    assert rows[0][2] == pytest.approx(0.0)


def test_missing_period_fails():
    _, devices = small()
    with pytest.raises(stage_traps.TrapsError, match="xd5"):
        stage_traps.table({"none": 1e-8, "xd1": 1e-8, "xd2": 1e-8, "xd3": 1e-8, "xd4": 1e-8}, devices)


def test_reads_ngspice_print_and_rejects_garbled(tmp_path):
    _, devices = small()
    for name in ["none", "xd1", "xd2", "xd3", "xd4", "xd5"]:
        (tmp_path / f"period_{name}.txt").write_text("period = 9.355000e-09\n")
    assert stage_traps.read_periods(tmp_path, devices)["xd3"] == pytest.approx(9.355e-9)
    for garbled in ["garbled\n", "period = e-09\n"]:
        (tmp_path / "period_xd3.txt").write_text(garbled)
        with pytest.raises(stage_traps.TrapsError, match="no period"):
            stage_traps.read_periods(tmp_path, devices)
    (tmp_path / "period_xd3.txt").unlink()
    with pytest.raises(stage_traps.TrapsError, match="no such file"):
        stage_traps.read_periods(tmp_path, devices)
