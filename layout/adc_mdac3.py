import os
import sys

import gdstk

from kit import SD, label, mim, mos, rect, snap, tap, via


# CAPACITOR ARRAY
UNIT = 11.0
PLATE = UNIT + 0.4
GAP_X = 3.6
GAP_Y = 2.4
PITCH_X = PLATE + GAP_X
PITCH_Y = PLATE + GAP_Y
ARRAY_X0 = 4.0
ARRAY_Y0 = 5.0
CAPM_CLEAR = 1.35  # foreign met3 to capm (capm.11, capm.2b)
STRIP = 1.5  # avss met3 along the array's sides
GRID_SIZE = 4

# Core units, top row first. Cs of both sides lies on one diagonal and Cf on
# the other, so a linear gradient moves the two sides' gains in opposite
# directions and the differential gain keeps its value.
GROUPS = {"A": ("csp", "sump"), "B": ("cfp", "sump"), "C": ("csn", "sumn"), "D": ("cfn", "sumn")}
CORE = ["AB", "DC"]

# bottom-plate track centres above the plate's lower edge, Cf below Cs as in
# the switch cells
TRACK = {"cfp": 4.35, "csp": 7.05, "cfn": 4.35, "csn": 7.05}


def plate_origin(column, row):
    return ARRAY_X0 + column * PITCH_X, ARRAY_Y0 + row * PITCH_Y


def gap_x(k):
    """x range of the vertical channel right of grid column k."""
    x0 = ARRAY_X0 + k * PITCH_X + PLATE
    return x0, x0 + GAP_X


def gap_y(k):
    """y range of the horizontal channel above grid row k."""
    y0 = ARRAY_Y0 + k * PITCH_Y + PLATE
    return y0, y0 + GAP_Y


def dummy_tie(cell, tab, top):
    """Both plates of a dummy onto an avss met3 tab through via3 where the
    tab and the top plate's met4 extension overlap."""
    rect(cell, "m3", *tab)
    via(cell, "m3", "m4", max(tab[0], top[0]), max(tab[1], top[1]), min(tab[2], top[2]), min(tab[3], top[3]))
    rect(cell, "m4", *top)


def draw_array(lib):
    cell = lib.new_cell("adc_mdac3_array")
    last = GRID_SIZE - 1
    width = 2 * ARRAY_X0 + GRID_SIZE * PITCH_X - GAP_X
    plates_top = ARRAY_Y0 + last * PITCH_Y + PLATE
    rail_y0 = plates_top + CAPM_CLEAR - 0.2
    height = rail_y0 + 1.5
    plane_y1 = ARRAY_Y0 + 0.2 - CAPM_CLEAR
    middle = width / 2
    pins = {net: [] for net in ("csp", "cfp", "csn", "cfn", "sump", "sumn", "avss")}

    # UNITS
    for row in range(GRID_SIZE):
        for column in range(GRID_SIZE):
            x, y = plate_origin(column, row)
            mim(cell, UNIT, UNIT, x + 0.2, y + 0.2)

    # AVSS PLANE, RAIL AND SIDE STRIPS
    # The channels carry no shield, since a shield under a spine would load
    # the summing node. Every track that crosses a spine belongs to that
    # spine's own side, and Cs and Cf cross it alike.
    rect(cell, "m3", 0, 0, width, plane_y1)
    via(cell, "m3", "m4", 0, rail_y0, width, height)
    for x0 in (0, width - STRIP):
        rect(cell, "m3", x0, 0, x0 + STRIP, height)
    pins["avss"].append(("m3", (0, 0, width, snap(plane_y1))))
    pins["avss"].append(("m4", (0, snap(rail_y0), width, snap(height))))

    # DUMMY RING
    # Dummies in the outer columns tie onto the side strips, the others onto
    # their neighbour in the outer column, across the channel on met3.
    band = (4.7, 6.7)
    for row in range(GRID_SIZE):
        for column in range(GRID_SIZE):
            if 0 < row < last and 0 < column < last:
                continue
            x, y = plate_origin(column, row)
            if column == 0:
                dummy_tie(cell, (STRIP, y + band[0], x, y + band[1]), (x - 1.0, y + band[0], x + 1.0, y + band[1]))
            elif column == last:
                dummy_tie(cell, (x + PLATE, y + band[0], width - STRIP, y + band[1]),
                          (x + PLATE - 1.0, y + band[0], x + PLATE + 1.0, y + band[1]))
            elif column == 1:
                g0, g1 = gap_x(0)
                dummy_tie(cell, (g0, y + band[0], g1, y + band[1]), (g1 - 1.0, y + band[0], x + 1.0, y + band[1]))
            else:
                g0, g1 = gap_x(last - 1)
                dummy_tie(cell, (g0, y + band[0], g1, y + band[1]),
                          (x + PLATE - 1.0, y + band[0], g0 + 1.0, y + band[1]))

    # UNIT STUBS
    # Every unit has the same bottom-plate tab (via2 to its met2 track, on the
    # side of its own switch cell, mirrored for the minus side) and the same
    # met4 top-plate stub, up into the channel above the plus-side row or down
    # into the channel below the minus-side row. Each track runs from its tab
    # to the array's edge only, since the track's own capacitance loads the
    # stage that drives it.
    for r, line in enumerate(CORE):
        row = last - 1 - r
        for c, group in enumerate(line):
            column = c + 1
            bottom, top = GROUPS[group]
            x, y = plate_origin(column, row)
            ty = y + TRACK[bottom]
            if top == "sump":
                via(cell, "m2", "m3", x - 0.6, ty - 0.5, x, ty + 0.5)
                track = rect(cell, "m2", 0, ty - 0.25, x, ty + 0.25)
            else:
                via(cell, "m2", "m3", x + PLATE, ty - 0.5, x + PLATE + 0.6, ty + 0.5)
                track = rect(cell, "m2", x + PLATE, ty - 0.25, width, ty + 0.25)
            pins[bottom].append(("m2", track))
            cx = x + PLATE / 2
            if top == "sump":
                hy = sum(gap_y(row)) / 2
                rect(cell, "m4", cx - 1.0, y + PLATE - 1.0, cx + 1.0, hy + 0.3)
            else:
                hy = sum(gap_y(row - 1)) / 2
                rect(cell, "m4", cx - 1.0, hy - 0.3, cx + 1.0, y + 1.0)

    # TOP-PLATE SEGMENTS AND SPINES
    # Sump runs in the channel above the core and joins the left spine, sumn
    # in the channel below it and joins the right one.
    run_y = (2.4, 3.0)
    spine = {k: sum(gap_x(k)) / 2 for k in (0, last - 1)}
    left_core = plate_origin(1, 0)[0]
    right_core = plate_origin(last - 1, 0)[0] + PLATE
    hy = sum(gap_y(last - 1)) / 2
    rect(cell, "m4", spine[0] - 0.3, hy - 0.3, right_core, hy + 0.3)
    hy = sum(gap_y(0)) / 2
    rect(cell, "m4", left_core, hy - 0.3, spine[last - 1] + 0.3, hy + 0.3)
    # Sump's spine ends at its segment above the core. Sumn's runs on to the
    # channel between the core rows, so that it passes its own side's Cs unit
    # as sump's does, and no further.
    for k, j in ((0, last - 1), (last - 1, 1)):
        rect(cell, "m4", spine[k] - 0.3, run_y[0], spine[k] + 0.3, sum(gap_y(j)) / 2 + 0.3)

    # SUMMING-NODE PINS
    rect(cell, "m4", spine[0] - 0.3, run_y[0], middle - 1.2, run_y[1])
    rect(cell, "m4", middle + 1.2, run_y[0], spine[last - 1] + 0.3, run_y[1])
    pins["sump"].append(("m4", rect(cell, "m4", middle - 1.8, 0, middle - 1.2, run_y[1])))
    pins["sumn"].append(("m4", rect(cell, "m4", middle + 1.2, 0, middle + 1.8, run_y[1])))
    for x0, x1, y1 in ((middle - 0.6, middle + 0.6, 4.0), (middle - 3.0, middle - 2.4, 1.8),
                       (middle + 2.4, middle + 3.0, 1.8)):
        via(cell, "m3", "m4", x0, 0, x1, y1)
        pins["avss"].append(("m4", (snap(x0), 0, snap(x1), y1)))
    return cell, pins


