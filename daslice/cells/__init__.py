from daslice.cells import afa4, afa5, afa6, ama1, cma, loa, lsbuf

GENERATORS = {
    "daslice_cma": cma.draw,
    "daslice_afa4": afa4.draw,
    "daslice_afa5": afa5.draw,
    "daslice_afa6": afa6.draw,
    "daslice_ama1": ama1.draw,
    "daslice_loa": loa.draw,
    "daslice_lsbuf_lh": lsbuf.draw,
}

# cells with the slice pins: A and B in, S out, carry on the carry track
SLICES = ("daslice_cma", "daslice_afa4", "daslice_afa5", "daslice_afa6", "daslice_ama1", "daslice_loa")
