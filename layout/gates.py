# selector, slicer and the ring array's gates
from shared import COLUMN, EDGE, LANE, Block, draw_rows, ports


def draw_selector():
    block = Block("selector")
    columns = [
        ("lane", "sel0", "in_alln"),
        (("xi0n", 0.15, "VSS", "sel0", "sel0_b"), ("xi0p", 0.3, "VDD", "sel0", "sel0_b")),
        (("xg0n", 0.4, "in_alln", "sel0", "out"), ("xg0p", 0.8, "in_alln", "sel0_b", "out")),
        ("lane", "sel1", "in_allp"),
        (("xi1n", 0.15, "VSS", "sel1", "sel1_b"), ("xi1p", 0.3, "VDD", "sel1", "sel1_b")),
        (("xg1n", 0.4, "in_allp", "sel1", "out"), ("xg1p", 0.8, "in_allp", "sel1_b", "out")),
        ("lane", "sel2", "in_single"),
        (("xi2n", 0.15, "VSS", "sel2", "sel2_b"), ("xi2p", 0.3, "VDD", "sel2", "sel2_b")),
        (("xg2n", 0.4, "in_single", "sel2", "out"), ("xg2p", 0.8, "in_single", "sel2_b", "out")),
        (("xn1n", 0.15, "VSS", "sel0", "idle"), ("xn1p", 0.3, "VDD", "sel0", "idle_x")),
        (("xn2n", 0.15, "VSS", "sel1", "idle"), ("xn2p", 0.3, "idle_x", "sel1", "idle_y")),
        (("xn3n", 0.15, "VSS", "sel2", "idle"), ("xn3p", 0.3, "idle_y", "sel2", "idle")),
        (("xpd", 0.15, "VSS", "idle", "out"), None),
        ("lane", "out", None),
    ]
    tracks = {
        "sel0": 0,
        "in_alln": 1, "out": 1,
        "sel0_b": 2, "sel1": 2,
        "in_allp": 3, "sel2": 3,
        "sel1_b": 4, "in_single": 4, "idle": 4,
        "sel2_b": 5, "idle_x": 5, "idle_y": 5,
    }
    draw_rows(block, columns, tracks)
    return block


def draw_slicer():
    block = Block("slicer")
    columns = [
        ("lane", "clear", None),
        (("xrn", 0.15, "VSS", "clear", "clear_b"), ("xrp", 0.3, "VDD", "clear", "clear_b")),
        (("xon", 0.6, "VSS", "slave_b", "count_clk"), ("xop", 1.2, "VDD", "slave_b", "count_clk")),
        ("lane", "count_clk", None),
        (("xtdn", 0.3, "VSS", "slave_b", "toggle_d"), ("xtdp", 0.6, "VDD", "slave_b", "toggle_d")),
        (("xs1n", 0.6, "slave_b", "slave", "slave_x"), ("xs1p", 0.6, "slave_b", "slave", "VDD")),
        (("xs2n", 0.6, "slave_x", "clear_b", "VSS"), ("xs2p", 0.6, "slave_b", "clear_b", "VDD")),
        (("xm1n", 0.3, "VSS", "master", "master_b"), ("xm2p", 0.6, "master_x", "master", "master_b")),
        (("xm2n", 0.3, "VSS", "clear", "master_b"), ("xm1p", 0.6, "VDD", "clear", "master_x")),
        (("xman", 0.3, "master", "clock_b", "toggle_d"), ("xmap", 0.3, "master", "clock", "toggle_d")),
        (("xsfn", 0.15, "slave", "clock_b", "toggle_d"), ("xsfp", 0.15, "slave", "clock", "toggle_d")),
        (("xmfn", 0.15, "master", "clock", "master_keep"), ("xmfp", 0.15, "master", "clock_b_high", "master_keep")),
        (("xsln", 0.3, "slave", "clock", "master_b"), ("xslp", 0.3, "slave", "clock_b_high", "master_b")),
        (("xmkn", 0.15, "VSS", "master_b", "master_keep"), ("xmkp", 0.3, "VDD", "master_b", "master_keep")),
        (("xc2n", 0.4, "VSS", "clock_b", "clock"), ("xc2p", 0.8, "VDD", "clock_b_high", "clock")),
        (("xc1n", 0.4, "VSS", "sliced", "clock_b"), ("xc1p", 0.8, "VDD", "sliced", "clock_b")),
        ("lane", "sliced", None),
        (("xbn", 0.4, "sliced", "schmitt_b", "VSS"), ("xsp3", 1, "xp", "schmitt_b", "VSS")),
        (("xsn3", 0.5, "xn", "schmitt_b", "VDD"), ("xbp", 0.8, "sliced", "schmitt_b", "VDD")),
        (("xsn2", 0.5, "xn", "in", "schmitt_b"), ("xsp2", 1, "xp", "in", "schmitt_b")),
        (("xsn1", 0.5, "xn", "in", "VSS"), ("xsp1", 1, "xp", "in", "VDD")),
        ("lane", None, "in"),
    ]
    # clock_b has two tracks, below and above clock, so that transmission gates of both phases
    # can share a column. The gate poly of the clock_b inverter (xc2n, xc2p) joins them.
    tracks = {
        "clear": 0, "clock_b": 0, "schmitt_b": 0,
        "clear_b": 1, "master": 1, "master_keep": 1, "xn": 1,
        "count_clk": 2, "toggle_d": 2, "sliced": 2, "in": 2,
        "slave": 3, "xp": 3,
        "slave_x": 4, "master_b": 4,
        "slave_b": 5, "master_x": 5, "clock": 5,
        "clock_b_high": 6,
    }
    draw_rows(block, columns, tracks, bridges=[("clock_b", "clock_b_high")])
    return block


