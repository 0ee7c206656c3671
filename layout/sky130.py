# =============================================================================
# sky130.py: SKY130 devices, contacts and wires in klayout.db
# =============================================================================

import math
from types import SimpleNamespace

import klayout.db as db

# ---- Layers ------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "npc":     (95, 20),
    "rpm":     (86, 20),
    "polyres": (66, 13),
    "capm":    (89, 44),
    "diode":   (81, 23),
}

# Text and pin purposes of each routing layer
LABEL = {"li": 5,  "met1": 5,  "met2": 5,  "met3": 5,  "met4": 5,  "met5": 5}
PIN   = {"li": 16, "met1": 16, "met2": 16, "met3": 16, "met4": 16, "met5": 16}

# ---- Rules -------------------------------------------------------------------

GRID = 0.005

# Cuts between routing layers: size, spacing, enclosure below, enclosure above.
# Every enclosure is the larger adjacent-edge value, used on all four sides.
CUTS = {
    ("li", "met1"):   SimpleNamespace(layer="mcon", size=0.17, space=0.19, below=0.0,   above=0.06),
    ("met1", "met2"): SimpleNamespace(layer="via",  size=0.15, space=0.17, below=0.085, above=0.085),
    ("met2", "met3"): SimpleNamespace(layer="via2", size=0.20, space=0.20, below=0.085, above=0.085),
    ("met3", "met4"): SimpleNamespace(layer="via3", size=0.20, space=0.20, below=0.09,  above=0.065),
    ("met4", "met5"): SimpleNamespace(layer="via4", size=0.80, space=0.80, below=0.19,  above=0.31),
}
STACK     = ["li", "met1", "met2", "met3", "met4", "met5"]
MIN_AREA  = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}
MIN_WIDTH = {"li": 0.17,   "met1": 0.14,  "met2": 0.14,   "met3": 0.30, "met4": 0.30, "met5": 1.6}
MET5_SPACE = 1.6

LICON              = 0.17     # square contact
LICON_SPACE        = 0.17
LICON_DIFF         = 0.06     # diff and tap enclosure, also licon to gate
LICON_POLY         = 0.08     # poly enclosure, both directions
LICON_NPC          = 0.10
LICON_TAP          = 0.12
LI_LICON           = 0.08
SD                 = 0.29     # contacted source or drain, gate to diff edge
POLY_ENDCAP        = 0.13
GATE_STRAP_GAP     = 0.30     # diff to the gate strap, keeps met1 strap clear of the strips
IMPLANT            = 0.125    # nsdm or psdm beyond diff and tap
NWELL_DIFF         = 0.18
LVTN_GATE          = 0.18
STRIP              = 0.26     # met1 over a source or drain, wide enough for a via
BAR                = 0.30     # met1 source bar
BAR_GAP            = 0.30     # diff to the source bar

HPO_HEAD           = 2.0      # resistor contact slot length
HPO_SLOT           = 0.19     # resistor contact slot width
HPO_POLY_END       = 0.08
HPO_PSDM           = 0.11
HPO_NPC            = 0.095
HPO_RPM_SIDE       = 0.46
HPO_RPM_END        = 0.20
HPO_SPACE          = 0.48     # between segments in one rpm opening

CAPM_MET3          = 0.20     # bottom plate beyond capm
CAPM_VIA3          = 0.40     # capm edge to the first top-plate via3
CAPM_MET4          = 0.195    # capm edge to the top plate
BOTTOM_PLATE_SPACE = 1.2
MIM_TAB            = 0.8      # plate tabs that carry the cuts down to met2


