# The VDD 0.6 V variant sized by python -m aitsizer size --limits
# tests/cases/limits_vdd_0v6.toml, checked on its schematic at every corner, outside CI.
# Run from the repository's root, after make benches, with the sizing written to
# build/vdd_0v6 (python -m aitsizer size --limits tests/cases/limits_vdd_0v6.toml
# --out build/vdd_0v6, then its schematic netlisted to build/vdd_0v6/ota_mmzcc.spice):
#     signoff run tests/cases/vdd_0v6.toml --only spec -j 6
# Sizing, "Supplies past 0.5 V" holds its figures.
kind = "analog"
kit = "sky130"
name = "vdd_0v6"

[spice]
options = "wnflag=1"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/vdd_0v6/{cell}.spice"

[[cell]]
name = "ota_mmzcc"
ports = "VDD VSS INP INN OUT IREF"
layout = ""

[[corner]]
name = "tt_0c"
process = "tt"
vdd = 0.6
temp = 0

[[corner]]
name = "tt_70c"
process = "tt"
vdd = 0.6
temp = 70

[[corner]]
name = "ss_0c"
process = "ss"
vdd = 0.6
temp = 0

[[corner]]
name = "ss_70c"
process = "ss"
vdd = 0.6
temp = 70

[[corner]]
name = "ff_0c"
process = "ff"
vdd = 0.6
temp = 0

[[corner]]
name = "ff_70c"
process = "ff"
vdd = 0.6
temp = 70

[[corner]]
name = "sf_0c"
process = "sf"
vdd = 0.6
temp = 0

[[corner]]
name = "sf_70c"
process = "sf"
vdd = 0.6
temp = 70

[[corner]]
name = "fs_0c"
process = "fs"
vdd = 0.6
temp = 0

[[corner]]
name = "fs_70c"
process = "fs"
vdd = 0.6
temp = 70

[[bench]]
name = "openloop"
deck = "build/benches/openloop.spice"

[[bench]]
name = "loop"
deck = "build/benches/loop.spice"

[[bench]]
name = "predict"
command = "python3 -m aitsizer predict --predictions build/vdd_0v6/predictions.json"
cell = "ota_mmzcc"

# The specification's rows that these benches carry, as the variant writes them

[[spec]]
name = "dc_gain"
figure = "openloop.gain_db"
min = 40
unit = "dB"
about = "DC open-loop gain, input common mode 0.1 to 0.4 V"
at = {vcm = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "gbw"
figure = "openloop.gbw_khz"
min = 10
unit = "kHz"
about = "Gain-bandwidth product (open-loop unity-gain frequency), input common mode 0.1 to 0.4 V"
at = {vcm = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
about = "Phase margin of the loop gain, measured by a probe in the unity-gain follower"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "supply_current"
figure = "loop.idd_ua"
max = 1.0
unit = "uA"
about = "Total supply current drawn from VDD, the 50 nA reference included"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "predicted_gbw"
figure = "predict.gbw_err_pct"
max = 25
unit = "%"
about = "Predicted GBW against the extracted netlist's, relative error"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "predicted_pm"
figure = "predict.pm_err_deg"
max = 8
unit = "deg"
about = "Predicted phase margin against the extracted netlist's, absolute error"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "predicted_gain"
figure = "predict.gain_err_db"
max = 3
unit = "dB"
about = "Predicted DC gain against the extracted netlist's, absolute error"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}