# CMFB
# Eight transmission gates in two rows under one nwell, the start devices at
# the ends of the rows, the four MIMs beside them (plus side left, minus side
# right), and six met3 track levels above.
SWITCH_PITCH = 2.0
NFET_Y = 2.6
PFET_Y = 6.0  # 0.4 um of well clearance above the 2 um clamp nfets
TRACK_Y = 8.5
TRACK_PITCH = 0.9
LEVEL = {"vcm": 0, "refresh_out_p": 1, "refresh_out_n": 1, "refresh_cm_p": 2, "refresh_cm_n": 2,
         "outp": 3, "outn": 3, "cmref": 4, "cmc": 5}
# left and right terminal of each gate and its nfet clock, left to right
GATES = [("outp", "refresh_out_p", "pt"), ("cmc", "refresh_cm_p", "pt"),
         ("refresh_out_p", "vcm", "pr"), ("cmref", "refresh_cm_p", "pr"),
         ("cmref", "refresh_cm_n", "pr"), ("vcm", "refresh_out_n", "pr"),
         ("refresh_cm_n", "cmc", "pt"), ("refresh_out_n", "outn", "pt")]
# column, left and right terminal of each start device, gate on rst
START = [(-1, "outp", "vcm"), (8, "vcm", "outn"), (9, "cmref", "cmc")]
START_L = 0.5
# The output clamps are transmission gates, the pfet above the nfet in the
# same column with its gate on rstb.
CLAMPS = (-1, 8)
CLAMP_L = 0.35
CLAMP_W = {"n": 2, "p": 4}
NTAP_Y = PFET_Y + CLAMP_W["p"] + 0.4
SENSE = 6.92
REFRESH = 4.85


def track(net):
    y = TRACK_Y + LEVEL[net] * TRACK_PITCH
    return y, y + 0.5


def gate_buses(cell, devices, y, clock_upper, clock_lower):
    """Upper m1 bus under the gates of one clock (contiguous columns), lower
    m1 bus for the other; returns their boxes."""
    upper = [d["gate"] for d, clock in devices if clock == clock_upper]
    upper_box = rect(cell, "m1", min(g[0] for g in upper), y - 0.87, max(g[2] for g in upper), y - 0.53)
    lower = [d["gate"] for d, clock in devices]
    lower_box = rect(cell, "m1", min(g[0] for g in lower), y - 1.35, max(g[2] for g in lower), y - 1.01)
    for d, clock in devices:
        if clock == clock_lower:
            g = d["gate"]
            rect(cell, "m1", g[0], y - 1.01, g[2], g[1])
    return upper_box, lower_box


