[[corner]]
name = "tt_case"
process = "tt"
temp = 25

[library]
cells = ["case_buf"]
