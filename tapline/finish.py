# Leaf finishing on the kit's layers
import klayout.db as db

from tapline import row


class FinishError(Exception):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def frame(width):
    """Rails, wells, pSD band and outline that every generated leaf shares."""
    if width <= 0 or width % row.SITE_WIDTH:
        raise FinishError(f"leaf width {width} nm is not a whole number of {row.SITE_WIDTH} nm sites")
    half_rail = row.RAIL_WIDTH // 2
    return {
        "rails": {
            "VSS": db.Box(0, -half_rail, width, half_rail),
            "VDD": db.Box(0, row.ROW_HEIGHT - half_rail, width, row.ROW_HEIGHT + half_rail),
        },
        "nwell": db.Box(-row.NWELL_SIDE_OVERHANG, row.NWELL_BOTTOM,
                        width + row.NWELL_SIDE_OVERHANG, row.NWELL_TOP),
        "psd": db.Box(-row.PSD_SIDE_OVERHANG, row.PSD_BOTTOM, width + row.PSD_SIDE_OVERHANG, row.PSD_TOP),
        "psd_rail": db.Box(-row.PSD_SIDE_OVERHANG, -row.PSD_RAIL_HALF_HEIGHT,
                           width + row.PSD_SIDE_OVERHANG, row.PSD_RAIL_HALF_HEIGHT),
        "outline": db.Box(0, 0, width, row.ROW_HEIGHT),
    }


def well_label(width):
    """VDD text on the NWell, which only the tap ties to VDD.

    Magic's resistance extraction keeps an unnamed well apart from VDD and then no longer matches
    the schematic, so the well is named here.
    """
    return db.Text("VDD", width // 2, (row.NWELL_BOTTOM + row.NWELL_TOP) // 2)


def trim_strap_pads(metal1, contacts, overhang):
    """Cut the side overhang of diffusion contact pads that sit on vertical straps.

    lclayout spaces contacts by their cuts only, so a square pad on an output strap can meet a
    gate's contact pad one column over corner to corner under M1.b. M1.c allows no side
    enclosure where the strap carries the contact's end caps, so the sides are cut back to the
    cut unless a wire leaves the pad sideways.
    """
    result = metal1.dup()
    for contact in contacts.each():
        cut = contact.bbox()
        pad = cut.enlarged(overhang, overhang)
        left_wire = metal1 & db.Region(db.Box(pad.left - 1, pad.bottom, pad.left, pad.top))
        right_wire = metal1 & db.Region(db.Box(pad.right, pad.bottom, pad.right + 1, pad.top))
        above = metal1 & db.Region(db.Box(cut.left, pad.top, cut.right, pad.top + 1))
        below = metal1 & db.Region(db.Box(cut.left, pad.bottom - 1, cut.right, pad.bottom))
        if not left_wire.is_empty() or not right_wire.is_empty():
            continue
        if above.is_empty() and below.is_empty():
            continue
        result -= db.Region(db.Box(pad.left, pad.bottom, cut.left, pad.top))
        result -= db.Region(db.Box(cut.right, pad.bottom, pad.right, pad.top))
    result.merge()
    if result.count() != metal1.merged().count():
        raise FinishError("trimming contact pads split a Metal1 net")
    return result


def finish_leaf(source, cell, layermap, pad_overhang=None):
    """Map an lclayout cell onto the kit's layers and the shared row frame.

    layermap gives lclayout's own (layer, datatype) for each of its layer names.
    """
    def take(name):
        return _region(source, cell, layermap[name])

    # Round the outline up to whole sites
    outline = take("abutment_box").bbox()
    if outline.empty() or outline.width() <= 0:
        raise FinishError(f"cell {cell.name} has no abutment box")
    generated_width = outline.width()
    width = row.sites(generated_width) * row.SITE_WIDTH
    shared = frame(width)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)

    def put(layer, shapes):
        top.shapes(layout.layer(*layer)).insert(shapes)

    # Devices and contacts
    put(row.ACTIV, (take("ndiffusion") + take("pdiffusion")).merged())
    put(row.GATPOLY, take("poly").merged())
    contacts = take("ndiff_contact") + take("pdiff_contact") + take("poly_contact")
    put(row.CONT, contacts.merged())

    # Metal1 with full-width rails
    rails = db.Region()
    for box in shared["rails"].values():
        rails.insert(box)
    metal1 = (take("metal1") + rails).merged()
    if pad_overhang:
        diffusion_contacts = take("ndiff_contact") + take("pdiff_contact")
        metal1 = trim_strap_pads(metal1, diffusion_contacts, pad_overhang)
    outside = metal1 - db.Region(shared["outline"].enlarged(0, row.RAIL_WIDTH))
    if not outside.is_empty():
        raise FinishError(f"cell {cell.name} has Metal1 past its side edges: {outside.bbox()}")
    put(row.METAL1, metal1)

    # Pins and labels
    pins = db.Region()
    labels = []
    for text in _texts(source, cell, layermap["metal1_label"]):
        point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        if text.string in shared["rails"]:
            box = shared["rails"][text.string]
            pins.insert(box)
            labels.append(db.Text(text.string, box.center().x, box.center().y))
            continue
        shape = metal1.interacting(point)
        if shape.is_empty():
            raise FinishError(f"pin {text.string} of {cell.name} has no Metal1 under its label")
        pins += shape
        labels.append(db.Text(text.string, text.x, text.y))
    for name in shared["rails"]:
        if name not in {label.string for label in labels}:
            raise FinishError(f"cell {cell.name} has no {name} rail label")
    put(row.METAL1_PIN, pins.merged())
    text_layer = top.shapes(layout.layer(*row.METAL1_TEXT))
    for label in sorted(labels, key=lambda label: label.string):
        text_layer.insert(label)

    # Wells, implant and outline
    put(row.NWELL, db.Region(shared["nwell"]))
    top.shapes(layout.layer(*row.NWELL)).insert(well_label(width))
    pmos = take("pdiffusion")
    if not (pmos - db.Region(shared["psd"])).is_empty():
        raise FinishError(f"cell {cell.name} has P+ diffusion outside the pSD band")
    # Draw the rail strip too, so a kit fill cell beside the leaf keeps pSD.k
    put(row.PSD, db.Region(shared["psd"]) + db.Region(shared["psd_rail"]))
    put(row.PR_BOUNDARY, db.Region(shared["outline"]))
    return layout
