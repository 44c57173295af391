"""Density of a routed GDS by layer over its bounding box, drawn and fill
(datatype 22) apart and together less slits (datatype 24), as the kit's
density rules count it (Activ, GatPoly, Metal1..5, TopMetal1..2).

    $PYTHON_EXE flow/density.py build/flow/results/ihp-sg13g2/devra_trim/base/6_final.gds

Run with the Python that has the klayout module ($PYTHON_EXE).
"""
import sys

import klayout.db as db

LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
FILL, SLIT = 22, 24


def region(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    area = box.width() * box.height()
    if not area > 0:
        print(f"{path}: empty layout", file=sys.stderr)
        return 1
    um2 = layout.dbu ** 2
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")
    print(f"{'layer':10s} {'drawn %':>8s} {'fill %':>8s} {'together %':>11s}")
    for name, layer in LAYERS.items():
        drawn = region(layout, top, layer, 0)
        fill = region(layout, top, layer, FILL)
        together = (drawn + fill).merged() - region(layout, top, layer, SLIT)
        print(f"{name:10s} {drawn.area() * um2 / area * 100:8.1f} {fill.area() * um2 / area * 100:8.1f} "
              f"{together.area() * um2 / area * 100:11.1f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
