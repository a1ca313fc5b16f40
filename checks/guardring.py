# Guard ring check

import argparse
import os
import sys
import traceback

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
}
SUFFIXES = ("_pair", "_mirror")

# Close gaps of up to twice this many nm to tell an open ring from no ring at all.
CLOSING = 250

RINGS = {
    "nfet": ("p-tap", "psdm"),
    "pfet": ("n-tap", "nsdm"),
}


class CheckError(Exception):
    pass


def load(path, top_name):
    try:
        import klayout.db as db
    except ImportError as error:
        raise CheckError(f"the klayout Python module is missing ({error})")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(", in file")[0].replace(" in Layout.read", "")
        raise CheckError(f"{path}: unreadable GDS ({reason})")

    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"{path}: no cell {top_name}")
    return db, layout, top


def find_instances(db, layout, top):
    matched = {cell.cell_index() for cell in layout.each_cell()
               if cell.name.endswith(SUFFIXES)}
    holders = set()
    for index in matched:
        holders.update(layout.cell(index).caller_cells())

    # walk down only through cells that hold a match
    # A pair or mirror inside another one is not searched, because the ring goes around the outer one.
    found = []

    def walk(cell, trans, path):
        for instance in cell.each_inst():
            index = instance.cell_index
            if index not in matched and index not in holders:
                continue
            child = layout.cell(index)
            for element in instance.cell_inst.each_cplx_trans():
                total = trans * element
                if index in matched:
                    found.append((path + [child.name], total * child.bbox()))
                else:
                    walk(child, total, path + [child.name])

    walk(top, db.ICplxTrans(), [top.name])
    return found


class Rings:
    def __init__(self, db, layout, top):
        self.db = db
        self.layout = layout
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.layer(db.LayerInfo(layer, datatype))
            self.regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
        tap = self.regions["tap"]
        self.taps = {
            "psdm": (tap & self.regions["psdm"]).merged(),
            "nsdm": (tap & self.regions["nsdm"]).merged(),
            "any": tap,
        }

    def um(self, value):
        return value * self.layout.dbu

    def place(self, box):
        return "({:.3f}, {:.3f}; {:.3f}, {:.3f})".format(
            self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top))

    # device type from the implant of the diffusion in the box
    def device(self, box):
        diff = self.regions["diff"] & self.db.Region(box)
        pdiff = diff & self.regions["psdm"]
        ndiff = diff & self.regions["nsdm"]
        if not pdiff.is_empty() and not ndiff.is_empty():
            return None, "holds both n- and p-diffusion"
        if not pdiff.is_empty():
            return "pfet", ""
        if not ndiff.is_empty():
            return "nfet", ""
        return None, "no nfet or pfet diffusion found"

    # merged tap polygons with a hole that covers the whole box
    def loops(self, taps, box):
        found = []
        for polygon in taps.each_merged():
            if not box.inside(polygon.bbox()):
                continue
            for hole in range(polygon.holes()):
                inside = self.db.Region(self.db.Polygon(list(polygon.each_point_hole(hole))))
                if (self.db.Region(box) - inside).is_empty():
                    found.append(polygon)
                    break
        return found

    # tap loops whose hole or ring cuts into the box
    def crossing(self, taps, box):
        window = self.db.Region(box)
        for polygon in taps.each_merged():
            holes = [self.db.Region(self.db.Polygon(list(polygon.each_point_hole(hole))))
                     for hole in range(polygon.holes())]
            if not holes:
                continue
            if not (self.db.Region(polygon) & window).is_empty():
                return True
            if any(not (inside & window).is_empty() for inside in holes):
                return True
        return False

    def judge(self, box):
        if box.empty():
            return None, False, "empty cell"
        kind, problem = self.device(box)
        if kind is None:
            return None, False, problem
        ring, implant = RINGS[kind]
        other_kind = "pfet" if kind == "nfet" else "nfet"
        other_ring, other_implant = RINGS[other_kind]
        taps = self.taps[implant]

        # closed ring of the right implant, then its well
        loops = self.loops(taps, box)
        if loops:
            return kind, *self.well(kind, ring, loops, box)

        # diagnose the miss
        if self.loops(self.taps[other_implant], box):
            return kind, False, f"wrong tap type: {other_ring} ring around {kind} devices"
        if self.loops(self.taps["any"], box):
            return kind, False, f"{ring} ring is not fully covered by {implant}"
        if self.crossing(taps, box) or self.crossing(self.taps["any"], box):
            return kind, False, f"{ring} ring does not enclose the whole instance"
        closed = taps.sized(CLOSING).sized(-CLOSING)
        bridged = self.loops(closed, box)
        if bridged:
            gaps = (self.db.Region(bridged[0]) - taps).merged()
            gap = max((piece.bbox() for piece in gaps.each()), key=lambda b: b.area())
            width = min(gap.width(), gap.height())
            return kind, False, "{} ring not closed, gap of {:g} nm at {}".format(
                ring, width * self.layout.dbu * 1000, self.place(gap))
        return kind, False, f"no {ring} ring"

    def well(self, kind, ring, loops, box):
        nwell = self.regions["nwell"]
        loop = self.db.Region()
        for polygon in loops:
            loop.insert(polygon)
        if kind == "nfet":
            if not (loop & nwell).is_empty():
                return False, f"{ring} ring overlaps an n-well"
            return True, f"closed {ring} ring"
        if (loop & nwell).is_empty():
            return False, f"{ring} ring is not inside an n-well"
        if not (loop - nwell).is_empty():
            return False, f"{ring} ring is partly outside its n-well"

        # The pfets must sit in the well that the ring ties, not in a separate one.
        pdiff = self.regions["diff"] & self.regions["psdm"] & self.db.Region(box)
        if not (pdiff - nwell.interacting(loop)).is_empty():
            return False, f"pfets are not in the n-well of the {ring} ring"
        return True, f"closed {ring} ring"


def main():
    parser = argparse.ArgumentParser(
        description="Check that every _pair and _mirror instance sits inside a closed tap ring.")
    parser.add_argument("gds")
    parser.add_argument("top")
    options = parser.parse_args()

    try:
        db, layout, top = load(options.gds, options.top)
        instances = find_instances(db, layout, top)
        if not instances:
            raise CheckError(f"{options.gds}: no _pair or _mirror instance below {options.top}")
        rings = Rings(db, layout, top)

        # one line per instance
        failed = 0
        for path, box in instances:
            kind, passed, reason = rings.judge(box)
            failed += not passed
            verdict = "PASS" if passed else "FAIL"
            print(f"{verdict} {'/'.join(path)} {kind or '-'} at {rings.place(box)}: {reason}")
    except CheckError as error:
        print(f"guardring: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("guardring: error: the check crashed", file=sys.stderr)
        return 2

    print(f"guardring: {options.top}: {len(instances)} checked, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
