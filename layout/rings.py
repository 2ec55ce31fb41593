# ring_alln, ring_allp, ring_single and ring_single_p
import functools

import pya

from shared import COLUMN, EDGE, LANE, Block, draw_rows, layer, layout, ports


# ring_alln and ring_allp

RING_STRIP_PITCH = 0.9
RING_STAGE_PITCH = 2.3
RING_LINK_PITCH = 0.6       # link tracks, with VSS past the outer ones
RING_NODE_PITCH = 0.6       # a node track, then a shield
RING_WIRE = 0.2

# The row is folded, so that every node, node 5 with the trap pair included, spans at most two places.
RING_ORDER = (1, 5, 2, 4, 3)

# Each node's strip among 0 to 4 (its load). Neighbouring strips carry nodes two stages apart, which swing
# nearly together, and node 3 takes the end nearest the tap inverter.
RING_NODE_STRIP = {5: 0, 2: 1, 4: 2, 1: 3, 3: 4}

# Link rows of load i: its first top link, its bottom link, its second top link. Each load's rows add up
# to the same, so that its stubs do.
RING_LINK_ROWS = {0: (0, 3, 3), 1: (1, 1, 4), 2: (2, 4, 0), 3: (3, 2, 1), 4: (4, 0, 2)}

# node tracks from the bottom
RING_NODE_ROWS = (3, 1, 2, 4, 5)

# heights above the stage row's origin, um
RING_NODE_BASE = 4.5        # Metal3 stubs clear of ring_allp's VSS rail
RING_ENABLE_LEVEL = 10.5
RING_RAIL_LEVEL = 10.9
RING_LINK_BASE = 10.5
RING_ARRAY_Y = RING_LINK_BASE + 6 * RING_LINK_PITCH + 0.75 + 0.28
RING_ARRAY_X = 2.85
RING_VSS_X = 1.0            # VSS drop left of the node tracks
RING_TRACK_START = 1.6
RING_TRACK_END = 19.2       # clear of the rail drop at the right
RING_PAD_Y = 1.0            # the jog above the pads
RING_TAP_SHIFT = 2.3        # past 3 um from the last DUT to the CMOS well

# Node 3 also drives the tap inverter's gate. The other nodes get this much more wire (um), so that stage
# 3's delay is not the one apart. Node 3's slower edge also shortens stage 4 as measured at VDD/2, most at
# ff_hot, so ring_alln's node 4 gets a little more.
RING_TAP_WIRE = {"ring_alln": {1: 4.7, 2: 4.7, 4: 5.7, 5: 4.7}, "ring_allp": {1: 5.7, 2: 5.7, 4: 5.7, 5: 5.7}}

# stop_sync above the load array, um
RING_SUPPLY_X = 1.15        # its VDD drop, left of the array
RING_CLOCK_GAP = 0.7        # ring_alln's clock inverter to the flop row, past NW.b
RING_SYNC_X = 5.45          # the flop row's left edge
RING_CLOCK_X = 27.2         # the clock drop, over the right dummy strip and its VSS wire
RING_HOP_Y = 4.5            # above stage_y: the VDD drop turns to Metal2, clear of ring_allp's VSS rail
RING_RUN_Y = 4.6            # the clock's Metal3 run to the tap driver
RING_DROP_Y = 5.2           # en and en_sync turn to Metal2, above that run


def ring_strip_centre(x0, strip):
    return x0 + RING_STRIP_PITCH * (strip + 1) + 0.25


def ring_node_y(stage_y, node):
    return stage_y + RING_NODE_BASE + 2 * RING_NODE_PITCH * RING_NODE_ROWS.index(node)


def ring_track(block, y, x1, x2, vias=()):
    block.wire("Metal2", RING_WIRE, (x1, y), (x2, y))
    for x in vias:
        block.via(x, y, "Metal1", "Metal2")

    # Vias closer than the Metal1 space are joined, so no notch is left between their pads.
    vias = sorted(vias)
    for left, right in zip(vias, vias[1:]):
        if right - left < 0.6:
            block.rect("Metal1", left, y - 0.105, right, y + 0.105)


def ring_via_turned(block, x, y, bottom, top):
    """A one-cut via stack turned a quarter, its pads long in y, for a vertical wire between neighbours."""
    pcell = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
    block.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(1, False, x, y)))


def ring_resistor_array(block, x0, y0):
    """Strips -1 and 20 are the dummies; x0, y0 is the left dummy's origin. Every link is a Metal2 track
    of the same length between VSS shields, reached by Metal1 stubs of the same length."""
    for strip in range(-1, 21):
        block.device("rppd", x0 + RING_STRIP_PITCH * (strip + 1), y0, w="0.5u", l="72u", b="0", ps="0.18u")

    # The strips abut at their salicide block, so the implant and EXTBlock gaps between their heads are filled.
    right = x0 + RING_STRIP_PITCH * 21 + 0.7
    block.rect("pSD", x0 - 0.2, y0 - 0.61, right, y0 + 72.61)
    block.rect("EXTBlock", x0 - 0.2, y0 - 0.61, right, y0 + 72.61)

    top, bottom = y0 + 72.28, y0 - 0.28
    left_dummy, right_dummy = ring_strip_centre(x0, -1), ring_strip_centre(x0, 20)

    def row(head, sign, number):
        return head + sign * (0.75 + RING_LINK_PITCH * (number + 1))

    # top links, load i from strip i to 9 - i and from 10 + i to 19 - i, each on a row of its own
    for first, which in ((0, 0), (10, 2)):
        for i in range(5):
            y = row(top, 1, RING_LINK_ROWS[i][which])
            ends = (ring_strip_centre(x0, first + i), ring_strip_centre(x0, first + 9 - i))
            for x in ends:
                block.wire("Metal1", RING_WIRE, (x, top), (x, y))
            ring_track(block, y, ring_strip_centre(x0, first), ring_strip_centre(x0, first + 9), ends)

    # bottom links, load i from strip 9 - i to 10 + i, between strips 4 and 15 only
    for i in range(5):
        y = row(bottom, -1, RING_LINK_ROWS[i][1])
        ends = (ring_strip_centre(x0, 9 - i), ring_strip_centre(x0, 10 + i))
        for x in ends:
            block.wire("Metal1", RING_WIRE, (x, bottom), (x, y))
        ring_track(block, y, ring_strip_centre(x0, 5), ring_strip_centre(x0, 14), ends)

    # VSS past the outer rows, so that every link has the same neighbours
    for y in (row(top, 1, -1), row(top, 1, 5)):
        block.wire("Metal2", RING_WIRE, (left_dummy, y), (right_dummy, y))
    for y in (row(bottom, -1, -1), row(bottom, -1, 5)):
        block.wire("Metal2", RING_WIRE, (ring_strip_centre(x0, 5) - RING_STRIP_PITCH / 2, y),
                   (ring_strip_centre(x0, 14) + 0.1, y))
    for x in (left_dummy, right_dummy):
        block.via(x, bottom, "Metal1", "Metal2")
        block.via(x, top, "Metal1", "Metal2")
        block.wire("Metal2", 0.3, (x, row(top, 1, 5)), (x, bottom))


def ring_supply_ends(block, x0, y0, stage_y, rail_net_x, rail_net_y, enable_x, enable_y):
    """Supply ends (strips 15 to 19, load i's at 19 - i): nodes 1 and 3 hang from the enable net, on
    Metal1, the others from the rail net, on Metal2 above it."""
    bottom = y0 - 0.28
    rail_y, enable_level = stage_y + RING_RAIL_LEVEL, stage_y + RING_ENABLE_LEVEL
    enabled = [19 - RING_NODE_STRIP[node] for node in (1, 3)]
    railed = [19 - RING_NODE_STRIP[node] for node in (2, 4, 5)]

    for strip in railed:
        x = ring_strip_centre(x0, strip)
        block.wire("Metal1", RING_WIRE, (x, bottom), (x, rail_y))
        block.via(x, rail_y, "Metal1", "Metal2")
    xs = [ring_strip_centre(x0, strip) for strip in railed] + [rail_net_x]
    block.wire("Metal2", 0.3, (min(xs), rail_y), (max(xs), rail_y))
    block.wire("Metal2", RING_WIRE, (rail_net_x, rail_y), (rail_net_x, rail_net_y))

    for strip in enabled:
        x = ring_strip_centre(x0, strip)
        block.wire("Metal1", RING_WIRE, (x, bottom), (x, enable_level))
    xs = [ring_strip_centre(x0, strip) for strip in enabled] + [enable_x]
    block.wire("Metal1", RING_WIRE, (min(xs), enable_level), (max(xs), enable_level))
    block.wire("Metal1", RING_WIRE, (enable_x, enable_level), (enable_x, enable_y))


