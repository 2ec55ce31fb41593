# homtrap layout: the core's leaf blocks, homtrap_core, the ring array's leaves and homtrap_array, drawn from the kit's PCells
import os
import sys

# KLayout's -r runs this file alone, so the block families are found beside it, wherever the tree is copied.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import draw_homtrap_core  # noqa: E402
from gates import (  # noqa: E402
    draw_array_mux, draw_header, draw_row_tree_8, draw_row_tree_24, draw_selector, draw_slicer, draw_stop_sync_row,
    draw_tile_gate)
from ring_array import draw_homtrap_array  # noqa: E402
from rings import draw_ring_alln, draw_ring_allp, draw_ring_single  # noqa: E402
from shared import check_duts, write  # noqa: E402


def main():
    sync_row = draw_stop_sync_row()
    leaves = [draw_ring_alln(sync_row), draw_ring_allp(sync_row), draw_ring_single(), draw_selector(), draw_slicer()]
    array_leaves = [draw_ring_single("p"), draw_row_tree_8(), draw_row_tree_24(), draw_array_mux(), draw_header(),
                    draw_tile_gate()]
    alln, allp, single, _, slicer = leaves
    single_p, tree_8, tree_24, mux, header, tile = array_leaves
    array = draw_homtrap_array([alln, allp, single, single_p], tile, [tree_8, tree_8, tree_24, tree_24],
                               mux, header, slicer)
    for block in leaves + [draw_homtrap_core(*leaves)] + array_leaves + [array]:
        check_duts(block)
        write(block)


if __name__ == "__main__":
    main()
