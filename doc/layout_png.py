"""Writes doc/layout.png from build/gds/lna_core.gds; run by `make layout-png`."""
import klayout.db as db
import klayout.lay as lay

SIZE = 900
MARGIN = 45.0
SPACING = 24.0

view = lay.LayoutView()
view.load_layout("build/gds/lna_core.gds", True)
view.max_hier()
layout = view.cellview(0).layout()
top = layout.top_cell()
box = top.dbbox()

# pin names
pins = []
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            pins.append((shape.text_string, shape.dtext.trans.disp))

# the layout's own texts sit on top of each other where pins are close, so every name is drawn
# again outside the core, spread along the nearest side with an arrow to its pin
view.set_config("text-visible", "false")
sides = {"top": [], "left": [], "right": []}
for name, point in pins:
    if point.y > box.top - 0.05 * box.height():
        sides["top"].append((name, point))
    elif point.x < box.center().x:
        sides["left"].append((name, point))
    else:
        sides["right"].append((name, point))


def spread(positions, low):
    placed = []
    for position in sorted(positions):
        placed.append(max(position, placed[-1] + SPACING if placed else low))
    return placed


def arrow(name, start, end, xalign, yalign):
    note = lay.Annotation()
    note.p1 = start
    note.p2 = end
    note.style = lay.Annotation.StyleArrowEnd
    note.outline = lay.Annotation.OutlineDiag
    note.fmt = name
    note.main_position = lay.Annotation.PositionP1
    note.main_xalign = xalign
    note.main_yalign = yalign
    view.insert_annotation(note)


row = sorted(sides["top"], key=lambda pin: pin[1].x)
for index, ((name, point), x) in enumerate(zip(row, spread([point.x for _, point in row], box.left))):
    height = (0.35 if index % 2 else 0.75) * MARGIN
    arrow(name, db.DPoint(x, box.top + height), point, lay.Annotation.AlignCenter, lay.Annotation.AlignBottom)

for side, x, xalign in (("left", box.left - 0.7 * MARGIN, lay.Annotation.AlignRight),
                        ("right", box.right + 0.7 * MARGIN, lay.Annotation.AlignLeft)):
    column = sorted(sides[side], key=lambda pin: pin[1].y)
    for (name, point), y in zip(column, spread([point.y for _, point in column], box.bottom)):
        arrow(name, db.DPoint(x, y), point, xalign, lay.Annotation.AlignCenter)

view.zoom_box(box.enlarged(MARGIN * 1.6, MARGIN))
view.save_image("doc/layout.png", SIZE, SIZE)