def snap(value):
    """Nearest point of the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def grow(shape, dx, dy=None):
    dy = dx if dy is None else dy
    return box(shape.left - dx, shape.bottom - dy, shape.right + dx, shape.top + dy)


def spread(length, size, pitch, margin):
    """Offsets of as many cuts as fit in length, centred: [] when none fits."""
    room = length - 2 * margin
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / pitch + 1e-9)) + 1
    start = (length - (count - 1) * pitch - size) / 2
    return [snap(start + k * pitch) for k in range(count)]


# =============================================================================
# Drawing
# =============================================================================

class Drawing:
    """A layout with one top cell, drawn flat in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, name, shape):
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {name} box {shape}")
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def cuts(self, name, area, size, pitch, margin_x, margin_y=None):
        """Array of square cuts inside area; fails when none fits."""
        margin_y = margin_x if margin_y is None else margin_y
        columns = spread(area.width(), size, pitch, margin_x)
        rows = spread(area.height(), size, pitch, margin_y)
        if not columns or not rows:
            raise ValueError(f"no {name} fits in {area}")
        for x in columns:
            for y in rows:
                self.rect(name, box(area.left + x, area.bottom + y,
                                    area.left + x + size, area.bottom + y + size))
        return box(area.left + columns[0], area.bottom + rows[0],
                   area.left + columns[-1] + size, area.bottom + rows[-1] + size)

    def write(self, path):
        # No timestamps, so that the same script always gives the same GDS
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


# =============================================================================
# Contacts, wires and pins
# =============================================================================

def metal(drawing, name, shape):
    """A routing box, grown about its centre to the layer's least area."""
    need = MIN_AREA[name]
    if shape.width() * shape.height() < need:
        side = math.sqrt(need) / 2 + GRID
        centre = shape.center()
        shape = shape + box(centre.x - side, centre.y - side, centre.x + side, centre.y + side)
    return drawing.rect(name, shape)


def via(drawing, shape, bottom, top):
    """Cuts and metal from routing layer bottom up to top, all within shape."""
    lower, upper = STACK.index(bottom), STACK.index(top)
    if lower >= upper:
        raise ValueError(f"{bottom} is not below {top}")
    for level in range(lower, upper):
        rule = CUTS[(STACK[level], STACK[level + 1])]
        drawing.cuts(rule.layer, shape, rule.size, rule.size + rule.space, max(rule.below, rule.above))
    for name in STACK[lower:upper + 1]:
        metal(drawing, name, shape)
    return shape


def wire(drawing, name, points, width):
    """Manhattan wire through points, with square ends half a width long."""
    if width < MIN_WIDTH[name] - 1e-9:
        raise ValueError(f"{name} wire of {width} um is below {MIN_WIDTH[name]} um")
    half = width / 2
    shapes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"diagonal {name} wire from {(x1, y1)} to {(x2, y2)}")
        shapes.append(drawing.rect(name, box(min(x1, x2) - half, min(y1, y2) - half,
                                             max(x1, x2) + half, max(y1, y2) + half)))
    return shapes


def pin(drawing, name, shape, text):
    """Port: metal, its pin shape and a label at the centre."""
    metal(drawing, name, shape)
    number = LAYERS[name][0]
    drawing.cell.shapes(drawing.layout.layer(number, PIN[name])).insert(shape)
    centre = shape.center()
    drawing.cell.shapes(drawing.layout.layer(number, LABEL[name])).insert(db.DText(text, centre.x, centre.y))
    return shape


def licon_column(drawing, area, margin):
    """licon, li and mcon down a contact strip; returns the li box."""
    placed = drawing.cuts("licon", area, LICON, LICON + LICON_SPACE, margin)
    li = grow(placed, 0, LI_LICON)
    drawing.rect("li", li)
    return li


# =============================================================================
# Devices
# =============================================================================

MOS = {
    "nfet_01v8":     SimpleNamespace(implant="nsdm", well=None,    lvt=False),
    "nfet_01v8_lvt": SimpleNamespace(implant="nsdm", well=None,    lvt=True),
    "pfet_01v8":     SimpleNamespace(implant="psdm", well="nwell", lvt=False),
}


