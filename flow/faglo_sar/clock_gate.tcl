# SAR clock gate

# Map the black-box clock gate to the kit cell
techmap -map [file join [file dirname [info script]] clock_gate_map.v]
hierarchy -check -top $::env(DESIGN_NAME)
