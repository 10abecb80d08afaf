# Configuration that adds a corner to the included table
include = "tests/cases/corners/limits.toml"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 3.0
temp = 0
res = "bcs"
cap = "bcs"
params = {vddl = 1.08}
