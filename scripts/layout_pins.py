"""Area and pin positions of the drawn blocks."""

import sys

import klayout.db as db

# Text layers of the kit's metals, as Magic writes labels (purpose 5 is the label)
METALS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4",
          (72, 5): "met5"}


def describe(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} by {box.height():.2f} um, {box.width() * box.height():.0f} um2,"
          f" lower left at ({box.left:.2f}, {box.bottom:.2f})")

    # List each label of the top cell on a metal, from the lower left corner
    pins = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        name = METALS.get((info.layer, info.datatype))
        if name is None:
            continue
        for shape in top.shapes(layer_index).each():
            if shape.is_text():
                text = shape.dtext
                pins.append((text.string, name, text.x - box.left, text.y - box.bottom))
    if not pins:
        raise SystemExit(f"{path}: no pin labels on a metal")
    for pin, layer, x, y in sorted(pins):
        print(f"  {pin:12s} {layer:5s} x {x:8.2f}  y {y:8.2f}")


def main(paths):
    if not paths:
        print("usage: layout_pins.py GDS...", file=sys.stderr)
        return 2
    for path in paths:
        describe(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
