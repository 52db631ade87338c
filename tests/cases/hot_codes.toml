# scratch configuration for the runs that isolate the code error at the hot fast crossing
# (run with --corner ff_cold --at temp=105 --at vdd=1.08); never run by CI
# -D dac_switch=... and -D sample_switch=... swap in the variants in tests/cases/hot_codes/
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the converter is an analog macro judged by its [[spec]] rows"

[vars]
dac_switch = "ip/dac_switch.spice"
sample_switch = "ip/sample_switch.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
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

[[cell]]
name = "dac_switch"
schematic = "$dac_switch"

[[cell]]
name = "sample_switch"
schematic = "$sample_switch"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "hot_codes"
deck = "benches/hot_codes.sp"
post = "python3 benches/measure.py codes 4 4"

[[bench]]
name = "hot_codes_ideal_vref"
deck = "tests/cases/hot_codes/hot_codes_ideal_vref.sp"
post = "python3 benches/measure.py codes 4 4"

[[bench]]
name = "leakage"
deck = "tests/cases/hot_codes/leakage.sp"

[[bench]]
name = "sampling"
deck = "benches/sampling.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"
post = "python3 benches/measure.py supply 2"

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"
post = "python3 benches/measure.py powerdown 3e-6 4e-6"

[[bench]]
name = "top_plates"
deck = "benches/top_plates.sp"
