# A variant of the specification for the sizer's tests: VDD 0.6 V at every corner. Written from
# signoff/ota_mmzcc.limits.toml with that one change.
# Specification of ota_mmzcc: the 0.5 V bulk-driven, current-reuse two-stage OTA
# with multipath Miller zero-cancellation compensation (MMZCC), on SKY130.
#
# Every row holds at each of the ten corners below (tt, ss, ff, sf, fs at 0 C and
# 70 C), on the netlist extracted from the layout, with a 15 pF load (cl) and the
# 50 nA reference current (iref) fed from the VDD node. Binding rows gate sign-off;
# stretch rows are printed and gate nothing. This file is locked: no limit in it is
# ever eased.

kind = "analog"
kit = "sky130"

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

# ---- Binding rows ---------------------------------------------------------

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
name = "area"
figure = "ota_mmzcc.area_um2"
max = 15000
unit = "um2"
about = "Layout bounding box (0.015 mm2)"

# The tool's own predictions against the extracted netlist, corner by corner.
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

# Every gm/ID lookup of the sizing against a direct ngspice .op of the same
# device at the same bias, at 1x, 2x and 4x its finger count.
[[spec]]
name = "lookup_gmid"
figure = "lookups.gmid_err_pct"
max = 5
unit = "%"
about = "gm/ID: table lookup against direct .op, worst device at 1x, 2x and 4x its finger count"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "lookup_current_density"
figure = "lookups.idw_err_pct"
max = 10
unit = "%"
about = "ID/W: table lookup against direct .op, worst device at 1x, 2x and 4x its finger count"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "lookup_intrinsic_gain"
figure = "lookups.gmgds_err_pct"
max = 15
unit = "%"
about = "gm/gds: table lookup against direct .op, worst device at 1x, 2x and 4x its finger count"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

[[spec]]
name = "lookup_gmbid"
figure = "lookups.gmbid_err_pct"
max = 5
unit = "%"
about = "gmb/ID: table lookup against direct .op, worst device at 1x, 2x and 4x its finger count"
at = {vcm = [0.1, 0.25, 0.4], cl = "15p", iref = "50n"}

# ---- Stretch rows ---------------------------------------------------------

[[spec]]
name = "area_small"
figure = "ota_mmzcc.area_um2"
max = 8000
unit = "um2"
stretch = true
about = "Layout bounding box (0.008 mm2)"

[[spec]]
name = "noise"
figure = "noise.vn_1k_uv"
max = 2.0
unit = "uV/rtHz"
stretch = true
about = "Input-referred noise density at 1 kHz"
at = {vcm = 0.25, cl = "15p", iref = "50n"}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3.0
unit = "mV"
stretch = true
samples = 30
statistic = "sigma"
corners = ["tt_0c", "tt_70c"]
about = "Input offset voltage, standard deviation over 30 fixed-seed mismatch samples"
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
name = "cmrr_mismatch"
figure = "rejection.cmrr_db"
min = 60
unit = "dB"
stretch = true
samples = 30
corners = ["tt_0c", "tt_70c"]
about = "Common-mode rejection ratio at 1 Hz, every one of 30 fixed-seed mismatch samples"
at = {vcm = 0.25, cl = "15p", iref = "50n"}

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

# Printed for the datasheet; no limit.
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