def mosfet(drawing, kind, w, l, fingers, x, y, flip=False):
    """Fingered MOSFET with its diff's lower left at (x, y).

    Gates are joined by a poly strap above the diff (met1 terminal gate),
    sources by a met1 bar below it (source) and drains by a met2 bar across
    its middle (drain). flip mirrors the device about its diff's centre line,
    so the gate strap comes below. Fingers alternate source and drain from
    the left, starting with a source."""
    device = MOS[kind]
    if w < 0.42 or l < 0.15 or fingers < 1:
        raise ValueError(f"{kind} w={w} l={l} fingers={fingers} cannot be contacted")
    w, l = snap(w), snap(l)
    length = fingers * l + (fingers + 1) * SD

    def at(shape):
        """Local box to drawing box, mirrored when flipped."""
        if flip:
            return box(x + shape.left, y + w - shape.top, x + shape.right, y + w - shape.bottom)
        return box(x + shape.left, y + shape.bottom, x + shape.right, y + shape.top)

    # diffusion and implants
    diff = box(0, 0, length, w)
    drawing.rect("diff", at(diff))
    drawing.rect(device.implant, at(grow(diff, IMPLANT)))
    if device.well:
        drawing.rect(device.well, at(grow(diff, NWELL_DIFF)))
    if device.lvt:
        drawing.rect("lvtn", at(grow(diff, LVTN_GATE)))

    # gates and strap
    strap_bottom = w + GATE_STRAP_GAP
    strap = box(SD, strap_bottom, length - SD, strap_bottom + 2 * LICON_POLY + LICON)
    for finger in range(fingers):
        left = SD + finger * (l + SD)
        drawing.rect("poly", at(box(left, -POLY_ENDCAP, left + l, strap_bottom)))
    drawing.rect("poly", at(strap))
    heads = drawing.cuts("licon", at(strap), LICON, LICON + LICON_SPACE, LICON_POLY)
    drawing.rect("npc", grow(heads, LICON_NPC))
    gate_li = grow(heads, LI_LICON)
    drawing.rect("li", gate_li)
    gate_cuts = drawing.cuts("mcon", gate_li, 0.17, 0.36, 0.0, 0.08)
    gate = metal(drawing, "met1", grow(gate_cuts, 0.06))

    # source and drain strips
    sources, drains = [], []
    for terminal in range(fingers + 1):
        left = terminal * (l + SD)
        li = licon_column(drawing, at(box(left, 0, left + SD, w)), LICON_DIFF)
        cuts = drawing.cuts("mcon", li, 0.17, 0.36, 0.0, 0.0)
        centre = li.center().x
        strip = box(centre - STRIP / 2, cuts.bottom - 0.06, centre + STRIP / 2, cuts.top + 0.06)
        (drains if terminal % 2 else sources).append(strip)

    # source bar
    source = at(box(SD / 2 - STRIP / 2, -BAR_GAP - BAR, length - SD / 2 + STRIP / 2, -BAR_GAP))
    for strip in sources:
        drawing.rect("met1", strip + box(strip.left, source.bottom, strip.right, source.top))
    drawing.rect("met1", source)

    # drain bar
    middle = y + w / 2
    for strip in drains:
        drawing.rect("met1", strip)
        drawing.rect("via", box(strip.center().x - 0.075, middle - 0.075, strip.center().x + 0.075, middle + 0.075))
    drain = metal(drawing, "met2", box(drains[0].center().x - 0.16, middle - 0.16,
                                       drains[-1].center().x + 0.16, middle + 0.16))

    outline = grow(at(diff), IMPLANT) + at(strap) + source + gate
    return SimpleNamespace(gate=gate, source=source, drain=drain, sources=sources, drains=drains,
                           diff=at(diff), outline=outline)


