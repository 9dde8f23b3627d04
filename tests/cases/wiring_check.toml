# Second simulation of the sizer's wiring allowances, outside CI: the binding rows of
# ota_mmzcc with the allowances of its sizes added to the schematic as capacitors
# (build/wired/, written by tests/cases/wiring_check.py), at the corners where the
# sizer's model reads the least GBW and phase margin, with Cc at its low and high MIM
# corner. Run from the repository's root, after make netlist benches:
#     python3 tests/cases/wiring_check.py
#     signoff run tests/cases/wiring_check.toml --only spec -j 4
# Sizing, "Parasitic allowances from extraction" holds its figures.
kind = "analog"
kit = "sky130"
name = "wiring_check"

[spice]
options = "wnflag=1"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/wired/{cell}.spice"

[[cell]]
name = "ota_mmzcc"
ports = "VDD VSS INP INN OUT IREF"
layout = ""

# tt_0c at the nominal MIM, as in the specification: signoff needs a typical corner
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
name = "tt_0c_caphigh"
process = "tt"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ss_0c_caplow"
process = "ss"
vdd = 0.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ss_0c_caphigh"
process = "ss"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "sf_0c_caplow"
process = "sf"
vdd = 0.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "sf_0c_caphigh"
process = "sf"
vdd = 0.5
temp = 0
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
