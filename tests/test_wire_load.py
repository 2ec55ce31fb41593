import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "wire_load.py"

LEAVES = {
    "ring_alln": "C1 tap VSS 1e-15\nC2 tap n3 0.5e-15\n",
    "ring_allp": "C1 tap VSS 1e-15\n",
    "ring_single": "C1 tap VSS 2e-15\n",
    "selector": "C1 in_alln VSS 1e-15\nC2 in_allp VSS 1e-15\nC3 in_single VSS 1e-15\nC4 out VSS 3e-15\n",
    "slicer": "C1 in VSS 1e-15\nC2 sliced VSS 1e-15\n",
}

CORE = """C1 tap_alln VSS 4e-15
C2 tap_alln VDD 1e-15
C3 tap_allp VSS 6e-15
C4 tap_single VSS 7e-15
C5 selected VSS 5e-15
C6 selected sliced 1e-15
C7 sliced VSS 1e-15
"""


def write(folder, core=CORE, leaves=LEAVES):
    for cell, text in leaves.items():
        (folder / f"{cell}.spice").write_text(f".subckt {cell}\n{text}.ends\n")
    (folder / "homtrap_core.spice").write_text(f".subckt homtrap_core\n{core}.ends\n")


def run(folder):
    output = folder / "wire_load.inc"
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), "--run", "a test"],
                            capture_output=True, text=True)
    return result.returncode, output.read_text() if output.exists() else ""


def test_known_wires(tmp_path):
    write(tmp_path)
    code, text = run(tmp_path)
    assert code == 0
    # tap_alln: 5 fF in the core, 1.5 in the ring and 1 in the selector
    assert "cw_tap_alln tap_alln VSS 2.50f" in text
    assert "cw_tap_allp tap_allp VSS 4.00f" in text
    assert "cw_tap_single tap_single VSS 4.00f" in text
    assert "cw_selected selected VSS 2.00f" in text
    assert "cw_sliced sliced VSS 1.00f" in text
    assert "a test" in text


def test_leaf_larger_than_core_fails(tmp_path):
    core = CORE.replace("C6 selected sliced 1e-15", "C6 selected VSS 1e-15")
    write(tmp_path, core=core.replace("C7 sliced VSS 1e-15", "C7 sliced VSS 0.5e-15"))
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_netlist_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "slicer.spice").unlink()
    code, _ = run(tmp_path)
    assert code != 0


def test_garbled_capacitor_fails(tmp_path):
    write(tmp_path, core=CORE + "C8 selected\n")
    code, _ = run(tmp_path)
    assert code != 0


def test_missing_port_fails(tmp_path):
    leaves = dict(LEAVES, selector="C1 in_alln VSS 1e-15\n")
    write(tmp_path, leaves=leaves)
    code, _ = run(tmp_path)
    assert code != 0
