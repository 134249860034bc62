kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_case"
process = "tt"
vdd = 1.8
temp = 25
params = {vddl = 1.2}

[[corner]]
name = "ss_case"
process = "ss"
vdd = 1.6
temp = 100
params = {vddl = 1.08}