def draw_cmfb(lib):
    cell = lib.new_cell("adc_mdac3_cmfb")
    sense_plate = SENSE + 0.4
    refresh_plate = REFRESH + 0.4
    start_span = START_L + 2 * SD
    x_first = sense_plate + 1.5 + refresh_plate + 3.2
    x0 = x_first - min(k for k, _, _ in START) * SWITCH_PITCH
    x_end = x0 + max(k for k, _, _ in START) * SWITCH_PITCH + start_span
    width = x_first + x_end
    height = track("cmc")[1]
    pins = {}

    # SWITCHES
    nfets, pfets = [], []
    for k, (_, _, clock) in enumerate(GATES):
        x = x0 + k * SWITCH_PITCH
        nfets.append((mos(cell, "nfet_01v8_lvt", 1, 0.35, 1, x, NFET_Y), clock))
        pfets.append((mos(cell, "pfet_01v8_lvt", 1, 0.35, 1, x, PFET_Y, well=False), clock + "b"))
    rect(cell, "nwell", x_first - 1.7, PFET_Y - 1.0, x_end + 1.7, NTAP_Y + 0.7)
    ptap = tap(cell, "p", x_first - 1.5, 0.6, x_end + 1.5, 1.1)
    ntap = tap(cell, "n", x_first - 1.5, NTAP_Y, x_end + 1.5, NTAP_Y + 0.5)

    # START DEVICES
    start, clamp_p = {}, {}
    for k, _, _ in START:
        x = x0 + k * SWITCH_PITCH
        if k in CLAMPS:
            start[k] = mos(cell, "nfet_01v8_lvt", CLAMP_W["n"], CLAMP_L, 1, x, NFET_Y)
            clamp_p[k] = mos(cell, "pfet_01v8_lvt", CLAMP_W["p"], CLAMP_L, 1, x, PFET_Y, well=False)
        else:
            start[k] = mos(cell, "nfet_01v8", 1, START_L, 1, x, NFET_Y)

    # TERMINALS
    # Each terminal rises on met2 from the nfet, through the pfet, to its track.
    reach = {}
    for k, (left, right, _) in enumerate(GATES):
        for net, sd in zip((left, right), nfets[k][0]["sd"]):
            xc = (sd[0] + sd[2]) / 2
            for yd in (NFET_Y, PFET_Y):
                via(cell, "m1", "m2", xc - 0.16, yd + 0.9, xc + 0.16, yd + 1.22)
            y0, y1 = track(net)
            rect(cell, "m2", xc - 0.185, NFET_Y + 0.9, xc + 0.185, y1)
            via(cell, "m2", "m3", xc - 0.185, y0, xc + 0.185, y1)
            reach.setdefault(net, []).append(xc)
    for k, left, right in START:
        for net, sd in zip((left, right), start[k]["sd"]):
            xc = (sd[0] + sd[2]) / 2
            for yd in (NFET_Y, PFET_Y) if k in CLAMPS else (NFET_Y,):
                via(cell, "m1", "m2", xc - 0.16, yd + 0.9, xc + 0.16, yd + 1.22)
            y0, y1 = track(net)
            rect(cell, "m2", xc - 0.185, NFET_Y + 0.9, xc + 0.185, y1)
            via(cell, "m2", "m3", xc - 0.185, y0, xc + 0.185, y1)
            reach[net].append(xc)

    # RESET GATES
    # The left device and the right pair each come down on met2 to the bottom
    # edge, and the top cell joins the two in its channel.
    gate = start[-1]["gate"]
    xd = (gate[0] + gate[2]) / 2
    rect(cell, "m1", gate[0], 1.25, gate[2], gate[3])
    via(cell, "m1", "m2", xd - 0.25, 1.25, xd + 0.25, 1.59)
    pins["rst"] = [("m2", rect(cell, "m2", xd - 0.25, 0, xd + 0.25, 1.59))]
    left, right = start[8]["gate"], start[9]["gate"]
    xd = (left[2] + right[0]) / 2
    rect(cell, "m1", left[0], 1.25, right[2], right[3])
    via(cell, "m1", "m2", xd - 0.25, 1.25, xd + 0.25, 1.59)
    pins["rst"].append(("m2", rect(cell, "m2", xd - 0.25, 0, xd + 0.25, 1.59)))

    # The clamp pfets' gates run on met1 into the free column gap beside them
    # and come down on met2 between the terminal risers.
    pins["rstb"] = []
    for k, xd in ((-1, x0 - SWITCH_PITCH + 1.465), (8, x0 + 7 * SWITCH_PITCH + 1.465)):
        gate = clamp_p[k]["gate"]
        rect(cell, "m1", min(gate[0], xd - 0.25), gate[1], max(gate[2], xd + 0.25), gate[3])
        via(cell, "m1", "m2", xd - 0.25, gate[1] - 0.055, xd + 0.25, gate[3] + 0.055)
        pins["rstb"].append(("m2", rect(cell, "m2", xd - 0.25, 0, xd + 0.25, gate[3] + 0.055)))

    # CLOCKS AND SUPPLIES
    gaps = [x0 + k * SWITCH_PITCH + 1.465 for k in range(7)]
    n_upper, n_lower = gate_buses(cell, nfets, NFET_Y, "pr", "pt")
    p_upper, p_lower = gate_buses(cell, pfets, PFET_Y, "prb", "ptb")
    drops = [("pt", gaps[0], n_lower), ("pr", gaps[2], n_upper), ("prb", gaps[4], p_upper),
             ("ptb", gaps[6], p_lower), ("avdd", x_first - 1.0, ntap), ("avss", x_end + 1.0, ptap)]
    for net, xd, box in drops:
        via(cell, "m1", "m2", xd - 0.25, box[1], xd + 0.25, box[3])
        pins[net] = [("m2", rect(cell, "m2", xd - 0.25, 0, xd + 0.25, box[3]))]
    y0, y1 = track("vcm")
    pins["vcm"] = [("m3", rect(cell, "m3", gaps[3] - 0.25, 0, gaps[3] + 0.25, y1))]

    # CAPACITORS
    # Top plates rise on met4 to their tracks. Bottom plates leave through a
    # met3 tab with via3 above the plate, since a met3 tab would cross tracks.
    caps = [(0.0, SENSE, "outp", "cmc", 4.5, 1.2, False), (0.0, SENSE, "outn", "cmc", 4.5, 1.2, True),
            (sense_plate + 1.5, REFRESH, "refresh_out_p", "refresh_cm_p", 3.7, 0.9, False),
            (sense_plate + 1.5, REFRESH, "refresh_out_n", "refresh_cm_n", 3.7, 0.9, True)]
    for xp, size, top_net, bottom_net, top_dx, tab_dx, mirror in caps:
        plate = size + 0.4
        xa = width - xp - plate if mirror else xp
        top_x = xa + plate - top_dx - 0.6 if mirror else xa + top_dx
        tab_x = xa + plate - tab_dx - 0.6 if mirror else xa + tab_dx
        mim(cell, size, size, xa + 0.2, 0.2)
        y0, y1 = track(top_net)
        rect(cell, "m4", top_x, plate - 1.5, top_x + 0.6, y1)
        via(cell, "m3", "m4", top_x, y0, top_x + 0.6, y1)
        reach[top_net].append(top_x + 0.3)
        # via3 0.1 above the plate keeps its met4 0.4 from the wide top plate (met4.5b)
        rect(cell, "m3", tab_x - 0.2, plate - 0.1, tab_x + 0.8, plate + 0.9)
        via(cell, "m3", "m4", tab_x - 0.2, plate + 0.1, tab_x + 0.8, plate + 0.9)
        y0, y1 = track(bottom_net)
        rect(cell, "m4", tab_x, plate + 0.1, tab_x + 0.6, y1)
        via(cell, "m3", "m4", tab_x, y0, tab_x + 0.6, y1)
        reach[bottom_net].append(tab_x + 0.3)

    # TRACKS
    for net, xs in reach.items():
        y0, y1 = track(net)
        xa, xb = min(xs) - 0.3, max(xs) + 0.3
        if net == "outp":
            xa = 0
        if net == "outn":
            xb = width
        box = rect(cell, "m3", xa, y0, xb, y1)
        if net in ("outp", "outn", "cmc"):
            pins[net] = [("m3", box)]
    y0, _ = track("cmref")
    pins["cmref"] = [("m2", rect(cell, "m2", gaps[3] - 0.25, y0, gaps[3] + 0.25, height))]
    via(cell, "m2", "m3", gaps[3] - 0.25, y0, gaps[3] + 0.25, y0 + 0.5)
    return cell, pins


# OTA3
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


