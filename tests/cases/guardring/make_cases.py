# Guard ring test cases

import os
import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)
POLY = (66, 20)
METAL1 = (68, 20)

WIDTH = 410
CLEARANCE = 300


def paint(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))


# two-finger row, nfet or pfet, or bare metal
def device_cell(layout, name, kind):
    cell = layout.create_cell(name)
    if kind == "metal":
        paint(layout, cell, METAL1, 0, 0, 990, 420)
        return cell
    paint(layout, cell, DIFF, 0, 0, 990, 420)
    paint(layout, cell, NSDM if kind == "nfet" else PSDM, -125, -125, 1115, 545)
    for x in (265, 575):
        paint(layout, cell, POLY, x, -130, x + 150, 550)
    if kind == "pfet":
        paint(layout, cell, NWELL, -180, -180, 1170, 600)
    return cell


# tap ring around box, with an optional gap in its top side
def ring(layout, cell, box, implant, clearance=CLEARANCE, gap=0, well=False):
    ix1, iy1 = box.left - clearance, box.bottom - clearance
    ix2, iy2 = box.right + clearance, box.top + clearance
    ox1, oy1, ox2, oy2 = ix1 - WIDTH, iy1 - WIDTH, ix2 + WIDTH, iy2 + WIDTH

    # sides and implant
    middle = (ox1 + ox2) // 2
    if gap:
        paint(layout, cell, TAP, ox1, iy2, middle, oy2)
        paint(layout, cell, TAP, middle + gap, iy2, ox2, oy2)
    else:
        paint(layout, cell, TAP, ox1, iy2, ox2, oy2)
    paint(layout, cell, TAP, ox1, oy1, ox2, iy1)
    paint(layout, cell, TAP, ox1, iy1, ix1, iy2)
    paint(layout, cell, TAP, ix2, iy1, ox2, iy2)
    outer = db.Region(db.Box(ox1 - 125, oy1 - 125, ox2 + 125, oy2 + 125))
    inner = db.Region(db.Box(ix1, iy1, ix2, iy2))
    cell.shapes(layout.layer(*implant)).insert(outer - inner)

    # n-well over the ring and all inside it
    if well is True:
        paint(layout, cell, NWELL, ox1 - 180, oy1 - 180, ox2 + 180, oy2 + 180)
    elif well:
        paint(layout, cell, NWELL, *well(ox1, oy1, ox2, oy2))
    return db.Box(ox1, oy1, ox2, oy2)


def place(cell, child, x=0, y=0):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
    return child.bbox().moved(x, y)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def single(name, device_name, kind, implant, **options):
    layout = new_layout()
    top = layout.create_cell(name)
    box = place(top, device_cell(layout, device_name, kind))
    ring(layout, top, box, implant, **options)
    return layout


def ptap_short(name):
    layout = new_layout()
    top = layout.create_cell(name)
    box = place(top, device_cell(layout, "case_nfet_pair", "nfet"))
    ring(layout, top, box.moved(-5, 0), PSDM, clearance=0)
    return layout


# n-well only under the ring, apart from the mirror's own well
def ntap_well_apart(name):
    layout = new_layout()
    top = layout.create_cell(name)
    box = place(top, device_cell(layout, "case_pfet_mirror", "pfet"))
    outer = ring(layout, top, box, NSDM)
    band = db.Region(outer.enlarged(180, 180)) - db.Region(outer.enlarged(-WIDTH - 180, -WIDTH - 180))
    top.shapes(layout.layer(*NWELL)).insert(band)
    return layout


def two_pairs(name):
    layout = new_layout()
    top = layout.create_cell(name)
    device = device_cell(layout, "case_nfet_pair", "nfet")
    ring(layout, top, place(top, device), PSDM)
    place(top, device, 10000, 0)
    return layout


def nested(name):
    layout = new_layout()
    top = layout.create_cell(name)
    block = layout.create_cell("case_block")
    device = device_cell(layout, "case_nfet_pair", "nfet")
    block.insert(db.CellInstArray(device.cell_index(), db.Trans(0, 0),
                                  db.Vector(2000, 0), db.Vector(0, 2000), 2, 1))
    ring(layout, top, place(top, block, 3000, 1000), PSDM)
    return layout


CASES = {
    "ptap_pass": lambda name: single(name, "case_nfet_pair", "nfet", PSDM),
    "ptap_gap": lambda name: single(name, "case_nfet_pair", "nfet", PSDM, gap=5),
    "ptap_touch": lambda name: single(name, "case_nfet_pair", "nfet", PSDM, clearance=0),
    "ptap_short": ptap_short,
    "ntap_pass": lambda name: single(name, "case_pfet_mirror", "pfet", NSDM, well=True),
    "ptap_on_pfet": lambda name: single(name, "case_pfet_mirror", "pfet", PSDM),
    "ntap_no_well": lambda name: single(name, "case_pfet_mirror", "pfet", NSDM),
    # well edge 5 nm inside the ring's outer edge on the left
    "ntap_well_short": lambda name: single(
        name, "case_pfet_mirror", "pfet", NSDM,
        well=lambda x1, y1, x2, y2: (x1 + 5, y1 - 180, x2 + 180, y2 + 180)),
    "ntap_well_apart": ntap_well_apart,
    "ptap_in_well": lambda name: single(name, "case_nfet_pair", "nfet", PSDM, well=True),
    "no_devices": lambda name: single(name, "case_metal_pair", "metal", PSDM),
    "two_pairs": two_pairs,
    "nested_pass": nested,
    "no_pair": lambda name: single(name, "case_nfet_row", "nfet", PSDM),
}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    # layouts
    for name, build in CASES.items():
        path = os.path.join(folder, name + ".gds")
        build(name).write(path)
        print(f"wrote {path}")

    # broken files
    with open(os.path.join(folder, "ptap_pass.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("this is not a GDS stream\n")
    print(f"wrote truncated.gds and garbled.gds in {folder}")


if __name__ == "__main__":
    main()
