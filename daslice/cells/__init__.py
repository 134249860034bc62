from daslice.cells import afa5, ama1, cma

GENERATORS = {
    "daslice_cma": cma.draw,
    "daslice_afa5": afa5.draw,
    "daslice_ama1": ama1.draw,
}
