# scratch configuration for the recorded upset-window sweep and noise run (make sweep, make probit);
# never run by CI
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
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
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
name = "upset_sweep"
command = "python3 benches/upset_sweep.py"
cell = ["comparator_core", "bias", "phase_gen"]
minutes = 360

[[bench]]
name = "upset_plates"
deck = "benches/upset_plates.sp"
post = "python3 benches/upset_plates.py"
minutes = 120

# the real-number model's comparator parameters, for the model's windows and noise beside the runs
[[bench]]
name = "model_params"
command = "python3 model/params.py --groups comparator,noise --out \"$SIGNOFF_DIR/model.params\""
cell = ["comparator_core", "bias", "phase_gen"]

# the same noise run at two seeds, whose decisions are pooled
[[bench]]
name = "probit_seed1"
command = "python3 benches/probit.py --seed 1"
cell = ["comparator_core", "bias", "phase_gen"]
minutes = 90

[[bench]]
name = "probit_seed2"
command = "python3 benches/probit.py --seed 2"
cell = ["comparator_core", "bias", "phase_gen"]
minutes = 90

[[spec]]
name = "sweep_runs"
figure = "upset_sweep.runs"
min = 1