def draw_stop_sync_row():
    """stop_sync as one row, for the rings with room above their load array. Every port leaves by the
    top edge, so that the row can stand with its VSS rail on a VSS wire of the ring below it."""
    block = Block("stop_sync_row")
    columns = [
        ("lane", None, "en"),
        (("xman", 0.15, "en", "clock_b", "master"), ("xmap", 0.3, "en", "clock", "master")),
        (("xm2n", 0.15, "VSS", "en", "master_b"), ("xm1p", 0.3, "VDD", "en", "master_x")),
        (("xm1n", 0.15, "VSS", "master", "master_b"), ("xm2p", 0.3, "master_x", "master", "master_b")),
        (("xmfn", 0.15, "master", "clock", "master_keep"), ("xmfp", 0.15, "master", "clock_b_high", "master_keep")),
        (("xmkn", 0.15, "VSS", "master_b", "master_keep"), ("xmkp", 0.3, "VDD", "master_b", "master_keep")),
        ("lane", None, "ring"),
        (("xc1n", 0.15, "VSS", "ring", "clock_b"), ("xc1p", 0.3, "VDD", "ring", "clock_b")),
        (("xc2n", 0.15, "VSS", "clock_b", "clock"), ("xc2p", 0.3, "VDD", "clock_b_high", "clock")),
        (("xsln", 0.15, "master_b", "clock", "slave_b"), ("xslp", 0.3, "master_b", "clock_b_high", "slave_b")),
        (("xsfn", 0.15, "slave_b", "clock_b", "slave_keep"), ("xsfp", 0.15, "slave_b", "clock", "slave_keep")),
        (("xs1n", 0.6, "en_sync", "slave_b", "sync_x"), ("xs1p", 0.6, "en_sync", "slave_b", "VDD")),
        (("xs2n", 0.6, "sync_x", "en_b", "VSS"), ("xs2p", 0.6, "en_sync", "en_b", "VDD")),
        (("xen", 0.15, "VSS", "en", "en_b"), ("xep", 0.3, "VDD", "en", "en_b")),
        (("xskn", 0.15, "VSS", "en_sync", "slave_keep"), ("xskp", 0.3, "VDD", "en_sync", "slave_keep")),
        ("lane", None, "en_sync"),
    ]
    # clock_b has a second track above clock, as in the slicer, joined by the gate poly of xc2
    tracks = {
        "en": 0,
        "clock_b": 1, "sync_x": 1,
        "clock": 2, "en_sync": 2,
        "master_b": 3, "slave_keep": 3,
        "master_x": 4, "clock_b_high": 4, "en_b": 4,
        "master": 5, "master_keep": 5, "ring": 5, "slave_b": 5,
    }
    draw_rows(block, columns, tracks, bridges=[("clock_b", "clock_b_high")])
    return block


# row trees

def nand_columns(prefix, inputs, output, wn, wp, first=0):
    """A lane and a column for each input of a NAND, its nMOS stack running from VSS on the left
    to the output on the right, each pMOS from VDDA to the output."""
    stack = ["VSS"] + [f"{output}_{suffix}" for suffix in "xyz"[:len(inputs) - 1]] + [output]
    columns = []
    for i, name in enumerate(inputs):
        number = first + i
        columns.append(("lane", None, name))
        columns.append(((f"x{prefix}{number}n", wn, stack[i], name, stack[i + 1]),
                        (f"x{prefix}{number}p", wp, "VDDA", name, output)))
    return columns


