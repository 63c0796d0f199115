"""The kit's layers, vias and device primitives shared by the layout scripts.

Units are micrometres on the kit's 5 nm grid. Every wire is drawn by the
block's own script.
"""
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
