import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "TopMetal2": (134, 0),
}


def write(path, boxes):
    """a one-cell GDS of (layer, x1, y1, x2, y2) boxes in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)]


def n_active(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def wide_pair(layer, width, length, space, neighbour_width=0.2, neighbour_length=None):
    """a wide line along y at x = 0 and a narrower one to its right at the given space"""
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [(layer, 0.0, 0.0, width, length),
            (layer, width + space, 0.0, width + space + neighbour_width, neighbour_length)]


def segment_cell(layout, width):
    cell = layout.create_cell("rppd")
    cell.shapes(layout.layer(5, 0)).insert(db.DBox(0, 0, width, 12))
    return cell


def write_array(path, placements, frame):
    """rppd stand-ins named by the property the layout script writes: (name, x, y) centres, frame dummies unnamed"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dac_ladder")
    cell = segment_cell(layout, 2.0)
    for name, x, y in placements + [(None, x, y) for x, y in frame]:
        instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - 1.0, y - 6.0)))
        if name is not None:
            instance.set_property(1, name)
    layout.write(str(path))
    return path
