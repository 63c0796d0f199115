import os
import sys

import gdstk

from kit import SD, label, mim, mos, rect, snap, tap, via


# CAPACITOR ARRAY
# Two core rows of four units inside a ring of dummies
UNIT = 11.0
PLATE = UNIT + 0.4
GAP_X = 3.6  # fits a 1.3 um avss met3 shield 1.35 um from the capm on either side
GAP_Y = 2.4
PITCH_X = PLATE + GAP_X
PITCH_Y = PLATE + GAP_Y
ARRAY_X0 = 4.0
ARRAY_Y0 = 5.0
CAPM_CLEAR = 1.35  # foreign met3 to capm (capm.11, capm.2b)
COLUMNS = 6
ROWS = 4

# Common centroid, top row first: the second row is the first reversed
GROUPS = {"A": ("csp", "sump"), "B": ("cfp", "sump"), "C": ("csn", "sumn"), "D": ("cfn", "sumn")}
PATTERN = ["ABCD", "DCBA"]

# bottom-plate track centres above the plate's lower edge, mirrored in pairs
TRACK = {"csp": 1.65, "cfp": 9.75, "csn": 4.35, "cfn": 7.05}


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


def dummy_tie(cell, x0, y0, x1, y1, top_x0, top_x1):
    """Both plates of a dummy onto an avss met3 tab (x0..x1) through via3."""
    rect(cell, "m3", x0, y0, x1, y1)
    via(cell, "m3", "m4", max(x0, top_x0), y0, min(x1, top_x1), y1)
    rect(cell, "m4", top_x0, y0, top_x1, y1)


def draw_array(lib):
    cell = lib.new_cell("adc_mdac2_array")
    last_column, last_row = COLUMNS - 1, ROWS - 1
    core_rows = ROWS - 2
    width = 2 * ARRAY_X0 + COLUMNS * PITCH_X - GAP_X
    plates_top = ARRAY_Y0 + last_row * PITCH_Y + PLATE
    rail_y0 = plates_top + CAPM_CLEAR - 0.2
    height = rail_y0 + 1.5
    plane_y1 = ARRAY_Y0 + 0.2 - CAPM_CLEAR
    middle = width / 2
    pins = {net: [] for net in ("csp", "cfp", "csn", "cfn", "sump", "sumn", "avss")}

    # UNITS
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = plate_origin(column, row)
            mim(cell, UNIT, UNIT, x + 0.2, y + 0.2)

    # AVSS RAILS AND CHANNEL SHIELDS
    rect(cell, "m3", 0, 0, width, plane_y1)
    via(cell, "m3", "m4", 0, rail_y0, width, height)
    shield = {}
    for k in (0, last_column - 1):
        g0, g1 = gap_x(k)
        shield[k] = (g0 + CAPM_CLEAR - 0.2, g1 - CAPM_CLEAR + 0.2)
        rect(cell, "m3", shield[k][0], 0, shield[k][1], height)
    pins["avss"].append(("m3", (0, 0, width, snap(plane_y1))))
    pins["avss"].append(("m4", (0, snap(rail_y0), width, snap(height))))

    # DUMMY RING
    # Dummies next to a shielded channel tie onto its shield. The others are
    # bridged to their neighbours in the row across the free channels.
    band = (4.7, 6.7)
    for row in range(ROWS):
        for column in range(COLUMNS):
            if 0 < row < last_row and 0 < column < last_column:
                continue
            x, y = plate_origin(column, row)
            y0, y1 = y + band[0], y + band[1]
            if column in (0, last_column - 1):
                g0, _ = gap_x(column)
                dummy_tie(cell, g0, y0, shield[column][0], y1, x + PLATE - 1.0, g0 + 1.0)
            if column in (1, last_column):
                _, g1 = gap_x(column - 1)
                dummy_tie(cell, shield[column - 1][1], y0, g1, y1, g1 - 1.0, x + 1.0)
            if row in (0, last_row) and 0 < column < last_column - 1:
                g0, g1 = gap_x(column)
                dummy_tie(cell, g0, y0, g1, y1, g0 - 1.0, g1 + 1.0)

    # UNIT STUBS
    # Every unit has the same bottom-plate tab (left side, via2 to its met2
    # track) and the same met4 top-plate stub into the channel above or below.
    # Every track spans the whole array, so each net passes the same channels
    # in every row whatever the column of its unit.
    ends = {"cfp": (0, width - 3.0), "csp": (1.5, width - 3.0),
            "csn": (3.0, width - 1.5), "cfn": (3.0, width)}
    spine = {k: sum(gap_x(k)) / 2 for k in (0, last_column - 1)}
    for r, line in enumerate(PATTERN):
        row = core_rows - r
        for c, group in enumerate(line):
            column = c + 1
            bottom, top = GROUPS[group]
            x, y = plate_origin(column, row)
            ty = y + TRACK[bottom]
            via(cell, "m2", "m3", x - 0.6, ty - 0.5, x, ty + 0.5)
            rect(cell, "m2", ends[bottom][0], ty - 0.5, ends[bottom][1], ty + 0.5)
            up = (r % 2 == 0) == (top == "sump")
            cx = x + PLATE / 2
            if up:
                hy = sum(gap_y(row)) / 2
                rect(cell, "m4", cx - 1.0, y + PLATE - 1.0, cx + 1.0, hy + 0.3)
            else:
                hy = sum(gap_y(row - 1)) / 2
                rect(cell, "m4", cx - 1.0, hy - 0.3, cx + 1.0, y + 1.0)

    # TOP-PLATE SEGMENTS AND SPINES
    # Channels above core rows alternate sump, sumn, sump from the top. Sump
    # joins on the left spine and sumn on the right one.
    run_y = (2.4, 3.0)
    left_core = plate_origin(1, 0)[0]
    right_core = plate_origin(last_column - 1, 0)[0] + PLATE
    for j in range(core_rows + 1):
        hy = sum(gap_y(core_rows - j)) / 2
        if j % 2 == 0:
            rect(cell, "m4", spine[0] - 0.3, hy - 0.3, right_core, hy + 0.3)
        else:
            rect(cell, "m4", left_core, hy - 0.3, spine[last_column - 1] + 0.3, hy + 0.3)
    # Both spines run to the top channel, so that every core unit beside them
    # sees the same length of spine whatever its group.
    spine_top = sum(gap_y(core_rows)) / 2 + 0.3
    for k in spine:
        rect(cell, "m4", spine[k] - 0.3, run_y[0], spine[k] + 0.3, spine_top)

    # SUMMING-NODE PINS
    rect(cell, "m4", spine[0] - 0.3, run_y[0], middle - 1.2, run_y[1])
    rect(cell, "m4", middle + 1.2, run_y[0], spine[last_column - 1] + 0.3, run_y[1])
    pins["sump"].append(("m4", rect(cell, "m4", middle - 1.8, 0, middle - 1.2, run_y[1])))
    pins["sumn"].append(("m4", rect(cell, "m4", middle + 1.2, 0, middle + 1.8, run_y[1])))
    for x0, x1, y1 in ((middle - 0.6, middle + 0.6, 4.0), (middle - 3.0, middle - 2.4, 1.8),
                       (middle + 2.4, middle + 3.0, 1.8)):
        via(cell, "m3", "m4", x0, 0, x1, y1)
        pins["avss"].append(("m4", (snap(x0), 0, snap(x1), y1)))

    # BOTTOM-PLATE COLLECTORS
    # Outer collectors (cfp, cfn) are the pins. csp and csn leave on met2 below them.
    rows = [plate_origin(0, row)[1] for row in (1, core_rows)]
    for net, x0, x1 in (("cfp", 0, 1.0), ("csp", 1.5, 2.5), ("csn", width - 2.5, width - 1.5),
                        ("cfn", width - 1.0, width)):
        y0, y1 = rows[0] + TRACK[net] - 0.5, rows[1] + TRACK[net] + 0.5
        box = rect(cell, "m3", x0, y0, x1, y1)
        for row in range(1, core_rows + 1):
            ty = plate_origin(0, row)[1] + TRACK[net]
            via(cell, "m2", "m3", x0, ty - 0.5, x1, ty + 0.5)
        ty = rows[0] + TRACK[net]
        if net in ("cfp", "cfn"):
            pins[net].append(("m3", box))
        else:
            edge = 0 if net == "csp" else width
            pins[net].append(("m2", rect(cell, "m2", edge, ty - 0.5, x0 if net == "csn" else x1, ty + 0.5)))
    return cell, pins


