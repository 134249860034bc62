[library
cells = ["daslice_rca8_exact"]
