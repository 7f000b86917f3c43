"""canceller layout: two steered unit arrays, decode along the left edge, rfp trunk on TopMetal2,
replica row buses on TopMetal1 fed from TopMetal2 spines, a gnd return strap apart from the tap ring."""
import os

import gdstk

import pcell

OUT = "build/layout/canceller.gds"
PCELL_DIR = "build/layout/pcells/canceller"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
TV2 = (133, 0)
# NoMetFiller: no metal fill. the per-layer no-fill layers (x/23) break magic's extraction
NO_METAL_FILL = (160, 0)
# high-corner sheet resistance, ohm/sq, and TopVia2 ohm/cut (process specification, max column)
RS_TM1, RS_TM2, R_TV2 = 0.021, 0.0145, 2.2
# cut above each metal: layer, size, pad below, pad above
CUTS = {
    M1: ((19, 0), 0.19, 0.40, 0.40),
    M2: ((29, 0), 0.19, 0.40, 0.40),
    M3: ((49, 0), 0.19, 0.40, 0.40),
    M4: ((66, 0), 0.19, 0.40, 0.62),
    M5: ((125, 0), 0.42, 0.62, 1.90),
    TM1: ((133, 0), 0.90, 1.90, 2.00),
}

# kit PCells (library SG13_dev), each made by its own klayout process
DEVICES = {
    "sw": ("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "n1": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "n2": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "p2": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "p4": ("pmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    "res": ("rppd", {"w": "1u", "l": "18u", "b": "0"}),
    "cap": ("cmim", {"w": "4.47u", "l": "4.47u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

# unit site: switch drains and passives at +-SW_DX about the centre line, TX+ left, TX- right
SW_DX = 2.2
CHAN = 20                 # enable lines under each row: enp, enpb, enm, enmb of groups 4..0
CH_PITCH = 0.48
YA = 10.3                 # switch active, above the channel
PITCH = {"r": (10.6, 37.0), "c": (13.0, 31.2)}
BUS_W = 6.0               # TopMetal1 replica row buses
SPINE_W = 12.0            # TopMetal2 replica spines
SPINE_GAP = 5.0           # txp spine to txm spine: TM2.bR, 5 um beside a TopMetal2 line wider than 5 um
                          # over a parallel run of more than 50 um (the spines run about 310 um)
STRAP_W = 6.0             # gnd return strap, Metal3 and Metal4
TRUNK_GAP = 4.0           # between the two middle columns: the rfp trunk
# groups on the 4 x 8 sites, common centroid; D: inner dummy. a ring of dummies goes around.
PLAN = ["43422434",
        "44301344",
        "4431D344",
        "43422434"]
BITS = [4, 3, 2, 1, 0]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *layer))


def hwire(cell, layer, x0, x1, y, w):
    rect(cell, layer, x0, y - w / 2, x1, y + w / 2)


def vwire(cell, layer, x, y0, y1, w):
    rect(cell, layer, x - w / 2, y0, x + w / 2, y1)


def via(cell, x, y, lo, hi, ends=False):
    """cuts from metal lo up to metal hi, with pads between; ends adds pads on lo and hi too"""
    stack = METALS[METALS.index(lo):METALS.index(hi)]
    for i, m in enumerate(stack):
        cut, a, pad_lo, pad_hi = CUTS[m]
        rect(cell, cut, x - a / 2, y - a / 2, x + a / 2, y + a / 2)
        if ends or i > 0:
            rect(cell, m, x - pad_lo / 2, y - pad_lo / 2, x + pad_lo / 2, y + pad_lo / 2)
        if ends or i < len(stack) - 1:
            up = METALS[METALS.index(m) + 1]
            rect(cell, up, x - pad_hi / 2, y - pad_hi / 2, x + pad_hi / 2, y + pad_hi / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=25))


def ptap(cell, x0, y0, x1, y1):
    """substrate tie, a column of contacts"""
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect(cell, M1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    for i in range(int((y1 - y0 - 0.38) / 0.36) + 1):
        yc = y0 + 0.23 + 0.36 * i
        rect(cell, CONT, (x0 + x1) / 2 - 0.08, yc - 0.08, (x0 + x1) / 2 + 0.08, yc + 0.08)


def stripe_cuts(cell, x, y0, y1):
    """Metal1 widened over a source or drain stripe from y0 to y1, Via1 along it, Metal2 on top"""
    rect(cell, M1, x - 0.105, y0 + 0.05, x + 0.105, y1 - 0.05)
    vwire(cell, M2, x, y0, y1, 0.22)
    for k in range(int((y1 - y0 - 0.3) / 0.48) + 1):
        yv = y0 + 0.1 + 0.48 * k
        rect(cell, (19, 0), x - 0.095, yv, x + 0.095, yv + 0.19)


def switch(cell, dev, x0, y0, y_source, y_gate, y_node):
    """steering switch, two 4 um fingers: source stripes to the line at y_source, drain stripe to
    the node line at y_node, each on Metal2 only near its own line (less rfp to node);
    gate contact below the fingers, down on Metal2 to its enable line at y_gate"""
    cell.add(gdstk.Reference(dev, (x0, y0)))
    for dx in (0.15, 1.17):
        rect(cell, M1, x0 + dx - 0.105, y0 + 0.05, x0 + dx + 0.105, y0 + 3.95)
        stripe_cuts(cell, x0 + dx, max(y0, y_source - 0.6), min(y0 + 4.0, y_source + 0.6))
        via(cell, x0 + dx, y_source, M2, M3)
    rect(cell, M1, x0 + 0.555, y0 + 0.05, x0 + 0.765, y0 + 3.95)
    stripe_cuts(cell, x0 + 0.66, y_node - 0.6, y0 + 4.0)
    via(cell, x0 + 0.66, y_node, M2, M3)
    rect(cell, POLY, x0 + 0.34, y0 - 0.75, x0 + 0.98, y0 - 0.18)
    rect(cell, CONT, x0 + 0.58, y0 - 0.62, x0 + 0.74, y0 - 0.46)
    rect(cell, M1, x0 + 0.51, y0 - 1.15, x0 + 0.81, y0 - 0.30)
    rect(cell, (19, 0), x0 + 0.565, y0 - 1.10, x0 + 0.755, y0 - 0.91)
    vwire(cell, M2, x0 + 0.66, min(y_gate - 0.2, y0 - 1.5), max(y_gate + 0.2, y0 - 0.85), 0.22)
    rect(cell, M2, x0 + 0.55, y0 - 1.2, x0 + 0.77, y0 - 0.85)
    via(cell, x0 + 0.66, y_gate, M2, M3)


def row_lines(kind, y, swap=False):
    """c rows: buses above the mims, a tm1 shield between them and the top plates, all over the next
    row's channel with a metal4 shield under them. r rows: buses over the resistor bodies.
    swap: txm takes the lower bus, so that txp and txm are loaded alike over the array"""
    chan = [y + 0.3 + CH_PITCH * k for k in range(CHAN)]
    tx = (y + 22.0, y + 29.64) if kind == "r" else (y + 29.95, y + 37.59)
    tx = tx[::-1] if swap else tx
    return dict(chan=chan, rfp=y + YA + 1.0, node=y + YA + 2.0, gnd=y + YA + 3.0, tx=tx,
                shield_rfp=y + 9.93, shield_tm1=y + 24.49)


def unit(cell, dev, kind, xc, ln, ya, group):
    """one unit: TX+ branch left of the centre line, TX- branch mirrored to the right.
    group None: a dummy, both ends of each passive on gnd."""
    for side in (-1, 1):
        xd = xc + side * SW_DX
        if kind == "r":
            yr = ya + 5.21
            cell.add(gdstk.Reference(dev["res"], (xd - 0.5, yr)))
            y_bot, y_top = yr - 0.28, yr + 18.28
            for yh in (y_bot, y_top):
                via(cell, xd, yh, M1, M2)
                rect(cell, M2, xd - 0.2, yh - 0.2, xd + 0.2, yh + 0.2)
            y_node = y_bot
        else:
            # bottom plate (Metal5) up to its own bus by one tab; top plate down to the switches,
            # so that neither branch's top plate crosses a bus
            yc = ya + 7.6
            cell.add(gdstk.Reference(dev["cap"], (xd + side * 1.0 - 2.235, yc)))
            x_tab = xd + side * 1.8
            y_node = ya + 5.42
            rect(cell, TM1, xd - 0.95, y_node - 0.95, xd + 0.95, yc + 1.0)
            via(cell, xd, y_node, M2, TM1, ends=True)
        if group is None:
            if kind == "c":
                rect(cell, M5, xd - 0.31, y_node, xd + 0.31, yc)
            vwire(cell, M2, xd, ln["gnd"] - 0.2, y_top if kind == "r" else y_node, 0.22)
            via(cell, xd, ln["gnd"], M2, M3)
            continue
        bus = ln["tx"][0 if side < 0 else 1]
        if kind == "r":
            vwire(cell, M2, xd, bus - 0.65, y_top + 0.2, 0.22)
            for dy in (-0.45, 0.45):
                via(cell, xd, bus + dy, M2, TM1)
        else:
            rect(cell, M5, x_tab - 0.6, yc + 4.47, x_tab + 0.6, bus + 0.8)
            for dy in (-0.45, 0.45):
                via(cell, x_tab, bus + dy, M5, TM1)
        vwire(cell, M2, xd, ya + 4.0, y_node, 0.22)
        # inner switch to rfp, outer switch to gnd, their drains on the branch node
        line = CHAN - 4 * (group + 1) + (0 if side < 0 else 2)
        x_out = xd + side * 2.0
        switch(cell, dev["sw"], xd - 0.66, ya, ln["rfp"], ln["chan"][line], ln["node"])
        switch(cell, dev["sw"], x_out - 0.66, ya, ln["gnd"], ln["chan"][line + 1], ln["node"])
        hwire(cell, M3, min(xd, x_out) - 0.2, max(xd, x_out) + 0.2, ln["node"], 0.3)
    if group is not None:
        ptap(cell, xc - 0.3, ya + 0.2, xc + 0.3, ya + 3.8)
        stripe_cuts(cell, xc, ln["gnd"] - 0.6, ln["gnd"] + 0.6)
        via(cell, xc, ln["gnd"], M2, M3)


def tv2_array(cell, x0, x1, y0, y1):
    """TopVia2 cuts over the overlap of a TopMetal1 bus and a TopMetal2 spine; returns the count"""
    nx, ny = int((x1 - x0 - 1.9) / 1.96) + 1, int((y1 - y0 - 1.9) / 1.96) + 1
    ox, oy = (x0 + x1) / 2 - 0.98 * (nx - 1), (y0 + y1) / 2 - 0.98 * (ny - 1)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + 1.96 * i, oy + 1.96 * j
            rect(cell, TV2, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    return nx * ny


def array(cell, dev, kind, x_mid, y0, x_bus, x_strap, spines):
    """4 x 8 units in a ring of dummies; enable lines from the bus at the left; gnd lines, shields
    and their plates to the return strap ending at x_strap; replica row buses to their spines.
    returns the active rows' enable lines, the top, the replica buses (y, side, x of far end)"""
    px, py = PITCH[kind]
    cols = [x_mid + (c - 4.5) * px + TRUNK_GAP / 2 * (1 if c >= 5 else -1) for c in range(10)]
    x_left, x_edge = cols[0] - px / 2, cols[9] + px / 2
    chans, tx = [], []
    for r in range(6):
        y = y0 + r * py
        ln = row_lines(kind, y, swap=r % 2 == 0)
        active = 0 < r < 5
        for c in range(10):
            g = PLAN[r - 1][c - 1] if active and 0 < c < 9 else "D"
            unit(cell, dev, kind, cols[c], ln, y + YA, None if g == "D" else int(g))
        # return line over the switches, wide: the gnd-side switches return the output current
        rect(cell, M3, x_left, y + 13.05, x_strap, y + 15.1)
        if not active:
            continue
        chans.append(ln["chan"])
        for k, yk in enumerate(ln["chan"]):
            hwire(cell, M3, x_bus[k] - 0.2, cols[8] + 5.0, yk, 0.22)
            via(cell, x_bus[k], yk, M3, M4)
        hwire(cell, M3, cols[1] - 5.0, cols[8] + 5.0, ln["rfp"], 0.5)
        for dx in (-0.32, 0.32):
            via(cell, x_mid + dx, ln["rfp"], M3, M5, ends=True)
        rect(cell, M5, x_mid - 0.6, ln["rfp"] - 0.31, x_mid + 0.6, ln["rfp"] + 1.91)
        via(cell, x_mid, ln["rfp"] + 1.6, M5, TM2, ends=True)
        # shields: channel to rfp; buses to the next row's channel
        hwire(cell, M3, cols[1] - 5.5, x_strap, ln["shield_rfp"], 0.2)
        if kind == "c":
            rect(cell, M4, x_left, y + py - 4.6, x_edge, y + py + 9.6)
            rect(cell, M4, x_edge, y + py + 8.6, x_strap, y + py + 9.6)
            # tm1 shields in two halves, clear of the rfp trunk: top plates from the buses, and the
            # next row's top-plate straps from this row's upper bus
            ys = y + py + 12.31
            for x0, x1 in ((x_left + 0.5, x_mid - 2.7), (x_mid + 2.7, x_edge - 0.5)):
                hwire(cell, TM1, x0, x1, ln["shield_tm1"], 1.64)
                hwire(cell, TM1, x0, x1, ys, 1.64)
            for x in (cols[0], cols[9]):
                via(cell, x, ln["shield_tm1"], M4, TM1)
                rect(cell, M4, x - 0.2, ln["shield_tm1"] - 0.2, x + 0.2, y + py - 4.4)
            for x in (cols[0] + 6.5, cols[2] + 6.5, cols[6] + 6.5, cols[8] + 6.5):
                via(cell, x, y + py + 13.2, M3, TM1)
                rect(cell, TM1, x - 0.82, ys, x + 0.82, y + py + 14.02)
        else:
            rect(cell, M4, x_left, y + 34.6, x_strap, y + 36.4)
        x_far = cols[1] - (5.0 if kind == "c" else 3.5)
        for side, yt in enumerate(ln["tx"]):
            x0, x1 = spines[side]
            hwire(cell, TM1, x_far, x1, yt, BUS_W)
            n = tv2_array(cell, x0, x1, yt - BUS_W / 2, yt + BUS_W / 2)
            tx.append((yt, side, x_far, n))
    return chans, y0 + 6 * py, tx, (x_left, y0, x_edge, y0 + 6 * py)


# decode: columns of one n and one p device with a shared gate; tracks on Metal3 below the
# n row, between the rows (gates) and above the p row; Metal2 joins a net's tracks at the right
N_TOP, P_BOT, COL = 2.0, 4.5, 1.8


def logic(cell, dev, x0, y0, columns, below, gates, above):
    """columns: (n device, p device, n source, n drain, gate, p source, p drain)"""
    tracks = {}
    for i, net in enumerate(below):
        tracks.setdefault(net, []).append(y0 - 0.5 - 0.5 * i)
    for i, net in enumerate(gates):
        tracks.setdefault(net, []).append(y0 + 2.5 + 0.5 * i)
    for i, net in enumerate(above):
        tracks.setdefault(net, []).append(y0 + P_BOT + 4.5 + 0.5 * i)
    x_end = x0 + COL * len(columns)
    joined = [n for n in tracks if len(tracks[n]) > 1]
    x_join = {n: x_end + 0.2 + 0.5 * i for i, n in enumerate(joined)}
    for net, ys in tracks.items():
        for yt in ys:
            hwire(cell, M3, x0 - 2.4, x_join.get(net, x_end) + 0.2, yt, 0.22)
    for net in joined:
        vwire(cell, M2, x_join[net], min(tracks[net]) - 0.2, max(tracks[net]) + 0.2, 0.22)
        for yt in tracks[net]:
            via(cell, x_join[net], yt, M2, M3)
    for i, (nd, pd, ns, ndr, g, ps, pdr) in enumerate(columns):
        x = x0 + COL * i
        wn = 1.0 if nd == "n1" else 2.0
        wp = 2.0 if pd == "p2" else 4.0
        cell.add(gdstk.Reference(dev[nd], (x, y0 + N_TOP - wn)))
        cell.add(gdstk.Reference(dev[pd], (x, y0 + P_BOT)))
        rect(cell, POLY, x + 0.34, y0 + N_TOP, x + 0.47, y0 + P_BOT)
        rect(cell, POLY, x + 0.255, y0 + 3.1, x + 0.555, y0 + 3.4)
        rect(cell, CONT, x + 0.325, y0 + 3.17, x + 0.485, y0 + 3.33)
        rect(cell, M1, x + 0.2, y0 + 3.0, x + 0.61, y0 + 3.5)
        via(cell, x + 0.405, y0 + 3.25, M1, M2)
        yg = tracks[g][0] if len(tracks[g]) == 1 else [t for t in tracks[g] if 2 < t - y0 < 4.5][0]
        vwire(cell, M2, x + 0.405, min(yg, y0 + 3.25) - 0.25, max(yg, y0 + 3.25) + 0.25, 0.22)
        via(cell, x + 0.405, yg, M2, M3)
        for dx, net in ((0.15, ns), (0.66, ndr)):
            stripe_cuts(cell, x + dx, y0 + N_TOP - wn, y0 + N_TOP)
            yt = min(tracks[net])
            vwire(cell, M2, x + dx, yt - 0.2, y0 + N_TOP - wn, 0.22)
            via(cell, x + dx, yt, M2, M3)
        for dx, net in ((0.15, ps), (0.66, pdr)):
            stripe_cuts(cell, x + dx, y0 + P_BOT, y0 + P_BOT + wp)
            yt = max(tracks[net])
            vwire(cell, M2, x + dx, y0 + P_BOT + wp, yt + 0.2, 0.22)
            via(cell, x + dx, yt, M2, M3)
    # n-well with its tap on vdd
    rect(cell, NWELL, x0 - 2.1, y0 + P_BOT - 0.31, x_end, y0 + P_BOT + 4.31)
    cell.add(gdstk.Reference(dev["ntap"], (x0 - 1.8, y0 + P_BOT + 0.5)))
    via(cell, x0 - 1.3, y0 + P_BOT + 1.0, M1, M2)
    yv = tracks["vdd"][0]
    vwire(cell, M2, x0 - 1.3, y0 + P_BOT + 0.8, yv + 0.2, 0.22)
    via(cell, x0 - 1.3, yv, M2, M3)
    return tracks, x_end


STEER = [("n1", "p2", "gnd", "bb", "b", "vdd", "bb"),
         ("n2", "p4", "gnd", "en", "bb", "vdd", "y"),
         ("n2", "p4", "gnd", "en", "k", "y", "en"),
         ("n2", "p4", "gnd", "enb", "en", "vdd", "enb")]
STEER_TRACKS = (["gnd", "bb", "en", "enb"], ["b", "bb", "k", "en"], ["vdd", "bb", "y", "en", "enb"])
INV = [("n1", "p2", "gnd", "y", "a", "vdd", "y")]
INV_TRACKS = (["gnd", "y"], ["a"], ["vdd", "y"])
CELL_H = 14.4


def decode(cell, dev, p, x0, y0, x_spine, x_bus):
    """sign inverter and the ten group drivers of one DAC, stacked up the left edge.
    p: pin prefix 'r_' or 'c_'. returns the y of every output"""
    def tap_to(tracks, net, spine):
        y = max(tracks[net])
        hwire(cell, M3, x_spine[spine] - 0.2, x0, y, 0.22)
        via(cell, x_spine[spine], y, M2, M3)

    tracks, _ = logic(cell, dev, x0, y0, INV, *INV_TRACKS)
    for net, spine in (("a", "s"), ("y", "sb"), ("vdd", "vdd"), ("gnd", "gnd")):
        tap_to(tracks, net, spine)
    y, outs = y0 + CELL_H, []
    for g in BITS:
        for branch, sign in (("p", "s"), ("m", "sb")):
            tracks, x_end = logic(cell, dev, x0, y, STEER, *STEER_TRACKS)
            for net, spine in (("b", f"b{g}"), ("k", sign), ("vdd", "vdd"), ("gnd", "gnd")):
                tap_to(tracks, net, spine)
            # en leaves on its lowest track, enb on its highest, up to Metal5 and over to the bus
            line = CHAN - 4 * (g + 1) + (0 if branch == "p" else 2)
            for k, yo, x in ((line, min(tracks["en"]), x_end + 2.0),
                             (line + 1, max(tracks["enb"]), x_end + 3.2)):
                hwire(cell, M3, x_end, x + 0.2, yo, 0.22)
                via(cell, x, yo, M3, M5, ends=True)
                hwire(cell, M5, x, x_bus[k] + 0.2, yo, 0.3)
                via(cell, x_bus[k], yo, M4, M5)
                outs.append(yo)
            y += CELL_H
    for s in ["s", "sb"] + [f"b{g}" for g in BITS]:
        vwire(cell, M2, x_spine[s], y0 - 1.0, y, 0.3)
    label(cell, M2, p + "s", x_spine["s"], y0)
    for g in BITS:
        label(cell, M2, f"{p}b{g}", x_spine[f"b{g}"], y0)
    return outs


def ring(cell, x0, y0, x1, y1):
    """substrate tap ring, 0.6 um of p+ under Metal1 and Metal2"""
    sides = [(x0, y0, x1, y0 + 0.6), (x0, y1 - 0.6, x1, y1), (x0, y0, x0 + 0.6, y1), (x1 - 0.6, y0, x1, y1)]
    for a, b, c, d in sides:
        rect(cell, ACTIV, a, b, c, d)
        rect(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        rect(cell, M1, a, b, c, d)
        rect(cell, M2, a, b, c, d)
    for i, (a, b, c, d) in enumerate(sides):
        horizontal = i < 2
        length = (c - a if horizontal else d - b) - 1.6
        for k in range(int(length / 0.4)):
            t = 0.8 + 0.4 * k
            x, y = (a + t, (b + d) / 2) if horizontal else ((a + c) / 2, b + t)
            rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            if k % 5 == 0 and i < 3:
                rect(cell, (19, 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def main():
    lib = gdstk.Library("canceller", unit=1e-6, precision=5e-9)
    dev = pcell.fetch(lib, DEVICES, PCELL_DIR, "canc")
    top = lib.new_cell("canceller")

    # left to right: tap ring and pin spines, decode, enable buses, the arrays, replica spines
    x_spine = {"gnd": 0.3, "vdd": 2.0}
    for i, s in enumerate(["s", "sb", "b4", "b3", "b2", "b1", "b0"]):
        x_spine[s] = 3.4 + 0.7 * i
    x_dec = 11.5
    x_bus = [24.0 + 0.5 * k for k in range(CHAN)]
    half_c = 5 * PITCH["c"][0] + TRUNK_GAP / 2
    x_mid = x_bus[-1] + 2.0 + half_c
    x_edge = x_mid + half_c
    # txp and txm spines, then the gnd return strap, then the tap ring
    spines = [(x_edge + 2.0, x_edge + 2.0 + SPINE_W)]
    spines.append((spines[0][1] + SPINE_GAP, spines[0][1] + SPINE_GAP + SPINE_W))
    x_strap = spines[1][1] + 1.5 + STRAP_W
    x_right = x_strap + 1.5

    # C array below, R array above, rfp trunk through both
    y_c = 2.0
    outs_c = decode(top, dev, "c_", x_dec, 4.0, x_spine, x_bus)
    chans_c, top_c, tx_c, box_c = array(top, dev, "c", x_mid, y_c, x_bus, x_strap, spines)
    y_r = max(top_c, max(outs_c) + 4.0) + 4.0
    outs_r = decode(top, dev, "r_", x_dec, y_r + 2.0, x_spine, x_bus)
    chans_r, top_r, tx_r, box_r = array(top, dev, "r", x_mid, y_r, x_bus, x_strap, spines)
    y_top = max(top_r, max(outs_r) + 4.0) + 2.0

    for chans, outs in ((chans_c, outs_c), (chans_r, outs_r)):
        ys = [c for row in chans for c in row] + outs
        for x in x_bus:
            vwire(top, M4, x, min(ys) - 0.2, max(ys) + 0.2, 0.22)
    vwire(top, TM2, x_mid, y_c + 8.0, top_r - 8.0, 3.0)
    label(top, TM2, "rfp", x_mid, (top_c + y_r) / 2)

    # replica spines, fed at the middle of the span of row buses
    buses = tx_c + tx_r
    ys = [b[0] for b in buses]
    y_pin = (min(ys) + max(ys)) / 2
    for (x0, x1), name in zip(spines, ("txp", "txm")):
        rect(top, TM2, x0, min(ys) - BUS_W / 2, x1, max(ys) + BUS_W / 2)
        label(top, TM2, name, (x0 + x1) / 2, y_pin)
    for side, name in enumerate(("txp", "txm")):
        spine_sq = max(abs(b[0] - y_pin) for b in buses if b[1] == side) / SPINE_W
        bus_sq = max((sum(spines[side]) / 2 - b[2]) / BUS_W for b in buses if b[1] == side)
        cuts = min(b[3] for b in buses if b[1] == side)
        ohm = spine_sq * RS_TM2 + bus_sq * RS_TM1 + R_TV2 / cuts
        print(f"{name} feed: spine {spine_sq:.1f} sq TopMetal2, row bus {bus_sq:.1f} sq TopMetal1, "
              f"{cuts} TopVia2 cuts: {ohm:.2f} ohm pin to farthest unit at the high corner")

    # gnd return strap from the row return lines to the gnd port, where the tap ring joins it
    y_lo, y_hi = y_c + 12.6, top_r - 1.0
    for m in (M3, M4):
        rect(top, m, x_strap - STRAP_W, y_lo, x_strap, y_hi)
    for x in (x_strap - STRAP_W + 1.0, x_strap - 1.0):
        for k in range(int((y_hi - y_lo - 1.0) / 1.0)):
            yv = y_lo + 0.6 + 1.0 * k
            rect(top, (49, 0), x - 0.095, yv - 0.095, x + 0.095, yv + 0.095)
    hwire(top, M2, x_strap - STRAP_W + 0.5, x_right + 1.0, y_pin, 1.0)
    for k in range(5):
        via(top, x_strap - STRAP_W + 1.0 + k, y_pin, M2, M3)
    label(top, M3, "gnd", x_strap - STRAP_W / 2, y_pin)

    vwire(top, M2, x_spine["vdd"], 3.0, y_top - 3.0, 0.6)
    label(top, M2, "vdd", x_spine["vdd"], y_top - 4.0)
    ring(top, 0.0, -1.0, x_right + 1.0, y_top + 1.0)

    # no chip fill over the arrays and the rfp trunk
    for x0, y0, x1, y1 in (box_c, box_r, (x_mid - 2.5, y_c, x_mid + 2.5, top_r)):
        rect(top, NO_METAL_FILL, x0, y0, x1, y1)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)


if __name__ == "__main__":
    main()