def nor_columns(prefix, first, inputs, output, wn, wp):
    # The series pMOS pair is turned so that no nMOS and pMOS terminal of different nets face each other.
    left, right = inputs
    internal = output + "_x"
    return [
        ((f"x{prefix}{first}n", wn, "VSS", left, output), (f"x{prefix}{first}p", wp, internal, left, "VDDA")),
        ((f"x{prefix}{first + 1}n", wn, "VSS", right, output), (f"x{prefix}{first + 1}p", wp, internal, right, output)),
    ]


def draw_row_tree_8():
    block = Block("row_tree_8")
    ins = [f"in{i}" for i in range(8)]
    output = [
        (("xc0n", 0.55, "out_x", "b0", "VSS"), ("xc0p", 0.5, "VDDA", "b0", "out")),
        (("xc1n", 0.55, "out_x", "b1", "out"), ("xc1p", 0.5, "VDDA", "b1", "out")),
    ]
    columns = (nand_columns("a", ins[0:2], "a0", 0.2, 0.4) + nor_columns("b", 0, ("a0", "a1"), "b0", 0.15, 0.7)
               + nand_columns("a", ins[2:4], "a1", 0.2, 0.4, 2) + output
               + nand_columns("a", ins[4:6], "a2", 0.2, 0.4, 4) + nor_columns("b", 2, ("a2", "a3"), "b1", 0.15, 0.7)
               + nand_columns("a", ins[6:8], "a3", 0.2, 0.4, 6) + [("lane", "out", None)])

    # The output NAND sits in the middle, so out runs over the right half on track 2 and the
    # first-level outputs it passes move up to track 4.
    tracks = {name: 0 for name in ins}
    tracks.update({f"a{i}_x": 1 for i in range(4)})
    tracks.update({"b0_x": 1, "b1_x": 1, "out_x": 1})
    tracks.update({"a0": 2, "a1": 2, "out": 2, "b0": 3, "b1": 3, "a2": 4, "a3": 4})
    draw_rows(block, columns, tracks, supply="VDDA")
    return block


def draw_row_tree_24():
    block = Block("row_tree_24")
    ins = [f"in{i}" for i in range(24)]
    output = [
        (("xc0n", 0.7, "out_x", "b0", "VSS"), ("xc0p", 0.5, "VDDA", "b0", "out")),
        (("xc1n", 0.7, "out_x", "b1", "out_y"), ("xc1p", 0.5, "VDDA", "b1", "out")),
        (("xc2n", 0.7, "out", "b2", "out_y"), ("xc2p", 0.5, "out", "b2", "VDDA")),
    ]

    def group(k):
        return nand_columns("a", ins[4 * k:4 * k + 4], f"a{k}", 0.25, 0.2, 4 * k)

    columns = (group(0) + nor_columns("b", 0, ("a0", "a1"), "b0", 0.15, 0.9) + group(1)
               + group(2) + nor_columns("b", 2, ("a2", "a3"), "b1", 0.15, 0.9) + group(3)
               + output
               + group(4) + nor_columns("b", 4, ("a4", "a5"), "b2", 0.15, 0.9) + group(5)
               + [("lane", "out", None)])

    # The output NAND sits between the fourth and fifth groups, so out runs over the last two
    # on track 2 and their outputs move up to track 4.
    tracks = {name: 0 for name in ins}
    for k in range(6):
        tracks.update({f"a{k}_{suffix}": 1 for suffix in "xyz"})
    tracks.update({"b0_x": 1, "b1_x": 1, "b2_x": 1, "out_x": 1, "out_y": 1})
    tracks.update({"a0": 2, "a1": 2, "a2": 2, "a3": 2, "out": 2})
    tracks.update({"b0": 3, "b2": 3, "b1": 4, "a4": 4, "a5": 4})
    draw_rows(block, columns, tracks, supply="VDDA")
    return block


