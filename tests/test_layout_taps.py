import os

import pytest

import klayout.db as db

from conftest import ROOT

# GDS layer and datatype of the sky130 layers that the walk uses
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
CONDUCTORS = [(65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
              (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)]
# a via3 or via4 cut on a MIM's cap layer is its top plate's contact, not a
# joint of metal 3 and 4 or of metal 4 and 5
PLATE_CUTS = {(70, 44): (89, 44), (71, 44): (97, 44)}
LABELS = {(67, 20): (67, 5), (68, 20): (68, 5), (69, 20): (69, 5), (70, 20): (70, 5),
          (71, 20): (71, 5), (72, 20): (72, 5)}

# the rail of each kind of tap; the cascodes of the error amplifier have
# their wells on their sources
RAILS = {
    "error_amp": {"p": {"vss"}, "n": {"vin", "pa", "pc"}},
    "gate_buffer": {"p": {"vss"}, "n": {"vin", "pg"}},
    "pass_array": {"p": {"vss"}, "n": {"vin"}},
}


def tap_nets(path):
    """Each tap diffusion region of a GDS, as its kind (p or n) and the labels
    that it reaches through contacts and metal, never through a well."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such layout")
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{path}: expected one top cell")
    top = layout.top_cells()[0]
    top.flatten(True)

    def index(pair):
        return layout.find_layer(*pair)

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for pair in CONDUCTORS:
        if index(pair) is not None:
            layers[pair] = extractor.make_polygon_layer(index(pair), f"{pair[0]}_{pair[1]}")
            plate = PLATE_CUTS.get(pair)
            if plate and index(plate) is not None:
                cap = extractor.make_polygon_layer(index(plate), f"{plate[0]}_{plate[1]}")
                layers[pair] = layers[pair] - cap
                extractor.register(layers[pair], f"{pair[0]}_{pair[1]}_off_plate")
    for pair in layers:
        extractor.connect(layers[pair])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        if lower in layers and upper in layers:
            extractor.connect(layers[lower], layers[upper])
    for metal, text in LABELS.items():
        if metal in layers and index(text) is not None:
            labels = extractor.make_text_layer(index(text), f"{text[0]}_{text[1]}")
            extractor.connect(layers[metal], labels)
    extractor.extract_netlist()

    def region(pair):
        if index(pair) is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index(pair)))

    taps = region(TAP).merged()
    if taps.is_empty():
        raise ValueError(f"{path}: no tap diffusion")
    n_implant = region(NSDM)
    p_implant = region(PSDM)
    result = []
    for polygon in taps.each():
        piece = db.Region(polygon)
        if not (piece & n_implant).is_empty():
            kind = "n"
        elif not (piece & p_implant).is_empty():
            kind = "p"
        else:
            raise ValueError(f"{path}: tap at {polygon.bbox()} has no implant")
        # a point inside the diffusion itself, not in the ring's hole
        trapezoids = polygon.decompose_trapezoids()
        point = trapezoids[0].bbox().center()
        net = extractor.probe_net(layers[TAP], point)
        names = set()
        if net is not None and net.name:
            names = set(net.name.split(","))
        result.append((kind, polygon.bbox(), names))
    return result


def unwired(path, rails):
    """Tap regions that reach no label of their kind's rails."""
    misses = []
    for kind, box, names in tap_nets(path):
        if not names & rails[kind]:
            misses.append((kind, box, names))
    return misses


@pytest.mark.parametrize("cell", sorted(RAILS))
def test_every_tap_reaches_its_rail(cell):
    path = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    misses = unwired(path, RAILS[cell])
    assert not misses, f"{cell}: taps without metal to their rail: {misses}"
    kinds = {kind for kind, _, _ in tap_nets(path)}
    assert "p" in kinds, f"{cell}: no substrate tap"


def ring(cell, layers, x1, y1, x2, y2, width):
    """A rectangular ring of boxes on each layer, in um."""
    for pair in layers:
        shapes = cell.shapes(cell.layout().layer(*pair))
        for box in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                    (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            shapes.insert(db.DBox(*box))


def tiny_layout(path, dropped):
    """Two p+ rings in one cell with a vss label on metal 1; the second ring
    has its drop only when dropped is true."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rings")
    ring(cell, [TAP, PSDM, (66, 44), (67, 20), (67, 44), (68, 20)], 0, 0, 10, 10, 0.4)
    cell.shapes(layout.layer(68, 5)).insert(db.DText("vss", db.DTrans(db.DVector(0.2, 5))))
    ring(cell, [TAP, PSDM, (66, 44), (67, 20)], 20, 0, 30, 10, 0.4)
    if dropped:
        for pair in [(67, 44), (68, 20)]:
            cell.shapes(layout.layer(*pair)).insert(db.DBox(20, 4, 20.4, 6))
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(9.6, 4.8, 20.4, 5.2))
    layout.write(str(path))


def test_ring_without_drop_is_found(tmp_path):
    path = tmp_path / "no_drop.gds"
    tiny_layout(path, dropped=False)
    misses = unwired(str(path), {"p": {"vss"}, "n": set()})
    assert len(misses) == 1
    kind, box, names = misses[0]
    assert kind == "p" and names == set()
    assert box.left == 20000


def test_ring_with_drop_passes(tmp_path):
    path = tmp_path / "dropped.gds"
    tiny_layout(path, dropped=True)
    assert unwired(str(path), {"p": {"vss"}, "n": set()}) == []


def test_wrong_rail_is_found(tmp_path):
    path = tmp_path / "dropped.gds"
    tiny_layout(path, dropped=True)
    assert len(unwired(str(path), {"p": {"vin"}, "n": set()})) == 2


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        unwired(str(tmp_path / "none.gds"), RAILS["pass_array"])
