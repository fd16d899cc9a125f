import klayout.db as db

LIBRARY = "SG13_dev"

# drawing and label purposes of the layers used here
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL_PURPOSE = 25


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def device(cell, pcell, parameters, x, y, rotation=0, mirror=False):
    """One kit PCell at (x, y) in um; parameters as the PCell takes them, sizes as strings such as '2u'."""
    layout = cell.layout()
    variant = layout.create_cell(pcell, LIBRARY, parameters)
    if variant is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    # DTrans with two integers would read them as rotation and mirror, so the shift is a vector
    place = db.DTrans(rotation, mirror, db.DVector(float(x), float(y)))
    return cell.insert(db.DCellInstArray(variant.cell_index(), place))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x1, y1, x2, y2))
    return db.DBox(x1, y1, x2, y2)


STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def via(cell, bottom, top, x, y, columns=2, rows=2):
    """The kit's via stack from bottom to top, centred on (x, y).

    The PCell gives TopVia1 half and TopVia2 a quarter of the columns and rows, and a 1 x 1 stack over
    several layers leaves pads below Metal2's least area, so stacks are 2 x 2 or larger.
    """
    if STACK.index(bottom) >= STACK.index(top):
        raise ValueError(f"a via stack runs upward, not from {bottom} to {top}")
    parameters = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": max(1, columns // 2), "vt1_rows": max(1, rows // 2),
                  "vt2_columns": max(1, columns // 4), "vt2_rows": max(1, rows // 4)}
    return device(cell, "via_stack", parameters, x, y)


def label(cell, name, text, x, y):
    """A net name on the metal drawn under (x, y)."""
    cell.shapes(layer(cell.layout(), name, LABEL_PURPOSE)).insert(db.DText(text, db.DTrans(db.DVector(float(x), float(y)))))


def extent(instance):
    return instance.dbbox()
