# =============================================================================
# port_labels.py : prints the text labels of a GDS top cell
# =============================================================================
# Run with the Python that has the klayout module:
#     $PYTHON_EXE doc/port_labels.py build/gds/sense_amp.gds

import sys

import klayout.db as db

# Magic's GDS layer numbers of the sky130 label layers
LAYERS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}


def labels(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = LAYERS.get((info.layer, info.datatype))
        if layer is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            found.append((text.string, layer, text.x * layout.dbu, text.y * layout.dbu))
    return sorted(found)


def main(argv):
    if len(argv) != 1:
        print("usage: port_labels.py GDS", file=sys.stderr)
        return 2
    found = labels(argv[0])
    if not found:
        print(f"port_labels: no labels in the top cell of {argv[0]}", file=sys.stderr)
        return 1
    for name, layer, x, y in found:
        print(f"{name:6} {layer:5} {x:8.3f}, {y:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