def tap(drawing, kind, area):
    """Substrate (ptap) or well (ntap) tie over area; returns its met1 box."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tap {kind}")
    drawing.rect("tap", area)
    drawing.rect("psdm" if kind == "ptap" else "nsdm", grow(area, IMPLANT))
    if kind == "ntap":
        drawing.rect("nwell", grow(area, NWELL_DIFF))
    li = licon_column(drawing, area, LICON_TAP)
    li = grow(li, LI_LICON, 0)
    drawing.rect("li", li)
    cuts = drawing.cuts("mcon", li, 0.17, 0.36, 0.0, 0.0)
    return metal(drawing, "met1", grow(cuts, 0.06))


def res_high_po(drawing, w, l, segments, x, y):
    """res_high_po in equal vertical segments joined in series by met1.

    The first segment starts at its lower end. Returns the met1 boxes of the
    chain's two ends (first, last) and the outline."""
    w, l = snap(w), snap(l)
    length = snap(l / segments)
    if abs(length * segments - l) > 1e-6:
        raise ValueError(f"l={l} does not split into {segments} segments on the grid")
    head = HPO_HEAD + HPO_POLY_END
    pitch = w + HPO_SPACE
    heads = []
    for segment in range(segments):
        left = x + segment * pitch
        poly = box(left, y, left + w, y + length + 2 * head)
        drawing.rect("poly", poly)
        drawing.rect("polyres", box(left, y + head, left + w, y + head + length))
        ends = []
        for bottom in (y + HPO_POLY_END, y + head + length):
            slot = box(left + (w - HPO_SLOT) / 2, bottom, left + (w + HPO_SLOT) / 2, bottom + HPO_HEAD)
            drawing.rect("licon", slot)
            li = box(left, bottom - HPO_POLY_END, left + w, bottom + HPO_HEAD + HPO_POLY_END)
            drawing.rect("li", li)
            cuts = drawing.cuts("mcon", li, 0.17, 0.36, 0.0, 0.06)
            ends.append(metal(drawing, "met1", box(left + (w - 0.25) / 2, cuts.bottom - 0.06,
                                                 left + (w + 0.25) / 2, cuts.top + 0.06)))
        heads.append(ends)
    span = box(x, y, x + (segments - 1) * pitch + w, y + length + 2 * head)
    drawing.rect("psdm", grow(span, HPO_PSDM))
    drawing.rect("npc", grow(span, HPO_NPC))
    drawing.rect("rpm", grow(span, HPO_RPM_SIDE, HPO_RPM_END))

    # series links, alternately at the top and the bottom
    for segment in range(segments - 1):
        end = 1 if segment % 2 == 0 else 0
        a, b = heads[segment][end], heads[segment + 1][end]
        drawing.rect("met1", a + b)
    first = heads[0][0]
    last = heads[-1][1 if segments % 2 else 0]
    return SimpleNamespace(first=first, last=last, outline=grow(span, HPO_RPM_SIDE, HPO_RPM_END))


def mim(drawing, w, l, x, y):
    """cap_mim_m3_1 with capm's lower left at (x, y), brought down to met2.

    The bottom plate reaches met2 through a tab on its left and the top plate
    through a met4 tab that lands on the right, 1.2 um clear of the bottom
    plate as the rules ask of any other met3. Returns the met2 pads of the
    top and bottom plates, the plates themselves and the outline."""
    w, l = snap(w), snap(l)
    capm = box(x, y, x + w, y + l)
    drawing.rect("capm", capm)
    plate = grow(capm, CAPM_MET3)
    drawing.rect("met3", plate)
    top_plate = drawing.rect("met4", grow(capm, -CAPM_MET4))
    drawing.cuts("via3", grow(capm, -CAPM_VIA3), 0.2, 0.4, 0.0)

    # bottom plate tab
    bottom = via(drawing, box(plate.left - MIM_TAB, plate.bottom, plate.left, plate.top), "met2", "met3")

    # top plate tab
    landing = box(plate.right + BOTTOM_PLATE_SPACE, top_plate.bottom,
                  plate.right + BOTTOM_PLATE_SPACE + MIM_TAB, top_plate.top)
    drawing.rect("met4", box(top_plate.right - 0.5, top_plate.bottom, landing.right, top_plate.top))
    top = via(drawing, landing, "met2", "met4")
    return SimpleNamespace(top=top, bottom=bottom, top_plate=top_plate, bottom_plate=plate,
                           outline=bottom + top + plate)


