# homtrap_array: the four rows of rings with their tile gates and trees, array_mux, the header and the slicer
from types import SimpleNamespace

import pya

from shared import Block, layer, layout, ports

ARRAY_GAP = 4.0         # between rows and blocks, past NBL.d's 2.2 um from one block's wells to the next
ARRAY_TRACK = 0.6       # channel track pitch, Metal3
ARRAY_WIRE = 0.2
ARRAY_RISE = 2.0        # tile top to ring bottom, where the ring's pads meet the tile's
ARRAY_SPINE = 3.0       # VDDA, VSS and VDD spines, Metal4
ARRAY_STRAP = 1.0
ARRAY_CLEAR = 0.5       # least distance between two Metal2 drops that run side by side
DUMMY_STEP = 1.1        # the two devices of a dummy pair

# Ring pitch of each leaf. ring_single and ring_single_p abut, as the tile gate's width was chosen for.
# The ALL rings stand 1 um apart, because ring_allp's well ties at both ends draw nBuLay, which must keep
# NBL.b's 1.5 um from the neighbour's.
RING_PITCH = {"ring_alln": 28.4, "ring_allp": 28.4, "ring_single": 7.0, "ring_single_p": 7.0}

# Where a ring's en and tap pads cross the tile's (en left of tap on the tile), one of them jumps on Metal3
# and the other runs in Metal2 above it. The ALL rings' tiles sit with the tap pad right under the ring's.
JUMPER = {"ring_alln": "en", "ring_allp": "en", "ring_single": "en", "ring_single_p": "tap"}


class RowFrame:
    """Draws one row from its foot up. A flipped row is drawn upside down in the same band, so that its
    tree lies along its top edge."""

    def __init__(self, array, base, top, flip):
        self.array, self.base, self.top, self.flip = array, base, top, flip

    def y(self, y):
        return self.base + self.top - y if self.flip else y

    def rect(self, name, x1, y1, x2, y2):
        self.array.rect(name, x1, self.y(y1), x2, self.y(y2))

    def wire(self, name, width, *points):
        self.array.wire(name, width, *[(x, self.y(y)) for x, y in points])

    def via(self, x, y, *args):
        return self.array.via(x, self.y(y), *args)

    def trans(self, x, y):
        return pya.DCplxTrans(1, 0, self.flip, x, self.y(y))

    def place(self, block, x, y):
        return self.array.place(block, x, self.y(y), mirror=self.flip)


def pcells(block, kind):
    """Boxes of the PCell instances of one kind in a drawn block, in its own coordinates."""
    boxes = []
    for instance in block.cell.each_inst():
        cell = instance.cell
        if cell.is_pcell_variant() and cell.pcell_declaration().name() == kind:
            boxes.append(instance.dbbox())
    return sorted(boxes, key=lambda box: box.left)


def dut_origins(block):
    """Where each DUT of a drawn ring is placed, left to right."""
    return sorted((dut.trans.disp.x * layout.dbu, dut.trans.disp.y * layout.dbu) for dut in block.duts)


