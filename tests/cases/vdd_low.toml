# ota_mmzcc off its 0.5 V supply, outside CI: the openloop bench with the
# specification's DC gain and GBW rows and limits, on the committed schematic, at the
# ten corners with VDD 5 % low (0.475 V) and at 0.45 V. Run from the repository's
# root, after make netlist benches:
#     signoff run tests/cases/vdd_low.toml --only spec -j 4
# The README's paragraph on ota_mmzcc gives its figures.
kind = "analog"
kit = "sky130"
name = "vdd_low"

[spice]
options = "wnflag=1"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "ota_mmzcc"
ports = "VDD VSS INP INN OUT IREF"
layout = ""

[[corner]]
name = "tt_0c_475"
process = "tt"
vdd = 0.475
temp = 0

[[corner]]
name = "tt_70c_475"
process = "tt"
vdd = 0.475
temp = 70

[[corner]]
name = "ss_0c_475"
process = "ss"
vdd = 0.475
temp = 0

[[corner]]
name = "ss_70c_475"
process = "ss"
vdd = 0.475
temp = 70

[[corner]]
name = "ff_0c_475"
process = "ff"
vdd = 0.475
temp = 0

[[corner]]
name = "ff_70c_475"
process = "ff"
vdd = 0.475
temp = 70

[[corner]]
name = "sf_0c_475"
process = "sf"
vdd = 0.475
temp = 0

[[corner]]
name = "sf_70c_475"
process = "sf"
vdd = 0.475
temp = 70

[[corner]]
name = "fs_0c_475"
process = "fs"
vdd = 0.475
temp = 0

[[corner]]
name = "fs_70c_475"
process = "fs"
vdd = 0.475
temp = 70

[[corner]]
name = "tt_0c_450"
process = "tt"
vdd = 0.45
temp = 0

[[corner]]
name = "tt_70c_450"
process = "tt"
vdd = 0.45
temp = 70

[[corner]]
name = "ss_0c_450"
process = "ss"
vdd = 0.45
temp = 0

[[corner]]
name = "ss_70c_450"
process = "ss"
vdd = 0.45
temp = 70

[[corner]]
name = "ff_0c_450"
process = "ff"
vdd = 0.45
temp = 0

[[corner]]
name = "ff_70c_450"
process = "ff"
vdd = 0.45
temp = 70

[[corner]]
name = "sf_0c_450"
process = "sf"
vdd = 0.45
temp = 0

[[corner]]
name = "sf_70c_450"
process = "sf"
vdd = 0.45
temp = 70

[[corner]]
name = "fs_0c_450"
process = "fs"
vdd = 0.45
temp = 0

[[corner]]
name = "fs_70c_450"
process = "fs"
vdd = 0.45
temp = 70

[[bench]]
name = "openloop"
deck = "build/benches/openloop.spice"

# The specification's rows that this bench carries, as it writes them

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