def draw_array_mux():
    block = Block("array_mux")

    def power_gate(row, letter):
        gated, foot = f"gated_{row}", f"foot_{row}"
        return [
            ("lane", f"in_{row}", None),
            ((f"x{letter}2n", 0.3, "VSS", "power", foot), (f"x{letter}2p", 0.15, "VDD", "power", gated)),
            ((f"x{letter}1n", 0.3, foot, f"in_{row}", gated), (f"x{letter}1p", 0.3, "VDD", f"in_{row}", gated)),
        ]

    nand = [
        (("xo1n", 0.52, "stack1", "gated_alln", "out"), ("xo1p", 0.3, "VDD", "gated_alln", "out")),
        (("xo2n", 0.52, "stack2", "gated_allp", "stack1"), ("xo2p", 0.3, "VDD", "gated_allp", "out")),
        (("xo3n", 0.52, "stack3", "gated_single", "stack2"), ("xo3p", 0.3, "VDD", "gated_single", "out")),
        (("xo4n", 0.52, "VSS", "gated_single_p", "stack3"), ("xo4p", 0.3, "VDD", "gated_single_p", "out")),
    ]
    # power enters at the far left, where its track starts
    columns = [("lane", None, "power")] + power_gate("alln", "a") + power_gate("allp", "b") + nand
    columns += [("lane", None, "out")] + power_gate("single", "c") + power_gate("single_p", "d")

    # Nets that share a track never overlap along it: the two left rows end where the NAND4
    # starts and the two right rows begin after it.
    tracks = {
        "in_alln": 0, "in_allp": 0, "in_single": 0, "in_single_p": 0,
        "foot_alln": 1, "foot_allp": 1, "foot_single": 1, "foot_single_p": 1, "stack1": 1, "stack3": 1,
        "stack2": 2,
        "gated_alln": 3, "gated_single": 3,
        "gated_allp": 4, "gated_single_p": 4,
        "out": 5,
        "power": 6,
    }
    draw_rows(block, columns, tracks)
    return block


def draw_header():
    block = Block("header")

    # driver inverter, with power entering at the bottom edge
    columns = [("lane", "power", None), (("xdn", 0.3, "VSS", "power", "gate"), ("xdp", 0.6, "VDD", "power", "gate"))]
    gate_y = draw_rows(block, columns, {"power": 0, "gate": 1})["gate"]
    vdd_y = ports(block)["VDD"][1]
    driver_right = block.cell.dbbox().right

    # switch, twelve fingers, sources up to the VDD strap and drains down to the VDDA strap
    x0 = driver_right + 1.0
    y0 = vdd_y - 3.5
    switch = block.device("pmos", x0, y0, w="26.4u", l="0.2u", ng=12)
    active_right = x0 + 7.26
    for number, strip in enumerate(switch.metal):
        if number % 2 == 0:
            block.rect("Metal1", strip.left, strip.top, strip.right, vdd_y - 0.6)
        else:
            block.rect("Metal1", strip.left, strip.bottom, strip.right, 0.7)

    # well tie right of the switch
    # A well thicker than about 3 um gets a generated nBuLay, which then sits too close to the
    # driver's tie, so the tie goes beside the switch and the well stays as tall as the switch.
    tie_x = active_right + 0.7
    block.device("ntap1", tie_x, y0 + 0.6, w="1u", l="1u")
    block.rect("Metal1", tie_x + 0.2, y0 + 0.6, tie_x + 0.8, vdd_y)
    right = tie_x + 1.4
    block.rect("NWell", driver_right, y0 - 0.31, right, y0 + 2.51)

    # VDD strap, joined to the driver's rail
    block.rect("Metal1", driver_right - 0.2, vdd_y - 0.6, tie_x + 1.0, vdd_y + 0.6)
    block.rect("Metal2", x0, vdd_y - 0.6, active_right, vdd_y + 0.6)
    block.rect("Metal3", driver_right - 0.5, vdd_y - 0.5, right, vdd_y + 0.5)
    for k in range(5):
        block.via(x0 + 0.6 + 1.5 * k, vdd_y, "Metal1", "Metal3", columns=2, rows=2)

    # VDDA strap along the bottom edge
    block.rect("Metal1", x0, 0, active_right, 0.7)
    block.rect("Metal2", x0, 0, active_right, 0.7)
    for k in range(5):
        block.via(x0 + 0.6 + 1.5 * k, 0.35, "Metal1", "Metal2", columns=2, rows=2)
    block.pin("VDDA", "Metal2", (x0 + active_right) / 2, 0.35)

    # gates joined by a poly bar below the fingers, contacted left of the switch
    contact_x = x0 - 0.6
    block.rect("GatPoly", contact_x - 0.2, y0 - 0.5, switch.gates[-1].right, y0 - 0.18)
    block.via(contact_x, y0 - 0.34, "GatPoly", "Metal1")
    block.wire("Metal1", 0.16, (driver_right - 1.0, gate_y), (contact_x, gate_y), (contact_x, y0 - 0.34))

    return block


