# The corner-crossing study of ota_mmzcc, outside CI: the transistors and the MIM at
# the ends of the specification's ranges together (slow and cold with the high MIM, fast
# and hot with the low MIM) and at opposite ends (slow transistors with the low MIM,
# fast with the high), and sf_0c, the corner of least GBW and phase margin, with either
# MIM. The kit's res and cap corners move together; ota_mmzcc holds no resistor. Every
# bench with the specification's rows and limits, on the schematic. Run from the
# repository's root, after make netlist benches:
#     signoff run tests/cases/corner_crossing.toml --only spec -j 6
# Testbenches, "Corner crossing" holds its table.
kind = "analog"
kit = "sky130"
name = "corner_crossing"

[spice]
options = "wnflag=1"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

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
name = "ss_0c_caphigh"
process = "ss"
vdd = 0.5
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_70c_caplow"
process = "ff"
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
name = "ff_70c_caphigh"
process = "ff"
vdd = 0.5
temp = 70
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

[[bench]]
name = "step"
deck = "build/benches/step.spice"

[[bench]]
name = "noise"
deck = "build/benches/noise.spice"

[[bench]]
name = "rejection"
deck = "build/benches/rejection.spice"

[[bench]]
name = "swing"
deck = "build/benches/swing.spice"

# The specification's rows that these benches carry, as it writes them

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
name = "noise"
figure = "noise.vn_1k_uv"
max = 2.0
unit = "uV/rtHz"
stretch = true
about = "Input-referred noise density at 1 kHz"
at = {vcm = 0.25, cl = "15p", iref = "50n"}

[[spec]]
name = "cmrr"
figure = "rejection.cmrr_db"
min = 60
unit = "dB"
stretch = true
about = "Common-mode rejection ratio at 1 Hz"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "psrr"
figure = "rejection.psrr_db"
min = 60
unit = "dB"
stretch = true
about = "Power-supply rejection ratio from VDD at 1 Hz"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "psrr_vss"
figure = "rejection.psrr_vss_db"
min = 60
unit = "dB"
stretch = true
about = "Power-supply rejection ratio from VSS at 1 Hz"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "swing_low"
figure = "swing.vout_low_v"
max = 0.05
unit = "V"
stretch = true
about = "Lowest output level at which the open-loop DC gain is still 40 dB or more"
at = {vcm = 0.25, cl = "15p", iref = "50n"}

[[spec]]
name = "swing_high"
figure = "swing.vout_high_v"
min = 0.45
unit = "V"
stretch = true
about = "Highest output level at which the open-loop DC gain is still 40 dB or more"
at = {vcm = 0.25, cl = "15p", iref = "50n"}

[[spec]]
name = "slew_rise"
figure = "step.sr_rise_v_per_ms"
unit = "V/ms"
stretch = true
about = "Slew rate, rising, unity-gain follower, 0.15 to 0.35 V step"
at = {cl = "15p", iref = "50n"}

[[spec]]
name = "slew_fall"
figure = "step.sr_fall_v_per_ms"
unit = "V/ms"
stretch = true
about = "Slew rate, falling, unity-gain follower, 0.35 to 0.15 V step"
at = {cl = "15p", iref = "50n"}

[[spec]]
name = "settling"
figure = "step.settle_1pct_us"
unit = "us"
stretch = true
about = "1% settling time of the same step"
at = {cl = "15p", iref = "50n"}

[[spec]]
name = "input_current"
figure = "loop.iin_na"
unit = "nA"
stretch = true
about = "Largest input (n-well) current, forward-biased bulk junctions included"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}