def ring_tie(block, x, y, bottom="Metal1"):
    """A via stack up to a Metal3 rail, with its Metal1 and Metal2 grown to their minimum areas."""
    block.via(x, y, bottom, "Metal3")
    if bottom == "Metal1":
        block.rect("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    block.rect("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def ring_stage_row(block, kind, x0, y0, enable_end):
    """Seven places, each a series enable with its DUT beside it: DUTs in RING_ORDER, and at each end a
    dummy whose terminals all meet the enable's source. Returns each DUT's drain and gate points."""
    drains, gates = {}, {}
    for place in range(-1, 6):
        x = x0 + RING_STAGE_PITCH * place
        block.device(kind, x, y0, w="2u", l="0.13u", ng="1")
        dut_device = block.device(kind, x + 1.1, y0 + 1.7, w="0.15u", l="0.13u", ng="1")

        # enable gate contact, enable drain to DUT source, DUT gate contact above its source
        block.via(x + 0.405, y0 - 0.3, "GatPoly", "Metal1")
        block.rect("Metal1", x + 0.275, y0 - 0.55, x + 0.535, y0 - 0.22)
        block.rect("Metal1", x + 0.58, y0 + 1.72, x + 1.33, y0 + 1.98)
        block.rect("GatPoly", x + 1.15, y0 + 2.105, x + 1.6, y0 + 2.45)
        block.via(x + 1.3, y0 + 2.3, "GatPoly", "Metal1")

        # enable source to the rail
        ring_tie(block, x + 0.15, y0 + 0.9)

        if place in (-1, 5):
            block.rect("Metal1", x + 0.07, y0 - 0.55, x + 0.74, y0 + 0.05)
            block.rect("Metal1", x + 1.15, y0 + 1.72, x + 1.9, y0 + 2.41)
            continue
        block.rect("Metal1", x + 0.305, y0 - 0.9, x + 0.505, y0 - 0.22)
        block.duts.append(dut_device)
        dut = RING_ORDER[place]
        drains[dut] = (x + 1.82, y0 + 1.85)
        gates[dut] = (x + 1.3, y0 + 2.3)

    # enable line under the row
    block.wire("Metal1", RING_WIRE, (x0 + 0.405, y0 - 0.9), (enable_end, y0 - 0.9))
    block.rect("Metal1", enable_end - 0.08, y0 - 0.9, enable_end + 0.08, y0 + 0.1)
    return drains, gates


def ring_substrate_row(block, x0, y0, vss_x, vss_y):
    """A ptap1 under the whole row, within 5 um of every DUT, tied at its left end."""
    block.device("ptap1", x0 - RING_STAGE_PITCH, y0 - 1.7, w=f"{RING_STAGE_PITCH * 7 - 0.4:.2f}u", l="0.5u")
    block.wire("Metal1", RING_WIRE, (vss_x, y0 - 1.45), (x0 + RING_STAGE_PITCH * 6 - 0.4, y0 - 1.45))
    block.via(vss_x, y0 - 1.45, "Metal1", "Metal2")
    ring_tie(block, vss_x, vss_y, "Metal2")


def ring_pad(block, name, x, y):
    """A Metal2 port pad on the bottom edge, with its wire up to y."""
    block.rect("Metal2", x - 0.3, 0, x + 0.3, 0.6)
    block.wire("Metal2", RING_WIRE, (x, 0.3), (x, y))
    block.pin(name, "Metal2", x, 0.3)


def ring_nodes(block, array_x, array_y, stage_x, stage_y, drains, gates, tap_drop, vss_x):
    """Node k runs from its strip's head and DUT k's drain to DUT k+1's gate on a Metal2 track of its own,
    with a VSS shield above and below. The strips come down on Metal3 between VSS wires, the DUTs go up on
    Metal1 with a VSS wire between each DUT's gate and drain. Node 5 reaches DUT 1 through the trap pair's
    pins, and node 3 the tap inverter, both on lone wires under the tracks. Each track is drawn long enough
    that every node has the same wire, a lone wire counting 0.65 of a shielded one, less RING_TAP_WIRE on
    node 3."""
    bottom = array_y - 0.28
    drive_x, drive_y = drains[5]
    gate_x, gate_y = gates[1]
    pad_gate_x = drive_x - 0.85
    rise = 2.6 - 1.85       # drain jog height above the drain contact
    jog = 0.68              # drain drop right of the drain contact

    # pins side by side at the bottom edge
    block.via(drive_x, drive_y, "Metal1", "Metal2")
    ring_pad(block, "trap_drive", drive_x, drive_y)
    block.via(gate_x, gate_y, "Metal1", "Metal2")
    block.rect("Metal1", gate_x - 0.145, gate_y - 0.08, gate_x + 0.145, gate_y + 0.3)
    block.wire("Metal2", RING_WIRE, (gate_x, gate_y), (gate_x, RING_PAD_Y), (pad_gate_x, RING_PAD_Y))
    ring_pad(block, "trap_gate", pad_gate_x, RING_PAD_Y)
    pins = (drive_y - 0.3) + (gate_y - RING_PAD_Y) + abs(pad_gate_x - gate_x) + (RING_PAD_Y - 0.3)

    # node 3 from DUT 3's drain to the tap inverter, under the tracks
    tap_x, tap_y, tap_end = tap_drop
    source_x, source_y = drains[3]
    block.via(source_x, source_y, "Metal1", "Metal2")
    block.wire("Metal2", RING_WIRE, (source_x, source_y), (tap_x, source_y))
    block.via(tap_x, source_y, "Metal1", "Metal2")
    block.rect("Metal1", tap_x - 0.145, min(source_y, tap_y) - 0.08, tap_x + 0.145, max(source_y, tap_y) + 0.08)
    block.rect("Metal1", tap_x - 0.145, tap_y - 0.08, tap_end, tap_y + 0.08)
    tap_wire = (tap_x - source_x) + abs(source_y - tap_y) + (tap_end - tap_x)

    # wire each node has besides its track, and the span its track must cover
    fixed, span, drops, strips = {}, {}, {}, {}
    for node in range(1, 6):
        y = ring_node_y(stage_y, node)
        strip = RING_NODE_STRIP[node]
        strips[node] = ring_strip_centre(array_x, 0) + RING_STRIP_PITCH * (2 * strip - 1.5)
        drain_x, drain_y = drains[node]
        drops[node] = [(drain_x + jog, drain_y + rise)]
        length = (bottom - y) + abs(RING_STRIP_PITCH * (strip - 1.5)) + (y - drain_y) + jog
        if node < 5:
            drops[node].append(gates[node + 1])
            length += y - gates[node + 1][1]
        else:
            length += 0.75 * pins
        points = [strips[node]] + [x for x, _ in drops[node]]
        if node == 3:
            length += 0.65 * tap_wire
        fixed[node] = length
        span[node] = (min(points), max(points))
    for node, extra in RING_TAP_WIRE[block.name].items():
        fixed[node] -= extra
    total = max(fixed[node] + span[node][1] - span[node][0] for node in fixed)

    # tracks, stubs from the strips, drops from the DUTs
    ends = []
    for node in range(1, 6):
        y = ring_node_y(stage_y, node)
        left, right = span[node]
        end = round(min(max(right, left + total - fixed[node]), stage_x + RING_TRACK_END), 2)
        left = round(min(left, max(end - (total - fixed[node]), stage_x + RING_TRACK_START)), 2)
        ends.append(end)
        ring_track(block, y, left, end, [x for x, _ in drops[node]])

        # The stubs spread from the strips' pitch to twice it, midway between strips so that none runs
        # over a link's stub. The rightmost turns highest, clear of the next one's turn.
        strip = RING_NODE_STRIP[node]
        head_x = ring_strip_centre(array_x, strip)
        turn = bottom - (0.9 if strip == 4 else 1.4)
        ring_via_turned(block, head_x, bottom, "Metal1", "Metal3")
        block.rect("Metal2", head_x - 0.1, bottom - 0.36, head_x + 0.1, bottom + 0.36)
        block.wire("Metal3", RING_WIRE, (head_x, bottom), (head_x, turn), (strips[node], turn), (strips[node], y))
        ring_via_turned(block, strips[node], y, "Metal2", "Metal3")

        drain_x, drain_y = drains[node]
        block.wire("Metal1", RING_WIRE, (drain_x, drain_y), (drain_x, drain_y + rise),
                   (drain_x + jog, drain_y + rise), (drain_x + jog, y))
        if node < 5:
            block.wire("Metal1", RING_WIRE, gates[node + 1], (gates[node + 1][0], y))

    # shields between the tracks and above them, from the VSS drop at the left
    shield_end = min(max(ends) + 0.3, stage_x + RING_TRACK_END + 0.1)
    rows = [ring_node_y(stage_y, node) for node in RING_NODE_ROWS]
    shields = [y + RING_NODE_PITCH for y in rows]
    left_x = stage_x + RING_VSS_X
    for y in shields:
        block.wire("Metal2", RING_WIRE, (left_x, y), (shield_end, y))
    block.wire("Metal2", 0.3, (ring_strip_centre(array_x, -1), bottom), (left_x, bottom), (left_x, shields[0]),
               (vss_x, shields[0]), (vss_x, stage_y - 1.45))

    # VSS between the strips' stubs below their turns, one also tying the link rows' outer VSS
    link_vss = [bottom - 0.75 - RING_LINK_PITCH * number for number in (0, 6)]
    for strip in range(6):
        x = ring_strip_centre(array_x, 0) + RING_STRIP_PITCH * (2 * strip - 2.5)
        block.wire("Metal3", RING_WIRE, (x, bottom - 2.0), (x, rows[0]))
        ring_via_turned(block, x, shields[-1], "Metal2", "Metal3")
        if strip == 4:
            ring_via_turned(block, x, link_vss[1], "Metal2", "Metal3")
    x = ring_strip_centre(array_x, 5) - RING_STRIP_PITCH / 2
    block.wire("Metal1", RING_WIRE, (x, link_vss[0]), (x, link_vss[1]))
    for y in link_vss:
        block.via(x, y, "Metal1", "Metal2")

    # VSS between each DUT's gate and drain drops
    for node in range(1, 6):
        x = drains[node][0] + 0.08
        block.wire("Metal1", RING_WIRE, (x, stage_y + 3.05), (x, shields[-1]))
        block.via(x, shields[0], "Metal1", "Metal2")


def ring_inverter(block, x, low, high, gate_y, low_rail_y, high_rail_y, fingers=1):
    """low and high are (kind, y, width, length) of the devices below and above the gate row.
    Returns the x of the output wire."""
    devices = []
    for kind, y, width, length in (low, high):
        # A 0.4 um gate is moved left so that its centre lines up with a 0.13 um one.
        shift = -0.165 if length == "0.4u" else 0
        devices.append(block.device(kind, x + shift, y, w=width, l=length, ng=fingers))
    lower, upper = devices

    # gates joined, input contact left of the output
    for low_gate, high_gate in zip(lower.gates, upper.gates):
        centre = low_gate.center().x
        block.rect("GatPoly", centre - 0.065, low_gate.top, centre + 0.065, high_gate.bottom)
    if fingers == 2:
        block.rect("GatPoly", x + 0.34, gate_y - 0.1, x + 0.98, gate_y + 0.1)
    block.rect("GatPoly", x + 0.09, gate_y, x + 0.47, upper.gates[0].bottom)
    block.via(x + 0.24, gate_y, "GatPoly", "Metal1")
    block.rect("Metal1", x - 0.05, gate_y - 0.105, x + 0.4, gate_y + 0.105)

    # output
    low_drain, high_drain = lower.metal[1], upper.metal[1]
    block.rect("Metal1", low_drain.left, low_drain.top, low_drain.right, high_drain.top)
    block.rect("Metal1", min(low_drain.left, high_drain.left), high_drain.bottom,
               max(low_drain.right, high_drain.right), high_drain.top)

    # sources to the rails
    for source in lower.metal[::2]:
        if source.top < low_rail_y:
            block.rect("Metal1", source.left, source.bottom, source.right, low_rail_y)
        ring_tie(block, source.center().x, low_rail_y)
    for source in upper.metal[::2]:
        if source.bottom > high_rail_y:
            block.rect("Metal1", source.left, high_rail_y, source.right, source.top)
        ring_tie(block, source.center().x, high_rail_y)
    return x + 0.66


def ring_rails(block, vss_y, vdd_y):
    box = block.cell.dbbox()
    for name, y in (("VSS", vss_y), ("VDD", vdd_y)):
        block.rect("Metal3", box.left, y - 0.5, box.right, y + 0.5)
        block.pin(name, "Metal3", box.left + 0.5, y)


def draw_ring_clock():
    """ring_alln's clock for stop_sync, the inverse of the tap, as a row of its own."""
    block = Block("ring_alln_clock")
    columns = [
        ("lane", None, "tap"),
        (("xsn", 0.15, "VSS", "tap", "tap_b"), ("xsp", 0.3, "VDD", "tap", "tap_b")),
        ("lane", None, "tap_b"),
    ]
    draw_rows(block, columns, {"tap": 0, "tap_b": 1})
    return block


def ring_stop_sync(block, sync, clock, array_y, drops, hop_y, vdd_rail_y):
    """The stop_sync row above the load array, with its VSS rail on the array's top VSS shield, and
    ring_alln's clock inverter at its left with the two VDD rails in line. drops gives the Metal3 path
    of en, en_sync and tap down from the top. Each ends on a turned via, where the ring takes it on
    in Metal2."""
    row = ports(sync)
    shield_y = array_y + 72.28 + 0.75 + RING_LINK_PITCH * 6
    y0 = shield_y - row["VSS"][1]
    block.place(sync, RING_SYNC_X, y0)
    vdd = y0 + row["VDD"][1]
    starts = {net: RING_SYNC_X + row[net][0] for net in ("en", "en_sync")}

    # The nets leave the row on Metal3 between its rails, each higher than those that come down left
    # of it, so that none crosses another. The clock comes down furthest right.
    lower, upper = sorted(("en", "en_sync"), key=lambda net: drops[net][0][0])
    exits = {lower: vdd - 3.3, upper: vdd - 2.55, "tap": vdd - 1.25}

    if clock:
        inverter = ports(clock)
        clock_x = RING_SYNC_X - RING_CLOCK_GAP - clock.cell.dbbox().width()
        clock_y = vdd - inverter["VDD"][1]
        block.place(clock, clock_x, clock_y)
        starts["tap"] = clock_x + inverter["tap"][0]

        # its VSS rail down its left end to the row's
        block.rect("Metal3", clock_x, y0, clock_x + 1.0, clock_y + inverter["VSS"][1] + 0.5)
        block.rect("Metal3", clock_x, y0, RING_SYNC_X + 0.5, y0 + 1.0)

        # tap_b into the row's ring lane
        tap_b_y = vdd - 1.75
        ends = (clock_x + inverter["tap_b"][0], RING_SYNC_X + row["ring"][0])
        block.wire("Metal3", RING_WIRE, (ends[0], tap_b_y), (ends[1], tap_b_y))
        for x in ends:
            ring_via_turned(block, x, tap_b_y, "Metal2", "Metal3")
    else:
        starts["tap"] = RING_SYNC_X + row["ring"][0]

    for net, x in starts.items():
        path = [(x, exits[net]), (drops[net][0][0], exits[net])] + drops[net]
        block.wire("Metal3", RING_WIRE, *path)
        ring_via_turned(block, x, exits[net], "Metal2", "Metal3")
        ring_via_turned(block, *path[-1], "Metal2", "Metal3")

    # A VSS wire runs between each two drops, from the top VSS shield to above their turns. en falls
    # while en_sync must hold until the next clock edge, and the clock never rests while the ring runs.
    xs = sorted(path[0][0] for path in drops.values())
    end = max(y for path in drops.values() for _, y in path) + 0.6
    for x in [(a + b) / 2 for a, b in zip(xs, xs[1:])]:
        block.wire("Metal3", RING_WIRE, (x, shield_y), (x, end))
        block.via(x, shield_y, "Metal2", "Metal3")

    # VDD down the left of the array. It reaches the ring's rail in Metal2, so that the rail's Metal3,
    # which homtrap_core finds under the VDD label, keeps its own outline.
    block.rect("Metal3", RING_SUPPLY_X - 0.15, vdd - 0.5, RING_SYNC_X + 0.5, vdd + 0.5)
    block.wire("Metal3", 0.3, (RING_SUPPLY_X, vdd), (RING_SUPPLY_X, hop_y))
    ring_via_turned(block, RING_SUPPLY_X, hop_y, "Metal2", "Metal3")
    block.wire("Metal2", RING_WIRE, (RING_SUPPLY_X, hop_y), (RING_SUPPLY_X, vdd_rail_y))
    block.via(RING_SUPPLY_X, vdd_rail_y, "Metal2", "Metal3")


def draw_ring_alln(sync):
    block = Block("ring_alln")
    stage_x, stage_y = 5.2, 2.4
    array_x, array_y = stage_x + RING_ARRAY_X, stage_y + RING_ARRAY_Y
    shift = RING_TAP_SHIFT
    tap_x, driver_x, inverter_x, buffer_x = (stage_x + shift + offset for offset in (12.5, 14.1, 15.9, 17.3))
    vss_y, vdd_y = stage_y + 0.9, stage_y + 2.3
    low_tie_y, high_tie_y = stage_y + 0.9, stage_y + 2.25
    gate_y = stage_y + 1.51
    pmos_y = stage_y + 1.82
    vss_x = stage_x - 4.6

    ring_resistor_array(block, array_x, array_y)
    ring_supply_ends(block, array_x, array_y, stage_y, buffer_x + 0.15, high_tie_y, buffer_x + 0.66, pmos_y + 1.0)

    # tap inverter, tap driver, enable buffer
    tapb = ring_inverter(block, tap_x, ("nmos", stage_y, "0.3u", "0.13u"), ("pmos", pmos_y, "0.15u", "0.4u"),
                         gate_y, low_tie_y, high_tie_y)
    tap = ring_inverter(block, driver_x, ("nmos", stage_y, "0.6u", "0.13u"), ("pmos", pmos_y, "1.2u", "0.13u"),
                        gate_y, low_tie_y, high_tie_y)
    enb = ring_inverter(block, inverter_x, ("nmos", stage_y, "0.3u", "0.13u"), ("pmos", pmos_y, "0.6u", "0.13u"),
                        gate_y, low_tie_y, high_tie_y)
    # Two fingers keep the well under 3 um tall. The DRC deck derives nBuLay from a taller well,
    # and its union with the ntap1's own nBuLay then fails NBL.a.
    en_buf = ring_inverter(block, buffer_x, ("nmos", stage_y, "1.2u", "0.13u"), ("pmos", pmos_y, "2.4u", "0.13u"),
                           gate_y, low_tie_y, high_tie_y, fingers=2)
    block.rect("Metal1", tapb, gate_y - 0.08, driver_x + 0.37, gate_y + 0.08)
    block.rect("Metal1", enb, gate_y - 0.08, buffer_x + 0.37, gate_y + 0.08)

    # one well for the CMOS pMOS, tied at its right end
    block.device("ntap1", stage_x + shift + 19.1, pmos_y, w="1u", l="1u")
    ring_tie(block, stage_x + shift + 19.6, vdd_y)
    block.rect("NWell", tap_x - 0.165 - 0.31, pmos_y - 0.31, stage_x + shift + 20.34, pmos_y + 1.51)
    block.rect("pSD", tap_x - 0.165 - 0.18, pmos_y - 0.3, buffer_x + 1.5, pmos_y + 1.5)

    # substrate ties, under the DUT row and beside the CMOS
    ring_substrate_row(block, stage_x, stage_y, vss_x, vss_y)
    block.device("ptap1", stage_x + shift + 19.0, stage_y + 0.2, w="0.5u", l="1u")
    ring_tie(block, stage_x + shift + 19.25, vss_y)

    # DUT row and nodes
    drains, gates = ring_stage_row(block, "nmos", stage_x, stage_y, en_buf)
    ring_nodes(block, array_x, array_y, stage_x, stage_y, drains, gates, (tap_x - 0.6, gate_y, tap_x + 0.37), vss_x)

    # ports, with tap and en also up to stop_sync, and en_sync down from it into the enable buffer
    run_y, drop_y = stage_y + RING_RUN_Y, stage_y + RING_DROP_Y
    block.via(tap, stage_y + 1.1, "Metal1", "Metal2")
    ring_pad(block, "tap", tap, run_y)
    ring_pad(block, "en", inverter_x + 1.05, drop_y)
    block.via(inverter_x + 0.24, gate_y, "Metal1", "Metal2")
    en_sync_x = inverter_x + 0.62
    block.wire("Metal2", RING_WIRE, (inverter_x + 0.24, gate_y), (en_sync_x, gate_y), (en_sync_x, drop_y))
    # en comes down midway between en_sync and the clock, then turns back left to its pad
    drops = {"en": [(RING_CLOCK_X - 1.6, drop_y), (inverter_x + 1.05, drop_y)],
             "en_sync": [(en_sync_x, drop_y)], "tap": [(RING_CLOCK_X, run_y), (tap, run_y)]}
    ring_stop_sync(block, sync, draw_ring_clock(), array_y, drops, stage_y + RING_HOP_Y, vdd_y)
    ring_rails(block, vss_y, vdd_y)
    return block


def draw_ring_allp(sync):
    block = Block("ring_allp")
    stage_x, stage_y = 5.2, 2.4
    array_x, array_y = stage_x + RING_ARRAY_X, stage_y + RING_ARRAY_Y
    shift = RING_TAP_SHIFT
    tap_x, driver_x, buffer_x = (stage_x + shift + offset for offset in (12.5, 14.1, 17.3))
    vdd_y, vss_y = stage_y + 0.9, stage_y + 3.6
    low_tie_y, high_tie_y = stage_y + 0.9, stage_y + 3.45
    gate_y = stage_y + 2.71
    nmos_y = stage_y + 3.02
    vss_x = stage_x - 4.6

    ring_resistor_array(block, array_x, array_y)
    ring_supply_ends(block, array_x, array_y, stage_y, buffer_x + 0.15, high_tie_y, buffer_x + 0.66, nmos_y + 0.4)

    # tap inverter, tap driver, enable buffer
    tapb = ring_inverter(block, tap_x, ("pmos", stage_y, "0.6u", "0.13u"), ("nmos", nmos_y, "0.15u", "0.4u"),
                         gate_y, low_tie_y, high_tie_y)
    tap = ring_inverter(block, driver_x, ("pmos", stage_y, "1.2u", "0.13u"), ("nmos", nmos_y, "0.6u", "0.13u"),
                        gate_y, low_tie_y, high_tie_y)
    # two fingers, as in ring_alln, to keep the CMOS well under 3 um
    en_b = ring_inverter(block, buffer_x, ("pmos", stage_y, "2.4u", "0.13u"), ("nmos", nmos_y, "1.2u", "0.13u"),
                         gate_y, low_tie_y, high_tie_y, fingers=2)
    block.rect("Metal1", tapb, gate_y - 0.08, driver_x + 0.37, gate_y + 0.08)

    # One well for every pMOS, tied at both ends. Over the DUT row it stands 1.5 um past every DUT.
    for x in (stage_x - 4.0, stage_x + shift + 19.1):
        block.device("ntap1", x, stage_y + 0.4, w="1u", l="1u")
        ring_tie(block, x + 0.5, vdd_y)
    block.rect("NWell", stage_x - 4.3, stage_y - 0.31, stage_x + 14.0, stage_y + 3.55)
    block.rect("NWell", stage_x + 14.0, stage_y - 0.31, stage_x + shift + 20.34, stage_y + 2.31)
    block.rect("pSD", stage_x - RING_STAGE_PITCH - 0.18, stage_y - 0.5, stage_x + 13.65, stage_y + 2.5)
    block.rect("pSD", tap_x - 0.18, stage_y - 0.3, buffer_x + 1.5, stage_y + 1.5)

    # substrate ties, under the DUT row and beside the CMOS nMOS
    ring_substrate_row(block, stage_x, stage_y, vss_x, vss_y)
    block.device("ptap1", stage_x + shift + 19.0, stage_y + 3.1, w="0.5u", l="1u")
    ring_tie(block, stage_x + shift + 19.25, vss_y)

    # DUT row and nodes
    drains, gates = ring_stage_row(block, "pmos", stage_x, stage_y, en_b)
    ring_nodes(block, array_x, array_y, stage_x, stage_y, drains, gates, (tap_x - 0.6, gate_y, tap_x + 0.37), vss_x)

    # ports, with tap and en also up to stop_sync, and en_sync down from it into the enable buffer
    run_y, drop_y = stage_y + RING_RUN_Y, stage_y + RING_DROP_Y
    block.via(tap, stage_y + 1.8, "Metal1", "Metal2")
    ring_pad(block, "tap", tap, run_y)
    ring_pad(block, "en", buffer_x - 0.6, drop_y)
    block.via(buffer_x + 0.24, gate_y, "Metal1", "Metal2")
    en_sync_x = buffer_x + 0.65
    block.wire("Metal2", RING_WIRE, (buffer_x + 0.24, gate_y), (en_sync_x, gate_y), (en_sync_x, drop_y))
    drops = {"en": [(buffer_x - 0.6, drop_y)], "en_sync": [(en_sync_x, drop_y)],
             "tap": [(RING_CLOCK_X, run_y), (tap, run_y)]}
    ring_stop_sync(block, sync, None, array_y, drops, stage_y + RING_HOP_Y, vdd_y)
    ring_rails(block, vss_y, vdd_y)
    return block


# ring_single and ring_single_p

SINGLE_WIDTH = 7.0
SINGLE_PITCH = 0.9
SINGLE_ARRAY_X = 0.25

# The stop flip-flop stands over the load array. Its risers and supply straps keep to a 2 um band of
# Metal4 at the right edge, so that homtrap_core's Metal4 straps find the rest of the width free. The ring
# node's riser has VDD for its only near neighbour, so that it couples into neither enable net, and en
# rises over the array on Metal3 above the left dummy strip.
SYNC_GAP = 0.6
SYNC_SLOT = {"ring": 5.1, "VDD": 5.89, "en": 6.35, "en_sync": 6.81}
SYNC_STRAP = {"VDD": (5.79, 5.99), "VSS": (6.665, 6.955)}


class SingleArray:
    """Four 72 um rppd segments in series from strip 1 (the supply end) to strip 4 (x), and a
    dummy strip at each end."""

    def __init__(self, block, y):
        self.low = y - 0.28
        self.high = y + 72 + 0.28
        for i in range(6):
            block.device("rppd", self.strip(i), y, w="0.5u", l="72u", b=0, ps="0.18u")

        # Abutted strips leave 0.04 um slots in pSD and EXTBlock, under their 0.31 um space, so
        # both layers are filled across the array.
        for name in ("pSD", "EXTBlock"):
            block.rect(name, self.strip(0) - 0.18, y - 0.61, self.strip(5) + 0.68, y + 72 + 0.61)

        # series joins
        for left, head_y in [(1, self.high), (3, self.high), (2, self.low)]:
            block.rect("Metal1", self.strip(left) + 0.02, head_y - 0.15, self.strip(left + 1) + 0.48, head_y + 0.15)

    @staticmethod
    def strip(i):
        return SINGLE_ARRAY_X + SINGLE_PITCH * i

    def head(self, i):
        return self.strip(i) + 0.25

    def dummies(self, block, vss_y):
        """Both heads of both dummies on one Metal2 wire, down from strip 5 to VSS at vss_y."""
        for i in (0, 5):
            block.via(self.head(i), self.low, "Metal1", "Metal2")
            block.via(self.head(i), self.high, "Metal1", "Metal2")
        block.wire("Metal2", 0.3, (self.head(0), self.low), (self.head(0), self.high), (self.head(5), self.high))
        block.wire("Metal2", 0.3, (self.head(5), self.high), (self.head(5), vss_y))


def lane_ports(columns):
    """(x, bottom port, top port) of each lane of a placer row."""
    x, lanes = EDGE, []
    for column in columns:
        if column[0] == "lane":
            lanes.append((round(x + 0.25, 3), column[1], column[2]))
            x += LANE
        else:
            x += COLUMN
    return lanes


# Both single rings place this one cell.
@functools.cache
def draw_stop_sync_column():
    """stop_sync as four placer rows stacked as in tile_gate, their rails and wells drawn on to the ring's
    width so that they join the next ring's. Returns the block and where the ring's nets meet it."""
    rows = [
        ("stop_sync_column_output", [
            ("lane", "en", "slave_keep"),
            (("xskn", 0.15, "VSS", "en_sync", "slave_keep"), ("xskp", 0.3, "VDD", "en_sync", "slave_keep")),
            (("xen", 0.15, "VSS", "en", "en_b"), ("xep", 0.3, "VDD", "en", "en_b")),
            (("xs2n", 0.6, "VSS", "en_b", "sync_x"), ("xs2p", 0.6, "VDD", "en_b", "en_sync")),
            (("xs1n", 0.6, "sync_x", "slave_b", "en_sync"), ("xs1p", 0.6, "VDD", "slave_b", "en_sync")),
            ("lane", "en_sync", "slave_b"),
        ], {"en": 0, "sync_x": 0, "slave_keep": 1, "en_b": 1, "en_sync": 2, "slave_b": 3}),
        ("stop_sync_column_clock", [
            ("lane", "slave_keep", "clock"),
            (("xsfn", 0.15, "slave_b", "clock_b", "slave_keep"), ("xsfp", 0.15, "slave_b", "clock", "slave_keep")),
            ("lane", "ring", "clock_b"),
            (("xc1n", 0.15, "VSS", "ring", "clock_b"), ("xc1p", 0.3, "VDD", "ring", "clock_b")),
            ("lane", None, "slave_b"),
            (("xc2n", 0.15, "VSS", "clock_b", "clock"), ("xc2p", 0.3, "VDD", "clock_b", "clock")),
            ("lane", "slave_b", None),
        ], {"slave_keep": 0, "ring": 0, "slave_b": 1, "clock_b": 2, "clock": 3}),
        ("stop_sync_column_keep", [
            ("lane", "clock", "clock"),
            (("xmfn", 0.15, "master", "clock", "master_keep"), ("xmfp", 0.15, "master", "clock_b", "master_keep")),
            ("lane", "clock_b", "clock_b"),
            (("xmkn", 0.15, "VSS", "master_b", "master_keep"), ("xmkp", 0.3, "VDD", "master_b", "master_keep")),
            ("lane", "slave_b", "master"),
            (("xsln", 0.15, "slave_b", "clock", "master_b"), ("xslp", 0.3, "slave_b", "clock_b", "master_b")),
            ("lane", None, "master_b"),
        ], {"master_keep": 0, "slave_b": 0, "master": 1, "master_b": 2, "clock": 3, "clock_b": 4}),
        ("stop_sync_column_master", [
            ("lane", "clock", None),
            (("xman", 0.15, "en", "clock_b", "master"), ("xmap", 0.3, "en", "clock", "master")),
            ("lane", "clock_b", None),
            (("xm1n", 0.15, "VSS", "master", "master_b"), ("xm2p", 0.3, "master_x", "master", "master_b")),
            ("lane", "master", None),
            (("xm2n", 0.15, "VSS", "en", "master_b"), ("xm1p", 0.3, "VDD", "en", "master_x")),
            ("lane", "master_b", "en"),
        ], {"clock_b": 0, "master_b": 0, "clock": 1, "master_x": 1, "master": 2, "en": 3}),
    ]
    block = Block("stop_sync_column")
    y = 0.0
    rails = {"VSS": [], "VDD": []}
    stack = []
    for name, columns, tracks in rows:
        row = Block(name)
        draw_rows(row, columns, tracks)
        box = row.cell.dbbox()
        well = pya.Region(row.cell.begin_shapes_rec(layer("NWell"))).bbox().to_dtype(layout.dbu)
        block.place(row, 0, y)
        block.rect("NWell", box.right, y + well.bottom, SINGLE_WIDTH, y + well.top)
        for net, rail in (("VSS", y + 0.5), ("VDD", y + box.top - 0.8)):
            block.rect("Metal3", 0, rail - 0.5, SINGLE_WIDTH, rail + 0.5)
            rails[net].append(rail)
        stack.append((y, y + box.top, lane_ports(columns)))
        y += box.top + SYNC_GAP

    # lanes joined across the gaps
    for (_, top, lower), (bottom, _, upper) in zip(stack, stack[1:]):
        entering = {x: net for x, net, _ in upper}
        for x, _, net in lower:
            if net and entering.get(x) == net:
                block.rect("Metal2", x - 0.25, top - 0.5, x + 0.25, bottom + 0.5)

    # supply straps
    for net, (left, right) in SYNC_STRAP.items():
        block.rect("Metal4", left, min(rails[net]) - 0.3, right, max(rails[net]) + 0.3)
        for rail in rails[net]:
            block.via((left + right) / 2, rail, "Metal3", "Metal4")

    def lane(number, net, side):
        bottom, top, lanes = stack[number]
        for x, entering, leaving in lanes:
            if (entering, leaving)[side == "top"] == net:
                return x, (bottom, top)[side == "top"]
        raise RuntimeError(f"stop_sync_column: no {side} lane for {net} in row {number}")

    attach = {
        "en": lane(0, "en", "bottom"), "en_sync": lane(0, "en_sync", "bottom"), "ring": lane(1, "ring", "bottom"),
        "en_top": lane(3, "en", "top"),
        "VSS": (EDGE + LANE + 0.4, 0.5), "VDD": (sum(SYNC_STRAP["VDD"]) / 2, rails["VDD"][0]),
    }
    return block, attach


def sync_drop(block, net, y, lane_x, lane_y):
    """From the net's Metal4 riser at y along Metal3 to lane_x, and on Metal2 to a lane pad at lane_y."""
    slot = SYNC_SLOT[net]
    block.via(slot, y, "Metal3", "Metal4")
    # A jog under 0.6 um is drawn 0.6 um long, for the Metal3 minimum area.
    left, right = sorted((slot, lane_x))
    block.wire("Metal3", 0.2, (left, y), (max(right, left + 0.6), y))
    block.via(lane_x, y, "Metal2", "Metal3")
    block.rect("Metal2", lane_x - 0.145, y, lane_x + 0.145, lane_y)


def sync_lift(block, x, y, net):
    """From Metal2 at x, y along Metal3 to the net's riser, grown to the minimum areas."""
    slot = SYNC_SLOT[net]
    block.rect("Metal2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    block.via(x, y, "Metal2", "Metal3")
    block.rect("Metal3", min(x, slot) - 0.145, y - 0.25, max(x, slot) + 0.145, y + 0.25)
    block.via(slot, y, "Metal3", "Metal4")


def single_clock_row():
    """ring_single_p's minimum inverter from n4 to the sync's clock, n4_b. Returns the block and the x of
    its two lanes."""
    row = Block("ring_single_p_clock")
    columns = [
        ("lane", "n4", None),
        (("xsn", 0.15, "VSS", "n4", "n4_b"), ("xsp", 0.3, "VDD", "n4", "n4_b")),
        ("lane", None, "n4_b"),
    ]
    draw_rows(row, columns, {"n4": 0, "n4_b": 1})
    return row, [x for x, _, _ in lane_ports(columns)]


def single_sync(block, array, starts, inverted):
    """stop_sync over the load array. en, en_sync, the ring node and VDD rise from starts in the band, and
    VSS comes from the dummies' top wire. Where inverted, n4 passes ring_single_p's clock inverter on the
    way."""
    column, attach = draw_stop_sync_column()
    levels = {"en_sync": array.high + 0.6, "en": array.high + 1.1}
    base = array.high + 1.7
    ring_x = SYNC_SLOT["ring"]
    vdd_x = SYNC_SLOT["VDD"]

    # clock inverter between the array and the column
    ring_from = starts["ring"]
    if inverted:
        row, (n4_x, n4_b_x) = single_clock_row()
        row_x, row_y = 2.0, array.high + 2.2
        row_box = block.place(row, row_x, row_y)
        block.wire("Metal4", 0.2, (ring_x, ring_from), (ring_x, array.high + 1.6))
        sync_drop(block, "ring", array.high + 1.6, row_x + n4_x, row_y + 0.25)
        ring_from = row_box.top + 0.15
        sync_drop(block, "ring", ring_from, row_x + n4_b_x, row_box.top - 0.25)

        # VDD along its rail to the riser, VSS from the dummies' wire
        vdd_rail = row_box.top - 0.8
        block.rect("Metal3", row_box.right, vdd_rail - 0.5, vdd_x + 0.2, vdd_rail + 0.5)
        block.via(vdd_x, vdd_rail, "Metal3", "Metal4")
        tie_x = row_x + EDGE + LANE + 0.4
        block.wire("Metal2", 0.2, (tie_x, array.high), (tie_x, row_y + 0.5))
        base = row_box.top + SYNC_GAP
    block.place(column, 0, base)
    attach = {net: (x, base + y) for net, (x, y) in attach.items()}

    # en past the stages, over the array above the left dummy, into the first row and up to the last
    en_x, en_y = attach["en"]
    over = array.low - 1.4
    block.wire("Metal4", 0.2, (SYNC_SLOT["en"], starts["en"]), (SYNC_SLOT["en"], over))
    block.via(SYNC_SLOT["en"], over, "Metal3", "Metal4")
    block.wire("Metal3", 0.2, (SYNC_SLOT["en"], over), (en_x, over), (en_x, levels["en"]))
    sync_drop(block, "en", levels["en"], en_x, en_y + 0.25)
    top_x, top_y = attach["en_top"]
    block.wire("Metal4", 0.2, (SYNC_SLOT["en"], levels["en"]), (SYNC_SLOT["en"], top_y + 0.35))
    sync_drop(block, "en", top_y + 0.35, top_x, top_y - 0.25)

    # en_sync down from the first row
    block.wire("Metal4", 0.2, (SYNC_SLOT["en_sync"], starts["en_sync"]), (SYNC_SLOT["en_sync"], levels["en_sync"]))
    sync_drop(block, "en_sync", levels["en_sync"], attach["en_sync"][0], attach["en_sync"][1] + 0.25)

    # ring node into the second row, through the gap over the first
    x, y = attach["ring"]
    block.wire("Metal4", 0.2, (ring_x, ring_from), (ring_x, y - 0.45))
    sync_drop(block, "ring", y - 0.45, x, y + 0.25)

    # VDD up to the column's strap, VSS from the dummies' wire to the first row's rail
    block.wire("Metal4", 0.2, (vdd_x, starts["VDD"]), (vdd_x, attach["VDD"][1]))
    vss_x, vss_y = attach["VSS"]
    block.wire("Metal2", 0.2, (vss_x, array.high), (vss_x, vss_y))


def draw_ring_single(polarity="n"):
    """ring_single with an nMOS DUT, or ring_single_p with a pMOS DUT: the same load array,
    dummies, pads, rails and stop flip-flop, and each its own five stages below the array."""
    block = Block("ring_single" if polarity == "n" else "ring_single_p")
    if polarity == "n":
        array = SingleArray(block, 14.0)
        vss_y, pads, rails, starts = single_stages_n(block, array)
    else:
        array = SingleArray(block, 14.2)
        vss_y, pads, rails, starts = single_stages_p(block, array)
    array.dummies(block, vss_y)
    single_sync(block, array, starts, polarity == "p")

    # ports
    for name, x in pads.items():
        block.rect("Metal2", x - 0.25, 0, x + 0.25, 0.6)
        block.pin(name, "Metal2", x, 0.3)
    for name, y in rails:
        block.rect("Metal3", 0, y - 0.5, SINGLE_WIDTH, y + 0.5)
        block.pin(name, "Metal3", SINGLE_WIDTH / 2, y)
    return block


def single_stages_n(block, array):
    """nMOS DUT stage, tap inverter, second inverter, enable NAND and gate driver. Returns the VSS
    rail's y, the pads' x, the rails and the heights at which the stop flip-flop's nets leave for it."""
    width = SINGLE_WIDTH
    # rows, bottom to top: NAND nMOS, NAND pMOS, VDD bus, stage pMOS, stage nMOS
    nand_n = 2.0
    nand_p = 5.1
    bus = 7.1
    stage_p = 9.1
    stage_n = 10.7
    nand_gate = 3.9
    n4_track = 4.5
    gate_track = 9.9
    vss_via = 10.9
    pad_jog = 1.0
    sync_clock = 8.5

    # columns
    driver = 0.45
    tie = 1.6
    dut_x = 2.45
    tap_x = 3.55
    second_n = 4.85
    second_p = 5.6
    nand_n3 = 4.8
    nand_en = 5.85
    n4_x = 1.9
    n3_drop = 5.73
    en_x = 6.6
    vss_columns = (2.4, 3.7, 5.0)
    vdd_columns = (1.4, 3.5, 6.4)

    # stage transistors: DUT, tap inverter, second inverter, gate driver
    xgn = block.device("nmos", driver, stage_n, w="1.5u", l="0.13u", ng=1)
    xgp = block.device("pmos", driver, stage_p - 0.35, w="0.35u", l="2.2u", ng=1)
    block.device("ptap1", tie, stage_n, w="0.5u", l="1u")
    dut = block.device("nmos", dut_x, stage_n + 1.7, w="0.15u", l="0.13u", ng=1)
    block.duts.append(dut)
    xtn = block.device("nmos", tap_x, stage_n, w="2u", l="0.4u", ng=1)
    xtp = block.device("pmos", tap_x, stage_p - 0.5, w="0.5u", l="0.4u", ng=1)
    xan = block.device("nmos", second_n, stage_n, w="0.4u", l="0.9u", ng=1)
    xap = block.device("pmos", second_p, stage_p - 1.5, w="1.5u", l="0.13u", ng=1)

    # NAND transistors and the well tie
    xnp2 = block.device("pmos", nand_n3, nand_p, w="1.5u", l="0.13u", ng=1)
    xnp1 = block.device("pmos", nand_en, nand_p, w="1.5u", l="0.13u", ng=1)
    xnn2 = block.device("nmos", nand_n3, nand_n, w="1.5u", l="0.13u", ng=1)
    xnn1 = block.device("nmos", nand_en, nand_n, w="1.5u", l="0.13u", ng=1)
    block.device("ntap1", tie, nand_p + 0.5, w="1u", l="1u")

    # one well for both pMOS rows and the tie
    block.rect("NWell", driver - 0.31, nand_p - 0.31, width - 0.03, stage_p + 0.31)

    # gate bridges
    for gate in (xgn.gates[0], xtn.gates[0], xap.gates[0]):
        block.rect("GatPoly", gate.left, stage_p + 0.1, gate.right, stage_n - 0.1)
    for gate in (xnn2.gates[0], xnn1.gates[0]):
        block.rect("GatPoly", gate.left, nand_n + 1.6, gate.right, nand_p - 0.1)

    # node x: resistor head, DUT drain, tap inverter gate
    x_gate = tap_x + 0.5
    x_wire = stage_n + 2.3
    block.rect("GatPoly", x_gate - 0.15, x_wire - 0.2, x_gate + 0.15, x_wire + 0.15)
    block.via(x_gate, x_wire, "GatPoly", "Metal1")
    drain = dut.metal[1]
    block.rect("Metal1", drain.left, x_wire - 0.1, x_gate + 0.1, x_wire + 0.1)
    block.rect("Metal1", drain.left, drain.top - 0.1, drain.right, x_wire)
    block.rect("Metal1", array.strip(4) + 0.02, x_wire, array.strip(4) + 0.48, array.low)

    # DUT gate, down to the gap
    dut_gate = dut.gates[0]
    gate_x = dut_gate.center().x
    block.rect("GatPoly", dut_gate.left, gate_track, dut_gate.right, dut_gate.bottom + 0.05)
    block.rect("GatPoly", gate_x - 0.15, gate_track - 0.15, gate_x + 0.15, gate_track + 0.15)
    block.via(gate_x, gate_track, "GatPoly", "Metal1")
    block.rect("Metal1", gate_x - 0.16, gate_track - 0.16, gate_x + 0.16, gate_track + 0.16)
    block.via(gate_x, gate_track, "Metal1", "Metal2")

    # driver gate n4, on the pull-up's long poly
    block.rect("GatPoly", n4_x - 0.15, xgp.gates[0].top - 0.08, n4_x + 0.15, gate_track + 0.15)
    block.via(n4_x, gate_track, "GatPoly", "Metal1")
    block.rect("Metal1", n4_x - 0.16, gate_track - 0.16, n4_x + 0.16, gate_track + 0.16)
    block.via(n4_x, gate_track, "Metal1", "Metal2")

    # trap_drive
    drive_x = xgn.metal[0].center().x
    block.wire("Metal1", 0.2, (drive_x, xgp.metal[0].bottom), (drive_x, xgn.metal[0].top))
    block.via(drive_x, gate_track, "Metal1", "Metal2")

    # VSS in the stage nMOS row
    dut_source = dut.metal[0]
    block.rect("Metal1", xgn.metal[1].left, vss_via - 0.15, dut_source.right, vss_via + 0.15)
    block.rect("Metal1", dut_source.left, vss_via - 0.15, dut_source.right, dut_source.top)

    # tap: inverter drains, second inverter gate above its nMOS
    tap_column = xtn.metal[1].center().x
    tap_gate = second_n + 0.45
    tap_wire = stage_n + 0.8
    block.wire("Metal1", 0.2, (tap_column, xtp.metal[1].bottom), (tap_column, tap_wire), (tap_gate, tap_wire))
    block.rect("GatPoly", tap_gate - 0.15, stage_n + 0.5, tap_gate + 0.15, tap_wire + 0.15)
    block.via(tap_gate, tap_wire, "GatPoly", "Metal1")
    block.via(tap_column, stage_p - 0.25, "Metal1", "Metal2")

    # n3: second inverter drains, down over the bus to the NAND gate
    n3_column = (xan.metal[1].center().x + xap.metal[1].center().x) / 2
    n3_gate = xnn2.gates[0].center().x
    block.wire("Metal1", 0.2, (n3_column, xap.metal[1].bottom), (n3_column, xan.metal[1].top))
    block.via(n3_column, xap.metal[1].bottom + 0.15, "Metal1", "Metal2")
    block.wire("Metal2", 0.2, (n3_column, xap.metal[1].bottom + 0.15), (n3_drop, xap.metal[1].bottom + 0.15), (n3_drop, nand_gate))
    block.via(n3_drop, nand_gate, "Metal1", "Metal2")
    block.wire("Metal1", 0.2, (n3_drop, nand_gate), (n3_gate, nand_gate))
    block.rect("GatPoly", n3_gate - 0.15, nand_gate - 0.15, n3_gate + 0.15, nand_gate + 0.15)
    block.via(n3_gate, nand_gate, "GatPoly", "Metal1")
    block.rect("Metal1", n3_gate - 0.16, nand_gate - 0.16, n3_gate + 0.16, nand_gate + 0.16)

    # nm and n4 in the NAND
    block.rect("Metal1", xnn2.metal[1].left, nand_n, xnn1.metal[0].right, nand_n + 1.5)
    block.rect("Metal1", xnp2.metal[1].left, nand_p, xnp1.metal[0].right, nand_p + 1.5)
    n4_column = xnn1.metal[1].center().x
    block.wire("Metal1", 0.2, (n4_column, nand_n + 1.4), (n4_column, n4_track), (n4_x, n4_track))
    block.wire("Metal1", 0.2, (n3_drop, n4_track), (n3_drop, nand_p + 0.1))
    block.via(n4_x, n4_track, "Metal1", "Metal2")
    block.wire("Metal2", 0.2, (n4_x, n4_track), (n4_x, gate_track))

    # en_sync gate below the NAND
    en_gate = xnn1.gates[0].center().x
    en_wire = nand_n - 0.45
    block.rect("GatPoly", xnn1.gates[0].left, en_wire, xnn1.gates[0].right, nand_n - 0.1)
    block.rect("GatPoly", en_gate - 0.15, en_wire - 0.15, en_gate + 0.15, en_wire + 0.15)
    block.via(en_gate, en_wire, "GatPoly", "Metal1")
    block.wire("Metal1", 0.2, (en_gate, en_wire), (en_x, en_wire))
    block.via(en_x, en_wire, "Metal1", "Metal2")

    # VDD bus between the pMOS rows
    block.rect("Metal1", driver, bus - 0.15, width - 0.3, bus + 0.15)
    for column in (xgp.metal[1], xtp.metal[0], xap.metal[0]):
        block.rect("Metal1", column.left, bus, column.right, column.bottom + 0.1)
    for column in (xnp2.metal[0], xnp1.metal[1]):
        block.rect("Metal1", column.left, column.top - 0.1, column.right, bus)
    block.rect("Metal1", tie + 0.3, nand_p + 1.4, tie + 0.7, bus)
    for x in vdd_columns:
        block.via(x, bus, "Metal1", "Metal3")
        block.rect("Metal2", x - 0.15, bus - 0.25, x + 0.15, bus + 0.25)

    # VDD to segment 4
    block.via(array.head(1), array.low, "Metal1", "Metal2")
    block.wire("Metal2", 0.2, (array.head(1), array.low), (array.head(1), bus))

    # VSS vias, the NAND's through a spine to the stage row
    for x in vss_columns:
        block.via(x, vss_via, "Metal1", "Metal3")
        block.rect("Metal2", x - 0.15, vss_via - 0.25, x + 0.15, vss_via + 0.25)
    spine = xnn2.metal[0].center().x
    block.via(spine, nand_n + 0.3, "Metal1", "Metal2")
    block.wire("Metal2", 0.2, (spine, nand_n + 0.3), (spine, vss_via))

    # port pads on the bottom edge
    pads = {"trap_drive": drive_x, "trap_gate": 2.6, "tap": 4.6, "en": en_x}
    block.wire("Metal2", 0.2, (drive_x, gate_track), (drive_x, 0.3))
    block.wire("Metal2", 0.2, (gate_x, gate_track), (gate_x, pad_jog), (pads["trap_gate"], pad_jog), (pads["trap_gate"], 0.3))
    block.wire("Metal2", 0.2, (tap_column, stage_p - 0.25), (tap_column, 0.3))

    # en, en_sync and n4 over to their risers, VDD's from its rail
    sync_lift(block, en_x, 0.3, "en")
    sync_lift(block, en_x, en_wire, "en_sync")
    sync_lift(block, n4_x, sync_clock, "ring")
    block.via(SYNC_SLOT["VDD"], bus, "Metal3", "Metal4")
    starts = {"en": 0.3, "en_sync": en_wire, "ring": sync_clock, "VDD": bus}

    return vss_via, pads, [("VSS", vss_via), ("VDD", bus)], starts


def single_landing(block, x, y, gate=False):
    """A via to Metal2, on a gate contact where gate is set, with its Metal1 grown to the minimum area."""
    if gate:
        block.via(x, y, "GatPoly", "Metal1")
    block.via(x, y)
    block.rect("Metal1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def single_stages_p(block, array):
    """pMOS DUT stage, tap inverter, enable NAND, third inverter and gate driver, the mirror of
    ring_single's with the NAND one stage earlier. Returns the same as single_stages_n."""
    width = SINGLE_WIDTH

    # rows, bottom to top: VDD bus, NAND and third inverter pMOS, channel, their nMOS, VSS bus,
    # driver pull-down, tap pull-down, then one well for the stage pMOS and the DUT
    vdd_low = 1.15
    low_p = 1.6
    channel = 4.0
    tap_contact = 3.5
    en_contact = 4.45
    low_n = 5.0
    bus = 7.0
    n4_contact = 7.55
    driver_n = 8.0
    tap_n = 8.9
    tap_join = 9.6
    well_low = 9.6
    stage_p = 10.0
    vdd = 10.6
    dut_y = 11.2
    gate_contact = 12.0
    x_wire = 12.55
    well_high = 13.1
    sync_clock = 8.6

    # columns
    drive_x = 0.6
    n4_x = 1.66
    gate_x = 2.55
    en_x = 6.2
    spine = 6.75

    # NAND and third inverter
    xbp = block.device("pmos", 1.0, low_p, w="1.5u", l="0.13u", ng=1)
    xap = block.device("pmos", 2.6, low_p, w="0.4u", l="0.6u", ng=1)
    xep = block.device("pmos", 4.4, low_p, w="1.5u", l="0.13u", ng=1)
    block.device("ntap1", 5.7, low_p, w="1u", l="1u")
    xbn = block.device("nmos", 1.0, low_n, w="1.5u", l="0.13u", ng=1)
    xan = block.device("nmos", 2.9, low_n, w="1.5u", l="0.13u", ng=1)
    xen = block.device("nmos", 4.4, low_n, w="1.5u", l="0.13u", ng=1)
    block.rect("NWell", 0.1, vdd_low - 0.05, width - 0.1, xep.metal[0].top + 0.4)
    # The pSD of the weak pull-up and of the en pMOS stand 0.16 um apart, so the gap is filled.
    block.rect("pSD", 3.9, low_p - 0.3, 4.4, low_p + 0.7)

    # driver and tap pull-downs, and the tie beside the DUT
    xgn = block.device("nmos", 0.4, driver_n, w="0.15u", l="5u", ng=1)
    xtn = block.device("nmos", 3.4, tap_n, w="0.3u", l="0.7u", ng=1)
    block.device("ptap1", 5.2, tap_n - 0.15, w="1u", l="0.5u")

    # stage pMOS, DUT and the well tie
    xgp = block.device("pmos", 0.45, stage_p, w="1.5u", l="0.13u", ng=1)
    dut = block.device("pmos", 2.45, dut_y, w="0.15u", l="0.13u", ng=1)
    block.duts.append(dut)
    xtp = block.device("pmos", 3.55, stage_p, w="2u", l="0.4u", ng=1)
    block.device("ntap1", 5.4, stage_p + 0.2, w="1u", l="1u")
    # The DUT sits 1.6 um inside this well on every side.
    block.rect("NWell", 0.1, well_low, width - 0.1, well_high)

    # gate bridges
    for low, high in ((xbp, xbn), (xap, xan), (xep, xen), (xgn, xgp), (xtn, xtp)):
        gate = high.gates[0]
        block.rect("GatPoly", gate.left, low.gates[0].top, gate.right, gate.bottom)

    # n3: NAND drains to the third inverter's gate
    n3_column = xep.metal[0]
    block.rect("Metal1", xap.metal[1].left, low_p + 0.1, n3_column.right, low_p + 0.3)
    block.rect("Metal1", n3_column.left, n3_column.top - 0.1, n3_column.right, channel + 0.1)
    n3_gate = xbn.gates[0].center().x
    block.via(n3_gate, channel, "GatPoly", "Metal1")
    block.rect("Metal1", n3_gate - 0.16, channel - 0.1, n3_column.right, channel + 0.1)
    block.rect("Metal1", xan.metal[0].left, channel, xan.metal[0].right, low_n + 0.1)

    # nm between the NAND nMOS
    block.rect("Metal1", xan.metal[1].left, low_n, xen.metal[0].right, low_n + 1.5)

    # tap: inverter drains, down to the NAND gate and the pad
    tap_x = xan.gates[0].center().x
    block.rect("Metal1", xtp.metal[1].left, xtn.metal[1].top - 0.1, xtn.metal[1].right, xtp.metal[1].bottom + 0.1)
    block.via(4.45, tap_join)
    single_landing(block, tap_x, tap_contact, gate=True)
    block.wire("Metal2", 0.2, (4.45, tap_join), (tap_x, tap_join), (tap_x, 0.3))

    # en_sync, from the right of its gate bridge
    en_gate = xen.gates[0]
    block.rect("GatPoly", en_gate.left, en_contact - 0.15, 5.45, en_contact + 0.15)
    block.via(5.3, en_contact, "GatPoly", "Metal1")
    block.wire("Metal1", 0.2, (5.3, en_contact), (en_x, en_contact))
    block.via(en_x, en_contact)

    # n4: third inverter drains up to the driver's gate, on the pull-down's long poly
    block.via(n4_x, low_p + 0.75)
    block.via(n4_x, low_n + 0.75)
    block.rect("GatPoly", n4_x - 0.15, n4_contact - 0.15, n4_x + 0.15, xgn.gates[0].bottom)
    single_landing(block, n4_x, n4_contact, gate=True)
    block.wire("Metal2", 0.2, (n4_x, low_p + 0.75), (n4_x, sync_clock))

    # trap_drive: driver drains to the pad
    single_landing(block, drive_x, driver_n + 0.15)
    block.via(drive_x, stage_p + 0.2)
    block.wire("Metal2", 0.2, (drive_x, 0.3), (drive_x, stage_p + 0.2))

    # node x: resistor head, DUT drain, tap inverter gate
    x_gate = xtp.gates[0].center().x
    block.rect("GatPoly", xtp.gates[0].left, xtp.gates[0].top - 0.05, xtp.gates[0].right, x_wire + 0.15)
    block.via(x_gate, x_wire, "GatPoly", "Metal1")
    drain = dut.metal[1]
    block.rect("Metal1", drain.left, drain.top - 0.1, drain.right, x_wire + 0.1)
    block.rect("Metal1", drain.left, x_wire - 0.1, array.strip(4) + 0.48, x_wire + 0.1)
    block.rect("Metal1", array.strip(4) + 0.02, x_wire, array.strip(4) + 0.48, array.low)

    # DUT gate, up and left to its contact, then down to the pad
    dut_gate = dut.gates[0]
    block.rect("GatPoly", dut_gate.left, dut_gate.top - 0.05, dut_gate.right, gate_contact + 0.15)
    block.rect("GatPoly", gate_x - 0.15, gate_contact - 0.15, dut_gate.right, gate_contact + 0.15)
    single_landing(block, gate_x, gate_contact, gate=True)
    block.wire("Metal2", 0.2, (gate_x, gate_contact), (gate_x, 0.3))

    # VDD: the lower bus, up a Metal2 spine to the rail over the stage pMOS
    block.rect("Metal1", xbp.metal[0].left, vdd_low - 0.15, width - 0.1, vdd_low + 0.15)
    for column in (xbp.metal[0], xap.metal[0], xep.metal[1]):
        block.rect("Metal1", column.left, vdd_low, column.right, low_p + 0.1)
    block.rect("Metal1", 6.0, vdd_low, 6.4, low_p + 0.1)
    block.via(spine, vdd_low)
    block.wire("Metal2", 0.2, (spine, vdd_low), (spine, vdd))
    block.via(spine, vdd, "Metal2", "Metal3")
    block.rect("Metal1", xgp.metal[1].left, dut_y + 0.05, dut.metal[0].right, dut_y + 0.25)
    for x in (xgp.metal[1].center().x, xtp.metal[0].center().x, 5.9):
        ring_tie(block, x, vdd)

    # VSS bus between the nMOS rows, with the supply end of the load on dummy strip 0
    block.rect("Metal1", 0.9, bus - 0.15, width - 0.1, bus + 0.15)
    for column in (xbn.metal[0], xen.metal[1]):
        block.rect("Metal1", column.left, column.top - 0.1, column.right, bus)
    for column in (xtn.metal[0], xgn.metal[1]):
        block.rect("Metal1", column.left, bus, column.right, column.bottom + 0.1)
    block.rect("Metal1", xgn.metal[1].left, xgn.metal[1].top - 0.1, xgn.metal[1].right, tap_n + 0.15)
    for x in (1.1, 4.3):
        ring_tie(block, x, bus)
    block.via(array.head(5), bus, "Metal2", "Metal3")
    block.rect("Metal1", array.strip(0) + 0.02, array.low - 0.15, array.strip(1) + 0.48, array.low + 0.15)

    # en, en_sync and n4 over to their risers, VDD's from its rail
    sync_lift(block, en_x, 0.3, "en")
    sync_lift(block, en_x, en_contact, "en_sync")
    sync_lift(block, n4_x, sync_clock, "ring")
    block.via(SYNC_SLOT["VDD"], vdd, "Metal3", "Metal4")
    starts = {"en": 0.3, "en_sync": en_contact, "ring": sync_clock, "VDD": vdd}

    pads = {"trap_drive": drive_x, "trap_gate": gate_x, "tap": tap_x, "en": en_x}
    return bus, pads, [("VSS", bus), ("VDD", vdd)], starts
