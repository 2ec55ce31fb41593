# What every drawn block shares: layers, kit PCells, the block class, checks, the row placer
import os

import pya

GDS_DIR = os.environ.get("HOMTRAP_GDS", "build/gds")

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "EXTBlock": (111, 0),
}
PIN_PURPOSE = 25

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def layer(name):
    return layout.layer(*LAYER[name])


def shape_boxes(cell, name, trans):
    """Boxes of one drawn layer of a PCell, moved to where the cell is placed, each once."""
    boxes = {}
    shapes = cell.begin_shapes_rec(layer(name))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon():
            box = shape.dbbox().transformed(shapes.dtrans()).transformed(trans)
            boxes[(box.left, box.bottom, box.right, box.top)] = box
        shapes.next()
    return list(boxes.values())


class Device:
    """A placed PCell and its terminals: Metal1 boxes left to right (or bottom to top), gates."""

    def __init__(self, cell, trans):
        self.cell = cell
        self.box = cell.dbbox().transformed(trans)
        self.metal = shape_boxes(cell, "Metal1", trans)
        self.metal.sort(key=lambda box: (box.left, box.bottom))
        self.gates = shape_boxes(cell, "GatPoly", trans)
        self.gates.sort(key=lambda box: (box.left, box.bottom))
        self.trans = trans.to_itrans(layout.dbu)