# =============================================================================
# Turned devices, single gates and poly contacts
# =============================================================================

MOS["pfet_01v8_lvt"] = SimpleNamespace(implant="psdm", well="nwell", lvt=True)


def moved(value, move):
    """Boxes of a device description under a transformation."""
    if isinstance(value, db.DBox):
        return move * value
    if isinstance(value, list):
        return [moved(item, move) for item in value]
    if isinstance(value, SimpleNamespace):
        return SimpleNamespace(**{key: moved(item, move) for key, item in vars(value).items()})
    return value


def turned(drawing, place, angle, x, y):
    """place(drawing) turned anticlockwise by angle about the origin, then moved by (x, y).

    Returns what place returned, with its boxes turned alike."""
    if angle % 90:
        raise ValueError(f"angle {angle} is not a multiple of 90 degrees")
    top = drawing.cell
    scratch = drawing.layout.create_cell(top.name + "_turned")
    drawing.cell = scratch
    try:
        result = place(drawing)
    finally:
        drawing.cell = top
    move = db.DCplxTrans(1, angle, False, x, y)
    step = move.to_itrans(drawing.layout.dbu)
    for index in drawing.layout.layer_indexes():
        top.shapes(index).insert(scratch.shapes(index), step)
    drawing.layout.delete_cell(scratch.cell_index())
    return moved(result, move)


def single(drawing, kind, w, l, x, y):
    """One-finger MOSFET with its diff's lower left at (x, y) and a bare gate.

    The source strip is on the left and the drain strip on the right. The
    gate poly ends one end cap beyond the diff, and the caller draws its link
    to a poly_contact."""
    device = MOS[kind]
    if w < 0.42 or l < 0.15:
        raise ValueError(f"{kind} w={w} l={l} cannot be contacted")
    w, l = snap(w), snap(l)
    diff = box(x, y, x + 2 * SD + l, y + w)
    drawing.rect("diff", diff)
    drawing.rect(device.implant, grow(diff, IMPLANT))
    if device.well:
        drawing.rect(device.well, grow(diff, NWELL_DIFF))
    if device.lvt:
        drawing.rect("lvtn", grow(diff, LVTN_GATE))
    gate = drawing.rect("poly", box(x + SD, y - POLY_ENDCAP, x + SD + l, y + w + POLY_ENDCAP))

    # Strips are at least 0.34 um long, so that a narrow device keeps met1's least area.
    strips = []
    for left in (x, x + SD + l):
        li = licon_column(drawing, box(left, y, left + SD, y + w), LICON_DIFF)
        cuts = drawing.cuts("mcon", li, 0.17, 0.36, 0.0, 0.0)
        centre = li.center()
        strips.append(drawing.rect("met1", box(centre.x - STRIP / 2, min(cuts.bottom - 0.06, centre.y - 0.17),
                                               centre.x + STRIP / 2, max(cuts.top + 0.06, centre.y + 0.17))))
    return SimpleNamespace(source=strips[0], drain=strips[1], gate=gate, diff=diff)