def draw_tile_gate():
    """Four placer rows of at most 7 um, stacked so that tile_gate fits under ring_single. Each row
    holds three columns between four lanes, and a net passes from one row to the next in lanes at the
    same place: column, row, run and gated (or tap) from the bottom, then en_b, far and en above."""
    stages = [
        ("tile_gate_gated", [
            ("lane", "column", "column"),
            (("xgn3", 1.2, "VSS", "column", "gb"), ("xgp3", 0.3, "VDDA", "column", "gated")),
            ("lane", "row", "row"),
            (("xgn2", 1.2, "gb", "row", "ga"), ("xgp2", 0.3, "gated", "row", "VDDA")),
            ("lane", "run", "run"),
            (("xgn1", 1.2, "ga", "tap", "gated"), ("xgp1", 0.9, "gated", "tap", "VDDA")),
            ("lane", "gated", "tap"),
        ], {"gb": 0, "ga": 1, "gated": 2, "column": 3, "tap": 3, "row": 4, "run": 4}),
        ("tile_gate_enable", [
            ("lane", "column", "column"),
            (("xen3", 0.3, "VSS", "column", "eb"), ("xep3", 0.3, "VDDA", "column", "en_b")),
            ("lane", "row", "en_b"),
            (("xen2", 0.3, "eb", "row", "ea"), ("xep2", 0.3, "en_b", "row", "VDDA")),
            ("lane", "run", None),
            (("xen1", 0.3, "ea", "run", "en_b"), ("xep1", 0.3, "VDDA", "run", "en_b")),
            ("lane", "tap", "tap"),
        ], {"eb": 0, "ea": 1, "column": 2, "row": 2, "run": 2, "tap": 2, "en_b": 3}),
        ("tile_gate_copy", [
            ("lane", "column", "far"),
            (("xtn", 0.55, "tap", "column", "far"), ("xtp", 0.3, "tap", "en_b", "far")),
            ("lane", "en_b", None),
            (("xin", 0.15, "VSS", "en_b", "en"), ("xip", 0.3, "VDDA", "en_b", "en")),
            ("lane", None, "en"),
            (("xcn", 0.5, "VSS", "tap", "VSS"), ("xcp", 3.1, "VDDA", "tap", "VDDA")),
            ("lane", "tap", "tap"),
        ], {"column": 0, "far": 1, "en_b": 2, "en": 3, "tap": 4}),
        ("tile_gate_far", [
            ("lane", "far", None),
            (("xfn1", 1.35, "VSS", "far", "VSS"), ("xfp1", 2.7, "VDDA", "far", "VDDA")),
            ("lane", None, None),
            (("xfn2", 1.35, "VSS", "far", "VSS"), ("xfp2", 2.7, "VDDA", "far", "VDDA")),
            ("lane", "en", "en"),
            (("xfn3", 1.3, "VSS", "far", "VSS"), ("xfp3", 2.6, "VDDA", "far", "VDDA")),
            ("lane", "tap", "tap"),
        ], {"far": 0, "en": 1, "tap": 2}),
    ]
    lanes = [EDGE + 0.25 + k * (LANE + COLUMN) for k in range(4)]

    # The rows stand apart, so that no NWell meets the next row's substrate ties, and their lane pads
    # are joined in Metal2 across the gap. VSS and VDDA straps on Metal4 join the rails.
    gap = 0.6
    block = Block("tile_gate")
    y = 0.0
    rails = {"VSS": [], "VDDA": []}
    tops = []
    for number, (name, columns, tracks) in enumerate(stages):
        stage = Block(name)
        draw_rows(stage, columns, tracks, supply="VDDA")
        height = stage.cell.dbbox().top
        block.place(stage, 0, y)
        rails["VSS"].append(y + 0.5)
        rails["VDDA"].append(y + height - 0.8)
        if number:
            below = stages[number - 1][1][0::2]
            for x, lower, upper in zip(lanes, below, columns[0::2]):
                if lower[2] and upper[1]:
                    block.rect("Metal2", x - 0.25, y - gap - 0.5, x + 0.25, y + 0.5)
        tops.append(y + height)
        y += height + gap

    for net, x in (("VSS", 1.6), ("VDDA", 5.2)):
        block.rect("Metal4", x - 0.3, rails[net][0] - 0.4, x + 0.3, rails[net][-1] + 0.4)
        for rail in rails[net]:
            block.via(x, rail, "Metal3", "Metal4")
        block.pin(net, "Metal4", x, rails[net][0] if net == "VSS" else rails[net][-1])

    for x, (_, port, _) in zip(lanes, stages[0][1][0::2]):
        block.rect("Metal2", x - 0.25, 0, x + 0.25, 0.5)
        block.pin(port, "Metal2", x, 0.25)
    for x, (_, _, port) in zip(lanes, stages[-1][1][0::2]):
        if port:
            block.rect("Metal2", x - 0.25, tops[-1] - 0.5, x + 0.25, tops[-1])
            block.pin(port, "Metal2", x, tops[-1] - 0.25)
    return block
