# Corners typed for the sweep's reading of the limits file.
kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
params  = {vddh = 3.3}

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.14
temp    = -40
params  = {vddh = 3.0}

[[spec]]
name   = "droop_ratio"
max    = 0.70

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.26
temp    = 125
params  = {boost = 1, vddh = 3.25}

[[corner]]
name    = "no_high"
process = "ss"
vdd     = 1.14
temp    = 125
