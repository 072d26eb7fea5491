# deliberate test bug: exchanges two port labels of a cell's layout, for the
# fault els_pins_exchanged
import sys

import klayout.db as db

path, first, second = sys.argv[1:4]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

# every text of either name, on every layer
found = {first: 0, second: 0}
for index in layout.layer_indexes():
    for shape in top.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        if text.string in found:
            found[text.string] += 1
            text.string = second if text.string == first else first
            shape.text = text
if not all(found.values()):
    sys.exit(f"{path}: no label {' or '.join(name for name, count in found.items() if not count)}")
layout.write(path)
print(f"{path}: labels {first} and {second} exchanged, {found[first]} and {found[second]} texts")
