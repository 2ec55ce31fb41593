import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "metal_rules.py"

ACTIV, PSD, NWELL, METAL1, METAL2, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (134, 0)


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return result.returncode, result.stdout


def tie_and_transistor(gap):
    """A substrate tie and an N+ area whose far end lies gap um from the tie's edge."""
    return [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (ACTIV, (1 + gap - 0.5, 0, 1 + gap, 0.5))]


@pytest.mark.parametrize("gap, fails", [(19.9, False), (20.1, True)])
def test_tie_distance(tmp_path, gap, fails):
    code, out = run(draw(tmp_path / "tie.gds", tie_and_transistor(gap)))
    assert (code != 0) == fails
    assert ("LU.b 1" in out) == fails


def test_n_active_in_well_needs_no_tie(tmp_path):
    boxes = [(ACTIV, (30, 0, 31, 1)), (NWELL, (29, -1, 32, 2))]
    code, out = run(draw(tmp_path / "well.gds", boxes))
    assert code == 0 and "LU.b 0" in out


def test_p_active_in_well_is_no_tie(tmp_path):
    boxes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
    code, out = run(draw(tmp_path / "welltie.gds", boxes))
    assert code != 0 and "LU.b 1" in out


def wide_beside_narrow(layer, wide_width, narrow_width, space, run_length, wide_first):
    wide = (0, 0, wide_width, run_length)
    narrow = (wide_width + space, 0, wide_width + space + narrow_width, run_length)
    if not wide_first:
        narrow = (0, 0, narrow_width, run_length)
        wide = (narrow_width + space, 0, narrow_width + space + wide_width, run_length)
    return [(layer, wide), (layer, narrow)]


SPACING_CASES = [
    # rule, layer, wide width, space under the bound, space over it, run
    ("M1.e", METAL1, 0.31, 0.21, 0.23, 1.2),
    ("M2.e", METAL2, 0.4, 0.23, 0.25, 1.2),
    ("M1.f", METAL1, 10.2, 0.55, 0.65, 10.2),
    ("M2.f", METAL2, 10.2, 0.55, 0.65, 10.2),
    ("TM2.bR", TOPMETAL2, 5.2, 4.9, 5.1, 50.5),
]


@pytest.mark.parametrize("rule, layer, width, under, over, length", SPACING_CASES)
@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_metal_space(tmp_path, rule, layer, width, under, over, length, wide_first):
    code, out = run(draw(tmp_path / "under.gds", wide_beside_narrow(layer, width, 0.3, under, length, wide_first)))
    assert code != 0 and f"{rule} 1" in out
    code, out = run(draw(tmp_path / "over.gds", wide_beside_narrow(layer, width, 0.3, over, length, wide_first)))
    assert code == 0 and f"{rule} 0" in out


def test_short_run_does_not_count(tmp_path):
    code, out = run(draw(tmp_path / "short.gds", wide_beside_narrow(METAL1, 0.31, 0.3, 0.2, 0.9, True)))
    assert code == 0 and "M1.e 0" in out


def test_narrow_lines_keep_the_plain_space(tmp_path):
    code, out = run(draw(tmp_path / "narrow.gds", wide_beside_narrow(METAL1, 0.3, 0.3, 0.2, 5, True)))
    assert code == 0 and "M1.e 0" in out


def test_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "absent.gds")
    assert code != 0 and "error" in out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    code, out = run(path)
    assert code != 0 and "error" in out
