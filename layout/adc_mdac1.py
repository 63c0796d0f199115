"""Layout of the stage-1 MDAC (adc_mdac1), drawn with gdstk.

Writes build/gds/adc_mdac1.gds. The script's own few functions draw a
transistor, a tap, a via stack and a MIM unit; every wire is explicit.
Units are micrometres on the kit's 5 nm grid.
"""
import os
import sys

import gdstk

# GDS layers of the kit (libs.tech/magic/sky130A.tech, cifinput section)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """One rectangle, corners in any order, snapped to the grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """As many square cuts as fit in the box, centred."""
    nx = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
    wx = nx * size + (nx - 1) * space
    wy = ny * size + (ny - 1) * space
    cx = snap((x0 + x1 - wx) / 2)
    cy = snap((y0 + y1 - wy) / 2)
    for i in range(nx):
        for j in range(ny):
            xa = cx + i * (size + space)
            ya = cy + j * (size + space)
            rect(cell, layer, xa, ya, xa + size, ya + size)


# via cut size, spacing, and the metal enclosure below and above (all sides)
VIA = {
    "via1": (0.15, 0.17, "m1", 0.085, "m2", 0.085),
    "via2": (0.20, 0.20, "m2", 0.085, "m3", 0.065),
    "via3": (0.20, 0.20, "m3", 0.09, "m4", 0.065),
}
STACK = ["m1", "m2", "m3", "m4"]


def via(cell, lo, hi, x0, y0, x1, y1):
    """Vias from metal lo up to metal hi over the box (which must hold one cut
    with its enclosures); metal is drawn over the whole box on every level."""
    a, b = STACK.index(lo), STACK.index(hi)
    for k in range(a, b):
        name = "via%d" % (k + 1)
        size, space, _, elo, _, ehi = VIA[name]
        e = max(elo, ehi)
        rect(cell, STACK[k], x0, y0, x1, y1)
        rect(cell, STACK[k + 1], x0, y0, x1, y1)
        cuts(cell, name, x0 + e, y0 + e, x1 - e, y1 - e, size, space)


# TRANSISTOR
# Fingers are vertical: diffusion from y=0 to y=w, gates at pitch l + 0.29
# (0.29 of diffusion between gates holds a 0.17 contact 0.06 from each gate).
SD = 0.29
FLAVOUR = {
    "nfet_01v8": ("n", False), "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False), "pfet_01v8_lvt": ("p", True),
}


def mos(cell, kind, w, l, nf, x=0.0, y=0.0, well=True):
    """A transistor of nf fingers of width w and length l, its lower left
    diffusion corner at (x, y). S/D regions alternate from the left.
    Returns the met1 stripes over each S/D region (x0, y0, x1, y1) and the
    met1 gate strip below the diffusion. The poly of all fingers is joined
    by a bar below the diffusion; its contacts run along the bar.
    Implant, threshold and (for pfets, if well) nwell layers are drawn."""
    pol, lvt = FLAVOUR[kind]
    pitch = l + SD
    width = nf * l + (nf + 1) * SD
    rect(cell, "diff", x, y, x + width, y + w)
    sd = []
    for i in range(nf + 1):
        xs = x + i * pitch
        # licon column, li stripe, mcon column, met1 stripe
        rect(cell, "li", xs + 0.06, y - 0.02, xs + 0.23, y + w + 0.02)
        cuts(cell, "licon", xs + 0.06, y + 0.06, xs + 0.23, y + w - 0.06, 0.17, 0.17)
        cuts(cell, "mcon", xs + 0.06, y + 0.06, xs + 0.23, y + w - 0.06, 0.17, 0.19)
        sd.append(rect(cell, "m1", xs + 0.03, y, xs + 0.26, y + w))
    # gates and the poly bar below
    bar_top = y - 0.25
    bar_bot = bar_top - 0.33
    for i in range(nf):
        xg = x + SD + i * pitch
        rect(cell, "poly", xg, bar_bot, xg + l, y + w + 0.13)
    # the bar holds at least one contact: 0.17 with 0.08 of poly each side
    bx0, bx1 = x + SD, x + width - SD
    if bx1 - bx0 < 0.33:
        c = (bx0 + bx1) / 2
        bx0, bx1 = c - 0.165, c + 0.165
    rect(cell, "poly", bx0, bar_bot, bx1, bar_top)
    cuts(cell, "licon", bx0 + 0.08, bar_bot + 0.08, bx1 - 0.08, bar_top - 0.08, 0.17, 0.17)
    rect(cell, "npc", bx0 - 0.02, bar_bot - 0.02, bx1 + 0.02, bar_top + 0.02)
    rect(cell, "li", bx0, bar_bot + 0.08, bx1, bar_top - 0.08)
    cuts(cell, "mcon", bx0 + 0.08, bar_bot + 0.08, bx1 - 0.08, bar_top - 0.08, 0.17, 0.19)
    gate = rect(cell, "m1", bx0, bar_bot + 0.05, bx1, bar_top - 0.05)
    # implant and threshold layers
    rect(cell, "nsdm" if pol == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125)
    if lvt:
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
    if pol == "p" and well:
        rect(cell, "nwell", x - 0.18, bar_bot - 0.2, x + width + 0.18, y + w + 0.2)
    return {"sd": sd, "gate": gate, "box": (x, bar_bot, x + width, y + w + 0.13)}


