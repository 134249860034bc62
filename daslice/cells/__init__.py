from daslice.cells import afa4, afa5, afa6, ama1, cma, iso0, loa, lsbuf

GENERATORS = {
    "daslice_cma": cma.draw,
    "daslice_afa4": afa4.draw,
    "daslice_afa5": afa5.draw,
    "daslice_afa6": afa6.draw,
    "daslice_ama1": ama1.draw,
    "daslice_loa": loa.draw,
    "daslice_lsbuf_lh": lsbuf.draw,
    "daslice_iso0": iso0.draw,
}