class Block:
    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell(name)
        self.duts = []

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, width, *points):
        """Manhattan wire through the points, its ends extended by half its width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def device(self, kind, x, y, rotation=0, mirror=False, **params):
        """Place one PCell (nmos, pmos, rppd, ptap1, ntap1) with its origin at x, y."""
        pcell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        if pcell is None:
            raise RuntimeError(f"PCell {kind} {params} was not created")
        trans = pya.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return Device(pcell, trans)

    def via(self, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
        """A via stack centred on x, y, from bottom (Activ, GatPoly or a metal) to top."""
        pcell = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
        return pcell.dbbox().moved(x, y)

    def pin(self, name, metal, x, y):
        """A port label, which must lie on a drawn shape of the same metal in this cell."""
        number, _ = LAYER[metal]
        self.cell.shapes(layout.layer(number, PIN_PURPOSE)).insert(pya.DText(name, x, y))

    def place(self, block, x, y, rotation=0, mirror=False):
        self.cell.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DCplxTrans(1, rotation, mirror, x, y)))
        return block.cell.dbbox().transformed(pya.DCplxTrans(1, rotation, mirror, x, y))


# DUT surroundings. The extracted netlist carries no well-proximity shift, so a DUT near a well edge
# would differ from its neighbours unseen.
DUT_WELL_CLEARANCE = 3.0    # nMOS DUT to the nearest NWell
DUT_WELL_ENCLOSURE = 1.5    # pMOS DUT inside its NWell
DUT_TIE_REACH = 5.0         # DUT to the nearest ptap1


def check_duts(block):
    """Stops the script when a DUT's channel breaks one of the distances above, which is where the well's
    proximity acts."""
    def region(name):
        return pya.Region(block.cell.begin_shapes_rec(layer(name))).merged()

    def grown(box, distance):
        return pya.Region(box).sized(round(distance / layout.dbu))

    nwell = region("NWell")
    ties = (region("Activ") & region("pSD")) - nwell
    for number, dut in enumerate(block.duts, 1):
        channel = pya.Region(dut.cell.begin_shapes_rec(layer("Activ"))) & pya.Region(dut.cell.begin_shapes_rec(layer("GatPoly")))
        box = channel.bbox().transformed(dut.trans)
        if pya.Region(box).interacting(nwell).is_empty():
            near_well = not grown(box, DUT_WELL_CLEARANCE).interacting(nwell).is_empty()
        else:
            near_well = not (grown(box, DUT_WELL_ENCLOSURE) - nwell).is_empty()
        if near_well:
            raise RuntimeError(f"{block.name}: DUT {number} lies near a well edge")
        if grown(box, DUT_TIE_REACH).interacting(ties).is_empty():
            raise RuntimeError(f"{block.name}: DUT {number} has no ptap1 within {DUT_TIE_REACH} um")


def write(block):
    os.makedirs(GDS_DIR, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    options.add_cell(block.cell.cell_index())
    layout.write(os.path.join(GDS_DIR, block.name + ".gds"), options)



# row placer

# pitches and margins, um
COLUMN = 1.2
LANE = 0.6
TRACK = 0.5
EDGE = 0.4
TAP_EVERY = 3


def draw_rows(block, columns, tracks, bridges=(), supply="VDD"):
    """An nMOS row under a pMOS row, each terminal taken to its net's Metal1 track in the channel
    between them. A column is ("lane", bottom port, top port) or (nMOS, pMOS), each device
    (instance, w, left, gate, right) or None. A bridge is a pair of tracks of one net, joined by the
    gate poly of the column whose nMOS and pMOS gates sit on them.

    Where an nMOS and the pMOS above it put different nets at the same place, the nMOS net's track
    must be the lower one, or their stubs overlap. An nMOS terminal on the supply must face a pMOS
    terminal on the supply, and a pMOS terminal on VSS an nMOS terminal on VSS. The upper rail is
    named supply (VDD, or VDDA for the blocks behind the header). Returns the height of each net's track."""
    devices = [column for column in columns if column[0] != "lane"]
    n_height = max(max(n[1], 0.3) for n, p in devices if n)
    p_height = max(max(p[1], 0.3) for n, p in devices if p)
    width = 2 * EDGE + sum(LANE if column[0] == "lane" else COLUMN for column in columns)

    # heights, bottom to top
    # Rows stand 0.45 off the channel so that the shortest Metal2 stub still meets the area rule.
    vss_bus = 0.5
    n_bottom = 1.2
    first_track = n_bottom + n_height + 0.45
    p_top = first_track + max(tracks.values()) * TRACK + p_height + 0.45
    vdd_bus = p_top + 1.0
    top = p_top + 1.8

    def track_y(net):
        return first_track + tracks[net] * TRACK

    reach = {net: [] for net in tracks}

    def landing(x, y, outward):
        # Widen the Metal1 under a Via1 on a device strip, which alone misses the area rule.
        block.rect("Metal1", x - 0.145, y - 0.105 - 0.12 * (outward < 0), x + 0.145, y + 0.105 + 0.12 * (outward > 0))
        block.via(x, y)

    def stub(x, pad_y, net, via_at_track=True):
        landing(x, pad_y, track_y(net) - pad_y)
        block.wire("Metal2", 0.2, (x, pad_y), (x, track_y(net)))
        if via_at_track:
            block.via(x, track_y(net))
        reach[net].append(x)

    def gate_contact(gate, net):
        x = gate.center().x
        block.via(x, track_y(net), "GatPoly", "Metal1")
        reach[net].append(x)

    # supply rails and wells
    block.rect("Metal1", 0.2, vss_bus - 0.3, width - 0.2, vss_bus + 0.3)
    block.rect("Metal1", 0.2, vdd_bus - 0.6, width - 0.2, vdd_bus + 0.6)
    block.rect("Metal3", 0, vss_bus - 0.5, width, vss_bus + 0.5)
    block.rect("Metal3", 0, vdd_bus - 0.5, width, vdd_bus + 0.5)
    block.pin("VSS", "Metal3", width / 2, vss_bus)
    block.pin(supply, "Metal3", width / 2, vdd_bus)
    block.rect("NWell", 0, p_top - p_height - 0.4, width, top)
    block.rect("pSD", 0.1, p_top - p_height - 0.3, width - 0.1, p_top + 0.3)

    # columns, left to right
    x = EDGE
    column_number = 0
    for column in columns:
        if column[0] == "lane":
            _, bottom_port, top_port = column
            lane = x + 0.25
            for port, edge_y in ((bottom_port, 0.25), (top_port, top - 0.25)):
                if port:
                    block.rect("Metal2", lane - 0.25, edge_y - 0.25, lane + 0.25, edge_y + 0.25)
                    block.wire("Metal2", 0.2, (lane, edge_y), (lane, track_y(port)))
                    block.via(lane, track_y(port))
                    block.pin(port, "Metal2", lane, edge_y)
                    reach[port].append(lane)
            x += LANE
            continue

        n, p = column
        if column_number % TAP_EVERY == 0:
            block.device("ptap1", x + 0.1, vss_bus - 0.25, w="1u", l="0.5u")
            block.device("ntap1", x + 0.1, vdd_bus - 0.5, w="1u", l="1u")
        for bus in (vss_bus, vdd_bus):
            block.via(x + 0.4, bus, "Metal1", "Metal3")
            block.rect("Metal2", x + 0.15, bus - 0.15, x + 0.65, bus + 0.15)

        if p:
            _, w, *p_nets = p
            pmos = block.device("pmos", x, p_top - max(w, 0.3), w=f"{w}u", l="0.13u", ng=1)
            for side, (strip, net) in enumerate(zip(pmos.metal, p_nets[0::2])):
                if net == supply:
                    block.rect("Metal1", strip.left, strip.bottom, strip.right, vdd_bus)
                elif net != "VSS":
                    below = n[2 + 2 * side] if n else None
                    stub(strip.center().x, strip.bottom + 0.105, net, via_at_track=below != net)
            gate = pmos.gates[0]
            block.rect("GatPoly", gate.left, track_y(p_nets[1]), gate.right, gate.bottom)
            if not n or n[3] != p_nets[1]:
                gate_contact(gate, p_nets[1])

        if n:
            _, w, *n_nets = n
            nmos = block.device("nmos", x, n_bottom, w=f"{w}u", l="0.13u", ng=1)
            for side, (strip, net) in enumerate(zip(nmos.metal, n_nets[0::2])):
                above = p[2 + 2 * side] if p else None
                if net == "VSS":
                    block.rect("Metal1", strip.left, vss_bus, strip.right, strip.top)
                if net in ("VSS", supply) and above == net:
                    # rail shared with the pMOS strip above, joined in Metal2
                    p_strip = pmos.metal[side]
                    x_join = strip.center().x
                    landing(x_join, strip.top - 0.105, 1)
                    landing(x_join, p_strip.bottom + 0.105, -1)
                    block.wire("Metal2", 0.2, (x_join, strip.top - 0.105), (x_join, p_strip.bottom + 0.105))
                elif net != "VSS":
                    stub(strip.center().x, strip.top - 0.105, net)
            gate = nmos.gates[0]
            block.rect("GatPoly", gate.left, gate.top, gate.right, track_y(n_nets[1]))
            gate_contact(gate, n_nets[1])
            if p and (n_nets[1], p_nets[1]) in bridges:
                block.rect("GatPoly", gate.left, track_y(n_nets[1]), gate.right, track_y(p_nets[1]))

        x += COLUMN
        column_number += 1

    # channel tracks
    for net, xs in reach.items():
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < 0.6:
            left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
        block.rect("Metal1", left, track_y(net) - 0.08, right, track_y(net) + 0.08)

    return {net: track_y(net) for net in tracks}


def ports(block):
    """Port labels of a drawn block: name -> (x, y) in the block's own coordinates."""
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        index = layout.find_layer(LAYER[metal][0], PIN_PURPOSE)
        if index is None:
            continue
        for shape in block.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (shape.dtext.x, shape.dtext.y)
    return found