# CMFB
# Eight transmission gates in two rows under one nwell, the start devices at
# the ends of the rows, the four MIMs beside them (plus side left, minus side
# right), and six met3 track levels above. The MDAC's output short runs on
# the refresh clocks, so it takes a column of its own in the middle of the
# rows, where the two output tracks meet.
SWITCH_PITCH = 2.0
NFET_Y = 2.6
PFET_Y = 7.2  # the pfet gate lines 0.25 um above the short's 3 um nfet
TRACK_Y = 8.5
TRACK_PITCH = 0.9
LEVEL = {"vcm": 0, "refresh_out_p": 1, "refresh_out_n": 1, "refresh_cm_p": 2, "refresh_cm_n": 2,
         "outp": 3, "outn": 3, "cmref": 4, "cmc": 5}
# left and right terminal of each gate, its nfet clock, and its nfet and pfet
# width, left to right
GATES = [("outp", "refresh_out_p", "pt", 1, 1), ("cmc", "refresh_cm_p", "pt", 1, 1),
         ("refresh_out_p", "vcm", "pr", 1, 1), ("cmref", "refresh_cm_p", "pr", 1, 1),
         ("outp", "outn", "pr", 3, 6),  # output short
         ("cmref", "refresh_cm_n", "pr", 1, 1), ("vcm", "refresh_out_n", "pr", 1, 1),
         ("refresh_cm_n", "cmc", "pt", 1, 1), ("refresh_out_n", "outn", "pt", 1, 1)]
