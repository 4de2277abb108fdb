#!/usr/bin/env python3
"""Add each drawn n-well's junction to the substrate to a block's extracted netlist."""
import sys
from pathlib import Path

# Junction of a lightly doped n-well to the p-substrate at zero bias, from the outer
# junction of the kit's isolation box (ddnwpsub in diodes.lib). The kit has no model
# of a plain n-well, and signoff takes no diode in an extracted netlist, so each well
# is a fixed capacitor at zero bias, its largest value. doc/design_notes.md says why.
AREA_F_PER_UM2 = 70.13e-18
SIDEWALL_F_PER_UM = 471.3e-18

# GDS layers of the kit
NWELL, ACTIV, GATPOLY, PSD, CONT = (31, 0), (1, 0), (5, 0), (14, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT = 25


class WellError(Exception):
    pass


def well_nets(gds):
    """Area (um2) and perimeter (um) of the n-well on each labelled net."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(pair, name):
        return l2n.make_layer(layout.layer(*pair), name)

    nwell = layer(NWELL, "nwell")
    activ = layer(ACTIV, "activ")
    gatpoly = layer(GATPOLY, "gatpoly")
    psd = layer(PSD, "psd")
    cont = layer(CONT, "cont")
    metals = [layer(pair, f"metal{index}") for index, pair in enumerate(METALS)]
    vias = [layer(pair, f"via{index}") for index, pair in enumerate(VIAS)]
    texts = [l2n.make_text_layer(layout.layer(pair[0], TEXT), f"text{index}") for index, pair in enumerate(METALS)]

    # well taps are n+ diffusion in the well; p+ diffusion and gates are other nodes
    diffusion = activ - gatpoly
    tap = diffusion & nwell - psd
    other = diffusion - tap
    l2n.register(tap, "tap")
    l2n.register(other, "diffusion")
    l2n.connect(nwell)
    l2n.connect(nwell, tap)
    for shapes in (tap, other, gatpoly):
        l2n.connect(shapes)
        l2n.connect(shapes, cont)
    l2n.connect(cont)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower)
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(metals[-1])
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    found = {}
    dbu = layout.dbu
    for polygon in db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged().each():
        point = polygon.bbox().center()
        if not polygon.inside(point):
            point = next(polygon.each_point_hull())
        net = l2n.probe_net(nwell, db.DPoint(point.x * dbu, point.y * dbu))
        if net is None:
            raise WellError(f"{gds}: no net found for the n-well at {point.x * dbu:.2f}, {point.y * dbu:.2f} um")
        name = net.name or ""
        if not name:
            raise WellError(f"{gds}: the n-well at {point.x * dbu:.2f}, {point.y * dbu:.2f} um is on a net with no label")
        area, perimeter = found.get(name, (0.0, 0.0))
        found[name] = (area + polygon.area() * dbu * dbu, perimeter + polygon.perimeter() * dbu)
    if not found:
        raise WellError(f"{gds}: no n-well drawn")
    return found


def capacitance(area, perimeter):
    return area * AREA_F_PER_UM2 + perimeter * SIDEWALL_F_PER_UM


def add_wells(netlist_text, wells, substrate="VSS"):
    """The netlist with one well capacitor per net, before the block's .ends."""
    lines = netlist_text.rstrip("\n").split("\n")
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise WellError("the netlist has no .subckt line")
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise WellError(f"the netlist has {len(ends)} .ends lines, not one")
    nodes = {}
    for line in lines:
        if line and line[0] not in "*.+":
            for word in line.split()[1:]:
                if "=" not in word:
                    nodes.setdefault(word.lower(), word)
    for word in header.split()[2:]:
        nodes.setdefault(word.lower(), word)
    if substrate.lower() not in nodes:
        raise WellError(f"the substrate net {substrate} is not in the netlist")
    added = ["* n-well junctions to the substrate, from the drawn NWell polygons (scripts/wells.py)"]
    for name in sorted(wells, key=str.lower):
        if name.lower() not in nodes:
            raise WellError(f"the well net {name} is not a node of the netlist")
        added.append(f"Cwell_{name.lower()} {nodes[name.lower()]} {nodes[substrate.lower()]} {capacitance(*wells[name]):.6g}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: wells.py LAYOUT.gds EXTRACTED.spice OUT.spice")
    gds, extracted, out = (Path(argument) for argument in sys.argv[1:])
    try:
        for path in (gds, extracted):
            if not path.is_file():
                raise WellError(f"{path} does not exist")
        wells = well_nets(gds)
        text = add_wells(extracted.read_text(), wells)
    except WellError as error:
        sys.exit(f"wells: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for name, (area, perimeter) in sorted(wells.items()):
        print(f"{gds.stem} well {name}: area {area:.2f} um2, perimeter {perimeter:.2f} um, "
              f"{capacitance(area, perimeter) * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
