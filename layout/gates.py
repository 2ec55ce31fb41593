# selector and slicer
from shared import Block, draw_rows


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


def draw_tile_gate():
    block = Block("tile_gate")
    columns = [
        ("lane", "run", None),
        (("xen1", 0.3, "en_b", "run", "ea"), ("xep1", 0.3, "en_b", "run", "VDDA")),
        (("xen2", 0.3, "ea", "row", "eb"), ("xep2", 0.3, "VDDA", "row", "en_b")),
        (("xen3", 0.3, "eb", "column", "VSS"), ("xep3", 0.3, "en_b", "column", "VDDA")),
        (("xin", 0.15, "VSS", "en_b", "en"), ("xip", 0.3, "VDDA", "en_b", "en")),
        ("lane", "column", "en"),
        (("xgn3", 1, "VSS", "column", "gb"), ("xgp3", 0.3, "VDDA", "column", "gated")),
        (("xgn2", 1, "gb", "row", "ga"), ("xgp2", 0.3, "gated", "row", "VDDA")),
        (("xgn1", 1, "ga", "tap", "gated"), ("xgp1", 1, "gated", "tap", "VDDA")),
        ("lane", "gated", "tap"),
        (("xtn", 0.4, "tap", "en", "far"), ("xtp", 0.8, "tap", "en_b", "far")),
        (("xcn", 1.5, "VSS", "tap", "VSS"), ("xcp", 3.5, "VDDA", "tap", "VDDA")),
        (("xfn", 1, "VSS", "far", "VSS"), ("xfp", 5, "VDDA", "far", "VDDA")),
        ("lane", "row", None),
    ]
    tracks = {
        "run": 0, "eb": 0, "gb": 0, "far": 0,
        "row": 1,
        "ea": 2, "column": 2, "ga": 2,
        "en": 3,
        "gated": 4,
        "tap": 5,
        "en_b": 6,
    }
    draw_rows(block, columns, tracks, supply="VDDA")
    return block