# column, left and right terminal of each start device, gate on rst
START = [(-1, "outp", "vcm"), (9, "vcm", "outn"), (10, "cmref", "cmc")]
START_L = 0.5
# The output clamps are transmission gates, the pfet above the nfet in the
# same column with its gate on rstb.
CLAMPS = (-1, 9)
CLAMP_L = 0.35
CLAMP_W = {"n": 2, "p": 4}
NTAP_Y = PFET_Y + max(wp for *_, wp in GATES) + 0.4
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
    cell = lib.new_cell("adc_mdac2_cmfb")
    sense_plate = SENSE + 0.4
    refresh_plate = REFRESH + 0.4
    start_span = START_L + 2 * SD
    x_first = sense_plate + 1.5 + refresh_plate + 2.6  # plates 1.2 um from OTA2's outer drops (capm.2b_a)
    x0 = x_first - min(k for k, _, _ in START) * SWITCH_PITCH
    x_end = x0 + max(k for k, _, _ in START) * SWITCH_PITCH + start_span
    width = x_first + x_end
    height = track("cmc")[1]
    pins = {}

    # SWITCHES
    nfets, pfets = [], []
    for k, (_, _, clock, wn, wp) in enumerate(GATES):
        x = x0 + k * SWITCH_PITCH
        nfets.append((mos(cell, "nfet_01v8_lvt", wn, 0.35, 1, x, NFET_Y), clock))
        pfets.append((mos(cell, "pfet_01v8_lvt", wp, 0.35, 1, x, PFET_Y, well=False), clock + "b"))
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
    # The short's two terminals share a level, so each steps 0.5 um outwards
    # on met2 before its via, to leave room between the two track ends.
    reach = {}
    for k, (left, right, *_) in enumerate(GATES):
        step = {left: -0.5, right: 0.5} if (left, right) == ("outp", "outn") else {}
        for net, sd in zip((left, right), nfets[k][0]["sd"]):
            xc = (sd[0] + sd[2]) / 2
            for yd in (NFET_Y, PFET_Y):
                via(cell, "m1", "m2", xc - 0.16, yd + 0.9, xc + 0.16, yd + 1.22)
            y0, y1 = track(net)
            rect(cell, "m2", xc - 0.185, NFET_Y + 0.9, xc + 0.185, y1)
            xv = xc + step.get(net, 0)
            rect(cell, "m2", min(xc, xv) - 0.185, y0, max(xc, xv) + 0.185, y1)
            via(cell, "m2", "m3", xv - 0.185, y0, xv + 0.185, y1)
            reach.setdefault(net, []).append(xv)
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
    left, right = start[9]["gate"], start[10]["gate"]
    xd = (left[2] + right[0]) / 2
    rect(cell, "m1", left[0], 1.25, right[2], right[3])
    via(cell, "m1", "m2", xd - 0.25, 1.25, xd + 0.25, 1.59)
    pins["rst"].append(("m2", rect(cell, "m2", xd - 0.25, 0, xd + 0.25, 1.59)))

    # The clamp pfets' gates run on met1 into the free column gap beside them
    # and come down on met2 between the terminal risers.
    pins["rstb"] = []
    for k, xd in ((-1, x0 - SWITCH_PITCH + 1.465), (9, x0 + 8 * SWITCH_PITCH + 1.465)):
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


# OTA2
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


