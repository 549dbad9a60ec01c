# Limits for the datasheet plots' tests: made-up corners and rows in the form of signoff/demandrail.limits.toml.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.1
temp = 27
params = { vmax = 1.2, vret = 0.7 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.8
temp = -40
params = { vmax = 1.14, vret = 0.665 }

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.1
temp = 125
params = { vmax = 1.26, vret = 0.735 }

[[spec]]
name = "read_snm"
figure = "rsnm.snm_mv"
min = 100
unit = "mV"

[[spec]]
name = "write_margin"
figure = "wm.wm_mv"
min = 120
unit = "mV"

[[spec]]
name = "hold_margin"
figure = "hold.snm_mv"
min = 60
unit = "mV"