def tap(cell, pol, x0, y0, x1, y1):
    """A substrate (pol 'p') or well (pol 'n') tap strip with contacts up to met1."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if pol == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, "li", x0, y0, x1, y1)
    # tap encloses its contacts by 0.12 along the strip
    if x1 - x0 > y1 - y0:
        cuts(cell, "licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.17)
    else:
        cuts(cell, "licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.17)
    cuts(cell, "mcon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.19)
    return rect(cell, "m1", x0, y0, x1, y1)


# MIM UNIT
def mim(cell, w, l, x, y):
    """A cap_mim_m3_1 unit: capm w by l at (x, y), its met3 bottom plate 0.2
    larger on each side, its top plate taken to met4 through a via3 array."""
    rect(cell, "capm", x, y, x + w, y + l)
    bot = rect(cell, "m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cuts(cell, "via3", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2, 0.2, 0.2)
    top = rect(cell, "m4", x + 0.135, y + 0.135, x + w - 0.135, y + l - 0.135)
    return {"bot": bot, "top": top}


# CAPACITOR ARRAY


# OTA1 AND CMFB
OTA_GAP = 0.8    # diffusion gap between transistors of a row, clears the implant and lvtn spacings
OTA_COL = 0.4    # half width of a met3 column


def ota_span(l, nf):
    return nf * l + (nf + 1) * SD


def ota_side(k):
    """0 or 1 for the k-th unit of two interleaved sides, in ABBA order."""
    return (k + 1) // 2 % 2


def ota_centre(box):
    return (box[0] + box[2]) / 2


def ota_mos_flipped(cell, kind, w, l, nf, x=0.0, y=0.0, well=True):
    """mos() mirrored about the middle of its diffusion, so its gate strip lies above."""
    scratch = gdstk.Cell("scratch")
    m = mos(scratch, kind, w, l, nf, x, y, well)
    axis = 2 * y + w
    for shape in scratch.polygons:
        cell.add(shape.mirror((0, axis / 2), (1, axis / 2)))

    def flip(b):
        return (b[0], axis - b[3], b[2], axis - b[1])

    return {"sd": [flip(b) for b in m["sd"]], "gate": flip(m["gate"]), "box": flip(m["box"])}


def ota_row(cell, y, parts, flip=False):
    """Transistors (kind, w, l, x, S/D nets, gate net) on one diffusion baseline y.
    Returns the met1 stripes and the gate strips, each by net."""
    stripes, gates = {}, {}
    for kind, w, l, x, nets, gate in parts:
        m = (ota_mos_flipped if flip else mos)(cell, kind, w, l, len(nets) - 1, x, y, False)
        gates.setdefault(gate, []).append(m["gate"])
        for net, box in zip(nets, m["sd"]):
            stripes.setdefault(net, []).append(box)
            # diode: drain stripe down over the poly to its own gate strip
            if net == gate and not flip:
                rect(cell, "m1", box[0], m["gate"][3] - 0.05, box[2], box[1] + 0.05)
    return stripes, gates


def ota_to_tap(cell, boxes, y):
    """Run met1 stripes on to the tap strip whose near edge is y."""
    for b in boxes:
        if y > b[3]:
            rect(cell, "m1", b[0], b[3] - 0.05, b[2], y + 0.1)
        else:
            rect(cell, "m1", b[0], y - 0.1, b[2], b[1] + 0.05)


def ota_strap(cell, boxes, y0, y1, reach=()):
    """A met2 strap from y0 to y1 over met1 stripes, stretched to the x values in reach."""
    xs = list(reach)
    for b in boxes:
        c = ota_centre(b)
        via(cell, "m1", "m2", c - 0.16, y0, c + 0.16, y1)
        xs += [c - 0.16, c + 0.16]
    return rect(cell, "m2", min(xs), y0, max(xs), y1)


def ota_bar(cell, boxes, reach=()):
    """Join gate strips on one baseline with met1, stretched to the x values in reach."""
    xs = list(reach) + [b[0] for b in boxes] + [b[2] for b in boxes]
    return rect(cell, "m1", min(xs), boxes[0][1], max(xs), boxes[0][3])


def ota_column(cell, x, y0, y1, straps=(), strips=()):
    """A met3 column at x, with via2 on to met2 straps and via stacks on to met1 strips."""
    rect(cell, "m3", x - OTA_COL, y0, x + OTA_COL, y1)
    for s in straps:
        via(cell, "m2", "m3", x - OTA_COL, s[1], x + OTA_COL, s[3])
    for s in strips:
        c = (s[1] + s[3]) / 2
        via(cell, "m1", "m3", x - OTA_COL, c - 0.2, x + OTA_COL, c + 0.2)


def ota_stack(cell, box, y0, y1):
    """A via stack from a met1 stripe up to met3, centred on the stripe."""
    c = ota_centre(box)
    via(cell, "m1", "m3", c - OTA_COL, y0, c + OTA_COL, y1)
    return (c - OTA_COL, y0, c + OTA_COL, y1)


def draw_ota1(lib):
    cell = lib.new_cell("adc_ota1")
    nch, lvt, pch = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"
    pins = {}

    # FLOORPLAN
    # Fingers stay in the width bin of the schematic's device (7 um and up
    # for every wide device), so the extracted fingers simulate as the units.
    # A row takes its diffusion height plus 2.1 um (tap above, gate strip
    # below), and more where the well changes. The units of the two sides
    # alternate in ABBA order in every row, so both sides share one centroid.
    x9 = 5.0
    xsrc = x9 + ota_span(3, 1) + OTA_GAP
    x13 = xsrc + ota_span(3, 17) + OTA_GAP
    width = snap(x13 + ota_span(3, 1) + 4.1)
    cx = snap(xsrc + ota_span(3, 17) / 2)
    y_sink, w_sink = 2.0, 2.0
    y_ncas, w_ncas = y_sink + w_sink + 2.1, 12.0
    y_pcas, w_pcas = y_ncas + w_ncas + 4.0, 13.75
    y_src = [y_pcas + w_pcas + 2.1 + k * 20.1 for k in range(3)]
    y_tail, w_tail = y_src[2] + 18 + 2.7, 4.375
    y_in, w_in = y_tail + w_tail + 1.6, 8.75
    height = snap(y_in + w_in + 2.65)
    tap_gap = 0.5

    # COLUMNS
    # The replica_fold and ncasc columns run over the drain stripes of the
    # replica source and of xm13 in every source row, and xm17, xm19, xm20 and
    # xm21 are placed under the columns that they join.
    x_avss = [0.9, width - 0.9]
    x_ibias = 3.8
    x_fold_n, x_tail, x_fold_p = cx - 3, cx, cx + 3
    x_sink_n, x_cmc, x_sink_p = cx - 5, cx, cx + 5
    x_outp, x_outn = cx - 13.5, cx + 13.5
    x_inn, x_inp = cx - 1.6, cx + 1.6
    x_replica_fold = xsrc + 17 * (3 + SD) + SD / 2
    x_ncasc = x13 + 3 + SD + SD / 2
    x_avdd = [2.5, x_ncasc + 1.6]
    x_replica_sink = x_replica_fold - 0.25
    x_cmref = x_replica_sink + 1 + SD

    # RAILS AND WELL
    rail_bottom = (0, 0, width, 1.0)
    via(cell, "m1", "m2", *rail_bottom)
    tap(cell, "p", 0.5, 0.25, width - 0.5, 0.85)
    rail_top = (0, height - 1.0, width, height)
    via(cell, "m1", "m2", *rail_top)
    tap(cell, "p", 0.5, height - 0.85, width - 0.5, height - 0.25)
    rect(cell, "nwell", 1.5, y_pcas - 1.9, width - 1.5, y_src[2] + 18 + tap_gap + 0.6 + 0.3)

    # COMMON-MODE SINKS
    nets = ["avss" if i % 2 == 0 else ("sink_n", "sink_p")[ota_side(i // 2)] for i in range(17)]
    x_sinks = cx - ota_span(1, 16) / 2
    x21 = x_replica_sink - SD / 2
    s, g = ota_row(cell, y_sink, [
        (nch, 2, 1, x_sinks, nets, "cmc"),
        (nch, 2, 1, x21, ["replica_sink", "avss"], "cmref"),
    ])
    tap_sink = tap(cell, "p", 0.5, y_sink + w_sink + tap_gap, width - 0.5, y_sink + w_sink + tap_gap + 0.6)
    ota_to_tap(cell, s["avss"], tap_sink[1])
    sink_n = ota_strap(cell, s["sink_n"], y_sink + 0.1, y_sink + 0.85, [x_sink_n - OTA_COL])
    sink_p = ota_strap(cell, s["sink_p"], y_sink + 1.15, y_sink + 1.9, [x_sink_p + OTA_COL])
    cmc = ota_bar(cell, g["cmc"])
    cmref_gate = ota_bar(cell, g["cmref"], [x_cmref + OTA_COL])
    replica_sink = ota_stack(cell, s["replica_sink"][0], y_sink + 0.1, y_sink + 0.9)
    ota_column(cell, x_cmc, 0, cmc[3], strips=[cmc])
    pins["cmc"] = [("m3", (x_cmc - OTA_COL, 0, x_cmc + OTA_COL, cmc[1]))]

    # CASCODE SINKS AND NCASC BIAS
    parts = []
    x = cx - (4 * ota_span(1, 2) + 3 * OTA_GAP) / 2
    for k in range(4):
        side = (("outn", "sink_n"), ("outp", "sink_p"))[ota_side(k)]
        parts.append((nch, 12, 1, x, [side[1], side[0], side[1]], "ncasc"))
        x += ota_span(1, 2) + OTA_GAP
    x20 = x_cmref - 1 - SD - SD / 2
    x15 = x20 - OTA_GAP - ota_span(2, 1)
    x14 = x15 - OTA_GAP - ota_span(1, 1)
    parts += [
        (nch, 12, 1, x14, ["ncasc_drop", "ncasc"], "ncasc"),
        (nch, 1.25, 2, x15, ["avss", "ncasc_drop"], "ncasc"),
        (nch, 3, 1, x20, ["replica_sink", "cmref"], "ncasc"),
    ]
    s, g = ota_row(cell, y_ncas, parts)
    tap_ncas = tap(cell, "p", 0.5, y_ncas + w_ncas + tap_gap, width - 0.5, y_ncas + w_ncas + tap_gap + 0.6)
    ota_to_tap(cell, s["avss"], tap_ncas[1])
    y = y_ncas
    n_sink_n = ota_strap(cell, s["sink_n"], y + 0.5, y + 1.5, [x_sink_n - OTA_COL])
    n_sink_p = ota_strap(cell, s["sink_p"], y + 2.5, y + 3.5, [x_sink_p + OTA_COL])
    n_outn = ota_strap(cell, s["outn"], y + 6.0, y + 7.5, [x_outn + OTA_COL])
    n_outp = ota_strap(cell, s["outp"], y + 9.0, y + 10.5, [x_outp - OTA_COL])
    ota_strap(cell, s["ncasc_drop"], y + 0.3, y + 1.0)
    n_replica_sink = ota_stack(cell, s["replica_sink"][0], y + 0.3, y + 1.1)
    n_cmref = ota_stack(cell, s["cmref"][0], y + 1.6, y + 2.4)
    n_ncasc = ota_bar(cell, g["ncasc"], [x_ncasc + OTA_COL])
    ota_column(cell, x_sink_n, sink_n[1], n_sink_n[3], [sink_n, n_sink_n])
    ota_column(cell, x_sink_p, sink_p[1], n_sink_p[3], [sink_p, n_sink_p])
    ota_column(cell, x_replica_sink, replica_sink[1], n_replica_sink[3])

    # avss ladders from the bottom rail through both ptaps
    for x0 in (0.5, width - 1.3):
        rect(cell, "m1", x0, 0.5, x0 + 0.8, tap_ncas[3])

    # OUTPUT PINS
    y_pin = y_ncas + w_ncas + 0.2
    outp_pin = rect(cell, "m2", 0, y_pin, x_outp + OTA_COL, y_pin + 1.8)
    outn_pin = rect(cell, "m2", x_outn - OTA_COL, y_pin, width, y_pin + 1.8)
    pins["outp"] = [("m2", outp_pin)]
    pins["outn"] = [("m2", outn_pin)]

    # CASCODES AND PCASC BIAS
    parts = []
    x = cx - (8 * ota_span(0.75, 2) + 7 * OTA_GAP) / 2
    for k in range(8):
        side = (("fold_n", "outn"), ("fold_p", "outp"))[ota_side(k)]
        parts.append((pch, 13.75, 0.75, x, [side[0], side[1], side[0]], "pcasc"))
        x += ota_span(0.75, 2) + OTA_GAP
    x19 = x_replica_fold - SD / 2
    x11 = x19 - OTA_GAP - ota_span(1, 1)
    x12 = x11 - OTA_GAP - ota_span(0.75, 2)
    parts += [
        (pch, 13.75, 0.75, x12, ["pcasc_drop", "pcasc", "pcasc_drop"], "pcasc"),
        (pch, 2.6, 1, x11, ["avdd", "pcasc_drop"], "pcasc"),
        (pch, 13.75, 0.75, x19, ["replica_fold", "cmref"], "pcasc"),
    ]
    s, g = ota_row(cell, y_pcas, parts)
    tap_pcas = tap(cell, "n", 1.8, y_pcas + w_pcas + tap_gap, width - 1.8, y_pcas + w_pcas + tap_gap + 0.6)
    ntaps = [tap(cell, "n", 1.8, y_pcas - 1.6, width - 1.8, y_pcas - 1.0), tap_pcas]
    ota_to_tap(cell, s["avdd"], tap_pcas[1])
    y = y_pcas
    p_fold_n = ota_strap(cell, s["fold_n"], y + 0.4, y + 1.4, [x_fold_n - OTA_COL])
    p_fold_p = ota_strap(cell, s["fold_p"], y + 2.0, y + 3.0, [x_fold_p + OTA_COL])
    p_outn = ota_strap(cell, s["outn"], y + 5.0, y + 6.5, [x_outn + OTA_COL])
    p_outp = ota_strap(cell, s["outp"], y + 8.0, y + 9.5, [x_outp - OTA_COL])
    ota_strap(cell, s["pcasc_drop"], y + 0.4, y + 1.4)
    p_cmref = ota_stack(cell, s["cmref"][0], y + 2.0, y + 2.8)
    p_replica_fold = ota_stack(cell, s["replica_fold"][0], y + 10.0, y + 10.8)
    p_pcasc = ota_bar(cell, g["pcasc"])
    ota_column(cell, x_outp, n_outp[1], p_outp[3], [outp_pin, n_outp, p_outp])
    ota_column(cell, x_outn, n_outn[1], p_outn[3], [outn_pin, n_outn, p_outn])
    ota_column(cell, x_cmref, 0, p_cmref[3], strips=[cmref_gate])
    pins["cmref"] = [("m3", (x_cmref - OTA_COL, 0, x_cmref + OTA_COL, cmref_gate[1]))]

    # FOLDING SOURCES
    # Each 54 um unit is one finger in each of the three rows.
    fold_straps = {"fold_n": [p_fold_n], "fold_p": [p_fold_p]}
    src_gates, src_ncasc, src_replica = [], [], []
    for y in y_src:
        nets = ["avdd" if i % 2 == 0 else ("fold_n", "fold_p")[ota_side(i // 2)] for i in range(17)] + ["replica_fold"]
        s, g = ota_row(cell, y, [
            (pch, 14.4, 3, x9, ["avdd", "pbias"], "pbias"),
            (pch, 18, 3, xsrc, nets, "pbias"),
            (pch, 14.4, 3, x13, ["avdd", "ncasc"], "pbias"),
        ])
        t = tap(cell, "n", 1.8, y + 18 + tap_gap, width - 1.8, y + 18 + tap_gap + 0.6)
        ntaps.append(t)
        ota_to_tap(cell, s["avdd"], t[1])
        fold_straps["fold_n"].append(ota_strap(cell, s["fold_n"], y + 5.0, y + 6.0, [x_fold_n - OTA_COL]))
        fold_straps["fold_p"].append(ota_strap(cell, s["fold_p"], y + 12.0, y + 13.0, [x_fold_p + OTA_COL]))
        src_replica.append(ota_stack(cell, s["replica_fold"][0], y + 8.6, y + 9.4))
        src_ncasc.append(ota_stack(cell, s["ncasc"][0], y + 8.6, y + 9.4))
        src_gates.append(ota_bar(cell, g["pbias"]))

    # TAIL AND BIAS
    x_tail0 = cx - ota_span(0.5, 17) / 2
    x_bias = x_tail0 + ota_span(0.5, 17) + OTA_GAP
    x_bias2 = x_bias + ota_span(0.5, 2) + OTA_GAP
    x17 = x_replica_fold - SD / 2 - 1 - SD
    nets = ["avss" if i % 2 == 0 else "tail" for i in range(17)] + ["replica_tail"]
    s, g = ota_row(cell, y_tail, [
        (nch, 3.5, 0.5, x_tail0, nets, "ibias"),
        (nch, 4, 0.5, x_bias, ["ibias", "avss", "pbias"], "ibias"),
        (nch, 4, 0.5, x_bias2, ["avss", "pcasc"], "ibias"),
        (lvt, 4.375, 1, x17, ["replica_tail", "replica_fold"], "ncasc"),
    ])
    tap_tail = tap(cell, "p", 0.5, y_tail + w_tail + tap_gap, width - 0.5, y_tail + w_tail + tap_gap + 0.6)
    ota_to_tap(cell, s["avss"], tap_tail[1])
    y = y_tail
    t_tail = ota_strap(cell, s["tail"], y + 0.3, y + 1.1, [x_tail - OTA_COL, x_tail + OTA_COL])
    ota_strap(cell, s["replica_tail"], y + 2.5, y + 3.2)
    t_pbias = ota_stack(cell, s["pbias"][0], y + 0.3, y + 1.1)
    t_pcasc = ota_stack(cell, s["pcasc"][0], y + 0.3, y + 1.1)
    t_replica_fold = ota_stack(cell, s["replica_fold"][0], y + 0.3, y + 1.1)
    t_ibias = ota_bar(cell, g["ibias"], [x_ibias - OTA_COL])
    t_ncasc = ota_bar(cell, g["ncasc"], [x_ncasc + OTA_COL])
    ota_column(cell, ota_centre(t_pbias), src_gates[0][1], t_pbias[3], strips=src_gates)
    ota_column(cell, ota_centre(t_pcasc), p_pcasc[1], t_pcasc[3], strips=[p_pcasc])
    ota_column(cell, x_replica_fold, p_replica_fold[1], t_replica_fold[3])
    ota_column(cell, x_ncasc, n_ncasc[1], t_ncasc[3], strips=[n_ncasc, t_ncasc])
    ota_column(cell, x_ibias, 0, t_ibias[3], strips=[t_ibias])
    pins["ibias"] = [("m3", (x_ibias - OTA_COL, 0, x_ibias + OTA_COL, t_ibias[1]))]

    # INPUT PAIR
    # Each device is two pairs of fingers, in ABBA order with inn outside and a
    # dummy at each end, drawn with the gates on top next to the input pins.
    a, b = ["tail", "fold_p", "tail"], ["tail", "fold_n", "tail"]
    x = cx - (2 * ota_span(1, 1) + 4 * ota_span(1, 2) + 5 * OTA_GAP) / 2
    parts = []
    for nets, gate, nf in [(["avss", "avss"], "avss", 1), (a, "inn", 2), (b, "inp", 2),
                           (b, "inp", 2), (a, "inn", 2), (["avss", "avss"], "avss", 1)]:
        parts.append((lvt, w_in, 1, x, nets, gate))
        x += ota_span(1, nf) + OTA_GAP
    s, g = ota_row(cell, y_in, parts, flip=True)
    ota_to_tap(cell, s["avss"], tap_tail[3])
    y = y_in
    i_tail = ota_strap(cell, s["tail"], y + 0.3, y + 1.1, [x_tail - OTA_COL, x_tail + OTA_COL])
    fold_straps["fold_n"].append(ota_strap(cell, s["fold_n"], y + 3.0, y + 4.0, [x_fold_n - OTA_COL]))
    fold_straps["fold_p"].append(ota_strap(cell, s["fold_p"], y + 5.0, y + 6.0, [x_fold_p + OTA_COL]))
    ota_column(cell, x_tail, t_tail[1], i_tail[3], [t_tail, i_tail])
    for net, x in (("fold_n", x_fold_n), ("fold_p", x_fold_p)):
        ota_column(cell, x, fold_straps[net][0][1], fold_straps[net][-1][3], fold_straps[net])

    # input gates: inp joined on met1, inn through a met2 bridge above
    inp = ota_bar(cell, g["inp"])
    y_bridge = inp[3] + 0.3
    for gate in g["inn"]:
        c = ota_centre(gate)
        rect(cell, "m1", c - 0.3, gate[1], c + 0.3, y_bridge + 0.5)
        via(cell, "m1", "m2", c - 0.3, y_bridge, c + 0.3, y_bridge + 0.5)
    bridge = rect(cell, "m2", ota_centre(g["inn"][0]) - 0.3, y_bridge, ota_centre(g["inn"][1]) + 0.3, y_bridge + 0.5)
    for gate in g["avss"]:
        c = ota_centre(gate)
        rect(cell, "m1", c - 0.3, gate[1], c + 0.3, rail_top[1] + 0.1)
    ota_column(cell, x_inp, inp[1] - 0.085, height, strips=[inp])
    ota_column(cell, x_inn, bridge[1], height, [bridge])
    pins["inp"] = [("m3", (x_inp - OTA_COL, inp[3] + 0.2, x_inp + OTA_COL, height))]
    pins["inn"] = [("m3", (x_inn - OTA_COL, bridge[3], x_inn + OTA_COL, height))]

    # avss shields beside and between the inputs
    shields = [cx - 3.2, cx, cx + 3.2]
    for x in shields:
        ota_column(cell, x, inp[1], height, [rail_top])

    # SUPPLIES
    for x in x_avss:
        ota_column(cell, x, 0, height, [rail_bottom, rail_top], [tap_sink, tap_tail])
    for x in x_avdd:
        ota_column(cell, x, 0, ntaps[-1][3], strips=ntaps)
    pins["avss"] = [("m2", rail_bottom), ("m2", rail_top)] + [("m3", (x - OTA_COL, 0, x + OTA_COL, height)) for x in x_avss]
    pins["avss"] += [("m3", (x - OTA_COL, rail_top[1], x + OTA_COL, height)) for x in shields]
    pins["avdd"] = [("m3", (x - OTA_COL, 0, x + OTA_COL, ntaps[-1][1])) for x in x_avdd]
    return cell, {net: [(layer, tuple(snap(v) for v in box)) for layer, box in shapes]
                  for net, shapes in pins.items()}


# SWITCHES AND BOOTSTRAP


# TOP CELL
def main(out):
    lib = gdstk.Library("adc_mdac1")
    top = lib.new_cell("adc_mdac1")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/adc_mdac1.gds")
