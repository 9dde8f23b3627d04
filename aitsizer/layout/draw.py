"""Drawing helpers"""

import klayout.db as db

from aitsizer.kit import LAYERS, RULES

DBU = 0.001
# Half height of a via1 landing on a vertical met1 strip
VIA1_REACH = RULES["via1"] / 2 + RULES["met1_via1_end"]


def nm(value_um):
    return int(round(value_um / DBU))


def snap(value_um, grid=RULES["grid"]):
    return round(round(value_um / grid) * grid, 6)


class Canvas:
    """A cell with shapes placed in um"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def ring(self, layer, outer, width):
        x1, y1, x2, y2 = outer
        region = db.Region(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        region -= db.Region(db.Box(nm(x1 + width), nm(y1 + width), nm(x2 - width), nm(y2 - width)))
        self.cell.shapes(self.layer(layer)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def port(self, metal, text, x1, y1, x2, y2):
        """Pin shape and label on a metal that is already drawn"""
        self.rect(f"{metal}_pin", x1, y1, x2, y2)
        self.label(f"{metal}_label", text, (x1 + x2) / 2, (y1 + y2) / 2)


def cut_positions(start, stop, size, space):
    """Centres of cuts of a given size spread evenly in [start, stop]"""
    span = stop - start
    if span < size - 1e-9:
        return []
    count = int((span - size + 1e-9) // (size + space)) + 1
    used = count * size + (count - 1) * space
    pitch = size + space

    # Snap only the first centre and step from it on the pitch: snapping each
    # centre rounds half-grid centres alternately up and down, which closes the space
    first = snap(start + (span - used) / 2 + size / 2)
    return [round(first + index * pitch, 6) for index in range(count)]


def cut_row(canvas, layer, size, space, x1, x2, y1, y2):
    """Array of square cuts filling a rectangle, centred"""
    placed = 0
    for cx in cut_positions(x1, x2, size, space):
        for cy in cut_positions(y1, y2, size, space):
            half = size / 2
            canvas.rect(layer, cx - half, cy - half, cx + half, cy + half)
            placed += 1
    return placed


def via1(canvas, cx, cy):
    """Via between a vertical met1 strip and a horizontal met2 bus, with landing pads"""
    r = RULES
    half = r["via1"] / 2
    narrow = half + r["met1_via1"]
    wide = half + r["met1_via1_end"]
    canvas.rect("via1", cx - half, cy - half, cx + half, cy + half)
    canvas.rect("met1", cx - narrow, cy - wide, cx + narrow, cy + wide)
    canvas.rect("met2", cx - wide, cy - narrow, cx + wide, cy + narrow)
