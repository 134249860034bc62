from daslice.cells import afa5, afa6, cma

GENERATORS = {
    "daslice_cma": cma.draw,
    "daslice_afa5": afa5.draw,
    "daslice_afa6": afa6.draw,
}
