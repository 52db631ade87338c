# scratch configuration for the crossings of the specification's ranges; never run by CI
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the converter is an analog macro judged by its [[spec]] rows"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vref = 0.9}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 0.9}

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 0.9}

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vref = 0.9}

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 1.32
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vref = 0.9}

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.2
temp = 105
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
name = "dc_codes"
deck = "benches/dc_codes.sp"
post = "python3 benches/measure.py codes 9 9"

[[bench]]
name = "comparator_speed"
deck = "benches/comparator_speed.sp"

[[bench]]
name = "comparator_offset"
deck = "benches/comparator_offset.sp"

[[bench]]
name = "set_window"
command = "python3 benches/set_window.py"
cell = "comparator_core"

[[bench]]
name = "bias_startup"
deck = "benches/bias_startup.sp"

[[bench]]
name = "bias_loop"
command = "bash benches/bias_loop.sh"
cell = ["bias", "phase_gen", "comparator_core"]

[[bench]]
name = "sampling"
deck = "benches/sampling.sp"

[[bench]]
name = "top_plates"
deck = "benches/top_plates.sp"

[[spec]]
name = "placeholder_dc"
figure = "dc_codes.max_error_lsb"
max = 2

[[bench]]
name = "dc_codes_cm"
deck = "tests/cases/dc_codes_cm.sp"
post = "python3 benches/measure.py codes 9 9"

# offset sigma at each crossing, run with --samples 30
[[spec]]
name = "offset_sigma"
figure = "comparator_offset.offset_mv"
cell = "comparator_core"
samples = 30
statistic = "sigma"
max = 4
unit = "mV"
