# scratch configuration for the datasheet's curves; never run by CI
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the converter is an analog macro judged by its [[spec]] rows"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vref = 0.9}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vref = 0.9}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vref = 0.9}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 0.9}

[library]
cells = ["bias", "sample_switch", "cdac", "dac_switch", "phase_gen", "comparator_core"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "comparator_core"
layout = "build/layout/{cell}.gds"
parasitics = "c"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "decision_curve"
deck = "benches/decision_curve.sp"
