import klayout.db as db


def untapped_wells(canvas, supplies=("VDD", "VDDL"), ground="VSS"):
    """Problems with the taps of a drawn cell, as sentences; an empty list means every n well holds a
    contacted ntap that reaches a labelled supply pin, and the substrate has a contacted ptap on the ground."""
    layout, cell = canvas.layout, canvas.cell
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return l2n.make_layer(canvas.index[name], name)

    nwell, tap, licon, li1, mcon = (layer(name) for name in ("nwell", "tap", "licon1", "li1", "mcon"))
    metals = [layer(name) for name in ("met1", "met2", "met3", "met4")]
    cuts = [layer(name) for name in ("via", "via2", "via3")]
    ntap = tap & nwell
    ptap = tap - nwell
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    for conductor in (nwell, ntap, ptap, licon, li1, mcon, *metals, *cuts):
        l2n.connect(conductor)
    for lower, upper in ((nwell, ntap), (ntap, licon), (ptap, licon), (licon, li1), (li1, mcon), (mcon, metals[0])):
        l2n.connect(lower, upper)
    # supplies reach their labels on the rails of a cell, or up the via stacks to the straps of a column
    for index, cut in enumerate(cuts):
        l2n.connect(metals[index], cut)
        l2n.connect(cut, metals[index + 1])
    for index, name in enumerate(("met1", "met2", "met3", "met4")):
        labels = l2n.make_text_layer(canvas.pin_index[name][1], f"{name}_label")
        l2n.connect(metals[index], labels)
    l2n.extract_netlist()

    problems = []
    wells = db.Region(cell.begin_shapes_rec(canvas.index["nwell"])).merged()
    if wells.is_empty():
        problems.append(f"{canvas.name}: no n well is drawn")
    for well in wells.each():
        probe = db.Region(well).decompose_trapezoids_to_region()[0].bbox().center()
        net = l2n.probe_net(nwell, probe)
        where = f"n well at ({well.bbox().left * layout.dbu:.3f}, {well.bbox().bottom * layout.dbu:.3f})"
        if net is None:
            problems.append(f"{canvas.name}: {where} could not be probed")
            continue
        if l2n.shapes_of_net(net, ntap, True).is_empty():
            problems.append(f"{canvas.name}: {where} holds no ntap")
        elif net.name not in supplies:
            problems.append(f"{canvas.name}: {where} is tied to {net.name or 'no supply pin'}, not to {' or '.join(supplies)}")

    taps = db.Region(cell.begin_shapes_rec(canvas.index["tap"])) - wells
    if taps.is_empty():
        problems.append(f"{canvas.name}: the substrate holds no ptap")
    for piece in taps.merged().each():
        net = l2n.probe_net(ptap, piece.bbox().center())
        if net is None or net.name != ground:
            name = net.name if net is not None and net.name else "no ground pin"
            problems.append(f"{canvas.name}: ptap at ({piece.bbox().left * layout.dbu:.3f}, "
                            f"{piece.bbox().bottom * layout.dbu:.3f}) is tied to {name}, not to {ground}")
    return problems
