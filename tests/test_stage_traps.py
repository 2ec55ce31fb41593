import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import stage_traps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def small_text():
    with open(os.path.join(CASES, "ring_allp_small.spice")) as handle:
        return handle.read()


def alln_text(names=("xd1", "xd2", "xd3", "xd4", "xd5")):
    drains = ["n1", "n2", "n3", "n4", "trap_drive"]
    gates = ["trap_gate", "n1", "n2", "n3", "n4"]
    return "\n".join(
        [".subckt ring_alln en tap trap_drive trap_gate VDD VSS"]
        + [f"{name} {drain} {gate} s{k} VSS sg13_lv_nmos w=0.15u l=0.13u"
           for k, (name, drain, gate) in enumerate(zip(names, drains, gates), start=1)]
        + ["xtn tapb n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u", ".ends"])


# gated copies

def test_step_raises_each_pmos_threshold():
    netlist, devices = stage_traps.gated_netlist(small_text(), "allp")
    assert devices == ["xd1", "xd2", "xd3", "xd4", "xd5"]
    lines = netlist.splitlines()
    assert ".subckt ring_allp_gates en tap trap_drive trap_gate VDD VSS" in lines
    # a pMOS gate sits above its net, on stage 1 and on an inner stage alike
    assert "vstage1 trap_gate_stage1 trap_gate {step_allp_1}" in lines
    assert "vstage2 n1_stage2 n1 {step_allp_2}" in lines
    assert "xd2 n2 n1_stage2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u" in lines
    # the tap inverter keeps the real node
    assert "xtp tapb n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u" in lines


def test_step_lowers_each_nmos_gate():
    netlist, _ = stage_traps.gated_netlist(alln_text(), "alln")
    lines = netlist.splitlines()
    assert "vstage3 n2 n2_stage3 {step_alln_3}" in lines
    assert "xtn tapb n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u" in lines


def test_extracted_names_found_by_their_nets():
    # an extracted netlist numbers its devices in any order
    netlist, devices = stage_traps.gated_netlist(alln_text(("X13", "X39", "X18", "X16", "X29")), "alln")
    assert devices == ["X13", "X39", "X18", "X16", "X29"]
    assert "X16 n4 n3_stage4 s4 VSS sg13_lv_nmos w=0.15u l=0.13u" in netlist.splitlines()


def test_only_the_named_subcircuit_is_copied():
    text = ".subckt other a b\nxd1 n1 trap_gate VDD VDD sg13_lv_pmos w=1u l=1u\n.ends\n" + small_text()
    netlist, _ = stage_traps.gated_netlist(text, "allp")
    assert ".subckt other" not in netlist
    assert netlist.count("vstage1 ") == 1


def test_missing_stage_fails():
    text = small_text().replace("xd4 n4 n3", "xd4 n9 n3")
    with pytest.raises(stage_traps.TrapsError, match="no DUT on stage 4"):
        stage_traps.gated_netlist(text, "allp")


def test_two_duts_on_a_stage_fail():
    text = small_text().replace(".ends", "xd6 n2 n1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u\n.ends")
    with pytest.raises(stage_traps.TrapsError, match="two DUTs on stage 2"):
        stage_traps.gated_netlist(text, "allp")


def test_wrong_ring_fails():
    with pytest.raises(stage_traps.TrapsError, match="ring_alln"):
        stage_traps.gated_netlist(small_text(), "alln")


def test_subcircuit_without_ends_fails():
    with pytest.raises(stage_traps.TrapsError, match="no .ends"):
        stage_traps.gated_netlist(small_text().replace(".ends", ""), "allp")


# deck