def draw_ota3(lib, width):
    cell = lib.new_cell("adc_mdac3_ota3")
    nch, lvt, pch = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"
    pins = {}

    # FLOORPLAN
    # Every finger is one unit of the schematic. The units of the two sides
    # alternate in ABBA order in every row, so both sides share one centroid.
    # The cell is as wide as the CMFB below it plus a margin each side, where
    # the supply and bias columns run down past the CMFB.
    width = snap(width)
    cx = snap(width / 2)
    y_sink, w_sink = 2.0, 2.0
    y_ncas, w_ncas = y_sink + w_sink + 2.1, 3.0
    y_pcas, w_pcas = y_ncas + w_ncas + 4.0, 6.0
    y_src, w_src = y_pcas + w_pcas + 2.1, 6.5
    w_tail = 1.0
    y_tail = [y_src + w_src + 2.7 + k * (w_tail + 2.1) for k in range(4)]
    y_in, w_in = y_tail[-1] + w_tail + 1.6, 2.2
    y_inp, y_inn = y_in + w_in + 0.9, y_in + w_in + 2.3
    height = snap(y_inn + 1.3 + 1.0)
    tap_gap = 0.5
    pair_span = 8 * ota_span(0.5, 2) + 7 * OTA_GAP

    # COLUMNS
    x_avss = [0.9, width - 0.9]
    x_avdd = [2.3, width - 2.3]
    x_nbias, x_pbias = 3.7, 5.1
    x_pcasc, x_ncasc = width - 5.1, width - 3.7
    x_fold_n, x_tail, x_fold_p = cx - 3, cx, cx + 3
    x_sink_n, x_cmc, x_sink_p = cx - 5, cx, cx + 5
    x_outp, x_outn = cx - 12.5, cx + 12.5
    x_inn, x_inp = cx - 1.4, cx + 1.4

    # RAILS AND WELL
    rail_bottom = (0, 0, width, 1.0)
    via(cell, "m1", "m2", *rail_bottom)
    tap(cell, "p", 0.5, 0.25, width - 0.5, 0.85)
    rail_top = (0, height - 1.0, width, height)
    via(cell, "m1", "m2", *rail_top)
    tap(cell, "p", 0.5, height - 0.85, width - 0.5, height - 0.25)
    rect(cell, "nwell", 1.5, y_pcas - 1.9, width - 1.5, y_src + w_src + tap_gap + 0.6 + 0.3)

    # COMMON-MODE SINKS
    nets = ["avss" if i % 2 == 0 else ("sink_n", "sink_p")[ota_side(i // 2)] for i in range(17)]
    s, g = ota_row(cell, y_sink, [(nch, w_sink, 1, cx - ota_span(1, 16) / 2, nets, "cmc")])
    tap_sink = tap(cell, "p", 0.5, y_sink + w_sink + tap_gap, width - 0.5, y_sink + w_sink + tap_gap + 0.6)
    ota_to_tap(cell, s["avss"], tap_sink[1])
    sink_n = ota_strap(cell, s["sink_n"], y_sink + 0.1, y_sink + 0.85, [x_sink_n - OTA_COL])
    sink_p = ota_strap(cell, s["sink_p"], y_sink + 1.15, y_sink + 1.9, [x_sink_p + OTA_COL])
    cmc = ota_bar(cell, g["cmc"])
    ota_column(cell, x_cmc, 0, cmc[3], strips=[cmc])
    pins["cmc"] = [("m3", (x_cmc - OTA_COL, 0, x_cmc + OTA_COL, cmc[1]))]

    # NMOS CASCODES
    parts = []
    x = cx - pair_span / 2
    for k in range(8):
        side = (("outn", "sink_n"), ("outp", "sink_p"))[ota_side(k)]
        parts.append((nch, w_ncas, 0.5, x, [side[1], side[0], side[1]], "ncasc"))
        x += ota_span(0.5, 2) + OTA_GAP
    s, g = ota_row(cell, y_ncas, parts)
    tap_ncas = tap(cell, "p", 0.5, y_ncas + w_ncas + tap_gap, width - 0.5, y_ncas + w_ncas + tap_gap + 0.6)
    y = y_ncas
    # the output straps alternate with the sink straps, not side by side
    n_sink_n = ota_strap(cell, s["sink_n"], y + 0.15, y + 0.55, [x_sink_n - OTA_COL])
    n_outn = ota_strap(cell, s["outn"], y + 0.85, y + 1.25, [x_outn + OTA_COL])
    n_sink_p = ota_strap(cell, s["sink_p"], y + 1.55, y + 1.95, [x_sink_p + OTA_COL])
    n_outp = ota_strap(cell, s["outp"], y + 2.25, y + 2.65, [x_outp - OTA_COL])
    n_ncasc = ota_bar(cell, g["ncasc"], [x_ncasc + OTA_COL])
    ota_column(cell, x_sink_n, sink_n[1], n_sink_n[3], [sink_n, n_sink_n])
    ota_column(cell, x_sink_p, sink_p[1], n_sink_p[3], [sink_p, n_sink_p])
    ota_column(cell, x_ncasc, 0, n_ncasc[3], strips=[n_ncasc])
    pins["ncasc"] = [("m3", (x_ncasc - OTA_COL, 0, x_ncasc + OTA_COL, n_ncasc[1]))]

    # The output pins pass over this tap, so it joins the rail on met1 at
    # the edges and carries no via stack of its own.
    for x0 in (0.5, width - 1.3):
        rect(cell, "m1", x0, 0.5, x0 + 0.8, tap_ncas[3])

    # OUTPUT PINS
    # between the taps, clear of any met1
    y_pin = y_ncas + w_ncas + tap_gap + 0.6 + 0.25
    outp_pin = rect(cell, "m2", 0, y_pin, x_outp + OTA_COL, y_pin + 0.5)
    outn_pin = rect(cell, "m2", x_outn - OTA_COL, y_pin, width, y_pin + 0.5)
    pins["outp"] = [("m2", outp_pin)]
    pins["outn"] = [("m2", outn_pin)]

    # PMOS CASCODES
    parts = []
    x = cx - pair_span / 2
    for k in range(8):
        side = (("fold_n", "outn"), ("fold_p", "outp"))[ota_side(k)]
        parts.append((pch, w_pcas, 0.5, x, [side[0], side[1], side[0]], "pcasc"))
        x += ota_span(0.5, 2) + OTA_GAP
    s, g = ota_row(cell, y_pcas, parts)
    tap_pcas = tap(cell, "n", 1.8, y_pcas + w_pcas + tap_gap, width - 1.8, y_pcas + w_pcas + tap_gap + 0.6)
    ntaps = [tap(cell, "n", 1.8, y_pcas - 1.6, width - 1.8, y_pcas - 1.0), tap_pcas]
    y = y_pcas
    p_fold_n = ota_strap(cell, s["fold_n"], y + 0.4, y + 1.2, [x_fold_n - OTA_COL])
    p_outn = ota_strap(cell, s["outn"], y + 1.8, y + 2.6, [x_outn + OTA_COL])
    p_fold_p = ota_strap(cell, s["fold_p"], y + 3.2, y + 4.0, [x_fold_p + OTA_COL])
    p_outp = ota_strap(cell, s["outp"], y + 4.6, y + 5.4, [x_outp - OTA_COL])
    p_pcasc = ota_bar(cell, g["pcasc"], [x_pcasc + OTA_COL])
    ota_column(cell, x_outp, n_outp[1], p_outp[3], [outp_pin, n_outp, p_outp])
    ota_column(cell, x_outn, n_outn[1], p_outn[3], [outn_pin, n_outn, p_outn])
    ota_column(cell, x_pcasc, 0, p_pcasc[3], strips=[p_pcasc])
    pins["pcasc"] = [("m3", (x_pcasc - OTA_COL, 0, x_pcasc + OTA_COL, p_pcasc[1]))]

    # FOLDING SOURCES
    nets = ["avdd" if i % 2 == 0 else ("fold_n", "fold_p")[ota_side(i // 2)] for i in range(17)]
    s, g = ota_row(cell, y_src, [(pch, w_src, 1, cx - ota_span(1, 16) / 2, nets, "pbias")])
    t = tap(cell, "n", 1.8, y_src + w_src + tap_gap, width - 1.8, y_src + w_src + tap_gap + 0.6)
    ntaps.append(t)
    ota_to_tap(cell, s["avdd"], t[1])
    y = y_src
    s_fold_n = ota_strap(cell, s["fold_n"], y + 1.0, y + 2.0, [x_fold_n - OTA_COL])
    s_fold_p = ota_strap(cell, s["fold_p"], y + 3.5, y + 4.5, [x_fold_p + OTA_COL])
    s_pbias = ota_bar(cell, g["pbias"], [x_pbias - OTA_COL])
    ota_column(cell, x_pbias, 0, s_pbias[3], strips=[s_pbias])
    pins["pbias"] = [("m3", (x_pbias - OTA_COL, 0, x_pbias + OTA_COL, s_pbias[1]))]

    # TAIL
    # 32 units in four rows of eight
    tail_straps, tail_gates, ptaps = [], [], [tap_sink]
    for y in y_tail:
        nets = ["avss" if i % 2 == 0 else "tail" for i in range(9)]
        s, g = ota_row(cell, y, [(nch, w_tail, 2, cx - ota_span(2, 8) / 2, nets, "nbias")])
        t = tap(cell, "p", 0.5, y + w_tail + tap_gap, width - 0.5, y + w_tail + tap_gap + 0.6)
        ptaps.append(t)
        ota_to_tap(cell, s["avss"], t[1])
        tail_straps.append(ota_strap(cell, s["tail"], y + 0.2, y + 0.8, [x_tail - OTA_COL, x_tail + OTA_COL]))
        tail_gates.append(ota_bar(cell, g["nbias"], [x_nbias - OTA_COL]))
    ota_column(cell, x_nbias, 0, tail_gates[-1][3], strips=tail_gates)
    pins["nbias"] = [("m3", (x_nbias - OTA_COL, 0, x_nbias + OTA_COL, tail_gates[0][1]))]

    # INPUT PAIR
    # Eight two-finger devices in ABBA order, drawn with the gates on top
    # next to the input pins.
    parts = []
    x = cx - pair_span / 2
    for k in range(8):
        drain, gate = (("fold_n", "inp"), ("fold_p", "inn"))[ota_side(k)]
        parts.append((lvt, w_in, 0.5, x, ["tail", drain, "tail"], gate))
        x += ota_span(0.5, 2) + OTA_GAP
    s, g = ota_row(cell, y_in, parts, flip=True)
    y = y_in
    i_tail = ota_strap(cell, s["tail"], y + 0.1, y + 0.5, [x_tail - OTA_COL, x_tail + OTA_COL])
    i_fold_n = ota_strap(cell, s["fold_n"], y + 0.9, y + 1.3, [x_fold_n - OTA_COL])
    i_fold_p = ota_strap(cell, s["fold_p"], y + 1.7, y + 2.1, [x_fold_p + OTA_COL])
    ota_column(cell, x_tail, tail_straps[0][1], i_tail[3], tail_straps + [i_tail])
    ota_column(cell, x_fold_n, p_fold_n[1], i_fold_n[3], [p_fold_n, s_fold_n, i_fold_n])
    ota_column(cell, x_fold_p, p_fold_p[1], i_fold_p[3], [p_fold_p, s_fold_p, i_fold_p])

    # input gates: each side on its own met2 bar above the row
    bars = {}
    for net, yb in (("inp", y_inp), ("inn", y_inn)):
        xs = []
        for gate in g[net]:
            c = ota_centre(gate)
            rect(cell, "m1", c - 0.3, gate[1], c + 0.3, yb + 0.5)
            via(cell, "m1", "m2", c - 0.3, yb, c + 0.3, yb + 0.5)
            xs.append(c)
        bars[net] = rect(cell, "m2", min(xs) - 0.3, yb, max(xs) + 0.3, yb + 0.5)
    ota_column(cell, x_inp, bars["inp"][1], height, [bars["inp"]])
    ota_column(cell, x_inn, bars["inn"][1], height, [bars["inn"]])
    pins["inp"] = [("m3", (x_inp - OTA_COL, bars["inn"][3] + 0.2, x_inp + OTA_COL, height))]
    pins["inn"] = [("m3", (x_inn - OTA_COL, bars["inn"][3] + 0.2, x_inn + OTA_COL, height))]

    # avss shields beside and between the inputs
    shields = [cx - 2.8, cx, cx + 2.8]
    for x in shields:
        ota_column(cell, x, bars["inp"][1], height, [rail_top])

    # SUPPLIES
    for x in x_avss:
        ota_column(cell, x, 0, height, [rail_bottom, rail_top], ptaps)
    for x in x_avdd:
        ota_column(cell, x, 0, ntaps[-1][3], strips=ntaps)
    pins["avss"] = [("m2", rail_bottom), ("m2", rail_top)] + [("m3", (x - OTA_COL, 0, x + OTA_COL, height)) for x in x_avss]
    pins["avss"] += [("m3", (x - OTA_COL, rail_top[1], x + OTA_COL, height)) for x in shields]
    pins["avdd"] = [("m3", (x - OTA_COL, 0, x + OTA_COL, ntaps[0][1])) for x in x_avdd]
    return cell, {net: [(layer, tuple(snap(v) for v in box)) for layer, box in shapes]
                  for net, shapes in pins.items()}


# SWITCHES
def tie(cell, stripe, yc, hi="m2"):
    """A via stack from a met1 stripe up to hi, centred on the stripe at yc."""
    x0, _, x1, _ = stripe
    xc = (x0 + x1) / 2
    s = 0.32 if hi == "m2" else 0.4
    via(cell, "m1", hi, xc - s / 2, yc - s / 2, xc + s / 2, yc + s / 2)
    return (xc - s / 2, yc - s / 2, xc + s / 2, yc + s / 2)


def bus(cell, stripes, yc, x0, x1, height=0.5):
    """A horizontal met2 bus from x0 to x1 tied to each stripe."""
    for stripe in stripes:
        tie(cell, stripe, yc)
    return rect(cell, "m2", x0, yc - height / 2, x1, yc + height / 2)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# One transmission gate a row, bottom row first: outer and inner terminal,
# nfet and pfet gate, nfet and pfet width. The flip row joins cf to the
# output at the bottom, where the output leaves the cell, the sampling rows
# take vin to cf and cs, and the DAC rows feed cs.
SWITCH_ROWS = [
    ("out", "cf", "phdb", "phd", 3, 6),
    ("vin", "cf", "phd", "phdb", 3, 6),
    ("vin", "cs", "phd", "phdb", 3, 6),
    ("rdp", "cs", "dp", "dpb", 2, 4),
    ("vcm", "cs", "dz", "dzb", 2, 4),
    ("rdn", "cs", "dn", "dnb", 2, 4),
]


def draw_switches(lib):
    cell = lib.new_cell("adc_mdac3_switches")
    width, xn, xp = 8.5, 3.2, 4.8
    rows, y = [], 1.6
    for row in SWITCH_ROWS:
        rows.append(row + (y,))
        y += row[5] + 1.6
    top = rows[-1][6] + rows[-1][5] + 1.1
    pins = {}

    def pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))

    # RAILS AND TAPS
    # The taps reach the rails above each row's outer bus, and the top cell's
    # supply stubs land on the rails between the gate lines and that bus.
    pin("avss", "m3", rect(cell, "m3", 0, 0, 0.6, top))
    pin("avdd", "m3", rect(cell, "m3", 0.9, 0, 1.5, top))
    tap(cell, "p", 0.15, 0.3, 0.55, top - 0.2)
    tap(cell, "n", 6.77, 1.0, 7.27, top - 0.2)
    rect(cell, "nwell", 4.51, 0.82, 7.45, top - 0.02)
    via(cell, "m1", "m3", 6.77, top - 0.7, 7.27, top - 0.2)
    rect(cell, "m3", 0.9, top - 0.7, 7.27, top - 0.2)
    rect(cell, "lvtn", xn - 0.18, rows[0][6] - 0.18, xp + 0.93 + 0.18, rows[-1][6] + rows[-1][5] + 0.18)
    for k, (_, _, _, _, wn, _, y0) in enumerate(rows):
        via(cell, "m1", "m3", 0.15, y0 + wn + 0.3, 0.55, y0 + wn + 1.0)
        pin(("avss", "avdd")[k % 2] + "_stub", "m3", (0, y0 + 0.35, 1.5, y0 + 0.85))

    # TRANSMISSION GATES
    # Each device is one finger as wide as the schematic's, so that the
    # extracted switch keeps its model bin.
    inner_buses = {"cs": [], "cf": []}
    outer_buses = {}
    for outer_net, inner_net, gate, gateb, wn, wp, y0 in rows:
        n = mos(cell, "nfet_01v8_lvt", wn, 0.35, 1, xn, y0)
        p = mos(cell, "pfet_01v8_lvt", wp, 0.35, 1, xp, y0, well=False)
        g = n["gate"]
        tie(cell, g, y0 - 0.415)
        pin(gate, "m2", rect(cell, "m2", 0, y0 - 0.665, g[2], y0 - 0.165))
        g = p["gate"]
        xg = tie(cell, g, y0 - 0.415)
        rect(cell, "m2", xg[0], y0 - 1.4, xg[2], xg[3])
        pin(gateb, "m2", rect(cell, "m2", 0, y0 - 1.4, xg[2], y0 - 0.9))
        outer = [n["sd"][0], p["sd"][0]]
        inner = [n["sd"][1], p["sd"][1]]
        x0 = 2.1 if outer_net == "out" else 0
        box = bus(cell, outer, y0 + wn - 0.25, x0, outer[-1][2] + 0.015)
        outer_buses.setdefault(outer_net, []).append(box)
        if outer_net != "out":
            pin(outer_net, "m2", box)
        box = bus(cell, inner, y0 + 0.25, inner[0][0] - 0.015, width)
        via(cell, "m2", "m3", 7.7, y0 + 0.05, width, y0 + 0.45)
        inner_buses[inner_net].append(box)

    # SPINES
    # cs and cf each gather on a met3 spine along the right edge, vin joins
    # its two rows on a short column, and the output drops to the bottom edge.
    for net, boxes in inner_buses.items():
        pin(net, "m3", rect(cell, "m3", 7.7, boxes[0][1], width, boxes[-1][3]))
    low, high = outer_buses["vin"]
    via(cell, "m2", "m3", 3.05, low[1], 3.55, low[3])
    via(cell, "m2", "m3", 3.05, high[1], 3.55, high[3])
    rect(cell, "m3", 3.05, low[1], 3.55, high[3])
    out = outer_buses["out"][0]
    via(cell, "m2", "m3", 2.1, out[1], 2.7, out[3])
    pin("out", "m3", rect(cell, "m3", 2.1, 0, 2.7, out[3]))
    return cell, pins


def draw_reset(lib):
    cell = lib.new_cell("adc_mdac3_reset")
    width = 14.8
    wn, wp, yn, yp = 2, 4, 1.45, 5.0
    height = yp + wp + 1.2
    pins = {}

    def pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))

    # RAILS AND TAPS
    tap(cell, "p", 0.3, 0.15, width - 0.3, 0.55)
    via(cell, "m1", "m2", 0.3, 0.15, width - 0.3, 0.55)
    pin("avss", "m2", rect(cell, "m2", 0, 0.05, width, 0.55))
    tap(cell, "n", 0.5, yp + wp + 0.5, width - 0.5, yp + wp + 1.0)
    via(cell, "m1", "m2", 0.5, yp + wp + 0.5, width - 0.5, yp + wp + 1.0)
    pin("avdd", "m2", rect(cell, "m2", 0, yp + wp + 0.5, width, yp + wp + 1.0))
    rect(cell, "nwell", 0.3, yp - 0.78, width - 0.3, yp + wp + 1.18)
    for x0 in (0.5, width - 0.9):
        tap(cell, "p", x0, 0.55, x0 + 0.4, yn + wn)
        tap(cell, "n", x0, yp, x0 + 0.4, yp + wp + 0.5)

    # SUMMING NODES AND SHIELDS
    sump = rect(cell, "m4", 5.6, 0, 6.4, height)
    sumn = rect(cell, "m4", width - 6.4, 0, width - 5.6, height)
    pin("sump", "m4", sump)
    pin("sumn", "m4", sumn)
    for x0, x1 in ((4.6, 5.0), (7.0, width - 7.0), (width - 5.0, width - 4.6)):
        via(cell, "m2", "m4", x0, 0.15, x1, 0.55)
        rect(cell, "m3", x0, 0.05, x1, 0.65)
        pin("avss", "m4", rect(cell, "m4", x0, 0, x1, height))

    # SWITCH PAIRS
    # one finger each, the minus side mirroring the nets of the plus side
    gates = {"n": [], "p": []}
    vcm = {"n": [], "p": []}
    for wire, mirror in ((sump, False), (sumn, True)):
        for kind, w, y0 in (("nfet_01v8_lvt", wn, yn), ("pfet_01v8_lvt", wp, yp)):
            x = width - 1.3 - (0.35 + 2 * SD) if mirror else 1.3
            device = mos(cell, kind, w, 0.35, 1, x, y0, well=False)
            side = kind[0]
            gates[side].append(device["gate"])
            sd = device["sd"][::-1] if mirror else device["sd"]
            vcm[side].append(sd[0])
            drain = sd[1]
            ys = y0 + 0.35
            tie(cell, drain, ys)
            if mirror:
                rect(cell, "m2", wire[0], ys - 0.2, drain[2] + 0.015, ys + 0.2)
            else:
                rect(cell, "m2", drain[0] - 0.015, ys - 0.2, wire[2], ys + 0.2)
            via(cell, "m2", "m4", wire[0] + 0.05, ys - 0.2, wire[2] - 0.05, ys + 0.2)
    for side, y0, w in (("n", yn, wn), ("p", yp, wp)):
        for gate in gates[side]:
            tie(cell, gate, y0 - 0.415)
        pin("phs" if side == "n" else "phsb", "m2", rect(cell, "m2", 0, y0 - 0.665, width, y0 - 0.165))
        pin("vcm", "m2", bus(cell, vcm[side], y0 + w - 0.25, 0, width))

    # VCM SPINE
    rect(cell, "m3", 0.3, yn + wn - 0.45, 0.7, yp + wp - 0.05)
    via(cell, "m2", "m3", 0.3, yn + wn - 0.45, 0.7, yn + wn - 0.05)
    via(cell, "m2", "m3", 0.3, yp + wp - 0.45, 0.7, yp + wp - 0.05)
    return cell, pins


def draw_outshort(lib):
    cell = lib.new_cell("adc_mdac3_outshort")
    width, x = 5.4, 1.8
    wn, wp, yn, yp = 2, 4, 1.45, 4.6
    ntap_y = yp + wp + 0.5
    pins = {}

    def pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))

    # RAILS AND TAPS
    tap(cell, "p", 0.3, 0.15, width - 0.3, 0.55)
    via(cell, "m1", "m2", 0.3, 0.15, width - 0.3, 0.55)
    pin("avss", "m2", rect(cell, "m2", 0, 0, width, 0.55))
    tap(cell, "n", 1.3, ntap_y, 5.0, ntap_y + 0.5)
    tap(cell, "n", 3.3, yp, 3.7, ntap_y)
    tap(cell, "p", 3.3, 0.55, 3.7, yn + wn)
    rect(cell, "nwell", 1.1, yp - 0.78, 5.2, ntap_y + 0.68)
    via(cell, "m1", "m3", 4.5, ntap_y, 5.0, ntap_y + 0.5)
    pin("avdd", "m3", rect(cell, "m3", 4.5, 0, 5.0, ntap_y + 0.5))

    # SWITCH PAIR
    n = mos(cell, "nfet_01v8_lvt", wn, 0.35, 1, x, yn)
    p = mos(cell, "pfet_01v8_lvt", wp, 0.35, 1, x, yp, well=False)
    for device, w in ((n, wn), (p, wp)):
        for stripe in device["sd"]:
            for k in range(int(w)):
                tie(cell, stripe, stripe[1] + 0.5 + k)
    outp, outn = n["sd"][0], n["sd"][1]
    xp, xn = centre(outp)[0], centre(outn)[0]
    y_top = yp + wp - 0.34
    rect(cell, "m2", xp - 0.16, yn + 0.34, xp + 0.16, y_top)
    rect(cell, "m2", xn - 0.16, yn + 0.34, xn + 0.16, y_top)
    y_pin = yp + 1.0
    pin("outp", "m2", rect(cell, "m2", 0, y_pin, xp + 0.16, y_pin + 0.5))
    pin("outn", "m2", rect(cell, "m2", xn - 0.16, y_pin, width, y_pin + 0.5))

    # GATES OUT TO THE BOTTOM EDGE
    # The gate strips are carried sideways on met1 so that the drain wires
    # can pass over the gates between the two stripes.
    g = n["gate"]
    rect(cell, "m1", 0.4, g[1], g[2], g[3])
    via(cell, "m1", "m3", 0.4, g[1] - 0.085, 0.9, g[3] + 0.085)
    pin("phs", "m3", rect(cell, "m3", 0.4, 0, 0.9, g[3] + 0.085))
    g = p["gate"]
    rect(cell, "m1", g[0], g[1], 4.1, g[3])
    via(cell, "m1", "m3", 3.6, g[1] - 0.085, 4.1, g[3] + 0.085)
    pin("phsb", "m3", rect(cell, "m3", 3.6, 0, 4.1, g[3] + 0.085))
    return cell, pins