def draw_row_dummy(name, polarity, strip, pair, rails, outward):
    """One load strip at strip (x, y) with both heads on VSS, and a pair of DUT-sized devices from pair
    (x, y) stepping outward, each with every terminal on its rail: nMOS on VSS, pMOS on VDDA. rails
    gives the Metal3 rail heights of the row, VSS and VDDA."""
    block = Block(name)

    # strip, both heads on VSS
    x, y = strip
    block.device("rppd", x, y, w="0.5u", l="72u", b="0", ps="0.18u")
    head_x = x + 0.25
    for head_y in (y - 0.28, y + 72.28):
        block.via(head_x, head_y, "Metal1", "Metal2")
    block.wire("Metal2", 0.3, (head_x, y + 72.28), (head_x, rails["VSS"]))
    block.via(head_x, rails["VSS"], "Metal2", "Metal3")

    # device pair
    kind = "nmos" if polarity == "n" else "pmos"
    rail = rails["VSS"] if polarity == "n" else rails["VDDA"]
    x, y = pair
    xs = [x, x + outward * DUMMY_STEP]
    for device_x in xs:
        device = block.device(kind, device_x, y, w="0.15u", l="0.13u", ng=1)
        gate = device.gates[0]
        block.rect("GatPoly", gate.left, gate.top, gate.right, gate.top + 0.5)
        block.via(gate.center().x, gate.top + 0.35, "GatPoly", "Metal1")
        left, right = device.metal[0], device.metal[-1]
        block.rect("Metal1", left.left, left.bottom, right.right, gate.top + 0.5)
        block.rect("Metal1", left.left, min(rail, left.bottom), left.right, max(rail, left.bottom))
        block.via(left.center().x, rail, "Metal1", "Metal3")
        block.rect("Metal1", left.center().x - 0.145, rail - 0.17, left.center().x + 0.145, rail + 0.17)
        block.rect("Metal2", left.center().x - 0.145, rail - 0.25, left.center().x + 0.145, rail + 0.25)
    if polarity == "p":
        # one well for the pair and its tie, kept under 3 um tall so that no nBuLay is derived
        tie_x = max(xs) + 1.4 if outward > 0 else min(xs) - 1.6
        block.device("ntap1", tie_x, y - 0.35, w="1u", l="1u")
        block.rect("Metal1", tie_x + 0.2, min(rail, y - 0.35), tie_x + 0.8, max(rail, y + 0.65))
        block.via(tie_x + 0.5, rail, "Metal1", "Metal3")
        block.rect("Metal2", tie_x + 0.355, rail - 0.25, tie_x + 0.645, rail + 0.25)
        block.rect("NWell", min(xs + [tie_x]) - 0.31, y - 0.66, max(xs + [tie_x]) + 1.31, y + 0.96)
    return block


def gated_tracks(spans):
    """Tracks for the gated wires, each span (left, right) on the lowest track that it does not meet."""
    ends, chosen = [], {}
    for k, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        for track, end in enumerate(ends):
            if left > end + 1.0:
                break
        else:
            track = len(ends)
            ends.append(0)
        ends[track] = right
        chosen[k] = track
    return chosen


