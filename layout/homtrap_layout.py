# homtrap layout: the five leaf blocks, homtrap_core and the ring array's blocks, drawn from the kit's PCells
import os
import sys

# KLayout's -r runs this file alone, so the block families are found beside it, wherever the tree is copied.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import draw_homtrap_core  # noqa: E402
from gates import draw_array_mux, draw_header, draw_selector, draw_slicer  # noqa: E402
from rings import draw_ring_alln, draw_ring_allp, draw_ring_single  # noqa: E402
from shared import check_duts, write  # noqa: E402


def main():
    leaves = [draw_ring_alln(), draw_ring_allp(), draw_ring_single(), draw_selector(), draw_slicer()]
    for block in leaves + [draw_homtrap_core(*leaves), draw_ring_single("p"), draw_array_mux(), draw_header()]:
        check_duts(block)
        write(block)


if __name__ == "__main__":
    main()
