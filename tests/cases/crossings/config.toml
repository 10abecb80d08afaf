# Configuration for the crossed corner record tests
include = "tests/cases/corners/crossed.toml"

[[spec]]
name = "stability"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"
about = "Gain stage loop phase margin"

[[spec]]
name = "noise"
figure = "noise.vn_mv"
max = 1.5
unit = "mV"
about = "Output noise, 100 Hz to 10 MHz, 100 nA in both pixels (.noise estimate)"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_mv"
max = 1.2
unit = "mV"
stretch = true
about = "Output noise, 100 Hz to 10 MHz, 100 nA in both pixels (stretch)"
