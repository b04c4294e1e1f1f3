"""Mirror symmetry of a drawn cell about its vertical centre line."""

import klayout.db as db

# Conducting layers of SG13G2 as (name, layer, datatype), bottom first
CONDUCTORS = [
    ("activ", 1, 0), ("poly", 5, 0), ("cont", 6, 0),
    ("metal1", 8, 0), ("via1", 19, 0), ("metal2", 10, 0), ("via2", 29, 0),
    ("metal3", 30, 0), ("via3", 49, 0), ("metal4", 50, 0), ("via4", 66, 0),
    ("metal5", 67, 0), ("mim", 36, 0), ("vmim", 129, 0), ("topvia1", 125, 0),
    ("topmetal1", 126, 0), ("topvia2", 133, 0), ("topmetal2", 134, 0),
]

# Vias and the layers that they join
JOINS = [
    ("cont", "diffusion"), ("cont", "poly"), ("cont", "metal1"),
    ("via1", "metal1"), ("via1", "metal2"), ("via2", "metal2"), ("via2", "metal3"),
    ("via3", "metal3"), ("via3", "metal4"), ("via4", "metal4"), ("via4", "metal5"),
    ("vmim", "mim"), ("vmim", "topmetal1"), ("topvia1", "metal5"), ("topvia1", "topmetal1"),
    ("topvia2", "topmetal1"), ("topvia2", "topmetal2"),
]

# Label text datatype on each metal
TEXTS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67,
         "topmetal1": 126, "topmetal2": 134}
TEXT_DATATYPE = 25

# Ports of the bootstrapped switch that change name in the mirror
PORT_PAIRS = {"vinp": "vinn", "topp": "topn", **{f"botp{k}": f"botn{k}" for k in range(1, 7)}}


def mirror_name(name, pairs):
    """The name that a net carries in the other half."""
    for one, other in pairs.items():
        if name == one:
            return other
        if name == other:
            return one
    return name


def extract(layout, cell):
    """Flat nets of the cell, with the region of each conducting layer."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name, layer, datatype in CONDUCTORS:
        regions[name] = l2n.make_layer(layout.layer(layer, datatype), name)

    # Split diffusion from the channels under poly
    regions["diffusion"] = regions["activ"] - regions["poly"]
    l2n.register(regions["diffusion"], "diffusion")
    conductors = [name for name in regions if name not in ("activ",)]
    for name in conductors:
        l2n.connect(regions[name])
    for via, other in JOINS:
        l2n.connect(regions[via], regions[other])

    # Attach the labels to their metals
    for metal, layer in TEXTS.items():
        text = l2n.make_text_layer(layout.layer(layer, TEXT_DATATYPE), metal + "_text")
        l2n.connect(regions[metal], text)
    l2n.extract_netlist()
    return l2n, {name: regions[name] for name in conductors}


def check_mirror(layout, cell=None, pairs=PORT_PAIRS, log=print):
    """Problems found when the cell is compared with its mirror image; empty when it is symmetric."""
    cell = cell or layout.top_cell()
    box = cell.bbox()
    mirror = db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))
    axis = (box.left + box.right) / 2 * layout.dbu
    log(f"symmetry: {cell.name}, axis at x = {axis:.3f} um")
    problems = []

    # Compare every non-conducting layer with its mirror
    conducting = {(layer, datatype) for _, layer, datatype in CONDUCTORS}
    conducting |= {(layer, TEXT_DATATYPE) for layer in TEXTS.values()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in conducting:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        difference = region.transformed(mirror) ^ region
        if not difference.is_empty():
            problems.append(f"layer {info.layer}/{info.datatype}: {difference.count()} shapes without a mirror image, "
                            f"the first at {difference.bbox().center().to_dtype(layout.dbu)}")

    # Compare every net with the net at its mirror image, layer by layer
    l2n, regions = extract(layout, cell)
    circuit = l2n.netlist().top_circuit()
    nets = list(circuit.each_net())
    log(f"symmetry: {len(nets)} nets on {len(regions)} conducting layers")
    for net in nets:
        shapes = {name: l2n.shapes_of_net(net, region, True) for name, region in regions.items()}
        shapes = {name: region for name, region in shapes.items() if not region.is_empty()}
        if not shapes:
            continue
        name = net.name or ""
        first, region = next(iter(shapes.items()))
        probe = next(region.each()).bbox().center()
        image = l2n.probe_net(regions[first], mirror * probe)
        where = region.bbox().center().to_dtype(layout.dbu)
        label = name or f"the net at {where}"
        if image is None:
            problems.append(f"{label}: nothing at the mirror image of {first}")
            continue
        expected = mirror_name(name, pairs)
        if (image.name or "") != expected:
            problems.append(f"{label}: its mirror image is net '{image.name or ''}', expected '{expected}'")
        for layer, region in regions.items():
            difference = l2n.shapes_of_net(net, region, True).transformed(mirror) ^ l2n.shapes_of_net(image, region, True)
            if not difference.is_empty():
                problems.append(f"{label}: {layer} differs from its mirror image near "
                                f"{difference.bbox().center().to_dtype(layout.dbu)}")
    log(f"symmetry: {len(problems)} problems")
    return problems


def read_case(path):
    """A small layout from a text case: 'box LAYER DATATYPE X1 Y1 X2 Y2' and 'text LAYER DATATYPE X Y NAME', in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            kind, layer, datatype, *rest = fields
            index = layout.layer(int(layer), int(datatype))
            if kind == "box" and len(rest) == 4:
                cell.shapes(index).insert(db.DBox(*map(float, rest)))
            elif kind == "text" and len(rest) == 3:
                cell.shapes(index).insert(db.DText(rest[2], float(rest[0]), float(rest[1])))
            else:
                raise ValueError(f"{path} line {number} is not a box or a text: {line.strip()!r}")
    return layout
