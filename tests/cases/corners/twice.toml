# Configuration that defines an included corner again
include = "tests/cases/corners/limits.toml"

[[corner]]
name = "tt"
process = "ff"
vdd = 3.6
temp = 0
