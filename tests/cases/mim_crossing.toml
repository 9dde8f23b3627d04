# The MIM crossing study of ota_mmzcc (second review, case R2.3), outside CI.
# Every corner of the specification with Cc, the MIM, at its low and its high corner:
# the kit's res and cap corners move together, and ota_mmzcc has no resistor. The
# four binding rows with the specification's limits, on the schematic. Run from the
# repository's root, after make netlist benches:
#     signoff run tests/cases/mim_crossing.toml --only spec -j 6
# Sizing, "MIM crossing" holds its table.
kind = "analog"
kit = "sky130"
name = "mim_crossing"

[spice]
options = "wnflag=1"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "ota_mmzcc"
ports = "VDD VSS INP INN OUT IREF"
layout = ""

# tt_0c at the nominal MIM, as in the specification: signoff needs a typical corner,
# and its figures must equal those of the project's own run
[[corner]]
name = "tt_0c"
process = "tt"
vdd = 0.5
temp = 0

[[corner]]
name = "tt_0c_caplow"
process = "tt"
vdd = 0.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "tt_70c_caplow"
process = "tt"
vdd = 0.5
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_0c_caplow"
process = "ss"
vdd = 0.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ss_70c_caplow"
process = "ss"
vdd = 0.5
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ff_0c_caplow"
process = "ff"
vdd = 0.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_70c_caplow"
process = "ff"
vdd = 0.5
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "sf_0c_caplow"
process = "sf"
vdd = 0.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "sf_70c_caplow"
process = "sf"
vdd = 0.5
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "fs_0c_caplow"
process = "fs"
vdd = 0.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "fs_70c_caplow"
process = "fs"
vdd = 0.5
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "tt_0c_caphigh"
process = "tt"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "tt_70c_caphigh"
process = "tt"
vdd = 0.5
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "ss_0c_caphigh"
process = "ss"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ss_70c_caphigh"
process = "ss"
vdd = 0.5
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "ff_0c_caphigh"
process = "ff"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_70c_caphigh"
process = "ff"
vdd = 0.5
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "sf_0c_caphigh"
process = "sf"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "sf_70c_caphigh"
process = "sf"
vdd = 0.5
temp = 70
res = "high"
cap = "high"

[[corner]]
name = "fs_0c_caphigh"
process = "fs"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "fs_70c_caphigh"
process = "fs"
vdd = 0.5
temp = 70
res = "high"
cap = "high"

[[bench]]
name = "openloop"
deck = "build/benches/openloop.spice"

[[bench]]
name = "loop"
deck = "build/benches/loop.spice"

[[spec]]
name = "dc_gain"
figure = "openloop.gain_db"
min = 40
unit = "dB"
at = {vcm = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "gbw"
figure = "openloop.gbw_khz"
min = 10
unit = "kHz"
at = {vcm = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "supply_current"
figure = "loop.idd_ua"
max = 1.0
unit = "uA"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}
