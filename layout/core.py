# homtrap_core: the three rings, the selector and the slicer, placed and joined
import pya

from shared import Block, layer, layout, ports

CORE_GAP = 4.0          # between blocks, past NBL.d's 2.2 um from one block's wells to the next
CORE_TRACK = 0.8        # channel track pitch, Metal3
CORE_WIRE = 0.3
CORE_STRAP = 1.0        # supply straps, Metal4
CORE_RAIL = 1.4         # supply ring, Metal3 across and Metal4 up the sides
CORE_RAIL_SPACE = 0.6
CORE_MARGIN = 1.0       # from the supply ring to the blocks


def draw_homtrap_core(alln, allp, single, selector, slicer):
    core = Block("homtrap_core")
    rings = [(alln, "0", "alln"), (allp, "1", "allp"), (single, "2", "single")]
    row_height = max(selector.cell.dbbox().top, slicer.cell.dbbox().top)
    placed = {}

    def put(block, x, y, flip=False):
        """Place a block with its lower left corner at x, y, mirrored left to right if flip."""
        box = block.cell.dbbox()
        if flip:
            trans = pya.DCplxTrans(1, 180, True, x + box.right, y - box.bottom)
        else:
            trans = pya.DCplxTrans(1, 0, False, x - box.left, y - box.bottom)
        core.cell.insert(pya.DCellInstArray(block.cell.cell_index(), trans))
        placed[block.name] = trans
        return box.transformed(trans)

    def pad(block, name):
        point = placed[block.name] * pya.DPoint(*ports(block)[name])
        return point.x, point.y

    def rail(block, net):
        """The block's own Metal3 rail under its supply label, in core coordinates."""
        label = pya.DPoint(*ports(block)[net])
        metal = pya.Region(block.cell.begin_shapes_rec(layer("Metal3"))).merged()
        for polygon in metal.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            if box.contains(label):
                return box.transformed(placed[block.name])
        raise RuntimeError(f"{block.name}: no Metal3 rail under {net}")

    # floorplan: supply ring, the bottom row, the channel, the rings
    ring_width = 2 * CORE_RAIL + CORE_RAIL_SPACE
    inside = ring_width + CORE_MARGIN
    row_y = ring_width + 2.0
    channel_y = row_y + row_height + 1.0
    tracks = ["en0", "en1", "en2", "tap_alln", "tap_allp", "tap_single", "selected"]
    track_y = {net: channel_y + CORE_TRACK * k for k, net in enumerate(tracks)}
    ring_y = channel_y + CORE_TRACK * len(tracks) + 1.2

    # The ALL rings' taps leave by the left edge and ring_single's by the right, so each ring is
    # mirrored when its tap lies in the half away from that edge.
    where = {}
    x = inside
    for block, _, name in rings:
        box = block.cell.dbbox()
        tap_x, _ = ports(block)["tap"]
        toward_left = name != "single"
        flip = (tap_x > box.center().x) == toward_left
        where[block.name] = put(block, x, ring_y, flip)
        x = where[block.name].right + CORE_GAP

    # The selector's in_alln sits right under ring_alln's tap, so tap_alln is one straight drop.
    alln_tap_x, _ = pad(alln, "tap")
    row_x = max(inside, alln_tap_x - ports(selector)["in_alln"][0] + selector.cell.dbbox().left)
    where["selector"] = put(selector, row_x, row_y)
    where["slicer"] = put(slicer, where["selector"].right + CORE_GAP + 2.0, row_y)

    width = max(box.right for box in where.values()) + CORE_MARGIN + ring_width
    height = max(box.top for box in where.values()) + CORE_MARGIN + ring_width

    def drop(x, y_from, y_to):
        """Metal2 from a pad to a track, with a Via2 up to the track's Metal3."""
        core.wire("Metal2", CORE_WIRE, (x, y_from), (x, y_to))
        core.via(x, y_to, "Metal2", "Metal3")

    def track(net, x1, x2):
        core.wire("Metal3", CORE_WIRE, (x1, track_y[net]), (x2, track_y[net]))

    def edge_pin(net, x, y, metal, side):
        """A port: the net's metal run out to the core's outline, labelled where it meets it."""
        half = CORE_WIRE / 2
        end = {"left": (0, y), "right": (width, y), "bottom": (x, 0)}[side]
        if side == "bottom":
            core.rect(metal, x - half, 0, x + half, y)
        else:
            core.rect(metal, x, y - half, end[0], y + half)
        core.pin(net, metal, *end)

    # supply ring: VSS outside, VDD inside, each with its corners joined by via stacks
    for net, offset in (("VSS", 0), ("VDD", CORE_RAIL + CORE_RAIL_SPACE)):
        left, bottom, right, top = offset, offset, width - offset, height - offset
        for y in (bottom, top - CORE_RAIL):
            core.rect("Metal3", left, y, right, y + CORE_RAIL)
        for x in (left, right - CORE_RAIL):
            core.rect("Metal4", x, bottom, x + CORE_RAIL, top)
        for x in (left, right - CORE_RAIL):
            for y in (bottom, top - CORE_RAIL):
                core.via(x + CORE_RAIL / 2, y + CORE_RAIL / 2, "Metal3", "Metal4", 3, 3)
    # rail centres from the outline, the same along the bottom and up the left side
    centre = {"VSS": CORE_RAIL / 2, "VDD": CORE_RAIL * 1.5 + CORE_RAIL_SPACE}
    core.pin("VSS", "Metal3", 0, centre["VSS"])

    # VDD out through the VSS side, level with the rings' middle, well clear of the channel
    supply_y = ring_y + (max(where[block.name].top for block, _, _ in rings) - ring_y) / 2
    core.rect("Metal3", 0, supply_y - 0.5, ring_width, supply_y + 0.5)
    core.via(centre["VDD"], supply_y, "Metal3", "Metal4", 2, 2)
    core.pin("VDD", "Metal3", 0, supply_y)

    # Each block has a strap of its own to each bottom rail, so the slicer's VSS meets the rings'
    # only at the core's rail, and the toggle's current spikes do not ride on a DUT's source.
    taken = []
    pitch = CORE_STRAP + CORE_RAIL_SPACE
    leaf_metal4 = pya.Region()
    for block in (alln, allp, single, selector, slicer):
        metal = pya.Region(block.cell.begin_shapes_rec(layer("Metal4")))
        leaf_metal4 += metal.transformed(placed[block.name].to_itrans(layout.dbu))

    def clear(x):
        """No leaf Metal4 within a rail space of a strap at x, from the bottom rail to the top."""
        strap = pya.DBox(x - CORE_STRAP / 2 - CORE_RAIL_SPACE, 0, x + CORE_STRAP / 2 + CORE_RAIL_SPACE, height)
        return leaf_metal4.interacting(pya.Region(strap.to_itype(layout.dbu))).is_empty()

    for block, from_right in ((alln, False), (allp, False), (single, False), (selector, False), (slicer, True)):
        rails = {net: rail(block, net) for net in ("VDD", "VSS")}
        low = max(box.left for box in rails.values()) + 0.6
        high = min(box.right for box in rails.values()) - 0.6 - pitch
        steps = int((high - low) / 0.2) + 1
        candidates = [low + 0.2 * k for k in range(steps)]
        for first in reversed(candidates) if from_right else candidates:
            if (all(abs(first + shift - other) >= pitch for shift in (0, pitch) for other in taken)
                    and clear(first) and clear(first + pitch)):
                break
        else:
            raise RuntimeError(f"{block.name}: no room for its supply straps")
        for x, net in ((first, "VDD"), (first + pitch, "VSS")):
            taken.append(x)
            y = rails[net].center().y
            core.via(x, y, "Metal3", "Metal4", 2, 2)
            core.via(x, centre[net], "Metal3", "Metal4", 2, 2)
            core.wire("Metal4", CORE_STRAP, (x, centre[net]), (x, y))

    # Each trap join runs under its ring's edge, so no other port of the ring may lie along it.
    for block, _, _ in rings:
        span = sorted((pad(block, "trap_gate")[0], pad(block, "trap_drive")[0]))
        for other in ports(block):
            if other not in ("trap_gate", "trap_drive", "VDD", "VSS"):
                x, _ = pad(block, other)
                if span[0] - 0.6 < x < span[1] + 0.6:
                    raise RuntimeError(f"{block.name}: {other} lies along the trap join")

    # rings: trap pairs joined, taps and enables down to the channel
    for block, number, name in rings:
        gate_x, gate_y = pad(block, "trap_gate")
        drive_x, drive_y = pad(block, "trap_drive")
        join_y = ring_y - 0.8
        core.wire("Metal2", CORE_WIRE, (gate_x, gate_y), (gate_x, join_y), (drive_x, join_y), (drive_x, drive_y))

        tap_x, tap_y = pad(block, "tap")
        drop(tap_x, tap_y, track_y["tap_" + name])
        en_x, en_y = pad(block, "en")
        drop(en_x, en_y, track_y["en" + number])

        # taps into the selector and out at the nearer side
        input_x, input_y = pad(selector, "in_" + name)
        drop(input_x, input_y, track_y["tap_" + name])
        track("tap_" + name, tap_x, input_x)
        if name == "single":
            edge_pin("tap_" + name, max(tap_x, input_x), track_y["tap_" + name], "Metal3", "right")
        else:
            edge_pin("tap_" + name, min(tap_x, input_x), track_y["tap_" + name], "Metal3", "left")

        # enables out at the nearer side
        side = "left" if en_x < width / 2 else "right"
        edge_pin("en" + number, en_x, track_y["en" + number], "Metal3", side)

    # selector output under the selector, up the gap and into the slicer, out at the bottom
    out_x, out_y = pad(selector, "out")
    in_x, in_y = pad(slicer, "in")
    under_y = row_y - 1.0
    gap_x = where["selector"].right + CORE_GAP / 2 + 1.0
    core.wire("Metal2", CORE_WIRE, (out_x, out_y), (out_x, under_y))
    core.via(out_x, under_y, "Metal2", "Metal3")
    core.wire("Metal3", CORE_WIRE, (out_x, under_y), (gap_x, under_y))
    core.via(gap_x, under_y, "Metal2", "Metal3")
    drop(gap_x, under_y, track_y["selected"])
    track("selected", gap_x, in_x)
    drop(in_x, in_y, track_y["selected"])
    edge_pin("selected", gap_x, under_y, "Metal2", "bottom")

    # bottom row controls and outputs to the bottom edge
    for block, names in ((selector, ("sel0", "sel1", "sel2")), (slicer, ("clear", "count_clk", "sliced"))):
        for name in names:
            x, y = pad(block, name)
            edge_pin(name, x, y, "Metal2", "bottom")

    return core
