import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wire_cap  # noqa: E402

NETLIST = """.subckt ring en tap VDD VSS
Cw0 VDD VSS 2e-15
Cw1 tap VSS 1.5f
* C in a comment is left alone
xm1 tap en VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
"""


def capacitors(text):
    return [float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")]


def test_every_capacitor_scaled_and_counted():
    scaled, count = wire_cap.scale_capacitors(NETLIST, 1.1)
    assert count == 2
    assert capacitors(scaled) == pytest.approx([2.2e-15, 1.65e-15])
    assert "xm1 tap en VSS VSS sg13_lv_nmos w=0.15u l=0.13u" in scaled
    assert "* C in a comment is left alone" in scaled


def test_scaling_down_is_not_scaling_up():
    down, _ = wire_cap.scale_capacitors(NETLIST, 0.9)
    assert capacitors(down) == pytest.approx([1.8e-15, 1.35e-15])


def test_garbled_value_fails():
    with pytest.raises(wire_cap.BenchError):
        wire_cap.scale_capacitors("C1 a b 2x15\n", 1.1)


def test_short_capacitor_line_fails():
    with pytest.raises(wire_cap.BenchError):
        wire_cap.scale_capacitors("C1 a 2e-15\n", 1.1)


def test_netlist_without_capacitors_fails():
    with pytest.raises(wire_cap.BenchError):
        wire_cap.scale_capacitors(".subckt a\n.ends\n", 1.1)


def test_frequencies_read_for_every_ring():
    output = "* ring_alln\nalln_mhz = 87.5\nallp_mhz = 73.6\nsingle_mhz = 239.8\n"
    assert wire_cap.read_frequencies(output) == {"alln": 87.5, "allp": 73.6, "single": 239.8}


def test_missing_ring_frequency_fails():
    with pytest.raises(wire_cap.BenchError):
        wire_cap.read_frequencies("alln_mhz = 87.5\nallp_mhz = 73.6\n")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wire_cap.main() == 1
