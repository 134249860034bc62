# a configuration with a column that has a step, one without a [[cell]] entry and one without step_ns
[library]
cells = ["daslice_cma", "daslice_rca8_exact", "daslice_rca8_afa5_nab4", "daslice_rca8_afa6_nab4"]

[[cell]]
name = "daslice_cma"
step_ns = 1

[[cell]]
name = "daslice_rca8_exact"
step_ns = 8

[[cell]]
name = "daslice_rca8_afa6_nab4"
bias = {VDDL = "vddl"}
