import os
import sys

import pya

klayout_tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(klayout_tech, "python"))
sys.path.insert(0, os.path.join(klayout_tech, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# layer and datatype
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [VIA1, VIA2, VIA3, VIA4]


class Mos:
    # strips are the centres of the source and drain metal, gates the centres of the fingers
    def __init__(self, width, length, x, y, fingers):
        pitch = length + 0.38
        self.length = length
        self.bottom = y
        self.top = y + width / fingers
        self.right = x + 0.3 + fingers * pitch
        self.strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + i * pitch for i in range(fingers)]


def mirror_x(x):
    # mirror image about the vertical line at x
    return pya.DTrans(pya.DTrans.M90, 2 * x, 0)


def mirror_y(y):
    # mirror image about the horizontal line at y
    return pya.DTrans(pya.DTrans.M0, 0, 2 * y)


class Cell:
    def __init__(self, name, layout=None):
        if layout is None:
            layout = pya.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.top = self.layout.create_cell(name)

    def part(self, name):
        # a group of shapes and devices drawn once and inserted by insert(), so that two
        # copies, one of them mirrored, are exact images of each other
        return Cell(name, self.layout)

    def insert(self, part, trans=None):
        # flattened one level, so the part's shapes land in the top cell beside its PCells
        instance = self.top.insert(pya.DCellInstArray(part.top.cell_index(), trans or pya.DTrans()))
        instance.flatten(1)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top))

    def place(self, name, params, x, y, flip=False):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DTrans(pya.DTrans.M90, x, y) if flip else pya.DTrans(x, y)
        self.top.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    def mos(self, kind, width, length, x, y, fingers=1, flip=False):
        # flip mirrors the PCell in place, so that a device and its mirror image extract alike
        device = Mos(width, length, x, y, fingers)
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}
        self.place(kind, params, device.right if flip else x, y, flip)
        return device

    def vline(self, layer, x, bottom, top, width=0.3):
        self.box(layer, x - width / 2, min(bottom, top), x + width / 2, max(bottom, top))

    def hline(self, layer, y, left, right, width=0.3):
        self.box(layer, min(left, right), y - width / 2, max(left, right), y + width / 2)

    def via(self, x, y, lower=1, upper=2, pad=0.3, inner_pad=0.4):
        # cuts stacked from metal lower to metal upper, with larger inner pads for the minimum area
        for level in range(lower, upper):
            self.box(CUTS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for metal, end in ((METALS[level - 1], level == lower), (METALS[level], level == upper - 1)):
                half = (pad if end else inner_pad) / 2
                self.box(metal, x - half, y - half, x + half, y + half)

    def via_column(self, x, bottom, top, lower=1, upper=2, pad=0.3):
        count = int((top - bottom - 0.1 + 0.22) / 0.41)
        start = (bottom + top) / 2 - (count - 1) * 0.41 / 2
        for i in range(count):
            self.via(x, start + i * 0.41, lower, upper, pad)

    def contact_row(self, left, right, y):
        count = int((right - left - 0.14 + 0.18) / 0.34)
        start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
        for i in range(count):
            x = start + i * 0.34
            self.box(CONT, x, y - 0.08, x + 0.16, y + 0.08)

    def poly_contact(self, x, y, poly=(0.3, 0.3), metal=(0.3, 0.3)):
        self.box(POLY, x - poly[0] / 2, y - poly[1] / 2, x + poly[0] / 2, y + poly[1] / 2)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DText(text, x, y))

    def write(self, path):
        # parts are left behind as unused top cells
        top = self.top.cell_index()
        for index in [cell.cell_index() for cell in self.layout.top_cells() if cell.cell_index() != top]:
            self.layout.delete_cell(index)
        self.layout.write(path)