def draw_homtrap_array(ring_blocks, tile, trees, mux, header, slicer, counts=(8, 8, 24, 24)):
    """ring_blocks and trees hold one leaf a row, rows 0 to 3; counts is the number of rings in each."""
    array = Block("homtrap_array")
    polarity = {"ring_alln": "n", "ring_allp": "p", "ring_single": "n", "ring_single_p": "p"}
    tile_ports = ports(tile)
    tile_width, tile_height = tile.cell.dbbox().width(), tile.cell.dbbox().height()
    columns = max(counts)

    # tile rails: each stacked row of the tile has VSS at its foot and VDDA at its head
    tile_metal = pya.Region(tile.cell.begin_shapes_rec(layer("Metal3"))).merged()
    tile_rails = sorted(box.to_dtype(layout.dbu).center().y for box in (p.bbox() for p in tile_metal.each())
                        if box.width() * layout.dbu > tile_width - 0.5)
    if len(tile_rails) != 8:
        raise RuntimeError("tile_gate: expected four VSS and four VDDA rails")
    tile_rails = [(y, "VSS" if i % 2 == 0 else "VDDA") for i, y in enumerate(tile_rails)]

    # left bus, one Metal2 line a control net, each ending at the last row that takes it
    bus_nets = [f"column{k}" for k in range(columns)] + ["run"] + [f"row{r}" for r in range(4)]
    bus_x = {net: 1.0 + ARRAY_TRACK * i for i, net in enumerate(bus_nets)}
    bus_top = {}

    # End blocks sit in a strip between rows 1 and 2, so that no row output runs the whole height. From
    # the strip's foot: supply buses, the tracks under the blocks, the blocks, the tracks over them.
    under_names = ["row_out0", "row_out1", "row_out2", "row_out3", "power", "clear", "count_clk"]
    strip_height = 3.0 + ARRAY_TRACK * len(under_names) + 0.8
    strip_height += max(block.cell.dbbox().top for block in (mux, header, slicer)) + 0.8 + 2 * ARRAY_TRACK

    # dummies beyond each end, drawn where the neighbour's nearest strip and DUT would be, in the
    # neighbour's own coordinates
    dummies = []
    for number, ring in enumerate(ring_blocks):
        ring_ports = ports(ring)
        rails = {"VSS": ring_ports["VSS"][1], "VDDA": ring_ports["VDD"][1]}
        strips = pcells(ring, "rppd")
        duts = dut_origins(ring)
        ends = {}
        for side, strip_box, dut, outward in (("left", strips[-1], duts[-1], -1), ("right", strips[0], duts[0], 1)):
            ends[side] = draw_row_dummy(f"row_dummy_{number}_{side}", polarity[ring.name],
                                        (strip_box.left + 0.2, strip_box.bottom + 0.61), dut, rails, outward)
        dummies.append(ends)

    # rows, bottom to top, every row's first ring at x0
    rows = []
    left_reach = max(RING_PITCH[ring.name] - ends["left"].cell.dbbox().left for ring, ends in zip(ring_blocks, dummies))
    x0 = bus_x[bus_nets[-1]] + 2.0 + left_reach

    y = 2.0
    for number, (ring, tree, count) in enumerate(zip(ring_blocks, trees, counts)):
        if number == 2:
            base = y
            vss_bus, vdd_bus = base + 0.5, base + 1.9
            under = {name: base + 3.0 + ARRAY_TRACK * i for i, name in enumerate(under_names)}
            strip_y = under[under_names[-1]] + 0.8
            strip_top = strip_y + max(block.cell.dbbox().top for block in (mux, header, slicer))
            over = {"selected": strip_top + 0.8, "power": strip_top + 0.8 + ARRAY_TRACK}
            y = base + strip_height + ARRAY_GAP
        ring_ports, tree_ports = ports(ring), ports(tree)
        pitch = RING_PITCH[ring.name]
        jumper = JUMPER[ring.name]
        straight = "tap" if jumper == "en" else "en"
        if ring.name.startswith("ring_all"):
            tile_dx = ring_ports["tap"][0] - tile_ports["tap"][0]
        else:
            tile_dx = 0.0
        tile_x = [x0 + k * pitch + tile_dx for k in range(count)]
        gated_x = [x + tile_ports["gated"][0] for x in tile_x]
        row_right = x0 + count * pitch

        # The tree sits where tile 0 has the longest gated wire, on in0, its slowest input, and the
        # fewest tracks, with no tree input rising where a tile's drop comes down.
        tree_width = tree.cell.dbbox().width()
        inputs = [tree_ports[f"in{k}"][0] for k in range(count)]
        best = None
        for step in range(int((row_right - x0 - tree_width) / 0.1)):
            tree_x = x0 + 0.1 * step
            lengths = [abs(gated_x[k] - tree_x - inputs[k]) for k in range(count)]
            if lengths[0] < max(lengths):
                continue
            spans = {k: tuple(sorted((gated_x[k], tree_x + inputs[k]))) for k in range(count)}
            tracks = gated_tracks(spans)
            clash = any(abs(gated_x[j] - tree_x - inputs[k]) < ARRAY_CLEAR and tracks[j] <= tracks[k]
                        for j in range(count) for k in range(count) if j != k)
            if clash:
                continue
            score = (max(tracks.values()), lengths[0])
            if best is None or score < best[0]:
                best = (score, tree_x, tracks)
        if best is None:
            raise RuntimeError(f"row {number}: no place for the tree")
        _, tree_x, gated_track = best
        gated_count = max(gated_track.values()) + 1

        # heights
        tree_y = y
        tree_top = tree_y + tree.cell.dbbox().height()
        channel_y = tree_top + 0.8
        nets = ["run", f"row{number}"] + [f"column{k}" for k in range(count)]
        track_y = {net: channel_y + ARRAY_TRACK * (gated_count + i) for i, net in enumerate(nets)}
        tile_y = channel_y + ARRAY_TRACK * (gated_count + len(nets) - 1) + 0.8
        tile_top = tile_y + tile_height
        ring_y = tile_top + ARRAY_RISE
        rows.append({"tree_x": tree_x, "tree_right": tree_x + tree_width})

        # Rows 0 and 1, under the end blocks, are drawn upside down, so that every tree faces the end blocks
        # and no row output runs more than about one row's height.
        frame = RowFrame(array, tree_y, ring_y + ring.cell.dbbox().top, number < 2)

        # leaves
        frame.place(tree, tree_x, tree_y)
        for k in range(count):
            frame.place(ring, x0 + k * pitch, ring_y)
            frame.place(tile, tile_x[k], tile_y)
            moved = frame.trans(x0 + k * pitch, ring_y).to_itrans(layout.dbu)
            array.duts += [SimpleNamespace(cell=dut.cell, trans=moved * dut.trans) for dut in ring.duts]

        # ring to tile: trap pair joined, the straight net in Metal2, the jumper over it on Metal3
        low, high = tile_top + 0.6, tile_top + 1.3
        for k in range(count):
            ring_x = x0 + k * pitch
            gate_x, drive_x = ring_ports["trap_gate"][0] + ring_x, ring_ports["trap_drive"][0] + ring_x
            pad_y = ring_y + 0.3
            frame.wire("Metal2", 0.3, (gate_x, pad_y), (gate_x, high), (drive_x, high), (drive_x, pad_y))

            top_x = ring_ports[straight][0] + ring_x
            bottom_x = tile_ports[straight][0] + tile_x[k]
            frame.wire("Metal2", ARRAY_WIRE, (top_x, pad_y), (top_x, high), (bottom_x, high), (bottom_x, tile_top - 0.25))

            top_x = ring_ports[jumper][0] + ring_x
            bottom_x = tile_ports[jumper][0] + tile_x[k]
            frame.wire("Metal2", ARRAY_WIRE, (top_x, pad_y), (top_x, low))
            frame.via(top_x, low, "Metal2", "Metal3")
            frame.wire("Metal3", ARRAY_WIRE, (top_x, low), (bottom_x, low))
            frame.via(bottom_x, low, "Metal2", "Metal3")
            frame.wire("Metal2", ARRAY_WIRE, (bottom_x, low), (bottom_x, tile_top - 0.25))

        # tiles to the channel: controls to their tracks, gated over to the tree
        def drop(x, y_from, y_to):
            frame.wire("Metal2", ARRAY_WIRE, (x, y_from), (x, y_to))
            frame.via(x, y_to, "Metal2", "Metal3")

        reach = {net: [bus_x[net]] for net in nets}
        for k in range(count):
            pad_y = tile_y + 0.25
            for net, port in ((f"column{k}", "column"), (f"row{number}", "row"), ("run", "run")):
                x = tile_x[k] + tile_ports[port][0]
                drop(x, pad_y, track_y[net])
                reach[net].append(x)
            y_gated = channel_y + ARRAY_TRACK * gated_track[k]
            input_x = tree_x + inputs[k]
            drop(gated_x[k], pad_y, y_gated)
            drop(input_x, tree_top - 0.25, y_gated)
            frame.wire("Metal3", ARRAY_WIRE, (gated_x[k], y_gated), (input_x, y_gated))
        for net in nets:
            frame.via(bus_x[net], track_y[net], "Metal2", "Metal3")
            frame.wire("Metal3", ARRAY_WIRE, (min(reach[net]), track_y[net]), (max(reach[net]), track_y[net]))
            bus_top[net] = max(bus_top.get(net, 0), frame.y(track_y[net]))

        # dummies
        rails = {"VSS": ring_y + ring_ports["VSS"][1], "VDDA": ring_y + ring_ports["VDD"][1]}
        left_box = frame.place(dummies[number]["left"], x0 - pitch, ring_y)
        right_box = frame.place(dummies[number]["right"], row_right, ring_y)
        rows[-1]["rails"] = [(frame.y(rails["VSS"]), "VSS"), (frame.y(rails["VDDA"]), "VDDA")]
        rows[-1]["rails"] += [(frame.y(tile_y + rail_y), net) for rail_y, net in tile_rails]
        rows[-1]["tree_rails"] = [(frame.y(tree_y + tree_ports["VSS"][1]), "VSS"),
                                  (frame.y(tree_y + tree_ports["VDDA"][1]), "VDDA")]
        rows[-1]["out"] = (tree_x + tree_ports["out"][0], frame.y(tree_y + tree_ports["out"][1]))
        rows[-1]["band_y"] = frame.y(tree_y + 3.5)
        rows[-1]["left"] = left_box.left
        rows[-1]["right"] = right_box.right

        y = ring_y + ring.cell.dbbox().top + ARRAY_GAP

    # margin right of the rows: the VDDA, VSS and VDD spines over the row outputs and the end blocks' ports
    margin = max(max(row["right"] + 2.0, row["tree_right"] + 1.0) for row in rows) + 2.0
    vdda_x, vss_x, vdd_x = (margin + ARRAY_SPINE / 2 + (ARRAY_SPINE + 0.5) * i for i in range(3))
    out_x = {r: margin + 4.0 + ARRAY_TRACK * r for r in range(4)}
    port_x = {name: margin + 4.0 + ARRAY_TRACK * (4 + i) for i, name in enumerate(["power", "clear", "count_clk"])}

    # rails along every row to the spines
    for row in rows:
        for rail_y, net in row["rails"] + row["tree_rails"]:
            left = row["tree_x"] if (rail_y, net) in row["tree_rails"] else row["left"] - 0.5
            end = vdda_x if net == "VDDA" else vss_x
            array.rect("Metal3", left, rail_y - 0.5, end + ARRAY_SPINE / 2, rail_y + 0.5)
            array.via(end, rail_y, "Metal3", "Metal4", 2, 2)

    # row outputs: out of the tree's right end, along the tree band to the margin, down under array_mux
    for number, row in enumerate(rows):
        x, y = row["out"]
        jog_x = row["tree_right"] + 0.6
        band_y = row["band_y"]
        array.wire("Metal2", ARRAY_WIRE, (x, y), (jog_x, y), (jog_x, band_y))
        array.via(jog_x, band_y, "Metal2", "Metal3")
        array.wire("Metal3", ARRAY_WIRE, (jog_x, band_y), (out_x[number], band_y))
        array.via(out_x[number], band_y, "Metal2", "Metal3")
        array.wire("Metal2", ARRAY_WIRE, (out_x[number], band_y), (out_x[number], under[f"row_out{number}"]))
        array.via(out_x[number], under[f"row_out{number}"], "Metal2", "Metal3")

    # end blocks in their strip, at the rows' right end: slicer, array_mux, header
    header_x = margin - 1.0 - header.cell.dbbox().width()
    mux_x = header_x - ARRAY_GAP - mux.cell.dbbox().width()
    slicer_x = mux_x - ARRAY_GAP - slicer.cell.dbbox().width()
    for block, x in ((slicer, slicer_x), (mux, mux_x), (header, header_x)):
        array.place(block, x, strip_y)

    def pad(block, x, name):
        px, py = ports(block)[name]
        return x + px, strip_y + py

    # mux inputs from the tracks under it
    for number, name in enumerate(["in_alln", "in_allp", "in_single", "in_single_p"]):
        x, y = pad(mux, mux_x, name)
        track = under[f"row_out{number}"]
        array.wire("Metal2", ARRAY_WIRE, (x, y), (x, track))
        array.via(x, track, "Metal2", "Metal3")
        array.wire("Metal3", ARRAY_WIRE, (x, track), (out_x[number], track))

    # selected, from the mux over to the slicer
    x1, y1 = pad(mux, mux_x, "out")
    x2, y2 = pad(slicer, slicer_x, "in")
    for x, y in ((x1, y1), (x2, y2)):
        array.wire("Metal2", ARRAY_WIRE, (x, y), (x, over["selected"]))
        array.via(x, over["selected"], "Metal2", "Metal3")
    array.wire("Metal3", ARRAY_WIRE, (x2, over["selected"]), (x1, over["selected"]))

    # power: the header's pad down to its track, to the gap left of the mux and over into the mux
    power_x, power_y = pad(header, header_x, "power")
    gap_x = mux_x - ARRAY_GAP / 2
    mux_power_x, mux_power_y = pad(mux, mux_x, "power")
    array.wire("Metal2", ARRAY_WIRE, (power_x, power_y), (power_x, under["power"]))
    array.via(power_x, under["power"], "Metal2", "Metal3")
    array.wire("Metal3", ARRAY_WIRE, (gap_x, under["power"]), (port_x["power"], under["power"]))
    array.via(gap_x, under["power"], "Metal2", "Metal3")
    array.wire("Metal2", ARRAY_WIRE, (gap_x, under["power"]), (gap_x, over["power"]))
    array.via(gap_x, over["power"], "Metal2", "Metal3")
    array.wire("Metal3", ARRAY_WIRE, (gap_x, over["power"]), (mux_power_x, over["power"]))
    array.via(mux_power_x, over["power"], "Metal2", "Metal3")
    array.wire("Metal2", ARRAY_WIRE, (mux_power_x, mux_power_y), (mux_power_x, over["power"]))

    # slicer controls and output along their tracks to the margin
    for name in ("clear", "count_clk"):
        x, y = pad(slicer, slicer_x, name)
        array.wire("Metal2", ARRAY_WIRE, (x, y), (x, under[name]))
        array.via(x, under[name], "Metal2", "Metal3")
        array.wire("Metal3", ARRAY_WIRE, (x, under[name]), (port_x[name], under[name]))

    # supplies of the end blocks: VSS and VDD buses under them, a Metal4 strap from each block's rails
    bus_left = slicer_x - 2.0
    array.rect("Metal3", bus_left, vss_bus - 0.5, vss_x + ARRAY_SPINE / 2, vss_bus + 0.5)
    array.rect("Metal3", bus_left, vdd_bus - 0.5, vdd_x + ARRAY_SPINE / 2, vdd_bus + 0.5)
    for block, x, vdd_strap, vss_strap in ((slicer, slicer_x, 6.0, 8.0), (mux, mux_x, 6.0, 8.0),
                                           (header, header_x, 9.0, ports(header)["VSS"][0])):
        for net, offset, bus_y in (("VDD", vdd_strap, vdd_bus), ("VSS", vss_strap, vss_bus)):
            rail_y = strip_y + ports(block)[net][1]
            array.rect("Metal4", x + offset - ARRAY_STRAP / 2, bus_y - 0.5, x + offset + ARRAY_STRAP / 2, rail_y + 0.5)
            array.via(x + offset, bus_y, "Metal3", "Metal4", 2, 2)
            array.via(x + offset, rail_y, "Metal3", "Metal4", 2, 2)

    # spines: VDDA from the header's strap, VSS and VDD from the outline
    strap_y = strip_y + ports(header)["VDDA"][1]
    array.rect("Metal2", header_x + ports(header)["VDDA"][0], strap_y - 0.35, vdda_x + 0.5, strap_y + 0.35)
    array.via(vdda_x, strap_y, "Metal2", "Metal4", 2, 2)
    rails = [(rail_y, net) for row in rows for rail_y, net in row["rails"] + row["tree_rails"]]
    vdda_rails = [rail_y for rail_y, net in rails if net == "VDDA"]
    vss_rails = [rail_y for rail_y, net in rails if net == "VSS"]
    for x, bottom, top in ((vdda_x, min(vdda_rails) - 0.5, max(vdda_rails) + 0.5), (vss_x, 0, max(vss_rails) + 0.5),
                           (vdd_x, 0, vdd_bus + 0.5)):
        array.rect("Metal4", x - ARRAY_SPINE / 2, bottom, x + ARRAY_SPINE / 2, top)
    array.via(vss_x, vss_bus, "Metal3", "Metal4", 2, 2)
    array.via(vdd_x, vdd_bus, "Metal3", "Metal4", 2, 2)

    # ports, every one on the bottom edge
    for net in bus_nets:
        x = bus_x[net]
        array.rect("Metal2", x - ARRAY_WIRE / 2, 0, x + ARRAY_WIRE / 2, bus_top[net])
        array.pin(net, "Metal2", x, 0)
    for name, x in port_x.items():
        array.rect("Metal2", x - ARRAY_WIRE / 2, 0, x + ARRAY_WIRE / 2, under[name])
        array.via(x, under[name], "Metal2", "Metal3")
        array.pin(name, "Metal2", x, 0)
    array.pin("VDD", "Metal4", vdd_x, 0)
    array.pin("VSS", "Metal4", vss_x, 0)

    # Wells of neighbouring leaves closer than NBL.b's 1.5 um are joined, so that they and the nBuLay
    # derived from them merge. Only the gaps between leaves are filled, never a notch inside one.
    join = round(0.75 / layout.dbu)
    wells, own = pya.Region(), pya.Region()
    for instance in array.cell.each_inst():
        region = pya.Region(instance.cell.begin_shapes_rec(layer("NWell"))).merged()
        wells += region.transformed(instance.cplx_trans)
        own += region.sized(join).sized(-join).transformed(instance.cplx_trans)
    fill = wells.merged().sized(join).sized(-join) - own.merged()
    array.cell.shapes(layer("NWell")).insert(fill)

    return array
