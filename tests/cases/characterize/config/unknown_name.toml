[[corner]]
name = "tt_case"
process = "tt"
vdd = 1.8
temp = 25
params = {vddl = 1.2}

[library]
cells = ["case_buf"]

[[cell]]
name = "case_buf"
bias = {VDD = "vdd_low"}
