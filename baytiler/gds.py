import klayout.db as kdb


def write_gds(drawing, kit, path):
    layout = kdb.Layout()
    layout.dbu = kit.dbu_um
    top = layout.create_cell(drawing.name)
    indices = {}

    def layer(pair):
        if pair not in indices:
            indices[pair] = layout.layer(*pair)
        return indices[pair]

    for name, box in drawing.shapes:
        top.shapes(layer(kit.layers[name])).insert(kdb.Box(box.left, box.bottom, box.right, box.top))
    for metal, box, net in drawing.pins:
        top.shapes(layer(kit.pins[metal])).insert(kdb.Box(box.left, box.bottom, box.right, box.top))
        centre = kdb.Trans((box.left + box.right) // 2, (box.top + box.bottom) // 2)
        top.shapes(layer(kit.labels[metal])).insert(kdb.Text(net, centre))
        top.shapes(layer(kit.pins[metal])).insert(kdb.Text(net, centre))
    layout.write(str(path))