def draw_ota2(lib):
    cell = lib.new_cell("adc_mdac2_ota2")
    nch, lvt, pch = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"
    pins = {}

    # FLOORPLAN
    # Every unit of an m= device is its own gate: the 2/2 pfet units of the
    # folding sources, the bias diode, xm13 and the replica share eight rows
    # on one pbias gate bar, and the 1/0.5 nfet units of the tail and bias
    # share one row on ibias. Wide devices are split into fingers of 7 um or
    # more, so they stay in the model bin of the schematic's device. The
    # units of the two sides alternate in ABBA order in every row.
    x9 = 5.0
    xsrc = x9 + ota_span(2, 1) + OTA_GAP
    x13 = xsrc + ota_span(2, 21) + OTA_GAP
    width = snap(x13 + ota_span(2, 1) + 4.1)
    cx = snap(xsrc + ota_span(2, 20) / 2)
    y_sink, w_sink = 2.0, 2.0
    y_ncas, w_ncas = y_sink + w_sink + 2.1, 12.0
    y_pcas, w_pcas = y_ncas + w_ncas + 4.0, 15.0
    w_src = 2.0
    y_src = [y_pcas + w_pcas + 2.1 + k * (w_src + 2.1) for k in range(8)]
    y_tail, w_tail = y_src[-1] + w_src + 2.7, 3.5
    y_in, w_in = y_tail + w_tail + 1.6, 8.75
    height = snap(y_in + w_in + 2.65)
    tap_gap = 0.5

    # COLUMNS
    # The replica_fold and ncasc columns run over the drain stripes of the
    # replica units and of xm13 in the source rows, and xm17, xm19, xm20 and
    # xm21 are placed under the columns that they join.
    x_avss = [0.9, width - 0.9]
    x_ibias = 3.8
    x_fold_n, x_tail, x_fold_p = cx - 3, cx, cx + 3
    x_sink_n, x_cmc, x_sink_p = cx - 5, cx, cx + 5
    x_outp, x_outn = cx - 13.5, cx + 13.5
    x_inn, x_inp = cx - 1.6, cx + 1.6
    x_replica_fold = xsrc + 21 * (2 + SD) + SD / 2
    x_ncasc = x13 + 2 + SD + SD / 2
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
    rect(cell, "nwell", 1.5, y_pcas - 1.9, width - 1.5, y_src[-1] + w_src + tap_gap + 0.6 + 0.3)

    # COMMON-MODE SINKS
    nets = ["avss" if i % 2 == 0 else ("sink_n", "sink_p")[ota_side(i // 2)] for i in range(21)]
    x_sinks = cx - ota_span(1, 20) / 2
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
    # xm15 is 0.42 um wide, so its drain joins xm14 on met1 along the bottom
    # of the two facing stripes.
    parts = []
    x = cx - (4 * ota_span(1, 2) + 3 * OTA_GAP) / 2
    for k in range(4):
        side = (("outn", "sink_n"), ("outp", "sink_p"))[ota_side(k)]
        parts.append((nch, 12, 1, x, [side[1], side[0], side[1]], "ncasc"))
        x += ota_span(1, 2) + OTA_GAP
    x20 = x_cmref - 1 - SD - SD / 2
    x14 = x20 - OTA_GAP - ota_span(1, 1)
    x15 = x14 - OTA_GAP - ota_span(3.5, 1)
    parts += [
        (nch, 0.42, 3.5, x15, ["avss", "ncasc_drop"], "ncasc"),
        (nch, 3, 1, x14, ["ncasc_drop", "ncasc"], "ncasc"),
        (nch, 4.8, 1, x20, ["replica_sink", "cmref"], "ncasc"),
    ]
    s, g = ota_row(cell, y_ncas, parts)
    tap_ncas = tap(cell, "p", 0.5, y_ncas + w_ncas + tap_gap, width - 0.5, y_ncas + w_ncas + tap_gap + 0.6)
    ota_to_tap(cell, s["avss"], tap_ncas[1])
    y = y_ncas
    n_sink_n = ota_strap(cell, s["sink_n"], y + 0.5, y + 1.5, [x_sink_n - OTA_COL])
    n_sink_p = ota_strap(cell, s["sink_p"], y + 2.5, y + 3.5, [x_sink_p + OTA_COL])
    n_outn = ota_strap(cell, s["outn"], y + 6.0, y + 7.5, [x_outn + OTA_COL])
    n_outp = ota_strap(cell, s["outp"], y + 9.0, y + 10.5, [x_outp - OTA_COL])
    drop_l, drop_r = s["ncasc_drop"]
    rect(cell, "m1", drop_l[0], y, drop_r[2], y + 0.3)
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
    # xm11 is 0.42 um wide, so its drain joins xm12 on met1 as in the row below.
    parts = []
    x = cx - (8 * ota_span(0.75, 2) + 7 * OTA_GAP) / 2
    for k in range(8):
        side = (("fold_n", "outn"), ("fold_p", "outp"))[ota_side(k)]
        parts.append((pch, 15, 0.75, x, [side[0], side[1], side[0]], "pcasc"))
        x += ota_span(0.75, 2) + OTA_GAP
    x19 = x_replica_fold - SD / 2
    x12 = x19 - OTA_GAP - ota_span(0.75, 1)
    x11 = x12 - OTA_GAP - ota_span(1.3, 1)
    parts += [
        (pch, 0.42, 1.3, x11, ["avdd", "pcasc_drop"], "pcasc"),
        (pch, 7.5, 0.75, x12, ["pcasc_drop", "pcasc"], "pcasc"),
        (pch, 12, 0.75, x19, ["replica_fold", "cmref"], "pcasc"),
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
    drop_l, drop_r = s["pcasc_drop"]
    rect(cell, "m1", drop_l[0], y, drop_r[2], y + 0.3)
    p_cmref = ota_stack(cell, s["cmref"][0], y + 2.0, y + 2.8)
    p_replica_fold = ota_stack(cell, s["replica_fold"][0], y + 10.0, y + 10.8)
    p_pcasc = ota_bar(cell, g["pcasc"])
    # The output columns run on down to the bottom edge, where the CMFB's
    # output tracks lie under them.
    ota_column(cell, x_outp, 0, p_outp[3], [outp_pin, n_outp, p_outp])
    ota_column(cell, x_outn, 0, p_outn[3], [outn_pin, n_outn, p_outn])
    pins["outp"].append(("m3", (x_outp - OTA_COL, 0, x_outp + OTA_COL, 1.0)))
    pins["outn"].append(("m3", (x_outn - OTA_COL, 0, x_outn + OTA_COL, 1.0)))
    ota_column(cell, x_cmref, 0, p_cmref[3], strips=[cmref_gate])
    pins["cmref"] = [("m3", (x_cmref - OTA_COL, 0, x_cmref + OTA_COL, cmref_gate[1]))]

    # FOLDING SOURCES
    # Each row holds ten drains of two units each, one replica unit at its
    # right end, and in the lower three rows one unit each of xm9 (the diode,
    # on the gate bar) and xm13. Odd rows swap the sides, so that both
    # sides share one centroid over the eight rows.
    fold_straps = {"fold_n": [p_fold_n], "fold_p": [p_fold_p]}
    src_gates = []
    for k, y in enumerate(y_src):
        sides = ("fold_n", "fold_p") if k % 2 == 0 else ("fold_p", "fold_n")
        nets = ["avdd" if i % 2 == 0 else sides[ota_side(i // 2)] for i in range(21)] + ["replica_fold"]
        parts = [(pch, w_src, 2, xsrc, nets, "pbias")]
        if k < 3:
            parts += [(pch, w_src, 2, x9, ["avdd", "pbias"], "pbias"),
                      (pch, w_src, 2, x13, ["avdd", "ncasc"], "pbias")]
        s, g = ota_row(cell, y, parts)
        t = tap(cell, "n", 1.8, y + w_src + tap_gap, width - 1.8, y + w_src + tap_gap + 0.6)
        ntaps.append(t)
        ota_to_tap(cell, s["avdd"], t[1])
        # The strap next to the gate bar couples more to pbias, so the two
        # sides take turns there. A lopsided coupling turns the differential
        # swing into a kick on pbias, which recovers over about 100 ns.
        low, high = (y + 0.1, y + 0.5), (y + 1.5, y + 1.9)
        heights = {"fold_n": low, "fold_p": high} if k % 2 == 0 else {"fold_n": high, "fold_p": low}
        fold_straps["fold_n"].append(ota_strap(cell, s["fold_n"], *heights["fold_n"], [x_fold_n - OTA_COL]))
        fold_straps["fold_p"].append(ota_strap(cell, s["fold_p"], *heights["fold_p"], [x_fold_p + OTA_COL]))
        ota_stack(cell, s["replica_fold"][0], y + 0.6, y + 1.4)
        if k < 3:
            ota_stack(cell, s["ncasc"][0], y + 0.6, y + 1.4)
        src_gates.append(ota_bar(cell, g["pbias"]))

    # TAIL AND BIAS
    # One row of 1/0.5 units on ibias: xm8 and the five xm7 diodes on the
    # left, then xm10, the twenty tail units and xm18.
    x_tail0 = cx - ota_span(0.5, 22) / 2
    x_bias = x_tail0 - OTA_GAP - ota_span(0.5, 6)
    x17 = x_replica_fold - SD / 2 - 0.5 - SD
    nets = ["pcasc"] + ["avss" if i % 2 == 0 else "tail" for i in range(21)] + ["replica_tail"]
    s, g = ota_row(cell, y_tail, [
        (nch, 1, 0.5, x_bias, ["pbias", "avss", "ibias", "avss", "ibias", "avss", "ibias"], "ibias"),
        (nch, 1, 0.5, x_tail0, nets, "ibias"),
        (lvt, 3.5, 0.5, x17, ["replica_tail", "replica_fold"], "ncasc"),
    ])
    tap_tail = tap(cell, "p", 0.5, y_tail + w_tail + tap_gap, width - 0.5, y_tail + w_tail + tap_gap + 0.6)
    ota_to_tap(cell, s["avss"], tap_tail[1])
    y = y_tail
    t_tail = ota_strap(cell, s["tail"], y + 0.1, y + 0.9, [x_tail - OTA_COL, x_tail + OTA_COL])
    ota_strap(cell, s["replica_tail"], y + 0.1, y + 0.9)
    t_pbias = ota_stack(cell, s["pbias"][0], y + 0.1, y + 0.9)
    t_pcasc = ota_stack(cell, s["pcasc"][0], y + 0.1, y + 0.9)
    t_replica_fold = ota_stack(cell, s["replica_fold"][0], y + 1.5, y + 2.3)
    t_ibias = ota_bar(cell, g["ibias"], [x_ibias - OTA_COL])
    t_ncasc = ota_bar(cell, g["ncasc"], [x_ncasc + OTA_COL])
    ota_column(cell, ota_centre(t_pbias), src_gates[0][1], t_pbias[3], strips=src_gates)
    ota_column(cell, ota_centre(t_pcasc), p_pcasc[1], t_pcasc[3], strips=[p_pcasc])
    ota_column(cell, x_replica_fold, p_replica_fold[1], t_replica_fold[3])
    ota_column(cell, x_ncasc, n_ncasc[1], t_ncasc[3], strips=[n_ncasc, t_ncasc])
    ota_column(cell, x_ibias, 0, t_ibias[3], strips=[t_ibias])
    pins["ibias"] = [("m3", (x_ibias - OTA_COL, 0, x_ibias + OTA_COL, t_ibias[1]))]

    # INPUT PAIR
    # Each device is two pairs of fingers in ABBA order with inn outside,
    # drawn with the gates on top next to the input pins.
    a, b = ["tail", "fold_p", "tail"], ["tail", "fold_n", "tail"]
    x = cx - (4 * ota_span(0.5, 2) + 3 * OTA_GAP) / 2
    parts = []
    for nets, gate in [(a, "inn"), (b, "inp"), (b, "inp"), (a, "inn")]:
        parts.append((lvt, w_in, 0.5, x, nets, gate))
        x += ota_span(0.5, 2) + OTA_GAP
    s, g = ota_row(cell, y_in, parts, flip=True)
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


def draw_switches(lib):
    cell = lib.new_cell("adc_mdac2_switches")
    width, xn, xp = 8.5, 3.2, 4.8
    # outer net, nfet gate, pfet gate, nfet and pfet width, inner net
    rows = [("out", "phdb", "phd", 6, 12, "cf"), ("vin", "phd", "phdb", 6, 12, "cf"),
            ("vin", "phd", "phdb", 6, 12, "cs"), ("rdp", "dp", "dpb", 4, 8, "cs"),
            ("vcm", "dz", "dzb", 4, 8, "cs"), ("rdn", "dn", "dnb", 4, 8, "cs")]
    y0s = [1.6]
    for row in rows[:-1]:
        y0s.append(y0s[-1] + row[4] + 1.2)
    top = y0s[-1] + rows[-1][4] + 1.1
    pins = {}

    def pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))

    # RAILS AND TAPS
    pin("avss", "m3", rect(cell, "m3", 0, 0, 0.6, top))
    pin("avdd", "m3", rect(cell, "m3", 0.9, 0, 1.5, top))
    tap(cell, "p", 0.15, 0.3, 0.55, top - 0.2)
    for (_, _, _, wn, _, _), y0 in zip(rows, y0s):
        for y in (y0 + 1.0, y0 + wn + 1.0):
            via(cell, "m1", "m3", 0.15, y, 0.55, y + 1.0)
    tap(cell, "n", 6.77, 1.0, 7.27, top - 0.2)
    rect(cell, "nwell", 4.51, 0.82, 7.45, top - 0.02)
    via(cell, "m1", "m3", 6.77, top - 0.7, 7.27, top - 0.2)
    rect(cell, "m3", 0.9, top - 0.7, 7.27, top - 0.2)
    rect(cell, "lvtn", xn - 0.18, y0s[0] - 0.18, xp + 0.93 + 0.18, y0s[-1] + rows[-1][4] + 0.18)

    # SWITCH ROWS
    # One finger each, as wide as the schematic's device, so that the
    # extracted switches keep its on-resistance at mid-rail. The flip and Cf
    # sampling rows gather cf on a met3 spine along the right edge, the Cs
    # sampling and DAC rows gather cs on a second one above. The flip row is
    # at the foot, next to OTA2, to keep the output route short.
    spines = {}
    for (outer_net, gate, gateb, wn, wp, inner_net), y0 in zip(rows, y0s):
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
        yo = y0 + wn - 0.25
        if outer_net == "out":
            bus(cell, outer, yo, 2.1, outer[-1][2] + 0.015)
            via(cell, "m2", "m3", 2.1, yo - 0.2, 2.7, yo + 0.2)
            pin("out", "m3", rect(cell, "m3", 2.1, 0, 2.7, yo + 0.25))
        else:
            pin(outer_net, "m2", bus(cell, outer, yo, 0, outer[-1][2] + 0.015))
        box = bus(cell, inner, y0 + 0.25, inner[0][0] - 0.015, width)
        via(cell, "m2", "m3", 7.7, y0 + 0.05, width, y0 + 0.45)
        spines.setdefault(inner_net, []).append(box)
    # The cf spine runs on up to just under the cs spine, so that the top
    # cell's Cf line can meet the array's first Cf track.
    cs_bottom = spines["cs"][0][1]
    ends = {"cf": cs_bottom - 0.6, "cs": spines["cs"][-1][3]}
    for net, boxes in spines.items():
        pin(net, "m3", rect(cell, "m3", 7.7, boxes[0][1], width, ends[net]))
        for box in boxes:
            pin(net, "m2", box)
    return cell, pins


def draw_reset(lib):
    cell = lib.new_cell("adc_mdac2_reset")
    w = {"n": 4, "p": 8}
    yn, yp = 1.45, 7.0
    width, height = 14.8, yp + w["p"] + 1.2
    pins = {}

    def pin(net, layer, box):
        pins.setdefault(net, []).append((layer, box))

    # RAILS AND TAPS
    tap(cell, "p", 0.3, 0.15, width - 0.3, 0.55)
    via(cell, "m1", "m2", 0.3, 0.15, width - 0.3, 0.55)
    pin("avss", "m2", rect(cell, "m2", 0, 0.05, width, 0.55))
    top = yp + w["p"]
    tap(cell, "n", 0.5, top + 0.5, width - 0.5, top + 1.0)
    via(cell, "m1", "m2", 0.5, top + 0.5, width - 0.5, top + 1.0)
    pin("avdd", "m2", rect(cell, "m2", 0, top + 0.5, width, top + 1.0))
    rect(cell, "nwell", 0.3, yp - 0.78, width - 0.3, top + 1.18)
    for x0 in (0.5, width - 0.9):
        tap(cell, "p", x0, 0.55, x0 + 0.4, yn + w["n"])
        tap(cell, "n", x0, yp, x0 + 0.4, top + 0.5)

    # SUMMING NODES AND SHIELDS
    sump = rect(cell, "m4", 5.5, 0, 6.5, height)
    sumn = rect(cell, "m4", width - 6.5, 0, width - 5.5, height)
    pin("sump", "m4", sump)
    pin("sumn", "m4", sumn)
    for x0, x1 in ((4.6, 5.1), (6.9, width - 6.9), (width - 5.1, width - 4.6)):
        via(cell, "m2", "m4", x0, 0.15, x1, 0.55)
        rect(cell, "m3", x0, 0.05, x1, 0.65)
        pin("avss", "m4", rect(cell, "m4", x0, 0, x1, height))

    # SWITCH PAIRS
    # One finger each, as wide as the schematic's device. The minus side
    # mirrors the nets of the plus side.
    gates = {"n": [], "p": []}
    vcm = {"n": [], "p": []}
    for wire, mirror in ((sump, False), (sumn, True)):
        for kind, nf, y0 in (("nfet_01v8_lvt", 1, yn), ("pfet_01v8_lvt", 1, yp)):
            size = nf * 0.35 + (nf + 1) * SD
            x = width - 1.3 - size if mirror else 1.3
            side = kind[0]
            device = mos(cell, kind, w[side], 0.35, nf, x, y0, well=False)
            gates[side].append(device["gate"])
            sd = device["sd"][::-1] if mirror else device["sd"]
            vcm[side].extend(sd[0::2])
            drains = sd[1::2]
            ys = y0 + 0.35
            for stripe in drains:
                tie(cell, stripe, ys)
            if mirror:
                rect(cell, "m2", wire[0], ys - 0.2, max(d[2] for d in drains) + 0.015, ys + 0.2)
            else:
                rect(cell, "m2", min(d[0] for d in drains) - 0.015, ys - 0.2, wire[2], ys + 0.2)
            via(cell, "m2", "m4", wire[0] + 0.05, ys - 0.2, wire[2] - 0.05, ys + 0.2)
    for side, y0 in (("n", yn), ("p", yp)):
        for gate in gates[side]:
            tie(cell, gate, y0 - 0.415)
        pin("phs" if side == "n" else "phsb", "m2", rect(cell, "m2", 0, y0 - 0.665, width, y0 - 0.165))
        pin("vcm", "m2", bus(cell, vcm[side], y0 + w[side] - 0.25, 0, width))

    # VCM SPINE
    rect(cell, "m3", 0.3, yn + w["n"] - 0.45, 0.7, top - 0.05)
    via(cell, "m2", "m3", 0.3, yn + w["n"] - 0.45, 0.7, yn + w["n"] - 0.05)
    via(cell, "m2", "m3", 0.3, top - 0.45, 0.7, top - 0.05)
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
# The array sits at the origin, the DAC, sampling and flip switches beside
# it, and below it the top-plate reset, OTA2, the CMFB with the output short
# and the channel that carries the ports across. Each side's control lines
# run up in a bundle of met3 trunks beside its switches.
GAP_SIDE = 5.0          # array to the switches, room for the Cs and Cf risers
RESET_X = 39.8          # reset's summing-node pins over the array's, 0.3 um clear of its shields
OTA_X = 15.765          # OTA2's inputs under the reset's
TRUNK_PITCH = 1.0
# The DAC and clock lines cross over the top, and the supplies, the bias and
# the clocks of the blocks below OTA2 along the bottom, so that no line runs
# farther than its pins.
SIDE_NETS = ["vin", "phd", "phdb", "refp", "refn", "vcm", "dp", "dpb", "dz", "dzb", "dn", "dnb",
             "avdd", "avss"]
TOP_NETS = ["phd", "phdb", "refp", "refn", "vcm", "dp", "dpb", "dz", "dzb", "dn", "dnb"]
BOTTOM_NETS = ["avss", "avdd", "ibias", "pha", "phab", "phs", "phsb", "vcm", "rst", "rstb"]
WIDE = {"avss": 1.5, "avdd": 1.5}
# supply stubs into the switch rails, clear of the rows' gate and bus lines
SUPPLY_Y = {"avss": (7.0, 32.3), "avdd": (4.35, 30.9)}


def main(out):
    lib = gdstk.Library("adc_mdac2")
    top = lib.new_cell("adc_mdac2")
    array, ota, cmfb = draw_array(lib), draw_ota2(lib), draw_cmfb(lib)
    switches, reset = draw_switches(lib), draw_reset(lib)
    size = lambda block: block[0].bounding_box()[1]
    aw, ah = size(array)

    # PLACEMENT
    a = place(top, array, 0, 0)
    rs = place(top, reset, RESET_X, -size(reset)[1])
    ota_top = -size(reset)[1] - 2.0
    ota_y = ota_top - size(ota)[1]
    o = place(top, ota, OTA_X, ota_y)
    # The CMFB sits centred between OTA2's ibias and right avss columns,
    # which run past it to the channel, and its output tracks lie under
    # OTA2's output columns.
    cmfb_y = ota_y - 3.0 - size(cmfb)[1]
    edges = pin_box(o, "ibias")[2], max(b[0] for lay, b in o["avss"] if lay == "m3")
    c = place(top, cmfb, (sum(edges) - size(cmfb)[0]) / 2, cmfb_y)
    dw, dh = size(switches)
    sp = place(top, switches, -GAP_SIDE - dw, 0)
    sn = place(top, switches, aw + GAP_SIDE, 0, mirror=True)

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

    bottom = lines(BOTTOM_NETS, cmfb_y - 2.5, -1)
    overhead = lines(TOP_NETS, max(ah, dh) + 1.5, 1)
    # the summing-node reset's clocks come down beside OTA2 on their own trunks
    local = {"phs": OTA_X - 6.0, "phsb": OTA_X - 5.0}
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

    # SWITCHES TO THEIR TRUNKS
    sides = ((sp, left, {"rdp": "refp", "rdn": "refn"}), (sn, right, {"rdp": "refn", "rdn": "refp"}))
    for pins, trunks, refs in sides:
        for name in ("vin", "rdp", "rdn", "vcm", "dp", "dpb", "dz", "dzb", "dn", "dnb", "phd", "phdb"):
            for layer, box in pins[name]:
                to_trunk(box, refs.get(name, name), trunks)
        for net, ys in SUPPLY_Y.items():
            rail = pin_box(pins, net)
            for yc in ys:
                xr = (rail[0] + rail[2]) / 2
                to_trunk((rail[0], yc - 0.25, rail[2], yc + 0.25), net, trunks, via_at_pin=xr)

    # RESET TO ITS TRUNKS
    for net in ("phs", "phsb"):
        to_trunk(pin_box(rs, net, "m2"), net, local)
    for net in ("avdd",):
        to_trunk(pin_box(rs, net, "m2"), net, left)
    for k in range(2):
        to_trunk(pin_box(rs, "vcm", "m2", k), "vcm", left)
    to_trunk(pin_box(rs, "avss", "m2"), "avss", left)

    # SAMPLED PLATES TO THE ARRAY
    # Cs leaves its spine on met2 at the height of the array's upper track of
    # its net, which it joins at the collector. Cf leaves its spine on met2 at
    # the array's lower Cf track, or as near it as the spine reaches, and the
    # collector comes down on met3 to a line that misses the track.
    for pins, cs_net, cf_net in ((sp, "csp", "cfp"), (sn, "csn", "cfn")):
        spine = pin_box(pins, "cs", "m3")
        xs = centre(spine)[0]
        cs_pin = pin_box(a, cs_net)
        xa = cs_pin[2] - 0.5 if cs_net == "csp" else cs_pin[0] + 0.5
        yc = plate_origin(0, ROWS - 2)[1] + TRACK[cs_net]
        hline(top, "m2", min(xs, xa), max(xs, xa), yc)
        # A line that lands on a row's own cs bus joins it on met2, where a
        # via on to the spine would crowd the bus's via.
        buses = [box for layer, box in pins["cs"] if layer == "m2"]
        if all(abs(yc - centre(box)[1]) >= 0.45 for box in buses):
            jog(top, "m2", "m3", xs, yc)
        spine = pin_box(pins, "cf", "m3")
        xs = centre(spine)[0]
        collector = pin_box(a, cf_net)
        xcol = centre(collector)[0]
        tracks = [plate_origin(0, row)[1] + TRACK[cf_net] for row in range(1, ROWS - 1)]
        ycf = min(tracks[0], spine[3] - 0.3)
        hline(top, "m2", min(xs, xcol), max(xs, xcol), ycf)
        buses = [box for layer, box in pins["cf"] if layer == "m2"]
        if all(abs(ycf - centre(box)[1]) >= 0.45 for box in buses):
            jog(top, "m2", "m3", xs, ycf)
        if all(abs(ycf - ty) >= 0.75 for ty in tracks):
            rect(top, "m3", collector[0], ycf - 0.25, collector[2], collector[1] + 0.5)
            jog(top, "m2", "m3", xcol, ycf)

    # SUMMING NODES TO OTA2
    # straight down met3 from the reset's met4, in line with OTA2's inputs
    for net, ota_net in (("sump", "inn"), ("sumn", "inp")):
        rbox, obox = pin_box(rs, net, "m4"), pin_box(o, ota_net)
        x0, x1 = max(rbox[0], obox[0]), min(rbox[2], obox[2])
        via(top, "m3", "m4", x0, rbox[1], x1, rbox[1] + 0.6)
        rect(top, "m3", x0, ota_top - 0.1, x1, rbox[1] + 0.6)
    for box in [b for lay, b in o["avss"] if lay == "m3" and b[3] > ota_top - 0.01 and b[1] > ota_top - 2]:
        rect(top, "m3", box[0], box[3] - 0.1, box[2], ota_top + 1.0)

    # OUTPUTS
    # Each side's output comes straight down from the flip row at the foot
    # of its switch cell and joins OTA2's output pin on met2. OTA2's output
    # column carries it on down, and crosses the CMFB's cmc and cmref tracks
    # on met4 to its output track, which runs in to the short.
    for pins, net in ((sp, "outp"), (sn, "outn")):
        col = pin_box(pins, "out")
        xo = centre(col)[0]
        obox = pin_box(o, net)
        yo = centre(obox)[1]
        vline(top, "m3", xo, yo - 0.3, col[1] + 0.2, 0.6)
        label(top, "m3", net, xo, -10.0)
        xe = obox[0] + 1.0 if net == "outp" else obox[2] - 1.0
        hline(top, "m2", min(xo, xe), max(xo, xe), yo, 0.6)
        jog(top, "m2", "m3", xo, yo)
        foot = pin_box(o, net, "m3")
        tbox = pin_box(c, net)
        xc = centre(foot)[0]
        via(top, "m3", "m4", xc - 0.3, foot[1] + 0.2, xc + 0.3, foot[1] + 0.8)
        rect(top, "m4", xc - 0.3, tbox[1], xc + 0.3, foot[1] + 0.8)
        via(top, "m3", "m4", xc - 0.3, tbox[1], xc + 0.3, tbox[3])

    # CMFB TO OTA2
    cmc_o, cmc_c = pin_box(o, "cmc"), pin_box(c, "cmc")
    rect(top, "m3", cmc_o[0], cmc_c[3] - 0.3, cmc_o[2], cmc_o[1] + 0.3)
    label(top, "m3", "cmc", *centre((cmc_o[0], cmc_c[3], cmc_o[2], cmc_o[1])))
    ref_o, ref_c = pin_box(o, "cmref"), pin_box(c, "cmref")
    yj = cmfb_y + size(cmfb)[1] + 1.5
    rect(top, "m2", ref_c[0], ref_c[3] - 0.3, ref_c[2], yj + 0.25)
    hline(top, "m2", ref_c[0], ref_o[2], yj)
    jog(top, "m2", "m3", centre(ref_o)[0], yj)
    vline(top, "m3", centre(ref_o)[0], yj, ref_o[1] + 0.3, 0.8)

    # BOTTOM BLOCKS DOWN TO THE CHANNEL
    drops = {}

    def drop(box, net, layer):
        xc = (box[0] + box[2]) / 2
        if layer == "m2":
            jog(top, "m2", "m3", xc, box[1] + 0.25)
        vline(top, "m3", xc, bottom[net] - 0.25, box[1] + 0.5)
        jog(top, "m2", "m3", xc, bottom[net])
        drops.setdefault(net, []).append(xc)

    # OTA2's right avdd column would land on the CMFB, and the ntaps join it
    # to the left one inside OTA2
    for net in ("ibias", "avdd"):
        lay, box = o[net][0]
        drop(box, net, lay)
    for lay, box in o["avss"]:
        if lay == "m3" and box[3] - box[1] > 50:
            drop(box, "avss", lay)
    for net, port in (("vcm", "vcm"), ("pt", "pha"), ("pr", "phs"), ("prb", "phsb"),
                      ("ptb", "phab"), ("avdd", "avdd"), ("avss", "avss")):
        lay, box = c[net][0]
        drop(box, port, lay)
    for net in ("rst", "rstb"):
        for lay, box in c[net]:
            drop(box, net, lay)

    # TRUNKS AND CROSSING LINES
    # each trunk spans its own pins and the crossing lines that it joins
    for x, (net, ys) in reach.items():
        ends = list(ys)
        if net in overhead:
            ends.append(overhead[net])
        if net in bottom and (net in SIDE_NETS or net in local):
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
    for trunks, net in ((left, "vinp"), (right, "vinn")):
        x = trunks["vin"]
        ys = reach[x][1]
        label(top, "m3", net, x, (min(ys) + max(ys)) / 2)

    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/adc_mdac2.gds")