def poly_contact(drawing, cx, cy):
    """Poly pad with one licon up to met1, centred at (cx, cy); returns the met1 box."""
    cut = box(cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
    drawing.rect("poly", grow(cut, LICON_POLY))
    drawing.rect("licon", cut)
    drawing.rect("npc", grow(cut, LICON_NPC))
    drawing.rect("li", grow(cut, LI_LICON))
    drawing.rect("mcon", cut)
    return drawing.rect("met1", grow(cut, 0.06, 0.085))


def via1(drawing, cx, cy):
    """One via between met1 and met2, centred at (cx, cy), long in y."""
    drawing.rect("via", box(cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075))
    drawing.rect("met1", box(cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16))
    drawing.rect("met2", box(cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16))


def vertical(drawing, layer, x, y1, y2, width):
    return drawing.rect(layer, box(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))


def horizontal(drawing, layer, y, x1, x2, width):
    return drawing.rect(layer, box(min(x1, x2), y - width / 2, max(x1, x2), y + width / 2))


# =============================================================================
# Antenna diodes, substrate rings and the light shield
# =============================================================================

DIODE_SIDE = 0.6


def antenna_diode(drawing, cx, cy, side=DIODE_SIDE):
    """sky130_fd_pr__diode_pw2nd_05v5 of side x side um centred at (cx, cy).

    Its one licon comes up to a met1 pad, which is returned. The schematic
    gives it area side**2 and a perimeter of 4 side."""
    diff = box(cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)
    drawing.rect("diff", diff)
    drawing.rect("diode", diff)
    drawing.rect("nsdm", grow(diff, IMPLANT))
    cut = box(cx - LICON / 2, cy - LICON / 2, cx + LICON / 2, cy + LICON / 2)
    drawing.rect("licon", cut)
    drawing.rect("li", grow(cut, LI_LICON))
    drawing.rect("mcon", cut)
    return metal(drawing, "met1", grow(cut, 0.06))


def tap_ring(drawing, outer, width=0.5, sides="lrtb"):
    """p-tap ring just inside outer, in tap and li only, so that met1 crosses it.

    The bars abut at the corners without overlapping, because two tap boxes
    that overlap place two interleaved licon arrays. sides picks the bars
    (left, right, top, bottom); a missing bar is left to the caller."""
    inner = grow(outer, -width)
    bars = {"b": box(outer.left, outer.bottom, outer.right, inner.bottom),
            "t": box(outer.left, inner.top, outer.right, outer.top),
            "l": box(outer.left, inner.bottom if "b" in sides else outer.bottom,
                     inner.left, inner.top if "t" in sides else outer.top),
            "r": box(inner.right, inner.bottom if "b" in sides else outer.bottom,
                     outer.right, inner.top if "t" in sides else outer.top)}
    for side in sides:
        bar = bars[side]
        drawing.rect("tap", bar)
        drawing.rect("psdm", grow(bar, IMPLANT))
        drawing.cuts("licon", bar, LICON, LICON + LICON_SPACE, LICON_TAP)

        # li reaches into the caller's bar where one is left out, so that
        # the two li boxes merge instead of facing each other too closely
        reach = 2 * LI_LICON + LICON if side in "lr" else 0
        drawing.rect("li", box(bar.left, bar.bottom - (0 if "b" in sides else reach),
                               bar.right, bar.top + (0 if "t" in sides else reach)))
    return [bars[side] for side in sides]


def light_shield(drawing, ties, bottom="met4", clearance=0.8):
    """met5 over the whole cell, held at vss through via stacks on ties.

    ties are vss boxes on layer bottom, each at least 1.42 um square. Every
    pin is left open with clearance around it, holes closer than met5's
    spacing are merged, and slivers narrower than its width are dropped, as
    are islands that no tie holds. Returns the sheet as a region in dbu."""
    layout, cell = drawing.layout, drawing.cell
    dbu = layout.dbu
    for tie in ties:
        via(drawing, tie, bottom, "met5")

    holes = db.Region()
    for name, purpose in PIN.items():
        index = layout.find_layer(LAYERS[name][0], purpose)
        if index is not None:
            holes += db.Region(cell.begin_shapes_rec(index))
    half = round(MET5_SPACE / 2 / dbu)
    holes = holes.sized(round(clearance / dbu)).sized(half).sized(-half)

    cuts = db.Region(cell.begin_shapes_rec(drawing.layer("via4")))
    if cuts.is_empty():
        raise ValueError("light shield without a tie")
    sheet = db.Region(cell.bbox()) - holes
    sheet = sheet.sized(-half).sized(half).interacting(cuts)

    # every via4 still enclosed as the rules ask
    enclosure = round(CUTS[("met4", "met5")].above / dbu)
    if not (cuts.sized(enclosure) - sheet).is_empty():
        raise ValueError("a pin hole cuts into a light shield tie")
    cell.shapes(drawing.layer("met5")).insert(sheet)
    return sheet