def test_deck_steps_both_rings_a_stage_at_a_time():
    deck = stage_traps.deck("header.spice", "cells.spice", "rings_gates.spice")
    assert "xalln en_alln tap_alln trap_alln trap_alln VDD VSS ring_alln_gates" in deck
    assert "xallp en_allp tap_allp trap_allp trap_allp VDD VSS ring_allp_gates" in deck
    assert "step_alln_5=0" in deck and "step_allp_1=0" in deck
    assert "alterparam step_alln_{$step} = 0.01" in deck
    assert "alterparam step_allp_{$step} = 0.01" in deck
    # the unstepped run, then five stepped ones that stop a period after the last rise
    assert deck.count("tran 5p $&stop 0 50p") == 2
    assert "let stop = 200e-9" in deck
    assert "rise=8" in deck


# figures

def test_weights_signed_known_answer():
    # stage 2 slower by 1% in frequency, stage 4 faster by 0.5%
    periods = {"none": 10e-9, "stage1": 10e-9, "stage2": 10e-9 / 0.99, "stage3": 10e-9,
               "stage4": 10e-9 / 1.005, "stage5": 10e-9}
    result = stage_traps.weights(periods)
    assert result[1] == pytest.approx(1.0)
    assert result[3] == pytest.approx(-0.5)
    assert result[0] == pytest.approx(0.0)


def test_missing_period_fails():
    with pytest.raises(stage_traps.TrapsError, match="stage 5"):
        stage_traps.weights({"none": 1e-8, "stage1": 1e-8, "stage2": 1e-8, "stage3": 1e-8, "stage4": 1e-8})


def test_deviation_from_mean_known_answer():
    values = [0.40, 0.40, 0.40, 0.44, 0.36]
    result = stage_traps.deviations(values)
    assert result[3] == pytest.approx(10.0)
    assert result[4] == pytest.approx(-10.0)
    assert stage_traps.worst([1.0, -4.6, 3.0]) == -4.6


def test_ring_that_speeds_up_fails():
    with pytest.raises(stage_traps.TrapsError, match="not a slow-down"):
        stage_traps.deviations([-0.1, -0.1, 0.05, 0.0, 0.0])


# spread over samples

def write_sample(folder, index, alln, allp):
    run = folder / f"tt_sample_{index}"
    run.mkdir()
    lines = ["* ring_alln"]
    lines += [f"alln_stage{k}_pct = {value}" for k, value in enumerate(alln, start=1)]
    lines += [f"allp_stage{k}_pct = {value}" for k, value in enumerate(allp, start=1)]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def test_spread_known_answer(tmp_path):
    write_sample(tmp_path, 1, [0.40, 0.40, 0.40, 0.44, 0.36], [0.3] * 5)
    write_sample(tmp_path, 2, [0.40, 0.42, 0.40, 0.40, 0.38], [0.3, 0.3, 0.3, 0.3, 0.33])
    count, rows, worst_rows = stage_traps.spread(tmp_path)
    assert count == 2
    alln_stage4 = rows[3]
    assert alln_stage4[:2] == ("alln", 4)
    assert alln_stage4[2] == pytest.approx(0.42)
    assert alln_stage4[4:] == pytest.approx((0.40, 0.44))
    alln_worst = worst_rows[0]
    assert alln_worst[1] == pytest.approx(-10.0)
    assert alln_worst[2] == pytest.approx(10.0)
    assert alln_worst[3] == pytest.approx(7.5)


def test_spread_needs_samples(tmp_path):
    write_sample(tmp_path, 1, [0.4] * 5, [0.3] * 5)
    with pytest.raises(stage_traps.TrapsError, match="1 sample runs"):
        stage_traps.spread(tmp_path)


def test_spread_missing_or_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, 1, [0.4] * 5, [0.3] * 5)
    write_sample(tmp_path, 2, [0.4] * 4, [0.3] * 5)
    with pytest.raises(stage_traps.TrapsError, match="alln_stage5_pct"):
        stage_traps.spread(tmp_path)
    (tmp_path / "tt_sample_2" / "command.log").write_text("alln_stage1_pct = 0.4.1\n")
    with pytest.raises(stage_traps.TrapsError, match="unreadable"):
        stage_traps.spread(tmp_path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(variable, raising=False)
    assert stage_traps.main(["bench"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
