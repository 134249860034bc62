from daslice.cells import afa5, cma, loa

GENERATORS = {
    "daslice_cma": cma.draw,
    "daslice_afa5": afa5.draw,
    "daslice_loa": loa.draw,
}
