"""Split capacitor array layout"""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from cdac_netlist import DUMMY_UNITS, TRIM_SIDE_UM  # noqa: E402

KIT = Path(os.environ["KLAYOUT_PATH"])
sys.path[:0] = [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
LABEL = 25

UNIT = 7.2
# 9.7 um keeps a dummy's TopMetal1 contact tab 1.64 um from the next top plate
PITCH = 9.7
COLUMNS, ROWS = 20, 18
A_ROWS = {"p": (1, 2, 3, 4), "n": (16, 15, 14, 13)}
X_ROWS = {"p": (5, 8, 9, 12), "n": (6, 7, 10, 11)}
PAIR_ROWS = {"p": (5, 8), "n": (11, 10)}
OUTER = ["bridge+5", "bridge", "9", "9", "8", "7", "8", "9", "9"]
INNER = ["6", "7", "9", "9", "8", "8", "9", "9", "none"]
VIA_SQUARE = {"p": (4, 10), "n": (13, 9)}
TRIM = {"p": (4, 2), "n": (13, 17)}
SPARE = {"p": (4, 18), "n": (13, 1)}
# Tracks stay under the middle of the plates, away from the edges of the next rows' top plates
TRACKS = (1.9, 2.5, 3.1, 3.7, 4.3, 4.9)
TRUNK_WIDTH, TRUNK_PITCH = 0.3, 0.55
TRUNK_START = {"p": -0.35, "n": (COLUMNS - 1) * PITCH + 0.2}
SPINE = {"p": (-0.6, 2.4), "n": ((COLUMNS - 1) * PITCH + 4.8, (COLUMNS - 1) * PITCH + 7.8)}
# Line centres in a row; the rows beside the LSB arrays keep theirs away from them
LINE_Y = {5: 1.9, 12: 5.3}
LINE_END = {"p": (COLUMNS - 1) * PITCH + 2.3, "n": 4.9}


def spread(counts, last=()):
    """Tokens in an order that spreads each one evenly from the centre outwards."""
    keyed = [(k / n, rank, token) for rank, (token, n) in enumerate(counts) for k in range(n)]
    return [token for *_, token in sorted(keyed)] + list(last)


def plan():
    """Every grid square: (kind, top net, bottom net). Row 0 is the top ring row."""
    grid = {(row, col): ("dummy", "vssa", "vssa") for row in range(ROWS) for col in range(COLUMNS)}

    # MSB arrays: checkerboard, in pairs rotated about the block centre. The outer rows have one
    # neighbouring line of their own side fewer, so every bit takes half its pairs from each group.
    # The bridge sits in the outer row nearest its LSB array, and the rotated places hold bit 5.
    for side in "pn":
        for row, tokens in zip(PAIR_ROWS[side], (OUTER, INNER)):
            pairs = sorted((abs(col - 9.5), (row, col), (ROWS - 1 - row, COLUMNS - 1 - col))
                           for col in range(1, COLUMNS - 1) if (row + col) % 2 == 0)
            for (_, one, two), token in zip(pairs, tokens):
                bridge, dummy = ("unit", f"x_{side}", f"a_{side}"), ("dummy", "vssa", "vssa")
                if token == "bridge+5":
                    kinds = [bridge, ("unit", f"x_{side}", f"b_{side}5")]
                elif token == "bridge":
                    kinds = [bridge, dummy]
                elif token == "none":
                    kinds = [dummy, dummy]
                else:
                    kinds = [("unit", f"x_{side}", f"b_{side}{token}")] * 2
                grid[one], grid[two] = kinds

    # LSB arrays: three full rows in rotated pairs, and a half row beside the MSB block
    for side, rows in A_ROWS.items():
        full = rows[:3]
        pairs = []
        for index, row in enumerate(full):
            for col in range(1, COLUMNS - 1):
                twin = (full[2 - index], COLUMNS - 1 - col)
                if (index, col) < (2 - index, COLUMNS - 1 - col):
                    pairs.append((abs(col - 9.5), index, col, (row, col), twin))
        pairs.sort()
        order = spread([("0", 1), ("1", 1), ("2", 2), ("3", 4), ("4", 8), ("shunt", 11)])
        for (*_, one, two), token in zip(pairs, order):
            if token == "shunt":
                kinds = [("unit", f"a_{side}", "vssa")] * 2
            elif token == "0":
                kinds = [("unit", f"a_{side}", f"b_{side}0"), ("unit", f"a_{side}", f"t_{side}")]
            else:
                kinds = [("unit", f"a_{side}", f"b_{side}{token}")] * 2
            grid[one], grid[two] = kinds
        half = rows[3]
        for col in range(1, COLUMNS - 1):
            if (half + col) % 2 == 0:
                grid[half, col] = ("unit", f"a_{side}", "vssa")
        grid[VIA_SQUARE[side]] = ("via", f"a_{side}", f"a_{side}")
        grid[TRIM[side]] = ("trim", f"a_{side}", "vssa")
        grid[SPARE[side]] = ("dummy", "vssa", "vssa")
    return grid


def origin(row, col):
    return col * PITCH, (ROWS - 1 - row) * PITCH


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("cdac_array")
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def via(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(db.DText(text, x, y))

    def mim(self, side, x, y):
        if side not in self.cells:
            self.cells[side] = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
        self.top.insert(db.DCellInstArray(self.cells[side].cell_index(), db.DTrans(x, y)))


def draw(grid):
    art = Drawing()
    tracks = {}

    for (row, col), (kind, top, bottom) in grid.items():
        x, y = origin(row, col)
        ring = row in (0, ROWS - 1) or col in (0, COLUMNS - 1)

        # Capacitors and their plates
        if kind == "trim":
            offset = round((UNIT - TRIM_SIDE_UM) / 2, 3)
            art.mim(TRIM_SIDE_UM, x + offset, y + offset)
            art.box(METAL5, x - 0.6, y - 0.6, x + UNIT + 0.6, y + UNIT + 0.6)
            art.box(TOPMETAL1, x + 2.6, y + 2.6, x + 4.6, y + 4.6)
        elif kind == "via":
            art.box(METAL5, x - 0.6, y - 0.6, x + UNIT + 0.6, y + UNIT + 0.6)
            art.box(TOPMETAL1, x + 0.45, y + 0.45, x + UNIT - 0.45, y + UNIT - 0.45)
            for dx in (2.6, 4.18):
                for dy in (2.6, 4.18):
                    art.via(TOPVIA1, x + dx, y + dy, 0.42)
        else:
            art.mim(UNIT, x, y)

        # Dummy top plate to its own bottom plate on the right
        if kind == "dummy":
            art.box(METAL5, x + UNIT, y + 3.29, x + 8.08, y + 3.91)
            art.box(TOPMETAL1, x + 6.0, y + 2.6, x + 8.4, y + 4.6)
            art.via(TOPVIA1, x + 7.77, y + 3.6, 0.42)

        # Bottom plate to the vssa line on the right, or to a track
        if bottom == "vssa" and not ring:
            art.via(VIA4, x + 7.545, y + 3.6, 0.19)
        elif bottom != "vssa":
            tracks.setdefault(row, {}).setdefault(bottom, []).append(x)

        # MSB top plate to its line. The plate also covers its bottom plate's upper and lower
        # edges, which would otherwise couple to the lines of the neighbouring rows.
        if kind == "unit" and top.startswith("x"):
            art.box(TOPMETAL1, x - 0.3, y - 0.55, x + 7.5, y + 1.15)
            art.box(TOPMETAL1, x - 0.3, y + 6.05, x + 7.5, y + 7.75)
            for dx in (1.55, 3.6, 5.65):
                art.via(TOPVIA2, x + dx, y + LINE_Y.get(row, 3.6), 0.9)

    # Ring: one Metal5 frame
    for row in range(ROWS):
        for col in range(COLUMNS):
            x, y = origin(row, col)
            if row in (0, ROWS - 1) and col < COLUMNS - 1:
                art.box(METAL5, x + 7.8, y - 0.6, x + PITCH - 0.6, y + 7.8)
            if col in (0, COLUMNS - 1) and row < ROWS - 1:
                art.box(METAL5, x - 0.6, y - PITCH + 7.8, x + 7.8, y - 0.6)

    # vssa lines under every column gap, tied to the frame at both ends
    bottom_y, top_y = origin(ROWS - 1, 0)[1], origin(0, 0)[1]
    for col in range(COLUMNS - 1):
        x = col * PITCH
        art.box(METAL4, x + 7.3, bottom_y + 1.0, x + 9.6, top_y + 6.2)
        for y in (bottom_y, top_y):
            for dy in (2.0, 3.6, 5.2):
                art.via(VIA4, x + 8.45, y + dy, 0.19)

    # Bottom plate tracks to the trunks at the side. The bridge's short track keeps two slots
    # from the others and goes up or down to the via square, which joins it to the top plates.
    names = {side: [f"b_{side}{bit}" for bit in range(9, -1, -1)] + [f"t_{side}"] for side in "pn"}
    trunks = {}
    for row, nets in tracks.items():
        side = "p" if row in A_ROWS["p"] + X_ROWS["p"] else "n"
        y0 = origin(row, 0)[1]
        bridge = [net for net in nets if net[0] == "a"]
        slots = dict(zip(bridge, TRACKS)) | dict(zip(sorted(set(nets) - set(bridge)), TRACKS[2 * len(bridge):]))
        if len(slots) < len(nets):
            raise SystemExit(f"row {row} needs {len(nets)} tracks")
        for net, places in nets.items():
            y = y0 + slots[net]
            row_to, col = VIA_SQUARE[side]
            for x in places:
                art.box(METAL4, x + 1.0, y - 0.25, x + 1.4, y + 0.25)
                art.via(VIA4, x + 1.2, y, 0.19)
                if row != row_to:
                    art.via(VIA3, x + 1.2, y, 0.19)
            if net in bridge:
                if row != row_to:
                    x = col * PITCH
                    art.box(METAL3, min(places) + 0.8, y - 0.15, max(places) + 1.6, y + 0.15)
                    if x not in places:
                        art.via(VIA3, x + 1.2, y, 0.19)
                    y_to = origin(row_to, col)[1] + TRACKS[0]
                    art.box(METAL4, x + 1.0, min(y, y_to) - 0.25, x + 1.4, max(y, y_to) + 0.25)
                continue
            trunk = TRUNK_START[side] + names[side].index(net) * TRUNK_PITCH + TRUNK_WIDTH / 2
            ends = places + [trunk]
            art.box(METAL3, min(ends) - 0.4, y - 0.15, max(ends) + 1.8, y + 0.15)
            art.via(VIA3, trunk, y, 0.19)
            trunks.setdefault(net, []).append(y)
    for net, ys in trunks.items():
        side = net[2] if net[0] == "b" else net[-1]
        x = TRUNK_START[side] + names[side].index(net) * TRUNK_PITCH
        art.box(METAL4, x, bottom_y - 0.4, x + TRUNK_WIDTH, max(ys) + 0.4)
        art.label(METAL4, net, x + TRUNK_WIDTH / 2, bottom_y - 0.2)
    for side, (row, col) in VIA_SQUARE.items():
        x, y = origin(row, col)
        art.label(TOPMETAL1, f"a_{side}", x + 3.6, y + 3.6)

    # LSB top plates: straps along each row, and across rows at three columns and the half row.
    # Every strap crossing a gap adds to the parasitic on A, so there are no more of them.
    half_rows = (A_ROWS["p"][3], A_ROWS["n"][3])
    for (row, col), (kind, top, _) in grid.items():
        if not top.startswith("a"):
            continue
        x, y = origin(row, col)
        if grid.get((row, col + 1), ("", ""))[1] == top:
            art.box(TOPMETAL1, x + 3.6, y + 2.78, x + PITCH + 3.6, y + 4.42)
        above = grid.get((row - 1, col), ("", ""))[1] == top
        if above and (col in (1, COLUMNS // 2, COLUMNS - 2) or row in half_rows or row - 1 in half_rows):
            art.box(TOPMETAL1, x + 2.78, y + 3.6, x + 4.42, y + PITCH + 3.6)

    # MSB lines on TopMetal2, each to its spine at the side
    for side, rows in X_ROWS.items():
        ys = [origin(row, 0)[1] + LINE_Y.get(row, 3.6) for row in rows]
        left, right = (SPINE[side][0], LINE_END[side]) if side == "p" else (LINE_END[side], SPINE[side][1])
        for y in ys:
            art.box(TOPMETAL2, left, y - 1.0, right, y + 1.0)
        art.box(TOPMETAL2, SPINE[side][0], min(ys) - 1.0, SPINE[side][1], max(ys) + 1.0)
        art.label(TOPMETAL2, f"x_{side}", sum(SPINE[side]) / 2, min(ys))

    art.label(METAL5, "vssa", 8.45, bottom_y + 3.6)

    dummies = sum(kind == "dummy" for kind, *_ in grid.values())
    if dummies != DUMMY_UNITS:
        raise SystemExit(f"{dummies} dummies drawn, scripts/cdac_netlist.py has {DUMMY_UNITS}")
    return art.layout


def picture(gds, png):
    """A view of the whole array with the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 720)

    # Name the generator in a text chunk ahead of the image data
    data = png.read_bytes()
    text = b"Software\0layout/cdac_array.py --png"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    png.write_bytes(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "build" / "cdac_array.gds")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    args = parser.parse_args()

    print("placing units")
    grid = plan()
    print("drawing")
    layout = draw(grid)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.output))
    box = layout.top_cell().dbbox()
    print(f"wrote {args.output}, {box.width():.2f} um x {box.height():.2f} um")
    if args.png:
        picture(args.output, args.png)
        print(f"wrote {args.png}, {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
