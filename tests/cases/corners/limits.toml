# Corner table for the corner tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = 0
res = "wcs"
cap = "wcs"
params = {vddl = 1.08}
