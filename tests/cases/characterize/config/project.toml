include = "tests/cases/characterize/config/limits.toml"

[[corner]]
name = "tt_case"
lib = ["build/lib/case__tt_case.lib"]

[[corner]]
name = "ss_case"
lib = ["build/lib/case__ss_case.lib"]

[library]
cells = ["case_buf", "case_xa"]
levels = {A = [0, "vdd"]}

[[cell]]
name = "case_buf"
bias = {VDD = "vddl"}
levels = {A = [0, "vddl"]}
