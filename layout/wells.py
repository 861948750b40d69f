import klayout.db as db

# PSP has no well diode and the extraction is capacitance only, so a drawn n-well's junction to vss
# appears in no netlist. The benches take the zero-bias capacitance of the kit's deep n-well to
# substrate diode (ddnwpsub) at each well's drawn area and perimeter, the nearest model that the kit
# has, as an estimate. At zero bias it is the largest that the wells reach under their reverse bias.
# The diode itself is not used: its reverse current is a few fA here, and as a junction it stopped an
# offset sample at fast with 'timestep too small'.
SUBCIRCUIT = "wur_fgamp_wells"

# ddnwpsub at xd = 0: area and sidewall capacitance per um2 and um, and a fixed corner of 14.4 um
AREA_F_UM2 = 70.13e-18
SIDEWALL_F_UM = 471.3008e-18
CORNER_F = 389.8354e-18 * 14.4


def zero_bias_capacitance(area, perimeter):
    """ddnwpsub's capacitance at zero bias, in F, for a well of area um2 and perimeter um."""
    return AREA_F_UM2 * area + SIDEWALL_F_UM * perimeter + CORNER_F


def well_sizes(layout, cell, layer, drawn):
    """Net, area (um2) and perimeter (um) of every merged well of the cell, sorted by net.

    drawn lists the wells drawn on purpose as (net, (x1, y1, x2, y2)) in um. Each merged well takes
    the net of the drawn wells inside it, and must hold drawn wells of exactly one net."""
    dbu = layout.dbu
    merged = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    wells = []
    for polygon in merged.each():
        region = db.Region(polygon)
        nets = {net for net, box in drawn if not (region & db.Region(db.DBox(*box).to_itype(dbu))).is_empty()}
        if len(nets) != 1:
            box = polygon.bbox().to_dtype(dbu)
            raise ValueError(f"the well at {box} holds drawn wells of {len(nets)} nets: {sorted(nets)}")
        wells.append((nets.pop(), polygon.area() * dbu ** 2, polygon.perimeter() * dbu))
    if not wells:
        raise ValueError("the cell has no well")
    return sorted(wells)


def well_deck(wells, ground="vss"):
    """A subcircuit with one junction estimate for each well; its ports are the wells' nets in name
    order, then the ground."""
    nets = sorted({net for net, _, _ in wells})
    if ground in nets:
        raise ValueError(f"a well is drawn on {ground}")
    lines = [f"* n-well junctions to {ground}, an estimate from the drawn wells (ddnwpsub at zero bias)",
             f".subckt {SUBCIRCUIT} {' '.join(nets + [ground])}"]
    count = {}
    for net, area, perimeter in wells:
        if area <= 0 or perimeter <= 0:
            raise ValueError(f"a well on {net} has no area")
        count[net] = count.get(net, 0) + 1
        capacitance = zero_bias_capacitance(area, perimeter)
        lines.append(f"c{net}_{count[net]} {net} {ground} {capacitance * 1e15:.4f}f")
    lines.append(f".ends {SUBCIRCUIT}")
    return "\n".join(lines) + "\n"


def write_wells(path, layout, cell, layer, drawn):
    with open(path, "w") as handle:
        handle.write(well_deck(well_sizes(layout, cell, layer, drawn)))
