import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cmos_traps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def small():
    with open(os.path.join(CASES, "ring_single_small.spice")) as handle:
        return cmos_traps.gated_netlist(handle.read())


def test_step_raises_each_threshold():
    netlist, devices = small()
    assert devices == [("xdut", "nmos", 0.15, 0.13), ("xtp", "pmos", 0.6, 0.4)]
    lines = netlist.splitlines()
    # the nMOS gate sits below its net, the pMOS gate above
    assert "vxdut trap_gate trap_gate_xdut {step_xdut}" in lines
    assert "xdut x trap_gate_xdut VSS VSS sg13_lv_nmos w=0.15u l=0.13u" in lines
    assert "vxtp x_xtp x {step_xtp}" in lines
    assert ".subckt ring_single_gates en tap trap_drive trap_gate VDD VSS" in lines


def test_no_dut_fails():
    with pytest.raises(cmos_traps.TrapsError):
        cmos_traps.gated_netlist(".subckt ring_single a b\nxr a b VSS rppd w=0.5u l=288u b=0\n.ends\n")


def test_table_known_answer():
    _, devices = small()
    # 1% slower with the DUT stepped, 2% faster with the pull-up stepped
    rows = cmos_traps.table({"none": 4.0e-9, "xdut": 4.04e-9, "xtp": 3.92e-9}, devices)
    dut, pull_up = rows
    assert dut[5] == pytest.approx(1.0) and dut[6] == pytest.approx(1.0)
    ratio = 0.6 * 0.4 / (0.15 * 0.13)
    assert pull_up[4] == pytest.approx(ratio)
    assert pull_up[5] == pytest.approx(-2.0)
    assert pull_up[6] == pytest.approx(-2.0 / ratio ** 0.5)


def test_missing_period_fails():
    _, devices = small()
    with pytest.raises(cmos_traps.TrapsError, match="xtp"):
        cmos_traps.table({"none": 4.0e-9, "xdut": 4.04e-9}, devices)


def test_unreadable_period_file_fails(tmp_path):
    _, devices = small()
    (tmp_path / "period_none.txt").write_text("period = 4e-09\n")
    (tmp_path / "period_xdut.txt").write_text("garbled\n")
    with pytest.raises(cmos_traps.TrapsError, match="no period"):
        cmos_traps.read_periods(tmp_path, devices)


def test_reads_ngspice_print(tmp_path):
    _, devices = small()
    for name, value in [("none", "4.000000e-09"), ("xdut", "4.040000e-09"), ("xtp", "3.920000e-09")]:
        (tmp_path / f"period_{name}.txt").write_text(f"period = {value}\n")
    assert cmos_traps.read_periods(tmp_path, devices)["xdut"] == pytest.approx(4.04e-9)


def test_deck_joins_each_rings_trap_pair():
    _, devices = small()
    for ring, step in [("ring_single", "vtrap drive gate {dv}"), ("ring_single_p", "vtrap gate drive {dv}")]:
        bench = f"* trap\n.param dv=0\nxring en tap drive gate VDD VSS {ring}\n{step}\n.control\n.endc\n"
        text = cmos_traps.deck(bench, devices, ring)
        assert f"xring en tap drive drive VDD VSS {ring}_gates" in text.splitlines()
        assert "vtrap" not in text


def test_deck_refuses_the_wrong_trap_sign():
    _, devices = small()
    bench = "* trap_p\n.param dv=0\nxring en tap drive gate VDD VSS ring_single_p\nvtrap drive gate {dv}\n.control\n.endc\n"
    with pytest.raises(cmos_traps.TrapsError, match="ring_single_p"):
        cmos_traps.deck(bench, devices, "ring_single_p")
