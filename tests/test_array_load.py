import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "array_load.py"
sys.path.insert(0, str(SCRIPT.parent))
from array_load import LINES, wires  # noqa: E402

LEAVES = ["ring_alln", "ring_allp", "ring_single", "ring_single_p", "tile_gate", "row_tree_8", "row_tree_24",
          "array_mux", "slicer"]


def write(folder, skip=None, leaf_gated=1e-15):
    """Every leaf port with 1 fF of its own (tile_gate's gated with leaf_gated), every array net with 5 fF
    more than its leaves, less the net named skip."""
    nets = wires()
    ports = {cell: set() for cell in LEAVES}
    for pairs in nets.values():
        for cell, port in pairs:
            ports[cell].add(port)
    for cell, names in ports.items():
        lines = [f"C{i} {port} VSS {leaf_gated if (cell, port) == ('tile_gate', 'gated') else 1e-15}"
                 for i, port in enumerate(sorted(names))]
        (folder / f"{cell}.spice").write_text(f".subckt {cell}\n" + "\n".join(lines) + "\n.ends\n")
    lines = []
    for i, (net, pairs) in enumerate(nets.items()):
        if net != skip:
            lines.append(f"C{i} {net} VSS {5e-15 + 1e-15 * len(pairs)}")
    (folder / "homtrap_array.spice").write_text(".subckt homtrap_array\n" + "\n".join(lines) + "\n.ends\n")
    log = [f"c_{line}_ff = {10 + i}" for i, line in enumerate(LINES)] + ["c_vdda_pf = 3.25"]
    (folder / "run.log").write_text("\n".join(log) + "\n")


def run(folder):
    output = folder / "array_load.inc"
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(folder / "run.log"), str(output),
                             "--run", "a test"], capture_output=True, text=True)
    return result.returncode, output.read_text() if output.exists() else "", result.stderr


def test_known_loads(tmp_path):
    write(tmp_path)
    code, text, _ = run(tmp_path)
    assert code == 0
    assert ".param c_vdda = 3.250p" in text
    assert ".param c_power = 10.00f" in text
    assert ".param c_column23 = 40.00f" in text
    assert ".param w_tap40 = 5.00f w_en40 = 5.00f w_gated40 = 5.00f" in text
    assert ".param w_row_out3 = 5.00f" in text
    assert ".param w_selected = 5.00f" in text
    assert ".param w_count_clk = 5.00f" in text


def test_missing_net_fails(tmp_path):
    write(tmp_path, skip="gated17")
    code, text, error = run(tmp_path)
    assert code == 1 and text == ""
    assert "gated17" in error


def test_missing_figure_fails(tmp_path):
    write(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("c_row2_ff", "c_row2"))
    code, text, error = run(tmp_path)
    assert code == 1 and text == ""
    assert "c_row2_ff" in error


def test_leaf_larger_than_its_net_fails(tmp_path):
    write(tmp_path, leaf_gated=9e-15)
    code, text, error = run(tmp_path)
    assert code == 1 and text == ""
    assert "not a load" in error


def test_slightly_short_net_is_no_wire(tmp_path):
    # a gated net holds 7 fF, so 7.03 fF of leaves is 0.4% over it
    write(tmp_path, leaf_gated=6.03e-15)
    code, text, _ = run(tmp_path)
    assert code == 0
    assert ".param w_tap40 = 5.00f w_en40 = 5.00f w_gated40 = 0.00f" in text


def test_missing_leaf_port_fails(tmp_path):
    write(tmp_path)
    tree = tmp_path / "row_tree_24.spice"
    tree.write_text("\n".join(line for line in tree.read_text().splitlines() if " in17 " not in line) + "\n")
    code, text, error = run(tmp_path)
    assert code == 1 and text == ""
    assert "row_tree_24.spice: no net in17" in error