# TOP CELL
def place(top, block, x, y, mirror=False):
    """Place a block with its lower left corner at (x, y), mirrored left to
    right if asked, and return its pins moved with it."""
    cell, pins = block
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    if mirror:
        top.add(gdstk.Reference(cell, (x + bx1, y - by0), rotation=3.141592653589793, x_reflection=True))
        move = lambda px, py: (x + bx1 - px, y - by0 + py)
    else:
        top.add(gdstk.Reference(cell, (x - bx0, y - by0)))
        move = lambda px, py: (x - bx0 + px, y - by0 + py)
    placed = {}
    for net, boxes in pins.items():
        for layer, (x0, y0, x1, y1) in boxes:
            (ax, ay), (bx, by) = move(x0, y0), move(x1, y1)
            placed.setdefault(net, []).append((layer, (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))))
    return placed


def hline(cell, layer, x0, x1, y, width=0.5):
    return rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width=0.5):
    return rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def pin_box(pins, net, layer=None, index=0):
    boxes = [box for lay, box in pins[net] if layer is None or lay == layer]
    return boxes[index]


def jog(cell, lo, hi, x, y):
    """A via stack of one cut a level, centred at (x, y)."""
    via(cell, lo, hi, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# FLOORPLAN
# The array sits at the origin, with a switch cell beside it on each side
# (mirrored on the right), each at the height of its own side's tracks.
# Below the array come the top-plate reset, OTA3, the CMFB, the output short
# and the channel that carries the ports across. OTA3 is as wide as the CMFB
# with a margin each side, so that its supply and bias columns drop past it.
# Each side's control lines run up in a bundle of met3 trunks beside its
# switches.
GAP_SIDE = 2.0          # array to switch cell
RESET_DX = 7.4          # reset's summing-node pins over the array's, 0.3 um clear of its shields
OTA_MARGIN = 7.0
TRUNK_PITCH = 1.0
SIDE_NETS = ["phd", "phdb", "refp", "refn", "vcm", "dp", "dpb", "dz", "dzb", "dn", "dnb",
             "phs", "phsb", "avdd", "avss"]
TOP_NETS = ["phd", "phdb", "refp", "refn", "vcm", "dp", "dpb", "dz", "dzb", "dn", "dnb"]
BOTTOM_NETS = ["avss", "avdd", "nbias", "pbias", "pcasc", "ncasc", "cmref", "pha", "phab",
               "phs", "phsb", "vcm", "rst", "rstb"]
WIDE = {"avss": 1.5, "avdd": 1.5}


def main(out):
    lib = gdstk.Library("adc_mdac3")
    top = lib.new_cell("adc_mdac3")
    array, cmfb, switches = draw_array(lib), draw_cmfb(lib), draw_switches(lib)
    reset, outshort = draw_reset(lib), draw_outshort(lib)
    size = lambda block: block[0].bounding_box()[1]
    cmfb_w, cmfb_h = size(cmfb)
    ota = draw_ota3(lib, cmfb_w + 2 * OTA_MARGIN)
    aw, ah = size(array)
    middle = aw / 2

    # PLACEMENT
    a = place(top, array, 0, 0)
    rs = place(top, reset, middle - RESET_DX, -size(reset)[1])
    ota_w, ota_h = size(ota)
    ota_top = -size(reset)[1] - 2.0
    ota_y = ota_top - ota_h
    o = place(top, ota, middle - ota_w / 2, ota_y)
    cmfb_x = middle - cmfb_w / 2
    cmfb_y = ota_y - 3.0 - cmfb_h
    c = place(top, cmfb, cmfb_x, cmfb_y)
    short_y = cmfb_y - 3.0 - size(outshort)[1]
    sh = place(top, outshort, cmfb_x + 1.0, short_y)

    # Each switch cell sits where its cs and cf spines face its tracks.
    dw = size(switches)[0]
    spines = {net: pin_box(switches[1], net) for net in ("cs", "cf")}
    spine_mid = (spines["cf"][3] + spines["cs"][1]) / 2
    cells = {}
    for side, x, mirror in (("p", -GAP_SIDE - dw, False), ("n", aw + GAP_SIDE, True)):
        ys = [centre(pin_box(a, net + side))[1] for net in ("cs", "cf")]
        cells[side] = place(top, switches, x, sum(ys) / 2 - spine_mid, mirror)
    dp_, dn_ = cells["p"], cells["n"]
    cell_top = max(pin_box(p, "avss")[3] for p in (dp_, dn_))

    left_x0 = -GAP_SIDE - dw - 1.0
    right_x0 = aw + GAP_SIDE + dw + 1.0
    left, right = {}, {}
    for trunks, x, sign in ((left, left_x0, -1), (right, right_x0, 1)):
        for net in SIDE_NETS:
            w = WIDE.get(net, 0.5)
            x += sign * (w / 2 - 0.25)
            trunks[net] = x
            x += sign * (w / 2 - 0.25 + TRUNK_PITCH)

    def lines(nets, y, step):
        rows = {}
        for net in nets:
            w = WIDE.get(net, 0.5)
            y += step * w / 2
            rows[net] = y
            y += step * (w / 2 + 0.5)
        return rows

    bottom = lines(BOTTOM_NETS, short_y - 2.5, -1)
    overhead = lines(TOP_NETS, max(ah, cell_top) + 1.5, 1)
    reach = {}

    def to_trunk(box, net, trunks, via_at_pin=None):
        """A met2 stub from a pin on a block's outer edge to its trunk."""
        x = trunks[net]
        yc = (box[1] + box[3]) / 2
        xe = box[0] if x < box[0] else box[2]
        h = min(0.5, box[3] - box[1])
        rect(top, "m2", x, yc - h / 2, xe if via_at_pin is None else via_at_pin, yc + h / 2)
        jog(top, "m2", "m3", x, yc)
        if via_at_pin is not None:
            jog(top, "m2", "m3", via_at_pin, yc)
        reach.setdefault(x, (net, []))[1].append(yc)

    # SWITCH CELLS TO THEIR TRUNKS
    sides = ((dp_, left, {"rdp": "refp", "rdn": "refn"}), (dn_, right, {"rdp": "refn", "rdn": "refp"}))
    for pins, trunks, refs in sides:
        for name in ("rdp", "rdn", "vcm", "dp", "dpb", "dz", "dzb", "dn", "dnb", "phd", "phdb"):
            for _, box in pins[name]:
                to_trunk(box, refs.get(name, name), trunks)
        for net in ("avss", "avdd"):
            rail = pin_box(pins, net)
            xr = (rail[0] + rail[2]) / 2
            for _, box in pins[net + "_stub"]:
                to_trunk((rail[0], box[1], rail[2], box[3]), net, trunks, via_at_pin=xr)

    # RESET TO ITS TRUNKS
    for net in ("phs", "phsb", "avdd", "avss"):
        to_trunk(pin_box(rs, net, "m2"), net, left)
    for k in range(2):
        to_trunk(pin_box(rs, "vcm", "m2", k), "vcm", left)

    # SWITCHES TO THE ARRAY
    # each spine runs on met3 to the height of its track, then met2 across
    for pins, side, sign in ((dp_, "p", 1), (dn_, "n", -1)):
        for net in ("cs", "cf"):
            spine = pin_box(pins, net)
            track = pin_box(a, net + side)
            yc = centre(track)[1]
            xs = (spine[0] + spine[2]) / 2
            if yc + 0.25 > spine[3]:
                rect(top, "m3", spine[0], spine[3] - 0.1, spine[2], yc + 0.25)
            if yc - 0.25 < spine[1]:
                rect(top, "m3", spine[0], yc - 0.25, spine[2], spine[1] + 0.1)
            xa = track[0] + 0.3 if sign > 0 else track[2] - 0.3
            hline(top, "m2", min(xs, xa), max(xs, xa), yc)
            jog(top, "m2", "m3", xs, yc)

    # SUMMING NODES TO OTA3
    # straight down met3 from the reset's met4, in line with OTA3's inputs
    for net, ota_net in (("sump", "inn"), ("sumn", "inp")):
        rbox, obox = pin_box(rs, net, "m4"), pin_box(o, ota_net)
        x0, x1 = max(rbox[0], obox[0]), min(rbox[2], obox[2])
        via(top, "m3", "m4", x0, rbox[1], x1, rbox[1] + 0.6)
        rect(top, "m3", x0, ota_top - 0.1, x1, rbox[1] + 0.6)
    for box in [b for lay, b in o["avss"] if lay == "m3" and b[3] > ota_top - 0.01 and b[1] > ota_top - 3]:
        rect(top, "m3", box[0], box[3] - 0.1, box[2], ota_top + 1.0)

    # OUTPUTS
    # Each side's output runs down from the switch cell to the output short
    # on met4, which is the lightest layer over the substrate, and picks up
    # OTA3 and the CMFB on met2.
    short_y_out = centre(pin_box(sh, "outp"))[1]
    for pins, net in ((dp_, "outp"), (dn_, "outn")):
        col = pin_box(pins, "out")
        xo = (col[0] + col[2]) / 2
        jog(top, "m3", "m4", xo, col[1] + 0.25)
        vline(top, "m4", xo, short_y_out - 0.25, col[1] + 0.5)
        label(top, "m4", net, xo, ota_top)
        obox = pin_box(o, net)
        yo = centre(obox)[1]
        xe = obox[0] if net == "outp" else obox[2]
        rect(top, "m2", min(xo, xe), obox[1], max(xo, xe), obox[3])
        jog(top, "m2", "m4", xo, yo)
        cbox = pin_box(c, net)
        yc = centre(cbox)[1]
        xc = cbox[0] - 0.6 if net == "outp" else cbox[2] + 0.6
        rect(top, "m3", xc, cbox[1], cbox[0] if net == "outp" else cbox[2], cbox[3])
        jog(top, "m2", "m3", xc, yc)
        hline(top, "m2", min(xo, xc), max(xo, xc), yc)
        jog(top, "m2", "m4", xo, yc)
        sbox = pin_box(sh, net)
        xs = sbox[0] + 0.3
        jog(top, "m2", "m4", xs, short_y_out)
        hline(top, "m4", min(xo, xs), max(xo, xs), short_y_out)

    # CMFB TO OTA3
    cmc_o, cmc_c = pin_box(o, "cmc"), pin_box(c, "cmc")
    rect(top, "m3", cmc_o[0], cmc_c[3] - 0.3, cmc_o[2], cmc_o[1] + 0.3)
    label(top, "m3", "cmc", *centre((cmc_o[0], cmc_c[3], cmc_o[2], cmc_o[1])))

    # BOTTOM BLOCKS DOWN TO THE CHANNEL
    drops = {}

    def drop(box, net, layer):
        xc = (box[0] + box[2]) / 2
        if layer == "m2":
            jog(top, "m2", "m3", xc, box[1] + 0.25)
        vline(top, "m3", xc, bottom[net] - 0.25, box[1] + 0.5)
        jog(top, "m2", "m3", xc, bottom[net])
        drops.setdefault(net, []).append(xc)

    # cmref leaves the top of the CMFB and drops beside OTA3
    ref_c = pin_box(c, "cmref")
    yj = cmfb_y + cmfb_h + 1.5
    x_ref = middle + ota_w / 2 + 1.0
    rect(top, "m2", ref_c[0], ref_c[3] - 0.3, ref_c[2], yj + 0.25)
    hline(top, "m2", ref_c[0], x_ref + 0.25, yj)
    drop((x_ref - 0.25, yj - 0.25, x_ref + 0.25, yj + 0.25), "cmref", "m2")

    for net in ("nbias", "pbias", "pcasc", "ncasc", "avdd"):
        for lay, box in o[net]:
            drop(box, net, lay)
    for lay, box in o["avss"]:
        if lay == "m3" and box[3] - box[1] > 40:
            drop(box, "avss", lay)
    for net, port in (("vcm", "vcm"), ("pt", "pha"), ("pr", "phs"), ("prb", "phsb"),
                      ("ptb", "phab"), ("avdd", "avdd"), ("avss", "avss")):
        lay, box = c[net][0]
        drop(box, port, lay)
    for net in ("rst", "rstb"):
        for lay, box in c[net]:
            drop(box, net, lay)
    for net in ("phs", "phsb", "avdd"):
        lay, box = [p for p in sh[net] if p[0] == "m3"][0]
        drop(box, net, lay)
    rail = pin_box(sh, "avss")
    drop((rail[0] + 1.5, rail[1], rail[0] + 2.0, rail[3]), "avss", "m2")

    # TRUNKS AND CROSSING LINES
    # each trunk spans its own pins and the crossing lines that it joins
    for x, (net, ys) in reach.items():
        ends = list(ys)
        if net in overhead:
            ends.append(overhead[net])
        if net in bottom:
            ends.append(bottom[net])
            drops.setdefault(net, []).append(x)
        w = WIDE.get(net, 0.5)
        vline(top, "m3", x, min(ends) - w / 2, max(ends) + w / 2, w)
        for y in ends:
            jog(top, "m2", "m3", x, y)
    for net, y in overhead.items():
        x0, x1 = left[net], right[net]
        hline(top, "m2", x0 - 0.25, x1 + 0.25, y, WIDE.get(net, 0.5))
        label(top, "m2", net, x0 + 0.5, y)
    for net, y in bottom.items():
        xs = drops[net]
        hline(top, "m2", min(xs) - 0.25, max(xs) + 0.25, y, WIDE.get(net, 0.5))
        label(top, "m2", net, (min(xs) + max(xs)) / 2, y)

    # PORTS
    for pins, net in ((dp_, "vinp"), (dn_, "vinn")):
        label(top, "m2", net, *centre(pin_box(pins, "vin")))

    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/adc_mdac3.gds")
