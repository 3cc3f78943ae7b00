# Core leaf layouts

import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS layers (libs.tech/klayout/tech)
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
RPM, URPM = (86, 20), (79, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Wiring pitches in nm
TRACK_PITCH = 500
TRACK_WIDTH = 280
PIN_WIDTH = 260
RISER_PITCH = 700
DEVICE_GAP = 1200


def nm(value):
    return int(round(value * 1000))


class Drawing:
    """One leaf cell and the wiring helpers shared by its devices."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, x, y))

    # contact helpers
    def licons(self, x1, y1, x2, y2, along_y=True):
        """A column (or row) of licons centred in the given span."""
        span = (y2 - y1) if along_y else (x2 - x1)
        count = max(1, (span - 170) // 340 + 1)
        start = (y1 if along_y else x1) + (span - (170 + (count - 1) * 340)) // 2
        for index in range(count):
            low = start + index * 340
            if along_y:
                self.box(LICON, x1, low, x1 + 170, low + 170)
            else:
                self.box(LICON, low, y1, low + 170, y1 + 170)

    def mcons(self, x1, y1, x2, y2, along_y=True):
        span = (y2 - y1) if along_y else (x2 - x1)
        count = max(1, (span - 170) // 360 + 1)
        start = (y1 if along_y else x1) + (span - (170 + (count - 1) * 360)) // 2
        for index in range(count):
            low = start + index * 360
            if along_y:
                self.box(MCON, x1, low, x1 + 170, low + 170)
            else:
                self.box(MCON, low, y1, low + 170, y1 + 170)

    def via1(self, x, y):
        self.box(VIA1, x - 75, y - 75, x + 75, y + 75)

    def via2(self, x, y):
        self.box(VIA2, x - 100, y - 100, x + 100, y + 100)

    def pin(self, x, y_from, y_to):
        """A met1 riser of one pin, from its contacts to a track or rail."""
        self.box(MET1, x - PIN_WIDTH // 2, y_from, x + PIN_WIDTH // 2, y_to)


class Pin:
    def __init__(self, net, x, low, high):
        self.net, self.x, self.low, self.high = net, x, low, high


def mosfet(drawing, x, y, width, length, nets, pmos=False, lvt=False, fingers=1):
    """A MOSFET of one or more fingers with its gate contacts on the side away from the rail.

    The diffusion's edge next to the rail sits on y. Fingers share their
    source and drain columns (source, drain, source, ...), and one li strap
    joins their gates to a gate column left of the first source. Returns
    the pins (drain, gate and sources, with the y span that their met1
    already covers) and the device's length along x.
    """
    w, l = nm(width) // fingers, nm(length)
    side = 1 if pmos else -1  # the channel and the gate contacts lie on this side of y
    pitch = l + 280
    span = fingers * pitch - 280

    def at(offset):
        return y + side * offset

    # diffusion, implant and gates
    # The gate contacts sit 250 nm from the diffusion, so that a PMOS gate
    # contact clears the device's own p+ implant (licon.9).
    drawing.box(DIFF, x - 285, at(0), x + span + 285, at(w))
    drawing.box(PSDM if pmos else NSDM, x - 600, at(-205), x + span + 600, at(w + 125))  # wide enough to merge with a close neighbour
    for finger in range(fingers):
        gate = x + finger * pitch
        drawing.box(POLY, gate, at(-130), gate + l, at(w + 130))
        centre = gate + 165 if l > 330 else gate + l // 2  # long gates are contacted at their left end
        drawing.box(POLY, centre - 165, at(w + 130), centre + 165, at(w + 500))
        drawing.box(LICON, centre - 85, at(w + 250), centre + 85, at(w + 420))
        drawing.box(NPC, centre - 185, at(w + 150), centre + 185, at(w + 520))
    if lvt:
        drawing.box(LVTN, x - 180, at(-180), x + span + 180, at(w + 180))

    # gate strap in li to the gate column
    gate_x = x - 560
    drawing.box(LI, gate_x - 85, at(w + 250), centre + 165, at(w + 420))
    drawing.box(MCON, gate_x - 85, at(w + 250), gate_x + 85, at(w + 420))
    drain, gate, source = nets
    gate_low, gate_high = sorted((at(w + 190), at(w + 480)))
    pins = [Pin(gate, gate_x, gate_low, gate_high)]

    # source and drain columns
    columns = [(source, x - 140)] + [(drain if finger % 2 == 0 else source, x + finger * pitch + l + 140) for finger in range(fingers)]
    for net, column in columns:
        low, high = sorted((at(40), at(w - 40)))
        drawing.licons(column - 85, low, column + 85, high)
        drawing.box(LI, column - 85, low - 80, column + 85, high + 80)
        drawing.mcons(column - 85, low - 80, column + 85, high + 80)
        pins.append(Pin(net, column, low - 140, high + 140))
    return pins, span


def resistor(drawing, x, y, length, width=0.35):
    """A poly resistor unit, body from y upwards. Returns its two head pins (low, high)."""
    l, w = nm(length), nm(width)
    drawing.box(POLYRES, x, y, x + w, y + l)
    drawing.box(POLY, x, y - 2080, x + w, y + l + 2080)
    pins = []
    for low in (y - 2000, y + l):
        drawing.box(LICON, x + (w - 190) // 2, low, x + (w + 190) // 2, low + 2000)
        drawing.box(LI, x, low, x + w, low + 2000)
        drawing.mcons(x + w // 2 - 85, low + 100, x + w // 2 + 85, low + 1900)
        pins.append(Pin(None, x + w // 2, low + 40, low + 1960))
    return pins


def tap_strip(drawing, x1, y1, x2, y2, ntap=False):
    """A tap strip 290 nm across, along its longer side, with met1 over it 80 nm wider."""
    drawing.box(TAP, x1, y1, x2, y2)
    drawing.box(NSDM if ntap else PSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    along_y = (y2 - y1) > (x2 - x1)
    if along_y:
        drawing.licons(x1 + 60, y1 + 120, x1 + 230, y2 - 120)
        drawing.box(LI, x1 + 60, y1 + 40, x1 + 230, y2 - 40)
        drawing.mcons(x1 + 60, y1 + 120, x1 + 230, y2 - 120)
    else:
        drawing.licons(x1 + 120, y1 + 60, x2 - 120, y1 + 230, along_y=False)
        drawing.box(LI, x1 + 40, y1 + 60, x2 - 40, y1 + 230)
        drawing.mcons(x1 + 120, y1 + 60, x2 - 120, y1 + 230, along_y=False)
    drawing.box(MET1, x1 - 80, y1 - 80, x2 + 80, y2 + 80)


class Channel:
    """Horizontal met2 tracks on one side of a row; slots, if given, puts nets that never meet on one track."""

    def __init__(self, drawing, nets, top, down=True, slots=None):
        self.drawing = drawing
        step = -TRACK_PITCH if down else TRACK_PITCH
        slots = slots or {net: index for index, net in enumerate(nets)}
        self.y = {net: top + step * slots[net] for net in nets}
        self.span = {}

    def reach(self, pin):
        """Run the pin's met1 to its net's track and drop a via there."""
        track = self.y[pin.net]
        if pin.high > track:
            self.drawing.pin(pin.x, track - 160, pin.high)
        else:
            self.drawing.pin(pin.x, pin.low, track + 160)
        self.drawing.via1(pin.x, track)
        self.extend(pin.net, pin.x)

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.span.items():
            track = self.y[net]
            self.drawing.box(MET2, low - 250, track - TRACK_WIDTH // 2, high + 250, track + TRACK_WIDTH // 2)

    def label(self, net):
        low, high = self.span[net]
        self.drawing.label(MET2, net, (low + high) // 2, self.y[net])


def pack(spans):
    """Give each net the first track whose last net ends well before it starts (left-edge packing)."""
    ends, slots = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1], str(item[0]))):
        slot = next((slot for slot, end in enumerate(ends) if low - 250 - end >= 200), len(ends))
        ends[slot:slot + 1] = [high + 250]
        slots[net] = slot
    return slots


def riser(drawing, x, channels, net):
    """A met3 riser that joins one net's tracks in several channels."""
    ys = [channel.y[net] for channel in channels]
    drawing.box(MET3, x - 165, min(ys) - 165, x + 165, max(ys) + 165)
    for channel, y in zip(channels, ys):
        drawing.via2(x, y)
        channel.extend(net, x)


class Row:
    """MOSFETs side by side, diffusion edges on y, rail on one side and a channel on the other."""

    def __init__(self, drawing, x, y, devices, pmos, rail, lvt=(), origins=None):
        self.drawing, self.pins, self.rail, self.pmos = drawing, [], rail, pmos
        self.band_pins = []
        self.left = x - 800
        cursor = right = x + 700
        widest = 0
        for name, width, length, *rest in devices:
            nets, fingers = rest[:3], (rest[4] if len(rest) > 4 else 1)
            origin = (origins or {}).get(name, cursor)
            pins, span = mosfet(drawing, origin, y, width, length, nets, pmos, name in lvt, fingers)
            self.pins += pins
            cursor = origin + span + DEVICE_GAP + 700
            right = max(right, origin + span + 800)
            widest = max(widest, nm(width) // fingers)
        self.right = right
        self.depth = widest + 500
        self.y = y

        # tap strip on the rail side, and the well
        tap_y = y - 620 if pmos else y + 330
        tap_strip(drawing, self.left, tap_y, self.right, tap_y + 290, ntap=pmos)
        self.rail_low, self.rail_high = tap_y - 80, tap_y + 370
        if pmos:
            drawing.box(NWELL, self.left - 180, y - 800, self.right + 180, y + self.depth + 200)

    def edge(self):
        """The y beyond the gate contacts where the channel may start."""
        return self.y + (self.depth + 700 if self.pmos else -(self.depth + 700))

    def wire(self, channel, band=()):
        for pin in self.pins:
            if pin.net in band:
                self.band_pins.append(pin)
            elif pin.net == self.rail:
                if self.pmos:
                    self.drawing.pin(pin.x, self.rail_low + 100, pin.high)
                else:
                    self.drawing.pin(pin.x, pin.low, self.rail_high - 100)
            else:
                channel.reach(pin)


def mim_plates(drawing, x, y, w, l):
    """The plates of a cap_mim_m3_1, w by l nm of capm, with its top plate strapped in met4."""
    drawing.box(CAPM, x, y, x + w, y + l)
    drawing.box(MET3, x - 140, y - 140, x + w + 140, y + l + 140)
    drawing.box(MET4, x + 100, y + 100, x + w - 100, y + l - 100)
    for column in range(x + 600, x + w - 500, 800):
        for row in range(y + 600, y + l - 500, 800):
            drawing.box(VIA3, column, row, column + 200, row + 200)


def via3_island(drawing, x, y):
    """A via3 from a met4 strap down to a met3 pad."""
    drawing.box(VIA3, x - 100, y - 100, x + 100, y + 100)
    drawing.box(MET3, x - 200, y - 200, x + 200, y + 200)


# sense_resistor
# Units in each row, left to right, between the row's two end dummies.
# R_s (s) and R_c (c) alternate, and the four R_r units (r) sit at the
# same places in both rows.
SENSE_ROWS = ["scscrscrscsc", "cscsrcsrcscs"]
SENSE_CHAINS = {"s": ("SNS", "IN", "top"), "c": ("VCMP", "IN", "top"), "r": ("RREF_P", "RREF_N", "middle")}
SENSE_UNIT = (40.6, 0.35)  # l, w of every unit, 300 kohm
UNIT_PITCH = 830
SENSE_CAP = (6.3, 6.3)  # w, l of the cap_mim_m3_1 across the SNS half of R_s, 80 fF
SENSE_CAP_TAP = "s5"  # the link between the fifth and sixth R_s units, where the row changes
# Tracks in each channel, keyed by chain and by the row whose unit ends
# meet there ("x" for a link between rows). In the middle channel the upper
# row's tracks lie above the links between rows and the lower row's below
# them, so that risers from the two rows never share a column.
SENSE_TRACKS = {
    "top": {("s", 0): 0, ("c", 0): 1, ("r", 0): 2},
    "middle": {("s", 0): 0, ("c", 0): 1, ("r", 0): 2, ("s", "x"): 3, ("c", "x"): 4, ("r", "x"): 5,
               ("s", 1): 6, ("c", 1): 7, ("r", 1): 8},
    "bottom": {("s", 1): 0, ("c", 1): 1, ("r", 1): 2},
}


def sense_resistor(layout):
    drawing = Drawing(layout, "sense_resistor")
    length, width = SENSE_UNIT
    body = nm(length)
    units = len(SENSE_ROWS[0]) + 2
    row_height = body + 2 * 2080
    middle_tracks = 1 + max(SENSE_TRACKS["middle"].values())
    gap = middle_tracks * TRACK_PITCH + 1400
    bottom_y = 0
    row_y = [bottom_y + row_height + gap, bottom_y]  # body bottom of row 0 (upper) and row 1
    left = 2000

    # draw both rows and their implants
    heads = {}
    for row, order in enumerate(SENSE_ROWS):
        y = row_y[row]
        for position in range(-1, units - 1):
            x = left + (position + 1) * UNIT_PITCH
            heads[row, position] = resistor(drawing, x, y, length, width)
        x1, x2 = left, left + (units - 1) * UNIT_PITCH + nm(width)
        drawing.box(URPM, x1 - 200, y - 2280, x2 + 200, y + body + 2280)
        drawing.box(NPC, x1 - 95, y - 2175, x2 + 95, y + body + 2175)
        drawing.box(PSDM, x1 - 110, y - 2190, x2 + 110, y + body + 2190)

    # channels above, between and below the rows
    top = Channel(drawing, list(range(3)), row_y[0] + body + 2080 + 900, down=False)
    middle = Channel(drawing, list(range(middle_tracks)), row_y[0] - 2080 - 900)
    bottom = Channel(drawing, list(range(3)), row_y[1] - 2080 - 900)
    channels = {"top": top, "middle": middle, "bottom": bottom}
    sides = {0: ("top", "middle"), 1: ("middle", "bottom")}

    # walk each chain through its units, joining unit ends on tracks
    tracks = {name: {} for name in channels}  # channel: {track: [(net, pin)]}
    for chain, (start, end, side) in SENSE_CHAINS.items():
        units_of = [(row, position) for row, order in enumerate(SENSE_ROWS) for position, kind in enumerate(order) if kind == chain]
        net, previous_row = start, units_of[0][0]
        for index, (row, position) in enumerate(units_of):
            if row != previous_row:
                assert side == "middle", f"{chain} leaves row {previous_row} away from the middle channel"
            low_pin, high_pin = heads[row, position]
            enter = low_pin if side == "middle" and row == 0 or side == "bottom" else high_pin
            leave = high_pin if enter is low_pin else low_pin
            key = (chain, "x") if row != previous_row else (chain, row)
            tracks[side].setdefault(SENSE_TRACKS[side][key], []).append((net, enter))
            exit_side = sides[row][1] if side == sides[row][0] else sides[row][0]
            net = end if index == len(units_of) - 1 else f"{chain}{index + 1}"
            next_row = units_of[index + 1][0] if index + 1 < len(units_of) else row
            key = (chain, "x") if next_row != row else (chain, row)
            tracks[exit_side].setdefault(SENSE_TRACKS[exit_side][key], []).append((net, leave))
            side, previous_row = exit_side, row

    # draw the tracks; a track may carry several nets side by side
    for name, channel in channels.items():
        for track, ends in tracks[name].items():
            for net, pin in ends:
                channel.y[net, track] = channel.y[track]
                channel.reach(Pin((net, track), pin.x, pin.low, pin.high))

    # join the ends of R_s and R_c at IN beside the array
    in_ends = [(channel, key) for channel in channels.values() for key in channel.y if isinstance(key, tuple) and key[0] == "IN"]
    assert len(in_ends) == 2, "R_s and R_c must each end once at IN"
    riser_x = left + units * UNIT_PITCH + 600
    ys = [channel.y[key] for channel, key in in_ends]
    drawing.box(MET3, riser_x - 165, min(ys) - 165, riser_x + 165, max(ys) + 165)
    for channel, key in in_ends:
        drawing.via2(riser_x, channel.y[key])
        channel.extend(key, riser_x)
    # speed-up capacitor across the SNS half of R_s, above the top channel:
    # bottom plate down to SNS at the array's left end, top plate over to a
    # riser right of the IN riser and down to the link between the halves
    cap_w, cap_l = nm(SENSE_CAP[0]), nm(SENSE_CAP[1])
    cap_x, cap_y = left - 1600, top.y[2] + 2500
    mim_plates(drawing, cap_x, cap_y, cap_w, cap_l)
    sns_key = next(key for key in top.y if isinstance(key, tuple) and key[0] == "SNS")
    sns_x = left + 300
    drawing.box(MET3, sns_x - 165, top.y[sns_key] - 165, sns_x + 165, cap_y)
    drawing.via2(sns_x, top.y[sns_key])
    top.extend(sns_key, sns_x)
    tap_key = next(key for key in middle.y if isinstance(key, tuple) and key[0] == SENSE_CAP_TAP)
    tap_x, middle_y = riser_x + RISER_PITCH, cap_y + cap_l // 2
    drawing.box(MET4, cap_x + cap_w - 1000, middle_y - 400, tap_x + 200, middle_y + 400)
    via3_island(drawing, tap_x, middle_y)
    drawing.box(MET3, tap_x - 165, middle.y[tap_key] - 165, tap_x + 165, middle_y)
    drawing.via2(tap_x, middle.y[tap_key])
    middle.extend(tap_key, tap_x)
    for channel in channels.values():
        channel.draw()

    # tie the dummies to the substrate taps at both sides
    tap_low, tap_high = bottom.y[2] - 600, top.y[2] + 600
    tap_left, tap_right = left - 1600, left + units * UNIT_PITCH + 1300
    for x in (tap_left, tap_right):
        tap_strip(drawing, x, tap_low, x + 290, tap_high)
    for row in (0, 1):
        for position, tap_x in ((-1, tap_left + 290), (units - 2, tap_right)):
            for pin in heads[row, position]:
                drawing.box(MET1, min(pin.x - 130, tap_x), pin.low, max(pin.x + 130, tap_x), pin.high)

    # label the ports
    for channel in (top, middle, bottom):
        for key, (low, high) in channel.span.items():
            if key[0] in ("SNS", "VCMP", "IN", "RREF_P", "RREF_N"):
                drawing.label(MET2, key[0], (low + high) // 2, channel.y[key])
    drawing.label(MET1, "VSS", tap_left + 145, (tap_low + tap_high) // 2)
    return drawing.cell


BAND_Y = 1050
COLUMN_GAP = 1100  # diffusion to diffusion 0.53 um, gate column to the last drain column 0.14 um


def columns(nmos, pmos):
    """The gate x of every device that a table puts in a numbered column.

    Devices of one column, one in each row, share their x, which is the
    first x that both rows leave free. A device without a column is placed
    by its row.
    """
    origins, cursors = {}, [700, 700]
    numbered = [(entry[6], side, entry) for side, devices in enumerate((nmos, pmos)) for entry in devices if len(entry) > 6]
    for column in sorted({number for number, _, _ in numbered}):
        members = [(side, entry) for number, side, entry in numbered if number == column]
        x = max(cursors[side] for side, _ in members)
        for side, (name, width, length, *rest) in members:
            fingers = rest[4] if len(rest) > 4 else 1
            origins[name] = x
            cursors[side] = x + fingers * (nm(length) + 280) - 280 + COLUMN_GAP
    return origins


def mos_cell(layout, name, nmos, pmos, nmos_tracks, pmos_tracks, ports, lvt=(), extra=None, band=(), slots=None):
    """NMOS row over its channel, PMOS row under its own, rails in between.

    Met3 risers join the nets that both channels carry. The nets in band
    instead run in met2 over the rails, between the rows, each on its own
    stretch of x. The cell is drawn twice: the first drawing, on a scratch
    layout, gives each net's stretch of its channel, so that the second can
    share tracks between nets that never meet.
    """
    if slots is None:
        scratch = db.Layout()
        scratch.dbu = layout.dbu
        first = mos_cell(scratch, name, nmos, pmos, nmos_tracks, pmos_tracks, ports, lvt, extra, band, slots=[{}, {}])
        slots = [pack(channel.span) for channel in first.channels]
    drawing = Drawing(layout, name)
    origins = columns(nmos, pmos)
    rows, channels = [], []
    if nmos:
        rows.append(Row(drawing, 0, 0, nmos, pmos=False, rail="VSS", lvt=lvt, origins=origins))
        channels.append(Channel(drawing, nmos_tracks, rows[-1].edge(), slots=slots[0]))
    if pmos:
        rows.append(Row(drawing, 0, 2100 if nmos else 0, pmos, pmos=True, rail="VDD", lvt=lvt, origins=origins))
        channels.append(Channel(drawing, pmos_tracks, rows[-1].edge(), down=False, slots=slots[len(channels)]))
    drawing.channels = channels
    for row, channel in zip(rows, channels):
        row.wire(channel, band)

    # tie a rail to its own track where a gate in the other row needs it
    for row, channel in zip(rows, channels):
        if row.rail in channel.y:
            x = row.left + 330
            track = channel.y[row.rail]
            if row.pmos:
                drawing.pin(x, row.rail_low + 100, track + 160)
            else:
                drawing.pin(x, track - 160, row.rail_high - 100)
            drawing.via1(x, track)
            channel.extend(row.rail, x)

    # join the nets that both channels carry
    # Each riser stands near the middle of its net's pins, moved sideways
    # until it clears the risers already placed, to keep the tracks short.
    if len(channels) == 2:
        shared = [net for net in nmos_tracks if net in pmos_tracks]
        placed = []
        for net in shared:
            xs = sorted(pin.x for row in rows for pin in row.pins if pin.net == net) or [rows[0].left + 330]
            wanted = xs[len(xs) // 2]
            x = next(wanted + sign * step * RISER_PITCH // 2 for step in range(200) for sign in (1, -1)
                     if all(abs(wanted + sign * step * RISER_PITCH // 2 - other) >= RISER_PITCH for other in placed))
            placed.append(x)
            riser(drawing, x, channels, net)

    # take the band nets' pins to met2 over the rails
    # Each band net is an H in met2: a line along the NMOS row's edge, one
    # along the PMOS row's edge, and one spine between them at the middle
    # pin, which keeps it clear of the next net.
    drawing.band, lines = {}, {}
    for row in rows:
        via_y = row.y + 100 if row.pmos else row.y - 100
        for pin in row.band_pins:
            drawing.pin(pin.x, min(pin.low, via_y - 160), max(pin.high, via_y + 160))
            drawing.via1(pin.x, via_y)
            drawing.band.setdefault(pin.net, []).append(pin.x)
            lines.setdefault((pin.net, via_y), []).append(pin.x)
    both = {net for net in drawing.band if len({via_y for other, via_y in lines if other == net}) == 2}
    drawing.spine = {net: sorted(drawing.band[net])[len(drawing.band[net]) // 2] for net in both}
    if extra:
        extra(drawing, rows, channels)
    for channel in channels:
        channel.draw()

    # draw the H of each band net; a net of one row needs only its line
    stretches = {}
    for (net, via_y), xs in lines.items():
        ends = xs + ([drawing.spine[net]] if net in drawing.spine else [])
        low, high = min(ends) - 140, max(ends) + 140
        drawing.box(MET2, low, via_y - 160, high, via_y + 160)
        stretches.setdefault(via_y, []).append((low, high, net))
    for net, x in drawing.spine.items():
        ys = [via_y for (other, via_y) in lines if other == net] + [BAND_Y]
        drawing.box(MET2, x - 140, min(ys) - 160, x + 140, max(ys) + 160)
        for side in stretches.values():
            side.append((x - 140, x + 140, net))

    # check that no two band nets share x on either side
    for side in stretches.values():
        merged = {}
        for low, high, net in side:
            old_low, old_high = merged.get(net, (low, high))
            merged[net] = (min(low, old_low), max(high, old_high))
        ordered = sorted((low, high, net) for net, (low, high) in merged.items())
        for (_, end, net), (start, _, other) in zip(ordered, ordered[1:]):
            assert start - end >= 140, f"band nets {net} and {other} overlap"

    # label the ports
    for port in ports:
        row = next((row for row in rows if row.rail == port), None)
        if port in drawing.spine:
            drawing.label(MET2, port, drawing.spine[port], BAND_Y)
        elif row:
            drawing.label(MET1, port, row.left + 1000, (row.rail_low + row.rail_high) // 2)
        else:
            channel = next(channel for channel in channels if port in channel.span)
            channel.label(port)
    return drawing


# reference_mirror
# Common centroid along the NMOS row: dummy, A1 B1 B2 A2, dummy. Each side is
# the series pair of the schematic, the upper device of A beside that of B.
# The enable switches, the kick logic and the kick buffer follow the pair,
# and the two resistor units of the diode connection lie under the channel.
MIRROR_NMOS = [
    # name, W, L, drain, gate, source
    ("Mdummy1", 1.3, 16, "VSS", "VSS", "VSS"),
    ("Mdiode1", 1.3, 16, "IREF", "gate", "diode_mid"),
    ("Mout1", 1.3, 16, "OUT", "gate", "out_mid"),
    ("Mout2", 1.3, 16, "out_mid", "gate", "out_src"),
    ("Mdiode2", 1.3, 16, "diode_mid", "gate", "diode_src"),
    ("Mdummy2", 1.3, 16, "VSS", "VSS", "VSS"),
    ("Men_d", 2, 0.5, "diode_src", "EN", "VSS"),
    ("Men_o", 2, 0.5, "out_src", "EN", "VSS"),
    ("Menn", 0.42, 0.15, "enb", "EN", "VSS"),
    ("Mk_na", 0.42, 0.15, "kick", "enb", "VSS"),
    ("Mk_nb", 0.42, 0.15, "kick", "BIAS_OK", "VSS"),
    ("Mkb_n", 0.42, 0.15, "kickb", "kick", "VSS"),
    ("Mb_in1", 1, 0.5, "b_p1", "IREF", "b_tail"),
    ("Mb_in2", 1, 0.5, "b_p2", "gate", "b_tail"),
    ("Mb_tail", 0.42, 1.5, "b_tail", "kick", "VSS"),
    ("Mb_dn", 1, 1, "b_n", "b_n", "VSS"),
    ("Mb_down", 1, 1, "gate", "b_n", "VSS"),
    ("Mb_offn", 0.42, 0.15, "b_n", "kickb", "VSS"),
]
MIRROR_PMOS = [
    ("Menp", 0.42, 0.25, "enb", "EN", "VDD"),
    ("Mk_pa", 0.84, 0.25, "kick_p", "enb", "VDD"),
    ("Mk_pb", 0.84, 0.25, "kick", "BIAS_OK", "kick_p"),
    ("Mkb_p", 0.42, 0.25, "kickb", "kick", "VDD"),
    ("Mb_d1", 2, 1, "b_p1", "b_p1", "VDD"),
    ("Mb_up", 2, 1, "gate", "b_p1", "VDD"),
    ("Mb_d2", 2, 1, "b_p2", "b_p2", "VDD"),
    ("Mb_m2", 2, 1, "b_n", "b_p2", "VDD"),
    ("Mb_off1", 0.42, 0.15, "b_p1", "kick", "VDD"),
    ("Mb_off2", 0.42, 0.15, "b_p2", "kick", "VDD"),
]
MIRROR_TRACKS = ["IREF", "gate", "OUT", "diode_mid", "out_mid", "diode_src", "out_src", "EN", "enb", "kick",
                 "BIAS_OK", "kickb", "b_p1", "b_p2", "b_tail", "b_n"]
MIRROR_PMOS_TRACKS = ["enb", "EN", "kick_p", "kick", "BIAS_OK", "kickb", "b_p1", "gate", "b_p2", "b_n"]
MIRROR_RESISTOR = ("gate", "IREF")  # the ends of the two BIAS_UNIT units in series


def mirror_resistor(drawing, rows, channels):
    """The diode connection: two poly units lying along x under the NMOS channel, joined at their far heads.

    The units are drawn upright in a scratch cell and turned into the
    drawing, as resistor_strings does, with their near heads at the right.
    Each near head rises in met3 to its own track.
    """
    channel = channels[0]
    length, width = BIAS_UNIT
    body = nm(length)
    right = max(row.right for row in rows)
    top = min(channel.y.values()) - 1500
    block = Drawing(drawing.layout, drawing.cell.name + "_resistor")
    x2 = UNIT_PITCH + nm(width)
    block.box(RPM, -200, -2280, x2 + 200, body + 2280)
    block.box(NPC, -95, -2175, x2 + 95, body + 2175)
    block.box(PSDM, -110, -2190, x2 + 110, body + 2190)

    # draw both units and join their far heads
    heads = [resistor(block, index * UNIT_PITCH, 0, length, width) for index in range(2)]
    far = [pins[1] for pins in heads]
    block.box(MET1, far[0].x - 130, far[0].low, far[1].x + 130, far[0].high)

    # take each near head to met2 and met3 at its own place along the head
    ends = []
    for index, (net, pins) in enumerate(zip(MIRROR_RESISTOR, heads)):
        pin = pins[0]
        block.box(MET1, pin.x - 130, pin.low, pin.x + 130, pin.high)
        middle = pin.low + 300 + index * 1300
        block.via1(pin.x, middle)
        block.box(MET2, pin.x - 140, middle - 200, pin.x + 140, middle + 200)
        block.via2(pin.x, middle)
        ends.append((net, db.Point(pin.x, middle)))

    # turn the block into the drawing
    turn = db.Trans(db.Trans.R90, right - 2280, top - x2 - 200)
    instance = drawing.cell.insert(db.CellInstArray(block.cell.cell_index(), turn))
    instance.flatten()
    drawing.layout.delete_cell(block.cell.cell_index())

    # rise to the tracks
    for net, point in ends:
        point = turn * point
        track = channel.y[net]
        drawing.box(MET3, point.x - 165, point.y - 165, point.x + 165, track + 165)
        drawing.via2(point.x, track)
        channel.extend(net, point.x)


def reference_mirror(layout):
    return mos_cell(layout, "reference_mirror", MIRROR_NMOS, MIRROR_PMOS, MIRROR_TRACKS, MIRROR_PMOS_TRACKS,
                    ["IREF", "OUT", "EN", "BIAS_OK", "VDD", "VSS"], extra=mirror_resistor).cell


# comparator_bias
# Rows left to right. The multiplier and its replicas sit at the left, the
# kick in the middle, and BIAS_OK with its delay at the right.
BIAS_NMOS = [
    # name, W, L, drain, gate, source
    ("Menn", 0.42, 0.15, "enb", "EN", "VSS"),
    ("Moff_vbn", 0.42, 0.15, "vbn", "enb", "VSS"),
    ("Mb_n1", 1, 2, "vbn", "vbn", "VSS"),
    ("Mb_n2", 8, 2, "vbp", "vbn", "vr"),
    ("Mok_n", 8, 2, "okx", "vbn", "okr"),
    ("Mcp_s", 2, 2, "VCP", "vbn", "VSS"),
    ("Mvp_s", 0.42, 16, "VP", "vbn", "VSS"),
    ("Mcn_i", 1.26, 4, "cni", "VDD", "VSS"),
    ("Mcn_c", 0.42, 16, "VCN", "VCN", "cni"),
    ("Me_in", 0.42, 4, "e_n", "e", "VSS"),
    ("Me_cn", 0.67, 0.5, "e", "VCN", "e_n"),
    ("Mvn_d", 4.2, 0.15, "VN", "VN", "e"),
    ("Mst_dis", 0.42, 2, "st", "vbn", "VSS"),
    ("Mst_kick", 0.42, 2, "vbp", "st", "sx"),
    ("Mst_en", 0.42, 0.15, "sx", "EN", "VSS"),
    ("Mk_cp", 2, 0.15, "VCP", "st", "ksx"),
    ("Mk_vp", 1, 0.15, "VP", "st", "ksx"),
    ("Mk_sx", 4, 0.25, "ksx", "EN", "VSS"),
    ("Moff_vcn", 0.42, 0.15, "VCN", "enb", "VSS"),
    ("Moff_vn", 0.42, 0.15, "VN", "enb", "VSS"),
    ("Moff_ok", 0.42, 0.15, "okx", "enb", "VSS"),
    ("Mst_in", 0.42, 0.15, "stb", "st", "VSS"),
    ("Mok_na", 0.42, 0.15, "okb", "okx", "okg"),
    ("Mok_nb", 0.42, 0.15, "okg", "stb", "VSS"),
    ("Mdl_rst", 0.42, 0.15, "okd", "okb", "VSS"),
    ("Mok_n1", 0.42, 0.15, "okdb", "okd", "VSS"),
    ("Mok_n2", 0.5, 0.15, "BIAS_OK", "okdb", "VSS"),
    ("Cd_vcn", 8, 8, "VSS", "VCN", "VSS"),
    ("Cd_vn", 8, 8, "VSS", "VN", "VSS"),
]
BIAS_PMOS = [
    ("Menp", 0.42, 0.15, "enb", "EN", "VDD"),
    ("Moff_vbp", 0.42, 0.15, "vbp", "EN", "VDD"),
    ("Mb_p1", 1, 2, "vbn", "vbp", "VDD"),
    ("Mb_p2", 1, 2, "vbp", "vbp", "VDD"),
    ("Mok_pa2", 1, 2, "okx", "vbp", "VDD"),
    ("Mok_pb2", 1, 2, "okx", "vbp", "VDD"),
    ("Mcn_s", 2, 2, "VCN", "vbp", "VDD"),
    ("Mvn_s", 0.42, 16, "VN", "vbp", "VDD"),
    ("Mcp_i", 3, 4, "cpi", "VSS", "VDD"),
    ("Mcp_c", 0.42, 16, "VCP", "VCP", "cpi"),
    ("Me_ip", 1, 4, "ep", "e", "VDD"),
    ("Me_cp", 0.67, 0.5, "e", "VCP", "ep"),
    ("Mvp_d", 8.4, 0.35, "VP", "VP", "e"),
    ("Mst_pre", 0.42, 0.15, "st", "EN", "VDD"),
    ("Moff_vcp", 0.42, 0.15, "VCP", "EN", "VDD"),
    ("Moff_vp", 0.42, 0.15, "VP", "EN", "VDD"),
    ("Mk_cn", 4, 0.15, "VCN", "stb", "kcn"),
    ("Mk_vn", 2, 0.15, "VN", "stb", "kcn"),
    ("Mk_en", 8, 0.25, "kcn", "enb", "VDD"),
    ("Mst_ip", 0.42, 0.15, "stb", "st", "VDD"),
    ("Mok_pa", 0.42, 0.15, "okb", "okx", "VDD"),
    ("Mok_pb", 0.42, 0.15, "okb", "stb", "VDD"),
    ("Mdl_s", 1, 2, "dls", "vbp", "VDD"),
    ("Mdl_sw", 0.42, 0.15, "okd", "okb", "dls"),
    ("Cdl", 4, 4, "VDD", "okd", "VDD"),
    ("Mok_p1", 0.42, 0.15, "okdb", "okd", "VDD"),
    ("Mok_p2", 1.5, 0.25, "BIAS_OK", "okdb", "VDD"),
    ("Cd_vcp", 8, 8, "VDD", "VCP", "VDD"),
    ("Cd_vp", 8, 8, "VDD", "VP", "VDD"),
]
BIAS_LVT = ("Mcp_i", "Me_ip", "Mvp_d")
# strings of res_high_po units under the NMOS channel, first net at the start of the first unit
BIAS_RESISTORS = [("vr", 4), ("okr", 4)]
BIAS_UNIT = (45, 0.35)  # l, w


def track_nets(devices, rail, first=()):
    nets = list(first)
    for _, _, _, *pins in devices:
        nets += [net for net in pins[:3] if net != rail and net not in nets]
    return nets


def resistor_strings(drawing, right, top, strings, unit, channel):
    """Series strings of poly units lying along x, stacked in y, strapped at alternate heads.

    The units are drawn upright in a scratch cell and turned by 90 degrees
    into the drawing, with the block's right edge at right and its top at
    top. Each string starts at the right head of its first unit, which
    rises in met3 to its channel track, and ends at the right head of its
    last unit, tied to a substrate tap right of the block.
    """
    length, width = unit
    body = nm(length)
    count = sum(units for _, units in strings)
    block = Drawing(drawing.layout, drawing.cell.name + "_resistors")
    x2 = (count - 1) * UNIT_PITCH + nm(width)
    block.box(RPM, -200, -2280, x2 + 200, body + 2280)
    block.box(NPC, -95, -2175, x2 + 95, body + 2175)
    block.box(PSDM, -110, -2190, x2 + 110, body + 2190)

    # draw and strap the units, upright
    position, starts, ends = 0, [], []
    for net, units in strings:
        assert units % 2 == 0, "a string must end on the side where it starts"
        heads = [resistor(block, (position + index) * UNIT_PITCH, 0, length, width) for index in range(units)]
        position += units
        for index in range(units - 1):
            side = (index + 1) % 2  # far straps first, then near ones
            a, b = heads[index][side], heads[index + 1][side]
            block.box(MET1, a.x - 130, a.low, b.x + 130, a.high)
        for pin in (heads[0][0], heads[-1][0]):
            block.box(MET1, pin.x - 130, pin.low, pin.x + 130, pin.high)
        # each string's riser leaves from its own place along the head
        start = heads[0][0]
        middle = start.low + 300 + len(starts) * 1300
        block.via1(start.x, middle)
        block.box(MET2, start.x - 140, middle - 200, start.x + 140, middle + 200)
        block.via2(start.x, middle)
        starts.append((net, db.Point(start.x, middle)))
        ends.append(heads[-1][0])

    # turn the block into the drawing
    turn = db.Trans(db.Trans.R90, right - 2280, top - x2 - 200)
    instance = drawing.cell.insert(db.CellInstArray(block.cell.cell_index(), turn))
    instance.flatten()
    drawing.layout.delete_cell(block.cell.cell_index())

    # take each string's start up to its track
    for net, point in starts:
        point = turn * point
        track = channel.y[net]
        drawing.box(MET3, point.x - 165, point.y - 165, point.x + 165, track + 165)
        drawing.via2(point.x, track)
        channel.extend(net, point.x)

    # tie each string's end to the tap
    tap_x = right + 800
    low, high = top - x2 - 600, top + 400
    tap_strip(drawing, tap_x, low, tap_x + 290, high)
    for pin in ends:
        a, b = turn * db.Point(pin.x, pin.low), turn * db.Point(pin.x, pin.high)
        drawing.box(MET1, min(a.x, b.x), a.y - 130, tap_x + 290, a.y + 130)


def comparator_bias(layout):
    nmos_tracks = track_nets(BIAS_NMOS, "VSS", first=["VDD", "VSS"])
    pmos_tracks = track_nets(BIAS_PMOS, "VDD", first=["VSS", "VDD"])

    def strings(drawing, rows, channels):
        channel = channels[0]
        bottom = min(channel.y.values())
        right = max(row.right for row in rows) + 2000
        resistor_strings(drawing, right, bottom - 1500, BIAS_RESISTORS, BIAS_UNIT, channel)

    return mos_cell(layout, "comparator_bias", BIAS_NMOS, BIAS_PMOS, nmos_tracks, pmos_tracks,
                    ["VN", "VP", "VCN", "VCP", "BIAS_OK", "EN", "VDD", "VSS"], lvt=BIAS_LVT, extra=strings).cell


# comparator
# The clamp pair, the amplifier, the first restoring inverter and the gate
# sit at the left, each NMOS under its PMOS partner in the same column, and
# the nets between the rows (COMPARATOR_BAND) run in met2 between them, a
# few um long. The amplifier's cascodes are two fingers around one drain,
# which halves the drain diffusion and metal on out.
COMPARATOR_NMOS = [
    # name, W, L, drain, gate, source, column, fingers
    ("Mn", 0.42, 0.6, "IN", "VN", "fb", 0),
    ("Mcl", 0.42, 0.5, "IN", "enb", "VSS", 1),
    ("Mai_n", 1.26, 4, "an", "IN", "VSS", 2),
    ("Mac_n", 2, 0.5, "out", "VCN", "an", 3, 2),
    ("Mri_n", 0.42, 1, "rn", "out", "VSS", 4),
    ("Mrc_n", 1.26, 0.25, "rst", "VCN", "rn", 5),
    ("Mg_na", 0.42, 0.15, "tripb", "rst", "gn", 6),
    ("Mg_nb", 0.42, 0.15, "gn", "BIAS_OK", "VSS", 7),
    ("Mo_n", 0.5, 0.15, "TRIP", "tripb", "VSS", 8),
    ("Menn", 0.42, 0.15, "enb", "EN", "VSS", 9),
]
COMPARATOR_PMOS = [
    ("Mp", 0.84, 1.4, "IN", "VP", "fb", 0),
    ("Mai_p", 3, 4, "ap", "IN", "VDD", 2),
    ("Mac_p", 2, 0.5, "out", "VCP", "ap", 3, 2),
    ("Mri_p", 0.5, 0.5, "rp", "out", "VDD", 4),
    ("Mrc_p", 1.26, 0.25, "rst", "VCP", "rp", 5),
    ("Mg_pa", 0.42, 0.15, "tripb", "rst", "VDD", 6),
    ("Mg_pb", 0.42, 0.15, "tripb", "BIAS_OK", "VDD", 7),
    ("Mo_p", 1.5, 0.25, "TRIP", "tripb", "VDD", 8),
    ("Menp", 0.42, 0.15, "enb", "EN", "VDD", 9),
]
COMPARATOR_BAND = ["fb", "IN", "out", "rst", "tripb", "TRIP"]
COMPARATOR_LVT = ("Mp", "Mai_p", "Mri_p")
COMPARATOR_CAP = ("IN", "VSS", 10, 10)  # top plate, bottom plate, w, l of cap_mim_m3_1, 200 fF


def mim_cap(drawing, x, y, width, length, island_x, bottom):
    """A cap_mim_m3_1 whose top plate reaches its band net at island_x and whose bottom plate reaches a track.

    The top plate's met4 leaves to the left, to a met3 island 1.2 um clear
    of the bottom plate, and the island rises to BAND_Y. bottom is
    (channel, net).
    """
    w, l = nm(width), nm(length)
    mim_plates(drawing, x, y, w, l)

    # top plate out to its island and up to the band
    assert x - 140 - (island_x + 200) >= 1200, "the island must clear the bottom plate by 1.2 um"
    middle = y + l // 2
    drawing.box(MET4, island_x - 200, middle - 400, x + 1000, middle + 400)
    via3_island(drawing, island_x, middle)
    drawing.box(MET3, island_x - 165, middle, island_x + 165, BAND_Y + 165)
    drawing.via2(island_x, BAND_Y)

    # bottom plate up to its track
    channel, net = bottom
    track = channel.y[net]
    plate_x = x + w // 2
    edge = y + l if track > y else y
    drawing.box(MET3, plate_x - 165, min(track - 165, edge), plate_x + 165, max(track + 165, edge))
    drawing.via2(plate_x, track)
    channel.extend(net, plate_x)


def comparator(layout):
    nmos_tracks = track_nets(COMPARATOR_NMOS, "VSS", first=["VSS"])
    pmos_tracks = track_nets(COMPARATOR_PMOS, "VDD")
    nmos_tracks = [net for net in nmos_tracks if net not in COMPARATOR_BAND]
    pmos_tracks = [net for net in pmos_tracks if net not in COMPARATOR_BAND]
    top, bottom, width, length = COMPARATOR_CAP

    def capacitor(drawing, rows, channels):
        nmos_channel = channels[0]
        island_x = drawing.spine[top]
        y = min(nmos_channel.y.values()) - 2000 - nm(length)
        mim_cap(drawing, island_x + 1740, y, width, length, island_x, (nmos_channel, bottom))

    return mos_cell(layout, "comparator", COMPARATOR_NMOS, COMPARATOR_PMOS, nmos_tracks, pmos_tracks,
                    ["IN", "TRIP", "VN", "VP", "VCN", "VCP", "EN", "BIAS_OK", "VDD", "VSS", "out", "fb"],
                    lvt=COMPARATOR_LVT, extra=capacitor, band=COMPARATOR_BAND).cell


CELLS = {"sense_resistor": sense_resistor, "reference_mirror": reference_mirror, "comparator_bias": comparator_bias,
         "comparator": comparator}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"layout: wrote {folder / name}.gds")


if __name__ == "__main__":
    main()
